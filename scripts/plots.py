"""Datasheet plots"""

import argparse
import csv
import math
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import wire_margins  # noqa: E402

SCRIPT = "scripts/plots.py"
PLOTS = ("tuning_curves", "dj_histogram", "pi_sweep", "wire_margin_moves")
LINE_CORNERS = ("tt", "ss", "ff")
PI_CORNERS = ("tt", "ss", "ff")
DJ_CORNER = "tt"
LINE_HEADER = ["band", "vctrl", "delay_ns", "bias_current_ua"]
# Output cycles a reference period, so the output frequency is 4 / line delay
OUTPUT_CYCLES = 4
# Printed figures of the pi log that the phases read back from its waves must give again
PI_CHECKED = ("monotonic", "inl_ps", "step_min_ps", "step_max_ps")
PI_TOLERANCE = 1e-5
# The bench prints each sample's rise and fall spreads to 0.001 ps.
DJ_ROUNDING = 0.0011
WIDTH = 6.5
DPI = 100
CAPTION_CHARACTERS = 140
LIMIT_STYLE = {"color": "firebrick", "linestyle": "--", "linewidth": 1}


class PlotError(ValueError):
    pass


def progress(message):
    print(f"plots: {message}", flush=True)


# Inputs

def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{what} {path} is missing")
    try:
        return path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {what} {path}: {error}") from error


def log_figures(path):
    """The `name = value` lines of a bench log, each name once."""
    figures = {}
    for number, line in enumerate(read_text(path, "bench log").splitlines(), start=1):
        found = re.fullmatch(r"([A-Za-z_][0-9A-Za-z_]*) = (\S+)", line.strip())
        if not found:
            continue
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}, line {number}: figure {name} = '{text}' is not a number") from None
        if name in figures:
            raise PlotError(f"{path}, line {number}: figure {name} appears twice")
        figures[name] = value
    return figures


def log_figure(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path}: no line '{name} = ...'")
    if not math.isfinite(figures[name]):
        raise PlotError(f"{path}: {name} is {figures[name]}")
    return figures[name]


def limit_of(rows, name, side):
    """A limit of one row of a limits file."""
    for row in rows:
        if row["name"] == name:
            if row[side] is None:
                raise PlotError(f"row {name} of the limits has no {side}")
            return row[side]
    raise PlotError(f"the limits have no row {name}")


def source_of(values, row, corner, path):
    """Netlist that signoff names for a row at a corner in values.csv."""
    if (row, corner) not in values:
        raise PlotError(f"row {row} at {corner} is missing from {path}")
    return values[(row, corner)][2]


def read_values(path):
    try:
        return wire_margins.read_values([path])
    except wire_margins.MarginError as error:
        raise PlotError(str(error)) from error


def read_limits(path):
    try:
        return wire_margins.read_limits(path)
    except wire_margins.MarginError as error:
        raise PlotError(str(error)) from error


def read_line_table(path, bands):
    """Line delay against control of every band, from the line bench's line_table.csv."""
    lines = list(csv.reader(read_text(path, "line table").splitlines()))
    if not lines or lines[0] != LINE_HEADER:
        raise PlotError(f"{path}: the first line is not {','.join(LINE_HEADER)}")
    table = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(LINE_HEADER):
            raise PlotError(f"{path}, line {number}: {len(fields)} fields, need {len(LINE_HEADER)}")
        try:
            band, vctrl, delay = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise PlotError(f"{path}, line {number}: '{','.join(fields)}' is not a band, a control and a "
                            f"delay") from None
        if not (math.isfinite(vctrl) and math.isfinite(delay) and delay > 0):
            raise PlotError(f"{path}, line {number}: control {vctrl} V or delay {delay} ns is not a finite positive "
                            f"delay")
        table.setdefault(band, []).append((vctrl, delay))
    if sorted(table) != list(range(bands)):
        raise PlotError(f"{path}: bands {sorted(table)}, need 0 to {bands - 1}")
    for band, points in table.items():
        points.sort()
        if len(points) < 2 or len({vctrl for vctrl, _ in points}) != len(points):
            raise PlotError(f"{path}: band {band} has {len(points)} points, need two or more at distinct controls")
    return table


def read_dj_samples(path, ends, samples, first_seed):
    """Each mismatch sample's output period jitter at each end, as the dj row judges it.

    The row takes the worst sample of the larger of its rise and fall peak-to-peak spreads, so a
    sample's figure is that larger one. The worst and the median of those must equal the bench's own.
    """
    pattern = re.compile(r"sample\s+(\d+) seed (\d+) (\w+): .*\bpp rise (\S+) ps fall (\S+) ps\b")
    found = {end: {} for end in ends}
    for number, line in enumerate(read_text(path, "dj bench log").splitlines(), start=1):
        if not line.startswith("sample ") or " pp rise " not in line:
            continue
        match = pattern.match(line)
        if not match:
            raise PlotError(f"{path}, line {number}: cannot read the sample line '{line}'")
        index, seed, end = int(match.group(1)), int(match.group(2)), match.group(3)
        try:
            rise, fall = float(match.group(4)), float(match.group(5))
        except ValueError:
            raise PlotError(f"{path}, line {number}: pp rise or fall of sample {index} is not a number") from None
        if end not in ends:
            raise PlotError(f"{path}, line {number}: reference end {end} is not one of {', '.join(ends)}")
        if seed != first_seed + index:
            raise PlotError(f"{path}, line {number}: sample {index} has seed {seed}, the bench draws "
                            f"{first_seed + index}")
        if not (math.isfinite(rise) and math.isfinite(fall) and rise >= 0 and fall >= 0):
            raise PlotError(f"{path}, line {number}: pp rise {rise} or fall {fall} ps of sample {index}")
        if index in found[end]:
            raise PlotError(f"{path}, line {number}: sample {index} at {end} appears twice")
        found[end][index] = max(rise, fall)
    figures = log_figures(path)
    if log_figure(figures, "samples", path) != samples:
        raise PlotError(f"{path}: the bench measured {figures['samples']:g} samples, the rows need {samples}")
    result = {}
    for end, tag in ends.items():
        if sorted(found[end]) != list(range(samples)):
            raise PlotError(f"{path}: samples {sorted(found[end])} at {end}, need 0 to {samples - 1}")
        values = np.array([found[end][index] for index in range(samples)])
        for name, value in ((f"pp_{tag}_ps", values.max()), (f"median_pp_{tag}_ps", np.median(values))):
            printed = log_figure(figures, name, path)
            if abs(value - printed) > DJ_ROUNDING:
                raise PlotError(f"{path}: the samples at {end} give {name} {value:.4f} ps, the bench printed "
                                f"{printed:g}")
        result[end] = values
    return result


def pi_vdd(header, path):
    found = re.findall(r"^\.param vdd=(\S+)\s*$", read_text(header, "corner header"), flags=re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{header}: {len(found)} lines '.param vdd=', need one, for {path}")
    try:
        return float(found[0])
    except ValueError:
        raise PlotError(f"{header}: vdd '{found[0]}' is not a number") from None


def read_pi_sweep(folder, corner):
    """Phase and distance from the ideal line of each code, from the waves of the pi bench's run folders.

    The bench prints only its figures, so the phases are measured again from each group's waves by the
    bench's own functions. Each group's deck must be the one that the bench writes for that group, and
    the figures from the phases must equal the printed ones.
    """
    import pi
    from model.measure import MeasurementError

    folder = Path(folder)
    log = folder / "command.log"
    vdd = pi_vdd(folder / "header.spice", folder)
    phases = []
    try:
        for codes in pi.groups():
            run = folder / "pi" / corner / f"codes_{codes[0]:03d}"
            plan = pi.schedule(codes)
            stop = pi.grid(plan[-1]["launch"] + pi.PERIOD)
            deck = read_text(run / "codes.sp", "interpolator deck").splitlines()
            expected = [f"V{name} {name}source 0 PWL({pi.code_source(name, plan, vdd, stop)})" for name in pi.CODE_BITS]
            if deck[:1] != [f"* interpolator bench, codes {codes[0]} to {codes[-1]}"] or \
                    any(line not in deck for line in expected):
                raise PlotError(f"{run / 'codes.sp'}: the codes and their times differ from the bench's plan")
            waves = pi.measure.read_wrdata(run / "waves.txt", pi.PROBES, stop=stop)
            edges = pi.code_edges(waves["time"], waves["v(clk_retime)"], vdd / 2, plan)
            reference = pi.measure.edge_times(waves["time"], waves["v(tap0)"], vdd / 2, rising=True)
            phases.append(pi.code_phases(edges, reference, pi.PERIOD))
        phases = np.concatenate(phases)
        figures = pi.interpolator_figures(phases, pi.PERIOD)
        unwrapped, _, deviation = pi.phase_deviation(phases, pi.PERIOD)
    except MeasurementError as error:
        raise PlotError(f"{folder}: {error}") from error
    printed = log_figures(log)
    for name in PI_CHECKED:
        value = log_figure(printed, name, log)
        if abs(figures[name] - value) > PI_TOLERANCE * max(1.0, abs(value)):
            raise PlotError(f"{log}: the phases give {name} {figures[name]:.6g}, the bench printed {value:g}")
    return {"code": np.arange(len(phases)), "phase_ps": unwrapped * 1e12, "inl_ps": deviation * 1e12,
            "figures": figures}


# Drawing

def caption(figure, lines):
    """Caption lines at the foot of the figure, wrapped to its width. Returns the share of the height they take."""
    wrapped = [part for line in lines for part in textwrap.wrap(line, CAPTION_CHARACTERS)]
    figure.text(0.01, 0.01, "\n".join(wrapped), fontsize=6, color="dimgrey", va="bottom")
    return (0.11 * len(wrapped) + 0.06) / figure.get_figheight()


def save(figure, path, source, arguments):
    """Writes the figure with its source and run as caption and PNG description."""
    described = [source, f"Run: {run_line(arguments)}"]
    description = " ".join(described)
    room = caption(figure, described)
    figure.tight_layout(rect=(0, room, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": SCRIPT, "Description": description})
    plt.close(figure)
    progress(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


def run_line(arguments):
    return f"{arguments.run} at commit {arguments.commit}"


def relative(path, base):
    try:
        return str(Path(path).relative_to(base))
    except ValueError:
        pass

    # A run of another clone is named from its build folder, never by this machine's path.
    parts = Path(path).parts
    if "build" in parts:
        start = len(parts) - 1 - parts[::-1].index("build")
        return str(Path(*parts[start:]))
    return Path(path).name


def tuning_curves(signoff, limits, output, arguments):
    from model.phase_domain import BANDS

    _, rows = read_limits(limits)
    low, high = limit_of(rows, "range_low", "max"), limit_of(rows, "range_high", "min")
    values_path = signoff / "dll" / "spec" / "values.csv"
    values = read_values(values_path)
    tables, sources = {}, set()
    for corner in LINE_CORNERS:
        path = signoff / "dll" / "spec" / "line" / corner / "line_table.csv"
        progress(f"tuning curves: reading {path}")
        tables[corner] = read_line_table(path, BANDS)
        sources.add(source_of(values, "range_low", corner, values_path))
    figure, axes = plt.subplots(1, len(LINE_CORNERS), figsize=(WIDTH, 3.3), sharey=True)
    for axis, corner in zip(axes, LINE_CORNERS):
        for band, points in sorted(tables[corner].items()):
            vctrl = [point[0] for point in points]
            frequency = [OUTPUT_CYCLES / point[1] for point in points]
            axis.plot(vctrl, frequency, marker=".", markersize=3, linewidth=0.8,
                      color=plt.cm.viridis(band / (BANDS - 1)), label=str(band) if band % 5 == 0 else None)
        for level in (low, high):
            axis.axhline(level, **LIMIT_STYLE)
        axis.set_title(f"corner {corner}", fontsize=8)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel(f"{OUTPUT_CYCLES} / line delay (GHz)", fontsize=8)
    axes[-1].legend(title="band", fontsize=6, title_fontsize=6, loc="upper left")
    figure.suptitle(f"Tuning curves of the 16 bands, {' and '.join(sorted(sources))}, short line, limits "
                    f"{low:g} and {high:g} GHz dashed", fontsize=9)
    source = (f"Generated by {SCRIPT} from line/{{{','.join(LINE_CORNERS)}}}/line_table.csv of the line bench "
              f"(benches/line.py --short) in {relative(signoff, ROOT)}/dll")
    save(figure, output / "tuning_curves.png", source, arguments)


def dj_histogram(signoff, limits, output, arguments):
    import dj

    _, rows = read_limits(limits)
    path = signoff / "dll" / "spec" / "dj" / DJ_CORNER / "command.log"
    progress(f"dj histogram: reading {path}")
    ends = {name: end["output"] for name, end in dj.ENDS.items()}
    samples = read_dj_samples(path, ends, dj.SAMPLES, dj.FIRST_SEED)
    values_path = signoff / "dll" / "spec" / "values.csv"
    values = read_values(values_path)
    figure, axes = plt.subplots(1, len(ends), figsize=(WIDTH, 2.9))
    sources = set()
    for axis, (end, tag) in zip(axes, ends.items()):
        row = f"dj_{tag}"
        limit = limit_of(rows, row, "max")
        sources.add(source_of(values, row, DJ_CORNER, values_path))
        figures = samples[end]
        top = math.ceil(max(limit, figures.max())) + 1
        axis.hist(figures, bins=np.arange(0, top + 0.5, 0.5), color="steelblue", edgecolor="white")
        axis.axvline(limit, **LIMIT_STYLE)
        axis.text(limit, axis.get_ylim()[1] * 0.95, f" limit {limit:g} ps", color="firebrick", fontsize=7, va="top")
        frequency = OUTPUT_CYCLES / dj.ENDS[end]["period"] / 1e9
        axis.set_title(f"{frequency:.1f} GHz out, worst {figures.max():.2f} ps, median {np.median(figures):.2f} ps",
                       fontsize=8)
        axis.set_xlabel("output period jitter, pk-pk (ps)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.set_xlim(0, top)
    axes[0].set_ylabel("samples", fontsize=8)
    figure.suptitle(f"Deterministic jitter of {dj.SAMPLES} mismatch samples at {DJ_CORNER}, "
                    f"{' and '.join(sorted(sources))}", fontsize=9)
    source = (f"Generated by {SCRIPT} from the sample lines of dj/{DJ_CORNER}/command.log (benches/dj.py) in "
              f"{relative(signoff, ROOT)}/dll. A sample's figure is the larger of its rise and fall pk-pk.")
    save(figure, output / "dj_histogram.png", source, arguments)


def pi_sweep(signoff, limits, output, arguments):
    _, rows = read_limits(limits)
    limit = limit_of(rows, "pi_inl", "max")
    values_path = signoff / "dll" / "spec" / "values.csv"
    values = read_values(values_path)
    sweeps, sources = {}, set()
    for corner in PI_CORNERS:
        folder = signoff / "dll" / "spec" / "pi" / corner
        if corner != "tt" and not folder.exists():
            progress(f"pi sweep: no pi run at {corner} in {folder}, drawn without it")
            continue
        progress(f"pi sweep: measuring the code phases again from the waves in {folder}")
        sweeps[corner] = read_pi_sweep(folder, corner)
        sources.add(source_of(values, "pi_inl", corner, values_path))
        progress(f"pi sweep: {corner} INL {sweeps[corner]['figures']['inl_ps']:.3f} ps, as the bench printed")
    figure, (phase_axis, inl_axis) = plt.subplots(2, 1, figsize=(WIDTH, 4.4), sharex=True,
                                                  gridspec_kw={"height_ratios": (3, 2)})
    colours = {"tt": "black", "ss": "tab:blue", "ff": "tab:red"}
    for corner, sweep in sweeps.items():
        phase_axis.plot(sweep["code"], sweep["phase_ps"], linewidth=1, color=colours[corner],
                        label=f"{corner}, INL {sweep['figures']['inl_ps']:.2f} ps")
        inl_axis.plot(sweep["code"], sweep["inl_ps"], linewidth=1, color=colours[corner])
    for level in (-limit, limit):
        inl_axis.axhline(level, **LIMIT_STYLE)
    phase_axis.set_ylabel("phase after tap 0 (ps)", fontsize=8)
    phase_axis.legend(fontsize=7, loc="upper left")
    inl_axis.set_ylabel("from ideal line (ps)", fontsize=8)
    inl_axis.set_xlabel("code", fontsize=8)
    for axis in (phase_axis, inl_axis):
        axis.tick_params(labelsize=7)
        axis.grid(True, alpha=0.3)
    inl_axis.set_xlim(0, len(sweeps["tt"]["code"]) - 1)
    figure.suptitle(f"Interpolator phase and INL over all codes at 1.0 GHz, {' and '.join(sorted(sources))}, "
                    f"INL limit {limit:g} ps dashed", fontsize=9)
    source = (f"Generated by {SCRIPT}, which measures each code's phase again with benches/pi.py's functions from "
              f"the waves of pi/{{{','.join(sweeps)}}} in {relative(signoff, ROOT)}/dll")
    save(figure, output / "pi_sweep.png", source, arguments)


def wire_margin_moves(signoff, limits, wire_limits, output, arguments):
    try:
        wire_corners, rows = wire_margins.read_limits(wire_limits)
        if len(wire_corners) != 1 or not rows:
            raise PlotError(f"{wire_limits}: {len(wire_corners)} corners and {len(rows)} rows, need one corner and "
                            f"at least one row")
        base_corners, _ = wire_margins.read_limits(limits)
        corners = (wire_margins.base_corner(wire_corners[0], base_corners), wire_corners[0]["name"])
        paths = (signoff / "dll" / "spec" / "values.csv", signoff / "dll_wire" / "spec" / "values.csv")
        progress(f"wire margin moves: {len(rows)} rows, {corners[0]} from {paths[0]}, {corners[1]} from {paths[1]}")
        entries = wire_margins.margins(rows, wire_margins.read_values([paths[0]]),
                                       wire_margins.read_values([paths[1]]), corners, [str(path) for path in paths])
    except wire_margins.MarginError as error:
        raise PlotError(str(error)) from error
    names, shares, notes = [], [], []
    for entry in entries:
        row = entry["row"]
        # A share of the limit nearest the doubled-wire figure, so rows of any unit share one axis
        limit = min((bound for bound in (row["max"], row["min"]) if bound is not None),
                    key=lambda bound: abs(bound - entry["wire"]))
        if limit == 0:
            raise PlotError(f"row {row['name']} has a limit of 0, which gives no share")
        names.append(f"{row['name']} (stretch)" if row["stretch"] else row["name"])
        shares.append(100 * entry["move"] / abs(limit))
        notes.append(f"{wire_margins.number(entry['move'])} {row['unit']}".rstrip()
                     + f" of {limit:g}")
    figure, axis = plt.subplots(figsize=(WIDTH, 0.26 * len(entries) + 1.3))
    places = np.arange(len(entries))[::-1]
    axis.barh(places, shares, color=["firebrick" if share < 0 else "seagreen" for share in shares], height=0.6)
    axis.axvline(0, color="black", linewidth=0.8)
    span = max(1.0, max(abs(share) for share in shares)) * 1.9
    axis.set_xlim(-span, span)
    for place, share, note in zip(places, shares, notes):
        axis.text(span * 0.98, place, note, fontsize=6, va="center", ha="right")
    axis.set_yticks(places, names, fontsize=7)
    axis.tick_params(axis="x", labelsize=7)
    axis.set_xlabel("margin move, % of the limit (negative: less margin with doubled wires)", fontsize=8)
    axis.grid(True, axis="x", alpha=0.3)
    axis.set_title(f"Margin move of each row, {corners[0]} (schematic) to {corners[1]} (doubled-wire rerun)",
                   fontsize=9)
    source = (f"Generated by {SCRIPT} with scripts/wire_margins.py from dll/spec/values.csv and "
              f"dll_wire/spec/values.csv in {relative(signoff, ROOT)}. Numbers are the move in the row's unit.")
    save(figure, output / "wire_margin_moves.png", source, arguments)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots from a finished signoff run")
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"),
                        help="signoff folder of the run, holding dll and dll_wire")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "dll.limits.toml"), help="limits of the run")
    parser.add_argument("--wire-limits", default=str(ROOT / "signoff" / "dll_wire.limits.toml"),
                        help="limits of the doubled-wire configuration")
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots"), help="folder of the PNGs")
    parser.add_argument("--commit", default="not named", help="commit of the run")
    parser.add_argument("--run", default="signoff run of each configuration", help="the run that made the folders")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS), help="these plots alone")
    arguments = parser.parse_args(argv)
    signoff, output = Path(arguments.signoff), Path(arguments.output)
    limits, wire_limits = Path(arguments.limits), Path(arguments.wire_limits)

    makers = {"tuning_curves": lambda: tuning_curves(signoff, limits, output, arguments),
              "dj_histogram": lambda: dj_histogram(signoff, limits, output, arguments),
              "pi_sweep": lambda: pi_sweep(signoff, limits, output, arguments),
              "wire_margin_moves": lambda: wire_margin_moves(signoff, limits, wire_limits, output, arguments)}
    progress(f"{len(arguments.only)} plots from {signoff}, {run_line(arguments)}")
    failed = []
    for name in arguments.only:
        try:
            makers[name]()
        except PlotError as error:
            # A plot is saved only after all its inputs are read, so a failed one writes no file.
            plt.close("all")
            print(f"plots: {name} failed: {error}", file=sys.stderr, flush=True)
            failed.append(name)
    if failed:
        print(f"plots: {len(failed)} of {len(arguments.only)} failed: {', '.join(failed)}", file=sys.stderr, flush=True)
        return 1
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
