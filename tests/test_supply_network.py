# ------------------------------------------------------------------------------
# test_supply_network.py   Tests of the supply net resistance network
# ------------------------------------------------------------------------------
import pathlib

import pytest

import supply_network

CASES = pathlib.Path(__file__).parent / "cases" / "supply"


def run(tmp_path, capsys, flat_text=None, netlist_text=None, extra=()):
    netlist = tmp_path / "strip.spice"
    flat = tmp_path / "strip_flat.spice"
    netlist.write_text(netlist_text or (CASES / "strip.spice").read_text())
    flat.write_text(flat_text or (CASES / "strip_flat.spice").read_text())
    output = tmp_path / "strip_supply.spice"
    status = supply_network.main(["strip", str(netlist), str(flat), str(output), *extra])
    text = output.read_text() if output.exists() else ""
    return status, capsys.readouterr().out, text


def figure(output, name):
    line = next(line for line in output.splitlines() if line.startswith(name + " = "))
    return line.split(" = ")[1]


def flat_case():
    return (CASES / "strip_flat.spice").read_text()


def test_ladder_with_bypass(tmp_path, capsys):
    status, output, _ = run(tmp_path, capsys)
    assert status == 0
    # n1: 0.47 against 0.47 + 0.47 + 1.41, in parallel
    assert float(figure(output, "supply_least_ohm")) == pytest.approx(0.47 * 2.35 / 2.82, abs=1e-4)
    # XMS1 half at n2 (0.94 against 1.88) and half at n3 (1.41 against 1.41)
    worst = figure(output, "supply_worst_ohm")
    assert worst.endswith("(XMS1)")
    assert float(worst.split()[0]) == pytest.approx((0.94 * 1.88 / 2.82 + 0.705) / 2, abs=1e-4)
    # the contacts add their 20 Ohm to each finger
    assert float(figure(output, "contacts_least_ohm")) == pytest.approx(20 + 0.47 * 2.35 / 2.82, abs=1e-4)
    assert figure(output, "supply_resistors") == "5"
    assert figure(output, "contacts_resistors") == "9"
    assert figure(output, "contacts_joined").startswith("4 (20.000 to 20.000 Ohm)")


def test_drop_along_a_plain_ladder(tmp_path, capsys):
    # without the bypass: 2 mA through R0, 1 mA through R1, 0.5 mA through R2
    text = flat_case().replace("R3 vdda.n3 vdda 1.41\n", "")
    status, output, _ = run(tmp_path, capsys, flat_text=text, extra=("--current", "1e-3"))
    assert status == 0
    assert float(figure(output, "supply_drop_least_mv")) == pytest.approx(0.94, abs=1e-4)
    worst = figure(output, "supply_drop_worst_mv")
    assert worst.endswith("(XMS1)")
    # half at n2 (0.94 + 0.47) and half at n3 (1.41 + 0.235)
    assert float(worst.split()[0]) == pytest.approx((1.41 + 1.645) / 2, abs=1e-4)
    assert float(figure(output, "supply_drop_mean_mv")) == pytest.approx((0.94 + 1.5275) / 2, abs=1e-4)
    # the contacts carry 0.5 mA each through 20 Ohm
    assert float(figure(output, "contacts_drop_least_mv")) == pytest.approx(10.94, abs=1e-4)


def test_worst_in_either_order(tmp_path, capsys):
    swapped = flat_case().replace("vbp ns0", "vbp nsX").replace("ns0 vbp", "nsX vbp")
    swapped = swapped.replace("vbp ns1", "vbp ns0").replace("ns1 vbp", "ns0 vbp")
    swapped = swapped.replace("nsX", "ns1")
    status, output, _ = run(tmp_path, capsys, flat_text=swapped)
    assert status == 0
    assert figure(output, "supply_worst_ohm").endswith("(XMS0)")
    assert figure(output, "supply_drop_worst_mv").endswith("(XMS0)")
    assert float(figure(output, "supply_least_ohm")) == pytest.approx(0.47 * 2.35 / 2.82, abs=1e-4)


def test_split_device_and_joined_fingers(tmp_path, capsys):
    _, _, text = run(tmp_path, capsys)
    supply = text.split(".subckt strip_contacts")[0]
    assert "XMS0 ns0 vbp vdda_n1 vdda_t9 " in supply
    assert "XMS1_1 ns1 vbp vdda_n2 vdda_t9 " in supply
    assert "XMS1_2 ns1 vbp vdda_n3 vdda_t9 " in supply
    assert supply.count("m=0.5") == 2
    assert "C0 ns0 vdda 1e-15" in supply
    contacts = text.split(".subckt strip_contacts")[1]
    assert "XMS0_1 ns0 vbp vdda_t1 vdda_t9 " in contacts
    assert "XMS0_2 ns0 vbp vdda_t2 vdda_t9 " in contacts


def test_resistor_without_value_fails(tmp_path, capsys):
    status, _, text = run(tmp_path, capsys, flat_text=flat_case().replace("R2 vdda.n2 vdda.n3 0.47", "R2 vdda.n2 vdda.n3"))
    assert status == 1 and text == ""
    status, _, _ = run(tmp_path, capsys, flat_text=flat_case().replace("vdda.n3 0.47", "vdda.n3 half"))
    assert status == 1


def test_finger_on_wrong_net_fails(tmp_path, capsys):
    status, _, _ = run(tmp_path, capsys, flat_text=flat_case().replace("X3 ns1 vbp", "X3 ns1 vbx"))
    assert status == 1


def test_cut_off_piece_fails(tmp_path, capsys):
    text = flat_case().replace("R2 vdda.n2 vdda.n3 0.47\n", "").replace("R3 vdda.n3 vdda 1.41\n", "")
    status, _, _ = run(tmp_path, capsys, flat_text=text)
    assert status == 1


def test_network_without_port_fails(tmp_path, capsys):
    text = flat_case().replace("R0 vdda vdda.n1", "R0 vdda.n0 vdda.n1").replace("R3 vdda.n3 vdda ", "R3 vdda.n3 vdda.n0 ")
    status, _, _ = run(tmp_path, capsys, flat_text=text)
    assert status == 1


def test_resistor_to_another_net_fails(tmp_path, capsys):
    status, _, _ = run(tmp_path, capsys, flat_text=flat_case().replace("R8 vdda.t9 vdda.n1", "R8 vdda.t9 vbp"))
    assert status == 1


def test_device_missing_from_extraction_fails(tmp_path, capsys):
    text = "\n".join(line for line in flat_case().splitlines() if not line.startswith(("X2 ", "X3 "))) + "\n"
    status, _, _ = run(tmp_path, capsys, flat_text=text)
    assert status == 1


def test_missing_file_fails(tmp_path):
    status = supply_network.main(["strip", str(CASES / "strip.spice"), str(tmp_path / "none.spice"),
                                  str(tmp_path / "out.spice")])
    assert status == 1
