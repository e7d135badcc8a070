# ------------------------------------------------------------------------------
# test_pex_netlist.py   Tests of the extracted netlist merge
# ------------------------------------------------------------------------------
import pathlib

import pytest

import pex_netlist

CASES = pathlib.Path(__file__).parent / "cases" / "pex"


def run(tmp_path, extracted_text=None, schematic_text=None):
    schematic = tmp_path / "schematic.spice"
    extracted = tmp_path / "extracted.spice"
    schematic.write_text(schematic_text or (CASES / "schematic.spice").read_text())
    extracted.write_text(extracted_text or (CASES / "extracted.spice").read_text())
    output = tmp_path / "pair.spice"
    status = pex_netlist.main(["pair", str(schematic), str(extracted), str(output)])
    return status, output.read_text() if output.exists() else ""


def device(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    words = line.split()
    return words, dict(word.split("=", 1) for word in words if "=" in word)


def test_fingers_merge_under_schematic_name(tmp_path):
    status, text = run(tmp_path)
    assert status == 0
    words, parameters = device(text, "XMS0")
    assert words[1:5] == ["ns0", "vbp", "vdda", "vdda"]
    assert float(parameters["w"]) == 24
    assert parameters["nf"] == "2"
    # drain ns0 gathers 1.5 from X0 and 2 from X1; source vdda 3 and 4
    assert float(parameters["ad"]) == pytest.approx(3.5)
    assert float(parameters["as"]) == pytest.approx(7.0)
    assert float(parameters["pd"]) == pytest.approx(25)
    assert float(parameters["ps"]) == pytest.approx(50)


def test_reversed_switch_keeps_schematic_orientation(tmp_path):
    _, text = run(tmp_path)
    words, parameters = device(text, "XSP0")
    assert words[1:4] == ["iop", "gp", "ns0"]
    assert float(parameters["ad"]) == pytest.approx(1.2)
    assert float(parameters["as"]) == pytest.approx(0.6)


def test_capacitors_kept_and_dummy_dropped(tmp_path):
    _, text = run(tmp_path)
    assert "Cw0 iop vssa 2.5e-15" in text
    assert "Cw1 ns0 vdda 1.25e-15" in text
    assert "X2 " not in text
    assert "1 shorted dummies" in text
    assert "XRD vssa iop vssa sky130_fd_pr__res_high_po" in text


def test_switch_on_wrong_net_fails(tmp_path):
    text = (CASES / "extracted.spice").read_text().replace("X3 ns0 gp iop", "X3 ns0 gp vssa")
    status, _ = run(tmp_path, extracted_text=text)
    assert status == 1


def test_missing_device_fails(tmp_path):
    text = (CASES / "extracted.spice").read_text().replace("X4 vssa iop vssa sky130_fd_pr__res_high_po w=4 l=59.04\n", "")
    status, _ = run(tmp_path, extracted_text=text)
    assert status == 1


def test_short_finger_fails(tmp_path):
    text = (CASES / "extracted.spice").read_text().replace("ps=15 w=12", "ps=15 w=6")
    status, _ = run(tmp_path, extracted_text=text)
    assert status == 1


def test_garbled_capacitor_fails(tmp_path):
    text = (CASES / "extracted.spice").read_text().replace("Cw1 ns0 vdda 1.25e-15", "Cw1 ns0 1.25e-15")
    status, _ = run(tmp_path, extracted_text=text)
    assert status == 1


def test_unterminated_quote_fails(tmp_path):
    text = (CASES / "schematic.spice").read_text().replace("nrd='0.29 / W'", "nrd='0.29 / W")
    status, _ = run(tmp_path, schematic_text=text)
    assert status == 1


def test_missing_file_fails(tmp_path):
    status = pex_netlist.main(["pair", str(tmp_path / "none.spice"), str(CASES / "extracted.spice"),
                               str(tmp_path / "out.spice")])
    assert status == 1
