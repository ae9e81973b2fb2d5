"""Curves of the datasheet, drawn from the run folder of `signoff run signoff/sielo.toml`."""

import argparse
import csv
import json
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sielo.model import printed_value  # noqa: E402
from sielo.noise import read_noise_figure  # noqa: E402
from sielo.rf import db20, delta_magnitude, rollett_k, value_at  # noqa: E402
from sielo.tone import read_transient, tone_amplitude  # noqa: E402
from sielo.touchstone import DataError, read_sparam_data  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:cyan", "ff_cold": "tab:red", "ff_hot": "tab:orange"}
BAND = (3.2e9, 4.7e9)
SIZE = (6.4, 4.0)


def run_name(run):
    """The run that made a curve, as its caption names it."""
    report = run / "report.json"
    if not report.is_file():
        raise DataError(f"{report} is missing, so the run can't be named")
    verdict = json.loads(report.read_text())["verdict"]
    stamp = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"signoff run signoff/sielo.toml of {stamp} ({verdict}), extracted leaves"


def bench_file(run, bench, corner, name):
    path = run / "spec" / bench / corner / name
    if not path.is_file():
        raise DataError(f"{path} is missing")
    return path


def finish(figure, name, out, bottom=0.04):
    """Name the run in the lower corner and write the PNG."""
    figure.text(0.01, 0.01, name, fontsize=6, color="dimgrey")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(out, dpi=110)
    plt.close(figure)


def shade_band(axes):
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92", zorder=0)


# S-parameters
def sparam_plot(run, name, out):
    figure, panels = plt.subplots(1, 3, figsize=(9.6, 3.6), sharex=True)
    for corner in CORNERS:
        frequency, s = read_sparam_data(bench_file(run, "sparam", corner, "sparam.data"))
        for axes, (row, column), label in zip(panels, ((1, 0), (0, 0), (1, 1)), ("S21", "S11", "S22")):
            axes.plot(frequency / 1e9, db20(s[:, row, column]), color=COLOURS[corner], lw=1, label=corner)
            axes.set_title(f"{label} (dB)", fontsize=9)
    for axes in panels:
        shade_band(axes)
        axes.set_xscale("log")
        axes.set_xlabel("frequency (GHz)")
        axes.grid(True, which="both", lw=0.3)
    panels[0].set_ylim(-30, 30)
    panels[1].set_ylim(-30, 0)
    panels[2].set_ylim(-30, 0)
    panels[0].legend(fontsize=7)
    finish(figure, name, out)


# Noise figure
def noise_plot(run, name, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, nf = read_noise_figure(bench_file(run, "noise", corner, "noise.data"), noiseless_source=True)
        axes.plot(frequency / 1e9, nf, color=COLOURS[corner], marker=".", lw=1, label=corner)
    axes.axhline(6.0, color="grey", ls="--", lw=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7)
    finish(figure, name, out)


# Stability
def stability_plot(run, name, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for corner in CORNERS:
        frequency, s = read_sparam_data(bench_file(run, "sparam", corner, "sparam.data"))
        top.plot(frequency / 1e9, rollett_k(s), color=COLOURS[corner], lw=1, label=corner)
        bottom.plot(frequency / 1e9, delta_magnitude(s), color=COLOURS[corner], lw=1)
    top.set_yscale("log")
    top.axhline(1.0, color="grey", ls="--", lw=0.8)
    top.set_ylabel("Rollett K")
    bottom.axhline(1.0, color="grey", ls="--", lw=0.8)
    bottom.set_ylabel("|delta|")
    bottom.set_xscale("log")
    bottom.set_xlabel("frequency (GHz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", lw=0.3)
    top.legend(fontsize=7)
    finish(figure, name, out)


# Wake transient
def envelope(time, value, window=2.5e-9):
    """Tone amplitude at 4 GHz over consecutive windows, ten tone periods each."""
    starts = np.arange(time[0], time[-1] - window, window)
    return starts + window / 2, np.array([tone_amplitude(time, value, 4e9, t, t + window) for t in starts])


def wake_plot(run, name, out, corner="ss_cold"):
    time, vout, pd, pds, fc, ready = read_transient(bench_file(run, "wake", corner, "wake.data"),
                                                    "v(out)", "v(pd)", "v(pds)", "v(fc)", "v(ready)")
    figure, (logic, tone) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True,
                                         gridspec_kw={"height_ratios": (3, 2)})
    supply = float(np.max(pd))
    for offset, (label, trace) in enumerate((("READY", ready), ("FC", fc), ("PDS", pds), ("PD", pd))):
        logic.plot(time * 1e9, trace / supply + 1.5 * offset, lw=1)
        logic.text(-5, 1.5 * offset + 0.3, label, ha="right", fontsize=8)
    logic.set_yticks([])
    logic.set_title(f"wake at {corner}", fontsize=9)
    centre, amplitude = envelope(time, vout)
    tone.plot(centre * 1e9, amplitude * 1e3, color="black", lw=1)
    tone.set_ylabel("OUT tone amplitude (mV)")
    tone.set_xlabel("time (ns)")
    for axes in (logic, tone):
        axes.grid(True, lw=0.3)
    finish(figure, name, out)


# Mismatch histograms
def mc_plot(run, name, out, corner="ss_cold", samples=30):
    s21, s11 = [], []
    for sample in range(1, samples + 1):
        path = run / "spec" / "mc" / f"{corner}_sample_{sample}" / "sparam.data"
        if not path.is_file():
            raise DataError(f"{path} is missing")
        frequency, s = read_sparam_data(path)
        s21.append(value_at(frequency, db20(s[:, 1, 0]), 4e9))
        s11.append(value_at(frequency, db20(s[:, 0, 0]), 4e9))
    figure, panels = plt.subplots(1, 2, figsize=(8.0, 3.4))
    for axes, values, label, limit in zip(panels, (s21, s11), ("S21", "S11"), (9.0, -7.0)):
        values = np.array(values)
        axes.hist(values, bins=10, color="tab:blue", edgecolor="black", lw=0.5)
        axes.set_xlabel(f"{label} at 4 GHz (dB), limit {limit:g} dB")
        axes.set_title(f"mean {values.mean():.2f} dB, sigma {values.std(ddof=1):.3f} dB", fontsize=9)
        axes.grid(True, lw=0.3)
    panels[0].set_ylabel(f"samples of {samples}, {corner}")
    finish(figure, name, out, bottom=0.05)


# Results table
def spec_rows(config):
    """Every [[spec]] row of a configuration and of the files it includes, in file order."""
    rows = []
    document = tomllib.loads(config.read_text())
    included = document.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows += spec_rows(Path(path))
    return rows + document.get("spec", [])


def read_values(paths, netlist):
    """Figures by row and corner from values.csv files, of one kind of netlist and at the locked corners
    alone; a later file wins for the same row and corner."""
    values = {}
    for path in paths:
        if not Path(path).is_file():
            raise DataError(f"{path} is missing")
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                if record["netlist"] != netlist or "=" in record["where"]:
                    continue
                values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    return values


def figure_text(value):
    if value == int(value) and abs(value) < 1e4:
        return str(int(value))
    if 0.01 <= abs(value) < 1e4:
        return f"{value:#.3g}".rstrip(".") if abs(value) < 100 else f"{value:.1f}"
    return f"{value:.2e}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"{row['min']:g} or more")
    if "max" in row:
        parts.append(f"{row['max']:g} or less")
    return " and ".join(parts)


def worst(row, figures):
    """The schematic's figure beside the extraction: its worst corner, or its range for a window."""
    if "min" in row and "max" in row:
        return f"{figure_text(min(figures))} to {figure_text(max(figures))}"
    return figure_text(min(figures) if "min" in row else max(figures))


# Conditions that a row's own words leave out
ROW_NOTES = {
    "power": "judged at tt, every corner in the table of active power",
    "iip3_stretch": "two tones 100 MHz apart at 3.95 and 4.05 GHz",
}


def results_table(config, extracted, schematic):
    lines = [".. This table is generated by python3 -m sielo.datasheet table; edit the generator, not the table.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Row",
             "     - Limit",
             "     - Unit",
             "     - Minimum",
             "     - Typical (tt)",
             "     - Maximum",
             "     - Corners",
             "     - Schematic"]
    for row in spec_rows(config):
        figures = extracted.get(row["name"])
        if not figures:
            continue
        values = list(figures.values())
        typical = figures.get("tt")
        on_schematic = schematic.get(row["name"])
        label = row.get("about", row["name"])
        if row["name"] in ROW_NOTES:
            label += f", {ROW_NOTES[row['name']]}"
        if row.get("stretch"):
            label += " (stretch)"
        lines += [f"   * - {label}",
                  f"     - {limit_text(row)}",
                  f"     - {row.get('unit', '')}",
                  f"     - {figure_text(min(values))}",
                  f"     - {figure_text(typical) if typical is not None else ''}",
                  f"     - {figure_text(max(values))}",
                  f"     - {len(values)}",
                  f"     - {worst(row, list(on_schematic.values())) if on_schematic else 'not run'}"]
    return "\n".join(lines) + "\n"


# Active power at every corner and over the supply
POWER_FIGURE = "power.power_mw"


def power_point(folder):
    """VDD, temperature and active power of one run of the power bench, as the run printed them."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise DataError(f"{path} is missing")
    log = path.read_text(errors="replace")
    temperatures = set(re.findall(r"(?m)^Doing analysis at TEMP = (\S+)", log))
    if len(temperatures) != 1:
        raise DataError(f"{path}: expected one analysis temperature, found {len(temperatures)}")
    return printed_value(log, "vdd_v", path), float(temperatures.pop()), printed_value(log, "power_mw", path)


def corner_of(folder_name):
    """The corner that a run folder of signoff sim starts with, as in tt or tt_temp_0.0_vdd_1.32."""
    found = [corner for corner in CORNERS if folder_name == corner or folder_name.startswith(corner + "_")]
    if not found:
        raise DataError(f"run folder {folder_name} starts with no corner of {', '.join(CORNERS)}")
    return max(found, key=len)


def power_table(config, run, supply_runs):
    """Active power at the five corners of the run, then at each point of the supply runs."""
    rows = [row for row in spec_rows(config) if row.get("figure") == POWER_FIGURE and "max" in row]
    if len(rows) != 1:
        raise DataError(f"{config}: expected one row with a maximum on {POWER_FIGURE}, found {len(rows)}")
    row = rows[0]
    judged = row.get("corners", CORNERS)

    points = [(corner, True, run / "spec" / "power" / corner) for corner in CORNERS]
    for supply_run in supply_runs:
        folders = sorted(path for path in (Path(supply_run) / "spec" / "power").glob("*") if path.is_dir())
        if not folders:
            raise DataError(f"{supply_run} holds no run of the power bench")
        points += [(corner_of(folder.name), False, folder) for folder in folders]

    sources = " and ".join(str(path) for path in [run, *supply_runs])
    lines = [".. This table is generated by python3 -m sielo.datasheet power; edit the generator, not the table.",
             f".. Read from {sources}.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Corner",
             "     - VDD",
             "     - Temperature",
             f"     - Active power ({row.get('unit', '')})",
             "     - Limit"]
    for corner, at_corner, folder in points:
        vdd, temperature, power = power_point(folder)
        limit = f"{row['max']:g} {row.get('unit', '')} or less" if at_corner and corner in judged else "none"
        lines += [f"   * - {corner}",
                  f"     - {vdd:.2f} V",
                  f"     - {temperature:g} C",
                  f"     - {power:.1f}",
                  f"     - {limit}"]
    return "\n".join(lines) + "\n"


# Model against the transistors
def read_model(path):
    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    if not records:
        raise DataError(f"{path} has no rows")
    return {name: np.array([float(record[name]) for record in records]) for name in records[0]}


def model_plot(run, name, out):
    figure, (gain, error) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True,
                                         gridspec_kw={"height_ratios": (3, 2)})
    for corner in CORNERS:
        table = read_model(bench_file(run, "model", corner, "model.csv"))
        frequency = table["frequency_hz"] / 1e9
        gain.plot(frequency, table["transistor_s21_db"], color=COLOURS[corner], lw=1.5, label=corner)
        gain.plot(frequency, table["model_s21_db"], color=COLOURS[corner], lw=0, marker="o", ms=3)
        error.plot(frequency, table["model_s21_db"] - table["transistor_s21_db"], color=COLOURS[corner], lw=1)
    gain.set_ylabel("S21 (dB)")
    gain.set_title("transistors (lines) and cascaded model (dots)", fontsize=9)
    error.set_ylabel("model - transistors (dB)")
    error.set_xlabel("frequency (GHz)")
    for axes in (gain, error):
        axes.grid(True, lw=0.3)
    gain.legend(fontsize=7)
    finish(figure, name, out)


PLOTS = {
    "datasheet_sparam.png": sparam_plot,
    "datasheet_nf.png": noise_plot,
    "datasheet_stability.png": stability_plot,
    "datasheet_wake.png": wake_plot,
    "datasheet_mc.png": mc_plot,
    "datasheet_model.png": model_plot,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sielo.datasheet", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    plots = commands.add_parser("plots", help="the datasheet's curves as PNG files")
    plots.add_argument("run", type=Path, help="the run folder, build/signoff/sielo")
    plots.add_argument("out", type=Path, help="where the PNG files go")
    table = commands.add_parser("table", help="the results table as reStructuredText")
    table.add_argument("run", type=Path, help="the run folder, build/signoff/sielo")
    table.add_argument("out", type=Path, help="the table's file")
    table.add_argument("--config", type=Path, default=Path("signoff/sielo.toml"))
    table.add_argument("--schematic", type=Path, nargs="+", required=True,
                       help="values.csv of the schematic runs, one a bench")
    power = commands.add_parser("power", help="active power at every corner and over the supply, as reStructuredText")
    power.add_argument("run", type=Path, help="a run of the power bench at the five corners, build/signoff/sielo")
    power.add_argument("out", type=Path, help="the table's file")
    power.add_argument("--supply", type=Path, nargs="+", default=[],
                       help="signoff sim runs of the power bench at other supplies or temperatures")
    power.add_argument("--config", type=Path, default=Path("signoff/sielo.toml"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "plots":
            name = run_name(arguments.run)
            arguments.out.mkdir(parents=True, exist_ok=True)
            for file_name, plot in PLOTS.items():
                plot(arguments.run, name, arguments.out / file_name)
                print(f"wrote {arguments.out / file_name}")
        elif arguments.command == "power":
            arguments.out.write_text(power_table(arguments.config, arguments.run, arguments.supply))
            print(f"wrote {arguments.out}")
        else:
            extracted = read_values([arguments.run / "spec" / "values.csv"], "configured")
            schematic = read_values(arguments.schematic, "schematic")
            arguments.out.write_text(results_table(arguments.config, extracted, schematic))
            print(f"wrote {arguments.out}")
    except (DataError, KeyError, ValueError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"sielo.datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
