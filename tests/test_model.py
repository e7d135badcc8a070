# ------------------------------------------------------------------------------
# test_model.py   Channel model against known levels, steps and noise
# ------------------------------------------------------------------------------
import concurrent.futures
import math
import pathlib
import subprocess

import numpy as np
import pytest

import inband_noise
import sndr
from model_output import read_output

ROOT = pathlib.Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "javel_model"
NOMINAL = pathlib.Path(__file__).resolve().parent / "cases" / "model" / "params_nominal.txt"
HELD = pathlib.Path(__file__).resolve().parent / "cases" / "model" / "params_held.txt"

UNITS = 15
FULL_SCALE_CURRENT = 200e-6
RESET_EDGES = 5
HOLD = 8
RAMP_EDGES = 140
TONE_EDGES = 320000
SETTLE = 12800
SAMPLES = 307200
RATE = 6.144e6
AMPLITUDE_DBFS = 20 * math.log10(0.7079)
BAND_HZ = 20e3                  # bins 1 to 1000, 20 Hz each


@pytest.fixture(scope="module")
def binary():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True, capture_output=True)
    assert BINARY.is_file()
    return BINARY


def nominal(path=NOMINAL):
    values = {}
    for line in path.read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    return values


def write_parameters(path, values):
    path.write_text("".join(f"{name} {value!r}\n" for name, value in values.items()))


def run(binary, directory, mode, edges, values, seed=None, name="run", noiseless=False):
    write_parameters(directory / f"{name}.params", values)
    command = [str(binary), f"+mode={mode}", f"+params={directory / f'{name}.params'}",
               f"+out={directory / f'{name}.txt'}", f"+edges={edges}"]
    if seed is not None:
        command.append(f"+seed={seed}")
    if noiseless:
        command.append("+noiseless")
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    output = read_output(directory / f"{name}.txt")
    (directory / f"{name}.txt").unlink()
    return output


def run_many(binary, directory, values, seeds):
    """Tone runs at each seed, two at a time; returns each run's output."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run, binary, directory, "tone", TONE_EDGES, values, seed, f"seed{seed}") for seed in seeds]
        return [job.result() for job in jobs]


def noise_power(volts):
    """In-band noise and distortion of a tone run, V^2, from its SNDR and level."""
    figures = sndr.measure(volts[SETTLE:SETTLE + SAMPLES], RATE, 1e3, 20.0, 20e3, 0.7)
    signal = 0.7 ** 2 / 2 * 10 ** (figures["signal_dbfs"] / 10)
    return signal / 10 ** (figures["sndr_db"] / 10)


# ------------------------------------------------------------------------------
# Reference prediction from the pointer rules
# ------------------------------------------------------------------------------
def pointer_selections(codes):
    """Units that javel_dwa sets after each edge, from the codes in the file."""
    selections, pointer = [], 0
    for edge in range(len(codes)):
        if edge < RESET_EDGES:
            selections.append(frozenset())
            continue
        code = codes[edge - 1]
        selections.append(frozenset((pointer + step) % UNITS for step in range(code)))
        pointer = (pointer + code) % UNITS
    return selections


def transfer(current, coefficients):
    ratio = current / FULL_SCALE_CURRENT
    return sum(coefficient * ratio ** power for power, coefficient in enumerate(coefficients))


def predicted(codes, values, latency=1):
    """Output at each edge for a pole far faster than the clock."""
    selections = pointer_selections(codes)

    def played(period):
        return selections[period - latency] if period - latency >= 0 else frozenset()

    tia_p = [values[f"tia_p_c{power}"] for power in range(6)]
    tia_n = [values[f"tia_n_c{power}"] for power in range(6)]
    output = []
    for edge in range(len(codes)):
        on, before = played(edge - 1), played(edge - 2)
        current_p = current_n = 0.0
        for unit in range(UNITS):
            current = values[f"unit_current_a_{unit}"]
            if unit in on:
                current_p += current * (1 + (values[f"unit_isi_p_{unit}"] if unit in before else 0))
            else:
                current_n += current * (1 + (0 if unit in before else values[f"unit_isi_n_{unit}"]))
        output.append(transfer(current_p, tia_p) - transfer(current_n, tia_n))
    return np.array(output)


def fast_pole(values):
    values = dict(values)
    values["tau_p_s"] = values["tau_n_s"] = 1e-12
    return values


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------
def test_nominal_ramp_levels(binary, tmp_path):
    edges, codes, volts = run(binary, tmp_path, "ramp", RAMP_EDGES, nominal())
    assert list(edges) == list(range(RAMP_EDGES))
    for code in range(16):
        # the source moves to code k at edge 8k + 4, and the array plays it
        # from edge 8k + 6 to edge 8k + 14
        assert all(codes[HOLD * code + 4:HOLD * code + 12] == code)
        level = volts[HOLD * code + 6 + HOLD]
        assert level == pytest.approx(0.7 * (7.5 - code) / 7.5, abs=1e-4)


def test_step_through_pole_and_delay(binary, tmp_path):
    values = nominal()
    _, _, volts = run(binary, tmp_path, "ramp", RAMP_EDGES, values)
    period, delay, tau = values["period_s"], values["delay_s"], values["tau_p_s"]
    unit = values["unit_current_a_0"]
    start = 15 * unit * 0.7 / FULL_SCALE_CURRENT
    step = -2 * unit * 0.7 / FULL_SCALE_CURRENT

    # code 1 starts in the array at edge 14 and reaches the output delay later
    assert volts[14] == pytest.approx(start, abs=1e-12)
    for late in (1, 2, 3):
        expected = start + step * (1 - math.exp(-(late * period - delay) / tau))
        assert volts[14 + late] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("sides", [(150e-9, 100e-9, 170e-9, 60e-9), (170e-9, 60e-9, 150e-9, 100e-9)])
def test_step_through_two_poles_and_delay(binary, tmp_path, sides):
    values = nominal()
    values["tau_p_s"], values["tau2_p_s"], values["tau_n_s"], values["tau2_n_s"] = sides
    values["delay_s"] = 20e-9
    _, _, volts = run(binary, tmp_path, "ramp", RAMP_EDGES, values)
    period, delay = values["period_s"], values["delay_s"]
    unit = values["unit_current_a_0"]
    start = 15 * unit * 0.7 / FULL_SCALE_CURRENT

    def left(time, tau, tau2):
        return (tau * math.exp(-time / tau) - tau2 * math.exp(-time / tau2)) / (tau - tau2)

    # code 1 moves one unit from N to P; each side follows its own poles
    assert volts[14] == pytest.approx(start, abs=1e-12)
    for late in (1, 2, 3, 5):
        time = late * period - delay
        p_side = unit * (1 - left(time, *sides[:2]))
        n_side = unit * (1 - left(time, *sides[2:]))
        expected = start - (p_side + n_side) * 0.7 / FULL_SCALE_CURRENT
        assert volts[14 + late] == pytest.approx(expected, abs=1e-9)


def test_unit_error_follows_the_pointer(binary, tmp_path):
    values = fast_pole(nominal())
    _, codes, plain = run(binary, tmp_path, "ramp", RAMP_EDGES, values, name="plain")
    values["unit_current_a_3"] *= 1.01
    _, codes, volts = run(binary, tmp_path, "ramp", RAMP_EDGES, values, name="error")
    assert volts == pytest.approx(predicted(codes, values), abs=1e-9)

    # 1 % of a unit moves the output by 0.47 mV, up or down as unit 3 is on N or P
    shift = volts - plain
    assert shift.max() == pytest.approx(0.7 * 0.01 / 15, rel=1e-3)
    assert shift.min() == pytest.approx(-0.7 * 0.01 / 15, rel=1e-3)


def test_isi_and_amplifier_curves_follow_the_pointer(binary, tmp_path):
    values = fast_pole(nominal())
    values["unit_isi_p_5"] = 2e-3
    values["unit_isi_n_9"] = -3e-3
    values["unit_current_a_12"] *= 0.995
    values["tia_p_c2"] = 0.01
    values["tia_n_c3"] = -0.004
    _, codes, volts = run(binary, tmp_path, "ramp", RAMP_EDGES, values)
    assert volts == pytest.approx(predicted(codes, values), abs=1e-9)
    assert np.max(np.abs(volts - predicted(codes, fast_pole(nominal())))) > 1e-3


def test_latency_moves_the_output_by_whole_clocks(binary, tmp_path):
    values = fast_pole(nominal())
    values["unit_current_a_7"] *= 1.02
    for latency in (0, 2):
        values["latency_clocks"] = latency
        _, codes, volts = run(binary, tmp_path, "ramp", RAMP_EDGES, values, name=f"latency{latency}")
        assert volts == pytest.approx(predicted(codes, values, latency), abs=1e-9)


# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def quiet_tone(binary, tmp_path_factory):
    directory = tmp_path_factory.mktemp("quiet")
    return run(binary, directory, "tone", TONE_EDGES, nominal(), seed=1)


def test_tone_without_noise(quiet_tone):
    _, codes, volts = quiet_tone
    figures = sndr.measure(volts[SETTLE:SETTLE + SAMPLES], RATE, 1e3, 20.0, 20e3, 0.7)
    assert figures["sndr_db"] > 110
    gain = 15 * nominal()["unit_current_a_0"] / FULL_SCALE_CURRENT
    assert figures["signal_dbfs"] == pytest.approx(AMPLITUDE_DBFS + 20 * math.log10(gain), abs=1e-3)
    assert set(codes) <= set(range(16)) and 0 < codes.min() and codes.max() < 15


def test_silent_noise_is_exact(binary, tmp_path, quiet_tone):
    _, _, volts = run(binary, tmp_path, "tone", TONE_EDGES, nominal(), seed=99)
    assert np.array_equal(volts, quiet_tone[2])


def test_noiseless_tone_ignores_the_noise_densities(binary, tmp_path, quiet_tone):
    values = nominal()
    values["noise_white_v2_per_hz"] = 1e-13
    values["noise_flicker_v2"] = 1e-12
    values["ref_white_per_hz"] = 1e-14
    _, _, noisy = run(binary, tmp_path, "tone", TONE_EDGES, values, seed=1, name="noisy")
    _, _, volts = run(binary, tmp_path, "tone", TONE_EDGES, values, seed=1, noiseless=True)
    assert np.array_equal(volts, quiet_tone[2])
    assert not np.array_equal(noisy, quiet_tone[2])


def test_seed_repeats_and_changes_the_noise(binary, tmp_path):
    values = nominal()
    values["noise_white_v2_per_hz"] = 1e-13
    first = run(binary, tmp_path, "tone", 20000, values, seed=7, name="first")[2]
    again = run(binary, tmp_path, "tone", 20000, values, seed=7, name="again")[2]
    other = run(binary, tmp_path, "tone", 20000, values, seed=8, name="other")[2]
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_white_output_noise(binary, tmp_path, quiet_tone):
    density = 6e-14
    values = nominal()
    values["noise_white_v2_per_hz"] = density
    quantization = noise_power(quiet_tone[2])
    runs = run_many(binary, tmp_path, values, range(1, 5))
    measured = np.mean([noise_power(volts) for _, _, volts in runs]) - quantization
    assert 10 * math.log10(measured / (density * BAND_HZ)) == pytest.approx(0.0, abs=0.5)


def test_flicker_output_noise(binary, tmp_path, quiet_tone):
    # Half the in-band flicker power lies below 630 Hz, in few bins, so one run
    # scatters by about 1 dB. The mean of 32 runs scatters by about 0.2 dB.
    coefficient = 1e-10
    values = nominal()
    values["noise_flicker_v2"] = coefficient
    quantization = noise_power(quiet_tone[2])
    runs = run_many(binary, tmp_path, values, range(1, 33))
    measured = np.mean([noise_power(volts) for _, _, volts in runs]) - quantization
    expected = coefficient * math.log(20e3 / 20.0)
    assert 10 * math.log10(measured / expected) == pytest.approx(0.0, abs=0.5)


def test_reference_noise_scales_with_the_output(binary, tmp_path, quiet_tone):
    # r[n] multiplies the array current ahead of the pole, so the noise is r[n]
    # times the output of each code. With white r its density is the density
    # of r times the mean square of that output, quantization steps included.
    density = 5e-13
    values = nominal()
    values["ref_white_per_hz"] = density
    gain = 15 * values["unit_current_a_0"] / FULL_SCALE_CURRENT
    levels = gain * 0.7 * (7.5 - quiet_tone[1][SETTLE:SETTLE + SAMPLES]) / 7.5
    mean_square = np.mean(levels ** 2)
    quantization = noise_power(quiet_tone[2])
    runs = run_many(binary, tmp_path, values, range(1, 5))
    measured = np.mean([noise_power(volts) for _, _, volts in runs]) - quantization
    assert 10 * math.log10(measured / (density * mean_square * BAND_HZ)) == pytest.approx(0.0, abs=0.5)


# ------------------------------------------------------------------------------
# Source noise
# ------------------------------------------------------------------------------
TIA_GAIN = 0.7 / FULL_SCALE_CURRENT     # V/A of the nominal TIAs
HELD_RECORDS = 4


def inband(volts, records=1):
    signal = volts[SETTLE:SETTLE + records * SAMPLES].reshape(records, SAMPLES)
    return inband_noise.inband_power(signal, RATE, 20.0, 20e3)


def test_held_sources_give_the_static_noise(binary, tmp_path):
    # Held, every A source is on all period, units 0 to 6 on P and 7 to 14 on
    # N, and the B sources are off, so the in-band power is the A densities
    # through the TIA gain. Half of it is flicker on units 2 (P) and 11 (N).
    values = nominal(HELD)
    white = sum(values[f"source_white_a_{unit}"] for unit in range(UNITS))
    flicker = sum(values[f"source_flicker_a_{unit}"] for unit in range(UNITS))
    expected = TIA_GAIN ** 2 * (white * BAND_HZ + flicker * math.log(1000))
    _, codes, volts = run(binary, tmp_path, "held", SETTLE + HELD_RECORDS * SAMPLES, values, seed=3)
    measured = inband(volts, HELD_RECORDS)
    assert 10 * math.log10(measured / expected) == pytest.approx(0.0, abs=0.4)


def test_held_b_sources_are_silent(binary, tmp_path):
    values = nominal(HELD)
    for unit in range(UNITS):
        values[f"source_white_a_{unit}"] = values[f"source_flicker_a_{unit}"] = 0.0
    _, _, quiet = run(binary, tmp_path, "held", 4000, nominal(), seed=3, name="quiet")
    _, _, volts = run(binary, tmp_path, "held", 4000, values, seed=3)
    assert np.array_equal(volts, quiet)

    # the output holds code 7, one unit more on N than on P
    assert volts[-1] == pytest.approx(0.7 * values["unit_current_a_0"] / FULL_SCALE_CURRENT, abs=1e-9)


def test_white_source_noise_takes_half_a_period(binary, tmp_path, quiet_tone):
    # Each source plays for half of every period, so its white density
    # reaches the output at half weight, whatever the data's sign.
    values = nominal()
    for unit in range(UNITS):
        values[f"source_white_a_{unit}"] = 2e-23
        values[f"source_white_b_{unit}"] = 6e-23
    expected = TIA_GAIN ** 2 * UNITS * (2e-23 + 6e-23) / 2 * BAND_HZ
    quantization = noise_power(quiet_tone[2])
    runs = run_many(binary, tmp_path, values, range(1, 3))
    measured = np.mean([noise_power(volts) for _, _, volts in runs]) - quantization
    assert 10 * math.log10(measured / expected) == pytest.approx(0.0, abs=0.3)


# ------------------------------------------------------------------------------
# Parameter file and arguments
# ------------------------------------------------------------------------------
def broken(values, case):
    values = dict(values)
    if case == "missing":
        del values["unit_isi_n_14"]
    elif case == "unknown":
        values["unit_current_a_15"] = 13.333e-6
    elif case == "negative_tau":
        values["tau_n_s"] = -1e-9
    elif case == "second_pole_above_first":
        values["tau2_p_s"] = values["tau_p_s"]
    elif case == "latency_fraction":
        values["latency_clocks"] = 1.5
    return values


@pytest.mark.parametrize("case", ["missing", "unknown", "negative_tau", "second_pole_above_first",
                                  "latency_fraction"])
def test_bad_parameters_stop_the_run(binary, tmp_path, case):
    write_parameters(tmp_path / "bad.params", broken(nominal(), case))
    result = subprocess.run([str(binary), "+mode=ramp", f"+params={tmp_path / 'bad.params'}",
                             f"+out={tmp_path / 'out.txt'}", "+edges=20"], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.txt").exists()


@pytest.mark.parametrize("line", ["delay_s 1e-9x", "delay_s 1.0.0", "delay_s", "delay_s 1e-9 2e-9",
                                  "delay_s nan", "delay_s 1e999", "delay_s 0x10"])
def test_garbled_parameter_line_stops_the_run(binary, tmp_path, line):
    text = NOMINAL.read_text()
    text = "\n".join(line if row.split()[0] == "delay_s" else row for row in text.splitlines()) + "\n"
    (tmp_path / "bad.params").write_text(text)
    result = subprocess.run([str(binary), "+mode=ramp", f"+params={tmp_path / 'bad.params'}",
                             f"+out={tmp_path / 'out.txt'}", "+edges=20"], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.txt").exists()


def test_repeated_parameter_stops_the_run(binary, tmp_path):
    (tmp_path / "bad.params").write_text(NOMINAL.read_text() + "delay_s 2e-9\n")
    result = subprocess.run([str(binary), "+mode=ramp", f"+params={tmp_path / 'bad.params'}",
                             f"+out={tmp_path / 'out.txt'}", "+edges=20"], capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("arguments", [
    ["+mode=ramp", "+edges=20"],
    ["+mode=sweep", "+params={params}", "+edges=20"],
    ["+mode=tone", "+params={params}", "+edges=20"],
    ["+mode=held", "+params={params}", "+edges=20"],
    ["+mode=ramp", "+params={params}", "+edges=0"],
    ["+mode=ramp", "+params={missing}", "+edges=20"],
])
def test_bad_arguments_stop_the_run(binary, tmp_path, arguments):
    arguments = [argument.format(params=NOMINAL, missing=tmp_path / "none.params") for argument in arguments]
    result = subprocess.run([str(binary), *arguments, f"+out={tmp_path / 'out.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.txt").exists()
