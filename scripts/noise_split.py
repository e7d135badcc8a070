#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_split.py   Groups integrated .noise contributions by block
# ------------------------------------------------------------------------------
import argparse
import math
import re
import sys

LINE = re.compile(r"^(\S+) = (\S+)$")
MOSFET = re.compile(r"^onoise_total\.m\.(.+)\.msky130_fd_pr__\w+$")
# device path and part (thermal, 1overf, id, rd, ...) of one contribution
MOSFET_PART = re.compile(r"^onoise_total\.m\.(.+)\.msky130_fd_pr__\w+\.(\w+)$")
RESISTOR_PART = re.compile(r"^onoise_total_r\.?(.+)_(thermal|1overf)$")
RESISTOR = re.compile(r"^onoise_total_r(?:\.)?(.+)$")


class NoiseError(ValueError):
    pass


def vectors(path):
    """Every 'name = value' of ngspice's 'print all' of the integrated noise plot."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    for line in filter(None, (line.strip() for line in lines)):
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"{path}: unparsed line '{line}'")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise NoiseError(f"{path}: '{text}' is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path}: {name} is {text}")
        yield name, value


def read(path):
    """Device totals (V rms over the band) and the overall total from ngspice's 'print all' of noise2."""
    devices, total = {}, None
    for name, value in vectors(path):
        if name == "onoise_total":
            total = value
        elif name.startswith("inoise_total") or MOSFET_PART.match(name) or RESISTOR_PART.match(name):
            continue
        elif device := MOSFET.match(name) or RESISTOR.match(name):
            devices[device[1]] = value
        else:
            raise NoiseError(f"{path}: unknown vector {name}")
    if total is None or not devices:
        raise NoiseError(f"{path}: no onoise_total or no device contributions")
    return total, devices


def split(total, devices, groups):
    """rms per group, first matching pattern wins; the rest is 'other'."""
    power = {name: 0.0 for name, _ in groups}
    power["other"] = 0.0
    for device, value in devices.items():
        name = next((name for name, pattern in groups if re.search(pattern, device)), "other")
        power[name] += value ** 2
    summed = math.sqrt(sum(power.values()))
    if abs(summed / total - 1) > 0.01:
        raise NoiseError(f"device contributions add up to {summed:.4g} V, the total is {total:.4g} V")
    return {name: math.sqrt(value) for name, value in power.items()}


def block_split(total, devices, scope, parts):
    """rms of the devices within scope, and per part of it, first matching
    pattern wins; the rest of the block is 'other'. Every part must hold a device."""
    split(total, devices, [])
    inside = {device: value for device, value in devices.items() if re.search(scope, device)}
    if not inside:
        raise NoiseError(f"no device matches the scope '{scope}'")
    power = {name: 0.0 for name, _ in parts}
    power["other"] = 0.0
    found = set()
    for device, value in inside.items():
        name = next((name for name, pattern in parts if re.search(pattern, device)), "other")
        power[name] += value ** 2
        found.add(name)
    if missing := [name for name, _ in parts if name not in found]:
        raise NoiseError(f"no device in part {', '.join(missing)}")
    block = math.sqrt(sum(power.values()))
    return block, {name: math.sqrt(value) for name, value in power.items()}


def named_patterns(entries):
    patterns = []
    for entry in entries:
        name, equals, pattern = entry.partition("=")
        if not equals or not re.fullmatch(r"[a-z_0-9]+", name):
            raise NoiseError(f"bad group '{entry}'")
        re.compile(pattern)
        patterns.append((name, pattern))
    return patterns


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--group", action="append", default=[], metavar="NAME=REGEX",
                        help="devices whose hierarchical name matches REGEX")
    parser.add_argument("--detail", metavar="FILE", help="a second listing, of which one block is split")
    parser.add_argument("--name", help="figure name of the block in the second listing")
    parser.add_argument("--scope", metavar="REGEX", help="devices of that block")
    parser.add_argument("--part", action="append", default=[], metavar="NAME=REGEX",
                        help="devices of the block whose hierarchical name matches REGEX")
    args = parser.parse_args(argv)
    try:
        groups = named_patterns(args.group)
        parts = named_patterns(args.part)
        detailed = (args.detail, args.name, args.scope)
        if any(detailed) or parts:
            if not all(detailed):
                raise NoiseError("--detail, --name and --scope go together")
            if not re.fullmatch(r"[a-z_0-9]+", args.name):
                raise NoiseError(f"bad name '{args.name}'")
            re.compile(args.scope)
        shares = split(*read(args.file), groups)
        if args.detail:
            block, block_parts = block_split(*read(args.detail), args.scope, parts)
    except (NoiseError, re.error) as error:
        print(f"noise_split: {error}", file=sys.stderr)
        return 1
    for name, value in shares.items():
        print(f"noise_{name}_uv = {value * 1e6:.6e}")
    if args.detail:
        print(f"{args.name}_uv = {block * 1e6:.6e}")
        for name, value in block_parts.items():
            print(f"{args.name}_{name}_uv = {value * 1e6:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
