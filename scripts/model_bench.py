#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py   Block runs, then the channel model, per corner
# ------------------------------------------------------------------------------
"""Command benches of signoff. Each run simulates the blocks at the corner and
mismatch sample that signoff sets ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), derives
the model's parameters from them, and runs the model in $SIGNOFF_DIR."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PYTHON = sys.executable
MODEL = ROOT / "build/model/javel_model"

PERIOD = 162.760417e-9

# Like every static bench, the block runs stop unless I_P, I_N and I_dump
# match their code within 1%.
CODE_ERROR_PCT = 1.0

# the isi sequence of model_charges.spice starts at 2.5 clock periods
CHARGES_FIRST = 406.901042e-9

# ramp.spice: clock edge 0 at 20 ns, code 0 in the array from edge 6, 8 clocks a code
RAMP_EDGE_ZERO = 20e-9
RAMP_FIRST_EDGE = 6
RAMP_HOLD = 8
RAMP_EDGES = 135
RAMP_SPAN = 1.4

# Tone: 1 kHz is bin 50 of 307200 samples (20 Hz bins). The pole, the
# modulator and the flicker generators settle in the edges before. The power
# spectra of four records are averaged, because one record's in-band flicker
# noise scatters by about 1 dB from seed to seed.
TONE_SETTLE = 8192
TONE_SAMPLES = 307200
TONE_RECORDS = 4

# THD plays the same tone with every noise source off. The harmonics then lie
# over the modulator's shaped quantisation noise alone, 150 dB or more below
# the tone in their bins at ss_hot, so one record reads them.
THD_RECORDS = 1

# The held run keeps the static benches' selection. Its in-band power is read
# over eight records, which still scatters by about 0.2 dB (one sigma) from
# seed to seed, mostly from the flicker noise below 160 Hz.
HELD_RECORDS = 8

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.I)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def inline(lines, folder):
    """Lines of a deck with every .include replaced by the file's text."""
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            path = (folder / match[1]).resolve()
            if not path.is_file():
                raise BenchError(f"{path} is missing")
            yield from inline(path.read_text().split("\n"), path.parent)
        else:
            yield line.replace("$ROOT", str(ROOT))


def render(deck, header, netlist):
    """A plain bench deck with the corner's models and cells in front."""
    lines = deck.read_text().split("\n")
    body = list(inline(lines[1:], deck.parent))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def figures_of(text):
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                continue
    return found


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def logged(folder, name, arguments):
    """Runs a program in the run folder with its output in NAME.log and its CPU
    seconds added to cpu.txt; its exit status."""
    before = cpu_seconds()
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(arguments, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(folder / "cpu.txt", "a") as record:
        record.write(f"{name} {cpu_seconds() - before:.1f}\n")
    return status


def simulate(name, folder, header, netlist):
    """Runs benches/NAME.spice in the run folder; its printed figures."""
    deck = folder / f"{name}.sp"
    deck.write_text(render(ROOT / "benches" / f"{name}.spice", header, netlist))
    status = logged(folder, name, ["ngspice", "-b", deck.name])
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.split("\n") if ERROR.match(line)]
    if status or errors:
        raise BenchError(f"{name}: ngspice exit {status}; {errors[0] if errors else 'see ' + name + '.log'}")
    return figures_of(text)


def script(folder, arguments):
    """Runs one of the project's measurement scripts; its printed figures."""
    result = subprocess.run([PYTHON, str(ROOT / "scripts" / arguments[0])] + arguments[1:],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode:
        raise BenchError(f"{arguments[0]}: {result.stderr.strip() or 'exit ' + str(result.returncode)}")
    return figures_of(result.stdout)


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"not printed: {' '.join(missing)}")
    return [figures[name] for name in names]


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
def parameters(folder, header, netlist):
    """Block runs at the corner and sample, and the parameter file from them."""
    blocks = simulate("model_blocks", folder, header, netlist)
    array_p, array_n, array_p_low, array_n_low, code15 = need(
        blocks, "array_p_a", "array_n_a", "array_p_b", "array_n_b", "output_code15_v")
    code_error = max(need(blocks, "code_error_pct", "code_error_low_pct", "code_error_code15_pct"))
    if not code_error <= CODE_ERROR_PCT:
        raise BenchError(f"model_blocks: the array currents miss their static code by {code_error:.3g} %")
    simulate("model_charges", folder, header, netlist)
    fits = script(folder, ["model_params.py", "--blocks", ".", "--charges", "charges.dat",
                           "--array-p", repr(array_p), "--array-n", repr(array_n),
                           "--array-p-low", repr(array_p_low), "--array-n-low", repr(array_n_low),
                           "--code15-output", repr(code15), "--period", repr(PERIOD),
                           "--first", repr(CHARGES_FIRST), "--out", "params.txt"])
    fits["blocks_code_error_pct"] = code_error
    return fits


def run_model(folder, mode, edges, seed, noise=True, name="model"):
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is missing; run make model")
    arguments = [str(MODEL), "+params=params.txt", f"+mode={mode}", f"+edges={edges}",
                 f"+seed={seed}", f"+out={name}.dat"] + ([] if noise else ["+noiseless"])
    status = logged(folder, name, arguments)
    if status:
        raise BenchError(f"the model stopped with exit {status}; see {name}.log")


def sndr(folder, header, netlist, seed):
    figures = parameters(folder, header, netlist)
    run_model(folder, "tone", TONE_SETTLE + TONE_RECORDS * TONE_SAMPLES, seed)
    figures.update(script(folder, ["sndr.py", "model.dat", "--settle", str(TONE_SETTLE),
                                   "--samples", str(TONE_SAMPLES), "--records", str(TONE_RECORDS)]))
    need(figures, "sndr_db")
    return figures


def thd(folder, header, netlist, seed):
    figures = parameters(folder, header, netlist)
    run_model(folder, "tone", TONE_SETTLE + THD_RECORDS * TONE_SAMPLES, seed, noise=False)
    tone = script(folder, ["sndr.py", "model.dat", "--settle", str(TONE_SETTLE),
                           "--samples", str(TONE_SAMPLES), "--records", str(THD_RECORDS)])
    figures["thd_db"], figures["signal_dbfs"] = need(tone, "thd_db", "signal_dbfs")
    return figures


def ramp(folder, header, netlist, seed):
    figures = simulate("ramp", folder, header, netlist)
    first = RAMP_EDGE_ZERO + RAMP_FIRST_EDGE * PERIOD
    figures.update(script(folder, ["ramp_levels.py", "ramp.dat", "--period", repr(PERIOD),
                                   "--first", repr(first), "--hold", str(RAMP_HOLD),
                                   "--span", repr(RAMP_SPAN)]))
    figures.update(parameters(folder, header, netlist))
    run_model(folder, "ramp", RAMP_EDGES, seed)
    last = RAMP_FIRST_EDGE + 16 * RAMP_HOLD
    figures.update(script(folder, ["agree.py", "model.dat", "ramp.dat", "--period", repr(PERIOD),
                                   "--first-edge-time", repr(RAMP_EDGE_ZERO),
                                   "--from-edge", str(RAMP_FIRST_EDGE), "--to-edge", str(last),
                                   "--hold", str(RAMP_HOLD)]))

    # held selection against the static .noise of the same block run
    run_model(folder, "held", TONE_SETTLE + HELD_RECORDS * TONE_SAMPLES, seed, name="held")
    figures.update(script(folder, ["inband_noise.py", "held.dat", "--settle", str(TONE_SETTLE),
                                   "--samples", str(TONE_SAMPLES), "--records", str(HELD_RECORDS),
                                   "--static-uv", repr(need(figures, "noise_code7_uv")[0])]))
    need(figures, "span_error_pct", "agree_pct", "agree_first_pct", "agree_settled_pct",
         "noise_held_uv", "noise_held_error_db")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["sndr", "ramp", "thd"])
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    except (KeyError, ValueError) as error:
        print(f"model_bench: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1
    try:
        bench = {"sndr": sndr, "ramp": ramp, "thd": thd}[args.bench]
        figures = bench(folder, header, netlist, seed)
    except (BenchError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
