import re

import numpy as np

from . import MeasureError

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def parse(token, where):
    if not NUMBER.fullmatch(token):
        raise MeasureError(f"{where}: '{token}' is not a number")
    value = float(token)
    if not np.isfinite(value):
        raise MeasureError(f"{where}: '{token}' is not finite")
    return value


def read_wrdata(path, vectors, complex_values=False):
    # ngspice writes every vector as its own scale column followed by the
    # value (real) or by the real and imaginary parts (complex), no header
    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != vectors * width:
            raise MeasureError(
                f"{path.name} line {number}: {len(fields)} columns, "
                f"expected {vectors * width}")
        rows.append([parse(field, f"{path.name} line {number}") for field in fields])
    if not rows:
        raise MeasureError(f"{path.name}: no data")

    table = np.array(rows).reshape(len(rows), vectors, width)
    scale = table[:, 0, 0]
    if not (table[:, :, 0] == scale[:, None]).all():
        raise MeasureError(f"{path.name}: the scale columns differ")

    if complex_values:
        values = [table[:, k, 1] + 1j * table[:, k, 2] for k in range(vectors)]
    else:
        values = [table[:, k, 1] for k in range(vectors)]
    return scale, values


def read_rows(path, columns, meaning):
    """Rows of a plain table the testbench wrote, every row with its columns as numbers."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path.name} line {number}"
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{where}: expected {meaning}")
        rows.append([parse(field, where) for field in fields])
    if not rows:
        raise MeasureError(f"{path.name}: no data")
    return rows


def read_numbers(path, count):
    tokens = path.read_text().split()
    if len(tokens) != count:
        raise MeasureError(f"{path.name}: {len(tokens)} numbers, expected {count}")
    return [parse(token, path.name) for token in tokens]


def require_increasing(scale, path):
    if not (np.diff(scale) > 0).all():
        raise MeasureError(f"{path.name}: the scale does not rise strictly")


def drop_repeated_times(time, values, path):
    # a transient repeats a time point at some breakpoints; the later sample is kept
    if (np.diff(time) < 0).any():
        raise MeasureError(f"{path.name}: the time falls somewhere")
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], values[keep]


def check_window(time, start, end):
    if not start < end:
        raise MeasureError(f"window {start:g} to {end:g} s ends before it starts")
    if start < time[0] or end > time[-1]:
        raise MeasureError(
            f"window {start:g} to {end:g} s is not inside {time[0]:g} to {time[-1]:g} s")
    return np.count_nonzero((time >= start) & (time <= end))
