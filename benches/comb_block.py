"""Combiner block bench

Runs the combiner with its output buffer and spine from eight ideal tap phases at 1.0 and
0.75 GHz, and the logic-clock divider from the reference. Prints `name = value` figures.

Run by hand with `--corner` and a name from the corner table of `benches/spice.py` (tt, ss, ff or a
crossing such as ss_cold), or `all` for tt, ss and ff. Under signoff the corner comes from its
environment and `--corner` is ignored.
"""

import argparse
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import spice  # noqa: E402
from model import measure  # noqa: E402

CELLS = ["comb_pulse", "comb_merge", "div2", "outbuf", "div8"]
LEVELS = ["comb"]
CORNERS = spice.CORNERS
REFERENCES = [("1000mhz", 1.0e9), ("750mhz", 0.75e9)]
TAP_EDGE = 85e-12         # linear ramp, about 68 ps from 10 to 90 %
REF_EDGE = 20e-12
SOURCE_OHMS = 50
SETTLE_CYCLES = 3         # reference cycles left out of the figures
MEASURE_CYCLES = 8
DIV8_CYCLES = 3           # logic-clock cycles measured
MAX_STEP = "1p"
MISMATCH_SIGMA = 0.020    # threshold offset of one fin, volts
MISMATCH_SEEDS = 8
MISMATCH_BASE_SEED = 7100
MISMATCH_FREQ = 1.0e9


# CPU seconds of every ngspice run of this process, failed runs included
CPU_SECONDS = {"total": 0.0}
CPU_LOCK = threading.Lock()


def simulate(deck, folder, name):
    """Runs one deck through the processor slots and adds its CPU seconds to the tally."""
    try:
        _, cpu = spice.run_timed(deck, folder, name)
    except spice.SimulationError as error:
        with CPU_LOCK:
            CPU_SECONDS["total"] += error.cpu_seconds
        raise
    with CPU_LOCK:
        CPU_SECONDS["total"] += cpu
    return cpu


def log(message):
    spice.say(f"[comb_block] {message}", sys.stderr)


def figure(name, value, digits=3):
    spice.say(f"{name} = {value:.{digits}f}")


SUPPLY = "* Supply ramp. The operating point of these cells fails on ASAP7, so the run starts from zero.\n" \
         "vdd vdd 0 PWL(0 0 100p {vdd})\n"


def control(probes, stop, data_file):
    return (".options method=trap\n.control\n"
            f"tran 0.5p {stop:.4e} 0 {MAX_STEP} uic\n"
            "set wr_singlescale\nset wr_vecnames\n"
            f"wrdata {data_file} {' '.join(probes)}\n"
            "echo run_complete_marker\n.endc\n.end\n")


# Decks

def combiner_deck(settings, freq):
    period = 1.0 / freq
    stop = (SETTLE_CYCLES + MEASURE_CYCLES + 0.5) * period
    start = 0.2e-9
    lines = [f"* combiner block bench {freq / 1e6:.0f} MHz\n", spice.header_lines(settings),
             spice.netlist_lines(CELLS), spice.level_lines(LEVELS), SUPPLY]

    # Tap phases
    lines.append("* Ideal line phases through 50 ohm, wire load as in the line level\n")
    high = period / 2 - TAP_EDGE
    for tap in range(9):
        delay = start + tap * period / 8
        lines.append(f"Vsource{tap} source{tap} 0 PULSE(0 {{vdd}} {delay:.5e} {TAP_EDGE:.3e} {TAP_EDGE:.3e} "
                     f"{high:.5e} {period:.5e})\n")
        lines.append(f"Rsource{tap} source{tap} tap{tap} {SOURCE_OHMS}\n")
        lines.append(f"Cwire{tap} tap{tap} 0 {{1f*cfac*wfac}}\n")
        lines.append(f"Vsense{tap} tap{tap} pin{tap} 0\n")

    # Combiner, buffer and spine
    pins = " ".join(f"pin{tap}" for tap in range(9))
    lines.append(f"Xcomb {pins} q qb vdd 0 comb\n")
    lines.append("Cq q 0 {1f*cfac}\nCqb qb 0 {1f*cfac}\n")
    lines.append("Xbuffer q clk_out vdd 0 outbuf\nCspine clk_out 0 {20f*cfac}\n")
    lines.append("* Dummy buffer on qb, as placed in the top level\n")
    lines.append("Xbuffer_dummy qb clk_dummy vdd 0 outbuf\nCspine_dummy clk_dummy 0 {20f*cfac}\n")
    probes = ["v(clk_out)", "v(q)", "v(xcomb.merged)", "v(xcomb.p0)", "v(xcomb.p1)", "v(tap0)",
              "i(vsense0)", "i(vsense4)"]
    lines.append(control(probes, stop, "waves.txt"))
    return "".join(lines), probes, stop, start


def divider_deck(settings, freq):
    period = 1.0 / freq
    stop = (8 * (DIV8_CYCLES + 2) + 0.5) * period
    high = period / 2 - REF_EDGE
    lines = [f"* logic-clock divider bench {freq / 1e6:.0f} MHz\n", spice.header_lines(settings),
             spice.netlist_lines(["div8"]), SUPPLY,
             f"Vref source 0 PULSE(0 {{vdd}} 0.2n {REF_EDGE:.3e} {REF_EDGE:.3e} {high:.5e} {period:.5e})\n",
             f"Rref source ref {SOURCE_OHMS}\n", "Cref ref 0 {1f*cfac}\n",
             "Xdivider ref clk_logic vdd 0 div8\n",
             "* Logic input load\nCload clk_logic 0 {2f*cfac}\n"]
    probes = ["v(clk_logic)", "v(ref)"]
    lines.append(control(probes, stop, "waves.txt"))
    return "".join(lines), probes, stop


def subcircuits(include_text):
    """Subcircuit ports and bodies of every file named in .include lines."""
    cells = {}
    for line in include_text.splitlines():
        if not line.lower().startswith(".include"):
            continue
        path = Path(line.split(None, 1)[1].strip().strip('"'))
        name, body = None, []
        for raw in path.read_text().splitlines():
            text = raw.split("$")[0].strip()
            if not text or text.startswith("*"):
                continue
            words = text.split()
            if words[0].lower() == ".subckt":
                name, ports, body = words[1].lower(), [word.lower() for word in words[2:]], []
            elif words[0].lower() == ".ends":
                cells[name] = (ports, body)
                name = None
            elif name is None or words[0].startswith("."):
                continue
            elif words[0].startswith("+"):
                body[-1].extend(word for word in [words[0][1:]] + words[1:] if word)
            else:
                body.append(words)
    return cells


def flatten(cells, cell, prefix, nodes, rng, out):
    """Devices of one instance with hierarchical names and a drawn threshold offset on each transistor."""
    ports, body = cells[cell]
    mapping = dict(zip(ports, nodes))

    def node(name):
        name = name.lower()
        if name in ("0", "gnd"):
            return "0"
        return mapping.get(name, f"{prefix}.{name}")

    for words in body:
        kind = words[0][0].lower()
        if kind == "x":
            child = words[-1].lower()
            flatten(cells, child, f"{prefix}.{words[0].lower()}", [node(word) for word in words[1:-1]], rng, out)
        elif kind == "n":
            fins = next(int(word.split("=")[1]) for word in words if word.lower().startswith("nfin="))
            offset = rng.normal(0.0, MISMATCH_SIGMA / np.sqrt(fins)) if rng is not None else 0.0
            terminals = " ".join(node(word) for word in words[1:5])
            out.append(f"{words[0]}_{prefix.replace('.', '_')} {terminals} {' '.join(words[5:])} "
                       f"delvtrand={offset:.6e}\n")
        elif kind in ("c", "r"):
            out.append(f"{words[0]}_{prefix.replace('.', '_')} {node(words[1])} {node(words[2])} {words[3]}\n")
        else:
            raise ValueError(f"{cell}: element {words[0]} not handled by the mismatch netlist")


def mismatch_deck(settings):
    """Copies of the combiner, the first with nominal devices, the rest with drawn offsets."""
    period = 1.0 / MISMATCH_FREQ
    start = 0.2e-9
    stop = start + 2.3 * period
    cells = subcircuits(spice.netlist_lines(CELLS) + spice.level_lines(LEVELS))
    lines = [f"* combiner mismatch bench {MISMATCH_FREQ / 1e6:.0f} MHz\n", spice.header_lines(settings), SUPPLY]
    high = period / 2 - TAP_EDGE
    for tap in range(9):
        delay = start + tap * period / 8
        lines.append(f"Vsource{tap} source{tap} 0 PULSE(0 {{vdd}} {delay:.5e} {TAP_EDGE:.3e} {TAP_EDGE:.3e} "
                     f"{high:.5e} {period:.5e})\n")
    probes = []
    for copy in range(MISMATCH_SEEDS + 1):
        rng = None if copy == 0 else np.random.default_rng(MISMATCH_BASE_SEED + copy)
        for tap in range(9):
            lines.append(f"Rsource{copy}_{tap} source{tap} tap{copy}_{tap} {SOURCE_OHMS}\n")
            lines.append(f"Cwire{copy}_{tap} tap{copy}_{tap} 0 {{1f*cfac*wfac}}\n")
        body = []
        flatten(cells, "comb", f"copy{copy}", [f"tap{copy}_{tap}" for tap in range(9)]
                + [f"q{copy}", f"qb{copy}", "vdd", "0"], rng, body)
        lines.extend(body)
        lines.append(f"Cq{copy} q{copy} 0 {{3f*cfac}}\nCqb{copy} qb{copy} 0 {{3f*cfac}}\n")
        probes.append(f"v(copy{copy}.merged)")
    lines.append(control(probes, stop, "waves.txt"))
    return "".join(lines), probes, stop, start


def run_mismatch(settings):
    folder = spice.work_folder(f"comb_block_{settings['name']}_mismatch")
    deck, probes, stop, start = mismatch_deck(settings)
    began = time.time()
    simulate(deck, folder, "mismatch")
    waves = measure.read_wrdata(folder / "waves.txt", probes, stop=stop)
    period = 1.0 / MISMATCH_FREQ
    level = settings["vdd"] / 2
    window = (start + period, start + 2 * period)

    # Merged edges of the second round of taps
    rounds = []
    for probe in probes:
        edges = measure.edge_times(waves["time"], waves[probe], level, rising=True)
        edges = edges[(edges > window[0]) & (edges <= window[1])]
        if len(edges) != 8:
            raise measure.MeasurementError(f"{probe}: {len(edges)} merged edges in one period, 8 expected")
        rounds.append(edges)
    nominal = rounds[0]
    errors = np.array([edges - nominal for edges in rounds[1:]])
    errors -= errors.mean(axis=1, keepdims=True)
    spacing = np.diff(np.concatenate([errors, errors[:, :1]], axis=1), axis=1)
    return {"sigma": errors.std(ddof=1), "spacing_pp": spacing.max() - spacing.min(),
            "wall_s": time.time() - began}


# Measurements

def spans_between(time_axis, voltage, level, after, rising, what):
    """Times from each edge of one direction after the given time to the next edge of the other."""
    first = measure.edge_times(time_axis, voltage, level, rising=rising)
    second = measure.edge_times(time_axis, voltage, level, rising=not rising)
    first = first[first > after]
    spans = []
    for edge in first:
        later = second[second > edge]
        if len(later):
            spans.append(later[0] - edge)
    if not spans:
        raise measure.MeasurementError(f"no complete {what} after the settling time")
    return np.array(spans)


def pulse_widths(time_axis, voltage, level, after):
    """Widths of the high pulses that begin after the given time."""
    return spans_between(time_axis, voltage, level, after, True, "pulse")


def low_times(time_axis, voltage, level, after):
    """Time spent under level between successive pulses that end after the given time."""
    return spans_between(time_axis, voltage, level, after, False, "low time")


def output_periods(time_axis, voltage, level, after, rising, expected):
    """Output periods on one edge after the settling time, failing below the expected count."""
    edges = measure.edge_times(time_axis, voltage, level, rising=rising)
    edges = edges[edges > after]
    if len(edges) < 2:
        raise measure.MeasurementError(f"{len(edges)} output edges after the settling time, "
                                       f"at least {expected + 1} expected")
    spans = measure.periods(edges)
    if len(spans) < expected:
        raise measure.MeasurementError(f"{len(spans)} output periods, at least {expected} expected")
    return spans


def run_combiner(settings, label, freq):
    folder = spice.work_folder(f"comb_block_{settings['name']}_{label}")
    deck, probes, stop, start = combiner_deck(settings, freq)
    began = time.time()
    simulate(deck, folder, "comb")
    waves = measure.read_wrdata(folder / "waves.txt", probes, stop=stop)
    period = 1.0 / freq
    level = settings["vdd"] / 2
    after = start + SETTLE_CYCLES * period
    t = waves["time"]
    result = {"wall_s": time.time() - began}

    # Pulse widths and low time
    # These come first, so that a run whose output misses cycles still reports its pulses.
    result["pulse_width"] = pulse_widths(t, waves["v(xcomb.p0)"], level, after).mean()
    result["merged_width"] = pulse_widths(t, waves["v(xcomb.merged)"], level, after).mean()
    result["merged_low_time"] = low_times(t, waves["v(xcomb.merged)"], level, after).min()
    log(f"{label}: pulse {result['pulse_width'] * 1e12:.2f} ps, merged pulse "
        f"{result['merged_width'] * 1e12:.2f} ps, least low time {result['merged_low_time'] * 1e12:.2f} ps")

    # Output periods on both edges
    expected = MEASURE_CYCLES * 4 - 2
    for edge, rising in (("rise", True), ("fall", False)):
        try:
            spans = output_periods(t, waves["v(clk_out)"], level, after, rising, expected)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"{label}, {edge} edge: {error}") from error
        result[f"{edge}_count"] = len(spans)
        result[f"{edge}_mean"] = spans.mean()
        result[f"{edge}_min"] = spans.min()
        result[f"{edge}_max"] = spans.max()
        result[f"{edge}_pp"] = measure.peak_to_peak(spans)

    # Merged pulse spacing
    merged = measure.edge_times(t, waves["v(xcomb.merged)"], level, rising=True)
    merged = merged[merged > after]
    result["merged_spacing_pp"] = measure.peak_to_peak(measure.periods(merged))
    low_after = waves["v(xcomb.merged)"][(t > after)]
    result["merged_low_min"] = low_after.min()

    # Tap input charge over one rising edge, two taps
    for tap in (0, 4):
        edge_start = start + tap * period / 8 + (SETTLE_CYCLES) * period
        window = (t >= edge_start - 5e-12) & (t <= edge_start + TAP_EDGE + 60e-12)
        charge = np.trapezoid(waves[f"i(vsense{tap})"][window], t[window])
        result[f"cin_tap{tap}"] = abs(charge) / settings["vdd"]
    return result


def run_divider(settings, label, freq):
    folder = spice.work_folder(f"comb_block_{settings['name']}_div8_{label}")
    deck, probes, stop = divider_deck(settings, freq)
    began = time.time()
    simulate(deck, folder, "div8")
    wall = time.time() - began
    waves = measure.read_wrdata(folder / "waves.txt", probes, stop=stop)
    edges = measure.edge_times(waves["time"], waves["v(clk_logic)"], settings["vdd"] / 2, rising=True)
    # The first logic cycle after power-up depends on the start-up states of the three stages.
    edges = edges[edges > 0.2e-9 + 8 / freq]
    spans = measure.periods(edges)
    if len(spans) < DIV8_CYCLES:
        raise measure.MeasurementError(f"div8 {label}: {len(spans)} logic-clock periods, "
                                       f"{DIV8_CYCLES} expected")
    return {"mean": spans.mean(), "min": spans.min(), "max": spans.max(), "wall_s": wall,
            "expected": 8.0 / freq}


def run_corner(settings):
    log(f"corner {settings['name']}: {settings['process']} {settings['vdd']} V {settings['temp']} C")
    jobs = [("comb", label, freq) for label, freq in REFERENCES] + [("div8", "1000mhz", 1.0e9)]
    if settings["name"] == "tt":
        jobs.append(("mismatch", "1000mhz", MISMATCH_FREQ))
    results = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {}
        for kind, label, freq in jobs:
            log(f"starting {kind} at {label}")
            if kind == "mismatch":
                futures[(kind, label)] = pool.submit(run_mismatch, settings)
            else:
                runner = run_combiner if kind == "comb" else run_divider
                futures[(kind, label)] = pool.submit(runner, settings, label, freq)
        for key, future in futures.items():
            results[key] = future.result()
            log(f"finished {key[0]} at {key[1]}")

    # Figures
    for label, _ in REFERENCES:
        result = results[("comb", label)]
        for edge in ("rise", "fall"):
            figure(f"period_{label}_{edge}_count", result[f"{edge}_count"], 0)
            for stat in ("mean", "min", "max", "pp"):
                figure(f"period_{label}_{edge}_{stat}_ps", result[f"{edge}_{stat}"] * 1e12)
        figure(f"pulse_width_{label}_ps", result["pulse_width"] * 1e12, 2)
        figure(f"merged_width_{label}_ps", result["merged_width"] * 1e12, 2)
        figure(f"merged_low_time_min_{label}_ps", result["merged_low_time"] * 1e12, 2)
        figure(f"merged_spacing_pp_{label}_ps", result["merged_spacing_pp"] * 1e12)
        figure(f"merged_low_min_{label}_v", result["merged_low_min"])
        figure(f"tap0_cin_{label}_ff", result["cin_tap0"] * 1e15)
        figure(f"tap4_cin_{label}_ff", result["cin_tap4"] * 1e15)
        figure(f"wall_{label}_s", result["wall_s"], 1)
    divider = results[("div8", "1000mhz")]
    figure("clk_logic_period_mean_ns", divider["mean"] * 1e9, 4)
    figure("clk_logic_period_min_ns", divider["min"] * 1e9, 4)
    figure("clk_logic_period_max_ns", divider["max"] * 1e9, 4)
    figure("clk_logic_ok", float(abs(divider["min"] - divider["expected"]) < 0.01 * divider["expected"]
                                 and abs(divider["max"] - divider["expected"]) < 0.01 * divider["expected"]), 0)
    figure("wall_div8_s", divider["wall_s"], 1)
    if ("mismatch", "1000mhz") in results:
        mismatch = results[("mismatch", "1000mhz")]
        stage = 1.0 / MISMATCH_FREQ / 8
        figure("mismatch_seeds", MISMATCH_SEEDS, 0)
        figure("mismatch_sigma_ps", mismatch["sigma"] * 1e12)
        figure("mismatch_sigma_pct", mismatch["sigma"] / stage * 100)
        figure("mismatch_spacing_pp_ps", mismatch["spacing_pp"] * 1e12)
        figure("wall_mismatch_s", mismatch["wall_s"], 1)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS) + ["all"])
    arguments = parser.parse_args()
    if os.environ.get("SIGNOFF_HEADER") or os.environ.get("SIGNOFF_CORNER"):
        corners = [spice.corner()]
    elif arguments.corner == "all":
        corners = [CORNERS[name] for name in ("tt", "ss", "ff")]
    else:
        corners = [CORNERS[arguments.corner]]
    try:
        for settings in corners:
            run_corner(settings)
    except (spice.SimulationError, measure.MeasurementError) as error:
        log(f"failed: {error}")
        log(f"CPU seconds of the ngspice runs: {CPU_SECONDS['total']:.1f}")
        return 1
    figure("cpu_seconds", CPU_SECONDS["total"], 1)
    log("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
