#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sndr.py   SNDR, tone level and THD of the model's output
# ------------------------------------------------------------------------------
import argparse
import math
import sys

import numpy as np

from model_output import read_output
from wrdata import TableError

# 4-term Blackman-Harris, periodic
WINDOW = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE = len(WINDOW) - 1
HARMONICS = range(2, 10)
NEIGHBOURS = 10


def window(count):
    phase = 2 * math.pi * np.arange(count) / count
    return sum((-1) ** term * weight * np.cos(term * phase) for term, weight in enumerate(WINDOW))


def power_spectrum(signal):
    """One-sided power per bin (V^2). A coherent sine's lobe sums to A^2 / 2."""
    weights = window(len(signal))
    centred = signal - np.sum(weights * signal) / np.sum(weights)
    spectrum = np.fft.rfft(centred * weights)
    return 2 * np.abs(spectrum) ** 2 / (len(signal) * np.sum(weights ** 2))


def lobe(centre):
    return np.arange(centre - LOBE, centre + LOBE + 1)


def measure(signal, rate, tone, low, high, full_scale):
    """sndr_db, signal_dbfs and thd_db over the bins whose centres lie from low to high.
    A two-dimensional signal holds consecutive records, whose power spectra are
    averaged, so the in-band flicker noise is estimated with less scatter."""
    records = np.atleast_2d(signal)
    count = records.shape[1]
    resolution = rate / count
    tone_bin = round(tone / resolution)
    if abs(tone_bin * resolution - tone) > 1e-6 * resolution:
        raise TableError(f"{tone:g} Hz is not a whole bin of {count} samples at {rate:g} Hz")
    first, last = math.ceil(low / resolution - 1e-9), math.floor(high / resolution + 1e-9)
    if not 1 <= first <= tone_bin - LOBE and tone_bin + LOBE <= last < count // 2:
        raise TableError(f"the tone's bins or the band do not fit in {count} samples")

    power = np.mean([power_spectrum(row) for row in records], axis=0)
    band = np.zeros(len(power), dtype=bool)
    band[first:last + 1] = True
    signal_bins = np.zeros_like(band)
    signal_bins[lobe(tone_bin)] = True
    harmonic_bins = np.zeros_like(band)
    for order in HARMONICS:
        if order * tone_bin <= last:
            bins = lobe(order * tone_bin)
            harmonic_bins[bins[bins < len(power)]] = True
    harmonic_bins &= band

    # The noise under the tone's lobe is taken from the bins either side.
    near = np.zeros_like(band)
    near[max(tone_bin - LOBE - NEIGHBOURS, 0):tone_bin - LOBE] = True
    near[tone_bin + LOBE + 1:tone_bin + LOBE + 1 + NEIGHBOURS] = True
    near &= band & ~harmonic_bins
    if not near.any():
        raise TableError("no noise bins beside the tone")

    signal_power = np.sum(power[signal_bins])
    noise_power = np.sum(power[band & ~signal_bins]) + (2 * LOBE + 1) * np.mean(power[near])
    harmonic_power = np.sum(power[harmonic_bins])
    if not signal_power > 0:
        raise TableError("no tone in the record")
    tiny = 1e-30 * signal_power
    return {
        "sndr_db": 10 * math.log10(signal_power / max(noise_power, tiny)),
        "signal_dbfs": 10 * math.log10(signal_power / (full_scale ** 2 / 2)),
        "thd_db": 10 * math.log10(max(harmonic_power, tiny) / signal_power),
    }


def record(path, settle, samples, records=1):
    """Consecutive records of samples that follow the settling edges, one a row."""
    if samples < 1 or records < 1:
        raise TableError("no samples asked for")
    _, _, volts = read_output(path)
    if len(volts) < settle + records * samples:
        raise TableError(f"{path}: {len(volts)} edges, fewer than {settle} settling and "
                         f"{records} records of {samples} samples")
    return volts[settle:settle + records * samples].reshape(records, samples)


def count(text):
    value = int(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text} is negative")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="model output, 'edge code volts' a line")
    parser.add_argument("--settle", type=count, required=True, help="edges dropped at the start")
    parser.add_argument("--samples", type=count, required=True, help="edges in one record's spectrum")
    parser.add_argument("--records", type=count, default=1, help="consecutive records averaged")
    parser.add_argument("--rate", type=float, default=6.144e6, help="clock frequency, Hz")
    parser.add_argument("--tone", type=float, default=1e3, help="tone frequency, Hz")
    parser.add_argument("--low", type=float, default=20.0, help="band start, Hz")
    parser.add_argument("--high", type=float, default=20e3, help="band end, Hz")
    parser.add_argument("--full-scale", type=float, default=0.7, help="peak differential output at full scale, V")
    args = parser.parse_args(argv)
    try:
        signal = record(args.file, args.settle, args.samples, args.records)
        figures = measure(signal, args.rate, args.tone, args.low, args.high, args.full_scale)
    except TableError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
