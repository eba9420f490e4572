# ----------------------------------------------------------------------------
# waves.py : reader for ngspice wrdata files
# ----------------------------------------------------------------------------

import math

import numpy as np

from moiret import MeasureError


class Waves(dict):
    """Signals of one file by lower-case name, raising MeasureError for a missing one."""

    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = str(path)

    def __missing__(self, name):
        key = name.lower()
        if key != name and key in self:
            return self[key]
        raise MeasureError(f"{self.path}: no signal {name!r} (found: {', '.join(self)})")


def load(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    # header
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")
    header_line, names = rows[0]
    names = [name.lower() for name in names]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: line {header_line} is not a header of signal names "
                           "(write with wr_vecnames set)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated signal names in the header "
                           "(write with wr_singlescale set)")

    # data rows
    values = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, "
                               f"the header names {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} holds nan or inf")
        values.append(row)
    if not values:
        raise MeasureError(f"{path}: header but no data")

    table = np.array(values)
    return Waves(path, {name: table[:, column] for column, name in enumerate(names)})


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
