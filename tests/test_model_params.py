# ------------------------------------------------------------------------------
# test_model_params.py   Model parameters from synthetic block runs
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import isi_charge
import model_params
from test_isi_charge import EDGE, FIRST, PERIOD, UNIT, currents
from wrdata import TableError, read_table

COMPLEMENT = "".join("1" if bit == "0" else "0" for bit in isi_charge.SEQUENCE)


# ------------------------------------------------------------------------------
# TIA transfer
# ------------------------------------------------------------------------------
def test_polynomial_recovers_a_known_cubic():
    test_current = np.arange(-140e-6, 140e-6 + 1e-12, 5e-6)
    x = (93.3e-6 - test_current) / 200e-6
    output = 1.0 - 0.7 * x + 2e-4 * x ** 2 - 1e-4 * x ** 3
    coefficients, residual = model_params.tia_polynomial(test_current, output, 93.3e-6, 200e-6)
    assert coefficients[:4] == pytest.approx([1.0, -0.7, 2e-4, -1e-4], abs=1e-9)
    assert residual < 1e-9


def test_polynomial_ignores_saturation_beyond_full_scale():
    test_current = np.arange(-140e-6, 140e-6 + 1e-12, 5e-6)
    current = 88e-6 - test_current
    output = np.maximum(1.0 - 3500 * current, 0.2)
    coefficients, residual = model_params.tia_polynomial(test_current, output, 88e-6, 166e-6)
    assert coefficients[:2] == pytest.approx([1.0, -0.7], abs=1e-9)
    assert residual < 1e-9


def test_polynomial_follows_the_test_current_sign():
    # current drawn from the virtual ground lowers the TIA's input
    test_current = np.arange(-140e-6, 140e-6 + 1e-12, 5e-6)
    output = 1.0 - 3500 * (93.3e-6 - test_current)
    coefficients, _ = model_params.tia_polynomial(test_current, output, 93.3e-6, 200e-6)
    assert coefficients[1] == pytest.approx(-0.7, rel=1e-6)


def test_polynomial_needs_the_corner_full_scale():
    # low resistors raise the full-scale current above 200 uA
    test_current = np.arange(-115e-6, 115e-6 + 1e-12, 5e-6)
    with pytest.raises(TableError, match="covers"):
        model_params.tia_polynomial(test_current, 1 - 3500 * (107e-6 - test_current), 107e-6, 230e-6)


def test_polynomial_needs_the_whole_range():
    test_current = np.arange(-50e-6, 50e-6 + 1e-12, 5e-6)
    with pytest.raises(TableError, match="covers"):
        model_params.tia_polynomial(test_current, 1 - 3500 * (93.3e-6 - test_current), 93.3e-6, 200e-6)


# ------------------------------------------------------------------------------
# Closed-loop poles
# ------------------------------------------------------------------------------
STEP_PERIOD = 162.760417e-9
SWITCH_DELAY = 1e-9
EDGES = STEP_PERIOD * np.arange(1, 9)
SINCE = EDGES - SWITCH_DELAY


def step_record(tau, delay, tau2=0.0, swing=-0.093, stop=2.6e-6):
    """Output of poles tau and tau2 to a current step at STEP_TIME, arriving
    delay later, on uneven time points."""
    generator = np.random.default_rng(2)
    time = np.unique(np.concatenate(([0.0], np.cumsum(generator.uniform(0.2e-9, 1.5e-9, 4000)))))
    time = time[time <= stop]
    after = np.clip(time - model_params.STEP_TIME - delay, 0, None)
    left = np.exp(-after / tau) if not tau2 else \
        (tau * np.exp(-after / tau) - tau2 * np.exp(-after / tau2)) / (tau - tau2)
    return time, 0.65 + swing * (1 - left)


def residual_of(tau, delay, tau2=0.0, **options):
    time, output = step_record(tau, delay, tau2, **options)
    return model_params.step_residual(time, output, model_params.STEP_TIME, model_params.STEP_TIME + SINCE)


# Only the response at the edges reaches the model, and there a second pole
# and a longer delay look much alike, so the fits are judged at the edges. The
# current steps one switch delay after each edge.
def at_edges(tau, tau2, delay):
    return model_params.two_pole_residual(SINCE, tau, tau2, delay)


@pytest.mark.parametrize("tau, tau2, delay", [(150e-9, 0.0, 50e-9), (165e-9, 115e-9, 15e-9),
                                              (250e-9, 60e-9, 80e-9)])
def test_step_gives_poles_that_follow_it_at_the_edges(tau, tau2, delay):
    poles, found_delay, misses = model_params.step_poles([residual_of(tau, delay, tau2)], EDGES, STEP_PERIOD)
    fitted = model_params.two_pole_residual(EDGES, *poles[0], found_delay)
    assert np.max(np.abs(fitted - at_edges(tau, tau2, delay))) < 5e-4
    assert max(misses) < 5e-4
    assert 0 <= found_delay < STEP_PERIOD


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_sides_keep_their_own_poles_in_either_order(order):
    sides = [(150e-9, 100e-9), (230e-9, 40e-9)]
    sides = [sides[index] for index in order]
    residuals = [residual_of(tau, 30e-9, tau2) for tau, tau2 in sides]
    poles, delay, misses = model_params.step_poles(residuals, EDGES, STEP_PERIOD)
    for (tau, tau2), found in zip(sides, poles):
        fitted = model_params.two_pole_residual(EDGES, *found, delay)
        assert np.max(np.abs(fitted - at_edges(tau, tau2, 30e-9))) < 5e-4
    assert np.max(np.abs(at_edges(*sides[0], 30e-9) - at_edges(*sides[1], 30e-9))) > 0.02
    assert max(misses) < 5e-4


@pytest.mark.parametrize("swing", [-0.093, 0.093])
def test_step_either_way_gives_the_same_poles(swing):
    poles, delay, _ = model_params.step_poles([residual_of(165e-9, 15e-9, 115e-9, swing=swing)], EDGES, STEP_PERIOD)
    fitted = model_params.two_pole_residual(EDGES, *poles[0], delay)
    assert np.max(np.abs(fitted - at_edges(165e-9, 115e-9, 15e-9))) < 5e-4


def test_one_pole_with_delay_misses_a_two_pole_step():
    # the fit of 10.6 in the design notes: one pole and a delay leave about
    # 1.6 % of the step at an edge, where two poles leave almost nothing
    residual = residual_of(165e-9, 15e-9, 115e-9)
    ones = model_params.two_pole_residual(EDGES, 214e-9, 0.0, 92e-9)
    assert np.max(np.abs(ones - residual)) > 0.01
    _, _, misses = model_params.step_poles([residual], EDGES, STEP_PERIOD)
    assert misses[0] < 1e-3


def test_step_no_pair_of_poles_can_follow_fails():
    # a step that overshoots is not two real poles
    residual = np.array([0.5, -0.2, 0.1, -0.05, 0.02, -0.01, 0.0, 0.0])
    with pytest.raises(TableError, match="miss"):
        model_params.step_poles([residual], EDGES, STEP_PERIOD)


def test_step_record_short_of_the_edges_fails():
    time, output = step_record(150e-9, 50e-9, stop=1.2e-6)
    instants = model_params.STEP_TIME + STEP_PERIOD * np.arange(1, 9)
    with pytest.raises(TableError, match="ends"):
        model_params.step_residual(time, output, model_params.STEP_TIME, instants)


def test_record_without_a_step_fails():
    time, output = step_record(150e-9, 50e-9, swing=0.0)
    instants = model_params.STEP_TIME + STEP_PERIOD * np.arange(1, 9)
    with pytest.raises(TableError, match="does not step"):
        model_params.step_residual(time, output, model_params.STEP_TIME, instants)


def test_step_file_garbled(tmp_path):
    path = tmp_path / "step.dat"
    path.write_text(" time v(outp) v(outn)\n0 0.65 0.65\n1e-9 x 0.65\n")
    with pytest.raises(TableError):
        read_table(path, ["time", "v(outp)", "v(outn)"])


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
NOISE = """onoise_total = {total:.10e}
inoise_total = 1.0e-04
onoise_total.m.xdac.xarray.xxmsa0.msky130_fd_pr__pfet_01v8 = 5.0e-06
onoise_total.m.xdac.xarray.xxmsa0.msky130_fd_pr__pfet_01v8.1overf = 4.0e-06
onoise_total.m.xdac.xarray.xxmsa0.msky130_fd_pr__pfet_01v8.id = 3.0e-06
onoise_total.m.xdac.xref.xmr0.msky130_fd_pr__pfet_01v8.1overf = 2.0e-06
onoise_total.m.xdac.xref.xmr0.msky130_fd_pr__pfet_01v8.id = 1.0e-06
onoise_total_r.xdac.xtiap.xrf.rbody = 2.0e-06
onoise_total_r.xdac.xtiap.xrf.rbody_thermal = 2.0e-06
onoise_total_r.xdac.xtiap.xrf.rbody_1overf = 0.0e+00
"""


def noise_file(tmp_path, text=None):
    total = math.sqrt(4 ** 2 + 3 ** 2 + 2 ** 2 + 1 ** 2 + 2 ** 2) * 1e-6
    path = tmp_path / "noise.txt"
    path.write_text(text if text is not None else NOISE.format(total=total))
    return path


def test_noise_parts(tmp_path):
    power = model_params.read_noise(noise_file(tmp_path))
    assert power["white"] == pytest.approx((9 + 1 + 4) * 1e-12)
    assert power["flicker"] == pytest.approx((16 + 4) * 1e-12)
    assert power["reference_white"] == pytest.approx(1e-12)
    assert power["reference_flicker"] == pytest.approx(4e-12)


def test_noise_densities():
    white, flicker = model_params.densities(19980 * 4e-16, math.log(1000) * 3e-12)
    assert white == pytest.approx(4e-16)
    assert flicker == pytest.approx(3e-12)


def test_noise_parts_must_add_up(tmp_path):
    with pytest.raises(TableError, match="add to"):
        model_params.read_noise(noise_file(tmp_path, NOISE.format(total=2e-5)))


def test_noise_garbled_and_missing(tmp_path):
    with pytest.raises(TableError, match="unparsed"):
        model_params.read_noise(noise_file(tmp_path, "onoise_total 1e-5\n"))
    with pytest.raises(TableError, match="no onoise_total"):
        model_params.read_noise(noise_file(tmp_path, NOISE.split("\n", 1)[1]))
    with pytest.raises(TableError):
        model_params.read_noise(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# Unit charges
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("unit, sequence", [(10, isi_charge.SEQUENCE), (3, COMPLEMENT)])
def test_unit_current_isi_and_delay(unit, sequence):
    time, traces = currents(delay=2e-9, tail=0.001, sequence=sequence)
    found = model_params.unit_parameters(time, traces, unit, FIRST, PERIOD)
    # each half-period trapezoid loses one edge time of charge
    assert found["current"] == pytest.approx(UNIT * (1 - 2 * EDGE / PERIOD), rel=1e-4)
    assert found["isi_p"] == pytest.approx(0.001, abs=2e-5)
    assert found["isi_n"] == pytest.approx(0.001, abs=2e-5)
    assert found["delay"] == pytest.approx(2e-9, abs=0.05e-9)


def test_unit_isi_sign():
    time, traces = currents(tail=-0.002)
    found = model_params.unit_parameters(time, traces, 10, FIRST, PERIOD)
    assert found["isi_p"] == pytest.approx(-0.002, abs=2e-5)


def test_complement_unit_read_as_a_sequence_unit_fails():
    # its P path is idle where a sequence unit's single pattern is
    time, traces = currents(sequence=COMPLEMENT)
    with pytest.raises(TableError):
        model_params.unit_parameters(time, traces, 10, FIRST, PERIOD)


def test_unit_record_too_short():
    time, traces = currents()
    keep = time < FIRST + 20 * PERIOD
    with pytest.raises(TableError, match="cover"):
        model_params.unit_parameters(time[keep], {name: trace[keep] for name, trace in traces.items()},
                                     10, FIRST, PERIOD)


@pytest.mark.parametrize("unit, sequence", [(3, isi_charge.SEQUENCE), (10, COMPLEMENT)])
def test_swapped_run_reads_each_group_by_its_own_data(unit, sequence):
    # the same patterns 40 periods later, as in the second run of the record
    time, traces = currents(tail=0.001, sequence=sequence)
    later = time + 40 * PERIOD
    found = model_params.unit_parameters(later, traces, unit, FIRST + 40 * PERIOD, PERIOD,
                                         model_params.SWAPPED_COMPLEMENT_UNITS)
    assert found["isi_p"] == pytest.approx(0.001, abs=2e-5)
    assert found["isi_n"] == pytest.approx(0.001, abs=2e-5)


def test_runs_are_averaged_unit_by_unit(monkeypatch):
    # Unequal figures in the two runs, in both orders over the units, so the
    # mean of each is unlike either run and the worst of each run is its own.
    def fake(columns, first, period, complement_units):
        # the swapped run starts 40 periods into the record
        swapped = abs(first - (FIRST + 40 * PERIOD)) < 1e-3 * PERIOD
        assert swapped or abs(first - FIRST) < 1e-3 * PERIOD
        assert complement_units == (model_params.SWAPPED_COMPLEMENT_UNITS if swapped else model_params.COMPLEMENT_UNITS)
        sign = -1 if swapped else 1
        return [{"current": 13e-6 + sign * 1e-9 * unit, "isi_p": sign * 1e-4 * (unit in complement_units),
                 "isi_n": 3e-5 * sign, "delay": 1e-9 + sign * 2e-10} for unit in range(model_params.UNITS)]

    monkeypatch.setattr(model_params, "run_units", fake)
    units, worst = model_params.averaged_units({}, FIRST, PERIOD)
    assert [unit["current"] for unit in units] == pytest.approx([13e-6] * 15, abs=1e-15)
    assert [unit["isi_p"] for unit in units] == pytest.approx([0.5e-4] * 7 + [-0.5e-4] * 8, abs=1e-15)
    assert [unit["isi_n"] for unit in units] == pytest.approx([0.0] * 15, abs=1e-15)
    assert [unit["delay"] for unit in units] == pytest.approx([1e-9] * 15, abs=1e-18)
    assert worst == pytest.approx([1e-4, 1e-4])


# ------------------------------------------------------------------------------
# Source noise
# ------------------------------------------------------------------------------
def test_small_signal_gain_of_the_polynomial():
    # slope -0.7 + 0.2 x at x = 0.5 is -0.6 V per 200 uA
    assert model_params.small_signal_gain([1.0, -0.7, 0.1], 100e-6) == pytest.approx(3000.0, rel=1e-12)
    assert model_params.small_signal_gain([1.0, 0.7, -0.1], 100e-6) == pytest.approx(3000.0, rel=1e-12)
    assert model_params.small_signal_gain([1.0, -0.7, 0.1], 0.0) == pytest.approx(3500.0, rel=1e-12)


def stack(unit, source, path, white, flicker):
    devices = {f"xdac.xarray.xxms{source}{unit}": {"white": white, "flicker": flicker},
               f"xdac.xarray.xxmc{source}{unit}": {"white": white / 4, "flicker": flicker / 8},
               f"xdac.xarray.xxs{path}{source}{unit}": {"white": white / 16, "flicker": 0.0}}
    other = "n" if path == "p" else "p"
    devices[f"xdac.xarray.xxs{other}{source}{unit}"] = {"white": 1e-9 * white, "flicker": 0.0}
    devices[f"xdac.xarray.xxsd{source}{unit}"] = {"white": 7.0, "flicker": 7.0}
    return devices


@pytest.mark.parametrize("unit, path", [(3, "p"), (9, "n")])
def test_source_noise_sums_its_stack(unit, path):
    devices = stack(unit, "b", path, 16e-12, 8e-12)
    white, flicker = model_params.source_noise(devices, unit, "b")
    assert white == pytest.approx((16 + 4 + 1) * 1e-12)
    assert flicker == pytest.approx((8 + 1) * 1e-12)


def test_source_noise_needs_the_code_7_switch():
    # unit 3 steers into P at code 7; a stack on N means the drivers are wrong
    with pytest.raises(TableError, match="code 7"):
        model_params.source_noise(stack(3, "a", "n", 16e-12, 8e-12), 3, "a")
    devices = stack(3, "a", "p", 16e-12, 8e-12)
    del devices["xdac.xarray.xxmca3"]
    with pytest.raises(TableError, match="xxmca3"):
        model_params.source_noise(devices, 3, "a")


def write_noise(path, parts):
    """An ngspice 'print all' of the integrated plot from {device: (white, flicker)} in V^2."""
    lines = [f"onoise_total = {math.sqrt(sum(w + f for w, f in parts.values())):.12e}", "inoise_total = 1.0e-04"]
    for device, (white, flicker) in parts.items():
        name = f"onoise_total.m.{device}.msky130_fd_pr__pfet_01v8_hvt"
        lines += [f"{name} = {math.sqrt(white + flicker):.12e}", f"{name}.id = {math.sqrt(white):.12e}",
                  f"{name}.1overf = {math.sqrt(flicker):.12e}"]
    path.write_text("\n".join(lines) + "\n")


def channel_noise(source, phase_scale):
    parts = {"xdac.xtiap.xm1": (3e-12, 5e-12), "xdac.xref.xmr0": (1e-12, 2e-12)}
    for unit in range(15):
        path = "p" if unit < 7 else "n"
        for name, part in stack(unit, source, path, 1e-13 * (unit + 1), 2e-13).items():
            white, flicker = part["white"], part["flicker"]
            if "xxsd" in name:
                white = flicker = 1e-20
            parts[name] = (phase_scale * white, phase_scale * flicker)
    return parts


def test_noise_parameters_split_sources_from_the_rest(tmp_path):
    high = channel_noise("a", 1.0)
    low = channel_noise("b", 1.5)
    write_noise(tmp_path / "noise_code7.txt", high)
    write_noise(tmp_path / "noise_code7_low.txt", low)
    write_noise(tmp_path / "noise_code15.txt", {"xdac.xref.xmr0": (4e-12, 9e-12), "xdac.xtiap.xm1": (3e-12, 5e-12)})
    transfers = {"p": [1.0, -0.7], "n": [1.0, -0.35]}          # 3500 V/A and 1750 V/A
    currents = {"p_high": 93e-6, "n_high": 107e-6, "p_low": 94e-6, "n_low": 106e-6}
    figures = {}
    values = model_params.noise_parameters(str(tmp_path), currents, transfers, -0.7, figures)

    band, decades = 20e3 - 20, math.log(1000)
    stack_white = (1 + 1 / 4 + 1 / 16) * 1e-13
    stack_flicker = (1 + 1 / 8) * 2e-13
    assert values["source_white_a_3"] == pytest.approx(4 * stack_white / band / 3500 ** 2, rel=1e-9)
    assert values["source_white_a_12"] == pytest.approx(13 * stack_white / band / 1750 ** 2, rel=1e-9)
    assert values["source_flicker_b_12"] == pytest.approx(1.5 * stack_flicker / decades / 1750 ** 2, rel=1e-9)
    assert values["source_white_b_0"] == pytest.approx(1.5 * stack_white / band / 3500 ** 2, rel=1e-9)

    # the rest keeps the TIA, the idle switches and the dump switches, not the reference
    sources_white = sum((unit + 1) * stack_white for unit in range(15))
    rest_white = sum(white for white, _ in high.values()) - 1e-12 - sources_white
    assert values["noise_white_v2_per_hz"] == pytest.approx(rest_white / band, rel=1e-9)
    assert 3e-12 < rest_white < 3.1e-12
    assert values["ref_flicker"] == pytest.approx(9e-12 / decades / 0.49, rel=1e-9)
    assert figures["noise_sources_b_uv"] == pytest.approx(
        1e6 * math.sqrt(1.5 * (sources_white + 15 * stack_flicker)), rel=1e-6)


def test_noise_parameters_need_the_clock_low_run(tmp_path):
    write_noise(tmp_path / "noise_code7.txt", channel_noise("a", 1.0))
    write_noise(tmp_path / "noise_code15.txt", {"xdac.xref.xmr0": (4e-12, 9e-12)})
    with pytest.raises(TableError):
        model_params.noise_parameters(str(tmp_path), {"p_high": 93e-6, "n_high": 107e-6, "p_low": 94e-6,
                                                      "n_low": 106e-6},
                                      {"p": [1.0, -0.7], "n": [1.0, -0.7]}, -0.7, {})


def test_noise_parameters_need_the_b_sources_steering(tmp_path):
    # a clock-low run whose B sources stayed dumped leaves their stacks silent
    write_noise(tmp_path / "noise_code7.txt", channel_noise("a", 1.0))
    write_noise(tmp_path / "noise_code7_low.txt", channel_noise("b", 0.01))
    write_noise(tmp_path / "noise_code15.txt", {"xdac.xref.xmr0": (4e-12, 9e-12)})
    with pytest.raises(TableError, match="B sources"):
        model_params.noise_parameters(str(tmp_path), {"p_high": 93e-6, "n_high": 107e-6, "p_low": 94e-6,
                                                      "n_low": 106e-6},
                                      {"p": [1.0, -0.7], "n": [1.0, -0.7]}, -0.7, {})
