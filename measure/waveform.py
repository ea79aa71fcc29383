"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

from collections.abc import Mapping
from pathlib import Path

import numpy as np

from .errors import MeasureError

SCALES = ("time", "frequency")


def _key(name):
    return name.strip().lower()


class Columns(Mapping):
    """Vectors of one file by name, matched case-insensitively.

    A bare node name in the header (wrdata of `outp` rather than `v(outp)`)
    also answers to `v(outp)`.
    """

    def __init__(self, path, scale, vectors):
        self.path = path
        self.scale = scale
        self._vectors = vectors

    def _resolve(self, name):
        key = _key(name)
        if key in self._vectors:
            return key
        if key.startswith("v(") and key.endswith(")") and key[2:-1] in self._vectors:
            return key[2:-1]
        raise KeyError(name)

    def __contains__(self, name):
        try:
            self._resolve(name)
        except KeyError:
            return False
        return True

    def __getitem__(self, name):
        return self._vectors[self._resolve(name)]

    def __iter__(self):
        return iter(self._vectors)

    def __len__(self):
        return len(self._vectors)


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _layout(path, names):
    """Group header names into vectors.

    In an AC plot ngspice writes a complex vector as two adjacent columns with
    the same name (real, then imaginary) and a real vector as one column.
    """
    scale = names[0]
    if scale not in SCALES:
        raise MeasureError(f"{path}: first column is '{scale}', expected time or frequency")

    layout = []
    index = 1
    while index < len(names):
        name = names[index]
        if name == scale:
            raise MeasureError(f"{path}: scale '{scale}' repeated in the header (the deck must set wr_singlescale)")
        pair = index + 1 < len(names) and names[index + 1] == name
        if pair and scale == "time":
            raise MeasureError(f"{path}: column '{name}' written twice")
        if any(existing == name for existing, _, _ in layout):
            raise MeasureError(f"{path}: column '{name}' written twice")
        layout.append((name, index, pair))
        index += 2 if pair else 1
    return layout


def _parse_rows(path, lines, width):
    try:
        table = np.loadtxt([line for _, line in lines], dtype=float, comments=None, ndmin=2)
    except ValueError:
        table = None
    if table is not None and table.shape == (len(lines), width):
        return table

    # slow pass, only to name the offending line
    for number, line in lines:
        tokens = line.split()
        if len(tokens) != width:
            raise MeasureError(f"{path}: line {number} has {len(tokens)} values, expected {width} (truncated or ragged row)")
        for token in tokens:
            if not _is_number(token):
                raise MeasureError(f"{path}: line {number}: cannot parse '{token}' as a number")
    raise MeasureError(f"{path}: cannot parse the data rows")


def _check_finite(path, table, names, lines):
    finite = np.isfinite(table)
    if finite.all():
        return
    row, column = np.argwhere(~finite)[0]
    raise MeasureError(f"{path}: non-finite value in '{names[column]}' at line {lines[row][0]}")


def _check_scale(path, scale, values, lines):
    """Return the row mask that keeps the scale strictly increasing.

    ngspice sometimes writes two transient points at the same time around a
    breakpoint. We keep the later of the two, which is the state after the
    breakpoint.
    """
    steps = np.diff(values)
    backwards = np.flatnonzero(steps < 0)
    if backwards.size:
        row = backwards[0] + 1
        raise MeasureError(f"{path}: {scale} goes backwards at line {lines[row][0]}")

    repeated = np.flatnonzero(steps == 0)
    if repeated.size and scale != "time":
        row = repeated[0] + 1
        raise MeasureError(f"{path}: {scale} repeats at line {lines[row][0]}")

    keep = np.ones(values.size, dtype=bool)
    keep[repeated] = False
    return keep


def read(path, required=()):
    """Read a wrdata file into a Columns mapping of numpy arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header_number, header = lines[0]
    names = [_key(token) for token in header.split()]
    if all(_is_number(token) for token in names):
        raise MeasureError(f"{path}: no header line of vector names (the deck must set wr_vecnames)")
    if any(_is_number(token) for token in names):
        raise MeasureError(f"{path}: line {header_number}: header mixes names and numbers")

    layout = _layout(path, names)
    found = Columns(path, names[0], dict.fromkeys([names[0]] + [name for name, _, _ in layout]))
    missing = [name for name in required if name not in found]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)} (found {', '.join(found)})")

    body = lines[1:]
    if len(body) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    table = _parse_rows(path, body, len(names))
    _check_finite(path, table, names, body)
    keep = _check_scale(path, names[0], table[:, 0], body)
    table = table[keep]

    vectors = {names[0]: table[:, 0]}
    for name, index, pair in layout:
        if pair:
            vectors[name] = table[:, index] + 1j * table[:, index + 1]
        else:
            vectors[name] = table[:, index]
    return Columns(path, names[0], vectors)
