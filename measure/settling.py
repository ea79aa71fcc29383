"""Phase-3 settling: the same frames at 250 kHz and with phases four times longer."""

import numpy as np

from .edges import falling_edges, high_pulses, rising_edges
from .errors import MeasureError
from .frames import OUTPUTS, sample_frames
from .report import Figures
from .waveform import read

COLUMNS = ("time", *OUTPUTS, "v(dcf)", "v(az)", "v(rst)", "v(p2)")

DC_TOLERANCE_FF = 0.5

# slow samples below this are too small to divide by
MINIMUM_SAMPLE_MV = 1.0


def relative_error_pct(fast_mv, slow_mv):
    fast_mv = np.asarray(fast_mv, dtype=float)
    slow_mv = np.asarray(slow_mv, dtype=float)
    small = np.flatnonzero(np.abs(slow_mv) < MINIMUM_SAMPLE_MV)
    if small.size:
        raise MeasureError(f"slow sample {small[0]} is {slow_mv[small[0]]:.3g} mV, too small to compare against")
    return float(np.max(np.abs(fast_mv - slow_mv) / np.abs(slow_mv)) * 100)


def phase1_durations(time, az, rst, threshold):
    """From each rising edge of az to the falling edge of rst that ends the phase."""
    starts = rising_edges(time, az, threshold)
    ends = falling_edges(time, rst, threshold)
    durations = []
    previous_end = -np.inf
    for end in ends:
        before = starts[(starts < end) & (starts > previous_end)]
        if before.size:
            durations.append(end - before[-1])
        previous_end = end
    return np.array(durations)


def phase_lengths_ns(data, vdd):
    threshold = vdd / 2
    time = data["time"]
    phase1 = phase1_durations(time, data["v(az)"], data["v(rst)"], threshold)
    pulses = high_pulses(time, data["v(p2)"], threshold)
    phase2 = pulses[:, 1] - pulses[:, 0]
    for name, durations in (("phase 1 (az to rst)", phase1), ("phase 2 (p2)", phase2)):
        if durations.size < 2:
            raise MeasureError(f"{data.path}: {durations.size} complete {name} pulses, at least 2 needed")
    return 1e9 * np.median(phase1), 1e9 * np.median(phase2)


def measure_settling(fast_path, slow_path, skip, vdd):
    fast_data = read(fast_path, COLUMNS)
    slow_data = read(slow_path, COLUMNS)
    fast = sample_frames(fast_data, vdd, skip, extra=["v(dcf)"])
    slow = sample_frames(slow_data, vdd, skip, extra=["v(dcf)"])

    count = min(fast.time.size, slow.time.size)
    fast_dc = fast.extra["v(dcf)"][:count]
    slow_dc = slow.extra["v(dcf)"][:count]
    apart = np.flatnonzero(np.abs(fast_dc - slow_dc) > DC_TOLERANCE_FF)
    if apart.size:
        frame = apart[0]
        raise MeasureError(
            f"dC differs between the runs at kept frame {frame}: "
            f"{fast_dc[frame]:.4g} fF fast, {slow_dc[frame]:.4g} fF slow"
        )

    error = relative_error_pct(fast.differential_mv[:count], slow.differential_mv[:count])
    phase1_fast, phase2_fast = phase_lengths_ns(fast_data, vdd)
    phase1_slow, phase2_slow = phase_lengths_ns(slow_data, vdd)
    return Figures(
        error_pct=error,
        phase1_ns_fast=phase1_fast,
        phase1_ns_slow=phase1_slow,
        phase2_ns_fast=phase2_fast,
        phase2_ns_slow=phase2_slow,
    )
