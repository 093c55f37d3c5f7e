"""Delay line bench"""

import argparse
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402
from scipy.optimize import brentq  # noqa: E402

import model_bench  # noqa: E402
import interpolator  # noqa: E402
import spice  # noqa: E402
from model import measure  # noqa: E402
from model.phase_domain import STAGES  # noqa: E402

CELLS = ["dl_stage", "bias", "fld", "pfd", "tap_dummy", "comb_pulse", "comb_merge", "div2", "outbuf", "pi",
         "pi_dummy"]
LEVELS = ["dl_line", "comb"]
BANDS = 16
# At most two ngspice runs at once. Set LINE_WORKERS=1 to run two corners side by side.
WORKERS = max(1, min(2, int(os.environ.get("LINE_WORKERS", "2"))))
# Largest time step. At 2 ps the line delays at typical came within 0.1 ps of a 1 ps run at 62 %
# of its CPU time, once every source time was put on the 2 ps grid. A 3 ps step stopped on its
# time step in most runs, and at ff the 2 ps step still does. A run that stops on its time step
# is repeated at 1 ps.
MAX_STEP = 2e-12
FALLBACK_STEP = 1e-12
SOURCE_OHMS = 50
EDGE = 20e-12
WINDOW_MARGIN = 0.2
SUPPLY_STEP = 5e-3

# The deck starts from zero node voltages (uic) because the divide-by-two in the combiner has
# no reliable operating point, so the first point waits for the supplies and bias to come up.
LEAD = 1.5e-9
# The supplies ramp up over the first 100 ps. Supplies at full value at time zero stopped runs at
# ff on their first time step.
RAMP_UP = 100e-12
# Time for the bias to settle after a control step, so the delay is within 0.5 ps of its final value.
# The scaled stage loads vbn and vbp five times as much. In band 15 at ss, 1.8 ns left the bottom of the
# window 2.2 ps short and 3.6 ns left it within 0.1 ps of a wait of 5.4 ns (bias settling note).
SETTLE = 3.6e-9
# Time from the start-up to the first point. In band 15 at ss, 1.0 ns left the top of the window
# 4.4 ps slow and 2.0 ns 0.9 ps slow against a wait of 3.0 ns.
FIRST_SETTLE = 3.0e-9
PULSE = 0.5e-9
HOLD_MARGIN = 0.1e-9
# Sources run on past the stop time. A breakpoint at the stop time itself ended a run with a
# time step too small.
TAIL = 1e-9

# Ramp of the control and supply steps
CONTROL_RAMP = 12e-12
# Every point launches a falling edge one pulse after its rising edge, so that it has left the sixteen
# stages on the bias before the next point. A falling edge held back to the next control step was still in
# the dummy stages at the next rising edge and moved its delay by up to 5 ps in band 15 at ss. A slow band
# at the slow corner swallows a short pulse, so the pulse lasts at least 0.3 line delays.
PULSE_SHARE = 0.3

# Control points in run order
ORDER = ("hi", "mid", "lo")
# Control points, as a share of the window from its bottom
PLACES = {"lo": 0.0, "mid": 0.5, "hi": 1.0}

# Line delay guess in ns at typical for band 0 and band 15, used to size hold times.
GUESS = {"hi": (0.62, 1.57), "mid": (0.72, 1.82), "lo": (0.93, 2.35), "zero": (1.05, 2.7)}
GUESS_SCALE = {"tt": 1.0, "ss": 1.35, "ff": 0.75}


# Reference ends, one line delay equals one period
PERIODS = {"1000mhz": 1.0e-9, "750mhz": 4e-9 / 3}
# Lock points must lie in the middle 60 % of the window.
LOCK_PLACE_LOW, LOCK_PLACE_HIGH = 0.2, 0.8
SEARCH_PERIODS = np.linspace(1.0, 4.0 / 3.0, 200)
CPU_SECONDS = []


def window(settings):
    vdd = settings["vdd"]
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    levels = {name: low + place * (high - low) for name, place in PLACES.items()}
    levels["zero"] = 0.0
    return levels


def pump_copy_ratio():
    """Ratio of the bias's pump copy (Np4) to its input diode (Np1), read from the bias netlist."""
    text = (ROOT / "circuits" / "bias.sp").read_text()
    fins = {}
    for name in ("Np1", "Np4"):
        found = re.search(rf"^{name}\s.*?\bnfin=(\d+)", text, re.MULTILINE)
        if not found:
            raise measure.MeasurementError(f"bias.sp: no fin count for {name}, so i(Vicp) cannot be scaled")
        fins[name] = int(found.group(1))
    return fins["Np4"] / fins["Np1"]


# Deck

def deck(settings, points, supply=None, title="delay line bench", step=MAX_STEP):
    """The line with its bias and loads, stepped through points of one band.

    Each point is a dict with the control level name and voltage, the band, the hold, the settling
    time before its reference edge, and the pulse width.
    """
    vdd = settings["vdd"]
    lines = [f"* {title}\n", spice.header_lines(settings), spice.netlist_lines(CELLS), spice.level_lines(LEVELS)]

    # Point timing
    starts, launches, ends = [], [], []
    time = LEAD
    for point in points:
        starts.append(time)
        launches.append(time + point["settle"])
        time += point["hold"]
        ends.append(time)
    stop = time

    # Supplies and band
    lines.append(f"Vvdd vdd 0 PWL(0 0 {ps(RAMP_UP, step)} {vdd})\n")
    if supply is None:
        lines.append(f"Vline vdd_line 0 PWL(0 0 {ps(RAMP_UP, step)} {vdd})\n")
    else:
        levels = [vdd + step for step in supply]
        lines.append(f"Vline vdd_line 0 PWL({pwl(starts, levels, stop, step)})\n")
    band = points[0]["band"]
    for bit in range(4):
        lines.append(f"Vband{bit} band{bit} 0 {((band >> bit) & 1) * vdd}\n")

    # Control and reference
    lines.append(f"Vctrl vctrl 0 PWL({pwl(starts, [point['vctrl'] for point in points], stop, step)})\n")
    reference = [(0.0, 0.0)]
    for index, point in enumerate(points):
        fall = launches[index] + point["pulse"]
        reference += [(launches[index], 0.0), (launches[index] + EDGE, vdd)]
        if fall + EDGE < stop:
            reference += [(fall, vdd), (fall + EDGE, 0.0)]
    reference.append((stop + TAIL, reference[-1][1]))
    lines.append("Vref ref_source 0 PWL(" + " ".join(f"{ps(t, step)} {v:.4f}" for t, v in reference) + ")\n")
    lines.append(f"Rref ref_source ref {SOURCE_OHMS}\n")

    # Line and bias
    taps = " ".join(f"tap{tap}" for tap in range(9))
    lines.append(f"Xline ref {taps} vbn vbp band0 band1 band2 band3 vdd_line vdd 0 dl_line\n")
    lines.append("Xbias vctrl vbn vbp icp vdd_line 0 bias\nVicp icp 0 0\n")
    lines.append("Cvbn vbn 0 {1f*cfac*wfac}\nCvbp vbp 0 {1f*cfac*wfac}\nCvctrl vctrl 0 {1f*cfac}\n")

    # Tap loads
    lines.append(f"Xfld {taps} word0 word1 word2 word3 word4 word5 early vdd 0 fld\n")
    for name in ("word0", "word1", "word2", "word3", "word4", "word5", "early"):
        lines.append(f"C{name} {name} 0 {{1f*cfac}}\n")
    lines.append("Xpfd tap0 tap4 tap8 pd_enable 0 up upb dn dnb vdd 0 pfd\nVpd pd_enable 0 0\n")
    for name in ("up", "upb", "dn", "dnb"):
        lines.append(f"C{name} {name} 0 {{1f*cfac}}\n")
    for tap in (1, 2, 3, 5, 6, 7):
        lines.append(f"Xdummy{tap} tap{tap} vdd 0 tap_dummy\n")
    lines.append(f"Xcomb {taps} q qb vdd 0 comb\n")
    lines.append("Cq q 0 {1f*cfac}\nCqb qb 0 {1f*cfac}\n")
    lines.append("Xbuffer q clk_out vdd 0 outbuf\nCspine clk_out 0 {20f*cfac}\n")

    # Interpolator at the top's code, and its dummy on tap 8
    lines += [line + "\n" for line in interpolator.code_sources(interpolator.TOP_CODE, vdd)]
    lines.append(f"Xpi {' '.join(f'tap{tap}' for tap in range(8))} {' '.join(interpolator.CODE_PORTS)} clk_retime vdd 0 pi\n")
    lines.append(f"Cretime clk_retime 0 {interpolator.RETIME_LOAD}\nXpi_dummy8 tap8 vdd 0 pi_dummy\n")

    # Analysis
    probes = ["v(ref)"] + [f"v(tap{tap})" for tap in range(9)] + ["i(vline)", "i(vicp)"]
    lines.append("\n".join([".options method=trap", *spice.transient_lines(f"tran 1p {ps(stop, step)} 0 {step:.0e} uic",
                                                                           probes)]) + "\n")
    return "".join(lines), {"starts": starts, "launches": launches, "ends": ends, "stop": stop}


def pwl(starts, levels, stop, step):
    """Levels held from each start, with ramps, the first from time zero."""
    words = [f"0 {levels[0]:.5f}"]
    for index in range(1, len(starts)):
        words.append(f"{ps(starts[index], step)} {levels[index - 1]:.5f} "
                     f"{ps(starts[index] + CONTROL_RAMP, step)} {levels[index]:.5f}")
    words.append(f"{ps(stop + TAIL, step)} {levels[-1]:.5f}")
    return " ".join(words)


def ps(time, step):
    """Time on the grid of the largest step. Breakpoints off that grid ended runs with a time step
    of 1e-24 s."""
    grid = round(step * 1e12)
    return f"{grid * round(time * 1e12 / grid):d}p"


# Measurement

def measure_run(folder, settings, points, timing):
    """Edge times of every tap, rising and falling, and the bias current."""
    names = ["v(ref)"] + [f"v(tap{tap})" for tap in range(9)]
    waves = measure.read_wrdata(folder / "waves.txt", names + ["i(vline)", "i(vicp)"], stop=timing["stop"])
    time = waves["time"]
    level = settings["vdd"] / 2
    starts, launches, ends = timing["starts"], timing["launches"], timing["ends"]

    # Edges after start-up, one rising edge per point on every node
    rising, falling = {}, {}
    for name in names:
        up = measure.edge_times(time, waves[name], level, rising=True)
        down = measure.edge_times(time, waves[name], level, rising=False)
        up = up[up > launches[0] - 0.05e-9]
        if len(up) != len(points):
            raise measure.MeasurementError(f"{folder.name}: {name} has {len(up)} rising edges for "
                                           f"{len(points)} points (lost or extra edge)")
        rising[name] = up
        falling[name] = [down[down > edge][0] if np.any(down > edge) else np.inf for edge in up]

    results = []
    for index, point in enumerate(points):
        rise = np.array([rising[f"v(tap{tap})"][index] for tap in range(9)])
        fall = np.array([falling[f"v(tap{tap})"][index] for tap in range(9)])
        if not fall[8] < ends[index]:
            raise measure.MeasurementError(f"{folder.name}: the edge of point {point['name']} band "
                                           f"{point['band']} reaches tap 8 after the control step")

        # Bias current just before the reference edge
        quiet = (time > max(starts[index], launches[index] - 0.2e-9)) & (time < launches[index] - 0.01e-9)
        current = float(waves["i(vicp)"][quiet].mean())
        if not current > 0:
            raise measure.MeasurementError(f"{folder.name}: i(Vicp) is {current:.3g} A at point "
                                           f"{point['name']}, the pump copy carries no current")
        result = {"rise": rise, "fall": fall, "delay": rise[8] - rise[0], "icp": current,
                  "ref_rise": rising["v(ref)"][index], "ref_fall": falling["v(ref)"][index]}
        if point.get("power"):
            # Power at 1 GHz from the charge of one pulse and the quiet current before it
            supply = -waves["i(vline)"]
            quiet = (time > launches[index] - 0.3e-9) & (time < launches[index] - 0.02e-9)
            busy = (time >= launches[index] - 0.02e-9) & (time <= fall[8] + 0.2e-9)
            static = float(supply[quiet].mean())
            charge = float(np.trapezoid(supply[busy] - static, time[busy]))
            result["power_1ghz"] = settings["vdd"] * (static + charge * 1e9)
        results.append(result)
    return results


def simulate(settings, name, plan, supply=None):
    """Runs a plan of points, once more with longer holds when an edge outlasts its point or a
    pulse is lost. plan(stretch) gives the points."""
    for attempt, stretch in enumerate((1.0, 1.5)):
        points = plan(stretch)
        folder = spice.work_folder(f"line/{settings['name']}/{name}")
        for step in (MAX_STEP, FALLBACK_STEP):
            text, timing = deck(settings, points, supply, f"delay line bench {name}", step)
            print(f"running {name}, {len(points)} points, {timing['stop'] * 1e9:.1f} ns, "
                  f"step {step * 1e12:.0f} ps", flush=True)
            try:
                _, cpu = spice.run_timed(text, folder, f"deck_{step * 1e12:.0f}ps")
                CPU_SECONDS.append(cpu)
                break
            except spice.SimulationError as error:
                if step == FALLBACK_STEP or "timestep too small" not in str(error).lower():
                    raise
                CPU_SECONDS.append(error.cpu_seconds)
                print(f"{name} stopped on its time step, running it again at "
                      f"{FALLBACK_STEP * 1e12:.0f} ps", flush=True)
        try:
            results = measure_run(folder, settings, points, timing)
        except measure.MeasurementError as error:
            if attempt == 0 and ("after the control step" in str(error) or "lost or extra" in str(error)):
                print(f"{name}: {error}, running it again with longer holds", flush=True)
                continue
            raise
        print(f"finished {name} in {cpu:.0f} CPU seconds", flush=True)
        return points, results
    raise measure.MeasurementError(f"{name}: no result")


def run_band(settings, band, guesses, with_zero=False, supply=None, tag=None, settle=SETTLE,
             first_settle=FIRST_SETTLE):
    """One band with the control stepped through the window (full form).

    settle and first_settle are the waits after a control step and after the start-up.
    """
    levels = window(settings)
    order = list(guesses) if supply is not None else list(ORDER) + (["zero"] if with_zero else [])

    def plan(stretch):
        points = []
        for name in order:
            wait = settle if points else first_settle
            hold = wait + 1.1 * stretch * guesses[name] + HOLD_MARGIN
            # A fixed 0.5 ns pulse died at tap 5 in band 15 at ss, 1.6 stage delays long.
            pulse = np.ceil(max(PULSE, PULSE_SHARE * stretch * guesses[name]) * 1e12) * 1e-12
            hold += pulse
            points.append({"name": name, "vctrl": levels.get(name, levels["mid"]), "band": band,
                           "hold": np.ceil(hold * 1e12) * 1e-12, "settle": wait, "pulse": pulse,
                           "power": name == "mid"})
        return points

    points, results = simulate(settings, tag or f"band{band:02d}", plan, supply)
    return band, {point["name"]: result for point, result in zip(points, results)}


def run_supply(settings, band, delay, tag="supply", settle=SETTLE, first_settle=FIRST_SETTLE):
    """One band in the middle of the window with vdd_line SUPPLY_STEP below and then above its value."""
    return run_band(settings, band, {"minus": delay, "plus": delay}, supply=[-SUPPLY_STEP, SUPPLY_STEP], tag=tag,
                    settle=settle, first_settle=first_settle)


# Figures

def tuning(settings, curve):
    """Control voltages, delays and pump copy currents of one band's measured levels, in control order."""
    levels = window(settings)
    names = [name for name in PLACES if name in curve]
    if len(names) != len(PLACES):
        raise measure.MeasurementError(f"{len(names)} control levels measured, {len(PLACES)} needed for a curve")
    voltages = np.array([levels[name] for name in names])
    delays = np.array([curve[name]["delay"] for name in names])
    currents = np.array([curve[name]["icp"] for name in names])
    if np.any(np.diff(delays) >= 0):
        raise measure.MeasurementError("delay does not fall as vctrl rises")
    return voltages, delays, currents


def fit(voltages, values):
    """Parabola through the three control levels."""
    return np.polynomial.Polynomial.fit(voltages, values, 2)


def crossing(settings, curve, target):
    """Control voltage at which a band's delay equals target, and -dD/dvctrl there. The curve is
    fitted through the measured levels and extended linearly past them."""
    voltages, delays, _ = tuning(settings, curve)
    spline = fit(voltages, delays)
    slopes = spline.deriv()(np.linspace(voltages[0], voltages[-1], 50))
    if np.any(slopes >= 0):
        raise measure.MeasurementError("the fitted delay does not fall across the window")
    if delays[-1] <= target <= delays[0]:
        voltage = brentq(lambda value: float(spline(value)) - target, voltages[0], voltages[-1])
        return voltage, -float(spline.deriv()(voltage))
    anchor = 0 if target > delays[0] else len(voltages) - 1
    slope = float(spline.deriv()(voltages[anchor]))
    return voltages[anchor] + (target - delays[anchor]) / slope, -slope


def overlaps(table):
    """Overlap of each adjacent pair of bands over the window, in % of the narrower band's span.

    The pairs go by code, so a band slower than the next code still counts against that code only.
    """
    result = {}
    for band in range(BANDS - 1):
        spans = []
        for member in (band, band + 1):
            curve = table.get(member, {})
            if "lo" not in curve or "hi" not in curve:
                raise measure.MeasurementError(f"band {member} is not measured at both window ends")
            fast, slow = curve["hi"]["delay"], curve["lo"]["delay"]
            if not slow > fast:
                raise measure.MeasurementError(f"band {member} is not slower at the bottom of the window than at the top")
            spans.append((fast, slow))
        (fast_a, slow_a), (fast_b, slow_b) = spans
        common = min(slow_a, slow_b) - max(fast_a, fast_b)
        result[band] = 100 * common / min(slow_a - fast_a, slow_b - fast_b)
    return result


def reach_margin(settings, table, bands):
    """Smallest distance, in V inside the window, from the control at which a band reaches an
    adjacent band's mid-window delay to the nearer window end (negative when it lies outside)."""
    levels = window(settings)
    margins = []
    for band in bands:
        for other in (band - 1, band + 1):
            if other in bands:
                voltage, _ = crossing(settings, table[band], table[other]["mid"]["delay"])
                margins.append(min(voltage - levels["lo"], levels["hi"] - voltage))
    return min(margins)


def chosen_band(table, period):
    """Band whose mid-window delay is nearest one period, as the band search chooses."""
    return min(range(BANDS), key=lambda band: abs(table[band]["mid"]["delay"] - period))


def lock_figures(settings, table):
    """Band, control, place in the window, gain and reach margin at each reference end."""
    levels = window(settings)
    ratio = pump_copy_ratio()
    results, margins = {}, []
    for end, period in PERIODS.items():
        band = chosen_band(table, period)
        voltage, kdl = crossing(settings, table[band], period)
        place = (voltage - levels["lo"]) / (levels["hi"] - levels["lo"])
        voltages, _, currents = tuning(settings, table[band])
        current = float(fit(voltages, currents)(voltage)) / ratio
        neighbours = [other for other in (band - 1, band, band + 1) if 0 <= other < BANDS]
        margin = reach_margin(settings, table, neighbours)
        margins.append(margin)
        results[f"lock_band_{end}"] = band
        results[f"lock_vctrl_{end}_v"] = voltage
        results[f"lock_place_{end}"] = place
        results[f"lock_in_middle_{end}"] = int(LOCK_PLACE_LOW <= place <= LOCK_PLACE_HIGH)
        results[f"kdl_ns_per_v_{end}"] = kdl * 1e9
        results[f"bias_current_{end}_ua"] = current * 1e6
        results[f"kdl_i_over_t_{end}"] = kdl * current / period
        results[f"reach_margin_{end}_mv"] = margin * 1e3
        print(f"{end}: band {band}, lock at {voltage:.4f} V, place {place:.3f} in the window", flush=True)
    results["reach_margin_mv"] = min(margins) * 1e3
    results["lock_points_in_middle"] = sum(results[f"lock_in_middle_{end}"] for end in PERIODS)
    return results


def edge_figures(table, bands):
    """Fall minus rise of stages 1 to 8, stage 1 against the rest, and tap duty, at mid-window."""
    skew, stage1, duty = [], [], {3: [], 5: [], 8: []}
    for band in bands:
        point = table[band]["mid"]
        stage_rise, stage_fall = np.diff(point["rise"]), np.diff(point["fall"])
        skew.extend(stage_fall[1:] - stage_rise[1:])
        stage1.append(stage_rise[0] - stage_rise[1:].mean())
        reference_high = point["ref_fall"] - point["ref_rise"]
        for tap in duty:
            tap_high = point["fall"][tap] - point["rise"][tap]
            duty[tap].append(50 + 100 * (tap_high - reference_high) / point["delay"])
    results = {"fall_minus_rise_max_ps": measure.worst(skew) * 1e12,
               "stage1_minus_mean_ps": measure.worst(stage1) * 1e12}
    for tap, values in duty.items():
        results[f"duty_tap{tap}_pct"] = measure.worst(values, key=lambda value: abs(value - 50))
    return results


def check_table(table):
    """Every band at the three control levels, or a measurement error."""
    for band in range(BANDS):
        missing = [name for name in PLACES if name not in table.get(band, {})]
        if missing:
            raise measure.MeasurementError(f"band {band} is not measured at {', '.join(missing)}")


def band_figures(settings, table):
    """Range, overlap, gain, delays, reach and lock figures of every band at the three control levels."""
    check_table(table)
    levels = window(settings)
    results = {}
    every = [table[band][name]["delay"] for band in range(BANDS) for name in PLACES]
    results["f_low_ghz"] = 4e-9 / max(every)
    results["f_high_ghz"] = 4e-9 / min(every)
    results["overlap_min_pct"] = min(overlaps(table).values())

    # Gain across the window, as a positive number (the delay falls as vctrl rises)
    ratios = []
    for band in range(BANDS):
        curve = table[band]
        kdl = (curve["lo"]["delay"] - curve["hi"]["delay"]) / (levels["hi"] - levels["lo"])
        results[f"kdl_ns_per_v_band{band}"] = kdl * 1e9
        results[f"kdl_over_d_band{band}"] = kdl / curve["mid"]["delay"]
        ratios.append(kdl / curve["mid"]["delay"])
    results["kdl_over_d_spread"] = max(ratios) / min(ratios)
    for band in range(BANDS):
        for name in PLACES:
            results[f"delay_{name}_band{band}_ns"] = table[band][name]["delay"] * 1e9
    results["band_ratio_mid"] = table[BANDS - 1]["mid"]["delay"] / table[0]["mid"]["delay"]

    results["band_reach_margin_min_mv"] = reach_margin(settings, table, range(BANDS)) * 1e3
    results.update(lock_figures(settings, table))

    # Fast preset against one period, for the band whose mid-window delay is nearest the period
    preset = []
    for period in SEARCH_PERIODS * 1e-9:
        preset.append(table[chosen_band(table, period)]["hi"]["delay"] / period)
    results["fast_preset_ratio_max"] = max(preset)
    return results


def skew_figures(table):
    """Stage fall minus rise delay of every band, worst over the three control levels, from the short line."""
    check_table(table)
    results = {}
    for band in range(BANDS):
        worst = measure.worst(table[band][name]["fall_minus_rise"] for name in PLACES)
        results[f"fall_minus_rise_band{band}_ps"] = worst * 1e12
    results["fall_minus_rise_max_ps"] = measure.worst(results.values())
    return results


def supply_sensitivity(settings, steps):
    """(dD/D)/(dv/v) from the points minus and plus of a supply run, SUPPLY_STEP below and above vdd."""
    minus, plus = steps["minus"]["delay"], steps["plus"]["delay"]
    return ((plus - minus) / (0.5 * (plus + minus))) / (2 * SUPPLY_STEP / settings["vdd"])


def first_guess(settings, band):
    scale = 1.5 * GUESS_SCALE.get(settings["process"], 1.4)
    return {name: scale * (low + (high - low) * band / 15) * 1e-9 for name, (low, high) in GUESS.items()}


# Short line form

def short_table(runs):
    """Line delays, stage fall minus rise and pump copy current of every band from the short line.

    runs maps each control level to the short line's result at that level, one slot a band in code
    order. The line delay is eight stages.
    """
    table = {}
    for name in PLACES:
        if name not in runs:
            raise measure.MeasurementError(f"no short line run at the control level {name}")
        run = runs[name]
        for edge in ("rise", "fall"):
            if len(run[edge]) != BANDS:
                raise measure.MeasurementError(f"short line at {name}: {len(run[edge])} {edge} delays for "
                                               f"{BANDS} bands")
        if not run["icp"] > 0:
            raise measure.MeasurementError(f"short line at {name}: i(Vicp) is {run['icp']:.3g} A, "
                                           f"the pump copy carries no current")
        for band in range(BANDS):
            rise, fall = run["rise"][band], run["fall"][band]
            table.setdefault(band, {})[name] = {"delay": STAGES * rise, "fall_minus_rise": fall - rise,
                                                "icp": run["icp"]}
    return table


def short_form(settings):
    """Every band at both window ends and the middle, one short line transient a control level."""
    levels = window(settings)

    def progress(message):
        spice.say(message)

    runs = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(model_bench.delays_at, settings, levels[name], progress, list(range(BANDS)), edges=True)
                for name in PLACES}
        for name, job in jobs.items():
            runs[name], cpu = job.result()
            print(f"finished the short line at {name} ({levels[name]:.3f} V) in {cpu:.0f} CPU seconds", flush=True)
    return short_table(runs)


# Outputs

def write_table(table, settings, path):
    levels = window(settings)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "delay_ns", "bias_current_ua"])
        ratio = pump_copy_ratio()
        for band in sorted(table):
            for name in list(PLACES) + ["zero"]:
                if name in table[band]:
                    point = table[band][name]
                    writer.writerow([band, f"{levels[name]:.4f}", f"{point['delay'] * 1e9:.5f}",
                                     f"{point['icp'] / ratio * 1e6:.4f}"])
    print(f"wrote {path}", flush=True)


def write_plot(settings, table):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    levels = window(settings)
    names = ("lo", "mid", "hi")
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=80)
    for band in range(BANDS):
        voltages = [levels[name] for name in names]
        frequency = [4e-9 / table[band][name]["delay"] for name in names]
        axes.plot(voltages, frequency, marker=".", linewidth=1, color=plt.cm.viridis(band / (BANDS - 1)),
                  label=str(band) if band % 5 == 0 else None)
    axes.axhline(3.0, color="grey", linestyle=":")
    axes.axhline(4.0, color="grey", linestyle=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("4 / line delay (GHz)")
    axes.set_title(f"Line tuning at corner {settings['name']}, 16 bands")
    axes.legend(title="band", fontsize=7)
    figure.tight_layout()
    path = ROOT / "doc" / "plots" / f"tuning_curves_full_{settings['name']}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": "benches/line.py",
                                   "Description": f"Generated by benches/line.py --plot, full line at {settings['name']}"})
    print(f"wrote {path}", flush=True)


def report(results):
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", action="store_true", help="write doc/plots/tuning_curves_full_CORNER.png")
    parser.add_argument("--short", action="store_true",
                        help="CI form: every band at both window ends and the middle from the short line")
    arguments, settings = spice.bench_corner(parser, "line bench")
    form = "short_" if arguments.short else ""
    if "SIGNOFF_DIR" in os.environ:
        table_path = Path(os.environ["SIGNOFF_DIR"]) / "line_table.csv"
    else:
        table_path = ROOT / "build" / "runs" / "line" / f"line_table_{form}{settings['name']}.csv"

    if arguments.short:
        # Every finished ngspice run counts, the ones stopped on their time step too.
        started = model_bench.children_cpu()
        table = short_form(settings)
        results = band_figures(settings, table)
        results.update(skew_figures(table))
        results["cpu_seconds"] = model_bench.children_cpu() - started
        write_table(table, settings, table_path)
        report(results)
        return 0

    # End bands from a generous guess, band 15 also at vctrl 0
    table = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_band, settings, band, first_guess(settings, band), band == 15) for band in (0, 15)]
        for job in jobs:
            band, curve = job.result()
            table[band] = curve

    # Other bands with holds from the measured ends
    def guess(band):
        fraction = band / 15
        return {name: (1 - fraction) * table[0][name]["delay"] + fraction * table[15][name]["delay"]
                for name in ORDER}

    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_band, settings, band, guess(band)) for band in range(1, 15)]
        for job in jobs:
            band, curve = job.result()
            table[band] = curve
    results = band_figures(settings, table)
    results.update(edge_figures(table, range(BANDS)))

    # Supply steps on the band nearest 1.0 ns, at the middle of the window
    chosen = chosen_band(table, 1e-9)
    delay = table[chosen]["mid"]["delay"]
    _, steps = run_supply(settings, chosen, delay)
    results["supply_band"] = chosen
    results["supply_sensitivity"] = supply_sensitivity(settings, steps)
    results["delay_vctrl0_band15_ns"] = table[15]["zero"]["delay"] * 1e9
    results["line_power_uw"] = table[chosen]["mid"]["power_1ghz"] * 1e6
    results["cpu_seconds"] = sum(CPU_SECONDS)

    write_table(table, settings, table_path)
    if "SIGNOFF_DIR" not in os.environ:
        # By hand, the table of the last corner run also goes to the name the loop bench reads.
        write_table(table, settings, table_path.parent / "line_table.csv")
    if arguments.plot:
        write_plot(settings, table)
    report(results)
    return 0


def run_guarded(main, what):
    """Exits with the code of main, or with 1 after a failed simulation or measurement."""
    try:
        code = main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        spice.stop_all()
        print(f"{what} failed: {error}", file=sys.stderr, flush=True)
        code = 1
    sys.exit(code)


if __name__ == "__main__":
    # A short bench, so its runs are served before the chains
    with spice.bench_priority(spice.SHORT):
        run_guarded(main, "line bench")
