"""Tone amplitude, threshold crossings and gain from ngspice transients."""

import math

import numpy as np

from sielo.touchstone import DataError, check_scale, read_wrdata

# Linear resampling shrinks a tone by about (pi h / T)^2 / 3 for a step h, 0.13 % at T/50.
MIN_POINTS_PER_PERIOD = 50

# A single tone is fitted on the simulator's own points, which need only resolve its harmonics.
FIT_POINTS_PER_PERIOD = 12


def read_transient(path, *names):
    """Return time and the named vectors from `wrdata` of a transient, names matched without case."""
    header, rows = read_wrdata(path)
    lowered = [name.lower() for name in header]
    if lowered[0] != "time":
        raise DataError(f"{path}: first column is '{header[0]}', expected 'time' (set wr_singlescale)")

    time = rows[:, 0]
    check_scale(path, time, name="time", strict=False)

    vectors = []
    for name in names:
        matches = [index for index, column in enumerate(lowered) if column == name.lower()]
        if len(matches) != 1:
            raise DataError(f"{path}: {len(matches)} columns named '{name}', header is '{' '.join(header)}'")
        vectors.append(rows[:, matches[0]])
    return (time, *vectors)


def _checked_trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError(f"time has shape {time.shape} and value {value.shape}")
    if time.size < 2:
        raise DataError("a trace needs at least two points")
    if np.any(np.diff(time) < 0):
        raise DataError("time goes backwards")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise DataError("NaN or infinite sample in the trace")
    return time, value


def _uniform_samples(time, value, t_start, t_stop, shortest_period, points, points_per_period=MIN_POINTS_PER_PERIOD):
    """Resample on a uniform grid, since ngspice steps are not uniform, and refuse a trace too coarse
    for the shortest period. The grid has at least `points` points and twice the trace's own."""
    inside = (time > t_start) & (time < t_stop)
    edges = np.concatenate(([t_start], time[inside], [t_stop]))
    largest_step = np.max(np.diff(edges))
    if largest_step > shortest_period / points_per_period * (1 + 1e-6):
        raise DataError(
            f"largest time step {largest_step:.4g} s in the fit window exceeds period/{points_per_period:g} "
            f"({shortest_period / points_per_period:.4g} s); lower the transient's maximum step"
        )
    points = max(points, 2 * np.count_nonzero(inside))
    grid = t_start + (np.arange(points) + 0.5) * ((t_stop - t_start) / points)
    return grid, np.interp(grid, time, value)


def tone_fit(time, value, frequency, t_start, t_stop):
    """Fit offset + A cos(2 pi f t + phase) over whole periods from t_start and return (A, phase, offset).

    The fit takes the simulator's own points, weighted by the time each one stands for, so a pure
    tone is recovered exactly however the steps fall. A step longer than a twelfth of the period
    could hide the tone's harmonics, so the fit refuses it.
    """
    time, value = _checked_trace(time, value)
    if frequency <= 0:
        raise ValueError(f"frequency must be positive, not {frequency}")
    period = 1.0 / frequency
    periods = math.floor((t_stop - t_start) / period * (1 + 1e-9))
    if periods < 1:
        raise DataError(f"{t_start:.6g} to {t_stop:.6g} s holds no whole period of {frequency:.6g} Hz")
    t_end = t_start + periods * period
    if t_start < time[0] or t_end > time[-1]:
        raise DataError(f"fit window {t_start:.6g} to {t_end:.6g} s is outside the trace {time[0]:.6g} to {time[-1]:.6g} s")

    # window edges interpolated, the simulator's points inside kept as they are
    inside = (time > t_start) & (time < t_end)
    points = np.concatenate(([t_start], time[inside], [t_end]))
    samples = np.interp(points, time, value)
    steps = np.diff(points)
    if np.max(steps) > period / FIT_POINTS_PER_PERIOD * (1 + 1e-6):
        raise DataError(
            f"largest time step {np.max(steps):.4g} s in the fit window exceeds period/{FIT_POINTS_PER_PERIOD} "
            f"({period / FIT_POINTS_PER_PERIOD:.4g} s); lower the transient's maximum step or its tolerance"
        )
    weights = np.sqrt(np.concatenate(([steps[0]], steps[:-1] + steps[1:], [steps[-1]])) / 2)

    phase_points = 2 * np.pi * frequency * points
    basis = np.column_stack((np.ones_like(points), np.cos(phase_points), np.sin(phase_points)))
    (offset, cosine, sine), *_ = np.linalg.lstsq(basis * weights[:, None], samples * weights, rcond=None)
    amplitude = math.hypot(cosine, sine)
    phase = math.atan2(-sine, cosine)
    return amplitude, phase, float(offset)


def tone_amplitude(time, value, frequency, t_start, t_stop):
    return tone_fit(time, value, frequency, t_start, t_stop)[0]


def crossing_time(time, value, level, after=0.0, rising=True):
    """Return the first interpolated time at or after `after` where the trace crosses level on the chosen edge."""
    time, value = _checked_trace(time, value)
    below = value < level if rising else value > level
    reached = value >= level if rising else value <= level

    candidates = np.nonzero(below[:-1] & reached[1:])[0]
    for index in candidates:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if crossing >= after:
            return float(crossing)

    edge = "rising" if rising else "falling"
    raise DataError(f"no {edge} crossing of {level:.6g} after {after:.6g} s")


def transducer_gain_db(v_out_amplitude, v_emf_amplitude):
    """Transducer gain into a 50 ohm load from a 50 ohm source of open-circuit amplitude v_emf."""
    if v_out_amplitude <= 0 or v_emf_amplitude <= 0:
        raise DataError(f"amplitudes must be positive, got {v_out_amplitude:.6g} and {v_emf_amplitude:.6g}")
    return 20.0 * math.log10(2.0 * v_out_amplitude / v_emf_amplitude)


def tone_amplitudes(time, value, frequencies, t_start, t_stop, points_per_period=MIN_POINTS_PER_PERIOD):
    """Fit an offset and one cosine at each frequency over [t_start, t_stop] and return the amplitudes.

    The window must hold whole periods of every fitted frequency. Tones that are left out of the fit
    then fall orthogonal to it as long as they sit on the same grid, as the products of two tones do.
    A coarser trace than MIN_POINTS_PER_PERIOD can be allowed with points_per_period, where every
    fitted amplitude shrinks alike and only their ratios are used.
    """
    time, value = _checked_trace(time, value)
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or np.any(frequencies <= 0):
        raise ValueError(f"frequencies must be positive, not {frequencies}")
    span = t_stop - t_start
    if span <= 0:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s is empty")
    periods = frequencies * span
    if np.any(np.abs(periods - np.round(periods)) > 1e-6 * np.maximum(periods, 1)) or np.any(np.round(periods) < 1):
        raise DataError(f"{t_start:.6g} to {t_stop:.6g} s holds no whole number of periods of every tone in {frequencies}")
    if t_start < time[0] or t_stop > time[-1]:
        raise DataError(f"fit window {t_start:.6g} to {t_stop:.6g} s is outside the trace {time[0]:.6g} to {time[-1]:.6g} s")

    shortest = 1.0 / np.max(frequencies)
    points = int(math.ceil(span / shortest)) * MIN_POINTS_PER_PERIOD * 4
    grid, samples = _uniform_samples(time, value, t_start, t_stop, shortest, points, points_per_period)

    phases = 2 * np.pi * np.outer(grid, frequencies)
    basis = np.column_stack([np.ones_like(grid), np.cos(phases), np.sin(phases)])
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    count = frequencies.size
    return np.hypot(solution[1:1 + count], solution[1 + count:])
