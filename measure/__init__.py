"""Measurements run as the post step of the springmass-readout benches."""

from .errors import MeasureError
from .waveform import read

__all__ = ["MeasureError", "read"]
