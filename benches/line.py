"""Delay line bench"""

import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import spice  # noqa: E402
from model import measure  # noqa: E402

CELLS = ["dl_stage", "bias", "fld", "pfd", "tap_dummy", "comb_pulse", "comb_merge", "div2", "outbuf"]
LEVELS = ["dl_line", "comb"]
BANDS = 16
# At most two ngspice runs at once. Set LINE_WORKERS=1 to run two corners side by side.
WORKERS = max(1, min(2, int(os.environ.get("LINE_WORKERS", "2"))))
MAX_STEP = 1e-12
SOURCE_OHMS = 50
EDGE = 20e-12
WINDOW_MARGIN = 0.2
SUPPLY_STEP = 5e-3

# The deck starts from zero node voltages (uic) because the divide-by-two in the combiner has
# no reliable operating point, so the first point waits for the supplies and bias to come up.
LEAD = 1.5e-9
# Time for vbp to settle after a control step of 0.15 V, so the delay is within 0.5 ps of its
# final value. A step of 1.0 ns left 3.6 ps at typical.
SETTLE = 1.8e-9
# The first point follows the start-up, which settles faster than a step.
FIRST_SETTLE = 1.0e-9
PULSE = 0.5e-9
HOLD_MARGIN = 0.1e-9
# Sources run on past the stop time. A breakpoint at the stop time itself ended a run with a
# time step too small.
TAIL = 1e-9

# Control points in run order. Falling edges are launched on FALLING points only.
ORDER = ("hi", "mid", "lo")
FALLING = ("mid",)
MEASURED_ORDER = ("lo", "mid", "hi")

# Line delay guess in ns at typical for band 0 and band 15, used for the two end bands only.
GUESS = {"hi": (0.62, 1.10), "mid": (0.72, 1.30), "lo": (0.95, 1.75), "zero": (1.0, 1.9)}
GUESS_SCALE = {"tt": 1.0, "ss": 1.4, "ff": 0.9}
SEARCH_PERIODS = np.linspace(1.0, 4.0 / 3.0, 200)
CPU_SECONDS = []


def window(settings):
    vdd = settings["vdd"]
    middle = vdd / 2
    return {"lo": WINDOW_MARGIN, "mid": middle, "hi": vdd - WINDOW_MARGIN, "zero": 0.0}


# Deck

def deck(settings, band, points, supply=None):
    """One band with the control stepped through points, a list of (name, vctrl, hold)."""
    vdd = settings["vdd"]
    bits = [(band >> bit) & 1 for bit in range(4)]
    lines = [f"* delay line bench band {band}\n", spice.header_lines(settings), spice.netlist_lines(CELLS),
             spice.level_lines(LEVELS)]

    # Point timing
    starts, launches, ends = [], [], []
    time = LEAD
    for index, (name, _, hold) in enumerate(points):
        starts.append(time)
        launches.append(time + (SETTLE if index else FIRST_SETTLE))
        time += hold
        ends.append(time)
    stop = time

    # Supplies and band
    lines.append("Vvdd vdd 0 {vdd}\n")
    if supply is None:
        lines.append("Vline vdd_line 0 {vdd}\n")
    else:
        levels = [vdd + step for step in supply]
        lines.append(f"Vline vdd_line 0 PWL({pwl(starts, levels, stop)})\n")
    for bit in range(4):
        lines.append(f"Vband{bit} band{bit} 0 {bits[bit] * vdd}\n")

    # Control and reference
    lines.append(f"Vctrl vctrl 0 PWL({pwl(starts, [point[1] for point in points], stop)})\n")
    reference = [(0.0, 0.0)]
    for index, (name, _, _) in enumerate(points):
        fall = launches[index] + PULSE if name in FALLING else ends[index]
        reference += [(launches[index], 0.0), (launches[index] + EDGE, vdd)]
        if fall + EDGE < stop:
            reference += [(fall, vdd), (fall + EDGE, 0.0)]
    reference.append((stop + TAIL, reference[-1][1]))
    lines.append("Vref ref_source 0 PWL(" + " ".join(f"{ps(t)} {v:.4f}" for t, v in reference) + ")\n")
    lines.append(f"Rref ref_source ref {SOURCE_OHMS}\n")

    # Line and bias
    taps = " ".join(f"tap{tap}" for tap in range(9))
    lines.append(f"Xline ref {taps} vbn vbp band0 band1 band2 band3 vdd_line vdd 0 dl_line\n")
    lines.append("Xbias vctrl vbn vbp vdd_line 0 bias\n")
    lines.append("Cvbn vbn 0 {1f*cfac*wfac}\nCvbp vbp 0 {1f*cfac*wfac}\nCvctrl vctrl 0 {1f*cfac}\n")

    # Tap loads
    lines.append(f"Xfld {taps} word0 word1 word2 word3 word4 word5 early vdd 0 fld\n")
    for name in ("word0", "word1", "word2", "word3", "word4", "word5", "early"):
        lines.append(f"C{name} {name} 0 {{1f*cfac}}\n")
    lines.append("Xpfd tap0 tap8 pd_enable 0 up upb dn dnb vdd 0 pfd\nVpd pd_enable 0 0\n")
    for name in ("up", "upb", "dn", "dnb"):
        lines.append(f"C{name} {name} 0 {{1f*cfac}}\n")
    for tap in range(1, 8):
        lines.append(f"Xdummy{tap} tap{tap} vdd 0 tap_dummy\n")
    lines.append(f"Xcomb {taps} q qb vdd 0 comb\n")
    lines.append("Cq q 0 {1f*cfac}\nCqb qb 0 {1f*cfac}\n")
    lines.append("Xbuffer q clk_out vdd 0 outbuf\nCspine clk_out 0 {20f*cfac}\n")

    # Analysis
    probes = ["v(ref)"] + [f"v(tap{tap})" for tap in range(9)] + ["i(vline)"]
    lines.append(".options method=trap\n.control\n"
                 f"tran 1p {ps(stop)} 0 {MAX_STEP:.0e} uic\n"
                 "set wr_singlescale\nset wr_vecnames\n"
                 f"wrdata waves.txt {' '.join(probes)}\n"
                 "echo run_complete_marker\n.endc\n.end\n")
    return "".join(lines), {"launches": launches, "ends": ends, "stop": stop}


def pwl(starts, levels, stop):
    """Levels held from each start, with 10 ps ramps, the first from time zero."""
    words = [f"0 {levels[0]:.5f}"]
    for index in range(1, len(starts)):
        words.append(f"{ps(starts[index])} {levels[index - 1]:.5f} {ps(starts[index] + 10e-12)} {levels[index]:.5f}")
    words.append(f"{ps(stop + TAIL)} {levels[-1]:.5f}")
    return " ".join(words)


def ps(time):
    """Time on a whole-picosecond grid. Breakpoints half a picosecond off that grid ended runs with
    a time step of 1e-24 s."""
    return f"{round(time * 1e12):d}p"


# Measurement

def measure_run(folder, settings, points, timing):
    """Edge times of every tap for each point, and the line power at 1 GHz on FALLING points."""
    names = ["v(ref)"] + [f"v(tap{tap})" for tap in range(9)]
    waves = measure.read_wrdata(folder / "waves.txt", names + ["i(vline)"], stop=timing["stop"])
    time = waves["time"]
    level = settings["vdd"] / 2
    launches, ends = timing["launches"], timing["ends"]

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

    results = {}
    for index, (point, _, _) in enumerate(points):
        rise = np.array([rising[f"v(tap{tap})"][index] for tap in range(9)])
        fall = np.array([falling[f"v(tap{tap})"][index] for tap in range(9)])
        last = fall[8] if point in FALLING else rise[8]
        if not last < ends[index]:
            raise measure.MeasurementError(f"{folder.name}: the edge of point {point} reaches tap 8 after "
                                           f"the control step")
        result = {"rise": rise, "delay": rise[8] - rise[0]}
        if point in FALLING:
            result.update(fall=fall, ref_rise=rising["v(ref)"][index], ref_fall=falling["v(ref)"][index])

            # Power at 1 GHz from the charge of one pulse and the quiet current before it
            current = -waves["i(vline)"]
            quiet = (time > launches[index] - 0.3e-9) & (time < launches[index] - 0.02e-9)
            busy = (time >= launches[index] - 0.02e-9) & (time <= fall[8] + 0.2e-9)
            static = float(current[quiet].mean())
            charge = float(np.trapezoid(current[busy] - static, time[busy]))
            result["power_1ghz"] = settings["vdd"] * (static + charge * 1e9)
        results[point] = result
    return results


def run_band(settings, band, guesses, with_zero=False, supply=None, tag=None):
    """Runs one band, once more with longer holds when an edge outlasts its point."""
    name = tag or f"band{band:02d}"
    levels = window(settings)
    order = list(guesses) if supply is not None else list(ORDER) + (["zero"] if with_zero else [])
    for attempt, stretch in enumerate((1.0, 1.5)):
        points = []
        for point in order:
            settle = SETTLE if points else FIRST_SETTLE
            hold = settle + 1.1 * stretch * guesses[point] + HOLD_MARGIN
            if point in FALLING:
                hold += PULSE
            points.append((point, levels.get(point, levels["mid"]), np.ceil(hold * 1e12) * 1e-12))
        text, timing = deck(settings, band, points, supply)
        folder = spice.work_folder(f"line/{settings['name']}/{name}")
        print(f"running {name}, {len(points)} points, {timing['stop'] * 1e9:.1f} ns", flush=True)
        _, cpu = spice.run_timed(text, folder, "deck")
        CPU_SECONDS.append(cpu)
        try:
            results = measure_run(folder, settings, points, timing)
        except measure.MeasurementError as error:
            if attempt == 0 and "after the control step" in str(error):
                print(f"{name} needs longer holds, running it again", flush=True)
                continue
            raise
        print(f"finished {name} in {cpu:.0f} CPU seconds", flush=True)
        return band, results
    raise measure.MeasurementError(f"{name}: no result")


# Figures

def crossing(curve, levels, target):
    """Control voltage at which a band's delay equals target, extended linearly past the window."""
    voltages = np.array([levels[name] for name in MEASURED_ORDER])
    delays = np.array([curve[name]["delay"] for name in MEASURED_ORDER])
    if np.any(np.diff(delays) >= 0):
        raise measure.MeasurementError("delay does not fall as vctrl rises")
    for index in range(len(voltages) - 1):
        upper, lower = delays[index], delays[index + 1]
        if lower <= target <= upper:
            return voltages[index] + (upper - target) / (upper - lower) * (voltages[index + 1] - voltages[index])
    end = 0 if target > delays[0] else len(voltages) - 2
    slope = (delays[end + 1] - delays[end]) / (voltages[end + 1] - voltages[end])
    anchor = end if target > delays[0] else end + 1
    return voltages[anchor] + (target - delays[anchor]) / slope


def figures(settings, table):
    levels = window(settings)
    results = {}
    every = [table[band][name]["delay"] for band in table for name in MEASURED_ORDER]
    results["f_low_ghz"] = 4e-9 / max(every)
    results["f_high_ghz"] = 4e-9 / min(every)

    # Overlap of adjacent bands
    overlaps = []
    for band in range(BANDS - 1):
        low_a, high_a = table[band]["hi"]["delay"], table[band]["lo"]["delay"]
        low_b, high_b = table[band + 1]["hi"]["delay"], table[band + 1]["lo"]["delay"]
        common = min(high_a, high_b) - max(low_a, low_b)
        overlaps.append(100 * common / min(high_a - low_a, high_b - low_b))
    results["overlap_min_pct"] = min(overlaps)

    # Gain at the middle of the window, from the parabola through the three points, as a positive
    # number (the delay falls as vctrl rises)
    ratios = []
    for band in range(BANDS):
        curve = table[band]
        kdl = (curve["lo"]["delay"] - curve["hi"]["delay"]) / (levels["hi"] - levels["lo"])
        results[f"kdl_ns_per_v_band{band}"] = kdl * 1e9
        results[f"kdl_over_d_band{band}"] = kdl / curve["mid"]["delay"]
        ratios.append(kdl / curve["mid"]["delay"])
    results["kdl_over_d_spread"] = max(ratios) / min(ratios)
    for band in range(BANDS):
        for name in ("lo", "mid", "hi"):
            results[f"delay_{name}_band{band}_ns"] = table[band][name]["delay"] * 1e9

    # Edge shape per stage, at the middle of the window
    skew, stage1, duty = [], [], {3: [], 5: [], 8: []}
    for band in range(BANDS):
        for name in FALLING:
            point = table[band][name]
            stage_rise, stage_fall = np.diff(point["rise"]), np.diff(point["fall"])
            skew.extend(stage_fall[1:] - stage_rise[1:])
            stage1.append(stage_rise[0] - stage_rise[1:].mean())
            reference_high = point["ref_fall"] - point["ref_rise"]
            for tap in duty:
                tap_high = point["fall"][tap] - point["rise"][tap]
                duty[tap].append(50 + 100 * (tap_high - reference_high) / point["delay"])
    results["fall_minus_rise_max_ps"] = measure.worst(skew) * 1e12
    results["stage1_minus_mean_ps"] = measure.worst(stage1) * 1e12
    for tap, values in duty.items():
        results[f"duty_tap{tap}_pct"] = measure.worst(values, key=lambda value: abs(value - 50))

    # Reach of each neighbour's mid-window delay, in mV inside the window (negative when outside)
    margins = []
    for band in range(BANDS):
        for other in (band - 1, band + 1):
            if 0 <= other < BANDS:
                voltage = crossing(table[band], levels, table[other]["mid"]["delay"])
                margins.append(min(voltage - levels["lo"], levels["hi"] - voltage))
    results["band_reach_margin_min_mv"] = min(margins) * 1e3

    # Fast preset against one period, for the band whose mid-window delay is nearest the period
    preset = []
    for period in SEARCH_PERIODS * 1e-9:
        chosen = min(range(BANDS), key=lambda band: abs(table[band]["mid"]["delay"] - period))
        preset.append(table[chosen]["hi"]["delay"] / period)
    results["fast_preset_ratio_max"] = max(preset)
    return results


def first_guess(settings, band):
    scale = 1.5 * GUESS_SCALE.get(settings["name"], 1.4)
    return {name: scale * (low + (high - low) * band / 15) * 1e-9 for name, (low, high) in GUESS.items()}


# Outputs

def write_table(table, settings, path):
    levels = window(settings)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "delay_ns"])
        for band in range(BANDS):
            for name in ("lo", "mid", "hi"):
                writer.writerow([band, f"{levels[name]:.4f}", f"{table[band][name]['delay'] * 1e9:.5f}"])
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
    path = ROOT / "doc" / "plots" / "tuning_curves.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    print(f"wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", action="store_true", help="write doc/plots/tuning_curves.png")
    parser.add_argument("--ends", action="store_true",
                        help="quick check by hand: bands 0 and 15 only, range and gain figures only")
    arguments = parser.parse_args()

    settings = spice.corner()
    print(f"line bench at corner {settings['name']}, vdd {settings['vdd']} V, {settings['temp']} C", flush=True)
    table = {}

    # End bands from a generous guess, band 15 also at vctrl 0
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_band, settings, band, first_guess(settings, band), band == 15) for band in (0, 15)]
        for job in jobs:
            band, curve = job.result()
            table[band] = curve

    if arguments.ends:
        print("bands 0 and 15 only, figures that need every band are not printed", flush=True)
        levels = window(settings)
        every = [table[band][name]["delay"] for band in table for name in MEASURED_ORDER]
        results = {"f_low_ghz": 4e-9 / max(every), "f_high_ghz": 4e-9 / min(every)}
        for band in table:
            kdl = (table[band]["lo"]["delay"] - table[band]["hi"]["delay"]) / (levels["hi"] - levels["lo"])
            results[f"kdl_over_d_band{band}"] = kdl / table[band]["mid"]["delay"]
            for name in ("lo", "mid", "hi"):
                results[f"delay_{name}_band{band}_ns"] = table[band][name]["delay"] * 1e9
        results["delay_vctrl0_band15_ns"] = table[15]["zero"]["delay"] * 1e9
        results["cpu_seconds"] = sum(CPU_SECONDS)
        for name, value in results.items():
            print(f"{name} = {value:.6g}", flush=True)
        return 0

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
    results = figures(settings, table)

    # Supply steps on the band nearest 1.0 ns, at the middle of the window
    chosen = min(range(BANDS), key=lambda band: abs(table[band]["mid"]["delay"] - 1e-9))
    delay = table[chosen]["mid"]["delay"]
    _, steps = run_band(settings, chosen, {"minus": delay, "plus": delay}, supply=[-SUPPLY_STEP, SUPPLY_STEP],
                        tag="supply")
    minus, plus = steps["minus"]["delay"], steps["plus"]["delay"]
    results["supply_band"] = chosen
    results["supply_sensitivity"] = ((plus - minus) / (0.5 * (plus + minus))) / (2 * SUPPLY_STEP / settings["vdd"])
    results["delay_vctrl0_band15_ns"] = table[15]["zero"]["delay"] * 1e9
    results["line_power_uw"] = table[chosen]["mid"]["power_1ghz"] * 1e6
    results["cpu_seconds"] = sum(CPU_SECONDS)

    if "SIGNOFF_DIR" in os.environ:
        write_table(table, settings, Path(os.environ["SIGNOFF_DIR"]) / "line_table.csv")
    else:
        # By hand, the table of the last corner run also goes to the name the loop bench reads.
        folder = ROOT / "build" / "runs" / "line"
        write_table(table, settings, folder / f"line_table_{settings['name']}.csv")
        write_table(table, settings, folder / "line_table.csv")
    if arguments.plot:
        write_plot(settings, table)
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"line bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
