"""Jitter measurement tests"""

import numpy as np
import pytest

from model import jitter
from model.measure import MeasurementError

PS = 1e-12
PERIOD = 1000 * PS
STAGE = PERIOD / 8


def line_edges(cycles=6, first=100 * PS, spacing=None, line=PERIOD):
    """Rising edges of taps 0 to 8, tap 0 launched once a period, tap 8 one line delay later."""
    spacing = np.full(8, line / 8) if spacing is None else np.asarray(spacing)
    offsets = np.concatenate([[0.0], np.cumsum(spacing)])
    return [first + np.arange(cycles) * PERIOD + offset for offset in offsets]


def output_path(edges, delay=90 * PS, start_high=False):
    """Merged pulses, divider and clk_out edges made by tap edges 0 to 7, each later by a fixed share."""
    taps = np.sort(np.concatenate(edges[:8]))
    merged = taps + 0.4 * delay
    divided = merged + 0.3 * delay
    output = taps + delay
    rising = output[1::2] if start_high else output[0::2]
    falling = output[0::2] if start_high else output[1::2]
    return merged, divided, output, rising, falling


def clock_wave(rising, falling, step=1 * PS, ramp=10 * PS, stop=None):
    """Waveform of clk_out from its edges, ramps centred on each edge."""
    toggles = np.sort(np.concatenate([rising, falling]))
    stop = stop if stop is not None else toggles[-1] + 200 * PS
    time = np.arange(0.0, stop, step)
    level = 0.0 if rising[0] < falling[0] else 0.7
    points_time, points_voltage = [0.0], [level]
    for toggle in toggles:
        points_time += [toggle - ramp / 2, toggle + ramp / 2]
        points_voltage += [level, 0.7 - level]
        level = 0.7 - level
    return time, np.interp(time, points_time, points_voltage)


# Line edges

def test_line_cycles_reads_closing_error_of_a_short_line():
    print("line 3 ps short: closing error +3 ps a cycle")
    chains = jitter.line_cycles(line_edges(line=PERIOD - 3 * PS), 0.0, 4, PERIOD)
    assert chains.shape == (4, 10)
    assert np.allclose(jitter.closing_errors(chains) / PS, 3)


def test_closing_error_sign_of_a_long_line():
    print("line 2 ps long: closing error -2 ps")
    chains = jitter.line_cycles(line_edges(line=PERIOD + 2 * PS), 0.0, 4, PERIOD)
    assert np.allclose(jitter.closing_errors(chains) / PS, -2)


def test_tap_spacings_sum_to_the_period():
    spacing = STAGE + np.array([1, -1, 2, 0, 0, -2, 1, 0]) * PS
    chains = jitter.line_cycles(line_edges(spacing=spacing[:8]), 0.0, 3, PERIOD)
    found = jitter.tap_spacings(chains)
    assert np.allclose(found.sum(axis=1) / PS, 1000)
    assert np.allclose(found[:, :7] / PS, spacing[:7] / PS)


def test_swapped_tap_edge_fails():
    print("taps 3 and 4 swapped in one cycle must fail")
    edges = line_edges()
    edges[3][2], edges[4][2] = edges[4][2], edges[3][2]
    with pytest.raises(MeasurementError):
        jitter.line_cycles(edges, 0.0, 4, PERIOD)


def test_missing_tap_edge_fails():
    edges = line_edges()
    edges[5] = np.delete(edges[5], 2)
    with pytest.raises(MeasurementError):
        jitter.line_cycles(edges, 0.0, 5, PERIOD)


def test_truncated_line_fails():
    print("a run that ends before the fourth measured cycle must fail")
    edges = line_edges(cycles=6)
    cut = [tap[tap < 3.5 * PERIOD] for tap in edges]
    with pytest.raises(MeasurementError, match="truncated"):
        jitter.line_cycles(cut, 0.0, 4, PERIOD)


# Output periods

def test_output_period_error_of_known_sign():
    print("tap 7 to tap 0 gap 6 ps long: closing period 5.14 ps over the mean, pk-pk 6.86 ps")
    spacing = np.full(8, STAGE)
    spacing[:7] -= 6 * PS / 7
    edges = line_edges(cycles=8, spacing=spacing)
    chains = jitter.line_cycles(edges, 0.0, 6, PERIOD)
    merged, divided, output, rising, falling = output_path(edges)
    made = jitter.output_edges(chains, merged, divided, output, PERIOD)
    time, voltage = clock_wave(rising, falling)
    window = jitter.output_window(time, voltage, 0.35, chains[0, 0], 4, PERIOD)
    periods = jitter.output_periods(window, PERIOD)
    for direction in ("rise", "fall"):
        assert len(periods[direction]) == 16
        closing = jitter.closing_periods(window[direction], made)
        excess = np.mean(closing) - np.mean(periods[direction])
        # Closing period holds the long gap and one short one, and the mean period is a quarter cycle.
        assert np.isclose(excess / PS, 6 - 6 / 7, atol=0.05)
        assert np.isclose(np.ptp(periods[direction]) / PS, 6 + 6 / 7, atol=0.05)


def test_output_periods_both_divider_states():
    edges = line_edges(cycles=8)
    chains = jitter.line_cycles(edges, 0.0, 6, PERIOD)
    for start_high in (False, True):
        _, _, _, rising, falling = output_path(edges, start_high=start_high)
        time, voltage = clock_wave(rising, falling)
        window = jitter.output_window(time, voltage, 0.35, chains[0, 0], 4, PERIOD)
        periods = jitter.output_periods(window, PERIOD)
        assert np.allclose(periods["rise"], PERIOD / 4, atol=0.05 * PS)
        assert np.allclose(periods["fall"], PERIOD / 4, atol=0.05 * PS)


def test_truncated_output_fails():
    print("a clk_out waveform that ends inside the window must fail")
    edges = line_edges(cycles=8)
    chains = jitter.line_cycles(edges, 0.0, 6, PERIOD)
    _, _, _, rising, falling = output_path(edges)
    time, voltage = clock_wave(rising, falling, stop=chains[0, 0] + 3 * PERIOD)
    with pytest.raises(MeasurementError, match="truncated"):
        jitter.output_window(time, voltage, 0.35, chains[0, 0], 4, PERIOD)


def test_lost_output_edge_fails():
    edges = line_edges(cycles=8)
    chains = jitter.line_cycles(edges, 0.0, 6, PERIOD)
    _, _, _, rising, falling = output_path(edges)
    rising, falling = np.delete(rising, 6), np.delete(falling, 6)
    time, voltage = clock_wave(rising, falling)
    with pytest.raises(MeasurementError):
        window = jitter.output_window(time, voltage, 0.35, chains[0, 0], 4, PERIOD)
        jitter.output_periods(window, PERIOD)


def test_output_path_too_slow_fails():
    edges = line_edges(cycles=8)
    chains = jitter.line_cycles(edges, 0.0, 6, PERIOD)
    merged, divided, output, _, _ = output_path(edges)
    with pytest.raises(MeasurementError):
        jitter.output_edges(chains, merged, divided + STAGE, output + STAGE, PERIOD)


def test_one_cycle_holds_the_closing_period_through_the_following_launch():
    print("one measured cycle, tap 7 to tap 0 gap 6 ps long: closing period 5.14 ps over the mean on both edges")
    spacing = np.full(8, STAGE)
    spacing[:7] -= 6 * PS / 7
    edges = line_edges(cycles=8, spacing=spacing)
    chains = jitter.line_cycles(edges, 0.0, 1, PERIOD)
    merged, divided, output, rising, falling = output_path(edges)
    made = jitter.output_edges(chains, merged, divided, output, PERIOD)
    following = jitter.made_edges(jitter.following_launch(edges, chains, PERIOD), merged, divided, output, PERIOD)
    starts = np.vstack([made[:, :2], following[None, :]])
    time, voltage = clock_wave(rising, falling)
    window = jitter.output_window(time, voltage, 0.35, chains[0, 0], 1, PERIOD)
    periods = jitter.output_periods(window, PERIOD)
    for direction in ("rise", "fall"):
        assert len(periods[direction]) == 4
        closing = jitter.closing_periods(window[direction], starts)
        assert len(closing) == 1
        assert np.isclose((closing[0] - np.mean(periods[direction])) / PS, 6 - 6 / 7, atol=0.05)


def test_following_launch_gives_tap0_then_tap1():
    edges = line_edges(cycles=4)
    chains = jitter.line_cycles(edges, 0.0, 2, PERIOD)
    found = jitter.following_launch(edges, chains, PERIOD)
    assert np.allclose(found, [edges[0][2], edges[1][2]])
    assert found[1] - found[0] > 0


def test_following_launch_without_tap1_fails():
    edges = line_edges(cycles=4)
    chains = jitter.line_cycles(edges, 0.0, 2, PERIOD)
    edges[1] = edges[1][:2]
    with pytest.raises(MeasurementError, match="tap 1"):
        jitter.following_launch(edges, chains, PERIOD)


# Held control

def test_held_control_known_value_and_a_moving_control_fails():
    time = np.linspace(0, 10e-9, 1001)
    still = 0.3280 + 1e-6 * np.sin(time / 1e-9)
    assert np.isclose(jitter.held_control(time, still, 5e-9, 9e-9, 20e-6), 0.3280, atol=2e-6)
    moving = 0.3280 + 5e-3 * time / 10e-9
    with pytest.raises(MeasurementError, match="moved"):
        jitter.held_control(time, moving, 5e-9, 9e-9, 20e-6)


def test_held_control_garbled_or_truncated_fails():
    time = np.linspace(0, 10e-9, 101)
    control = np.full(101, 0.33)
    control[60] = float("nan")
    with pytest.raises(MeasurementError, match="not a number"):
        jitter.held_control(time, control, 5e-9, 9e-9, 20e-6)
    with pytest.raises(MeasurementError, match="truncated"):
        jitter.held_control(time, np.full(101, 0.33), 11e-9, 12e-9, 20e-6)


# Null loop

SLOPE = 2.0 * PS / 1e-3


def test_start_offset_known_answer_and_sign():
    print("first launch +20.4 ps, settled +0.3 ps after a 10 mV step down at 2 ps/mV: offset +0.1 ps")
    assert np.isclose(jitter.start_offset(20.4 * PS, 0.3 * PS, -10e-3, SLOPE) / PS, 0.1)
    assert np.isclose(jitter.start_offset(-19.6 * PS, 0.3 * PS, 10e-3, SLOPE) / PS, 0.1)
    with pytest.raises(MeasurementError, match="wrong sign"):
        jitter.start_offset(20.4 * PS, 0.3 * PS, -10e-3, -SLOPE)


def test_loop_slope_known_answer_and_factor_of_two_fails():
    assert np.isclose(jitter.loop_slope(20.4 * PS, 0.3 * PS, -10e-3, 0.1 * PS, SLOPE), SLOPE)
    print("a step twice too small reads a gain of 4 ps/mV against a guess of 1.5 ps/mV and must fail")
    with pytest.raises(MeasurementError, match="factor of two"):
        jitter.loop_slope(20.4 * PS, 0.3 * PS, -5e-3, 0.1 * PS, 1.5 * PS / 1e-3)
    with pytest.raises(MeasurementError):
        jitter.loop_slope(20.4 * PS, 0.3 * PS, 0.0, 0.1 * PS, SLOPE)


def test_loop_setting_and_share_round_trip():
    print("a loop that integrates 0.94 of the gap, set from that share, steps the line to zero")
    loop = jitter.loop_setting(SLOPE, 0.94, -0.4 * PS)
    first = 12.0 * PS
    settled_at_start = first - (-0.4 * PS)
    moved = loop["rate"] * (loop["target"] - 0.94 * first)
    assert np.isclose(settled_at_start + SLOPE * moved, 0.0, atol=1e-6 * PS)
    assert np.isclose(jitter.loop_share(first, moved, loop), 0.94)


def test_loop_share_wrong_sign_or_garbled_fails():
    loop = jitter.loop_setting(SLOPE, 1.0, 0.0)
    with pytest.raises(MeasurementError, match="outside"):
        jitter.loop_share(12.0 * PS, +6e-3, loop)
    with pytest.raises(MeasurementError, match="not a number"):
        jitter.loop_share(float("nan"), -6e-3, loop)
    with pytest.raises(MeasurementError):
        jitter.loop_setting(-SLOPE, 1.0, 0.0)


# Null search

def test_null_step_from_the_slope_guess():
    print("line 3 ps short at 0.300 V with 1.7 ps/mV: next control 0.300 - 3/1700 V")
    following = jitter.null_step([(0.300, 3 * PS, 1.7 * PS / 1e-3)], 0.5 * PS, 0.2, 0.5)
    assert np.isclose(following, 0.300 - 3 / 1700)


def test_null_step_secant_and_stop():
    points = [(0.300, 3 * PS, 1 * PS / 1e-3), (0.299, 1.2 * PS, 1 * PS / 1e-3)]
    following = jitter.null_step(points, 0.5 * PS, 0.2, 0.5)
    assert np.isclose(following, 0.299 - 1.2 / 1800)
    assert jitter.null_step(points + [(following, 0.3 * PS, 0.0)], 0.5 * PS, 0.2, 0.5) is None


def test_null_step_wrong_gain_sign_fails():
    points = [(0.300, 3 * PS, 0.0), (0.301, 2 * PS, 0.0)]
    with pytest.raises(MeasurementError, match="wrong sign"):
        jitter.null_step(points, 0.5 * PS, 0.2, 0.5)


def test_null_step_outside_window_fails():
    with pytest.raises(MeasurementError, match="outside"):
        jitter.null_step([(0.21, 40 * PS, 1 * PS / 1e-3)], 0.5 * PS, 0.2, 0.5)


# Worst sample

def test_worst_sample_in_both_orders():
    print("worst of unequal samples, in both orders")
    samples = [{"seed": 1, "pp": 4.0 * PS}, {"seed": 2, "pp": 9.5 * PS}, {"seed": 3, "pp": 7.0 * PS}]
    assert jitter.worst_sample(samples, "pp")["seed"] == 2
    assert jitter.worst_sample(list(reversed(samples)), "pp")["seed"] == 2


def test_worst_sample_empty_or_not_a_number_fails():
    with pytest.raises(MeasurementError):
        jitter.worst_sample([], "pp")
    with pytest.raises(MeasurementError):
        jitter.worst_sample([{"seed": 1, "pp": float("nan")}], "pp")


# Fin count

def test_fin_count():
    words = "Nn1 a b c d nmos_rvt nfin=12 l=20n".split()
    assert jitter.fin_count(words, "cell") == 12
    with pytest.raises(MeasurementError):
        jitter.fin_count("Nn1 a b c d nmos_rvt l=20n".split(), "cell")
    with pytest.raises(MeasurementError):
        jitter.fin_count("Nn1 a b c d nmos_rvt nfin=2 delvtrand=1m".split(), "cell")
