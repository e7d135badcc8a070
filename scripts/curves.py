# ------------------------------------------------------------------------------
# curves.py   Readers and measurements behind the datasheet curves
# ------------------------------------------------------------------------------
import math

import numpy as np

import sndr
from model_output import read_output
from wrdata import TableError, read_table

CLOCK_HZ = 6.144e6
FIRST_EDGE = 20e-9
FULL_SCALE = 0.7
SPECTRUM_POINTS = 307200
BAND_HZ = 20e3


# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------

def edge_time(edges):
    return FIRST_EDGE + edges / CLOCK_HZ


# ------------------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------------------

def read_density(path):
    frequency, density = read_table(path, ["frequency", "onoise_spectrum"])
    if len(frequency) < 2 or np.any(density < 0):
        raise TableError(f"{path}: fewer than 2 points or a negative density")
    return frequency, density


def integrated_noise(frequency, density):
    """Total rms noise, each interval taken as a power law between its end points."""
    power = density ** 2
    total = 0.0
    for low, high, start, end in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        if start <= 0 or end <= 0:
            total += (start + end) / 2 * (high - low)
            continue
        ratio = high / low
        slope = math.log(end / start) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += start * low * math.log(ratio)
        else:
            total += start * low * (ratio ** (slope + 1) - 1) / (slope + 1)
    return math.sqrt(total)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def read_loop(path):
    return read_table(path, ["frequency", "loop_db", "loop_deg"])


def unity_crossing(frequency, magnitude_db, phase_deg):
    """First fall through 0 dB, interpolated on log frequency. Returns (Hz, phase, margin)."""
    falls = np.flatnonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))
    if len(falls) == 0:
        raise TableError("the loop gain never falls through 0 dB")
    index = falls[0]
    share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    log_frequency = np.log10(frequency[index:index + 2])
    hertz = 10 ** (log_frequency[0] + share * (log_frequency[1] - log_frequency[0]))
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    return float(hertz), float(phase), float(180 + phase)


# ------------------------------------------------------------------------------
# Output spectrum
# ------------------------------------------------------------------------------

def spectrum(output, points=SPECTRUM_POINTS, rate=CLOCK_HZ, full_scale=FULL_SCALE):
    """Windowed spectrum of the last points samples, in dB against a full-scale sine's peak,
    with the window of the SNDR measurement."""
    if len(output) < points:
        raise TableError(f"{len(output)} samples, fewer than the {points} of the spectrum")
    record = output[-points:]
    window = sndr.window(points)
    amplitude = 2 * np.abs(np.fft.rfft((record - np.mean(record)) * window)) / np.sum(window)
    frequency = np.arange(len(amplitude)) * rate / points
    level = 20 * np.log10(np.maximum(amplitude / full_scale, 1e-15))
    return frequency[1:], level[1:]


# ------------------------------------------------------------------------------
# Code ramp
# ------------------------------------------------------------------------------

def ramp_comparison(time, differential, edges, model_output):
    """Transistor and model outputs at each clock edge inside the transistor record,
    and transistor less model in percent of full scale."""
    times = edge_time(edges)
    inside = (times >= time[0]) & (times <= time[-1])
    if np.count_nonzero(inside) < 2:
        raise TableError("fewer than 2 model clock edges lie inside the transistor record")
    transistor = np.interp(times[inside], time, differential)
    model = model_output[inside]
    return times[inside], transistor, model, 100 * (transistor - model) / FULL_SCALE
