"""False-lock detector block bench

Feeds the detector the nine taps of an ideal line of 0.98, 1.0, 1.5 and 2 reference periods at
40, 50 and 60 % duty, 1.0 GHz, and of 1.02 periods to show where early changes, and prints the sampled word and early bit of each case with the
value that an ideal sampler gives. Prints `name = value` figures.

Run by hand with `--corner` and a name from the corner table of `benches/spice.py` (tt, ss, ff or a
crossing such as ss_cold), or `all` for tt, ss and ff. Under signoff the corner comes from its
environment and `--corner` is ignored.
"""

import argparse
import os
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

CORNERS = spice.CORNERS
FREQ = 1.0e9
LINES = [0.98, 1.0, 1.02, 1.5, 2.0]     # line delay in reference periods
DUTIES = [0.4, 0.5, 0.6]
TAP_EDGE = 85e-12                 # linear ramp, about 68 ps from 10 to 90 %
SOURCE_OHMS = 50
START = 0.2e-9
CYCLES = 3
SAMPLED_CYCLES = [1, 2]           # clock edges whose word is read, after every tap has had its first edge
MARGIN = 15e-12                   # an ideal tap closer than this to the clock edge may read either way
WORD_TAPS = [1, 2, 3, 5, 6, 7]
OUTPUTS = ["word0", "word1", "word2", "word3", "word4", "word5", "early"]


def log(message):
    spice.say(f"[fld_block] {message}", sys.stderr)


def case_name(line, duty):
    return f"{line:.2f}t_d{round(duty * 100)}".replace(".", "p")


def ideal_bit(tap, line, duty):
    """Ideal sample of one tap at a tap 0 rising edge, and its distance to the nearest tap edge."""
    period = 1.0 / FREQ
    offset = (-tap * line * period / 8) % period
    high = offset < duty * period
    margin = min(offset, abs(offset - duty * period), period - offset)
    return int(high), margin


def deck(settings, duty):
    period = 1.0 / FREQ
    stop = START + CYCLES * period + 0.3e-9
    high = duty * period - TAP_EDGE
    lines = [f"* detector block bench, duty {duty:.2f}\n", spice.header_lines(settings),
             spice.netlist_lines(["fld"]),
             "* Supply ramp. The operating point fails on ASAP7 at some corners, so the run starts from zero.\n",
             "vdd vdd 0 PWL(0 0 100p {vdd})\n"]
    probes = []
    for index, line in enumerate(LINES):
        lines.append(f"* Ideal line of {line} periods\n")
        for tap in range(9):
            # Each tap starts inside the first period, so the line is in its steady state from then on.
            delay = START + (tap * line * period / 8) % period
            node = f"tap{index}_{tap}"
            lines.append(f"Vsource{index}_{tap} source{index}_{tap} 0 PULSE(0 {{vdd}} {delay:.5e} {TAP_EDGE:.3e} "
                         f"{TAP_EDGE:.3e} {high:.5e} {period:.5e})\n")
            lines.append(f"Rsource{index}_{tap} source{index}_{tap} {node} {SOURCE_OHMS}\n")
            lines.append(f"Cwire{index}_{tap} {node} 0 {{1f*cfac*wfac}}\n")
            lines.append(f"Vsense{index}_{tap} {node} pin{index}_{tap} 0\n")
        pins = " ".join(f"pin{index}_{tap}" for tap in range(9))
        outs = " ".join(f"{name}_{index}" for name in OUTPUTS)
        lines.append(f"Xdetector{index} {pins} {outs} vdd 0 fld\n")
        for name in OUTPUTS:
            lines.append(f"* Wire and synchroniser input\nCload{name}_{index} {name}_{index} 0 {{1.5f*cfac}}\n")
            probes.append(f"v({name}_{index})")
        probes.append(f"v(tap{index}_0)")
    probes.append("i(vsense0_1)")
    lines.append(".options method=trap\n.control\n"
                 f"tran 0.5p {stop:.4e} 0 1p uic\n"
                 "set wr_singlescale\nset wr_vecnames\n"
                 f"wrdata waves.txt {' '.join(probes)}\n"
                 "echo run_complete_marker\n.endc\n.end\n")
    return "".join(lines), probes, stop


def run_duty(settings, duty):
    folder = spice.work_folder(f"fld_block_{settings['name']}_d{round(duty * 100)}")
    text, probes, stop = deck(settings, duty)
    began = time.time()
    spice.run(text, folder, "fld")
    wall = time.time() - began
    waves = measure.read_wrdata(folder / "waves.txt", probes, stop=stop)
    t = waves["time"]
    level = settings["vdd"] / 2
    period = 1.0 / FREQ
    results = {}
    for index, line in enumerate(LINES):
        clock_edges = measure.edge_times(t, waves[f"v(tap{index}_0)"], level, rising=True)
        samples = []
        for cycle in SAMPLED_CYCLES:
            moment = clock_edges[cycle] + 0.5 * period
            bits = [int(np.interp(moment, t, waves[f"v({name}_{index})"]) > level) for name in OUTPUTS]
            samples.append(bits)
        stable = all(sample == samples[0] for sample in samples)
        results[line] = {"bits": samples[-1], "stable": stable}

    # Tap input charge over one rising edge of tap 1
    edge_start = START + period + LINES[0] * period / 8
    window = (t >= edge_start - 5e-12) & (t <= edge_start + TAP_EDGE + 60e-12)
    charge = np.trapezoid(waves["i(vsense0_1)"][window], t[window])
    return {"cases": results, "wall_s": wall, "cin": abs(charge) / settings["vdd"]}


def run_corner(settings):
    log(f"corner {settings['name']}: {settings['process']} {settings['vdd']} V {settings['temp']} C")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {duty: pool.submit(run_duty, settings, duty) for duty in DUTIES}
        outcome = {}
        for duty, future in futures.items():
            outcome[duty] = future.result()
            log(f"finished duty {duty:.2f}")

    errors = 0
    for duty in DUTIES:
        for line in LINES:
            case = outcome[duty]["cases"][line]
            name = case_name(line, duty)
            word = "".join(str(bit) for bit in case["bits"][:6])
            expected = []
            for tap, bit in zip(WORD_TAPS + [8], case["bits"]):
                value, margin = ideal_bit(tap, line, duty)
                if margin < MARGIN:
                    expected.append("x")
                else:
                    expected.append(str(value))
                    errors += int(bit != value)
            errors += int(not case["stable"])
            log(f"line {line:.2f} T duty {duty:.2f}: word {word} early {case['bits'][6]}, "
                f"ideal word {''.join(expected[:6])} early {expected[6]} (x may read either way)"
                + ("" if case["stable"] else ", word not stable"))
            print(f"word_{name} = {word}", flush=True)
            print(f"early_{name} = {case['bits'][6]}", flush=True)
    print(f"word_errors = {errors}", flush=True)
    print(f"tap_cin_ff = {outcome[0.5]['cin'] * 1e15:.3f}", flush=True)
    for duty in DUTIES:
        print(f"wall_d{round(duty * 100)}_s = {outcome[duty]['wall_s']:.1f}", flush=True)
    return errors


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
        return 1
    log("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
