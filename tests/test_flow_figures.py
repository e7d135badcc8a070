# ------------------------------------------------------------------------------
# test_flow_figures.py   Flow figures from written metrics files
# ------------------------------------------------------------------------------
import json

import pytest

import flow_figures


def write(folder, setup=77.2145, hold=0.29663, violations=0, report=None, route=None):
    report = {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold} if report is None else report
    route = {"detailedroute__route__drc_errors": violations} if route is None else route
    (folder / "6_report.json").write_text(json.dumps(report))
    (folder / "5_2_route.json").write_text(json.dumps(route))
    return folder


def run(folder, capsys):
    status = flow_figures.main([str(folder)])
    captured = capsys.readouterr()
    lines = dict(line.split(" = ") for line in captured.out.strip().split("\n") if line)
    return status, {name: float(value) for name, value in lines.items()}, captured.err


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_figures_as_written(tmp_path, capsys):
    status, found, _ = run(write(tmp_path), capsys)
    assert status == 0
    assert found == {"setup_slack_ns": pytest.approx(77.2145), "hold_slack_ns": pytest.approx(0.2966),
                     "route_violations": 0}


def test_negative_slack_keeps_its_sign(tmp_path, capsys):
    status, found, _ = run(write(tmp_path, setup=-1.25, hold=-0.031), capsys)
    assert status == 0
    assert found["setup_slack_ns"] == pytest.approx(-1.25)
    assert found["hold_slack_ns"] == pytest.approx(-0.031)


def test_setup_and_hold_not_swapped(tmp_path, capsys):
    _, found, _ = run(write(tmp_path, setup=0.5, hold=3.0), capsys)
    assert found["setup_slack_ns"] == pytest.approx(0.5)
    assert found["hold_slack_ns"] == pytest.approx(3.0)


def test_violations_counted(tmp_path, capsys):
    status, found, _ = run(write(tmp_path, violations=12), capsys)
    assert status == 0
    assert found["route_violations"] == 12


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json"])
def test_missing_file_fails(tmp_path, capsys, name):
    (write(tmp_path) / name).unlink()
    status, found, error = run(tmp_path, capsys)
    assert status == 1 and not found
    assert name in error


def test_garbled_file_fails(tmp_path, capsys):
    write(tmp_path)
    (tmp_path / "6_report.json").write_text('{"finish__timing__setup__ws": 77.2')
    status, found, _ = run(tmp_path, capsys)
    assert status == 1 and not found


@pytest.mark.parametrize("report", [
    {"finish__timing__setup__ws": 77.2},
    {"finish__timing__hold__ws": 0.3},
    {"finish__timing__setup__ws": "N/A", "finish__timing__hold__ws": 0.3},
    {"finish__timing__setup__ws": 77.2, "finish__timing__hold__ws": None},
    {"finish__timing__setup__ws": 77.2, "finish__timing__hold__ws": True},
    {"finish__timing__setup__ws": float("nan"), "finish__timing__hold__ws": 0.3},
    [77.2, 0.3],
])
def test_missing_or_unreadable_slack_fails(tmp_path, capsys, report):
    status, found, _ = run(write(tmp_path, report=report), capsys)
    assert status == 1 and not found


@pytest.mark.parametrize("setup, hold", [(1e30, 0.3), (77.2, 1e30), (77.2, -1e30)])
def test_unconstrained_slack_fails(tmp_path, capsys, setup, hold):
    status, found, error = run(write(tmp_path, setup=setup, hold=hold), capsys)
    assert status == 1 and not found
    assert "constrained" in error


@pytest.mark.parametrize("route", [{}, {"detailedroute__route__drc_errors": -1},
                                   {"detailedroute__route__drc_errors": 2.5},
                                   {"detailedroute__route__drc_errors": "0"}])
def test_unreadable_violations_fail(tmp_path, capsys, route):
    status, found, _ = run(write(tmp_path, route=route), capsys)
    assert status == 1 and not found
