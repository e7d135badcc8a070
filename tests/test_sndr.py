# ------------------------------------------------------------------------------
# test_sndr.py   Tone spectrum figures on signals with known answers
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import sndr
from wrdata import TableError

RATE = 6.144e6
TONE = 1e3
SAMPLES = 307200
FULL_SCALE = 0.7
AMPLITUDE = 0.7079 * FULL_SCALE


def tone(samples=SAMPLES, amplitude=AMPLITUDE, harmonics=(), offset=0.0, phase=0.4):
    """A coherent tone with harmonics given as (order, level in dBc)."""
    time = np.arange(samples) / RATE
    signal = offset + amplitude * np.sin(2 * math.pi * TONE * time + phase)
    for order, level in harmonics:
        signal += amplitude * 10 ** (level / 20) * np.sin(2 * math.pi * order * TONE * time + 0.3 * order)
    return signal


def measure(signal):
    return sndr.measure(signal, RATE, TONE, 20.0, 20e3, FULL_SCALE)


def write(path, volts, settle=0, header=True):
    with open(path, "w") as handle:
        if header:
            handle.write("# edge code differential_v\n")
        for edge, volt in enumerate(np.concatenate((np.full(settle, 0.3), volts))):
            handle.write(f"{edge} 7 {volt:.12e}\n")


def run(path, capsys, settle=0, samples=SAMPLES):
    status = sndr.main([str(path), "--settle", str(settle), "--samples", str(samples)])
    captured = capsys.readouterr()
    lines = dict(line.split(" = ") for line in captured.out.strip().split("\n") if line)
    return status, {name: float(value) for name, value in lines.items()}


def test_white_noise_gives_its_sndr():
    # 20 Hz to 20 kHz holds 2 x 20 kHz / RATE of the white noise's variance.
    # Eight times the usual record gives 8000 noise bins, so the estimate
    # scatters by about 0.07 dB.
    samples = 8 * SAMPLES
    sigma = 2e-4
    noise = np.random.default_rng(3).normal(0, sigma, samples)
    expected = 10 * math.log10((AMPLITUDE ** 2 / 2) / (sigma ** 2 * 2 * 20e3 / RATE))
    figures = sndr.measure(tone(samples) + noise, RATE, TONE, 20.0, 20e3, FULL_SCALE)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.2)
    assert figures["signal_dbfs"] == pytest.approx(20 * math.log10(0.7079), abs=0.01)


def test_averaged_records_give_the_sndr_of_white_noise():
    # Four records of the usual length, averaged, hold the same noise density
    records = 4
    sigma = 2e-4
    noise = np.random.default_rng(5).normal(0, sigma, records * SAMPLES)
    expected = 10 * math.log10((AMPLITUDE ** 2 / 2) / (sigma ** 2 * 2 * 20e3 / RATE))
    signal = (tone(records * SAMPLES) + noise).reshape(records, SAMPLES)
    figures = measure(signal)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.2)
    assert figures["signal_dbfs"] == pytest.approx(20 * math.log10(0.7079), abs=0.01)


def test_averaging_keeps_a_louder_record_louder():
    # a record with four times the noise power of the other averages to 2.5 times
    quiet = np.random.default_rng(6).normal(0, 1e-4, SAMPLES)
    loud = np.random.default_rng(7).normal(0, 2e-4, SAMPLES)
    alone = measure(tone() + quiet)["sndr_db"]
    for pair in ((quiet, loud), (loud, quiet)):
        averaged = measure(np.stack([tone() + pair[0], tone() + pair[1]]))["sndr_db"]
        assert alone - averaged == pytest.approx(10 * math.log10(2.5), abs=0.15)


def test_file_in_records(tmp_path, capsys):
    path = tmp_path / "model.dat"
    write(path, tone(2 * SAMPLES), settle=100)
    status = sndr.main([str(path), "--settle", "100", "--samples", str(SAMPLES), "--records", "2"])
    assert status == 0
    assert "sndr_db" in capsys.readouterr().out
    status = sndr.main([str(path), "--settle", "100", "--samples", str(SAMPLES), "--records", "3"])
    assert status == 1
    assert "3 records" in capsys.readouterr().err


def test_noise_twice_the_power_reads_3_db_lower():
    noise = np.random.default_rng(4).normal(0, 2e-4, SAMPLES)
    first = measure(tone() + noise)["sndr_db"]
    second = measure(tone() + math.sqrt(2) * noise)["sndr_db"]
    assert first - second == pytest.approx(10 * math.log10(2), abs=1e-4)


def test_harmonics_give_thd():
    figures = measure(tone(harmonics=((2, -80.0), (3, -90.0))))
    expected = 10 * math.log10(1e-8 + 1e-9)
    assert figures["thd_db"] == pytest.approx(expected, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(-expected, abs=0.01)


def test_harmonic_above_the_band_is_left_out():
    # the 25th harmonic lies at 25 kHz
    figures = measure(tone(harmonics=((3, -90.0), (25, -40.0))))
    assert figures["thd_db"] == pytest.approx(-90.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(90.0, abs=0.01)


def test_tenth_harmonic_counts_as_noise_not_thd():
    figures = measure(tone(harmonics=((10, -85.0),)))
    assert figures["thd_db"] < -200
    assert figures["sndr_db"] == pytest.approx(85.0, abs=0.01)


def test_full_scale_and_half_amplitude():
    assert measure(tone(amplitude=FULL_SCALE))["signal_dbfs"] == pytest.approx(0.0, abs=1e-6)
    level = measure(tone())["signal_dbfs"]
    half = measure(tone(amplitude=AMPLITUDE / 2))["signal_dbfs"]
    assert level - half == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_offset_is_not_noise():
    noise = np.random.default_rng(5).normal(0, 2e-4, SAMPLES)
    plain = measure(tone() + noise)["sndr_db"]
    shifted = measure(tone(offset=0.1) + noise)["sndr_db"]
    assert shifted == pytest.approx(plain, abs=1e-3)


def test_record_without_tone_fails():
    with pytest.raises(TableError):
        measure(np.zeros(SAMPLES))


def test_tone_off_the_bins_fails():
    with pytest.raises(TableError):
        sndr.measure(tone(), RATE, 1001.0, 20.0, 20e3, FULL_SCALE)


def test_file_after_settling(tmp_path, capsys):
    settle = SAMPLES // 2
    noise = np.random.default_rng(6).normal(0, 2e-4, SAMPLES)
    signal = tone(harmonics=((2, -70.0),)) + noise
    write(tmp_path / "tone.txt", signal, settle=settle)
    assert sndr.record(tmp_path / "tone.txt", settle, SAMPLES)[0] == pytest.approx(signal, abs=1e-12)

    status, figures = run(tmp_path / "tone.txt", capsys, settle=settle)
    assert status == 0
    expected = measure(signal)
    for name in ("sndr_db", "signal_dbfs", "thd_db"):
        assert figures[name] == pytest.approx(expected[name], abs=1e-5)

    # without settling, half the record is the constant start
    status, unsettled = run(tmp_path / "tone.txt", capsys, settle=0)
    assert status == 0 and unsettled["sndr_db"] < figures["sndr_db"] - 10


def test_short_file_fails(tmp_path, capsys):
    write(tmp_path / "tone.txt", tone(SAMPLES - 1))
    status, figures = run(tmp_path / "tone.txt", capsys)
    assert status == 1 and not figures


def test_missing_file_fails(tmp_path, capsys):
    status, figures = run(tmp_path / "none.txt", capsys)
    assert status == 1 and not figures


@pytest.mark.parametrize("bad", ["12 7 0.1x", "12 7", "12 seven 0.1", "12 7 nan", "12 19 0.1", "13 7 0.1"])
def test_garbled_line_fails(tmp_path, capsys, bad):
    write(tmp_path / "tone.txt", tone(), header=False)
    lines = (tmp_path / "tone.txt").read_text().splitlines()
    lines[12] = bad
    (tmp_path / "tone.txt").write_text("\n".join(lines) + "\n")
    status, figures = run(tmp_path / "tone.txt", capsys)
    assert status == 1 and not figures


# ------------------------------------------------------------------------------
# THD of a noiseless record, as the thd bench reads it
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("levels", [(-100.0, -106.0), (-106.0, -100.0)])
def test_thd_of_two_harmonics_in_either_order(levels):
    # -100 and -106 dBc add to -99.03 dBc, 0.97 dB above the larger alone
    figures = measure(tone(harmonics=((3, levels[0]), (5, levels[1]))))
    assert figures["thd_db"] == pytest.approx(10 * math.log10(1e-10 + 10 ** -10.6), abs=0.01)


def test_thd_from_a_file_with_settling(tmp_path, capsys):
    # -95 dBc of second harmonic behind 8192 settling edges; twice its power
    # would read 3 dB high and half of it 3 dB low
    write(tmp_path / "tone.txt", tone(harmonics=((2, -95.0),)), settle=8192)
    status, figures = run(tmp_path / "tone.txt", capsys, settle=8192)
    assert status == 0
    assert figures["thd_db"] == pytest.approx(-95.0, abs=0.01)


def test_thd_from_a_garbled_file_fails(tmp_path, capsys):
    write(tmp_path / "tone.txt", tone(harmonics=((2, -95.0),)), settle=8192)
    lines = (tmp_path / "tone.txt").read_text().splitlines()
    lines[9000] = lines[9000].replace(" 7 ", " 7 x")
    (tmp_path / "tone.txt").write_text("\n".join(lines) + "\n")
    status, figures = run(tmp_path / "tone.txt", capsys, settle=8192)
    assert status == 1 and "thd_db" not in figures
