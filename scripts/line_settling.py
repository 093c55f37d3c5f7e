"""Bias settling of the line"""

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
from model import measure  # noqa: E402
from model.phase_domain import STAGES  # noqa: E402

TOLERANCE = 0.5e-12
STEP = 0.15
STEP_RAMP = 10e-12
# The edges of one run come a cycle apart, so runs with the step moved by a share of a cycle fill in
# the times between them.
OFFSETS = 8
CYCLES_BEFORE = 2
SPAN_AFTER = 6e-9
WORKERS = 2


def log(message):
    print(message, flush=True)


# Short line with a control step

def step_deck(settings, band, before, after, step_time, cycle):
    """Short line of the model bench at one band, vctrl stepped from before to after at step_time.

    The reference rises every cycle, from one cycle after the start, and stays high half a cycle.
    Returns the deck, the reference rise times and the stop time.
    """
    vdd = settings["vdd"]
    lines = [f"* short line with a control step, band {band}", spice.header_lines(settings).rstrip(),
             spice.netlist_lines(model_bench.LINE_CELLS).rstrip(), model_bench.OPTIONS]
    lines += model_bench.short_line()
    levels, complements = model_bench.band_levels(band, vdd)
    for index, name in enumerate(("b0", "b1", "b2", "b3")):
        lines.append(f"V{name} {name} 0 {levels[index]:.4f}")
        lines.append(f"Vb{name} b{name} 0 {complements[index]:.4f}")
    lines.append(f"Vctrl vctrl 0 PWL(0 {before:.5f} {model_bench.ps(step_time)} {before:.5f} "
                 f"{model_bench.ps(step_time + STEP_RAMP)} {after:.5f})")

    # Reference edges on the picosecond grid, the same in every run of a cycle
    count = CYCLES_BEFORE + 1 + int(np.ceil(SPAN_AFTER / cycle))
    rises = [round((index + 1) * cycle * 1e12) * 1e-12 for index in range(count)]
    half = round(cycle / 2 * 1e12) * 1e-12
    edge = model_bench.EDGE
    words = ["0 0"]
    for rise in rises:
        words.append(f"{model_bench.ps(rise - edge / 2)} 0 {model_bench.ps(rise + edge / 2)} {vdd:.4f} "
                     f"{model_bench.ps(rise + half - edge / 2)} {vdd:.4f} {model_bench.ps(rise + half + edge / 2)} 0")
    stop = rises[-1] + cycle
    words.append(f"{model_bench.ps(stop + 1e-9)} 0")
    lines.append(f"Vref ref_source 0 PWL({' '.join(words)})")
    lines += [".control", f"tran 1p {model_bench.ps(stop)} 0 {model_bench.ps(model_bench.LINE_STEP)}",
              "set wr_singlescale", "set wr_vecnames", "wrdata waves.txt v(tap0) v(tap1) v(vbn) v(vbp)",
              "echo run_complete_marker", ".endc", ".end"]
    return "\n".join(lines) + "\n", rises, stop


def cycle_delays(waves, rises, cycle, level):
    """Line delay (eight stages) of each reference cycle, tap 0 to tap 1 rising."""
    edges = {name: measure.edge_times(waves["time"], waves[name], level, rising=True) for name in ("v(tap0)", "v(tap1)")}
    delays = []
    for rise in rises:
        found = {}
        for name, times in edges.items():
            inside = times[(times > rise) & (times < rise + cycle / 2)]
            if len(inside) != 1:
                raise measure.MeasurementError(f"{name} has {len(inside)} rising edges in the cycle at "
                                               f"{rise * 1e9:.3f} ns")
            found[name] = inside[0]
        delays.append(STAGES * (found["v(tap1)"] - found["v(tap0)"]))
    return np.array(delays)


def settling_time(times, errors, tolerance=TOLERANCE):
    """Earliest time after the step from which every later error stays within tolerance.

    times are the reference edges after the step and errors the delay minus its settled value. Returns
    the time of the first edge of that last run of settled edges, or None when the last edge is outside.
    """
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if len(times) == 0 or len(times) != len(errors):
        raise measure.MeasurementError(f"{len(times)} edge times for {len(errors)} errors")
    order = np.argsort(times)
    times, errors = times[order], errors[order]
    outside = np.flatnonzero(np.abs(errors) > tolerance)
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(times) - 1:
        return None
    return float(times[outside[-1] + 1])


def run_step(settings, band, before, after, step_time, cycle, name):
    folder = spice.work_folder(f"settling/{settings['name']}/{name}")
    text, rises, stop = step_deck(settings, band, before, after, step_time, cycle)
    log(f"running {name}, step at {step_time * 1e9:.3f} ns, {stop * 1e9:.1f} ns")
    _, cpu = spice.run_timed(text, folder, "deck")
    waves = measure.read_wrdata(folder / "waves.txt", ["v(tap0)", "v(tap1)", "v(vbn)", "v(vbp)"], stop=stop)
    return np.array(rises), cycle_delays(waves, rises, cycle, settings["vdd"] / 2), cpu


def short_line_settling(settings, band, before, after):
    """Delay error of the short line against edge time after a control step, over OFFSETS runs."""
    stage = model_bench.stage_guess(settings, band, min(before, after))
    cycle = 2 * model_bench.slot_times(stage)
    direction = "up" if after > before else "down"
    jobs = [(f"band{band:02d}_{direction}_held", after, None)]
    for index in range(OFFSETS):
        step_time = CYCLES_BEFORE * cycle + (index + 0.5) * cycle / OFFSETS
        jobs.append((f"band{band:02d}_{direction}_{index}", before, step_time))
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run_step(settings, band, job[1], after,
                                                     job[2] if job[2] else CYCLES_BEFORE * cycle, cycle, job[0]),
                                jobs))
    _, held, cpu = results[0]
    times, errors = [], []
    for (_, _, step_time), (rises, delays, used) in zip(jobs[1:], results[1:]):
        cpu += used
        after_step = rises > step_time
        times.extend(rises[after_step] - step_time)
        errors.extend(delays[after_step] - held[after_step])
    return np.array(times), np.array(errors), held[-1], cpu


# Whole line check

def whole_line_check(settings, band, scales, supply=False):
    """Whole line band with the bench's settling waits times each scale, through the window or, with
    supply, through the supply run.

    Returns the delays at each scale and point, and their differences from the largest scale.
    """
    guesses = line.first_guess(settings, band)
    delays = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {}
        for scale in scales:
            waits = {"settle": scale * line.SETTLE, "first_settle": scale * line.FIRST_SETTLE}
            if supply:
                jobs[scale] = pool.submit(line.run_supply, settings, band, guesses["mid"], tag=f"supply_x{scale:g}",
                                          **waits)
            else:
                jobs[scale] = pool.submit(line.run_band, settings, band, guesses, tag=f"settle_x{scale:g}", **waits)
        for scale, job in jobs.items():
            delays[scale] = job.result()[1]
    longest = max(scales)
    differences = {scale: {name: point["delay"] - delays[longest][name]["delay"] for name, point in delays[scale].items()}
                   for scale in scales}
    return delays, differences


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), default="ss")
    parser.add_argument("--band", type=int, default=15)
    parser.add_argument("--whole", type=float, nargs="+", metavar="SCALE",
                        help="run the whole line band with the line bench's waits times each scale, in place "
                             "of the short line steps")
    parser.add_argument("--supply", action="store_true",
                        help="with --whole, run the line bench's supply run in place of the control steps")
    arguments = parser.parse_args()
    spice.use_corner(arguments.corner)
    settings = spice.corner()
    low = line.window(settings)["lo"]
    started = model_bench.children_cpu()
    log(f"bias settling at corner {settings['name']}, band {arguments.band}")

    results = {}
    steps = [] if arguments.whole else [(low + STEP, low), (low, low + STEP)]
    for before, after in steps:
        direction = "down" if after < before else "up"
        times, errors, final, _ = short_line_settling(settings, arguments.band, before, after)
        settled = settling_time(times, errors)
        shown = "not within the run" if settled is None else f"{settled * 1e9:.2f} ns"
        log(f"step {before:.3f} to {after:.3f} V, settled line delay {final * 1e9:.4f} ns")
        for time, error in sorted(zip(times, errors)):
            if time < 3e-9:
                log(f"  {time * 1e9:6.3f} ns after the step: {error * 1e12:+8.2f} ps")
        log(f"step {before:.3f} to {after:.3f} V: within {TOLERANCE * 1e12:.1f} ps from {shown} after the step")
        results[f"settle_{direction}_ns"] = settled * 1e9 if settled is not None else float("nan")

    if arguments.whole:
        delays, differences = whole_line_check(settings, arguments.band, arguments.whole, arguments.supply)
        for scale in arguments.whole:
            for name, point in delays[scale].items():
                results[f"whole_x{scale:g}_{name}_delay_ns"] = point["delay"] * 1e9
                results[f"whole_x{scale:g}_{name}_difference_ps"] = differences[scale][name] * 1e12
            if arguments.supply:
                results[f"whole_x{scale:g}_supply_sensitivity"] = line.supply_sensitivity(settings, delays[scale])
    results["cpu_seconds"] = model_bench.children_cpu() - started
    line.report(results)
    return 0


if __name__ == "__main__":
    line.run_guarded(main, "settling run")
