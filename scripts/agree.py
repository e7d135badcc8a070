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

# edges of each code counted as settled
SETTLED = 4


def compare(edges, model, time, transistor, first_edge_time, period, first, last):
    """Model less transistor difference at each edge from first to last: (edges, volts)."""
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
    return wanted, model[wanted - edges[0]] - np.interp(instants, time, transistor)


def worst(edges, difference, keep=None):
    """Edge and signed difference of the largest miss among the kept edges."""
    keep = np.ones(len(edges), dtype=bool) if keep is None else keep
    if not keep.any():
        raise TableError("no edge to compare")
    index = np.flatnonzero(keep)[int(np.argmax(np.abs(difference[keep])))]
    return int(edges[index]), float(difference[index])


def code_edges(edges, first, hold):
    """First edges after each code step, and the last SETTLED edges of each code.
    A code is played from an edge first + hold j, so its output is read at the
    next hold edges. Only whole codes are counted."""
    if hold < SETTLED + 1:
        raise TableError(f"a hold of {hold} clocks leaves no first edge before the last {SETTLED}")
    offset = edges - first - 1
    code = offset // hold
    position = offset % hold
    whole = (code + 1) * hold + first <= edges[-1]
    if not whole.any():
        raise TableError(f"edges {edges[0]} to {edges[-1]} hold no whole code of {hold} clocks")
    after_step = whole & (code >= 1) & (position == 0)
    settled = whole & (code >= 0) & (position >= hold - SETTLED)
    if not after_step.any():
        raise TableError(f"edges {edges[0]} to {edges[-1]} hold no code step")
    return after_step, settled


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model", help="model output, 'edge code volts' a line")
    parser.add_argument("transistor", help="ngspice wrdata record with time, v(outp) and v(outn)")
    parser.add_argument("--period", type=float, required=True, help="clock period, s")
    parser.add_argument("--first-edge-time", type=float, required=True, help="time of rising edge 0, s")
    parser.add_argument("--from-edge", type=int, required=True)
    parser.add_argument("--to-edge", type=int, required=True)
    parser.add_argument("--hold", type=int, required=True, help="clocks a code, the first code played from --from-edge")
    parser.add_argument("--full-scale", type=float, default=0.7, help="peak differential output at full scale, V")
    args = parser.parse_args(argv)
    if not args.period > 0:
        parser.error("--period must be positive")
    try:
        edges, _, model = read_output(args.model)
        time, positive, negative = read_table(args.transistor, ["time", "v(outp)", "v(outn)"])
        wanted, difference = compare(edges, model, time, positive - negative, args.first_edge_time,
                                     args.period, args.from_edge, args.to_edge)
        after_step, settled = code_edges(wanted, args.from_edge, args.hold)
        results = [("", worst(wanted, difference)),
                   ("_first", worst(wanted, difference, after_step)),
                   ("_settled", worst(wanted, difference, settled))]
    except TableError as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    for name, (edge, miss) in results:
        print(f"agree{name}_pct = {100 * abs(miss) / args.full_scale:.6e}")
        print(f"agree{name}_edge = {edge}")
        print(f"agree{name}_difference_v = {miss:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
