# ------------------------------------------------------------------------------
# test_inband_noise.py   In-band power of model records with known answers
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import inband_noise
from test_sndr import write
from wrdata import TableError

RATE = 6.144e6
SAMPLES = 307200
BAND_HZ = 20e3                  # bins 1 to 1000, 20 Hz each


def sine(frequency, amplitude, samples=SAMPLES, phase=0.7):
    time = np.arange(samples) / RATE
    return amplitude * np.sin(2 * math.pi * frequency * time + phase)


def power(signal):
    return inband_noise.inband_power(signal, RATE, 20.0, 20e3)


# ------------------------------------------------------------------------------
# Band power
# ------------------------------------------------------------------------------
def test_tone_in_band_counts_its_mean_square():
    # an offset and a tone at 50 kHz lie outside the band
    signal = 0.3 + sine(1e3, 1e-3) + sine(50e3, 1e-2)
    assert power(signal) == pytest.approx(1e-3 ** 2 / 2, rel=1e-4)


@pytest.mark.parametrize("frequency, inside", [(100.0, True), (19.9e3, True), (20.1e3, False), (40e3, False)])
def test_band_edges(frequency, inside):
    found = power(sine(frequency, 1e-3))
    assert found == pytest.approx(1e-3 ** 2 / 2 if inside else 0.0, rel=1e-4, abs=1e-14)


def test_records_are_averaged_in_power():
    records = np.stack([sine(1e3, 1e-3), sine(1e3, 2e-3)])
    assert power(records) == pytest.approx((1 + 4) / 2 * 1e-3 ** 2 / 2, rel=1e-4)


def test_white_noise_density():
    # One-sided density 2 sigma^2 / fs over 20 kHz; 2000 bins scatter by a few percent.
    sigma = 1e-4
    noise = np.random.default_rng(11).normal(0.0, sigma, size=(2, SAMPLES))
    expected = 2 * sigma ** 2 / RATE * BAND_HZ
    assert power(noise) == pytest.approx(expected, rel=0.1)


def test_band_must_fit_the_record():
    # 20 Hz is not resolved by 1024 samples
    with pytest.raises(TableError, match="does not fit"):
        power(sine(1e3, 1e-3, samples=1024))


def test_record_with_nan_fails():
    signal = sine(1e3, 1e-3)
    signal[100] = np.nan
    with pytest.raises(TableError):
        power(signal)


# ------------------------------------------------------------------------------
# Difference from the static figure
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("measured, expected", [(2.0, 1.0), (1.0, 2.0)])
def test_error_is_the_distance_either_way(measured, expected):
    assert inband_noise.error_db(measured, expected) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_error_of_equal_powers_is_zero():
    assert inband_noise.error_db(3e-11, 3e-11) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("measured, expected", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0)])
def test_error_needs_two_positive_powers(measured, expected):
    with pytest.raises(TableError):
        inband_noise.error_db(measured, expected)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def run(path, capsys, static_uv, settle=16, samples=SAMPLES, records=1):
    status = inband_noise.main([str(path), "--settle", str(settle), "--samples", str(samples),
                                "--records", str(records), "--static-uv", repr(static_uv)])
    printed = capsys.readouterr()
    figures = {}
    for line in printed.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, printed.err


def test_command_prints_the_power_and_the_error(tmp_path, capsys):
    # The tone's in-band rms is 1e-3 / sqrt(2) V; a static figure at half
    # that power is 3.01 dB under it.
    write(tmp_path / "held.dat", sine(1e3, 1e-3), settle=16)
    rms_uv = 1e3 / math.sqrt(2)
    status, figures, _ = run(tmp_path / "held.dat", capsys, rms_uv / math.sqrt(2))
    assert status == 0
    assert figures["noise_held_uv"] == pytest.approx(rms_uv, rel=1e-4)
    assert figures["noise_held_error_db"] == pytest.approx(10 * math.log10(2), abs=1e-3)


def test_command_fails_on_a_short_record(tmp_path, capsys):
    write(tmp_path / "held.dat", sine(1e3, 1e-3), settle=16)
    status, figures, error = run(tmp_path / "held.dat", capsys, 700.0, records=2)
    assert status == 1 and not figures and "fewer" in error


def test_command_fails_on_a_garbled_or_missing_record(tmp_path, capsys):
    (tmp_path / "held.dat").write_text("# edge code differential_v\n0 7 0.1\n1 7 x\n")
    status, figures, _ = run(tmp_path / "held.dat", capsys, 700.0, settle=0, samples=1)
    assert status == 1 and not figures
    status, figures, _ = run(tmp_path / "absent.dat", capsys, 700.0)
    assert status == 1 and not figures
