"""Whole-converter run at full scale: gain, swing, common mode and power."""

import numpy as np

from .edges import interval_mean
from .errors import MeasureError
from .frames import OUTPUTS, sample_frames
from .report import Figures
from .waveform import read

COLUMNS = ("time", *OUTPUTS, "v(dcf)", "i(vdd)")
FULL_SCALE_FF = 32.0

# a frame counts as full scale when its dC is this close
DC_TOLERANCE_FF = 0.5


def full_scale_figures(dc_ff, differential_mv, common_mode_mv):
    dc_ff = np.asarray(dc_ff, dtype=float)
    differential_mv = np.asarray(differential_mv, dtype=float)
    positive = np.abs(dc_ff - FULL_SCALE_FF) < DC_TOLERANCE_FF
    negative = np.abs(dc_ff + FULL_SCALE_FF) < DC_TOLERANCE_FF
    if not positive.any() or not negative.any():
        raise MeasureError(
            f"need frames at both +{FULL_SCALE_FF:g} and -{FULL_SCALE_FF:g} fF "
            f"(found {positive.sum()} and {negative.sum()})"
        )

    difference = differential_mv[positive].mean() - differential_mv[negative].mean()
    return Figures(
        gain_mv_per_ff=difference / (2 * FULL_SCALE_FF),
        swing_mv=difference / 2,
        cm_mv=float(np.mean(common_mode_mv)),
    )


def supply_power_uw(time, supply_current, vdd, start, end):
    """Average power drawn from vdd between two instants.

    ngspice reports a source's current as negative while it delivers power.
    """
    power = vdd * interval_mean(time, -np.asarray(supply_current), start, end)
    if power <= 0:
        raise MeasureError(f"supply delivers no power ({1e6 * power:.6g} uW), check the sign of i(vdd)")
    return 1e6 * power


def measure_convert(path, skip, vdd):
    data = read(path, COLUMNS)
    frames = sample_frames(data, vdd, skip, extra=["v(dcf)"], minimum=2)
    full_scale = full_scale_figures(frames.extra["v(dcf)"], frames.differential_mv, frames.common_mode_mv)
    power = supply_power_uw(data["time"], data["i(vdd)"], vdd, frames.time[0], frames.time[-1])
    return Figures(
        gain_mv_per_ff=full_scale["gain_mv_per_ff"],
        power_uw=power,
        swing_mv=full_scale["swing_mv"],
        cm_mv=full_scale["cm_mv"],
    )
