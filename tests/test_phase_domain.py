"""Phase-domain model tests"""

import math

import numpy as np
import pytest

from model import phase_domain
from model.phase_domain import (BANDS, SILENT_WORD, Parameters, Plant, Sequence, detector_word,
                                reads_one_period, reads_short)

NS = 1e-9
PS = 1e-12
DUTIES = (0.4, 0.5, 0.6)
LINES = np.round(np.arange(30, 851) / 100, 2)


def held_line(ratio, period=1 * NS, swallow_ratio=None):
    """Parameters whose line spans ratio periods in every band and at every control, with no pump."""
    nominal = Parameters.nominal("tt")
    delays = np.full((BANDS, len(nominal.controls)), ratio * period)
    zero = np.zeros_like(nominal.pump_controls)
    return nominal.copy(delays=delays, pump_up_current=zero, pump_down_current=zero,
                        swallow_ratio=swallow_ratio)


def one_period_lines(duty):
    return [ratio for ratio in LINES if reads_one_period(detector_word(ratio * NS, NS, duty)[0])]


# Decode

@pytest.mark.parametrize("duty, first", [(0.4, 0.80), (0.5, 0.67), (0.6, 0.54)])
def test_one_period_word_spans_one_interval(duty, first):
    print(f"decoding lines of 0.30 to 8.50 periods at {duty:.0%} duty")
    found = one_period_lines(duty)
    expected = [ratio for ratio in LINES if first <= ratio <= 1.14]
    assert found == expected


@pytest.mark.parametrize("duty", DUTIES)
def test_one_period_word_never_above_one_period(duty):
    print(f"checking 1.15 to 8.50 periods at {duty:.0%} duty")
    wrong = [ratio for ratio in one_period_lines(duty) if ratio >= 1.15]
    assert wrong == []


def test_one_period_covers_the_band_of_the_plan():
    print("checking 0.81 to 1.14 periods at every duty")
    for duty in DUTIES:
        lines = one_period_lines(duty)
        assert all(ratio in lines for ratio in LINES if 0.81 <= ratio <= 1.14)


def test_word_at_one_period():
    bits, early = detector_word(0.99 * NS, NS, 0.5)
    assert bits == (0, 0, 0, 1, 1, 1)
    assert early == 1
    bits, early = detector_word(1.01 * NS, NS, 0.5)
    assert bits == (0, 0, 0, 1, 1, 1)
    assert early == 0


def test_word_at_three_periods_is_rejected():
    # Taps 1, 3, 5 and 7 alone read one period near three periods.
    bits, _ = detector_word(3.0 * NS, NS, 0.5)
    tap1, tap2, tap3, tap5, tap6, tap7 = bits
    assert (tap1, tap3, tap5, tap7) == (0, 0, 1, 1)
    assert not reads_one_period(bits)


def test_one_period_rule_on_single_taps():
    good = (0, 0, 0, 1, 1, 1)
    assert reads_one_period(good)
    assert reads_one_period((0, 0, 1, 1, 1, 1))
    assert reads_one_period((0, 0, 0, 0, 1, 1))
    assert not reads_one_period((0, 0, 1, 0, 1, 1))
    for index in (0, 1, 4, 5):
        flipped = list(good)
        flipped[index] ^= 1
        assert not reads_one_period(tuple(flipped))


@pytest.mark.parametrize("duty", DUTIES)
def test_short_and_long_from_the_word(duty):
    print(f"checking short and long from {1 - duty:.2f} to two periods at {duty:.0%} duty")
    for ratio in np.round(np.arange(30, 200) / 100, 2):
        if ratio == 1.0 or ratio <= 1 - duty:
            continue
        assert reads_short(*detector_word(ratio * NS, NS, duty)) == (ratio < 1.0), ratio


def test_no_delay_reads_long():
    word = detector_word(0.3 * NS, NS, 0.5)
    assert word == ((0, 0, 0, 0, 0, 0), 0)
    assert not reads_short(*word)


def test_silent_line_reads_long():
    # At 40 % duty the 400 ps high pulse is narrower than a 240 ps stage at half strength.
    assert phase_domain.line_silent(1.92 * NS, NS, 0.4, 0.5)
    assert not phase_domain.line_silent(1.5 * NS, NS, 0.4, 0.5)
    word = detector_word(1.92 * NS, NS, 0.4, swallow_ratio=0.5)
    assert word == SILENT_WORD
    assert not reads_short(*word)
    assert not reads_one_period(word[0])


def test_swallow_pair_tells_high_from_low_pulse():
    print("a 250 ps stage against a 400 ps high pulse and a 600 ps low pulse")
    # Only the high pulse is too narrow at 40 % duty, only the low pulse at 60 % duty.
    assert phase_domain.line_silent(2.0 * NS, NS, 0.4, (0.6, 0.9))
    assert not phase_domain.line_silent(2.0 * NS, NS, 0.4, (0.7, 0.6))
    assert not phase_domain.line_silent(2.0 * NS, NS, 0.6, (0.6, 0.7))
    assert phase_domain.line_silent(2.0 * NS, NS, 0.6, (0.7, 0.6))
    # One figure for both pulses keeps the narrower-pulse rule
    assert phase_domain.line_silent(2.0 * NS, NS, 0.6, 0.6) == phase_domain.line_silent(2.0 * NS, NS, 0.4, 0.6)


def test_measured_swallow_table_per_band():
    params = held_line(1.7)
    table = np.full((BANDS, 2), np.nan)
    table[3] = (0.7, 0.7)
    params = params.copy(swallow_table=table, swallow_ratio=0.5)
    assert params.swallow(3) == (0.7, 0.7)
    assert params.swallow(4) == 0.5
    # A stage of 0.2125 periods passes a 0.4 period pulse at 0.7, not at the typed-in 0.5.
    plant = Plant(params, 1.0e9, 0.4, 0.0)
    plant.band = 3
    plant.step()
    assert not plant.silent
    plant.band = 4
    plant.step()
    assert plant.silent
    with pytest.raises(ValueError):
        params.copy(swallow_table=np.zeros((BANDS, 3)))
    with pytest.raises(ValueError):
        params.copy(swallow_table=-np.ones((BANDS, 2)))


@pytest.mark.parametrize("delay, period, duty", [(0, NS, 0.5), (NS, 0, 0.5), (NS, NS, 0.0), (NS, NS, 1.0),
                                                 (float("nan"), NS, 0.5)])
def test_word_rejects_bad_input(delay, period, duty):
    with pytest.raises(ValueError):
        detector_word(delay, period, duty)


# Parameters

def test_nominal_corners():
    for corner in ("tt", "ss", "ff"):
        params = Parameters.nominal(corner)
        for freq in (0.75e9, 1.0e9):
            band, vctrl = params.lock_points(freq)
            low, high = params.window
            print(f"{corner} {freq / 1e9:.2f} GHz band {band} vctrl {vctrl:.3f} V")
            assert low <= vctrl <= high
            assert params.line_delay(band, vctrl) == pytest.approx(1 / freq, rel=1e-6)
    with pytest.raises(ValueError):
        Parameters.nominal("nokit")


def test_search_keeps_slowest_short_band():
    params = Parameters.nominal("tt")
    for freq in np.linspace(0.75e9, 1.0e9, 11):
        short = [band for band in range(BANDS) if params.line_delay(band, params.preset_mid_level) < 1 / freq]
        assert params.search_band(freq) == max(short)


def test_gain_is_kdl_times_current_over_capacitance():
    params = Parameters.nominal("tt")
    band, vctrl = params.lock_points(1.0e9)
    step = 1e-4
    kdl = (params.line_delay(band, vctrl - step) - params.line_delay(band, vctrl + step)) / (2 * step)
    expected = kdl * params.pump_current(vctrl) / params.capacitance
    assert kdl > 0
    assert params.gain(1.0e9, band, vctrl) == pytest.approx(expected, rel=1e-3)
    doubled = params.copy(capacitance=2 * params.capacitance)
    assert doubled.gain(1.0e9, band, vctrl) == pytest.approx(expected / 2, rel=1e-3)


def test_bad_tables_fail():
    params = Parameters.nominal("tt")
    with pytest.raises(ValueError):
        params.copy(delays=params.delays[:8])
    with pytest.raises(ValueError):
        params.copy(delays=-params.delays)
    with pytest.raises(ValueError):
        params.copy(controls=params.controls[::-1])


# Plant

def settle(params, freq, duty, vctrl, cycles):
    band, _ = params.lock_points(freq)
    plant = Plant(params, freq, duty, vctrl)
    plant.band = band
    plant.pd_en = 1
    errors, controls = [], []
    for _ in range(cycles):
        plant.step()
        errors.append(plant.phase_error)
        controls.append(plant.vctrl)
    return plant, np.array(errors), np.array(controls)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_settling_matches_gain(corner):
    params = Parameters.nominal(corner)
    band, vctrl = params.lock_points(1.0e9)
    expected = params.gain(1.0e9, band, vctrl)
    plant, errors, _ = settle(params, 1.0e9, 0.5, vctrl + 0.01, 60)
    ratios = (errors[4:14] - errors[-1]) / (errors[3:13] - errors[-1])
    measured = 1 - np.median(ratios)
    print(f"{corner}: gain {measured:.4f} from settling, {expected:.4f} from Kdl·Icp/C")
    assert measured == pytest.approx(expected, rel=0.05)
    assert abs(errors[-1]) < 1 * PS


def test_correction_sign():
    params = Parameters.nominal("tt")
    band, vctrl = params.lock_points(1.0e9)
    _, errors, controls = settle(params, 1.0e9, 0.5, vctrl + 0.02, 3)
    assert errors[0] > 0 and controls[-1] < vctrl + 0.02
    _, errors, controls = settle(params, 1.0e9, 0.5, vctrl - 0.02, 3)
    assert errors[0] < 0 and controls[-1] > vctrl - 0.02


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("freq, duty", [(1.0e9, 0.4), (0.75e9, 0.6)])
def test_rails_lock_to_one_period(corner, freq, duty):
    # Every pulse passes here. A swallowed pulse at the slow rail is the next test.
    params = Parameters.nominal(corner).copy(swallow_ratio=None)
    for rail in (0.0, params.vdd):
        plant, errors, _ = settle(params, freq, duty, rail, 300)
        ratio = plant.delay * freq
        print(f"{corner} {freq / 1e9:.2f} GHz from {rail:.3f} V: line {ratio:.4f} periods")
        assert ratio == pytest.approx(1.0, abs=0.005)
        assert np.abs(errors[-20:]).max() < 5 * PS


def test_silent_line_never_releases_the_pfd():
    # With no tap 4 edge the retimed enable never releases the PFD, so the pump stays off.
    params = held_line(1.7, swallow_ratio=0.5)
    plant = Plant(params, 1.0e9, 0.4, 0.0)
    plant.pd_en = 1
    for _ in range(20):
        plant.step()
        assert plant.silent
        assert (plant.bits, plant.early) == SILENT_WORD
        assert not plant.released and plant.up_time == 0 and plant.dn_time == 0


def pulse_times(params, cycles):
    """Up and dn time of each of the first cycles after enable."""
    plant = Plant(params, 1.0e9, 0.5, 0.35)
    plant.pd_en = 1
    times = []
    for _ in range(cycles):
        plant.step()
        times.append((plant.up_time, plant.dn_time))
    return np.array(times)


def test_first_pair_after_enable():
    # A line of 1.5 periods is long, so the first pulse after enable must be up, for 0.5 ns.
    long_line = held_line(1.5)
    reset = long_line.reset_width
    expected = [(0, 0), (0.5 * NS + reset, reset)]
    assert pulse_times(long_line, 2) == pytest.approx(np.array(expected), abs=1 * PS)

    # A line of 0.6 periods is short, so the first pulse must be dn, for 0.4 ns.
    short_line = held_line(0.6)
    expected = [(0, 0.4 * NS), (reset, reset + 0.4 * NS)]
    assert pulse_times(short_line, 2) == pytest.approx(np.array(expected), abs=1 * PS)


@pytest.mark.parametrize("ratio, long_pulse", [(1.1, True), (0.85, True), (1.0, False), (1.03, False)])
def test_long_pulse_flag(ratio, long_pulse):
    params = held_line(ratio).copy(reset_width=66 * PS)
    plant = Plant(params, 1.0e9, 0.5, 0.35)
    plant.pd_en = 1
    flags = [plant.step().up_long for _ in range(6)]
    assert flags[-1] == long_pulse


def test_outside_window():
    params = Parameters.nominal("tt")
    assert Plant(params, 1.0e9, 0.5, 0.1).outside
    assert Plant(params, 1.0e9, 0.5, 0.55).outside
    assert not Plant(params, 1.0e9, 0.5, 0.35).outside


def test_reference_stop_and_enable_low():
    params = Parameters.nominal("tt")
    band, vctrl = params.lock_points(1.0e9)
    plant = Plant(params, 1.0e9, 0.5, vctrl + 0.05)
    plant.band = band
    plant.pd_en = 1
    plant.step()
    plant.step()

    # Stop with dn high, so the pump keeps running
    assert plant.dn == 1 and plant.up == 0
    plant.stop_reference(0)
    before = plant.vctrl
    plant.step()
    assert not plant.reference_running
    assert plant.dn and plant.vctrl < before

    # Enable low clears the PFD at once
    plant.pd_en = 0
    plant.step()
    held = plant.vctrl
    plant.step()
    assert plant.up == 0 and plant.dn == 0
    assert plant.vctrl == held

    # Restart at the other end and lock again
    plant.start_reference(0.75e9, 0.6)
    plant.band = params.search_band(0.75e9)
    plant.pd_en = 1
    for _ in range(300):
        plant.step()
    assert plant.delay * 0.75e9 == pytest.approx(1.0, abs=0.005)


# Logic rules around the model

def run_sequence(params, freq, duty, vctrl, cycles):
    plant = Plant(params, freq, duty, vctrl)
    sequence = Sequence(plant)
    for _ in range(cycles):
        sequence.tick()
    return sequence


@pytest.mark.parametrize("ratio", [2.0, 3.0, 5.0, 7.0])
@pytest.mark.parametrize("duty", DUTIES)
def test_held_lines_never_lock(ratio, duty):
    print(f"line held at {ratio} periods, {duty:.0%} duty")
    for swallow in (None, 0.5):
        sequence = run_sequence(held_line(ratio, swallow_ratio=swallow), 1.0e9, duty, 0.35, 120)
        assert sequence.lock_cycle is None


@pytest.mark.parametrize("duty", DUTIES)
def test_held_line_at_one_period_locks(duty):
    sequence = run_sequence(held_line(1.0), 1.0e9, duty, 0.35, 120)
    assert sequence.lock_cycle is not None


def test_sequence_latency():
    # The logic's latencies, counted in logic clock edges from reset release: two for the reset
    # synchroniser, two for the enable synchroniser, one to leave idle, three of mid preset, four
    # search steps of three, four of fast preset, then lock 17 edges after the PFD enable at the
    # earliest, because the lock count runs from the enable and arming ends after 16.
    params = Parameters.nominal("ff")
    sequence = run_sequence(params, 0.75e9, 0.5, 0.0, 60)
    print(f"events {sequence.events}")
    assert sequence.pd_enable_cycle == 2 + 2 + 1 + 3 + 12 + 4
    assert sequence.lock_cycle == sequence.pd_enable_cycle + 17
    assert sequence.plant.band == params.search_band(0.75e9)
    assert sequence.lock_time() == pytest.approx(41 * 8 / 0.75e9 + 2 / 25e6)


def test_search_ending_at_code_zero_confirms():
    params = held_line(1.5)
    sequence = run_sequence(params, 1.0e9, 0.5, 0.35, 30)
    print(f"events {sequence.events}")
    assert sequence.plant.band == 0
    assert sequence.pd_enable_cycle == 2 + 2 + 1 + 3 + 15 + 4
    assert sequence.outward


def armed_run(params, freq=1.0e9):
    plant = Plant(params, freq, 0.5, 0.0)
    sequence = Sequence(plant)
    while not (sequence.state == "run" and sequence.armed):
        sequence.tick()
    return plant, sequence


def test_failed_start_repeats_start():
    params = Parameters.nominal("tt")
    plant, sequence = armed_run(params)
    sequence.tick(wrong_word=True)
    assert sequence.state == "run"
    sequence.tick(wrong_word=True)
    assert sequence.state == "preset_fast"
    assert sequence.events[-1][1] == "failed start"
    assert plant.pd_en == 0 and plant.preset_fast == 1
    for _ in range(60):
        sequence.tick()
    assert sequence.locked
    assert math.isclose(plant.delay, 1 * NS, rel_tol=0.005)


def test_second_failed_start_searches_again():
    params = Parameters.nominal("tt")
    plant, sequence = armed_run(params)
    for _ in range(2):
        sequence.tick(wrong_word=True)
        sequence.tick(wrong_word=True)
        while not (sequence.state == "run" and sequence.armed) and sequence.state != "preset_mid":
            sequence.tick()
    print(f"events {sequence.events}")
    assert sequence.state == "preset_mid"
    assert sequence.failed_starts == 2 and sequence.searches == 1
    assert plant.preset_mid == 1 and plant.pd_en == 0


def test_lock_count_needs_the_window():
    # A line held at one period with the control outside the window never locks.
    params = held_line(1.0)
    plant = Plant(params, 1.0e9, 0.5, 0.0)
    sequence = Sequence(plant)
    for _ in range(120):
        sequence.tick()
        if sequence.state == "run":
            plant.preset_mid = 0
            plant.vctrl = 0.05
    print(f"events {sequence.events}")
    assert sequence.lock_cycle is None
    assert any("outside" in reason or reason == "failed start" for _, reason in sequence.events)


# Noise

def test_white_and_flicker_fit():
    frequency = np.logspace(5, 10, 26)
    white, coefficient = phase_domain.white_and_flicker(frequency, 4e-24 + 2e-18 / frequency)
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert coefficient == pytest.approx(2e-18, rel=1e-6)


def rectangle(height, start, width):
    index = np.arange(41)
    offsets = start - width + index * width / 10
    values = np.where((index >= 10) & (index <= 20), height, 0.0)
    return np.column_stack([offsets, values])


def test_noise_from_sensitivity_known_answer():
    print("rectangular sensitivities against flat spectra")
    frequency = np.logspace(5, 10, 26)
    width = 100e-12
    sensitivity = {"mid": rectangle(1e4, 0.0, width), "out": rectangle(-2e4, 50e-12, width)}
    flat = np.full_like(frequency, 1.0)
    spectra = {"fall": {"stage": 4e-24 * flat, "bias": 9e-24 * flat},
               "rise": {"stage": 1e-24 * flat, "bias": 16e-24 * flat}}
    stage_white, flicker, bias_line, weights = phase_domain.noise_from_sensitivity(frequency, spectra, sensitivity)

    # Trapezoid edges add half a grid step of width
    step = width / 10
    square_mid, square_out = 1e8 * (width + step), 4e8 * (width + step)
    assert weights["mid"]["area"] == pytest.approx(1e4 * (width + step), rel=1e-9)
    assert weights["out"]["area"] == pytest.approx(-2e4 * (width + step), rel=1e-9)
    assert stage_white ** 2 == pytest.approx(square_mid * 4e-24 / 2 + square_out * 1e-24 / 2, rel=1e-6)
    assert flicker == pytest.approx(0.0, abs=1e-40)

    # Bias amplitudes add over both nodes and all eight stages
    amplitude = 1e4 * (width + step) * 3e-12 + 2e4 * (width + step) * 4e-12
    assert bias_line == pytest.approx((8 * amplitude) ** 2 * flat, rel=1e-6)


def test_random_jitter_scales_with_each_source():
    params = Parameters.nominal("tt")
    band, vctrl = params.lock_points(0.75e9)
    base = phase_domain.random_jitter(params, 0.75e9, band, vctrl)
    noise = params.noise
    louder = params.copy(noise=phase_domain.Noise(
        frequencies=noise.frequencies, stage_white_s=2 * noise.stage_white_s, line_flicker_s2=noise.line_flicker_s2,
        bias_line_s2=4 * noise.bias_line_s2, pump_up_a2=noise.pump_up_a2, pump_down_a2=noise.pump_down_a2))
    scaled = phase_domain.random_jitter(louder, 0.75e9, band, vctrl)
    print({name: f"{value * 1e12:.3f} ps" for name, value in base.items()})
    assert scaled["stage white"] == pytest.approx(2 * base["stage white"], rel=1e-6)
    assert scaled["bias"] == pytest.approx(2 * base["bias"], rel=1e-6)
    assert scaled["pump"] == pytest.approx(base["pump"], rel=1e-6)
    assert base["total"] ** 2 == pytest.approx(sum(value ** 2 for name, value in base.items() if name != "total"))


def test_loop_suppresses_slow_line_noise():
    params = Parameters.nominal("tt")
    band, vctrl = params.lock_points(1.0e9)
    high_pass, _ = phase_domain.loop_response(params, 1.0e9, band, vctrl, np.array([1e5, 1e6, 4.9e8]))
    gain = params.gain(1.0e9, band, vctrl)
    low = (2 * math.pi * 1e5 / 1e9 / gain) ** 2
    assert high_pass[0] == pytest.approx(low, rel=0.01)
    assert high_pass[0] < high_pass[1] < 1e-2 < high_pass[2]


def test_noise_rejects_bad_spectra():
    noise = Parameters.nominal("tt").noise
    with pytest.raises(ValueError):
        phase_domain.Noise(frequencies=noise.frequencies, stage_white_s=0.0, line_flicker_s2=0.0,
                           bias_line_s2=-noise.bias_line_s2, pump_up_a2=noise.pump_up_a2,
                           pump_down_a2=noise.pump_down_a2)
    with pytest.raises(ValueError):
        phase_domain.Noise(frequencies=noise.frequencies[:-1], stage_white_s=0.0, line_flicker_s2=0.0,
                           bias_line_s2=noise.bias_line_s2, pump_up_a2=noise.pump_up_a2,
                           pump_down_a2=noise.pump_down_a2)


# Delay of the correction through the bias

def geometric_shares(share, tail, count=40):
    """Cumulative shares of the recursion of the transistor fit: share on the next launch, the rest by tail."""
    return tuple(1 - (1 - share) * tail ** index for index in range(count)) + (1.0,)


def both_runs(corner, shares, offset, cycles):
    """The model's run at the 0.75 GHz lock point plus offset, without and with the bias shares."""
    params = Parameters.nominal(corner)
    lagged = params.copy(bias_shares=shares)
    band, vctrl = params.lock_points(0.75e9)
    _, errors, controls = settle(params, 0.75e9, 0.5, vctrl + offset, cycles)
    _, lagged_errors, lagged_controls = settle(lagged, 0.75e9, 0.5, vctrl + offset, cycles)
    return params, lagged, band, vctrl, (errors, controls), (lagged_errors, lagged_controls)


def test_shares_all_on_next_launch_leave_the_model_unchanged():
    params, spread, band, vctrl, plain, lagged = both_runs("tt", (1.0, 1.0, 1.0), 0.015, 40)
    (errors, controls), (spread_errors, spread_controls) = plain, lagged
    print(f"largest difference of the errors {np.max(np.abs(errors - spread_errors)) / PS:.2e} ps")
    assert np.array_equal(errors, spread_errors) and np.array_equal(controls, spread_controls)
    gain = params.gain(0.75e9, band, vctrl)
    assert spread.decay_gain(0.75e9, band, vctrl) == pytest.approx(gain, rel=1e-9)
    assert spread.bandwidth_hz(0.75e9, band, vctrl) == pytest.approx(gain * 0.75e9 / (2 * math.pi), rel=1e-9)


@pytest.mark.parametrize("gain, share, tail", [(0.27, 0.56, 0.05), (0.13, 0.5, 0.3), (0.2, 0.3, 0.0)])
def test_lagged_gain_is_the_root_of_the_recursion(gain, share, tail):
    # The recursion of the transistor fit, 60 cycles on, falls by its largest root a cycle.
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import dll

    values = dll.lagged_decay(gain, share, tail, 60)
    ratio = values[-1] / values[-2]
    expected = phase_domain.lagged_gain(gain, geometric_shares(share, tail))
    print(f"G {gain}, share {share}, tail {tail}: recursion {1 - ratio:.4f}, root {expected:.4f}")
    assert 1 - ratio == pytest.approx(expected, rel=1e-3)
    assert expected > gain


def test_lagged_gain_known_answer():
    # G 0.27 with 0.56 on the next launch and the rest on the one after: z² - 0.8488 z + 0.1188.
    root = (0.8488 + math.sqrt(0.8488 ** 2 - 4 * 0.1188)) / 2
    assert phase_domain.lagged_gain(0.27, (0.56, 1.0)) == pytest.approx(1 - root, rel=1e-6)
    assert phase_domain.lagged_gain(0.27, (1.0,)) == pytest.approx(0.27, rel=1e-9)


@pytest.mark.parametrize("shares", [(0.56, 1.0), (0.45, 0.8, 0.95, 1.0), (0.7, 1.02, 1.0)])
def test_model_run_decays_by_the_lagged_root(shares):
    params = Parameters.nominal("tt").copy(bias_shares=shares)
    freq = 0.75e9
    band, vctrl = params.lock_points(freq)
    expected = phase_domain.lagged_gain(params.gain(freq, band, vctrl), shares)
    # A small start keeps the loop linear, and the decay is read once the faster roots have gone.
    _, errors, _ = settle(params, freq, 0.5, vctrl + 0.004, 400)
    offsets = errors[10:30] - errors[-1]
    slope = np.polyfit(np.arange(len(offsets)), np.log(np.abs(offsets)), 1)[0]
    measured = 1 - math.exp(slope)
    print(f"shares {shares}: decay of the model run {measured:.4f}, largest root {expected:.4f}, "
          f"G {params.gain(freq, band, vctrl):.4f}")
    assert measured == pytest.approx(expected, rel=0.03)


def test_model_run_with_a_lag_decays_faster_than_without():
    params, lagged, band, vctrl, (errors, _), (lagged_errors, _) = both_runs("ff", (0.5, 0.9, 1.0), 0.004, 12)
    print(f"first errors {errors[:3] / PS} and {lagged_errors[:3] / PS} ps")
    # The first correction reaches the line in part, so the second error is larger with the lag.
    assert abs(lagged_errors[1]) > abs(errors[1])
    assert lagged.decay_gain(0.75e9, band, vctrl) > params.gain(0.75e9, band, vctrl)


def test_lag_in_the_noise_response():
    params = Parameters.nominal("tt")
    lagged = params.copy(bias_shares=(0.5, 1.0))
    band, vctrl = params.lock_points(0.75e9)
    frequency = np.array([1e5, 1e7, 3e8])
    plain, plain_charge = phase_domain.loop_response(params, 0.75e9, band, vctrl, frequency)
    high_pass, charge = phase_domain.loop_response(lagged, 0.75e9, band, vctrl, frequency)
    # Far below the bandwidth the lag of one launch changes nothing, and a pump charge still reaches the line.
    assert high_pass[0] == pytest.approx(plain[0], rel=0.01)
    assert charge[0] == pytest.approx(plain_charge[0], rel=0.01)
    assert not np.allclose(high_pass[1:], plain[1:], rtol=0.01)


@pytest.mark.parametrize("shares", [(), (0.5, float("nan"), 1.0), (0.5, 0.8), (0.5, 1.2)])
def test_bad_bias_shares_fail(shares):
    with pytest.raises(ValueError):
        Parameters.nominal("tt").copy(bias_shares=shares)


def test_bandwidth_never_under_gain():
    # A pump ten times too strong rings with the shares, where the bandwidth must still read from G.
    params = Parameters.nominal("ff")
    band, vctrl = params.lock_points(1.0e9)
    strong = params.copy(capacitance=params.capacitance / 10, bias_shares=(0.68, 0.93, 1.0))
    gain = strong.gain(1.0e9, band, vctrl)
    decay = strong.decay_gain(1.0e9, band, vctrl)
    print(f"G {gain:.3f}, decay gain {decay:.3f}")
    assert decay < gain
    assert strong.bandwidth_hz(1.0e9, band, vctrl) == pytest.approx(gain * 1.0e9 / (2 * math.pi), rel=1e-9)
    lagged = params.copy(bias_shares=(0.68, 0.93, 1.0))
    assert lagged.bandwidth_hz(1.0e9, band, vctrl) > params.bandwidth_hz(1.0e9, band, vctrl)
