#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# agree.py   Model against transistors at every clock edge
# ------------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from model_output import read_output
from wrdata import TableError, read_table

# A bench's stop time may be written with fewer digits than the edge it
# stands for, so a record may end this share of a period before its last edge.
END_TOLERANCE = 0.01


def compare(edges, model, time, transistor, first_edge_time, period, first, last):
    """Worst model less transistor difference over edges first to last: (edge, volts)."""
    if last < first:
        raise TableError(f"edge range {first} to {last} is empty")
    if first < edges[0] or last > edges[-1]:
        raise TableError(f"the model file holds edges {edges[0]} to {edges[-1]}, not {first} to {last}")
    wanted = np.arange(first, last + 1)
    instants = first_edge_time + wanted * period
    slack = END_TOLERANCE * period
    if time[0] > instants[0] + slack or time[-1] < instants[-1] - slack:
        raise TableError(f"the transistor record spans {time[0]:.6g} s to {time[-1]:.6g} s, "
                         f"not edges {first} to {last} ({instants[0]:.6g} s to {instants[-1]:.6g} s)")
    difference = model[wanted - edges[0]] - np.interp(instants, time, transistor)
    worst = int(np.argmax(np.abs(difference)))
    return int(wanted[worst]), float(difference[worst])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model", help="model output, 'edge code volts' a line")
    parser.add_argument("transistor", help="ngspice wrdata record with time, v(outp) and v(outn)")
    parser.add_argument("--period", type=float, required=True, help="clock period, s")
    parser.add_argument("--first-edge-time", type=float, required=True, help="time of rising edge 0, s")
    parser.add_argument("--from-edge", type=int, required=True)
    parser.add_argument("--to-edge", type=int, required=True)
    parser.add_argument("--full-scale", type=float, default=0.7, help="peak differential output at full scale, V")
    args = parser.parse_args(argv)
    if not args.period > 0:
        parser.error("--period must be positive")
    try:
        edges, _, model = read_output(args.model)
        time, positive, negative = read_table(args.transistor, ["time", "v(outp)", "v(outn)"])
        edge, difference = compare(edges, model, time, positive - negative, args.first_edge_time,
                                   args.period, args.from_edge, args.to_edge)
    except TableError as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    print(f"agree_pct = {100 * abs(difference) / args.full_scale:.6e}")
    print(f"agree_edge = {edge}")
    print(f"agree_difference_v = {difference:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
