# ------------------------------------------------------------------------------
# test_gate_coupling.py   Tests of the per-switch gate coupling table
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


def section(output, title):
    lines = output.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(title + " "))
    return [line.split() for line in lines[start + 1:start + 3]]


def test_known_answer(tmp_path, capsys):
    status, output = run(tmp_path, capsys)
    assert status == 0
    a_rows, b_rows, difference = section(output, "A"), section(output, "B"), section(output, "A-B")
    # gda[0] to iop in two lines, 40 + 30 aF; gda[1] 84 aF; gdb 70 aF in both units
    assert float(a_rows[0][1]) == pytest.approx(70.0)
    assert float(a_rows[1][1]) == pytest.approx(84.0)
    assert float(b_rows[1][1]) == pytest.approx(70.0)
    assert float(b_rows[1][4]) == pytest.approx(458.0)
    assert float(difference[1][1]) == pytest.approx(14.0)
    assert float(difference[1][4]) == pytest.approx(-9.0)
    # A: (84 - 70) / 77; B: (458 - 449) / 453.5
    assert figure(output, "worst_spread_a_pct") == "18.182 (gd-iop)"
    assert figure(output, "worst_spread_b_pct") == "1.985 (gn-ion)"
    assert figure(output, "worst_spread_pct") == "18.182 (A gd-iop)"
    assert float(figure(output, "dump_gates_iop_af")) == pytest.approx(294.0)
    assert float(figure(output, "dump_gates_ion_af")) == pytest.approx(284.0)


def test_opposite_errors_in_a_and_b_are_not_summed_away(tmp_path, capsys):
    # gdb[1] now 14 aF below the rest, so A + B of unit 1 matches unit 0
    text = CASE.read_text().replace("Cw28 iop gdb[1] 70e-18", "Cw28 iop gdb[1] 56e-18")
    status, output = run(tmp_path, capsys, text, ("--max-spread", "5"))
    assert status == 1
    assert figure(output, "worst_spread_b_pct") == "22.222 (gd-iop)"
    assert float(section(output, "A-B")[1][1]) == pytest.approx(28.0)


def test_worst_is_the_larger_spread_in_either_order(tmp_path, capsys):
    text = CASE.read_text().replace("gnb[1] ion 458e-18", "gnb[1] ion 600e-18")
    _, output = run(tmp_path, capsys, text)
    # B n to ion: (600 - 449) / 524.5 now exceeds A d to iop
    assert figure(output, "worst_spread_pct") == "28.789 (B gn-ion)"

    swapped = CASE.read_text().replace("[0]", "[x]").replace("[1]", "[0]").replace("[x]", "[1]")
    _, output = run(tmp_path, capsys, swapped)
    assert figure(output, "worst_spread_pct") == "18.182 (A gd-iop)"
    assert float(section(output, "A-B")[0][1]) == pytest.approx(14.0)


def test_limit_on_the_spread(tmp_path, capsys):
    assert run(tmp_path, capsys, extra=("--max-spread", "5"))[0] == 1
    assert run(tmp_path, capsys, extra=("--max-spread", "20"))[0] == 0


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
