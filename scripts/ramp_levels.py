#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ramp_levels.py   Settled level of every code of the ramp
# ------------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from wrdata import TableError, read_table

CODES = 16


def sample_times(first, period, hold):
    """End of the last clock period of each code, and the end of the period before."""
    ends = first + hold * period * np.arange(1, CODES + 1)
    return ends, ends - period


def measure(time, signal, first, period, hold, span):
    """Levels of codes 0 to 15, span error and settling, from the differential output."""
    ends, previous = sample_times(first, period, hold)
    if time[0] > first:
        raise TableError(f"the record starts at {time[0]:.6g} s, after code 0 at {first:.6g} s")
    if time[-1] < ends[-1]:
        raise TableError(f"the record ends at {time[-1]:.6g} s, before code {CODES - 1} ends at {ends[-1]:.6g} s")
    # Each level is read where the next rising clock edge starts, before any
    # switch moves. The clock source puts a transient breakpoint there.
    levels = np.interp(ends, time, signal)
    earlier = np.interp(previous, time, signal)

    # The output falls as the code rises, so the span is taken with its sign:
    # a swapped output gives a negative span and an error near 200%.
    span_measured = levels[0] - levels[-1]

    figures = {f"level_{code}_v": float(level) for code, level in enumerate(levels)}
    figures["span_v"] = float(span_measured)
    figures["span_error_pct"] = float(100 * abs(span_measured / span - 1))
    figures["settle_pct"] = float(100 * np.max(np.abs(levels - earlier)) / (span / 2))
    return figures


def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not positive")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--period", type=positive, required=True, help="clock period, s")
    parser.add_argument("--first", type=float, required=True, help="rising edge that starts code 0 in the array, s")
    parser.add_argument("--hold", type=int, choices=range(2, 65), required=True, metavar="CLOCKS", help="clocks per code")
    parser.add_argument("--span", type=positive, required=True, help="expected level of code 0 less that of code 15, V")
    args = parser.parse_args(argv)
    try:
        time, positive_output, negative_output = read_table(args.file, ["time", "v(outp)", "v(outn)"])
        figures = measure(time, positive_output - negative_output, args.first, args.period, args.hold, args.span)
    except TableError as error:
        print(f"ramp_levels: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
