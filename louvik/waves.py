"""Reader of ngspice wrdata files"""

import math
import re
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def _plain_name(name):
    # Accept v(node) and i(source) as written by wrdata for the bare node name
    match = re.fullmatch(r"[vi]\((.+)\)", name.lower())
    return match.group(1) if match else name.lower()


def read_wave(path, columns):
    """Columns of a file written with wr_singlescale and wr_vecnames.

    The first listed column is the scale and must never decrease.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveError(f"{path}: file is empty")

    # Locate the requested columns by name
    names = [_plain_name(name) for name in lines[0].split()]
    positions = []
    for column in columns:
        if column.lower() not in names:
            raise WaveError(f"{path}: column {column} is missing (found {' '.join(names)})")
        positions.append(names.index(column.lower()))
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows of data")

    # Parse every row in full
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} values, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: non-numeric value") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"{path}:{number}: non-finite value")
        rows.append(row)
    data = np.array(rows)

    scale = data[:, positions[0]]
    if np.any(np.diff(scale) < 0.0):
        row = int(np.argmax(np.diff(scale) < 0.0)) + 3
        raise WaveError(f"{path}:{row}: {columns[0]} decreases")
    return {column: data[:, position] for column, position in zip(columns, positions)}
