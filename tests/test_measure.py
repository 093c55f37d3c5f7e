"""Waveform measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from model import measure
from model.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
NAMES = ["v(ref)", "v(xdll.tap8)"]


def trapezoid(time, toggles, high=0.7, ramp=20 * PS):
    """Clock that starts low and toggles at each time, ramps centred on the toggle."""
    breaks_time, breaks_voltage = [time[0]], [0.0]
    level = 0.0
    for toggle in toggles:
        breaks_time += [toggle - ramp / 2, toggle + ramp / 2]
        breaks_voltage += [level, high - level]
        level = high - level
    return np.interp(time, breaks_time, breaks_voltage)


def eight_phase(cycles=6, period=1000 * PS, first=100 * PS, stages=8):
    return [first + np.arange(cycles) * period + tap * period / stages for tap in range(stages + 1)]


# read_wrdata on good files

def test_read_good_file():
    data = measure.read_wrdata(CASES / "good.txt", NAMES, stop=3e-9)
    assert set(data) == {"time", "v(ref)", "v(xdll.tap8)"}
    assert len(data["time"]) == 301
    assert data["time"][-1] == pytest.approx(3e-9)
    assert data["v(ref)"].max() == pytest.approx(0.7)


def test_read_good_file_measures():
    data = measure.read_wrdata(CASES / "good.txt", NAMES, stop=3e-9)
    ref = measure.edge_times(data["time"], data["v(ref)"], 0.35)
    tap8 = measure.edge_times(data["time"], data["v(xdll.tap8)"], 0.35)
    np.testing.assert_allclose(ref, [100 * PS, 1100 * PS, 2100 * PS], atol=1e-3 * PS)
    np.testing.assert_allclose(measure.periods(ref), [1000 * PS, 1000 * PS], atol=1e-3 * PS)
    np.testing.assert_allclose(measure.phase_errors(ref, tap8), [10 * PS, 10 * PS], atol=1e-3 * PS)


def test_read_names_ignore_case():
    data = measure.read_wrdata(CASES / "good.txt", ["V(REF)"])
    assert "V(REF)" in data
    assert len(data["V(REF)"]) == 301


def test_read_stop_within_tolerance():
    data = measure.read_wrdata(CASES / "good.txt", NAMES, stop=3.002e-9)
    assert len(data["time"]) == 301


# read_wrdata on bad files

def test_read_truncated_fails_with_stop():
    with pytest.raises(MeasurementError, match="truncated"):
        measure.read_wrdata(CASES / "truncated.txt", NAMES, stop=3e-9)


def test_read_truncated_reads_without_stop():
    data = measure.read_wrdata(CASES / "truncated.txt", NAMES)
    assert data["time"][-1] == pytest.approx(2.5e-9)


def test_read_missing_file():
    with pytest.raises(MeasurementError, match="not found"):
        measure.read_wrdata(CASES / "absent.txt", NAMES)


def test_read_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        measure.read_wrdata(path, NAMES)


def test_read_header_only(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text("time v(ref) v(xdll.tap8)\n")
    with pytest.raises(MeasurementError, match="0 data rows"):
        measure.read_wrdata(path, NAMES)


def test_read_missing_column():
    with pytest.raises(MeasurementError, match=r"no column 'v\(xdll.tap8\)'"):
        measure.read_wrdata(CASES / "missing_column.txt", NAMES)


def test_read_garbled_number():
    with pytest.raises(MeasurementError, match="line 12 holds '0.0000O0000e\\+00', not a number"):
        measure.read_wrdata(CASES / "garbled.txt", NAMES)


def test_read_short_row():
    with pytest.raises(MeasurementError, match="line 25 has 2 columns, header has 3"):
        measure.read_wrdata(CASES / "short_row.txt", NAMES)


def test_read_nan():
    with pytest.raises(MeasurementError, match="line 15 holds nan"):
        measure.read_wrdata(CASES / "nan.txt", NAMES)


def test_read_time_backward():
    with pytest.raises(MeasurementError, match="time not strictly increasing at line 21"):
        measure.read_wrdata(CASES / "backward.txt", NAMES)


def test_read_without_names(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text("0 0 0\n1e-12 0 0\n2e-12 0 0\n")
    with pytest.raises(MeasurementError, match="wr_vecnames"):
        measure.read_wrdata(path, NAMES)


def test_read_without_single_scale(tmp_path):
    path = tmp_path / "scales.txt"
    path.write_text("time v(ref) time v(xdll.tap8)\n0 0 0 0\n1e-12 0 1e-12 0\n")
    with pytest.raises(MeasurementError, match="wr_singlescale"):
        measure.read_wrdata(path, NAMES)


# edge_times

def test_edges_on_ramp_interpolate():
    time = np.array([0.0, 20 * PS, 40 * PS, 60 * PS])
    voltage = np.array([0.0, 0.7, 0.7, 0.0])
    assert measure.edge_times(time, voltage, 0.175) == pytest.approx([5 * PS])
    assert measure.edge_times(time, voltage, 0.175, rising=False) == pytest.approx([55 * PS])


def test_edges_of_sine():
    time = np.linspace(0, 5e-9, 50001)
    voltage = 0.35 - 0.35 * np.cos(2 * np.pi * 1e9 * time)
    rising = measure.edge_times(time, voltage, 0.35)
    falling = measure.edge_times(time, voltage, 0.35, rising=False)
    np.testing.assert_allclose(rising, 0.25e-9 + np.arange(5) * 1e-9, atol=0.01 * PS)
    np.testing.assert_allclose(falling, 0.75e-9 + np.arange(5) * 1e-9, atol=0.01 * PS)


@pytest.mark.parametrize("time, voltage, level, message", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "time has 3 points, voltage has 2"),
    ([0.0], [0.0], 0.5, "1 points"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.5, "NaN at index 1"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 1.2, "outside the signal range"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], -0.1, "outside the signal range"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "not strictly increasing"),
])
def test_edges_reject(time, voltage, level, message):
    with pytest.raises(MeasurementError, match=message):
        measure.edge_times(time, voltage, level)


# periods and peak_to_peak

def test_periods_values():
    np.testing.assert_allclose(measure.periods([0.0, 250 * PS, 494 * PS]), [250 * PS, 244 * PS])


def test_periods_need_two_edges():
    with pytest.raises(MeasurementError, match="1 edges"):
        measure.periods([1e-9])


def test_peak_to_peak_values():
    assert measure.peak_to_peak([3.0, -2.0, 1.0]) == 5.0
    with pytest.raises(MeasurementError, match="no values"):
        measure.peak_to_peak([])


def test_period_short_by_six_ps():
    edges = np.arange(12) * 250 * PS
    edges[5:] -= 6 * PS
    period = measure.periods(edges)
    deviation = period - 250 * PS
    assert measure.peak_to_peak(period) == pytest.approx(6 * PS)
    assert int(np.argmax(np.abs(deviation))) == 4
    assert measure.worst(deviation) == pytest.approx(-6 * PS)


def test_divided_periods_short_by_six_ps():
    merged = np.arange(1, 14) * 250 * PS
    merged[5:] -= 6 * PS
    time = np.arange(0, 3600.5, 1.0) * PS
    voltage = trapezoid(time, merged)
    result = measure.divided_periods(time, voltage, 0.35)
    assert measure.peak_to_peak(result["all"]) == pytest.approx(6 * PS, abs=0.01 * PS)
    assert int(np.argmin(result["rise"])) == 2
    assert int(np.argmin(result["fall"])) == 1
    assert result["rise"][2] == pytest.approx(494 * PS, abs=0.01 * PS)
    assert result["fall"][1] == pytest.approx(494 * PS, abs=0.01 * PS)
    assert len(result["all"]) == len(result["rise"]) + len(result["fall"])
    assert result["rise"][0] == pytest.approx(500 * PS, abs=0.01 * PS)


# worst

@pytest.mark.parametrize("values, expected", [
    ([3.0, -5.0], -5.0),
    ([-5.0, 3.0], -5.0),
    ([5.0, -3.0], 5.0),
    ([-3.0, 5.0], 5.0),
    ([1.0, 2.0, -7.0, 4.0], -7.0),
])
def test_worst_by_magnitude(values, expected):
    assert measure.worst(values) == expected
    assert measure.worst(np.array(values)) == expected


@pytest.mark.parametrize("values", [[2.0, -9.0, 4.0], [4.0, -9.0, 2.0]])
def test_worst_by_key(values):
    assert measure.worst(values, key=lambda value: value) == 4.0


def test_worst_empty():
    with pytest.raises(MeasurementError):
        measure.worst([])


# tap_spacings

def test_spacings_even_line():
    spacing = measure.tap_spacings(eight_phase())
    assert spacing.shape == (6, 8)
    np.testing.assert_allclose(spacing, 125 * PS, atol=1e-6 * PS)


def test_spacings_skewed_tap():
    taps = eight_phase()
    taps[3] = taps[3] + 5 * PS
    spacing = measure.tap_spacings(taps)
    np.testing.assert_allclose(spacing[:, 2], 130 * PS)
    np.testing.assert_allclose(spacing[:, 3], 120 * PS)
    np.testing.assert_allclose(spacing[:, [0, 1, 4, 5, 6, 7]], 125 * PS)


def test_spacings_align_early_edges():
    taps = eight_phase()
    taps[5] = np.concatenate([[taps[5][0] - 1000 * PS], taps[5]])
    spacing = measure.tap_spacings(taps)
    assert spacing.shape == (6, 8)
    np.testing.assert_allclose(spacing, 125 * PS, atol=1e-6 * PS)


@pytest.mark.parametrize("cycle", [0, 3, 5])
def test_spacings_swapped_edge(cycle):
    taps = eight_phase()
    taps[3][cycle], taps[4][cycle] = taps[4][cycle], taps[3][cycle]
    with pytest.raises(MeasurementError, match="tap 4 edge"):
        measure.tap_spacings(taps)


def test_spacings_missing_edge():
    taps = eight_phase()
    taps[6] = np.delete(taps[6], 2)
    with pytest.raises(MeasurementError, match=r"tap 6 edge .* after the next tap 5 edge .* cycle 2"):
        measure.tap_spacings(taps)


def test_spacings_unsorted_tap():
    taps = eight_phase()
    taps[2] = taps[2][::-1]
    with pytest.raises(MeasurementError, match="tap 2 edges: not strictly increasing"):
        measure.tap_spacings(taps)


def test_spacings_too_few_edges():
    taps = eight_phase()
    taps[7] = np.array([])
    with pytest.raises(MeasurementError, match="tap 7 has no edges"):
        measure.tap_spacings(taps)
    taps = eight_phase(cycles=1)
    taps[8] = taps[8] - 1000 * PS
    with pytest.raises(MeasurementError, match="tap 8 has no edge after"):
        measure.tap_spacings(taps)
    with pytest.raises(MeasurementError, match="1 taps"):
        measure.tap_spacings(eight_phase()[:1])


# phase_errors and static_phase_error

def test_phase_error_tap8_early():
    tap0 = 100 * PS + np.arange(6) * 1000 * PS
    tap8 = tap0[1:] - 10 * PS
    np.testing.assert_allclose(measure.phase_errors(tap0, tap8), 10 * PS)


def test_phase_error_tap8_late():
    tap0 = 100 * PS + np.arange(6) * 1000 * PS
    tap8 = tap0[1:] + 10 * PS
    np.testing.assert_allclose(measure.phase_errors(tap0, tap8), -10 * PS)


def test_phase_error_per_cycle():
    tap0 = np.arange(5) * 1000 * PS
    tap8 = tap0[1:] - np.array([30, -20, 5, 0]) * PS
    np.testing.assert_allclose(measure.phase_errors(tap0, tap8), np.array([30, -20, 5, 0]) * PS,
                               atol=1e-6 * PS)


def test_phase_error_needs_edges():
    with pytest.raises(MeasurementError, match="tap0 has 0 edges"):
        measure.phase_errors([], [1e-9])


def test_static_phase_error():
    errors = np.array([20, 10, 5, 4, 6]) * PS
    assert measure.static_phase_error(errors, 2) == pytest.approx(5 * PS)
    with pytest.raises(MeasurementError, match="the last 6 requested"):
        measure.static_phase_error(errors, 6)


# settling, bandwidth_hz and window_movement

@pytest.mark.parametrize("amplitude", [20 * PS, -20 * PS])
def test_settling_gain(amplitude):
    errors = amplitude * 0.85 ** np.arange(60)
    fit = measure.settling(errors)
    assert fit["gain"] == pytest.approx(0.15, rel=0.01)
    assert fit["a"] == pytest.approx(amplitude, rel=0.01)
    assert fit["time_constant_cycles"] == pytest.approx(-1 / math.log(0.85), rel=0.01)
    assert fit["first"] == 0


def test_settling_offset_and_quiet_start():
    errors = np.concatenate([np.zeros(5), -20 * PS * 0.7 ** np.arange(40)]) + 2 * PS
    fit = measure.settling(errors)
    assert fit["first"] == 5
    assert fit["gain"] == pytest.approx(0.3, rel=0.01)
    assert fit["c"] == pytest.approx(2 * PS, rel=0.01)
    fit = measure.settling(errors, start=7)
    assert fit["first"] == 7
    assert fit["gain"] == pytest.approx(0.3, rel=0.01)


def test_settling_with_noise():
    generator = np.random.default_rng(7)
    errors = 20 * PS * 0.85 ** np.arange(80) + generator.normal(0, 0.1 * PS, 80)
    fit = measure.settling(errors)
    assert fit["gain"] == pytest.approx(0.15, rel=0.05)


def test_settling_start_outside():
    with pytest.raises(MeasurementError, match="start index 50 outside"):
        measure.settling(20 * PS * 0.85 ** np.arange(40), start=50)


@pytest.mark.parametrize("errors, message", [
    (20 * PS * 1.05 ** np.arange(40), "do not settle"),
    (np.full(40, 3 * PS), "constant"),
    (20 * PS * 0.85 ** np.arange(5), "at least 8"),
    (20 * PS * np.cos(np.pi * np.arange(40) / 3), "single exponential|do not settle"),
])
def test_settling_rejects(errors, message):
    with pytest.raises(MeasurementError, match=message):
        measure.settling(errors)


def test_bandwidth():
    assert measure.bandwidth_hz(0.15, 1e9) == pytest.approx(23.873e6, rel=1e-4)
    with pytest.raises(MeasurementError):
        measure.bandwidth_hz(0.0, 1e9)


def test_window_movement():
    errors = np.concatenate([20 * PS * 0.8 ** np.arange(30), [1.0, 1.3, 1.1, 1.2] * np.array(PS)])
    assert measure.window_movement(errors, 4) == pytest.approx(0.3 * PS)
    with pytest.raises(MeasurementError, match="the last 40 requested"):
        measure.window_movement(errors, 40)


# cycles_per_reference

def test_cycles_per_reference():
    reference = np.arange(6) * 1000 * PS
    output = 10 * PS + np.arange(20) * 250 * PS
    np.testing.assert_array_equal(measure.cycles_per_reference(output, reference), [4, 4, 4, 4, 4])
    extra = np.sort(np.append(output, 2600 * PS))
    np.testing.assert_array_equal(measure.cycles_per_reference(extra, reference), [4, 4, 5, 4, 4])
    missing = np.delete(output, 13)
    np.testing.assert_array_equal(measure.cycles_per_reference(missing, reference), [4, 4, 4, 3, 4])


def test_cycles_edge_on_reference():
    reference = np.arange(3) * 1000 * PS
    output = np.array([0.0, 500 * PS, 1000 * PS])
    np.testing.assert_array_equal(measure.cycles_per_reference(output, reference), [2, 1])


def test_cycles_need_reference_cycle():
    with pytest.raises(MeasurementError, match="1 reference edges"):
        measure.cycles_per_reference([1e-9], [0.0])


# Noise results

NOISE_CASE = CASES / "noise_small.raw"


def test_ascii_raw_reads_every_vector():
    raw = measure.read_ascii_raw(NOISE_CASE)
    assert list(raw["frequency"]) == [1e5, 1e7, 1e9]
    assert raw["onoise_n.xbias.nin"] == pytest.approx([3e-12, 2e-12, 1e-12])
    assert raw["onoise_spectrum"][2] == pytest.approx(1.05e-11)


def test_noise_by_instance_sums_device_totals():
    raw = measure.read_ascii_raw(NOISE_CASE)
    frequency, powers = measure.noise_by_instance(raw, {"bias": "xbias", "stage": "xstage"})
    # Device totals only, so parts such as _id and _1overf are not counted twice.
    assert powers["bias"] == pytest.approx([(3e-12) ** 2 + (4e-12) ** 2, (2e-12) ** 2 + (4e-12) ** 2,
                                            (1e-12) ** 2 + (4e-12) ** 2])
    # The prefix xstage also takes the instance xstage_copy.
    assert powers["stage"] == pytest.approx([(6e-12) ** 2 + (8e-12) ** 2] * 3)
    assert powers["total"][0] == pytest.approx((1.1e-11) ** 2)


def test_noise_by_instance_needs_a_device():
    raw = measure.read_ascii_raw(NOISE_CASE)
    with pytest.raises(MeasurementError):
        measure.noise_by_instance(raw, {"pump": "xcp"})
    with pytest.raises(MeasurementError):
        measure.noise_by_instance({"frequency": raw["frequency"]}, {"bias": "xbias"})


def test_ascii_raw_truncated_fails(tmp_path):
    lines = NOISE_CASE.read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(MeasurementError):
        measure.read_ascii_raw(tmp_path / "cut.raw")


def test_ascii_raw_garbled_fails(tmp_path):
    text = NOISE_CASE.read_text().replace("4.000000000000000e-12", "4.0x0e-12", 1)
    (tmp_path / "garbled.raw").write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_ascii_raw(tmp_path / "garbled.raw")
    with pytest.raises(MeasurementError):
        measure.read_ascii_raw(tmp_path / "missing.raw")
