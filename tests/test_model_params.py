# ------------------------------------------------------------------------------
# test_model_params.py   Model parameters from synthetic block runs
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import isi_charge
import model_params
from test_isi_charge import EDGE, FIRST, PERIOD, UNIT, currents
from wrdata import TableError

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
def response(tau, delay, gain=-3500.0):
    frequency = np.logspace(3, 8, 201)
    s = 2j * math.pi * frequency
    return frequency, gain * np.exp(-s * delay) / (1 + s * tau)


def test_pole_and_excess_delay():
    tau, excess = model_params.pole(*response(150e-9, 50e-9))
    assert tau == pytest.approx(150e-9, rel=0.01)
    assert excess == pytest.approx(50e-9, abs=1e-9)


def test_pole_of_a_plain_pole_has_no_excess():
    tau, excess = model_params.pole(*response(200e-9, 0.0))
    assert tau == pytest.approx(200e-9, rel=0.01)
    assert abs(excess) < 1e-9


def test_pole_outside_the_sweep_fails():
    with pytest.raises(TableError, match="-3 dB"):
        model_params.pole(*response(1e-10, 0.0))


def test_response_file_garbled(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency v(outp) v(outp)\n1e3 3500 -4\n2e3 x -8\n")
    with pytest.raises(TableError):
        model_params.read_response(path)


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
