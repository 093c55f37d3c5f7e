"""Interpolator bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import interpolator  # noqa: E402
import pi  # noqa: E402
import spice  # noqa: E402
from model.measure import MeasurementError  # noqa: E402

PS = 1e-12
T = pi.PERIOD
STEP = T / pi.CODES
VDD = 0.7
LATENCY = 300 * PS


def clock(plan, offsets, stop, edge=20 * PS, resolution=1 * PS):
    """clk_retime with 50 % duty, each rising edge LATENCY plus weight T/128 plus its offset after a launch.

    Every launch of tap sel from a code's change to the next change makes an edge of that code, so each
    window also holds the edge of the launch that is not measured.
    """
    rises = []
    for index, entry in enumerate(plan):
        end = plan[index + 1]["change"] if index + 1 < len(plan) else stop
        first = pi.LEAD + (entry["code"] >> 4) * T / 8
        for launch in first + np.arange(0, (stop - first) / T) * T:
            if entry["change"] <= launch < end:
                rises.append(launch + LATENCY + (entry["code"] & 15) * STEP + offsets[index])
    time = np.arange(0, stop, resolution)
    voltage = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - (rise - edge / 2)) / edge, 0, 1)
        down = np.clip((time - (rise + T / 2 - edge / 2)) / edge, 0, 1)
        voltage += VDD * (up - down)
    return time, np.clip(voltage, 0, VDD)


def reference(stop):
    return pi.LEAD + np.arange(0, (stop - pi.LEAD) / T) * T


def phases_of(offsets):
    """Phases of the codes for a series of offsets from the ideal ramp, folded into one period."""
    return (LATENCY + np.arange(pi.CODES) * STEP + np.asarray(offsets)) % T


def figures_of(offsets):
    plan = pi.schedule()
    stop = plan[-1]["launch"] + T
    time, voltage = clock(plan, offsets, stop)
    edges = pi.code_edges(time, voltage, VDD / 2, plan)
    return pi.interpolator_figures(pi.code_phases(edges, reference(stop), T), T), edges, plan


# Whole chain on a known ramp

def test_known_ramp_gives_equal_steps():
    print("codes on an ideal ramp of T/128 through the waveform, phase and figure steps")
    results, edges, plan = figures_of(np.zeros(pi.CODES))
    assert len(edges) == pi.CODES
    assert results["monotonic"] == 1
    assert results["step_min_ps"] == pytest.approx(STEP / PS, abs=0.01)
    assert results["step_max_ps"] == pytest.approx(STEP / PS, abs=0.01)
    assert results["step_mean_ps"] == pytest.approx(7.8125, abs=0.01)
    assert results["inl_ps"] < 0.02
    # Each measured edge is the code's own, its latency after the measured launch
    assert edges[0] - plan[0]["launch"] == pytest.approx(LATENCY, abs=0.01 * PS)


def test_known_bow_gives_its_amplitude():
    print("a sine of 2 ps over each sixteen codes reads as 2 ps of INL")
    bow = 2 * PS * np.sin(2 * np.pi * np.arange(pi.CODES) / 16)
    results, _, _ = figures_of(bow)
    assert results["inl_ps"] == pytest.approx(2.0, abs=0.02)
    assert results["worst_code"] % 16 in (4, 12)
    assert results["monotonic"] == 1


def test_non_monotonic_codes_through_the_waveform():
    print("codes 40 and 41 swapped: not monotonic, the smallest step ends at code 41")
    offsets = np.zeros(pi.CODES)
    offsets[40], offsets[41] = STEP, -STEP
    results, _, _ = figures_of(offsets)
    assert results["monotonic"] == 0
    assert results["smallest_step_code"] == 41
    assert results["step_min_ps"] == pytest.approx(-STEP / PS, abs=0.01)


# Figures from phases

def test_smallest_step_in_both_orders():
    print("two short steps of 3 and 5 ps, in both orders, the 3 ps one is picked")
    for early, late in ((3, 5), (5, 3)):
        steps = np.full(pi.CODES - 1, 0.0)
        steps[10] = early * PS - STEP
        steps[100] = late * PS - STEP
        # Keep the turn at one period by moving the rest onto the next code
        steps[11] -= steps[10]
        steps[101] -= steps[100]
        offsets = np.concatenate([[0.0], np.cumsum(steps)])
        results = pi.interpolator_figures(phases_of(offsets), T)
        assert results["step_min_ps"] == pytest.approx(3.0, abs=1e-6)
        assert results["smallest_step_code"] == (11 if early == 3 else 101)
        assert results["monotonic"] == 1


def test_decreasing_step_in_both_orders():
    print("one backward step, early and late, is not monotonic")
    for place in (5, 120):
        offsets = np.zeros(pi.CODES)
        offsets[place] = -1.5 * STEP
        results = pi.interpolator_figures(phases_of(offsets), T)
        assert results["monotonic"] == 0
        assert results["smallest_step_code"] == place


def test_largest_deviation_in_both_orders():
    print("deviations of +3 and -1 ps at two codes, in both orders, the 3 ps one is the INL")
    for first, second in ((3, -1), (-1, 3)):
        offsets = np.zeros(pi.CODES)
        offsets[20], offsets[90] = first * PS, second * PS
        results = pi.interpolator_figures(phases_of(offsets), T)
        mean = 2 * PS / pi.CODES
        assert results["inl_ps"] == pytest.approx((3 * PS - mean) / PS, abs=1e-6)
        assert results["worst_code"] == (20 if first == 3 else 90)


def test_two_turns_fail():
    print("codes that step T/64 turn twice around the period and fail")
    phases = (LATENCY + np.arange(pi.CODES) * 2 * STEP) % T
    with pytest.raises(MeasurementError, match="turn 2.000 times"):
        pi.interpolator_figures(phases, T)


def test_reversed_codes_fail():
    print("codes that step back by T/128 turn minus once and fail")
    phases = (LATENCY - np.arange(pi.CODES) * STEP) % T
    with pytest.raises(MeasurementError, match="turn -1.000 times"):
        pi.interpolator_figures(phases, T)


def test_too_few_or_bad_phases_fail():
    print("two phases, and a phase that is not a number, fail")
    with pytest.raises(MeasurementError):
        pi.interpolator_figures([0.0, 1 * PS], T)
    phases = phases_of(np.zeros(pi.CODES))
    phases[7] = np.nan
    with pytest.raises(MeasurementError, match="not a number"):
        pi.interpolator_figures(phases, T)


# Edges and phases from a waveform

def test_truncated_waveform_fails():
    print("a waveform that ends inside the last code's window fails")
    plan = pi.schedule()
    stop = plan[-1]["launch"] + T
    time, voltage = clock(plan, np.zeros(pi.CODES), stop)
    keep = time < plan[-1]["launch"] + 0.1 * T
    with pytest.raises(MeasurementError, match="ends at"):
        pi.code_edges(time[keep], voltage[keep], VDD / 2, plan)


def test_extra_edge_fails():
    print("a glitch inside a code's window gives two edges and fails")
    plan = pi.schedule()
    stop = plan[-1]["launch"] + T
    time, voltage = clock(plan, np.zeros(pi.CODES), stop)
    glitch = (time > plan[30]["launch"] + 0.05 * T) & (time < plan[30]["launch"] + 0.1 * T)
    voltage = np.where(glitch, VDD - voltage, voltage)
    with pytest.raises(MeasurementError, match="code 30: 2 rising edges"):
        pi.code_edges(time, voltage, VDD / 2, plan)


def test_missing_edge_fails():
    print("a code whose clock stops gives no edge and fails")
    plan = pi.schedule()
    stop = plan[-1]["launch"] + T
    time, voltage = clock(plan, np.zeros(pi.CODES), stop)
    dead = (time > plan[77]["launch"]) & (time < plan[78]["launch"])
    voltage = np.where(dead, 0.0, voltage)
    with pytest.raises(MeasurementError, match="code 77: 0 rising edges"):
        pi.code_edges(time, voltage, VDD / 2, plan)


def test_flat_waveform_fails():
    print("a clock that never switches fails")
    plan = pi.schedule()
    time = np.linspace(0, plan[-1]["launch"] + T, 1000)
    with pytest.raises(MeasurementError):
        pi.code_edges(time, np.zeros_like(time), VDD / 2, plan)


def test_phase_needs_a_reference_edge():
    print("an edge with no reference edge before it, or more than a period after it, fails")
    with pytest.raises(MeasurementError, match="no reference edge"):
        pi.code_phases([1 * PS], [2 * PS], T)
    with pytest.raises(MeasurementError, match="reference edge is missing"):
        pi.code_phases([2.5 * T], [0.0, T], T)
    assert pi.code_phases([1.3 * T], [0.0, T], T)[0] == pytest.approx(0.3 * T)


# Lock point

def test_lock_rise_interpolates_at_the_target():
    print("stage delays 150, 125 and 100 ps with rises 100, 80 and 60 ps give 80 ps at 125 ps")
    rise, vctrl = pi.lock_rise([0.2, 0.35, 0.5], [150 * PS, 125 * PS, 100 * PS], [100 * PS, 80 * PS, 60 * PS], 125 * PS)
    assert rise == pytest.approx(80 * PS)
    assert vctrl == pytest.approx(0.35)
    rise, vctrl = pi.lock_rise([0.5, 0.2, 0.35], [100 * PS, 150 * PS, 125 * PS], [60 * PS, 100 * PS, 80 * PS], 140 * PS)
    assert rise == pytest.approx(92 * PS)
    assert vctrl == pytest.approx(0.26)


def test_lock_rise_outside_or_rising_fails():
    print("a target outside the span and a delay that rises with the control fail")
    with pytest.raises(MeasurementError, match="outside"):
        pi.lock_rise([0.2, 0.35, 0.5], [150 * PS, 125 * PS, 100 * PS], [1, 1, 1], 160 * PS)
    with pytest.raises(MeasurementError, match="does not fall"):
        pi.lock_rise([0.2, 0.35, 0.5], [100 * PS, 125 * PS, 150 * PS], [1, 1, 1], 125 * PS)


# Schedule and deck

def test_schedule_keeps_the_codes_apart():
    print("every code changes a quarter period before a launch of its tap sel, after the last edge")
    plan = pi.schedule()
    assert [entry["code"] for entry in plan] == list(range(pi.CODES))
    for previous, entry in zip(plan, plan[1:]):
        gap = entry["change"] - previous["launch"]
        sel_moved = (entry["code"] >> 4) != (previous["code"] >> 4)
        assert gap == pytest.approx(0.875 * T if sel_moved else 0.75 * T, abs=0.5 * PS)
        eighths = (entry["launch"] - pi.LEAD) / (T / 8)
        assert eighths == pytest.approx(round(eighths), abs=1e-3)
        assert round(eighths) % 8 == entry["code"] >> 4
        assert entry["launch"] - entry["change"] == pytest.approx(1.25 * T, abs=0.5 * PS)


def test_code_bits_and_sources():
    print("code 72 is sel 4 and weight 8, and out-of-range codes fail")
    assert interpolator.code_bits(72) == {"weight0": 0, "weight1": 0, "weight2": 0, "weight3": 1, "sel0": 0, "sel1": 0,
                                "sel2": 1}
    assert "vsel2 sel2 0 0.7" in interpolator.code_sources(72, 0.7)
    assert "vweight0 weight0 0 0.0" in interpolator.code_sources(72, 0.7)
    with pytest.raises(ValueError):
        interpolator.code_bits(128)


def test_deck_sources():
    print("the deck has eight tap sources through 50 ohm with the ramp of the measured edge")
    settings = dict(spice.CORNERS["tt"])
    text, plan, stop = pi.deck(settings, 80 * PS)
    assert text.count(" PULSE(0 {vdd} ") == 8
    assert text.count(" 50\n") == 8 + 7
    # 80 ps from 20 to 80 % is a 134 ps ramp, tap 3 crossing mid-supply at LEAD + 375 ps
    assert "Vtap3 tapsource3 0 PULSE(0 {vdd} 1308p 134p 134p 366p 1000p)" in text
    sel2 = next(line for line in text.splitlines() if line.startswith("Vsel2 "))
    assert sel2.count("p ") == 3 and f"{pi.model_bench.ps(plan[64]['change'])} 0.0000" in sel2
    assert stop == pytest.approx(plan[-1]["launch"] + T)


# Groups of codes

def test_groups_cover_every_code_once():
    print(f"{pi.GROUPS} groups of consecutive codes cover codes 0 to 127 once, in order")
    groups = pi.groups()
    assert len(groups) == pi.GROUPS
    assert [code for group in groups for code in group] == list(range(pi.CODES))
    assert len({len(group) for group in groups}) == 1


def test_group_schedule_starts_like_the_first_code():
    print("the first code of a group stands from time zero and is measured on its second launch")
    for codes in ([16 + code for code in range(16)], [112 + code for code in range(16)]):
        plan = pi.schedule(codes)
        assert [entry["code"] for entry in plan] == codes
        assert plan[0]["change"] == 0.0
        assert plan[0]["launch"] == pytest.approx(pi.LEAD + (codes[0] >> 4) * T / 8 + T, abs=0.5 * PS)
        # The rest keep the spacing of the whole sweep
        whole = pi.schedule()
        offset = whole[codes[0]]["launch"] - plan[0]["launch"]
        for entry in plan:
            assert whole[entry["code"]]["launch"] - entry["launch"] == pytest.approx(offset, abs=0.5 * PS)


def test_group_deck_holds_only_its_codes():
    print("the deck of codes 64 to 79 starts at sel 4 and never changes sel")
    settings = dict(spice.CORNERS["tt"])
    codes = list(range(64, 80))
    text, plan, stop = pi.deck(settings, 80 * PS, codes)
    sel2 = next(line for line in text.splitlines() if line.startswith("Vsel2 "))
    assert sel2.startswith("Vsel2 sel2source 0 PWL(0 0.7000 ") and sel2.count("p ") == 1
    assert stop == pytest.approx(plan[-1]["launch"] + T)
    assert stop < pi.schedule()[-1]["launch"] / 4


def fake_groups(monkeypatch, offsets, failing=None):
    """run_group replaced by phases of a ramp with offsets, the later groups finishing first."""
    import time as clock_time

    def run_group(settings, rise, codes):
        clock_time.sleep(0.02 * (pi.CODES - codes[0]) / pi.CODES)
        if codes[0] == failing:
            raise MeasurementError(f"code {codes[0]}: no edge")
        return phases_of(offsets)[codes], LATENCY if codes[0] == 0 else 0.0, 1.5

    monkeypatch.setattr(pi, "run_group", run_group)


def test_groups_join_in_code_order(monkeypatch):
    print("groups that finish in reverse order still give the phases in code order")
    fake_groups(monkeypatch, np.zeros(pi.CODES))
    results, cpu = pi.run_codes({"name": "tt"}, 80 * PS)
    assert results["monotonic"] == 1
    assert results["inl_ps"] < 1e-6
    assert results["step_min_ps"] == pytest.approx(STEP / PS, abs=1e-6)
    assert results["latency_code0_ps"] == pytest.approx(LATENCY / PS)
    assert cpu == pytest.approx(1.5 * pi.GROUPS)


def test_step_back_across_a_group_boundary(monkeypatch):
    print("codes 31 and 32 swapped across two groups: not monotonic at code 32")
    offsets = np.zeros(pi.CODES)
    offsets[31], offsets[32] = STEP, -STEP
    fake_groups(monkeypatch, offsets)
    results, _ = pi.run_codes({"name": "tt"}, 80 * PS)
    assert results["monotonic"] == 0
    assert results["smallest_step_code"] == 32
    assert results["step_min_ps"] == pytest.approx(-STEP / PS, abs=1e-6)


def test_failed_group_fails_the_sweep(monkeypatch):
    print("a group that fails its measurement fails the whole sweep")
    fake_groups(monkeypatch, np.zeros(pi.CODES), failing=48)
    monkeypatch.setattr(pi.spice, "stop_all", lambda: None)
    with pytest.raises(MeasurementError, match="code 48"):
        pi.run_codes({"name": "tt"}, 80 * PS)


def test_deck_saves_what_it_writes(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = pi.deck(spice.CORNERS["tt"], 80 * PS, codes=range(4))[0]
    saved = [line.split()[1:] for line in text.splitlines() if line.startswith(".save ")]
    written = [line.split()[2:] for line in text.splitlines() if line.startswith("wrdata ")]
    print(f"saves {saved}, writes {written}")
    assert saved == written == [pi.PROBES]
