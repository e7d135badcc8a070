#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# nodesets.py   Writes driver nodesets for static codes
# ------------------------------------------------------------------------------
"""The latch nodes alone do not hold: where the channel's operating point falls
back on gmin stepping, or Newton wanders at ff_cold, every latch lands in the
same state. So every node of javel_drivers is set, for both clock phases, from
an operating point of the drivers alone at tt, where the latch nodesets hold.
Values are kept as shares of vdd, so one file serves every corner."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

UNITS = 15
CODES = (0, 7, 15)
HIERARCHY = "xdac.xdrv"
GATES = ("gpa", "gna", "gda", "gpb", "gnb", "gdb")
ROOT = Path(__file__).resolve().parent.parent
MODELS = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
VDD = 1.8

# Latch nodes of one unit and whether each holds the data or its complement.
# Flop A (sel to qa) and flop B (qa to qb), master then slave.
LATCH_NODES = (
    ("ma", True), ("man", False), ("sa", False), ("qa", True),
    ("mb", True), ("mbn", False), ("sb", False), ("qb", True),
)


def selected(code, pointer=0):
    """Units that the pointer selects for a code, starting at the pointer."""
    if not 0 <= code <= UNITS:
        raise ValueError(f"code {code} is outside 0 to {UNITS}")
    return {(pointer + step) % UNITS for step in range(code)}


def latch_nodesets(code, hierarchy):
    units = selected(code)
    lines = []
    for unit in range(UNITS):
        data = unit in units
        values = [f"v({hierarchy}.xu{unit}.{node})={VDD if data == true_sense else 0}" for node, true_sense in LATCH_NODES]
        lines.append(f".nodeset {' '.join(values)}")
    return lines


def deck(code, clock_high, netlist):
    units = selected(code)
    descending = range(UNITS - 1, -1, -1)
    sel = " ".join(f"sel{unit}" for unit in descending)
    gates = " ".join(f"{gate}{unit}" for gate in GATES for unit in descending)
    lines = [f"drivers at code {code}", f".lib {MODELS} tt", f".include {netlist}", ".option num_threads=1",
             f"vdda vdda 0 {VDD}", "vssa vssa 0 0", f"vclk clk 0 {VDD if clock_high else 0}", "vpd pd 0 0"]
    lines += [f"vsel{unit} sel{unit} 0 {VDD if unit in units else 0}" for unit in range(UNITS)]
    lines += [f"xdrv vdda vssa clk {sel} {gates} pd javel_drivers"]
    lines += [f"c{gate}{unit} {gate}{unit} vssa 30f" for gate in GATES for unit in range(UNITS)]
    lines += latch_nodesets(code, "xdrv")
    lines += [".control", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def solve(code, clock_high, netlist):
    """Every driver node as a share of vdd, named as in the channel."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder, "drivers.sp")
        path.write_text(deck(code, clock_high, netlist))
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    text = done.stdout + done.stderr
    if done.returncode or "gmin stepping" in text or "Transient op" in text:
        raise RuntimeError(f"code {code}: the drivers' operating point did not converge directly")
    shares = {}
    for name, value in re.findall(r"(?m)^(\S+) = (\S+)$", text):
        if name.startswith("xdrv."):
            shares[f"{HIERARCHY}.{name[5:]}"] = float(value) / VDD
        elif re.fullmatch(rf"({'|'.join(GATES)})\d+", name):
            shares[f"xdac.{name}"] = float(value) / VDD
    if len(shares) < UNITS * (len(LATCH_NODES) + len(GATES)):
        raise RuntimeError(f"code {code}: only {len(shares)} driver nodes were read")
    for unit in selected(code):
        if shares[f"{HIERARCHY}.xu{unit}.qa"] < 0.9:
            raise RuntimeError(f"code {code}: unit {unit} lost its data")
    return shares


def nodeset_lines(netlist):
    """One nodeset a node, chosen by the parameters static_code and clock_high."""
    shares = {(code, clock_high): solve(code, clock_high, netlist) for code in CODES for clock_high in (True, False)}
    lines = []
    for node in sorted(shares[CODES[0], True]):
        def pick(clock_high):
            values = [round(shares[code, clock_high][node], 3) for code in CODES]
            if len(set(values)) == 1:
                return f"{values[0]}"
            text = f"{values[-1]}"
            for code, value in reversed(list(zip(CODES, values))[:-1]):
                text = f"(static_code=={code} ? {value} : {text})"
            return text
        high, low = pick(True), pick(False)
        share = high if high == low else f"(clock_high ? {high} : {low})"
        lines.append(f".nodeset v({node})={{vdd*{share}*driver_ic}}")
        lines.append(f".ic v({node})={{vdd*{share}*driver_ic}}")
    return lines


def render(netlist):
    rule = "* " + "-" * 78
    head = [
        rule,
        "* nodeset_static.spice  Driver states for the static codes",
        rule,
        "* Generated by scripts/nodesets.py from the drivers alone at tt. Every node",
        "* is a share of vdd, chosen by the deck's parameters static_code (0, 7 or 15,",
        "* units 0 to static_code - 1 selected) and clock_high (1 or 0). A bench that",
        "* changes either must reset the circuit. The same values serve as .ic, so a",
        "* power-up transient with uic starts from the code's state. Under uic ngspice",
        "* also starts a node at its nodeset, so both lines carry driver_ic, which a",
        "* bench that needs every node at zero sets to 0 before a reset.",
        "",
        ".param driver_ic=1",
        "",
    ]
    return "\n".join(head + nodeset_lines(netlist)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the driver nodesets of the static benches.")
    parser.add_argument("--out", default=str(ROOT / "benches" / "inc"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "spice" / "javel_drivers.spice"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "nodeset_static.spice").write_text(render(args.netlist))
    return 0


if __name__ == "__main__":
    sys.exit(main())
