"""Pump bench deck tests"""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cp_block  # noqa: E402
import spice  # noqa: E402


def sweep(deck):
    """Start, stop and step of the deck's one dc sweep of Vcontrol."""
    found = re.findall(r"^dc Vcontrol (\S+) (\S+) (\S+)$", deck, re.MULTILINE)
    assert len(found) == 1, f"{len(found)} dc sweeps of Vcontrol"
    return tuple(float(value) for value in found[0])


@pytest.mark.parametrize("name", ["tt", "ss_cold_high_supply"])
def test_leakage_sweep_steps_one_millivolt_over_the_window(name):
    print(f"leakage deck at {name} sweeps the control window in 1 mV steps")
    settings = spice.CORNERS[name]
    start, stop, step = sweep(cp_block.leakage_deck(settings))
    assert step == pytest.approx(1e-3)
    assert start == pytest.approx(0.2)
    assert stop == pytest.approx(settings["vdd"] - 0.2)


def test_static_sweep_keeps_its_step():
    print("static deck still sweeps 0 to vdd in 5 mV steps")
    start, stop, step = sweep(cp_block.static_deck(spice.CORNERS["tt"]))
    assert (start, stop, step) == pytest.approx((0.0, 0.7, 5e-3))
