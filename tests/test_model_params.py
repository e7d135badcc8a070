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
# Closed-loop pole
# ------------------------------------------------------------------------------
STEP_PERIOD = 162.760417e-9
SWITCH_DELAY = 1e-9


def step_record(tau, delay, second_tau=None, second_share=0.0, swing=-0.093, stop=2.6e-6):
    """Output of one or two poles to a current step at STEP_TIME, arriving
    delay later, on uneven time points."""
    generator = np.random.default_rng(2)
    time = np.unique(np.concatenate(([0.0], np.cumsum(generator.uniform(0.2e-9, 1.5e-9, 4000)))))
    time = time[time <= stop]
    since = np.clip(time - model_params.STEP_TIME - delay, 0, None)
    left = (1 - second_share) * np.exp(-since / tau)
    if second_tau:
        left += second_share * np.exp(-since / second_tau)
    return time, 0.65 + swing * (1 - left)


def step_fit(tau, delay, **options):
    time, output = step_record(tau, delay, **options)
    instants = model_params.STEP_TIME + STEP_PERIOD * np.arange(1, 9) - SWITCH_DELAY
    residual = model_params.step_residual(time, output, model_params.STEP_TIME, instants)
    return model_params.step_pole(residual, STEP_PERIOD)


@pytest.mark.parametrize("tau, delay", [(150e-9, 50e-9), (250e-9, 20e-9), (120e-9, 100e-9)])
def test_step_of_one_pole_gives_its_tau_and_delay(tau, delay):
    # the switch delay adds to the delay that the model is given
    found_tau, found_delay, miss = step_fit(tau, delay)
    assert found_tau == pytest.approx(tau, rel=2e-3)
    assert found_delay == pytest.approx(delay + SWITCH_DELAY, abs=0.5e-9)
    assert miss < 1e-4


@pytest.mark.parametrize("swing", [-0.093, 0.093])
def test_step_either_way_gives_the_same_pole(swing):
    found_tau, found_delay, _ = step_fit(150e-9, 50e-9, swing=swing)
    assert found_tau == pytest.approx(150e-9, rel=2e-3)
    assert found_delay == pytest.approx(51e-9, abs=0.5e-9)


def test_two_poles_give_one_pole_between_them_and_no_negative_delay():
    # 80 % at 120 ns and 20 % at 400 ns, with no delay, is fitted best by a
    # negative delay; the fit holds the delay at zero and still follows the
    # edges within 3 % of the step
    tau, delay, miss = step_fit(120e-9, 0.0, second_tau=400e-9, second_share=0.2)
    assert 120e-9 < tau < 400e-9
    assert delay == pytest.approx(0.0, abs=1e-15)
    assert 0.001 < miss < 0.03


def test_two_poles_behind_a_delay_follow_the_edges():
    tau, delay, miss = step_fit(120e-9, 60e-9, second_tau=400e-9, second_share=0.1)
    instants = STEP_PERIOD * np.arange(1, 9) - SWITCH_DELAY - 60e-9
    exact = 0.9 * np.exp(-instants / 120e-9) + 0.1 * np.exp(-instants / 400e-9)
    fitted = np.exp(-(STEP_PERIOD * np.arange(1, 9) - delay) / tau)
    assert np.max(np.abs(fitted - exact)) == pytest.approx(miss, rel=0.05)
    assert miss < 0.015
    assert 0 < delay < 61e-9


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


def test_step_faster_than_the_edges_allow_fails():
    # more than a whole period of delay leaves more than the fitted decay
    # could give at the first edge
    residual = np.array([1.2, 1.0, 0.9, 0.5, 0.2, 0.1, 0.05, 0.02])
    with pytest.raises(TableError, match="first edge"):
        model_params.step_pole(residual, STEP_PERIOD)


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
