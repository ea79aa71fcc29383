"""Type-A rejection: output shift from a reset-reference error, RNSF off and on."""

import math

import numpy as np

from .edges import high_pulses, interval_mean
from .errors import MeasureError
from .frames import OUTPUTS, sample_frames
from .report import Figures
from .waveform import read

COLUMNS = ("time", *OUTPUTS, "v(clk)", "v(verr)")
ERROR_STEP_MV = 2.0

# errors smaller than this count as neither sign
SIGN_DEADBAND_MV = 0.1

MINIMUM_SHIFT_MV = 1e-6
CEILING_DB = 120.0


def frame_errors_mv(time, clock, error, sample_times, threshold):
    """Mean of the error over the last complete clock-high interval before each sample."""
    pulses = high_pulses(time, clock, threshold)
    errors = []
    for sample in sample_times:
        done = pulses[pulses[:, 1] <= sample]
        if not done.size:
            raise MeasureError(f"no complete clock-high interval before the sample at {sample * 1e6:.4g} us")
        start, end = done[-1]
        errors.append(1e3 * interval_mean(time, error, start, end))
    return np.array(errors)


def shift_per_step_mv(errors_mv, differential_mv):
    """Output shift for a 2 mV error, from a least-squares line against the error."""
    errors_mv = np.asarray(errors_mv, dtype=float)
    if not (errors_mv > SIGN_DEADBAND_MV).any() or not (errors_mv < -SIGN_DEADBAND_MV).any():
        raise MeasureError("errors of both signs are needed among the kept frames")
    slope, _ = np.polyfit(errors_mv, differential_mv, 1)
    return slope * ERROR_STEP_MV


def rejection_figures(shift_off_mv, shift_on_mv, expected_mv, tolerance):
    if expected_mv <= 0 or tolerance <= 0:
        raise MeasureError("expected shift and tolerance must be positive")
    if abs(abs(shift_off_mv) - expected_mv) > tolerance * expected_mv:
        raise MeasureError(
            f"RNSF-off shift {shift_off_mv:.4g} mV is not within {100 * tolerance:g} % "
            f"of the expected {expected_mv:.4g} mV, so the bench does not apply the error as intended"
        )

    figures = Figures(shift_off_mv=shift_off_mv, shift_on_mv=shift_on_mv)
    if abs(shift_on_mv) < MINIMUM_SHIFT_MV:
        rejection = math.inf
    else:
        rejection = 20 * math.log10(abs(shift_off_mv) / abs(shift_on_mv))
    if rejection > CEILING_DB:
        figures.notes.append(f"RNSF-on shift {shift_on_mv:.3g} mV, rejection reported at the {CEILING_DB:g} dB ceiling")
        rejection = CEILING_DB
    figures["rejection_db"] = rejection
    figures["expected_off_mv"] = expected_mv
    return figures


def measure_shift(path, skip, vdd):
    data = read(path, COLUMNS)
    frames = sample_frames(data, vdd, skip, minimum=2)
    errors = frame_errors_mv(data["time"], data["v(clk)"], data["v(verr)"], frames.time, vdd / 2)
    return shift_per_step_mv(errors, frames.differential_mv)


def measure_rejection(off_path, on_path, skip, vdd, expected_mv, tolerance):
    shift_off = measure_shift(off_path, skip, vdd)
    shift_on = measure_shift(on_path, skip, vdd)
    return rejection_figures(shift_off, shift_on, expected_mv, tolerance)
