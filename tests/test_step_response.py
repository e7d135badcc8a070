# ------------------------------------------------------------------------------
# test_step_response.py   Step measurement on synthetic waveforms
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import step_response
from wrdata import TableError

PERIOD = 1 / 6.144e6
FIRST = 0.5 * PERIOD

# Code of each array period in the bench's sequence
CODES = [7] + [5] * 4 + [9] * 4 + [5] * 4 + [0] * 4 + [15] * 12 + [0] * 12
UNIT = 0.7 / 7.5 / 2


def bump(time, start, height, width=20e-9):
    """A deviation of the given height at start, decaying over width."""
    after = np.clip(time - start, 0, None)
    return np.where(time >= start, height * (after / width) * np.exp(1 - after / width), 0.0)


def waveforms(bumps=None, tau=190e-9, ripple=0.0, unit=UNIT, codes=CODES):
    """Virtual grounds at 1.0 V with the given bumps ({(node, step): volts}), and
    outputs that settle to each code's level with time constant tau. The
    differential output falls by 2 x unit a code."""
    time = np.arange(0, FIRST + (len(CODES) + 1) * PERIOD, 0.5e-9)
    columns = {"vgp": np.full_like(time, 1.0), "vgn": np.full_like(time, 1.0)}
    ripple_wave = ripple * np.sin(2 * np.pi * (time - FIRST) / PERIOD)
    for node in ("vgp", "vgn"):
        columns[node] += ripple_wave
    starts = {name: start for name, _, _, start, _ in step_response.STEPS}
    for (node, step), height in (bumps or {}).items():
        columns[node] += bump(time, FIRST + starts[step] * PERIOD, height)

    differential = np.full_like(time, (7.5 - codes[0]) * 2 * unit)
    for index in range(1, len(codes)):
        if codes[index] != codes[index - 1]:
            start = FIRST + index * PERIOD
            step = (codes[index - 1] - codes[index]) * 2 * unit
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


def write_record(path, time, columns):
    table = np.column_stack([time] + [columns[name] for name in step_response.COLUMNS[1:]])
    np.savetxt(path, table, header=" ".join(step_response.COLUMNS), comments="")


def test_garbled_file_fails(tmp_path, capsys):
    time, columns = waveforms()
    path = tmp_path / "step.dat"
    write_record(path, time, columns)
    assert step_response.main([str(path), "--period", str(PERIOD), "--first", str(FIRST)]) == 0
    capsys.readouterr()

    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    lines[middle] = lines[middle].replace("0", "O", 1)
    path.write_text("\n".join(lines) + "\n")
    assert step_response.main([str(path), "--period", str(PERIOD), "--first", str(FIRST)]) == 1
    assert "not numeric" in capsys.readouterr().err


def test_settled_moves_read_their_steps():
    time, columns = waveforms(tau=10e-9)
    figures = step_response.measure(time, columns, FIRST, PERIOD)
    four = 4 * 1.4 / 15 * 1000
    assert figures["move_up_mv"] == pytest.approx(-four, abs=0.01)
    assert figures["move_down_mv"] == pytest.approx(four, abs=0.01)
    assert figures["move_full_up_mv"] == pytest.approx(-1400, abs=0.1)
    assert figures["move_full_down_mv"] == pytest.approx(1400, abs=0.1)


def test_flat_record_fails():
    time, columns = waveforms(codes=[7] * len(CODES))
    with pytest.raises(TableError, match="moved"):
        step_response.measure(time, columns, FIRST, PERIOD)


def test_half_size_steps_fail():
    time, columns = waveforms(unit=UNIT / 2)
    with pytest.raises(TableError, match="moved"):
        step_response.measure(time, columns, FIRST, PERIOD)


def test_steps_of_the_wrong_sign_fail():
    time, columns = waveforms()
    columns["outp"], columns["outn"] = columns["outn"], columns["outp"]
    with pytest.raises(TableError, match="moved"):
        step_response.measure(time, columns, FIRST, PERIOD)


@pytest.mark.parametrize("scale, passes", [(0.7, True), (1.3, True), (0.6, False), (1.4, False)])
def test_tolerance_is_a_third_of_the_step(scale, passes):
    time, columns = waveforms(tau=10e-9, unit=UNIT * scale)
    if passes:
        step_response.measure(time, columns, FIRST, PERIOD)
    else:
        with pytest.raises(TableError, match="moved"):
            step_response.measure(time, columns, FIRST, PERIOD)


@pytest.mark.parametrize("stuck", ["up", "down", "full_up", "full_down"])
def test_one_missing_step_fails(stuck):
    """The code stays put at one step, so that hold reads no move while the
    next step moves twice as far."""
    starts = {name: (start, old) for name, old, _, start, _ in step_response.STEPS}
    start, old = starts[stuck]
    codes = list(CODES)
    new = codes[start]
    for index in range(start, len(codes)):
        if codes[index] != new:
            break
        codes[index] = old
    time, columns = waveforms(tau=10e-9, codes=codes)
    with pytest.raises(TableError, match=f"code {old} to"):
        step_response.measure(time, columns, FIRST, PERIOD)


def test_file_round_trip(tmp_path, capsys):
    time, columns = waveforms({("vgn", "up"): 0.025})
    path = tmp_path / "step.dat"
    write_record(path, time, columns)
    assert step_response.main([str(path), "--period", str(PERIOD), "--first", str(FIRST)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["excursion_mv"]) == pytest.approx(25, abs=0.05)
