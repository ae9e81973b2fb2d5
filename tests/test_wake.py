import math

import numpy as np
import pytest

from sielo.touchstone import DataError
from traces import logic_trace
from sielo.wake import glitch_figures

SUPPLY = 1.2
STEP = 2.5e-12


def step_trace(time, changes, start=0.0):
    return logic_trace(time, changes, SUPPLY, start)


def tone(time, amplitude):
    return amplitude * np.sin(2 * np.pi * 4e9 * time + 0.3)


# The glitch cases hold a 10 mV tone outside READY's window.
FINAL_DB = 20 * math.log10(10e-3)


def glitch_case(drop=102e-9, rerun=300e-9, boost=1.0, ready_start=50e-9):
    time = np.arange(0.0, 320e-9, STEP)
    pd = step_trace(time, [(100e-9, 1), (101e-9, 0)])
    changes = [(ready_start, 1)] + ([(drop, 0), (rerun, 1)] if drop else [])
    ready = step_trace(time, changes)
    amplitude = np.full_like(time, 10e-3)
    amplitude[(time >= rerun) & (time < rerun + 6e-9)] *= boost
    return time, tone(time, amplitude), ready, pd


def test_known_glitch():
    result = dict(glitch_figures(*glitch_case(boost=10 ** (-0.5 / 20)), final=FINAL_DB))
    assert result["ready_drop"] == 1
    assert result["drop_ns"] == pytest.approx(2.0, abs=0.1)
    assert result["rerun_ns"] == pytest.approx(200.0, abs=0.1)
    assert result["settle_db"] == pytest.approx(0.5, abs=0.05)


def test_late_drop_is_reported():
    result = dict(glitch_figures(*glitch_case(drop=130e-9), final=FINAL_DB))
    assert result["ready_drop"] == 0


def test_ready_that_never_falls_fails():
    with pytest.raises(DataError, match="no falling crossing"):
        glitch_figures(*glitch_case(drop=None), final=FINAL_DB)


def test_ready_low_at_the_pulse_fails():
    with pytest.raises(DataError, match="READY was not high"):
        glitch_figures(*glitch_case(ready_start=150e-9, drop=None), final=FINAL_DB)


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
    return dict(glitch_figures(*case, final=FINAL_DB, runt=True))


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
        glitch_figures(*glitch_case(), final=FINAL_DB, runt=True)
