"""Model bench"""

import argparse
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import spice  # noqa: E402
from model import measure as measurements  # noqa: E402
from model import phase_domain  # noqa: E402
from model.phase_domain import BANDS, Noise, Parameters, Plant, Sequence  # noqa: E402

# Parallel ngspice runs, six unless MODEL_WORKERS says otherwise, so that the six control points after
# the mid preset run at once. The planted pump fault runs this bench after the others, where its runs
# have the processor slots to themselves.
WORKERS = max(1, int(os.environ.get("MODEL_WORKERS", "6")))
EDGE = 20e-12
SOURCE_OHMS = 50
LINE_STEP = 5e-12
# The short line at 7 ps kept every band delay within 0.17 % of its 5 ps run at tt, ss and ff and cost
# 30 % less at tt and ss. At ff every deck stopped on its 7 ps step, so the fast process keeps 5 ps.
SHORT_LINE_STEP = 7e-12
# The deck of every band at the mid preset stopped on its 7 ps step and on its 2 ps retry at tt, and ran
# at 1 ps, 3 ps and 5 ps (ends note), so it takes 5 ps at every corner. The lock search of the match and dj
# benches asks for its own 1 ps step, at which the figures of those benches were made.
MIDDLE_LINE_STEP = 5e-12
KICK_STEP = 2e-12
# Steps of further tries after a run stops on its time step, as the 5 ps step did at ff
RETRY_STEPS = (2e-12, 1e-12)
SETTLE = 1.0e-9
# Time from each band step of the short line to its reference edge. A band capacitor that switches on
# shares its charge with the high stage node, and at 60 ps the first cycle of band 8 read 117 ps short at
# ss and 0.2 V. At 800 ps it reads within 0.4 ps of a second cycle of the same band (band switch note).
BAND_STEP_LEAD = 800e-12
# Lead of each slot of a deck whose band never changes
SLOT_LEAD = 60e-12
SLOT_MARGIN = 100e-12
# Stage delay guess at the middle of the window and band 0, widened for every band and control below.
# This table, the reset widths and the nominal parameters are keyed by process, so the crossings and the
# doubled-wire corner take the entry of their process.
STAGE_GUESS = {"tt": 95e-12, "ss": 125e-12, "ff": 70e-12}
GUESS_MARGIN = 1.25

# Impulse sensitivity: charge of one kick, and kicks a node
KICK_CHARGE = 0.1e-15
KICK_WIDTH = 10e-12
KICKS_PER_NODE = 14
# The kicks run in parts side by side. Each part pays for its own first cycle.
KICK_PARTS = 3
# Each half of a kick cycle in stage delays at the lock point, before the slot margin. Tap 2 rises three
# stage delays after the reference edge, and at ss it came 13 ps after a slot of 2.5 stages had ended.
KICK_SLOT_STAGES = 3.0
# Kick times after the reference edge, in stage delays, for stage 1's internal node and output
KICK_SPANS = {"mid": (-0.2, 2.2), "out": (0.3, 2.7)}
NOISE_START = 1e5
NOISE_STOP = 1e10
NOISE_POINTS_PER_DECADE = 5
AC_FREQUENCY = 10e6
VCTRL_WIRE = 1e-15

# Bias shares: charge steps on the loop capacitor of the short line at the 0.75 GHz lock point. Stage 1
# stands for stage j of the line when its step comes j - 1 stage delays before its tap 0 edge, so two
# steps at these leads, in stage delays, stand for stages 1 to 4 and 5 to 8.
SHARE_LEADS = (1.5, 5.5)
SHARE_VOLTS = 10e-3
# The sixteen stages on the bias fill in two periods, and the launches after that settle by about 0.3 a
# launch. At ff the fourth and fifth launches still differed by 0.19 ps, 4 % of the step.
SHARE_QUIET = 7
SHARE_LAUNCHES = 4
SHARE_FLAT = 30e-12
SHARE_RAMP = 10e-12
# At tt a 5 ps step gave every share within 0.002 of a run at 1 ps, and the 2 ps runs stopped on their step.
SHARE_TIME_STEP = 5e-12
# The hold sets the operating point. The bias input draws about 40 pA, which 1 Gohm turned into 38 mV at
# tt, and over a step's four launches 10 Mohm moves the control by 0.2 % of the step.
SHARE_HOLD_OHMS = 1e7
# A stage delay change under this is no step, and the last two launches of a step must agree this well.
SHARE_CHANGE_FLOOR = 0.2e-12
SHARE_SETTLED = 0.04
# Stages on vbn and vbp in the line, nine timing stages and seven dummies
LINE_BIAS_STAGES = 16
RSHUNT_OHMS = 1e10

# Model runs
SEARCH_FREQUENCIES = np.linspace(0.75e9, 1.0e9, 26)
REFERENCE_ENDS = (0.75e9, 1.0e9)
DUTIES = (0.4, 0.5, 0.6)
ENDS_CYCLES = 600
SETTLED_PS = 5.0
LOCK_TICKS = 200
RJ_LOW = 1e5
RJ_HIGH = 2e9

# Swallow run: pulse widths as shares of the narrowest pulse of a band's rail starts, widest first
SWALLOW_SCALES = (1.15, 1.0, 0.85)
SWALLOW_CONTROL = 0.0
SWALLOW_STEP = 10e-12
SWALLOW_SETTLE = 300e-12
SWALLOW_STAGES = 10
RAIL_DUTIES = (0.4, 0.6)
# The bands run in this many runs side by side, each from its own operating point
SWALLOW_PARTS = 2

LINE_CELLS = ["dl_stage", "bias", "tap_dummy", "comb_pulse", "pi_dummy"]
# Add 10 Gohm from every node to ground, because at ff and -40 C with vctrl at vdd the operating
# point of the short line did not converge without it. It costs 70 pA a node.
OPTIONS = ".options method=trap rshunt=1e10"
PUMP_CELLS = ["bias", "cp"]


def default_log(message):
    print(f"[model] {message}", file=sys.stderr, flush=True)


def ps(seconds):
    """Source time on the whole-picosecond grid, which keeps ngspice off 1e-24 s steps."""
    return f"{round(seconds * 1e12):d}p"


def window(settings):
    return phase_domain.WINDOW_MARGIN, settings["vdd"] - phase_domain.WINDOW_MARGIN


def control_points(settings):
    """Rails, window ends, quarter points and middle of the window."""
    low, high = window(settings)
    inside = np.linspace(low, high, 5)
    return np.concatenate([[0.0], inside, [settings["vdd"]]])


# Short line deck

def band_levels(band, vdd):
    bits = [(band >> bit) & 1 for bit in range(4)]
    return [bit * vdd for bit in bits], [(1 - bit) * vdd for bit in bits]


def short_line():
    """Stage 0 from the reference, stage 1 measured, stages 2 and 3 as its loads.

    Taps 0 and 1 carry the real tap loads: detector input, pulse generator, PFD dummy, interpolator input
    and wire.
    """
    bands = "b0 b1 b2 b3 bb0 bb1 bb2 bb3"
    lines = [f"Rref ref_source ref {SOURCE_OHMS}", "Cwref ref 0 {1f*cfac}",
             "Vline vdd_line 0 {vdd}", "Vlogic vdd 0 {vdd}",
             "Xbias vctrl vbn vbp icp vdd_line 0 bias", "Vicp icp 0 0",
             "Cvbn vbn 0 {1f*cfac*wfac}", "Cvbp vbp 0 {1f*cfac*wfac}",
             f"X0 ref tap0 vbn vbp {bands} vdd_line 0 dl_stage",
             f"X1 tap0 tap1 vbn vbp {bands} vdd_line 0 dl_stage",
             f"X2 tap1 tap2 vbn vbp {bands} vdd_line 0 dl_stage",
             f"X3 tap2 tap3 vbn vbp {bands} vdd_line 0 dl_stage",
             "Cw0 tap0 0 {1f*cfac*wfac}", "Cw1 tap1 0 {1f*cfac*wfac}", "Cw2 tap2 0 {1f*cfac*wfac}",
             "Cw3 tap3 0 {0.15f*cfac*wfac}"]
    lines += detector_inputs()
    for tap in (0, 1):
        lines += [f"Xdetector{tap} tap{tap} vdd 0 detector_input{tap}",
                  f"Xpulse{tap} tap{tap} pulse{tap} vdd 0 comb_pulse", f"Cpulse{tap} pulse{tap} 0 {{1f*cfac*wfac}}",
                  f"Xdummy{tap} tap{tap} vdd 0 tap_dummy", f"Xinterpolator{tap} tap{tap} vdd 0 pi_dummy"]
    return lines


def detector_inputs():
    """The detector's own buffers on taps 0 and 1, taken from its netlist, as those taps' detector load.

    Each buffered tap keeps the gates and pass devices that it drives in the detector, copied with
    their other terminals at their bulk, so they load it as in the detector but switch nothing.
    The flops behind them are left out. They were half the devices of the short line and half its
    cost, and they changed no line delay by more than 0.1 %. A buffered tap with only its wire on it
    switched so fast that runs at ff stopped on their time step.
    """
    source = Path(os.environ["SIGNOFF_NETLIST"]) if os.environ.get("SIGNOFF_NETLIST") else ROOT / "circuits" / "fld.sp"
    body, inside = [], False
    for line in source.read_text().splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = words[1].lower() == "fld"
        elif inside and words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and not words[0].startswith("*"):
            body.append(line)
    lines = []
    for tap in (0, 1):
        pattern = re.compile(rf"^(nfirst{tap}[pn]|nsecond{tap}[pn]|cfirst{tap}|cbuffered{tap})\s", re.IGNORECASE)
        found = [line for line in body if pattern.match(line)]
        if len(found) != 6:
            raise measurements.MeasurementError(f"detector netlist in {source}: {len(found)} devices of the tap {tap} "
                                                f"buffer found, 6 expected")
        buffered = f"buffered{tap}"
        loads = []
        for line in body:
            words = line.split("$")[0].split()
            if pattern.match(line) or not words[0].lower().startswith("n") or len(words) < 6:
                continue
            name, drain, gate, source_node, bulk = words[:5]
            if gate.lower() == buffered:
                loads.append(" ".join([f"{name}load", bulk, gate, bulk, bulk] + words[5:]))
            elif buffered in (drain.lower(), source_node.lower()):
                loads.append(" ".join([f"{name}load", buffered, bulk, bulk, bulk] + words[5:]))
        if not loads:
            raise measurements.MeasurementError(f"detector netlist in {source}: nothing is driven by {buffered}")
        lines += [f".subckt detector_input{tap} tap{tap} vdd vss"] + found + loads + [".ends"]
    return lines


def delay_deck(settings, vctrl, slots, step=LINE_STEP, lead=BAND_STEP_LEAD):
    """One control voltage, every band stepped in its own slot: band set, rise, fall.

    lead is the time from each slot's band step to its reference edge. A deck whose band never changes
    may take SLOT_LEAD.
    """
    vdd = settings["vdd"]
    lines = [f"* model bench short line at vctrl {vctrl:.4f} V", spice.header_lines(settings).rstrip(),
             spice.netlist_lines(LINE_CELLS).rstrip(), OPTIONS]
    lines += short_line()
    lines.append(f"Vctrl vctrl 0 {vctrl:.5f}")

    # Bands and reference by slot
    start = SETTLE
    bit_points = [[(0.0, None)] for _ in range(8)]
    reference = [(0.0, 0.0)]
    timing = []
    for band, high, low in slots:
        levels, complements = band_levels(band, vdd)
        for index, level in enumerate(levels + complements):
            bit_points[index].append((start, level))
        rise = start + lead
        fall = rise + high
        end = fall + low
        reference += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
        timing.append({"band": band, "rise": rise, "fall": fall, "end": end})
        start = round(end * 1e12) * 1e-12
    stop = start
    for index, name in enumerate(("b0", "b1", "b2", "b3", "bb0", "bb1", "bb2", "bb3")):
        lines.append(f"V{name} {name} 0 PWL({held(bit_points[index], stop)})")
    reference.append((stop + 1e-9, 0.0))
    lines.append("Vref ref_source 0 PWL(" + " ".join(f"{ps(t)} {v:.4f}" for t, v in reference) + ")")

    probes = ["v(ref)", "v(tap0)", "v(tap1)", "v(tap2)", "v(vbn)", "v(vbp)", "i(vicp)"]
    lines += spice.transient_lines(f"tran 1p {ps(stop)} 0 {ps(step)}", probes)
    return "\n".join(lines) + "\n", timing, stop


def run_with_retry(text, folder, name, log, smaller):
    """Runs a deck, and again at smaller steps while it stops on its time step.

    smaller(step) gives the deck at that step. Returns the log and the CPU seconds of the last run.
    The whole bench counts every run, the stopped ones too, from the CPU time of its finished child
    processes.
    """
    for step in (None,) + RETRY_STEPS:
        try:
            # A retry keeps its own deck and log, so the stopped run can still be read.
            tried = name if step is None else f"{name}_{step * 1e12:.0f}ps"
            return spice.run_timed(text if step is None else smaller(step), folder, tried)
        except spice.SimulationError as error:
            if "timestep too small" not in str(error) or step == RETRY_STEPS[-1]:
                raise
            following = RETRY_STEPS[0] if step is None else RETRY_STEPS[-1]
            log(f"{folder.name}: stopped on its time step, running it again at a {following * 1e12:.0f} ps step")
    raise spice.SimulationError(f"{name}: no run")


def held(points, stop):
    """PWL text of levels held from each time, with 10 ps ramps. The first level starts at zero."""
    first = points[1][1]
    words = [f"0 {first:.4f}"]
    previous = first
    for when, level in points[2:]:
        words.append(f"{ps(when)} {previous:.4f} {ps(when + 10e-12)} {level:.4f}")
        previous = level
    words.append(f"{ps(stop + 1e-9)} {previous:.4f}")
    return " ".join(words)


def stage_guess(settings, band, vctrl):
    """Generous stage delay guess from the nominal figures of the corner, for slot lengths only."""
    nominal = Parameters.nominal(settings["process"])
    scale = STAGE_GUESS[settings["process"]] / (nominal.line_delay(0, nominal.vdd / 2) / 8)
    return GUESS_MARGIN * scale * nominal.line_delay(band, vctrl) / 8


def slot_times(stage):
    span = 2.5 * stage + SLOT_MARGIN
    return round(span * 1e12) * 1e-12


def measure_delays(settings, vctrl, log, bands, stretch=1.0, points=None, edges=False, step=None):
    """Stage delay of each band at one control voltage (s), from tap 0 to tap 1 rising.

    points, where given, takes the tap 1 rise time and the mean vbn and vbp of each band's slot,
    keyed by (band, vctrl), for the loop bench's behavioural line. With edges the delays come as a dict
    of the rising and falling stage delays and the pump copy current i(Vicp) at the operating point,
    before the first edge.
    """
    # The first cycle after the operating point runs about 2 ps a stage apart from the rest, so a
    # cycle of the first band goes first and is not measured.
    slots = []
    for band in [bands[0]] + list(bands):
        span = slot_times(stretch * stage_guess(settings, band, vctrl))
        slots.append((band, span, span))
    name = f"line_{vctrl * 1000:.0f}mv"
    folder = spice.work_folder(f"model/{settings['name']}/{name}")
    if step is None:
        step = LINE_STEP if settings["process"] == "ff" else SHORT_LINE_STEP
        if math.isclose(vctrl, settings["vdd"] / 2, abs_tol=1e-9) and len(bands) == BANDS:
            step = MIDDLE_LINE_STEP
    text, timing, stop = delay_deck(settings, vctrl, slots, step)
    timing = timing[1:]
    log(f"short line at vctrl {vctrl:.3f} V, {len(bands)} bands, {stop * 1e9:.1f} ns")
    _, cpu = run_with_retry(text, folder, "deck", log,
                            lambda step: delay_deck(settings, vctrl, slots, step)[0])
    waves = measurements.read_wrdata(folder / "waves.txt", ["v(ref)", "v(tap0)", "v(tap1)", "v(tap2)", "v(vbn)",
                                                            "v(vbp)", "i(vicp)"], stop=stop)
    level = settings["vdd"] / 2
    rises = {name: measurements.edge_times(waves["time"], waves[name], level, rising=True)
             for name in ("v(tap0)", "v(tap1)", "v(tap2)")}
    falls = {name: measurements.edge_times(waves["time"], waves[name], level, rising=False)
             for name in ("v(tap0)", "v(tap1)", "v(tap2)")}
    delays, fall_delays = [], []
    for slot in timing:
        found, found_fall = {}, {}
        for name in ("v(tap0)", "v(tap1)", "v(tap2)"):
            inside = rises[name][(rises[name] > slot["rise"]) & (rises[name] < slot["fall"])]
            after = falls[name][(falls[name] > slot["fall"]) & (falls[name] < slot["end"])]
            if len(inside) != 1 or len(after) != 1:
                return None, cpu, f"band {slot['band']}: {name} has {len(inside)} rising and {len(after)} " \
                                  f"falling edges in its slot"
            found[name], found_fall[name] = inside[0], after[0]
        delays.append(found["v(tap1)"] - found["v(tap0)"])
        fall_delays.append(found_fall["v(tap1)"] - found_fall["v(tap0)"])
        if points is not None:
            inside = (waves["time"] >= slot["rise"]) & (waves["time"] <= slot["end"])
            points[(slot["band"], float(vctrl))] = {
                "rise": measurements.rise_time(waves["time"], waves["v(tap1)"], found["v(tap1)"], settings["vdd"]),
                "vbn": float(np.mean(waves["v(vbn)"][inside])), "vbp": float(np.mean(waves["v(vbp)"][inside]))}
    if not edges:
        return np.array(delays), cpu, None
    # Pump copy at the operating point
    quiet = waves["time"] < SETTLE
    return {"rise": np.array(delays), "fall": np.array(fall_delays),
            "icp": float(waves["i(vicp)"][quiet].mean())}, cpu, None


def delays_at(settings, vctrl, log, bands, points=None, edges=False, step=None):
    """Stage delays of the bands at one control, with longer slots when an edge leaves its slot.

    step, where given, is the deck's first step in place of the corner's short line step.
    """
    spent = 0.0
    for stretch in (1.0, 2.0):
        delays, used, problem = measure_delays(settings, vctrl, log, bands, stretch, points, edges, step)
        spent += used
        if delays is not None:
            return delays, spent
        log(f"vctrl {vctrl:.3f} V: {problem}, running it again with longer slots")
    raise measurements.MeasurementError(f"short line at vctrl {vctrl:.3f} V: {problem}")


def searched_bands(settings, middle_delays, swallow_ratio):
    """Bands the search keeps over the reference range and duties, from the line at the mid preset."""
    chosen = set()
    for frequency in SEARCH_FREQUENCIES:
        for duty in DUTIES:
            code = 0
            for bit in (8, 4, 2, 1):
                trial = code | bit
                word = phase_domain.detector_word(middle_delays[trial], 1.0 / frequency, duty, swallow_ratio)
                if phase_domain.reads_short(*word):
                    code = trial
            chosen.add(code)
    return sorted(chosen)


def delay_table(settings, log, swallow_ratio, points=None):
    """Line delay at every control point, eight times the measured stage.

    Every band runs at the mid preset, where the search reads the line. Only the bands that the
    search can keep, and one band on each side of them, run at the other controls, and each other
    band takes the control shape of the nearest band that ran. points takes the tap 1 rise time
    and bias of every measured point (measure_delays).
    """
    controls = control_points(settings)
    middle = int(np.argmin(np.abs(controls - settings["vdd"] / 2)))
    if not math.isclose(controls[middle], settings["vdd"] / 2, abs_tol=1e-9):
        raise measurements.MeasurementError("the control points do not hold the mid preset")
    every = list(range(BANDS))
    middle_delays, cpu = delays_at(settings, controls[middle], log, every, points)
    middle_delays = phase_domain.STAGES * middle_delays
    log(f"line delay of every band at the mid preset: {' '.join(f'{delay * 1e9:.4f}' for delay in middle_delays)} ns")
    chosen = searched_bands(settings, middle_delays, swallow_ratio)
    measured = sorted({band + step for band in chosen for step in (-1, 0, 1)} & set(every))
    log(f"search keeps bands {', '.join(map(str, chosen))}, so bands {measured[0]} to {measured[-1]} run at every control")

    others = [index for index in range(len(controls)) if index != middle]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda index: delays_at(settings, controls[index], log, measured, points),
                                others))
    table = np.zeros((BANDS, len(controls)))
    table[:, middle] = middle_delays
    for index, (delays, spent) in zip(others, results):
        table[measured, index] = phase_domain.STAGES * delays
        cpu += spent
    if np.any(np.diff(table[measured], axis=1) >= 0):
        raise measurements.MeasurementError("line delay does not fall as vctrl rises in every band")
    for band in measured:
        log(f"band {band} line delay over the control points: {' '.join(f'{delay * 1e9:.4f}' for delay in table[band])} ns")
    for band in every:
        if band not in measured:
            nearest = min(measured, key=lambda near: abs(near - band))
            table[band] = middle_delays[band] * table[nearest] / table[nearest, middle]
    return controls, table, cpu, measured


# Swallow run

def swallow_deck(settings, plans, step=SWALLOW_STEP):
    """Ten stages at the slow rail, each chosen band with trains of narrowing high and low pulses.

    Stage 0 takes the reference through 50 ohm and stage 9 loads tap 8. Each tap carries the wire
    and the gates of the combiner, detector and phase detector as the line's dummy stages do.
    plans holds (band, narrowest pulse, expected tap 0 to tap 8 delay). A band's high train runs from
    a low reference and its low train from a high one. Each pulse rests 1.5 widths before the next,
    as in a reference of 40 or 60 % duty. The band changes once the last pulse has reached tap 8.
    """
    vdd = settings["vdd"]
    bands = "b0 b1 b2 b3 bb0 bb1 bb2 bb3"
    lines = ["* model bench pulse swallowing at the slow rail", spice.header_lines(settings).rstrip(),
             spice.netlist_lines(["dl_stage", "bias"]).rstrip(), OPTIONS,
             f"Rref ref_source ref {SOURCE_OHMS}", "Cwref ref 0 {1f*cfac}",
             "Vline vdd_line 0 {vdd}", "Xbias vctrl vbn vbp icp vdd_line 0 bias", "Vicp icp 0 0",
             "Cvbn vbn 0 {1f*cfac*wfac}", "Cvbp vbp 0 {1f*cfac*wfac}", f"Vctrl vctrl 0 {SWALLOW_CONTROL:.4f}",
             f"X0 ref tap0 vbn vbp {bands} vdd_line 0 dl_stage"]
    for stage in range(1, SWALLOW_STAGES):
        lines.append(f"X{stage} tap{stage - 1} tap{stage} vbn vbp {bands} vdd_line 0 dl_stage")
    for tap in range(SWALLOW_STAGES):
        lines.append(f"Cload{tap} tap{tap} 0 {{(1f*wfac+1.8f)*cfac}}")

    # Reference and bands by slot
    start = SETTLE
    bit_points = [[(0.0, None)] for _ in range(8)]
    reference = [(0.0, 0.0)]
    trains = []
    rested = start
    for band, narrowest, delay in plans:
        levels, complements = band_levels(band, vdd)
        for index, level in enumerate(levels + complements):
            bit_points[index].append((start, level))
        now = round(max(start + SWALLOW_SETTLE, rested + 1.5 * max(SWALLOW_SCALES) * narrowest) * 1e12) * 1e-12
        for polarity, idle in (("high", 0.0), ("low", vdd)):
            active = vdd - idle
            if polarity == "low":
                reference += [(now - EDGE / 2, 0.0), (now + EDGE / 2, vdd)]
                now += max(SWALLOW_SETTLE, 2.5 * narrowest)
            pulses = []
            for scale in SWALLOW_SCALES:
                # Round down to the picosecond grid. A pulse rounded up was wider than the rail start's own,
                # and the model then took the rail start's pulse as swallowed.
                width = math.floor(scale * narrowest * 1e12 + 1e-6) * 1e-12
                lead, trail = now, now + width
                reference += [(lead - EDGE / 2, idle), (lead + EDGE / 2, active),
                              (trail - EDGE / 2, active), (trail + EDGE / 2, idle)]
                pulses.append({"scale": scale, "width": width, "lead": lead, "trail": trail})
                now = round((trail + 1.5 * width) * 1e12) * 1e-12
            trains.append({"band": band, "polarity": polarity, "delay": delay, "pulses": pulses})
        # Rest low, and change the band once the last pulse is past tap 8
        last = trains[-1]["pulses"][-1]
        reference += [(now - EDGE / 2, vdd), (now + EDGE / 2, 0.0)]
        rested = now
        start = round(max(now, last["trail"] + 1.1 * delay + last["width"]) * 1e12) * 1e-12
    stop = start
    for index, name in enumerate(("b0", "b1", "b2", "b3", "bb0", "bb1", "bb2", "bb3")):
        lines.append(f"V{name} {name} 0 PWL({held(bit_points[index], stop)})")
    reference.append((stop + 1e-9, 0.0))
    lines.append("Vref ref_source 0 PWL(" + " ".join(f"{ps(t)} {v:.4f}" for t, v in reference) + ")")

    lines += spice.transient_lines(f"tran 1p {ps(stop)} 0 {ps(step)}", ["v(ref)", "v(tap0)", "v(tap8)"])
    return "\n".join(lines) + "\n", trains, stop


def pulses_passed(rising, falling, train):
    """Which pulses of a train reach tap 8 as a whole pulse, leading and trailing edge both.

    The expected delay is that of the first pulse, or the given delay when that pulse is lost. Each edge is looked for within three quarters of a pulse width of its expected time,
    which leaves room for a pulse that shrinks on its way and stays below half the spacing of edges
    of one direction.
    """
    leading, trailing = (rising, falling) if train["polarity"] == "high" else (falling, rising)
    first = train["pulses"][0]
    guess = first["lead"] + train["delay"]
    near = leading[np.abs(leading - guess) < 0.3 * train["delay"]]
    delay = train["delay"]
    if len(near):
        # Take the first pulse's delay only where its trailing edge follows one width later.
        candidate = near[np.argmin(np.abs(near - guess))] - first["lead"]
        if np.any(np.abs(trailing - (first["trail"] + candidate)) < 0.25 * first["width"]):
            delay = candidate
    passed = []
    for pulse in train["pulses"]:
        window = 0.75 * pulse["width"]
        lead_found = np.any(np.abs(leading - (pulse["lead"] + delay)) < window)
        trail_found = np.any(np.abs(trailing - (pulse["trail"] + delay)) < window)
        passed.append(bool(lead_found and trail_found))
    return passed, delay


def shortest_passed(train, passed):
    """Narrowest pulse passed with every wider one, or None when the widest is lost."""
    shortest = None
    for pulse, through in zip(train["pulses"], passed):
        if not through:
            break
        shortest = pulse["width"]
    return shortest


def swallow_run(settings, plans, part, log):
    """One swallow run of some bands. Returns each train with the rising and falling edges of tap 8, and the CPU seconds."""
    folder = spice.work_folder(f"model/{settings['name']}/swallow_{part}")
    text, trains, stop = swallow_deck(settings, plans)
    log(f"pulse swallowing at {SWALLOW_CONTROL:.2f} V, bands {', '.join(str(plan[0]) for plan in plans)}, "
        f"{stop * 1e9:.1f} ns")
    _, cpu = run_with_retry(text, folder, "swallow", log, lambda step: swallow_deck(settings, plans, step)[0])
    log(f"swallow run {part} done in {cpu:.0f} CPU seconds")
    waves = measurements.read_wrdata(folder / "waves.txt", ["v(ref)", "v(tap0)", "v(tap8)"], stop=stop)
    level = settings["vdd"] / 2
    rising = measurements.edge_times(waves["time"], waves["v(tap8)"], level, rising=True)
    falling = measurements.edge_times(waves["time"], waves["v(tap8)"], level, rising=False)
    return [(train, (rising, falling)) for train in trains], cpu


def measure_swallow(settings, table, controls, spans, log):
    """Shortest high and low pulse that each chosen band passes to tap 8 at the slow rail.

    Returns the swallow ratios [band, high or low], NaN for bands not run, and the printed rows.
    A band that loses even its widest pulse gets the ratio of that pulse, so the model finds it
    silent for every pulse narrower than that.
    """
    rail = int(np.argmin(np.abs(controls - SWALLOW_CONTROL)))
    plans = []
    for band, frequencies in sorted(spans.items()):
        narrowest = min(RAIL_DUTIES) / max(frequencies)
        delay = table[band, rail] * (phase_domain.STAGES + 1) / phase_domain.STAGES
        plans.append((band, narrowest, delay))
    # Consecutive bands in each run
    bounds = [round(part * len(plans) / SWALLOW_PARTS) for part in range(SWALLOW_PARTS + 1)]
    parts = [plans[bounds[part]:bounds[part + 1]] for part in range(SWALLOW_PARTS) if bounds[part + 1] > bounds[part]]
    with ThreadPoolExecutor(max(1, len(parts))) as pool:
        runs = list(pool.map(lambda part: swallow_run(settings, parts[part], part, log), range(len(parts))))
    cpu = sum(spent for _, spent in runs)
    ratios = np.full((BANDS, 2), np.nan)
    rows = []
    for train, (rising, falling) in (item for found, _ in runs for item in found):
        passed, delay = pulses_passed(rising, falling, train)
        shortest = shortest_passed(train, passed)
        widest = train["pulses"][0]["width"]
        stage = table[train["band"], rail] / phase_domain.STAGES
        threshold = shortest if shortest is not None else widest * 1.001
        column = 0 if train["polarity"] == "high" else 1
        ratios[train["band"], column] = stage / threshold
        narrowest = train["pulses"][SWALLOW_SCALES.index(1.0)]["width"]
        rows.append({"band": train["band"], "polarity": train["polarity"], "shortest": shortest,
                     "narrowest": narrowest, "ratio": stage / threshold, "delay": delay,
                     "passed": passed})
        shown = "none" if shortest is None else f"{shortest * 1e12:.0f} ps"
        widths = ", ".join(f"{pulse['width'] * 1e12:.0f}" for pulse in train["pulses"])
        log(f"band {train['band']} {train['polarity']} pulse at {SWALLOW_CONTROL:.2f} V: shortest passed {shown}, "
            f"narrowest of its rail starts {narrowest * 1e12:.0f} ps, stage {stage * 1e12:.0f} ps, "
            f"passed {''.join('1' if through else '0' for through in passed)} of widths "
            f"{widths} ps")
    return ratios, rows, cpu


# Pump decks

def pump_pair(name, up, dn, vdd):
    """Bias and pump with static switch levels through 50 ohm, vctrl held by a sense source."""
    levels = {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn}
    lines = []
    for port, level in levels.items():
        lines += [f"V{port}_{name} {port}_{name}_source 0 {level * vdd:.4f}",
                  f"R{port}_{name} {port}_{name}_source {port}_{name} {SOURCE_OHMS}"]
    lines += [f"Xbias_{name} vctrl_{name} vbn_{name} vbp_{name} icp_{name} vdd 0 bias",
              f"Cvbn_{name} vbn_{name} 0 {{1f*cfac*wfac}}", f"Cvbp_{name} vbp_{name} 0 {{1f*cfac*wfac}}",
              f"Cicp_{name} icp_{name} 0 {{1f*cfac}}",
              f"Xcp_{name} up_{name} upb_{name} dn_{name} dnb_{name} vctrl_{name} icp_{name} 0 0 vdd 0 cp"]
    return lines


def pump_deck(settings, lock_vctrl):
    """Up and down currents over the control range, then their noise at the lock point."""
    vdd = settings["vdd"]
    lines = ["* model bench pump currents and noise", spice.header_lines(settings).rstrip(),
             spice.netlist_lines(PUMP_CELLS).rstrip(), ".options method=trap",
             "Vsupply vdd 0 {vdd}", f"Vcontrol vc 0 dc {lock_vctrl:.5f} ac 1"]
    for name, up, dn in (("up", 1, 0), ("down", 0, 1)):
        lines += pump_pair(name, up, dn, vdd)
        lines += [f"Vsense_{name} vc vctrl_{name} 0", f"Hsense_{name} sense_{name} 0 Vsense_{name} 1"]
    # No .save here. ngspice applies it to the noise analysis too, and it refuses to run a noise analysis
    # whose outputs are not on the list.
    lines += [".control", "set filetype=ascii", f"dc Vcontrol 0 {vdd:.4f} 0.01",
              "wrdata pump_dc.txt i(Vsense_up) i(Vsense_down)",
              f"noise v(sense_up) Vcontrol dec {NOISE_POINTS_PER_DECADE} {NOISE_START:.0e} {NOISE_STOP:.0e} 1",
              "setplot noise1", "write noise_up.raw", "setplot dc1",
              f"noise v(sense_down) Vcontrol dec {NOISE_POINTS_PER_DECADE} {NOISE_START:.0e} {NOISE_STOP:.0e} 1",
              "setplot noise3", "write noise_down.raw", "echo run_complete_marker", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(settings):
    """Loop capacitance at mid-window: a 1 A AC current into vctrl with the pump off."""
    vdd = settings["vdd"]
    lines = ["* model bench loop capacitance", spice.header_lines(settings).rstrip(),
             spice.netlist_lines(PUMP_CELLS).rstrip(), "Vsupply vdd 0 {vdd}"]
    lines += pump_pair("off", 0, 0, vdd)
    # A 1 Gohm hold sets the operating point and adds nothing at 10 MHz.
    probe = "v(vctrl_off)"
    lines += [f"Vhold hold 0 {vdd / 2:.4f}", "Rhold hold vctrl_off 1e9", f"Cwire vctrl_off 0 {VCTRL_WIRE:.3e}",
              "Iinject 0 vctrl_off dc 0 ac 1", f".save {probe}", ".control",
              f"ac lin 1 {AC_FREQUENCY:.3e} {AC_FREQUENCY:.3e}", f"let magnitude = mag({probe})", "print magnitude",
              "echo run_complete_marker", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_pump(settings, lock_vctrl, log):
    folder = spice.work_folder(f"model/{settings['name']}/pump")
    log(f"pump currents over 0 to {settings['vdd']} V and noise at {lock_vctrl:.3f} V")
    _, cpu = spice.run_timed(pump_deck(settings, lock_vctrl), folder, "pump")
    data = np.loadtxt(folder / "pump_dc.txt")
    if data.ndim != 2 or data.shape[1] < 4 or len(data) < 10:
        raise measurements.MeasurementError("pump sweep is missing or short")
    controls = data[:, 0]
    up = -data[:, 1]
    down = data[:, 3]
    spectra = {}
    for name in ("up", "down"):
        raw = measurements.read_ascii_raw(folder / f"noise_{name}.raw")
        frequency, powers = measurements.noise_by_instance(raw, {"bias": "xbias", "pump": "xcp"})
        spectra[name] = powers["total"]

    log("loop capacitance at mid-window")
    log_text, used = spice.run_timed(capacitance_deck(settings), folder, "capacitance")
    cpu += used
    found = re.search(r"magnitude\s*=\s*([0-9.eE+-]+)", log_text)
    if not found:
        raise measurements.MeasurementError("loop capacitance: no AC result in the log")
    capacitance = 1.0 / (2 * math.pi * AC_FREQUENCY * float(found.group(1)))
    return {"controls": controls, "up": up, "down": down, "frequency": frequency, "noise_up": spectra["up"],
            "noise_down": spectra["down"], "capacitance": capacitance, "cpu": cpu}


# Bias shares

def share_plan(period):
    """Reference rises, step centres and signs of the bias share run.

    SHARE_QUIET launches come first, then each lead's step with SHARE_LAUNCHES launches from the one
    whose tap 0 edge follows it. The steps alternate up and down, so the control ends where it began.
    """
    stage = period / phase_domain.STAGES
    first = 100e-12 + period
    count = SHARE_QUIET + len(SHARE_LEADS) * SHARE_LAUNCHES
    rises = [round((first + index * period) * 1e12) * 1e-12 for index in range(count)]
    steps = []
    for number, lead in enumerate(SHARE_LEADS):
        launch = SHARE_QUIET + number * SHARE_LAUNCHES
        # Tap 0 rises about one stage delay after the reference at the lock point
        centre = round((rises[launch] + stage - lead * stage) * 1e12) * 1e-12
        steps.append({"centre": centre, "sign": 1 if number % 2 == 0 else -1, "lead": lead, "launch": launch})
    return rises, steps


def share_deck(settings, band, vctrl, period, capacitance, step=SHARE_TIME_STEP):
    """Short line at a lock point with the loop capacitor on vctrl and charge steps into it."""
    vdd = settings["vdd"]
    rises, steps = share_plan(period)
    lines = [f"* model bench bias shares, band {band}", spice.header_lines(settings).rstrip(),
             spice.netlist_lines(LINE_CELLS).rstrip(), OPTIONS]
    lines += short_line()
    # The bias drives every stage of the line, so stages 4 to 15 follow stage 3 here as in the line.
    for stage in range(4, LINE_BIAS_STAGES):
        lines.append(f"X{stage} tap{stage - 1} tap{stage} vbn vbp b0 b1 b2 b3 bb0 bb1 bb2 bb3 vdd_line 0 dl_stage")
    # vctrl through a high resistance, raised for the shunt that every node carries
    hold = vctrl * (1 + SHARE_HOLD_OHMS / RSHUNT_OHMS)
    lines += [f"Vhold hold 0 {hold:.6f}", f"Rhold hold vctrl {SHARE_HOLD_OHMS:.0e}",
              f"Cloop vctrl 0 {capacitance:.5e}"]
    levels, complements = band_levels(band, vdd)
    for index, name in enumerate(("b0", "b1", "b2", "b3")):
        lines.append(f"V{name} {name} 0 {levels[index]:.4f}")
        lines.append(f"Vb{name} b{name} 0 {complements[index]:.4f}")

    # Reference at 50 % duty
    reference = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + round(period / 2 * 1e12) * 1e-12
        reference += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    stop = rises[-1] + round(0.5 * period * 1e12) * 1e-12
    reference.append((stop + 1e-9, 0.0))
    lines.append("Vref ref_source 0 PWL(" + " ".join(f"{ps(t)} {v:.4f}" for t, v in reference) + ")")

    # Charge steps, a trapezoid of current each
    peak = capacitance * SHARE_VOLTS / (SHARE_FLAT + SHARE_RAMP)
    words = ["0 0"]
    for item in steps:
        begin = item["centre"] - SHARE_FLAT / 2 - SHARE_RAMP
        level = item["sign"] * peak
        words.append(f"{ps(begin)} 0 {ps(begin + SHARE_RAMP)} {level:.5e} "
                     f"{ps(begin + SHARE_RAMP + SHARE_FLAT)} {level:.5e} {ps(begin + 2 * SHARE_RAMP + SHARE_FLAT)} 0")
    words.append(f"{ps(stop + 1e-9)} 0")
    lines.append(f"Istep 0 vctrl PWL({' '.join(words)})")

    lines += spice.transient_lines(f"tran 1p {ps(stop)} 0 {ps(step)}", ["v(ref)", "v(tap0)", "v(tap1)", "v(vctrl)"])
    return "\n".join(lines) + "\n", rises, steps, stop


def launch_delays(rises, tap0, tap1, period):
    """Stage 1 delay of each launch: the tap 0 rise within a period of its reference rise to the next tap 1 rise."""
    rises, tap0, tap1 = (np.asarray(values, dtype=float) for values in (rises, tap0, tap1))
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(tap0)) and np.all(np.isfinite(tap1))):
        raise measurements.MeasurementError("an edge time of the bias share run is not a number")
    delays = []
    for index, rise in enumerate(rises):
        found = tap0[(tap0 > rise) & (tap0 < rise + period)]
        if len(found) != 1:
            raise measurements.MeasurementError(f"bias share run: launch {index} has {len(found)} tap 0 rises "
                                                f"within a period of its reference edge")
        after = tap1[(tap1 > found[0]) & (tap1 < found[0] + period / 2)]
        if len(after) != 1:
            raise measurements.MeasurementError(f"bias share run: launch {index} has {len(after)} tap 1 rises "
                                                f"after its tap 0 edge")
        delays.append(after[0] - found[0])
    return np.array(delays)


def step_shares(delays, signs, quiet=SHARE_QUIET, launches=SHARE_LAUNCHES):
    """Share of each step's final stage delay change that each launch after it sees, a row a step.

    delays holds quiet launches, then launches launches after each step, whose control moves with the
    signs given (+1 up). A step is measured from the mean of the two launches before it to the mean of
    its last two, which must agree within SHARE_SETTLED of the change. The delay must fall for a step
    up and rise for a step down.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or len(delays) != quiet + len(signs) * launches or quiet < 2 or launches < 3:
        raise measurements.MeasurementError(f"{delays.size} launch delays for {quiet} quiet launches and "
                                            f"{len(signs)} steps of {launches}")
    if not np.all(np.isfinite(delays)):
        raise measurements.MeasurementError("a launch delay of the bias share run is not a number")
    rows, before = [], delays[quiet - 2:quiet]
    for number, sign in enumerate(signs):
        after = delays[quiet + number * launches:quiet + (number + 1) * launches]
        base, final = before.mean(), after[-2:].mean()
        change = final - base
        if abs(change) < SHARE_CHANGE_FLOOR:
            raise measurements.MeasurementError(f"step {number}: the stage delay moved {change * 1e12:.3f} ps, "
                                                f"no step")
        if np.sign(change) != -sign:
            raise measurements.MeasurementError(f"step {number}: a control step {'up' if sign > 0 else 'down'} "
                                                f"moved the stage delay by {change * 1e12:+.3f} ps")
        if abs(before[1] - before[0]) > SHARE_SETTLED * abs(change):
            raise measurements.MeasurementError(f"step {number}: the two launches before it differ by "
                                                f"{abs(before[1] - before[0]) * 1e12:.3f} ps")
        shares = (after - base) / change
        if abs(shares[-1] - shares[-2]) > SHARE_SETTLED:
            raise measurements.MeasurementError(f"step {number}: the share still moved {shares[-1] - shares[-2]:+.3f} "
                                                f"over its last two launches")
        rows.append(shares)
        before = after[-2:]
    return np.array(rows)


def measure_shares(settings, band, vctrl, period, capacitance, log):
    """Bias shares of the line, the mean over the steps of the share that each launch sees."""
    folder = spice.work_folder(f"model/{settings['name']}/bias_shares")
    text, rises, steps, stop = share_deck(settings, band, vctrl, period, capacitance)
    log(f"bias shares, band {band} at {vctrl:.3f} V, {len(steps)} steps of {SHARE_VOLTS * 1e3:.0f} mV, "
        f"{stop * 1e9:.1f} ns")
    _, cpu = run_with_retry(text, folder, "shares", log,
                            lambda step: share_deck(settings, band, vctrl, period, capacitance, step)[0])
    waves = measurements.read_wrdata(folder / "waves.txt", ["v(ref)", "v(tap0)", "v(tap1)", "v(vctrl)"], stop=stop)
    level = settings["vdd"] / 2
    edges = {name: measurements.edge_times(waves["time"], waves[name], level, rising=True)
             for name in ("v(tap0)", "v(tap1)")}
    delays = launch_delays(rises, edges["v(tap0)"], edges["v(tap1)"], period)
    rows = step_shares(delays, [item["sign"] for item in steps])
    # Control steps, from the level just before each step to the level before the next
    controls = np.interp([item["centre"] - SHARE_FLAT for item in steps] + [stop], waves["time"], waves["v(vctrl)"])
    for item, shares, begin, end in zip(steps, rows, controls[:-1], controls[1:]):
        log(f"step {(end - begin) * 1e3:+.2f} mV at {item['lead']} stage delays before tap 0: shares "
            + ", ".join(f"{share:.3f}" for share in shares))
    return {"shares": rows.mean(axis=0), "rows": rows, "steps_mv": np.diff(controls) * 1e3, "cpu": cpu}


# Stage noise and impulse sensitivity

def stage_noise_deck(settings, band, vctrl, weights):
    """Noise current of a stage's N and P paths with the output held at mid-swing.

    The P path charges a rising node and the N path discharges a falling node, which are the
    points of the cycle where device noise moves an edge. Both stages share the bias, loaded by
    nine more stages as in the line. A third output weighs the two currents by the sensitivity
    areas of the internal node and the output (s/A), so its bias part is one stage's delay noise
    with the correlation of the two paths kept. More sunk current on the falling node and more
    sourced current on the rising node both speed the stage, hence the minus sign.
    """
    vdd = settings["vdd"]
    levels, complements = band_levels(band, vdd)
    lines = ["* model bench stage noise", spice.header_lines(settings).rstrip(),
             spice.netlist_lines(["dl_stage", "bias"]).rstrip(),
             "Vline vdd_line 0 {vdd}", f"Vcontrol vctrl 0 dc {vctrl:.5f} ac 1",
             "Xbias vctrl vbn vbp icp vdd_line 0 bias", "Vicp icp 0 0",
             "Cvbn vbn 0 {1f*cfac*wfac}", "Cvbp vbp 0 {1f*cfac*wfac}"]
    for index, name in enumerate(("b0", "b1", "b2", "b3")):
        lines.append(f"V{name} {name} 0 {levels[index]:.4f}")
        lines.append(f"Vb{name} b{name} 0 {complements[index]:.4f}")
    bands = "b0 b1 b2 b3 bb0 bb1 bb2 bb3"
    lines += ["Vhigh in_high 0 {vdd}", f"Vmid held 0 {vdd / 2:.4f}",
              f"Xrise in_high out_rise vbn vbp {bands} vdd_line 0 dl_stage",
              f"Xfall 0 out_fall vbn vbp {bands} vdd_line 0 dl_stage",
              "Vsense_rise held out_rise 0", "Hsense_rise sense_rise 0 Vsense_rise 1",
              "Vsense_fall held out_fall 0", "Hsense_fall sense_fall 0 Vsense_fall 1",
              f"Eweigh_fall weighed_fall 0 sense_fall 0 {abs(weights['mid']):.6e}",
              f"Eweigh_sum weighed weighed_fall sense_rise 0 {-abs(weights['out']):.6e}"]
    for index in range(9):
        lines.append(f"Xload{index} 0 load{index} vbn vbp {bands} vdd_line 0 dl_stage")
    sweep = f"dec {NOISE_POINTS_PER_DECADE} {NOISE_START:.0e} {NOISE_STOP:.0e} 1"
    # No .save, as in the pump deck, or ngspice would not run the noise analyses.
    lines += [".control", "set filetype=ascii", "op", "print i(Vsense_rise) i(Vsense_fall)",
              f"noise v(sense_rise) Vcontrol {sweep}", "setplot noise1", "write noise_rise.raw",
              f"noise v(sense_fall) Vcontrol {sweep}", "setplot noise3", "write noise_fall.raw",
              f"noise v(weighed) Vcontrol {sweep}", "setplot noise5", "write noise_weighed.raw",
              "echo run_complete_marker", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kick_plans(period):
    """Cycles of each kick run, KICK_PARTS runs: (node, offset after the reference edge, charge, measured).

    The first cycle after the operating point runs about 6 ps apart from the rest, so every run starts
    with a first cycle that is not measured. The first run then has two quiet cycles. A kick moves the
    next cycle's edge by a few percent of its own shift, so every later run repeats the kick before its
    first one, not measured, and each measured kick follows the same cycle as in one run of them all.
    The last run ends with a quiet cycle, after the double kick.
    """
    stage = period / phase_domain.STAGES
    kicks = []
    offsets = {}
    for node, (first, last) in KICK_SPANS.items():
        offsets[node] = np.linspace(first * stage, last * stage, KICKS_PER_NODE)
        kicks += [(node, offset, KICK_CHARGE, True) for offset in offsets[node]]
    # Twice the charge near the output's peak checks that the kicks are small enough to be linear.
    kicks.append(("out", offsets["out"][KICKS_PER_NODE // 2 - 1], 2 * KICK_CHARGE, True))
    first, quiet = ("first", 0.0, 0.0, False), ("none", 0.0, 0.0, False)
    # Kicks shared so that the runs come out about as long as each other
    cycles = len(kicks) + 3 + 2 * (KICK_PARTS - 1) + 1
    plans, taken = [], 0
    for part in range(KICK_PARTS):
        if part == 0:
            lead = [first, quiet, quiet]
        else:
            node, offset, charge, _ = kicks[taken - 1]
            lead = [first, (node, offset, charge, False)]
        closing = [quiet] if part == KICK_PARTS - 1 else []
        share = len(kicks) - taken if closing else \
            round(cycles * (part + 1) / KICK_PARTS) - sum(map(len, plans)) - len(lead)
        plans.append(lead + kicks[taken:taken + share] + closing)
        taken += share
    return plans


def kick_deck(settings, band, vctrl, period, plan, step=KICK_STEP):
    """Short line at a lock point with single charge kicks on stage 1's two nodes, one kick a cycle.

    plan holds the cycles of this run (kick_plans). The run starts from its operating point, and its
    first cycle is not measured.
    """
    vdd = settings["vdd"]
    stage = period / phase_domain.STAGES
    span = round((KICK_SLOT_STAGES * stage + SLOT_MARGIN) * 1e12) * 1e-12

    lines = [f"* model bench impulse sensitivity, band {band}", spice.header_lines(settings).rstrip(),
             spice.netlist_lines(LINE_CELLS).rstrip(), OPTIONS]
    lines += short_line()
    lines.append(f"Vctrl vctrl 0 {vctrl:.5f}")
    levels, complements = band_levels(band, vdd)
    for index, name in enumerate(("b0", "b1", "b2", "b3")):
        lines.append(f"V{name} {name} 0 {levels[index]:.4f}")
        lines.append(f"Vb{name} b{name} 0 {complements[index]:.4f}")

    # Slots and kicks. Nothing moves between the operating point and the first edge, so the deck
    # needs no settling time before it.
    start = 0.0
    reference = [(0.0, 0.0)]
    kicks = {"mid": [], "out": []}
    timing = []
    for node, offset, charge, measured in plan:
        rise = start + SLOT_LEAD
        fall = rise + span
        end = fall + span
        reference += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
        centre = round((rise + offset) * 1e12) * 1e-12
        if node in kicks:
            kicks[node].append((centre, charge))
        timing.append({"node": node, "centre": centre, "charge": charge, "measured": measured, "rise": rise,
                       "fall": fall, "end": end})
        start = round(end * 1e12) * 1e-12
    # Only the rising edges are measured, so the run stops when the last cycle's reference falls.
    stop = timing[-1]["fall"]
    reference.append((stop + 1e-9, 0.0))
    lines.append("Vref ref_source 0 PWL(" + " ".join(f"{ps(t)} {v:.4f}" for t, v in reference) + ")")
    for node, target in (("mid", "x1.mid"), ("out", "tap1")):
        words = ["0 0"]
        for centre, charge in kicks[node]:
            if centre - KICK_WIDTH / 2 <= 0:
                raise ValueError("a kick starts before the run does")
            peak = 2 * charge / KICK_WIDTH
            words.append(f"{ps(centre - KICK_WIDTH / 2)} 0 {ps(centre)} {peak:.5e} {ps(centre + KICK_WIDTH / 2)} 0")
        words.append(f"{ps(stop + 1e-9)} 0")
        lines.append(f"Ikick_{node} 0 {target} PWL({' '.join(words)})")

    lines += spice.transient_lines(f"tran 1p {ps(stop)} 0 {ps(step)}", ["v(tap0)", "v(x1.mid)", "v(tap1)", "v(tap2)"])
    return "\n".join(lines) + "\n", timing, stop


def kick_run(settings, band, vctrl, period, plan, part, log):
    """One kick run. Returns its slots with the waves, and its CPU seconds."""
    text, timing, stop = kick_deck(settings, band, vctrl, period, plan)
    folder = spice.work_folder(f"model/{settings['name']}/kicks_{part}")
    _, cpu = run_with_retry(text, folder, "kicks", log,
                            lambda step: kick_deck(settings, band, vctrl, period, plan, step)[0])
    log(f"kick run {part}, {len(plan)} cycles, done in {cpu:.0f} CPU seconds")
    names = ["v(tap0)", "v(x1.mid)", "v(tap1)", "v(tap2)"]
    waves = measurements.read_wrdata(folder / "waves.txt", names, stop=stop)
    return [dict(slot, waves=waves) for slot in timing], cpu


def measure_sensitivity(settings, band, vctrl, period, log):
    """Tap 2 edge shift per unit charge against the kick time on each node (s/C)."""
    plans = kick_plans(period)
    log(f"impulse sensitivity, band {band} at {vctrl:.3f} V, {sum(map(len, plans))} cycles in {len(plans)} runs, "
        f"{sum(cycle[0] in ('mid', 'out') for plan in plans for cycle in plan)} kicks")
    with ThreadPoolExecutor(len(plans)) as pool:
        jobs = [pool.submit(kick_run, settings, band, vctrl, period, plan, part, log)
                for part, plan in enumerate(plans)]
        runs = [job.result() for job in jobs]
    timing = [slot for slots, _ in runs for slot in slots]
    cpu = sum(spent for _, spent in runs)
    level = settings["vdd"] / 2
    names = ["v(tap0)", "v(x1.mid)", "v(tap1)", "v(tap2)"]

    def edge_in(name, slot, rising):
        waves = slot["waves"]
        edges = measurements.edge_times(waves["time"], waves[name], level, rising=rising)
        found = edges[(edges > slot["rise"]) & (edges < slot["fall"])]
        if len(found) != 1:
            raise measurements.MeasurementError(f"kick run: {name} has {len(found)} edges in a cycle")
        return found[0]

    # Baseline crossings from the quiet cycles, two at the start of the first run and one at the end of
    # the last
    quiet = [slot for slot in timing if slot["node"] == "none"]
    if len(quiet) < 2:
        raise measurements.MeasurementError(f"kick run: {len(quiet)} quiet cycles, at least 2 needed")
    reference = {name: np.array([edge_in(name, slot, name != "v(x1.mid)") - slot["rise"] for slot in quiet])
                 for name in names}
    drift = np.ptp(reference["v(tap2)"])
    if drift > 0.05e-12:
        raise measurements.MeasurementError(f"kick run: quiet cycles differ by {drift * 1e12:.3f} ps at tap 2")
    crossing = {"mid": reference["v(x1.mid)"].mean(), "out": reference["v(tap1)"].mean()}
    base = reference["v(tap2)"].mean()

    # Edge shift per charge
    curves = {"mid": [], "out": []}
    double = None
    for slot in timing:
        if slot["node"] not in curves or not slot["measured"]:
            continue
        shift = edge_in("v(tap2)", slot, True) - slot["rise"] - base
        offset = slot["centre"] - slot["rise"] - crossing[slot["node"]]
        if slot["charge"] > KICK_CHARGE:
            double = (offset, shift / slot["charge"])
        else:
            curves[slot["node"]].append((offset, shift / slot["charge"]))
    if double is None:
        raise measurements.MeasurementError("kick run: no double kick")
    result = {node: np.array(points) for node, points in curves.items()}
    nearest = np.argmin(np.abs(result["out"][:, 0] - double[0]))
    if abs(result["out"][nearest, 0] - double[0]) > 1e-12:
        raise measurements.MeasurementError("kick run: the double kick has no single kick at its time")
    linearity = double[1] / result["out"][nearest, 1]
    for node, points in result.items():
        peak = np.abs(points[:, 1]).max()
        log(f"sensitivity of node {node}: peak {peak * 1e-3:.3f} ps/fC, first and last kicks at "
            f"{abs(points[0, 1]) / peak:.0%} and {abs(points[-1, 1]) / peak:.0%} of the peak")
    return result, linearity, cpu


def stage_noise(settings, band, vctrl, weights, log):
    folder = spice.work_folder(f"model/{settings['name']}/stage_noise")
    log(f"stage and bias noise at band {band}, {vctrl:.3f} V")
    text, cpu = spice.run_timed(stage_noise_deck(settings, band, vctrl, weights), folder, "noise")
    spectra = {}
    for edge in ("rise", "fall", "weighed"):
        frequency, powers = measurements.noise_by_instance(measurements.read_ascii_raw(folder / f"noise_{edge}.raw"),
                                        {"stage": f"x{edge}", "bias": "xbias", "load": "xload"})
        spectra[edge] = powers
    found = re.search(r"i\(vsense_rise\)\s*=\s*([0-9.eE+-]+).*?i\(vsense_fall\)\s*=\s*([0-9.eE+-]+)", text,
                      re.IGNORECASE | re.DOTALL)
    if not found:
        raise measurements.MeasurementError("stage noise: no operating currents in the log")
    currents = {"rise": abs(float(found.group(1))), "fall": abs(float(found.group(2)))}
    return frequency, spectra, currents, cpu


# Whole measurement

RESET_WIDTH = {"tt": 47e-12, "ss": 66e-12, "ff": 35e-12}


def measure(settings, log=default_log, gain_only=False):
    """Parameters of the corner measured through the corner's header and netlists.

    gain_only measures the line and the pump alone, which is all that the loop gain G needs. The noise,
    kick and swallow figures then keep their nominal values and no model row may be read from them.
    """
    log(f"block benches at corner {settings['name']}, vdd {settings['vdd']} V, {settings['temp']} C")
    children_before = children_cpu()
    nominal = Parameters.nominal(settings["process"])
    line_points = {}
    controls, table, cpu_line, measured = delay_table(settings, log, nominal.swallow_ratio, line_points)
    cpu = cpu_line
    provisional = nominal.copy(vdd=settings["vdd"], controls=controls, delays=table,
                               preset_mid_level=None, preset_fast_level=None)
    spans = band_spans(lock_table(provisional))

    # Pump and noise at the slow end's lock point, where the line is longest
    frequency = min(REFERENCE_ENDS)
    band, vctrl = provisional.lock_points(frequency)
    if vctrl is None:
        vctrl = settings["vdd"] / 2
        log(f"no lock point in band {band} at {frequency / 1e9:.2f} GHz, noise taken at mid-window")

    # Line, pump and bias shares only
    if gain_only:
        pump = measure_pump(settings, vctrl, log)
        shares = measure_shares(settings, band, vctrl, 1.0 / frequency, pump["capacitance"], log)
        params = with_pump(provisional, pump, bias_shares=tuple(shares["shares"]),
                           source="measured, line, pump and bias shares only")
        spent = children_cpu() - children_before
        params.notes = {"cpu_seconds": max(cpu + pump["cpu"] + shares["cpu"], spent), "cpu_line_seconds": cpu_line,
                        "cpu_pump_seconds": pump["cpu"], "cpu_shares_seconds": shares["cpu"],
                        "measured_bands": measured, "line_points": line_points}
        log(f"line and pump done in {params.notes['cpu_seconds']:.0f} CPU seconds")
        return params

    with ThreadPoolExecutor(WORKERS) as pool:
        kicks = pool.submit(measure_sensitivity, settings, band, vctrl, 1.0 / frequency, log)
        swallow = pool.submit(measure_swallow, settings, table, controls, spans, log)
        pump = measure_pump(settings, vctrl, log)
        shares = measure_shares(settings, band, vctrl, 1.0 / frequency, pump["capacitance"], log)
        sensitivity, linearity, kick_cpu = kicks.result()
        swallow_table, swallow_rows, swallow_cpu = swallow.result()
    if not 0.9 < linearity < 1.1:
        raise measurements.MeasurementError(f"kick run: twice the charge moved the edge {linearity:.3f} times as far")
    areas = {node: phase_domain.sensitivity_integrals(points)[0] for node, points in sensitivity.items()}
    noise_frequency, spectra, currents, used = stage_noise(settings, band, vctrl, areas, log)
    cpu += pump["cpu"] + shares["cpu"] + used + kick_cpu + swallow_cpu
    stage_white, line_flicker, bias_line, weights = phase_domain.noise_from_sensitivity(
        noise_frequency, spectra, sensitivity, bias_stage=spectra["weighed"]["bias"])
    bound = phase_domain.noise_from_sensitivity(noise_frequency, spectra, sensitivity)[2]
    log(f"bias noise with both paths weighed together is {np.sqrt(bias_line / bound).mean():.2f} of the "
        f"fully correlated bound")
    pump_up = np.interp(noise_frequency, pump["frequency"], pump["noise_up"])
    pump_down = np.interp(noise_frequency, pump["frequency"], pump["noise_down"])
    noise = Noise(frequencies=noise_frequency, stage_white_s=stage_white, line_flicker_s2=line_flicker,
                  bias_line_s2=bias_line, pump_up_a2=pump_up, pump_down_a2=pump_down, source="measured")
    params = with_pump(provisional, pump, reset_width=RESET_WIDTH[settings["process"]],
                       noise=noise, swallow_table=swallow_table, bias_shares=tuple(shares["shares"]),
                       source="measured")
    # Every finished ngspice run of this process since the start, failed tries included
    spent = children_cpu() - children_before
    params.notes = {"cpu_seconds": max(cpu, spent), "cpu_line_seconds": cpu_line, "cpu_pump_seconds": pump["cpu"],
                    "cpu_shares_seconds": shares["cpu"], "cpu_noise_seconds": used, "cpu_kick_seconds": kick_cpu,
                    "cpu_swallow_seconds": swallow_cpu, "swallow_rows": swallow_rows, "measured_bands": measured,
                    "line_points": line_points, "noise_frequency": frequency, "noise_band": band, "noise_vctrl": vctrl,
                    "kick_linearity": linearity, "stage_current_rise": currents["rise"],
                    "stage_current_fall": currents["fall"],
                    "sensitivity_area_mid": weights["mid"]["area"], "sensitivity_area_out": weights["out"]["area"]}
    log(f"block benches done in {params.notes['cpu_seconds']:.0f} CPU seconds")
    return params


def with_pump(params, pump, **more):
    """Parameters with the measured pump currents and loop capacitance."""
    return params.copy(pump_controls=pump["controls"], pump_up_current=pump["up"], pump_down_current=pump["down"],
                       capacitance=pump["capacitance"], **more)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Model rows

def figure(name, value):
    if isinstance(value, (int, np.integer)):
        spice.say(f"{name} = {value}")
    else:
        spice.say(f"{name} = {value:.6g}")


def lock_table(params):
    """Band, control, gain and bandwidth of every lock point over the reference range."""
    rows = []
    for frequency in SEARCH_FREQUENCIES:
        band, vctrl = params.lock_points(frequency)
        row = {"frequency": frequency, "band": band, "vctrl": vctrl}
        if vctrl is not None:
            row["gain"] = params.gain(frequency, band, vctrl)
            row["decay_gain"] = params.decay_gain(frequency, band, vctrl)
            row["bandwidth"] = params.bandwidth_hz(frequency, band, vctrl)
        rows.append(row)
    return rows


def band_spans(table):
    """Reference frequencies at which the search keeps each band."""
    spans = {}
    for row in table:
        spans.setdefault(row["band"], []).append(row["frequency"])
    return spans


def ends_case(params, frequency, duty, band, start):
    """Band set, PFD enabled, control at a rail: does the line settle at one period?"""
    plant = Plant(params, frequency, duty, start)
    plant.band = band
    plant.pd_en = 1
    errors = []
    for _ in range(ENDS_CYCLES):
        plant.step()
        errors.append(plant.phase_error)
    ratio = plant.delay * frequency
    settled = max(abs(error) for error in errors[-20:]) < SETTLED_PS * 1e-12
    return abs(ratio - 1) < 0.005 and settled, ratio


def lock_run(params, frequency, duty, start, failed_start):
    """Reset release until the lock port and a settled phase error, with the logic's latencies.

    With failed_start the first two armed logic cycles see a wrong word, so the first PFD start
    fails and the second one locks.
    """
    plant = Plant(params, frequency, duty, start)
    sequence = Sequence(plant)
    forced = 0
    for _ in range(LOCK_TICKS):
        wrong = failed_start and sequence.state == "run" and sequence.armed and not sequence.events_failed() \
            and forced < Sequence.WRONG_CYCLES
        forced += wrong
        sequence.tick(wrong_word=wrong)
        settled = sequence.settled_time(SETTLED_PS * 1e-12)
        if sequence.locked and settled is not None:
            return max(sequence.lock_time(), settled), sequence
    return None, sequence


def report(params, log=default_log):
    """Runs the model at the corner, prints its rows as name = value and returns them."""
    started = time.process_time()
    rows = {}
    log(f"model rows from {params.source} parameters of corner {params.corner}")

    # Block figures
    low, high = params.window
    inside = np.linspace(low, high, 31)
    null = [params.reset_width * (params.pump_up(v) - params.pump_down(v)) / params.pump_current(v) for v in inside]
    figure("capacitance_ff", params.capacitance * 1e15)
    figure("pump_mid_ua", params.pump_current(params.vdd / 2) * 1e6)
    figure("pump_null_worst_ps", max(null, key=abs) * 1e12)
    figure("reset_width_ps", params.reset_width * 1e12)
    for launch, share in enumerate(params.bias_shares, start=1):
        figure(f"bias_share_{launch}", share)
    for band in params.notes.get("measured_bands", range(BANDS)):
        figure(f"kdl_ns_per_v_band{band}", params.kdl(band, params.vdd / 2) * 1e9)

    # Swallow margin at the slow rail, the narrowest rail-start pulse over the shortest pulse passed
    swallow_rows = params.notes.get("swallow_rows")
    if swallow_rows:
        margins = [row["narrowest"] / row["shortest"] if row["shortest"] else 0.0 for row in swallow_rows]
        figure("swallow_bands_lost", sum(row["shortest"] is None or row["shortest"] > row["narrowest"]
                                         for row in swallow_rows))
        figure("swallow_margin_min", min(margins))
        figure("swallow_ratio_max", max(row["ratio"] for row in swallow_rows))
    else:
        log(f"swallow ratio typed in at {params.swallow_ratio}, not measured")

    # Lock points and bandwidth
    table = lock_table(params)
    missing = [row for row in table if row["vctrl"] is None]
    for row in table[::5] + [table[-1]]:
        if row["vctrl"] is None:
            log(f"{row['frequency'] / 1e9:.2f} GHz: band {row['band']} cannot span one period")
        else:
            log(f"{row['frequency'] / 1e9:.2f} GHz: band {row['band']}, vctrl {row['vctrl']:.3f} V, "
                f"G {row['gain']:.3f}, decay {row['decay_gain']:.3f}, {row['bandwidth'] / 1e6:.1f} MHz")
    reached = [row for row in table if row["vctrl"] is not None]
    figure("lock_points_out_of_reach", len(missing))
    outside = [row for row in reached if not low + 0.2 * (high - low) <= row["vctrl"] <= high - 0.2 * (high - low)]
    figure("lock_points_outside_middle", len(outside))
    if reached:
        figure("gain_min", min(row["gain"] for row in reached))
        figure("gain_max", max(row["gain"] for row in reached))
        figure("decay_gain_max", max(row["decay_gain"] for row in reached))
    rows["bandwidth_mhz"] = max(row["bandwidth"] for row in reached) / 1e6 if reached else float("nan")

    # Ends: each band the search can choose, both ends of its frequency span, both rails
    spans = band_spans(table)
    rails_passed = 0
    for rail in (0.0, params.vdd):
        failures = []
        for band, frequencies in sorted(spans.items()):
            for frequency in sorted({min(frequencies), max(frequencies)}):
                for duty in (0.4, 0.6):
                    passed, ratio = ends_case(params, frequency, duty, band, rail)
                    if not passed:
                        failures.append(f"band {band} at {frequency / 1e9:.2f} GHz, {duty:.0%} duty: "
                                        f"line {ratio:.3f} periods")
        log(f"start from {rail:.3f} V: {'every case locks to one period' if not failures else 'fails'}")
        for failure in failures:
            log(f"  {failure}")
        rails_passed += not failures and not missing
    rows["ends_locked"] = rails_passed

    # Random jitter at the lock point of the noise runs
    frequency = params.notes.get("noise_frequency", min(REFERENCE_ENDS))
    band, vctrl = params.lock_points(frequency)
    if vctrl is None:
        rows["rj_ps"] = float("nan")
        log("random jitter not estimated: no lock point at the noise frequency")
    else:
        parts = phase_domain.random_jitter(params, frequency, band, vctrl, RJ_LOW, RJ_HIGH)
        print(f"random jitter at {frequency / 1e9:.2f} GHz, band {band}, vctrl {vctrl:.3f} V, tap 7, "
              f"{RJ_LOW:.0e} to {RJ_HIGH:.0e} Hz: estimate from simulated sensitivities and device noise",
              flush=True)
        for name, value in parts.items():
            if name != "total":
                print(f"  source {name}: {value * 1e12:.3f} ps rms", flush=True)
        print("  not counted: combiner, divider and output buffer noise, reference jitter", flush=True)
        rows["rj_ps"] = parts["total"] * 1e12
        for name, value in parts.items():
            if name != "total":
                figure(f"rj_{name.replace(' ', '_')}_ps", value * 1e12)

    # Lock time, worst over chosen bands, both ends of their spans, duties and starting rails
    worst = {False: (0.0, None), True: (0.0, None)}
    cases = 0
    for failed_start in (False, True):
        for band, frequencies in sorted(spans.items()):
            for frequency in sorted({min(frequencies), max(frequencies)}):
                for duty in DUTIES:
                    for start in (0.0, params.vdd):
                        spent, sequence = lock_run(params, frequency, duty, start, failed_start)
                        cases += 1
                        case = f"band {band} at {frequency / 1e9:.2f} GHz, {duty:.0%} duty, from {start:.3f} V"
                        if spent is None:
                            log(f"no lock in {LOCK_TICKS} logic cycles, {case}, "
                                f"{'one failed start' if failed_start else 'normal start'}")
                            spent = LOCK_TICKS * Sequence.REFERENCE_PER_LOGIC / frequency
                        if spent > worst[failed_start][0]:
                            worst[failed_start] = (spent, f"{case}, lock at logic cycle {sequence.lock_cycle}")
    for failed_start, (spent, case) in worst.items():
        log(f"lock time {'with one failed start' if failed_start else 'of a normal start'}: "
            f"{spent * 1e9:.0f} ns, worst of {cases // 2} cases at {case}")
    rows["lock_ns"] = worst[False][0] * 1e9
    figure("lock_failed_start_ns", worst[True][0] * 1e9)

    for name in ("line", "kick", "pump", "shares", "noise", "swallow"):
        if f"cpu_{name}_seconds" in params.notes:
            figure(f"cpu_{name}_seconds", params.notes[f"cpu_{name}_seconds"])
    rows["cpu_seconds"] = params.notes.get("cpu_seconds", 0.0) + time.process_time() - started
    for name in ("ends_locked", "rj_ps", "lock_ns", "bandwidth_mhz", "cpu_seconds"):
        figure(name, rows[name])
    return rows


def write_plot(params, path, log=default_log):
    """Phase noise of the output clock by source at the noise lock point, labelled as an estimate."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = params.notes.get("noise_frequency", min(REFERENCE_ENDS))
    band, vctrl = params.lock_points(frequency)
    if vctrl is None:
        raise measurements.MeasurementError("no lock point for the phase noise plot")
    offsets = np.logspace(math.log10(RJ_LOW), math.log10(RJ_HIGH), 400)
    spectra = phase_domain.jitter_spectra(params, frequency, band, vctrl, offsets)
    output = 4 * frequency
    figure_, axes = plt.subplots(figsize=(5.5, 3.8), dpi=80)
    total = np.zeros_like(offsets)
    for name, density in spectra.items():
        total += density
        shown = np.where(density > 0, density, np.nan)
        axes.semilogx(offsets, 10 * np.log10((2 * math.pi * output) ** 2 * shown / 2), label=name, linewidth=1)
    axes.semilogx(offsets, 10 * np.log10((2 * math.pi * output) ** 2 * total / 2), label="total", color="black")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Phase noise by source at {output / 1e9:.1f} GHz out, corner {params.corner}, band {band}\n"
                   "model estimate from simulated sensitivities and device noise", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    caption = (f"Generated by benches/model_bench.py --plot --corner {params.corner} at commit {commit_name()}, "
               f"a run by hand")
    figure_.text(0.01, 0.01, caption, fontsize=6, color="dimgrey")
    figure_.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(path, metadata={"Software": "benches/model_bench.py", "Description": caption})
    log(f"wrote {path}")


def commit_name():
    """Short commit of the project, marked where tracked files differ from it."""
    import subprocess

    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not named"
    return f"{commit} with uncommitted changes" if changed else commit


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), help="corner for a run by hand")
    parser.add_argument("--nominal", action="store_true", help="typed-in parameters, no simulation, by hand only")
    parser.add_argument("--plot", action="store_true", help="write doc/plots/phase_noise.png, by hand only")
    arguments = parser.parse_args()
    if arguments.corner:
        spice.use_corner(arguments.corner)
    settings = spice.corner()
    if arguments.nominal:
        if "SIGNOFF_HEADER" in os.environ:
            raise SystemExit("typed-in parameters are for runs by hand only")
        params = Parameters.nominal(settings["process"])
    else:
        params = measure(settings)
    report(params)
    if arguments.plot:
        write_plot(params, ROOT / "doc" / "plots" / "phase_noise.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measurements.MeasurementError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
