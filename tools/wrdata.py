import math
import sys
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def read(path, complex_data=False, nested=False):
    """Return (names, columns) of one wrdata file.

    With complex_data, every vector after the scale takes two columns (real and
    imaginary) under one repeated name and comes back as one complex array.
    With nested, the scale of a nested dc sweep may restart.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data rows")
    header = lines[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise WaveError(f"{path}: unreadable number ({error})") from None
    width = len(header)
    if any(len(row) != width for row in rows):
        raise WaveError(f"{path}: rows do not match the {width} names of the header")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: data holds nan or inf")

    columns = {header[0]: data[:, 0]}
    if complex_data:
        if (width - 1) % 2:
            raise WaveError(f"{path}: complex data needs two columns a vector")
        for index in range(1, width, 2):
            if header[index] != header[index + 1]:
                raise WaveError(f"{path}: columns {header[index]} and {header[index + 1]} are not one vector")
            columns[header[index]] = data[:, index] + 1j * data[:, index + 1]
    else:
        for index in range(1, width):
            columns[header[index]] = data[:, index]
    scale = data[:, 0]
    if not nested and np.any(np.diff(scale) < 0):
        raise WaveError(f"{path}: scale {header[0]} goes backwards")
    return list(columns), columns


def column(columns, name, path="data"):
    if name not in columns:
        raise WaveError(f"{path}: no vector {name} (has {', '.join(columns)})")
    return columns[name]


def figure(name, value):
    """Print one figure the way signoff reads it."""
    if not math.isfinite(value):
        raise WaveError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run_command(parse, argv=None):
    """Parse the arguments and run the chosen subcommand, failing cleanly on a WaveError."""
    args = parse(sys.argv[1:] if argv is None else argv)
    try:
        args.run(args)
    except WaveError as error:
        fail(str(error))
    return 0
