"""Column data files."""

from pathlib import Path

import numpy as np


class DataError(ValueError):
    """An input file that cannot give a figure."""


def read_columns(path, names, minimum_rows=20):
    """Return the named columns of a whitespace table with a header line."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: file is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path}: file is empty")

    header, rows = lines[0], lines[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")
    if len(rows) < minimum_rows:
        raise DataError(f"{path}: {len(rows)} rows, at least {minimum_rows} needed")

    # parse every row, naming the first bad one
    table = np.empty((len(rows), len(header)))
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise DataError(f"{path}: line {number} has {len(row)} fields, header has {len(header)}")
        try:
            table[number - 2] = [float(field) for field in row]
        except ValueError:
            raise DataError(f"{path}: line {number} is not numeric: {' '.join(row)}") from None
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: contains nan or inf")

    return {name: table[:, header.index(name)] for name in names}
