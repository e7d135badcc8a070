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
    assert "1 shorted dummies\n* on their body net are left out and 1 on signal nets kept" in text
    assert "XRD vssa iop vssa sky130_fd_pr__res_high_po" in text


def test_dummy_on_a_signal_net_kept(tmp_path):
    _, text = run(tmp_path)
    words, parameters = device(text, "XDUMMY0")
    assert words[1:6] == ["iop", "vdda", "iop", "vdda", "sky130_fd_pr__pfet_01v8_lvt"]
    assert float(parameters["w"]) == 4
    # the source keeps its own 0.58 and 4.29 of the net's 2.36 and 16.58
    assert float(parameters["ad"]) == pytest.approx(0.58)
    assert float(parameters["as"]) == pytest.approx(0.58)
    assert float(parameters["pd"]) == pytest.approx(4.29)
    assert float(parameters["ps"]) == pytest.approx(4.29)
    assert "XDUMMY1" not in text


def test_dummy_diffusion_held_by_either_terminal(tmp_path):
    extracted = (CASES / "extracted.spice").read_text().replace(
        "ad=0.58 pd=4.29 as=2.36 ps=16.58", "ad=2.36 pd=16.58 as=0.58 ps=4.29")
    _, text = run(tmp_path, extracted_text=extracted)
    _, parameters = device(text, "XDUMMY0")
    assert float(parameters["ad"]) == pytest.approx(0.58)
    assert float(parameters["as"]) == pytest.approx(0.58)
    assert float(parameters["pd"]) == pytest.approx(4.29)


def test_dummy_diffusion_below_the_devices_own_fails(tmp_path):
    extracted = (CASES / "extracted.spice").read_text().replace("as=2.36 ps=16.58", "as=1.5 ps=16.58")
    status, _ = run(tmp_path, extracted_text=extracted)
    assert status == 1


def test_dummy_with_every_terminal_on_a_signal_net_kept(tmp_path):
    extracted = (CASES / "extracted.spice").read_text().replace("X5 iop vdda iop vdda", "X5 iop iop iop vdda")
    _, text = run(tmp_path, extracted_text=extracted)
    words, _ = device(text, "XDUMMY0")
    assert words[1:5] == ["iop", "iop", "iop", "vdda"]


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


def run_mim(tmp_path, extracted_text=None):
    schematic = tmp_path / "schematic.spice"
    extracted = tmp_path / "extracted.spice"
    schematic.write_text((CASES / "mim_schematic.spice").read_text())
    extracted.write_text(extracted_text or (CASES / "mim_extracted.spice").read_text())
    output = tmp_path / "node.spice"
    status = pex_netlist.main(["node", str(schematic), str(extracted), str(output)])
    return status, output.read_text() if output.exists() else ""


def capacitor(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return float(line.split()[3])


def test_mim_overlap_taken_from_plates(tmp_path):
    status, text = run_mim(tmp_path)
    assert status == 0
    # two pieces of 20 x 20 um at 84.03 aF/um2 take 67.224 fF from the 100 fF
    assert capacitor(text, "Cw0") == pytest.approx(32.776e-15, rel=1e-5)
    assert capacitor(text, "Cw1") == pytest.approx(5e-15)
    assert capacitor(text, "Cw2") == pytest.approx(2e-15)
    assert "67.22 fF of metal4 over metal3" in text
    assert "XCD dump vssa sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=2 m=2" in text
    assert "XRD vssa dump vssa sky130_fd_pr__res_high_po_2p85 L=42.07" in text


def test_mim_overlap_taken_from_the_larger_in_either_order(tmp_path):
    text = (CASES / "mim_extracted.spice").read_text()
    text = text.replace("Cw0 dump vssa 1e-13", "Cw0 dump vssa 5e-15").replace("Cw1 vssa dump 5e-15", "Cw1 vssa dump 1e-13")
    status, output = run_mim(tmp_path, extracted_text=text)
    assert status == 0
    assert capacitor(output, "Cw0") == pytest.approx(5e-15)
    assert capacitor(output, "Cw1") == pytest.approx(32.776e-15, rel=1e-5)


def test_plates_below_overlap_fail(tmp_path):
    text = (CASES / "mim_extracted.spice").read_text().replace("Cw0 dump vssa 1e-13", "Cw0 dump vssa 6e-14")
    status, _ = run_mim(tmp_path, extracted_text=text)
    assert status == 1


def test_plates_without_capacitance_fail(tmp_path):
    text = (CASES / "mim_extracted.spice").read_text()
    text = text.replace("Cw0 dump vssa 1e-13\n", "").replace("Cw1 vssa dump 5e-15\n", "")
    status, _ = run_mim(tmp_path, extracted_text=text)
    assert status == 1


def test_mim_missing_piece_fails(tmp_path):
    text = (CASES / "mim_extracted.spice").read_text().replace("X2 dump vssa sky130_fd_pr__cap_mim_m3_1 l=20 w=20\n", "")
    status, _ = run_mim(tmp_path, extracted_text=text)
    assert status == 1


def test_fixed_width_resistor_length_checked(tmp_path):
    text = (CASES / "mim_extracted.spice").read_text().replace("l=42.07", "l=30")
    status, _ = run_mim(tmp_path, extracted_text=text)
    assert status == 1
