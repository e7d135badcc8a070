# ------------------------------------------------------------------------------
# test_step_response.py   Step measurement on synthetic waveforms
# ------------------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest

import step_response
from wrdata import TableError

PERIOD = 1 / 6.144e6
FIRST = 0.5 * PERIOD
CASES = pathlib.Path(__file__).resolve().parent / "cases"

# Code of each array period in the bench's sequence
CODES = [7] + [5] * 4 + [9] * 4 + [5] * 4 + [0] * 4 + [15] * 12 + [0] * 12
UNIT = 0.7 / 7.5 / 2


def bump(time, start, height, width=20e-9):
    """A deviation of the given height at start, decaying over width."""
    after = np.clip(time - start, 0, None)
    return np.where(time >= start, height * (after / width) * np.exp(1 - after / width), 0.0)


def waveforms(bumps=None, tau=190e-9, ripple=0.0):
    """Virtual grounds at 1.0 V with the given bumps ({(node, step): volts}), and
    outputs that settle to each code's level with time constant tau."""
    time = np.arange(0, FIRST + (len(CODES) + 1) * PERIOD, 0.5e-9)
    columns = {"vgp": np.full_like(time, 1.0), "vgn": np.full_like(time, 1.0)}
    ripple_wave = ripple * np.sin(2 * np.pi * (time - FIRST) / PERIOD)
    for node in ("vgp", "vgn"):
        columns[node] += ripple_wave
    starts = {name: start for name, _, _, start, _ in step_response.STEPS}
    for (node, step), height in (bumps or {}).items():
        columns[node] += bump(time, FIRST + starts[step] * PERIOD, height)

    differential = np.full_like(time, (7 - 7.5) * 2 * UNIT)
    for index in range(1, len(CODES)):
        if CODES[index] != CODES[index - 1]:
            start = FIRST + index * PERIOD
            step = (CODES[index] - CODES[index - 1]) * 2 * UNIT
            after = np.clip(time - start, 0, None)
            differential += np.where(time >= start, step * (1 - np.exp(-after / tau)), 0.0)
    columns["outp"] = 0.65 + differential / 2 + ripple_wave
    columns["outn"] = 0.65 - differential / 2 + ripple_wave
    return time, columns


def expected_recovery(tau, step=1.4):
    """Periods until the period means of step * exp(-t / tau) stay within 0.1%
    of full scale, counted against zero."""
    ratio = PERIOD / tau
    periods = 0
    for index in range(40):
        level = step * math.exp(-index * ratio) * (1 - math.exp(-ratio)) / ratio
        if level > step_response.BAND:
            periods = index + 1
    return periods * PERIOD


def test_quiet_grounds_read_zero():
    time, columns = waveforms()
    figures = step_response.measure(time, columns, FIRST, PERIOD)
    assert figures["excursion_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["overload_excursion_mv"] == pytest.approx(0, abs=1e-9)


def test_bump_reads_its_height():
    time, columns = waveforms({("vgp", "up"): 0.030})
    figures = step_response.measure(time, columns, FIRST, PERIOD)
    assert figures["excursion_up_mv"] == pytest.approx(30, abs=0.05)
    assert figures["excursion_down_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["excursion_mv"] == pytest.approx(30, abs=0.05)


def test_negative_bump_counts_by_size():
    time, columns = waveforms({("vgn", "down"): -0.045})
    figures = step_response.measure(time, columns, FIRST, PERIOD)
    assert figures["excursion_down_mv"] == pytest.approx(45, abs=0.05)
    assert figures["excursion_mv"] == pytest.approx(45, abs=0.05)


@pytest.mark.parametrize("up, down", [(0.030, 0.041), (0.041, 0.030)])
def test_worst_of_steps_and_nodes(up, down):
    bumps = {("vgp", "up"): up, ("vgn", "up"): 0.012, ("vgp", "down"): -0.008, ("vgn", "down"): -down}
    time, columns = waveforms(bumps)
    figures = step_response.measure(time, columns, FIRST, PERIOD)
    assert figures["excursion_up_mv"] == pytest.approx(1000 * up, abs=0.05)
    assert figures["excursion_down_mv"] == pytest.approx(1000 * down, abs=0.05)
    assert figures["excursion_mv"] == pytest.approx(41, abs=0.05)


def test_overload_kept_apart_from_the_in_range_figure():
    time, columns = waveforms({("vgp", "full_up"): 0.110, ("vgn", "up"): 0.020})
    figures = step_response.measure(time, columns, FIRST, PERIOD)
    assert figures["excursion_mv"] == pytest.approx(20, abs=0.05)
    assert figures["overload_excursion_mv"] == pytest.approx(110, abs=0.1)


def test_ripple_is_measured_about_its_mean():
    time, columns = waveforms({("vgp", "up"): 0.030}, ripple=0.002)
    figures = step_response.measure(time, columns, FIRST, PERIOD)
    assert 30 < figures["excursion_up_mv"] < 32.1
    assert figures["excursion_down_mv"] == pytest.approx(2, abs=0.05)


@pytest.mark.parametrize("tau", [150e-9, 190e-9])
def test_recovery_of_an_exponential(tau):
    time, columns = waveforms(tau=tau)
    figures = step_response.measure(time, columns, FIRST, PERIOD)
    assert figures["recovery_full_up_ns"] == pytest.approx(1e9 * expected_recovery(tau), abs=1)
    assert figures["recovery_full_down_ns"] == pytest.approx(1e9 * expected_recovery(tau), abs=1)
    assert figures["recovery_ns"] == pytest.approx(1e9 * expected_recovery(tau), abs=1)


def test_recovery_of_190_ns_is_eight_periods():
    time, columns = waveforms(tau=190e-9)
    figures = step_response.measure(time, columns, FIRST, PERIOD)
    assert figures["recovery_ns"] == pytest.approx(8e9 * PERIOD, abs=1)


def test_slower_direction_sets_the_recovery():
    time, columns = waveforms(tau=150e-9)
    slow_time, slow = waveforms(tau=190e-9)
    start = FIRST + 29 * PERIOD
    for node in ("outp", "outn"):
        columns[node] = np.where(time >= start, np.interp(time, slow_time, slow[node]), columns[node])
    figures = step_response.measure(time, columns, FIRST, PERIOD)
    assert figures["recovery_full_up_ns"] == pytest.approx(1e9 * expected_recovery(150e-9), abs=1)
    assert figures["recovery_full_down_ns"] == pytest.approx(8e9 * PERIOD, abs=1)
    assert figures["recovery_ns"] == pytest.approx(8e9 * PERIOD, abs=1)


def test_unsettled_output_fails():
    time, columns = waveforms(tau=400e-9)
    with pytest.raises(TableError, match="not settled"):
        step_response.measure(time, columns, FIRST, PERIOD)


def test_short_record_fails():
    time, columns = waveforms()
    keep = time < FIRST + 35 * PERIOD
    with pytest.raises(TableError, match="cover"):
        step_response.measure(time[keep], {name: value[keep] for name, value in columns.items()}, FIRST, PERIOD)


def test_missing_file_fails(tmp_path):
    assert step_response.main([str(tmp_path / "none.dat"), "--period", str(PERIOD), "--first", str(FIRST)]) == 1


def test_garbled_file_fails():
    assert step_response.main([str(CASES / "step_garbled.dat"), "--period", str(PERIOD), "--first", str(FIRST)]) == 1


def test_file_round_trip(tmp_path, capsys):
    time, columns = waveforms({("vgn", "up"): 0.025})
    path = tmp_path / "step.dat"
    table = np.column_stack([time] + [columns[name] for name in step_response.COLUMNS[1:]])
    np.savetxt(path, table, header=" ".join(step_response.COLUMNS), comments="")
    assert step_response.main([str(path), "--period", str(PERIOD), "--first", str(FIRST)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["excursion_mv"]) == pytest.approx(25, abs=0.05)
