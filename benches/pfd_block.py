"""Phase detector block bench"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import spice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402


CELLS = ["pfd", "tap_dummy", "bias", "cp"]
WORKERS = 2
PERIOD = 1e-9
EDGE = 20e-12
SWEEP_STEPS_PS = [-50, -20, -5, -2, 0, 2, 5, 20, 50]
SWEEP_FIRST_EDGE = 0.5e-9
# Cycle 1 still carries the start-up of the detector and pump. Cycles 2, 3 and 4 gave the same widths
# and charges to 0.1 ps and 0.2 aC, so the sweep measures cycle 2 only.
SWEEP_STOP = 3.2e-9
SWEEP_CYCLES = (2,)
# Inputs whose charge the sweep compares, the taps of the zero step detector and the tap dummy
TAPS_SENSED = ("s100_tap0", "s100_tap4", "s100_tap8", "dummy_tap")
# The mask pairing is read in the third cycle, the first full cycle after the latest enable, and pd_en
# falls a quarter period later.
MASK_STOP = 5.5e-9
PD_OFF_TIME = 4.25e-9
LAST_CYCLE = 3.0e-9
# An up or dn edge counts as caused by its input when it follows that input's edge by less than this.
CAUSE_WINDOW = 150e-12
MASK_CASES = [
    # name, mode, duty, tap8 rise after tap0 rise (s), expected up minus dn width (s), pd_en rise times
    ("short60", 0, 0.6, 0.52e-9, -0.48e-9, [1.05e-9, 1.45e-9, 1.70e-9]),
    ("long60", 1, 0.6, 0.48e-9, 0.48e-9, [1.05e-9, 1.45e-9, 1.70e-9]),
    ("short40", 0, 0.4, 0.70e-9, -0.30e-9, [1.30e-9]),
    ("long40", 1, 0.4, 0.30e-9, 0.30e-9, [1.30e-9]),
]

# Enable cases: each reference end and line runs one deck, one detector enabled 16 times in turn.
ENABLE_ENDS = [
    # name, period (s), duty
    ("1000mhz", 1.0e-9, 0.40),
    ("750mhz", 4.0e-9 / 3, 0.60),
]
ENABLE_LINES = (0.97, 1.00, 1.03)
ENABLE_PHASES = 16
ENABLE_FIRST_EDGE = 0.4e-9
# pd_en stays high for four periods and a sixteenth. Trials start 4 5/16 periods apart, so the 16
# enables take every sixteenth of the period once.
ENABLE_HOLD = 4 + 1 / ENABLE_PHASES
ENABLE_SLOT = 4 + 5 / ENABLE_PHASES
# A pair counts when its later edge comes this share of a period before pd_en falls.
PAIR_MARGIN = 0.125
# The first enable rises 2 ps before tap 4 of the one-period line, inside the retiming flop's setup time.
ENABLE_LEAD = 2e-12
# Largest time step of the enable and disable decks, whose figures are read against limits of 10 ps
# and more. At 5 ps and 10 ps ngspice stopped on its time step, so a deck that stops runs again at 1 ps.
ENABLE_STEP = 3e-12
RETRY_STEP = 1e-12
# Largest time step of the sweep and mask decks
SWEEP_STEP = 2e-12
# A pair with less pump time than this counts as not yet released.
IDLE_TIME = 1e-12

# Disable cases: the taps stop while up or dn is high, then pd_en falls with no tap edge.
DISABLE_CASES = [
    # name, level the taps stop at, output left high
    ("high_dn", 1, "dn"),
    ("high_up", 1, "up"),
    ("low_dn", 0, "dn"),
    ("low_up", 0, "up"),
]
DISABLE_LINE = 0.5
DISABLE_FALL = 4.5e-9
DISABLE_CHECK = 200e-12
DISABLE_STOP = 4.9e-9

# Pump inputs: the detector outputs that gate the pump, the pump devices that the mask, enable and
# disable decks copy, and the nodes whose operating levels hold their other gates
PUMP_INPUTS = ("up", "upb", "dn", "dnb")
PUMP_INPUT_DEVICES = 7
PUMP_LEVELS = ("icp", "vbp")

def figure(name, value, unit=""):
    spice.say(f"{name} = {value:.6g}{(' ' + unit) if unit else ''}")


def progress(text):
    spice.say(f"pfd_block: {text}")


def picoseconds(seconds):
    return int(round(seconds * 1e12))


def clock(name, first_edge, duty, vdd, sense=False):
    """Clock through 50 ohm with 20 ps edges, first rise centred on first_edge, its current sensed if asked."""
    flat = duty * PERIOD - EDGE
    delay = first_edge - EDGE / 2
    text = f"V{name} {name}_source 0 PULSE(0 {vdd} {delay:.6e} {EDGE} {EDGE} {flat:.6e} {PERIOD})\n"
    if sense:
        return text + f"V{name}_sense {name}_source {name}_sensed 0\nR{name} {name}_sensed {name} 50\n"
    return text + f"R{name} {name}_source {name} 50\n"


def steps(name, edges, vdd, initial=0):
    """Ideal source with 20 ps ramps centred on each (time, level) edge, on the 1 ps grid."""
    level = initial
    points = [f"0 {level * vdd:.4f}"]
    for time, new in edges:
        centre = picoseconds(time)
        points.append(f"{centre - 10}p {level * vdd:.4f}")
        points.append(f"{centre + 10}p {new * vdd:.4f}")
        level = new
    return f"V{name} {name} 0 PWL({' '.join(points)})\n"


def pulse_edges(rises, high, stop, hold=None):
    """Edges of pulses of width high at each rise. The last pulse stays high when hold is 1."""
    edges = []
    for index, rise in enumerate(rises):
        edges.append((rise, 1))
        last = index == len(rises) - 1
        if rise + high < stop and not (last and hold == 1):
            edges.append((rise + high, 0))
    return edges


def enable(name, rise, vdd, fall=None):
    points = f"0 0 {rise - EDGE / 2:.6e} 0 {rise + EDGE / 2:.6e} {vdd}"
    if fall is not None:
        points += f" {fall - EDGE / 2:.6e} {vdd} {fall + EDGE / 2:.6e} 0"
    return f"V{name} {name}_source 0 PWL({points})\nR{name} {name}_source {name} 50\n"


def detector(name, mode, vdd, levels=None):
    """One phase detector driving its pump, the pump referenced by its own bias held at mid-window.

    With levels given, the detector drives only the pump's input devices (pump_input), whose control,
    current reference and vbp are held at those levels and vctrl at the hold level.
    """
    text = (f"V{name}_mode {name}_mode_source 0 {mode * vdd}\n"
            f"R{name}_mode {name}_mode_source {name}_mode 50\n"
            f"X{name}_pfd {name}_tap0 {name}_tap4 {name}_tap8 {name}_pd_en {name}_mode "
            f"{name}_up {name}_upb {name}_dn {name}_dnb vdd 0 pfd\n"
            + "".join(f"C{name}_{port} {name}_{port} 0 1f\n" for port in ("up", "upb", "dn", "dnb")))
    if levels is not None:
        return (text + f"V{name}_control {name}_vctrl hold 0\n"
                + "".join(f"V{name}_{node} {name}_{node} 0 {levels[node]:.6f}\n" for node in PUMP_LEVELS)
                + f"X{name}_cp {name}_up {name}_upb {name}_dn {name}_dnb {name}_vctrl {name}_icp {name}_vbp "
                f"vdd 0 pump_input\n")
    return (text + f"X{name}_bias hold {name}_vbn {name}_vbp {name}_icp vdd 0 bias\n"
            + "".join(f"C{name}_{port} {name}_{port} 0 1f\n" for port in ("vbn", "vbp", "icp", "vctrl"))
            + f"X{name}_cp {name}_up {name}_upb {name}_dn {name}_dnb {name}_vctrl {name}_icp 0 0 "
            f"vdd 0 cp\n")


def pump_input():
    """Subcircuit pump_input: the devices of the pump that the detector's outputs see, from its netlist.

    These are the four devices gated by up, upb, dn and dnb, and every element on the switch nodes
    between them and the current sources, the sources included. The rest of the pump and its bias only
    hold the gates of the current sources, and they were a third of the cost of an enable deck.
    """
    source = Path(os.environ["SIGNOFF_NETLIST"]) if os.environ.get("SIGNOFF_NETLIST") else ROOT / "circuits" / "cp.sp"
    body, ports, inside = [], None, False
    for line in source.read_text().splitlines():
        words = line.split("$")[0].split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "cp"
            ports = [word.lower() for word in words[2:]] if inside else ports
        elif inside and words and words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words and words[0][0].lower() in "nc":
            body.append(words)
    if not ports:
        raise measure.MeasurementError(f"pump netlist in {source}: no subcircuit cp")

    def terminals(words):
        return {node.lower() for node in (words[1:5] if words[0][0].lower() == "n" else words[1:3])}

    # switches and the nodes between them and the current sources
    switches = [words for words in body if words[0][0].lower() == "n" and words[2].lower() in PUMP_INPUTS]
    switch_nodes = set().union(*(terminals(words) for words in switches)) - set(ports) - set(PUMP_INPUTS)
    copied = [words for words in body if words in switches or terminals(words) & switch_nodes]
    devices = [words for words in copied if words[0][0].lower() == "n"]
    if len(switches) != 4 or len(devices) != PUMP_INPUT_DEVICES:
        raise measure.MeasurementError(f"pump netlist in {source}: {len(switches)} switch gates and {len(devices)} "
                                       f"input devices found, 4 and {PUMP_INPUT_DEVICES} expected")
    return "\n".join([".subckt pump_input up upb dn dnb vctrl icp vbp vdd vss"]
                     + [" ".join(words) for words in copied] + [".ends pump_input"]) + "\n"


def pump_levels(settings, folder):
    """Operating levels of the pump's current source gates, the pump off and vctrl at the hold level.

    Returns the levels by node and the CPU seconds of the run.
    """
    vdd = settings["vdd"]
    body = "".join(f"Vlevel_{node} level_{node} 0 0\n" for node in ("tap0", "tap4", "tap8", "pd_en"))
    body += detector("level", 0, vdd) + held_control("level") + "Vlevel_holdsource level_hold hold 0\n"
    probes = ["v(level_icp)", "v(xlevel_cp.vbp)"]
    lines = ["* pump levels", spice.header_lines(settings, tight=True).rstrip(),
             spice.netlist_lines(CELLS).rstrip(), ".options method=trap rshunt=1e10",
             "Vsupply vdd 0 {vdd}", f"Vhold hold 0 {vdd / 2:.4f}", body.rstrip(), f".save {' '.join(probes)}",
             ".control", "op", f"print {' '.join(probes)}", "echo run_complete_marker", ".endc", ".end"]
    log, cpu = spice.run_timed("\n".join(lines) + "\n", folder, "levels")
    levels = {}
    for node, probe in zip(PUMP_LEVELS, probes):
        found = re.search(rf"^{re.escape(probe)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.IGNORECASE | re.MULTILINE)
        if not found or not 0.0 < float(found.group(1)) < vdd:
            raise measure.MeasurementError(f"pump levels: {probe} {found.group(1) if found else 'not printed'}, "
                                           f"see {folder / 'levels.log'}")
        levels[node] = float(found.group(1))
    return levels, cpu


def held_control(name):
    """Pump output held at the bench's hold level through a current sense."""
    return f"V{name}_sense {name}_hold {name}_vctrl 0\n"


def deck(title, body, probes, stop, settings, step, waves):
    # Add 10 G from every node to ground, because at ff and -40 C the operating point of eleven
    # detectors in one deck failed to converge without it. It costs 70 pA a node.
    # Most decks at the fast process stopped on their step with the looser charge tolerance.
    lines = [f"* {title}", spice.header_lines(settings, tight=True).rstrip(),
             spice.netlist_lines(CELLS).rstrip(), ".options method=trap rshunt=1e10",
             "Vsupply vdd 0 {vdd}", f"Vhold hold 0 {settings['vdd'] / 2:.4f}", body.rstrip(),
             *spice.transient_lines(f"tran 1p {stop:.4e} 0 {step:.0e}", [probe.lower() for probe in probes],
                                    waves.lower())]
    return "\n".join(lines) + "\n"


def run_stepped(title, body, probes, stop, settings, folder, name, step=ENABLE_STEP):
    """Runs a deck at the given step, and again at the retry step if ngspice stops on its time step.
    The deck writes its waves to name.txt. Returns the CPU seconds of both tries."""
    waves = f"{name}.txt"
    try:
        return spice.run_timed(deck(title, body, probes, stop, settings, step, waves), folder, name)[1]
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        progress(f"{title}: stopped on its time step, running it again at {RETRY_STEP * 1e12:.0f} ps")
        stopped = error.cpu_seconds
    return stopped + spice.run_timed(deck(title, body, probes, stop, settings, RETRY_STEP, waves), folder, name)[1]


def run_detectors(title, decks, stop, settings, folder, step):
    """Runs one deck a detector in turn and reads its waves.

    A deck of eleven detectors took a fifth more time points than a deck of one, for the edges of
    them all, and each point cost about twice as much a device. It took 2.3 times the CPU time of the
    same detectors in decks of their own.
    Returns the CPU seconds of every run and the waves by detector.
    """
    cpu, waves = 0.0, {}
    for name, (body, probes) in decks.items():
        cpu += run_stepped(f"{title}, {name}", body, probes, stop, settings, folder, name, step)
        waves[name] = measure.read_wrdata(folder / f"{name}.txt", probes, stop=stop)
    return cpu, waves


def rising(waves, name, level):
    try:
        return measure.edge_times(waves["time"], waves[name], level, rising=True)
    except measure.MeasurementError:
        return np.array([])


def falling(waves, name, level):
    try:
        return measure.edge_times(waves["time"], waves[name], level, rising=False)
    except measure.MeasurementError:
        return np.array([])


def pulse_width(rises, falls, after, before):
    """Width of the first pulse that rises inside [after, before)."""
    inside = rises[(rises >= after) & (rises < before)]
    if len(inside) == 0:
        raise measure.MeasurementError(f"no pulse between {after:.4e} and {before:.4e} s")
    start = inside[0]
    ends = falls[falls > start]
    if len(ends) == 0:
        raise measure.MeasurementError(f"pulse at {start:.4e} s never falls")
    return ends[0] - start


def high_time(waves, name, level, start, stop):
    """Time that a signal spends above level inside [start, stop]."""
    time, voltage = waves["time"], waves[name]
    high = np.interp(start, time, voltage) > level
    edges = sorted([(edge, True) for edge in rising(waves, name, level) if start < edge < stop]
                   + [(edge, False) for edge in falling(waves, name, level) if start < edge < stop])
    total, since = 0.0, start
    for edge, up in edges:
        if high and not up:
            total += edge - since
        if up:
            since = edge
        high = up
    if high:
        total += stop - since
    return total


def after(edges, time):
    """First edge later than time."""
    later = edges[edges > time]
    if len(later) == 0:
        raise measure.MeasurementError(f"no edge after {time:.4e} s")
    return later[0]


def sweep_decks(vdd):
    """Body and probes of each sweep deck, one detector a deck.

    The zero step deck also senses its tap currents and carries the tap dummy for the load comparison.
    """
    decks = {}
    for step in SWEEP_STEPS_PS:
        name = f"s{step + 100}"
        sense = step == 0
        body = clock(f"{name}_tap0", SWEEP_FIRST_EDGE, 0.5, vdd, sense)
        body += clock(f"{name}_tap4", picoseconds(SWEEP_FIRST_EDGE + (PERIOD + step * 1e-12) / 2) * 1e-12, 0.5, vdd,
                      sense)
        body += clock(f"{name}_tap8", SWEEP_FIRST_EDGE + step * 1e-12, 0.5, vdd, sense)
        body += enable(f"{name}_pd_en", 0.2e-9, vdd)
        body += detector(name, 1, vdd) + held_control(name)
        body += f"V{name}_holdsource {name}_hold hold 0\n"
        probes = [f"v({name}_up)", f"v({name}_dn)", f"i(v{name}_sense)"]
        if sense:
            body += clock("dummy_tap", SWEEP_FIRST_EDGE, 0.5, vdd, sense=True)
            body += "Xdummy dummy_tap vdd 0 tap_dummy\n"
            probes += [f"v({name}_tap0)", f"v({name}_tap8)", f"v(x{name}_pfd.refclock)",
                       f"v(x{name}_pfd.lineclock)", f"v(x{name}_pfd.refreset)", f"v(x{name}_pfd.linereset)",
                       f"v({name}_tap4)", f"v(x{name}_pfd.retimeclock)", f"v(x{name}_pfd.enable)",
                       "v(dummy_tap)"]
            probes += [f"i(v{tap}_sense)" for tap in TAPS_SENSED]
        decks[name] = (body, probes)
    # add zero phase at both ends of the control window
    for label, hold in (("low", 0.2), ("high", vdd - 0.2)):
        name = f"z{label}"
        body = clock(f"{name}_tap0", SWEEP_FIRST_EDGE, 0.5, vdd)
        body += clock(f"{name}_tap4", SWEEP_FIRST_EDGE + PERIOD / 2, 0.5, vdd)
        body += clock(f"{name}_tap8", SWEEP_FIRST_EDGE, 0.5, vdd)
        body += enable(f"{name}_pd_en", 0.2e-9, vdd)
        body += detector(name, 1, vdd) + held_control(name)
        body += f"V{name}_holdsource {name}_hold 0 {hold:.4f}\n"
        decks[name] = (body, [f"i(v{name}_sense)"])
    return decks


def sweep(settings, folder):
    vdd = settings["vdd"]
    level = vdd / 2
    # Runs share this process, so each takes its CPU time from run_timed.
    cpu, decks = run_detectors("phase sweep", sweep_decks(vdd), SWEEP_STOP, settings, folder, SWEEP_STEP)
    results = []

    # measure widths and charge per step
    differences, charges, up_widths, down_widths = [], [], [], []
    for step in SWEEP_STEPS_PS:
        name = f"s{step + 100}"
        waves = decks[name]
        time = waves["time"]
        up_rises, up_falls = rising(waves, f"v({name}_up)", level), falling(waves, f"v({name}_up)", level)
        dn_rises, dn_falls = rising(waves, f"v({name}_dn)", level), falling(waves, f"v({name}_dn)", level)
        up_list, dn_list, charge_list = [], [], []
        for cycle in SWEEP_CYCLES:
            edge = SWEEP_FIRST_EDGE + cycle * PERIOD
            up_list.append(pulse_width(up_rises, up_falls, edge - 0.3 * PERIOD, edge + 0.3 * PERIOD))
            dn_list.append(pulse_width(dn_rises, dn_falls, edge - 0.3 * PERIOD, edge + 0.3 * PERIOD))
            window = (time >= edge - 0.4 * PERIOD) & (time <= edge + 0.6 * PERIOD)
            charge_list.append(-np.trapezoid(waves[f"i(v{name}_sense)"][window], time[window]))
        up_widths.append(np.mean(up_list))
        down_widths.append(np.mean(dn_list))
        differences.append(np.mean(up_list) - np.mean(dn_list))
        charges.append(np.mean(charge_list))
        progress(f"step {step:+d} ps: up {up_widths[-1] * 1e12:.1f} ps, dn {down_widths[-1] * 1e12:.1f} ps, "
                 f"charge {charges[-1] * 1e18:.1f} aC")
    steps_s = np.array(SWEEP_STEPS_PS) * 1e-12
    differences = np.array(differences)
    charges = np.array(charges)

    # check linearity and dead zone
    slope, intercept = np.polyfit(steps_s, differences, 1)
    residual = differences - (slope * steps_s + intercept)
    small = np.abs(steps_s) <= 5e-12
    small_slope = np.polyfit(steps_s[small], differences[small], 1)[0]
    signs = np.sign(differences[steps_s != 0]) == np.sign(steps_s[steps_s != 0])
    results.append(("width_gain", slope, ""))
    results.append(("width_gain_small", small_slope, ""))
    results.append(("width_offset_ps", intercept * 1e12, "ps"))
    results.append(("width_linearity_ps", np.max(np.abs(residual)) * 1e12, "ps"))
    results.append(("sign_correct", float(np.all(signs)), ""))
    zero = SWEEP_STEPS_PS.index(0)
    results.append(("reset_width_ps", (up_widths[zero] + down_widths[zero]) / 2 * 1e12, "ps"))
    results.append(("up_width_at_zero_ps", up_widths[zero] * 1e12, "ps"))
    results.append(("dn_width_at_zero_ps", down_widths[zero] * 1e12, "ps"))

    # find pump charge null
    charge_slope, charge_intercept = np.polyfit(steps_s[small], charges[small], 1)
    results.append(("charge_gain_ua", charge_slope * 1e6, "uA"))
    results.append(("null_offset_ps", -charge_intercept / charge_slope * 1e12, "ps"))
    for label in ("low", "high"):
        waves = decks[f"z{label}"]
        time = waves["time"]
        charge_list = []
        for cycle in SWEEP_CYCLES:
            edge = SWEEP_FIRST_EDGE + cycle * PERIOD
            window = (time >= edge - 0.4 * PERIOD) & (time <= edge + 0.6 * PERIOD)
            charge_list.append(-np.trapezoid(waves[f"i(vz{label}_sense)"][window], time[window]))
        results.append((f"null_offset_{label}_ps", -np.mean(charge_list) / charge_slope * 1e12, "ps"))

    # compare input paths
    name = "s100"
    waves = decks[name]
    time = waves["time"]
    tap0 = rising(waves, f"v({name}_tap0)", level)
    tap8 = rising(waves, f"v({name}_tap8)", level)
    ref_clock = rising(waves, f"v(x{name}_pfd.refclock)", level)
    line_clock = rising(waves, f"v(x{name}_pfd.lineclock)", level)
    ref_delays, line_delays = [], []
    for cycle in SWEEP_CYCLES:
        edge = SWEEP_FIRST_EDGE + cycle * PERIOD
        ref_in = tap0[np.argmin(np.abs(tap0 - edge))]
        line_in = tap8[np.argmin(np.abs(tap8 - edge))]
        ref_delays.append(ref_clock[ref_clock > ref_in][0] - ref_in)
        line_delays.append(line_clock[line_clock > line_in][0] - line_in)
    results.append(("ref_path_delay_ps", np.mean(ref_delays) * 1e12, "ps"))
    results.append(("line_path_delay_ps", np.mean(line_delays) * 1e12, "ps"))
    results.append(("path_mismatch_ps", (np.mean(ref_delays) - np.mean(line_delays)) * 1e12, "ps"))

    # measure reset pulse
    resets = []
    for node in ("refreset", "linereset"):
        starts = rising(waves, f"v(x{name}_pfd.{node})", level)
        ends = falling(waves, f"v(x{name}_pfd.{node})", level)
        edge = SWEEP_FIRST_EDGE + SWEEP_CYCLES[-1] * PERIOD
        resets.append(pulse_width(starts, ends, edge, edge + 0.4 * PERIOD))
    results.append(("reset_signal_width_ps", np.mean(resets) * 1e12, "ps"))

    # time the retimed enable
    enable_rise = rising(waves, f"v(x{name}_pfd.enable)", level)
    if len(enable_rise) != 1:
        raise measure.MeasurementError(f"retimed enable rose {len(enable_rise)} times, once expected")
    tap4 = rising(waves, f"v({name}_tap4)", level)
    retime_clock = rising(waves, f"v(x{name}_pfd.retimeclock)", level)
    results.append(("retime_delay_ps", (enable_rise[0] - tap4[tap4 < enable_rise[0]][-1]) * 1e12, "ps"))
    results.append(("retime_clock_to_output_ps",
                    (enable_rise[0] - retime_clock[retime_clock < enable_rise[0]][-1]) * 1e12, "ps"))

    # compare tap input charge
    tap_charges = []
    for sense in TAPS_SENSED:
        edges = rising(waves, f"v({sense})", level)
        per_edge = []
        for edge in edges[-3:]:
            window = (time >= edge - 40e-12) & (time <= edge + 150e-12)
            per_edge.append(np.trapezoid(waves[f"i(v{sense}_sense)"][window], time[window]))
        tap_charges.append(abs(np.mean(per_edge)))
    for sense, charge in zip(TAPS_SENSED, tap_charges):
        label = "dummy" if sense == "dummy_tap" else sense.split("_")[1]
        results.append((f"{label}_input_charge_ac", charge * 1e18, "aC"))
    results.append(("tap_charge_spread_pct",
                    (max(tap_charges) - min(tap_charges)) / np.mean(tap_charges) * 100, "%"))
    return cpu, results


def mask(settings, folder, levels):
    """Both mask modes at 40 and 60 % duty, each detector driving the pump's input devices."""
    vdd = settings["vdd"]
    level = vdd / 2
    decks = {}
    instances = []
    for case, mode, duty, offset, expected, enables in MASK_CASES:
        line = offset if expected < 0 else PERIOD + offset
        tap4_first = (1.0e-9 + line / 2) % PERIOD
        for index, rise in enumerate(enables):
            name = f"{case}_{index}"
            instances.append((name, case, offset, expected, rise))
            body = pump_input() + clock(f"{name}_tap0", 1.0e-9, duty, vdd)
            body += clock(f"{name}_tap4", picoseconds(tap4_first) * 1e-12, duty, vdd)
            body += clock(f"{name}_tap8", offset, duty, vdd)
            body += enable(f"{name}_pd_en", rise, vdd, PD_OFF_TIME)
            body += detector(name, mode, vdd, levels=levels)
            decks[name] = (body, [f"v({name}_tap0)", f"v({name}_tap8)", f"v({name}_up)", f"v({name}_dn)"])
    cpu, decks = run_detectors("mask modes", decks, MASK_STOP, settings, folder, SWEEP_STEP)

    false_edges = 0
    worst_pairing = 0.0
    worst_off = 0.0
    for name, case, offset, expected, rise in instances:
        waves = decks[name]
        time = waves["time"]
        tap0 = rising(waves, f"v({name}_tap0)", level)
        tap8 = rising(waves, f"v({name}_tap8)", level)
        up_rises, up_falls = rising(waves, f"v({name}_up)", level), falling(waves, f"v({name}_up)", level)
        dn_rises, dn_falls = rising(waves, f"v({name}_dn)", level), falling(waves, f"v({name}_dn)", level)

        # check that every output edge follows its own input edge
        for edges, inputs in ((up_rises, tap0), (dn_rises, tap8)):
            for edge in edges:
                earlier = inputs[inputs < edge]
                if len(earlier) == 0 or edge - earlier[-1] > CAUSE_WINDOW:
                    false_edges += 1
                    progress(f"{name}: output edge at {edge * 1e9:.3f} ns without an input edge before it")

        # check pairing in the last full cycle before pd_en falls
        edge = LAST_CYCLE
        up_width = pulse_width(up_rises, up_falls, edge - 0.1e-9, edge + 0.9e-9)
        dn_width = pulse_width(dn_rises, dn_falls, edge - 0.1e-9 + (offset if expected < 0 else 0.0),
                               edge + 0.9e-9 + (offset if expected < 0 else 0.0))
        error = (up_width - dn_width) - expected
        worst_pairing = max(worst_pairing, abs(error))

        # check outputs stay low once pd_en falls
        later = time > PD_OFF_TIME + 0.15e-9
        high = max(waves[f"v({name}_up)"][later].max(), waves[f"v({name}_dn)"][later].max())
        worst_off = max(worst_off, high)
        progress(f"{name}: pd_en at {rise * 1e9:.2f} ns, up {up_width * 1e12:.0f} ps, dn {dn_width * 1e12:.0f} ps, "
                 f"pairing error {error * 1e12:.1f} ps, highest output after pd_en falls {high:.3f} V")
    results = [("mask_false_edges", false_edges, ""), ("mask_pairing_error_ps", worst_pairing * 1e12, "ps"),
               ("disabled_output_max_v", worst_off, "V")]
    return cpu, results


def enable_trials(period):
    """Rise and fall times of pd_en for the 16 trials of one reference end."""
    first_tap4 = ENABLE_FIRST_EDGE + period + period / 2
    trials = []
    for index in range(ENABLE_PHASES):
        rise = picoseconds(first_tap4 - ENABLE_LEAD + index * ENABLE_SLOT * period) * 1e-12
        fall = picoseconds(rise + ENABLE_HOLD * period) * 1e-12
        trials.append((rise, fall))
    return trials


def enable_deck(settings, folder, end, line, levels):
    """One detector enabled 16 times in turn across the period, the line a share of a period long.

    The detector drives the pump's input devices, their other gates held at the pump's levels.
    """
    label, period, duty = end
    vdd = settings["vdd"]
    level = vdd / 2
    trials = enable_trials(period)
    stop = picoseconds(trials[-1][1] + 0.3 * period) * 1e-12
    count = int(stop / period) + 2
    high = duty * period
    name = f"line{round(line * 100)}"

    # drive taps and enable
    tap0_rises = [ENABLE_FIRST_EDGE + cycle * period for cycle in range(count)]
    body = pump_input() + steps(f"{name}_tap0_clock", pulse_edges(tap0_rises, high, stop), vdd)
    delay = line * period
    for tap, shift in (("tap4", delay / 2), ("tap8", delay)):
        rises = [rise + shift - period * np.floor((ENABLE_FIRST_EDGE + shift) / period) for rise in tap0_rises]
        body += steps(f"{name}_{tap}_clock", pulse_edges(rises, high, stop), vdd)
    body += steps(f"{name}_pd_en_clock", [edge for rise, fall in trials for edge in ((rise, 1), (fall, 0))], vdd)
    for node in ("tap0", "tap4", "tap8", "pd_en"):
        body += f"R{name}_{node} {name}_{node}_clock {name}_{node} 50\n"
    body += detector(name, 0, vdd, levels=levels)
    probes = [f"v({name}_{node})" for node in ("tap0", "tap4", "tap8", "pd_en", "up", "dn")]
    probes.append(f"v(x{name}_pfd.enable)")
    cpu = run_stepped(f"enable at {label}, line {line:.2f} periods", body, probes, stop, settings, folder, "enable")
    waves = measure.read_wrdata(folder / "enable.txt", probes, stop=stop)

    # find edges
    tap0 = rising(waves, f"v({name}_tap0)", level)
    tap4 = rising(waves, f"v({name}_tap4)", level)
    tap8 = rising(waves, f"v({name}_tap8)", level)
    pd_rises = rising(waves, f"v({name}_pd_en)", level)
    pd_falls = falling(waves, f"v({name}_pd_en)", level)
    enables = rising(waves, f"v(x{name}_pfd.enable)", level)
    if len(pd_rises) != len(trials) or len(pd_falls) != len(trials):
        raise measure.MeasurementError(f"{label} {name}: {len(pd_rises)} pd_en rises, {len(trials)} expected")
    starts = [(rise, fall, after(tap4, rise)) for rise, fall in zip(pd_rises, pd_falls)]

    # check output edges against their causes
    false_edges = 0
    for output, inputs in (("up", tap0), ("dn", tap8)):
        for edge in rising(waves, f"v({name}_{output})", level):
            earlier = inputs[inputs < edge]
            trial = [start for start in starts if start[0] < edge <= start[1] + CAUSE_WINDOW]
            if (len(earlier) == 0 or edge - earlier[-1] > CAUSE_WINDOW or not trial
                    or earlier[-1] < trial[0][2]):
                false_edges += 1
                progress(f"{label} {name}: false {output} edge at {edge * 1e9:.3f} ns")

    # compare net pump time with the pairing the loop should see
    cases = []
    for index, (rise, fall, tap4_edge) in enumerate(starts):
        phase = (rise - tap0[tap0 < rise][-1]) / period
        worst, late, evaluated = 0.0, 0, 0
        while tap4_edge < fall:
            line_edge = after(tap8, tap4_edge)
            reference_edge = after(tap0, tap4_edge)
            if max(line_edge, reference_edge) > fall - PAIR_MARGIN * period:
                break
            centre = (line_edge + reference_edge) / 2
            start, stop_time = centre - period / 2, min(centre + period / 2, fall)
            up_time = high_time(waves, f"v({name}_up)", level, start, stop_time)
            dn_time = high_time(waves, f"v({name}_dn)", level, start, stop_time)
            tap4_edge = after(tap4, tap4_edge)
            if evaluated == 0 and up_time + dn_time < IDLE_TIME:
                late += 1
                continue
            evaluated += 1
            worst = max(worst, abs((up_time - dn_time) - (line_edge - reference_edge)))
        if late:
            progress(f"{label} {name}: enable {index}, {phase:.3f} of a period after tap 0, released on the "
                     f"tap 4 edge after the first")
        if evaluated < 2:
            worst = period
            progress(f"{label} {name}: enable {index} compared {evaluated} pairs, at least 2 needed")
        released = enables[(enables > rise) & (enables < fall)]
        retime = released[0] - tap4[tap4 < released[0]][-1] if len(released) else np.nan
        cases.append({"end": label, "line": line, "phase": phase, "excursion": worst, "late": late,
                      "pairs": evaluated, "retime": retime})
    progress(f"{label}, line {line:.2f} periods: largest excursion "
             f"{max(case['excursion'] for case in cases) * 1e12:.2f} ps, pairs per enable "
             f"{min(case['pairs'] for case in cases)} to {max(case['pairs'] for case in cases)}, "
             f"{sum(case['late'] for case in cases)} enables released one tap 4 edge late, "
             f"{false_edges} false edges")
    return cpu, cases, false_edges


def disable_deck(settings, folder, levels):
    """pd_en falls with the taps stopped high or low and up or dn left high.

    Each detector drives the pump's input devices.
    """
    vdd = settings["vdd"]
    level = vdd / 2
    high = 0.5 * PERIOD
    tap0_rises = [0.5e-9 + cycle * PERIOD for cycle in range(3)]
    tap8_rises = [rise + DISABLE_LINE * PERIOD for rise in tap0_rises]
    tap4_rises = [rise + DISABLE_LINE * PERIOD / 2 for rise in tap0_rises]
    body = pump_input() + steps("pd_en_clock", [(0.3e-9, 1), (DISABLE_FALL, 0)], vdd)
    probes = []
    for name, hold, output in DISABLE_CASES:
        if output == "dn":
            rises = {"tap0": tap0_rises, "tap4": tap4_rises, "tap8": tap8_rises}
        else:
            rises = {"tap0": tap0_rises + [tap0_rises[-1] + PERIOD], "tap4": tap4_rises, "tap8": tap8_rises[:-1]}
        for tap, times in rises.items():
            body += steps(f"{name}_{tap}_clock", pulse_edges(times, high, DISABLE_STOP, hold), vdd)
            body += f"R{name}_{tap} {name}_{tap}_clock {name}_{tap} 50\n"
        body += f"R{name}_pd_en pd_en_clock {name}_pd_en 50\n"
        body += detector(name, 0, vdd, levels=levels)
        probes += [f"v({name}_pd_en)", f"v({name}_up)", f"v({name}_dn)"]
    cpu = run_stepped("disable with no tap edge", body, probes, DISABLE_STOP, settings, folder, "disable")
    waves = measure.read_wrdata(folder / "disable.txt", probes, stop=DISABLE_STOP)
    time = waves["time"]

    stuck, clear = 0, 0.0
    for name, hold, output in DISABLE_CASES:
        fall = falling(waves, f"v({name}_pd_en)", level)
        if len(fall) != 1:
            raise measure.MeasurementError(f"{name}: pd_en fell {len(fall)} times, once expected")
        fall = fall[0]
        before = np.interp(fall - 20e-12, time, waves[f"v({name}_{output})"])
        if before < level:
            raise measure.MeasurementError(f"{name}: {output} is not high before pd_en falls, the case did not set up")
        left = [port for port in ("up", "dn")
                if np.interp(fall + DISABLE_CHECK, time, waves[f"v({name}_{port})"]) > level]
        stuck += len(left)
        ends = falling(waves, f"v({name}_{output})", level)
        ends = ends[ends > fall]
        cleared = ends[0] - fall if len(ends) else np.inf
        clear = max(clear, cleared)
        progress(f"{name}: taps stopped {'high' if hold else 'low'}, {output} cleared {cleared * 1e12:.1f} ps after "
                 f"pd_en fell, {len(left)} outputs high {DISABLE_CHECK * 1e12:.0f} ps later")
    return cpu, [("disable_stuck", stuck, ""), ("disable_clear_ps", clear * 1e12, "ps")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), help="corner for a run by hand")
    arguments = parser.parse_args()
    if arguments.corner:
        spice.use_corner(arguments.corner)
    settings = spice.corner()
    corner = settings["name"]
    progress(f"corner {corner}, vdd {settings['vdd']} V, {settings['temp']} C, {WORKERS} runs at a time")

    def task(label, function, *extra):
        progress(f"running {label}")
        try:
            outcome = function(settings, spice.work_folder(f"pfd_block_{corner}/{label}"), *extra)
            progress(f"{label} done in {outcome[0]:.0f} CPU seconds")
            return outcome
        except Exception:
            spice.stop_all()
            raise

    # pump levels for the enable decks
    levels, level_cpu = pump_levels(settings, spice.work_folder(f"pfd_block_{corner}/levels"))
    progress(f"pump levels with vctrl at mid-window: icp {levels['icp']:.4f} V, vbp {levels['vbp']:.4f} V")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {"sweep": pool.submit(task, "sweep", sweep), "mask": pool.submit(task, "mask", mask, levels)}
        for end in ENABLE_ENDS:
            for line in ENABLE_LINES:
                label = f"enable_{end[0]}_line{round(line * 100)}"
                jobs[label] = pool.submit(task, label, enable_deck, end, line, levels)
        jobs["disable"] = pool.submit(task, "disable", disable_deck, levels)
        outcome = {key: job.result() for key, job in jobs.items()}

    # print figures
    cpu = level_cpu
    for key in ("sweep", "mask", "disable"):
        seconds, results = outcome[key]
        cpu += seconds
        for name, value, unit in results:
            figure(name, value, unit)
    cases, false_edges = [], 0
    for key in outcome:
        if key.startswith("enable_"):
            seconds, deck_cases, deck_false = outcome[key]
            cpu += seconds
            cases += deck_cases
            false_edges += deck_false
    worst = max(cases, key=lambda case: case["excursion"])
    figure("enable_excursion_ps", worst["excursion"] * 1e12, "ps")
    figure("enable_worst_phase", worst["phase"])
    figure("enable_worst_line_periods", worst["line"])
    figure("enable_worst_reference_ghz", [end[1] for end in ENABLE_ENDS if end[0] == worst["end"]][0] ** -1 * 1e-9)
    progress(f"largest excursion at {worst['end']}, line {worst['line']:.2f} periods, pd_en "
             f"{worst['phase']:.3f} of a period after tap 0")
    figure("enable_false_edges", false_edges)
    figure("enable_late_starts", sum(case["late"] for case in cases))
    figure("enable_cases", len(cases))
    delays = [case["retime"] for case in cases]
    if np.any(np.isnan(delays)):
        raise measure.MeasurementError("a retimed enable did not rise during its trial")
    figure("retime_delay_max_ps", max(delays) * 1e12, "ps")
    figure("cpu_seconds", cpu)
    progress("done")
    return 0


if __name__ == "__main__":
    # A short bench, so its runs are served before the chains
    with spice.bench_priority(spice.SHORT):
        try:
            sys.exit(main())
        except (spice.SimulationError, measure.MeasurementError, OSError, ValueError, IndexError) as error:
            print(f"pfd_block: failed: {error}", file=sys.stderr, flush=True)
            sys.exit(1)
