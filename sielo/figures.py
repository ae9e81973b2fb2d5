"""Figures printed as `name = number` for signoff to read."""

import math
import sys


def print_figures(program, figures):
    """Print every figure, or nothing and an error unless each one is a finite number. Returns the
    exit status."""
    for name, value in figures:
        if not isinstance(value, int) and not math.isfinite(value):
            print(f"{program}: error: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0
