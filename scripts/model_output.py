# ------------------------------------------------------------------------------
# model_output.py   Reads the output file of the channel model
# ------------------------------------------------------------------------------
import numpy as np

from wrdata import TableError


def read_output(path):
    """Edges, codes and differential output of a model run, one line an edge."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None

    numbers, rows = [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 3:
            raise TableError(f"{path} line {number}: not 'edge code volts'")
        numbers.append(number)
        rows.append(fields)
    if not rows:
        raise TableError(f"{path}: no data")

    try:
        edges = np.array([int(fields[0]) for fields in rows])
        codes = np.array([int(fields[1]) for fields in rows])
        volts = np.array([fields[2] for fields in rows], dtype=float)
    except ValueError:
        raise TableError(f"{path}: a line is not 'edge code volts' in numbers") from None

    bad = (codes < 0) | (codes > 15) | ~np.isfinite(volts)
    if bad.any():
        raise TableError(f"{path} line {numbers[np.argmax(bad)]}: code or value out of range")
    gaps = np.diff(edges) != 1
    if gaps.any():
        row = np.argmax(gaps) + 1
        raise TableError(f"{path} line {numbers[row]}: edge {edges[row]} follows edge {edges[row - 1]}")
    return edges, codes, volts
