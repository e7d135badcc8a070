#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gate_coupling.py   Switch gate coupling per unit from the extraction
# ------------------------------------------------------------------------------
"""Gives the extracted capacitance from each switch's gate line to iop, ion and
dump, for sources a and b of every unit separately, and A minus B of each unit.
One switch moves at each edge and the gates of A and B move oppositely, so
each switch's coupling must match over the units on its own. The spread of a
coupling over the units is (max - min) / mean. Every coupling must be in the
netlist."""

import argparse
import sys

from pex_netlist import NetlistError, logical_lines, number, read_text

BUSES = ("iop", "ion", "dump")
COLUMNS = [("d", "iop"), ("d", "ion"), ("p", "iop"), ("n", "ion"), ("p", "ion"), ("n", "iop"),
           ("d", "dump"), ("p", "dump"), ("n", "dump")]
SOURCES = ("a", "b")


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


def switch_table(couplings, units):
    """Per source, unit and column, the coupling of one switch's gate line in F."""
    tables = {}
    for source in SOURCES:
        table = []
        for unit in range(units):
            row = []
            for gate, bus in COLUMNS:
                net = f"g{gate}{source}[{unit}]"
                value = couplings.get(frozenset((net, bus)))
                if value is None:
                    raise NetlistError(f"no capacitance between {net} and {bus}")
                row.append(value)
            table.append(row)
        tables[source] = table
    return tables


def difference(tables):
    return [[a - b for a, b in zip(row_a, row_b)] for row_a, row_b in zip(tables["a"], tables["b"])]


def spread_pct(values):
    mean = sum(values) / len(values)
    if mean <= 0:
        raise NetlistError("coupling with no positive mean")
    return 100.0 * (max(values) - min(values)) / mean


def spreads(tables):
    """Spread of every switch's column, keyed by source and column."""
    return {(source, column): spread_pct([row[column] for row in tables[source]])
            for source in SOURCES for column in range(len(COLUMNS))}


def worst(spread):
    name = max(sorted(spread), key=lambda item: spread[item])
    return name, spread[name]


def label(column):
    gate, bus = COLUMNS[column]
    return f"g{gate}-{bus}"


def section(title, table):
    lines = [f"{title:<5}" + "".join(f"{label(column):>10}" for column in range(len(COLUMNS))) + "   (aF)"]
    for unit, row in enumerate(table):
        lines.append(f"{unit:>4} " + "".join(f"{value * 1e18:>10.1f}" for value in row))
    lines.append("mean " + "".join(f"{sum(row[column] for row in table) / len(table) * 1e18:>10.1f}"
                                   for column in range(len(COLUMNS))))
    return lines


def report(tables, spread):
    lines = []
    for source in SOURCES:
        lines += section(source.upper(), tables[source])
        lines.append("sprd " + "".join(f"{spread[(source, column)]:>9.2f}%" for column in range(len(COLUMNS))))
        lines.append("")
    lines += section("A-B", difference(tables))
    lines.append("")
    for source in SOURCES:
        (_, column), value = worst({item: spread[item] for item in spread if item[0] == source})
        lines.append(f"worst_spread_{source}_pct = {value:.3f} ({label(column)})")
    (source, column), value = worst(spread)
    lines.append(f"worst_spread_pct = {value:.3f} ({source.upper()} {label(column)})")
    for bus in ("iop", "ion"):
        column = COLUMNS.index(("d", bus))
        total = sum(row[column] for source in SOURCES for row in tables[source])
        lines.append(f"dump_gates_{bus}_af = {total * 1e18:.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--units", type=int, default=15)
    parser.add_argument("--max-spread", type=float, help="fail above this spread, in percent")
    args = parser.parse_args(argv)
    try:
        tables = switch_table(read_couplings(read_text(args.netlist)), args.units)
        spread = spreads(tables)
    except NetlistError as error:
        print(f"gate_coupling: {error}", file=sys.stderr)
        return 1
    print(report(tables, spread))
    (source, column), value = worst(spread)
    if args.max_spread is not None and value > args.max_spread:
        print(f"gate_coupling: {source.upper()} {label(column)} spreads {value:.2f}% over the units, "
              f"above {args.max_spread}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
