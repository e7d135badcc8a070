#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# supply_network.py   Supply net resistance network for the drop bench
# ------------------------------------------------------------------------------
"""Writes the extracted array with the resistance of one supply net. The
devices and capacitors come from the netlist under schematic names, the
resistors of the net from Magic's resistance extraction of a flat copy, where
each device terminal has a piece of its own. A schematic device whose fingers
draw from separate pieces is written once for each piece, with m set to that
piece's share of the width, so that the pieces are not shorted together. Two
subcircuits are written: CELL_supply starts the network at the foot of each
source strip, and CELL_contacts keeps the resistor that Magic puts between
each finger's terminal and its strip."""

import argparse
import os
import re
import sys
from collections import defaultdict

# one thread, as for every simulation here
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy  # noqa: E402

from pex_netlist import NetlistError, is_transistor, key, logical_lines, number, read_cell, read_text, split_parameters

PIECE = re.compile(r"^(.*)\.[nt]\d+$")


def base(net):
    """The net that a piece belongs to."""
    match = PIECE.match(net)
    return match.group(1) if match else net


def on_net(node, net):
    return node == net or base(node) == net


def read_flat(text, cell, net):
    """Devices of the flat extraction and the resistors of one net."""
    devices, resistors = [], []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif keyword == ".ends":
            inside = False
        elif not inside:
            continue
        elif keyword[0] == "x":
            head, parameters = split_parameters(words[1:])
            if len(head) < 3:
                raise NetlistError(f"device with too few nets: {line!r}")
            devices.append({"name": words[0], "nets": head[:-1], "model": head[-1], "parameters": parameters,
                            "line": line})
        elif keyword[0] == "r":
            if len(words) != 4:
                raise NetlistError(f"resistor is not NAME NODE NODE VALUE: {line!r}")
            first, second = words[1:3]
            value = number(words[3])
            if value <= 0:
                raise NetlistError(f"resistor without a positive value: {line!r}")
            if on_net(first, net) and on_net(second, net):
                resistors.append((first, second, value))
            elif on_net(first, net) or on_net(second, net):
                raise NetlistError(f"resistor joins {net} to another net: {line!r}")
        elif keyword[0] == "c":
            continue
        else:
            raise NetlistError(f"unexpected line in {cell}: {line!r}")
    if not devices:
        raise NetlistError(f"no devices in {cell}")
    if not resistors:
        raise NetlistError(f"no resistors on {net} in {cell}")
    return devices, resistors


def unpieced(device):
    return dict(device, nets=[base(node) for node in device["nets"]])


def roles(device, net):
    """Terminal roles of a device on the net: drain and source by their other
    net, since a finger may be drawn either way round, and the rest by place."""
    nets = device["nets"]
    found = {}
    if is_transistor(device):
        drain, gate, source, body = nets
        for node, other in ((drain, source), (source, drain)):
            if base(node) == net:
                found[f"channel:{base(other)}"] = node
        if base(gate) == net:
            found["gate"] = gate
        if base(body) == net:
            found["body"] = body
    else:
        for index, node in enumerate(nets):
            if base(node) == net:
                found[f"pin{index}"] = node
    return found


class Pieces:
    """Union-find over the network's nodes."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first


def terminals(schematic, flat, net):
    """Per schematic device and role, the pieces of its fingers on the net."""
    targets = {key(device): device["name"] for device in schematic}
    found = defaultdict(list)
    for device in flat:
        plain = unpieced(device)
        if is_transistor(plain) and plain["nets"][0] == plain["nets"][2]:
            continue
        if key(plain) not in targets:
            raise NetlistError(f"extracted device matches no device of the netlist: {device['line']!r}")
        width = number(device["parameters"].get("w", "1"))
        for role, node in roles(device, net).items():
            found[(targets[key(plain)], role)].append((node, width))
    named = {targets[key(unpieced(device))] for device in flat
             if key(unpieced(device)) in targets}
    missing = sorted(device["name"] for device in schematic
                     if device["name"] not in named and any(node == net for node in device["nets"])
                     and not (is_transistor(device) and device["nets"][0] == device["nets"][2]))
    if missing:
        raise NetlistError(f"devices on {net} with no extracted finger: {', '.join(missing)}")
    return found


def network(resistors, found, net, join_contacts):
    """Joined pieces and the resistors left between them. With join_contacts,
    a transistor terminal's piece with one resistor is joined to its strip."""
    pieces = Pieces()
    degree = defaultdict(int)
    for first, second, _ in resistors:
        degree[first] += 1
        degree[second] += 1
    contacts = []
    if join_contacts:
        for (_, role), nodes in found.items():
            if not role.startswith("channel:"):
                continue
            for node, _ in nodes:
                if degree[node] == 1:
                    resistor = next(entry for entry in resistors if node in entry[:2])
                    strip = resistor[1] if resistor[0] == node else resistor[0]
                    pieces.join(strip, node)
                    contacts.append(resistor[2])

    joined = []
    for first, second, value in resistors:
        first, second = pieces.find(first), pieces.find(second)
        if first != second:
            joined.append((first, second, value))
    return pieces, joined, contacts


def resistances(joined, port, targets, loads=None):
    """Resistance from the port to each target node, the others open, and
    with loads (node to current drawn) the voltage below the port at every
    target. Every target must reach the port."""
    nodes = sorted({node for entry in joined for node in entry[:2]} | {port} | set(targets))
    neighbours = defaultdict(set)
    for first, second, _ in joined:
        neighbours[first].add(second)
        neighbours[second].add(first)
    reached = {port}
    frontier = [port]
    while frontier:
        node = frontier.pop()
        for other in neighbours[node] - reached:
            reached.add(other)
            frontier.append(other)
    cut_off = sorted(node for node in targets if node not in reached)
    if cut_off:
        raise NetlistError(f"pieces not joined to the port: {', '.join(cut_off)}")

    inner = [node for node in nodes if node in reached and node != port]
    index = {node: position for position, node in enumerate(inner)}
    conductance = numpy.zeros((len(inner), len(inner)))
    for first, second, value in joined:
        for node, other in ((first, second), (second, first)):
            if node in index:
                conductance[index[node], index[node]] += 1.0 / value
                if other in index:
                    conductance[index[node], index[other]] -= 1.0 / value
    wanted = [node for node in targets if node != port]
    result = {node: 0.0 for node in targets if node == port}
    drop = {node: 0.0 for node in targets if node == port}
    if wanted:
        injected = numpy.zeros((len(inner), len(wanted) + 1))
        for column, node in enumerate(wanted):
            injected[index[node], column] = 1.0
        for node, amps in (loads or {}).items():
            if node != port:
                injected[index[node], -1] += amps
        voltage = numpy.linalg.solve(conductance, injected)
        for column, node in enumerate(wanted):
            result[node] = voltage[index[node], column]
            drop[node] = voltage[index[node], -1]
    return (result, drop) if loads is not None else result


def device_nodes(found, pieces, net):
    """Each device role's nodes, with their shares of the device's width."""
    port = pieces.find(net)
    nodes = {}
    for (device, role), pieces_of in found.items():
        total = sum(width for _, width in pieces_of)
        shares = defaultdict(float)
        for piece, width in pieces_of:
            node = pieces.find(piece)
            shares[net if node == port else node] += width / total
        nodes[(device, role)] = sorted(shares.items())
    return nodes


def scaled(words, share):
    """Parameter words with the multiplier scaled by a share."""
    result, found = [], False
    for word in words:
        name, _, value = word.partition("=")
        if name.lower() == "m" and value:
            result.append(f"{name}={number(value) * share:.6g}")
            found = True
        else:
            result.append(word)
    if not found:
        result.append(f"m={share:.6g}")
    return result


def rewrite(device, nodes, net):
    """Lines for a device of the netlist, its terminals on the net moved to
    their nodes; one line for each node of a split channel terminal."""
    words = device["line"].split()
    nets = list(device["nets"])
    rest = words[1 + len(nets):]

    def first(role):
        return nodes[(device["name"], role)][0][0] if (device["name"], role) in nodes else net

    split, position = [(net, 1.0)], None
    if is_transistor(device):
        drain, gate, source, body = nets
        if drain == net and source != net:
            split, position = nodes.get((device["name"], f"channel:{source}"), split), 0
        if source == net and drain != net:
            split, position = nodes.get((device["name"], f"channel:{drain}"), split), 2
        if gate == net:
            nets[1] = first("gate")
        if body == net:
            nets[3] = first("body")
    else:
        for index, node in enumerate(nets):
            if node == net:
                nets[index] = first(f"pin{index}")

    if position is None or len(split) == 1:
        if position is not None:
            nets[position] = split[0][0]
        return [" ".join([words[0], *nets, *rest])]
    lines = []
    for count, (node, share) in enumerate(split, 1):
        nets[position] = node
        lines.append(" ".join([f"{words[0]}_{count}", *nets, *scaled(rest, share)]))
    return lines


def subcircuit(name, ports, devices, capacitors, joined, nodes, net):
    def spice(node):
        return node.replace(".", "_") if node != net else net

    renamed = {role: [(spice(node), share) for node, share in shares] for role, shares in nodes.items()}
    lines = [f".subckt {name} {' '.join(ports)}"]
    for device in devices:
        lines += rewrite(device, renamed, net)
    lines += capacitors
    lines += [f"R{index} {spice(first)} {spice(second)} {value:.6g}"
              for index, (first, second, value) in enumerate(joined)]
    lines.append(f".ends {name}")
    return lines


def build(cell, net, pex_text, flat_text, flat_cell, current=13.33e-6):
    ports, devices, capacitors = read_cell(pex_text, cell)
    if net not in ports:
        raise NetlistError(f"{net} is not a port of {cell}")
    flat, resistors = read_flat(flat_text, flat_cell, net)
    found = terminals(devices, flat, net)
    if not any(node == net for entry in resistors for node in entry[:2]):
        raise NetlistError(f"the network has no piece named {net} for the port")

    result = {}
    for suffix, join_contacts in (("supply", True), ("contacts", False)):
        pieces, joined, contacts = network(resistors, found, net, join_contacts)
        nodes = device_nodes(found, pieces, net)
        channels = {device: shares for (device, role), shares in nodes.items() if role.startswith("channel:")}
        loads = defaultdict(float)
        for shares in channels.values():
            for node, share in shares:
                loads[node] += current * share
        ends, below = resistances(joined, net, {node for shares in nodes.values() for node, _ in shares}, loads)
        resistance = {device: sum(share * ends[node] for node, share in shares) for device, shares in channels.items()}
        drop = {device: sum(share * below[node] for node, share in shares) for device, shares in channels.items()}
        result[suffix] = {"lines": subcircuit(f"{cell}_{suffix}", ports, devices, capacitors, joined, nodes, net),
                          "resistance": resistance, "drop": drop, "contacts": contacts, "resistors": len(joined)}
    return result


def worst(resistance):
    name = max(resistance, key=lambda device: resistance[device])
    return name, resistance[name]


def report(result):
    lines = []
    for suffix in ("supply", "contacts"):
        resistance = result[suffix]["resistance"]
        if not resistance:
            raise NetlistError("no device draws current from the net")
        name, value = worst(resistance)
        least = min(resistance.values())
        lines.append(f"{suffix}_resistors = {result[suffix]['resistors']}")
        lines.append(f"{suffix}_least_ohm = {least:.4f}")
        lines.append(f"{suffix}_worst_ohm = {value:.4f} ({name})")
        drop = result[suffix]["drop"]
        name, value = worst(drop)
        lines.append(f"{suffix}_drop_least_mv = {min(drop.values()) * 1e3:.4f}")
        lines.append(f"{suffix}_drop_mean_mv = {sum(drop.values()) / len(drop) * 1e3:.4f}")
        lines.append(f"{suffix}_drop_worst_mv = {value * 1e3:.4f} ({name})")
    contacts = result["supply"]["contacts"]
    if contacts:
        lines.append(f"contacts_joined = {len(contacts)} ({min(contacts):.3f} to {max(contacts):.3f} Ohm)")
    return lines


def write(path, result, cell, net, sources):
    lines = ["* " + "-" * 78,
             f"* {path.rsplit('/', 1)[-1]}   {cell} with the resistance of {net}",
             "* " + "-" * 78,
             f"* Generated by scripts/supply_network.py from {sources[0]} (devices and",
             f"* capacitance) and {sources[1]} (resistance of {net}).",
             ""]
    for suffix in ("supply", "contacts"):
        lines += result[suffix]["lines"]
        lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("netlist", help="extracted netlist under schematic names")
    parser.add_argument("flat", help="Magic's resistance extraction of the flattened cell")
    parser.add_argument("output")
    parser.add_argument("--net", default="vdda")
    parser.add_argument("--flat-cell", help="subcircuit of the flat extraction (CELL_flat)")
    parser.add_argument("--current", type=float, default=13.33e-6,
                        help="current of each device drawing on the net, for the printed drop (A)")
    args = parser.parse_args(argv)
    try:
        texts = [read_text(path) for path in (args.netlist, args.flat)]
        result = build(args.cell, args.net, texts[0], texts[1], args.flat_cell or f"{args.cell}_flat", args.current)
        lines = report(result)
    except (NetlistError, numpy.linalg.LinAlgError) as error:
        print(f"supply_network: {error}", file=sys.stderr)
        return 1
    write(args.output, result, args.cell, args.net, (args.netlist, args.flat))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
