# ------------------------------------------------------------------------------
# test_gate_coupling.py   Tests of the per-unit gate coupling table
# ------------------------------------------------------------------------------
import pathlib

import pytest

import gate_coupling

CASE = pathlib.Path(__file__).parent / "cases" / "coupling" / "two_units.spice"


def run(tmp_path, capsys, text=None, extra=()):
    path = tmp_path / "extracted.spice"
    path.write_text(CASE.read_text() if text is None else text)
    status = gate_coupling.main([str(path), "--units", "2", *extra])
    return status, capsys.readouterr().out


def figure(output, name):
    line = next(line for line in output.splitlines() if line.startswith(name + " = "))
    return line.split(" = ")[1]


def test_known_answer(tmp_path, capsys):
    status, output = run(tmp_path, capsys)
    assert status == 0
    rows = [line.split() for line in output.splitlines()[1:3]]
    # unit 0: gda[0] to iop in two lines, 40 + 30 aF, and gdb[0] 70 aF
    assert float(rows[0][1]) == pytest.approx(140.0)
    assert float(rows[1][1]) == pytest.approx(154.0)
    assert float(rows[1][4]) == pytest.approx(907.0)
    # (154 - 140) / 147
    assert figure(output, "worst_spread_pct").startswith("9.524 (gd-iop)")
    assert float(figure(output, "dump_gates_iop_af")) == pytest.approx(294.0)
    assert float(figure(output, "dump_gates_ion_af")) == pytest.approx(284.0)


def test_worst_is_the_larger_spread_in_either_order(tmp_path, capsys):
    text = CASE.read_text().replace("gnb[1] 458e-18", "gnb[1] 600e-18").replace("ion 458e-18", "ion 600e-18")
    _, output = run(tmp_path, capsys, text)
    # n to ion: (1049 - 898) / 973.5 now exceeds d to iop
    assert figure(output, "worst_spread_pct").startswith("15.511 (gn-ion)")

    swapped = CASE.read_text().replace("[0]", "[x]").replace("[1]", "[0]").replace("[x]", "[1]")
    _, output = run(tmp_path, capsys, swapped)
    assert figure(output, "worst_spread_pct").startswith("9.524 (gd-iop)")


def test_limit_on_the_spread(tmp_path, capsys):
    assert run(tmp_path, capsys, extra=("--max-spread", "5"))[0] == 1
    assert run(tmp_path, capsys, extra=("--max-spread", "10"))[0] == 0


def test_missing_coupling_fails(tmp_path, capsys):
    lines = [line for line in CASE.read_text().splitlines() if not ("gda[1]" in line and "iop" in line.split()[1:3])]
    status, _ = run(tmp_path, capsys, "\n".join(lines) + "\n")
    assert status == 1


def test_garbled_capacitor_fails(tmp_path, capsys):
    status, _ = run(tmp_path, capsys, CASE.read_text().replace("Cw2 ion gda[0] 71e-18", "Cw2 ion gda[0]"))
    assert status == 1
    status, _ = run(tmp_path, capsys, CASE.read_text().replace("71e-18", "seventy"))
    assert status == 1


def test_missing_file_fails(tmp_path):
    assert gate_coupling.main([str(tmp_path / "none.spice")]) == 1


def test_empty_netlist_fails(tmp_path, capsys):
    status, _ = run(tmp_path, capsys, ".subckt pair2 iop ion\n.ends\n")
    assert status == 1
