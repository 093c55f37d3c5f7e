"""Phase interpolator bench"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import line  # noqa: E402
import model_bench  # noqa: E402
import spice  # noqa: E402
from interpolator import CODE_BITS, CODE_PORTS, CODES, RETIME_LOAD  # noqa: E402
from model import measure  # noqa: E402

CELLS = ["pi"] + model_bench.LINE_CELLS
TAPS = 8
# The 1.0 GHz end, where the eight phases are 125 ps apart
PERIOD = 1.0e-9
SOURCE_OHMS = 50
EDGE = 20e-12
# Largest time step. On the first form of the cell the steps from code 0 to code 17 at 4 ps came within
# 0.1 ps of a run at 2 ps at tt, at half the CPU time. A run that stops on its step is repeated at 2 and
# then 1 ps.
STEP = 4e-12
# The supply ramps up from zero and the run starts from uic, so the first code of each run waits one
# period before its first launch.
RAMP_UP = 100e-12
LEAD = PERIOD
# The codes run in groups of consecutive codes, one transient a group, side by side. Each group pays for
# its own lead and closing period, so more groups cost a little more CPU for a shorter wall time.
GROUPS = 8
# Each code is held two periods. It changes a quarter period before a rising edge of tap sel, when every
# tap that the old and new codes select is low. That launch is not measured, the next one is.
CYCLES = 2
CHANGE_BEFORE_LAUNCH = PERIOD / 4
# A tap edge's 20 to 80 % time is 60 % of a linear ramp
RAMP_SHARE = 0.6
# Vectors that the deck writes and saves
PROBES = ["v(tap0)", "v(clk_retime)"]


def log(message):
    spice.say(f"[pi] {message}", sys.stderr)


def grid(seconds):
    """Time on the whole-picosecond grid, which keeps ngspice off 1e-24 s steps."""
    return round(seconds * 1e12) * 1e-12


# Tap edge at the lock point

def tap_edge(settings):
    """20 to 80 % rise time of tap 1 of the short line at its 1.0 GHz lock point, and the CPU seconds.

    The band is the one whose mid-window delay lies nearest one period, as the band search chooses, and
    the rise time comes from that band at the window ends and middle, interpolated at one period.
    """
    low, high = model_bench.window(settings)
    middle = settings["vdd"] / 2
    points = {}
    delays, cpu = model_bench.delays_at(settings, middle, log, list(range(16)), points)
    target = PERIOD / TAPS
    band = int(np.argmin(np.abs(np.asarray(delays) - target)))
    log(f"band {band} at mid-window, stage delay {delays[band] * 1e12:.1f} ps against {target * 1e12:.0f} ps")
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(model_bench.delays_at, settings, level, log, [band], points) for level in (low, high)]
        ends = [job.result() for job in jobs]
    cpu += sum(spent for _, spent in ends)
    controls = [low, middle, high]
    stage = [ends[0][0][0], delays[band], ends[1][0][0]]
    rises = [points[(band, float(level))]["rise"] for level in controls]
    rise, vctrl = lock_rise(controls, stage, rises, target)
    log(f"lock at {vctrl:.4f} V, tap 1 rise {rise * 1e12:.1f} ps from 20 to 80 %")
    return {"band": band, "vctrl": vctrl, "rise": rise}, cpu


def lock_rise(controls, stage, rises, target):
    """Rise time and control where the stage delay equals the target, by linear interpolation.

    The stage delay must fall as the control rises, and the target must lie inside the measured span.
    """
    controls, stage, rises = (np.asarray(values, dtype=float) for values in (controls, stage, rises))
    if not (len(controls) == len(stage) == len(rises) >= 2):
        raise measure.MeasurementError("lock point: controls, delays and rise times differ in length")
    order = np.argsort(controls)
    controls, stage, rises = controls[order], stage[order], rises[order]
    if np.any(np.diff(stage) >= 0):
        raise measure.MeasurementError("lock point: the stage delay does not fall as the control rises")
    if not stage[-1] <= target <= stage[0]:
        raise measure.MeasurementError(f"lock point: {target * 1e12:.1f} ps lies outside the band's "
                                       f"{stage[-1] * 1e12:.1f} to {stage[0] * 1e12:.1f} ps")
    return float(np.interp(target, stage[::-1], rises[::-1])), float(np.interp(target, stage[::-1], controls[::-1]))


# Deck

def launches(code, start):
    """Mid-supply time of the first rising edge of tap sel at or after start."""
    first = LEAD + (code >> 4) * PERIOD / TAPS
    cycles = max(0, int(np.ceil((start - first) / PERIOD - 1e-9)))
    return first + cycles * PERIOD


def schedule(codes=range(CODES)):
    """Change time and measured launch of each code of one run, in code order.

    Each code changes a quarter period before a launch of its tap sel, holds through that launch, and is
    measured on the next one. The first code stands from time zero and the next change comes no sooner
    than three quarters of a period after the last measured launch.
    """
    plan = []
    measured = None
    for code in codes:
        if measured is None:
            launch, change = launches(code, LEAD), 0.0
        else:
            launch = launches(code, measured + PERIOD)
            change = grid(launch - CHANGE_BEFORE_LAUNCH)
        measured = grid(launch + (CYCLES - 1) * PERIOD)
        plan.append({"code": code, "change": change, "launch": measured})
    return plan


def code_source(name, plan, vdd, stop):
    """PWL text of one code bit, each change a 20 ps edge."""
    bit = CODE_BITS.index(name)
    level = (plan[0]["code"] >> bit) & 1
    words = [f"0 {level * vdd:.4f}"]
    for entry in plan[1:]:
        new = (entry["code"] >> bit) & 1
        if new != level:
            words.append(f"{model_bench.ps(entry['change'])} {level * vdd:.4f} "
                         f"{model_bench.ps(entry['change'] + EDGE)} {new * vdd:.4f}")
            level = new
    words.append(f"{model_bench.ps(stop + 1e-9)} {level * vdd:.4f}")
    return " ".join(words)


def ramp_of(rise):
    """Linear tap ramp with the measured 20 to 80 % time, on a 2 ps grid so its middle is on the 1 ps grid."""
    return 2 * grid(rise / RAMP_SHARE / 2)


def groups():
    """Consecutive codes of each run, GROUPS runs of equal size."""
    if CODES % GROUPS:
        raise ValueError(f"{CODES} codes do not split into {GROUPS} equal groups")
    size = CODES // GROUPS
    return [list(range(first, first + size)) for first in range(0, CODES, size)]


def deck(settings, rise, codes=range(CODES), step=STEP):
    """Eight phases through 50 ohm with the line's edge, each code of codes held two periods.

    Returns text, plan, stop.
    """
    vdd = settings["vdd"]
    ramp = ramp_of(rise)
    plan = schedule(codes)
    stop = grid(plan[-1]["launch"] + PERIOD)
    lines = [f"* interpolator bench, codes {plan[0]['code']} to {plan[-1]['code']}",
             spice.header_lines(settings).rstrip(),
             spice.netlist_lines(CELLS).rstrip(), ".options method=trap",
             f"Vsupply vdd 0 PWL(0 0 {model_bench.ps(RAMP_UP)} {{vdd}})"]

    # Taps, crossing mid-supply at LEAD + k T/8 with 50 % duty
    for tap in range(TAPS):
        delay = grid(LEAD + tap * PERIOD / TAPS - ramp / 2)
        width = grid(PERIOD / 2 - ramp)
        lines.append(f"Vtap{tap} tapsource{tap} 0 PULSE(0 {{vdd}} {model_bench.ps(delay)} {model_bench.ps(ramp)} "
                     f"{model_bench.ps(ramp)} {model_bench.ps(width)} {model_bench.ps(PERIOD)})")
        lines.append(f"Rtap{tap} tapsource{tap} tap{tap} {SOURCE_OHMS}")

    # Code bits
    for name in CODE_BITS:
        lines.append(f"V{name} {name}source 0 PWL({code_source(name, plan, vdd, stop)})")
        lines.append(f"R{name} {name}source {name} {SOURCE_OHMS}")

    # Interpolator and load
    taps = " ".join(f"tap{tap}" for tap in range(TAPS))
    lines.append(f"Xpi {taps} {' '.join(CODE_PORTS)} clk_retime vdd 0 pi")
    lines.append(f"Cretime clk_retime 0 {RETIME_LOAD}")
    lines += spice.transient_lines(f"tran 1p {model_bench.ps(stop)} 0 {model_bench.ps(step)} uic", PROBES)
    return "\n".join(lines) + "\n", plan, stop


# Measurement

def code_edges(time, retime, level, plan):
    """Time of each code's measured rising edge of clk_retime: the first after its launch.

    The edge must come before the next code changes, so that the code alone made it, and the last code's
    as soon after its launch.
    """
    edges = measure.edge_times(time, retime, level, rising=True)
    found = []
    for index, entry in enumerate(plan):
        end = plan[index + 1]["change"] if index + 1 < len(plan) else entry["launch"] + PERIOD - CHANGE_BEFORE_LAUNCH
        if time[-1] < end:
            raise measure.MeasurementError(f"code {entry['code']}: the waveform ends at {time[-1] * 1e9:.3f} ns, "
                                           f"before the code's window ends at {end * 1e9:.3f} ns")
        after = edges[(edges > entry["launch"]) & (edges < end)]
        if len(after) != 1:
            raise measure.MeasurementError(f"code {entry['code']}: {len(after)} rising edges of clk_retime from "
                                           f"{entry['launch'] * 1e9:.3f} to {end * 1e9:.3f} ns, 1 expected")
        found.append(after[0])
    return np.array(found)


def code_phases(edges, reference, period):
    """Phase of each edge after the last rising edge of the reference tap before it, in [0, period)."""
    edges, reference = np.asarray(edges, dtype=float), np.asarray(reference, dtype=float)
    phases = []
    for edge in edges:
        before = reference[reference <= edge]
        if not len(before):
            raise measure.MeasurementError(f"no reference edge before the edge at {edge * 1e9:.3f} ns")
        phase = edge - before[-1]
        if not phase < period:
            raise measure.MeasurementError(f"the edge at {edge * 1e9:.3f} ns lies {phase * 1e12:.1f} ps after the "
                                           f"last reference edge, more than a period, so a reference edge is missing")
        phases.append(phase)
    return np.array(phases)


def interpolator_figures(phases, period):
    """Monotonicity, steps and integral nonlinearity of a full turn of codes.

    The INL is the largest distance from the ideal line of slope period/codes, offset by least squares.
    """
    _, steps, deviation = phase_deviation(phases, period)
    return {
        "monotonic": int(np.all(steps > 0)),
        "inl_ps": float(np.abs(deviation).max() * 1e12),
        "step_min_ps": float(steps.min() * 1e12),
        "step_max_ps": float(steps.max() * 1e12),
        "step_mean_ps": float(steps.mean() * 1e12),
        "worst_code": int(np.argmax(np.abs(deviation))),
        "smallest_step_code": int(np.argmin(steps)) + 1,
    }


def phase_deviation(phases, period):
    """Unwrapped phase of each code, the steps between codes and each code's distance from the ideal line.

    Each step is the phase difference of successive codes wrapped into half a period either way, and the
    codes with the closing step from the last code back to the first must turn once around the period.
    The ideal line has slope period/codes and its offset by least squares.
    """
    phases = np.asarray(phases, dtype=float)
    count = len(phases)
    if count < 3:
        raise measure.MeasurementError(f"{count} code phases, at least 3 needed")
    if not np.all(np.isfinite(phases)):
        raise measure.MeasurementError("a code phase is not a number")
    steps = (np.diff(phases) + period / 2) % period - period / 2
    closing = (phases[0] - phases[-1] + period / 2) % period - period / 2
    turns = (steps.sum() + closing) / period
    if abs(turns - 1) > 1e-6:
        raise measure.MeasurementError(f"the codes turn {turns:.3f} times around the period, once expected")
    unwrapped = phases[0] + np.concatenate([[0.0], np.cumsum(steps)])
    deviation = unwrapped - np.arange(count) * period / count
    deviation -= deviation.mean()
    return unwrapped, steps, deviation


def run_group(settings, rise, codes):
    """One group of codes in one transient. Returns the phases, the delay of its first code and the CPU seconds."""
    folder = spice.work_folder(f"pi/{settings['name']}/codes_{codes[0]:03d}")
    text, plan, stop = deck(settings, rise, codes)
    log(f"codes {codes[0]} to {codes[-1]}, {stop * 1e9:.1f} ns")
    _, cpu = model_bench.run_with_retry(text, folder, "codes", log,
                                        lambda step: deck(settings, rise, codes, step)[0])
    log(f"codes {codes[0]} to {codes[-1]} done in {cpu:.0f} CPU seconds")
    waves = measure.read_wrdata(folder / "waves.txt", PROBES, stop=stop)
    level = settings["vdd"] / 2
    edges = code_edges(waves["time"], waves["v(clk_retime)"], level, plan)
    reference = measure.edge_times(waves["time"], waves["v(tap0)"], level, rising=True)
    return code_phases(edges, reference, PERIOD), float(edges[0] - plan[0]["launch"]), cpu


def run_codes(settings, rise):
    """Every code, in groups side by side. Returns the figures and the CPU seconds."""
    log(f"all {CODES} codes in {GROUPS} runs, tap ramp {ramp_of(rise) * 1e12:.0f} ps")
    with ThreadPoolExecutor(GROUPS) as pool:
        jobs = [pool.submit(run_group, settings, rise, codes) for codes in groups()]
        try:
            runs = [job.result() for job in jobs]
        except BaseException:
            spice.stop_all()
            raise
    phases = np.concatenate([phases for phases, _, _ in runs])
    results = interpolator_figures(phases, PERIOD)
    results["latency_code0_ps"] = runs[0][1] * 1e12
    return results, sum(cpu for _, _, cpu in runs)


def main():
    _, settings = spice.bench_corner(argparse.ArgumentParser(description=__doc__), "pi bench")

    # Every finished ngspice run counts, the ones stopped on their time step too.
    started = model_bench.children_cpu()
    lock, _ = tap_edge(settings)
    results = {"lock_band": lock["band"], "lock_vctrl_v": lock["vctrl"], "tap_rise_ps": lock["rise"] * 1e12}
    figures, _ = run_codes(settings, lock["rise"])
    results.update(figures)
    results["cpu_seconds"] = model_bench.children_cpu() - started
    line.report(results)
    return 0


if __name__ == "__main__":
    # A short bench, so its runs are served before the chains
    with spice.bench_priority(spice.SHORT):
        line.run_guarded(main, "pi bench")
