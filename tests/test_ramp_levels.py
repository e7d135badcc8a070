# ------------------------------------------------------------------------------
# test_ramp_levels.py   Ramp levels on synthetic channel outputs
# ------------------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest

import ramp_levels
from wrdata import TableError

PERIOD = 1 / 6.144e6
FIRST = 20e-9 + 6 * PERIOD
HOLD = 8
SPAN = 1.4
DELAY = 1e-9
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def ramp(span=SPAN, tau=20e-9, stop=None, tails=(), seed=1):
    """Differential output of the ramp through one pole. Code k reaches the
    output DELAY after the edge FIRST + k HOLD periods, and its level is
    span/2 - k span/15. Each tail (code, amplitude, tau) adds a slow decay
    from the start of that code."""
    generator = np.random.default_rng(seed)
    stop = FIRST + (ramp_levels.CODES * HOLD + 1) * PERIOD if stop is None else stop

    # uneven steps, and a point at every clock edge, as a transient writes them
    time = np.cumsum(generator.uniform(0.5e-9, 4e-9, int(stop / 1e-9)))
    edges = FIRST + PERIOD * np.arange(-6, ramp_levels.CODES * HOLD + 2)
    time = np.unique(np.concatenate(([0.0], time[time < stop], edges[(edges > 0) & (edges < stop)], [stop])))

    signal = np.full_like(time, span / 2)
    step = -span / 15
    for code in range(1, ramp_levels.CODES):
        start = FIRST + code * HOLD * PERIOD + DELAY
        late = time > start
        signal[late] += step * (1 - np.exp(-(time[late] - start) / tau))
    for code, amplitude, tail_tau in tails:
        start = FIRST + code * HOLD * PERIOD + DELAY
        late = time > start
        signal[late] += amplitude * np.exp(-(time[late] - start) / tail_tau)
    return time, signal


def write(path, time, signal, header="time v(outp) v(outn)"):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in zip(time, 0.65 + signal / 2, 0.65 - signal / 2):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run(path, capsys):
    status = ramp_levels.main([str(path), "--period", str(PERIOD), "--first", str(FIRST),
                               "--hold", str(HOLD), "--span", str(SPAN)])
    captured = capsys.readouterr()
    lines = dict(line.split(" = ") for line in captured.out.strip().split("\n") if line)
    return status, {name: float(value) for name, value in lines.items()}, captured.err


def test_known_levels_and_span():
    time, signal = ramp()
    figures = ramp_levels.measure(time, signal, FIRST, PERIOD, HOLD, SPAN)
    for code in range(ramp_levels.CODES):
        assert figures[f"level_{code}_v"] == pytest.approx(0.7 - code * SPAN / 15, abs=1e-6)
    assert figures["span_v"] == pytest.approx(SPAN, abs=1e-6)
    assert figures["span_error_pct"] == pytest.approx(0, abs=1e-4)


def test_one_percent_and_half_span():
    time, signal = ramp(span=SPAN * 1.01)
    assert ramp_levels.measure(time, signal, FIRST, PERIOD, HOLD, SPAN)["span_error_pct"] == pytest.approx(1.0, abs=1e-3)
    time, signal = ramp(span=SPAN / 2)
    assert ramp_levels.measure(time, signal, FIRST, PERIOD, HOLD, SPAN)["span_error_pct"] == pytest.approx(50.0, abs=1e-3)


def test_swapped_output_reads_near_200_percent():
    time, signal = ramp()
    figures = ramp_levels.measure(time, -signal, FIRST, PERIOD, HOLD, SPAN)
    assert figures["span_v"] == pytest.approx(-SPAN, abs=1e-6)
    assert figures["level_0_v"] == pytest.approx(-0.7, abs=1e-6)
    assert figures["span_error_pct"] == pytest.approx(200.0, abs=1e-3)


def test_slow_pole_reads_its_settling():
    tau = 215e-9
    time, signal = ramp(tau=tau)
    figures = ramp_levels.measure(time, signal, FIRST, PERIOD, HOLD, SPAN)

    # code 15 carries the residue of all 15 steps, the latest 8 periods old
    ratio = math.exp(-HOLD * PERIOD / tau)
    latest = (HOLD * PERIOD - DELAY) / tau
    residue = SPAN / 15 * math.exp(-latest) * (1 - ratio ** 15) / (1 - ratio)
    change = residue * (math.exp(PERIOD / tau) - 1)
    assert figures["settle_pct"] == pytest.approx(100 * change / 0.7, rel=1e-3)
    assert figures["level_15_v"] == pytest.approx(-0.7 + residue, abs=1e-6)


@pytest.mark.parametrize("first, second", [(3, 12), (12, 3)])
def test_worst_settling_in_both_orders(first, second):
    tail = 150e-9
    time, signal = ramp(tails=((first, 0.05, tail), (second, 0.02, tail)))
    figures = ramp_levels.measure(time, signal, FIRST, PERIOD, HOLD, SPAN)
    change = 0.05 * math.exp(-(HOLD * PERIOD - DELAY) / tail) * (math.exp(PERIOD / tail) - 1)
    assert figures["settle_pct"] == pytest.approx(100 * change / 0.7, rel=1e-3)


def test_file_round_trip(tmp_path, capsys):
    time, signal = ramp(span=SPAN * 0.985)
    write(tmp_path / "ramp.dat", time, signal)
    status, figures, _ = run(tmp_path / "ramp.dat", capsys)
    assert status == 0
    assert set(figures) >= {f"level_{code}_v" for code in range(16)} | {"span_error_pct"}
    assert figures["span_error_pct"] == pytest.approx(1.5, abs=1e-3)
    assert figures["level_15_v"] == pytest.approx(-0.7 * 0.985, abs=1e-6)


def test_short_record_fails(tmp_path, capsys):
    end_of_code_14 = FIRST + 15 * HOLD * PERIOD
    time, signal = ramp(stop=end_of_code_14 + 4 * PERIOD)
    with pytest.raises(TableError):
        ramp_levels.measure(time, signal, FIRST, PERIOD, HOLD, SPAN)
    write(tmp_path / "ramp.dat", time, signal)
    status, figures, error = run(tmp_path / "ramp.dat", capsys)
    assert status == 1 and not figures and "before code 15" in error


def test_late_start_fails():
    time, signal = ramp()
    keep = time > FIRST + PERIOD
    with pytest.raises(TableError):
        ramp_levels.measure(time[keep], signal[keep], FIRST, PERIOD, HOLD, SPAN)


def test_garbled_line_fails(capsys):
    status, figures, error = run(CASES / "ramp_garbled.dat", capsys)
    assert status == 1 and not figures and "not numeric" in error


def test_missing_column_fails(tmp_path, capsys):
    time, signal = ramp()
    write(tmp_path / "ramp.dat", time, signal, header="time v(outp) v(other)")
    status, figures, error = run(tmp_path / "ramp.dat", capsys)
    assert status == 1 and not figures and "no column v(outn)" in error


def test_missing_file_fails(tmp_path, capsys):
    status, figures, _ = run(tmp_path / "none.dat", capsys)
    assert status == 1 and not figures
