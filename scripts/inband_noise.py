#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# inband_noise.py   In-band noise of a model record against .noise
# ------------------------------------------------------------------------------
import argparse
import math
import sys

import numpy as np

from sndr import count, power_spectrum, record
from wrdata import TableError


def inband_power(signal, rate, low, high):
    """Power over the bins whose centres lie from low to high, V^2, with the
    power spectra of the records (one a row) averaged. The window-weighted
    mean of each record is removed first, so a static output adds nothing."""
    records = np.atleast_2d(signal)
    length = records.shape[1]
    resolution = rate / length
    first, last = math.ceil(low / resolution - 1e-9), math.floor(high / resolution + 1e-9)
    if resolution > low or not 1 <= first <= last < length // 2:
        raise TableError(f"the band {low:g} Hz to {high:g} Hz does not fit in {length} samples at {rate:g} Hz")
    if not np.all(np.isfinite(records)):
        raise TableError("the record holds a value that is not a number")
    power = np.mean([power_spectrum(row) for row in records], axis=0)
    return float(np.sum(power[first:last + 1]))


def error_db(measured, expected):
    """Distance of a measured power from an expected one, dB, either way."""
    if not (measured > 0 and expected > 0):
        raise TableError(f"powers of {measured:g} and {expected:g} V^2 cannot be compared")
    return abs(10 * math.log10(measured / expected))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="model output, 'edge code volts' a line")
    parser.add_argument("--settle", type=count, required=True, help="edges dropped at the start")
    parser.add_argument("--samples", type=count, required=True, help="edges in one record's spectrum")
    parser.add_argument("--records", type=count, default=1, help="consecutive records averaged")
    parser.add_argument("--static-uv", type=float, required=True, help=".noise total over the band, uVrms")
    parser.add_argument("--name", default="noise_held", help="prefix of the printed figures")
    parser.add_argument("--rate", type=float, default=6.144e6, help="clock frequency, Hz")
    parser.add_argument("--low", type=float, default=20.0, help="band start, Hz")
    parser.add_argument("--high", type=float, default=20e3, help="band end, Hz")
    args = parser.parse_args(argv)
    try:
        signal = record(args.file, args.settle, args.samples, args.records)
        power = inband_power(signal, args.rate, args.low, args.high)
        difference = error_db(power, (1e-6 * args.static_uv) ** 2)
    except TableError as error:
        print(f"inband_noise: {error}", file=sys.stderr)
        return 1
    print(f"{args.name}_uv = {1e6 * math.sqrt(power):.6e}")
    print(f"{args.name}_error_db = {difference:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
