"""Deterministic jitter bench

Runs the delay line with its bias, the combiner and the output buffer on its 20 fF spine, with every
real tap load, at typical. Sixteen fixed-seed samples give every device of the line, the combiner and
the output buffers its own threshold offset. A null loop of the bench steps each sample to its own phase
detector null at 1.0 and 0.75 GHz inside one run, and the output period is measured on both edges of
the divided clock. A supply run
then puts a 5 mV peak, 100 MHz sine on vdd_line with nominal devices. Prints `name = value` figures.

Run by hand from the project root:

    build/venv/bin/python benches/dj.py                 # the whole bench at typical
    build/venv/bin/python benches/dj.py --samples 2     # the first samples only, by hand
    build/venv/bin/python benches/dj.py --samples 1 --workers 4   # the cost of one sample, by hand
    build/venv/bin/python benches/dj.py --samples 3 --cycles 4    # the spread over one to four cycles

The deck is benches/dj.sp. Each run folder holds a copy of it beside the files that the bench writes for
that run, so ngspice -b dj.sp there runs it again.

A failed simulation or measurement ends the bench with exit code 1.
"""

import argparse
import math
import os
import re
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import dll  # noqa: E402
import match  # noqa: E402
import model_bench  # noqa: E402
import spice  # noqa: E402
from model import jitter  # noqa: E402
from model import measure  # noqa: E402

RATED_CORNER = "tt"

# Mismatch
SAMPLES = 16
SIGMA_ONE_FIN = match.SIGMA_ONE_FIN
FIRST_SEED = 1601

# Reference ends, with the output frequency each gives, as in the loop bench
ENDS = {
# second is the launch that the loop's second step reads after the release, None for one step alone.
    "1000mhz": {"name": "1000mhz", "period": 1000e-12, "duty": 0.40, "mode": 0, "output": "4g", "fill": 3, "cycles": 1,
                "second": None},
    "750mhz": {"name": "750mhz", "period": 1333e-12, "duty": 0.60, "mode": 1, "output": "3g", "fill": 5, "cycles": 2,
               "second": 2},
}
EDGE = 20e-12
SOURCE_OHMS = 50
LAUNCH = 300e-12
HOLD_LAUNCHES = 1.5
STEPS_PER_OUTPUT_CYCLE = 200
OUTPUT_CYCLES = 4

# Cells of the deck, the levels whose devices are drawn, and the blocks drawn in them
CELLS = ["dl_stage", "bias", "fld", "pfd", "tap_dummy", "comb_pulse", "comb_merge", "div2", "outbuf", "div8", "pi",
         "pi_dummy"]
LEVELS = {"dl_line": ["dl_stage"], "comb": ["comb_pulse", "comb_merge", "div2"]}

# Deck and the files that it includes, which the bench writes into each run folder
DECK = ROOT / "benches" / "dj.sp"
INCLUDED = ("corner.inc", "cells.inc", "drawn.inc", "sample.param", "run.param", "hold.inc")
PROBES = [f"v(tap{tap})" for tap in range(9)] + ["v(clk_out)", "v(xcomb.merged)", "v(q)", "v(vloop)"]

# Run lengths in reference cycles
# The bias is held until launch 1.5, and its held voltages follow the loop's control. The loop reads the
# gap of launch 0 as tap 0 of launch 1 rises and steps the control once. After the release the line
# settles within about 0.04 ps by launch 3 at 1.0 GHz, where a measured run starts. At 0.75 GHz the loop
# steps again on launch 2, and the run measures from launch 5, two periods after that step (each end's
# fill above, and the design note on the bench).
# Each end measures as few reference cycles as keep the spread within 0.1 ps of four (each end's cycles
# above, and the design note on the bench).
# The clk_out window read ends at most 0.41 of a period after the following launch's reference edge, the run at 0.46.
TAIL_CYCLES = 0.52

# Null loop, a stand-in of the bench for the DLL's own loop, acting on the bench's control source
# The gate opens and closes halfway between rising edges of tap 0, so it takes the gap of launch 0 alone.
LOOP_ON = 0.6              # launches from the first edge of the reference
LOOP_OFF = 1.4
# The second step reads launch 2 at 0.75 GHz, whose gap less the settled one repeated within about 0.1 ps
# from sample to sample where the first launch's spread over 3 ps. It comes after the release, where the
# bias follows a step slowly, so it is kept small by the first step and the fill gives it two launches.
SECOND_LAUNCH = 2          # launch whose gap the second gate takes at an end with no second step, at rest
BETWEEN = (1.6, 2.5)       # launches where the control rests between the two steps
LOOP_RAMP = 100e-12
LOOP_WIDTH = 0.02          # tanh width of a tap about half the supply, V
LOOP_HELD = 20e-6          # largest move of the control over the measured cycles, about 0.04 ps of line
HOLD_STEP = 0.005          # second bias point, for the held voltages' change per volt of control

# Null search
NULL_TOLERANCE = 0.5e-12
GAIN_GUESS = 2.15          # closing error change per volt over the period at tt, for the first run only
SLOPE_MOVE = 0.002         # smallest move of the first nominal run that gives the line gain
SHARE_GAP = 2e-12          # smallest first gap of the first nominal run that gives the loop's share
NOMINAL_RUNS = 3
SAMPLE_RUNS = 2
WINDOW_MARGIN = 0.2

# Continued runs
# A sample's first run goes through ngspice's pipe and halts at its stop, where the bench measures it. Where the
# loop left the sample outside the null tolerance, the same run goes on in place of a held run from time zero:
# the deck's Itrim ramps the control over TRIM_RAMP to where the measured gap and the line gain put the null,
# and the run measures the end's cycles again from CONTINUE_LAUNCHES launches after the launch in which it
# halted, the first whose control check, a period before it, starts after the ramp (see LOOP_HELD).
TRIM_RAMP = 100e-12
CONTINUE_LAUNCHES = 2
LOOP_CAP = 1e-12           # Cloop of the deck, which Itrim charges
TRIM_SOURCE = "itrim"
FIRST_WAVES = "waves.txt"
CONTINUED_WAVES = "continued.txt"

# Supply run
SUPPLY_PEAK = 5e-3
SUPPLY_FREQUENCY = 100e6
SUPPLY_END = "1000mhz"
SUPPLY_CYCLES = 10
SUPPLY_FILL = 3            # launch 3 lies within 0.03 ps of the settled gap with the control held


def log(message):
    spice.say(f"[dj] {message}")


figure = model_bench.figure
ps = model_bench.ps


# Drawn copies

def drawn_levels(offsets=None):
    """Levels of the line and combiner and two output buffers, with a copy of each leaf cell per instance.

    Every drawn device carries delvtrand={dv_...}, the parameter of its own offset that a sample file
    sets. offsets is not used and stays for callers of the former form. Returns the text and the devices
    found, in netlist order, each with its path, fins, cell and parameter name.
    """
    text = match.netlist_text(CELLS)
    devices, lines = [], []

    def copy_cell(cell, path):
        ports, body = match.subcircuit(text, cell)
        name = f"{cell}_{path.replace('.', '_')}"
        lines.append(" ".join([".subckt", name] + ports))
        for words in body:
            lines.append(" ".join(device_line(words, f"{path}.{words[0].lower()}", cell)))
        lines.append(f".ends {name}")
        return name

    def device_line(words, key, cell):
        if words[0][0].lower() != "n":
            if words[0][0].lower() not in ("r", "c"):
                raise measure.MeasurementError(f"{cell}: element {words[0]} is not a device, resistor or capacitor")
            return words
        fins = jitter.fin_count(words, cell)
        devices.append({"path": key, "fins": fins, "cell": cell, "parameter": parameter_name(key)})
        return words + [f"delvtrand={{{parameter_name(key)}}}"]

    for level, cells in LEVELS.items():
        ports, body = level_subcircuit(level)
        inner = []
        for words in body:
            kind = words[0][0].lower()
            if kind == "x":
                if words[-1].lower() not in cells:
                    raise measure.MeasurementError(f"{level}: instance {words[0]} of {words[-1]} is not drawn")
                inner.append(" ".join(words[:-1] + [copy_cell(words[-1].lower(), f"{level}.{words[0].lower()}")]))
            else:
                inner.append(" ".join(device_line(words, f"{level}.{words[0].lower()}", level)))
        lines += [" ".join([".subckt", f"{level}_drawn"] + ports)] + inner + [f".ends {level}_drawn"]
    for instance in ("buffer", "buffer_dummy"):
        copy_cell("outbuf", f"outbuf.{instance}")
    names = [device["parameter"] for device in devices]
    if len(set(names)) != len(names):
        raise measure.MeasurementError("two drawn devices share one offset parameter name")
    return "\n".join(lines) + "\n", devices


def parameter_name(path):
    """Name of a device's offset parameter, from its instance path and device name."""
    name = "dv_" + re.sub(r"[^0-9a-z_]", "_", path.lower())
    if not re.fullmatch(r"dv_[a-z][0-9a-z_]*", name):
        raise measure.MeasurementError(f"device path {path!r} gives no parameter name")
    return name


def sample_parameters(devices, offsets, title):
    """Text of one sample's parameter file, an offset for every drawn device. None gives nominal devices."""
    lines = [f"* Generated by benches/dj.py, do not edit: threshold offsets of {title}, in netlist order"]
    for device in devices:
        value = 0.0 if offsets is None else offsets[device["path"]]
        if not math.isfinite(value):
            raise measure.MeasurementError(f"{title}: offset of {device['path']} is {value}")
        lines.append(f".param {device['parameter']}={value * 1e3:.4f}m")
    return "\n".join(lines) + "\n"


def level_subcircuit(level):
    """Ports and element lines of a level above the leaf cells, from the project."""
    return match.subcircuit((ROOT / "circuits" / f"{level}.sp").read_text(), level)


def draw(devices, seed):
    """Threshold offsets of one sample, 20 mV over the square root of the fins, in netlist order."""
    generator = np.random.default_rng(seed)
    sigmas = np.array([match.device_sigma(device["fins"]) for device in devices])
    values = generator.standard_normal(len(devices)) * sigmas
    return {device["path"]: float(value) for device, value in zip(devices, values)}


# Deck

def corner_text(settings):
    """Models and corner parameters, signoff's header under signoff."""
    return "* Generated by benches/dj.py: models and corner parameters\n" + spice.header_lines(settings)


def cells_text():
    """Leaf cells, signoff's netlist under signoff, and the detector's tap buffers."""
    return ("* Generated by benches/dj.py: leaf cells and the detector's tap buffers\n" + spice.netlist_lines(CELLS)
            + "\n".join(model_bench.detector_inputs()) + "\n")


def run_parameters(settings, end, band, vstart, cycles, fill, loop=None, supply=None, title="run"):
    """Text of run.param: the reference end, band, start control, null loop, supply sine and run length.

    loop is None for a held control, or a dict of rate (V/s of gap) and target (s), the gap of the
    first launch that the loop aims for, with rate2 and target2 of the second step where the end has one.
    Returns the text, the measured start and the stop time.
    """
    period = end["period"]
    step = period / OUTPUT_CYCLES / STEPS_PER_OUTPUT_CYCLE
    high = round(end["duty"] * period * 1e12) * 1e-12 - EDGE
    start = LAUNCH + fill * period - period / 16
    stop = start + (cycles + TAIL_CYCLES) * period
    bits = [(band >> bit) & 1 for bit in range(4)]
    rate, target = (0.0, 0.0) if loop is None else (loop["rate"], loop["target"])
    rate2, target2 = (0.0, 0.0) if loop is None else (loop.get("rate2", 0.0), loop.get("target2", 0.0))
    second = SECOND_LAUNCH if end["second"] is None else end["second"]
    if rate2 and end["second"] is None:
        raise measure.MeasurementError(f"{title}: a second step at an end that has none")
    if not all(math.isfinite(value) for value in (vstart, rate, target, rate2, target2)):
        raise measure.MeasurementError(f"{title}: start control {vstart}, loop rate {rate} or target {target} "
                                       f"is not a number")
    lines = [f"* Generated by benches/dj.py, do not edit: parameters of {title}",
             f".param ref_period={ps(period)} ref_high={ps(high)} ref_launch={ps(LAUNCH)} ref_edge={ps(EDGE)}",
             " ".join([".param"] + [f"band{bit}={bits[bit]}" for bit in range(4)] + [f"mode={end['mode']}"]),
             f".param vstart={vstart:.6f}",
             f".param loop_rate={rate:.6e} loop_target={target * 1e12:.4f}p loop_on={ps(LAUNCH + LOOP_ON * period)} "
             f"loop_off={ps(LAUNCH + LOOP_OFF * period)} loop_ramp={ps(LOOP_RAMP)} loop_width={LOOP_WIDTH * 1e3:g}m",
             f".param loop2_rate={rate2:.6e} loop2_target={target2 * 1e12:.4f}p "
             f"loop2_on={ps(LAUNCH + (second + LOOP_ON) * period)} loop2_off={ps(LAUNCH + (second + LOOP_OFF) * period)}",
             f".param supply_peak={0.0 if supply is None else supply:.4g} supply_frequency={SUPPLY_FREQUENCY:.6g}",
             f".param run_stop={stop:.6e} run_step={step:.4e}"]
    return "\n".join(lines) + "\n", start, stop


def hold_text(end, bias, following, title="run"):
    """Text of hold.inc: the bias nodes held through dll.HOLD_OHMS until launch HOLD_LAUNCHES.

    bias maps each bias node to its voltage at the start control, following to its change per volt of
    control. The held voltage follows the loop's control, so the line answers a step of the loop at
    once while the hold lasts. The hold is released smoothly before launch HOLD_LAUNCHES, once the line
    runs, and then no source touches the bias.
    """
    release = LAUNCH + HOLD_LAUNCHES * end["period"] - dll.RELEASE
    lines = [f"* Generated by benches/dj.py, do not edit: bias hold of {title}",
             f"Vholdgain holdgain 0 {dll.release_text(release)}"]
    for index, (node, value) in enumerate(sorted(bias.items())):
        lines.append(f"Bholdsource{index} hold{index} 0 v={{{value:.6f}+({following[node]:.6f})*(v(vloop)-vstart)}}")
        lines.append(f"Bhold{index} hold{index} {node} i={{v(hold{index},{node})*v(holdgain)/{dll.HOLD_OHMS}}}")
    lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in sorted(bias.items())))
    return "\n".join(lines) + "\n"


def deck_text():
    """The bench's deck, benches/dj.sp, which every run folder holds unchanged.

    Its .save line and its wrdata line must each list PROBES, the vectors that the bench reads, and no other.
    """
    text = DECK.read_text()
    for keyword, skipped in ((".save", 1), ("wrdata", 2)):
        found = [line.split()[skipped:] for line in text.splitlines() if line.split()[:1] == [keyword]]
        if found != [PROBES]:
            raise measure.MeasurementError(f"{DECK.name}: the {keyword} line does not list the bench's probes once")
    return text


def pipe_deck_text():
    """The bench's deck for a run through ngspice's pipe: benches/dj.sp with no analysis in its control block.

    The bench sends the analysis, the halts and the writes itself (continued_run).
    """
    text = deck_text()
    if not re.search(rf"^{TRIM_SOURCE} 0 vloop dc 0$", text, flags=re.MULTILINE | re.IGNORECASE):
        raise measure.MeasurementError(f"{DECK.name}: no {TRIM_SOURCE} source of zero into vloop for a continued run")
    control = text.index("\n.control\n")
    return text[:control] + "\n.control\nset noaskquit\nset wr_singlescale\nset wr_vecnames\n.endc\n.end\n"


def continued_run(folder, deck, analysis, halt, onward, name="dj", probes=None):
    """One transient through ngspice's pipe that halts at halt and goes on only where onward asks.

    At the halt ngspice writes PROBES to FIRST_WAVES, and onward(path) reads them and gives None to end the run
    there, or the current for TRIM_SOURCE. Otherwise the current flows from the halt for TRIM_RAMP, the source
    returns to zero and the run goes on to the stop of analysis, the tran command, writing CONTINUED_WAVES.
    The halt adds no time point before it where it is the stop of the uninterrupted run, so the waves up to
    the halt are those of that run. probes None writes PROBES. Returns the CPU seconds and whether the run
    went on.
    """
    folder = Path(folder)
    (folder / f"{name}_pipe.sp").write_text(deck)
    log_path = folder / f"{name}.log"
    done_marks = [folder / f"part{index}.done" for index in range(3)]
    for old in [folder / FIRST_WAVES, folder / CONTINUED_WAVES, *done_marks]:
        old.unlink(missing_ok=True)
    saves = " ".join(PROBES if probes is None else probes)
    with spice.processor_slot(spice.current_priority(), f"{folder.name}/{name}"), open(log_path, "w") as handle:
        run = spice.PipeRun(folder, f"{name}_pipe.sp", handle, name, log_path)
        went_on = False
        try:
            run.send(f"stop when time > {halt:.9e}", analysis, f"wrdata {FIRST_WAVES} {saves}",
                     f"shell touch {done_marks[0].name}")
            run.wait_for(done_marks[0], "part 0")
            current = onward(folder / FIRST_WAVES)
            if current is not None:
                went_on = True
                times = measure.read_wrdata(folder / FIRST_WAVES, ["time"])["time"]
                # delete all drops the halt, so the run stops only at the end of the ramp and at its own stop.
                run.send("delete all", f"alter @{TRIM_SOURCE}[dc] = {current:.9e}",
                         f"stop when time > {float(times[-1]) + TRIM_RAMP:.9e}", "resume",
                         f"shell touch {done_marks[1].name}")
                run.wait_for(done_marks[1], "part 1")
                run.send("delete all", f"alter @{TRIM_SOURCE}[dc] = 0", "resume", f"wrdata {CONTINUED_WAVES} {saves}",
                         f"shell touch {done_marks[2].name}")
                run.wait_for(done_marks[2], "part 2")
            run.send(f"echo {spice.DONE_MARK}")
            cpu = run.finish()
        except BaseException:
            run.stop()
            raise
    for mark in done_marks:
        mark.unlink(missing_ok=True)
    spice.check_log(name, log_path, run.returncode, cpu)
    return cpu, went_on


def deck_nodes(text):
    """Every node of a deck, inside its subcircuits too, as ngspice names them.

    Nodes driven by a voltage source at the top level are left out.
    """
    cells, top, current = {}, [], None
    for raw in text.splitlines():
        words = raw.split("$")[0].split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            cells[current][1].append([word.lower() for word in words])
        else:
            top.append([word.lower() for word in words])
    found = set()
    driven = {words[1] for words in top if words[0].startswith("v")}

    def nodes_of(words):
        kind = words[0][0]
        if kind == "n":
            return words[1:5]
        if kind in ("r", "c", "v"):
            return words[1:3]
        if kind == "x":
            return [word for word in words[1:-1] if "=" not in word]
        raise measure.MeasurementError(f"element {words[0]} of an unknown kind")

    def expand(elements, prefix, ports):
        for words in elements:
            for node in nodes_of(words):
                if node != "0" and node not in ports:
                    found.add(prefix + node)
            if words[0][0] == "x":
                name = words[-1]
                if name not in cells:
                    raise measure.MeasurementError(f"instance {words[0]} of unknown subcircuit {name}")
                expand(cells[name][1], f"{prefix}{words[0]}.", set(cells[name][0]))

    expand(top, "", driven)
    return sorted(found)


def write_run(folder, files):
    """Writes the included files of one run into its folder. The deck itself goes in with the run."""
    for name, text in files.items():
        if name not in INCLUDED:
            raise measure.MeasurementError(f"{name} is not a file that the deck includes")
        (folder / name).write_text(text)
    missing = [name for name in INCLUDED if name not in files]
    if missing:
        raise measure.MeasurementError(f"run files {', '.join(missing)} not given")


# Runs

class Bench:
    """Every run of the bench at one corner, with its lock points, nominal nulls and samples."""

    def __init__(self, settings, workers, cycles=None):
        self.settings = settings
        self.workers = workers
        self.cycles = cycles
        self.bias_points = {}
        self.bias_locks = {}
        self.lock = threading.Lock()
        self.drawn, self.devices = drawn_levels()
        self.corner = corner_text(settings)
        self.cells = cells_text()
        self.nominal_parameters = sample_parameters(self.devices, None, "nominal devices")

    def bias_point(self, vctrl):
        """Voltages of vbn, vbp and the bias's own nodes at a held control, from the bias alone."""
        key = round(vctrl, 7)
        # Samples ask for the same point at once. A second run in the same folder rewrites the deck and its
        # .spiceinit while the first ngspice reads them, which once dropped the kit's models, so each point
        # runs once under its own lock.
        with self.lock:
            point_lock = self.bias_locks.setdefault(key, threading.Lock())
        with point_lock:
            return self._bias_point(vctrl, key)

    def _bias_point(self, vctrl, key):
        with self.lock:
            if key in self.bias_points:
                return self.bias_points[key]
        settings = self.settings
        body = (f"* dj bench bias point at {vctrl:.6f} V\n{spice.header_lines(settings)}"
                f"{spice.netlist_lines(['bias'])}Vline vdd_line 0 {{vdd}}\nVctrl vctrl 0 {vctrl:.7f}\n"
                "Xbias vctrl vbn vbp icp vdd_line 0 bias\nVicp icp 0 0\n")
        nodes = [node for node in deck_nodes(match.netlist_text(["bias"]) + "\n" + body) if node != "icp"]
        vectors = [f"v({node})" for node in nodes]
        # ngspice keeps every node voltage and current unless told, so the deck keeps the printed ones only.
        text = (body + f".save {' '.join(vectors)}\n.control\nop\n" + "".join(f"print {vector}\n" for vector in vectors)
                + "echo run_complete_marker\n.endc\n.end\n")
        folder = spice.work_folder(f"dj/bias_{key:.7f}")
        output, _ = spice.run_timed(text, folder, "bias")
        values = {}
        for node in nodes:
            found = [line.split("=")[1] for line in output.splitlines()
                     if line.replace(" ", "").lower().startswith(f"v({node})=")]
            if len(found) != 1:
                raise measure.MeasurementError(f"bias point at {vctrl:.5f} V: no value of {node}")
            values[node] = float(found[0])
        with self.lock:
            self.bias_points[key] = values
        return values

    def hold(self, end, vstart, title):
        """The bias hold at a start control, with each node's change per volt from a second bias point."""
        bias, above = self.bias_point(vstart), self.bias_point(vstart + HOLD_STEP)
        following = {node: (above[node] - value) / HOLD_STEP for node, value in bias.items()}
        return hold_text(end, bias, following, title)

    def simulate(self, point, vstart, label, cycles, fill=None, parameters=None, loop=None, supply=None, onward=None):
        """One run from a start control and its measurement. loop None holds the control at vstart.

        cycles None measures the end's own cycles, or those given on the command line. onward, where given,
        takes the run's result and gives None where the run is done, or the control where the same run is to
        go on (continued_run). The result of a run that went on is that of its continued part, with
        "continued" true and the first part's result under "halted".
        """
        end = point["end"]
        fill = end["fill"] if fill is None else fill
        cycles = (self.cycles or end["cycles"]) if cycles is None else cycles
        title = f"{end['name']} {label}"
        folder = spice.work_folder(f"dj/{end['name']}/{label}")
        settings_text, start, stop = run_parameters(self.settings, end, point["band"], vstart, cycles, fill, loop,
                                                    supply, title)
        write_run(folder, {"corner.inc": self.corner, "cells.inc": self.cells, "drawn.inc": self.drawn,
                           "sample.param": parameters or self.nominal_parameters, "run.param": settings_text,
                           "hold.inc": self.hold(end, vstart, title)})
        log(f"{title}: start {vstart:.5f} V, {'loop on' if loop else 'control held'}, {cycles} measured cycles "
            f"from launch {fill}")
        if onward is None:
            _, cpu = spice.run_timed(deck_text(), folder, "dj")
            waves = measure.read_wrdata(folder / FIRST_WAVES, PROBES, stop=stop)
            result = analyse(waves, end, start, cycles, self.settings["vdd"])
        else:
            result, cpu = self.simulate_onward(end, folder, title, start, stop, cycles, fill, onward)
        result.update({"vstart": vstart, "cpu": cpu, "moved": result.get("halted", result)["control"] - vstart})
        # The first step alone, where a second step follows it
        result["moved_first"] = result.get("stepped", result["control"]) - vstart
        if "second" in result:
            log(f"{title}: control {result['stepped']:.5f} V after the first step, launch {end['second']} "
                f"{result['second'] * 1e12:+.3f} ps")
        log(f"{title}: first launch {result['first'] * 1e12:+.3f} ps, control {result['control']:.5f} V, closing "
            f"error {result['closing'] * 1e12:+.3f} ps, {cpu:.0f} CPU seconds"
            + (f", continued from {result['halted']['control']:.5f} V and {result['halted']['closing'] * 1e12:+.3f} ps"
               if result.get("continued") else ""))
        return result

    def simulate_onward(self, end, folder, title, start, stop, cycles, fill, onward):
        """One run through ngspice's pipe, halted at its stop and continued where onward asks (continued_run).

        The continued part measures the same cycles from CONTINUE_LAUNCHES launches after the launch of the
        halt. The deck in the run folder stays benches/dj.sp with the run's parameters, so ngspice -b dj.sp
        there runs the first part again.
        """
        period = end["period"]
        vdd = self.settings["vdd"]
        fill_on = fill + cycles + CONTINUE_LAUNCHES
        start_on = LAUNCH + fill_on * period - period / 16
        stop_on = start_on + (cycles + TAIL_CYCLES) * period
        (folder / "dj.sp").write_text(deck_text())
        step = period / OUTPUT_CYCLES / STEPS_PER_OUTPUT_CYCLE
        parts = {}

        def decide(path):
            waves = measure.read_wrdata(path, PROBES, stop=stop)
            parts["halted"] = analyse(waves, end, start, cycles, vdd)
            target = onward(parts["halted"])
            if target is None:
                return None
            if not math.isfinite(target):
                raise measure.MeasurementError(f"{title}: control {target} to go on to is not a number")
            parts["target"] = target
            log(f"{title}: closing error {parts['halted']['closing'] * 1e12:+.3f} ps, control "
                f"{parts['halted']['control']:.5f} V, the run goes on at {target:.5f} V and measures from "
                f"launch {fill_on}")
            return LOOP_CAP * (target - float(waves["v(vloop)"][-1])) / TRIM_RAMP

        # The halt is the stop of the uninterrupted run as run.param gives it, so the first part takes its points.
        cpu, went_on = continued_run(folder, pipe_deck_text(), f"tran 1p {stop_on:.6e} 0 {step:.4e} uic",
                                     float(f"{stop:.6e}"), decide)
        if not went_on:
            return parts["halted"], cpu
        waves = measure.read_wrdata(folder / CONTINUED_WAVES, PROBES, stop=stop_on)
        result = analyse(waves, end, start_on, cycles, vdd)
        if abs(result["control"] - parts["target"]) > LOOP_HELD:
            raise measure.MeasurementError(f"{title}: control {result['control']:.6f} V after the ramp, asked "
                                           f"{parts['target']:.6f} V")
        # The loop's readings come from the first part, which the continued one repeats
        for key in ("second", "stepped"):
            if key in parts["halted"]:
                result[key] = parts["halted"][key]
        result.update({"continued": True, "halted": parts["halted"], "fill": fill_on})
        return result, cpu

    @staticmethod
    def loop(end, slope, share, offset, second_offset):
        """The loop's setting, with the second step where the end has one, at the same share and gain."""
        loop = jitter.loop_setting(slope, share, offset)
        if end["second"] is not None:
            if second_offset is None:
                raise measure.MeasurementError(f"{end['name']}: no offset of launch {end['second']} for the second step")
            second = jitter.loop_setting(slope, share, second_offset)
            loop.update({"rate2": second["rate"], "target2": second["target"]})
        return loop

    def nominal_null(self, point):
        """Nominal devices at the null, from the lock point of the short line, with the loop on.

        The first run's step from the lock point gives the loop's share of the gap that it integrates.
        A run from near the null then gives the first launch's gap against the settled one, which the
        loop of every later run aims for, and with it the line gain from the first run's step.
        """
        end = point["end"]
        low, high = WINDOW_MARGIN, self.settings["vdd"] - WINDOW_MARGIN
        guess = GAIN_GUESS * end["period"]
        slope, share, offset, measured = guess, 1.0, 0.0, False
        second_offset = 0.0
        vstart, runs = point["vctrl"], []
        for run in range(NOMINAL_RUNS):
            loop = self.loop(end, slope, share, offset, second_offset)
            result = self.simulate(point, vstart, f"nominal_run{run}", None, loop=loop)
            result["loop"] = loop
            runs.append(result)
            first = runs[0]
            if run == 0 and abs(first["first"]) >= SHARE_GAP:
                share = jitter.loop_share(first["first"], first["moved_first"], loop)
            if run >= 1:
                offset = jitter.start_offset(result["first"], result["closing"], result["moved"], slope)
                if abs(first["moved"]) >= SLOPE_MOVE:
                    slope = jitter.loop_slope(first["first"], first["closing"], first["moved"], offset, guess)
                    offset = jitter.start_offset(result["first"], result["closing"], result["moved"], slope)
                    measured = True
            if end["second"] is not None:
                second_offset = jitter.start_offset(result["second"], result["closing"],
                                                    result["control"] - result["stepped"], slope)
            if run >= 1 and abs(result["closing"]) <= NULL_TOLERANCE:
                break
            following = jitter.null_step([(result["control"], result["closing"], slope)], 0.0, low, high)
            vstart = result["control"] if following is None else following
        else:
            raise measure.MeasurementError(f"{end['name']}: nominal devices did not reach the null within "
                                           f"{NULL_TOLERANCE * 1e12:.1f} ps in {NOMINAL_RUNS} runs")
        if not measured:
            log(f"{end['name']}: the first run moved {runs[0]['moved'] * 1e3:.2f} mV, under "
                f"{SLOPE_MOVE * 1e3:.1f} mV, so the loop keeps the guessed line gain")
        result.update({"slope": slope, "slope_measured": measured, "share": share, "offset": offset,
                       "second_offset": second_offset, "runs": len(runs)})
        log(f"{end['name']}: null at {result['control']:.5f} V, line gain {slope * 1e12 / 1e3:.3f} ps a mV, loop "
            f"share {share:.3f}, first launch {offset * 1e12:+.3f} ps from the settled gap"
            + ("" if end["second"] is None else f", launch {end['second']} {second_offset * 1e12:+.3f} ps"))
        return result

    def sample(self, point, nominal, index, seed):
        """One mismatch sample, from the nominal null with the loop on.

        The first launch's gap against the settled one differs a little from sample to sample, most at
        0.75 GHz. Where the loop leaves the sample outside the null tolerance, a second run holds the
        control where the first run's gap and the line gain put the null.
        """
        end = point["end"]
        parameters = sample_parameters(self.devices, draw(self.devices, seed), f"seed {seed}")
        low, high = WINDOW_MARGIN, self.settings["vdd"] - WINDOW_MARGIN
        loop = self.loop(end, nominal["slope"], nominal["share"], nominal["offset"],
                         nominal.get("second_offset"))
        tag = f"sample{index:02d}"
        vstart = nominal["control"]

        def null(result):
            return jitter.null_step([(result["control"], result["closing"], nominal["slope"])], NULL_TOLERANCE,
                                    low, high)

        for run in range(SAMPLE_RUNS):
            result = self.simulate(point, vstart, f"{tag}_run{run}", None, parameters=parameters,
                                   loop=loop if run == 0 else None, onward=null if run == 0 else None)
            following = null(result)
            if following is None:
                result.update({"seed": seed, "index": index, "runs": run + 1})
                return result
            vstart = following
        raise measure.MeasurementError(f"{end['name']} sample {index} (seed {seed}): closing error "
                                       f"{result['closing'] * 1e12:+.3f} ps after {SAMPLE_RUNS} runs, over "
                                       f"{NULL_TOLERANCE * 1e12:.1f} ps")

    def supply_run(self, point, nominal):
        """Nominal devices held at the null with the sine on vdd_line, over a whole period of the sine."""
        return self.simulate(point, nominal["control"], "supply", SUPPLY_CYCLES, SUPPLY_FILL, supply=SUPPLY_PEAK)


# Measurement

def analyse(waves, end, start, cycles, vdd):
    """Null error, the loop's control, tap spacings and the output period on both edges over the measured cycles.

    first is the gap of launch 0, the one the loop reads. control is the loop's control over the measured
    cycles, which must stay still. The closing period of the last measured launch ends on an edge made
    by the launch after it, so a single measured cycle holds every period. spreads gives the larger
    pk-pk of the two edges over the first one, two and more measured cycles.
    """
    period = end["period"]
    half = vdd / 2
    time = waves["time"]
    taps = [measure.edge_times(time, waves[f"v(tap{tap})"], half) for tap in range(9)]
    first = jitter.line_cycles(taps, LAUNCH - period / 16, 1, period)
    chains = jitter.line_cycles(taps, start, cycles, period)
    closing = jitter.closing_errors(chains)
    delays = chains[:, 8] - chains[:, 0]
    control = jitter.held_control(time, waves["v(vloop)"], chains[0, 0] - period, chains[-1, -1], LOOP_HELD)
    result = {"closing": float(np.mean(closing)), "closing_pp": float(np.ptp(closing)),
              "first": float(jitter.closing_errors(first)[0]), "control": control,
              "drift": float(delays[-1] - delays[0]), "spacing": np.mean(jitter.tap_spacings(chains), axis=0)}
    if end["second"] is not None:
        # Gap that the second step reads, and the control between the two steps
        second = jitter.line_cycles(taps, LAUNCH + end["second"] * period - period / 16, 1, period)
        result["second"] = float(jitter.closing_errors(second)[0])
        result["stepped"] = jitter.held_control(time, waves["v(vloop)"], LAUNCH + BETWEEN[0] * period,
                                                LAUNCH + BETWEEN[1] * period, LOOP_HELD)

    # Each tap edge's clk_out edge, and the periods of each direction
    merged = measure.edge_times(time, waves["v(xcomb.merged)"], half)
    divided = np.sort(np.concatenate([measure.edge_times(time, waves["v(q)"], half, rising=rising)
                                      for rising in (True, False)]))
    output = np.sort(np.concatenate([measure.edge_times(time, waves["v(clk_out)"], half, rising=rising)
                                     for rising in (True, False)]))
    made = jitter.output_edges(chains, merged, divided, output, period)
    following = jitter.made_edges(jitter.following_launch(taps, chains, period), merged, divided, output, period)
    launch_starts = np.vstack([made[:, :2], following[None, :]])
    window = jitter.output_window(time, waves["v(clk_out)"], half, chains[0, 0], cycles, period)
    periods = jitter.output_periods(window, period)
    result["path_delay"] = float(np.mean(made - chains[:, :8]))
    for direction in ("rise", "fall"):
        closing_periods = jitter.closing_periods(window[direction], launch_starts)
        result[f"{direction}_pp"] = measure.peak_to_peak(periods[direction])
        result[f"{direction}_closing"] = float(np.mean(closing_periods) - np.mean(periods[direction]))
        result[f"{direction}_periods"] = len(periods[direction])
    result["pp"] = max(result["rise_pp"], result["fall_pp"])

    # Spread over the first measured cycles
    result["spreads"] = []
    for count in range(1, cycles + 1):
        part = jitter.output_periods(jitter.output_window(time, waves["v(clk_out)"], half, chains[0, 0], count,
                                                          period), period)
        result["spreads"].append(max(measure.peak_to_peak(part["rise"]), measure.peak_to_peak(part["fall"])))
    return result


# Report

def seeds():
    return [FIRST_SEED + index for index in range(SAMPLES)]


def report_nominal(point, nominal):
    tag = point["end"]["output"]
    figure(f"band_{tag}", point["band"])
    figure(f"lock_vctrl_short_line_{tag}_v", point["vctrl"])
    figure(f"null_vctrl_{tag}_v", nominal["control"])
    figure(f"null_error_nominal_{tag}_ps", nominal["closing"] * 1e12)
    figure(f"nominal_runs_{tag}", nominal["runs"])
    if nominal["slope_measured"]:
        figure(f"line_gain_{tag}_ps_per_mv", nominal["slope"] * 1e12 / 1e3)
    figure(f"first_launch_offset_{tag}_ps", nominal["offset"] * 1e12)
    if point["end"]["second"] is not None:
        figure(f"second_launch_offset_{tag}_ps", nominal["second_offset"] * 1e12)
    figure(f"loop_share_{tag}", nominal["share"])
    figure(f"spacing_pp_nominal_{tag}_ps", float(np.ptp(nominal["spacing"])) * 1e12)
    figure(f"pp_rise_nominal_{tag}_ps", nominal["rise_pp"] * 1e12)
    figure(f"pp_fall_nominal_{tag}_ps", nominal["fall_pp"] * 1e12)
    figure(f"path_delay_nominal_{tag}_ps", nominal["path_delay"] * 1e12)
    report_spreads(f"{point['end']['name']} nominal", nominal)


def report_spreads(title, result):
    """The spread over the first measured cycles, where a run measured more than one."""
    if len(result["spreads"]) > 1:
        spice.say(f"{title}: pk-pk over the first " + ", ".join(
            f"{count + 1} cycles {spread * 1e12:.3f} ps" for count, spread in enumerate(result["spreads"])))


def report_sample(point, result):
    tag = point["end"]["output"]
    name = f"{tag}_s{result['index']:02d}"
    continued = f"continued from launch {result['fill']}, " if result.get("continued") else ""
    spice.say(f"sample {result['index']:2d} seed {result['seed']} {point['end']['name']}: {result['runs']} runs, "
          f"{continued}vctrl {result['control']:.5f} V, null error {result['closing'] * 1e12:+.3f} ps, pp rise "
          f"{result['rise_pp'] * 1e12:.3f} ps fall {result['fall_pp'] * 1e12:.3f} ps, closing period against the mean "
          f"rise {result['rise_closing'] * 1e12:+.3f} ps fall {result['fall_closing'] * 1e12:+.3f} ps")
    figure(f"seed_{name}", result["seed"])
    figure(f"null_error_{name}_ps", result["closing"] * 1e12)
    figure(f"pp_rise_{name}_ps", result["rise_pp"] * 1e12)
    figure(f"pp_fall_{name}_ps", result["fall_pp"] * 1e12)
    figure(f"closing_rise_{name}_ps", result["rise_closing"] * 1e12)
    figure(f"closing_fall_{name}_ps", result["fall_closing"] * 1e12)
    figure(f"runs_{name}", result["runs"])
    figure(f"continued_{name}", int(bool(result.get("continued"))))
    report_spreads(f"sample {result['index']:2d} {point['end']['name']}", result)


def report_supply(result):
    figure("supply_pp_ps", result["pp"] * 1e12)
    figure("supply_pp_rise_ps", result["rise_pp"] * 1e12)
    figure("supply_pp_fall_ps", result["fall_pp"] * 1e12)
    figure("supply_cycles", SUPPLY_CYCLES)
    figure("supply_periods", min(result["rise_periods"], result["fall_periods"]))
    figure("supply_null_error_ps", result["closing"] * 1e12)
    figure("supply_closing_rise_ps", result["rise_closing"] * 1e12)
    figure("supply_closing_fall_ps", result["fall_closing"] * 1e12)


def filler(function, *arguments):
    """Runs one sample's runs at the lowest priority, so they fill the cores that the sign-off run leaves."""
    with spice.run_priority(spice.FILLER):
        return function(*arguments)


def run_bench(bench, count):
    """Lock points, nominal nulls, then the samples and the supply run side by side."""
    settings = bench.settings
    before = model_bench.children_cpu()
    points = [{"end": ENDS[point["end"]], "band": point["band"], "vctrl": point["vctrl"]}
              for point in match.lock_points(settings)]
    log(f"lock points of the short line took {model_bench.children_cpu() - before:.0f} CPU seconds")
    figure("samples_planned", count)
    figure("sigma_vt_1fin_mv", SIGMA_ONE_FIN * 1e3)
    figure("drawn_devices", len(bench.devices))
    failed = False
    done = {point["end"]["name"]: [] for point in points}
    pool = ThreadPoolExecutor(bench.workers)
    try:
        nominal_jobs = [pool.submit(bench.nominal_null, point) for point in points]
        nominal = {}
        for point, job in zip(points, nominal_jobs):
            nominal[point["end"]["name"]] = job.result()
            report_nominal(point, nominal[point["end"]["name"]])
        supply_point = next(point for point in points if point["end"]["name"] == SUPPLY_END)
        supply_job = pool.submit(bench.supply_run, supply_point, nominal[SUPPLY_END])
        jobs = [(point, pool.submit(filler, bench.sample, point, nominal[point["end"]["name"]], index, seed))
                for index, seed in enumerate(seeds()[:count]) for point in points]
        for point, job in jobs:
            try:
                result = job.result()
            except (spice.SimulationError, measure.MeasurementError) as error:
                log(f"failed: {error}")
                spice.stop_all()
                failed = True
                continue
            report_sample(point, result)
            done[point["end"]["name"]].append(result)
        report_supply(supply_job.result())
    except (spice.SimulationError, measure.MeasurementError) as error:
        log(f"failed: {error}")
        spice.stop_all()
        failed = True
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    # Worst sample of each end, over every sample measured
    complete = min(len(results) for results in done.values())
    figure("samples", complete)
    for point in points:
        results = done[point["end"]["name"]]
        if not results:
            continue
        worst = jitter.worst_sample(results, "pp")
        tag = point["end"]["output"]
        log(f"{point['end']['name']}: worst sample {worst['index']} (seed {worst['seed']}), "
            f"{worst['pp'] * 1e12:.3f} ps over {len(results)} samples")
        figure(f"pp_{tag}_ps", worst["pp"] * 1e12)
        figure(f"worst_seed_{tag}", worst["seed"])
        figure(f"median_pp_{tag}_ps", float(np.median([result["pp"] for result in results])) * 1e12)
    return failed or complete < count


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=SAMPLES, help="first samples only, by hand")
    parser.add_argument("--workers", type=int, default=spice.SLOT_COUNT, help="runs at once")
    parser.add_argument("--cycles", type=int, default=None,
                        help="measured reference cycles a run at both ends, by hand, to compare the spread over fewer")
    arguments = parser.parse_args()
    under_signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    if under_signoff and (arguments.samples != SAMPLES or arguments.cycles is not None):
        raise SystemExit("--samples and --cycles are for runs by hand only")
    if arguments.cycles is not None and not 1 <= arguments.cycles <= 8:
        raise SystemExit("--cycles takes 1 to 8")
    if not 1 <= arguments.samples <= SAMPLES:
        raise SystemExit(f"--samples takes 1 to {SAMPLES}")
    settings = spice.corner()
    if settings["name"] != RATED_CORNER:
        # Reading the cells checks the netlist that a run at typical would draw, and costs no simulation.
        try:
            _, devices = drawn_levels()
        except measure.MeasurementError as error:
            log(f"failed: {error}")
            return 1
        print(f"dj: the deterministic jitter rows are set at {RATED_CORNER} only. Corner {settings['name']} reads "
              f"the drawn devices from the netlist and measures nothing.", flush=True)
        figure("drawn_devices", len(devices))
        return 0
    log(f"corner {settings['name']}, vdd {settings['vdd']} V, {settings['temp']} C, {arguments.samples} samples, "
        f"{arguments.workers} runs at once")
    before = model_bench.children_cpu()
    started = time.time()
    # The lock points, nominal nulls and supply run come first, and the samples fill the cores after them.
    try:
        with spice.bench_priority(spice.CHAIN):
            failed = run_bench(Bench(settings, arguments.workers, arguments.cycles), arguments.samples)
    except (spice.SimulationError, measure.MeasurementError) as error:
        log(f"failed: {error}")
        failed = True
    spent = model_bench.children_cpu() - before
    log(f"{spent:.0f} CPU seconds of ngspice in {time.time() - started:.0f} s")
    figure("cpu_seconds", spent)
    log("stopped on a failure" if failed else "done")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
