"""Charge pump block bench"""

import argparse
import sys

import numpy as np

import spice


# Use the slowest reference for the leakage phase error
REFERENCE_PERIOD = 1.0 / 0.75e9
PULSE_WIDTH = 30e-12
PRESET_TOLERANCE = 5e-3


def figure(name, value, unit=""):
    print(f"cp.{name} = {value:.6g}{(' ' + unit) if unit else ''}", flush=True)


def progress(text):
    print(f"cp_block: {text}", flush=True)


def drive(node, level, vdd):
    """Static logic input through 50 ohm."""
    return f"V{node} {node}_source 0 {level * vdd}\nR{node} {node}_source {node} 50\n"


def static_deck(settings):
    """Up and down currents, and the leakage with the pump off, against vctrl."""
    vdd = settings["vdd"]
    lines = ["* pump currents against vctrl", spice.header_lines(settings).rstrip(),
             spice.netlist_lines(["cp"]).rstrip(), ".options method=trap",
             "Vsupply vdd 0 {vdd}", "Vcontrol vc 0 0.35"]

    # hold up on, down on, both off
    cases = {"up": (1, 0, 0, 1), "down": (0, 1, 1, 0), "off": (0, 1, 0, 1)}
    for name, (up, upb, dn, dnb) in cases.items():
        for port, level in (("up", up), ("upb", upb), ("dn", dn), ("dnb", dnb)):
            lines.append(drive(f"{port}_{name}", level, vdd).rstrip())
        lines.append(f"Vsense_{name} vc vctrl_{name} 0")
        lines.append(f"X{name} up_{name} upb_{name} dn_{name} dnb_{name} vctrl_{name} 0 0 vdd 0 cp")

    stop = vdd - 0.2
    lines += [".control", f"dc Vcontrol 0.2 {stop:.4f} 0.01",
              "wrdata static.txt i(Vsense_up) i(Vsense_down) i(Vsense_off)",
              "echo run_complete_marker", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_deck(settings):
    """Equal 30 ps up and down pulses, vctrl held at three levels."""
    vdd = settings["vdd"]
    levels = [0.2, vdd / 2, vdd - 0.2]
    period = 1e-9
    # set the 50 % width from 20 ps edges
    flat = PULSE_WIDTH - 20e-12
    start = 2e-9
    lines = ["* equal up and down pulses", spice.header_lines(settings).rstrip(),
             spice.netlist_lines(["cp"]).rstrip(), ".options method=trap",
             "Vsupply vdd 0 {vdd}",
             f"Vup up_source 0 PULSE(0 {vdd} {start} 20p 20p {flat} {period})",
             f"Vupb upb_source 0 PULSE({vdd} 0 {start} 20p 20p {flat} {period})",
             f"Vdn dn_source 0 PULSE(0 {vdd} {start} 20p 20p {flat} {period})",
             f"Vdnb dnb_source 0 PULSE({vdd} 0 {start} 20p 20p {flat} {period})"]
    for index, level in enumerate(levels):
        for port in ("up", "upb", "dn", "dnb"):
            lines.append(f"R{port}{index} {port}_source {port}{index} 50")
        lines.append(f"Vlevel{index} level{index} 0 {level:.4f}")
        lines.append(f"Vsense{index} level{index} vctrl{index} 0")
        lines.append(f"X{index} up{index} upb{index} dn{index} dnb{index} vctrl{index} 0 0 vdd 0 cp")
    probes = " ".join(f"i(Vsense{index})" for index in range(len(levels)))
    lines += [".control", "tran 0.5p 6n 0 0.5p", f"wrdata pulse.txt {probes}",
              "echo run_complete_marker", ".endc", ".end"]
    return "\n".join(lines) + "\n", levels, start, period


def preset_deck(settings):
    """Mid and fast presets from the far rail into the loop capacitor."""
    vdd = settings["vdd"]
    lines = ["* presets into the loop capacitor", spice.header_lines(settings).rstrip(),
             spice.netlist_lines(["cp"]).rstrip(), ".options method=trap",
             "Vsupply vdd 0 {vdd}"]
    cases = {"mid": ("preset_mid", 0.0), "fast": ("preset_fast", 0.0), "midhigh": ("preset_mid", vdd)}
    for name, (which, initial) in cases.items():
        for port, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)):
            lines.append(drive(f"{port}_{name}", level, vdd).rstrip())
        mid = f"preset_{name}" if which == "preset_mid" else "0"
        fast = f"preset_{name}" if which == "preset_fast" else "0"
        lines.append(f"Vpreset_{name} preset_{name}_source 0 PULSE(0 {vdd} 1n 20p 20p 30n 60n)")
        lines.append(f"Rpreset_{name} preset_{name}_source preset_{name} 50")
        lines.append(f"X{name} up_{name} upb_{name} dn_{name} dnb_{name} vctrl_{name} {mid} {fast} vdd 0 cp")
        # add the control net wire of the top level
        lines.append(f"Cwire_{name} vctrl_{name} 0 1f")
        lines.append(f".ic v(vctrl_{name})={initial}")
    lines += [".control", "tran 2p 31n 0 2p",
              "wrdata preset.txt v(vctrl_mid) v(vctrl_fast) v(vctrl_midhigh)",
              "echo run_complete_marker", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def load(path, columns):
    data = np.loadtxt(path)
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
    progress("running the static sweep")
    spice.run(static_deck(settings), folder, "static")
    cpu += spice.run.last_cpu_seconds
    control, (up, down, off) = load(folder / "static.txt", 3)
    # turn source currents into pump currents
    up_current = -up
    down_current = down
    mismatch = (up_current - down_current) / ((up_current + down_current) / 2) * 100
    middle = np.argmin(np.abs(control - vdd / 2))
    figure("icp_up_mid_ua", up_current[middle] * 1e6, "uA")
    figure("icp_down_mid_ua", down_current[middle] * 1e6, "uA")
    figure("icp_up_min_ua", up_current.min() * 1e6, "uA")
    figure("icp_up_max_ua", up_current.max() * 1e6, "uA")
    figure("icp_down_min_ua", down_current.min() * 1e6, "uA")
    figure("icp_down_max_ua", down_current.max() * 1e6, "uA")
    figure("mismatch_max_pct", np.max(np.abs(mismatch)), "%")
    figure("mismatch_mid_pct", mismatch[middle], "%")
    leakage = np.max(np.abs(off))
    figure("leakage_max_na", leakage * 1e9, "nA")
    icp = down_current[middle]
    figure("leakage_phase_ps", leakage * REFERENCE_PERIOD / icp * 1e12, "ps")

    # measure pulse charge
    progress("running equal 30 ps pulses")
    deck, levels, start, period = pulse_deck(settings)
    spice.run(deck, folder, "pulse")
    cpu += spice.run.last_cpu_seconds
    time, currents = load(folder / "pulse.txt", len(levels))
    worst = 0.0
    for level, current in zip(levels, currents):
        # integrate the third pulse against the current just before it
        begin = start + 2 * period - 0.1e-9
        end = begin + period
        window = (time >= begin) & (time <= end)
        baseline = np.mean(current[(time >= begin - 0.1e-9) & (time < begin)])
        charge = -np.trapezoid(current[window] - baseline, time[window])
        offset = charge / icp * 1e12
        progress(f"vctrl {level:.3f} V: net charge {charge * 1e18:.2f} aC")
        worst = max(worst, abs(offset))
        label = {0: "low", 1: "mid", 2: "high"}[levels.index(level)]
        figure(f"pulse_charge_{label}_ac", charge * 1e18, "aC")
    figure("pulse_offset_max_ps", worst, "ps")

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
    except (spice.SimulationError, RuntimeError, OSError, ValueError) as error:
        print(f"cp_block: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
