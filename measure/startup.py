"""Output common mode against vdd/2 while the supply ramps up."""

import numpy as np

from .edges import falling_edges
from .errors import MeasureError
from .report import Figures
from .waveform import read

COLUMNS = ("time", "v(valid)", "v(outp)", "v(outn)", "v(vdd)")


def common_mode_errors_mv(data, vdd):
    """Signed output common-mode error at every falling edge of valid."""
    time = data["time"]
    edges = falling_edges(time, data["v(valid)"], vdd / 2)
    common_mode = 0.5 * (np.interp(edges, time, data["v(outp)"]) + np.interp(edges, time, data["v(outn)"]))
    target = 0.5 * np.interp(edges, time, data["v(vdd)"])
    return 1e3 * (common_mode - target)


def window_figures(errors_mv, first, last):
    """Worst and last error over clocks first..last, counted from 1."""
    if not 1 <= first <= last:
        raise MeasureError(f"clock window {first}..{last} is not valid")
    if len(errors_mv) < last:
        raise MeasureError(f"{len(errors_mv)} falling edges of valid, {last} needed")
    window = np.asarray(errors_mv[first - 1 : last])
    return Figures(cm_error_mv=float(np.abs(window).max()), cm_final_mv=float(window[-1]))


def measure_startup(path, vdd, first, last):
    data = read(path, COLUMNS)
    errors = common_mode_errors_mv(data, vdd)
    if errors.size < last:
        raise MeasureError(f"{path}: {errors.size} falling edges of valid, {last} needed")
    return window_figures(errors, first, last)
