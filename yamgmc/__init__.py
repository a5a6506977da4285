# ----------------------------------------------------------------------------
# __init__.py  measurement code of the yamgmc benches
# ----------------------------------------------------------------------------
"""Figures of the yamgmc filter read from ngspice raw files."""

from .measure import MeasureError, edge, gain_db, gm, im3, ripple, settle_time, sfdr, stopband, tone_amplitudes
from .raw import RawError, read

__all__ = ["MeasureError", "RawError", "edge", "gain_db", "gm", "im3", "read", "ripple", "settle_time", "sfdr",
           "stopband", "tone_amplitudes"]
