"""Control window measurement tests"""

import numpy as np
import pytest

from model import rail
from model.measure import MeasurementError

NS = 1e-9
VDD = 0.7


def flag_wave(high_spans, stop=10 * NS, points=2001):
    """Flag at vdd inside each (begin, end) span and at 0 V elsewhere."""
    time = np.linspace(0.0, stop, points)
    values = np.zeros_like(time)
    for begin, end in high_spans:
        values[(time >= begin) & (time <= end)] = VDD
    return time, values


def window_sweep(low, high, vdd=VDD, step=0.005, width=0.004):
    """Window detector output over a rising control sweep, smooth crossings at low and high."""
    control = np.arange(0.0, vdd + step / 2, step)
    inside = 1 / (1 + np.exp(-(control - low) / width)) * 1 / (1 + np.exp((control - high) / width))
    return control, vdd * (1 - inside)


# Flagged cycles

def test_flagged_cycles_known_spans():
    print("flag high in cycles 3 and 5 of ten")
    time, values = flag_wave([(3.2 * NS, 3.6 * NS), (5.1 * NS, 5.3 * NS)])
    flags = rail.flagged_cycles(time, values, VDD / 2, np.arange(11) * NS)
    assert flags == [False, False, False, True, False, True, False, False, False, False]
    assert sum(flags) == 2


def test_flagged_cycles_narrow_glitch_counts():
    print("a glitch of one sample still flags its cycle")
    time = np.linspace(0.0, 4 * NS, 401)
    values = np.zeros_like(time)
    values[250] = VDD
    assert rail.flagged_cycles(time, values, VDD / 2, np.arange(5) * NS) == [False, False, True, False]


def test_flagged_cycles_low_flag_never_counts():
    print("a flag just under the level counts nothing")
    time = np.linspace(0.0, 4 * NS, 401)
    values = np.full_like(time, VDD / 2 - 1e-3)
    assert sum(rail.flagged_cycles(time, values, VDD / 2, np.arange(5) * NS)) == 0


def test_flagged_cycles_inverted_flag_counts_every_cycle():
    print("a flag high everywhere but one span counts every cycle the span does not fill")
    time, values = flag_wave([(3.2 * NS, 3.6 * NS)])
    flags = rail.flagged_cycles(time, VDD - values, VDD / 2, np.arange(11) * NS)
    assert sum(flags) == 10


@pytest.mark.parametrize("boundaries", [[0.0], [2 * NS, 1 * NS, 3 * NS], [0.0, 11 * NS], [-1 * NS, 2 * NS]])
def test_flagged_cycles_bad_boundaries_fail(boundaries):
    print(f"bad boundaries {boundaries}")
    time, values = flag_wave([])
    with pytest.raises(MeasurementError):
        rail.flagged_cycles(time, values, VDD / 2, boundaries)


def test_flagged_cycles_garbled_input_fails():
    print("NaN and unequal lengths fail")
    time, values = flag_wave([])
    values[5] = np.nan
    with pytest.raises(MeasurementError):
        rail.flagged_cycles(time, values, VDD / 2, [0.0, NS])
    with pytest.raises(MeasurementError):
        rail.flagged_cycles(time[:-1], flag_wave([])[1], VDD / 2, [0.0, NS])
    with pytest.raises(MeasurementError):
        rail.flagged_cycles([], [], VDD / 2, [0.0, NS])


# Window thresholds

def test_window_thresholds_known_window():
    print("window 0.2 to 0.5 V")
    control, flag = window_sweep(0.2, 0.5)
    low, high = rail.window_thresholds(control, flag, VDD / 2)
    assert low == pytest.approx(0.2, abs=1e-3)
    assert high == pytest.approx(0.5, abs=1e-3)


def test_window_thresholds_unequal_window_keeps_order():
    print("window 0.12 to 0.61 V keeps low first")
    control, flag = window_sweep(0.12, 0.61)
    low, high = rail.window_thresholds(control, flag, VDD / 2)
    assert low == pytest.approx(0.12, abs=1e-3)
    assert high == pytest.approx(0.61, abs=1e-3)


def test_window_thresholds_inverted_flag_fails():
    print("a flag low outside the window and high inside fails")
    control, flag = window_sweep(0.2, 0.5)
    with pytest.raises(MeasurementError):
        rail.window_thresholds(control, VDD - flag, VDD / 2)


def test_window_thresholds_one_sided_fails():
    print("a flag that never rises again above the window fails")
    control, flag = window_sweep(0.2, 0.9)
    with pytest.raises(MeasurementError):
        rail.window_thresholds(control, flag, VDD / 2)


def test_window_thresholds_garbled_fails():
    print("NaN, a falling sweep and too few points fail")
    control, flag = window_sweep(0.2, 0.5)
    broken = flag.copy()
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        rail.window_thresholds(control, broken, VDD / 2)
    with pytest.raises(MeasurementError):
        rail.window_thresholds(control[::-1], flag[::-1], VDD / 2)
    with pytest.raises(MeasurementError):
        rail.window_thresholds([0.1], [VDD], VDD / 2)


# Window error

def test_window_error_picks_larger_side_both_orders():
    print("the larger of the two distances, whichever side it is on")
    assert rail.window_error((0.21, 0.47), (0.2, 0.5)) == pytest.approx(0.03)
    assert rail.window_error((0.17, 0.49), (0.2, 0.5)) == pytest.approx(0.03)
    assert rail.window_error((0.2, 0.5), (0.2, 0.5)) == pytest.approx(0.0)


def test_window_error_swapped_window_fails():
    print("a window given high first fails")
    with pytest.raises(MeasurementError):
        rail.window_error((0.5, 0.2), (0.2, 0.5))
    with pytest.raises(MeasurementError):
        rail.window_error((0.2, 0.5), (0.5, 0.2))


# Longest run

def test_longest_run():
    print("runs of 3 and 5")
    assert rail.longest_run([True] * 3 + [False] + [True] * 5 + [False]) == 5
    assert rail.longest_run([False, False]) == 0
    assert rail.longest_run([]) == 0


# Sampled flags

def test_sample_flags_known_readings():
    print("flag high from 3.5 ns read at 1, 3, 4 and 6 ns")
    time, values = flag_wave([(3.5 * NS, 10 * NS)])
    assert rail.sample_flags(time, values, VDD / 2, [1 * NS, 3 * NS, 4 * NS, 6 * NS]) == [False, False, True, True]


def test_sample_flags_inverted_flag_reads_opposite():
    print("the same flag inverted reads the opposite at every instant")
    time, values = flag_wave([(3.5 * NS, 10 * NS)])
    assert rail.sample_flags(time, VDD - values, VDD / 2, [1 * NS, 4 * NS]) == [True, False]


def test_sample_flags_between_samples_interpolates():
    print("a ramp from 0 to vdd over 1 ns reads high only past its middle")
    time = np.array([0.0, 1 * NS])
    values = np.array([0.0, VDD])
    assert rail.sample_flags(time, values, VDD / 2, [0.4 * NS, 0.6 * NS]) == [False, True]


@pytest.mark.parametrize("instants", [[-1 * NS, 2 * NS], [2 * NS, 11 * NS], [3 * NS, 2 * NS], [], [float("nan")]])
def test_sample_flags_bad_instants_fail(instants):
    print(f"instants {instants} fail")
    time, values = flag_wave([(3.5 * NS, 10 * NS)])
    with pytest.raises(MeasurementError):
        rail.sample_flags(time, values, VDD / 2, instants)


def test_sample_flags_garbled_wave_fails():
    print("a flag with a NaN or fewer points than time fails")
    time, values = flag_wave([(3.5 * NS, 10 * NS)])
    values[5] = np.nan
    with pytest.raises(MeasurementError):
        rail.sample_flags(time, values, VDD / 2, [1 * NS])
    with pytest.raises(MeasurementError):
        rail.sample_flags(time, values[:-3], VDD / 2, [1 * NS])


# First run

def test_first_run_known_run():
    print("first high at reading 2, then high through reading 4: two whole cycles")
    assert rail.first_run([False, False, True, True, True, False, True, True, True, True]) == (2, 2)


def test_first_run_to_the_end():
    print("high from reading 3 to the last of 20 readings: 16 whole cycles")
    assert rail.first_run([False] * 3 + [True] * 17) == (3, 16)


def test_first_run_break_ends_the_run():
    print("a break one reading long ends the run, a later longer run does not count")
    flags = [False] + [True] * 10 + [False] + [True] * 30
    assert rail.first_run(flags) == (1, 9)


def test_first_run_never_high():
    print("no high reading gives no first reading and no cycles")
    assert rail.first_run([False] * 8) == (None, 0)
    assert rail.first_run([]) == (None, 0)


def test_first_run_single_reading_lasts_nothing():
    print("one high reading alone lasts no whole cycle")
    assert rail.first_run([False, True, False]) == (1, 0)
