"""Rail detector bench measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import rail_detect  # noqa: E402

PS = 1e-12
FC = 1e-15
# Line delays of bands 0 to 15 at mid-window at tt, from the bench's short line
MIDDLE_DELAYS = np.array([697.7, 759.4, 823.7, 892.5, 936.3, 1010.8, 1085.4, 1163.2, 1215.5, 1296.1, 1375.5,
                          1457.4, 1517.5, 1600.9, 1682.4, 1766.2]) * PS
# Map of the 1.0 GHz line held at 1.1 periods at tt
MAP_LEVELS = [0.356, 0.4999, 0.5399, 0.5799, 0.62, 0.66, 0.69]
MAP_CHARGES = [2.0 * FC, 2.82 * FC, 2.90 * FC, 2.63 * FC, 1.78 * FC, 0.30 * FC, -1.18 * FC]


# Lock control

def exponential_line(levels, at_one_period, period, slope=4.0):
    """Line delays that fall as exp(-slope v) and span one period at at_one_period."""
    return [period * math.exp(-slope * (level - at_one_period)) for level in levels]


@pytest.mark.parametrize("lock", [0.25, 0.3, 0.45])
def test_lock_control_known_point(lock):
    print(f"line spans one period at {lock} V")
    levels = (0.2, 0.35, 0.5)
    delays = exponential_line(levels, lock, 1000 * PS)
    assert rail_detect.lock_control(levels, delays, 1000 * PS) == pytest.approx(lock, abs=1e-4)


def test_lock_control_outside_the_levels_is_none():
    print("a line that spans one period past either threshold gives no lock point")
    levels = (0.2, 0.35, 0.5)
    assert rail_detect.lock_control(levels, exponential_line(levels, 0.55, 1000 * PS), 1000 * PS) is None
    assert rail_detect.lock_control(levels, exponential_line(levels, 0.15, 1000 * PS), 1000 * PS) is None


def test_lock_control_rising_line_is_none():
    print("a line that slows as the control rises gives no lock point")
    levels = (0.2, 0.35, 0.5)
    delays = exponential_line(levels, 0.3, 1000 * PS, slope=-4.0)
    assert rail_detect.lock_control(levels, delays, 1000 * PS) is None


# Band search

def fake_line(delays, calls):
    """Short line stand-in that returns the stage delays of the asked bands and counts its decks."""
    def delays_at(settings, vctrl, log, bands):
        calls.append(list(bands))
        return np.asarray([delays[band] for band in bands]) / 8, 1.0
    return delays_at


def test_middle_search_known_bands(monkeypatch):
    print("the search keeps band 4 at 1.0 GHz and band 9 at 0.75 GHz, and band 5 and 10 are measured too")
    calls = []
    monkeypatch.setattr(rail_detect.model_bench, "delays_at", fake_line(MIDDLE_DELAYS, calls))
    cost = {}
    measured, codes = rail_detect.middle_search({}, 0.35, print, cost)
    assert codes == {"1000mhz": 4, "750mhz": 9}
    assert {4, 5, 9, 10} <= set(measured)
    assert measured[5] == pytest.approx(MIDDLE_DELAYS[5])
    assert len(calls) <= 5 and all(len(bands) <= 2 for bands in calls)
    assert cost["line_middle"] == pytest.approx(len(calls))


def test_middle_search_slower_line_moves_the_bands_down(monkeypatch):
    print("a line 20 % slower keeps lower bands")
    calls = []
    monkeypatch.setattr(rail_detect.model_bench, "delays_at", fake_line(1.2 * MIDDLE_DELAYS, calls))
    measured, codes = rail_detect.middle_search({}, 0.35, print, {})
    assert codes["1000mhz"] < 4 and codes["750mhz"] < 9
    assert all(code in measured and code + 1 in measured for code in codes.values())


def test_middle_search_code_zero_is_measured(monkeypatch):
    print("a line too slow for every trial keeps band 0, which is measured with band 1")
    monkeypatch.setattr(rail_detect.model_bench, "delays_at", fake_line(2.0 * MIDDLE_DELAYS, []))
    measured, codes = rail_detect.middle_search({}, 0.35, print, {})
    assert codes == {"1000mhz": 0, "750mhz": 0}
    assert 0 in measured and 1 in measured


def test_middle_search_falling_delays_fail(monkeypatch):
    print("delays that fall with the code fail")
    monkeypatch.setattr(rail_detect.model_bench, "delays_at", fake_line(MIDDLE_DELAYS[::-1], []))
    with pytest.raises(rail_detect.measure.MeasurementError):
        rail_detect.middle_search({}, 0.35, print, {})


# Map levels

def test_map_levels_run_towards_each_rail():
    print("levels run from the lock point past the high threshold to vdd, and past the low one to 0 V")
    window = {"low": 0.2, "high": 0.5, "control": np.linspace(0.0, 0.7, 701)}
    high = rail_detect.map_levels(window, 0.35, 1.1)
    low = rail_detect.map_levels(window, 0.35, 0.85)
    assert high[:2] == [0.35, 0.5] and all(b > a for a, b in zip(high[1:], high[2:])) and high[-1] < 0.7
    assert high[-1] == pytest.approx(0.5 + 0.95 * 0.2)
    assert low[:2] == [0.35, 0.2] and all(b < a for a, b in zip(low[1:], low[2:])) and low[-1] > 0.0
    assert low[-1] == pytest.approx(0.2 * 0.05)


# Equilibrium

def test_equilibrium_known_crossing():
    print("the charge of the held 1.1 line changes sign between 0.66 and 0.69 V")
    level, outwards = rail_detect.equilibrium(MAP_LEVELS, MAP_CHARGES, 1)
    assert outwards
    assert level == pytest.approx(0.66 + 0.30 / 1.48 * 0.03, abs=1e-4)


def test_equilibrium_mirrored_downwards():
    print("the same map mirrored runs down to the crossing near 0.04 V")
    levels = [0.7 - level for level in MAP_LEVELS]
    level, outwards = rail_detect.equilibrium(levels, [-charge for charge in MAP_CHARGES], -1)
    assert outwards
    assert level == pytest.approx(0.7 - (0.66 + 0.30 / 1.48 * 0.03), abs=1e-4)


def test_equilibrium_wrong_sign_never_passes():
    print("a charge that drives inwards at the lock point or the threshold stops nothing past it")
    assert rail_detect.equilibrium(MAP_LEVELS, [-charge for charge in MAP_CHARGES], 1) == (None, False)
    charges = list(MAP_CHARGES)
    charges[1] = -0.1 * FC
    assert rail_detect.equilibrium(MAP_LEVELS, charges, 1) == (None, False)


def test_equilibrium_outwards_everywhere_gives_last_level():
    print("a charge outwards at every level gives the last level")
    charges = [abs(charge) for charge in MAP_CHARGES]
    assert rail_detect.equilibrium(MAP_LEVELS, charges, 1) == (MAP_LEVELS[-1], True)


def test_equilibrium_first_crossing_wins():
    print("of two crossings the first one outwards counts")
    charges = [2 * FC, 2 * FC, 1 * FC, -1 * FC, 1 * FC, 1 * FC, -1 * FC]
    level, outwards = rail_detect.equilibrium(MAP_LEVELS, charges, 1)
    assert outwards
    assert level == pytest.approx((MAP_LEVELS[2] + MAP_LEVELS[3]) / 2)


# Full held runs

def fake_full_run(rise, fall, vdd=0.7, step=5 * PS):
    """Run stand-in that writes the 1.0 GHz taps and an output high between launches rise and fall."""
    period = 1000 * PS

    def run_held(settings, body, stop, probes, initial, folder, name):
        assert probes == ["v(tap0)", "v(vctrl)", "v(outside)"]
        assert initial.startswith(".ic v(vctrl)=")
        time = np.arange(0.0, stop + step / 2, step)
        phase = (time - rail_detect.FIRST_EDGE) % period
        started = time >= rail_detect.FIRST_EDGE
        tap0 = np.where(started, vdd * np.clip(phase / rail_detect.EDGE, 0, 1)
                        * np.clip((0.4 * period - phase) / rail_detect.EDGE + 1, 0, 1), 0.0)
        launch = (time - rail_detect.FIRST_EDGE) / period
        outside = np.where((launch >= rise) & (launch < fall), vdd, 0.0)
        vctrl = 0.35 + 0.002 * np.clip(launch, 0, None)
        np.savetxt(folder / "waves.txt", np.column_stack([time, tap0, vctrl, outside]),
                   header="time v(tap0) v(vctrl) v(outside)", comments="")
        return 12.5, name
    return run_held


def full_run(monkeypatch, tmp_path, rise, fall):
    monkeypatch.setattr(rail_detect, "run_held", fake_full_run(rise, fall))
    monkeypatch.setattr(rail_detect.spice, "work_folder", lambda name, corner_name=None: tmp_path)
    cost = {}
    result = rail_detect.full_case({"vdd": 0.7}, {}, 0.35, rail_detect.ENDS[0], 1.1, cost)
    assert cost == {"full_1000mhz_110": 12.5}
    return result


def test_full_case_known_rise_stays_high(monkeypatch, tmp_path):
    print("output high from launch 43.5 to the end: first read at logic cycle 6, then 26 whole cycles")
    result = full_run(monkeypatch, tmp_path, 43.5, 1e9)
    assert (result["first"], result["held"], result["counted"]) == (6, 26, True)
    assert result["rise_vctrl"] == pytest.approx(0.35 + 0.002 * 48, abs=1e-4)
    assert result["end_vctrl"] == pytest.approx(0.35 + 0.002 * 256.25, abs=1e-3)
    assert result["lowest_flag"] == pytest.approx(0.7)


def test_full_case_break_does_not_count(monkeypatch, tmp_path):
    print("output high from launch 43.5 to 100.5: read high at logic cycles 6 to 12, six whole cycles")
    result = full_run(monkeypatch, tmp_path, 43.5, 100.5)
    assert (result["first"], result["held"], result["counted"]) == (6, 6, False)


def test_full_case_fifteen_cycles_do_not_count(monkeypatch, tmp_path):
    print("output high from launch 15.5 to 140.5: logic cycles 2 to 17, fifteen whole cycles, one short")
    result = full_run(monkeypatch, tmp_path, 15.5, 140.5)
    assert (result["first"], result["held"], result["counted"]) == (2, 15, False)
    result = full_run(monkeypatch, tmp_path, 15.5, 148.5)
    assert (result["first"], result["held"], result["counted"]) == (2, 16, True)


def test_full_case_never_high(monkeypatch, tmp_path):
    print("an output that never rises is not counted")
    result = full_run(monkeypatch, tmp_path, 1e9, 2e9)
    assert (result["first"], result["held"], result["counted"]) == (None, 0, False)


def test_full_case_truncated_run_fails(monkeypatch, tmp_path):
    print("a waveform that ends short of the deck's stop fails")
    base = fake_full_run(43.5, 1e9)

    def short(settings, body, stop, probes, initial, folder, name):
        return base(settings, body, stop / 2, probes, initial, folder, name)
    monkeypatch.setattr(rail_detect, "run_held", short)
    monkeypatch.setattr(rail_detect.spice, "work_folder", lambda name, corner_name=None: tmp_path)
    with pytest.raises(rail_detect.measure.MeasurementError):
        rail_detect.full_case({"vdd": 0.7}, {}, 0.35, rail_detect.ENDS[0], 1.1, {})


def test_full_refused_under_signoff(monkeypatch):
    print("--full refuses to run under signoff")
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/nowhere")
    monkeypatch.setattr(sys, "argv", ["rail_detect.py", "--full"])
    with pytest.raises(SystemExit) as stopped:
        rail_detect.main()
    assert "by hand only" in str(stopped.value.code)


@pytest.mark.parametrize("end", rail_detect.ENDS, ids=[end["name"] for end in rail_detect.ENDS])
def test_first_map_level_is_measured_after_the_pump_settles(end):
    period = 1.0 / end["freq"]
    first = rail_detect.FIRST_EDGE + (rail_detect.MAP_LEAD + rail_detect.MAP_CYCLES - 1) * period
    print(f"{end['name']}: the lock level's measured cycle starts at {first * 1e9:.2f} ns")
    assert first > rail_detect.PUMP_SETTLED + period / 2
