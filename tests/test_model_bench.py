"""Model bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_bench  # noqa: E402

PS = 1e-12
DELAY = 2000 * PS


def train(polarity, widths, start=1000 * PS):
    """A train of pulses as the swallow deck lays it out, each followed by 1.5 widths of rest."""
    pulses, now = [], start
    for index, width in enumerate(widths):
        pulses.append({"scale": 1.0 - 0.1 * index, "width": width, "lead": now, "trail": now + width})
        now += 2.5 * width
    return {"band": 12, "polarity": polarity, "delay": DELAY, "pulses": pulses}


def tap8_edges(layout, passed, delay=DELAY, shrink=0.0):
    """Rising and falling tap 8 edges of the pulses that pass, each shortened by shrink at both ends."""
    leading = [pulse["lead"] + delay + shrink for pulse, through in zip(layout["pulses"], passed) if through]
    trailing = [pulse["trail"] + delay - shrink for pulse, through in zip(layout["pulses"], passed) if through]
    if layout["polarity"] == "high":
        return np.array(leading), np.array(trailing)
    return np.array(trailing), np.array(leading)


@pytest.mark.parametrize("polarity", ["high", "low"])
def test_shortest_pulse_passed(polarity):
    print(f"{polarity} train, the fourth of five pulses lost")
    layout = train(polarity, [600 * PS, 500 * PS, 420 * PS, 350 * PS, 300 * PS])
    passed = [True, True, True, False, False]
    rising, falling = tap8_edges(layout, passed, delay=DELAY + 90 * PS, shrink=60 * PS)
    found, delay = model_bench.pulses_passed(rising, falling, layout)
    assert found == passed
    assert delay == pytest.approx(DELAY + 150 * PS)
    assert model_bench.shortest_passed(layout, found) == pytest.approx(420 * PS)


def test_narrower_pulse_after_a_loss_does_not_count():
    layout = train("high", [600 * PS, 500 * PS, 420 * PS])
    rising, falling = tap8_edges(layout, [True, False, True])
    found, _ = model_bench.pulses_passed(rising, falling, layout)
    assert found == [True, False, True]
    assert model_bench.shortest_passed(layout, found) == pytest.approx(600 * PS)


def test_swapped_edges_pass_nothing():
    # Rising and falling edges given the wrong way round must not read as passed pulses.
    layout = train("high", [600 * PS, 500 * PS, 420 * PS])
    rising, falling = tap8_edges(layout, [True, True, True])
    found, _ = model_bench.pulses_passed(falling, rising, layout)
    print(f"passed with swapped edges: {found}")
    assert found == [False, False, False]


def test_silent_tap_passes_nothing():
    layout = train("low", [600 * PS, 500 * PS])
    found, delay = model_bench.pulses_passed(np.array([]), np.array([]), layout)
    assert found == [False, False]
    assert delay == DELAY
    assert model_bench.shortest_passed(layout, found) is None


def test_leading_edge_alone_is_not_a_pulse():
    layout = train("high", [600 * PS, 500 * PS])
    rising, falling = tap8_edges(layout, [True, True])
    found, _ = model_bench.pulses_passed(rising, falling[:1], layout)
    assert found == [True, False]


def test_detector_load_from_the_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    lines = model_bench.detector_inputs()
    print("\n".join(lines))
    assert lines.count(".ends") == 2
    assert any(line.startswith("Nfirst0p first0 tap0") for line in lines)
    assert any(line.startswith("Nsecond1n buffered1 first1") for line in lines)
    # The clock driver on buffered tap 0 stays as a gate load with its drain and source at its bulk.
    assert any(line.split()[:5] == ["Nclockbpload", "vdd", "buffered0", "vdd", "vdd"] for line in lines)


def test_detector_load_needs_the_detector(monkeypatch, tmp_path):
    garbled = tmp_path / "netlist.sp"
    garbled.write_text(".subckt fld tap0 vdd vss\nNfirst0p first0 tap0 vdd vdd pmos_rvt nfin=2 l=20n\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(garbled))
    with pytest.raises(model_bench.measurements.MeasurementError):
        model_bench.detector_inputs()


@pytest.mark.parametrize("frequency", [0.96e9, 0.9e9, 0.75e9])
def test_swallow_pulses_never_wider_than_the_rail_start(monkeypatch, frequency):
    # 0.4 / 0.96 GHz is 416.67 ps. A pulse of 417 ps would test a wider pulse than the rail start gives.
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    narrowest = 0.4 / frequency
    _, trains, _ = model_bench.swallow_deck(model_bench.spice.CORNERS["tt"], [(8, narrowest, DELAY)])
    assert [train["polarity"] for train in trains] == ["high", "low"]
    for train in trains:
        for pulse in train["pulses"]:
            wanted = pulse["scale"] * narrowest
            print(f"{train['polarity']} pulse at scale {pulse['scale']}: {pulse['width'] / PS:.1f} ps "
                  f"for {wanted / PS:.2f} ps")
            assert wanted - 1 * PS < pulse["width"] <= wanted + 1e-6 * PS
            assert pulse["trail"] - pulse["lead"] == pytest.approx(pulse["width"], abs=1e-6 * PS)


@pytest.mark.parametrize("frequency", [0.75e9, 1.0e9])
def test_kick_cycles_hold_tap_two_and_settle(monkeypatch, frequency):
    # Tap 2 rises three stage delays after the reference edge, and came 3.2 stages late at ss.
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    period = 1.0 / frequency
    stage = period / model_bench.phase_domain.STAGES
    _, timing, stop = model_bench.kick_deck(model_bench.spice.CORNERS["ss"], 8, 0.3, period)
    for slot in timing:
        high, low = slot["fall"] - slot["rise"], slot["end"] - slot["fall"]
        assert high >= 3.0 * stage + model_bench.SLOT_MARGIN - 1 * PS
        assert low == pytest.approx(high, abs=1 * PS)
    print(f"{frequency / 1e9:.2f} GHz: each half of a kick cycle {high / PS:.0f} ps, stage {stage / PS:.0f} ps, "
          f"{len(timing)} cycles in {stop * 1e9:.1f} ns")
    kicks = [slot for slot in timing if slot["node"] in ("mid", "out")]
    assert len(kicks) == 2 * model_bench.KICKS_PER_NODE + 1
