"""Measurement, trim search and command benches of the Heiquad filter."""

from heiquad.measure import MeasureError

__all__ = ["MeasureError"]
