"""Heiquad: measurement and trim code for the 2.0 MHz, Q = 8 gm-C bandpass biquad.

heiquad.wrdata reads ngspice wrdata files, heiquad.measure turns sweeps and
waveforms into figures, heiquad.trim searches the fp code. All of them raise
heiquad.measure.MeasureError (a ValueError) rather than return a number for a
failure.
"""

from heiquad.measure import MeasureError

__all__ = ["MeasureError"]
