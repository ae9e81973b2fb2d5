import math

import numpy as np
import pytest

from sielo.tone import crossing_time, read_transient, tone_amplitude, tone_fit, transducer_gain_db
from sielo.touchstone import DataError

FREQUENCY = 4.0e9


def nonuniform_time(stop, points, seed=7):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def test_fit_on_nonuniform_steps():
    time = nonuniform_time(5e-9, 4000)
    value = 0.3 + 0.0123 * np.cos(2 * np.pi * FREQUENCY * time + 0.7)

    amplitude, phase, offset = tone_fit(time, value, FREQUENCY, 1.1e-9, 4.9e-9)
    assert amplitude == pytest.approx(0.0123, rel=1e-3)
    assert phase == pytest.approx(0.7, abs=1e-3)
    assert offset == pytest.approx(0.3, rel=1e-3)


def test_fit_rejects_other_tones_and_scale_errors():
    time = nonuniform_time(5e-9, 4000)
    value = np.sin(2 * np.pi * FREQUENCY * time) + 0.5 * np.sin(2 * np.pi * 2 * FREQUENCY * time)

    amplitude = tone_amplitude(time, value, FREQUENCY, 0.5e-9, 4.5e-9)
    assert amplitude == pytest.approx(1.0, rel=1e-3)

    _, phase, _ = tone_fit(time, -value, FREQUENCY, 0.5e-9, 4.5e-9)
    assert phase == pytest.approx(np.pi / 2, abs=1e-3)


def test_fit_fails_on_a_coarse_trace_or_short_window():
    time = np.linspace(0, 5e-9, 200)
    value = np.sin(2 * np.pi * FREQUENCY * time)
    with pytest.raises(DataError, match="lower the transient's maximum step"):
        tone_amplitude(time, value, FREQUENCY, 0.5e-9, 4.5e-9)

    fine = np.linspace(0, 5e-9, 5001)
    with pytest.raises(DataError, match="no whole period"):
        tone_amplitude(fine, np.sin(2 * np.pi * FREQUENCY * fine), FREQUENCY, 1e-9, 1.2e-9)
    with pytest.raises(DataError, match="outside the trace"):
        tone_amplitude(fine, np.sin(2 * np.pi * FREQUENCY * fine), FREQUENCY, 4e-9, 6e-9)


def test_crossing_keeps_its_edge():
    time = nonuniform_time(1e-9, 500)
    value = np.sin(2 * np.pi * 1e9 * time)

    # Rising through 0.5 at 1/12 ns, falling through it at 5/12 ns.
    assert crossing_time(time, value, 0.5) == pytest.approx(1e-9 / 12, rel=1e-3)
    assert crossing_time(time, value, 0.5, rising=False) == pytest.approx(5e-9 / 12, rel=1e-3)
    assert crossing_time(time, -value, 0.5) == pytest.approx(7e-9 / 12, rel=1e-3)

    with pytest.raises(DataError, match="no rising crossing"):
        crossing_time(time, value, 0.5, after=0.5e-9)


def test_crossing_after_a_time():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 1.0])
    assert crossing_time(time, value, 0.5) == pytest.approx(0.5)
    assert crossing_time(time, value, 0.5, after=0.6) == pytest.approx(2.5)
    assert crossing_time(time, value, 0.5, after=0.6, rising=False) == pytest.approx(1.5)


def test_transducer_gain():
    assert transducer_gain_db(0.1, 0.1) == pytest.approx(6.0206, abs=1e-4)
    assert transducer_gain_db(0.05, 0.1) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(DataError):
        transducer_gain_db(0.0, 0.1)


def test_divider_transient_reads_0db(run_deck):
    folder = run_deck("divider_tran.cir")
    time, out, emf = read_transient(folder / "wake.data", "v(out)", "v(emf)")

    out_amplitude = tone_amplitude(time, out, FREQUENCY, 0.5e-9, 3e-9)
    emf_amplitude = tone_amplitude(time, emf, FREQUENCY, 0.5e-9, 3e-9)
    assert out_amplitude == pytest.approx(0.05, rel=1e-3)
    assert transducer_gain_db(out_amplitude, emf_amplitude) == pytest.approx(0.0, abs=0.01)


def test_read_transient_by_name(tmp_path):
    path = tmp_path / "wake.data"
    path.write_text(
        " time            v(out)          v(emf)\n"
        " 0.00000000e+00  1.0e-3  2.0e-3\n"
        " 1.00000000e-12  1.5e-3  2.5e-3\n"
    )
    time, emf, out = read_transient(path, "v(emf)", "V(OUT)")
    assert list(emf) == [2.0e-3, 2.5e-3]
    assert list(out) == [1.0e-3, 1.5e-3]

    with pytest.raises(DataError, match="0 columns named 'v\\(in\\)'"):
        read_transient(path, "v(in)")


def test_transient_reader_failures(tmp_path):
    with pytest.raises(DataError, match="file not found"):
        read_transient(tmp_path / "wake.data", "v(out)")

    garbled = tmp_path / "garbled.data"
    garbled.write_text(" time v(out)\n 0 1\n 1e-12 1 2\n")
    with pytest.raises(DataError, match=":3: 3 columns"):
        read_transient(garbled, "v(out)")

    backwards = tmp_path / "backwards.data"
    backwards.write_text(" time v(out)\n 0 1\n 2e-12 1\n 1e-12 1\n")
    with pytest.raises(DataError, match="time not increasing"):
        read_transient(backwards, "v(out)")

    frequency = tmp_path / "frequency.data"
    frequency.write_text(" frequency v(out)\n 1e9 1\n")
    with pytest.raises(DataError, match="expected 'time'"):
        read_transient(frequency, "v(out)")
