"""Gaps between clock-generator phase lines that must never be on together.

A switch is on while any of its lines is at its active level: an NMOS line high or a PMOS line
(the _b copy) low, both read at mid-supply. A pair's gap is the shortest time from one switch
turning off to the other turning on, inside the window of frames measured; an overlap counts
as a negative gap of its length.
"""

import numpy as np

from .edges import crossings
from .errors import MeasureError
from .report import Figures
from .waveform import read

# switch: lines that turn it on, "_b" lines active low
SWITCHES = {
    "ci_vcmo": ("p12", "p12_b"),
    "ci_out": ("p3", "p3_b"),
    "cni_vcmo": ("p13", "p13_b"),
    "cni_out": ("p2", "p2_b"),
    "cnc_vcmo": ("n13", "n13_b"),
    "cnc_out": ("n2", "n2_b"),
    "cnc_vref": ("nbr",),
    "cnc_sum": ("nbs",),
    "sum_vref": ("az",),
    "sum_vrst": ("rst",),
    "autozero": ("az_e",),
    "short": ("p1e", "p1e_b"),
    "cm_connect": ("cmc", "cmc_b"),
    "cm_precharge": ("cmp", "cmp_b"),
}

# pairs that the phase table keeps apart, each named after what an overlap would short
PAIRS = {
    "ci": ("ci_vcmo", "ci_out"),            # CI bottom plate: vcmo against its output; rotor and CCM drive
    "cni": ("cni_vcmo", "cni_out"),         # CNI bottom plate: vcmo against its output
    "cnc_a": ("cnc_vcmo", "cnc_out"),       # CNC plate a: vcmo against the opposite output
    "cnc_b": ("cnc_vref", "cnc_sum"),       # CNC plate b: vref against the summing node
    "reset": ("sum_vref", "sum_vrst"),      # summing node: vref against vrst
    "autozero": ("autozero", "sum_vrst"),   # the autozero opens before the reset starts
    "cmfb": ("cm_connect", "cm_precharge"), # CMFB refresh: connect against precharge
    "short_ci": ("short", "ci_out"),        # output short against each output connection
    "short_cni": ("short", "cni_out"),
    "short_cnc": ("short", "cnc_out"),
    "reset_cni": ("sum_vrst", "cni_out"),   # reset opens before the phase-2 loop closes
    "reset_cnc": ("sum_vrst", "cnc_out"),
}

LINES = sorted({line for lines in SWITCHES.values() for line in lines})


def on_intervals(time, lines, threshold, start, stop):
    """(begin, end) of each stretch over [start, stop] where any of the lines is active.

    An end that the window cuts is -inf or +inf, so that it makes no gap.
    """
    time = np.asarray(time, dtype=float)
    active = np.zeros(time.size, dtype=bool)
    edges = []
    for name, signal in lines.items():
        signal = np.asarray(signal, dtype=float)
        low_active = name.endswith("_b")
        active |= signal < threshold if low_active else signal >= threshold
        edges.append(crossings(time, signal, threshold, "rise"))
        edges.append(crossings(time, signal, threshold, "fall"))
    edges = np.sort(np.concatenate(edges))
    edges = edges[(edges > start) & (edges < stop)]

    # state between edges, probed half-way (every line is linear between samples)
    bounds = np.concatenate(([start], edges, [stop]))
    middles = 0.5 * (bounds[:-1] + bounds[1:])
    state = np.zeros(middles.size, dtype=bool)
    for name, signal in lines.items():
        level = np.interp(middles, time, np.asarray(signal, dtype=float))
        state |= level < threshold if name.endswith("_b") else level >= threshold

    intervals = []
    for index, on in enumerate(state):
        if not on:
            continue
        begin = -np.inf if index == 0 else bounds[index]
        end = np.inf if index == len(state) - 1 else bounds[index + 1]
        if intervals and intervals[-1][1] == begin:
            intervals[-1] = (intervals[-1][0], end)
        else:
            intervals.append((begin, end))
    return intervals


def pair_gap(first, second, start, stop):
    """Shortest off-to-on time between two interval lists inside [start, stop].

    An overlap is minus its length inside the window.
    """
    gap = np.inf
    for a_begin, a_end in first:
        for b_begin, b_end in second:
            overlap = min(a_end, b_end, stop) - max(a_begin, b_begin, start)
            if overlap > 0:
                gap = min(gap, -overlap)
            elif b_begin >= a_end:
                gap = min(gap, b_begin - a_end)
            else:
                gap = min(gap, a_begin - b_end)
    return gap


def gaps(data, vdd, skip):
    """Gap of every pair in seconds, over the frames after the first skip rising clock edges."""
    time = data["time"]
    threshold = vdd / 2
    clock = crossings(time, data["v(clk)"], threshold, "rise")
    if clock.size < skip + 2:
        raise MeasureError(f"{clock.size} rising clock edges, at least {skip + 2} needed after skipping {skip}")
    start, stop = clock[skip], time[-1]
    switches = {}
    for switch, names in SWITCHES.items():
        intervals = on_intervals(time, {name: data[f"v({name})"] for name in names}, threshold, start, stop)
        if not intervals:
            raise MeasureError(f"switch {switch} ({', '.join(names)}) never turns on after clock edge {skip + 1}")
        switches[switch] = intervals
    found = {}
    for pair, (first, second) in PAIRS.items():
        gap = pair_gap(switches[first], switches[second], start, stop)
        if not np.isfinite(gap):
            raise MeasureError(f"pair {pair} ({first}, {second}) has no edge to measure in the window")
        found[pair] = gap
    return found


def measure_clock(path, skip, vdd):
    data = read(path, ["time", "v(clk)"] + [f"v({line})" for line in LINES])
    found = gaps(data, vdd, skip)
    worst = min(found, key=found.get)
    figures = Figures(gap_ns=found[worst] * 1e9)
    figures.notes.append(f"shortest gap: {worst} {' against '.join(PAIRS[worst])}")
    for pair, gap in found.items():
        figures[f"gap_{pair}_ns"] = gap * 1e9
    return figures
