# ------------------------------------------------------------------------------
# test_powerdown_current.py   Power-down current fragment in ngspice
# ------------------------------------------------------------------------------
import pathlib
import re
import subprocess

import pytest

FRAGMENT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "inc" / "powerdown_current.spice"

DECK = """power-down current
vdda vdda 0 1.8
vpd pd 0 {pd}
rload vdda 0 {load}
rpin {pin}
.control
op
.include {fragment}
echo idd = $&idd_pd
.endc
.end
"""


def current(pd=1.8, load=1e6, pin="pd 0 3.6e6"):
    deck = DECK.format(pd=pd, load=load, pin=pin, fragment=FRAGMENT)
    result = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, timeout=60)
    match = re.search(r"(?m)^idd = (\S+)$", result.stdout)
    return float(match[1]) if match else None


def test_supply_and_driver_currents_add():
    # 1.8 uA from vdda and 0.5 uA from the pd driver
    assert current() == pytest.approx(2.3, rel=1e-6)


def test_a_driver_that_sinks_still_adds():
    # the pin pulled up to vdda through 3.6 MOhm, the driver low: 0.5 uA runs
    # from vdda into the driver and counts from both sources
    assert current(pd=0, pin="pd vdda 3.6e6") == pytest.approx(1.8 + 0.5 + 0.5, rel=1e-6)


def test_missing_driver_fails():
    deck = DECK.replace("vpd pd 0 {pd}\n", "").format(load=1e6, pin="pd 0 3.6e6", fragment=FRAGMENT)
    result = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, timeout=60)
    assert not re.search(r"(?m)^idd = \S+$", result.stdout)
