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
    for plan in model_bench.kick_plans(period):
        _, timing, stop = model_bench.kick_deck(model_bench.spice.CORNERS["ss"], 8, 0.3, period, plan)
        for slot in timing:
            high, low = slot["fall"] - slot["rise"], slot["end"] - slot["fall"]
            assert high >= 3.0 * stage + model_bench.SLOT_MARGIN - 1 * PS
            assert low == pytest.approx(high, abs=1 * PS)
            if slot["node"] in ("mid", "out"):
                assert slot["centre"] > slot["rise"] - 0.5 * stage
        print(f"{frequency / 1e9:.2f} GHz: each half of a kick cycle {high / PS:.0f} ps, stage {stage / PS:.0f} ps, "
              f"{len(timing)} cycles in {stop * 1e9:.1f} ns")


def test_kick_runs_hold_every_kick_once():
    print(f"{model_bench.KICK_PARTS} kick runs: each starts with a first cycle, the first run has two quiet cycles, "
          f"each later run repeats the kick before its own, the last ends with a quiet cycle, every kick once in order")
    plans = model_bench.kick_plans(1 / 0.75e9)
    assert len(plans) == model_bench.KICK_PARTS
    assert all(plan[0][0] == "first" for plan in plans)
    assert [cycle[0] for cycle in plans[0][1:3]] == ["none", "none"] and plans[-1][-1][0] == "none"
    assert sum(cycle[0] == "none" for plan in plans for cycle in plan) == 3
    assert plans[-1][-2][2] == 2 * model_bench.KICK_CHARGE
    kicks = [cycle for plan in plans for cycle in plan if cycle[3]]
    assert len(kicks) == 2 * model_bench.KICKS_PER_NODE + 1
    assert [cycle[0] for cycle in kicks] == ["mid"] * 14 + ["out"] * 15
    assert sum(cycle[2] > model_bench.KICK_CHARGE for cycle in kicks) == 1
    mids = [cycle[1] for cycle in kicks if cycle[0] == "mid"]
    assert mids == sorted(mids)
    # Every measured kick follows the cycle that it follows in one run of them all
    single = [("first", 0.0, 0.0), ("none", 0.0, 0.0), ("none", 0.0, 0.0)] + [cycle[:3] for cycle in kicks]
    for plan in plans:
        for before, cycle in zip(plan, plan[1:]):
            if cycle[3]:
                assert before[:3] == single[single.index(cycle[:3]) - 1]
    # A first and a repeated kick more for each later run
    assert sum(map(len, plans)) == len(kicks) + 4 + 2 * (model_bench.KICK_PARTS - 1)
    assert max(map(len, plans)) - min(map(len, plans)) <= 1


def slot_waves(slots, tap2):
    """Waves of one kick run at 1 ps: tap 0, tap 1 and tap 2 rise and x1.mid falls in each cycle.

    tap2 gives the delay of tap 2 after the reference edge for each slot.
    """
    stop = slots[-1]["end"]
    time = np.arange(0, stop + 2 * PS, 1 * PS)
    delays = {"v(tap0)": 20 * PS, "v(x1.mid)": 60 * PS, "v(tap1)": 110 * PS}
    waves = {"time": time}
    for name in ("v(tap0)", "v(x1.mid)", "v(tap1)", "v(tap2)"):
        voltage = np.zeros_like(time)
        for slot in slots:
            delay = tap2(slot) if name == "v(tap2)" else delays[name]
            up = np.clip((time - (slot["rise"] + delay - 10 * PS)) / (20 * PS), 0, 1)
            down = np.clip((time - (slot["fall"] + delay - 10 * PS)) / (20 * PS), 0, 1)
            voltage += 0.7 * (up - down)
        waves[name] = 0.7 - voltage if name == "v(x1.mid)" else voltage
    return waves


def fake_kicks(monkeypatch, sensitivity, quiet_shift=0.0, drop_double=False, repeat_shift=0.0):
    """kick_run replaced by waves whose tap 2 moves by sensitivity(node, offset) times each kick's charge.

    quiet_shift moves tap 2 in the quiet cycle of the last run, repeat_shift in the repeated kicks.
    """
    period = 1 / 0.75e9
    crossings = {"mid": 60 * PS, "out": 110 * PS}

    def kick_run(settings, band, vctrl, kick_period, plan, part, log):
        if drop_double:
            plan = [cycle for cycle in plan if cycle[2] <= model_bench.KICK_CHARGE]
        _, timing, _ = model_bench.kick_deck(model_bench.spice.CORNERS["tt"], 8, 0.3, period, plan)

        def tap2(slot):
            delay = 370 * PS
            if slot["node"] in crossings:
                offset = slot["centre"] - slot["rise"] - crossings[slot["node"]]
                delay += sensitivity(slot["node"], offset) * slot["charge"]
            if slot["node"] == "none" and part == model_bench.KICK_PARTS - 1:
                delay += quiet_shift
            if slot["node"] in crossings and not slot["measured"]:
                delay += repeat_shift
            return delay

        waves = slot_waves(timing, tap2)
        return [dict(slot, waves=waves) for slot in timing], 2.0

    monkeypatch.setattr(model_bench, "kick_run", kick_run)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    return period


def known_sensitivity(node, offset):
    """Edge shift per charge, s/C: a mid node that delays and an output that advances, both on a ramp."""
    scale = 1e-12 / 0.1e-15
    return scale * (0.5 + offset / 200e-12) * (1 if node == "mid" else -2)


def test_kick_runs_give_the_known_sensitivity(monkeypatch):
    print("three kick runs with a known sensitivity on each node give it back, with a linearity of 1")
    period = fake_kicks(monkeypatch, known_sensitivity)
    result, linearity, cpu = model_bench.measure_sensitivity(model_bench.spice.CORNERS["tt"], 8, 0.3, period,
                                                             lambda text: None)
    assert cpu == pytest.approx(2.0 * model_bench.KICK_PARTS)
    assert linearity == pytest.approx(1.0, abs=0.01)
    for node in ("mid", "out"):
        points = result[node]
        assert len(points) == model_bench.KICKS_PER_NODE
        expected = [known_sensitivity(node, offset) for offset in points[:, 0]]
        # 0.01 ps of edge on a kick of 0.1 fC
        assert points[:, 1] == pytest.approx(expected, abs=0.01e-12 / 0.1e-15)
    assert np.all(np.diff(result["mid"][:, 0]) > 0)
    assert result["mid"][0, 1] > 0 > result["out"][0, 1]


def test_repeated_kicks_are_not_measured(monkeypatch):
    print("repeated kicks 1 ps off move no sensitivity")
    period = fake_kicks(monkeypatch, known_sensitivity, repeat_shift=1e-12)
    result, _, _ = model_bench.measure_sensitivity(model_bench.spice.CORNERS["tt"], 8, 0.3, period, lambda text: None)
    for node in ("mid", "out"):
        expected = [known_sensitivity(node, offset) for offset in result[node][:, 0]]
        assert result[node][:, 1] == pytest.approx(expected, abs=0.001e-12 / 0.1e-15)


def test_kick_runs_that_disagree_fail(monkeypatch):
    print("a quiet cycle of the last run 0.1 ps off the first run's fails")
    period = fake_kicks(monkeypatch, known_sensitivity, quiet_shift=0.1e-12)
    with pytest.raises(model_bench.measurements.MeasurementError, match="quiet cycles differ"):
        model_bench.measure_sensitivity(model_bench.spice.CORNERS["tt"], 8, 0.3, period, lambda text: None)


def test_kick_runs_need_the_double_kick(monkeypatch):
    print("kick runs without the double kick fail")
    period = fake_kicks(monkeypatch, known_sensitivity, drop_double=True)
    with pytest.raises(model_bench.measurements.MeasurementError, match="double kick"):
        model_bench.measure_sensitivity(model_bench.spice.CORNERS["tt"], 8, 0.3, period, lambda text: None)


def test_swallow_runs_split_the_bands_in_order(monkeypatch):
    print("the swallow runs take consecutive bands, every band once, and the ratios come back by band")
    seen = []

    def swallow_run(settings, plans, part, log):
        seen.append((part, [plan[0] for plan in plans]))
        found = []
        for band, narrowest, delay in plans:
            for polarity in ("high", "low"):
                layout = train(polarity, [1.15 * narrowest, narrowest, 0.85 * narrowest])
                layout["band"] = band
                # Band b passes its widest b - 10 pulses
                passed = [index < band - 10 for index in range(3)]
                found.append((layout, tap8_edges(layout, passed)))
        return found, 3.0

    monkeypatch.setattr(model_bench, "swallow_run", swallow_run)
    controls = np.array([0.0, 0.35, 0.7])
    table = np.tile(np.arange(16)[:, None] * 100 * PS + 800 * PS, (1, 3))
    spans = {band: [0.8e9, 1.0e9] for band in (10, 11, 12, 13, 14)}
    ratios, rows, cpu = model_bench.measure_swallow(model_bench.spice.CORNERS["tt"], table, controls, spans,
                                                    lambda text: None)
    assert sorted(seen) == [(0, [10, 11]), (1, [12, 13, 14])]
    assert cpu == pytest.approx(6.0)
    assert [row["band"] for row in rows] == [10, 10, 11, 11, 12, 12, 13, 13, 14, 14]
    narrowest = 0.4 / 1.0e9
    for row in rows:
        stage = table[row["band"], 0] / 8
        if row["band"] == 10:
            assert row["shortest"] is None
        else:
            assert row["shortest"] == pytest.approx([1.15, 1.0, 0.85][min(row["band"] - 10, 3) - 1] * narrowest)
        assert ratios[row["band"], 0 if row["polarity"] == "high" else 1] == pytest.approx(row["ratio"])
        assert row["ratio"] > stage / (1.2 * narrowest)
    assert np.isnan(ratios[9]).all() and np.isnan(ratios[15]).all()


# Saved vectors

def saved_and_written(text):
    """Vectors of a deck's .save line and of its wrdata command."""
    saves = [line.split()[1:] for line in text.splitlines() if line.startswith(".save ")]
    written = [line.split()[2:] for line in text.splitlines() if line.startswith("wrdata ")]
    assert len(saves) == 1 and len(written) == 1
    return saves[0], written[0]


def test_transient_decks_save_what_they_write(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    settings = model_bench.spice.CORNERS["tt"]
    period = 1.0 / 0.75e9
    decks = {"short line": model_bench.delay_deck(settings, 0.35, [(5, 300 * PS, 300 * PS)])[0],
             "swallow": model_bench.swallow_deck(settings, [(8, 0.4 * period, DELAY)])[0],
             "kicks": model_bench.kick_deck(settings, 8, 0.3, period, model_bench.kick_plans(period)[0])[0]}
    for name, text in decks.items():
        saved, written = saved_and_written(text)
        print(f"{name}: saves {' '.join(saved)}")
        assert saved == written
    capacitance = model_bench.capacitance_deck(settings)
    print(f"loop capacitance: {[line for line in capacitance.splitlines() if line.startswith('.save')][0]}")
    assert ".save v(vctrl_off)" in capacitance.splitlines() and "mag(v(vctrl_off))" in capacitance


# Bias shares

STAGE = 160 * PS
PERIOD = 1333 * PS


def share_delays(shares_by_step, changes, quiet=3, base=STAGE):
    """Launch delays of a share run: quiet launches, then each step's launches with known shares."""
    delays, level = [base] * quiet, base
    for shares, change in zip(shares_by_step, changes):
        delays += [level + share * change for share in shares]
        level += change
    return np.array(delays)


def share_edges(delays, offset=150 * PS):
    """Reference rises and the tap 0 and tap 1 rises of launches with the given stage delays."""
    rises = 100 * PS + PERIOD * np.arange(len(delays))
    tap0 = rises + offset
    return rises, tap0, tap0 + np.asarray(delays)


def test_shares_of_known_steps():
    known = [[0.55, 0.9, 1.0, 1.0], [0.7, 0.97, 1.0, 1.0], [0.8, 1.0, 1.0, 1.0], [0.95, 1.0, 1.0, 1.0]]
    delays = share_delays(known, [-1.5 * PS, 1.5 * PS, -1.5 * PS, 1.5 * PS])
    rises, tap0, tap1 = share_edges(delays)
    found = model_bench.launch_delays(rises, tap0, tap1, PERIOD)
    assert found == pytest.approx(delays, abs=1e-18)
    rows = model_bench.step_shares(found, [1, -1, 1, -1], quiet=3, launches=4)
    print(f"shares {rows.round(3).tolist()}")
    assert rows == pytest.approx(np.array(known), abs=1e-6)
    assert rows.mean(axis=0) == pytest.approx([0.75, 0.9675, 1.0, 1.0], abs=1e-6)


@pytest.mark.parametrize("first", [1, -1])
def test_shares_of_either_sign_and_size(first):
    # A step down first, and steps of unequal size, give the same shares.
    known = [[0.4, 0.85, 1.0, 1.0]] * 2
    changes = [-first * 2.0 * PS, first * 0.8 * PS]
    delays = share_delays(known, changes)
    rows = model_bench.step_shares(delays, [first, -first], quiet=3, launches=4)
    assert rows == pytest.approx(np.array(known), abs=1e-6)


def test_shares_swapped_sign_fail():
    delays = share_delays([[0.5, 1.0, 1.0, 1.0]] * 2, [-1.5 * PS, 1.5 * PS])
    with pytest.raises(model_bench.measurements.MeasurementError):
        model_bench.step_shares(delays, [-1, 1], quiet=3, launches=4)


def test_shares_no_step_or_unsettled_fail():
    with pytest.raises(model_bench.measurements.MeasurementError, match="no step"):
        model_bench.step_shares(share_delays([[0.5, 1.0, 1.0, 1.0]], [-0.05 * PS]), [1], quiet=3, launches=4)
    with pytest.raises(model_bench.measurements.MeasurementError, match="still moved"):
        model_bench.step_shares(share_delays([[0.3, 0.6, 0.8, 0.9]], [-1.5 * PS]), [1], quiet=3, launches=4)
    unsettled = share_delays([[0.5, 1.0, 1.0, 1.0]], [-1.5 * PS])
    unsettled[2] += 0.2 * PS
    with pytest.raises(model_bench.measurements.MeasurementError, match="before it"):
        model_bench.step_shares(unsettled, [1], quiet=3, launches=4)


@pytest.mark.parametrize("cut", ["truncated", "nan", "missing edge", "extra edge"])
def test_shares_garbled_or_truncated_fail(cut):
    delays = share_delays([[0.5, 1.0, 1.0, 1.0]] * 2, [-1.5 * PS, 1.5 * PS])
    rises, tap0, tap1 = share_edges(delays)
    with pytest.raises(model_bench.measurements.MeasurementError):
        if cut == "truncated":
            model_bench.step_shares(delays[:-1], [1, -1], quiet=3, launches=4)
        elif cut == "nan":
            delays[5] = float("nan")
            model_bench.step_shares(delays, [1, -1], quiet=3, launches=4)
        elif cut == "missing edge":
            model_bench.launch_delays(rises, np.delete(tap0, 4), tap1, PERIOD)
        else:
            model_bench.launch_delays(rises, tap0, np.sort(np.append(tap1, tap1[3] + 20 * PS)), PERIOD)


def test_share_plan_steps_before_their_launch():
    rises, steps = model_bench.share_plan(PERIOD)
    assert len(rises) == model_bench.SHARE_QUIET + len(model_bench.SHARE_LEADS) * model_bench.SHARE_LAUNCHES
    assert [item["sign"] for item in steps] == [1, -1, 1, -1][:len(model_bench.SHARE_LEADS)]
    for item in steps:
        launch = rises[item["launch"]]
        # Each step ends before its first launch's tap 0 edge and after the tap 1 edge of the launch before.
        assert launch - PERIOD + 2 * PERIOD / 8 < item["centre"] < launch + PERIOD / 8
        assert round(item["centre"] * 1e12) == pytest.approx(item["centre"] * 1e12, abs=1e-6)
