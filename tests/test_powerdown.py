# ------------------------------------------------------------------------------
# test_powerdown.py   Wake-up and pop measurement on synthetic records
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import powerdown
from wrdata import TableError

ENTRY = 2e-6
EXIT = 32e-6
END = 242e-6
VDIG = 1.8
CODE_7 = 0.0467
LAG = 0.1e-6


def bump(time, start, height, width=0.3e-6):
    """A deviation of the given height at start, decaying over width."""
    after = np.clip(time - start, 0, None)
    return np.where(time >= start, height * (after / width) * np.exp(1 - after / width), 0.0)


def record(level=CODE_7, entry_bump=0.0, exit_bump=0.0, delay=3e-6, tau=2e-6, end=END,
           off_ratio=0.0, on_ratio=1.0):
    """pd high from ENTRY to EXIT; the array current falls to off_ratio at the
    entry and rises after the exit with a delay and a time constant; the
    differential output sits at level when on and at 0 in power-down."""
    time = np.concatenate((np.arange(0, end, 0.05e-6), [end]))
    pd = np.where((time > ENTRY) & (time < EXIT), VDIG, 0.0)

    # the channel answers pd 0.1 us late
    entry, exit_time = ENTRY + LAG, EXIT + LAG
    rise = np.clip(time - exit_time - delay, 0, None)
    ratio = np.where(time < entry, on_ratio, np.where(time < exit_time + delay, off_ratio,
                                                      1 - np.exp(-rise / tau)))
    differential = np.where(time < entry, level, np.where(time < exit_time, 0.0, level * ratio))
    differential = differential + bump(time, entry, entry_bump) + bump(time, exit_time, exit_bump)
    outp = 0.65 + differential / 2
    outn = 0.65 - differential / 2
    return time, pd, outp, outn, ratio


def write(path, columns):
    names = powerdown.COLUMNS
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_wakeup_time_of_a_known_exponential():
    figures = powerdown.measure(*record(delay=3e-6, tau=2e-6))
    expected = 0.1 + 3 + 2 * math.log(100)
    assert figures["wakeup_us"] == pytest.approx(expected, abs=0.06)


def test_wakeup_doubles_with_the_time_constant():
    short = powerdown.measure(*record(delay=0, tau=2e-6))["wakeup_us"] - 0.1
    long = powerdown.measure(*record(delay=0, tau=4e-6))["wakeup_us"] - 0.1
    assert long / short == pytest.approx(2, rel=0.02)


def test_unsettled_wakeup_reads_1000_us():
    figures = powerdown.measure(*record(tau=300e-6))
    assert figures["wakeup_us"] == powerdown.NOT_SETTLED


def test_quiet_cycle_has_no_pop():
    figures = powerdown.measure(*record())
    assert figures["pop_entry_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["pop_exit_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["level_on_mv"] == pytest.approx(46.7)
    assert figures["level_off_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["level_after_mv"] == pytest.approx(46.7, rel=1e-6)


@pytest.mark.parametrize("entry_bump, exit_bump", [(0.060, -0.012), (-0.012, 0.060)])
def test_pop_outside_the_band_in_either_order(entry_bump, exit_bump):
    # each bump starts from zero: 60 mV rises 13.3 mV above code 7's level,
    # -12 mV falls 12 mV below zero
    figures = powerdown.measure(*record(entry_bump=entry_bump, exit_bump=exit_bump))
    expected = {0.060: 13.3, -0.012: 12.0}
    assert figures["pop_entry_mv"] == pytest.approx(expected[entry_bump], rel=0.02)
    assert figures["pop_exit_mv"] == pytest.approx(expected[exit_bump], rel=0.02)


def test_excursion_inside_the_band_is_no_pop():
    # 30 mV lies between 0 and 46.7 mV, so it is no pop
    figures = powerdown.measure(*record(exit_bump=0.030))
    assert figures["pop_exit_mv"] == pytest.approx(0, abs=1e-9)


def test_negative_code_level():
    # a level below zero swaps the band's edges
    figures = powerdown.measure(*record(level=-CODE_7, entry_bump=0.008))
    assert figures["pop_entry_mv"] == pytest.approx(8, rel=0.02)
    assert figures["level_on_mv"] == pytest.approx(-46.7)


def test_array_left_on_in_power_down_fails():
    with pytest.raises(TableError, match="in power-down"):
        powerdown.measure(*record(off_ratio=0.5))


def test_unhealthy_start_fails():
    with pytest.raises(TableError, match="before the entry"):
        powerdown.measure(*record(on_ratio=0.9))


def test_record_short_after_the_exit_fails():
    with pytest.raises(TableError, match="after the exit"):
        powerdown.measure(*record(end=EXIT + 100e-6))


def test_pd_that_never_moves_fails():
    time, pd, outp, outn, ratio = record()
    with pytest.raises(TableError, match="does not move"):
        powerdown.measure(time, np.zeros_like(pd), outp, outn, ratio)


def test_pd_that_never_falls_fails():
    time, pd, outp, outn, ratio = record()
    with pytest.raises(TableError, match="never falls"):
        powerdown.measure(time, np.where(time > ENTRY, VDIG, 0.0), outp, outn, ratio)


def test_file_round_trip(tmp_path, capsys):
    path = tmp_path / "powerdown.dat"
    write(path, record(exit_bump=-0.012))
    assert powerdown.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pop_exit_mv"]) == pytest.approx(12, rel=0.05)


def test_missing_file_fails(tmp_path):
    assert powerdown.main([str(tmp_path / "absent.dat")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "powerdown.dat"
    write(path, record())
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    lines[middle] = lines[middle].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert powerdown.main([str(path)]) == 1


def test_missing_column_fails(tmp_path):
    path = tmp_path / "powerdown.dat"
    time, pd, outp, outn, ratio = record()
    path.write_text("time v(pd) v(outp) v(outn)\n" + "\n".join(
        f"{a:.9e} {b:.9e} {c:.9e} {d:.9e}" for a, b, c, d in zip(time, pd, outp, outn)) + "\n")
    assert powerdown.main([str(path)]) == 1


PERIOD = 162.760417e-9


def clocked(columns, height=0.3):
    """The same record with a clock-rate ripple of zero mean on the array ratio
    and on outp."""
    time, pd, outp, outn, ratio = columns
    fine = np.arange(0, time[-1], PERIOD / 40)
    ripple = np.sin(2 * np.pi * fine / PERIOD)
    ratio = np.interp(fine, time, ratio) + height * ripple
    outp = np.interp(fine, time, outp) + 0.02 * ripple
    outn = np.interp(fine, time, outn)
    return fine, np.interp(fine, time, pd), outp, outn, ratio


def test_clocked_record_is_judged_on_period_means():
    columns = clocked(record(delay=3e-6, tau=2e-6, end=EXIT + 40e-6))
    figures = powerdown.measure(*columns, period=PERIOD, after=30e-6)
    # the mean over the period before each point lags by about half a period
    assert figures["wakeup_us"] == pytest.approx(0.1 + 3 + 2 * math.log(100) + 0.08, abs=0.1)
    assert figures["level_on_mv"] == pytest.approx(46.7, rel=0.01)
    assert figures["pop_entry_mv"] < 0.5
    assert figures["pop_exit_mv"] < 0.5


def test_clocked_record_fails_without_period_means():
    # the raw ripple leaves the ratio outside 1% at the end of the record
    columns = clocked(record(end=EXIT + 40e-6))
    assert powerdown.measure(*columns, after=30e-6)["wakeup_us"] == powerdown.NOT_SETTLED
