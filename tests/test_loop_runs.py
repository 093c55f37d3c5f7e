"""Loop bench ten-cycle measurements"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dll  # noqa: E402
from model import measure  # noqa: E402
from model.phase_domain import BANDS, Parameters  # noqa: E402

PS = 1e-12


def series(gain, start, spe, count=10, share=1.0, tail=0.0):
    """Phase errors from the first pairing after enable, decaying from the measured start.

    share is the part of each correction that reaches the next launch, and the rest reaches the later
    launches, falling by the tail ratio from one to the next.
    """
    weights = [share] + [(1 - share) * (1 - tail) * tail ** (j - 1) for j in range(1, count)]
    values = [start - spe]
    for later in range(1, count):
        values.append(values[-1] - gain * sum(weights[later - 1 - k] * values[k] for k in range(later)))
    return spe + np.array(values)


# Movement before enable

def test_fill_movement_last_three_launches():
    print("only the last three launches count, the early fill may move far more")
    delays = np.array([900.0, 944.0, 955.9, 956.25, 956.30]) * PS
    assert dll.fill_movement(delays) == pytest.approx(0.40 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("delays", [[956.0, 956.3, 956.1], [956.3, 956.0, 956.1], [956.1, 956.0, 956.3]])
def test_fill_movement_any_order(delays):
    print(f"spread of {delays} ps is 0.3 ps in every order")
    assert dll.fill_movement(np.array(delays) * PS) == pytest.approx(0.3 * PS, abs=1e-4 * PS)


def test_fill_movement_drift_over_limit():
    print("a line drifting 0.15 ps a cycle moves 0.3 ps over two cycles, over the 0.2 ps limit")
    delays = (950 + 0.15 * np.arange(6)) * PS
    assert dll.fill_movement(delays) > dll.FILL_MOVEMENT


@pytest.mark.parametrize("delays", [[956.0, 956.1], [], [956.0, float("nan"), 956.1]])
def test_fill_movement_refuses_short_or_garbled(delays):
    print(f"fill delays {delays} give no movement")
    with pytest.raises(measure.MeasurementError):
        dll.fill_movement(np.array(delays) * PS)


# One-series fit

@pytest.mark.parametrize("gain, start, spe", [(0.08, 20 * PS, 0.5 * PS), (0.05, -20 * PS, 0.8 * PS),
                                              (0.12, -27 * PS, -0.6 * PS), (0.2, 13 * PS, 0.0)])
def test_one_series_fit_known_gain_and_offset(gain, start, spe):
    print(f"G {gain}, start {start / PS:.0f} ps, static phase error {spe / PS:.1f} ps")
    fit = dll.one_series_fit(series(gain, start, spe), start)
    assert fit["gain"] == pytest.approx(gain, rel=0.005)
    assert fit["spe"] == pytest.approx(spe, abs=0.02 * PS)
    assert fit["rms"] < 0.01 * PS


def test_one_series_first_order_decay():
    print("with the whole correction on the next launch the errors fall as (1 - G)^n")
    errors = series(0.1, 20 * PS, 0.0)
    assert errors[1:] == pytest.approx(20 * PS * 0.9 ** np.arange(1, 10))


@pytest.mark.parametrize("gain, share, tail", [(0.137, 0.56, 0.0), (0.09, 0.3, 0.2), (0.05, 0.47, 0.15),
                                              (0.2, 0.6, 0.05)])
def test_one_series_fit_lagged_correction(gain, share, tail):
    print(f"G {gain} with {share} of each correction on the next launch and a tail ratio of {tail}")
    fit = dll.one_series_fit(series(gain, -33 * PS, -0.4 * PS, share=share, tail=tail), -33 * PS)
    assert fit["gain"] == pytest.approx(gain, rel=0.01)
    assert fit["share"] == pytest.approx(share, abs=0.02)
    assert fit["spe"] == pytest.approx(-0.4 * PS, abs=0.05 * PS)


def test_one_series_fit_measured_run():
    print("the 1.0 GHz run at ss, G 0.048 and e_s +0.5 ps, where a correction on two launches gave 0.041 and -1.9 ps")
    errors = np.array([18.75, 18.34, 17.55, 16.73, 15.94, 15.18, 14.46, 13.78, 13.12, 12.51]) * PS
    fit = dll.one_series_fit(errors, 18.75 * PS)
    assert fit["gain"] == pytest.approx(0.0476, abs=0.002)
    assert fit["spe"] == pytest.approx(0.53 * PS, abs=0.2 * PS)
    assert fit["rms"] < 0.01 * PS


def test_one_series_fit_uses_the_measured_start():
    print("a start of 25 ps where 20 ps was planned must give the true G, not the planned one")
    errors = series(0.08, 25 * PS, 0.4 * PS)
    assert dll.one_series_fit(errors, 25 * PS)["gain"] == pytest.approx(0.08, rel=0.005)
    assert not abs(dll.one_series_fit(errors, 20 * PS)["gain"] - 0.08) < 0.008


def test_one_series_fit_tells_half_and_double_gain():
    print("G of 0.05 and 0.2 must not pass for 0.1")
    for gain in (0.05, 0.2):
        fitted = dll.one_series_fit(series(gain, 20 * PS, 0.3 * PS), 20 * PS)["gain"]
        assert abs(fitted - 0.1) > 0.04


def test_one_series_fit_no_decay():
    print("errors that stay at the start show no decay, so G is not a number")
    fit = dll.one_series_fit(np.full(10, 20 * PS), 20 * PS)
    assert np.isnan(fit["gain"]) and np.isnan(fit["spe"])


@pytest.mark.parametrize("errors, start", [(np.array([20.0, 18.0, 16.5, 15.2]) * PS, 20 * PS),
                                           (np.array([20.0, float("nan"), 17.0, 16.0, 15.0]) * PS, 20 * PS),
                                           (np.array([20.0, 18.0, 17.0, 16.0, 15.0]) * PS, float("nan")),
                                           (np.zeros(10), 0.0)])
def test_one_series_fit_refuses_short_or_garbled(errors, start):
    print("four errors, a NaN error, a NaN start or all zeros cannot be fitted")
    with pytest.raises(measure.MeasurementError):
        dll.one_series_fit(errors, start)


# Steady decay after the first pairing

def dominant_root(gain, share, tail):
    """Largest root r of r = 1 - G (share + (1 - share)(1 - tail) / (r - tail)), the lagged loop's steady ratio."""
    return brentq(lambda r: 1 - r - gain * (share + (1 - share) * (1 - tail) / (r - tail)), 0.5, 1.0)


@pytest.mark.parametrize("gain, start, spe", [(0.1, 20 * PS, 0.5 * PS), (0.05, -20 * PS, 0.8 * PS),
                                              (0.2, 13 * PS, -0.6 * PS), (0.097, -30 * PS, 0.0)])
def test_steady_decay_known_ratio(gain, start, spe):
    print(f"errors falling by {1 - gain} a cycle toward {spe / PS:.1f} ps give G {gain}")
    decay = dll.steady_decay(series(gain, start, spe), spe)
    assert decay["gain"] == pytest.approx(gain, rel=1e-3)
    assert decay["lowest"] == pytest.approx(1 - gain, rel=1e-3)
    assert decay["highest"] == pytest.approx(1 - gain, rel=1e-3)


@pytest.mark.parametrize("gain, share, tail", [(0.0855, 0.51, 0.13), (0.1411, 0.57, 0.05), (0.0474, 0.48, 0.14),
                                              (0.0856, 0.58, 0.04), (0.2377, 0.57, 0.07)])
def test_steady_decay_lagged_correction(gain, share, tail):
    print(f"G {gain}, share {share}, tail {tail}: the steady decay is the loop's largest root, above the fit's G")
    steady = 1 - dominant_root(gain, share, tail)
    decay = dll.steady_decay(series(gain, 20 * PS, 0.3 * PS, share=share, tail=tail), 0.3 * PS)
    assert decay["gain"] == pytest.approx(steady, rel=0.02)
    assert decay["gain"] > gain


def test_steady_decay_measured_runs():
    print("0.87 GHz at tt falls by 0.903 a cycle (G 0.097), the 1.0 GHz run at ss on c7f5011 by 0.951")
    errors = np.array([28.31, 26.84, 24.39, 22.12, 20.00, 18.09, 16.33, 14.75, 13.30, 11.99]) * PS
    decay = dll.steady_decay(errors, 0.188 * PS)
    assert decay["gain"] == pytest.approx(0.097, abs=0.001)
    assert decay["lowest"] == pytest.approx(0.900, abs=0.001)
    assert decay["highest"] == pytest.approx(0.908, abs=0.001)
    errors = np.array([18.75, 18.34, 17.55, 16.73, 15.94, 15.18, 14.46, 13.78, 13.12, 12.51]) * PS
    assert dll.steady_decay(errors, 0.615 * PS)["gain"] == pytest.approx(0.0489, abs=0.001)


def test_steady_decay_tells_half_and_double_gain():
    print("G of 0.05 and 0.2 must not pass for 0.1, nor a growing error for a falling one")
    for gain in (0.05, 0.2):
        assert abs(dll.steady_decay(series(gain, 20 * PS, 0.3 * PS), 0.3 * PS)["gain"] - 0.1) > 0.04
    growing = dll.steady_decay(20 * PS * 1.1 ** np.arange(10), 0.0)
    assert np.isnan(growing["gain"]) and growing["ratio"] > 1


def test_steady_decay_uses_the_static_phase_error():
    print("errors falling toward 2 ps read G 0.1 against 2 ps, and slower against 0 ps")
    errors = series(0.1, 20 * PS, 2 * PS)
    assert dll.steady_decay(errors, 2 * PS)["gain"] == pytest.approx(0.1, rel=1e-3)
    assert dll.steady_decay(errors, 0.0)["gain"] < 0.095
    assert np.isnan(dll.steady_decay(errors, 15 * PS)["gain"])


@pytest.mark.parametrize("errors", [np.full(10, 20 * PS), np.array([20, 19, 18, -1, 17, 16, 15, 14, 13, 12]) * PS])
def test_steady_decay_no_decay(errors):
    print("errors that stay put or cross the static phase error show no steady decay, so G is not a number")
    assert np.isnan(dll.steady_decay(errors, 0.0)["gain"])


@pytest.mark.parametrize("errors, spe", [(np.array([20.0, 18.0, 16.5, 15.2]) * PS, 0.0),
                                         (np.array([20.0, 19.0, 18.0, float("nan"), 16.0, 15.0, 14.0]) * PS, 0.0),
                                         (np.array([]), 0.0), (np.ones((2, 5)) * PS, 0.0),
                                         (np.array([20.0, 19.0, 18.0, 17.0, 16.0, 15.0]) * PS, float("nan"))])
def test_steady_decay_refuses_short_or_garbled(errors, spe):
    print("four errors, a NaN error, no errors, a table or a NaN static phase error give no steady decay")
    with pytest.raises(measure.MeasurementError):
        dll.steady_decay(errors, spe)


# Model against transistors

@pytest.mark.parametrize("order", [1, -1])
def test_model_errors_largest_in_both_orders(order):
    print("the row takes the larger error of the two ends, whichever comes first")
    model, transistor = [0.0900, 0.1264][::order], [0.0904, 0.1527][::order]
    errors, worst = dll.model_errors(model, transistor)
    assert worst == pytest.approx(100 * (0.1527 - 0.1264) / 0.1527, rel=1e-6)
    assert errors[::order][0] == pytest.approx(100 * 0.0004 / 0.0904, rel=1e-6)


def test_model_errors_sign_and_scale():
    print("a model G half or twice the transistors' reads 50 % and 100 %, never less")
    assert dll.model_errors([0.05], [0.1])[1] == pytest.approx(50.0)
    assert dll.model_errors([0.2], [0.1])[1] == pytest.approx(100.0)


@pytest.mark.parametrize("model, transistor", [([0.1, 0.12], [0.1, float("nan")]), ([0.1], [0.0]), ([], []),
                                               ([0.1, 0.12], [0.1]), ([float("nan")], [0.1])])
def test_model_errors_refuses_missing(model, transistor):
    print("a missing, zero or unmatched gain gives no row figure")
    with pytest.raises(measure.MeasurementError):
        dll.model_errors(model, transistor)


# Model run from the ten-cycle start

def flat_gain_model(gain, period=1e-9, mismatch=0.0):
    """Parameters whose line falls linearly with the control and whose pump is constant, so G is flat."""
    nominal = Parameters.nominal("tt")
    controls = np.linspace(0.0, nominal.vdd, 141)
    slope = 0.8 * period / nominal.vdd
    delays = np.tile(period * 1.2 - slope * controls, (BANDS, 1))
    capacitance = 0.2e-12
    current = gain * capacitance / slope
    pump_controls = np.linspace(0.0, nominal.vdd, 15)
    return nominal.copy(controls=controls, delays=delays, pump_controls=pump_controls,
                        pump_up_current=np.full(15, current * (1 + mismatch)), pump_down_current=np.full(15, current),
                        capacitance=capacitance, reset_width=40 * PS, swallow_ratio=None, swallow_table=None)


@pytest.mark.parametrize("start", [20 * PS, -30 * PS])
@pytest.mark.parametrize("gain", [0.05, 0.1])
def test_model_run_flat_gain(start, gain):
    print(f"a flat G of {gain} from {start / PS:+.0f} ps falls by {1 - gain} a cycle from the first pairing")
    run = dll.model_ten_cycles(flat_gain_model(gain), 1.0e9, 0.4, 5, start)
    expected = start * (1 - gain) ** np.arange(10)
    assert run["errors"] == pytest.approx(expected, rel=2e-3, abs=0.01 * PS)
    assert run["steady"]["gain"] == pytest.approx(gain, rel=0.01)
    assert run["spe"] == pytest.approx(0.0, abs=1e-3 * PS)
    assert dll.model_start_control(flat_gain_model(gain), 5, 1e-9 - start) == pytest.approx(run["vctrl"])


def test_model_run_static_phase_error():
    print("an up current 5 % over the down current leaves a short line by 5 % of the reset pulse")
    run = dll.model_ten_cycles(flat_gain_model(0.1, mismatch=0.05), 1.0e9, 0.4, 5, 20 * PS)
    assert run["spe"] == pytest.approx(0.05 * 40 * PS, rel=0.05)
    assert run["steady"]["gain"] == pytest.approx(0.1, rel=0.01)


def test_model_run_fill_holds_the_control():
    print("the fill runs with the PFD off, so pairing 0 reads the start whatever the fill")
    for fill in (1, 8):
        run = dll.model_ten_cycles(flat_gain_model(0.1), 1.0e9, 0.4, 5, 20 * PS, fill=fill)
        assert run["errors"][0] == pytest.approx(20 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_model_run_worst_end_in_both_orders(order):
    print("the row takes the end whose model run lies furthest from its transistor decay")
    runs = [dll.model_ten_cycles(flat_gain_model(gain), 1.0e9, 0.4, 5, 20 * PS)["steady"]["gain"]
            for gain in (0.09, 0.12)]
    transistor = [0.1, 0.15]
    errors, worst = dll.model_errors(runs[::order], transistor[::order])
    assert worst == pytest.approx(20.0, rel=0.02)
    assert errors[::order][0] == pytest.approx(10.0, rel=0.05)


@pytest.mark.parametrize("start, changes", [(float("nan"), {}), (0.9e-9, {}), (-0.5e-9, {}), (20 * PS, {"cycles": 4}),
                                            (20 * PS, {"fill": 0})])
def test_model_run_refuses_garbled(start, changes):
    print(f"a start of {start} with {changes} gives no model run")
    with pytest.raises(measure.MeasurementError):
        dll.model_ten_cycles(flat_gain_model(0.1), 1.0e9, 0.4, 5, start, **changes)


def test_model_run_refuses_a_loop_that_does_not_settle():
    print("a G of 0.01 still moves after 40 cycles, so the model gives no static phase error")
    with pytest.raises(measure.MeasurementError):
        dll.model_ten_cycles(flat_gain_model(0.01), 1.0e9, 0.4, 5, 20 * PS, settle=40)


def test_model_run_without_pump_gives_no_row():
    print("with no pump the model's error stays put, which is no decay and no row figure")
    params = flat_gain_model(0.1).copy(pump_up_current=np.zeros(15), pump_down_current=np.zeros(15))
    run = dll.model_ten_cycles(params, 1.0e9, 0.4, 5, 20 * PS)
    assert np.all(run["errors"] == pytest.approx(20 * PS, abs=1e-6 * PS))
    assert np.isnan(run["steady"]["gain"])
    with pytest.raises(measure.MeasurementError):
        dll.model_errors([run["steady"]["gain"]], [0.1])


# Sign of the correction

@pytest.mark.parametrize("sign", [1, -1])
def test_correction_right_sign(sign):
    print(f"a line started {'long' if sign > 0 else 'short'} pulled toward one period passes")
    start = -sign * 20 * PS
    assert dll.correction_ok(series(0.08, start, 0.3 * PS), start, sign)


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_wrong_sign(sign):
    print(f"a line started {'long' if sign > 0 else 'short'} whose error grows fails")
    start = -sign * 10 * PS
    growing = start * (1.08 ** np.arange(10))
    assert not dll.correction_ok(growing, start, sign)


def test_correction_start_on_the_wrong_side():
    print("a run planned long whose line was short before enable fails, though its error falls")
    start = 20 * PS
    assert not dll.correction_ok(series(0.08, start, 0.3 * PS), start, 1)
    assert dll.correction_ok(series(0.08, start, 0.3 * PS), start, -1)


def test_correction_overshoot_fails():
    print("an error that crosses zero and ends larger than it began fails")
    start = 10 * PS
    errors = np.array([10, -2, -6, -9, -11, -12, -12.5, -13, -13, -13]) * PS
    assert not dll.correction_ok(errors, start, -1)


# Period spread at lock

def test_lock_spread_even_line():
    print("equal spacings and combiner delays give no spread")
    assert dll.lock_period_spread(np.full(8, 125 * PS), np.full(8, 30 * PS)) == {"even": 0.0, "odd": 0.0}


def test_lock_spread_one_spacing():
    print("spacing 3 longer by 1 ps lengthens one period of each edge by 1 ps")
    spacings = np.full(8, 125 * PS)
    spacings[3] += 1 * PS
    spread = dll.lock_period_spread(spacings, np.full(8, 30 * PS))
    assert spread["even"] == pytest.approx(1 * PS) and spread["odd"] == pytest.approx(1 * PS)


def test_lock_spread_one_combiner_input():
    print("tap 2's combiner delay 1 ps longer moves one even period by +1 ps and the next by -1 ps")
    combiner = np.full(8, 30 * PS)
    combiner[2] += 1 * PS
    spread = dll.lock_period_spread(np.full(8, 125 * PS), combiner)
    assert spread["even"] == pytest.approx(2 * PS) and spread["odd"] == pytest.approx(0.0, abs=1e-18)


def test_lock_spread_closing_spacing():
    print("the closing spacing, tap 7 to tap 8, counts in the periods that wrap to tap 0")
    spacings = np.full(8, 125 * PS)
    spacings[7] -= 2 * PS
    spread = dll.lock_period_spread(spacings, np.full(8, 30 * PS))
    assert spread["even"] == pytest.approx(2 * PS) and spread["odd"] == pytest.approx(2 * PS)


def test_lock_spread_refuses_wrong_length():
    with pytest.raises(measure.MeasurementError):
        dll.lock_period_spread(np.full(7, 125 * PS), np.full(8, 30 * PS))


# Launches through the line

def test_launch_delays_known_line():
    print("launches of 980 ps through eight stages, the last one still under way")
    launches = np.arange(4) * 1000 * PS + 300 * PS
    taps = [launches + k * 122.5 * PS for k in range(9)]
    taps[8] = taps[8][:-1]
    found = dll.launch_delays(taps, 0.0, 4000 * PS)
    assert len(found) == 3
    assert [delay for _, delay in found] == pytest.approx([980 * PS] * 3)
    assert found[0][0] == pytest.approx(300 * PS)


def test_launch_delays_longer_than_a_period():
    print("a line of 1.02 periods pairs each launch with its own tap 8 edge, not the one before")
    launches = np.arange(5) * 1000 * PS + 300 * PS
    taps = [launches + k * 127.5 * PS for k in range(9)]
    found = dll.launch_delays(taps, 1000 * PS, 5000 * PS)
    assert [delay for _, delay in found] == pytest.approx([1020 * PS] * 4)


# Rise time and release

def test_rise_time_of_a_ramp():
    print("a 100 ps ramp from 0 to 0.7 V rises from 20 to 80 % in 60 ps")
    time = np.linspace(0, 400 * PS, 4001)
    voltage = np.clip((time - 100 * PS) / (100 * PS), 0, 1) * 0.7
    assert measure.rise_time(time, voltage, 150 * PS, 0.7) == pytest.approx(60 * PS, rel=1e-3)


def test_rise_time_without_an_edge():
    time = np.linspace(0, 400 * PS, 401)
    with pytest.raises(measure.MeasurementError):
        measure.rise_time(time, np.where(time > 200 * PS, 0.7, 0.0), 100 * PS, 0.7)


def test_release_falls_smoothly_to_zero():
    print("the hold's gain runs from 1 to 0 along a raised cosine on the picosecond grid")
    words = dll.release_text(3500e-12)[4:-1].split()
    times, gains = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
    assert gains[0] == 1 and gains[-1] == 0 and np.all(np.diff(gains) <= 0)
    assert times[1] == pytest.approx(3500e-12) and times[-1] == pytest.approx(3500e-12 + dll.RELEASE)
    assert np.allclose(times * 1e12, np.round(times * 1e12))


# Short line sweep

def short_params(delays, points=None):
    controls = np.array([0.0, 0.2, 0.275, 0.35, 0.425, 0.5, 0.7])
    table = np.zeros((16, len(controls)))
    for band, middle in delays.items():
        table[band] = middle * np.array([1.6, 1.3, 1.12, 1.0, 0.9, 0.82, 0.7])
    if points is None:
        points = {(band, float(level)): {"rise": 20 * PS, "vbn": 0.3 + level / 4, "vbp": 0.4 - level / 4}
                  for band in delays for level in controls}
    return SimpleNamespace(controls=controls, delays=table,
                           notes={"line_points": points, "measured_bands": sorted(delays)})


def test_short_line_sweep_picks_band_nearest_one_period():
    print("bands of 0.93, 0.99 and 1.06 ns at mid-window, 1.0 GHz takes the middle one")
    settings = {"vdd": 0.7}
    sweep, lock = dll.short_line_sweep(settings, dll.ENDS[0], short_params({5: 0.93e-9, 6: 0.99e-9, 7: 1.06e-9}))
    assert sweep["band"] == 6
    assert list(sweep["vctrl"]) == pytest.approx([0.275, 0.35, 0.425])
    assert 0.275 < lock["vctrl"] < 0.35


def test_short_line_sweep_missing_point():
    print("a band without its bias at a sweep control cannot be swept")
    params = short_params({6: 0.99e-9})
    del params.notes["line_points"][(6, 0.425)]
    with pytest.raises(measure.MeasurementError):
        dll.short_line_sweep({"vdd": 0.7}, dll.ENDS[0], params)


@pytest.mark.parametrize("delays, chosen", [({5: 0.97e-9, 6: 1.02e-9}, 6), ({5: 0.985e-9, 6: 1.02e-9}, 5)])
def test_short_line_sweep_nearest_on_either_side(delays, chosen):
    print(f"bands {delays} at mid-window, band {chosen} is nearest one period")
    sweep, _ = dll.short_line_sweep({"vdd": 0.7}, dll.ENDS[0], short_params(delays))
    assert sweep["band"] == chosen


def test_short_line_sweep_moves_toward_a_slow_lock():
    print("a band whose one period lies below the quarter of the window sweeps the low end of the window")
    params = short_params({15: 1.1e-9})
    sweep, lock = dll.short_line_sweep({"vdd": 0.7}, dll.ENDS[1], params)
    assert list(sweep["vctrl"]) == pytest.approx([0.2, 0.275, 0.35])
    assert 0.2 < lock["vctrl"] < 0.275


def test_short_line_sweep_cannot_leave_the_window():
    print("a band that spans one period only outside the window cannot be swept")
    with pytest.raises(measure.MeasurementError):
        dll.short_line_sweep({"vdd": 0.7}, dll.ENDS[1], short_params({15: 0.7e-9}))
