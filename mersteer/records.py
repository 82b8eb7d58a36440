"""Reading ngspice wrdata files"""

import math
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record that is missing, garbled or too short to measure."""


def read_wrdata(path, vectors):
    """Return (x, [y per vector]) from a wrdata file of pairs (x, y) for each vector."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 2 * vectors:
            raise RecordError(f"{path}:{number}: {len(values)} columns, expected {2 * vectors}")
        if not all(map(math.isfinite, values)):
            raise RecordError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise RecordError(f"{path}: the record is empty")
    table = np.array(rows)
    x = table[:, 0]
    for column in range(2, 2 * vectors, 2):
        if not np.array_equal(table[:, column], x):
            raise RecordError(f"{path}: the vectors do not share one sweep")
    return x, [table[:, column] for column in range(1, 2 * vectors, 2)]
