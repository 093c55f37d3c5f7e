"""Phase detector block bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

import spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402


PERIOD = 1e-9
EDGE = 20e-12
SWEEP_STEPS_PS = [-50, -20, -5, -2, 0, 2, 5, 20, 50]
SWEEP_FIRST_EDGE = 0.5e-9
SWEEP_STOP = 5.2e-9
SWEEP_CYCLES = (2, 3, 4)
MASK_STOP = 6.5e-9
PD_OFF_TIME = 5.25e-9
LAST_CYCLE = 4.0e-9
# An up or dn edge counts as caused by its input when it follows that input's edge by less than this.
CAUSE_WINDOW = 150e-12
MASK_CASES = [
    # name, mode, duty, tap8 rise after tap0 rise (s), expected up minus dn width (s), pd_en rise times
    ("short60", 0, 0.6, 0.52e-9, -0.48e-9, [1.05e-9, 1.45e-9, 1.70e-9]),
    ("long60", 1, 0.6, 0.48e-9, 0.48e-9, [1.05e-9, 1.45e-9, 1.70e-9]),
    ("short40", 0, 0.4, 0.70e-9, -0.30e-9, [1.30e-9]),
    ("long40", 1, 0.4, 0.30e-9, 0.30e-9, [1.30e-9]),
]


def figure(name, value, unit=""):
    print(f"{name} = {value:.6g}{(' ' + unit) if unit else ''}", flush=True)


def progress(text):
    print(f"pfd_block: {text}", flush=True)


def clock(name, first_edge, duty, vdd):
    """Clock through 50 ohm with 20 ps edges, first rise centred on first_edge."""
    flat = duty * PERIOD - EDGE
    delay = first_edge - EDGE / 2
    return (f"V{name} {name}_source 0 PULSE(0 {vdd} {delay:.6e} {EDGE} {EDGE} {flat:.6e} {PERIOD})\n"
            f"R{name} {name}_source {name} 50\n")


def enable(name, rise, vdd, fall=None):
    points = f"0 0 {rise - EDGE / 2:.6e} 0 {rise + EDGE / 2:.6e} {vdd}"
    if fall is not None:
        points += f" {fall - EDGE / 2:.6e} {vdd} {fall + EDGE / 2:.6e} 0"
    return f"V{name} {name}_source 0 PWL({points})\nR{name} {name}_source {name} 50\n"


def detector(name, mode, vdd):
    """One phase detector with its pump as load, vctrl held by a source."""
    return (f"V{name}_mode {name}_mode_source 0 {mode * vdd}\n"
            f"R{name}_mode {name}_mode_source {name}_mode 50\n"
            f"X{name}_pfd {name}_tap0 {name}_tap8 {name}_pd_en {name}_mode "
            f"{name}_up {name}_upb {name}_dn {name}_dnb vdd 0 pfd\n"
            + "".join(f"C{name}_{port} {name}_{port} 0 1f\n" for port in ("up", "upb", "dn", "dnb"))
            + f"V{name}_sense {name}_hold {name}_vctrl 0\n"
            f"X{name}_cp {name}_up {name}_upb {name}_dn {name}_dnb {name}_vctrl 0 0 vdd 0 cp\n")


def deck(title, body, probes, stop, settings):
    # Add 10 G from every node to ground, because at ff and -40 C the operating point of many
    # detectors in one deck fails to converge without it. It costs 70 pA a node.
    lines = [f"* {title}", spice.header_lines(settings).rstrip(),
             spice.netlist_lines(["pfd", "cp"]).rstrip(), ".options method=trap rshunt=1e10",
             "Vsupply vdd 0 {vdd}", f"Vhold hold 0 {settings['vdd'] / 2:.4f}", body.rstrip(),
             ".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop:.4e} 0 1p",
             f"wrdata waves.txt {' '.join(probes)}".lower(), "echo run_complete_marker", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rising(waves, name, level):
    try:
        return measure.edge_times(waves["time"], waves[name], level, rising=True)
    except measure.MeasurementError:
        return np.array([])


def falling(waves, name, level):
    try:
        return measure.edge_times(waves["time"], waves[name], level, rising=False)
    except measure.MeasurementError:
        return np.array([])


def pulse_width(rises, falls, after, before):
    """Width of the first pulse that rises inside [after, before)."""
    inside = rises[(rises >= after) & (rises < before)]
    if len(inside) == 0:
        raise measure.MeasurementError(f"no pulse between {after:.4e} and {before:.4e} s")
    start = inside[0]
    ends = falls[falls > start]
    if len(ends) == 0:
        raise measure.MeasurementError(f"pulse at {start:.4e} s never falls")
    return ends[0] - start


def sweep(settings, folder):
    vdd = settings["vdd"]
    level = vdd / 2
    body = ""
    probes = []
    for step in SWEEP_STEPS_PS:
        name = f"s{step + 100}"
        body += clock(f"{name}_tap0", SWEEP_FIRST_EDGE, 0.5, vdd)
        body += clock(f"{name}_tap8", SWEEP_FIRST_EDGE + step * 1e-12, 0.5, vdd)
        body += enable(f"{name}_pd_en", 0.2e-9, vdd)
        body += detector(name, 1, vdd)
        body += f"V{name}_holdsource {name}_hold hold 0\n"
        probes += [f"v({name}_up)", f"v({name}_dn)", f"i(v{name}_sense)"]
        if step == 0:
            probes += [f"v({name}_tap0)", f"v({name}_tap8)", f"v(x{name}_pfd.refclock)",
                       f"v(x{name}_pfd.lineclock)", f"v(x{name}_pfd.refreset)", f"v(x{name}_pfd.linereset)"]
    # add zero phase at both ends of the control window
    for label, hold in (("low", 0.2), ("high", vdd - 0.2)):
        name = f"z{label}"
        body += clock(f"{name}_tap0", SWEEP_FIRST_EDGE, 0.5, vdd)
        body += clock(f"{name}_tap8", SWEEP_FIRST_EDGE, 0.5, vdd)
        body += enable(f"{name}_pd_en", 0.2e-9, vdd)
        body += detector(name, 1, vdd)
        body += f"V{name}_holdsource {name}_hold 0 {hold:.4f}\n"
        probes.append(f"i(v{name}_sense)")
    spice.run(deck("phase sweep", body, probes, SWEEP_STOP, settings), folder, "sweep")
    cpu = spice.run.last_cpu_seconds
    waves = measure.read_wrdata(folder / "waves.txt", [p for p in probes], stop=SWEEP_STOP)
    time = waves["time"]

    # measure widths and charge per step
    differences, charges, up_widths, down_widths = [], [], [], []
    for step in SWEEP_STEPS_PS:
        name = f"s{step + 100}"
        up_rises, up_falls = rising(waves, f"v({name}_up)", level), falling(waves, f"v({name}_up)", level)
        dn_rises, dn_falls = rising(waves, f"v({name}_dn)", level), falling(waves, f"v({name}_dn)", level)
        up_list, dn_list, charge_list = [], [], []
        for cycle in SWEEP_CYCLES:
            edge = SWEEP_FIRST_EDGE + cycle * PERIOD
            up_list.append(pulse_width(up_rises, up_falls, edge - 0.3 * PERIOD, edge + 0.3 * PERIOD))
            dn_list.append(pulse_width(dn_rises, dn_falls, edge - 0.3 * PERIOD, edge + 0.3 * PERIOD))
            window = (time >= edge - 0.4 * PERIOD) & (time <= edge + 0.6 * PERIOD)
            charge_list.append(-np.trapezoid(waves[f"i(v{name}_sense)"][window], time[window]))
        up_widths.append(np.mean(up_list))
        down_widths.append(np.mean(dn_list))
        differences.append(np.mean(up_list) - np.mean(dn_list))
        charges.append(np.mean(charge_list))
        progress(f"step {step:+d} ps: up {up_widths[-1] * 1e12:.1f} ps, dn {down_widths[-1] * 1e12:.1f} ps, "
                 f"charge {charges[-1] * 1e18:.1f} aC")
    steps = np.array(SWEEP_STEPS_PS) * 1e-12
    differences = np.array(differences)
    charges = np.array(charges)

    # check linearity and dead zone
    slope, intercept = np.polyfit(steps, differences, 1)
    residual = differences - (slope * steps + intercept)
    small = np.abs(steps) <= 5e-12
    small_slope = np.polyfit(steps[small], differences[small], 1)[0]
    signs = np.sign(differences[steps != 0]) == np.sign(steps[steps != 0])
    figure("width_gain", slope)
    figure("width_gain_small", small_slope)
    figure("width_offset_ps", intercept * 1e12, "ps")
    figure("width_linearity_ps", np.max(np.abs(residual)) * 1e12, "ps")
    figure("sign_correct", float(np.all(signs)))
    zero = SWEEP_STEPS_PS.index(0)
    figure("reset_width_ps", (up_widths[zero] + down_widths[zero]) / 2 * 1e12, "ps")
    figure("up_width_at_zero_ps", up_widths[zero] * 1e12, "ps")
    figure("dn_width_at_zero_ps", down_widths[zero] * 1e12, "ps")

    # find pump charge null
    charge_slope, charge_intercept = np.polyfit(steps[small], charges[small], 1)
    figure("charge_gain_ua", charge_slope * 1e6, "uA")
    figure("null_offset_ps", -charge_intercept / charge_slope * 1e12, "ps")
    for label in ("low", "high"):
        charge_list = []
        for cycle in SWEEP_CYCLES:
            edge = SWEEP_FIRST_EDGE + cycle * PERIOD
            window = (time >= edge - 0.4 * PERIOD) & (time <= edge + 0.6 * PERIOD)
            charge_list.append(-np.trapezoid(waves[f"i(vz{label}_sense)"][window], time[window]))
        figure(f"null_offset_{label}_ps", -np.mean(charge_list) / charge_slope * 1e12, "ps")

    # compare input paths
    name = f"s{100}"
    tap0 = rising(waves, f"v({name}_tap0)", level)
    tap8 = rising(waves, f"v({name}_tap8)", level)
    ref_clock = rising(waves, f"v(x{name}_pfd.refclock)", level)
    line_clock = rising(waves, f"v(x{name}_pfd.lineclock)", level)
    ref_delays, line_delays = [], []
    for cycle in SWEEP_CYCLES:
        edge = SWEEP_FIRST_EDGE + cycle * PERIOD
        ref_in = tap0[np.argmin(np.abs(tap0 - edge))]
        line_in = tap8[np.argmin(np.abs(tap8 - edge))]
        ref_delays.append(ref_clock[ref_clock > ref_in][0] - ref_in)
        line_delays.append(line_clock[line_clock > line_in][0] - line_in)
    figure("ref_path_delay_ps", np.mean(ref_delays) * 1e12, "ps")
    figure("line_path_delay_ps", np.mean(line_delays) * 1e12, "ps")
    figure("path_mismatch_ps", (np.mean(ref_delays) - np.mean(line_delays)) * 1e12, "ps")

    # measure reset pulse
    resets = []
    for node in ("refreset", "linereset"):
        starts = rising(waves, f"v(x{name}_pfd.{node})", level)
        ends = falling(waves, f"v(x{name}_pfd.{node})", level)
        edge = SWEEP_FIRST_EDGE + SWEEP_CYCLES[-1] * PERIOD
        resets.append(pulse_width(starts, ends, edge, edge + 0.4 * PERIOD))
    figure("reset_signal_width_ps", np.mean(resets) * 1e12, "ps")
    return cpu


def mask(settings, folder):
    vdd = settings["vdd"]
    level = vdd / 2
    body = ""
    probes = []
    instances = []
    for case, mode, duty, offset, expected, enables in MASK_CASES:
        for index, rise in enumerate(enables):
            name = f"{case}_{index}"
            instances.append((name, case, offset, expected, rise))
            body += clock(f"{name}_tap0", 1.0e-9, duty, vdd)
            body += clock(f"{name}_tap8", offset, duty, vdd)
            body += enable(f"{name}_pd_en", rise, vdd, PD_OFF_TIME)
            body += detector(name, mode, vdd)
            body += f"V{name}_holdsource {name}_hold hold 0\n"
            probes += [f"v({name}_tap0)", f"v({name}_tap8)", f"v({name}_up)", f"v({name}_dn)"]
    spice.run(deck("mask modes", body, probes, MASK_STOP, settings), folder, "mask")
    cpu = spice.run.last_cpu_seconds
    waves = measure.read_wrdata(folder / "waves.txt", probes, stop=MASK_STOP)
    time = waves["time"]

    false_edges = 0
    worst_pairing = 0.0
    worst_off = 0.0
    for name, case, offset, expected, rise in instances:
        tap0 = rising(waves, f"v({name}_tap0)", level)
        tap8 = rising(waves, f"v({name}_tap8)", level)
        up_rises, up_falls = rising(waves, f"v({name}_up)", level), falling(waves, f"v({name}_up)", level)
        dn_rises, dn_falls = rising(waves, f"v({name}_dn)", level), falling(waves, f"v({name}_dn)", level)

        # check that every output edge follows its own input edge
        for edges, inputs in ((up_rises, tap0), (dn_rises, tap8)):
            for edge in edges:
                earlier = inputs[inputs < edge]
                if len(earlier) == 0 or edge - earlier[-1] > CAUSE_WINDOW:
                    false_edges += 1
                    progress(f"{name}: output edge at {edge * 1e9:.3f} ns without an input edge before it")

        # check pairing in the last full cycle before pd_en falls
        edge = LAST_CYCLE
        up_width = pulse_width(up_rises, up_falls, edge - 0.1e-9, edge + 0.9e-9)
        dn_width = pulse_width(dn_rises, dn_falls, edge - 0.1e-9 + (offset if expected < 0 else 0.0),
                               edge + 0.9e-9 + (offset if expected < 0 else 0.0))
        error = (up_width - dn_width) - expected
        worst_pairing = max(worst_pairing, abs(error))

        # check outputs stay low once pd_en falls
        after = time > PD_OFF_TIME + 0.15e-9
        high = max(waves[f"v({name}_up)"][after].max(), waves[f"v({name}_dn)"][after].max())
        worst_off = max(worst_off, high)
        progress(f"{name}: pd_en at {rise * 1e9:.2f} ns, up {up_width * 1e12:.0f} ps, dn {dn_width * 1e12:.0f} ps, "
                 f"pairing error {error * 1e12:.1f} ps, highest output after pd_en falls {high:.3f} V")
    figure("mask_false_edges", false_edges)
    figure("mask_pairing_error_ps", worst_pairing * 1e12, "ps")
    figure("disabled_output_max_v", worst_off, "V")
    return cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), help="corner for a run by hand")
    arguments = parser.parse_args()
    if arguments.corner:
        spice.use_corner(arguments.corner)
    settings = spice.corner()
    progress(f"corner {settings['name']}, vdd {settings['vdd']} V, {settings['temp']} C")
    progress("running the phase sweep")
    cpu = sweep(settings, spice.work_folder(f"pfd_block_{settings['name']}/sweep"))
    progress("running the mask cases")
    cpu += mask(settings, spice.work_folder(f"pfd_block_{settings['name']}/mask"))
    figure("cpu_s", cpu, "s")
    progress("done")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, OSError, ValueError, IndexError) as error:
        print(f"pfd_block: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
