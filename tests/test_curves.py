# ------------------------------------------------------------------------------
# test_curves.py   Datasheet curve measurements on known signals
# ------------------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest

import curves
from model_output import read_output
from wrdata import TableError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TONE_DBFS = -3.0
TONE_HZ = 1e3


def write_model(path, output, first=0, header=True):
    with open(path, "w") as handle:
        if header:
            handle.write("# model output\n# m code v\n")
        for edge, value in enumerate(output, first):
            code = min(15, max(0, round((value / 0.7 + 1) * 7.5)))
            handle.write(f"{edge} {code} {value:.12e}\n")


def write_table(path, header, *columns):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def tone(points, level_dbfs=TONE_DBFS, frequency=TONE_HZ, offset=0.0):
    edges = np.arange(points)
    peak = curves.FULL_SCALE * 10 ** (level_dbfs / 20)
    return peak * np.sin(2 * math.pi * frequency * edges / curves.CLOCK_HZ + 0.4) + offset


# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------

def test_model_file_read_past_its_header(tmp_path):
    path = tmp_path / "model.dat"
    write_model(path, [0.7, -0.7, 0.1], first=5)
    edges, codes, output = read_output(path)
    assert list(edges) == [5, 6, 7]
    assert list(codes) == [15, 0, 9]
    assert output == pytest.approx([0.7, -0.7, 0.1])


def test_garbled_model_file_fails():
    with pytest.raises(TableError, match="not 'edge code volts'"):
        read_output(CASES / "model_garbled.dat")


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(TableError):
        read_output(tmp_path / "absent.dat")


def test_model_with_a_skipped_edge_fails(tmp_path):
    path = tmp_path / "model.dat"
    path.write_text("0 7 0.0\n1 7 0.0\n3 7 0.0\n")
    with pytest.raises(TableError, match="follows edge"):
        read_output(path)


def test_model_code_out_of_range_fails(tmp_path):
    path = tmp_path / "model.dat"
    path.write_text("0 7 0.0\n1 16 0.0\n")
    with pytest.raises(TableError, match="out of range"):
        read_output(path)


# ------------------------------------------------------------------------------
# Output spectrum
# ------------------------------------------------------------------------------

def test_tone_reads_its_level_and_frequency():
    frequency, level = curves.spectrum(tone(curves.SPECTRUM_POINTS))
    peak = np.argmax(level)
    assert frequency[peak] == pytest.approx(TONE_HZ)
    assert level[peak] == pytest.approx(TONE_DBFS, abs=0.01)
    assert frequency[0] == pytest.approx(20.0)
    assert frequency[-1] == pytest.approx(curves.CLOCK_HZ / 2)


def test_half_amplitude_reads_6_db_lower():
    _, level = curves.spectrum(tone(curves.SPECTRUM_POINTS, TONE_DBFS - 20 * math.log10(2)))
    assert np.max(level) == pytest.approx(TONE_DBFS - 6.02, abs=0.01)


def test_harmonic_reads_its_own_level():
    output = tone(curves.SPECTRUM_POINTS) + tone(curves.SPECTRUM_POINTS, -100, 3 * TONE_HZ)
    frequency, level = curves.spectrum(output)
    assert level[np.argmin(np.abs(frequency - 3 * TONE_HZ))] == pytest.approx(-100, abs=0.05)
    assert level[np.argmin(np.abs(frequency - 2 * TONE_HZ))] < -250


def test_offset_leaves_the_low_bins_clean():
    frequency, level = curves.spectrum(tone(curves.SPECTRUM_POINTS, offset=0.05))
    assert np.max(level[frequency < 500]) < -200


def test_only_the_last_samples_count():
    early = tone(5000, 0.0, 7e3)
    late = tone(curves.SPECTRUM_POINTS)
    frequency, level = curves.spectrum(np.concatenate((early, late)))
    assert level[np.argmin(np.abs(frequency - 7e3))] < -250


def test_short_record_fails():
    with pytest.raises(TableError, match="fewer than"):
        curves.spectrum(tone(curves.SPECTRUM_POINTS - 1))


# ------------------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------------------

def density_file(path, frequency, density):
    write_table(path, ("frequency", "onoise_spectrum"), frequency, density)
    return curves.read_density(path)


def test_white_noise_total(tmp_path):
    frequency = np.logspace(math.log10(20), math.log10(20e3), 61)
    read = density_file(tmp_path / "noise.dat", frequency, np.full_like(frequency, 10e-9))
    assert curves.integrated_noise(*read) == pytest.approx(10e-9 * math.sqrt(20e3 - 20), rel=1e-6)


def test_flicker_noise_total(tmp_path):
    frequency = np.logspace(math.log10(20), math.log10(20e3), 61)
    read = density_file(tmp_path / "noise.dat", frequency, 500e-9 / np.sqrt(frequency / 20))
    expected = 500e-9 * math.sqrt(20 * math.log(1000))
    assert curves.integrated_noise(*read) == pytest.approx(expected, rel=1e-6)


def test_garbled_density_fails(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text("frequency onoise_spectrum\n20 1e-7\n40 x\n")
    with pytest.raises(TableError):
        curves.read_density(path)


def test_density_without_its_column_fails(tmp_path):
    path = tmp_path / "noise.dat"
    write_table(path, ("frequency", "inoise_spectrum"), [20, 40], [1e-7, 1e-7])
    with pytest.raises(TableError, match="onoise_spectrum"):
        curves.read_density(path)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def two_pole(gain_db, first_pole, second_pole):
    frequency = np.logspace(1, 9, 161)
    response = 10 ** (gain_db / 20) / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))
    return frequency, 20 * np.log10(np.abs(response)), np.degrees(np.unwrap(np.angle(response)))


def exact_crossing(gain_db, first_pole, second_pole):
    gain = 10 ** (gain_db / 20)
    # |T| = 1 gives a quadratic in x = f^2
    a = 1 / (first_pole * second_pole) ** 2
    b = 1 / first_pole ** 2 + 1 / second_pole ** 2
    x = (-b + math.sqrt(b * b - 4 * a * (1 - gain * gain))) / (2 * a)
    hertz = math.sqrt(x)
    return hertz, 180 - math.degrees(math.atan(hertz / first_pole) + math.atan(hertz / second_pole))


@pytest.mark.parametrize("second_pole", [3e6, 30e6])
def test_two_pole_loop_margin(tmp_path, second_pole):
    path = tmp_path / "loop.dat"
    write_table(path, ("frequency", "loop_db", "loop_deg"), *two_pole(100, 100, second_pole))
    hertz, phase, margin = curves.unity_crossing(*curves.read_loop(path))
    expected_hertz, expected_margin = exact_crossing(100, 100, second_pole)
    assert hertz == pytest.approx(expected_hertz, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert phase == pytest.approx(expected_margin - 180, abs=0.3)


def test_first_fall_through_0_db_is_taken():
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    magnitude = np.array([20.0, -10.0, 5.0, -20.0, -30.0])
    phase = np.array([-90.0, -100.0, -150.0, -170.0, -200.0])
    hertz, _, margin = curves.unity_crossing(frequency, magnitude, phase)
    assert hertz == pytest.approx(10 ** (3 + 20 / 30))
    assert margin == pytest.approx(180 - 90 - 10 * 20 / 30)


def test_loop_below_0_db_fails():
    frequency, magnitude, phase = two_pole(-3, 100, 3e6)
    with pytest.raises(TableError, match="0 dB"):
        curves.unity_crossing(frequency, magnitude, phase)


# ------------------------------------------------------------------------------
# Code ramp
# ------------------------------------------------------------------------------

def test_ramp_difference_at_the_clock_edges():
    time = np.linspace(0, 5e-6, 5001)
    differential = 0.7 - 0.2e6 * time
    edges = np.arange(10)
    at_edges = 0.7 - 0.2e6 * (curves.FIRST_EDGE + edges / curves.CLOCK_HZ)
    times, transistor, model, difference = curves.ramp_comparison(time, differential, edges, at_edges - 0.007)
    assert times[1] - times[0] == pytest.approx(162.760417e-9)
    assert times[0] == pytest.approx(20e-9)
    assert transistor == pytest.approx(at_edges, abs=1e-12)
    assert difference == pytest.approx(np.full(10, 1.0))


def test_ramp_keeps_the_edges_inside_the_record():
    time = np.linspace(0, 1e-6, 101)
    edges = np.arange(20)
    times, _, model, difference = curves.ramp_comparison(time, np.zeros_like(time), edges, np.full(20, 0.0035))
    assert len(times) == 7
    assert difference == pytest.approx(np.full(7, -0.5))


def test_ramp_without_common_edges_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(TableError, match="inside the transistor record"):
        curves.ramp_comparison(time, np.zeros_like(time), np.arange(100, 110), np.zeros(10))
