"""Per-frame samples taken at the falling edge of valid."""

from dataclasses import dataclass

import numpy as np

from .edges import falling_edges
from .errors import MeasureError

OUTPUTS = ("v(valid)", "v(outp)", "v(outn)")


@dataclass
class Frames:
    time: np.ndarray
    differential_mv: np.ndarray
    common_mode_mv: np.ndarray
    extra: dict


def sample_frames(data, vdd, skip=0, extra=(), minimum=1):
    """Sample the outputs, and any extra column, at every falling edge of valid.

    The first `skip` samples are dropped as warm-up.
    """
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd}")
    if skip < 0:
        raise MeasureError(f"skip must not be negative, got {skip}")

    time = data["time"]
    edges = falling_edges(time, data["v(valid)"], vdd / 2)
    if edges.size - skip < minimum:
        raise MeasureError(
            f"{data.path}: {edges.size} falling edges of valid, {minimum} needed after skipping {skip}"
        )
    edges = edges[skip:]

    outp = np.interp(edges, time, data["v(outp)"])
    outn = np.interp(edges, time, data["v(outn)"])
    columns = {name: np.interp(edges, time, data[name]) for name in extra}
    return Frames(edges, 1e3 * (outp - outn), 0.5e3 * (outp + outn), columns)
