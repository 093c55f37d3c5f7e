"""Deterministic jitter bench

Runs the delay line with its bias, the combiner and the output buffer on its 20 fF spine, with every
real tap load, at typical. Sixteen fixed-seed samples give every device of the line, the combiner and
the output buffers its own threshold offset. Each sample is held at its own phase detector null at
1.0 and 0.75 GHz, and the output period is measured on both edges of the divided clock. A supply run
then puts a 5 mV peak, 100 MHz sine on vdd_line with nominal devices. Prints `name = value` figures.

Run by hand from the project root:

    build/venv/bin/python benches/dj.py                 # the whole bench at typical
    build/venv/bin/python benches/dj.py --samples 2     # the first samples only, by hand
    build/venv/bin/python benches/dj.py --samples 1 --workers 4   # the cost of one sample, by hand

A failed simulation or measurement ends the bench with exit code 1.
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
    "1000mhz": {"name": "1000mhz", "period": 1000e-12, "duty": 0.40, "mode": 0, "output": "4g"},
    "750mhz": {"name": "750mhz", "period": 1333e-12, "duty": 0.60, "mode": 1, "output": "3g"},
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

# Run lengths in reference cycles
# The bias is held until launch 1.5. The line delay then settles within 0.06 ps by launch 4, where a
# measured run starts. A search run reads launch 2 alone, corrected by the nominal run's change from
# launch 2 to its measured cycles (the design note on the bench).
FILL = 4
MEASURED_CYCLES = 4
SEARCH_LAUNCH = 2
SEARCH_CYCLES = 1
TAIL_CYCLES = 0.6

# Null search
NULL_TOLERANCE = 0.5e-12
GAIN_GUESS = 2.15          # closing error change per volt over the period at tt, for the first step only
SLOPE_STEP = 0.003         # second control of a nominal search that met the null at once
NOMINAL_RUNS = 5
SAMPLE_RUNS = 3
WINDOW_MARGIN = 0.2

# Supply run
SUPPLY_PEAK = 5e-3
SUPPLY_FREQUENCY = 100e6
SUPPLY_END = "1000mhz"
SUPPLY_CYCLES = 10


def log(message):
    sys.stdout.write(f"[dj] {message}\n")
    sys.stdout.flush()


figure = model_bench.figure
ps = model_bench.ps


# Drawn copies

def drawn_levels(offsets):
    """Levels of the line and combiner and two output buffers, with a copy of each leaf cell per instance.

    offsets maps a device path (instance path and device name, lower case) to its threshold offset
    in volts. None leaves every device nominal. Returns the text and the devices found, in netlist order.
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
        devices.append({"path": key, "fins": fins, "cell": cell})
        if offsets is None:
            return words
        return words + [f"delvtrand={offsets[key] * 1e3:.4f}m"]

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
    return "\n".join(lines) + "\n", devices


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

def circuit(settings, end, band, vctrl, offsets, supply=None):
    """The deck's circuit without the reference source. supply is the line supply sine's peak or None."""
    bits = [(band >> bit) & 1 for bit in range(4)]
    taps = " ".join(f"tap{tap}" for tap in range(9))
    drawn, devices = drawn_levels(offsets)
    lines = [spice.header_lines(settings), spice.netlist_lines(CELLS), drawn,
             "\n".join(model_bench.detector_inputs()) + "\n", model_bench.OPTIONS + "\n"]

    # Supplies, band and held control
    lines.append("Vvdd vdd 0 {vdd}\n")
    if supply is None:
        lines.append("Vline vdd_line 0 {vdd}\n")
    else:
        lines.append(f"Vline vdd_line 0 SIN({{vdd}} {supply:.4g} {SUPPLY_FREQUENCY:.6g} 0 0 0)\n")
    for bit in range(4):
        lines.append(f"Vband{bit} band{bit} 0 {bits[bit] * settings['vdd']}\n")
    lines.append(f"Vctrl vctrl 0 {vctrl:.6f}\n")
    lines.append(f"Rref ref_source ref {SOURCE_OHMS}\nCref ref 0 {{1f*cfac}}\n")
    lines.append("Xdiv8 ref clk_logic vdd 0 div8\nClogic clk_logic 0 {1f*cfac}\n")

    # Line and bias
    lines.append(f"Xline ref {taps} vbn vbp band0 band1 band2 band3 vdd_line vdd 0 dl_line_drawn\n")
    lines.append("Xbias vctrl vbn vbp icp vdd_line 0 bias\nVicp icp 0 0\n")
    lines.append("Cvbn vbn 0 {1f*cfac*wfac}\nCvbp vbp 0 {1f*cfac*wfac}\n")

    # Detector buffers and what they drive, flops left out
    lines.append("Xdetector0 tap0 vdd 0 detector_input0\n")
    for tap in range(1, 9):
        lines.append(f"Xdetector{tap} tap{tap} vdd 0 detector_input1\n")

    # Phase detector enabled, as at lock, and its dummies
    lines.append(f"Xpfd tap0 tap4 tap8 pd_en mode up upb dn dnb vdd 0 pfd\n"
                 f"Vpden pd_en 0 {{vdd}}\nVmode mode 0 {end['mode'] * settings['vdd']}\n")
    lines.append("".join(f"C{name} {name} 0 {{1f*cfac}}\n" for name in ("up", "upb", "dn", "dnb")))
    lines.append("".join(f"Xdummy{tap} tap{tap} vdd 0 tap_dummy\n" for tap in (1, 2, 3, 5, 6, 7)))

    # Interpolator on taps 0 to 7 at code 0, its input dummy on tap 8, and its output load
    lines.append(f"Xpi {' '.join(f'tap{tap}' for tap in range(8))} {' '.join(['0'] * 7)} clk_retime vdd 0 pi\n"
                 "Xpi_dummy tap8 vdd 0 pi_dummy\nCretime clk_retime 0 {4f*cfac}\n")

    # Combiner, output buffer and spine, equal buffer on qb
    lines.append(f"Xcomb {taps} q qb vdd 0 comb_drawn\n")
    lines.append("Cq q 0 {1f*cfac}\nCqb qb 0 {1f*cfac}\n")
    lines.append("Xbuffer q clk_out vdd 0 outbuf_outbuf_buffer\nCspine clk_out 0 {20f*cfac}\n")
    lines.append("Xbuffer_dummy qb clk_dummy vdd 0 outbuf_outbuf_buffer_dummy\nCspine_dummy clk_dummy 0 {20f*cfac}\n")
    return "".join(lines), devices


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


def deck(settings, end, band, vctrl, offsets, cycles, fill, bias, supply=None):
    """One run at a held control, measuring cycles reference cycles from launch fill on.

    bias maps the bias nodes to their voltages at this control. They are held there through
    dll.HOLD_OHMS from the start and released smoothly before launch HOLD_LAUNCHES, once the line runs.
    """
    period = end["period"]
    step = period / OUTPUT_CYCLES / STEPS_PER_OUTPUT_CYCLE
    high = round(end["duty"] * period * 1e12) * 1e-12 - EDGE
    body, devices = circuit(settings, end, band, vctrl, offsets, supply)
    start = LAUNCH + fill * period - period / 16
    stop = start + (cycles + TAIL_CYCLES) * period
    release = LAUNCH + HOLD_LAUNCHES * period - dll.RELEASE
    lines = [f"* dj bench {end['name']} band {band} vctrl {vctrl:.5f}\n", body]
    lines.append(f"Vref ref_source 0 PULSE(0 {{vdd}} {ps(LAUNCH)} {ps(EDGE)} {ps(EDGE)} {ps(high)} {ps(period)})\n")

    # Bias held from the start, so the start from rest does not kick it far from its point
    lines.append(f"Vholdgain holdgain 0 {dll.release_text(release)}\n")
    for index, (node, value) in enumerate(sorted(bias.items())):
        lines.append(f"Vhold{index} hold{index} 0 {value:.6f}\n"
                     f"Bhold{index} hold{index} {node} i={{v(hold{index},{node})*v(holdgain)/{dll.HOLD_OHMS}}}\n")
    lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in sorted(bias.items())) + "\n")
    probes = [f"v(tap{tap})" for tap in range(9)] + ["v(clk_out)", "v(xcomb.merged)", "v(q)"]
    control = [".control", f"tran 1p {ps(stop)} 0 {step:.4e} uic", "rusage traniter tranpoints",
               "set wr_singlescale", "set wr_vecnames", f"wrdata waves.txt {' '.join(probes)}",
               "echo run_complete_marker", ".endc", ".end"]
    return "".join(lines) + "\n".join(control) + "\n", probes, start, stop, devices


# Runs

class Bench:
    """Every run of the bench at one corner, with its lock points, nominal nulls and samples."""

    def __init__(self, settings, workers):
        self.settings = settings
        self.workers = workers
        self.bias_points = {}
        self.lock = threading.Lock()
        _, self.devices = drawn_levels(None)

    def bias_point(self, vctrl):
        """Voltages of vbn, vbp and the bias's own nodes at a held control, from the bias alone."""
        key = round(vctrl, 7)
        with self.lock:
            if key in self.bias_points:
                return self.bias_points[key]
        settings = self.settings
        body = (f"* dj bench bias point at {vctrl:.6f} V\n{spice.header_lines(settings)}"
                f"{spice.netlist_lines(['bias'])}Vline vdd_line 0 {{vdd}}\nVctrl vctrl 0 {vctrl:.7f}\n"
                "Xbias vctrl vbn vbp icp vdd_line 0 bias\nVicp icp 0 0\n")
        nodes = [node for node in deck_nodes(match.netlist_text(["bias"]) + "\n" + body) if node != "icp"]
        text = body + ".control\nop\n" + "".join(f"print v({node})\n" for node in nodes) + \
            "echo run_complete_marker\n.endc\n.end\n"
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

    def simulate(self, point, vctrl, label, cycles, fill=FILL, offsets=None, supply=None):
        """One run and its measurement."""
        end = point["end"]
        text, probes, start, stop, _ = deck(self.settings, end, point["band"], vctrl, offsets, cycles, fill,
                                            self.bias_point(vctrl), supply)
        folder = spice.work_folder(f"dj/{end['name']}/{label}")
        log(f"{end['name']} {label}: vctrl {vctrl:.5f} V, {cycles} measured cycles from launch {fill}")
        _, cpu = spice.run_timed(text, folder, "run")
        waves = measure.read_wrdata(folder / "waves.txt", probes, stop=stop)
        result = analyse(waves, end, start, cycles, self.settings["vdd"])
        result.update({"vctrl": vctrl, "cpu": cpu})
        log(f"{end['name']} {label}: closing error {result['closing'] * 1e12:+.3f} ps, {cpu:.0f} CPU seconds")
        return result

    def nominal_null(self, point):
        """Nominal devices at the null, from the lock point of the short line, with the measured line gain."""
        end = point["end"]
        low, high = WINDOW_MARGIN, self.settings["vdd"] - WINDOW_MARGIN
        guess = GAIN_GUESS * end["period"]
        vctrl, points, result = point["vctrl"], [], None
        for run in range(NOMINAL_RUNS):
            result = self.simulate(point, vctrl, f"nominal_run{run}", MEASURED_CYCLES)
            points.append((vctrl, result["closing"], guess))
            following = jitter.null_step(points, NULL_TOLERANCE, low, high)
            if following is None:
                break
            vctrl = following
        else:
            raise measure.MeasurementError(f"{end['name']}: nominal devices did not reach the null within "
                                           f"{NULL_TOLERANCE * 1e12:.1f} ps in {NOMINAL_RUNS} runs")
        # Line gain from the last two runs, or from one more short run where the first met the null
        if len(points) < 2:
            extra = self.simulate(point, vctrl + SLOPE_STEP, "nominal_slope", SEARCH_CYCLES, SEARCH_LAUNCH)
            points.append((vctrl + SLOPE_STEP, extra["closing"] - result["early"] + result["closing"], guess))
        (first, before, _), (second, after, _) = points[-2], points[-1]
        slope = (after - before) / (second - first)
        if not slope > 0:
            raise measure.MeasurementError(f"{end['name']}: closing error slope {slope:.4g} s/V has the wrong sign")
        result.update({"slope": slope, "runs": len(points)})
        return result

    def sample(self, point, nominal, index, seed):
        """One mismatch sample at its own null: a short run at the nominal null, then measured runs."""
        end = point["end"]
        offsets = draw(self.devices, seed)
        low, high = WINDOW_MARGIN, self.settings["vdd"] - WINDOW_MARGIN
        tag = f"sample{index:02d}"
        search = self.simulate(point, nominal["vctrl"], f"{tag}_search", SEARCH_CYCLES, SEARCH_LAUNCH, offsets)
        # The nominal run's settling from launch 2 to its measured cycles, the same in every sample
        settled = search["closing"] + nominal["closing"] - nominal["early"]
        log(f"{end['name']} {tag}: closing error {settled * 1e12:+.3f} ps once settled, from the nominal run")
        points = [(nominal["vctrl"], settled, nominal["slope"])]
        vctrl = jitter.null_step(points, NULL_TOLERANCE, low, high) or nominal["vctrl"]
        for run in range(1, SAMPLE_RUNS):
            result = self.simulate(point, vctrl, f"{tag}_run{run}", MEASURED_CYCLES, offsets=offsets)
            points.append((vctrl, result["closing"], nominal["slope"]))
            following = jitter.null_step(points, NULL_TOLERANCE, low, high)
            if following is None:
                result.update({"seed": seed, "index": index, "runs": run + 1, "search": settled})
                return result
            vctrl = following
        raise measure.MeasurementError(f"{end['name']} sample {index} (seed {seed}): closing error "
                                       f"{points[-1][1] * 1e12:+.3f} ps after {SAMPLE_RUNS} runs, over "
                                       f"{NULL_TOLERANCE * 1e12:.1f} ps")

    def supply_run(self, point, nominal):
        """Nominal devices at the null with the sine on vdd_line, over a whole period of the sine."""
        return self.simulate(point, nominal["vctrl"], "supply", SUPPLY_CYCLES, supply=SUPPLY_PEAK)


# Measurement

def analyse(waves, end, start, cycles, vdd):
    """Null error, tap spacings and the output period on both edges over the measured cycles.

    early is the closing error of launch SEARCH_LAUNCH, which a search run reads alone. A run of one
    cycle has no closing period, so its output is not measured.
    """
    period = end["period"]
    half = vdd / 2
    time = waves["time"]
    taps = [measure.edge_times(time, waves[f"v(tap{tap})"], half) for tap in range(9)]
    early = jitter.line_cycles(taps, LAUNCH + SEARCH_LAUNCH * period - period / 16, 1, period)
    chains = jitter.line_cycles(taps, start, cycles, period)
    closing = jitter.closing_errors(chains)
    delays = chains[:, 8] - chains[:, 0]
    result = {"closing": float(np.mean(closing)), "closing_pp": float(np.ptp(closing)),
              "early": float(jitter.closing_errors(early)[0]), "drift": float(delays[-1] - delays[0]),
              "spacing": np.mean(jitter.tap_spacings(chains), axis=0)}
    if cycles < 2:
        return result

    # Each tap edge's clk_out edge, and the periods of each direction
    merged = measure.edge_times(time, waves["v(xcomb.merged)"], half)
    divided = np.sort(np.concatenate([measure.edge_times(time, waves["v(q)"], half, rising=rising)
                                      for rising in (True, False)]))
    output = np.sort(np.concatenate([measure.edge_times(time, waves["v(clk_out)"], half, rising=rising)
                                     for rising in (True, False)]))
    made = jitter.output_edges(chains, merged, divided, output, period)
    window = jitter.output_window(time, waves["v(clk_out)"], half, chains[0, 0], cycles, period)
    periods = jitter.output_periods(window, period)
    result["path_delay"] = float(np.mean(made - chains[:, :8]))
    for direction in ("rise", "fall"):
        closing_periods = jitter.closing_periods(window[direction], made)
        result[f"{direction}_pp"] = measure.peak_to_peak(periods[direction])
        result[f"{direction}_closing"] = float(np.mean(closing_periods) - np.mean(periods[direction]))
        result[f"{direction}_periods"] = len(periods[direction])
    result["pp"] = max(result["rise_pp"], result["fall_pp"])
    return result


# Report

def seeds():
    return [FIRST_SEED + index for index in range(SAMPLES)]


def report_nominal(point, nominal):
    tag = point["end"]["output"]
    figure(f"band_{tag}", point["band"])
    figure(f"lock_vctrl_short_line_{tag}_v", point["vctrl"])
    figure(f"null_vctrl_{tag}_v", nominal["vctrl"])
    figure(f"null_error_nominal_{tag}_ps", nominal["closing"] * 1e12)
    figure(f"line_gain_{tag}_ps_per_mv", nominal["slope"] * 1e12 / 1e3)
    figure(f"spacing_pp_nominal_{tag}_ps", float(np.ptp(nominal["spacing"])) * 1e12)
    figure(f"pp_rise_nominal_{tag}_ps", nominal["rise_pp"] * 1e12)
    figure(f"pp_fall_nominal_{tag}_ps", nominal["fall_pp"] * 1e12)
    figure(f"path_delay_nominal_{tag}_ps", nominal["path_delay"] * 1e12)


def report_sample(point, result):
    tag = point["end"]["output"]
    name = f"{tag}_s{result['index']:02d}"
    print(f"sample {result['index']:2d} seed {result['seed']} {point['end']['name']}: {result['runs']} runs, "
          f"vctrl {result['vctrl']:.5f} V, null error {result['closing'] * 1e12:+.3f} ps, pp rise "
          f"{result['rise_pp'] * 1e12:.3f} ps fall {result['fall_pp'] * 1e12:.3f} ps, closing period against the mean "
          f"rise {result['rise_closing'] * 1e12:+.3f} ps fall {result['fall_closing'] * 1e12:+.3f} ps", flush=True)
    figure(f"seed_{name}", result["seed"])
    figure(f"null_error_{name}_ps", result["closing"] * 1e12)
    figure(f"pp_rise_{name}_ps", result["rise_pp"] * 1e12)
    figure(f"pp_fall_{name}_ps", result["fall_pp"] * 1e12)
    figure(f"closing_rise_{name}_ps", result["rise_closing"] * 1e12)
    figure(f"closing_fall_{name}_ps", result["fall_closing"] * 1e12)


def report_supply(result):
    figure("supply_pp_ps", result["pp"] * 1e12)
    figure("supply_pp_rise_ps", result["rise_pp"] * 1e12)
    figure("supply_pp_fall_ps", result["fall_pp"] * 1e12)
    figure("supply_cycles", SUPPLY_CYCLES)
    figure("supply_periods", min(result["rise_periods"], result["fall_periods"]))
    figure("supply_null_error_ps", result["closing"] * 1e12)
    figure("supply_closing_rise_ps", result["rise_closing"] * 1e12)
    figure("supply_closing_fall_ps", result["fall_closing"] * 1e12)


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
        jobs = [(point, pool.submit(bench.sample, point, nominal[point["end"]["name"]], index, seed))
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
    arguments = parser.parse_args()
    under_signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    if under_signoff and arguments.samples != SAMPLES:
        raise SystemExit("--samples is for runs by hand only")
    if not 1 <= arguments.samples <= SAMPLES:
        raise SystemExit(f"--samples takes 1 to {SAMPLES}")
    settings = spice.corner()
    if settings["name"] != RATED_CORNER:
        # Reading the cells checks the netlist that a run at typical would draw, and costs no simulation.
        try:
            _, devices = drawn_levels(None)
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
    try:
        failed = run_bench(Bench(settings, arguments.workers), arguments.samples)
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
