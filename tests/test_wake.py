import math

import numpy as np
import pytest

from sielo.touchstone import DataError
from sielo.wake import glitch_figures, wake_figures

SUPPLY = 1.2
STEP = 2.5e-12


def step_trace(time, changes, start=0.0):
    """A rail-to-rail logic trace with 100 ps edges at the given (time, level) changes."""
    value = np.full_like(time, start)
    for when, level in changes:
        ramp = np.clip((time - when) / 100e-12, 0.0, 1.0)
        value = value + (level - value) * ramp * (time >= when)
    return value * SUPPLY


def tone(time, amplitude):
    return amplitude * np.sin(2 * np.pi * 4e9 * time + 0.3)


def wake_case(first_ready=160e-9, second_ready=300e-9, first_boost=1.0, second_boost=1.0):
    time = np.arange(0.0, 330e-9, STEP)
    pd = step_trace(time, [(50e-9, 1), (100e-9, 0), (190e-9, 1), (230e-9, 0)])
    ready = step_trace(time, [(first_ready, 1), (190e-9, 0), (second_ready, 1)])

    amplitude = np.full_like(time, 10e-3)
    amplitude[(time >= first_ready) & (time < first_ready + 6e-9)] *= first_boost
    amplitude[(time >= second_ready) & (time < second_ready + 6e-9)] *= second_boost
    return time, tone(time, amplitude), tone(time, np.full_like(time, 2e-3)), ready, pd


def figures(case, **keywords):
    return dict(wake_figures(*case, final_window=(10e-9, 45e-9), **keywords))


def test_known_wake():
    result = figures(wake_case(second_boost=10 ** (1.5 / 20)))
    assert result["ready1_ns"] == pytest.approx(60.0, abs=0.1)
    assert result["ready2_ns"] == pytest.approx(70.0, abs=0.1)
    assert result["ready_ns"] == pytest.approx(70.0, abs=0.1)
    assert result["settle_db"] == pytest.approx(1.5, abs=0.05)
    assert result["gain_db"] == pytest.approx(20.0, abs=0.05)


def test_worst_in_both_orders():
    late_first = figures(wake_case(first_ready=190e-9 - 5e-9, second_ready=280e-9, first_boost=0.8))
    late_second = figures(wake_case(first_ready=150e-9, second_ready=310e-9, second_boost=0.8))
    low = -20 * math.log10(0.8)
    assert late_first["ready_ns"] == pytest.approx(85.0, abs=0.1)
    assert late_second["ready_ns"] == pytest.approx(80.0, abs=0.1)
    assert late_first["settle_db"] == pytest.approx(low, abs=0.05)
    assert late_second["settle_db"] == pytest.approx(low, abs=0.05)


def test_level_too_high_reads_positive():
    # A gain 2 dB above its final value at READY is as far off as one 2 dB below.
    high = figures(wake_case(first_boost=10 ** (2 / 20)))
    low = figures(wake_case(first_boost=10 ** (-2 / 20)))
    assert high["settle_db"] == pytest.approx(2.0, abs=0.05)
    assert low["settle_db"] == pytest.approx(2.0, abs=0.05)


def test_missing_ready_fails():
    time, out, emf, ready, pd = wake_case()
    ready = step_trace(time, [(160e-9, 1), (190e-9, 0)])
    with pytest.raises(DataError, match="no rising crossing"):
        wake_figures(time, out, emf, ready, pd, final_window=(10e-9, 45e-9))


def test_wrong_release_count_fails():
    time, out, emf, ready, pd = wake_case()
    with pytest.raises(DataError, match="expected 3 PD releases, found 2"):
        wake_figures(time, out, emf, ready, pd, final_window=(10e-9, 45e-9), releases=3)


def test_flat_pd_fails():
    time, out, emf, ready, _ = wake_case()
    with pytest.raises(DataError, match="PD never rises"):
        wake_figures(time, out, emf, ready, np.zeros_like(time), final_window=(10e-9, 45e-9))


def glitch_case(drop=102e-9, rerun=300e-9, boost=1.0, ready_start=50e-9):
    time = np.arange(0.0, 320e-9, STEP)
    pd = step_trace(time, [(100e-9, 1), (101e-9, 0)])
    changes = [(ready_start, 1)] + ([(drop, 0), (rerun, 1)] if drop else [])
    ready = step_trace(time, changes)
    amplitude = np.full_like(time, 10e-3)
    amplitude[(time >= rerun) & (time < rerun + 6e-9)] *= boost
    return time, tone(time, amplitude), ready, pd


def test_known_glitch():
    result = dict(glitch_figures(*glitch_case(boost=10 ** (-0.5 / 20)), final_window=(60e-9, 95e-9)))
    assert result["ready_drop"] == 1
    assert result["drop_ns"] == pytest.approx(2.0, abs=0.1)
    assert result["rerun_ns"] == pytest.approx(200.0, abs=0.1)
    assert result["settle_db"] == pytest.approx(0.5, abs=0.05)


def test_late_drop_is_reported():
    result = dict(glitch_figures(*glitch_case(drop=130e-9), final_window=(60e-9, 95e-9)))
    assert result["ready_drop"] == 0


def test_ready_that_never_falls_fails():
    with pytest.raises(DataError, match="no falling crossing"):
        glitch_figures(*glitch_case(drop=None), final_window=(60e-9, 95e-9))


def test_ready_low_at_the_pulse_fails():
    with pytest.raises(DataError, match="READY was not high"):
        glitch_figures(*glitch_case(ready_start=150e-9, drop=None), final_window=(60e-9, 95e-9))


def runt_case(tripped=False, dip=1.0):
    """The glitch case with a runt PD pulse at 400 ns, after the rerun at 300 ns."""
    time = np.arange(0.0, 700e-9, STEP)
    pd = step_trace(time, [(100e-9, 1), (101e-9, 0), (400e-9, 1), (400.3e-9, 0)])
    changes = [(50e-9, 1), (102e-9, 0), (300e-9, 1)]
    if tripped:
        changes += [(403e-9, 0), (610e-9, 1)]
    ready = step_trace(time, changes)
    amplitude = np.full_like(time, 10e-3)
    amplitude[(time >= 420e-9) & (time < 425e-9)] *= dip
    return time, tone(time, amplitude), ready, pd


def runt_figures_of(case):
    return dict(glitch_figures(*case, final_window=(60e-9, 95e-9), runt=True))


def test_runt_that_leaves_ready_high():
    result = runt_figures_of(runt_case(dip=10 ** (-2.0 / 20)))
    assert result["runt_tripped"] == 0
    assert result["runt_ready_ok"] == 1
    assert result["runt_tone_db"] == pytest.approx(2.0, abs=0.05)


def test_runt_that_trips_reruns():
    result = runt_figures_of(runt_case(tripped=True))
    assert result["runt_tripped"] == 1
    assert result["runt_ready_ok"] == 1
    assert result["runt_rerun_ns"] == pytest.approx(210.0, abs=0.1)
    assert result["runt_tone_db"] == pytest.approx(0.0, abs=0.01)


def test_runt_pulse_must_be_there():
    with pytest.raises(DataError, match="expected 2 PD pulses"):
        glitch_figures(*glitch_case(), final_window=(60e-9, 95e-9), runt=True)


def test_report_needs_its_data(tmp_path):
    import subprocess
    import sys
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    for arguments in (["wake", str(tmp_path), "--final-window", "1e-9", "2e-9"], ["glitch", str(tmp_path)]):
        result = subprocess.run([sys.executable, "-m", "sielo.report", *arguments], cwd=root,
                                capture_output=True, text=True)
        assert result.returncode != 0
        assert result.stdout == ""


def test_release_phases_against_the_clock():
    from sielo.wake import check_phases, release_phases

    time = np.arange(0.0, 200e-9, 10e-12)
    clock = np.zeros_like(time)
    for edge in np.arange(10e-9, 200e-9, 31.25e-9):
        clock = clock + (step_trace(time, [(edge, 1), (edge + 15e-9, 0)]) / SUPPLY)
    clock *= SUPPLY
    pd = step_trace(time, [(5e-9, 1), (20e-9, 0), (90e-9, 1), (110e-9, 0)])
    # PDS falls 2 ns before the edge at 41.25 ns and 2 ns after the one at 135 ns.
    pds = step_trace(time, [(5e-9, 1), (39.25e-9, 0), (90e-9, 1), (137e-9, 0)])

    phases = release_phases(time, pd, pds, clock, SUPPLY / 2)
    assert phases == pytest.approx([-2e-9, 2e-9], abs=0.05e-9)
    check_phases(phases, (-2e-9, 2e-9))

    # Swapped placements, or one release missing, are caught.
    with pytest.raises(DataError, match="release 1"):
        check_phases(phases[::-1], (-2e-9, 2e-9))
    with pytest.raises(DataError, match="1 PDS falls where 2"):
        check_phases(phases[:1], (-2e-9, 2e-9))
