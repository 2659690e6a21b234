"""Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
from pathlib import Path

import numpy as np

from measure.errors import MeasureError


def read_wrdata(path, names, scale):
    """The scale column and the named vectors, as numpy arrays keyed by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0]
    if header[0] != scale:
        raise MeasureError(f"{path}: first column {header[0]!r}, expected {scale!r}")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    try:
        rows = np.array([[float(x) for x in line] for line in lines[1:]])
    except ValueError as exc:
        raise MeasureError(f"{path}: {exc}") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: expected at least two rows of {len(header)} numbers")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    if not np.all(np.diff(rows[:, 0]) > 0):
        raise MeasureError(f"{path}: {scale} does not increase")
    columns = {scale: rows[:, 0]}
    for name in names:
        columns[name] = rows[:, header.index(name)]
    return columns
