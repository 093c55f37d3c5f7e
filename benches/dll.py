"""DLL loop bench"""

import argparse
import contextlib
import importlib
import math
import os
import sys
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402
from scipy.optimize import brentq, least_squares  # noqa: E402

import interpolator  # noqa: E402
import spice  # noqa: E402
from model import measure  # noqa: E402
from model import rail  # noqa: E402
from model.phase_domain import Plant  # noqa: E402

LEAF_CELLS = ["dl_stage", "bias", "pfd", "tap_dummy", "cp", "fld", "comb_pulse", "comb_merge", "div2",
              "div8", "outbuf", "pi", "pi_dummy", "rail_detect"]
LEVELS = ["dl_line", "comb", "dll_top"]
BEHAVIOURAL = ["pfd", "tap_dummy", "cp", "fld", "comb", "div8", "outbuf"]
# Leaf cells that a behavioural level replaces with itself
REPLACED_BY_LEVEL = {"comb": ["comb_pulse", "comb_merge", "div2"]}

# Blocks of the top swapped in the settling run, and the files that define the swaps
SETTLING_SWAPS = {"dl_line": "dl_line_smooth", "div8": "div8_smooth", "comb": "comb_load", "outbuf": "outbuf_idle",
                  "tap_dummy": "tap_load", "pi": "pi_load", "pi_dummy": "pi_dummy_load"}
SETTLING_FILES = ["dl_line_smooth", "div8_smooth", "settling_loads"]

# Reference ends of the loop runs: frequency, duty and the starting line as a share of one period.
# The first pairing after enable moves the phase error by +6 to +10 ps at both ends. A line 1 % short at
# 1.0 GHz then starts the decay from about 16 ps, and a line 2 % long at 0.75 GHz from about -17 ps.
# A line only 1 % long there started the settling run from -5 ps and the whole loop within 0.3 ps of lock.
ENDS = [
    {"name": "1000mhz", "freq": 1.0e9, "duty": 0.40, "start": 0.99},
    {"name": "750mhz", "freq": 0.75e9, "duty": 0.60, "start": 1.02},
]
LOCK_WINDOW = 20          # reference cycles judged for lock
ENABLE_CYCLES = 5         # cycles with the PFD held off, so the line settles from its uic start
LOOP_CYCLES = 55          # cycles after enable
MOVEMENT_LIMIT_PS = 0.5
LOOP_STEP = 2e-12         # largest time step, 125 steps an output cycle at 4 GHz
RETRY_STEP = 1e-12        # step of a second try after a time-step failure
EDGE = 20e-12
SOURCE_OHMS = 50

# Two-run form
SETTLING_CYCLES = 64      # settling run length where the model gives no G
SETTLING_LONGEST = 160    # longest settling run, and longest whole loop run
SETTLING_MARGIN = 1.1     # margin on the decay cycles that set a run length
# The settling top at a 3 ps step kept every tap edge within 0.3 ps of its 2 ps run at tt and ss, and
# stopped on its time step at ff (note on the settling run step).
SETTLING_STEP = 3e-12
SETTLING_FAST_STEP = 2e-12
SETTLING_RETRY = 2e-12
SETTLED_LEFT = 0.4e-12    # error left at the start of the lock window that a run length aims at
# A settling run halts every SETTLING_CHECK_EVERY cycles from SETTLING_CHECK_FROM of its length on, and ends
# at the first halt where it meets the settling criterion. In the CI run at commit f0109c1 no settling run
# had met it before 0.76 of its length.
SETTLING_CHECK_EVERY = 2
SETTLING_CHECK_FROM = 0.6
# The static phase error is the constant of a decay fitted from the first pairing whose distance from the
# last window's mean has fallen to this share of the largest. A fit over the whole decay holds one ratio
# where the ratio moves by several percent as the control nears lock, and its constant takes up the
# difference (two-run note, section Static phase error at its asymptote).
ASYMPTOTE_SHARE = 0.25
TEN_CYCLES = 10           # reference cycles after enable in each transistor run
# The whole top's line ran 0.5 to 1.3 % longer than the short line at tt and ss, which shrank a start
# planned 2 % short to 7 ps at ss, where G and e_s of one series could no longer be told apart. The
# ten-cycle runs therefore plan 3 % off one period, on the side of each end's settling start.
TEN_OFFSET_SHARE = 0.03
QUIET = 1.5e-9            # reference held low at the start of a settling run while the bias and pump settle
FILL_CYCLES = 8           # launches before pd_en rises in a settling run
FILL_MOVEMENT = 0.2e-12   # largest movement of the line delay over the two cycles before pd_en rises
# A ten-cycle run whose line still moved more than FILL_MOVEMENT runs once more with this many more fill
# launches and the same release of the bias hold. At ff_high_passives the bias settled more slowly from
# the former start, and eight launches left 0.201 ps at 0.75 GHz (crossings note, third round).
FILL_EXTRA = 2
# Start of the ten-cycle runs. The bias and pump start at their own operating point at the start control,
# and the bias nodes are held there through HOLD_OHMS until a raised cosine releases them, ending at launch
# release_end, in periods, after a span of release_span periods. At 1.0 GHz a release of 200 ps at launch
# 1.5 left the line at tt within 0.01 ps of its settled delay from launch 2 on, where a release over the
# first one and a half periods left it 0.6 ps off. At 0.75 GHz the release of 200 ps left it 2.4 ps off at
# launch 2, and one over the first two and a half periods 0.04 ps at launch 3. Seven launches then left
# at most 0.08 ps of movement in decks cut at pd_en at the corners and crossings (note on the start of the
# ten-cycle runs, section Held bias start).
TEN_QUIET = 0.3e-9        # reference held low at the start of a ten-cycle run
TEN_STARTS = {
    "1000mhz": {"fill": 7, "release_end": 1.5, "release_span": 0.2},
    "750mhz": {"fill": 7, "release_end": 2.5, "release_span": 2.5},
}
SHORT_LINE_BUDGET = 0.02  # largest error of the short line against the whole top's line delay
HOLD_OHMS = 10            # control hold of the ten-cycle runs
RELEASE = 200e-12         # smooth release of the control hold once pd_en rises
RELEASE_POINTS = 9        # points of the raised cosine of the release
# At the fast process the ten-cycle deck stopped on its 2 ps step with chgtol=1e-16. At 1.5 ps its 1.0 GHz
# run stopped at 10.8 ns in two runs and ran again at 1 ps, and at 1.25 ps both ends ran to their end with
# every edge within 0.1 ps of the runs at 1 and 1.5 ps (note on the settling run step).
FAST_TEN_STEP = 1.25e-12
# At tt and ss a 3 ps step with chgtol=1e-16 kept the phase errors of the ten-cycle runs within 0.07 ps and
# the fill delays within 0.09 ps of their 2 ps runs, at about 30 % less time. A run that stops tries
# again at 2 ps and then at 1 ps. A retry at 2.5 ps stopped too (note on the settling run step).
TEN_STEP = 3e-12
TEN_CHARGE = "1e-16"
TEN_RETRY = 2e-12
# With the interpolator in the top both ten-cycle runs at tt stopped on their 3 ps step in every run and
# ran through at 2 ps, so tt starts at 2 ps (note on the ten-cycle stop at tt). Keyed by process.
TEN_STEPS = {"tt": 2e-12, "ss": TEN_STEP, "ff": FAST_TEN_STEP}
# First pairing of the steady decay. Pairing 0 carries no correction, so the errors fall by the loop's
# per-cycle decay from pairing 1 on. The corrections themselves fall faster than the errors where G rises
# as the control moves toward lock, and read G 0.089 at 0.87 GHz where the errors read 0.097 (two-run note).
STEADY_FIRST = 1
# The model's own ten-cycle run goes on until its phase error stops, which gives its static phase error.
# At G 0.04 a 50 ps start falls below 1e-6 ps in about 500 cycles.
MODEL_SETTLE_CYCLES = 800
MODEL_SETTLED = 1e-15     # largest movement of the model's error over its last 20 cycles
FIT_BUDGET = 0.02         # largest fit error of the behavioural line
FIT_TARGET = 0.01         # fit error at which the fit stops refining
FIT_RUNS = 3              # behavioural line runs at most in one fit
BIAS_SETTLE = 0.8e-9      # line delay within 0.5 ps after an 80 mV step at ss (bias settling note)
LINE_LEAD = 0.8e-9        # extra settling of the first segment of a line run
TAIL_CYCLES = 4           # locked cycles at the end of a transistor run for spacing, spread and power

PROBES = ["ref", "clk_out", "vctrl", "early", "word0", "word1", "word2", "word3", "word4", "word5",
          "xtop.tap0", "xtop.tap7", "xtop.tap8"]
TAPS = [f"xtop.tap{k}" for k in range(9)]
TEN_PROBES = ["ref", "clk_out", "vctrl", "early"] + [f"word{k}" for k in range(6)] + TAPS + ["xtop.xcomb.merged"]
TEN_PROBES += ["outside"]  # rail detector output
SETTLING_PROBES = ["ref", "vctrl", "early"] + [f"word{k}" for k in range(6)] + TAPS + ["xtop.vbn", "xtop.vbp"]
LINE_PROBES = TAPS + ["xtop.vbn", "xtop.vbp"]


class RunSlots:
    """At most RUN_SLOTS ngspice runs at once, the lowest priority number served first.

    The fit and settling runs of each end form the longest chain of the bench, so they take a slot
    before the ten-cycle runs that wait beside them.
    """

    def __init__(self, count):
        self.free = count
        self.waiting = []
        self.ticket = 0
        self.condition = threading.Condition()

    @contextlib.contextmanager
    def take(self, priority):
        with self.condition:
            self.ticket += 1
            entry = (priority, self.ticket)
            self.waiting.append(entry)
            self.condition.wait_for(lambda: self.free > 0 and min(self.waiting) == entry)
            self.waiting.remove(entry)
            self.free -= 1
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()


# Six ngspice runs at once by default, the two ends' chain runs and four ten-cycle runs. Each run also
# holds one of the processor slots that every bench of the tree shares (benches/spice.py).
RUN_SLOTS = RunSlots(max(1, min(6, int(os.environ.get("RUN_SLOTS", "6")))))
FIRST, LATER = 0, 1       # slot priorities


def grid(seconds):
    """Time rounded to a whole picosecond.

    Source breakpoints off the picosecond grid left ngspice a step of about 1e-24 s short of them, which
    stopped runs with a time step too small, so every source time is put on the grid.
    """
    return round(seconds * 1e12) * 1e-12


def period_of(end):
    """Reference period on the picosecond grid (1333 ps at 0.75 GHz)."""
    return grid(1.0 / end["freq"])


def log(message):
    spice.say(f"[dll] {message}", sys.stderr)


def window(settings):
    return 0.2, settings["vdd"] - 0.2


# Netlist assembly

def circuit_files(behavioural):
    """Leaf cells and levels, with the named blocks swapped for their behavioural models."""
    replaced = [leaf for level in behavioural for leaf in REPLACED_BY_LEVEL.get(level, [])]
    files = []
    for name in LEAF_CELLS + LEVELS:
        if name in replaced:
            continue
        source = "behavioural/" + name if name in behavioural else name
        files.append(ROOT / "circuits" / (source + ".sp"))
    return files


def circuit_text(behavioural):
    if behavioural:
        return "".join(f".include {path}\n" for path in circuit_files(behavioural))
    return spice.netlist_lines(LEAF_CELLS) + spice.level_lines(LEVELS)


def logical_lines(text):
    """Netlist lines with their continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def swapped_top(swaps):
    """Text of dll_top as it stands, with the named instances taking other subcircuits.

    The top is read at run time, so the bench follows the ports that the blocks have today.
    """
    lines = []
    found = set()
    for line in logical_lines((ROOT / "circuits" / "dll_top.sp").read_text()):
        body, _, comment = line.partition("$")
        words = body.split()
        if words and words[0].lower().startswith("x"):
            names = [index for index, word in enumerate(words) if "=" not in word]
            last = names[-1]
            if words[last].lower() in swaps:
                found.add(words[last].lower())
                words[last] = swaps[words[last].lower()]
                line = " ".join(words) + (f" ${comment}" if comment else "")
        lines.append(line)
    missing = set(swaps) - found
    if missing:
        raise RuntimeError(f"dll_top has no instance of {', '.join(sorted(missing))} to swap")
    return "\n".join(lines) + "\n"


def settling_text():
    """Transistor leaf cells, the smooth behavioural blocks and the top with the swaps in place."""
    files = "".join(f".include {ROOT / 'circuits' / 'behavioural' / (name + '.sp')}\n" for name in SETTLING_FILES)
    return (spice.netlist_lines(LEAF_CELLS) + spice.level_lines([level for level in LEVELS if level != "dll_top"])
            + files + swapped_top(SETTLING_SWAPS))


def subcircuit_devices(texts):
    """Own transistors and child subcircuits of each subcircuit in the texts."""
    own, children, current = {}, {}, None
    for text in texts:
        for line in logical_lines(text):
            words = line.split("$")[0].split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                own[current], children[current] = 0, []
            elif head.startswith(".ends"):
                current = None
            elif current and head.startswith("n"):
                own[current] += 1
            elif current and head.startswith("x"):
                names = [w for w in words[1:] if "=" not in w]
                children[current].append(names[-1].lower())
    return own, children


def count_devices(behavioural, swaps=None):
    """Transistors simulated in one dll_top, counted through the hierarchy."""
    if "SIGNOFF_NETLIST" in os.environ:
        files = [Path(os.environ["SIGNOFF_NETLIST"])] + [ROOT / "circuits" / (level + ".sp") for level in LEVELS]
    else:
        files = circuit_files(behavioural)
    texts = [path.read_text() for path in files]
    if swaps:
        texts = texts[:-1] + [(ROOT / "circuits" / "behavioural" / (name + ".sp")).read_text()
                              for name in SETTLING_FILES] + [swapped_top(swaps)]
    own, children = subcircuit_devices(texts)

    def total(name):
        if name not in own:
            raise RuntimeError(f"subcircuit {name} is not defined in the netlist")
        return own[name] + sum(total(child) for child in children[name])

    return total("dll_top")


def stepped(points):
    """PWL text of a level held between steps, each step a 20 ps edge."""
    text = []
    previous = None
    for time_at, level in points:
        time_at = grid(time_at)
        if previous is not None and time_at > 0:
            text.append(f"{time_at:.4e} {previous}")
            text.append(f"{time_at + EDGE:.4e} {level}")
        else:
            text.append(f"{time_at:.4e} {level}")
        previous = level
    return "pwl(" + " ".join(text) + ")"


def release_text(release_at, length=RELEASE):
    """PWL text of a gain that falls from 1 to 0 along a raised cosine from release_at over length."""
    points = []
    for index in range(RELEASE_POINTS):
        share = index / (RELEASE_POINTS - 1)
        points.append(f"{grid(release_at + share * length):.4e} {0.5 * (1 + math.cos(math.pi * share)):.6f}")
    return "pwl(0 1 " + " ".join(points) + ")"


def sources(settings, end, bands, mode, pd_en_at, vctrl_drive=None, hold=None, quiet=0.0, logic_driven=False):
    """Supplies, reference and control inputs, each through 50 ohm with 20 ps edges.

    bands is a list of (time, code) steps, vctrl_drive an optional list of (time, volts) steps, and hold
    an optional (volts, release time) pair that holds the control through HOLD_OHMS until its release.
    The reference's first edge comes a quarter period after the quiet time. With logic_driven the deck
    drives mode and pd_en from its own logic, and mode and pd_en_at are not used.
    """
    period = period_of(end)
    high = grid(end["duty"] * period) - EDGE
    vdd = settings["vdd"]
    lines = [
        "vsupply vdd 0 {vdd}",
        "vline vdd_line 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {grid(quiet + period / 4):.4e} {EDGE} {EDGE} {high:.4e} {period:.4e})",
        f"rref refsrc ref {SOURCE_OHMS}",
    ]
    for bit in range(4):
        points = [(time_at, vdd if (code >> bit) & 1 else 0.0) for time_at, code in bands]
        lines.append(f"vband{bit} bandsrc{bit} 0 {stepped(points)}")
        lines.append(f"rband{bit} bandsrc{bit} band{bit} {SOURCE_OHMS}")
    if not logic_driven:
        lines.append(f"vmode modesrc 0 {vdd if mode else 0.0}")
        lines.append(f"rmode modesrc mode {SOURCE_OHMS}")
        if pd_en_at is None:
            lines.append("vpden pd_en 0 0")
        else:
            lines.append(f"vpden pdensrc 0 {stepped([(0, 0.0), (pd_en_at, vdd)])}")
            lines.append(f"rpden pdensrc pd_en {SOURCE_OHMS}")
    lines.append("vpmid preset_mid 0 0")
    lines.append("vpfast preset_fast 0 0")
    if vctrl_drive is not None:
        lines.append(f"vctrlsrc ctrlsrc 0 {stepped(vctrl_drive)}")
        lines.append("rctrl ctrlsrc vctrl 10")
    if hold is not None:
        # The hold's conductance falls smoothly to zero, so after the release no source touches vctrl and
        # the pump alone drives the loop capacitor.
        level, release_at = hold
        lines.append(f"vholdsrc holdsrc 0 {level:.5f}")
        lines.append(f"vholdgain holdgain 0 {release_text(release_at)}")
        lines.append(f"bhold holdsrc vctrl i={{v(holdsrc,vctrl)*v(holdgain)/{HOLD_OHMS}}}")
    lines += interpolator.code_sources(interpolator.TOP_CODE, vdd)
    lines.append("xtop ref band0 band1 band2 band3 pd_en mode preset_mid preset_fast vctrl clk_out clk_logic "
                 f"word0 word1 word2 word3 word4 word5 early {' '.join(interpolator.CODE_PORTS)} clk_retime "
                 "outside vdd vdd_line 0 dll_top")
    return "\n".join(lines) + "\n"


def saved_vectors(probes):
    """Vectors that a deck of the top keeps and writes, the probes' voltages and the two supply currents."""
    return [f"v({name})" for name in probes] + ["i(vsupply)", "i(vline)"]


def deck(title, settings, body, stop, circuits, probes, initial, step, charge=None):
    tolerance = f".options chgtol={charge}\n" if charge else ""
    return (f"* {title}\n" + spice.header_lines(settings) + circuits + body + initial
            + ".options method=trap\n" + tolerance
            # The operating point of the whole top does not converge (gmin and source stepping fail), so
            # every run starts from uic with the supplies up and the control node preset by .ic.
            + "\n".join(spice.transient_lines(f"tran 1p {stop:.4e} 0 {step:.2e} uic", saved_vectors(probes)))
            + "\n")


def paused_deck(title, settings, body, circuits, probes, initial, charge=None):
    """Deck of a run that the bench drives through ngspice's pipe, with no analysis in its control block."""
    saves = " ".join(saved_vectors(probes))
    tolerance = f".options chgtol={charge}\n" if charge else ""
    return (f"* {title}\n" + spice.header_lines(settings) + circuits + body + initial
            + ".options method=trap\n" + tolerance
            + f".save {saves}\n"
            + ".control\nset noaskquit\nset wr_singlescale\nset wr_vecnames\n.endc\n.end\n")


def run_with_checks(text, folder, name, analysis, halts, check, vectors, level=None, long_run=False):
    """One transient halted at each time of halts, which ends at the first halt where check(time) is true.

    analysis is the tran command. At each halt ngspice writes the vectors to check.txt, and check reads them.
    A halt is a `stop when time > t` condition, and resume carries on from the same state. ngspice sets a
    breakpoint at t, which adds time points unless t is a breakpoint of a source already, so each halt must
    lie on a source's corner. Then every time point is the one an uninterrupted run takes. Returns the CPU
    seconds of the run and the halt time at which it ended, or None where it ran to its stop.
    """
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    saves = " ".join(vectors)
    waves = "waves.txt"
    for old in [folder / waves, folder / "check.txt", *folder.glob("halt*.done")]:
        old.unlink(missing_ok=True)
    if level is None:
        level = spice.current_priority()
    with spice.processor_slot(level, f"{folder.name}/{name}", long_run), open(log_path, "w") as handle:
        run = spice.PipeRun(folder, f"{name}.sp", handle, name, log_path)
        ended = None
        try:
            for index, halt in enumerate(list(halts) + [None]):
                # A delete before the first tran would drop the deck's .save too, and ngspice would keep every vector.
                if index > 0:
                    run.send("delete all")
                if halt is not None:
                    run.send(f"stop when time > {halt:.9e}")
                run.send(analysis if index == 0 else "resume")
                target = "check.txt" if halt is not None else waves
                done = folder / f"halt{index}.done"
                run.send(f"wrdata {target} {saves}", f"shell touch {done.name}")
                run.wait_for(done, f"halt {index}")
                if halt is None:
                    break
                if check(halt):
                    ended = halt
                    (folder / "check.txt").replace(folder / waves)
                    break
            run.send(f"echo {spice.DONE_MARK}")
            cpu = run.finish()
        except BaseException:
            run.stop()
            raise
    spice.check_log(name, log_path, run.returncode, cpu)
    return cpu, ended


def simulate(title, settings, body, stop, circuits, probes, initial, folder, name, step=LOOP_STEP,
             retry=RETRY_STEP, priority=LATER, level=None, charge=None, checks=None, long_run=False):
    """One transient, tried again at smaller steps where ngspice stops on a time step that became too small.

    The whole top at a 3 ps step stopped this way with the reference node named, and a smaller step cured it.
    The tries after the first take retry and then RETRY_STEP, each only where it is smaller than the step
    before it, so a run that starts at 3 ps tries 2 ps and then 1 ps. checks, a pair of halt times and a
    check, runs the transient in parts (run_with_checks), and then the result is the CPU seconds and the halt
    time at which the run ended. long_run marks a run of many CPU minutes, which leaves the last processor
    slots to the others.
    """
    if not isinstance(circuits, str):
        circuits = circuit_text(circuits)
    retries = []
    for size in (retry, RETRY_STEP):
        if size < (retries[-1] if retries else step):
            retries.append(size)
    spent = 0.0
    with RUN_SLOTS.take(priority):
        for attempt, size in enumerate([step] + retries):
            label = name if attempt == 0 else f"{name}_retry" if attempt == 1 else f"{name}_retry{attempt}"
            try:
                if checks is not None:
                    text = paused_deck(title, settings, body, circuits, probes, initial, charge)
                    analysis = f"tran 1p {stop:.4e} 0 {size:.2e} uic"
                    vectors = saved_vectors(probes)
                    seconds, ended = run_with_checks(text, folder, label, analysis, checks[0], checks[1], vectors,
                                                     level, long_run)
                    return spent + seconds, ended
                text = deck(title, settings, body, stop, circuits, probes, initial, size, charge)
                return spent + spice.run_timed(text, folder, label, level, long_run)[1]
            except spice.SimulationError as error:
                if "timestep too small" not in str(error) or attempt == len(retries):
                    raise
                # The stopped try counts in the bench's CPU time too.
                spent += error.cpu_seconds
                log(f"{name} in {Path(folder).name} stopped on its time step, trying again at "
                    f"{retries[attempt] * 1e12:g} ps")


def read_waves(folder, probes, stop):
    names = saved_vectors(probes)
    return measure.read_wrdata(Path(folder) / "waves.txt", names, stop=stop)


# Line characterisation at this corner

def line_delays(settings, end, segments, behavioural, tag):
    """Line delay in each (band, control) segment of one transient, the top running with its PFD off."""
    period = period_of(end)
    hold = 4 * period
    bands = [(index * hold, band) for index, (band, _) in enumerate(segments)]
    levels = [(index * hold, level) for index, (_, level) in enumerate(segments)]
    stop = hold * len(segments)
    # A 50 % reference here: at the slow corner a slow band swallows the 400 ps pulse of a 40 % duty
    # reference at 1.0 GHz, and the delay of a band does not depend on the duty.
    body = sources(settings, {**end, "duty": 0.5}, bands, 0, None, vctrl_drive=levels)
    folder = spice.work_folder(f"line_{end['name']}_{tag}", settings.get("name"))
    probes = [f"xtop.tap{k}" for k in range(9)] + ["xtop.vbn"]
    cpu = simulate(f"line delay {tag}", settings, body, stop, behavioural, probes, "", folder, "line")
    waves = read_waves(folder, probes, stop)
    time_axis = waves["time"]
    half = settings["vdd"] / 2
    edges = [measure.edge_times(time_axis, waves[f"v(xtop.tap{k})"], half) for k in range(9)]
    delays, bias = [], []
    for index, (band, level) in enumerate(segments):
        # launches that travel the whole line inside one segment
        begin, finish = index * hold + 0.8 * period, (index + 1) * hold - 1.8 * period
        launches = edges[0][(edges[0] > begin) & (edges[0] < finish)]
        if len(launches) == 0:
            raise measure.MeasurementError(f"no tap 0 edge in band {band} at {level:.3f} V")
        total = [delay for _, delay in launch_delays(edges, begin, finish)]
        if len(total) < len(launches):
            raise measure.MeasurementError(f"a launch did not cross the line in band {band} at {level:.3f} V")
        delays.append(float(np.mean(total)))
        inside = (time_axis > begin) & (time_axis < finish)
        bias.append(float(np.mean(waves["v(xtop.vbn)"][inside])))
    return np.array(delays), np.array(bias), cpu


def choose_start(settings, end, behavioural):
    """Band nearest one period at mid-window, and the control that starts the line at its share of it.

    The delay at mid-window is close to linear in the band code, so bands 0 and 15 give a first estimate,
    and a sweep around mid-window of that band and, where needed, its neighbour settles the choice.
    """
    low, high = window(settings)
    middle = 0.5 * (low + high)
    period = period_of(end)
    target = end["start"] * period

    delays, _, cpu = line_delays(settings, end, [(0, middle), (15, middle)], behavioural, "ends")
    log(f"{end['name']}: bands 0 and 15 at mid-window {delays[0] * 1e12:.1f} and {delays[1] * 1e12:.1f} ps")
    estimate = int(np.clip(np.rint(15 * (period - delays[0]) / (delays[1] - delays[0])), 0, 15))

    levels = [middle - 0.08, middle, middle + 0.08]
    sweeps, biases = {}, {}
    band = estimate
    while band not in sweeps:
        swept, bias, seconds = line_delays(settings, end, [(band, level) for level in levels], behavioural,
                                           f"sweep{band}")
        cpu += seconds
        sweeps[band] = swept
        biases[band] = bias
        log(f"{end['name']}: band {band} from {swept.min() * 1e12:.1f} to {swept.max() * 1e12:.1f} ps, "
            f"{swept[1] * 1e12:.1f} ps at mid-window")
        # step to the neighbour while it is nearer one period at mid-window
        step = 1 if swept[1] < period else -1
        neighbour = band + step
        if 0 <= neighbour <= 15 and neighbour not in sweeps:
            slope = (delays[1] - delays[0]) / 15
            if abs(swept[1] + step * slope - period) < abs(swept[1] - period):
                band = neighbour
    band = min(sweeps, key=lambda code: abs(sweeps[code][1] - period))
    sweep = {"band": band, "vctrl": np.array(levels), "delay": sweeps[band], "vbn": biases[band]}
    start = control_for(sweep, end["start"] * period, end["name"])
    log(f"{end['name']}: band {band}, control {start:.4f} V for a line of {target * 1e12:.1f} ps")
    return sweep, start, cpu


def control_for(sweep, target, name):
    """Control voltage at which the swept line delay equals the target."""
    order = np.argsort(sweep["delay"])
    if not sweep["delay"].min() <= target <= sweep["delay"].max():
        raise measure.MeasurementError(
            f"{name}: band {sweep['band']} spans {sweep['delay'].min() * 1e12:.0f} to "
            f"{sweep['delay'].max() * 1e12:.0f} ps around mid-window and cannot start at {target * 1e12:.0f} ps")
    return float(np.interp(target, sweep["delay"][order], sweep["vctrl"][order]))


# Whole loop

def one_period_word(bits):
    """Taps 1, 2, 6, 7 read 0, 0, 1, 1 and taps 3, 5 do not read 1, 0."""
    tap1, tap2, tap3, tap5, tap6, tap7 = bits
    return tap1 == 0 and tap2 == 0 and tap6 == 1 and tap7 == 1 and not (tap3 == 1 and tap5 == 0)


def select_mode(bits, early):
    """Mask mode from the word with tap 8: short (0) when tap 8 is already high at tap 0's edge."""
    if not one_period_word(bits):
        log(f"word {bits} does not read one period before enable, mode taken from tap 8 alone")
    return 0 if early else 1


def run_loop(settings, end, behavioural, band, vctrl_start, mode, cycles, tag):
    """One closed-loop transient from a band and control voltage, the PFD enabled after a few cycles."""
    period = period_of(end)
    enable_at = grid(period / 4) + ENABLE_CYCLES * period
    stop = enable_at + cycles * period
    body = sources(settings, end, [(0, band)], mode, enable_at)
    initial = f".ic v(vctrl)={vctrl_start:.5f}\n"
    folder = spice.work_folder(f"{tag}_{end['name']}", settings.get("name"))
    cpu = simulate(f"{tag} at {end['name']}", settings, body, stop, behavioural, PROBES, initial, folder, "loop",
                   long_run=True)
    waves = read_waves(folder, PROBES, stop)
    return waves, enable_at, stop, cpu


def run_in_selected_mode(settings, end, behavioural, band, vctrl_start, cycles, tag):
    """Runs with the mode of the planned start, and again if the word before enable selects the other."""
    mode = 0 if end["start"] < 1.0 else 1
    waves, enable_at, stop, cpu = run_loop(settings, end, behavioural, band, vctrl_start, mode, cycles, tag)
    bits, early = word_before_enable(settings, end, waves, enable_at)
    selected = select_mode(bits, early)
    if selected != mode:
        log(f"{end['name']}: {tag} word {bits} with tap 8 at {early} selects mode {selected}, running again")
        mode = selected
        waves, enable_at, stop, more = run_loop(settings, end, behavioural, band, vctrl_start, mode, cycles, tag)
        cpu += more
    return waves, enable_at, stop, cpu, mode


def sample_bits(waves, time_axis, moment, half):
    index = min(np.searchsorted(time_axis, moment), len(time_axis) - 1)
    bits = [int(waves[f"v(word{k})"][index] > half) for k in range(6)]
    return bits, int(waves["v(early)"][index] > half)


def word_before_enable(settings, end, waves, enable_at):
    """Word and tap 8 latched at the last tap 0 edge before enable, read half a period later."""
    period = period_of(end)
    half = settings["vdd"] / 2
    tap0 = measure.edge_times(waves["time"], waves["v(xtop.tap0)"], half)
    before = tap0[tap0 < enable_at - period / 2]
    if len(before) == 0:
        raise measure.MeasurementError(f"{end['name']}: no tap 0 edge before enable")
    return sample_bits(waves, waves["time"], before[-1] + period / 2, half)


def edges(settings, waves):
    half = settings["vdd"] / 2
    time_axis = waves["time"]
    return {name: measure.edge_times(time_axis, waves[f"v({probe})"], half)
            for name, probe in (("tap0", "xtop.tap0"), ("tap7", "xtop.tap7"), ("tap8", "xtop.tap8"),
                                ("out", "clk_out"))}


def supply_power(settings, waves, start):
    time_axis = waves["time"]
    mask = time_axis > start
    current = -(waves["i(vsupply)"][mask] + waves["i(vline)"][mask])
    span = time_axis[mask][-1] - time_axis[mask][0]
    return float(np.trapezoid(current * settings["vdd"], time_axis[mask]) / span)


def analyse_settling(settings, end, waves, enable_at, stop):
    """Lock over the last 20 reference cycles, static phase error and the settling of the phase error."""
    period = period_of(end)
    half = settings["vdd"] / 2
    time_axis = waves["time"]
    found = edges(settings, waves)
    tap0, tap7 = found["tap0"], found["tap7"]

    # Phase error per cycle after enable
    errors = measure.phase_errors(tap0, found["tap8"][found["tap8"] > enable_at])
    if len(errors) < LOCK_WINDOW + 10:
        raise measure.MeasurementError(f"{end['name']}: only {len(errors)} phase comparisons after enable")

    # Last window of reference cycles
    window_start = stop - LOCK_WINDOW * period - period / 2
    launches = tap0[(tap0 > window_start) & (tap0 < stop - period)]
    counts = measure.cycles_per_reference(found["out"], launches)
    words = [sample_bits(waves, time_axis, launch + period / 2, half)[0] for launch in launches]
    word_ok = all(one_period_word(bits) for bits in words)
    movement = measure.window_movement(errors, LOCK_WINDOW)
    spe_window = measure.static_phase_error(errors, LOCK_WINDOW)
    spe, spe_first = settled_error(errors, end["name"])
    locked = bool(word_ok and len(counts) >= LOCK_WINDOW - 2 and np.all(counts == 4)
                  and movement < MOVEMENT_LIMIT_PS * 1e-12 and np.isfinite(spe))

    # Settling of the phase error
    gain, amplitude, first = decay_fit(errors, end["name"])

    # Closing spacing, tap 7 to the next tap 0, against an eighth of a period
    closing = [tap0[tap0 > launch][0] - launch - period / 8
               for launch in tap7[(tap7 > window_start) & (tap7 < stop - period)]]
    mask = time_axis > window_start
    periods = measure.divided_periods(time_axis[mask], waves["v(clk_out)"][mask], half)
    return {
        "locked": locked, "word_ok": word_ok, "counts": counts, "movement": movement, "spe": spe,
        "spe_window": spe_window, "spe_first": spe_first, "gain": gain, "amplitude": amplitude, "first": first,
        "closing_error": float(np.mean(closing)), "errors": errors, "power": supply_power(settings, waves, window_start),
        "period_pp": measure.peak_to_peak(periods["all"]), "vctrl_end": float(waves["v(vctrl)"][-1]),
    }


# Two-run form: line runs and the short line

def hold_of(period, periods):
    """Hold of one segment in a line run, the bias settling and some reference periods."""
    return grid(BIAS_SETTLE + periods * period + 100e-12)


def line_run(settings, period, segments, circuits, parameters, folder_name, title, periods=1.5, priority=LATER,
             step=LOOP_STEP, retry=RETRY_STEP):
    """Delay, tap 4 rise time and bias of the line in each (band, control) segment of one transient, PFD off.

    The reference runs at 50 % duty, where no band swallows its pulse.
    """
    hold = hold_of(period, periods)
    end = {"name": folder_name, "freq": 1.0 / period, "duty": 0.5}
    # The first segment starts LINE_LEAD early, because the bias comes up from uic more slowly than it
    # follows a control step.
    bands = [(LINE_LEAD + index * hold if index else 0, band) for index, (band, _) in enumerate(segments)]
    levels = [(LINE_LEAD + index * hold if index else 0, level) for index, (_, level) in enumerate(segments)]
    stop = LINE_LEAD + hold * len(segments)
    body = parameters + sources(settings, end, bands, 0, None, vctrl_drive=levels)
    folder = spice.work_folder(folder_name, settings.get("name"))
    cpu = simulate(title, settings, body, stop, circuits, LINE_PROBES, "", folder, "line", step=step, retry=retry,
                   priority=priority)
    waves = read_waves(folder, LINE_PROBES, stop)
    time_axis = waves["time"]
    vdd = settings["vdd"]
    edges = [measure.edge_times(time_axis, waves[f"v(xtop.tap{k})"], vdd / 2) for k in range(9)]
    results = []
    for index, (band, level) in enumerate(segments):
        # Each stage's delay from the last rising edge at its output in the segment back to the edge at
        # its input, which must come after the bias has settled. A band step slows the edges in flight,
        # so the hold leaves room for one more period than the line needs in steady state.
        begin, finish = LINE_LEAD + index * hold + BIAS_SETTLE, LINE_LEAD + (index + 1) * hold
        stages = []
        fourth = None
        for k in range(1, 9):
            outputs = edges[k][edges[k] < finish]
            inputs = edges[k - 1][edges[k - 1] < outputs[-1]] if len(outputs) else []
            if len(inputs) == 0 or inputs[-1] < begin:
                raise measure.MeasurementError(f"{title}: no edge pair at tap {k} inside the segment of band "
                                               f"{band} at {level:.3f} V")
            stages.append(outputs[-1] - inputs[-1])
            if k == 4:
                fourth = outputs[-1]
        inside = (time_axis >= begin) & (time_axis <= finish)
        results.append({
            "band": band, "vctrl": level, "delay": float(np.sum(stages)),
            "rise": measure.rise_time(time_axis, waves["v(xtop.tap4)"], fourth, vdd),
            "vbn": float(np.mean(waves["v(xtop.vbn)"][inside])),
            "vbp": float(np.mean(waves["v(xtop.vbp)"][inside])),
        })
    return results, cpu


def as_sweep(points):
    """Segments of one band as arrays in rising control order."""
    points = sorted(points, key=lambda point: point["vctrl"])
    sweep = {key: np.array([point[key] for point in points]) for key in ("vctrl", "delay", "rise", "vbn", "vbp")}
    sweep["band"] = points[0]["band"]
    return sweep


def at_delay(sweep, target, name):
    """Control, vbn and vbp at which the swept line delay equals the target."""
    vctrl = control_for(sweep, target, name)
    order = np.argsort(sweep["vctrl"])
    return {"vctrl": vctrl, "vbn": float(np.interp(vctrl, sweep["vctrl"][order], sweep["vbn"][order])),
            "vbp": float(np.interp(vctrl, sweep["vctrl"][order], sweep["vbp"][order]))}


def short_line_sweep(settings, end, params):
    """Band nearest one period at mid-window, its sweep and its lock point, from the model's short line.

    The sweep holds three neighbouring control points of the model inside the window, the quarter, middle
    and three quarters of it where they span every start of the end's runs, or else the three points at
    the window end that the starts need. At each it takes the short line's delay, tap 1 rise time and bias.
    """
    period = period_of(end)
    points = params.notes.get("line_points") or {}
    measured = params.notes.get("measured_bands") or []
    controls = np.asarray(params.controls)
    low, high = window(settings)
    inside = [index for index, level in enumerate(controls) if low - 1e-9 <= level <= high + 1e-9]
    middle = int(np.argmin(np.abs(controls - settings["vdd"] / 2)))
    if len(inside) < 3 or middle not in inside[1:-1]:
        raise measure.MeasurementError(f"{end['name']}: the model's control points hold no three levels inside "
                                       f"the window around mid-window")
    if not measured:
        raise measure.MeasurementError(f"{end['name']}: the model's short line names no measured bands")
    band = min(measured, key=lambda code: abs(params.delays[code, middle] - period))

    # Three points that span every start
    sign = 1 if end["start"] > 1 else -1
    targets = [period, end["start"] * period, (1 + sign * TEN_OFFSET_SHARE) * period]
    centre = middle
    for _ in range(len(inside)):
        spanned = params.delays[band, [centre - 1, centre, centre + 1]]
        if max(targets) > spanned.max() and centre - 1 > inside[0]:
            centre -= 1
        elif min(targets) < spanned.min() and centre + 1 < inside[-1]:
            centre += 1
        else:
            break
    indices = [centre - 1, centre, centre + 1]
    if centre != middle:
        log(f"{end['name']}: band {band} spans one period and the starts only toward the window end, so its sweep "
            f"runs from {controls[indices[0]]:.3f} to {controls[indices[-1]]:.3f} V")
    missing = [float(controls[index]) for index in indices if (band, float(controls[index])) not in points]
    if missing:
        raise measure.MeasurementError(f"{end['name']}: the model's short line has no rise time or bias of band "
                                       f"{band} at {', '.join(f'{level:.3f}' for level in missing)} V")
    sweep = {"band": band, "vctrl": controls[indices].astype(float), "delay": params.delays[band, indices].astype(float)}
    for key in ("rise", "vbn", "vbp"):
        sweep[key] = np.array([points[(band, float(controls[index]))][key] for index in indices])
    lock = at_delay(sweep, period, end["name"])
    log(f"{end['name']}: short line band {band} from {sweep['delay'].min() * 1e12:.1f} to "
        f"{sweep['delay'].max() * 1e12:.1f} ps over {sweep['vctrl'][0]:.3f} to {sweep['vctrl'][-1]:.3f} V, one "
        f"period at {lock['vctrl']:.4f} V (vbn {lock['vbn']:.4f} V, vbp {lock['vbp']:.4f} V)")
    return sweep, lock


# Two-run form: behavioural line fit

def smooth_parameters(fit):
    return ".param " + " ".join(f"smooth_{key}={value:.8g}" for key, value in fit.items()) + "\n"


def fit_line(settings, end, sweep, cost):
    """Smooth behavioural line fitted to the short line's sweep of one band, checked in the settling top.

    The pull-down current follows exp of a quadratic in vbn and the pull-up current exp of a quadratic in
    vdd - vbp, each through the three swept points, so the currents stand in the ratio of the short
    line's speeds. The current scale and the mid-node capacitance then set the line delay and the tap
    rise time (tap 4 of the behavioural line against tap 1 of the short line, whose taps carry the same
    loads), from runs of the behavioural line in the settling top.
    """
    vdd = settings["vdd"]
    speed = np.log(1.0 / sweep["delay"])
    n_ref, p_ref = float(sweep["vbn"][1]), float(vdd - sweep["vbp"][1])
    n2, n1, n0 = np.polyfit(sweep["vbn"] - n_ref, speed, 2)
    p2, p1, p0 = np.polyfit(vdd - sweep["vbp"] - p_ref, speed, 2)
    fit = {"n0": n0, "n1": n1, "n2": n2, "nref": n_ref, "p0": p0, "p1": p1, "p2": p2, "pref": p_ref,
           "width": 0.05, "rail": 0.05, "cmid": 9.6e-15, "cout": 10e-15}
    # First guess, sixteen half stages each slewing half the supply on 11.1 fF. The fits of both ends at
    # tt, ss and ff ended between 10.6 and 11.3 fF, with the mid node between 8.9 and 10.2 fF. With 11.0 fF
    # the first runs of the CI run at commit f0109c1 read every delay 0.48 to 1.35 % long at tt, ss, ff and
    # ss_wire, and the delay falls as the current scale rises, so three of eight ends took a second run.
    fit["q"] = 16 * 11.1e-15 * vdd / 2
    segments = [(sweep["band"], level) for level in sweep["vctrl"]]
    circuits = settling_text()
    # The fit runs simulate the settling top, so they take the settling run's step.
    step = settling_step(settings)
    for attempt in range(1, FIT_RUNS + 1):
        points, seconds = line_run(settings, period_of(end), segments, circuits, smooth_parameters(fit),
                                   f"loop_fit_{end['name']}_{attempt}",
                                   f"behavioural line, fit {attempt} at {end['name']}", priority=FIRST, step=step,
                                   retry=SETTLING_RETRY)
        cost[f"fit_{end['name']}_{attempt}"] = seconds
        behavioural = as_sweep(points)
        ratio = behavioural["delay"] / sweep["delay"]
        error = float(np.max(np.abs(ratio - 1)))
        rise_ratio = float(np.mean(behavioural["rise"] / sweep["rise"]))
        log(f"{end['name']}: behavioural line fit {attempt}, delay against the short line "
            + ", ".join(f"{(value - 1) * 100:+.2f} %" for value in ratio)
            + f", tap 4 rise {np.mean(behavioural['rise']) * 1e12:.1f} ps against "
            f"{np.mean(sweep['rise']) * 1e12:.1f} ps of the short line's tap 1")
        if error < FIT_TARGET or attempt == FIT_RUNS:
            break
        # Refit on the first pass: the current scale sets the tap rise, the mid node takes the rest of the
        # delay, with the two half stages taken as equal shares. Later passes only scale the current.
        delay_ratio = float(np.mean(ratio))
        if attempt == 1:
            share = 2.0 / delay_ratio * rise_ratio - 1.0
            if share >= 0.2:
                fit["q"] *= rise_ratio
                fit["cmid"] *= share
            else:
                fit["q"] *= delay_ratio
        else:
            fit["q"] *= delay_ratio
    return fit, behavioural, error


# Two-run form: settling run

def sample_word(waves, moment, half):
    index = min(np.searchsorted(waves["time"], moment), len(waves["time"]) - 1)
    return [int(waves[f"v(word{k})"][index] > half) for k in range(6)], int(waves["v(early)"][index] > half)


def enable_time(period):
    """Rise of pd_en in a settling run, after QUIET and FILL_CYCLES launches.

    The pump's replica amplifier comes up from uic more slowly than the bias. At ss_cold its output was
    still 150 mV off when pd_en rose after the third launch, and the weak up source pulled the control
    4 mV further than the loop over the first three pairings, which raised G of the settling run from
    0.066 to 0.0975 at 1.0 GHz. It settles within 6.6 ns there (note on the settling gain at ss_cold).
    """
    return fill_enable_time(period)


def settling_step(settings):
    """Largest time step of the settling top, in the settling and fit runs."""
    return SETTLING_FAST_STEP if settings["process"] == "ff" else SETTLING_STEP


def settling_run(settings, end, sweep, fit, behavioural, cycles, cost, full=False):
    """Loop settling with the smooth line and dividers, the PFD, pump, bias and detector on transistors.

    The run lasts at most cycles reference cycles after enable, and ends at the first of its halts where
    the settling criterion is met. A full run, by hand only, lasts SETTLING_LONGEST cycles with no halt,
    and its result also holds, under "early", the figures at the first halt where a run of cycles ends.
    """
    period = period_of(end)
    start = at_delay(behavioural, end["start"] * period, end["name"])
    mode = 0 if end["start"] < 1.0 else 1
    enable_at = enable_time(period)
    planned = cycles
    cycles = SETTLING_LONGEST if full else cycles
    stop = enable_at + cycles * period + period / 2
    body = smooth_parameters(fit) + sources(settings, end, [(0, sweep["band"])], mode, enable_at, quiet=QUIET)
    initial = f".ic v(vctrl)={start['vctrl']:.5f} v(xtop.vbn)={start['vbn']:.5f} v(xtop.vbp)={start['vbp']:.5f}\n"
    folder = spice.work_folder(f"loop_settling_{end['name']}", settings.get("name"))
    counts = settling_checks(planned)
    ends = [enable_at + count * period + period / 2 for count in counts]
    halts = [reference_corner_after(period, moment, QUIET) for moment in ends]
    if full:
        log(f"{end['name']}: full settling run from band {sweep['band']} at {start['vctrl']:.4f} V (behavioural "
            f"line at {end['start']:.2f} of a period), mode {mode}, {cycles} cycles with no halt, judged as well at "
            f"the halts of a run of {planned} cycles")
    else:
        log(f"{end['name']}: settling run from band {sweep['band']} at {start['vctrl']:.4f} V "
            f"(behavioural line at {end['start']:.2f} of a period), mode {mode}, at most {cycles} cycles, "
            f"checked every {SETTLING_CHECK_EVERY} cycles from cycle {counts[0] if counts else cycles}")

    # Check at each halt
    def check(halt):
        count = counts[halts.index(halt)]
        moment = ends[halts.index(halt)]
        try:
            waves = measure.read_wrdata(Path(folder) / "check.txt", [f"v({name})" for name in SETTLING_PROBES], moment)
            result = settling_result(settings, end, waves, enable_at, moment)
        except measure.MeasurementError as error:
            log(f"{end['name']}: settling run at cycle {count} not judged ({error})")
            return False
        log(f"{end['name']}: settling run at cycle {count}, movement {result['movement'] * 1e12:.2f} ps over the "
            f"last {LOCK_WINDOW} cycles, word {'one period' if result['word_ok'] else 'not one period'}, "
            f"{'settled' if result['settled'] else 'running on'}")
        return result["settled"]

    step = settling_step(settings)
    seconds, ended = simulate(f"settling run at {end['name']}", settings, body, stop, settling_text(),
                              SETTLING_PROBES, initial, folder, f"settling_{cycles}", step=step,
                              retry=SETTLING_RETRY, priority=FIRST, checks=([] if full else halts, check))
    run = cycles if ended is None else counts[halts.index(ended)]
    cost[f"settling_{end['name']}_{run}"] = seconds
    moment = stop if ended is None else ends[halts.index(ended)]
    waves = read_waves(folder, SETTLING_PROBES, moment)
    result = settling_result(settings, end, waves, enable_at, moment)
    log(f"{end['name']}: settling run {'settled' if result['settled'] else 'did not settle'} in {run} of at most "
        f"{cycles} cycles, word {'one period' if result['word_ok'] else 'not one period'} over the last "
        f"{LOCK_WINDOW} cycles, movement {result['movement'] * 1e12:.2f} ps, static phase error "
        f"{result['spe'] * 1e12:.3f} ps at the decay's asymptote (fit from pairing {result['spe_first']}) and "
        f"{result['spe_window'] * 1e12:.3f} ps over the last {LOCK_WINDOW} cycles, G {result['gain']:.4f}, "
        f"vctrl {result['vctrl_end']:.4f} V")
    log(f"{end['name']}: settling run phase errors " + " ".join(f"{value * 1e12:+.3f}" for value in result["errors"])
        + " ps")
    result.update(cycles=run, planned=cycles)
    if full:
        result["early"] = early_end(settings, end, waves, enable_at, counts, ends)
    return result


def early_end(settings, end, waves, enable_at, counts, moments):
    """Figures of a full settling run at the first of the halts where a shorter run would have ended."""
    for count, moment in zip(counts, moments):
        result = settling_result(settings, end, waves, enable_at, moment)
        if result["settled"]:
            log(f"{end['name']}: a run halted as under signoff ends at cycle {count}, static phase error "
                f"{result['spe'] * 1e12:.3f} ps at the asymptote and {result['spe_window'] * 1e12:.3f} ps over the "
                f"last {LOCK_WINDOW} cycles, movement {result['movement'] * 1e12:.2f} ps")
            return {"cycles": count, "spe": result["spe"], "spe_window": result["spe_window"]}
    log(f"{end['name']}: a run halted as under signoff settles at none of its halts")
    return {"cycles": 0, "spe": float("nan"), "spe_window": float("nan")}


def settling_checks(cycles):
    """Cycle counts after enable at which a settling run of cycles halts for a check of its settling."""
    first = max(LOCK_WINDOW + 10, math.ceil(SETTLING_CHECK_FROM * cycles))
    return list(range(first, cycles, SETTLING_CHECK_EVERY))


def reference_corner_after(period, moment, quiet=0.0):
    """First start of a reference rise at or after moment, a corner of the reference source of sources().

    The time is built from the delay and period as the deck prints them, so it falls on ngspice's own
    breakpoint of the source.
    """
    delay, printed = float(f"{grid(quiet + period / 4):.4e}"), float(f"{period:.4e}")
    return delay + max(math.ceil((moment - delay) / printed - 1e-9), 0) * printed


def settling_result(settings, end, waves, enable_at, stop):
    """Settling criterion, static phase error and decay of a settling run's waves up to stop.

    The run has settled when the one-period word holds over the last LOCK_WINDOW cycles, the phase error
    moved by less than MOVEMENT_LIMIT_PS over them, and the decay gives a G.
    """
    period = period_of(end)
    half = settings["vdd"] / 2
    # Waves of a run that halted after stop end where a run of that length ends
    kept = waves["time"] <= stop + 1e-15
    waves = {name: values[kept] for name, values in waves.items()}
    tap0 = measure.edge_times(waves["time"], waves["v(xtop.tap0)"], half)
    tap8 = measure.edge_times(waves["time"], waves["v(xtop.tap8)"], half)
    errors = measure.phase_errors(tap0, tap8[tap8 > enable_at])
    if len(errors) < LOCK_WINDOW + 10:
        raise measure.MeasurementError(f"{end['name']}: only {len(errors)} phase comparisons in the settling run")
    launches = tap0[(tap0 > stop - LOCK_WINDOW * period - period / 2) & (tap0 < stop - period / 2)]
    words = [sample_word(waves, launch + period / 2, half)[0] for launch in launches]
    word_ok = len(words) >= LOCK_WINDOW - 1 and all(one_period_word(bits) for bits in words)
    movement = measure.window_movement(errors, LOCK_WINDOW)
    spe_window = measure.static_phase_error(errors, LOCK_WINDOW)
    spe, spe_first = settled_error(errors, end["name"])
    gain, amplitude, first = decay_fit(errors, end["name"])
    settled = bool(word_ok and movement < MOVEMENT_LIMIT_PS * 1e-12 and np.isfinite(gain) and np.isfinite(spe))
    return {"settled": settled, "word_ok": word_ok, "movement": movement, "spe": spe, "spe_window": spe_window,
            "spe_first": spe_first, "gain": gain, "amplitude": amplitude, "first": first, "errors": errors,
            "vctrl_end": float(waves["v(vctrl)"][-1])}


def decay_fit(errors, name):
    """G, amplitude and first cycle of the decay, fitted from the largest error after the first pairing.

    The first pairing after enable carries a start-up step common to both offset signs. At ss and
    0.75 GHz it fell from -34 to -23 ps in one cycle, which raised G of a fit that began there from 0.069
    to 0.087, and the run length set from it fell short.
    """
    later = np.asarray(errors[1:])
    try:
        decay = measure.settling(later, start=int(np.argmax(np.abs(later))))
    except measure.MeasurementError as error:
        log(f"{name}: settling fit failed ({error})")
        return float("nan"), float("nan"), 0
    return decay["gain"], decay["a"], decay["first"] + 1


def decay_asymptote(errors):
    """Error that the decay settles to, and the pairing where its fit begins.

    The errors after the first pairing are fitted to e_n = c + a r^n from the first pairing after the
    largest whose distance from the mean of the last LOCK_WINDOW errors has fallen to ASYMPTOTE_SHARE of the
    largest distance. Returns c. A series too short or not finite, a failed fit or a c that is not finite
    raises MeasurementError.
    """
    values = np.asarray(errors, dtype=float)
    if values.ndim != 1 or len(values) < LOCK_WINDOW + 10 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"{values.size} phase errors, at least {LOCK_WINDOW + 10} finite errors "
                                       f"needed for the static phase error")
    later = values[1:]
    distance = np.abs(later - later[-LOCK_WINDOW:].mean())
    largest = int(np.argmax(distance))
    if not distance[largest] > 0:
        raise measure.MeasurementError("phase errors are constant, no decay to fit")
    near = np.flatnonzero(distance[largest:] <= ASYMPTOTE_SHARE * distance[largest])
    if len(near) == 0:
        raise measure.MeasurementError(f"the errors never come within {ASYMPTOTE_SHARE:g} of their largest distance "
                                       f"from the last window's mean")
    begin = largest + int(near[0])
    decay = measure.settling(later[begin:])
    if not np.isfinite(decay["c"]):
        raise measure.MeasurementError("the static phase error of the decay fit is not a number")
    return float(decay["c"]), begin + 1


def worst_static_phase_error(values):
    """Largest magnitude of the static phase errors of the ends. One that is not a number raises."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"static phase errors {values.tolist()}, a finite one at each end needed")
    return float(np.max(np.abs(values)))


def settled_error(errors, name):
    """decay_asymptote, or NaN with the reason logged, which fails the end."""
    try:
        return decay_asymptote(errors)
    except measure.MeasurementError as error:
        log(f"{name}: no static phase error, the fit of the decay's later part failed ({error})")
        return float("nan"), 0


def settling_cycles(gain, amplitude, first):
    """Cycles after enable for a decay of slope G to leave SETTLED_LEFT by the start of the lock window.

    The decay cycles take a margin of SETTLING_MARGIN, because the tail of a run can settle more slowly
    than one exponential fitted to all of it. None where G or the amplitude cannot set a length.
    """
    amplitude = abs(amplitude)
    if not (np.isfinite(gain) and 0 < gain < 1 and np.isfinite(amplitude) and amplitude > 0):
        return None
    decay = max(math.log(SETTLED_LEFT / amplitude) / math.log(1 - gain), 0.0)
    return int(first + math.ceil(SETTLING_MARGIN * decay)) + LOCK_WINDOW + 4


# Two-run form: ten cycles on transistors

def fill_enable_time(period, fill=FILL_CYCLES, quiet=QUIET):
    """Rise of pd_en, a quarter period after launch fill - 1 leaves tap 0.

    The reference starts after the quiet time, and launches 0 to fill - 2 cross the whole line
    before pd_en rises. The time lies between the edges that the PFD pairs, and the PFD, which retimes
    pd_en on tap 4, is released by the next tap 4 edge.
    """
    return grid(quiet + period / 4 + (fill - 1) * period + period / 8 + period / 4)


def launch_time(period, launch, quiet):
    """Start of the reference rise of one launch, counted from launch 0 after the quiet time."""
    return quiet + period / 4 + launch * period


def bias_release(end):
    """Start and length of the bias hold's release in a ten-cycle run."""
    period = period_of(end)
    start = TEN_STARTS[end["name"]]
    return (grid(launch_time(period, start["release_end"] - start["release_span"], TEN_QUIET)),
            start["release_span"] * period)


def own_nodes(text, cell):
    """Nodes of one subcircuit that are not its ports, from its devices and resistors and capacitors."""
    ports, nodes, inside = [], [], False
    for line in logical_lines(text):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            ports, nodes, inside = [word.lower() for word in words[2:] if "=" not in word], [], True
        elif inside and head.startswith(".ends"):
            inside = False
        elif inside and head[0] in "nrc":
            count = 4 if head[0] == "n" else 2
            nodes += [word.lower() for word in words[1:1 + count] if word.lower() not in nodes]
    if not ports:
        raise measure.MeasurementError(f"the netlist holds no subcircuit {cell}")
    return [node for node in nodes if node not in ports and node != "0"]


def bias_and_pump_point(settings, vctrl, folder):
    """Voltages of the bias's and pump's nodes at a held control, from those two blocks alone.

    The pump's switches are off, as with pd_en low. Returns the voltages under the top's node names.
    """
    text = spice.netlist_text(["bias", "cp"])
    bias_own = [f"xbias.{node}" for node in own_nodes(text, "bias")]
    pump_own = [f"xcp.{node}" for node in own_nodes(text, "cp")]
    names = ["vbn", "vbp", "icp"] + bias_own + pump_own
    body = (f"* bias and pump at {vctrl:.5f} V\n{spice.header_lines(settings)}{spice.netlist_lines(['bias', 'cp'])}"
            f"vsupply vdd 0 {{vdd}}\nvline vdd_line 0 {{vdd}}\nvctrl vctrl 0 {vctrl:.6f}\n"
            "xbias vctrl vbn vbp icp vdd_line 0 bias\nxcp 0 vdd 0 vdd vctrl icp 0 0 vdd 0 cp\n")
    vectors = [f"v({name})" for name in names]
    deck_text = (body + f".save {' '.join(vectors)}\n.control\nop\n" + "".join(f"print {vector}\n" for vector in vectors)
                 + f"echo {spice.DONE_MARK}\n.endc\n.end\n")
    output, seconds = spice.run_timed(deck_text, folder, "point")
    values = {}
    for name in names:
        found = [line.split("=")[1] for line in output.splitlines()
                 if line.replace(" ", "").lower().startswith(f"v({name})=")]
        if len(found) != 1:
            raise measure.MeasurementError(f"bias and pump point at {vctrl:.5f} V: no value of {name}")
        values[f"xtop.{name}"] = float(found[0])
    held = ["xtop.vbn", "xtop.vbp", "xtop.icp"] + [f"xtop.{name}" for name in bias_own]
    return values, held, seconds


def bias_hold_text(values, held, end):
    """The bias nodes held through HOLD_OHMS at their point until the release, then left to the line."""
    release_at, length = bias_release(end)
    lines = [f"vbiasgain biasgain 0 {release_text(release_at, length)}"]
    for index, node in enumerate(held):
        lines.append(f"vbiashold{index} biashold{index} 0 {values[node]:.6f}")
        lines.append(f"bbiashold{index} biashold{index} {node} "
                     f"i={{v(biashold{index},{node})*v(biasgain)/{HOLD_OHMS}}}")
    return "\n".join(lines) + "\n"


def launch_delays(tap_edges, begin, finish):
    """Launch time and line delay of each launch that leaves tap 0 between begin and finish.

    Each tap's edge is the first one after the edge of the tap before it. A launch still under way at
    the end of the edges is left out.
    """
    found = []
    for launch in tap_edges[0][(tap_edges[0] > begin) & (tap_edges[0] < finish)]:
        now = launch
        for edges in tap_edges[1:]:
            later = edges[edges > now]
            if len(later) == 0:
                break
            now = later[0]
        else:
            found.append((float(launch), float(now - launch)))
    return found


def fill_movement(delays):
    """Movement of the line delay over the two cycles before enable, the spread of the last three launches."""
    delays = np.asarray(delays, dtype=float)
    if len(delays) < 3:
        raise measure.MeasurementError(f"{len(delays)} launches crossed the line before enable, 3 needed")
    if not np.all(np.isfinite(delays)):
        raise measure.MeasurementError("a line delay before enable is not a number")
    return float(np.ptp(delays[-3:]))


def lagged_decay(gain, share, tail, count):
    """Phase error over its start at pairings 0 to count - 1 after enable, for a correction spread over launches.

    The pump charge of pairing n reaches the launch that leaves tap 0 at its end only in part, a share of
    it, because vbn and vbp settle over about half a period, and the rest reaches the later launches,
    falling by the tail ratio from one to the next. So x_m = x_m-1 - G sum_k w_m-1-k x_k, with
    w_0 = share and w_j = (1 - share)(1 - tail) tail^(j - 1), and no charge before enable.
    """
    weights = [share] + [(1 - share) * (1 - tail) * tail ** (j - 1) for j in range(1, count)]
    values = [1.0]
    for later in range(1, count):
        values.append(values[-1] - gain * sum(weights[later - 1 - k] * values[k] for k in range(later)))
    return np.array(values)


def one_series_fit(errors, start):
    """G, the first launch's share, the tail ratio and the static phase error of one ten-cycle run.

    errors holds the phase errors from the first pairing after enable (n = 0), whose launch left tap 0
    before the PFD was released, and start is the phase error measured before enable. The decay
    e_n = e_s + (start - e_s) lagged_decay(G, share, tail)_n is anchored at the measured start and fitted
    over the pairings from n = 1 on by least squares from several starting points. G on the edge of its
    range, or e_s within a tenth of the errors' scale of the start, gives NaN, because no decay was found.
    """
    values = np.asarray(errors, dtype=float)
    if len(values) < 5 or not np.all(np.isfinite(values)) or not np.isfinite(start):
        raise measure.MeasurementError(f"{len(values)} phase errors and a start of {start}, at least 5 finite "
                                       f"errors and a finite start needed")
    scale = max(abs(float(start)), float(np.max(np.abs(values))))
    if not scale > 0:
        raise measure.MeasurementError("phase errors are all zero, nothing to fit")
    later = values[1:] / scale
    anchor = float(start) / scale

    def residual(parameters):
        gain, share, tail, spe = parameters
        return spe + (anchor - spe) * lagged_decay(gain, share, tail, len(values))[1:] - later

    lowest, highest = 0.002, 0.8
    bounds = ([lowest, 0.0, 0.0, -1.0], [highest, 1.0, 0.95, 1.0])
    best = None
    for gain in (0.05, 0.15, 0.3):
        for share in (0.3, 0.7):
            for tail in (0.1, 0.5):
                found = least_squares(residual, [gain, share, tail, 0.0], bounds=bounds)
                if best is None or found.cost < best.cost:
                    best = found
    gain, share, tail, spe = (float(value) for value in best.x)
    rms = math.sqrt(2 * best.cost / len(later)) * scale
    if gain <= lowest * 1.01 or gain >= highest * 0.99 or abs(spe - anchor) < 0.1:
        return {"gain": float("nan"), "share": float("nan"), "tail": float("nan"), "spe": float("nan"), "rms": rms}
    return {"gain": gain, "share": share, "tail": tail, "spe": spe * scale, "rms": rms}


def steady_decay(errors, spe, first=STEADY_FIRST):
    """Per-cycle decay of the phase error after the first pairing, the quantity the model's G gives.

    The errors from pairing first on, less the static phase error spe, fall by r a cycle, from a
    least-squares line through log |e_n - spe|, and G = 1 - r. Returns r, G and the smallest and largest
    ratio of successive errors. Errors on both sides of spe, or one on it, or an r outside 0 to 1 give NaN,
    because no steady decay was found.
    """
    values = np.asarray(errors, dtype=float)
    if values.ndim != 1 or len(values) < first + 4 or not np.all(np.isfinite(values)) or not np.isfinite(spe):
        raise measure.MeasurementError(f"{values.size} phase errors and a static phase error of {spe}, at least "
                                       f"{first + 4} finite errors and a finite static phase error needed")
    offsets = values[first:] - spe
    nothing = {"ratio": float("nan"), "gain": float("nan"), "lowest": float("nan"), "highest": float("nan")}
    if np.any(offsets == 0) or not (np.all(offsets > 0) or np.all(offsets < 0)):
        return nothing
    ratios = offsets[1:] / offsets[:-1]
    slope = np.polyfit(np.arange(len(offsets), dtype=float), np.log(np.abs(offsets)), 1)[0]
    ratio = float(np.exp(slope))
    # Errors that stay put fit a ratio within rounding of 1
    if not 0 < ratio < 1 - 1e-9:
        return {**nothing, "ratio": ratio}
    return {"ratio": ratio, "gain": 1 - ratio, "lowest": float(ratios.min()), "highest": float(ratios.max())}


def model_errors(model_gains, transistor_gains):
    """Error of each end's model G against its steady transistor decay in percent, and the largest."""
    model = np.asarray(model_gains, dtype=float)
    transistor = np.asarray(transistor_gains, dtype=float)
    if model.shape != transistor.shape or model.size == 0:
        raise measure.MeasurementError(f"{model.size} model gains and {transistor.size} transistor gains")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor)) and np.all(transistor > 0)):
        raise measure.MeasurementError(f"gains {model.tolist()} and {transistor.tolist()} are not all positive")
    errors = 100 * np.abs(model - transistor) / transistor
    return errors.tolist(), float(errors.max())


def model_start_control(params, band, delay):
    """Control at which the model's line in a band spans a delay, inside 0 V to vdd."""
    if not (np.isfinite(delay) and delay > 0):
        raise measure.MeasurementError(f"a line delay of {delay} s gives no start for the model")

    def error(vctrl):
        return math.log(params.line_delay(band, vctrl) / delay)

    if error(0.0) * error(params.vdd) > 0:
        raise measure.MeasurementError(f"the model's line in band {band} does not span {delay * 1e12:.2f} ps "
                                       f"between 0 V and {params.vdd:.3f} V")
    return brentq(error, 0.0, params.vdd, xtol=1e-9)


def model_ten_cycles(params, freq, duty, band, start_offset, fill=FILL_CYCLES, cycles=TEN_CYCLES,
                     settle=MODEL_SETTLE_CYCLES):
    """The ten-cycle run through the model's own cycle equations, from the transistor run's start offset.

    The control starts where the model's line spans one period less start_offset. fill - 1 launches pass
    with the PFD off, and pd_en rises before launch fill - 1, which releases the PFD at its tap 4 edge, as
    in the transistor run. Returns the phase errors of the pairings 0 to cycles - 1 after enable, the start
    control, the static phase error the model settles to, and the steady decay of the errors toward it.
    The line takes each pump correction through the bias shares that the model bench measured, so the
    launch of the pulse's own cycle sees the first share and the later launches the rest.
    """
    if fill < 1 or cycles < STEADY_FIRST + 4 or settle < 20:
        raise measure.MeasurementError(f"a model run of {fill} fill launches, {cycles} cycles and {settle} "
                                       f"settling cycles cannot give a steady decay")
    if not np.isfinite(start_offset):
        raise measure.MeasurementError(f"a start offset of {start_offset} gives no start for the model")
    period = 1.0 / freq
    vctrl = model_start_control(params, band, period - start_offset)
    plant = Plant(params, freq, duty, vctrl)
    plant.band = band

    # Fill with the PFD off, then enable before the last fill launch
    for _ in range(fill - 1):
        plant.step()
    plant.pd_en = 1
    errors = []
    for _ in range(cycles):
        errors.append(plant.step().phase_error)

    # Static phase error of the model
    later = [plant.step().phase_error for _ in range(settle)]
    movement = float(np.ptp(later[-20:]))
    if not movement <= MODEL_SETTLED:
        raise measure.MeasurementError(f"the model's phase error still moved {movement * 1e12:.4f} ps over its "
                                       f"last 20 of {settle} cycles")
    spe = float(later[-1])
    return {"errors": np.array(errors), "vctrl": vctrl, "spe": spe, "steady": steady_decay(errors, spe)}


def correction_ok(errors, start, sign):
    """A line started long (sign +1) reads a negative error before and after enable, and the loop pulls it
    toward zero, so the last error is smaller and on the near side of the first."""
    expected = -sign
    errors = np.asarray(errors, dtype=float)
    return bool(np.sign(start) == expected and np.sign(errors[0]) == expected
                and (errors[-1] - errors[0]) * expected < 0 and abs(errors[-1]) < abs(errors[0]))


def lock_period_spread(spacings, combiner):
    """Output period spread at lock from the eight tap spacings and the combiner delays of taps 0 to 7.

    At lock tap 8 stands for the next tap 0, so spacing 7 (tap 7 to tap 8) closes the cycle. The divided
    clock toggles on each merged pulse, so its periods are P_k = s_k + s_k+1 + c_k+2 - c_k, the even k on
    one edge and the odd k on the other. Returns the peak-to-peak of each set in s.
    """
    spacings, combiner = np.asarray(spacings, dtype=float), np.asarray(combiner, dtype=float)
    if len(spacings) != 8 or len(combiner) != 8:
        raise measure.MeasurementError(f"{len(spacings)} spacings and {len(combiner)} combiner delays, 8 each needed")
    periods = np.array([spacings[k] + spacings[(k + 1) % 8] + combiner[(k + 2) % 8] - combiner[k] for k in range(8)])
    return {"even": float(np.ptp(periods[0::2])), "odd": float(np.ptp(periods[1::2]))}


def spacing_and_combiner(taps, merged, begin, finish, label):
    """Mean tap spacings and combiner delays from taps 0 to 7 over the edges between begin and finish."""
    inside = [edges[(edges > begin) & (edges < finish)] for edges in taps]
    spacings = np.mean(measure.tap_spacings(inside), axis=0)
    combiner = []
    for k in range(8):
        delays = [merged[merged > edge][0] - edge for edge in inside[k] if np.any(merged > edge)]
        if not delays:
            raise measure.MeasurementError(f"{label}: no merged pulse follows tap {k}")
        combiner.append(float(np.mean(delays)))
    return spacings, np.array(combiner)


def ten_cycle_run(settings, end, sweep, cost, fill=None):
    """Whole top on transistors, the control held for a line off one period until pd_en rises.

    The whole top's operating point does not converge at every corner, so the run starts from uic with
    the supplies up, the control held through HOLD_OHMS at the short line's control for the end's start,
    and pd_en low. The bias and pump start at their own operating point at that control, and the bias
    nodes are held there until their release (TEN_STARTS). The reference starts after TEN_QUIET, the line
    fills for the end's fill launches, and the control's hold is released along a raised cosine as pd_en
    rises.
    """
    fill = TEN_STARTS[end["name"]]["fill"] if fill is None else fill
    period = period_of(end)
    vdd = settings["vdd"]
    half = vdd / 2
    sign = 1 if end["start"] > 1 else -1
    side = "long" if sign > 0 else "short"
    target = (1 + sign * TEN_OFFSET_SHARE) * period
    start = at_delay(sweep, target, end["name"])
    # A short line puts tap 8 ahead of tap 0, which is the short mask mode.
    mode = 0 if sign < 0 else 1
    enable_at = fill_enable_time(period, fill, TEN_QUIET)
    stop = enable_at + (TEN_CYCLES + 1) * period
    label = f"{end['name']} {side}"
    more = "" if fill == TEN_STARTS[end["name"]]["fill"] else f"_fill{fill}"
    folder = spice.work_folder(f"loop_ten_{end['name']}_{side}{more}", settings.get("name"))
    log(f"{label}: ten-cycle transistor run, control held at {start['vctrl']:.4f} V where the short line spans "
        f"{target / period:.2f} of a period, {fill} fill launches, mode {mode}")

    # Bias and pump at their point, rails preset
    # Under uic a node left out of .ic starts at 0 V when ngspice sets each capacitor's first voltage, the
    # supplies too, so a capacitor to vdd would start a whole supply off.
    point, held, point_seconds = bias_and_pump_point(settings, start["vctrl"], folder)
    release_at, length = bias_release(end)
    if not release_at + length < enable_at:
        raise measure.MeasurementError(f"{label}: the bias hold ends at {(release_at + length) * 1e9:.3f} ns, "
                                       f"after pd_en rises at {enable_at * 1e9:.3f} ns")
    log(f"{label}: bias held at {point['xtop.vbn']:.5f} V (vbn) and {point['xtop.vbp']:.5f} V (vbp), released "
        f"from {release_at * 1e9:.3f} to {(release_at + length) * 1e9:.3f} ns, pd_en at {enable_at * 1e9:.3f} ns")
    body = sources(settings, end, [(0, sweep["band"])], mode, enable_at, hold=(start["vctrl"], enable_at),
                   quiet=TEN_QUIET) + bias_hold_text(point, held, end)
    initial = (f".ic v(vctrl)={start['vctrl']:.5f} " + " ".join(f"v({node})={value:.6f}" for node, value in point.items())
               + f"\n.ic v(vdd)={vdd} v(vdd_line)={vdd}\n")
    # The ten-cycle runs are the bench's longest, so they ask for a processor slot with the chain's priority,
    # as long runs that leave the last slots to the others. The header already sets chgtol=1e-16 at the fast
    # process.
    step = TEN_STEPS[settings["process"]]
    if settings["process"] == "ff":
        retry, charge = RETRY_STEP, None
    else:
        retry, charge = TEN_RETRY, TEN_CHARGE
    seconds = simulate(f"ten cycles at {label}", settings, body, stop, [], TEN_PROBES, initial, folder, "ten",
                       step=step, retry=retry, charge=charge, long_run=True)
    cost[f"ten_{end['name']}_{side}{more}"] = seconds + point_seconds
    waves = read_waves(folder, TEN_PROBES, stop)
    time_axis = waves["time"]
    taps = [measure.edge_times(time_axis, waves[f"v(xtop.tap{k})"], half) for k in range(9)]
    out = measure.edge_times(time_axis, waves["v(clk_out)"], half)
    merged = measure.edge_times(time_axis, waves["v(xtop.xcomb.merged)"], half)

    # Line before enable
    filled = [(launch, delay) for launch, delay in launch_delays(taps, 0.0, enable_at) if launch + delay < enable_at]
    delays = [delay for _, delay in filled]
    log(f"{label}: line delay of the fill launches " + " ".join(f"{delay * 1e12:.2f}" for delay in delays) + " ps")
    movement = fill_movement(delays)
    whole = delays[-1]
    short_error = target / whole - 1
    start_offset = period - whole
    log(f"{label}: movement over the two cycles before enable {movement * 1e12:.3f} ps (limit "
        f"{FILL_MOVEMENT * 1e12:.1f} ps), whole top {whole * 1e12:.2f} ps against {target * 1e12:.2f} ps of the "
        f"short line ({short_error * 100:+.2f} %), start offset {start_offset * 1e12:+.2f} ps")

    # Cycle by cycle after enable
    errors = measure.phase_errors(taps[0], taps[8][taps[8] > enable_at])[:TEN_CYCLES]
    launches = taps[0][taps[0] > enable_at][:TEN_CYCLES + 1]
    if len(errors) < TEN_CYCLES or len(launches) < TEN_CYCLES + 1:
        raise measure.MeasurementError(f"{label}: {len(errors)} phase comparisons and {len(launches)} launches "
                                       f"after enable, {TEN_CYCLES} cycles needed")
    counts = measure.cycles_per_reference(out, launches)
    words = [sample_word(waves, launch + period / 2, half) for launch in launches[:-1]]

    # Rail detector over every reference cycle of the run
    flags = rail.flagged_cycles(time_axis, waves["v(outside)"], half, taps[0][taps[0] <= launches[-1]])
    log(f"{label}: rail detector flagged {sum(flags)} of {len(flags)} reference cycles from the first launch")
    log(f"{label}: cycle, phase error, output cycles, word (taps 1 2 3 5 6 7), tap 8 early")
    for cycle in range(TEN_CYCLES):
        bits, early = words[cycle]
        log(f"{label}: {cycle:2d} {errors[cycle] * 1e12:+8.2f} ps {counts[cycle]} "
            f"{''.join(str(bit) for bit in bits)} {early}")
    count_ok = bool(np.all(counts == 4))
    word_ok = all(one_period_word(bits) for bits, _ in words)
    sign_ok = correction_ok(errors, start_offset, sign)
    fit = one_series_fit(errors, start_offset)
    log(f"{label}: four output cycles in every cycle {count_ok}, one-period word {word_ok}, correction of the "
        f"right sign {sign_ok}, G {fit['gain']:.4f} with {fit['share']:.2f} of each correction on the next launch and "
        f"a tail ratio of {fit['tail']:.2f}, static phase error {fit['spe'] * 1e12:.2f} ps, fitted from the start "
        f"offset ({fit['rms'] * 1e12:.3f} ps rms)")

    # Fill: spacings and combiner delays with the line 3 % off one period
    fill_spacings, fill_combiner = spacing_and_combiner(taps, merged, filled[-2][0] - period / 8,
                                                        filled[-1][0] + filled[-1][1] + period / 8, label)

    # Tail: spacings, combiner delays and the period spread they give at lock, output spread, power
    # The output periods of the tail carry the phase error still left, which lands on the closing period,
    # so the spread at lock comes from the spacings and combiner delays of the line nearest lock.
    tail_start = launches[-1] - TAIL_CYCLES * period - period / 4
    spacings, combiner = spacing_and_combiner(taps, merged, tail_start, stop - period / 4, label)
    at_lock = lock_period_spread(spacings, combiner)
    mask = time_axis > tail_start
    periods = measure.divided_periods(time_axis[mask], waves["v(clk_out)"][mask], half)
    return {"sign": sign, "side": side, "errors": errors, "counts": counts, "count_ok": count_ok, "word_ok": word_ok,
            "sign_ok": sign_ok, "fit": fit, "movement": movement,
            "movement_ok": movement < FILL_MOVEMENT,
            "whole": whole, "target": target, "short_error": short_error,
            "short_ok": abs(short_error) <= SHORT_LINE_BUDGET,
            "start_offset": start_offset, "fill_delays": delays, "fill_spacings": fill_spacings,
            "fill_combiner": fill_combiner, "at_lock": at_lock, "spacings": spacings, "combiner": combiner,
            "spread_rise": measure.peak_to_peak(periods["rise"]), "spread_fall": measure.peak_to_peak(periods["fall"]),
            "power": supply_power(settings, waves, tail_start), "start": start, "rail_flags": sum(flags),
            "fill": fill}


# Model comparison

def load_model_bench():
    """The model's block measurements, or None where that module is not in the project yet."""
    try:
        return importlib.import_module("model_bench")
    except ModuleNotFoundError as error:
        if error.name != "model_bench":
            raise
        return None


def model_gains(settings, model_bench, cost):
    """Line and pump of the model at this corner, which give its G. The model bench gives the model's rows."""
    params = model_bench.measure(settings, log, gain_only=True)
    notes = getattr(params, "notes", None) or {}
    if "cpu_seconds" in notes:
        cost["model_blocks"] = float(notes["cpu_seconds"])
    for row in model_bench.lock_table(params):
        if row["vctrl"] is not None:
            log(f"model: lock point at {row['frequency'] / 1e9:.3f} GHz in band {row['band']} at "
                f"{row['vctrl']:.4f} V, G {row['gain']:.4f}, bandwidth {row['bandwidth'] / 1e6:.2f} MHz")
    return params


def slope_at(sweep, vctrl):
    """Line delay gain -dD/dvctrl (s/V) at a control, from a quadratic in log delay through the sweep."""
    curve = np.polyfit(sweep["vctrl"], np.log(sweep["delay"]), 2)
    return -float(np.polyval(np.polyder(curve), vctrl) * np.exp(np.polyval(curve, vctrl)))


def settling_chain(settings, end, sweep, lock, cost, model_gain, transistor_gain, full=False):
    """Behavioural line fit and settling run, with one longer run where the first did not settle.

    transistor_gain waits for the ten-cycle run of the same end and returns its G. full runs the settling
    run at its longest with no halt (settling_run), by hand only.
    """
    name = end["name"]
    period = period_of(end)
    fit, behavioural, error = fit_line(settings, end, sweep, cost)
    fit_ok = error <= FIT_BUDGET
    low, high = sweep["vctrl"].min(), sweep["vctrl"].max()
    log(f"{name}: fit error of the behavioural line against the short line in band {sweep['band']}, "
        f"{low:.3f} to {high:.3f} V: {error * 100:.2f} % (budget {FIT_BUDGET * 100:.0f} %)")

    # Gain of each line where it spans one period
    smooth_lock = at_delay(behavioural, period, name)["vctrl"]
    transistor_slope, smooth_slope = slope_at(sweep, lock["vctrl"]), slope_at(behavioural, smooth_lock)
    slope_error = smooth_slope / transistor_slope - 1
    log(f"{name}: line delay gain at lock, short line {transistor_slope * 1e9:.3f} ps/mV at {lock['vctrl']:.4f} V, "
        f"behavioural {smooth_slope * 1e9:.3f} ps/mV at {smooth_lock:.4f} V, {slope_error * 100:+.1f} %")

    # First run long enough for the model's G
    offset = abs(1 - end["start"]) * period
    planned = settling_cycles(model_gain, offset, 2) if model_gain is not None else None
    cycles = min(planned, SETTLING_LONGEST) if planned is not None else SETTLING_CYCLES
    if planned is not None:
        log(f"{name}: {cycles} settling cycles for G {model_gain:.4f} of the model from {offset * 1e12:.1f} ps")
    result = settling_run(settings, end, sweep, fit, behavioural, cycles, cost, full)

    # One longer run, from the slower of the settling and transistor decays
    if not result["settled"] and cycles < SETTLING_LONGEST and not full:
        transistor = transistor_gain()
        gains = [gain for gain in (result["gain"], transistor) if np.isfinite(gain) and 0 < gain < 1]
        needed = settling_cycles(min(gains), result["amplitude"], result["first"]) if gains else None
        if needed is not None and needed > cycles:
            longer = min(needed, SETTLING_LONGEST)
            log(f"{name}: the settling run needs about {needed} cycles at G {min(gains):.4f} (settling "
                f"{result['gain']:.4f}, transistor {transistor:.4f}), running {longer}")
            result = settling_run(settings, end, sweep, fit, behavioural, longer, cost)
    result.update(fit_error=error, fit_ok=fit_ok, slope_error=slope_error)
    return result


def run_all(tasks):
    """Runs the tasks in threads, and stops every ngspice run at the first failure."""
    with ThreadPoolExecutor(max_workers=len(tasks)) as pool:
        futures = {key: pool.submit(*task) for key, task in tasks.items()}
        done, _ = wait(futures.values(), return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            spice.stop_all()
            raise failed[0].exception()
        return {key: future.result() for key, future in futures.items()}


def loop_stage(settings, ends=None, full=False):
    """The specification's two runs at both reference ends, then the model comparison.

    ends replaces the reference ends in a run by hand, and full runs every settling run at its longest.
    """
    ends = ENDS if ends is None else ends
    begun = time.time()
    cost = {}
    devices = count_devices([])
    settling_devices = count_devices([], SETTLING_SWAPS)
    log(f"corner {settings['name']}, {devices} transistors in the top, {settling_devices} in the settling run")

    # Model's line and pump
    model_bench = load_model_bench()
    if model_bench is None:
        raise SystemExit("benches/model_bench.py is not in the project, and the loop bench takes its line from it")
    log("model: block measurements at this corner")
    params = model_gains(settings, model_bench, cost)

    def one_end(end):
        sweep, lock = short_line_sweep(settings, end, params)
        model_gain = float(params.gain(end["freq"], sweep["band"], lock["vctrl"]))
        with ThreadPoolExecutor(max_workers=2) as pool:
            ten = pool.submit(ten_cycle_run, settings, end, sweep, cost)

            def transistor_gain():
                return ten.result()["fit"]["gain"]

            settle = pool.submit(settling_chain, settings, end, sweep, lock, cost, model_gain, transistor_gain,
                                 full)
            done, _ = wait([settle, ten], return_when=FIRST_EXCEPTION)
            failed = [future for future in done if future.exception() is not None]
            if failed:
                spice.stop_all()
                raise failed[0].exception()
            settle, run = settle.result(), ten.result()

        # Ten-cycle run again with a longer fill where the line had not settled before enable
        if not run["movement_ok"]:
            log(f"{end['name']}: the line still moved {run['movement'] * 1e12:.3f} ps over the two cycles before "
                f"enable with {run['fill']} fill launches, so the ten-cycle run is repeated with "
                f"{run['fill'] + FILL_EXTRA}")
            run = ten_cycle_run(settings, end, sweep, cost, fill=run["fill"] + FILL_EXTRA)

        # Settling run again on the whole top's line where the short line is off by more than its budget
        if not run["short_ok"]:
            scale = run["whole"] / run["target"]
            sweep = {**sweep, "delay": sweep["delay"] * scale}
            lock = at_delay(sweep, period_of(end), end["name"])
            log(f"{end['name']}: the short line is {run['short_error'] * 100:+.2f} % off the whole top, over its "
                f"{SHORT_LINE_BUDGET * 100:.0f} % budget, so the behavioural line is fitted again to the short line "
                f"scaled by {scale:.4f}, one period at {lock['vctrl']:.4f} V, and the settling run repeated")
            extra = {}
            settle = settling_chain(settings, end, sweep, lock, extra, model_gain, lambda: run["fit"]["gain"], full)
            cost.update({f"{key}_whole_line": seconds for key, seconds in extra.items()})
        settle["line_scale"] = 1.0 if run["short_ok"] else run["whole"] / run["target"]
        return sweep, lock, model_gain, settle, run

    outcome = run_all({end["name"]: (one_end, end) for end in ends})

    # Judge each end
    judged = []
    for end in ends:
        name = end["name"]
        sweep, lock, model_gain, settle, run = outcome[name]
        ten_ok = bool(run["count_ok"] and run["word_ok"] and run["sign_ok"] and run["movement_ok"]
                      and np.isfinite(run["fit"]["gain"]))
        passed = bool(settle["settled"] and settle["fit_ok"] and ten_ok)
        if not run["movement_ok"]:
            log(f"{name}: the line still moved {run['movement'] * 1e12:.3f} ps over the two cycles before enable, so "
                f"the ten-cycle run fails")
        log(f"{name}: settling run {'passes' if settle['settled'] and settle['fit_ok'] else 'fails'}, ten-cycle run "
            f"{'passes' if ten_ok else 'fails'}, G {run['fit']['gain']:.4f} and static phase error "
            f"{run['fit']['spe'] * 1e12:.2f} ps from the ten-cycle fit")
        log(f"{name}: G of the settling run {settle['gain']:.4f} against {run['fit']['gain']:.4f} of the ten-cycle "
            f"run, {100 * (settle['gain'] / run['fit']['gain'] - 1):+.1f} %")
        # Steady decay of the ten-cycle run toward the settling run's static phase error
        try:
            run["steady"] = steady_decay(run["errors"], settle["spe"])
        except measure.MeasurementError as error:
            log(f"{name}: no steady decay of the ten-cycle run ({error})")
            run["steady"] = {"ratio": float("nan"), "gain": float("nan"), "lowest": float("nan"),
                             "highest": float("nan")}
        steady = run["steady"]
        log(f"{name}: the ten-cycle errors from pairing {STEADY_FIRST} on fall toward the settling run's static phase "
            f"error {settle['spe'] * 1e12:+.2f} ps by {steady['ratio']:.4f} a cycle (G {steady['gain']:.4f}), "
            f"each cycle by {steady['lowest']:.4f} to {steady['highest']:.4f}")
        # The ten-cycle run decays from its held control, 3 % of a period off lock, for design only
        start_gain = float(params.gain(end["freq"], sweep["band"], run["start"]["vctrl"]))
        log(f"{name}: G of the model {model_gain:.4f} at lock and {start_gain:.4f} at the ten-cycle run's held control "
            f"{run['start']['vctrl']:.4f} V")
        # The model's own run from the same start offset, with the same fill, pairings and decay
        try:
            model_run = model_ten_cycles(params, end["freq"], end["duty"], sweep["band"], run["start_offset"],
                                         fill=run["fill"])
        except measure.MeasurementError as error:
            log(f"{name}: no model run from the ten-cycle run's start offset ({error})")
            model_run = {"errors": np.full(TEN_CYCLES, np.nan), "vctrl": float("nan"), "spe": float("nan"),
                         "steady": {"ratio": float("nan"), "gain": float("nan"), "lowest": float("nan"),
                                    "highest": float("nan")}}
        log(f"{name}: model run from {run['start_offset'] * 1e12:+.2f} ps at {model_run['vctrl']:.4f} V, errors "
            + " ".join(f"{value * 1e12:+.2f}" for value in model_run["errors"])
            + f" ps, falling toward its static phase error {model_run['spe'] * 1e12:+.3f} ps by "
            f"{model_run['steady']['ratio']:.4f} a cycle (G {model_run['steady']['gain']:.4f}), each cycle by "
            f"{model_run['steady']['lowest']:.4f} to {model_run['steady']['highest']:.4f}")
        judged.append({"end": end, "sweep": sweep, "lock": lock, "settle": settle, "run": run, "ten_ok": ten_ok,
                       "passed": passed, "model_gain": model_gain, "start_gain": start_gain,
                       "model_run": model_run})

    report_two_runs(judged, cost, devices, settling_devices)
    log(f"done in {time.time() - begun:.0f} s of wall time")


def report_two_runs(ends, cost, devices, settling_devices):
    """Row figures with the run each comes from, then the design figures of each end."""
    locked = int(all(item["passed"] for item in ends))
    log("locked comes from both runs at both reference ends (settling run settled with the fit in budget, on "
        "the short line or, where that is more than 2 % off, on the short line scaled to the whole top, and "
        "ten-cycle run with a settled fill, four output cycles, the one-period word and a correction of the "
        "right sign)")
    print(f"locked = {locked}")

    try:
        worst = worst_static_phase_error([item["settle"]["spe"] for item in ends])
    except measure.MeasurementError as error:
        log(f"spe_ps cannot be given, the decay of a settling run could not be fitted to its static phase error "
            f"({error})")
    else:
        log("spe_ps comes from the settling run, the error its decay settles to from the fit of its later part, "
            "largest magnitude over the ends")
        print(f"spe_ps = {worst * 1e12:.3f}")
    log(f"spe_window_ps is the mean of the settling run's last {LOCK_WINDOW} errors, largest magnitude, for design")
    print(f"spe_window_ps = {max(abs(item['settle']['spe_window']) for item in ends) * 1e12:.3f}")

    gains = [item["settle"]["gain"] for item in ends]
    if all(np.isfinite(gain) and gain > 0 for gain in gains):
        bandwidth = max(measure.bandwidth_hz(item["settle"]["gain"], item["end"]["freq"]) for item in ends)
        log("bandwidth_mhz comes from the settling run, G fref / 2 pi, largest over the ends")
        print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    else:
        log("bandwidth_mhz cannot be given, the settling of a settling run could not be fitted")

    # The model runs the transistor run's start offset through its own cycle equations, so both decays are
    # taken from the same start, pairings and function. The fit's G trades against its share and tail.
    transistor = [item["run"]["steady"]["gain"] for item in ends]
    try:
        errors, worst = model_errors([item["model_run"]["steady"]["gain"] for item in ends], transistor)
    except measure.MeasurementError as error:
        log(f"model_error_pct cannot be given, a ten-cycle run or its model run shows no steady decay ({error})")
    else:
        for item, error in zip(ends, errors):
            fit = item["run"]["fit"]
            log(f"{item['end']['name']}: steady decay G {item['model_run']['steady']['gain']:.4f} of the model run "
                f"against {item['run']['steady']['gain']:.4f} of the ten-cycle run, {error:.1f} % (G of the model "
                f"{item['model_gain']:.4f} at lock and {item['start_gain']:.4f} at the held control, the fit of the "
                f"run reads G {fit['gain']:.4f}, first share {fit['share']:.2f}, tail {fit['tail']:.2f})")
        log("model_error_pct compares the steady per-cycle decay of the model's run from each ten-cycle run's start "
            "offset with that of the ten-cycle transistor run, both after their first pairing, largest over the "
            "ends. The model carries no delay of the correction through the bias")
        print(f"model_error_pct = {worst:.2f}")

    first = ends[0]
    frequency = first["end"]["freq"]
    log(f"power_mw comes from the last {TAIL_CYCLES} cycles of the ten-cycle transistor run at "
        f"{frequency / 1e9:.2f} GHz ({4 * frequency / 1e9:.2f} GHz out), with the interpolator running at code "
        f"{interpolator.TOP_CODE}")
    print(f"power_mw = {first['run']['power'] * 1e3:.4f}")
    print(f"devices = {devices}")
    print(f"settling_devices = {settling_devices}")
    log("rail_flagged_cycles counts the reference cycles of both ten-cycle runs in which the rail detector's "
        "output rose above vdd/2")
    print(f"rail_flagged_cycles = {sum(item['run']['rail_flags'] for item in ends)}")

    for item in ends:
        tag = item["end"]["name"]
        settle, run = item["settle"], item["run"]
        print(f"locked_{tag} = {int(item['passed'])}")
        print(f"band_{tag} = {item['sweep']['band']}")
        print(f"vctrl_lock_{tag} = {item['lock']['vctrl']:.4f}")
        print(f"fit_error_{tag}_pct = {settle['fit_error'] * 100:.3f}")
        print(f"slope_error_{tag}_pct = {settle['slope_error'] * 100:.3f}")
        print(f"settling_cycles_{tag} = {settle['cycles']}")
        print(f"settled_{tag} = {int(settle['settled'])}")
        print(f"spe_settling_{tag}_ps = {settle['spe'] * 1e12:.3f}")
        print(f"spe_window_{tag}_ps = {settle['spe_window'] * 1e12:.3f}")
        print(f"spe_fit_first_{tag} = {settle['spe_first']}")
        if "early" in settle:
            print(f"settling_cycles_early_{tag} = {settle['early']['cycles']}")
            print(f"spe_early_{tag}_ps = {settle['early']['spe'] * 1e12:.3f}")
            print(f"spe_window_early_{tag}_ps = {settle['early']['spe_window'] * 1e12:.3f}")
        print(f"movement_{tag}_ps = {settle['movement'] * 1e12:.3f}")
        print(f"gain_settling_{tag} = {settle['gain']:.4f}")
        print(f"gain_model_{tag} = {item['model_gain']:.4f}")
        print(f"gain_model_held_{tag} = {item['start_gain']:.4f}")
        print(f"gain_model_run_{tag} = {item['model_run']['steady']['gain']:.4f}")
        print(f"vctrl_model_start_{tag} = {item['model_run']['vctrl']:.4f}")
        print(f"spe_model_run_{tag}_ps = {item['model_run']['spe'] * 1e12:.3f}")
        print(f"ten_cycles_ok_{tag} = {int(item['ten_ok'])}")
        log(f"{tag}: the ten-cycle run started {run['side']}")
        print(f"fill_movement_{tag}_ps = {run['movement'] * 1e12:.3f}")
        print(f"fill_launches_{tag} = {run['fill']}")
        print(f"short_line_error_{tag}_pct = {run['short_error'] * 100:.3f}")
        print(f"short_line_scaled_{tag} = {int(not run['short_ok'])}")
        print(f"start_offset_{tag}_ps = {run['start_offset'] * 1e12:.3f}")
        print(f"gain_steady_{tag} = {run['steady']['gain']:.4f}")
        print(f"decay_ratio_{tag} = {run['steady']['ratio']:.4f}")
        print(f"gain_transistor_{tag} = {run['fit']['gain']:.4f}")
        print(f"spe_transistor_{tag}_ps = {run['fit']['spe'] * 1e12:.3f}")
        print(f"first_share_transistor_{tag} = {run['fit']['share']:.3f}")
        print(f"tail_ratio_transistor_{tag} = {run['fit']['tail']:.3f}")
        print(f"fit_rms_transistor_{tag}_ps = {run['fit']['rms'] * 1e12:.3f}")
        log(f"{tag}: fill tap spacings " + " ".join(f"{value * 1e12:.1f}" for value in run["fill_spacings"])
            + " ps, combiner delay from taps 0 to 7 " + " ".join(f"{value * 1e12:.1f}" for value in run["fill_combiner"])
            + f" ps, line {1 - run['start_offset'] / period_of(item['end']):.3f} of a period")
        log(f"{tag}: tail tap spacings " + " ".join(f"{value * 1e12:.1f}" for value in run["spacings"])
            + " ps, combiner delay " + " ".join(f"{value * 1e12:.1f}" for value in run["combiner"])
            + f" ps, output period spread at lock from them {run['at_lock']['even'] * 1e12:.2f} and "
            f"{run['at_lock']['odd'] * 1e12:.2f} ps on the two edges, measured {run['spread_rise'] * 1e12:.2f} ps on "
            f"rising and {run['spread_fall'] * 1e12:.2f} ps on falling edges with {run['errors'][-1] * 1e12:.2f} ps "
            f"of phase error left in the last cycle")
        print(f"spacing_spread_fill_{tag}_ps = {np.ptp(run['fill_spacings']) * 1e12:.3f}")
        print(f"combiner_spread_fill_{tag}_ps = {np.ptp(run['fill_combiner']) * 1e12:.3f}")
        print(f"period_pp_at_lock_{tag}_ps = {max(run['at_lock'].values()) * 1e12:.3f}")
        print(f"spacing_spread_{tag}_ps = {np.ptp(run['spacings']) * 1e12:.3f}")
        print(f"combiner_spread_{tag}_ps = {np.ptp(run['combiner']) * 1e12:.3f}")
        print(f"period_pp_rise_{tag}_ps = {run['spread_rise'] * 1e12:.3f}")
        print(f"period_pp_fall_{tag}_ps = {run['spread_fall'] * 1e12:.3f}")
        print(f"error_left_{tag}_ps = {run['errors'][-1] * 1e12:.3f}")
    for key, seconds in cost.items():
        print(f"cpu_{key}_s = {seconds:.1f}")
    print(f"cpu_seconds = {sum(cost.values()):.1f}")


def model_stage(settings):
    model_bench = load_model_bench()
    if model_bench is None:
        raise SystemExit("benches/model_bench.py is not in the project")
    params = model_bench.measure(settings, log)
    model_bench.report(params, log)


def whole_stage(settings, behavioural, plot_wanted):
    """The whole transistor loop settled at both reference ends."""
    begun = time.time()
    log(f"corner {settings['name']}, behavioural blocks: {', '.join(behavioural) or 'none'}")
    devices = count_devices(behavioural)
    log(f"{devices} transistors in the top level")

    def one_end(end):
        sweep, vctrl_start, cpu_line = choose_start(settings, end, behavioural)
        waves, enable_at, stop, cpu, mode = run_in_selected_mode(settings, end, behavioural, sweep["band"],
                                                                 vctrl_start, LOOP_CYCLES, "loop")
        result = analyse_settling(settings, end, waves, enable_at, stop)
        cycles = LOOP_CYCLES

        # One longer run, its length from the measured decay
        needed = settling_cycles(result["gain"], result["amplitude"], result["first"])
        if not result["locked"] and needed is not None and needed > LOOP_CYCLES:
            cycles = min(needed, SETTLING_LONGEST)
            log(f"{end['name']}: movement {result['movement'] * 1e12:.2f} ps after {LOOP_CYCLES} cycles, the decay "
                f"at G {result['gain']:.4f} needs about {needed}, running {cycles}")
            waves, enable_at, stop, more = run_loop(settings, end, behavioural, sweep["band"], vctrl_start, mode,
                                                    cycles, "loop_long")
            cpu += more
            result = analyse_settling(settings, end, waves, enable_at, stop)
        result.update(band=sweep["band"], vctrl_start=vctrl_start, cpu_line=cpu_line, cpu_loop=cpu, mode=mode,
                      waves=waves, cycles=cycles)
        log(f"{end['name']}: locked {result['locked']}, static phase error {result['spe'] * 1e12:.2f} ps at the "
            f"decay's asymptote and {result['spe_window'] * 1e12:.2f} ps over the last {LOCK_WINDOW} cycles, "
            f"gain {result['gain']:.3f}, movement {result['movement'] * 1e12:.2f} ps")
        return result

    # A failed end stops the other at once, so a corner that cannot run does not hold CI for its full time.
    outcome = run_all({end["name"]: (one_end, end) for end in ENDS})
    results = [outcome[end["name"]] for end in ENDS]
    report(results, devices)
    log(f"done in {time.time() - begun:.0f} s of wall time")
    if plot_wanted:
        plot(results)


def main():
    parser = argparse.ArgumentParser(description="DLL loop bench")
    parser.add_argument("stage", choices=["loop", "whole", "model"],
                        help="loop: the two-run form with the model comparison; whole: the whole transistor "
                             "loop; model: the model's block measurements and rows")
    parser.add_argument("--behavioural", default="", help="blocks to swap for behavioural models in whole, by hand only")
    parser.add_argument("--plot", action="store_true", help="write doc/plots/lock_transient.png after whole")
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), help="corner of a run by hand")
    parser.add_argument("--reference", nargs=2, type=float, metavar=("GHZ", "DUTY"),
                        help="one reference end of loop in place of both, started short, by hand only")
    parser.add_argument("--full-settling", action="store_true",
                        help=f"settling runs of loop for {SETTLING_LONGEST} cycles with no halt, by hand only")
    args = parser.parse_args()
    if args.full_settling and ("SIGNOFF_NETLIST" in os.environ or args.stage != "loop"):
        raise SystemExit("full settling runs are for loop runs by hand only")
    ends = None
    if args.reference:
        if "SIGNOFF_NETLIST" in os.environ or args.stage != "loop":
            raise SystemExit("a reference of your choice is for loop runs by hand only")
        frequency, duty = args.reference
        if not (0.5 <= frequency <= 1.5 and 0.3 <= duty <= 0.7):
            raise SystemExit(f"reference {frequency} GHz at {duty} duty is outside 0.5 to 1.5 GHz and 0.3 to 0.7")
        ends = [{"name": f"{frequency * 1e3:.0f}mhz", "freq": frequency * 1e9, "duty": duty, "start": ENDS[0]["start"]}]
    behavioural = [name for name in args.behavioural.split(",") if name]
    for name in behavioural:
        if name not in BEHAVIOURAL:
            raise SystemExit(f"no behavioural model of {name}")
    if behavioural and ("SIGNOFF_NETLIST" in os.environ or args.stage != "whole"):
        raise SystemExit("behavioural bring-up runs are by hand only, in whole")
    if args.corner:
        spice.use_corner(args.corner)
    settings = spice.corner()
    if args.stage == "loop":
        with spice.bench_priority(spice.CHAIN):
            loop_stage(settings, ends, args.full_settling)
    elif args.stage == "model":
        # The model bench is short, so its runs are served before the chains.
        with spice.bench_priority(spice.SHORT):
            model_stage(settings)
    else:
        whole_stage(settings, behavioural, args.plot)


def report(results, devices):
    """Row figures first, then the figures of each reference end for design."""
    print(f"locked = {int(all(result['locked'] for result in results))}")
    try:
        print(f"spe_ps = {worst_static_phase_error([result['spe'] for result in results]) * 1e12:.3f}")
    except measure.MeasurementError as error:
        log(f"spe_ps cannot be given, the decay of a run could not be fitted to its static phase error ({error})")
    print(f"spe_window_ps = {max(abs(result['spe_window']) for result in results) * 1e12:.3f}")
    bandwidth = max(measure.bandwidth_hz(result["gain"], end["freq"]) for result, end in zip(results, ENDS))
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    # 1.0 GHz in, 4.0 GHz out
    print(f"power_mw = {results[0]['power'] * 1e3:.4f}")
    print(f"devices = {devices}")
    for result, end in zip(results, ENDS):
        tag = end["name"]
        print(f"locked_{tag} = {int(result['locked'])}")
        print(f"spe_{tag}_ps = {result['spe'] * 1e12:.3f}")
        print(f"spe_window_{tag}_ps = {result['spe_window'] * 1e12:.3f}")
        print(f"spe_fit_first_{tag} = {result['spe_first']}")
        print(f"gain_{tag} = {result['gain']:.4f}")
        print(f"movement_{tag}_ps = {result['movement'] * 1e12:.3f}")
        print(f"closing_error_{tag}_ps = {result['closing_error'] * 1e12:.3f}")
        print(f"period_pp_{tag}_ps = {result['period_pp'] * 1e12:.3f}")
        print(f"mode_{tag} = {result['mode']}")
        print(f"cycles_{tag} = {result['cycles']}")
        print(f"band_{tag} = {result['band']}")
        print(f"vctrl_start_{tag} = {result['vctrl_start']:.4f}")
        print(f"vctrl_lock_{tag} = {result['vctrl_end']:.4f}")
        print(f"cpu_line_{tag}_s = {result['cpu_line']:.1f}")
        print(f"cpu_loop_{tag}_s = {result['cpu_loop']:.1f}")
    print(f"cpu_loop_s = {sum(result['cpu_loop'] for result in results):.1f}")
    print(f"cpu_seconds = {sum(result['cpu_loop'] + result['cpu_line'] for result in results):.1f}")


def plot(results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.0))
    for result, end in zip(results, ENDS):
        errors = np.asarray(result["errors"]) * 1e12
        label = f"{end['freq'] / 1e9:.2f} GHz"
        axes[0].plot(np.arange(len(errors)), errors, marker=".", label=label)
        waves = result["waves"]
        axes[1].plot(waves["time"] * 1e9, waves["v(vctrl)"], label=label)
    axes[0].set_xlabel("reference cycle after enable")
    axes[0].set_ylabel("phase error (ps)")
    axes[0].legend()
    axes[0].grid(True)
    axes[1].set_xlabel("time (ns)")
    axes[1].set_ylabel("vctrl (V)")
    axes[1].grid(True)
    figure.tight_layout()
    target = ROOT / "doc" / "plots" / "lock_transient.png"
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    log(f"wrote {target}")


if __name__ == "__main__":
    main()
