"""Stage matching bench tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import match  # noqa: E402
from model.measure import MeasurementError  # noqa: E402

PS = 1e-12
CASES = ROOT / "tests" / "cases"
VDD = 0.7


# Sigma arithmetic

def test_device_sigma():
    print("20 mV over the square root of the fin count")
    assert match.device_sigma(1) == pytest.approx(0.020)
    assert match.device_sigma(4) == pytest.approx(0.010)
    assert match.device_sigma(80) == pytest.approx(0.020 / np.sqrt(80))


@pytest.mark.parametrize("fins", [0, -4, 2.5, "4", None, True])
def test_device_sigma_refuses_a_bad_fin_count(fins):
    with pytest.raises(MeasurementError):
        match.device_sigma(fins)


def test_power_sum():
    print("3 and 4 add in power to 5, in either order and either sign")
    assert match.power_sum([3 * PS, 4 * PS]) == pytest.approx(5 * PS)
    assert match.power_sum([-4 * PS, 3 * PS]) == pytest.approx(5 * PS)
    assert match.power_sum([1.0] * 4) == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_power_sum_refuses_missing_or_garbled_shares(values):
    with pytest.raises(MeasurementError):
        match.power_sum(values)


def test_share_of_one_device():
    # A 10 mV step that speeds the stage by 1.6 ps gives 0.16 ps/mV, times 20/sqrt(80) mV.
    expected = 0.16 * 20 / np.sqrt(80) * PS
    assert match.share(-1.6 * PS, 80) == pytest.approx(expected)
    assert match.share(1.6 * PS, 80) == pytest.approx(expected)
    assert match.share(1.6 * PS, 20) == pytest.approx(2 * expected)
    with pytest.raises(MeasurementError):
        match.share(float("nan"), 80)


# Netlist copies

def test_stage_copy_from_the_project_netlist():
    lines, devices = match.shifted_copy((ROOT / "circuits" / "dl_stage.sp").read_text(), "dl_stage")
    print(f"{len(devices)} devices in the stage copy")
    assert lines[0].startswith(".subckt dl_stage_shift in out vbn vbp")
    assert lines[0].endswith("params: dv=0 which=0")
    assert lines[-1] == ".ends dl_stage_shift"
    assert len(devices) == 32
    assert [device["index"] for device in devices] == list(range(1, 33))
    starving = next(device for device in devices if device["name"] == "Nna0")
    assert starving["fins"] == 80 and starving["model"] == "nmos_slvt"
    shifted = [line for line in lines if "delvtrand" in line]
    assert len(shifted) == 32
    assert shifted[starving["index"] - 1].endswith(f"delvtrand={{(which=={starving['index']})*dv}}")
    assert not any("$" in line for line in lines)


def test_copy_joins_continuations_and_numbers_from_first():
    lines, devices = match.shifted_copy((CASES / "match_inverter.sp").read_text(), "cell", first=10)
    assert [device["name"] for device in devices] == ["Np1", "Nn1", "Np2", "Nn2"]
    assert [device["fins"] for device in devices] == [4, 1, 9, 16]
    assert [device["index"] for device in devices] == [10, 11, 12, 13]
    assert devices[1]["nodes"] == ["mid", "in", "vss", "vss"]
    assert "Rload out far 1k" in lines and "Cload far vss 1f" in lines


@pytest.mark.parametrize("case, cell", [("match_no_fins.sp", "cell"), ("match_instance.sp", "cell"),
                                        ("match_unclosed.sp", "cell"), ("match_inverter.sp", "missing")])
def test_copy_refuses_a_garbled_or_missing_cell(case, cell):
    with pytest.raises(MeasurementError):
        match.shifted_copy((CASES / case).read_text(), cell)


def test_copy_refuses_a_cell_given_twice():
    text = (CASES / "match_inverter.sp").read_text()
    with pytest.raises(MeasurementError):
        match.shifted_copy(text + text, "cell")


def test_merge_path_of_one_input():
    _, devices = match.shifted_copy((ROOT / "circuits" / "comb_merge.sp").read_text(), "comb_merge")
    first = {device["name"] for device in match.path_devices(devices, "p0")}
    last = {device["name"] for device in match.path_devices(devices, "p7")}
    print(f"input p0 reaches {len(first)} devices")
    assert len(first) == 20
    assert {"Nn10", "Np10", "Np13", "Np50", "Nn70", "Np80", "Nn80"} <= first
    assert not first & {"Nn20", "Nn30", "Nn40", "Np60"}
    assert {"Nn41", "Np61", "Nn71"} <= last and "Nn10" not in last


def test_measured_stage_swapped_in_the_deck():
    deck = "* deck\nX0 ref tap0 vbn vbp dl_stage\nX1 tap0 tap1 vbn vbp dl_stage\n.control\ntran 1p 1n\n.endc\n"
    text = match.swap_measured_stage(deck, [".subckt dl_stage_shift a b", ".ends dl_stage_shift"], 7, 0.01)
    assert "X1 tap0 tap1 vbn vbp dl_stage_shift which=7 dv=0.0100" in text
    assert "X0 ref tap0 vbn vbp dl_stage\n" in text
    assert text.index(".subckt dl_stage_shift") < text.index(".control")
    with pytest.raises(MeasurementError):
        match.swap_measured_stage(deck.replace("X1", "X9"), [], 7, 0.01)


def test_stage_deck_keeps_only_the_vectors_it_writes():
    settings = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25, "rfac": 1.0, "cfac": 1.0, "wfac": 1.0}
    point = {"vctrl": 0.33, "band": 4, "period": 1e-9}
    text, _, _ = match.stage_deck(settings, point, [".subckt dl_stage_shift a b", ".ends dl_stage_shift"], 7, 0.01)
    saved = [line.split()[1:] for line in text.splitlines() if line.startswith(".save")]
    written = [line.split()[2:] for line in text.splitlines() if line.startswith("wrdata")]
    print(f"stage deck keeps {' '.join(saved[0])}")
    assert saved == written and {"v(tap0)", "v(tap1)"} <= set(saved[0])


def test_stage_slots_repeat_at_one_period():
    for period in (1.0e-9, 4e-9 / 3):
        (band, high, low), (_, measured, after) = match.stage_slots(6, period)
        spacing = high + low + match.model_bench.SLOT_LEAD
        print(f"period {period * 1e12:.1f} ps: rising edges {spacing * 1e12:.1f} ps apart")
        assert abs(spacing - period) <= 0.5 * PS
        assert measured > match.MEASURED_STAGES * period / 8
        assert after > period / 8


# Waveform measurements

def ramp(time_axis, centre, width, rising=True):
    wave = np.clip((time_axis - centre) / width + 0.5, 0, 1) * VDD
    return wave if rising else VDD - wave


def test_rising_delay_known_answer():
    time_axis = np.arange(0, 2000) * PS
    waves = {"time": time_axis, "a": ramp(time_axis, 500 * PS, 40 * PS), "b": ramp(time_axis, 620 * PS, 60 * PS)}
    assert match.rising_delay(waves, "a", "b", VDD / 2, 100 * PS, 1500 * PS) == pytest.approx(120 * PS)
    with pytest.raises(MeasurementError):
        match.rising_delay(waves, "b", "a", VDD / 2, 100 * PS, 1500 * PS)


def test_rising_delay_refuses_falling_or_missing_edges():
    time_axis = np.arange(0, 2000) * PS
    falling = {"time": time_axis, "a": ramp(time_axis, 500 * PS, 40 * PS, False),
               "b": ramp(time_axis, 620 * PS, 60 * PS, False)}
    with pytest.raises(MeasurementError):
        match.rising_delay(falling, "a", "b", VDD / 2, 100 * PS, 1500 * PS)
    rising = {"time": time_axis, "a": ramp(time_axis, 500 * PS, 40 * PS), "b": ramp(time_axis, 620 * PS, 60 * PS)}
    with pytest.raises(MeasurementError):
        match.rising_delay(rising, "a", "b", VDD / 2, 100 * PS, 550 * PS)


def test_tap_replay_spans_the_rails():
    time_axis = np.arange(0, 1500) * 0.7 * PS
    tap = VDD / 2 * (1 + np.tanh((time_axis - 600 * PS) / (25 * PS)))
    waves = {"time": time_axis, "v(tap1)": tap}
    offsets, voltages = match.tap_replay(waves, {"rise": 100 * PS, "fall": 700 * PS, "end": 1000 * PS}, VDD)
    print(f"replay from {offsets[0] * 1e12:.0f} to {offsets[-1] * 1e12:.0f} ps")
    assert voltages[0] == 0 and voltages[-1] == VDD
    assert np.allclose(np.diff(offsets), match.REPLAY_GRID)
    assert np.interp(VDD / 2, voltages, offsets) == pytest.approx(0, abs=0.1 * PS)
    assert -80 * PS < offsets[0] < -50 * PS and 50 * PS < offsets[-1] < 80 * PS
    short = {"time": time_axis, "v(tap1)": 0.6 * tap}
    with pytest.raises(MeasurementError):
        match.tap_replay(short, {"rise": 100 * PS, "fall": 700 * PS, "end": 1000 * PS}, VDD)


@pytest.mark.parametrize("kind", ["tap", "output"])
@pytest.mark.parametrize("span", [100, 420])
def test_tap_source_replays_the_measured_edges(span, kind):
    layout = match.LAYOUTS[kind]
    offsets = np.arange(-span // 2, span // 2 + 1) * PS
    voltages = VDD / 2 * (1 + np.tanh(offsets / (span / 6 * PS)))
    voltages[0], voltages[-1] = 0.0, VDD
    text, crossings, stop = match.tap_source(offsets, voltages, VDD, layout)
    words = text.split()
    times = np.array([float(word[:-1]) for word in words[::2]]) * PS
    levels = np.array([float(word) for word in words[1::2]])
    print(f"{kind} deck, edge span {span} ps: rising edges at "
          f"{', '.join(f'{crossing * 1e12:.0f}' for crossing in crossings)} ps, stop at {stop * 1e12:.0f} ps")
    assert np.all(np.diff(times) > 0)
    assert len(crossings) == layout["edges"]
    assert stop == pytest.approx(crossings[-1] + layout["tail"])
    for index, crossing in enumerate(crossings):
        assert np.interp(crossing, times, levels) == pytest.approx(VDD / 2, abs=1e-3)
        if index in layout["measured"]:
            inside = (offsets >= match.FINE_WINDOW[0]) & (crossing + offsets <= stop)
            replayed = np.interp(crossing + offsets[inside], times, levels)
            assert np.allclose(replayed, voltages[inside], atol=5e-3)
            fine = inside & (offsets <= match.FINE_WINDOW[1])
            assert np.allclose(np.interp(crossing + offsets[fine], times, levels), voltages[fine], atol=1e-4)
    # The tap holds its last level past the stop time.
    assert levels[-1] == pytest.approx(np.interp(stop, times, levels))


@pytest.mark.parametrize("kind", ["tap", "output"])
def test_combiner_deck_keeps_only_the_vectors_it_writes(kind):
    offsets = np.arange(-50, 51) * PS
    voltages = VDD / 2 * (1 + np.tanh(offsets / (20 * PS)))
    voltages[0], voltages[-1] = 0.0, VDD
    settings = {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25, "rfac": 1.0, "cfac": 1.0, "wfac": 1.0}
    text, _, _ = match.combiner_deck(settings, [], (offsets, voltages), 0, 0.0, match.LAYOUTS[kind])
    saved = [line.split()[1:] for line in text.splitlines() if line.startswith(".save")]
    written = [line.split()[2:] for line in text.splitlines() if line.startswith("wrdata")]
    print(f"{kind} deck keeps {' '.join(saved[0])}")
    assert saved == written == [match.COMBINER_PROBES]
    assert match.LAYOUTS[kind]["probe"] in match.COMBINER_PROBES
    assert text.index(".save") < text.index(".control")


def clock(edges, time_axis):
    """A divided clock that toggles at each edge time, starting low."""
    wave = np.zeros_like(time_axis)
    for edge in edges:
        wave = np.where(time_axis >= edge, VDD - wave, wave)
    return wave


def test_edge_delays_by_direction():
    time_axis = np.arange(0, 4000) * 0.5 * PS
    crossings = [300 * PS, 800 * PS, 1300 * PS]
    out = clock([380 * PS, 882 * PS, 1387 * PS], time_axis)
    delays = match.edge_delays({"time": time_axis, "v(clk_out)": out}, "v(clk_out)", crossings, (1, 2), VDD / 2)
    print(f"rise {delays['rise'] * 1e12:.2f} ps, fall {delays['fall'] * 1e12:.2f} ps")
    assert delays["fall"] == pytest.approx(82 * PS, abs=0.5 * PS)
    assert delays["rise"] == pytest.approx(87 * PS, abs=0.5 * PS)
    first = match.edge_delays({"time": time_axis, "v(clk_out)": out}, "v(clk_out)", crossings, (0,), VDD / 2)
    assert first == {"rise": pytest.approx(80 * PS, abs=0.5 * PS)}


def test_edge_delays_refuse_a_missing_edge_or_a_stuck_divider():
    time_axis = np.arange(0, 4000) * 0.5 * PS
    crossings = [300 * PS, 800 * PS, 1300 * PS]
    missing = clock([380 * PS, 882 * PS], time_axis)
    with pytest.raises(MeasurementError):
        match.edge_delays({"time": time_axis, "v(clk_out)": missing}, "v(clk_out)", crossings, (1, 2), VDD / 2)
    # Two rising edges, so the divider did not toggle between them
    stuck = np.where((time_axis > 882 * PS) & (time_axis < 1000 * PS), VDD, 0.0)
    stuck = np.where(time_axis > 1387 * PS, VDD, stuck)
    with pytest.raises(MeasurementError):
        match.edge_delays({"time": time_axis, "v(clk_out)": stuck}, "v(clk_out)", crossings, (1, 2), VDD / 2)



def test_tap_deck_reads_the_rise_of_a_short_merged_pulse():
    time_axis = np.arange(0, 1000) * 0.5 * PS
    crossings = [200 * PS]
    merged = np.where((time_axis >= 231 * PS) & (time_axis < 272 * PS), VDD, 0.0)
    waves = {"time": time_axis, "v(merged)": merged}
    with pytest.raises(MeasurementError):
        match.edge_delays(waves, "v(merged)", crossings, (0,), VDD / 2)
    delays = match.edge_delays(waves, "v(merged)", crossings, (0,), VDD / 2, directions=(True,))
    print(f"rise {delays['rise'] * 1e12:.2f} ps after the tap edge")
    assert delays == {"rise": pytest.approx(31 * PS, abs=0.5 * PS)}
    # A second rising edge in the window still fails
    twice = np.where((time_axis >= 300 * PS) & (time_axis < 320 * PS), VDD, merged)
    with pytest.raises(MeasurementError):
        match.edge_delays({"time": time_axis, "v(merged)": twice}, "v(merged)", crossings, (0,), VDD / 2,
                          directions=(True,))

# Worst-of-16 draw

def test_period_errors_known_answers():
    print("one stage 1 ps long and the next 1 ps short: 2 ps on the odd edge")
    stage = [1.0, -1.0, 0, 0, 0, 0, 0, 0]
    assert match.period_errors(stage, [0.0] * 8) == pytest.approx(2.0)
    print("tap 0's combiner 0.5 ps late: 1 ps on the even edge")
    assert match.period_errors([0.0] * 8, [0.5, 0, 0, 0, 0, 0, 0, 0]) == pytest.approx(1.0)
    assert match.period_errors([0.0] * 8, [0, 0.5, 0, 0, 0, 0, 0, 0]) == pytest.approx(1.0)
    print("equal stage errors leave the line at one period and the taps evenly spaced")
    assert match.period_errors([0.3] * 8, [0.0] * 8) == pytest.approx(0.0)
    print("a single long stage is taken back by the control over all eight")
    assert match.period_errors([8.0, 0, 0, 0, 0, 0, 0, 0], [0.0] * 8) == pytest.approx(8.0)


def test_period_errors_by_sample():
    stage = np.zeros((2, 8))
    stage[1, :2] = [1.0, -1.0]
    combiner = np.zeros((2, 8))
    combiner[0, 0] = 2.0
    assert match.period_errors(stage, combiner) == pytest.approx([4.0, 2.0])
    assert match.period_errors(stage[::-1], combiner[::-1]) == pytest.approx([2.0, 4.0])


@pytest.mark.parametrize("stage, combiner", [([0.0] * 7, [0.0] * 7), ([0.0] * 8, [0.0] * 7),
                                             ([0.0] * 7 + [float("nan")], [0.0] * 8)])
def test_period_errors_refuse_garbled_errors(stage, combiner):
    with pytest.raises(ValueError):
        match.period_errors(stage, combiner)


def test_worst_of_16_against_the_first_stage():
    # The plan's section on matching gives a median of 12.1 ps at 4.0 GHz for 1.95 ps and 0.72 ps.
    median, high = match.prediction(1.95 * PS, 0.72 * PS)
    print(f"median {median * 1e12:.2f} ps, 90th percentile {high * 1e12:.2f} ps")
    assert median == pytest.approx(12.1 * PS, abs=0.2 * PS)
    assert high == pytest.approx(14.6 * PS, abs=0.3 * PS)


def test_worst_of_16_scales_with_sigma():
    single = match.worst_of_samples(1.0, 0.5)
    double = match.worst_of_samples(2.0, 1.0)
    assert np.allclose(double, 2 * single)
    assert np.median(match.worst_of_samples(1.0, 0.0)) < np.median(match.worst_of_samples(1.0, 0.5))


@pytest.mark.parametrize("stage, combiner", [(-1.0, 0.5), (1.0, float("nan")), (float("inf"), 0.5)])
def test_worst_of_16_refuses_a_bad_sigma(stage, combiner):
    with pytest.raises(ValueError):
        match.worst_of_samples(stage, combiner)


# Lock search

def fake_line(monkeypatch, line):
    """The short line replaced by a known line delay line(band, vctrl), counting its runs and their steps."""
    runs = []
    steps = fake_line.steps = []

    def delays_at(settings, vctrl, log, bands, step=None):
        runs.append(vctrl)
        steps.append(step)
        return np.array([line(band, vctrl) / 8 for band in bands]), 0.0

    monkeypatch.setattr(match.model_bench, "delays_at", delays_at)
    return runs


def known_line(band, vctrl):
    return (0.6 + 0.07 * band) * 1e-9 * np.exp(-1.8 * (vctrl - 0.35))


def test_lock_control_known_answer(monkeypatch):
    runs = fake_line(monkeypatch, known_line)
    guide = match.Parameters.nominal("tt")
    period = 1.0e-9
    expected = 0.35 + np.log(known_line(6, 0.35) / period) / 1.8
    found = match.lock_control({"vdd": 0.7}, 6, period, 0.35, known_line(6, 0.35), guide)
    print(f"lock control {found:.5f} V against {expected:.5f} V in {len(runs)} runs")
    assert found == pytest.approx(expected, abs=2e-3)
    assert abs(np.log(known_line(6, found) / period)) < match.LOCK_ACCURACY
    assert len(runs) <= match.LOCK_STEPS


def test_lock_control_refuses_a_band_out_of_reach(monkeypatch):
    fake_line(monkeypatch, known_line)
    guide = match.Parameters.nominal("tt")
    with pytest.raises(MeasurementError):
        match.lock_control({"vdd": 0.7}, 15, 0.5e-9, 0.35, known_line(15, 0.35), guide)


def test_lock_points_pick_the_searched_band(monkeypatch):
    fake_line(monkeypatch, known_line)
    points = match.lock_points(dict(match.spice.CORNERS["tt"]))
    print(", ".join(f"{point['end']}: band {point['band']} at {point['vctrl']:.4f} V" for point in points))
    assert [point["end"] for point in points] == ["1000mhz", "750mhz"]
    for point in points:
        # The search keeps the slowest band that reads short at the mid preset.
        assert known_line(point["band"], 0.35) <= point["period"] < known_line(point["band"] + 1, 0.35)
        assert abs(np.log(known_line(point["band"], point["vctrl"]) / point["period"])) < match.LOCK_ACCURACY
    # The deck of every band starts at the step it runs through, the one-band decks at the corner's own
    print(f"steps of the decks: {fake_line.steps}")
    assert fake_line.steps[0] == 1e-12
    assert all(step is None for step in fake_line.steps[1:])


def test_output_deck_runs_at_the_first_end():
    points = [{"end": "1000mhz"}, {"end": "750mhz"}]
    assert match.kinds_at(points, points[0]) == ("stage", "tap", "output")
    assert match.kinds_at(points, points[1]) == ("stage", "tap")
    assert match.kinds_at(points, points[1], every_end=True) == ("stage", "tap", "output")
