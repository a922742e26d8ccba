# ==============================================================================
# spicedata.py    readers for ngspice wrdata files
# ==============================================================================

from pathlib import Path

import numpy as np


class DataError(RuntimeError):
    """A data file is missing, empty or garbled."""


def read_table(path, columns):
    """Rows of exactly `columns` numbers; anything else is an error."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise DataError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise DataError(f"{path}:{number}: {error}") from None
    if not rows:
        raise DataError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: non-finite values")
    return table


def read_real(path, vectors):
    """wrdata of real vectors: (scale, values[vectors])."""
    table = read_table(path, 2 * vectors)
    return table[:, 0], [table[:, 2 * k + 1] for k in range(vectors)]


def read_complex(path, vectors):
    """wrdata of complex vectors: (frequency, values[vectors])."""
    table = read_table(path, 3 * vectors)
    values = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(vectors)]
    return table[:, 0], values
