# ------------------------------------------------------------------------------
# test_array_healthy.py   Healthy array current fragment in ngspice
# ------------------------------------------------------------------------------
import pathlib
import re
import subprocess

import pytest

FRAGMENT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "inc" / "array_healthy.spice"

# A reference with the channel's instance names: replica devices xmr0 and up
# feed R_ref at vtop, two strings of twice its value topped by xrr1 and xrr4
# (body resistor rbody).
DECK = """healthy array current
.model pch pmos level=1 vto=-0.5 kp=50u
.subckt res r0 r1
rbody r0 r1 {{2 * {resistance}}}
.ends
.subckt dev d g s
msky130_fd_pr__pfet_01v8_hvt d g s s pch w=2u l=1u
.ends
.subckt ref vdd
vgate g 0 1.2
{replicas}
xrr1 vtop 0 res
xrr4 vtop 0 res
.ends
.subckt dac vdd
xref vdd ref
.ends
vdd vdd 0 1.8
vvref vref 0 {vref}
xdac vdd dac
.control
op
.include {fragment}
echo healthy = $&array_healthy
echo count = $&replicas
echo top = $&v(xdac.xref.vtop)
.endc
.end
"""


def healthy(count, resistance=10.5e3, vref=0.98, first=0):
    replicas = "\n".join(f"xmr{index} vtop g vdd dev" for index in range(first, first + count))
    deck = DECK.format(resistance=resistance, replicas=replicas, vref=vref, fragment=FRAGMENT)
    result = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"(?m)^(healthy|count|top) = (\S+)$", result.stdout))
    return {name: float(value) for name, value in figures.items()}, result


def test_seven_replicas_give_30_over_7_of_vref_over_r_ref():
    figures, result = healthy(7)
    assert figures["count"] == 7, result.stdout + result.stderr
    assert figures["healthy"] == pytest.approx(30 / 7 * 0.98 / 10.5e3, rel=1e-6)


def test_healthy_value_follows_the_replica_count():
    seven, _ = healthy(7)
    fourteen, _ = healthy(14)
    assert fourteen["count"] == 14
    assert seven["healthy"] / fourteen["healthy"] == pytest.approx(2, rel=1e-6)


def test_vref_and_not_vtop_sets_the_value():
    figures, _ = healthy(7, vref=0.9)
    assert abs(figures["top"] - 0.9) > 0.05
    assert figures["healthy"] == pytest.approx(30 / 7 * 0.9 / 10.5e3, rel=1e-6)


def test_r_ref_read_from_the_run():
    figures, _ = healthy(7, resistance=8.0e3)
    assert figures["healthy"] == pytest.approx(30 / 7 * 0.98 / 8.0e3, rel=1e-6)


def test_missing_first_replica_fails():
    figures, result = healthy(7, first=1)
    assert "healthy" not in figures
