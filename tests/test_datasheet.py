import csv
import subprocess
import sys
from pathlib import Path

import pytest

from sielo.datasheet import CORNERS, power_point, power_table, read_values, results_table
from sielo.touchstone import DataError

ROOT = Path(__file__).resolve().parent.parent

CONFIG = """
[[spec]]
name = "s21"
figure = "sparam.s21_min_db"
min = 9.0
unit = "dB"
about = "lowest S21"

[[spec]]
name = "body_bias"
figure = "power.vbs_v"
min = 0.2
max = 0.35
unit = "V"
"""


def write_values(path, records):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(records)


def test_table_rows(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    extracted = tmp_path / "extracted.csv"
    schematic = tmp_path / "schematic.csv"
    write_values(extracted, [("s21", "tt", 20.01, "dB", "configured"), ("s21", "ss_hot", 14.46, "dB", "configured"),
                             ("s21", "ss_cold vdd=1.32", 3.0, "dB", "configured"),
                             ("body_bias", "tt", 0.25, "V", "configured")])
    write_values(schematic, [("s21", "ss_hot", 12.5, "dB", "schematic"), ("s21", "tt", 17.6, "dB", "schematic"),
                             ("body_bias", "tt", 0.226, "V", "schematic"), ("body_bias", "ff_cold", 0.288, "V", "schematic")])
    table = results_table(config, read_values([extracted], "configured"), read_values([schematic], "schematic"))
    lines = [line.strip() for line in table.splitlines()]

    # The crossing at vdd=1.32 is no locked corner and stays out of the minimum.
    s21 = lines[lines.index("* - lowest S21"):][:8]
    assert s21 == ["* - lowest S21", "- 9 or more", "- dB", "- 14.5", "- 20.0", "- 20.0", "- 2", "- 12.5"]
    body = lines[lines.index("* - body_bias"):][:8]
    assert body[-1] == "- 0.226 to 0.288"


def test_table_notes_the_tone_spacing(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "iip3_stretch"\nfigure = "model.iip3_dbm"\nmin = -10.0\nstretch = true\n'
                      'about = "input intercept"\n')
    table = results_table(config, {"iip3_stretch": {"tt": -19.9}}, {})
    assert "* - input intercept, two tones 100 MHz apart at 3.95 and 4.05 GHz (stretch)" in table


def test_plots_need_the_run(tmp_path):
    result = subprocess.run([sys.executable, "-m", "sielo.datasheet", "plots", str(tmp_path), str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "report.json" in result.stderr


POWER_CONFIG = """
[[spec]]
name = "power"
figure = "power.power_mw"
max = 16.0
unit = "mW"
corners = ["tt"]
"""


def write_power_run(folder, power_mw, vdd=1.2, temperature=27.0):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(
        f"Doing analysis at TEMP = {temperature:f} and TNOM = 27.000000\n\n"
        f"power_mw = {power_mw:.10e}\nvbs_v = 2.5e-01\nvdd_v = {vdd:.10e}\n")


def test_power_at_every_corner(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(POWER_CONFIG)
    for number, corner in enumerate(CORNERS):
        write_power_run(tmp_path / "run" / "spec" / "power" / corner, 11.0 + number)
    write_power_run(tmp_path / "supply" / "spec" / "power" / "tt_temp_0.0_vdd_1.32", 16.82, 1.32, 0.0)

    table = power_table(config, tmp_path / "run", [tmp_path / "supply"])
    lines = [line.strip() for line in table.splitlines()]
    rows = [lines[index:index + 5] for index, line in enumerate(lines) if line.startswith("* - ") and index > 10]
    assert rows[0] == ["* - tt", "- 1.20 V", "- 27 C", "- 11.0", "- 16 mW or less"]
    assert [row[0] for row in rows] == [f"* - {corner}" for corner in CORNERS] + ["* - tt"]
    assert rows[4][3:] == ["- 15.0", "- none"]
    assert rows[5] == ["* - tt", "- 1.32 V", "- 0 C", "- 16.8", "- none"]


def test_power_refuses_a_broken_run(tmp_path):
    folder = tmp_path / "tt"
    write_power_run(folder, 14.8)
    assert power_point(folder) == (1.2, 27.0, 14.8)

    log = folder / "run.log"
    text = log.read_text()
    log.write_text(text.replace("power_mw", "power_w"))
    with pytest.raises(DataError, match="power_mw"):
        power_point(folder)
    log.write_text(text.replace("1.4800000000e+01", "nan"))
    with pytest.raises(DataError, match="nan"):
        power_point(folder)
    log.write_text(text + "Doing analysis at TEMP = 70.000000 and TNOM = 27.000000\n")
    with pytest.raises(DataError, match="temperature"):
        power_point(folder)
    with pytest.raises(DataError, match="missing"):
        power_point(tmp_path / "ss_cold")

    config = tmp_path / "config.toml"
    config.write_text(POWER_CONFIG)
    for corner in CORNERS:
        write_power_run(tmp_path / "run" / "spec" / "power" / corner, 14.8)
    write_power_run(tmp_path / "supply" / "spec" / "power" / "typical_vdd_1.32", 17.0)
    with pytest.raises(DataError, match="no corner"):
        power_table(config, tmp_path / "run", [tmp_path / "supply"])
