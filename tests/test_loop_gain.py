# ------------------------------------------------------------------------------
# test_loop_gain.py   Loop bench formula against analytic loop gains
# ------------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/loop"
FORMULA = ROOT / "benches/inc/tian_loop.spice"
MARGINS = ROOT / "benches/inc/loop_margins.spice"

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.I)

# element values of tests/cases/loop/known.spice
GAIN = 1000.0
R_POLE = 1e3
C1 = 15.9155e-9
C2_A = 7.9577e-12
C2_B = 15.9155e-12
C3 = 3.9789e-12
R_OUT = 1e3
R_LOAD = 10e3
R_DIVIDER = 20e3
C_LOAD = 10e-12

OLD_TI = "let ti = -returned / (1 - returned)"
NEW_TI = "let ti = returned / (1 - returned)"


class FigureError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck runs and figures
# ------------------------------------------------------------------------------
def figures(text, names):
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            found[match[1]] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise FigureError(f"{name} not printed")
        try:
            value = float(found[name])
        except ValueError:
            raise FigureError(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"{name} = {found[name]} is not finite")
        values[name] = value
    return values


def simulate(deck):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                            text=True, timeout=120)
    text = result.stdout + "\n" + result.stderr
    errors = [line for line in text.split("\n") if ERROR.match(line)]
    if result.returncode or errors:
        raise FigureError(f"ngspice exit {result.returncode}: {errors[0] if errors else ''}")
    return result.stdout


def copy_tree(destination):
    """The known deck and the bench includes, at the same relative places."""
    shutil.copytree(CASES, destination / "tests/cases/loop")
    (destination / "benches/inc").mkdir(parents=True)
    for source in (FORMULA, MARGINS):
        shutil.copy(source, destination / "benches/inc" / source.name)
    return destination / "tests/cases/loop/known.spice"


@pytest.fixture(scope="module")
def known():
    return simulate(CASES / "known.spice")


def case(text, name):
    keys = ["dc_db", "crossing_hz", "pm_deg", "gm_hz", "gm_db"]
    values = figures(text, [f"{name}_{key}" for key in keys])
    return {key: values[f"{name}_{key}"] for key in keys}


# ------------------------------------------------------------------------------
# Analytic loop gain, broken at the amplifier input
# ------------------------------------------------------------------------------
def time_constants(c2=0.0, c3=0.0):
    load = 1 / (1 / R_LOAD + 1 / R_DIVIDER)
    output = R_OUT * C_LOAD / (1 + R_OUT / load)
    return [R_POLE * C1, R_POLE * c2, R_POLE * c3, output]


def dc_gain():
    load = 1 / (1 / R_LOAD + 1 / R_DIVIDER)
    return GAIN * load / (R_OUT + load) / 2


def magnitude(frequency, taus):
    omega = 2 * math.pi * frequency
    return dc_gain() / math.prod(math.hypot(1, omega * tau) for tau in taus)


def phase_deg(frequency, taus):
    omega = 2 * math.pi * frequency
    return -math.degrees(sum(math.atan(omega * tau) for tau in taus))


def solve(function, low=10.0, high=1e9):
    """Frequency of the one sign change of a falling function, by bisection."""
    assert function(low) > 0 > function(high)
    for _ in range(200):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def analytic(c2=0.0, c3=0.0):
    taus = time_constants(c2, c3)
    crossing = solve(lambda f: magnitude(f, taus) - 1)
    answer = {"dc_db": 20 * math.log10(dc_gain()), "crossing_hz": crossing,
              "pm_deg": 180 + phase_deg(crossing, taus)}
    if phase_deg(1e9, taus) < -180:
        turn = solve(lambda f: phase_deg(f, taus) + 180)
        answer["gm_hz"] = turn
        answer["gm_db"] = -20 * math.log10(magnitude(turn, taus))
    return answer


def test_analytic_dc_gain_is_the_known_one():
    assert dc_gain() == pytest.approx(434.78, abs=0.01)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_one_pole_dc_gain_and_phase_margin(known):
    read, expected = case(known, "one_pole"), analytic()
    assert 10 ** (read["dc_db"] / 20) == pytest.approx(434.78, rel=1e-4)
    assert read["crossing_hz"] == pytest.approx(expected["crossing_hz"], rel=5e-3)
    assert read["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.1)


@pytest.mark.parametrize("name, c2", [("poles_a", C2_A), ("poles_b", C2_B)])
def test_further_poles_phase_and_gain_margin(known, name, c2):
    read, expected = case(known, name), analytic(c2, C3)
    assert read["dc_db"] == pytest.approx(expected["dc_db"], abs=1e-3)
    assert read["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.1)
    assert read["gm_db"] == pytest.approx(expected["gm_db"], abs=0.05)
    assert read["gm_hz"] == pytest.approx(expected["gm_hz"], rel=0.01)


def test_least_margins_in_both_orders(known):
    a, b = analytic(C2_A, C3), analytic(C2_B, C3)
    assert a["pm_deg"] > b["pm_deg"] + 5 and a["gm_db"] > b["gm_db"] + 1
    least = figures(known, ["least_ab_pm_deg", "least_ab_gm_db", "least_ba_pm_deg", "least_ba_gm_db",
                            "poles_unread"])
    for order in ("ab", "ba"):
        assert least[f"least_{order}_pm_deg"] == pytest.approx(b["pm_deg"], abs=0.1)
        assert least[f"least_{order}_gm_db"] == pytest.approx(b["gm_db"], abs=0.05)
    assert least["poles_unread"] == 0
    assert case(known, "again_a")["pm_deg"] == pytest.approx(a["pm_deg"], abs=0.1)


# ------------------------------------------------------------------------------
# Unread margins fail their rows
# ------------------------------------------------------------------------------
def test_phase_short_of_minus_180_leaves_gain_margin_unread(known):
    assert "gm_db" not in analytic()
    read = case(known, "one_pole")
    assert read["gm_db"] == 0
    assert figures(known, ["one_pole_unread"])["one_pole_unread"] == 1


def test_no_crossing_leaves_both_margins_unread(known):
    read = case(known, "low_gain")
    assert read["dc_db"] == pytest.approx(20 * math.log10(dc_gain() / GAIN), abs=1e-3)
    assert read["pm_deg"] == 0 and read["gm_db"] == 0
    least = figures(known, ["low_gain_unread", "low_gain_least_pm_deg"])
    assert least["low_gain_unread"] == 2 and least["low_gain_least_pm_deg"] == 0


# ------------------------------------------------------------------------------
# The old sign, a broken formula and broken output
# ------------------------------------------------------------------------------
def test_old_sign_of_ti_misses_the_known_answer(tmp_path):
    deck = copy_tree(tmp_path)
    formula = tmp_path / "benches/inc/tian_loop.spice"
    text = formula.read_text()
    assert text.count(NEW_TI) == 1
    formula.write_text(text.replace(NEW_TI, OLD_TI))
    read, expected = case(simulate(deck), "one_pole"), analytic()
    assert 10 ** (read["dc_db"] / 20) == pytest.approx(588.6, rel=1e-3)
    assert abs(10 ** (read["dc_db"] / 20) / 434.78 - 1) > 0.2
    assert abs(read["pm_deg"] - expected["pm_deg"]) > 10


def test_copy_with_the_bench_formula_reads_the_known_answer(tmp_path):
    read = case(simulate(copy_tree(tmp_path)), "one_pole")
    assert read["pm_deg"] == pytest.approx(analytic()["pm_deg"], abs=0.1)


def test_missing_formula_fails(tmp_path):
    deck = copy_tree(tmp_path)
    (tmp_path / "benches/inc/tian_loop.spice").unlink()
    with pytest.raises(FigureError):
        simulate(deck)


def test_garbled_formula_fails_and_reads_no_margin(tmp_path):
    deck = copy_tree(tmp_path)
    formula = tmp_path / "benches/inc/tian_loop.spice"
    formula.write_text(formula.read_text().replace("(tv + ti + 2)", "(tv + ti + 2"))
    with pytest.raises(FigureError):
        simulate(deck)
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                            text=True, timeout=120).stdout
    for name in ("one_pole", "poles_a", "poles_b"):
        margins = figures(output, [f"{name}_pm_deg", f"{name}_gm_db"])
        assert margins == {f"{name}_pm_deg": 0, f"{name}_gm_db": 0}
    assert figures(output, ["poles_unread"])["poles_unread"] == 8


def test_missing_figure_fails():
    with pytest.raises(FigureError):
        figures("one_pole_dc_db = 52.7654\n", ["one_pole_dc_db", "one_pole_pm_deg"])


@pytest.mark.parametrize("value", ["", "7.7e+0x", "nan", "inf"])
def test_garbled_figure_fails(value):
    with pytest.raises(FigureError):
        figures(f"one_pole_pm_deg = {value}\n", ["one_pole_pm_deg"])


def test_crossing_hz_is_the_analytic_one(known):
    taus = time_constants(C2_A, C3)
    read = case(known, "poles_a")
    assert magnitude(read["crossing_hz"], taus) == pytest.approx(1, abs=0.01)
    assert np.isclose(phase_deg(read["gm_hz"], taus), -180, atol=1)
