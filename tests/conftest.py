"""Synthetic waveforms for the measure tests, written in ngspice wrdata format."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

CASES = Path(__file__).resolve().parent / "cases"

EDGE = 1e-9


def write_wrdata(path, columns):
    """Write columns (scale first) as wrdata does, a complex vector as two columns."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)

    rows = np.column_stack(data)
    lines = ["".join(f" {name:<17s}" for name in names)]
    lines += ["".join(f" {value: .10e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def pulse(start, end, high, low=0.0, edge=EDGE):
    """Breakpoints of a pulse whose edges cross mid-level at start and end."""
    return [
        (start - edge / 2, low),
        (start + edge / 2, high),
        (end - edge / 2, high),
        (end + edge / 2, low),
    ]


class Signals:
    """Piecewise-linear signals evaluated together on the union of their breakpoints.

    Every signal is then exactly linear between neighbouring rows, so a reader
    that interpolates linearly recovers every breakpoint and crossing exactly.
    """

    def __init__(self, stop, rows=200):
        self.stop = stop
        self.grid = [np.linspace(0, stop, rows)]
        self.points = {}

    def add(self, name, points, initial=0.0):
        times, values = (np.array(column) for column in zip(*sorted(points)))
        if times[0] > 0:
            times, values = np.insert(times, 0, 0.0), np.insert(values, 0, initial)
        self.points[name] = (times, values)
        self.grid.append(times)

    def columns(self):
        time = np.unique(np.concatenate(self.grid))
        time = time[(time >= 0) & (time <= self.stop)]
        columns = {"time": time}
        for name, (times, values) in self.points.items():
            columns[name] = np.interp(time, times, values)
        return columns


# frame timing as fractions of the clock period
TIMING = {
    "az": (0.005, 0.100),
    "rst": (0.005, 0.150),
    "p2": (0.155, 0.4925),
    "clk": (0.001, 0.5),
    "valid": (0.6, 0.975),
    "settled": 0.75,
}


def converter(
    period,
    differential_v,
    dc_ff=None,
    common_mode_v=0.9,
    vdd=1.8,
    timing=TIMING,
    margin=2,
):
    """Columns of a converter run, one frame per entry of differential_v.

    The differential output is shorted to zero until the middle of the frame,
    ramps to the frame's value by `settled`, and is held until just after the
    frame ends. valid rises during the ramp, so a sample taken on its rising
    edge reads a partly settled output.
    """
    count = len(differential_v)
    stop = (count + margin) * period
    signals = Signals(stop, rows=40 * (count + margin))
    common_mode = np.broadcast_to(np.asarray(common_mode_v, dtype=float), (count,))
    dc = np.zeros(count) if dc_ff is None else np.asarray(dc_ff, dtype=float)

    differential, common, dcf = [], [], []
    lines = {name: [] for name in ("az", "rst", "p2", "clk", "valid")}
    for frame in range(count):
        start = frame * period
        differential += [
            (start + 0.5 * period, 0.0),
            (start + timing["settled"] * period, differential_v[frame]),
            (start + 1.01 * period, differential_v[frame]),
            (start + 1.02 * period, 0.0),
        ]
        common += [(start + 0.03 * period, common_mode[frame]), (start + 1.01 * period, common_mode[frame])]
        dcf += [(start + 0.001 * period, dc[frame]), (start + 0.999 * period, dc[frame])]
        for name in lines:
            rise, fall = timing[name]
            lines[name] += pulse(start + rise * period, start + fall * period, vdd)

    signals.add("differential", differential)
    signals.add("common", common, initial=common_mode[0])
    signals.add("v(dcf)", dcf, initial=dc[0])
    for name, points in lines.items():
        signals.add(f"v({name})", points)

    columns = signals.columns()
    differential = columns.pop("differential")
    common = columns.pop("common")
    columns["v(outp)"] = common + differential / 2
    columns["v(outn)"] = common - differential / 2
    return columns


def extend(columns, name, points, refine=()):
    """Add a piecewise-linear column, inserting its breakpoints into the time grid."""
    times, values = zip(*sorted(points))
    time = np.unique(np.concatenate([columns["time"], times, *refine]))
    time = time[(time >= 0) & (time <= columns["time"][-1])]
    extended = {"time": time}
    for key, column in columns.items():
        if key != "time":
            extended[key] = np.interp(time, columns["time"], column)
    extended[name] = np.interp(time, times, values)
    return extended


def select(columns, *names):
    return {name: columns[name] for name in ("time", *names)}


class Synth:
    write = staticmethod(write_wrdata)
    pulse = staticmethod(pulse)
    converter = staticmethod(converter)
    select = staticmethod(select)
    extend = staticmethod(extend)
    Signals = Signals
    timing = TIMING
    cases = CASES


@pytest.fixture
def synth():
    return Synth
