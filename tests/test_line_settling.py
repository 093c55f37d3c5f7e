"""Bias settling measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import line_settling  # noqa: E402
from model.measure import MeasurementError  # noqa: E402

NS = 1e-9
PS = 1e-12


def test_settling_time_of_a_decay():
    times = np.arange(1, 11) * 0.3 * NS
    errors = 8 * PS * np.exp(-times / (0.5 * NS))
    settled = line_settling.settling_time(times, errors)
    print(f"settled from {settled / NS:.2f} ns")
    # 8 ps e^(-t / 0.5 ns) is 0.5 ps at 1.386 ns, so the first edge inside is the one at 1.5 ns
    assert settled == pytest.approx(1.5 * NS)


def test_settling_time_counts_a_late_excursion():
    times = np.arange(1, 9) * 0.5 * NS
    errors = np.array([3.0, 0.2, 0.1, -0.7, 0.1, 0.0, 0.1, 0.0]) * PS
    assert line_settling.settling_time(times, errors) == pytest.approx(2.5 * NS)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_in_any_order_and_sign(sign):
    times = np.array([2.0, 0.5, 1.5, 1.0]) * NS
    errors = sign * np.array([0.1, 4.0, 0.3, 0.9]) * PS
    assert line_settling.settling_time(times, errors) == pytest.approx(1.5 * NS)


def test_settling_time_not_reached():
    times = np.arange(1, 5) * NS
    errors = np.array([2.0, 1.0, 0.4, 0.6]) * PS
    assert line_settling.settling_time(times, errors) is None


def test_settling_time_needs_equal_lists():
    with pytest.raises(MeasurementError, match="3 edge times for 2 errors"):
        line_settling.settling_time([1 * NS, 2 * NS, 3 * NS], [0.0, 0.0])


def waves_with(rises, lags, vdd=0.7):
    """Tap 0 and tap 1 rising at each rise plus a lag, falling half a cycle later."""
    time = np.arange(0.0, 12 * NS, 1 * PS)
    taps = {}
    for tap in (0, 1):
        times, values = [0.0], [0.0]
        for rise, lag in zip(rises, lags):
            edge = rise + 50 * PS + tap * lag
            times += [edge - 5 * PS, edge + 5 * PS, edge + 1 * NS - 5 * PS, edge + 1 * NS + 5 * PS]
            values += [0.0, vdd, vdd, 0.0]
        times.append(time[-1])
        values.append(0.0)
        taps[f"v(tap{tap})"] = np.interp(time, times, values)
    return {"time": time, **taps}


def test_cycle_delays_are_eight_stages():
    rises = [1 * NS, 3 * NS, 5 * NS]
    waves = waves_with(rises, [100 * PS, 110 * PS, 105 * PS])
    delays = line_settling.cycle_delays(waves, rises, 2 * NS, 0.35)
    print(f"line delays {delays / NS} ns")
    assert delays == pytest.approx(np.array([800, 880, 840]) * PS, abs=0.1 * PS)


def test_cycle_delays_lost_edge_fails():
    rises = [1 * NS, 3 * NS]
    waves = waves_with(rises, [100 * PS, 110 * PS])
    waves["v(tap1)"][(waves["time"] > 3 * NS) & (waves["time"] < 4.5 * NS)] = 0.0
    with pytest.raises(MeasurementError, match="v\\(tap1\\) has 0 rising edges in the cycle at 3.000 ns"):
        line_settling.cycle_delays(waves, rises, 2 * NS, 0.35)
