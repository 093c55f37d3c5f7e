"""Combiner bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import comb_block  # noqa: E402
from model.measure import MeasurementError  # noqa: E402

PS = 1e-12
VDD = 0.7


def pulses(starts, widths, stop=1000 * PS, ramp=2 * PS):
    """Time axis and a pulse train on a 0.5 ps grid, one pulse of each width at each start."""
    time = np.arange(0.0, stop + PS / 4, PS / 2)
    points_time, points_level = [0.0], [0.0]
    for start, width in zip(starts, widths):
        points_time += [start - ramp / 2, start + ramp / 2, start + width - ramp / 2, start + width + ramp / 2]
        points_level += [0.0, VDD, VDD, 0.0]
    points_time.append(stop)
    points_level.append(0.0)
    return time, np.interp(time, points_time, points_level)


# Low time between pulses

def test_low_times_of_even_pulses():
    time, voltage = pulses([100 * PS, 225 * PS, 350 * PS, 475 * PS], [80 * PS] * 4)
    gaps = comb_block.low_times(time, voltage, VDD / 2, 0.0)
    print(f"low times {gaps / PS} ps")
    np.testing.assert_allclose(gaps, [45 * PS] * 3, atol=0.01 * PS)


@pytest.mark.parametrize("widths", [[80 * PS, 110 * PS, 80 * PS], [110 * PS, 80 * PS, 80 * PS]])
def test_low_times_least_in_either_order(widths):
    time, voltage = pulses([100 * PS, 225 * PS, 350 * PS], widths)
    least = comb_block.low_times(time, voltage, VDD / 2, 0.0).min()
    print(f"widths {np.array(widths) / PS} ps, least low time {least / PS:.2f} ps")
    assert least == pytest.approx(15 * PS, abs=0.01 * PS)


def test_low_times_skip_pulses_before_the_settling_time():
    time, voltage = pulses([100 * PS, 225 * PS, 350 * PS, 475 * PS], [120 * PS, 80 * PS, 80 * PS, 80 * PS])
    gaps = comb_block.low_times(time, voltage, VDD / 2, 250 * PS)
    print(f"low times after 250 ps {gaps / PS} ps")
    np.testing.assert_allclose(gaps, [45 * PS, 45 * PS], atol=0.01 * PS)


def test_low_times_fail_when_pulses_run_together():
    time, voltage = pulses([100 * PS], [800 * PS])
    print("one long pulse leaves no low time")
    with pytest.raises(MeasurementError, match="no complete low time"):
        comb_block.low_times(time, voltage, VDD / 2, 0.0)


def test_pulse_widths_of_two_pulses():
    time, voltage = pulses([100 * PS, 400 * PS], [60 * PS, 30 * PS])
    widths = comb_block.pulse_widths(time, voltage, VDD / 2, 0.0)
    print(f"widths {widths / PS} ps")
    np.testing.assert_allclose(widths, [60 * PS, 30 * PS], atol=0.01 * PS)


# Output periods

def test_output_periods_count_and_value():
    time, voltage = pulses(100 * PS + np.arange(7) * 125 * PS, [60 * PS] * 7)
    spans = comb_block.output_periods(time, voltage, VDD / 2, 0.0, True, 6)
    print(f"{len(spans)} periods of {spans.mean() / PS:.2f} ps")
    assert len(spans) == 6
    np.testing.assert_allclose(spans, 125 * PS, atol=0.01 * PS)


def test_output_periods_short_count_fails():
    time, voltage = pulses(100 * PS + np.arange(4) * 125 * PS, [60 * PS] * 4)
    print("three periods where six are expected")
    with pytest.raises(MeasurementError, match="3 output periods, at least 6 expected"):
        comb_block.output_periods(time, voltage, VDD / 2, 0.0, True, 6)


def test_output_periods_without_edges_fail():
    time, voltage = pulses([100 * PS], [60 * PS])
    print("no edge after the settling time")
    with pytest.raises(MeasurementError, match="0 output edges"):
        comb_block.output_periods(time, voltage, VDD / 2, 500 * PS, False, 6)
