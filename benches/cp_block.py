"""Charge pump block bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

import spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402


REFERENCES_GHZ = (1.0, 0.75)
SWEEP_STEP = 0.005
# The leakage sweep with the pump off steps finer. At ss, -40 C and 0.735 V a 5 mV step finds no
# solution at vctrl 0.27 V (note on the pump leakage sweep at ss_cold_high_supply).
LEAKAGE_STEP = 0.001
CAPACITANCE_FREQUENCY = 100e6
WINDOW_MARGIN = 0.2
# The lock point lies inside this share of the control window, centred
MIDDLE_SHARE = 0.6
WINDOW_POINTS = 7
PRESET_TOLERANCE = 5e-3

# Null deck, driven by the real detector
PERIOD = 1e-9
EDGE = 20e-12
FIRST_EDGE = 0.5e-9
NULL_STEP = 4e-12
NULL_CYCLES = (2, 3)
NULL_STOP = 4.2e-9


def figure(name, value, unit=""):
    spice.say(f"cp.{name} = {value:.6g}{(' ' + unit) if unit else ''}")


def progress(text):
    spice.say(f"cp_block: {text}")


def window(vdd):
    """Control window and its middle share."""
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    edge = (1 - MIDDLE_SHARE) / 2 * (high - low)
    return low, high, low + edge, high - edge


def drive(node, level, vdd):
    """Static logic input through 50 ohm."""
    return f"V{node} {node}_source 0 {level * vdd}\nR{node} {node}_source {node} 50\n"


def pump(name, control, up, upb, dn, dnb, mid="0", fast="0"):
    """Bias and pump as in the top level, the bias reference on a 1 fF wire."""
    return (f"Xbias_{name} {control} vbn_{name} vbp_{name} icp_{name} vdd 0 bias\n"
            f"Cvbn_{name} vbn_{name} 0 1f\nCvbp_{name} vbp_{name} 0 1f\nCicp_{name} icp_{name} 0 1f\n"
            f"Xcp_{name} {up} {upb} {dn} {dnb} {control} icp_{name} {mid} {fast} vdd 0 cp\n")


def static_deck(settings):
    """Up, down and off currents and the bias input current against vctrl, rail to rail."""
    vdd = settings["vdd"]
    # Add 10 G from every node to ground, because the sweep's first point at vctrl 0 V does not
    # converge at ss and -40 C without it. The shunts add about 0.6 nA to the off current, so the
    # leakage comes from a deck of its own with far weaker shunts.
    lines = ["* pump currents against vctrl", spice.header_lines(settings).rstrip(),
             spice.netlist_lines(["bias", "cp"]).rstrip(), ".options method=trap rshunt=1e10",
             "Vsupply vdd 0 {vdd}", f"Vcontrol vc 0 dc {vdd / 2:.4f} ac 1"]

    # hold up on, down on, both off
    cases = {"up": (1, 0, 0, 1), "down": (0, 1, 1, 0), "off": (0, 1, 0, 1)}
    for name, (up, upb, dn, dnb) in cases.items():
        for port, level in (("up", up), ("upb", upb), ("dn", dn), ("dnb", dnb)):
            lines.append(drive(f"{port}_{name}", level, vdd).rstrip())
        lines.append(f"Vsense_{name} vc vctrl_{name} 0")
        lines.append(pump(name, f"vctrl_{name}", f"up_{name}", f"upb_{name}", f"dn_{name}",
                          f"dnb_{name}").rstrip())

    # The input mirror current is the sum of the input and supply legs, read from their resistors.
    lines += [".control", "save all @r.xbias_off.rdeg[i] @r.xbias_off.rsup[i]",
              f"dc Vcontrol 0 {vdd:.4f} {SWEEP_STEP}",
              "wrdata static.txt i(Vsense_up) i(Vsense_down) i(Vsense_off) "
              "@r.xbias_off.rdeg[i] @r.xbias_off.rsup[i]",
              # take the loop capacitance from the off pump's admittance at mid window
              f"ac lin 1 {CAPACITANCE_FREQUENCY:.0f} {CAPACITANCE_FREQUENCY:.0f}",
              f"let capacitance = imag(i(Vsense_off)) / (2 * pi * {CAPACITANCE_FREQUENCY:.0f})",
              "wrdata capacitance.txt capacitance",
              "echo run_complete_marker", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(settings):
    """Current into vctrl with the pump off, over the control window."""
    vdd = settings["vdd"]
    low, high, _, _ = window(vdd)
    # Shunts of 1 T from every node still let the first point converge at ss and -40 C, and add
    # only a few pA to the off current.
    lines = ["* pump leakage over the window", spice.header_lines(settings).rstrip(),
             spice.netlist_lines(["bias", "cp"]).rstrip(), ".options method=trap rshunt=1e12",
             "Vsupply vdd 0 {vdd}", f"Vcontrol vc 0 {low:.4f}"]
    for port, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)):
        lines.append(drive(f"{port}_off", level, vdd).rstrip())
    lines.append("Vsense_off vc vctrl_off 0")
    lines.append(pump("off", "vctrl_off", "up_off", "upb_off", "dn_off", "dnb_off").rstrip())
    lines += [".control", f"dc Vcontrol {low:.4f} {high:.4f} {LEAKAGE_STEP}", "wrdata leakage.txt i(Vsense_off)",
              "echo run_complete_marker", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock(name, first_edge, vdd):
    """50 % clock through 50 ohm with 20 ps edges, first rise centred on first_edge."""
    flat = PERIOD / 2 - EDGE
    delay = first_edge - EDGE / 2
    return (f"V{name} {name}_source 0 PULSE(0 {vdd} {delay:.6e} {EDGE} {EDGE} {flat:.6e} {PERIOD})\n"
            f"R{name} {name}_source {name} 50\n")


def preset_nodesets(names, vdd):
    """Idle preset nodes of each pump, as nodesets for the null deck's operating point.

    With the first bias this deck found no operating point at ss_cold, with singular matrices inside the
    off switch Nmidswp (pump null deck cold note). The presets are off here, so their inverters sit at vdd
    and their dividers at vdd/2 and 0.7 vdd. A nodeset only starts the search and is then released.
    """
    levels = {"midb": vdd, "fastb": vdd, "midlevel": vdd / 2, "fastlevel": 0.7 * vdd}
    return [f".nodeset v(xcp_{name}.{node})={level:.4f}" for name in names for node, level in levels.items()]


def null_deck(settings, levels):
    """Detector and pump at each level, tap 8 just before and just after tap 0."""
    vdd = settings["vdd"]
    body, probes, names = [], [], []
    for index, level in enumerate(levels):
        for sign, step in (("early", -NULL_STEP), ("late", NULL_STEP)):
            name = f"n{index}{sign}"
            names.append((index, step, name))
            body.append(clock(f"tap0_{name}", FIRST_EDGE, vdd).rstrip())
            body.append(clock(f"tap8_{name}", FIRST_EDGE + step, vdd).rstrip())
            # place tap 4 half a period after tap 0, as on a locked line
            body.append(clock(f"tap4_{name}", FIRST_EDGE + PERIOD / 2, vdd).rstrip())
            body.append(f"Xpfd_{name} tap0_{name} tap4_{name} tap8_{name} pd_en mode up_{name} upb_{name} "
                        f"dn_{name} dnb_{name} vdd 0 pfd")
            body += [f"Cw{port}_{name} {port}_{name} 0 1f" for port in ("up", "upb", "dn", "dnb")]
            body.append(f"Vhold_{name} hold_{name} 0 {level:.4f}")
            body.append(f"Vsense_{name} hold_{name} vctrl_{name} 0")
            body.append(pump(name, f"vctrl_{name}", f"up_{name}", f"upb_{name}", f"dn_{name}",
                             f"dnb_{name}").rstrip())
            probes.append(f"i(vsense_{name})")

    # Add 10 G from every node to ground, because at ff and -40 C the operating point of many
    # detectors in one deck fails to converge without it. Do not go lower, because 1 G discharges
    # the detector's dynamic nodes and moved the null by 0.2 ps at tt.
    lines = ["* pump null with the real detector", spice.header_lines(settings).rstrip(),
             spice.netlist_lines(["pfd", "bias", "cp"]).rstrip(), ".options method=trap rshunt=1e10",
             "Vsupply vdd 0 {vdd}", drive("mode", 1, vdd).rstrip(),
             f"Vpd_en pd_en_source 0 PWL(0 0 190p 0 210p {vdd})", "Rpd_en pd_en_source pd_en 50"]
    lines += body
    lines += preset_nodesets([name for _, _, name in names], vdd)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {NULL_STOP:.4e} 0 1p",
              f"wrdata null.txt {' '.join(probes)}", "echo run_complete_marker", ".endc", ".end"]
    return "\n".join(lines) + "\n", names, probes


def preset_deck(settings):
    """Mid and fast presets from the far rail into the loop capacitor."""
    vdd = settings["vdd"]
    lines = ["* presets into the loop capacitor", spice.header_lines(settings).rstrip(),
             spice.netlist_lines(["bias", "cp"]).rstrip(), ".options method=trap rshunt=1e10",
             "Vsupply vdd 0 {vdd}"]
    cases = {"mid": ("preset_mid", 0.0), "fast": ("preset_fast", 0.0), "midhigh": ("preset_mid", vdd)}
    for name, (which, initial) in cases.items():
        for port, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)):
            lines.append(drive(f"{port}_{name}", level, vdd).rstrip())
        mid = f"preset_{name}" if which == "preset_mid" else "0"
        fast = f"preset_{name}" if which == "preset_fast" else "0"
        lines.append(f"Vpreset_{name} preset_{name}_source 0 PULSE(0 {vdd} 1n 20p 20p 30n 60n)")
        lines.append(f"Rpreset_{name} preset_{name}_source preset_{name} 50")
        lines.append(pump(name, f"vctrl_{name}", f"up_{name}", f"upb_{name}", f"dn_{name}", f"dnb_{name}",
                          mid, fast).rstrip())
        # add the control net wire of the top level
        lines.append(f"Cwire_{name} vctrl_{name} 0 1f")
        lines.append(f".ic v(vctrl_{name})={initial}")
    lines += [".control", "tran 2p 31n 0 2p",
              "wrdata preset.txt v(vctrl_mid) v(vctrl_fast) v(vctrl_midhigh)",
              "echo run_complete_marker", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def load(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise ValueError(f"{path} has {data.shape} values, expected {2 * columns} columns")
    # take y columns, wrdata writes x and y for every vector
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def settle_time(time, wave, start, final):
    outside = np.nonzero(np.abs(wave - final) > PRESET_TOLERANCE)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last >= len(time) - 2:
        raise RuntimeError("preset did not settle inside the run")
    return time[last + 1] - start


def at(control, values, level):
    return float(np.interp(level, control, values))


def static_figures(settings, folder):
    vdd = settings["vdd"]
    low, high, middle_low, middle_high = window(vdd)
    control, (up, down, _, input_leg, supply_leg) = load(folder / "static.txt", 5)

    # turn source currents into pump currents
    up_current = -up
    down_current = down
    bias_current = np.abs(input_leg) + np.abs(supply_leg)
    gm = np.gradient(bias_current, control)
    ratio = down_current / bias_current
    mismatch = (up_current - down_current) / ((up_current + down_current) / 2) * 100
    capacitance = float(np.atleast_2d(np.loadtxt(folder / "capacitance.txt"))[0, 1])
    if not 10e-15 < capacitance < 10e-12:
        raise ValueError(f"loop capacitance {capacitance:.3e} F is not plausible")
    bandwidth = ratio * gm / (2 * np.pi * capacitance)

    # tabulate across the window
    progress(f"loop capacitor {capacitance * 1e15:.1f} fF, middle window {middle_low:.3f} to {middle_high:.3f} V")
    progress("  vctrl V   bias uA   gm uS     up uA   down uA  mismatch %   k      bandwidth MHz")
    for level in np.linspace(low, high, WINDOW_POINTS):
        progress(f"  {level:6.3f}  {at(control, bias_current, level) * 1e6:8.2f}  "
                 f"{at(control, gm, level) * 1e6:7.1f}  {at(control, up_current, level) * 1e6:8.2f}  "
                 f"{at(control, down_current, level) * 1e6:8.2f}  {at(control, mismatch, level):9.2f}  "
                 f"{at(control, ratio, level):6.3f}  {at(control, bandwidth, level) / 1e6:8.1f}")

    # report window and rails
    inside = (control >= low - 1e-9) & (control <= high + 1e-9)
    middle = (control >= middle_low - 1e-9) & (control <= middle_high + 1e-9)
    figure("icp_up_mid_ua", at(control, up_current, vdd / 2) * 1e6, "uA")
    figure("icp_down_mid_ua", at(control, down_current, vdd / 2) * 1e6, "uA")
    figure("icp_min_ua", min(up_current[inside].min(), down_current[inside].min()) * 1e6, "uA")
    figure("icp_max_ua", max(up_current[inside].max(), down_current[inside].max()) * 1e6, "uA")
    figure("mismatch_max_pct", np.max(np.abs(mismatch[inside])), "%")
    figure("mismatch_middle_max_pct", np.max(np.abs(mismatch[middle])), "%")
    figure("up_slow_rail_ua", up_current[0] * 1e6, "uA")
    figure("down_fast_rail_ua", down_current[-1] * 1e6, "uA")
    figure("bias_slow_rail_ua", bias_current[0] * 1e6, "uA")
    figure("loop_capacitor_ff", capacitance * 1e15, "fF")
    figure("k_min", ratio[middle].min())
    figure("k_max", ratio[middle].max())
    for label, level in (("middle_low", middle_low), ("middle_high", middle_high)):
        figure(f"gm_{label}_us", at(control, gm, level) * 1e6, "uS")
        figure(f"bandwidth_{label}_mhz", at(control, bandwidth, level) / 1e6, "MHz")
        for reference in REFERENCES_GHZ:
            gain = 2 * np.pi * at(control, bandwidth, level) / (reference * 1e9)
            figure(f"gain_{label}_{int(reference * 1000)}mhz", gain)
    figure("gm_middle_spread", gm[middle].max() / gm[middle].min())
    edges = [at(control, bandwidth, level) for level in (middle_low, middle_high)]
    figure("bandwidth_min_mhz", min(bandwidth[middle].min(), *edges) / 1e6, "MHz")
    figure("bandwidth_max_mhz", max(bandwidth[middle].max(), *edges) / 1e6, "MHz")

    _, (leakage_current,) = load(folder / "leakage.txt", 1)
    leakage = np.max(np.abs(leakage_current))
    icp = at(control, down_current, middle_low)
    figure("leakage_max_na", leakage * 1e9, "nA")
    figure("leakage_phase_ps", leakage / (REFERENCES_GHZ[-1] * 1e9) / icp * 1e12, "ps")


def null_figures(settings, folder, levels, names, probes):
    waves = measure.read_wrdata(folder / "null.txt", probes, stop=NULL_STOP)
    time = waves["time"]
    charges = {}
    for index, step, name in names:
        total = []
        for cycle in NULL_CYCLES:
            edge = FIRST_EDGE + cycle * PERIOD
            span = (time >= edge - 0.4 * PERIOD) & (time <= edge + 0.6 * PERIOD)
            total.append(-np.trapezoid(waves[f"i(vsense_{name})"][span], time[span]))
        charges[(index, step)] = np.mean(total)

    # interpolate zero charge between the two phases
    nulls = []
    for index, level in enumerate(levels):
        early, late = charges[(index, -NULL_STEP)], charges[(index, NULL_STEP)]
        gain = (late - early) / (2 * NULL_STEP)
        if gain <= 0:
            raise RuntimeError(f"charge does not rise with phase at vctrl {level:.3f} V")
        null = -(early + late) / 2 / gain
        nulls.append(null)
        progress(f"vctrl {level:.3f} V: charge {early * 1e18:.1f} and {late * 1e18:.1f} aC at "
                 f"-/+{NULL_STEP * 1e12:.0f} ps, gain {gain * 1e6:.2f} uA, null {null * 1e12:+.2f} ps")
    return nulls


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), help="corner for a run by hand")
    arguments = parser.parse_args()
    if arguments.corner:
        spice.use_corner(arguments.corner)
    settings = spice.corner()
    vdd = settings["vdd"]
    folder = spice.work_folder(f"cp_block_{settings['name']}")
    progress(f"corner {settings['name']}, vdd {vdd} V, {settings['temp']} C")
    cpu = 0.0

    # measure static currents
    progress("running the static sweep with the bias as reference")
    spice.run(static_deck(settings), folder, "static")
    cpu += spice.run.last_cpu_seconds
    progress("running the leakage sweep")
    spice.run(leakage_deck(settings), folder, "leakage")
    cpu += spice.run.last_cpu_seconds
    static_figures(settings, folder)

    # measure null with the detector
    low, high, middle_low, middle_high = window(vdd)
    levels = [low, middle_low, vdd / 2, middle_high, high]
    progress("running the null with the real detector")
    deck, names, probes = null_deck(settings, levels)
    spice.run(deck, folder, "null")
    cpu += spice.run.last_cpu_seconds
    nulls = null_figures(settings, folder, levels, names, probes)
    for label, null in zip(("low", "middle_low", "mid", "middle_high", "high"), nulls):
        figure(f"null_{label}_ps", null * 1e12, "ps")
    figure("null_middle_max_ps", max(abs(null) for null in nulls[1:4]) * 1e12, "ps")

    # measure presets
    progress("running the presets")
    spice.run(preset_deck(settings), folder, "preset")
    cpu += spice.run.last_cpu_seconds
    time, (mid, fast, midhigh) = load(folder / "preset.txt", 3)
    preset_start = 1.0e-9 + 10e-12
    final_mid = mid[-1]
    final_fast = fast[-1]
    figure("preset_mid_v", final_mid, "V")
    figure("preset_mid_error_mv", (final_mid - vdd / 2) * 1e3, "mV")
    figure("preset_fast_v", final_fast, "V")
    figure("preset_fast_error_mv", (final_fast - (vdd - 0.2)) * 1e3, "mV")
    figure("preset_mid_settle_ns", settle_time(time, mid, preset_start, final_mid) * 1e9, "ns")
    figure("preset_mid_high_settle_ns", settle_time(time, midhigh, preset_start, midhigh[-1]) * 1e9, "ns")
    figure("preset_fast_settle_ns", settle_time(time, fast, preset_start, final_fast) * 1e9, "ns")
    figure("cpu_s", cpu, "s")
    progress("done")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, RuntimeError, OSError, ValueError) as error:
        print(f"cp_block: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
