"""Reader for ngspice `wrdata` files written with wr_singlescale and wr_vecnames."""
import re

import numpy as np

from gisanode.errors import MeasureError

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_NUMBER = re.compile(NUMBER)


class Table:
    """Named columns of one wrdata file; the first column is the scale (time or frequency)."""

    def __init__(self, path, names, data):
        self.path = path
        self.names = list(names)
        self._index = {name.lower(): i for i, name in enumerate(self.names)}
        self._data = data

    @property
    def scale(self):
        return self._data[:, 0]

    @property
    def scale_name(self):
        return self.names[0]

    def __len__(self):
        return self._data.shape[0]

    def __contains__(self, name):
        return name.lower() in self._index

    def __getitem__(self, name):
        try:
            return self._data[:, self._index[name.lower()]]
        except KeyError:
            raise MeasureError(f"{self.path}: no column {name!r}; the file has {' '.join(self.names)}") from None


def _bad_row(path, number, line, width):
    tokens = line.split()
    if len(tokens) != width:
        return MeasureError(f"{path}:{number}: {len(tokens)} values where the header names {width} columns")
    for token in tokens:
        if not _NUMBER.fullmatch(token):
            kind = "NaN or infinite value" if token.lower().lstrip("+-") in ("nan", "inf", "infinity") else "non-numeric token"
            return MeasureError(f"{path}:{number}: {kind} {token!r}")
    return MeasureError(f"{path}:{number}: unreadable row")


def parse(text, path="<text>", require=(), scale=None):
    """Parse wrdata text into a Table; any malformed content raises MeasureError.

    `require` lists column names that must be present, `scale` the expected first name (case-insensitive).
    """
    lines = text.split("\n")
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0].split()
    if not names:
        raise MeasureError(f"{path}:1: empty header line")
    if any(_NUMBER.fullmatch(name) for name in names):
        raise MeasureError(f"{path}:1: the first line is not a header of names (write it with `set wr_vecnames`)")
    if scale is not None and names[0].lower() != scale.lower():
        raise MeasureError(f"{path}:1: the scale is {names[0]!r}, expected {scale!r}")
    seen = set()
    for name in names:
        if name.lower() in seen:
            raise MeasureError(f"{path}:1: column {name!r} appears twice (write it with `set wr_singlescale`)")
        seen.add(name.lower())
    width = len(names)
    row = re.compile(r"\s*" + r"\s+".join([NUMBER] * width) + r"\s*")
    rows = lines[1:]
    for number, line in enumerate(rows, start=2):
        if not row.fullmatch(line):
            raise _bad_row(path, number, line, width)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows; at least 2 are needed")
    data = np.array([line.split() for line in rows], dtype=float)
    if not np.all(np.isfinite(data)):
        bad = int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasureError(f"{path}:{bad + 2}: value out of floating-point range")
    steps = np.diff(data[:, 0])
    if not np.all(steps > 0):
        bad = int(np.argmax(steps <= 0))
        raise MeasureError(f"{path}:{bad + 3}: the scale {names[0]} does not increase ({data[bad, 0]:g} then {data[bad + 1, 0]:g})")
    table = Table(path, names, data)
    missing = [name for name in require if name not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}; the file has {' '.join(names)}")
    return table


def read(path, require=(), scale=None):
    """Read a wrdata file into a Table; see parse() for `require` and `scale`."""
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    return parse(text, path, require, scale)
