"""Line bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import line  # noqa: E402
import model_bench  # noqa: E402
import spice  # noqa: E402
from model.measure import MeasurementError  # noqa: E402

NS = 1e-9
PS = 1e-12
SETTINGS = dict(spice.CORNERS["tt"])
# Window 0.2 to 0.5 V at 0.7 V, middle 0.35 V
LEVELS = {"lo": 0.2, "mid": 0.35, "hi": 0.5}
SLOPE = 2.0
CURRENT = 100e-6


def middle_delay(band):
    return (0.6 + 0.07 * band) * NS


def known_table():
    """Delays linear in vctrl, D = Dmid (1 - 2 (v - 0.35)), so the parabola through them is exact."""
    table = {}
    for band in range(line.BANDS):
        table[band] = {}
        for name, voltage in LEVELS.items():
            table[band][name] = {"delay": middle_delay(band) * (1 - SLOPE * (voltage - 0.35)), "icp": CURRENT,
                                 "fall_minus_rise": 0.5 * PS}
    return table


def set_span(table, band, fast, slow):
    table[band]["hi"]["delay"] = fast
    table[band]["lo"]["delay"] = slow
    table[band]["mid"]["delay"] = 0.5 * (fast + slow)


# Overlap

def test_overlap_of_a_known_table():
    print("overlap of bands with linear delays, smallest at the pair 0 and 1")
    pairs = line.overlaps(known_table())
    assert len(pairs) == line.BANDS - 1
    # Common span 1.3 D0 - 0.7 D1 over the narrower span 0.6 D0
    expected = 100 * (1.3 * 0.60 - 0.7 * 0.67) / (0.6 * 0.60)
    assert pairs[0] == pytest.approx(expected, rel=1e-9)
    assert min(pairs.values()) == pytest.approx(86.3889, abs=1e-3)


def test_overlap_over_the_narrower_span():
    table = known_table()
    set_span(table, 4, 1.0 * NS, 1.5 * NS)
    set_span(table, 5, 1.4 * NS, 1.6 * NS)
    print("band 4 spans 1.0 to 1.5 ns and band 5 1.4 to 1.6 ns")
    assert line.overlaps(table)[4] == pytest.approx(50.0)


def test_gap_between_bands_is_negative():
    table = known_table()
    set_span(table, 6, 1.0 * NS, 1.2 * NS)
    set_span(table, 7, 1.3 * NS, 1.5 * NS)
    print("band 6 ends 0.1 ns below the start of band 7")
    assert line.overlaps(table)[6] == pytest.approx(-50.0)


@pytest.mark.parametrize("narrow, wide", [(3, 11), (11, 3)])
def test_smallest_overlap_in_both_orders(narrow, wide):
    # Equal spans of 0.5 ns, stepped up 0.45 ns after band narrow and 0.3 ns after band wide
    table = known_table()
    for band in range(line.BANDS):
        shift = 0.45 * (band > narrow) + 0.3 * (band > wide)
        set_span(table, band, (1.0 + shift) * NS, (1.5 + shift) * NS)
    print(f"pair {narrow} overlaps 10 %, pair {wide} 40 %, the others 100 %")
    pairs = line.overlaps(table)
    assert pairs[narrow] == pytest.approx(10.0)
    assert pairs[wide] == pytest.approx(40.0)
    results = line.band_figures(SETTINGS, table)
    assert results["overlap_min_pct"] == pytest.approx(10.0)


def test_band_missing_at_one_end_fails():
    table = known_table()
    del table[9]["hi"]
    print("band 9 without its point at the top of the window")
    with pytest.raises(MeasurementError, match="band 9 is not measured at both window ends"):
        line.overlaps(table)
    with pytest.raises(MeasurementError, match="band 9 is not measured at hi"):
        line.band_figures(SETTINGS, table)


def test_band_that_does_not_tune_fails():
    table = known_table()
    set_span(table, 2, 1.2 * NS, 1.2 * NS)
    with pytest.raises(MeasurementError, match="band 2 is not slower"):
        line.overlaps(table)


# Range and lock points

def test_range_of_a_known_table():
    results = line.band_figures(SETTINGS, known_table())
    print(f"range {results['f_low_ghz']:.4f} to {results['f_high_ghz']:.4f} GHz")
    assert results["f_low_ghz"] == pytest.approx(4 / (1.3 * 1.65))
    assert results["f_high_ghz"] == pytest.approx(4 / (0.7 * 0.60))
    assert results["band_ratio_mid"] == pytest.approx(1.65 / 0.60)
    assert results["kdl_over_d_band5"] == pytest.approx(SLOPE)
    assert results["kdl_ns_per_v_band5"] == pytest.approx(SLOPE * 0.95)


@pytest.mark.parametrize("slow, fast", [(0, 15), (15, 0)])
def test_range_picks_the_extremes_in_both_orders(slow, fast):
    table = known_table()
    for name in LEVELS:
        table[slow][name]["delay"] *= 1.6
        table[fast][name]["delay"] *= 0.5
    every = [table[band][name]["delay"] for band in table for name in LEVELS]
    results = line.band_figures(SETTINGS, table)
    assert results["f_low_ghz"] == pytest.approx(4e-9 / max(every))
    assert results["f_high_ghz"] == pytest.approx(4e-9 / min(every))


def test_lock_place_of_a_known_table(monkeypatch):
    monkeypatch.setattr(line, "pump_copy_ratio", lambda: 2.0)
    results = line.band_figures(SETTINGS, known_table())
    # 1.0 GHz: band 6 (1.02 ns at the middle), 0.75 GHz: band 10 (1.30 ns)
    voltage_fast = 0.35 + (1 - 1.0 / 1.02) / SLOPE
    voltage_slow = 0.35 + (1 - (4 / 3) / 1.30) / SLOPE
    print(f"lock points {results['lock_vctrl_1000mhz_v']:.5f} and {results['lock_vctrl_750mhz_v']:.5f} V")
    assert results["lock_band_1000mhz"] == 6
    assert results["lock_band_750mhz"] == 10
    assert results["lock_vctrl_1000mhz_v"] == pytest.approx(voltage_fast, abs=1e-9)
    assert results["lock_vctrl_750mhz_v"] == pytest.approx(voltage_slow, abs=1e-9)
    assert results["lock_place_1000mhz"] == pytest.approx((voltage_fast - 0.2) / 0.3, abs=1e-8)
    assert results["lock_place_750mhz"] == pytest.approx((voltage_slow - 0.2) / 0.3, abs=1e-8)
    assert results["lock_points_in_middle"] == 2
    # Kdl I / T with the pump copy at half the input current
    assert results["kdl_i_over_t_1000mhz"] == pytest.approx(SLOPE * 1.02e-9 * CURRENT / 2.0 / 1e-9)
    assert results["bias_current_750mhz_ua"] == pytest.approx(50.0)


def test_lock_place_outside_the_middle():
    table = known_table()
    # Band 6 a tenth as steep, so 1.0 GHz locks at 0.448 V, place 0.83
    for name, voltage in LEVELS.items():
        table[6][name]["delay"] = 1.02 * NS * (1 - 0.2 * (voltage - 0.35))
    results = line.band_figures(SETTINGS, table)
    print(f"1.0 GHz lock place {results['lock_place_1000mhz']:.3f}")
    assert results["lock_band_1000mhz"] == 6
    assert results["lock_place_1000mhz"] == pytest.approx((0.35 + (1 - 1 / 1.02) / 0.2 - 0.2) / 0.3)
    assert results["lock_in_middle_1000mhz"] == 0
    assert results["lock_points_in_middle"] == 1


# Fall minus rise

@pytest.mark.parametrize("first, second", [(4.0 * PS, -6.0 * PS), (-6.0 * PS, 4.0 * PS)])
def test_fall_minus_rise_worst_in_both_orders(first, second):
    table = known_table()
    table[3]["lo"]["fall_minus_rise"] = first
    table[12]["hi"]["fall_minus_rise"] = second
    results = line.skew_figures(table)
    print(f"band 3 {results['fall_minus_rise_band3_ps']:.2f} ps, band 12 {results['fall_minus_rise_band12_ps']:.2f} ps")
    assert results["fall_minus_rise_band3_ps"] == pytest.approx(first / PS)
    assert results["fall_minus_rise_band12_ps"] == pytest.approx(second / PS)
    assert results["fall_minus_rise_max_ps"] == pytest.approx(-6.0)


# Short line table

def short_runs():
    """Short line results, one slot a band in code order."""
    runs = {}
    for index, name in enumerate(LEVELS):
        rise = np.array([middle_delay(band) / 8 for band in range(line.BANDS)])
        fall = rise + (1 + index) * PS
        runs[name] = {"rise": rise, "fall": fall, "icp": CURRENT * (1 + index)}
    return runs


def test_short_table_reads_every_band():
    table = line.short_table(short_runs())
    print(f"band 8 at the middle {table[8]['mid']['delay'] / NS:.4f} ns")
    assert sorted(table) == list(range(line.BANDS))
    for band in range(line.BANDS):
        assert table[band]["mid"]["delay"] == pytest.approx(middle_delay(band))
        assert table[band]["lo"]["fall_minus_rise"] == pytest.approx(1 * PS)
        assert table[band]["hi"]["fall_minus_rise"] == pytest.approx(3 * PS)
        assert table[band]["hi"]["icp"] == pytest.approx(3 * CURRENT)


def test_short_table_needs_every_level():
    runs = short_runs()
    del runs["hi"]
    with pytest.raises(MeasurementError, match="no short line run at the control level hi"):
        line.short_table(runs)


def test_short_table_needs_every_band():
    runs = short_runs()
    runs["mid"]["fall"] = runs["mid"]["fall"][:-1]
    with pytest.raises(MeasurementError, match="15 fall delays for 16 bands"):
        line.short_table(runs)


def test_short_table_needs_pump_current():
    runs = short_runs()
    runs["lo"]["icp"] = -1e-9
    with pytest.raises(MeasurementError, match="pump copy carries no current"):
        line.short_table(runs)


# Falling edges and pump copy of the short line

RISE = {0: 70 * PS, 1: 81 * PS}
FALL = {0: 73 * PS, 1: 77 * PS}


def ramp_points(edges, stop, vdd):
    """Breakpoints of a signal that crosses vdd/2 at each (time, rising) edge with a 10 ps ramp."""
    times, values, level = [0.0], [0.0], 0.0
    for time, rising in edges:
        times += [time - 5 * PS, time + 5 * PS]
        values += [level, vdd if rising else 0.0]
        level = vdd if rising else 0.0
    times.append(stop)
    values.append(level)
    return np.array(times), np.array(values)


def fake_run(captured, vdd, drop_fall=None, current_column=True):
    """Writes the waves of the captured short line slots in place of an ngspice run."""

    def run(text, folder, name, log, smaller):
        timing, stop = captured["timing"], captured["stop"]
        grid = np.arange(0.0, stop + 2 * PS, 1 * PS)
        columns = {}
        for tap in range(3):
            edges = []
            for slot in timing:
                lag = 100 * PS + tap * RISE[slot["band"]]
                edges.append((slot["rise"] + lag, True))
                if not (drop_fall == slot["band"] and tap == 1):
                    edges.append((slot["fall"] + 100 * PS + tap * FALL[slot["band"]], False))
            times, values = ramp_points(edges, stop + 2 * PS, vdd)
            columns[f"v(tap{tap})"] = np.interp(grid, times, values)
        columns["v(ref)"] = columns["v(tap0)"]
        columns["v(vbn)"] = np.full(len(grid), 0.35)
        columns["v(vbp)"] = np.full(len(grid), 0.30)
        # Quiet pump copy at the operating point, then switching spikes
        current = np.where(grid < model_bench.SETTLE, 20e-6, 20e-6 + 15e-6 * (np.sin(grid * 1e11) > 0.9))
        if current_column:
            columns["i(vicp)"] = current
        names = list(columns)
        with open(Path(folder) / "waves.txt", "w") as handle:
            handle.write("time " + " ".join(names) + "\n")
            for index, time in enumerate(grid):
                handle.write(f"{time:.6e} " + " ".join(f"{columns[key][index]:.6e}" for key in names) + "\n")
        return "", 1.0

    return run


@pytest.fixture
def short_line(monkeypatch, tmp_path):
    """The short line's measurement with its deck kept and its run replaced by known waves."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    captured = {}
    original = model_bench.delay_deck

    def deck(settings, vctrl, slots, step=model_bench.LINE_STEP):
        text, timing, stop = original(settings, vctrl, slots, step)
        captured["timing"], captured["stop"] = timing, stop
        return text, timing, stop

    monkeypatch.setattr(model_bench, "delay_deck", deck)

    def measure(**options):
        monkeypatch.setattr(model_bench, "run_with_retry", fake_run(captured, SETTINGS["vdd"], **options))
        return model_bench.measure_delays(SETTINGS, 0.35, print, [0, 0, 1, 1], edges=True)

    return measure


def test_short_line_falling_edges_and_pump_copy(short_line):
    result, cpu, problem = short_line()
    print(f"rise {result['rise'] / PS} ps, fall {result['fall'] / PS} ps, i(Vicp) {result['icp'] * 1e6:.2f} uA")
    assert problem is None
    assert result["rise"] == pytest.approx(np.array([70, 70, 81, 81]) * PS, abs=0.01 * PS)
    assert result["fall"] == pytest.approx(np.array([73, 73, 77, 77]) * PS, abs=0.01 * PS)
    assert result["icp"] == pytest.approx(20e-6)


def test_short_line_lost_falling_edge_is_a_problem(short_line):
    result, _, problem = short_line(drop_fall=1)
    print(f"problem: {problem}")
    assert result is None
    assert "v(tap1) has 1 rising and 0 falling edges" in problem


def test_short_line_without_pump_copy_fails(short_line):
    with pytest.raises(MeasurementError, match="no column 'i\\(vicp\\)'"):
        short_line(current_column=False)


# Supply sensitivity

def test_supply_sensitivity_of_known_delays():
    steps = {"minus": {"delay": 1.000 * NS}, "plus": {"delay": 0.995 * NS}}
    value = line.supply_sensitivity(SETTINGS, steps)
    print(f"sensitivity {value:.4f} for 5 ps less delay at 10 mV more supply")
    assert value == pytest.approx((-0.005 / 0.9975) / (0.01 / 0.7))
    swapped = {"minus": steps["plus"], "plus": steps["minus"]}
    assert line.supply_sensitivity(SETTINGS, swapped) == pytest.approx(-value)
