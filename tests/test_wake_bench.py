import math

import numpy as np
import pytest

from sielo.touchstone import DataError
from traces import logic_trace
from sielo.wake_bench import CASES, Case, case_figures, check_pairs

SUPPLY = 1.2
STEP = 5e-12
FINAL_DB = 20 * math.log10(10e-3)


def logic(time, changes, start=0.0):
    return logic_trace(time, changes, SUPPLY, start)


def write_case(path, ready_rise=200e-9, ready_fall=291e-9, boost_db=0.5, gate_off=None, pulse=False):
    time = np.arange(0.0, 310e-9, STEP)
    if pulse:
        pd = logic(time, [(10e-9, 1), (11e-9, 0), (290e-9, 1), (291e-9, 0)])
        pds = logic(time, [(10.5e-9, 1), (22e-9, 0), (290.5e-9, 1)])
    else:
        pd = logic(time, [(20e-9, 0), (290e-9, 1)], start=1.0)
        pds = logic(time, [(22e-9, 0), (290.5e-9, 1)], start=1.0)
    clock = np.zeros_like(time)
    for edge in np.arange(2e-9, 310e-9, 31.25e-9):
        clock += logic(time, [(edge, 1), (edge + 15e-9, 0)]) / SUPPLY
    clock *= SUPPLY
    ready = logic(time, [(ready_rise, 1), (ready_fall, 0)])
    fc = logic(time, [(100e-9, 1), (180e-9, 0)])

    amplitude = np.full_like(time, 10e-3)
    amplitude[(time >= ready_rise) & (time < ready_rise + 6e-9)] *= 10 ** (boost_db / 20)
    out = amplitude * np.sin(2 * np.pi * 4e9 * time + 0.3)
    emf = 2e-3 * np.sin(2 * np.pi * 4e9 * time)
    gate = np.ones_like(time)
    if gate_off:
        gate[(time > gate_off[0]) & (time < gate_off[1])] = 0.0
    columns = np.column_stack((time, out, emf, ready, pd, pds, fc, clock, gate))
    np.savetxt(path, columns, header="time v(out) v(emf) v(ready) v(pd) v(pds) v(fc) v(clk) v(gate)", comments="")
    return path


def test_known_long_release(tmp_path):
    result = case_figures(write_case(tmp_path / "case.data"), Case("long", -1), FINAL_DB, SUPPLY)
    assert result["ready"] == pytest.approx(180e-9, abs=0.1e-9)
    assert result["from_pds"] == pytest.approx(178e-9, abs=0.1e-9)
    assert result["settle"] == pytest.approx(0.5, abs=0.02)
    # READY crosses half supply 50 ps into its fall, PDS leaves its rail 8.3 ps into its rise.
    assert result["fall"] == pytest.approx(0.5417e-9, abs=0.002e-9)
    assert result["cleared"]


def test_pulse_counts_from_its_start(tmp_path):
    result = case_figures(write_case(tmp_path / "case.data", pulse=True), Case("pulse", 1), FINAL_DB, SUPPLY)
    assert result["ready"] == pytest.approx(190e-9, abs=0.1e-9)


def test_low_level_reads_as_far_off_as_high(tmp_path):
    low = case_figures(write_case(tmp_path / "low.data", boost_db=-2.0), Case("long", -1), FINAL_DB, SUPPLY)
    high = case_figures(write_case(tmp_path / "high.data", boost_db=2.0), Case("long", -1), FINAL_DB, SUPPLY)
    assert low["settle"] == pytest.approx(2.0, abs=0.02)
    assert high["settle"] == pytest.approx(2.0, abs=0.02)


def test_late_ready_fall_is_measured(tmp_path):
    result = case_figures(write_case(tmp_path / "case.data", ready_fall=301e-9), Case("long", -1), FINAL_DB, SUPPLY)
    assert result["fall"] == pytest.approx(10.5417e-9, abs=0.002e-9)


def test_tone_off_at_ready_fails(tmp_path):
    path = write_case(tmp_path / "case.data", gate_off=(201e-9, 203e-9))
    with pytest.raises(DataError, match="tone was not fully on"):
        case_figures(path, Case("long", -1), FINAL_DB, SUPPLY)


def test_ready_that_never_rises_fails(tmp_path):
    path = write_case(tmp_path / "case.data", ready_rise=400e-9, ready_fall=500e-9)
    with pytest.raises(DataError):
        case_figures(path, Case("long", -1), FINAL_DB, SUPPLY)


def test_garbled_file_fails(tmp_path):
    path = write_case(tmp_path / "case.data")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + ["1e-9 nonsense"] + lines[101:]) + "\n")
    with pytest.raises(DataError):
        case_figures(path, Case("long", -1), FINAL_DB, SUPPLY)


def pairs(early_ns, late_ns, phase_ns=0.5):
    results = []
    for case in CASES:
        late = case.sign > 0
        results.append({"from_pds": (late_ns if late else early_ns) * 1e-9, "phase": case.sign * phase_ns * 1e-9})
    return results


def test_pairs_straddle_the_decision_point():
    check_pairs(pairs(172.0, 203.0), CASES, 0.0, 0.5e-9)


def test_pairs_on_one_edge_fail_in_both_orders():
    with pytest.raises(DataError, match="same clock edge"):
        check_pairs(pairs(172.0, 173.0), CASES, 0.0, 0.5e-9)
    with pytest.raises(DataError, match="same clock edge"):
        check_pairs(pairs(203.0, 172.0), CASES, 0.0, 0.5e-9)


def test_misplaced_release_fails():
    with pytest.raises(DataError, match="placed at"):
        check_pairs(pairs(172.0, 203.0, phase_ns=1.2), CASES, 0.0, 0.5e-9)
