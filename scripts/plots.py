#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py   Draws the datasheet curves from bench output files
# ------------------------------------------------------------------------------
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import EngFormatter, LogLocator, NullFormatter, ScalarFormatter  # noqa: E402

import curves  # noqa: E402
import powerdown  # noqa: E402
from wrdata import TableError, read_table  # noqa: E402

SIZE = (8, 5)
DPI = 100


def frequency_axis(axis):
    axis.xaxis.set_major_formatter(EngFormatter(sep=""))
    axis.grid(True, which="both", alpha=0.3)


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def draw_noise(args):
    frequency, density = curves.read_density(args.density)
    total = curves.integrated_noise(frequency, density)

    figure, axis = plt.subplots(figsize=SIZE, layout="constrained")
    axis.loglog(frequency, density * 1e9, label=f"outp - outn, {total * 1e6:.3f} uVrms over "
                f"{frequency[0]:g} Hz to {frequency[-1] / 1e3:g} kHz")
    axis.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    frequency_axis(axis)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise density (nV/rtHz)")
    axis.legend()
    save(figure, args.out)


def draw_loop(args):
    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True, layout="constrained")
    for path, name, style in ((args.tia_p, "TIA P", "-"), (args.tia_n, "TIA N", "--"), (args.reference, "Reference", "-")):
        frequency, magnitude_db, phase_deg = curves.read_loop(path)
        try:
            hertz, phase, margin = curves.unity_crossing(frequency, magnitude_db, phase_deg)
        except TableError as error:
            raise TableError(f"{path}: {error}") from None
        label = f"{name}, 0 dB at {hertz / 1e6:.3g} MHz, PM {margin:.1f} deg"
        line, = magnitude_axis.semilogx(frequency, magnitude_db, style, label=label)
        phase_axis.semilogx(frequency, phase_deg, style, color=line.get_color())
        magnitude_axis.plot(hertz, 0, "o", color=line.get_color())
        phase_axis.plot(hertz, phase, "o", color=line.get_color())
        phase_axis.vlines(hertz, -180, phase, color=line.get_color(), linestyle=":")

    magnitude_axis.axhline(0, color="black", linewidth=0.8)
    phase_axis.axhline(-180, color="black", linewidth=0.8)
    magnitude_axis.set_ylabel("Loop gain (dB)")
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    for axis in (magnitude_axis, phase_axis):
        frequency_axis(axis)
    magnitude_axis.legend(fontsize="small")
    save(figure, args.out)


def draw_spectrum(args):
    _, _, output = curves.read_output(args.model)
    try:
        frequency, level = curves.spectrum(output)
    except TableError as error:
        raise TableError(f"{args.model}: {error}") from None
    keep = frequency <= args.upper

    figure, axis = plt.subplots(figsize=SIZE, layout="constrained")
    axis.semilogx(frequency[keep], level[keep], linewidth=0.6,
                  label=f"outp - outn, last {curves.SPECTRUM_POINTS} clocks, "
                  f"4-term Blackman-Harris, {curves.CLOCK_HZ / curves.SPECTRUM_POINTS:g} Hz bins")
    axis.axvline(curves.BAND_HZ, color="black", linestyle="--", linewidth=0.8, label="20 kHz band edge")
    axis.set_xlim(frequency[0], frequency[keep][-1])
    frequency_axis(axis)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel(f"Level (dBFS, {curves.FULL_SCALE} V peak)")
    axis.legend(loc="lower left", bbox_to_anchor=(0, 1.01), ncols=2, fontsize="small", frameon=False)
    save(figure, args.out)


def draw_ramp(args):
    time, positive, negative = read_table(args.transistor, ["time", "v(outp)", "v(outn)"])
    edges, _, model_output = curves.read_output(args.model)
    times, _, model, difference = curves.ramp_comparison(time, positive - negative, edges, model_output)

    figure, (output_axis, difference_axis) = plt.subplots(
        2, 1, figsize=SIZE, sharex=True, layout="constrained", gridspec_kw={"height_ratios": (2, 1)})
    output_axis.plot(time * 1e6, positive - negative, linewidth=0.8, label="Transistors, outp - outn")
    output_axis.plot(times * 1e6, model, ".", markersize=3, label="Model, at each clock edge")
    difference_axis.plot(times * 1e6, difference, ".-", markersize=3, linewidth=0.6)
    difference_axis.axhline(0, color="black", linewidth=0.8)
    output_axis.set_ylabel("Differential output (V)")
    difference_axis.set_ylabel(f"Transistors - model\n(% of {curves.FULL_SCALE} V)")
    difference_axis.set_xlabel("Time (us)")
    for axis in (output_axis, difference_axis):
        axis.grid(True, alpha=0.3)
    output_axis.legend(fontsize="small")
    save(figure, args.out)


def draw_wakeup(args):
    time, pd, positive, negative, ratio = read_table(args.record, powerdown.COLUMNS)
    figures = powerdown.measure(time, pd, positive, negative, ratio)
    _, exit_time = powerdown.edges(time, pd)
    keep = (time >= exit_time - 2e-6) & (time <= exit_time + args.span)
    shown = (time[keep] - exit_time) * 1e6

    figure, (current_axis, output_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True, layout="constrained")
    current_axis.plot(shown, 100 * ratio[keep], label=f"I_P + I_N + I_dump, within 1% after "
                      f"{figures['wakeup_us']:.2f} us")
    current_axis.axhspan(99, 101, color="green", alpha=0.15)
    current_axis.set_ylabel("Array current\n(% of healthy)")
    output_axis.plot(shown, positive[keep], label="outp")
    output_axis.plot(shown, negative[keep], "--", label="outn")
    difference_axis = output_axis.twinx()
    difference_axis.plot(shown, 1000 * (positive - negative)[keep], color="black", linewidth=0.8,
                         label=f"outp - outn, pop {figures['pop_exit_mv']:.2f} mV")
    difference_axis.set_ylabel("outp - outn (mV)")
    output_axis.set_ylabel("Output (V)")
    output_axis.set_xlabel("Time after pd falls (us)")
    for axis in (current_axis, output_axis):
        axis.grid(True, alpha=0.3)
    current_axis.legend(fontsize="small")
    lines = output_axis.get_legend_handles_labels()
    extra = difference_axis.get_legend_handles_labels()
    output_axis.legend(lines[0] + extra[0], lines[1] + extra[1], fontsize="small", loc="lower right")
    save(figure, args.out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet curves")
    commands = parser.add_subparsers(dest="command", required=True)

    noise = commands.add_parser("noise", help="output noise density of a noise run")
    noise.add_argument("density", help="noise_density.dat")
    noise.add_argument("--out", default="doc/noise.png")
    noise.set_defaults(draw=draw_noise)

    loop = commands.add_parser("loop", help="TIA and reference loop gain")
    loop.add_argument("tia_p", help="loop_p.dat")
    loop.add_argument("tia_n", help="loop_n.dat")
    loop.add_argument("reference", help="refloop.dat")
    loop.add_argument("--out", default="doc/loop.png")
    loop.set_defaults(draw=draw_loop)

    tone = commands.add_parser("spectrum", help="output spectrum of the model's tone run")
    tone.add_argument("model", help="model output, 'm code v' at each clock edge")
    tone.add_argument("--upper", type=float, default=curves.CLOCK_HZ / 2, help="highest frequency shown, Hz")
    tone.add_argument("--out", default="doc/spectrum.png")
    tone.set_defaults(draw=draw_spectrum)

    ramp = commands.add_parser("ramp", help="code ramp, transistors against the model")
    ramp.add_argument("transistor", help="ramp.dat")
    ramp.add_argument("model", help="model output, 'm code v' at each clock edge")
    ramp.add_argument("--out", default="doc/ramp.png")
    ramp.set_defaults(draw=draw_ramp)

    wakeup = commands.add_parser("wakeup", help="array current and outputs after pd falls")
    wakeup.add_argument("record", help="powerdown.dat")
    wakeup.add_argument("--span", type=float, default=20e-6, help="time shown after pd falls, s")
    wakeup.add_argument("--out", default="doc/wakeup.png")
    wakeup.set_defaults(draw=draw_wakeup)

    args = parser.parse_args(argv)
    try:
        args.draw(args)
    except TableError as error:
        print(f"plots {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
