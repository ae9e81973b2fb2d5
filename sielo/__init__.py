"""Post-processing of the Sielo ngspice benches: Touchstone, stability, noise figure and tone fits."""

from sielo.touchstone import DataError

__all__ = ["DataError"]
