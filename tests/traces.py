"""Synthetic logic traces for the wake tests."""

import numpy as np


def logic_trace(time, changes, supply, start=0.0):
    """A rail-to-rail trace with 100 ps edges at the given (time, level) changes."""
    value = np.full_like(time, start)
    for when, level in changes:
        ramp = np.clip((time - when) / 100e-12, 0.0, 1.0)
        value = value + (level - value) * ramp * (time >= when)
    return value * supply
