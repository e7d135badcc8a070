#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# step_response.py   Virtual-ground excursion and recovery at code steps
# ------------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from isi_charge import charge
from wrdata import TableError, read_table

# Steps of benches/step.spice: name, codes, first array period at the new code
# and its periods until the next change. The four-code steps are the largest of
# the modulator in range; the full-scale steps are overloads.
STEPS = (
    ("up", 5, 9, 5, 4),
    ("down", 9, 5, 9, 4),
    ("full_up", 0, 15, 17, 12),
    ("full_down", 15, 0, 29, 12),
)
IN_RANGE = ("up", "down")
OVERLOAD = ("full_up", "full_down")

# Differential output of code 0 less that of code 15, V. The output falls as
# the code rises.
FULL_SCALE = 1.4
CODES = 15

# 0.1% of the 1.4 V differential full scale
BAND = 1.4e-3

# Largest share of its code step by which a hold's settled level may miss.
# Four clocks do not settle the output, and at ss_hot the last period means of
# the four-code holds moved 15.5% and 20.5% less than their steps. A third of
# the step covers that and the 2% span row, and still fails a half-size step.
STEP_TOLERANCE = 1 / 3

# Periods at the end of an overload hold that must lie inside the band, the
# last one being the settled level itself
SETTLED_PERIODS = 3

COLUMNS = ["time", "vgp", "vgn", "outp", "outn"]


def mean(time, value, start, stop):
    return charge(time, value, start, stop) / (stop - start)


def excursion(time, value, first, period, start, length):
    """Largest deviation over the hold from the mean of the period before it."""
    begin = first + start * period
    settled = mean(time, value, begin - period, begin)
    keep = (time >= begin) & (time <= begin + length * period)
    return float(np.max(np.abs(value[keep] - settled)))


def recovery(time, value, first, period, start, length):
    """Time from the step until the period means stay within BAND of the last
    period's mean."""
    means = [mean(time, value, first + (start + index) * period, first + (start + index + 1) * period)
             for index in range(length)]
    settled = means[-1]
    outside = [index for index, level in enumerate(means) if abs(level - settled) > BAND]
    if outside and outside[-1] >= length - SETTLED_PERIODS:
        raise TableError(f"not settled within {length} periods after period {start}")
    return (outside[-1] + 1 if outside else 0) * period


def level_move(time, value, first, period, start, length):
    """Last period mean of a hold less that of the hold before it."""
    def period_mean(index):
        return mean(time, value, first + index * period, first + (index + 1) * period)
    return period_mean(start + length - 1) - period_mean(start - 1)


def check_moves(figures, steps=STEPS):
    for name, old, new, _, _ in steps:
        expected = 1000 * (old - new) * FULL_SCALE / CODES
        moved = figures[f"move_{name}_mv"]
        if abs(moved / expected - 1) > STEP_TOLERANCE:
            raise TableError(f"code {old} to {new}: the output moved {moved:.1f} mV, "
                             f"not {expected:.1f} mV within {100 * STEP_TOLERANCE:.0f}%")


def measure(time, columns, first, period, steps=STEPS):
    last = max(start + length for _, _, _, start, length in steps)
    if time[0] > first or time[-1] < first + last * period:
        raise TableError("the record does not cover every step")
    differential = columns["outp"] - columns["outn"]
    figures = {}
    for name, _, _, start, length in steps:
        figures[f"excursion_{name}_mv"] = 1000 * max(
            excursion(time, columns[node], first, period, start, length) for node in ("vgp", "vgn"))
        figures[f"move_{name}_mv"] = 1000 * level_move(time, differential, first, period, start, length)
        if name in OVERLOAD:
            figures[f"recovery_{name}_ns"] = 1e9 * recovery(time, differential, first, period, start, length)
    figures["excursion_mv"] = max(figures[f"excursion_{name}_mv"] for name in IN_RANGE)
    figures["overload_excursion_mv"] = max(figures[f"excursion_{name}_mv"] for name in OVERLOAD)
    figures["recovery_ns"] = max(figures[f"recovery_{name}_ns"] for name in OVERLOAD)
    check_moves(figures, steps)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--period", type=float, required=True, help="clock period, s")
    parser.add_argument("--first", type=float, required=True, help="rising edge that starts array period 0, s")
    args = parser.parse_args(argv)
    try:
        columns = read_table(args.file, COLUMNS)
        figures = measure(columns[0], dict(zip(COLUMNS[1:], columns[1:])), args.first, args.period)
    except TableError as error:
        print(f"step_response: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
