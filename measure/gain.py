"""Conversion gain, offset and linearity from a sweep of dC."""

import numpy as np

from .errors import MeasureError
from .frames import OUTPUTS, sample_frames
from .report import Figures
from .waveform import read

COLUMNS = ("time", *OUTPUTS, "v(dcf)")

# dC values closer than this are the same setting
DC_RESOLUTION_FF = 0.01


def fit_gain(dc_ff, differential_mv):
    dc_ff = np.asarray(dc_ff, dtype=float)
    differential_mv = np.asarray(differential_mv, dtype=float)
    distinct = np.unique(np.round(dc_ff / DC_RESOLUTION_FF))
    if distinct.size < 3:
        raise MeasureError(f"gain fit needs at least 3 distinct dC values, got {distinct.size}")

    slope, offset = np.polyfit(dc_ff, differential_mv, 1)
    residual = differential_mv - (slope * dc_ff + offset)
    span = abs(slope) * (dc_ff.max() - dc_ff.min())
    if span == 0:
        raise MeasureError("differential output does not move with dC")

    return Figures(
        gain_mv_per_ff=slope,
        offset_mv=offset,
        linearity_pct=100 * np.abs(residual).max() / span,
    )


def measure_gain(path, skip, vdd):
    data = read(path, COLUMNS)
    frames = sample_frames(data, vdd, skip, extra=["v(dcf)"], minimum=3)
    return fit_gain(frames.extra["v(dcf)"], frames.differential_mv)
