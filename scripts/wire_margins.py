"""Doubled-wire margins"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = ["row", "where", "value", "unit", "netlist"]
SCRIPT = "scripts/wire_margins.py"


class MarginError(ValueError):
    pass


def read_limits(path):
    """Corners and rows of a limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MarginError(f"cannot read the limits file {path}: {error}") from error
    rows = []
    for spec in data.get("spec", []):
        if "min" not in spec and "max" not in spec:
            raise MarginError(f"{path}: row {spec.get('name')} has no min or max")
        rows.append({"name": spec["name"], "min": spec.get("min"), "max": spec.get("max"),
                     "unit": spec.get("unit", ""), "stretch": bool(spec.get("stretch", False)),
                     "bench": str(spec.get("figure", "")).split(".")[0], "corners": spec.get("corners"),
                     "about": spec.get("about", "")})
    return data.get("corner", []), rows


def base_corner(wire_corner, corners):
    """Corner of the base run that differs from the doubled-wire corner in wfac alone."""
    def settings(corner):
        params = dict(corner.get("params", {}))
        params.pop("wfac", None)
        return corner.get("process"), corner.get("vdd"), corner.get("temp"), params

    matches = [corner["name"] for corner in corners if settings(corner) == settings(wire_corner)]
    if len(matches) != 1:
        raise MarginError(f"the base limits have {len(matches)} corners equal to {wire_corner['name']} "
                          f"but for wfac, need exactly one")
    return matches[0]


def read_values(paths):
    """Values of signoff's values.csv files by row and corner, with their units."""
    values = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise MarginError(f"cannot read {path}: {error}") from error
        lines = list(csv.reader(text.splitlines()))
        if not lines or lines[0] != HEADER:
            raise MarginError(f"{path}: the first line is not {','.join(HEADER)}")
        for number, fields in enumerate(lines[1:], start=2):
            if not fields:
                continue
            if len(fields) != len(HEADER):
                raise MarginError(f"{path}, line {number}: {len(fields)} fields, need {len(HEADER)}")
            row, where, value, unit, netlist = fields
            try:
                figure = float(value)
            except ValueError:
                raise MarginError(f"{path}, line {number}: value '{value}' of {row} is not a number") from None
            if not math.isfinite(figure):
                raise MarginError(f"{path}, line {number}: value '{value}' of {row} is not finite")
            if (row, where) in values:
                raise MarginError(f"{path}, line {number}: {row} at {where} appears twice")
            values[(row, where)] = (figure, unit, netlist)
    return values


def margin(row, figure):
    """Distance to the limit on the passing side, negative when missed."""
    distances = []
    if row["max"] is not None:
        distances.append(row["max"] - figure)
    if row["min"] is not None:
        distances.append(figure - row["min"])
    return min(distances)


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def figure_at(values, row, corner, source):
    if (row["name"], corner) not in values:
        raise MarginError(f"row {row['name']} at {corner} is missing from {source}")
    figure, unit, _ = values[(row["name"], corner)]
    if unit != row["unit"]:
        raise MarginError(f"row {row['name']} at {corner} in {source} is in '{unit}', the limits say "
                          f"'{row['unit']}'")
    return figure


def margins(rows, base_values, wire_values, corners, sources, unmeasured=()):
    """One entry a row: figures and margins at both corners and the move between them.

    Rows named in unmeasured may be absent from both runs, and their entry then holds no figures.
    """
    entries = []
    for row in rows:
        absent = [(row["name"], corner) not in values for values, corner in zip((base_values, wire_values), corners)]
        if row["name"] in unmeasured and all(absent):
            entries.append({"row": row, "base": None})
            continue
        base = figure_at(base_values, row, corners[0], sources[0])
        wire = figure_at(wire_values, row, corners[1], sources[1])
        entries.append({"row": row, "base": base, "wire": wire, "base_margin": margin(row, base),
                        "wire_margin": margin(row, wire), "move": margin(row, wire) - margin(row, base)})
    return entries


def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def table_cells(entries, corners):
    heads = ["Row", "Bench", "Limit", "Unit", f"Figure at {corners[0]}", f"Figure at {corners[1]}",
             f"Margin at {corners[0]}", f"Margin at {corners[1]}", "Move"]
    cells = []
    for entry in entries:
        row = entry["row"]
        name = f"{row['name']} (stretch)" if row["stretch"] else row["name"]
        if entry["base"] is None:
            cells.append([name, row["bench"], limit_text(row), row["unit"]] + ["not measured"] * 5)
            continue
        cells.append([name, row["bench"], limit_text(row), row["unit"], number(entry["base"]), number(entry["wire"]),
                      number(entry["base_margin"]), number(entry["wire_margin"]), number(entry["move"])])
    return heads, cells


def rst(entries, corners, sources, commit, run, netlists):
    """Table of the margins as an RST fragment that names its runs."""
    heads, cells = table_cells(entries, corners)
    lines = [f".. Generated by {SCRIPT}, do not edit. Runs: {run} at commit {commit}.",
             f".. Sources: {sources[0]} ({corners[0]}) and {sources[1]} ({corners[1]}).",
             "",
             f"Generated by ``{SCRIPT}`` from {run} at commit {commit}. The figures at {corners[0]} come from "
             f"``{sources[0]}`` and those at {corners[1]} from ``{sources[1]}``. Every bench simulated the "
             f"{' and '.join(netlists)} netlists, and the model bench's rows come from the phase-domain model "
             f"with the parameters that it simulated there.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             ""]
    for line in [heads] + cells:
        # A cell of punctuation alone, such as %, would read as a transition line.
        line = [f"\\{cell}" if cell and not any(char.isalnum() for char in cell) else cell for cell in line]
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}".rstrip() for cell in line[1:]]
    return "\n".join(lines) + "\n"


def aligned(table):
    """Rows of text cells as columns padded to their widest cell."""
    widths = [max(len(line[index]) for line in table) for index in range(len(table[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in table)


def plain(entries, corners):
    heads, cells = table_cells(entries, corners)
    return aligned([heads] + cells)


def main(argv=None):
    parser = argparse.ArgumentParser(description="margins of the doubled-wire rows at the slow corner")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "dll_wire.limits.toml"),
                        help="limits of the doubled-wire configuration")
    parser.add_argument("--base-limits", default=str(ROOT / "signoff" / "dll.limits.toml"),
                        help="limits of the configuration with the slow corner")
    parser.add_argument("--base", nargs="+", default=["build/signoff/dll/spec/values.csv"],
                        help="values.csv of the run with the slow corner")
    parser.add_argument("--wire", nargs="+", default=["build/signoff/dll_wire/spec/values.csv"],
                        help="values.csv of the doubled-wire run, or one a bench from signoff sim")
    parser.add_argument("--commit", default="not named", help="commit of the runs")
    parser.add_argument("--run", default="signoff run of each configuration", help="command that made the runs")
    parser.add_argument("--unmeasured", nargs="+", default=[],
                        help="rows whose bench is not built yet, shown as not measured where both runs lack them")
    parser.add_argument("--output", help="RST file to write")
    arguments = parser.parse_args(argv)

    try:
        wire_corners, rows = read_limits(arguments.limits)
        if len(wire_corners) != 1 or not rows:
            raise MarginError(f"{arguments.limits}: {len(wire_corners)} corners and {len(rows)} rows, "
                              f"need one corner and at least one row")
        base_corners, _ = read_limits(arguments.base_limits)
        corners = (base_corner(wire_corners[0], base_corners), wire_corners[0]["name"])
        print(f"wire margins: {len(rows)} rows, {corners[0]} against {corners[1]}", flush=True)
        sources = (", ".join(arguments.base), ", ".join(arguments.wire))
        unknown = set(arguments.unmeasured) - {row["name"] for row in rows}
        if unknown:
            raise MarginError(f"rows named as not measured are not in the limits: {', '.join(sorted(unknown))}")
        base_values, wire_values = read_values(arguments.base), read_values(arguments.wire)
        entries = margins(rows, base_values, wire_values, corners, sources, set(arguments.unmeasured))
        netlists = sorted({netlist for values in (base_values, wire_values) for (name, _), (_, _, netlist)
                           in values.items() if name in {row["name"] for row in rows}})
    except MarginError as error:
        print(f"wire margins failed: {error}", file=sys.stderr, flush=True)
        return 1

    print(plain(entries, corners), flush=True)
    if arguments.output:
        output = Path(arguments.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(rst(entries, corners, sources, arguments.commit, arguments.run, netlists))
        print(f"wire margins: wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
