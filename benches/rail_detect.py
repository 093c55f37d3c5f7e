"""Rail detector bench

Measures the rail detector at one corner in three steps.

1. Window. A DC sweep of vctrl from 0 V to vdd gives the detector's low and high thresholds, its
   gate current from vctrl and its supply current, and an AC point gives its load on vctrl.
2. Lock points. The model bench's short line gives the mid-window delays of the bands that the
   logic's search tries at each reference end, which give the band the search keeps and the band
   nearest one period that the line bench chooses, and then the delays of those bands at the
   detector's two thresholds. When the thresholds bracket one period, the lock point lies between
   them, where the detector does not flag.
3. Held lines. Ideal taps hold the line at 1.1 and 0.85 periods at both reference ends, and drive
   the real PFD, pump and bias with the detector on vctrl. A map deck holds vctrl at levels from the
   lock point to the rail and measures the pump's net charge in a cycle at each, which gives the
   direction the control runs and the level where it stops. A release deck then starts the control
   on the loop capacitor at that level and checks that the flag stays high in every sample.

Run by hand with `build/venv/bin/python benches/rail_detect.py --corner tt` (needs SPICE_SLOT_FOLDER
where other benches share the machine), or under signoff as the rail_detect bench.

By hand only, `--full` measures the window and the lock points as above and then runs each held case as one
transient on the loop capacitor from the lock point, reading `outside` at every eighth reference edge, the
logic clock's sampling edge, for FULL_LIMIT logic cycles (`make rail` runs it at tt, ss and ff).
"""

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402
from scipy.optimize import brentq  # noqa: E402

import model_bench  # noqa: E402
import spice  # noqa: E402
from model import measure, rail  # noqa: E402
from model.phase_domain import BANDS, STAGES, WINDOW_MARGIN, detector_word, reads_short  # noqa: E402

CELLS = ["rail_detect", "pfd", "bias", "cp"]
WORKERS = 2

# Window
SWEEP_STEP = 1e-3
# Largest distance of a measured threshold from the model's window. The lock points lie in the middle
# 60 % of the window, at least 60 mV inside it at ss, so this leaves 35 mV between a lock point and a
# threshold. The divider taps sit at 2/7 and 5/7 of vdd, which alone puts 10 mV of it at each supply end.
TOLERANCE = 25e-3
AC_FREQUENCY = 100e6
# Load of the output, the top's cross-block wire
OUTPUT_WIRE = "1f"

# Reference ends as in the loop bench
ENDS = [
    {"name": "1000mhz", "freq": 1.0e9, "duty": 0.40},
    {"name": "750mhz", "freq": 0.75e9, "duty": 0.60},
]
HELD_SHARES = (1.1, 0.85)

# Held-line decks
EDGE = 20e-12
SOURCE_OHMS = 50
FIRST_EDGE = 200e-12
# Largest time step. At 5 ps every map and release deck stopped on its time step at ss, and the 0.75 GHz
# decks of the 0.85 line did at tt, all of them running through at 2 ps. A deck that stops runs again at 1 ps.
HELD_STEP = 2e-12
HELD_RETRY = 1e-12
# Cycles at each map level, the step falling in the middle of the first and the second measured. With
# three cycles a level at tt, the second and third differed by at most 0.09 fC against 1.2 to 2.9 fC of net
# charge, so the replica amplifier and icp have settled by the second.
MAP_CYCLES = 2
# Cycles before the first level's slot. With none, the lock level read 0.03 fC at tt where every other
# level read 2 to 3 fC, because the PFD's first pairs after the retimed enable fell in its slot. With three,
# the lock level of the 1.1 line at 1.0 GHz read -0.40 fC at ss_cold, where the pump's replica amplifier
# comes up from uic in about 6.6 ns and its up source is weak until then (note on the rail detector map at
# ss_cold). Seven put the first measured cycle after 8 ns at both ends.
MAP_LEAD = 7
# Time from the uic start by which the pump's replica amplifier has settled at every corner and crossing
PUMP_SETTLED = 6.6e-9
# Map levels past the threshold, as shares of the way from the threshold to the rail
MAP_SHARES = (0.25, 0.5, 0.75, 0.95)
# Ramp of each map step
MAP_RAMP = 100e-12
# Release deck: one logic cycle of eight reference cycles after the first, which carries the start
RELEASE_CYCLES = 9
# Full held runs by hand: logic cycles the flag must stay high after its first rise, the reference cycles
# of a logic cycle, and the logic cycles of each deck. The first high reading came by logic cycle 7 at tt,
# ss and ff, so 32 leaves nine to spare.
FULL_HELD_CYCLES = 16
LOGIC_DIVIDE = 8
FULL_LIMIT = 32


def figure(name, value, unit=""):
    spice.say(f"{name} = {value:.6g}{(' ' + unit) if unit else ''}")


def progress(text):
    spice.say(f"rail_detect: {text}")


def ps(seconds):
    """Time on the whole-picosecond grid, which keeps ngspice off 1e-24 s steps."""
    return round(seconds * 1e12) * 1e-12


def model_window(settings):
    return WINDOW_MARGIN, settings["vdd"] - WINDOW_MARGIN


def run_deck(text, folder, name):
    log, cpu = spice.run_timed(text, folder, name)
    return log, cpu


# Window

def window_deck(settings):
    vdd = settings["vdd"]
    middle = vdd / 2
    probes = "v(outside) i(Vctrl) i(Vdd)"
    return ("* rail detector window\n" + spice.header_lines(settings) + spice.netlist_lines(["rail_detect"])
            + f"Vdd vdd 0 {vdd}\nVctrl vctrl 0 dc {middle:.4f} ac 1\n"
            + f"Xrail vctrl outside vdd 0 rail_detect\nCwire outside 0 {OUTPUT_WIRE}\n"
            # Keep only the vectors used below, ngspice keeps every node and branch otherwise.
            + f".save v(vctrl) {probes}\n"
            + ".control\n"
            + f"dc Vctrl 0 {vdd} {SWEEP_STEP}\n"
            + "set wr_singlescale\nset wr_vecnames\n"
            # The waveform reader takes its scale from a column named time, so the control goes there.
            + "let time = v(vctrl)\n"
            + f"wrdata sweep.txt time {probes}\n"
            + f"ac lin 1 {AC_FREQUENCY:.4e} {AC_FREQUENCY:.4e}\n"
            + "let input_cap = abs(imag(i(Vctrl))) / (2 * pi * frequency)\n"
            + "print input_cap\n"
            + "echo run_complete_marker\n.endc\n.end\n")


def measure_window(settings, cost):
    vdd = settings["vdd"]
    folder = spice.work_folder("rail_window", settings.get("name"))
    log, cost["window"] = run_deck(window_deck(settings), folder, "window")
    sweep = measure.read_wrdata(folder / "sweep.txt", ["v(outside)", "i(vctrl)", "i(vdd)"])
    control = sweep["time"]
    if not math.isclose(control[-1], vdd, abs_tol=SWEEP_STEP / 2):
        raise measure.MeasurementError(f"the sweep ends at {control[-1]:.4f} V, short of vdd {vdd} V")
    low, high = rail.window_thresholds(control, sweep["v(outside)"], vdd / 2)
    model = model_window(settings)
    error = rail.window_error((low, high), model)
    inside = (control >= low) & (control <= high)
    found = [line for line in log.splitlines() if line.strip().lower().startswith("input_cap")]
    if len(found) != 1:
        raise measure.MeasurementError("the AC point printed no input_cap")
    # ngspice prints the AC result as a complex pair, real part first
    input_cap = float(found[0].split("=")[1].split()[0].split(",")[0])
    middle = int(np.argmin(np.abs(control - vdd / 2)))
    result = {
        "control": control, "flag": sweep["v(outside)"], "low": low, "high": high, "model": model, "error": error,
        "leak_inside": float(np.abs(sweep["i(vctrl)"][inside]).max()),
        "leak_all": float(np.abs(sweep["i(vctrl)"]).max()),
        "supply": float(abs(sweep["i(vdd)"][middle])),
        "input_cap": input_cap,
    }
    progress(f"thresholds {low:.4f} and {high:.4f} V against the model's {model[0]:.4f} and {model[1]:.4f} V, "
             f"largest distance {error * 1e3:.1f} mV (tolerance {TOLERANCE * 1e3:.0f} mV)")
    progress(f"gate current from vctrl at most {result['leak_inside'] * 1e12:.3f} pA inside the thresholds and "
             f"{result['leak_all'] * 1e12:.3f} pA from 0 V to vdd, load {input_cap * 1e15:.3f} fF at "
             f"{AC_FREQUENCY / 1e6:.0f} MHz, supply {result['supply'] * 1e6:.2f} uA at mid-window")
    return result


def flag_at(window, vctrl):
    """Detector output at a control level, from the DC sweep."""
    return float(np.interp(vctrl, window["control"], window["flag"]))


# Lock points

def lock_control(levels, delays, period):
    """Control at which the line spans one period, from a quadratic in log delay through the levels.

    None when the delays at the outer levels do not bracket one period.
    """
    levels, delays = np.asarray(levels), np.asarray(delays)
    if not delays[0] > period > delays[-1]:
        return None
    shape = np.polyfit(levels, np.log(delays), 2)
    return brentq(lambda vctrl: np.polyval(shape, vctrl) - math.log(period), levels[0], levels[-1])


def middle_search(settings, middle, log, cost):
    """Line delays at mid-window of the bands that the search tries at both ends, and of the next band up.

    The search of both ends runs in step, each round measuring the trial bands of that round in one short
    line deck. The band nearest one period, which the line bench chooses, is the searched band or the
    next one up, because the delay rises with the code.
    """
    measured = {}

    def measure_bands(bands):
        bands = sorted(set(bands) - set(measured))
        if not bands:
            return
        delays, spent = model_bench.delays_at(settings, middle, log, bands)
        cost["line_middle"] = cost.get("line_middle", 0.0) + spent
        measured.update(zip(bands, STAGES * np.asarray(delays)))

    codes = {end["name"]: 0 for end in ENDS}
    for bit in (8, 4, 2, 1):
        measure_bands([codes[end["name"]] | bit for end in ENDS])
        for end in ENDS:
            trial = codes[end["name"]] | bit
            period = ps(1.0 / end["freq"])
            if reads_short(*detector_word(measured[trial], period, end["duty"])):
                codes[end["name"]] = trial
    measure_bands([band for code in codes.values() for band in (code, min(code + 1, BANDS - 1))])
    order = sorted(measured)
    if any(measured[later] <= measured[earlier] for earlier, later in zip(order, order[1:])):
        raise measure.MeasurementError("the line delay at mid-window does not rise with the band code")
    progress("line delay at mid-window of bands " + ", ".join(f"{band} {measured[band] * 1e12:.1f} ps"
                                                              for band in order))
    return measured, codes


def lock_points(settings, window, cost):
    # The model bench's own mid-window control, so each deck is a model bench deck with fewer bands
    controls = model_bench.control_points(settings)
    middle = float(controls[int(np.argmin(np.abs(controls - settings["vdd"] / 2)))])

    def log(text):
        progress(text)

    middle_delays, codes = middle_search(settings, middle, log, cost)
    wanted = {}
    for end in ENDS:
        period = ps(1.0 / end["freq"])
        searched = codes[end["name"]]
        candidates = [band for band in (searched, searched + 1) if band in middle_delays]
        chosen = min(candidates, key=lambda band: abs(middle_delays[band] - period))
        wanted[end["name"]] = sorted({chosen, searched})
        progress(f"{end['name']}: the line bench's band {chosen}, the search's band {searched}")
    bands = sorted({band for names in wanted.values() for band in names})
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {level: pool.submit(model_bench.delays_at, settings, window[level], log, bands)
                for level in ("low", "high")}
        at = {}
        for level, job in jobs.items():
            delays, cost[f"line_{level}"] = job.result()
            at[level] = dict(zip(bands, STAGES * np.asarray(delays)))
    points = []
    for end in ENDS:
        period = ps(1.0 / end["freq"])
        for band in wanted[end["name"]]:
            levels = (window["low"], middle, window["high"])
            delays = (at["low"][band], middle_delays[band], at["high"][band])
            vctrl = lock_control(levels, delays, period)
            point = {"end": end, "band": band, "vctrl": vctrl, "delays": delays}
            if vctrl is None:
                point["flag"] = None
                progress(f"{end['name']} band {band}: line {delays[0] * 1e12:.1f} ps at the low threshold and "
                         f"{delays[2] * 1e12:.1f} ps at the high one do not bracket {period * 1e12:.0f} ps")
            else:
                point["flag"] = flag_at(window, vctrl)
                point["margin"] = min(vctrl - window["low"], window["high"] - vctrl)
                progress(f"{end['name']} band {band}: line {delays[0] * 1e12:.1f}, {delays[1] * 1e12:.1f} and "
                         f"{delays[2] * 1e12:.1f} ps at {levels[0]:.4f}, {levels[1]:.4f} and {levels[2]:.4f} V, lock "
                         f"point {vctrl:.4f} V, {point['margin'] * 1e3:.1f} mV inside the thresholds, detector "
                         f"output {point['flag']:.3f} V there")
            points.append(point)
    return points


# Held lines

def clock(name, delay, period, duty, vdd):
    """Clock through 50 ohm with 20 ps edges, the first rise starting at delay."""
    high = ps(duty * period) - EDGE
    return (f"V{name} {name}_source 0 PULSE(0 {vdd} {ps(delay):.4e} {EDGE:.4e} {EDGE:.4e} {high:.4e} "
            f"{period:.4e})\nR{name} {name}_source {name} {SOURCE_OHMS}\n")


def held_body(settings, end, share):
    """Ideal taps of a line held at share periods, the real PFD, bias, pump and detector."""
    vdd = settings["vdd"]
    period = ps(1.0 / end["freq"])
    line = ps(share * period)
    enable = ps(FIRST_EDGE + period / 4)
    mode = 1 if share > 1 else 0
    return (clock("tap0", FIRST_EDGE, period, end["duty"], vdd)
            + clock("tap4", FIRST_EDGE + ps(line / 2), period, end["duty"], vdd)
            + clock("tap8", FIRST_EDGE + line, period, end["duty"], vdd)
            + f"Vdd vdd 0 {vdd}\n"
            + f"Vpden pden_source 0 PWL(0 0 {enable:.4e} 0 {enable + EDGE:.4e} {vdd})\n"
            + f"Rpden pden_source pd_en {SOURCE_OHMS}\nVmode mode 0 {vdd if mode else 0}\n"
            + "Xpfd tap0 tap4 tap8 pd_en mode up upb dn dnb vdd 0 pfd\n"
            + "Xbias vctrl vbn vbp icp vdd 0 bias\nCvbn vbn 0 1f\nCvbp vbp 0 1f\n"
            + "Xcp up upb dn dnb vctrl icp 0 0 vdd 0 cp\n"
            + f"Xrail vctrl outside vdd 0 rail_detect\nCwire outside 0 {OUTPUT_WIRE}\n"
            + "Cwctrl vctrl 0 {1f*cfac}\n")


def held_deck(settings, body, stop, probes, initial, step):
    return ("* rail detector with a held line\n" + spice.header_lines(settings) + spice.netlist_lines(CELLS) + body
            + initial + ".options method=trap\n"
            + "\n".join(spice.transient_lines(f"tran 1p {stop:.4e} 0 {step:.2e} uic", probes)) + "\n")


def run_held(settings, body, stop, probes, initial, folder, name):
    """One held-line deck, run again at the smaller step if it stops on its time step."""
    spent = 0.0
    for attempt, step in enumerate((HELD_STEP, HELD_RETRY)):
        label = name if attempt == 0 else f"{name}_retry"
        try:
            _, cpu = run_deck(held_deck(settings, body, stop, probes, initial, step), folder, label)
            progress(f"{folder.name}: ran through at a {step * 1e12:.0f} ps step in {cpu:.1f} CPU seconds")
            return spent + cpu, label
        except spice.SimulationError as error:
            spent += error.cpu_seconds
            if attempt == 1 or "timestep too small" not in str(error):
                raise
            progress(f"{name}: stopped on its {step * 1e12:.0f} ps step, running it again at "
                     f"{HELD_RETRY * 1e12:.0f} ps")


def map_levels(window, lock, share):
    """Levels from the lock point past the threshold towards the rail that a held line runs to."""
    if share > 1:
        threshold, rail_level = window["high"], window["control"][-1]
    else:
        threshold, rail_level = window["low"], 0.0
    return [lock, threshold] + [threshold + fraction * (rail_level - threshold) for fraction in MAP_SHARES]


def pwl_levels(levels, period):
    """Each level from the middle of the first cycle of its slot, away from the PFD's pulses at tap 0."""
    points = [f"0 {levels[0]:.5f}"]
    for index in range(1, len(levels)):
        at = ps(FIRST_EDGE + (MAP_LEAD + index * MAP_CYCLES) * period + period / 2)
        points.append(f"{at:.4e} {levels[index - 1]:.5f}")
        points.append(f"{ps(at + MAP_RAMP):.4e} {levels[index]:.5f}")
    return "PWL(" + " ".join(points) + ")"


def charge_map(settings, end, share, levels, cost):
    """Net pump charge into vctrl in the last cycle at each level, with vctrl held by a source."""
    period = ps(1.0 / end["freq"])
    tag = f"{end['name']}_{round(share * 100)}"
    body = held_body(settings, end, share) + f"Vhold vctrl 0 {pwl_levels(levels, period)}\n"
    stop = ps(FIRST_EDGE + (MAP_LEAD + len(levels) * MAP_CYCLES) * period + period / 4)
    folder = spice.work_folder(f"rail_map_{tag}", settings.get("name"))
    cost[f"map_{tag}"], label = run_held(settings, body, stop, ["v(tap0)", "v(outside)", "i(vhold)"], "",
                                         folder, "map")
    waves = measure.read_wrdata(folder / "waves.txt", ["v(tap0)", "v(outside)", "i(vhold)"], stop=stop)
    time_axis = waves["time"]
    launches = measure.edge_times(time_axis, waves["v(tap0)"], settings["vdd"] / 2)
    charges, flags = [], []
    for index in range(len(levels)):
        last = MAP_LEAD + (index + 1) * MAP_CYCLES - 1
        if last + 1 >= len(launches):
            raise measure.MeasurementError(f"map {tag}: {len(launches)} launches, cycle {last} of level {index} "
                                           f"not complete")
        inside = (time_axis >= launches[last]) & (time_axis <= launches[last + 1])
        # i(vhold) is the current that the pump and the detector push into the source's positive node
        charges.append(float(np.trapezoid(waves["i(vhold)"][inside], time_axis[inside])))
        flags.append(float(waves["v(outside)"][inside].min()))
    return charges, flags


def equilibrium(levels, charges, direction):
    """Level past the threshold where the net charge first stops driving the control outwards.

    Returns the level found by linear interpolation, or the last level when the charge drives outwards
    at every level, and whether every level from the lock point up to it drives outwards.
    """
    outwards = [direction * charge > 0 for charge in charges]
    for index in range(1, len(levels)):
        if not outwards[index]:
            if index < 2:
                return None, False
            share = charges[index - 1] / (charges[index - 1] - charges[index])
            return levels[index - 1] + share * (levels[index] - levels[index - 1]), all(outwards[:index])
    return levels[-1], all(outwards)


def release(settings, end, share, start, cost):
    """Control released on the loop capacitor at start, flag read in every sample after the first cycle."""
    period = ps(1.0 / end["freq"])
    tag = f"{end['name']}_{round(share * 100)}"
    body = held_body(settings, end, share)
    stop = ps(FIRST_EDGE + RELEASE_CYCLES * period + period / 4)
    folder = spice.work_folder(f"rail_release_{tag}", settings.get("name"))
    initial = f".ic v(vctrl)={start:.5f}\n"
    cost[f"release_{tag}"], _ = run_held(settings, body, stop, ["v(tap0)", "v(vctrl)", "v(outside)"], initial,
                                         folder, "release")
    waves = measure.read_wrdata(folder / "waves.txt", ["v(tap0)", "v(vctrl)", "v(outside)"], stop=stop)
    time_axis = waves["time"]
    launches = measure.edge_times(time_axis, waves["v(tap0)"], settings["vdd"] / 2)
    if len(launches) < RELEASE_CYCLES + 1:
        raise measure.MeasurementError(f"release {tag}: {len(launches)} launches, {RELEASE_CYCLES + 1} needed")
    boundaries = launches[1:RELEASE_CYCLES + 1]
    flags = rail.flagged_cycles(time_axis, settings["vdd"] - waves["v(outside)"], settings["vdd"] / 2, boundaries)
    after = time_axis >= boundaries[0]
    return {"low_cycles": sum(flags), "cycles": len(flags),
            "lowest_flag": float(waves["v(outside)"][after].min()),
            "range": (float(waves["v(vctrl)"][after].min()), float(waves["v(vctrl)"][after].max())),
            "drift": float(waves["v(vctrl)"][after][-1] - waves["v(vctrl)"][after][0])}


def held_case(settings, window, lock, end, share, cost):
    tag = f"{end['name']}_{round(share * 100)}"
    direction = 1 if share > 1 else -1
    threshold = window["high"] if share > 1 else window["low"]
    levels = map_levels(window, lock, share)
    charges, flags = charge_map(settings, end, share, levels, cost)
    progress(f"{tag}: level, net pump charge into vctrl in one cycle, lowest detector output in that cycle")
    for level, charge, flag in zip(levels, charges, flags):
        progress(f"{tag}: {level:.4f} V {charge * 1e15:+8.3f} fC {flag:.3f} V")
    stop_level, outwards = equilibrium(levels, charges, direction)
    if stop_level is None:
        progress(f"{tag}: the pump does not drive the control past the threshold")
        return {"flagged": False, "tag": tag}
    result = release(settings, end, share, stop_level, cost)
    beyond = direction * (stop_level - threshold)
    nearest = result["range"][0] if share > 1 else result["range"][1]
    margin = direction * (nearest - threshold)
    flagged = (outwards and beyond > 0 and margin > 0 and result["low_cycles"] == 0
               and flag_at(window, stop_level) > settings["vdd"] / 2)
    progress(f"{tag}: the pump drives the control outwards at every level up to {stop_level:.4f} V "
             f"({outwards}), {beyond * 1e3:.1f} mV past the threshold; released there on the loop capacitor, "
             f"vctrl spans {result['range'][0]:.4f} to {result['range'][1]:.4f} V and drifts "
             f"{result['drift'] * 1e3:+.2f} mV over {result['cycles']} cycles, {margin * 1e3:.1f} mV past the "
             f"threshold at its nearest, output never under {result['lowest_flag']:.3f} V; flagged {flagged}")
    return {"flagged": flagged, "tag": tag, "stop": stop_level, "margin": margin, "charges": charges,
            "levels": levels, "threshold_charge": charges[1]}


# Full held runs

def full_case(settings, window, lock, end, share, cost):
    """One held case as a whole transient from the lock point, outside read at each logic sampling edge."""
    period = ps(1.0 / end["freq"])
    vdd = settings["vdd"]
    tag = f"{end['name']}_{round(share * 100)}"
    body = held_body(settings, end, share)
    launches_needed = LOGIC_DIVIDE * FULL_LIMIT + 1
    stop = ps(FIRST_EDGE + (launches_needed - 1) * period + period / 4)
    folder = spice.work_folder(f"rail_full_{tag}", settings.get("name"))
    initial = f".ic v(vctrl)={lock:.5f}\n"
    probes = ["v(tap0)", "v(vctrl)", "v(outside)"]
    cost[f"full_{tag}"], label = run_held(settings, body, stop, probes, initial, folder, "full")
    waves = measure.read_wrdata(folder / "waves.txt", probes, stop=stop)
    time_axis = waves["time"]
    launches = measure.edge_times(time_axis, waves["v(tap0)"], vdd / 2)
    if len(launches) < launches_needed:
        raise measure.MeasurementError(f"full {tag}: {len(launches)} launches, {launches_needed} needed")
    # The divider's phase is free, so its sampling edges are taken at the first launch and every eighth after.
    instants = launches[:launches_needed:LOGIC_DIVIDE]
    flags = rail.sample_flags(time_axis, waves["v(outside)"], vdd / 2, instants)
    controls = np.interp(instants, time_axis, waves["v(vctrl)"])
    first, held = rail.first_run(flags)
    counted = first is not None and held >= FULL_HELD_CYCLES
    result = {"tag": tag, "counted": counted, "first": first, "held": held, "lock": lock,
              "end_vctrl": float(waves["v(vctrl)"][-1]), "step": HELD_RETRY if label.endswith("retry") else HELD_STEP}
    if first is not None:
        span = (time_axis >= instants[first]) & (time_axis <= instants[first + held])
        result["lowest_flag"] = float(waves["v(outside)"][span].min())
        result["rise_vctrl"] = float(controls[first])
    progress(f"{tag}: reading, control and output at each logic sampling edge from {lock:.4f} V")
    for index, (flag, control) in enumerate(zip(flags, controls)):
        progress(f"{tag}: logic cycle {index:2d} control {control:.4f} V outside {int(flag)}")
    if first is None:
        progress(f"{tag}: outside never read high in {FULL_LIMIT} logic cycles; counted False")
    else:
        progress(f"{tag}: outside first read high at logic cycle {first} with the control at "
                 f"{result['rise_vctrl']:.4f} V, then stayed high {held} whole logic cycles without a break, output "
                 f"never under {result['lowest_flag']:.3f} V in them, control {result['end_vctrl']:.4f} V at the "
                 f"end; counted {counted}")
    return result


def run_full(settings):
    """Window, lock points and the four held cases as whole transients."""
    began = time.time()
    cost = {}
    window = measure_window(settings, cost)
    figure("window_low_v", window["low"], "V")
    figure("window_high_v", window["high"], "V")
    points = lock_points(settings, window, cost)
    lock_by_end = {}
    for point in points:
        if point["vctrl"] is not None:
            lock_by_end.setdefault(point["end"]["name"], point["vctrl"])
    missing = [end["name"] for end in ENDS if end["name"] not in lock_by_end]
    if missing:
        raise measure.MeasurementError(f"no lock point inside the thresholds at {', '.join(missing)}")
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(full_case, settings, window, lock_by_end[end["name"]], end, share, cost)
                for end in ENDS for share in HELD_SHARES]
        cases = [job.result() for job in jobs]
    for case in cases:
        tag = case["tag"]
        figure(f"full_lock_{tag}_v", case["lock"], "V")
        figure(f"full_first_rise_{tag}", -1 if case["first"] is None else case["first"])
        figure(f"full_held_cycles_{tag}", case["held"])
        figure(f"full_end_vctrl_{tag}_v", case["end_vctrl"], "V")
        figure(f"full_step_{tag}_ps", case["step"] * 1e12, "ps")
        figure(f"full_counted_{tag}", int(case["counted"]))
    figure("full_limit_cycles", FULL_LIMIT)
    figure("full_cases_counted", sum(int(case["counted"]) for case in cases))
    for key, seconds in cost.items():
        figure(f"cpu_{key}_s", seconds, "s")
    figure("cpu_seconds", sum(cost.values()), "s")
    progress(f"done in {time.time() - began:.0f} s of wall time")
    return all(case["counted"] for case in cases)


# Report

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--full", action="store_true",
                        help="by hand only: each held case as one transient of 32 logic cycles from its lock point")
    arguments, settings = spice.bench_corner(parser, "rail detector bench")
    if arguments.full:
        if "SIGNOFF_DIR" in os.environ or "SIGNOFF_HEADER" in os.environ:
            raise SystemExit("rail_detect: --full runs by hand only, not under signoff")
        if not run_full(settings):
            progress("full held runs: a case did not stay high for 16 logic cycles")
            sys.exit(1)
        return
    began = time.time()
    cost = {}
    window = measure_window(settings, cost)
    figure("window_low_v", window["low"], "V")
    figure("window_high_v", window["high"], "V")
    figure("model_low_v", window["model"][0], "V")
    figure("model_high_v", window["model"][1], "V")
    figure("window_error_mv", window["error"] * 1e3, "mV")
    figure("window_tolerance_mv", TOLERANCE * 1e3, "mV")
    figure("window_agrees", int(window["error"] <= TOLERANCE))
    figure("leakage_pa", window["leak_all"] * 1e12, "pA")
    figure("leakage_inside_pa", window["leak_inside"] * 1e12, "pA")
    figure("input_ff", window["input_cap"] * 1e15, "fF")
    figure("supply_ua", window["supply"] * 1e6, "uA")

    points = lock_points(settings, window, cost)
    flagged_points = 0
    for point in points:
        name = f"{point['end']['name']}_band{point['band']}"
        if point["vctrl"] is None or point["flag"] > settings["vdd"] / 2:
            flagged_points += 1
        if point["vctrl"] is not None:
            figure(f"lock_vctrl_{name}_v", point["vctrl"], "V")
            figure(f"lock_margin_{name}_mv", point["margin"] * 1e3, "mV")
    progress("lock_points_flagged counts lock points outside the thresholds or where the detector's output is "
             "above vdd/2")
    figure("lock_points", len(points))
    figure("lock_points_flagged", flagged_points)
    bracketed = [point for point in points if point["vctrl"] is not None]
    if bracketed:
        figure("lock_margin_mv", min(point["margin"] for point in bracketed) * 1e3, "mV")

    lock_by_end = {}
    for point in points:
        if point["vctrl"] is not None:
            lock_by_end.setdefault(point["end"]["name"], point["vctrl"])
    cases = []
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = []
        for end in ENDS:
            lock = lock_by_end.get(end["name"], settings["vdd"] / 2)
            for share in HELD_SHARES:
                jobs.append(pool.submit(held_case, settings, window, lock, end, share, cost))
        cases = [job.result() for job in jobs]
    for case in cases:
        figure(f"held_flagged_{case['tag']}", int(case["flagged"]))
        if "stop" in case:
            figure(f"held_stop_{case['tag']}_v", case["stop"], "V")
            figure(f"held_margin_{case['tag']}_mv", case["margin"] * 1e3, "mV")
            figure(f"held_threshold_charge_{case['tag']}_fc", case["threshold_charge"] * 1e15, "fC")
    figure("held_cases_flagged", sum(int(case["flagged"]) for case in cases))
    for key, seconds in cost.items():
        figure(f"cpu_{key}_s", seconds, "s")
    figure("cpu_seconds", sum(cost.values()), "s")
    progress(f"done in {time.time() - began:.0f} s of wall time")


if __name__ == "__main__":
    # A short bench, so its runs are served before the chains
    with spice.bench_priority(spice.SHORT):
        try:
            main()
        except (spice.SimulationError, measure.MeasurementError) as error:
            print(f"rail_detect: failed: {error}", file=sys.stderr, flush=True)
            sys.exit(1)
