#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gate_coupling.py   Switch gate coupling per unit from the extraction
# ------------------------------------------------------------------------------
"""Sums the extracted capacitance from each unit's switch gate lines (sources
a and b together) to iop, ion and dump, and gives each coupling's spread over
the units as (max - min) / mean. Every coupling must be in the netlist."""

import argparse
import sys

from pex_netlist import NetlistError, logical_lines, number

BUSES = ("iop", "ion", "dump")
COLUMNS = [("d", "iop"), ("d", "ion"), ("p", "iop"), ("n", "ion"), ("p", "ion"), ("n", "iop"),
           ("d", "dump"), ("p", "dump"), ("n", "dump")]


def read_couplings(text):
    """Capacitance between every pair of nets, in F."""
    couplings = {}
    for line in logical_lines(text):
        if line[0].lower() != "c":
            continue
        words = line.split()
        if len(words) != 4:
            raise NetlistError(f"capacitor is not NAME NET NET VALUE: {line!r}")
        pair = frozenset(words[1:3])
        couplings[pair] = couplings.get(pair, 0.0) + number(words[3])
    if not couplings:
        raise NetlistError("no capacitors in the netlist")
    return couplings


def unit_table(couplings, units):
    """Per unit and column, the coupling of both sources' gate lines in F."""
    table = []
    for unit in range(units):
        row = []
        for gate, bus in COLUMNS:
            total = 0.0
            for source in "ab":
                net = f"g{gate}{source}[{unit}]"
                value = couplings.get(frozenset((net, bus)))
                if value is None:
                    raise NetlistError(f"no capacitance between {net} and {bus}")
                total += value
            row.append(total)
        table.append(row)
    return table


def spread_pct(values):
    mean = sum(values) / len(values)
    if mean <= 0:
        raise NetlistError("coupling with no positive mean")
    return 100.0 * (max(values) - min(values)) / mean


def spreads(table):
    return [spread_pct([row[index] for row in table]) for index in range(len(COLUMNS))]


def worst(spread):
    index = max(range(len(spread)), key=lambda column: spread[column])
    return index, spread[index]


def label(column):
    gate, bus = COLUMNS[column]
    return f"g{gate}-{bus}"


def report(table, spread):
    lines = ["unit " + "".join(f"{label(column):>10}" for column in range(len(COLUMNS))) + "   (aF, a + b)"]
    for unit, row in enumerate(table):
        lines.append(f"{unit:>4} " + "".join(f"{value * 1e18:>10.1f}" for value in row))
    lines.append("mean " + "".join(f"{sum(row[column] for row in table) / len(table) * 1e18:>10.1f}"
                                   for column in range(len(COLUMNS))))
    lines.append("sprd " + "".join(f"{value:>9.2f}%" for value in spread))
    index, value = worst(spread)
    lines.append(f"worst_spread_pct = {value:.3f} ({label(index)})")
    dump_iop = sum(row[0] for row in table)
    dump_ion = sum(row[1] for row in table)
    lines.append(f"dump_gates_iop_af = {dump_iop * 1e18:.1f}")
    lines.append(f"dump_gates_ion_af = {dump_ion * 1e18:.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--units", type=int, default=15)
    parser.add_argument("--max-spread", type=float, help="fail above this spread, in percent")
    args = parser.parse_args(argv)
    try:
        try:
            with open(args.netlist) as handle:
                text = handle.read()
        except OSError as error:
            raise NetlistError(f"{args.netlist}: {error.strerror}") from None
        table = unit_table(read_couplings(text), args.units)
        spread = spreads(table)
    except NetlistError as error:
        print(f"gate_coupling: {error}", file=sys.stderr)
        return 1
    print(report(table, spread))
    index, value = worst(spread)
    if args.max_spread is not None and value > args.max_spread:
        print(f"gate_coupling: {label(index)} spreads {value:.2f}% over the units, above {args.max_spread}%",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
