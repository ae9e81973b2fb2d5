import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sielo.touchstone import DataError
from sielo.wake import powerup_figures

SUPPLY = 1.2
RAMP = 1e-6
RELEASE = 1.1e-6
STEP = 1e-9
ROOT = Path(__file__).resolve().parent.parent


def edge(time, when, width=100e-12):
    return np.clip((time - when) / width, 0.0, 1.0)


def powerup_case(ready_bump=0.0, fc_off=0.8, pds_on=0.5, ready_after=200e-9):
    """A supply ramp to 1.2 V in 1 us, PD released at 1.1 us and READY high 200 ns later. FC sits at
    0.7 of the supply until 0.8 V and PDS at 0.6 of it until 0.5 V. The core draws 10 uA with a 50 uA
    spike at 0.9 V, and the reference 100 uA."""
    time = np.arange(0.0, 1.4e-6, STEP)
    vdd = SUPPLY * np.clip(time / RAMP, 0.0, 1.0)
    pd = vdd * (1 - edge(time, RELEASE))
    fc = np.where(vdd < fc_off, 0.7 * vdd, 0.0)
    pds = np.where(vdd < pds_on, 0.6 * vdd, vdd)
    ready = SUPPLY * edge(time, RELEASE + ready_after)
    ready = ready + np.where((time > 200e-9) & (time < 400e-9), ready_bump * vdd, 0.0)

    spike = np.abs(vdd - 0.9) < 0.5 * STEP * SUPPLY / RAMP
    supply_current = -(10e-6 + 50e-6 * spike)
    reference_current = np.full_like(time, -100e-6)
    return time, vdd, pd, fc, pds, ready, supply_current, reference_current


def figures(case):
    return dict(powerup_figures(*case))


def test_known_powerup():
    result = figures(powerup_case())
    assert result["ready_ramp_max_frac"] == pytest.approx(0.0, abs=1e-9)
    assert result["ready_ns"] == pytest.approx(200.0, abs=0.1)
    assert result["peak_ma"] == pytest.approx(0.16, rel=1e-6)
    assert result["peak_supply_v"] == pytest.approx(0.9, abs=2e-3)
    assert result["core_peak_ma"] == pytest.approx(0.06, rel=1e-6)
    assert result["fc_off_supply_v"] == pytest.approx(0.8, abs=2e-3)
    assert result["pds_on_supply_v"] == pytest.approx(0.5, abs=2e-3)


def test_ready_rising_during_the_ramp():
    # READY follows 0.3 of the supply from 200 to 400 ns, up to 0.3 x 0.48 V against a 1.2 V supply.
    result = figures(powerup_case(ready_bump=0.3))
    assert result["ready_ramp_max_frac"] == pytest.approx(0.12, abs=1e-3)
    assert result["ready_ns"] == pytest.approx(200.0, abs=0.1)


def test_ready_that_never_rises_fails():
    case = list(powerup_case())
    case[5] = np.zeros_like(case[0])
    with pytest.raises(DataError, match="no rising crossing"):
        powerup_figures(*case)


def test_pd_never_released_fails():
    case = list(powerup_case())
    case[2] = case[1].copy()
    with pytest.raises(DataError, match="expected one PD release, found 0"):
        powerup_figures(*case)


def test_supply_that_does_not_ramp_fails():
    case = list(powerup_case())
    case[1] = np.full_like(case[0], SUPPLY)
    with pytest.raises(DataError, match="not from zero"):
        powerup_figures(*case)


def test_release_during_the_ramp_fails():
    time, vdd, _, fc, pds, ready, supply_current, reference_current = powerup_case()
    pd = vdd * (1 - edge(time, 0.9e-6))
    with pytest.raises(DataError, match="before the supply has ramped up"):
        powerup_figures(time, vdd, pd, fc, pds, ready, supply_current, reference_current)


def test_fc_that_stays_on_fails():
    case = list(powerup_case(fc_off=2.0))
    with pytest.raises(DataError, match="not below 0.1 of the supply"):
        powerup_figures(*case)


def test_nan_current_fails():
    case = list(powerup_case())
    case[6] = case[6].copy()
    case[6][500] = np.nan
    with pytest.raises(DataError, match="NaN"):
        powerup_figures(*case)


def write_data(path, case, names=("v(VDD)", "v(PD)", "v(FC)", "v(PDS)", "v(READY)", "i(Vdd)", "i(Vref_supply)")):
    header = " ".join(["time", *names])
    rows = np.column_stack(case[: len(names) + 1])
    np.savetxt(path, rows, header=header, comments="")


def report(folder):
    return subprocess.run([sys.executable, "-m", "sielo.report", "powerup", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_report_reads_the_bench_table(tmp_path):
    write_data(tmp_path / "powerup.data", powerup_case())
    result = report(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["ready_ns"]) == pytest.approx(200.0, abs=0.1)


@pytest.mark.parametrize("damage", ["missing", "empty", "column", "garbled", "cut"])
def test_report_fails_without_good_data(tmp_path, damage):
    path = tmp_path / "powerup.data"
    if damage == "empty":
        path.write_text("")
    elif damage == "column":
        write_data(path, powerup_case(), names=("v(VDD)", "v(PD)", "v(FC)", "v(PDS)", "v(READY)", "i(Vdd)"))
    elif damage != "missing":
        write_data(path, powerup_case())
        lines = path.read_text().splitlines()
        if damage == "garbled":
            lines[300] = lines[300].replace(" ", " x", 1)
        else:
            lines = lines[:600]
        path.write_text("\n".join(lines) + "\n")
    result = report(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
