"""Noise figure from the ngspice .noise bench."""

import numpy as np

from sielo.touchstone import DataError, check_scale, read_wrdata

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure_db(inoise, rs=50.0):
    """NF from the input-referred noise density in V/sqrt(Hz) of a source of resistance rs at T0."""
    inoise = np.asarray(inoise, dtype=float)
    return 10.0 * np.log10(inoise**2 / (4 * BOLTZMANN * T0 * rs))


def added_noise_figure_db(inoise, rs=50.0):
    """NF from the input-referred noise density of the two-port alone, read with a noiseless source."""
    inoise = np.asarray(inoise, dtype=float)
    return 10.0 * np.log10(1.0 + inoise**2 / (4 * BOLTZMANN * T0 * rs))


def read_input_noise(path):
    """Return frequency and inoise_spectrum from `wrdata noise.data inoise_spectrum` in the noise1 plot."""
    names, rows = read_wrdata(path)
    lowered = [name.lower() for name in names]
    if lowered[0] != "frequency":
        raise DataError(f"{path}: first column is '{names[0]}', expected 'frequency'")

    # A name written with its plot prefix, as in noise1.inoise_spectrum, counts as well.
    matches = [index for index, name in enumerate(lowered) if name.split(".")[-1] == "inoise_spectrum"]
    if len(matches) != 1:
        raise DataError(f"{path}: expected one inoise_spectrum column, header is '{' '.join(names)}'")

    frequency = rows[:, 0]
    inoise = rows[:, matches[0]]
    check_scale(path, frequency)
    if frequency[0] <= 0:
        raise DataError(f"{path}: first frequency {frequency[0]:.9g} Hz is not positive")
    if np.any(inoise <= 0):
        raise DataError(f"{path}: inoise_spectrum is zero or negative at {frequency[np.argmin(inoise)]:.6g} Hz")
    return frequency, inoise


def read_noise_figure(path, rs=50.0, noiseless_source=False):
    """Return frequency and NF in dB from the noise bench table.

    With noiseless_source, the deck's source resistor has noisy=0, so the source's own 4kT0R is added
    here. The bench uses this because the two-port must sit at the corner's temperature.
    """
    frequency, inoise = read_input_noise(path)
    if noiseless_source:
        return frequency, added_noise_figure_db(inoise, rs)
    return frequency, noise_figure_db(inoise, rs)
