# ------------------------------------------------------------------------------
# test_gen_probes.py   Stack margin fragment on level-1 devices in ngspice
# ------------------------------------------------------------------------------
import math
import pathlib
import re
import subprocess

import pytest

import gen_probes

ROOT = pathlib.Path(__file__).resolve().parent.parent

# m1 and m2 saturated with 50 mV and 120 mV at vg1 = 1.0 V, m3 a conducting
# switch in triode with its gate at vg1, m4 a switch that is off. At
# vg1 = 0.9 V m1 has 600 mV.
CIRCUIT = """margins
vdd vdd 0 1.8
vg1 g1 0 1.0
m1 d1 g1 0 0 nch w=10u l=1u
r1 vdd d1 10k
m2 d2 g1 0 0 nch w=10u l=1u
r2 vdd d2 9.44k
m3 d3 g1 0 0 nch w=10u l=1u
r3 vdd d3 100k
m4 d4 0 0 0 nch w=10u l=1u
r4 vdd d4 10k
.model nch nmos level=1 vto=0.5 kp=100u
"""


def run(devices, gates):
    control = [".control"]
    for group in gen_probes.MARGIN_GROUPS:
        control += [f"set least_{group} = 1", f"set least_{group}_device = none"]
    for index, gate in enumerate(gates):
        control += [f"alter vg1 dc = {gate}", "op", f"set state = state{index}"]
        control += gen_probes.margins(devices)
    for group in gen_probes.MARGIN_GROUPS:
        control += [f"let least = 1000 * $least_{group}", f"echo {group} $&least mV at $least_{group}_device"]
    deck = CIRCUIT + "\n".join(control) + "\n.endc\n.end\n"
    result = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(array|tia|ref) (\S+) mV at (\S+) ?(\S*)$", line.strip())
        if match:
            figures[match[1]] = (float(match[2]), match[3], match[4])
    assert set(figures) == set(gen_probes.MARGIN_GROUPS), result.stdout + result.stderr
    return figures


def device(name, switch=False, group="array"):
    return (group, name, f"@{name}", switch)


@pytest.mark.parametrize("order", [("m2", "m1"), ("m1", "m2")])
def test_least_saturated_device_in_either_order(order):
    devices = [device(name) for name in order] + [device("m2", group="tia")]
    figures = run(devices, [1.0])
    assert figures["array"][0] == pytest.approx(50, abs=0.5)
    assert figures["array"][1] == "m1"
    assert figures["tia"][0] == pytest.approx(120, abs=0.5)


def test_conducting_switch_judged_in_triode():
    figures = run([device("m3", switch=True, group="ref")], [1.0])
    # (1.8 - v) / 100k = 1 mA/V^2 x (0.5 v - v^2 / 2), for the triode VDS v
    a, b, c = 0.5e-3, -(0.5e-3 + 1 / 100e3), 1.8 / 100e3
    vds = (-b - math.sqrt(b * b - 4 * a * c)) / (2 * a)
    assert figures["ref"][0] == pytest.approx(1000 * (0.5 - vds), abs=0.5)


def test_switch_that_is_off_is_skipped():
    figures = run([device("m4", switch=True), device("m2")], [1.0])
    assert figures["array"][0] == pytest.approx(120, abs=0.5)
    assert figures["array"][1] == "m2"


@pytest.mark.parametrize("gates, state", [((1.0, 0.9), "state0"), ((0.9, 1.0), "state1")])
def test_least_kept_across_operating_points(gates, state):
    figures = run([device("m1")], gates)
    assert figures["array"][0] == pytest.approx(50, abs=0.5)
    assert figures["array"][2] == state


def test_committed_fragment_is_the_generator_output():
    committed = (ROOT / "benches/inc/stack_margins.spice").read_text()
    assert committed == "\n".join(gen_probes.margins()) + "\n"


def test_every_judged_device_is_in_its_netlist():
    netlists = {"xdac.xarray": "javel_array", "xdac.xref": "javel_ref", "xdac.xtiap": "javel_tia",
                "xdac.xtian": "javel_tia"}
    names = {}
    for cell in set(netlists.values()):
        text = (ROOT / "build/spice" / f"{cell}.spice").read_text()
        names[cell] = {line.split()[0].lower() for line in text.splitlines() if line[:1] in "Xx"}
    for _, path, probe, _ in gen_probes.margin_devices():
        parent, name = path.rsplit(".", 1)
        instance = probe.split(".")[-2]
        assert instance in names[netlists[parent]], path
    groups = {group for group, _, _, _ in gen_probes.margin_devices()}
    assert groups == set(gen_probes.MARGIN_GROUPS)


def test_devices_in_triode_by_design_left_out():
    paths = {path for _, path, _, _ in gen_probes.margin_devices()}
    assert "xdac.xref.xmk1" not in paths
    assert "xdac.xref.xmo1" not in paths
    assert "xdac.xtiap.xmnc2" in paths and "xdac.xtian.xmnc2" in paths
    assert "xdac.xref.xmtpc1" in paths


def test_array_outputs_sum_every_switch_once():
    # I_P + I_N + I_dump: the P, N and dump switch of both sources of each unit
    lines = gen_probes.outputs()
    summed = [re.search(r"@m\.xdac\.xarray\.(\w+)\.", line)[1] for line in lines if "i_array + abs(" in line]
    expected = {f"xxs{switch}{source}{unit}" for switch in "pnd" for source in "ab" for unit in range(15)}
    assert len(summed) == 90
    assert set(summed) == expected
    saved = set(re.findall(r"@m\.xdac\.xarray\.(\w+)\.", " ".join(gen_probes.output_saves())))
    assert saved == expected
