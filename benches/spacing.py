"""Tap spacing bench

Runs the delay line with its bias and every real tap load, the combiner, and the output buffer on its
20 fF spine, with nominal devices and the control held where the line spans one reference period.
Prints, for each reference end, the eight tap spacings and their pk-pk, the combiner's delay from each
input, and the output period spread on both edges of the divided clock.

Run by hand with `--corner tt`, `ss`, `ff`, a crossing of the corner table in `benches/spice.py`, or
`all` for tt, ss and ff. Under signoff the corner comes from its
environment and `--corner` is ignored. `--end` picks one reference end, `--band` fixes the band,
`--first` sets the control of the first search run, and `--band` with `--vctrl` skips the search and
runs once at that point. A failed simulation or measurement ends the bench with exit code 1.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import spice  # noqa: E402
from model import measure  # noqa: E402

CELLS = ["dl_stage", "bias", "fld", "pfd", "tap_dummy", "comb_pulse", "comb_merge", "div2", "outbuf", "div8"]
LEVELS = ["dl_line", "comb"]

# Reference ends as in the loop bench: frequency, duty and the detector's mask mode at lock
ENDS = {
    "1000mhz": {"name": "1000mhz", "period": 1000e-12, "duty": 0.40, "mode": 0},
    "750mhz": {"name": "750mhz", "period": 1333e-12, "duty": 0.60, "mode": 1},
}
EDGE = 20e-12
SOURCE_OHMS = 50
MAX_STEP = 1e-12           # 250 steps an output cycle at 4.0 GHz
SETTLE = 3.5e-9            # bias and line settle from the uic start, 4 ns at ss and 0.75 GHz
MEASURE_CYCLES = 3
TAIL_CYCLES = 1.4          # lets the last measured edge reach the output

# Control search
WINDOW_MARGIN = 0.2
# Mid-window delay of band 0 in ns and the share one band step adds, for a first band guess only.
# A crossing takes the figure of its process.
BAND_ZERO = {"tt": 0.686, "ss": 0.97, "ff": 0.51}
BAND_STEP = 0.10
GAIN_GUESS = 1.7           # Kdl/D in 1/V at mid-window (line bench)
CLOSING_TOLERANCE = 0.3e-12
SEARCH_RUNS = 5


def log(message):
    spice.say(f"[spacing] {message}")


def say(line):
    """One figure line, written whole so lines of the two reference ends never mix."""
    spice.say(line)


def ps(time):
    """Time on the whole-picosecond grid, where ngspice keeps its breakpoints clean."""
    return f"{round(time * 1e12):d}p"


# Deck

def deck(settings, end, band, vctrl):
    period = end["period"]
    high = round(end["duty"] * period * 1e12) * 1e-12 - EDGE
    launch = 0.2e-9
    start = launch + np.ceil(SETTLE / period) * period
    stop = start + (MEASURE_CYCLES + TAIL_CYCLES) * period
    bits = [(band >> bit) & 1 for bit in range(4)]
    taps = " ".join(f"tap{tap}" for tap in range(9))
    lines = [f"* tap spacing bench {end['name']} band {band} vctrl {vctrl:.5f}\n", spice.header_lines(settings),
             spice.netlist_lines(CELLS), spice.level_lines(LEVELS)]

    # Supplies, band and held control
    lines.append("Vvdd vdd 0 {vdd}\nVline vdd_line 0 {vdd}\n")
    for bit in range(4):
        lines.append(f"Vband{bit} band{bit} 0 {bits[bit] * settings['vdd']}\n")
    lines.append(f"Vctrl vctrl 0 {vctrl:.6f}\n")

    # Reference through 50 ohm
    lines.append(f"Vref ref_source 0 PULSE(0 {{vdd}} {ps(launch)} {ps(EDGE)} {ps(EDGE)} {ps(high)} "
                 f"{ps(period)})\n")
    lines.append(f"Rref ref_source ref {SOURCE_OHMS}\nCref ref 0 {{1f*cfac}}\n")
    lines.append("Xdiv8 ref clk_logic vdd 0 div8\nClogic clk_logic 0 {1f*cfac}\n")

    # Line and bias
    lines.append(f"Xline ref {taps} vbn vbp band0 band1 band2 band3 vdd_line vdd 0 dl_line\n")
    lines.append("Xbias vctrl vbn vbp icp vdd_line 0 bias\nVicp icp 0 0\n")
    lines.append("Cvbn vbn 0 {1f*cfac*wfac}\nCvbp vbp 0 {1f*cfac*wfac}\n")

    # Detector
    lines.append(f"Xfld {taps} word0 word1 word2 word3 word4 word5 early vdd 0 fld\n")
    for name in ("word0", "word1", "word2", "word3", "word4", "word5", "early"):
        lines.append(f"C{name} {name} 0 {{1f*cfac}}\n")

    # Phase detector enabled, as at lock, and its dummies
    retimed = "tap4" in pfd_ports()
    lines.append(f"Xpfd tap0 {'tap4 ' if retimed else ''}tap8 pd_en mode up upb dn dnb vdd 0 pfd\n"
                 f"Vpden pd_en 0 {{vdd}}\nVmode mode 0 {end['mode'] * settings['vdd']}\n")
    for name in ("up", "upb", "dn", "dnb"):
        lines.append(f"C{name} {name} 0 {{1f*cfac}}\n")
    # The retiming input on tap 4 is a full detector input, so tap 4 then needs no dummy.
    for tap in range(1, 8):
        if not (retimed and tap == 4):
            lines.append(f"Xdummy{tap} tap{tap} vdd 0 tap_dummy\n")

    # Combiner, output buffer and spine, equal buffer on qb
    lines.append(f"Xcomb {taps} q qb vdd 0 comb\n")
    lines.append("Cq q 0 {1f*cfac}\nCqb qb 0 {1f*cfac}\n")
    lines.append("Xbuffer q clk_out vdd 0 outbuf\nCspine clk_out 0 {20f*cfac}\n")
    lines.append("Xbuffer_dummy qb clk_dummy vdd 0 outbuf\nCspine_dummy clk_dummy 0 {20f*cfac}\n")

    probes = ([f"v(tap{tap})" for tap in range(9)]
              + ["v(ref)", "v(xcomb.merged)", "v(q)", "v(clk_out)", "v(vbn)", "v(vbp)"])
    lines.append(".options method=trap\n.control\n"
                 f"tran 1p {ps(stop)} 0 {MAX_STEP:.0e} uic\n"
                 "set wr_singlescale\nset wr_vecnames\n"
                 f"wrdata waves.txt {' '.join(probes)}\n"
                 "echo run_complete_marker\n.endc\n.end\n")
    return "".join(lines), probes, start, stop


def pfd_ports():
    """Ports of the phase detector as the netlist now has them."""
    for line in (ROOT / "circuits" / "pfd.sp").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "pfd"]:
            return words[2:]
    raise measure.MeasurementError("circuits/pfd.sp holds no pfd subcircuit")


# Measurement

def analyse(settings, end, waves, start, stop):
    period = end["period"]
    half = settings["vdd"] / 2
    time = waves["time"]
    taps = [measure.edge_times(time, waves[f"v(tap{tap})"], half) for tap in range(9)]
    merged = measure.edge_times(time, waves["v(xcomb.merged)"], half)
    launches = taps[0][(taps[0] > start) & (taps[0] < start + (MEASURE_CYCLES - 0.5) * period)]
    if len(launches) < MEASURE_CYCLES:
        raise measure.MeasurementError(f"{end['name']}: {len(launches)} tap 0 edges in the measured window")

    # Edge of each tap after each launch
    spacing, delay, closing, comb = [], [], [], []
    for launch in launches:
        chain = [launch]
        for tap in range(1, 9):
            later = taps[tap][taps[tap] > chain[-1]]
            if len(later) == 0:
                raise measure.MeasurementError(f"tap {tap} did not follow the tap 0 edge at {launch:.4e} s")
            chain.append(later[0])
        following = taps[0][taps[0] > launch]
        if len(following) == 0:
            raise measure.MeasurementError(f"no tap 0 edge after {launch:.4e} s")
        chain = np.array(chain)
        steps = list(np.diff(chain[:8])) + [following[0] - chain[7]]
        spacing.append(steps)
        delay.append(chain[8] - chain[0])
        closing.append(following[0] - chain[8])
        # Combiner delay, tap edge to the next merged edge
        row = []
        for edge in chain[:8]:
            later = merged[merged > edge]
            if len(later) == 0:
                raise measure.MeasurementError(f"no merged edge after the tap edge at {edge:.4e} s")
            row.append(later[0] - edge)
        comb.append(row)
    spacing, comb = np.mean(spacing, axis=0), np.mean(comb, axis=0)

    # Divided clock from the first measured launch on
    inside = (time > launches[0]) & (time < stop)
    periods = measure.divided_periods(time[inside], waves["v(clk_out)"][inside], half)

    # Bias ripple over one measured cycle
    cycle = (time > launches[0]) & (time < launches[0] + period)
    return {
        "spacing": spacing, "comb": comb, "delay": float(np.mean(delay)), "drift": float(delay[-1] - delay[0]),
        "closing": float(np.mean(closing)),
        "rise_pp": measure.peak_to_peak(periods["rise"]), "fall_pp": measure.peak_to_peak(periods["fall"]),
        "all_pp": measure.peak_to_peak(periods["all"]), "periods": len(periods["all"]),
        "vbn_pp": float(np.ptp(waves["v(vbn)"][cycle])), "vbp_pp": float(np.ptp(waves["v(vbp)"][cycle])),
    }


def simulate(settings, end, band, vctrl, index):
    folder = spice.work_folder(f"spacing_{settings['name']}_{end['name']}")
    text, probes, start, stop = deck(settings, end, band, vctrl)
    name = f"run{index}"
    log(f"{settings['name']} {end['name']}: {name}, band {band}, vctrl {vctrl:.5f} V, {stop * 1e9:.1f} ns")
    _, cpu = spice.run_timed(text, folder, name)
    waves = measure.read_wrdata(folder / "waves.txt", probes, stop=stop)
    result = analyse(settings, end, waves, start, stop)
    result["cpu"] = cpu
    log(f"{settings['name']} {end['name']}: {name} line delay {result['delay'] * 1e12:.2f} ps, "
        f"closing error {result['closing'] * 1e12:+.2f} ps, {cpu:.0f} CPU seconds")
    return result


def search(settings, end, band=None, vctrl=None, first=None):
    """Band guess and control where tap 8 lands on the next tap 0, by secant steps."""
    period = end["period"]
    low, high = WINDOW_MARGIN, settings["vdd"] - WINDOW_MARGIN
    if vctrl is not None:
        return band, vctrl, simulate(settings, end, band, vctrl, 0)
    if band is None:
        ratio = period * 1e9 / BAND_ZERO.get(settings["name"], BAND_ZERO[settings["process"]])
        band = int(np.clip(np.rint((ratio - 1) / BAND_STEP), 0, 15))
    points = []
    vctrl = first if first is not None else 0.5 * (low + high)
    for index in range(SEARCH_RUNS):
        result = simulate(settings, end, band, vctrl, index)
        points.append((vctrl, result["delay"]))
        # The phase detector nulls tap 8 against the next tap 0, so the closing error is the target.
        error = -result["closing"]
        if abs(error) < CLOSING_TOLERANCE:
            return band, vctrl, result
        if len(points) == 1:
            slope = -GAIN_GUESS * result["delay"]
        else:
            (v0, d0), (v1, d1) = points[-2], points[-1]
            slope = (d1 - d0) / (v1 - v0)
        target = vctrl - error / slope
        # Band step where one period lies outside the window
        if not low <= target <= high and len(points) == 1:
            step = BAND_STEP * result["delay"] / (1 + BAND_STEP * band)
            moved = int(np.clip(band - np.rint(error / step), 0, 15))
            if moved != band:
                log(f"{settings['name']} {end['name']}: one period lies at {target:.3f} V, "
                    f"outside the window, trying band {moved}")
                band, points, vctrl = moved, [], 0.5 * (low + high)
                continue
        vctrl = float(np.clip(target, 0.05, settings["vdd"] - 0.05))
    raise measure.MeasurementError(f"{settings['name']} {end['name']}: the line did not reach one period "
                                   f"within {CLOSING_TOLERANCE * 1e12:.1f} ps in {SEARCH_RUNS} runs")


def report(settings, end, band, vctrl, result):
    tag = f"{settings['name']}_{end['name']}"
    spacing, comb = result["spacing"] * 1e12, result["comb"] * 1e12
    say(f"band_{tag} = {band}")
    say(f"vctrl_{tag}_v = {vctrl:.5f}")
    say(f"line_delay_{tag}_ps = {result['delay'] * 1e12:.3f}")
    say(f"closing_error_{tag}_ps = {result['closing'] * 1e12:.3f}")
    say(f"delay_drift_{tag}_ps = {result['drift'] * 1e12:.3f}")
    for tap in range(8):
        say(f"spacing{tap}_{tag}_ps = {spacing[tap]:.3f}")
    say(f"spacing_pp_{tag}_ps = {np.ptp(spacing):.3f}")
    for tap in range(8):
        say(f"comb_delay{tap}_{tag}_ps = {comb[tap]:.3f}")
    say(f"comb_delay_pp_{tag}_ps = {np.ptp(comb):.3f}")
    # Output period on both edges, and what the spacings and combiner delays predict for it
    edges = np.cumsum(np.concatenate([[0.0], spacing[:7]])) + comb
    cycle = np.diff(np.concatenate([edges, [edges[0] + end["period"] * 1e12]]))
    pairs = np.array([cycle[k] + cycle[(k + 1) % 8] for k in range(8)])
    say(f"period_pp_predicted_{tag}_ps = {np.ptp(pairs):.3f}")
    say(f"period_rise_pp_{tag}_ps = {result['rise_pp'] * 1e12:.3f}")
    say(f"period_fall_pp_{tag}_ps = {result['fall_pp'] * 1e12:.3f}")
    say(f"period_pp_{tag}_ps = {result['all_pp'] * 1e12:.3f}")
    say(f"vbn_ripple_{tag}_mv = {result['vbn_pp'] * 1e3:.3f}")
    say(f"vbp_ripple_{tag}_mv = {result['vbp_pp'] * 1e3:.3f}")
    say(f"cpu_seconds_{tag} = {result['cpu']:.0f}")


def run_end(settings, end, band, vctrl, first):
    band, vctrl, result = search(settings, end, band, vctrl, first)
    return settings, end, band, vctrl, result


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS) + ["all"])
    parser.add_argument("--end", choices=sorted(ENDS), help="one reference end only")
    parser.add_argument("--band", type=int, help="band code, skips the band guess")
    parser.add_argument("--vctrl", type=float, help="held control in volts, skips the search (needs --band)")
    parser.add_argument("--first", type=float, help="control of the first search run in volts")
    arguments = parser.parse_args()
    if arguments.vctrl is not None and arguments.band is None:
        parser.error("--vctrl needs --band")
    if os.environ.get("SIGNOFF_HEADER") or os.environ.get("SIGNOFF_CORNER"):
        corners = [spice.corner()]
    elif arguments.corner == "all":
        corners = [spice.CORNERS[name] for name in ("tt", "ss", "ff")]
    else:
        corners = [spice.CORNERS[arguments.corner]]
    ends = [ENDS[arguments.end]] if arguments.end else list(ENDS.values())

    # Two runs at once, one for each reference end
    jobs = [(settings, end) for settings in corners for end in ends]
    failed = False
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(run_end, settings, end, arguments.band, arguments.vctrl,
                               arguments.first) for settings, end in jobs]
        for future in futures:
            try:
                report(*future.result())
            except (spice.SimulationError, measure.MeasurementError) as error:
                log(f"failed: {error}")
                spice.stop_all()
                failed = True
    log("done" if not failed else "stopped on a failure")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
