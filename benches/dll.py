"""DLL loop bench"""

import argparse
import os
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import spice  # noqa: E402
from model import measure  # noqa: E402

LEAF_CELLS = ["dl_stage", "bias", "pfd", "tap_dummy", "cp", "fld", "comb_pulse", "comb_merge", "div2",
              "div8", "outbuf"]
LEVELS = ["dl_line", "comb", "dll_top"]
BEHAVIOURAL = ["pfd", "tap_dummy", "cp", "fld", "comb", "div8", "outbuf"]
# Leaf cells that a behavioural level replaces with itself
REPLACED_BY_LEVEL = {"comb": ["comb_pulse", "comb_merge", "div2"]}

# Reference ends of the loop runs: frequency, duty and the starting line as a share of one period.
ENDS = [
    {"name": "1000mhz", "freq": 1.0e9, "duty": 0.40, "start": 0.98},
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

PROBES = ["ref", "clk_out", "vctrl", "early", "word0", "word1", "word2", "word3", "word4", "word5",
          "xtop.tap0", "xtop.tap7", "xtop.tap8"]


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
    print(f"[dll] {message}", file=sys.stderr, flush=True)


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


def count_devices(behavioural):
    """Transistors simulated in one dll_top, counted through the hierarchy."""
    if "SIGNOFF_NETLIST" in os.environ:
        files = [Path(os.environ["SIGNOFF_NETLIST"])] + [ROOT / "circuits" / (level + ".sp") for level in LEVELS]
    else:
        files = circuit_files(behavioural)
    own, children, current = {}, {}, None
    for path in files:
        lines = path.read_text().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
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


def sources(settings, end, bands, mode, pd_en_at, vctrl_drive=None):
    """Supplies, reference and control inputs, each through 50 ohm with 20 ps edges.

    bands is a list of (time, code) steps, vctrl_drive an optional list of (time, volts) steps.
    """
    period = period_of(end)
    high = grid(end["duty"] * period) - EDGE
    vdd = settings["vdd"]
    lines = [
        "vsupply vdd 0 {vdd}",
        "vline vdd_line 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {grid(period / 4):.4e} {EDGE} {EDGE} {high:.4e} {period:.4e})",
        f"rref refsrc ref {SOURCE_OHMS}",
    ]
    for bit in range(4):
        points = [(time_at, vdd if (code >> bit) & 1 else 0.0) for time_at, code in bands]
        lines.append(f"vband{bit} bandsrc{bit} 0 {stepped(points)}")
        lines.append(f"rband{bit} bandsrc{bit} band{bit} {SOURCE_OHMS}")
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
    lines.append("xtop ref band0 band1 band2 band3 pd_en mode preset_mid preset_fast vctrl clk_out clk_logic "
                 "word0 word1 word2 word3 word4 word5 early vdd vdd_line 0 dll_top")
    return "\n".join(lines) + "\n"


def deck(title, settings, body, stop, behavioural, probes, initial, step):
    saves = " ".join(f"v({name})" for name in probes)
    return (f"* {title}\n" + spice.header_lines(settings) + circuit_text(behavioural) + body + initial
            + ".options method=trap\n"
            # The operating point of the whole top does not converge (gmin and source stepping fail), so
            # every run starts from uic with the supplies up and the control node preset by .ic.
            + f".save {saves} i(vsupply) i(vline)\n"
            + ".control\n"
            + f"tran 1p {stop:.4e} 0 {step:.1e} uic\n"
            + "set wr_singlescale\nset wr_vecnames\n"
            + f"wrdata waves.txt {saves} i(vsupply) i(vline)\n"
            + "echo run_complete_marker\n.endc\n.end\n")


def simulate(title, settings, body, stop, behavioural, probes, initial, folder, name):
    """One transient, tried again at a 1 ps step where ngspice stops on a time step that became too small.

    The whole top at a 3 ps step stopped this way with the reference node named, and a smaller step cured it.
    """
    try:
        return spice.run_timed(deck(title, settings, body, stop, behavioural, probes, initial, LOOP_STEP),
                               folder, name)[1]
    except spice.SimulationError as error:
        if "timestep too small" not in str(error):
            raise
        log(f"{name} in {Path(folder).name} stopped on its time step, trying again at {RETRY_STEP * 1e12:.0f} ps")
        return spice.run_timed(deck(title, settings, body, stop, behavioural, probes, initial, RETRY_STEP),
                               folder, name)[1]


def read_waves(folder, probes, stop):
    names = [f"v({name})" for name in probes] + ["i(vsupply)", "i(vline)"]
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
    folder = spice.work_folder(f"line_{end['name']}_{tag}")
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
        total = []
        for launch in launches:
            time_now = launch
            for k in range(1, 9):
                later = edges[k][edges[k] > time_now]
                if len(later) == 0:
                    raise measure.MeasurementError(f"tap {k} did not follow in band {band} at {level:.3f} V")
                time_now = later[0]
            total.append(time_now - launch)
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
    folder = spice.work_folder(f"{tag}_{end['name']}")
    cpu = simulate(f"{tag} at {end['name']}", settings, body, stop, behavioural, PROBES, initial, folder, "loop")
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
    spe = measure.static_phase_error(errors, LOCK_WINDOW)
    locked = bool(word_ok and len(counts) >= LOCK_WINDOW - 2 and np.all(counts == 4)
                  and movement < MOVEMENT_LIMIT_PS * 1e-12)

    # Settling of the phase error, from its largest excursion on
    start = int(np.argmax(np.abs(errors)))
    try:
        gain = measure.settling(errors, start=start)["gain"]
    except measure.MeasurementError as error:
        log(f"{end['name']}: settling fit failed ({error})")
        gain = float("nan")

    # Closing spacing, tap 7 to the next tap 0, against an eighth of a period
    closing = [tap0[tap0 > launch][0] - launch - period / 8
               for launch in tap7[(tap7 > window_start) & (tap7 < stop - period)]]
    mask = time_axis > window_start
    periods = measure.divided_periods(time_axis[mask], waves["v(clk_out)"][mask], half)
    return {
        "locked": locked, "word_ok": word_ok, "counts": counts, "movement": movement, "spe": spe, "gain": gain,
        "closing_error": float(np.mean(closing)), "errors": errors, "power": supply_power(settings, waves,
                                                                                           window_start),
        "period_pp": measure.peak_to_peak(periods["all"]), "vctrl_end": float(waves["v(vctrl)"][-1]),
    }


def main():
    parser = argparse.ArgumentParser(description="DLL loop bench")
    parser.add_argument("stage", choices=["loop"])
    parser.add_argument("--behavioural", default="", help="blocks to swap for behavioural models, by hand only")
    parser.add_argument("--plot", action="store_true", help="write doc/plots/lock_transient.png")
    args = parser.parse_args()
    behavioural = [name for name in args.behavioural.split(",") if name]
    for name in behavioural:
        if name not in BEHAVIOURAL:
            raise SystemExit(f"no behavioural model of {name}")
    if behavioural and "SIGNOFF_NETLIST" in os.environ:
        raise SystemExit("behavioural bring-up runs are by hand only")
    settings = spice.corner()
    begun = time.time()
    log(f"corner {settings['name']}, behavioural blocks: {', '.join(behavioural) or 'none'}")
    devices = count_devices(behavioural)
    log(f"{devices} transistors in the top level")

    def one_end(end):
        sweep, vctrl_start, cpu_line = choose_start(settings, end, behavioural)
        waves, enable_at, stop, cpu, mode = run_in_selected_mode(settings, end, behavioural, sweep["band"],
                                                                 vctrl_start, LOOP_CYCLES, "loop")
        result = analyse_settling(settings, end, waves, enable_at, stop)
        result.update(band=sweep["band"], vctrl_start=vctrl_start, cpu_line=cpu_line, cpu_loop=cpu, mode=mode,
                      waves=waves)
        log(f"{end['name']}: locked {result['locked']}, static phase error {result['spe'] * 1e12:.2f} ps, "
            f"gain {result['gain']:.3f}, movement {result['movement'] * 1e12:.2f} ps")
        return result

    # A failed end stops the other at once, so a corner that cannot run does not hold CI for its full time.
    with ThreadPoolExecutor(max_workers=len(ENDS)) as pool:
        futures = [pool.submit(one_end, end) for end in ENDS]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            spice.stop_all()
            raise failed[0].exception()
        results = [future.result() for future in futures]
    report(results, devices)
    log(f"done in {time.time() - begun:.0f} s of wall time")
    if args.plot:
        plot(results)


def report(results, devices):
    """Row figures first, then the figures of each reference end for design."""
    print(f"locked = {int(all(result['locked'] for result in results))}")
    print(f"spe_ps = {max(abs(result['spe']) for result in results) * 1e12:.3f}")
    bandwidth = max(measure.bandwidth_hz(result["gain"], end["freq"]) for result, end in zip(results, ENDS))
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    # 1.0 GHz in, 4.0 GHz out
    print(f"power_mw = {results[0]['power'] * 1e3:.4f}")
    print(f"devices = {devices}")
    for result, end in zip(results, ENDS):
        tag = end["name"]
        print(f"locked_{tag} = {int(result['locked'])}")
        print(f"spe_{tag}_ps = {result['spe'] * 1e12:.3f}")
        print(f"gain_{tag} = {result['gain']:.4f}")
        print(f"movement_{tag}_ps = {result['movement'] * 1e12:.3f}")
        print(f"closing_error_{tag}_ps = {result['closing_error'] * 1e12:.3f}")
        print(f"period_pp_{tag}_ps = {result['period_pp'] * 1e12:.3f}")
        print(f"mode_{tag} = {result['mode']}")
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
