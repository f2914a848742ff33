"""Reader for the tables that the testbenches write with wrdata."""

import numpy as np

from fagre.measure import MeasurementError


def read_table(path, required=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasurementError(f"{path} holds no table")
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path} has a row of the wrong length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} has a value that is not a number") from error
    table = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in required if name not in table]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return table



def column(table, suffix):
    """The one column whose name ends in suffix."""
    names = [name for name in table if name.endswith(suffix)]
    if len(names) != 1:
        raise MeasurementError(f"the table lacks {suffix}")
    return table[names[0]]
