#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pex_netlist.py   Extracted array netlist under schematic device names
# ------------------------------------------------------------------------------
"""Writes the extracted netlist of a drawn cell with every device under its
schematic name. Magic's fingers are merged into one device with the layout's
total width, finger count and junction areas, and every extracted capacitor is
kept, so the benches can probe devices as in the schematic. The one exception
is the metal4 over metal3 overlap under a MIM, which Magic counts between the
plates on top of the device itself and which is taken out."""

import argparse
import re
import sys
from collections import defaultdict


# Magic's sky130A overlap capacitance of metal4 over metal3, F per um2. Under
# a MIM the top plate lies between the two, so the device model already holds
# that capacitance.
MIM_OVERLAP = {"sky130_fd_pr__cap_mim_m3_1": 84.03e-18}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(text):
    """A SPICE number with an optional scale suffix."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    value = text.strip("'\"").lower()
    for suffix in sorted(scales, key=len, reverse=True):
        if value.endswith(suffix):
            try:
                return float(value[: -len(suffix)]) * scales[suffix]
            except ValueError:
                break
    try:
        return float(value)
    except ValueError:
        raise NetlistError(f"not a number: {text!r}") from None


def split_parameters(words):
    """Nets and model before the first name=value, then the parameters, whose
    quoted values may hold spaces."""
    head, parameters = [], {}
    index = 0
    while index < len(words) and "=" not in words[index]:
        head.append(words[index])
        index += 1
    rest = " ".join(words[index:])
    while rest:
        name, _, rest = rest.partition("=")
        rest = rest.lstrip()
        if rest[:1] in ("'", '"'):
            end = rest.find(rest[0], 1)
            if end < 0:
                raise NetlistError(f"unterminated quote in {' '.join(words)!r}")
            value, rest = rest[: end + 1], rest[end + 1 :].lstrip()
        else:
            value, _, rest = rest.partition(" ")
            rest = rest.lstrip()
        name = name.strip().lower()
        if not re.fullmatch(r"[a-z_]\w*", name) or not value:
            raise NetlistError(f"unreadable parameters in {' '.join(words)!r}")
        parameters[name] = value
    return head, parameters


def read_cell(text, cell):
    """Port line, devices and capacitors of one subcircuit."""
    ports, devices, capacitors = None, [], []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword[0] == "x":
            head, parameters = split_parameters(words[1:])
            if len(head) < 3:
                raise NetlistError(f"device with too few nets: {line!r}")
            devices.append({"name": words[0], "nets": head[:-1], "model": head[-1], "parameters": parameters,
                            "line": line})
        elif inside and keyword[0] == "c":
            if len(words) != 4:
                raise NetlistError(f"capacitor is not NAME NET NET VALUE: {line!r}")
            number(words[3])
            capacitors.append(line)
        elif inside:
            raise NetlistError(f"unexpected line in {cell}: {line!r}")
    if ports is None:
        raise NetlistError(f"no subcircuit {cell}")
    return ports, devices, capacitors


def is_transistor(device):
    return "fet" in device["model"]


def key(device):
    """What identifies a device: its model, its fixed nets, and the nets that
    may be swapped (drain and source of a transistor)."""
    nets = device["nets"]
    if is_transistor(device):
        if len(nets) != 4:
            raise NetlistError(f"transistor without four nets: {device['line']!r}")
        drain, gate, source, body = nets
        return device["model"], gate, body, frozenset((drain, source))
    return device["model"], tuple(nets)


def merge(schematic, extracted):
    """Schematic devices with the layout's geometry, then the shorted dummies
    (drain on source), which LVS drops. A dummy with every terminal on its body
    net is left out. The others are kept under names of their own, since their
    junctions and gates load a signal net such as iop or ion."""
    targets = {}
    for device in schematic:
        if key(device) in targets:
            raise NetlistError(f"two schematic devices share nets and model: {device['name']}")
        targets[key(device)] = device

    fingers = defaultdict(list)
    dropped, kept = 0, []
    for device in extracted:
        if is_transistor(device) and device["nets"][0] == device["nets"][2]:
            drain, gate, _, body = device["nets"]
            if drain == body and gate == body:
                dropped += 1
            else:
                kept.append(device)
            continue
        if key(device) not in targets:
            raise NetlistError(f"extracted device matches no schematic device: {device['line']!r}")
        fingers[key(device)].append(device)

    merged = []
    for identity, device in targets.items():
        pieces = fingers.get(identity)
        if not pieces:
            raise NetlistError(f"schematic device {device['name']} is not in the layout")
        merged.append(combine(device, pieces))
    kept = dummy_lines(kept, [device for pieces in fingers.values() for device in pieces])
    return merged + kept, (dropped, len(kept))


def dummy_lines(dummies, real):
    """Kept dummies under names of their own. Magic gives the whole diffusion
    of a net to one terminal of a dummy whose drain is on its source, and the
    real devices on that net carry their own share as well, so that terminal
    keeps what is left after the real devices and the other dummy terminals."""
    terminals = defaultdict(list)
    for index, device in enumerate(dummies):
        for side in ("d", "s"):
            terminals[device["nets"][0]].append((index, side))
    parameters = [dict(device["parameters"]) for device in dummies]
    for net, places in terminals.items():
        def area(place):
            return number(parameters[place[0]].get("a" + place[1], "0"))

        holder = max(places, key=area)
        for kind in ("a", "p"):
            real_share = 0.0
            for device in filter(is_transistor, real):
                drain, _, source, _ = device["nets"]
                for side, node in (("d", drain), ("s", source)):
                    if node == net:
                        real_share += number(device["parameters"].get(kind + side, "0"))
            others = sum(number(parameters[index].get(kind + side, "0")) for index, side in places
                         if (index, side) != holder)
            left = number(parameters[holder[0]].get(kind + holder[1], "0")) - real_share - others
            if left < -1e-9:
                raise NetlistError(f"dummy diffusion on {net} is less than its devices' own ({kind}{holder[1]})")
            parameters[holder[0]][kind + holder[1]] = f"{max(left, 0.0):.6g}"
    lines = []
    for index, device in enumerate(dummies):
        words = [f"XDUMMY{index}", *device["nets"], device["model"]]
        lines.append(" ".join(words + [f"{name}={value}" for name, value in parameters[index].items()]))
    return lines


def combine(device, pieces):
    parameters = dict(device["parameters"])

    if not is_transistor(device):
        count = round(number(parameters.get("m", "1")))
        if len(pieces) != count:
            raise NetlistError(f"{device['name']} is drawn as {len(pieces)} pieces, m={count} in the schematic")
        for piece in pieces:
            drawn = piece["parameters"]
            for name in ("w", "l"):
                if name not in parameters:
                    continue
                value = number(parameters[name])
                if name not in drawn or abs(number(drawn[name]) / value - 1) > 0.01:
                    raise NetlistError(f"{device['name']} {name} is {drawn.get(name)} drawn, {value} in the schematic")
        return device["line"]

    width = number(parameters["w"])
    length = number(parameters["l"])
    drain, _, source, _ = device["nets"]
    drawn_width = 0.0
    finger_count = 0
    area = defaultdict(float)
    perimeter = defaultdict(float)
    for piece in pieces:
        drawn = piece["parameters"]
        if abs(number(drawn["l"]) / length - 1) > 0.001:
            raise NetlistError(f"{device['name']} finger length {drawn['l']} against {length}")
        drawn_width += number(drawn["w"])
        finger_count += int(number(drawn.get("nf", "1")))
        piece_drain, _, piece_source, _ = piece["nets"]
        area[piece_drain] += number(drawn.get("ad", "0"))
        area[piece_source] += number(drawn.get("as", "0"))
        perimeter[piece_drain] += number(drawn.get("pd", "0"))
        perimeter[piece_source] += number(drawn.get("ps", "0"))
    if abs(drawn_width / width - 1) > 0.01:
        raise NetlistError(f"{device['name']} is {drawn_width:g} um wide drawn, {width:g} um in the schematic")

    parameters.update({"w": f"{drawn_width:g}", "l": f"{length:g}", "nf": str(finger_count),
                       "ad": f"{area[drain]:.6g}", "as": f"{area[source]:.6g}",
                       "pd": f"{perimeter[drain]:.6g}", "ps": f"{perimeter[source]:.6g}"})
    words = [device["name"], *device["nets"], device["model"]]
    words += [f"{name}={value}" for name, value in parameters.items()]
    return " ".join(words)


def remove_mim_overlap(extracted, capacitors):
    """Capacitor lines with each MIM's plate overlap taken from the largest
    capacitor between its plates, and the total taken out in F."""
    parsed = []
    for line in capacitors:
        name, first, second, value = line.split()
        parsed.append([name, first, second, number(value)])
    removed = 0.0
    for device in extracted:
        per_area = MIM_OVERLAP.get(device["model"])
        if per_area is None:
            continue
        drawn = device["parameters"]
        if "w" not in drawn or "l" not in drawn:
            raise NetlistError(f"MIM without w and l: {device['line']!r}")
        overlap = per_area * number(drawn["w"]) * number(drawn["l"])
        plates = set(device["nets"][:2])
        between = [entry for entry in parsed if {entry[1], entry[2]} == plates]
        if not between:
            raise NetlistError(f"no capacitance between the plates of {device['name']}")
        largest = max(between, key=lambda entry: entry[3])
        if largest[3] < overlap:
            raise NetlistError(f"{largest[0]} holds {largest[3]:.4g} F, less than the "
                               f"{overlap:.4g} F overlap of {device['name']}")
        largest[3] -= overlap
        removed += overlap
    return [f"{name} {first} {second} {value:.6g}" for name, first, second, value in parsed], removed


def write(cell, ports, devices, capacitors, dummies, removed, sources):
    lines = ["* " + "-" * 78,
             f"* {cell}.spice   Extracted netlist under schematic device names",
             "* " + "-" * 78,
             f"* Generated by scripts/pex_netlist.py from {sources[0]} (devices) and",
             f"* {sources[1]} (layout geometry and capacitance). {dummies[0]} shorted dummies",
             f"* on their body net are left out and {dummies[1]} on signal nets kept, and",
             f"* {removed * 1e15:.2f} fF of metal4 over metal3 under the MIMs is taken out.",
             "",
             f".subckt {cell} {' '.join(ports)}"]
    lines += devices
    lines += capacitors
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("schematic")
    parser.add_argument("extracted")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        texts = [read_text(path) for path in (args.schematic, args.extracted)]
        ports, schematic, _ = read_cell(texts[0], args.cell)
        drawn_ports, extracted, capacitors = read_cell(texts[1], args.cell)
        if drawn_ports != ports:
            raise NetlistError("the extracted ports differ from the schematic's")
        devices, dummies = merge(schematic, extracted)
        capacitors, removed = remove_mim_overlap(extracted, capacitors)
    except NetlistError as error:
        print(f"pex_netlist: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(write(args.cell, ports, devices, capacitors, dummies, removed,
                           (args.schematic, args.extracted)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
