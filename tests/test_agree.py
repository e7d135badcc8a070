# ------------------------------------------------------------------------------
# test_agree.py   Model against transistor records with known differences
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import agree

PERIOD = 1 / 6.144e6
FIRST_EDGE = 20e-9
EDGES = 140
FROM_EDGE, TO_EDGE = 6, 134
HOLD = 8
DELAY = 1e-9
TAU = 160e-9


def levels():
    """Code of the ramp in the array in each period, as a differential level."""
    period_index = np.arange(EDGES + 1)
    code = np.clip((period_index - 6) // 8, 0, 15)
    return 0.7 * (7.5 - code) / 7.5


def transistor(stop_edge=EDGES, seed=1):
    """Differential output through one pole, with uneven steps and a point at every edge."""
    generator = np.random.default_rng(seed)
    stop = FIRST_EDGE + stop_edge * PERIOD
    time = np.cumsum(generator.uniform(0.5e-9, 4e-9, int(stop / 0.5e-9)))
    edges = FIRST_EDGE + PERIOD * np.arange(stop_edge + 1)
    time = np.unique(np.concatenate(([0.0], time[time < stop], edges, [stop])))

    level = levels()
    signal = np.full_like(time, level[0])
    for index in range(1, len(level)):
        start = FIRST_EDGE + index * PERIOD + DELAY
        late = time > start
        signal[late] += (level[index] - level[index - 1]) * (1 - np.exp(-(time[late] - start) / TAU))
    return time, signal


def model_from(time, signal, edges=EDGES):
    edge = np.arange(edges)
    return edge, np.interp(FIRST_EDGE + edge * PERIOD, time, signal)


def write_transistor(path, time, signal):
    with open(path, "w") as handle:
        handle.write("time v(outp) v(outn)\n")
        for row in zip(time, 0.65 + signal / 2, 0.65 - signal / 2):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


def write_model(path, edge, volts):
    with open(path, "w") as handle:
        handle.write("# edge code differential_v\n")
        for number, volt in zip(edge, volts):
            handle.write(f"{number} 0 {volt:.12e}\n")


def arguments(tmp_path, from_edge=FROM_EDGE, to_edge=TO_EDGE, hold=HOLD, model="model.txt", record="ramp.dat"):
    return [str(tmp_path / model), str(tmp_path / record), "--period", repr(PERIOD),
            "--first-edge-time", repr(FIRST_EDGE), "--from-edge", str(from_edge),
            "--to-edge", str(to_edge), "--hold", str(hold)]


def run(tmp_path, capsys, time, signal, edge, volts, from_edge=FROM_EDGE, to_edge=TO_EDGE, hold=HOLD):
    write_transistor(tmp_path / "ramp.dat", time, signal)
    write_model(tmp_path / "model.txt", edge, volts)
    status = agree.main(arguments(tmp_path, from_edge, to_edge, hold))
    captured = capsys.readouterr()
    lines = dict(line.split(" = ") for line in captured.out.strip().split("\n") if line)
    return status, {name: float(value) for name, value in lines.items()}, captured.err


def test_identical_records_agree(tmp_path, capsys):
    time, signal = transistor()
    edge, volts = model_from(time, signal)
    status, figures, _ = run(tmp_path, capsys, time, signal, edge, volts)
    assert status == 0
    assert figures["agree_pct"] == pytest.approx(0.0, abs=1e-9)


def test_offset_of_3_5_mv_is_half_a_percent(tmp_path, capsys):
    time, signal = transistor()
    edge, volts = model_from(time, signal)
    status, figures, _ = run(tmp_path, capsys, time, signal, edge, volts + 3.5e-3)
    assert status == 0
    assert figures["agree_pct"] == pytest.approx(0.5, abs=1e-8)
    assert figures["agree_difference_v"] == pytest.approx(3.5e-3, abs=1e-10)


@pytest.mark.parametrize("worst_first", [True, False])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_worst_edge_in_either_place_and_sign(tmp_path, capsys, worst_first, sign):
    time, signal = transistor()
    edge, volts = model_from(time, signal)
    worst, other = (FROM_EDGE, TO_EDGE) if worst_first else (TO_EDGE, FROM_EDGE)
    volts[worst] += sign * 2.1e-3
    volts[other] -= sign * 1.4e-3
    volts[70] += 0.7e-3
    status, figures, _ = run(tmp_path, capsys, time, signal, edge, volts)
    assert status == 0
    assert figures["agree_edge"] == worst
    assert figures["agree_pct"] == pytest.approx(0.3, abs=1e-8)
    assert math.copysign(1.0, figures["agree_difference_v"]) == sign


def test_edges_outside_the_range_are_not_compared(tmp_path, capsys):
    time, signal = transistor()
    edge, volts = model_from(time, signal)
    volts[FROM_EDGE - 1] += 0.1
    volts[TO_EDGE + 1] -= 0.1
    status, figures, _ = run(tmp_path, capsys, time, signal, edge, volts)
    assert status == 0 and figures["agree_pct"] == pytest.approx(0.0, abs=1e-9)


def test_model_read_at_the_right_edge(tmp_path, capsys):
    # one edge late reads the step of a code change, most of 93 mV
    time, signal = transistor()
    edge, volts = model_from(time, signal)
    status, figures, _ = run(tmp_path, capsys, time, signal, edge[:-1], volts[1:])
    assert status == 0 and figures["agree_pct"] > 5


def test_missing_edge_in_model_fails(tmp_path, capsys):
    time, signal = transistor()
    edge, volts = model_from(time, signal)
    keep = edge != 50
    status, figures, error = run(tmp_path, capsys, time, signal, edge[keep], volts[keep])
    assert status == 1 and not figures and "follows" in error


def test_model_file_short_of_the_range_fails(tmp_path, capsys):
    time, signal = transistor()
    edge, volts = model_from(time, signal)
    status, figures, _ = run(tmp_path, capsys, time, signal, edge[:TO_EDGE], volts[:TO_EDGE])
    assert status == 1 and not figures


def test_transistor_record_short_of_the_range_fails(tmp_path, capsys):
    time, signal = transistor(stop_edge=TO_EDGE - 1)
    edge, volts = model_from(*transistor())
    status, figures, error = run(tmp_path, capsys, time, signal, edge, volts)
    assert status == 1 and not figures and "spans" in error


def test_garbled_model_line_fails(tmp_path, capsys):
    time, signal = transistor()
    edge, volts = model_from(time, signal)
    write_transistor(tmp_path / "ramp.dat", time, signal)
    write_model(tmp_path / "model.txt", edge, volts)
    text = (tmp_path / "model.txt").read_text().replace("\n60 0 ", "\n60 0 x")
    (tmp_path / "model.txt").write_text(text)
    status = agree.main(arguments(tmp_path))
    assert status == 1


def test_garbled_transistor_record_fails(tmp_path, capsys):
    time, signal = transistor()
    edge, volts = model_from(time, signal)
    write_transistor(tmp_path / "ramp.dat", time, signal)
    with open(tmp_path / "ramp.dat", "a") as handle:
        handle.write("2.3e-5 0.65 garbled\n")
    write_model(tmp_path / "model.txt", edge, volts)
    status = agree.main(arguments(tmp_path))
    assert status == 1


def test_missing_files_fail(tmp_path, capsys):
    time, signal = transistor()
    edge, volts = model_from(time, signal)
    write_transistor(tmp_path / "ramp.dat", time, signal)
    write_model(tmp_path / "model.txt", edge, volts)
    for model, record in (("none.txt", "ramp.dat"), ("model.txt", "none.dat")):
        status = agree.main(arguments(tmp_path, model=model, record=record))
        assert status == 1


# ------------------------------------------------------------------------------
# First edge after each step and settled edges
# ------------------------------------------------------------------------------
# With 8 clocks a code from edge 6, code 2 is read at edges 23 to 30: edge 23
# is its first edge, 27 to 30 are settled and 24 to 26 are neither.
def test_first_and_settled_edges_are_picked_out(tmp_path, capsys):
    time, signal = transistor()
    edge, volts = model_from(time, signal)
    volts[23] += 2.1e-3
    volts[25] -= 3.5e-3
    volts[29] += 0.7e-3
    status, figures, _ = run(tmp_path, capsys, time, signal, edge, volts)
    assert status == 0
    assert (figures["agree_edge"], figures["agree_pct"]) == (25, pytest.approx(0.5, abs=1e-8))
    assert (figures["agree_first_edge"], figures["agree_first_pct"]) == (23, pytest.approx(0.3, abs=1e-8))
    assert (figures["agree_settled_edge"], figures["agree_settled_pct"]) == (29, pytest.approx(0.1, abs=1e-8))
    assert figures["agree_first_difference_v"] == pytest.approx(2.1e-3, abs=1e-10)


@pytest.mark.parametrize("larger_first", [True, False])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_worst_first_and_settled_edges_in_either_order(tmp_path, capsys, larger_first, sign):
    time, signal = transistor()
    edge, volts = model_from(time, signal)
    first_edges = (15, 127) if larger_first else (127, 15)
    settled_edges = (11, 134) if larger_first else (134, 11)
    volts[first_edges[0]] += sign * 1.4e-3
    volts[first_edges[1]] -= sign * 0.7e-3
    volts[settled_edges[0]] -= sign * 0.35e-3
    volts[settled_edges[1]] += sign * 0.14e-3
    status, figures, _ = run(tmp_path, capsys, time, signal, edge, volts)
    assert status == 0
    assert figures["agree_first_edge"] == first_edges[0]
    assert figures["agree_first_pct"] == pytest.approx(0.2, abs=1e-8)
    assert math.copysign(1.0, figures["agree_first_difference_v"]) == sign
    assert figures["agree_settled_edge"] == settled_edges[0]
    assert figures["agree_settled_pct"] == pytest.approx(0.05, abs=1e-8)
    assert math.copysign(1.0, figures["agree_settled_difference_v"]) == -sign


def test_edge_before_the_first_code_is_neither(tmp_path, capsys):
    # edge 6 ends the period before code 0, and edge 7 is code 0's first edge,
    # which follows no step
    time, signal = transistor()
    edge, volts = model_from(time, signal)
    volts[6] += 0.7e-3
    volts[7] += 0.35e-3
    status, figures, _ = run(tmp_path, capsys, time, signal, edge, volts)
    assert status == 0 and figures["agree_edge"] == 6
    assert figures["agree_first_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["agree_settled_pct"] == pytest.approx(0.0, abs=1e-9)


def test_hold_leaving_no_first_edge_fails(tmp_path, capsys):
    time, signal = transistor()
    edge, volts = model_from(time, signal)
    status, figures, error = run(tmp_path, capsys, time, signal, edge, volts, hold=4)
    assert status == 1 and not figures and "hold" in error


def test_range_without_a_code_step_fails(tmp_path, capsys):
    time, signal = transistor()
    edge, volts = model_from(time, signal)
    status, figures, error = run(tmp_path, capsys, time, signal, edge, volts, to_edge=20)
    assert status == 1 and not figures and "step" in error


def test_garbled_hold_fails(tmp_path, capsys):
    time, signal = transistor()
    edge, volts = model_from(time, signal)
    write_transistor(tmp_path / "ramp.dat", time, signal)
    write_model(tmp_path / "model.txt", edge, volts)
    with pytest.raises(SystemExit):
        agree.main(arguments(tmp_path)[:-1] + ["eight"])
