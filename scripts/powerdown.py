#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# powerdown.py   Wake-up time and pop of a power-down cycle
# ------------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from isi_charge import charge
from wrdata import TableError, read_table

COLUMNS = ["time", "v(pd)", "v(outp)", "v(outn)", "array_ratio"]

# Settled levels are means over the last microsecond before each edge of pd
# and before the end of the record.
WINDOW = 1e-6

# The array current must come within 1% of its healthy value, and be below 1%
# of it at the end of power-down.
TOLERANCE = 0.01

# Wake-up row, s: the record must run this long after the exit.
WAKEUP_LIMIT = 200e-6

# Unsettled wake-up, us
NOT_SETTLED = 1000.0

# Least swing of pd, V
PD_SWING = 0.5


def edges(time, pd):
    """Times at which pd crosses the middle of its range upward, then downward."""
    if np.max(pd) - np.min(pd) < PD_SWING:
        raise TableError("pd does not move")
    middle = (np.max(pd) + np.min(pd)) / 2
    high = pd > middle
    rising = np.flatnonzero(~high[:-1] & high[1:])
    if len(rising) == 0:
        raise TableError("pd never rises")
    entry = rising[0]
    falling = np.flatnonzero(high[entry:-1] & ~high[entry + 1:])
    if len(falling) == 0:
        raise TableError("pd never falls after it rises")
    exit_index = entry + falling[0]

    def crossing(index):
        fraction = (middle - pd[index]) / (pd[index + 1] - pd[index])
        return time[index] + fraction * (time[index + 1] - time[index])
    return crossing(entry), crossing(exit_index)


def mean(time, value, start, stop):
    return charge(time, value, start, stop) / (stop - start)


def pop(time, value, start, stop, before, after):
    """Largest excursion of value over start to stop outside the band between
    the levels before and after."""
    keep = (time >= start) & (time <= stop)
    low, high = min(before, after), max(before, after)
    outside = np.maximum(value[keep] - high, low - value[keep])
    return float(max(np.max(outside), 0.0))


def wakeup(time, ratio, start):
    """Time from start until the ratio stays within TOLERANCE of 1."""
    keep = time >= start
    times, outside = time[keep], np.abs(ratio[keep] - 1) > TOLERANCE
    if outside[-1]:
        return NOT_SETTLED * 1e-6
    if not np.any(outside):
        return 0.0
    last = np.flatnonzero(outside)[-1]
    deviation = np.abs(ratio[keep] - 1)
    fraction = (deviation[last] - TOLERANCE) / (deviation[last] - deviation[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


# grid points a clock period for the period means
PERIOD_POINTS = 64


def period_mean(time, value, period):
    """Mean over the clock period before each point of a uniform grid, so a
    clocked record is judged without its switching ripple."""
    grid = np.arange(time[0], time[-1], period / PERIOD_POINTS)
    samples = np.interp(grid, time, value)
    kernel = np.full(PERIOD_POINTS, 1 / PERIOD_POINTS)
    averaged = np.convolve(samples, kernel)[:len(grid)]
    return grid[PERIOD_POINTS - 1:], averaged[PERIOD_POINTS - 1:]


def measure(time, pd, outp, outn, ratio, period=None, after=WAKEUP_LIMIT):
    entry, exit_time = edges(time, pd)
    if entry - time[0] < WINDOW:
        raise TableError("the record starts less than a window before the entry")
    if time[-1] - exit_time < after:
        raise TableError(f"the record ends {1e6 * (time[-1] - exit_time):.1f} us after the exit, "
                         f"short of {1e6 * after:.0f} us")
    differential = outp - outn
    if period:
        _, differential = period_mean(time, differential, period)
        time, ratio = period_mean(time, ratio, period)

    on_ratio = mean(time, ratio, entry - WINDOW, entry)
    if abs(on_ratio - 1) > TOLERANCE:
        raise TableError(f"the array current before the entry is {100 * on_ratio:.2f}% of its healthy value")
    off_ratio = mean(time, ratio, exit_time - WINDOW, exit_time)
    if abs(off_ratio) > TOLERANCE:
        raise TableError(f"the array current in power-down is {100 * off_ratio:.2f}% of its healthy value")

    level_on = mean(time, differential, entry - WINDOW, entry)
    level_off = mean(time, differential, exit_time - WINDOW, exit_time)
    level_after = mean(time, differential, time[-1] - WINDOW, time[-1])
    return {
        "wakeup_us": 1e6 * wakeup(time, ratio, exit_time),
        "pop_entry_mv": 1000 * pop(time, differential, entry, exit_time, level_on, level_off),
        "pop_exit_mv": 1000 * pop(time, differential, exit_time, time[-1], level_off, level_after),
        "level_on_mv": 1000 * level_on,
        "level_off_mv": 1000 * level_off,
        "level_after_mv": 1000 * level_after,
        "array_off_pct": 100 * off_ratio,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake-up time and pop of a power-down cycle")
    parser.add_argument("file")
    parser.add_argument("--period", type=float, help="clock period of a clocked record, s")
    parser.add_argument("--after", type=float, default=WAKEUP_LIMIT, help="least record after the exit, s")
    args = parser.parse_args(argv)
    try:
        figures = measure(*read_table(args.file, COLUMNS), period=args.period, after=args.after)
    except TableError as error:
        print(f"powerdown: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
