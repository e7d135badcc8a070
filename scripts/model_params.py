#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_params.py   Channel model parameters from the block runs
# ------------------------------------------------------------------------------
import argparse
import math
import sys

import numpy as np

import isi_charge
import noise_split
from wrdata import TableError, read_table

UNITS = 15
FULL_SCALE_A = 200e-6
BAND = (20.0, 20e3)
TIA_ORDER = 5

REFERENCE = "xdac.xref."
ARRAY = "xdac.xarray."

# units 0 to static_code - 1 steer into P at the static code 7
STATIC_ON_P = range(0, 7)

# model_blocks.spice steps each input by one unit at 100 ns. The output
# before the step and the final one are means over STEP_BASE, and the last
# fitted edge must lie STEP_SETTLED before the end of the record. A fit that
# misses any edge by more than STEP_MISS of the step stops the run.
STEP_TIME = 100e-9
STEP_EDGES = 8
STEP_BASE = 20e-9
STEP_SETTLED = 100e-9
STEP_MISS = 0.05


def other_path(name):
    return {"p": "n", "n": "p"}[name[0]] + name[1:]


def inverted(pattern):
    return pattern.translate(str.maketrans("01", "10"))


# In the first run of the charge record units 0 to 6 play the complement of
# the isi sequence, and in the swapped run, SWAPPED_RUN periods later, units
# 7 to 14 do. The complement's P path sees the N patterns of the sequence,
# inverted, and its N path the P patterns.
COMPLEMENT_UNITS = range(0, 7)
SWAPPED_COMPLEMENT_UNITS = range(7, 15)
SWAPPED_RUN = 40
COMPLEMENT_FRAMES = {other_path(name): (offset, inverted(pattern))
                     for name, (offset, pattern) in isi_charge.FRAMES.items()}
COMPLEMENT_PERIODS = {other_path(name): period for name, period in isi_charge.PERIODS.items()}


# ------------------------------------------------------------------------------
# TIA transfer
# ------------------------------------------------------------------------------
def tia_polynomial(test_current, output, array_current, full_scale):
    """Coefficients c0..c5 of the output against x = input / 200 uA, and the
    largest fit residual. The test current is drawn from the virtual ground,
    so the TIA's input is the array current less it. The sweep must cover the
    corner's own full-scale current, which follows the resistor corner."""
    current = array_current - test_current
    if current.min() > 0.01 * full_scale or current.max() < 1.01 * full_scale:
        raise TableError(f"the sweep covers {1e6 * current.min():.1f} to {1e6 * current.max():.1f} uA, "
                         f"not 0 to {1e6 * full_scale:.1f} uA")

    # Fit the working range only, because an output stage that saturates
    # beyond it would bend the polynomial inside it.
    keep = (current >= -0.05 * full_scale) & (current <= 1.05 * full_scale)
    if np.count_nonzero(keep) < 3 * TIA_ORDER:
        raise TableError(f"{np.count_nonzero(keep)} sweep points in the working range are too few")
    x = current[keep] / FULL_SCALE_A
    coefficients = np.polynomial.polynomial.polyfit(x, output[keep], TIA_ORDER)
    residual = output[keep] - np.polynomial.polynomial.polyval(x, coefficients)
    return coefficients, float(np.max(np.abs(residual)))


# ------------------------------------------------------------------------------
# Closed-loop poles
# ------------------------------------------------------------------------------
def step_residual(time, output, step_time, instants):
    """Share of the step still to come at each instant after the step, from the
    output before the step and at the end of the record."""
    if not time[0] <= step_time - STEP_BASE < time[-1] - STEP_SETTLED:
        raise TableError(f"the record does not span the step at {step_time:.4g} s and its settling")
    if instants[-1] > time[-1] - STEP_SETTLED:
        raise TableError(f"the record ends at {time[-1]:.4g} s, before the last fitted edge and "
                         f"{STEP_SETTLED:.3g} s of settling")
    before = np.mean(output[(time >= step_time - STEP_BASE) & (time <= step_time)])
    after = np.mean(output[time >= time[-1] - STEP_BASE])
    if abs(after - before) < 1e-6:
        raise TableError("the output does not step")
    return (np.interp(instants, time, output) - after) / (before - after)


def two_pole_residual(since, tau, tau2, delay):
    """Share of a step still to come through poles tau and tau2 (below tau, or
    0 for one pole) at times since a step that arrives delay later."""
    after = np.clip(since - delay, 0, None)
    weight = tau / (tau - tau2)
    second = np.exp(-after / np.where(tau2 > 0, tau2, 1e-30))
    return weight * np.exp(-after / tau) + (1 - weight) * second


def grid_costs(residual, edges, taus, ratios, delays):
    """Sum of squared misses over a grid of tau, tau2 / tau and delay."""
    tau, ratio, delay = np.meshgrid(taus, ratios, delays, indexing="ij")
    fitted = two_pole_residual(edges, tau[..., None], (tau * ratio)[..., None], delay[..., None])
    return np.sum((fitted - residual) ** 2, axis=-1)


def window(centre, step, low, high, count=31):
    return np.linspace(max(centre - 3 * step, low), min(centre + 3 * step, high), count)


def step_poles(residuals, edges, period):
    """Poles of each side and one delay for both, least squares over the edges
    (times after the edge at which the current steps). The grid is searched
    four times, each time five times finer about the best point. Returns
    (tau, tau2) of each side, the delay and each side's largest miss."""
    taus = [np.linspace(20e-9, 1e-6, 197)] * len(residuals)
    ratios = [np.linspace(0.0, 0.9, 91)] * len(residuals)
    delays = np.linspace(0.0, 0.98 * period, 50)
    for _ in range(4):
        costs = [grid_costs(residual, edges, side_taus, side_ratios, delays)
                 for residual, side_taus, side_ratios in zip(residuals, taus, ratios)]
        column = int(np.argmin(sum(np.min(cost, axis=(0, 1)) for cost in costs)))
        delay_step = delays[1] - delays[0]
        found = []
        for side, cost in enumerate(costs):
            row, place = np.unravel_index(int(np.argmin(cost[:, :, column])), cost.shape[:2])
            tau, ratio = taus[side][row], ratios[side][place]
            found.append((float(tau), float(tau * ratio)))
            taus[side] = window(tau, taus[side][1] - taus[side][0], 1e-9, 2e-6)
            ratios[side] = window(ratio, ratios[side][1] - ratios[side][0], 0.0, 0.9)
        chosen = float(delays[column])
        delays = window(chosen, delay_step, 0.0, 0.98 * period)
    misses = [float(np.max(np.abs(two_pole_residual(edges, tau_one, tau_two, chosen) - residual)))
              for (tau_one, tau_two), residual in zip(found, residuals)]
    if max(misses) > STEP_MISS:
        raise TableError(f"two poles miss the step by {100 * max(misses):.2g} % at an edge")
    return found, chosen, misses


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def device_noise(path):
    """Each device's white and flicker output power over the band, V^2, and the
    total, from ngspice's 'print all' of the integrated plot."""
    devices, total = {}, None
    try:
        for name, value in noise_split.vectors(path):
            if name == "onoise_total":
                total = value
                continue
            part = noise_split.MOSFET_PART.match(name) or noise_split.RESISTOR_PART.match(name)
            if not part:
                continue
            kind = "flicker" if part[2] == "1overf" else "white"
            devices.setdefault(part[1], {"white": 0.0, "flicker": 0.0})[kind] += value ** 2
    except noise_split.NoiseError as error:
        raise TableError(str(error)) from None
    if total is None or not any(parts["white"] for parts in devices.values()):
        raise TableError(f"{path}: no onoise_total or no device parts")
    summed = math.sqrt(sum(parts["white"] + parts["flicker"] for parts in devices.values()))
    if abs(summed / total - 1) > 0.01:
        raise TableError(f"{path}: the parts add to {summed:.4g} V, the total is {total:.4g} V")
    return devices, total


def read_noise(path):
    """White and flicker output power over the band, V^2, for the whole channel
    and for the reference alone."""
    devices, _ = device_noise(path)
    power = {"white": 0.0, "flicker": 0.0, "reference_white": 0.0, "reference_flicker": 0.0}
    for device, parts in devices.items():
        for kind in ("white", "flicker"):
            power[kind] += parts[kind]
            if device.startswith(REFERENCE):
                power["reference_" + kind] += parts[kind]
    return power


def source_devices(unit, source):
    """The source, its cascode and the switch that conducts at static code 7,
    and the other steering switch."""
    path, other = ("p", "n") if unit in STATIC_ON_P else ("n", "p")
    stack = [f"{ARRAY}xxms{source}{unit}", f"{ARRAY}xxmc{source}{unit}", f"{ARRAY}xxs{path}{source}{unit}"]
    return stack, f"{ARRAY}xxs{other}{source}{unit}"


def source_noise(devices, unit, source):
    """White and flicker output power of one source's stack, V^2. The switch
    that should conduct must carry more noise than the one on the other path,
    or the drivers are not in the code 7 state."""
    stack, idle = source_devices(unit, source)
    missing = [name for name in stack + [idle] if name not in devices]
    if missing:
        raise TableError(f"no noise parts of {' '.join(missing)}")
    if sum(devices[idle].values()) >= sum(devices[stack[2]].values()):
        raise TableError(f"{idle} carries more noise than {stack[2]}; the drivers are not at code 7")
    return (sum(devices[name]["white"] for name in stack),
            sum(devices[name]["flicker"] for name in stack))


def small_signal_gain(coefficients, current):
    """Output volts per ampere of a TIA polynomial at an input current."""
    slope = np.polynomial.polynomial.polyder(np.asarray(coefficients, dtype=float))
    return abs(float(np.polynomial.polynomial.polyval(current / FULL_SCALE_A, slope))) / FULL_SCALE_A


def densities(white_power, flicker_power):
    """White density (per Hz) and flicker coefficient (density x f) from the
    band's integrated powers."""
    return white_power / (BAND[1] - BAND[0]), flicker_power / math.log(BAND[1] / BAND[0])


# ------------------------------------------------------------------------------
# Unit charges
# ------------------------------------------------------------------------------
def centroid_delay(time, current, edge, period):
    """Charge centroid of one period's pulse, less that of a pulse filling the period."""
    keep = (time >= edge - period / 4) & (time <= edge + 5 * period / 4)
    if np.count_nonzero(keep) < 4:
        raise TableError(f"fewer than 4 samples around the edge at {edge:.4g} s")
    t, i = time[keep], current[keep]
    weight = np.sum((i[1:] + i[:-1]) / 2 * np.diff(t))
    moment = np.sum((i[1:] * t[1:] + i[:-1] * t[:-1]) / 2 * np.diff(t))
    if weight <= 0:
        raise TableError(f"no charge in the period at {edge:.4g} s")
    return moment / weight - (edge + period / 2)


def unit_parameters(time, currents, unit, first, period, complement_units=COMPLEMENT_UNITS):
    """Current, signed ISI on P and N (fractions) and delay of one unit."""
    if unit in complement_units:
        frames, periods = COMPLEMENT_FRAMES, COMPLEMENT_PERIODS
    else:
        frames, periods = isi_charge.FRAMES, isi_charge.PERIODS
    figures = isi_charge.measure(time, currents, first, period, frames, periods)

    # the lone 1 of the single P pattern, in array periods from first
    offset, pattern = frames["p_single"]
    single = offset + pattern.index("1")
    charge = 0.0
    for path in "pn":
        total = currents[f"i_{path}a"] + currents[f"i_{path}b"]
        charge += isi_charge.frame_charge(time, total, first, period, frames[f"{path}_single"])
    pulse = currents["i_pa"] + currents["i_pb"]
    return {
        "current": charge / 2 / period,
        "isi_p": figures["isi_whole_p_pct"] / 100,
        "isi_n": figures["isi_whole_n_pct"] / 100,
        "delay": centroid_delay(time, pulse, first + single * period, period),
    }


def read_charges(path):
    names = ["time"] + [f"i_{path}{unit}" for unit in range(UNITS) for path in ("pa", "pb", "na", "nb")]
    return dict(zip(names, read_table(path, names)))


def run_units(columns, first, period, complement_units=COMPLEMENT_UNITS):
    """Every unit's parameters from one run of the record, whose array period 0
    starts at first."""
    units = []
    for unit in range(UNITS):
        currents = {f"i_{path}": columns[f"i_{path}{unit}"] for path in ("pa", "pb", "na", "nb")}
        units.append(unit_parameters(columns["time"], currents, unit, first, period, complement_units))
    return units


def isi_worst(units):
    return max(max(abs(unit["isi_p"]), abs(unit["isi_n"])) for unit in units)


def averaged_units(columns, first, period):
    """Each unit's parameters as the mean of the run with units 7 to 14 on the
    sequence and the run with units 0 to 6 on it, and the worst ISI of each."""
    runs = [run_units(columns, first, period, COMPLEMENT_UNITS),
            run_units(columns, first + SWAPPED_RUN * period, period, SWAPPED_COMPLEMENT_UNITS)]
    units = [{name: (one[name] + other[name]) / 2 for name in one} for one, other in zip(*runs)]
    return units, [isi_worst(run) for run in runs]


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def parameters(blocks, charges, currents, code15_output, period, first, latency):
    """Every model parameter, and figures that show the quality of each fit.
    currents holds the array current into P and N at code 7 with the clock
    high (p_high, n_high) and low (p_low, n_low)."""
    values = {"period_s": period, "latency_clocks": latency}
    figures = {}

    units, run_worst = averaged_units(read_charges(charges), first, period)
    switch_delay = float(np.mean([unit["delay"] for unit in units]))
    for unit, found in enumerate(units):
        values[f"unit_current_a_{unit}"] = found["current"]
        values[f"unit_isi_p_{unit}"] = found["isi_p"]
        values[f"unit_isi_n_{unit}"] = found["isi_n"]
    mean = np.mean([unit["current"] for unit in units])
    figures["unit_spread_pct"] = 100 * float(np.std([unit["current"] for unit in units]) / mean)
    figures["unit_isi_worst_pct"] = 100 * isi_worst(units)
    figures["unit_isi_worst_sequence_pct"] = 100 * run_worst[0]
    figures["unit_isi_worst_swapped_pct"] = 100 * run_worst[1]

    # The step of the current arrives one switch delay after the edge, so the
    # step response is read that much before each edge.
    step = dict(zip(("time", "p", "n"), read_table(f"{blocks}/step.dat", ["time", "v(outp)", "v(outn)"])))
    edges = period * np.arange(1, STEP_EDGES + 1)
    residuals = [step_residual(step["time"], step[side], STEP_TIME, STEP_TIME + edges - switch_delay)
                 for side in "pn"]
    poles, delay, misses = step_poles(residuals, edges, period)
    transfers = {}
    for side, (tau, tau2), miss in zip("pn", poles, misses):
        test_current, output = read_table(f"{blocks}/tia_{side}.dat", ["i-sweep", f"v(out{side})"])
        coefficients, residual = tia_polynomial(test_current, output, currents[f"{side}_high"],
                                                currents["p_high"] + currents["n_high"])
        transfers[side] = coefficients
        for index, coefficient in enumerate(coefficients):
            values[f"tia_{side}_c{index}"] = float(coefficient)
        figures[f"tia_{side}_fit_uv"] = 1e6 * residual
        values[f"tau_{side}_s"] = tau
        values[f"tau2_{side}_s"] = tau2
        figures[f"step_fit_{side}_pct"] = 100 * miss

    # Whole periods of the delay go into the latency.
    if not 0 <= delay < 3 * period:
        raise TableError(f"the delay of {delay:.4g} s is negative or over three periods")
    values["latency_clocks"] = latency + int(delay // period)
    values["delay_s"] = delay % period
    figures["switch_delay_ns"] = 1e9 * switch_delay
    figures["delay_ns"] = 1e9 * delay

    values.update(noise_parameters(blocks, currents, transfers, code15_output, figures))
    return values, figures


def noise_parameters(blocks, currents, transfers, code15_output, figures):
    """Densities of the output noise generator, of the reference and of every
    source. A sources come from code 7 with the clock high and B sources from
    code 7 with the clock low. Each source's output power becomes a current
    through the small-signal gain of the TIA that it fed, at that TIA's input
    current in the same run."""
    values = {}
    middle = read_noise(f"{blocks}/noise_code7.txt")
    high, high_total = device_noise(f"{blocks}/noise_code7.txt")
    low, _ = device_noise(f"{blocks}/noise_code7_low.txt")
    full = read_noise(f"{blocks}/noise_code15.txt")
    if not abs(code15_output) > 0.1:
        raise TableError(f"the code 15 output is {code15_output} V")

    sources = {"a": {"white": 0.0, "flicker": 0.0}, "b": {"white": 0.0, "flicker": 0.0}}
    for source, devices, phase in (("a", high, "high"), ("b", low, "low")):
        for unit in range(UNITS):
            side = "p" if unit in STATIC_ON_P else "n"
            gain = small_signal_gain(transfers[side], currents[f"{side}_{phase}"])
            white_power, flicker_power = source_noise(devices, unit, source)
            white, flicker = densities(white_power, flicker_power)
            values[f"source_white_{source}_{unit}"] = white / gain ** 2
            values[f"source_flicker_{source}_{unit}"] = flicker / gain ** 2
            sources[source]["white"] += white_power
            sources[source]["flicker"] += flicker_power

    # A and B are the same devices, so a B total far from the A total means
    # that the clock-low run did not steer the B sources.
    totals = {source: parts["white"] + parts["flicker"] for source, parts in sources.items()}
    if not 0.5 < totals["b"] / totals["a"] < 2:
        raise TableError(f"the B sources carry {totals['b']:.3g} V^2 and the A sources {totals['a']:.3g} V^2")

    # The output generator keeps every other device. The reference's share at
    # mid-scale is left out too, because the model multiplies the array
    # current by it.
    rest = {kind: middle[kind] - middle["reference_" + kind] - sources["a"][kind] for kind in ("white", "flicker")}
    if min(rest.values()) < -1e-9 * high_total ** 2:
        raise TableError("the A sources carry more noise than the channel less the reference")
    white, flicker = densities(max(rest["white"], 0.0), max(rest["flicker"], 0.0))
    values["noise_white_v2_per_hz"] = white
    values["noise_flicker_v2"] = flicker
    reference_white, reference_flicker = densities(full["reference_white"], full["reference_flicker"])
    values["ref_white_per_hz"] = reference_white / code15_output ** 2
    values["ref_flicker"] = reference_flicker / code15_output ** 2

    figures["noise_code7_uv"] = 1e6 * high_total
    figures["noise_sources_a_uv"] = 1e6 * math.sqrt(sources["a"]["white"] + sources["a"]["flicker"])
    figures["noise_sources_b_uv"] = 1e6 * math.sqrt(sources["b"]["white"] + sources["b"]["flicker"])
    figures["noise_rest_uv"] = 1e6 * math.sqrt(max(rest["white"], 0.0) + max(rest["flicker"], 0.0))
    figures["reference_code7_uv"] = 1e6 * math.sqrt(middle["reference_white"] + middle["reference_flicker"])
    figures["reference_code15_uv"] = 1e6 * math.sqrt(full["reference_white"] + full["reference_flicker"])
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", required=True, help="folder of the model_blocks run")
    parser.add_argument("--charges", required=True, help="charges.dat of the model_charges run")
    parser.add_argument("--array-p", type=float, required=True, help="P array current at code 7, clock high, A")
    parser.add_argument("--array-n", type=float, required=True, help="N array current at code 7, clock high, A")
    parser.add_argument("--array-p-low", type=float, required=True, help="P array current at code 7, clock low, A")
    parser.add_argument("--array-n-low", type=float, required=True, help="N array current at code 7, clock low, A")
    parser.add_argument("--code15-output", type=float, required=True, help="outp - outn at code 15, V")
    parser.add_argument("--period", type=float, required=True, help="clock period, s")
    parser.add_argument("--first", type=float, required=True, help="rising edge of array period 0 of the charges run, s")
    parser.add_argument("--latency", type=int, default=1, help="clocks from the pointer's register to the array")
    parser.add_argument("--out", required=True, help="parameter file to write")
    args = parser.parse_args(argv)
    try:
        currents = {"p_high": args.array_p, "n_high": args.array_n,
                    "p_low": args.array_p_low, "n_low": args.array_n_low}
        values, figures = parameters(args.blocks, args.charges, currents,
                                     args.code15_output, args.period, args.first, args.latency)
    except TableError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:.10e}\n" if isinstance(value, float) else f"{name} {value}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
