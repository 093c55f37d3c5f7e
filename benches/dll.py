"""DLL loop bench"""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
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
    {"name": "1000mhz", "freq": 1.0e9, "duty": 0.40, "start": 0.98, "mode": 0},
    {"name": "750mhz", "freq": 0.75e9, "duty": 0.60, "start": 1.02, "mode": 1},
]
LOCK_WINDOW = 20          # reference cycles judged for lock
ENABLE_CYCLES = 3         # cycles with the PFD held off before it is enabled
LOOP_CYCLES = 70          # cycles after enable
MOVEMENT_LIMIT_PS = 0.5
EDGE = 20e-12
SOURCE_OHMS = 50

PROBES = ["ref", "clk_out", "vctrl", "early", "word0", "word1", "word2", "word3", "word4", "word5",
          "xtop.tap0", "xtop.tap7", "xtop.tap8"]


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
        if "SIGNOFF_NETLIST" in os.environ:
            raise SystemExit("behavioural blocks are for bring-up by hand, not for a signoff run")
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


def sources(settings, end, band, mode, pd_en_at, vctrl_drive=None):
    """Supplies, reference and control inputs, each through 50 ohm with 20 ps edges."""
    period = 1.0 / end["freq"]
    high = end["duty"] * period - EDGE
    vdd = settings["vdd"]
    lines = [
        "vsupply vdd 0 {vdd}",
        "vline vdd_line 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {period / 4:.4e} {EDGE} {EDGE} {high:.4e} {period:.4e})",
        f"rref refsrc ref {SOURCE_OHMS}",
    ]
    for bit in range(4):
        level = vdd if (band >> bit) & 1 else 0.0
        lines.append(f"vband{bit} bandsrc{bit} 0 pwl(0 0 100p 0 {100e-12 + EDGE:.4e} {level})")
        lines.append(f"rband{bit} bandsrc{bit} band{bit} {SOURCE_OHMS}")
    mode_level = vdd if mode else 0.0
    lines.append(f"vmode modesrc 0 pwl(0 0 100p 0 {100e-12 + EDGE:.4e} {mode_level})")
    lines.append(f"rmode modesrc mode {SOURCE_OHMS}")
    if pd_en_at is None:
        lines.append("vpden pd_en 0 0")
    else:
        lines.append(f"vpden pdensrc 0 pwl(0 0 {pd_en_at:.4e} 0 {pd_en_at + EDGE:.4e} {vdd})")
        lines.append(f"rpden pdensrc pd_en {SOURCE_OHMS}")
    lines.append("vpmid preset_mid 0 0")
    lines.append("vpfast preset_fast 0 0")
    if vctrl_drive is not None:
        lines.append(f"vctrlsrc ctrlsrc 0 {vctrl_drive}")
        lines.append("rctrl ctrlsrc vctrl 10")
    lines.append("xtop ref band0 band1 band2 band3 pd_en mode preset_mid preset_fast vctrl clk_out clk_logic "
                 "word0 word1 word2 word3 word4 word5 early vdd vdd_line 0 dll_top")
    return "\n".join(lines) + "\n"


def deck(title, settings, body, stop, behavioural, probes, initial=""):
    saves = " ".join(f"v({name})" for name in probes)
    return (f"* {title}\n" + spice.header_lines(settings) + circuit_text(behavioural) + body + initial
            + ".options method=trap\n"
            + f".save {saves} i(vsupply) i(vline)\n"
            + ".control\n"
            + f"tran 1p {stop:.4e} 0 1p\n"
            + "set wr_singlescale\nset wr_vecnames\n"
            + f"wrdata waves.txt {saves} i(vsupply) i(vline)\n"
            + "echo run_complete_marker\n.endc\n.end\n")


def read_waves(folder, probes, stop):
    names = [f"v({name})" for name in probes] + ["i(vsupply)", "i(vline)"]
    return measure.read_wrdata(Path(folder) / "waves.txt", names, stop=stop)


# Line characterisation at this corner

def line_delays(settings, end, band, levels, behavioural, tag):
    """Line delay at each control level, one transient with the control stepped through the levels."""
    period = 1.0 / end["freq"]
    hold = 6 * period
    points = []
    for index, level in enumerate(levels):
        start = index * hold
        points += [f"{start + (EDGE if index else 0):.4e} {level}", f"{start + hold:.4e} {level}"]
    drive = "pwl(" + " ".join(points) + ")"
    stop = hold * len(levels)
    body = sources(settings, end, band, 0, None, vctrl_drive=drive)
    folder = spice.work_folder(f"line_{end['name']}_{tag}")
    probes = [f"xtop.tap{k}" for k in range(9)]
    spice.run(deck(f"line delay band {band}", settings, body, stop, behavioural, probes), folder, "line")
    waves = read_waves(folder, probes, stop)
    time_axis = waves["time"]
    half = settings["vdd"] / 2
    edges = [measure.edge_times(time_axis, waves[f"v(xtop.tap{k})"], half) for k in range(9)]
    delays = []
    for index in range(len(levels)):
        # launches that travel the whole line at one control level
        begin, finish = index * hold + 1.5 * period, (index + 1) * hold - 2.2 * period
        launches = edges[0][(edges[0] > begin) & (edges[0] < finish)]
        if len(launches) == 0:
            raise measure.MeasurementError(f"no tap 0 edge at control level {levels[index]}")
        total = []
        for launch in launches[-2:]:
            time_now = launch
            for k in range(1, 9):
                later = edges[k][edges[k] > time_now]
                if len(later) == 0:
                    raise measure.MeasurementError(f"tap {k} did not follow at control level {levels[index]}")
                time_now = later[0]
            total.append(time_now - launch)
        delays.append(float(np.mean(total)))
    return np.array(delays), spice.run.last_cpu_seconds


def choose_start(settings, end, behavioural):
    """Band nearest one period at mid-window, and the control that starts the line at its share of it."""
    low, high = window(settings)
    middle = 0.5 * (low + high)
    period = 1.0 / end["freq"]
    cpu = 0.0

    # Binary search at mid-window, then the neighbour, so the nearest band is kept.
    tried = {}
    band = 8
    for step in (4, 2, 1, 0):
        delays, seconds = line_delays(settings, end, band, [middle], behavioural, f"search{band}")
        cpu += seconds
        tried[band] = delays[0]
        log(f"{end['name']}: band {band} at mid-window {delays[0] * 1e12:.1f} ps")
        if step:
            band = band + step if delays[0] < period else band - step
    for neighbour in (band - 1, band + 1):
        if 0 <= neighbour <= 15 and neighbour not in tried:
            delays, seconds = line_delays(settings, end, neighbour, [middle], behavioural, f"search{neighbour}")
            cpu += seconds
            tried[neighbour] = delays[0]
            log(f"{end['name']}: band {neighbour} at mid-window {delays[0] * 1e12:.1f} ps")
    band = min(tried, key=lambda code: abs(tried[code] - period))

    # Control sweep of the chosen band
    levels = list(np.linspace(low, high, 5))
    delays, seconds = line_delays(settings, end, band, levels, behavioural, f"sweep{band}")
    cpu += seconds
    target = end["start"] * period
    order = np.argsort(delays)
    if not delays.min() <= target <= delays.max():
        raise measure.MeasurementError(
            f"{end['name']}: band {band} spans {delays.min() * 1e12:.0f} to {delays.max() * 1e12:.0f} ps "
            f"and cannot start at {target * 1e12:.0f} ps")
    start = float(np.interp(target, delays[order], np.array(levels)[order]))
    log(f"{end['name']}: band {band}, control {start:.4f} V for a line of {target * 1e12:.1f} ps")
    return band, start, cpu, dict(zip(levels, delays))


# Whole loop

def one_period_word(bits):
    """Taps 1, 2, 6, 7 read 0, 0, 1, 1 and taps 3, 5 do not read 1, 0."""
    tap1, tap2, tap3, tap5, tap6, tap7 = bits
    return tap1 == 0 and tap2 == 0 and tap6 == 1 and tap7 == 1 and not (tap3 == 1 and tap5 == 0)


def run_loop(settings, end, behavioural, band, vctrl_start):
    period = 1.0 / end["freq"]
    enable_at = period / 4 + ENABLE_CYCLES * period
    stop = enable_at + LOOP_CYCLES * period
    body = sources(settings, end, band, end["mode"], enable_at)
    initial = f".ic v(vctrl)={vctrl_start:.5f}\n"
    folder = spice.work_folder(f"loop_{end['name']}")
    spice.run(deck(f"loop at {end['name']}", settings, body, stop, behavioural, PROBES, initial), folder, "loop")
    cpu = spice.run.last_cpu_seconds
    waves = read_waves(folder, PROBES, stop)
    return analyse(settings, end, waves, enable_at, stop), cpu, waves


def analyse(settings, end, waves, enable_at, stop):
    period = 1.0 / end["freq"]
    vdd = settings["vdd"]
    half = vdd / 2
    time_axis = waves["time"]
    tap0 = measure.edge_times(time_axis, waves["v(xtop.tap0)"], half)
    tap7 = measure.edge_times(time_axis, waves["v(xtop.tap7)"], half)
    tap8 = measure.edge_times(time_axis, waves["v(xtop.tap8)"], half)
    out = measure.edge_times(time_axis, waves["v(clk_out)"], half)

    # Phase error per cycle after enable
    tap8_after = tap8[tap8 > enable_at]
    errors = measure.phase_errors(tap0, tap8_after)
    if len(errors) < LOCK_WINDOW + 10:
        raise measure.MeasurementError(f"{end['name']}: only {len(errors)} phase comparisons after enable")

    # Last window of reference cycles
    window_start = stop - LOCK_WINDOW * period - period / 2
    launches = tap0[(tap0 > window_start) & (tap0 < stop - period)]
    counts = measure.cycles_per_reference(out, launches)
    words = []
    for launch in launches:
        sample = launch + period / 2
        index = np.searchsorted(time_axis, sample)
        bits = [int(waves[f"v(word{k})"][index] > half) for k in range(6)]
        words.append(bits)
    word_ok = all(one_period_word(bits) for bits in words)
    early = int(waves["v(early)"][np.searchsorted(time_axis, launches[-1] + period / 2)] > half)
    movement = measure.window_movement(errors, LOCK_WINDOW)
    spe = measure.static_phase_error(errors, LOCK_WINDOW)
    locked = bool(word_ok and np.all(counts == 4) and movement < MOVEMENT_LIMIT_PS * 1e-12)

    # Settling of the phase error
    try:
        fit = measure.settling(errors)
        gain = fit["gain"]
    except measure.MeasurementError as error:
        log(f"{end['name']}: settling fit failed ({error})")
        gain = float("nan")

    # Closing spacing, tap 7 to the next tap 0, against an eighth of a period
    closing = []
    for launch in tap7[(tap7 > window_start) & (tap7 < stop - period)]:
        following = tap0[tap0 > launch]
        if len(following):
            closing.append(following[0] - launch - period / 8)
    closing_error = float(np.mean(closing)) if closing else float("nan")

    # Supply power over the lock window
    mask = time_axis > window_start
    current = -(waves["i(vsupply)"][mask] + waves["i(vline)"][mask])
    power = float(np.trapz(current * vdd, time_axis[mask]) / (time_axis[mask][-1] - time_axis[mask][0]))

    periods = measure.divided_periods(time_axis[mask], waves["v(clk_out)"][mask], half)
    return {
        "locked": locked, "word_ok": word_ok, "early": early, "counts": counts, "movement": movement,
        "spe": spe, "gain": gain, "closing_error": closing_error, "power": power, "errors": errors,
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
    settings = spice.corner()
    begun = time.time()
    log(f"corner {settings['name']}, behavioural blocks: {', '.join(behavioural) or 'none'}")
    devices = count_devices(behavioural)
    log(f"{devices} transistors in the top level")

    def one_end(end):
        band, vctrl_start, cpu_line, _ = choose_start(settings, end, behavioural)
        result, cpu_loop, waves = run_loop(settings, end, behavioural, band, vctrl_start)
        result.update(band=band, vctrl_start=vctrl_start, cpu=cpu_line + cpu_loop, waves=waves)
        log(f"{end['name']}: locked {result['locked']}, static phase error {result['spe'] * 1e12:.2f} ps, "
            f"gain {result['gain']:.3f}, movement {result['movement'] * 1e12:.2f} ps")
        return result

    with ThreadPoolExecutor(max_workers=len(ENDS)) as pool:
        results = list(pool.map(one_end, ENDS))

    # Figures
    locked = all(result["locked"] for result in results)
    spe = max(abs(result["spe"]) for result in results)
    bandwidth = max(measure.bandwidth_hz(result["gain"], end["freq"]) for result, end in zip(results, ENDS))
    power = results[0]["power"]
    print(f"locked = {int(locked)}")
    print(f"spe_ps = {spe * 1e12:.3f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    for result, end in zip(results, ENDS):
        tag = end["name"]
        print(f"band_{tag} = {result['band']}")
        print(f"vctrl_start_{tag} = {result['vctrl_start']:.4f}")
        print(f"vctrl_lock_{tag} = {result['vctrl_end']:.4f}")
        print(f"locked_{tag} = {int(result['locked'])}")
        print(f"spe_{tag}_ps = {result['spe'] * 1e12:.3f}")
        print(f"gain_{tag} = {result['gain']:.4f}")
        print(f"movement_{tag}_ps = {result['movement'] * 1e12:.3f}")
        print(f"closing_error_{tag}_ps = {result['closing_error'] * 1e12:.3f}")
        print(f"period_pp_{tag}_ps = {result['period_pp'] * 1e12:.3f}")
    print(f"devices = {devices}")
    print(f"cpu_seconds = {sum(result['cpu'] for result in results):.1f}")
    log(f"done in {time.time() - begun:.0f} s of wall time")
    if args.plot:
        plot(results)


def plot(results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.0))
    for result, end in zip(results, ENDS):
        errors = np.asarray(result["errors"]) * 1e12
        axes[0].plot(np.arange(len(errors)), errors, marker=".", label=f"{end['freq'] / 1e9:.2f} GHz")
        waves = result["waves"]
        axes[1].plot(waves["time"] * 1e9, waves["v(vctrl)"], label=f"{end['freq'] / 1e9:.2f} GHz")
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
