"""Settling start script"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import dll  # noqa: E402
from model import measure  # noqa: E402

SPEC = importlib.util.spec_from_file_location("settling_start", ROOT / "scripts" / "settling_start.py")
start = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(start)

PS = 1e-12
SMOOTH = ROOT / "circuits" / "behavioural" / "dl_line_smooth.sp"


def deck_text():
    return (CASES / "settling_start_deck.sp").read_text()


# Deck variants

@pytest.mark.parametrize("delay, moved", [(5e-9, 14.125e-9), (-5e-9, 4.125e-9)])
def test_variant_moves_pd_en(delay, moved):
    print(f"pd_en at 9.125 ns moved by {delay * 1e9:+g} ns")
    text, enable, period, stop, _ = start.variant(deck_text(), 16, delay, 1.0, "")
    assert enable == pytest.approx(moved, abs=1e-15)
    assert period == pytest.approx(1e-9)
    assert stop == pytest.approx(moved + 16.5e-9, abs=1e-15)
    assert f"pwl(0.0000e+00 0.0 {moved:.4e} 0.0 {moved + 20e-12:.4e} 0.665)" in text
    assert "9.1250e-09" not in text
    assert "tran 1p" in text and "wrdata waves.txt" in text


def test_variant_keeps_pd_en_and_replaces_the_initial_line():
    print("no delay, a new .ic line")
    text, enable, _, _, probes = start.variant(deck_text(), 4, 0.0, 1.0, ".ic v(vctrl)=0.3")
    assert enable == pytest.approx(9.125e-9, abs=1e-15)
    assert ".ic v(vctrl)=0.3\n" in text and "0.35233" not in text
    assert "xtop.xcp.vbp" in probes


def test_variant_scales_the_smooth_line_loads():
    print("bias loads of the smooth line five times")
    text = deck_text().replace(".ic", f".include {SMOOTH}\n.ic", 1)
    scaled, _, _, _, _ = start.variant(text, 4, 0.0, 5.0, "")
    assert "cvbn vbn vss 160f" in scaled and "cvbp vbp vdd_line 720f" in scaled
    assert f".include {SMOOTH}" not in scaled


def test_variant_refuses_a_deck_without_its_sources():
    print("a deck with no pd_en source of the bench's form, and one with no smooth line")
    with pytest.raises(RuntimeError):
        start.variant(deck_text().replace("vpden", "vother"), 4, 1e-9, 1.0, "")
    with pytest.raises(RuntimeError):
        start.variant(deck_text(), 4, 0.0, 5.0, "")


# Analysis of the waves

def write_waves(folder, errors, period=1e-9, enable=2.625e-9, vdd=0.665, drop=None):
    """Waves of a line whose launch n crosses in period - errors[n], on a 1 ps grid."""
    launches = 0.25e-9 + period * np.arange(len(errors) + 3)
    delays = period - np.concatenate([[0.0, 0.0], errors, [0.0]])
    # The last launch only closes the last pairing, and its tap 8 edge lies past the end.
    time = np.arange(0.0, launches[-1] + period / 2, 1e-12)
    columns = {"time": time}

    def square(rises):
        level = np.zeros_like(time)
        for rise in rises:
            level += np.clip((time - rise) / 10e-12, 0, 1) - np.clip((time - rise - period / 2) / 10e-12, 0, 1)
        return vdd * level

    for name in dll.saved_vectors(dll.SETTLING_PROBES + start.EXTRA):
        columns[name] = np.zeros_like(time)
    for tap in range(9):
        columns[f"v(xtop.tap{tap})"] = square(launches + delays * tap / 8)
    columns["v(vctrl)"] = 0.35 - 1e5 * time
    if drop:
        del columns[drop]
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(Path(folder) / "waves.txt", table, header=" ".join(names), comments="", fmt="%.9e")
    return launches, delays


def test_analyse_known_errors(tmp_path):
    errors = np.array([12.0, 10.0, 8.5, 7.0, 6.0]) * PS
    print("five pairings after enable, each launch's delay one period less its error")
    launches, delays = write_waves(tmp_path, errors)
    stop = launches[-1] + 0.4e-9
    probes = dll.SETTLING_PROBES + start.EXTRA
    rows, before = start.analyse(tmp_path, probes, 2.625e-9, 1e-9, stop, 0.665 / 2)
    found = [row["error"] for row in rows]
    assert len(rows) == len(errors)
    assert found == pytest.approx(list(errors), abs=0.05 * PS)
    assert [row["delay"] for row in rows] == pytest.approx(list(1e-9 - errors), abs=0.05 * PS)
    crossing = launches[2:2 + len(errors)] + delays[2:2 + len(errors)]
    assert [row["vctrl"] for row in rows] == pytest.approx(list(0.35 - 1e5 * crossing), abs=1e-6)
    assert before == pytest.approx([1e-9, 1e-9], abs=0.05 * PS)


def test_analyse_refuses_waves_without_the_pump_node(tmp_path):
    print("waves that lack the pump's replica output")
    launches, _ = write_waves(tmp_path, np.array([5.0, 4.0, 3.0]) * PS, drop="v(xtop.xcp.vbp)")
    with pytest.raises(measure.MeasurementError):
        start.analyse(tmp_path, dll.SETTLING_PROBES + start.EXTRA, 2.625e-9, 1e-9, launches[-1] + 0.4e-9, 0.3325)
