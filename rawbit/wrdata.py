"""Columns of an ngspice wrdata file, read strictly."""

import math
import os


def numbers(path, number, line, width, error):
    """The width finite numbers of one line of a data file, or None for a blank line."""
    fields = line.split()
    if not fields:
        return None
    if len(fields) != width:
        raise error(f"{path}:{number}: {len(fields)} columns, {width} expected")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise error(f"{path}:{number}: not a number in {line.strip()!r}")
    if not all(math.isfinite(value) for value in values):
        raise error(f"{path}:{number}: value not finite")
    return values


def read_columns(path, count, least, error):
    """Rows [scale, value 1, ..., value count] of a file of count vectors, each written
    with its scale; error is the exception raised on a missing, garbled or short file."""
    if not os.path.isfile(path):
        raise error(f"missing data file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            values = numbers(path, number, line, 2 * count, error)
            if values is not None:
                rows.append([values[0]] + values[1::2])
    if len(rows) < least:
        raise error(f"{path}: only {len(rows)} rows")
    return rows
