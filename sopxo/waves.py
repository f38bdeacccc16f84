import math
import os
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file or signal that cannot be measured."""


def record_path(given, default):
    """The record named on the command line, or else the bench's own in $SIGNOFF_DIR."""
    if given:
        return Path(given)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / default
    raise WaveformError("no file given and SIGNOFF_DIR is not set")


def read_wrdata(path, required=(), scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to numpy array, the scale (time unless given) included.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: file is empty")

    # header
    header_line, names = lines[0]
    if any(_is_number(name) for name in names):
        raise WaveformError(f"{path}: line {header_line} is not a header of column names")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise WaveformError(f"{path}: duplicate columns {', '.join(duplicates)}")
    missing = [name for name in dict.fromkeys([scale, *required]) if name not in names]
    if missing:
        raise WaveformError(f"{path}: missing columns {', '.join(missing)} (header has {' '.join(names)})")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveformError(f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        row = []
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise WaveformError(f"{path}: line {number}, column {name}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path}: line {number}, column {name}: '{field}' is not finite")
            row.append(value)
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    table = np.array(rows)
    columns = {name: table[:, index] for index, name in enumerate(names)}

    # scale
    axis = columns[scale]
    backward = np.flatnonzero(np.diff(axis) <= 0)
    if backward.size:
        row = backward[0] + 1
        raise WaveformError(f"{path}: line {lines[row + 1][0]}: {scale} does not increase "
                            f"({axis[row - 1]:g}, then {axis[row]:g})")
    return columns


def write_wrdata(path, columns):
    """Write columns (time first) in the same layout as ngspice wrdata."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as stream:
        stream.write("".join(f" {name:<15s}" for name in names) + "\n")
        for row in table:
            stream.write("".join(f"{value: .8e} " for value in row) + "\n")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
