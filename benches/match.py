"""Stage matching bench

Shifts the threshold of one device at a time by a fixed step and measures the change of stage 1's
rising-edge delay at the lock point of each reference end, and the change of one tap's combiner
delay to clk_out. Adds the shifts times each device's sigma in power, and draws the worst of 16
mismatch samples from the two sigmas. Prints `name = value` figures.

Run by hand from the project root:

    build/venv/bin/python benches/match.py                      # typical, the stage as committed
    build/venv/bin/python benches/match.py --stage OLD.sp       # another stage netlist, by hand only
"""

import argparse
import math
import os
import re
import sys
import threading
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
from model import measure as measurements  # noqa: E402
from model.phase_domain import BANDS, STAGES, Parameters  # noqa: E402

# Threshold step and sigma
SHIFT = 0.010
SIGMA_ONE_FIN = 0.020
WORKERS = 4

# Reference ends, with the output frequency each one gives
ENDS = (("1000mhz", 1.0e9, "4g"), ("750mhz", 0.75e9, "3g"))
RATED_CORNER = "tt"

# Cells of the stage and combiner decks, fld for the detector's tap buffers
STAGE_CELLS = model_bench.LINE_CELLS + ["fld"]
COMBINER_CELLS = ["comb_pulse", "comb_merge", "div2", "outbuf"]
SHIFTED = "_shift"
# The lock search stops with the line within 0.1 % of one period, after at most six secant steps. The
# stage deck's line may then differ a little, as its reference runs at the lock frequency, and more
# than 2 % is an error.
LOCK_ACCURACY = 1e-3
LOCK_STEPS = 6
LOCK_TOLERANCE = 0.02
# The lock search's deck of every band at the mid preset stopped on its time step at 7 and 2 ps at tt
# and ran through at 1 ps, so it starts there.
LOCK_SEARCH_STEP = 1e-12
# Second point of the search where the typed-in control shape cannot span one period
GUIDE_STEP = 0.05

# The stage deck warms up for one reference period before the measured rising edge. The reference
# stays high two stage delays and a margin, and the run goes on one and a half stage delays after it
# falls, while tap 1 is still high, so the replayed tap edge reaches the supply.
MEASURED_STAGES = 2
AFTER_FALL_STAGES = 1.5
STAGE_STEP = model_bench.LINE_STEP

# Combiner decks
# The tap deck reads one replayed tap edge at the rise of the merged pulse, where each tap's own error is
# made. The narrower pulse of the pulse generator with gate loads ends within the deck's tail at tt, so the
# tap deck reads rising merged edges only.
# The output deck reads two at clk_out, one of each direction, after a first edge that starts the
# divider. Its divider and output buffer move every output edge of one direction alike.
LAYOUTS = {
    "tap": {"edges": 1, "measured": (0,), "tail": 80e-12, "probe": "v(merged)", "directions": (True,)},
    "output": {"edges": 3, "measured": (1, 2), "tail": 300e-12, "probe": "v(clk_out)", "directions": (True, False)},
}
TAP_CELLS = ("comb_pulse", "comb_merge")
COMBINER_PROBES = ["v(tap)", "v(merged)", "v(clk_out)"]
SUPPLY_RAMP = 100e-12
# Quiet time after the supply ramp before the first replayed edge begins
RAMP_SETTLE = 100e-12
# High time of the tap after a rising edge, and low time before the next one
TAP_HIGH = 100e-12
TAP_LOW = 150e-12
COMBINER_STEP = model_bench.LINE_STEP
# Every PWL point is a breakpoint, after which ngspice takes steps of a fraction of a picosecond. A
# 1 ps grid where the combiner switches gave the delay changes of a 1 ps grid over the whole edge
# within 3 %, where a 2 ps grid was up to 8 % off, a 1 ps largest step alone up to 5 % and a 5 ps one
# up to a fifth. The rest of each rising edge uses a 5 ps grid, and the falls, which make no pulse, a
# 10 ps one. A 10 or 20 ps grid on a rising edge, or plain ramps, stopped runs on their time step at
# the pulse generator's inverted node.
REPLAY_GRID = 1e-12
COARSE_GRID = 5e-12
FALL_GRID = 10e-12
FINE_WINDOW = (-20e-12, 100e-12)
# The replayed tap edge starts and ends where it is within this share of a rail.
REPLAY_EDGE = 0.01
# Edges further than this from their tap edge belong to no tap edge.
EDGE_WINDOW = 300e-12
SUPPLY_NODES = {"0", "vss", "vdd", "gnd"}

# Worst-of-16 draw
SAMPLES = 16
DRAWS = 4000
SEED = 20240
PLAN_COMBINER_PCT = 0.7


def log(message):
    spice.say(f"[match] {message}", sys.stderr)


figure = model_bench.figure
# CPU seconds of the last try of each run, by kind of deck
CPU_BY_KIND = {}
CPU_LOCK = threading.Lock()


# Sigma arithmetic

def device_sigma(fins):
    """Threshold sigma of one device (V), 20 mV over the square root of its fin count."""
    if isinstance(fins, bool) or not isinstance(fins, (int, np.integer)) or fins < 1:
        raise measurements.MeasurementError(f"fin count {fins!r} is not a whole number of at least 1")
    return SIGMA_ONE_FIN / math.sqrt(fins)


def power_sum(values):
    """Square root of the sum of squares."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise measurements.MeasurementError("no shares to add in power")
    if not np.all(np.isfinite(values)):
        raise measurements.MeasurementError("a share to add in power is not a number")
    return float(np.sqrt(np.sum(values ** 2)))


def share(change, fins, shift=SHIFT):
    """Delay sigma from one device (s): its delay change per volt times its threshold sigma."""
    if not shift > 0 or not np.isfinite(change):
        raise measurements.MeasurementError(f"delay change {change!r} for a step of {shift!r} V")
    return abs(change) / shift * device_sigma(fins)


# Netlist copies

netlist_text = spice.netlist_text


def subcircuit(text, cell):
    """Ports and element lines (as word lists) of one subcircuit, comments and continuations joined."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    found, ports, body, inside = 0, None, [], False
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            found += 1
            inside, ports, body = True, words[2:], []
        elif inside and keyword == ".ends":
            inside = False
            result = (ports, body)
        elif inside:
            body.append(words)
    if found != 1 or inside:
        raise measurements.MeasurementError(f"netlist holds subcircuit {cell} {found} times, or it is not closed")
    if any(word.lower().startswith("params:") for word in result[0]):
        raise measurements.MeasurementError(f"subcircuit {cell} already has parameters")
    return result


def shifted_copy(text, cell, first=1):
    """A copy of a leaf cell whose device number `which` gets a threshold shift of `dv`.

    Devices are numbered from first in netlist order. Returns the copy's lines and its devices.
    """
    ports, body = subcircuit(text, cell)
    lines = [" ".join([".subckt", cell + SHIFTED] + ports + ["params:", "dv=0", "which=0"])]
    devices = []
    for words in body:
        kind = words[0][0].lower()
        if kind == "n":
            settings = {word.split("=")[0].lower(): word.split("=", 1)[1] for word in words[6:] if "=" in word}
            if len(words) < 6 or "nfin" not in settings:
                raise measurements.MeasurementError(f"{cell}: device {words[0]} has no fin count")
            if "delvtrand" in settings:
                raise measurements.MeasurementError(f"{cell}: device {words[0]} already has a threshold shift")
            try:
                fins = int(settings["nfin"])
            except ValueError:
                raise measurements.MeasurementError(f"{cell}: device {words[0]} has fin count {settings['nfin']}")
            index = first + len(devices)
            devices.append({"index": index, "cell": cell, "name": words[0], "fins": fins, "model": words[5],
                            "nodes": [word.lower() for word in words[1:5]], "sigma": device_sigma(fins)})
            lines.append(" ".join(words + [f"delvtrand={{(which=={index})*dv}}"]))
        elif kind in ("r", "c"):
            lines.append(" ".join(words))
        else:
            raise measurements.MeasurementError(f"{cell}: element {words[0]} is not a device, resistor or capacitor")
    if not devices:
        raise measurements.MeasurementError(f"{cell}: no devices")
    lines.append(f".ends {cell}{SHIFTED}")
    return lines, devices


def path_devices(devices, start):
    """Devices on the path from one input: each device whose gate a reached node drives, and the
    devices that share a channel node with them."""
    reached, grown = {start.lower()}, True
    while grown:
        grown = False
        for device in devices:
            drain, gate, source, _ = device["nodes"]
            if gate in reached:
                for node in (drain, source):
                    if node not in SUPPLY_NODES and node not in reached:
                        reached.add(node)
                        grown = True
    return [device for device in devices if set(device["nodes"][:3]) & reached]


# Stage deck

def stage_slots(band, period):
    """A whole reference period, then a short slot whose rising edge is measured."""
    high = round((period - model_bench.SLOT_LEAD) / 2 * 1e12) * 1e-12
    low = round((period - model_bench.SLOT_LEAD) * 1e12) * 1e-12 - high
    measured = round((MEASURED_STAGES * period / STAGES + model_bench.SLOT_MARGIN) * 1e12) * 1e-12
    after = round(AFTER_FALL_STAGES * period / STAGES * 1e12) * 1e-12
    return [(band, high, low), (band, measured, after)]


def swap_measured_stage(text, copy, which, shift):
    """Stage 1 of the short line made the shifted copy, with one device chosen."""
    pattern = re.compile(r"^(X1 tap0 tap1 .*) dl_stage$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise measurements.MeasurementError("short line deck: stage 1 not found once")
    text = pattern.sub(lambda found: f"{found.group(1)} dl_stage{SHIFTED} which={which} dv={shift:.4f}", text)
    control = text.index("\n.control")
    return text[:control] + "\n" + "\n".join(copy) + text[control:]


def stage_deck(settings, point, copy, which, shift, step=STAGE_STEP):
    text, timing, stop = model_bench.delay_deck(settings, point["vctrl"], stage_slots(point["band"], point["period"]),
                                                step, model_bench.SLOT_LEAD)
    return swap_measured_stage(text, copy, which, shift), timing, stop


def rising_delay(waves, first, second, level, begin, end):
    """Delay from the one rising edge of first to the one rising edge of second within a window."""
    found = []
    for name in (first, second):
        edges = measurements.edge_times(waves["time"], waves[name], level, rising=True)
        inside = edges[(edges > begin) & (edges < end)]
        if len(inside) != 1:
            raise measurements.MeasurementError(f"{name} has {len(inside)} rising edges from {begin * 1e9:.3f} "
                                                f"to {end * 1e9:.3f} ns, 1 expected")
        found.append(inside[0])
    if found[1] <= found[0]:
        raise measurements.MeasurementError(f"{second} rises before {first}")
    return found[1] - found[0]


def run_shifted(settings, point, kind, which, shift, step, build, probes):
    """Runs one deck at a lock point, again at smaller steps while it stops on its time step.

    build(step) gives the deck's text, the layout that its measurement reads, and its stop time.
    Returns the waves, the layout and the step of the run that ended.
    """
    folder = spice.work_folder(f"match/{settings['name']}/{point['end']}/{kind}_{which:02d}_{shift * 1e3:+.0f}mv_"
                               f"{step * 1e12:.0f}ps")
    built = {"step": step}

    def deck(size):
        text, built["layout"], built["stop"] = build(size)
        built["step"] = size
        return text

    _, cpu = model_bench.run_with_retry(deck(step), folder, kind, log, deck)
    with CPU_LOCK:
        CPU_BY_KIND[kind] = CPU_BY_KIND.get(kind, 0.0) + cpu
    waves = measurements.read_wrdata(folder / "waves.txt", probes, stop=built["stop"])
    return waves, built["layout"], built["step"]


def run_stage(settings, point, copy, which, shift, step=STAGE_STEP):
    """Stage 1's rising-edge delay at a lock point with one device shifted, and the waves of the run."""
    waves, timing, used = run_shifted(settings, point, "stage", which, shift, step,
                                      lambda size: stage_deck(settings, point, copy, which, shift, size),
                                      ["v(tap0)", "v(tap1)"])
    slot = timing[-1]
    delay = rising_delay(waves, "v(tap0)", "v(tap1)", settings["vdd"] / 2, slot["rise"], slot["fall"])
    return {"delay": delay, "step": used, "waves": waves, "slot": slot}


# Combiner deck

def tap_replay(waves, slot, vdd):
    """The measured rising edge of tap 1 on the replay grid, from near ground to near the supply.

    Returns times from the crossing of mid-supply and the voltages at them.
    """
    time_axis, tap = waves["time"], waves["v(tap1)"]
    inside = (time_axis > slot["rise"]) & (time_axis < slot["end"])
    crossings = measurements.edge_times(time_axis[inside], tap[inside], vdd / 2, rising=True)
    if len(crossings) != 1:
        raise measurements.MeasurementError(f"tap 1 has {len(crossings)} rising edges in the measured slot")
    crossing = crossings[0]
    low = np.flatnonzero(inside & (time_axis < crossing) & (tap <= REPLAY_EDGE * vdd))
    high = np.flatnonzero(inside & (time_axis > crossing) & (tap >= (1 - REPLAY_EDGE) * vdd))
    if not len(low) or not len(high):
        raise measurements.MeasurementError("tap 1 does not reach both rails around its rising edge")
    begin = math.floor((time_axis[low[-1]] - crossing) / COARSE_GRID) * COARSE_GRID
    end = math.ceil((time_axis[high[0]] - crossing) / COARSE_GRID) * COARSE_GRID
    offsets = np.arange(round(begin / REPLAY_GRID), round(end / REPLAY_GRID) + 1) * REPLAY_GRID
    voltages = np.interp(crossing + offsets, time_axis, tap)
    voltages[0], voltages[-1] = 0.0, vdd
    return offsets, voltages


def replay_points(offsets, voltages, grid, window=(0.0, 0.0), window_grid=None):
    """Points of the replayed edge on a coarser grid, and on a finer one inside the window."""
    picoseconds = np.round(np.asarray(offsets) * 1e12).astype(int)
    inside = (offsets >= window[0]) & (offsets <= window[1])
    keep = (picoseconds % round(grid * 1e12) == 0)
    if window_grid:
        keep |= inside & (picoseconds % round(window_grid * 1e12) == 0)
    keep[0] = keep[-1] = True
    return offsets[keep], voltages[keep]


def tap_source(offsets, voltages, vdd, layout):
    """PWL text of the tap's replayed rising edges, each falling again as its mirror.

    The measured edges follow the replay on its fine grid where the combiner switches and on the
    coarse grid elsewhere. A first edge that is not measured follows the coarse grid, and every fall
    the fall grid. Returns the text, the mid-supply crossing of each rising edge and the stop time.
    """
    window = (FINE_WINDOW[0], min(FINE_WINDOW[1], layout["tail"]))
    measured = replay_points(offsets, voltages, COARSE_GRID, window, REPLAY_GRID)
    coarse = replay_points(offsets, voltages, COARSE_GRID)
    falling = replay_points(offsets, voltages, FALL_GRID)
    points = [(0.0, 0.0)]
    crossings = []
    start = SUPPLY_RAMP + RAMP_SETTLE
    for edge in range(layout["edges"]):
        crossing = round((start - offsets[0]) * 1e12) * 1e-12
        crossings.append(crossing)
        shape = measured if edge in layout["measured"] else coarse
        points += [(crossing + offset, voltage) for offset, voltage in zip(*shape)]
        fall = crossing + offsets[-1] + TAP_HIGH - offsets[0]
        points += [(fall + offset, vdd - voltage) for offset, voltage in zip(*falling)]
        start = fall + offsets[-1] + TAP_LOW
    stop = crossings[-1] + layout["tail"]
    points = [point for point in points if point[0] <= stop]
    points.append((stop + 1e-9, points[-1][1]))
    times = np.array([round(when * 1e12) for when, _ in points])
    if np.any(np.diff(times) <= 0):
        raise measurements.MeasurementError("tap source times do not rise")
    return " ".join(f"{model_bench.ps(when)} {voltage:.5f}" for when, voltage in points), crossings, stop


def combiner_deck(settings, copies, replay, which, shift, layout, step=COMBINER_STEP):
    """One tap's pulse generator, the merge with its other inputs low, the divider and the output buffer.

    The tap replays the measured edge of tap 1 at the lock point. The divider has no reliable operating
    point on the kit's models, so the supplies ramp up from zero and the run starts from uic.
    """
    vdd = settings["vdd"]
    source, crossings, stop = tap_source(*replay, vdd, layout)
    instance = f"which={which} dv={shift:.4f}"
    lines = ["* match bench combiner path", spice.header_lines(settings).rstrip(),
             spice.netlist_lines(COMBINER_CELLS).rstrip(), ".options method=trap"]
    for copy in copies:
        lines += copy
    lines += [f"Vsupply vdd 0 PWL(0 0 {model_bench.ps(SUPPLY_RAMP)} {{vdd}})",
              f"Vtap tap 0 PWL({source})",
              f"Xpulse tap pulse vdd 0 comb_pulse{SHIFTED} {instance}",
              "Cpulse pulse 0 {1f*cfac*wfac}",
              f"Xmerge pulse 0 0 0 0 0 0 0 merged vdd 0 comb_merge{SHIFTED} {instance}",
              "Cmerged merged 0 {1f*cfac*wfac}",
              f"Xdivider merged q qb vdd 0 div2{SHIFTED} {instance}",
              f"Xbuffer q clk_out vdd 0 outbuf{SHIFTED} {instance}",
              "Cspine clk_out 0 {20f*cfac}",
              "Xbuffer_dummy qb clk_dummy vdd 0 outbuf",
              "Cspine_dummy clk_dummy 0 {20f*cfac}"]
    lines += spice.transient_lines(f"tran 1p {model_bench.ps(stop)} 0 {model_bench.ps(step)} uic", COMBINER_PROBES)
    return "\n".join(lines) + "\n", crossings, stop


def edge_delays(waves, probe, crossings, measured, level, directions=(True, False)):
    """Delay from each measured tap edge to the one edge of the probe that it makes, by direction."""
    edges = {rising: measurements.edge_times(waves["time"], waves[probe], level, rising=rising)
             for rising in directions}
    delays = {}
    for index in measured:
        tap = crossings[index]
        found = [(edge - tap, rising) for rising in directions
                 for edge in edges[rising] if 0 < edge - tap < EDGE_WINDOW]
        if len(found) != 1:
            raise measurements.MeasurementError(f"tap edge at {tap * 1e9:.3f} ns makes {len(found)} {probe} edges, "
                                                f"1 expected")
        delay, rising = found[0]
        direction = "rise" if rising else "fall"
        if direction in delays:
            raise measurements.MeasurementError(f"two measured tap edges both make a {probe} {direction}, "
                                                f"so the divider did not toggle")
        delays[direction] = delay
    return delays


def run_combiner(settings, point, copies, replay, which, shift, kind, step=COMBINER_STEP):
    """Delays from the measured tap edges to the deck's probe, by direction, with one device shifted."""
    layout = LAYOUTS[kind]
    waves, crossings, used = run_shifted(settings, point, kind, which, shift, step,
                                         lambda size: combiner_deck(settings, copies, replay, which, shift, layout,
                                                                    size),
                                         ["v(tap)", layout["probe"]])
    delays = edge_delays(waves, layout["probe"], crossings, layout["measured"], settings["vdd"] / 2,
                         layout["directions"])
    if kind == "tap" and "rise" not in delays:
        raise measurements.MeasurementError("the tap edge makes no rising merged edge")
    return {"delays": delays, "step": used}


# Worst-of-16 draw

def period_errors(stage_errors, combiner_errors):
    """Pk-pk output period error of each sample, the worse of the two edges of the divide-by-two.

    stage_errors and combiner_errors hold the eight stage delay errors (stages 1 to 8) and the eight
    combiner delay errors (taps 0 to 7) of each sample in their last axis. The control holds each
    sample's line at one period, so its stage errors lose their mean. An output period is the time
    from tap k's output edge to tap k+2's, and the divider's start-up state decides whether the even
    or the odd taps make the rising edges.
    """
    stage = np.asarray(stage_errors, dtype=float)
    combiner = np.asarray(combiner_errors, dtype=float)
    if stage.shape != combiner.shape or stage.ndim < 1 or stage.shape[-1] != STAGES:
        raise ValueError(f"stage errors of shape {stage.shape} and combiner errors of shape {combiner.shape}, "
                         f"{STAGES} of each expected")
    if not (np.all(np.isfinite(stage)) and np.all(np.isfinite(combiner))):
        raise ValueError("an error is not a number")
    stage = stage - stage.mean(axis=-1, keepdims=True)

    # Output edge times from tap 0
    taps = np.concatenate([np.zeros(stage.shape[:-1] + (1,)), np.cumsum(stage, axis=-1)[..., :-1]], axis=-1)
    edges = taps + combiner
    wrapped = np.concatenate([edges, edges[..., :2]], axis=-1)
    periods = wrapped[..., 2:] - wrapped[..., :-2]
    even = np.ptp(periods[..., 0::2], axis=-1)
    odd = np.ptp(periods[..., 1::2], axis=-1)
    return np.maximum(even, odd)


def worst_of_samples(stage_sigma, combiner_sigma, samples=SAMPLES, draws=DRAWS, seed=SEED):
    """Worst pk-pk period error of `samples` drawn samples, repeated `draws` times."""
    for name, value in (("stage sigma", stage_sigma), ("combiner sigma", combiner_sigma)):
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{name} {value!r} is not a sigma")
    if samples < 1 or draws < 1:
        raise ValueError(f"{samples} samples and {draws} draws")
    generator = np.random.default_rng(seed)
    stage = generator.normal(0.0, stage_sigma, (draws, samples, STAGES))
    combiner = generator.normal(0.0, combiner_sigma, (draws, samples, STAGES))
    return period_errors(stage, combiner).max(axis=-1)


def prediction(stage_sigma, combiner_sigma):
    """Median and 90th percentile of the worst of 16."""
    worst = worst_of_samples(stage_sigma, combiner_sigma)
    return float(np.median(worst)), float(np.percentile(worst, 90))


# Lock points

def lock_control(settings, band, period, middle, middle_delay, guide):
    """Control where the band's line spans one period, by secant steps on the measured short line.

    middle_delay is the band's line delay at the mid preset, and guide the typed-in parameters whose
    control shape gives the second point.
    """
    vdd = settings["vdd"]
    target = period / middle_delay * guide.line_delay(band, middle)

    def guided(vctrl):
        return guide.line_delay(band, vctrl) - target

    if guided(0.0) * guided(vdd) < 0:
        vctrl = brentq(guided, 0.0, vdd)
    else:
        vctrl = middle - GUIDE_STEP if guided(middle) < 0 else middle + GUIDE_STEP
    points = [(middle, math.log(middle_delay / period))]
    for _ in range(LOCK_STEPS):
        delays, _ = model_bench.delays_at(settings, vctrl, log, [band])
        error = math.log(STAGES * delays[0] / period)
        log(f"band {band} at {vctrl:.4f} V: line {STAGES * delays[0] * 1e9:.4f} ns against {period * 1e9:.4f} ns")
        if abs(error) < LOCK_ACCURACY:
            return vctrl
        points.append((vctrl, error))
        (first, first_error), (last, last_error) = points[-2:]
        if last_error == first_error:
            break
        vctrl = last - last_error * (last - first) / (last_error - first_error)
        if not 0.0 <= vctrl <= vdd:
            raise measurements.MeasurementError(f"band {band} spans one period of {period * 1e9:.4f} ns at no "
                                                f"control from 0 to {vdd} V")
    raise measurements.MeasurementError(f"band {band}: no control found within {LOCK_ACCURACY:.1%} of one period "
                                        f"in {LOCK_STEPS} steps")


def lock_points(settings):
    """Band the search chooses and the control where the line spans one period, at each reference end.

    Every band runs at the mid preset, where the search reads the line. The search needs nothing else,
    so its parameters carry the mid preset's delays at every control.
    """
    name = settings["name"] if settings["name"] in model_bench.RESET_WIDTH else "ss"
    guide = Parameters.nominal(name).copy(vdd=settings["vdd"], preset_mid_level=None, preset_fast_level=None)
    middle = settings["vdd"] / 2
    delays, _ = model_bench.delays_at(settings, middle, log, list(range(BANDS)), step=LOCK_SEARCH_STEP)
    line = STAGES * delays
    log(f"line delay of every band at the mid preset: {' '.join(f'{delay * 1e9:.4f}' for delay in line)} ns")
    controls = model_bench.control_points(settings)
    search = guide.copy(controls=controls, delays=np.repeat(line[:, None], len(controls), axis=1))
    points = []
    for end, frequency, output in ENDS:
        band = search.search_band(frequency)
        vctrl = lock_control(settings, band, 1.0 / frequency, middle, line[band], guide)
        log(f"{end}: lock point band {band} at {vctrl:.4f} V")
        points.append({"end": end, "frequency": frequency, "period": 1.0 / frequency, "output": output,
                       "band": band, "vctrl": vctrl})
    return points


# Whole bench

class Runs:
    """Thread pool of the runs, which stops every run once one has failed."""

    def __init__(self, total):
        self.pool = ThreadPoolExecutor(WORKERS)
        self.total = total
        self.done = 0
        self.lock = threading.Lock()

    def submit(self, label, function, *arguments):
        def job():
            try:
                result = function(*arguments)
            except BaseException as error:
                log(f"{label} failed: {error}")
                spice.stop_all()
                raise
            with self.lock:
                self.done += 1
                done = self.done
            log(f"{label} done ({done} of {self.total})")
            return result
        return self.pool.submit(job)


def kinds_at(points, point, every_end=False):
    """Decks run at a lock point. The divider and output buffer see the same merged pulse at both ends,
    so the output deck runs at the first end only, unless every_end."""
    return ("stage", "tap", "output") if every_end or point is points[0] else ("stage", "tap")


def measure(settings, every_end=False):
    """Lock points, then every run of the bench. every_end runs the output deck at each end too."""
    before = model_bench.children_cpu()
    points = lock_points(settings)
    CPU_BY_KIND["lock"] = model_bench.children_cpu() - before

    # Shifted copies and the devices of each deck
    stage_copy, stage_devices = shifted_copy(netlist_text(STAGE_CELLS), "dl_stage")
    copies, groups, first = [], {"tap": [], "output": []}, 1
    text = netlist_text(COMBINER_CELLS)
    for cell in COMBINER_CELLS:
        lines, devices = shifted_copy(text, cell, first)
        copies.append(lines)
        first += len(devices)
        if cell == "comb_merge":
            devices = path_devices(devices, subcircuit(text, cell)[0][0])
        groups["tap" if cell in TAP_CELLS else "output"] += devices
    groups["stage"] = stage_devices
    log(f"{len(stage_devices)} stage devices, {len(groups['tap'])} pulse generator and merge devices and "
        f"{len(groups['output'])} divider and output buffer devices, {SHIFT * 1e3:.0f} mV each")

    runs = Runs(sum(len(groups[kind]) + 1 for point in points for kind in kinds_at(points, point, every_end))
                + len(points))
    replays = {}

    def run(point, kind, which, step=None):
        shift = SHIFT if which else 0.0
        if kind == "stage":
            return run_stage(settings, point, stage_copy, which, shift, step or STAGE_STEP)
        return run_combiner(settings, point, copies, replays[point["end"]], which, shift, kind, step or COMBINER_STEP)

    try:
        # Stage runs, then the combiner runs from each end's tap edge
        nominal, shifted = {}, {}
        for point in points:
            nominal[(point["end"], "stage")] = runs.submit(f"{point['end']} stage baseline", run, point, "stage", 0)
            for device in stage_devices:
                shifted[(point["end"], "stage", device["index"])] = runs.submit(
                    f"{point['end']} stage {device['name']}", run, point, "stage", device["index"])
        for point in points:
            result = nominal[(point["end"], "stage")].result()
            replays[point["end"]] = tap_replay(result["waves"], result["slot"], settings["vdd"])
            point["stage_delay"] = result["delay"]
            for kind in kinds_at(points, point, every_end)[1:]:
                nominal[(point["end"], kind)] = runs.submit(f"{point['end']} {kind} baseline", run, point, kind, 0)
                for device in groups[kind]:
                    shifted[(point["end"], kind, device["index"])] = runs.submit(
                        f"{point['end']} {kind} {device['cell']} {device['name']}", run, point, kind, device["index"])
        nominal = {(end, kind, STAGE_STEP if kind == "stage" else COMBINER_STEP): future.result()
                   for (end, kind), future in nominal.items()}
        shifted = {key: future.result() for key, future in shifted.items()}

        # Changes against an unshifted run at the same step, run again where a shifted run needed a smaller one
        changes = {}
        for (end, kind, which), result in shifted.items():
            point = next(point for point in points if point["end"] == end)
            key = (end, kind, result["step"])
            if key not in nominal:
                nominal[key] = runs.submit(f"{end} {kind} baseline at {result['step'] * 1e12:.0f} ps", run, point,
                                           kind, 0, result["step"]).result()
            device = next(device for device in groups[kind] if device["index"] == which)
            if kind == "stage":
                changes[(end, device["cell"], device["name"])] = result["delay"] - nominal[key]["delay"]
            else:
                changes[(end, device["cell"], device["name"])] = {
                    direction: delay - nominal[key]["delays"][direction]
                    for direction, delay in result["delays"].items()}
        for point in points:
            for kind in kinds_at(points, point, every_end)[1:]:
                point[f"{kind}_delays"] = nominal[(point["end"], kind, COMBINER_STEP)]["delays"]

        # The largest stage share again with the opposite step, a check of the step's linearity
        for point in points:
            largest = max(groups["stage"], key=lambda device: share(changes[(point["end"], "dl_stage", device["name"])],
                                                                    device["fins"]))
            result = runs.submit(f"{point['end']} stage {largest['name']} at {-SHIFT * 1e3:.0f} mV", run_stage,
                                 settings, point, stage_copy, largest["index"], -SHIFT).result()
            key = (point["end"], "stage", result["step"])
            if key not in nominal:
                nominal[key] = runs.submit(f"{point['end']} stage baseline at {result['step'] * 1e12:.0f} ps", run,
                                           point, "stage", 0, result["step"]).result()
            point["opposite"] = (largest, result["delay"] - nominal[key]["delay"])
    finally:
        runs.pool.shutdown(wait=True, cancel_futures=True)
    return points, groups, changes


def report(points, groups, changes):
    figure("sigma_vt_1fin_mv", SIGMA_ONE_FIN * 1e3)
    figure("shift_mv", SHIFT * 1e3)

    # Stage table
    print(f"stage 1 devices, {SHIFT * 1e3:.0f} mV step, rising-edge delay", flush=True)
    print("device | fins | sigma mV" + "".join(f" | {point['end']} ps/mV | share ps" for point in points), flush=True)
    for device in groups["stage"]:
        row = f"{device['name']} | {device['fins']} | {device['sigma'] * 1e3:.2f}"
        for point in points:
            change = changes[(point["end"], "dl_stage", device["name"])]
            row += f" | {change / (SHIFT * 1e3) * 1e12:+.4f} | {share(change, device['fins']) * 1e12:.3f}"
        print(row, flush=True)

    # Stage sigma at each end
    worst = 0.0
    for point in points:
        end = point["end"]
        sigma = power_sum(share(changes[(end, "dl_stage", device["name"])], device["fins"])
                          for device in groups["stage"])
        point["stage_sigma"] = sigma
        percent = 100 * sigma / point["stage_delay"]
        worst = max(worst, percent)
        ideal = point["period"] / STAGES
        off = point["stage_delay"] / ideal - 1
        log(f"{end}: stage delay {point['stage_delay'] * 1e12:.2f} ps against {ideal * 1e12:.2f} ps a period over "
            f"{STAGES} ({100 * off:+.2f} %)")
        if abs(off) > LOCK_TOLERANCE:
            raise measurements.MeasurementError(f"{end}: the line at the lock point is {100 * off:+.1f} % from "
                                                f"one period")
        figure(f"lock_band_{end}", int(point["band"]))
        figure(f"lock_vctrl_{end}_v", point["vctrl"])
        figure(f"stage_delay_{end}_ps", point["stage_delay"] * 1e12)
        figure(f"stage_sigma_{end}_ps", sigma * 1e12)
        figure(f"stage_sigma_{end}_pct", percent)

        # Linearity of the step on the largest share
        largest, opposite = point["opposite"]
        change = changes[(end, "dl_stage", largest["name"])]
        if not opposite * change < 0:
            raise measurements.MeasurementError(f"{end}: {largest['name']} moves the delay the same way for both "
                                                f"steps")
        central = share((change - opposite) / 2, largest["fins"])
        both = math.sqrt(max(sigma ** 2 - share(change, largest["fins"]) ** 2 + central ** 2, 0.0))
        log(f"{end}: {largest['name']} moves the delay {change * 1e12:+.3f} ps at {SHIFT * 1e3:+.0f} mV and "
            f"{opposite * 1e12:+.3f} ps at {-SHIFT * 1e3:+.0f} mV, so its slope over both steps gives a stage sigma "
            f"of {100 * both / point['stage_delay']:.3f} %")
        figure(f"stage_step_ratio_{end}", abs(opposite / change))
        figure(f"stage_sigma_both_steps_{end}_pct", 100 * both / point["stage_delay"])
    figure("stage_sigma_pct", worst)

    # Pulse generator and merge, each tap's own error at the merged pulse
    print(f"pulse generator and merge of one tap, {SHIFT * 1e3:.0f} mV step, tap edge to merged pulse", flush=True)
    print("cell | device | fins | sigma mV" + "".join(f" | {point['end']} ps/mV | share ps" for point in points),
          flush=True)
    for device in groups["tap"]:
        row = f"{device['cell']} | {device['name']} | {device['fins']} | {device['sigma'] * 1e3:.2f}"
        for point in points:
            change = changes[(point["end"], device["cell"], device["name"])]["rise"]
            row += f" | {change / (SHIFT * 1e3) * 1e12:+.4f} | {share(change, device['fins']) * 1e12:.3f}"
        print(row, flush=True)

    # Divider and output buffer, common to every output edge of one direction
    measured = [point for point in points if "output_delays" in point]
    print(f"divider and output buffer, {SHIFT * 1e3:.0f} mV step, tap edge to clk_out edge of each direction",
          flush=True)
    print("cell | device | fins | sigma mV" + "".join(f" | {point['end']} rise ps/mV | fall ps/mV | share ps"
                                                       for point in measured), flush=True)
    for device in groups["output"]:
        row = f"{device['cell']} | {device['name']} | {device['fins']} | {device['sigma'] * 1e3:.2f}"
        for point in measured:
            change = changes[(point["end"], device["cell"], device["name"])]
            larger = max(abs(change["rise"]), abs(change["fall"]))
            row += (f" | {change['rise'] / (SHIFT * 1e3) * 1e12:+.4f} | {change['fall'] / (SHIFT * 1e3) * 1e12:+.4f}"
                    f" | {share(larger, device['fins']) * 1e12:.3f}")
        print(row, flush=True)
    print("The divider and output buffer move every clk_out edge of one direction alike, so they leave a period "
          "measured on one edge unchanged and are not part of a tap's error.", flush=True)

    # Combiner sigma a tap
    worst = 0.0
    for point in points:
        end = point["end"]
        sigma = power_sum(share(changes[(end, device["cell"], device["name"])]["rise"], device["fins"])
                          for device in groups["tap"])
        point["combiner_sigma"] = sigma
        percent = 100 * sigma / point["stage_delay"]
        worst = max(worst, percent)
        figure(f"merged_delay_{end}_ps", point["tap_delays"]["rise"] * 1e12)
        figure(f"combiner_sigma_{end}_ps", sigma * 1e12)
        figure(f"combiner_sigma_{end}_pct", percent)
    figure("combiner_sigma_pct", worst)
    log(f"combiner sigma a tap is {worst:.3f} % of the stage delay at worst, against the plan's "
        f"{PLAN_COMBINER_PCT} %")
    for point in measured:
        end = point["end"]
        common = max(power_sum(share(changes[(end, device["cell"], device["name"])][direction], device["fins"])
                               for device in groups["output"]) for direction in ("rise", "fall"))
        figure(f"output_delay_{end}_rise_ps", point["output_delays"]["rise"] * 1e12)
        figure(f"output_delay_{end}_fall_ps", point["output_delays"]["fall"] * 1e12)
        figure(f"output_common_sigma_{end}_ps", common * 1e12)

    # Worst of 16, a prediction
    print(f"prediction: worst of {SAMPLES} mismatch samples, {DRAWS} draws, seed {SEED}, from the measured sigmas",
          flush=True)
    for point in points:
        median, high = prediction(point["stage_sigma"], point["combiner_sigma"])
        figure(f"predicted_worst{SAMPLES}_{point['output']}_median_ps", median * 1e12)
        figure(f"predicted_worst{SAMPLES}_{point['output']}_p90_ps", high * 1e12)


def combined_netlist(stage):
    """One netlist of the project's cells with another stage, for a run by hand."""
    cells = list(dict.fromkeys(STAGE_CELLS + COMBINER_CELLS))
    texts = [Path(stage).read_text() if cell == "dl_stage" else (ROOT / "circuits" / f"{cell}.sp").read_text()
             for cell in cells]
    folder = spice.work_folder("match")
    path = folder / "netlist.sp"
    path.write_text("\n".join(texts) + "\n")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), help="corner for a run by hand")
    parser.add_argument("--stage", help="stage netlist in place of circuits/dl_stage.sp, by hand only")
    parser.add_argument("--every-end", action="store_true", help="output deck at each end, by hand only")
    arguments = parser.parse_args()
    under_signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    if under_signoff and (arguments.stage or arguments.every_end):
        raise SystemExit("--stage and --every-end are for runs by hand only")
    if arguments.corner:
        spice.use_corner(arguments.corner)
    settings = spice.corner()
    if under_signoff and settings["name"] != RATED_CORNER:
        # Reading the cells checks the netlist that a run at typical would shift, and costs no simulation.
        try:
            counts = [len(shifted_copy(netlist_text(STAGE_CELLS), "dl_stage")[1])]
            counts.append(sum(len(shifted_copy(netlist_text(COMBINER_CELLS), cell)[1]) for cell in COMBINER_CELLS))
        except measurements.MeasurementError as error:
            log(f"failed: {error}")
            return 1
        print(f"match: the stage matching row is set at {RATED_CORNER} only. Corner {settings['name']} reads the "
              f"stage and combiner devices from the netlist and measures nothing.", flush=True)
        figure("stage_devices", counts[0])
        figure("combiner_devices", counts[1])
        return 0
    if arguments.stage:
        # The decks and the model bench's short line read every cell through this variable, as under signoff.
        os.environ["SIGNOFF_NETLIST"] = str(combined_netlist(arguments.stage))
        log(f"stage netlist {arguments.stage}")
    log(f"corner {settings['name']}, vdd {settings['vdd']} V, {settings['temp']} C")
    before = model_bench.children_cpu()
    started = time.time()
    try:
        report(*measure(settings, arguments.every_end))
    except (spice.SimulationError, measurements.MeasurementError, ValueError) as error:
        log(f"failed: {error}")
        return 1
    finally:
        spent = model_bench.children_cpu() - before
        log(f"{spent:.0f} CPU seconds of ngspice in {time.time() - started:.0f} s")
    for kind in ("lock", "stage", "tap", "output"):
        figure(f"cpu_{kind}_seconds", CPU_BY_KIND.get(kind, 0.0))
    figure("cpu_seconds", spent)
    return 0


if __name__ == "__main__":
    # A short bench, so its runs are served before the chains
    with spice.bench_priority(spice.SHORT):
        sys.exit(main())
