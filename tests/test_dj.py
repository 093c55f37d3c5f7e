"""Deterministic jitter bench tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dj  # noqa: E402
import spice  # noqa: E402
from model.measure import MeasurementError  # noqa: E402


# Drawn copies

def test_every_instance_gets_its_own_devices():
    print("line, combiner and both output buffers drawn, one copy a device")
    text, devices = dj.drawn_levels(None)
    paths = [device["path"] for device in devices]
    assert len(paths) == len(set(paths))
    stages = {path.split(".")[1] for path in paths if path.startswith("dl_line.x")}
    assert stages == {f"x{stage}" for stage in range(16)}
    pulse_devices = sum(line.startswith("N") for line in (ROOT / "circuits" / "comb_pulse.sp").read_text().splitlines())
    assert sum(path.startswith("comb.xpulse") for path in paths) == 9 * pulse_devices
    assert sum(path.startswith("outbuf.") for path in paths) == 16
    assert "delvtrand" not in text


def test_draw_is_fixed_by_its_seed_and_scaled_by_fins():
    _, devices = dj.drawn_levels(None)
    first, again, other = dj.draw(devices, 1601), dj.draw(devices, 1601), dj.draw(devices, 1602)
    assert first == again
    assert first != other
    # Offsets over their own sigma have a sigma of one, which catches a factor of two
    scaled = np.array([first[device["path"]] / (0.020 / np.sqrt(device["fins"])) for device in devices])
    print(f"{len(scaled)} devices, scaled sigma {scaled.std():.3f}")
    assert 0.85 < scaled.std() < 1.15


def test_deck_gives_each_device_its_offset():
    _, devices = dj.drawn_levels(None)
    offsets = dj.draw(devices, 1601)
    text, _, start, stop, _ = dj.deck(spice.CORNERS["tt"], dj.ENDS["1000mhz"], 4, 0.318, offsets, 4, 4,
                                      {"vbn": 0.41, "vbp": 0.32})
    shifted = [line for line in text.splitlines() if "delvtrand=" in line]
    assert len(shifted) == len(devices)
    assert start < stop
    assert "uic" in text and "Bhold" in text


def test_unknown_element_in_a_drawn_cell_fails(monkeypatch):
    original = dj.match.netlist_text

    def broken(cells):
        return original(cells).replace("Cinverted inverted", "Linverted inverted", 1)

    monkeypatch.setattr(dj.match, "netlist_text", broken)
    with pytest.raises(MeasurementError):
        dj.drawn_levels(None)


# Node list

def test_deck_nodes_names_inner_nodes_and_leaves_driven_ones_out():
    text = """.subckt inner a b
R1 a mid 1k
C1 mid b 1f
.ends inner
Vsupply vdd 0 0.7
X1 vdd out inner
Cload out 0 1f
"""
    assert dj.deck_nodes(text) == ["out", "x1.mid"]
