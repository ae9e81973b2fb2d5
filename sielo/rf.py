"""Decibels, two-port stability and band figures."""

import numpy as np

from sielo.touchstone import DataError


def db20(value):
    return 20.0 * np.log10(np.abs(value))


def db10(power):
    return 10.0 * np.log10(power)


def from_db20(decibels):
    return 10.0 ** (np.asarray(decibels) / 20.0)


def delta(s):
    """Determinant S11 S22 - S12 S21 per frequency, for S shaped (n, 2, 2) or (2, 2)."""
    s = np.asarray(s)
    return s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]


def delta_magnitude(s):
    return np.abs(delta(s))


def rollett_k(s):
    """Rollett K per frequency. A unilateral point (S12 S21 = 0) gives +inf, so check mu there."""
    s = np.asarray(s)
    numerator = 1 - np.abs(s[..., 0, 0]) ** 2 - np.abs(s[..., 1, 1]) ** 2 + np.abs(delta(s)) ** 2
    denominator = 2 * np.abs(s[..., 0, 1] * s[..., 1, 0])
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(denominator > 0, numerator / np.where(denominator > 0, denominator, 1), np.inf)


def mu_factor(s):
    """Edwards-Sinsky mu per frequency, above 1 exactly when the two-port is unconditionally stable."""
    s = np.asarray(s)
    s11, s22 = s[..., 0, 0], s[..., 1, 1]
    denominator = np.abs(s22 - delta(s) * np.conj(s11)) + np.abs(s[..., 0, 1] * s[..., 1, 0])
    return (1 - np.abs(s11) ** 2) / denominator


def band_mask(frequency, f_low, f_high):
    frequency = np.asarray(frequency, dtype=float)
    return (frequency >= f_low) & (frequency <= f_high)


def check_cover(frequency, f_low, f_high, what="sweep"):
    """Fail unless the sweep reaches each band edge to within one of its own steps.

    ngspice stops a dec sweep at the last point below the stop frequency, so the last point
    of `dec 20 0.1g 20g` is 19.95 GHz and an exact match cannot be asked for.
    """
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 2:
        raise DataError(f"{what}: {len(frequency)} point(s), a band needs at least two")
    first_step = frequency[1] - frequency[0]
    last_step = frequency[-1] - frequency[-2]
    if frequency[0] - f_low > first_step or f_high - frequency[-1] > last_step:
        raise DataError(
            f"{what}: {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not cover {f_low:.6g} to {f_high:.6g} Hz"
        )


def band_worst(frequency, values, f_low, f_high, worst="min", cover=False):
    """Return the worst value inside [f_low, f_high] and the frequency where it occurs."""
    if worst not in ("min", "max"):
        raise ValueError(f"worst must be 'min' or 'max', not {worst!r}")
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.shape != values.shape:
        raise ValueError(f"frequency has {frequency.shape} points and values {values.shape}")
    if cover:
        check_cover(frequency, f_low, f_high)

    inside = np.nonzero(band_mask(frequency, f_low, f_high))[0]
    if inside.size == 0:
        raise DataError(f"no point inside {f_low:.6g} to {f_high:.6g} Hz")
    band = values[inside]
    if np.isnan(band).any():
        raise DataError(f"NaN inside {f_low:.6g} to {f_high:.6g} Hz")
    candidates = list(zip(band.tolist(), frequency[inside].tolist()))

    # A band edge that falls between two points is read by interpolation, so a response that is
    # worst at the edge is not missed by the grid.
    for edge in (f_low, f_high):
        if frequency[0] <= edge <= frequency[-1] and not np.any(frequency == edge):
            candidates.append((value_at(frequency, values, edge), float(edge)))

    pick = min if worst == "min" else max
    value, where = pick(candidates, key=lambda candidate: candidate[0])
    return float(value), float(where)


def value_at(frequency, values, f):
    """Interpolate linearly at f, failing outside the sweep instead of clamping to its ends."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if not frequency[0] <= f <= frequency[-1]:
        raise DataError(f"{f:.6g} Hz is outside the sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    result = float(np.interp(f, frequency, values))
    if np.isnan(result):
        raise DataError(f"NaN at {f:.6g} Hz")
    return result
