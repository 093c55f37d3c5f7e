"""Datasheet rows"""

import argparse
import sys
import tomllib
from pathlib import Path

from wire_margins import MarginError, aligned, figure_at, limit_text, margin, number, read_limits, read_values

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "scripts/spec_table.py"
WIRE_SOURCE = "doubled-wire rerun"


def shown_path(path):
    """Path of a run's file from its build/signoff folder on, so that the table names no machine's folders."""
    text = str(path)
    marker = "build/signoff/"
    return text[text.index(marker):] if marker in text else text


def read_sources(path):
    """Source, bench and reason of each row from the committed map."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MarginError(f"cannot read the row sources {path}: {error}") from error
    sources = {}
    for name, entry in data.get("rows", {}).items():
        if not isinstance(entry, dict) or not entry.get("source") or not entry.get("bench"):
            raise MarginError(f"{path}: row {name} needs a source and a bench")
        sources[name] = {"source": entry["source"], "bench": entry["bench"], "reason": entry.get("reason", "")}
    if not sources:
        raise MarginError(f"{path}: no [rows.NAME] entries")
    return sources


def configuration(limits, own, values):
    """Corners, rows and values of one signoff configuration, the locked rows first, then its own rows."""
    corners, rows = read_limits(limits)
    if not corners or not rows:
        raise MarginError(f"{limits}: {len(corners)} corners and {len(rows)} rows, need at least one of each")
    kinds = {row["name"]: ("stretch" if row["stretch"] else "specification") for row in rows}
    if own:
        _, own_rows = read_limits(own)
        for row in own_rows:
            if row["name"] in kinds:
                raise MarginError(f"{own}: own row {row['name']} is also a row of {limits}")
            kinds[row["name"]] = "own row"
        rows = rows + own_rows
    names = [corner["name"] for corner in corners]
    for row in rows:
        row["kind"] = kinds[row["name"]]
        row["corners"] = list(row["corners"] or names)
        unknown = set(row["corners"]) - set(names)
        if unknown:
            raise MarginError(f"row {row['name']} names corners {', '.join(sorted(unknown))} that {limits} lacks")
    return {"corners": names, "rows": rows, "values": read_values(values),
            "source": ", ".join(shown_path(path) for path in values)}


def gather(configurations, sources, unmeasured=()):
    """One entry a row over every configuration: its figures by corner, in the order the corners come.

    A row of several configurations must carry the same limit and unit in each. A row named in unmeasured
    that no run holds at any of its corners gets no figures.
    """
    entries, order = {}, []
    for config in configurations:
        wire = config is not configurations[0]
        for row in config["rows"]:
            name = row["name"]
            if name not in sources:
                raise MarginError(f"row {name} has no entry in the row sources")
            if name not in entries:
                entries[name] = {"row": row, "points": [], "absent": []}
                order.append(name)
            elif (entries[name]["row"]["min"], entries[name]["row"]["max"], entries[name]["row"]["unit"]) != \
                    (row["min"], row["max"], row["unit"]):
                raise MarginError(f"row {name} has another limit or unit in {config['source']}")
            for corner in row["corners"]:
                if (name, corner) not in config["values"]:
                    entries[name]["absent"].append(corner)
                    continue
                figure = figure_at(config["values"], row, corner, config["source"])
                entries[name]["points"].append({"corner": corner, "figure": figure,
                                                "margin": margin(row, figure), "wire": wire})
    found = []
    for name in order:
        entry = entries[name]
        if entry["absent"] and not (name in unmeasured and not entry["points"]):
            raise MarginError(f"row {name} at {', '.join(entry['absent'])} is missing from the runs")
        entry.update(sources[name])
        found.append(entry)
    extra = set(sources) - set(order)
    if extra:
        raise MarginError(f"the row sources name rows that no limits hold: {', '.join(sorted(extra))}")
    return found


def worst(entry):
    """Smallest margin of a row and every corner that reaches it, None where the row is not measured."""
    if not entry["points"]:
        return None
    least = min(point["margin"] for point in entry["points"])
    return [point for point in entry["points"] if point["margin"] == least]


def status(entry, points):
    if points is None:
        return "not measured"
    if points[0]["margin"] >= 0:
        return "met"
    return "missed, stretch, gates nothing" if entry["row"]["kind"] == "stretch" else "missed"


def source_text(entry, points):
    """Source of the worst figures, with the doubled-wire rerun named where it is among them."""
    wire = [point["corner"] for point in points if point["wire"]]
    if not wire:
        return entry["source"]
    if len(wire) == len(points):
        return f"{entry['source']}, {WIRE_SOURCE}"
    return f"{entry['source']}, and the {WIRE_SOURCE} at {', '.join(wire)}"


def name_cell(row):
    return f"{row['name']} (stretch)" if row["kind"] == "stretch" else row["name"]


def worst_cells(entries):
    heads = ["Row", "Kind", "Limit", "Unit", "Worst figure", "Margin", "Corner", "Source", "Bench", "Status"]
    cells = []
    for entry in entries:
        row, points = entry["row"], worst(entry)
        if points is None:
            cells.append([name_cell(row), row["kind"], limit_text(row), row["unit"], "not measured", "", "",
                          entry["source"], entry["bench"], "not measured"])
            continue
        cells.append([name_cell(row), row["kind"], limit_text(row), row["unit"], number(points[0]["figure"]),
                      number(points[0]["margin"]), ", ".join(point["corner"] for point in points),
                      source_text(entry, points), entry["bench"], status(entry, points)])
    return heads, cells


def corner_cells(entries, corners):
    heads = ["Row", "Unit", "Limit"] + [f"{corner}, figure (margin)" for corner in corners]
    cells = []
    for entry in entries:
        row = entry["row"]
        figures = {point["corner"]: f"{number(point['figure'])} ({number(point['margin'])})"
                   for point in entry["points"]}
        line = [name_cell(row), row["unit"], limit_text(row)]
        for corner in corners:
            if corner in figures:
                line.append(figures[corner])
            elif not entry["points"] and corner in row["corners"]:
                line.append("not measured")
            else:
                line.append("")
        cells.append(line)
    return heads, cells


def list_table(heads, cells):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for line in [heads] + cells:
        # A cell of punctuation alone, such as %, would read as a transition line.
        line = [f"\\{cell}" if cell and not any(char.isalnum() for char in cell) else cell for cell in line]
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}".rstrip() for cell in line[1:]]
    return lines


def rst(entries, corners, configurations, commit, run, unmeasured):
    """Both tables as an RST fragment that names its runs."""
    files = " and ".join(f"``{config['source']}``" for config in configurations)
    lines = [f".. Generated by {SCRIPT}, do not edit. Runs: {run} at commit {commit}.",
             f".. Sources: {', '.join(config['source'] for config in configurations)}, doc/row_sources.toml.",
             "",
             f"Generated by ``{SCRIPT}`` from {run} at commit {commit}, reading {files} and the source of "
             f"each row from ``doc/row_sources.toml``. The margin is the distance from the figure to the limit "
             f"on the passing side, in the row's unit, and a negative margin is a missed row. The worst corner "
             f"is the one with the smallest margin, and every corner that shares it is named.",
             ""]
    missing = [entry["row"]["name"] for entry in entries if not entry["points"]]
    if missing:
        lines += [f"The rows {', '.join(missing)} have no figure in these runs and are named as not measured, "
                  f"because their bench is not built in them.", ""]
    lines += list_table(*worst_cells(entries))
    lines += ["", "Every row at every corner where it is judged follows. A blank cell is a corner where the row "
                  "is not judged.", ""]
    lines += list_table(*corner_cells(entries, corners))
    reasons = [[name_cell(entry["row"]), entry["reason"]] for entry in entries if entry["reason"]]
    if reasons:
        lines += ["", "Where a row's source is not plain from its bench, the reason is as follows.", ""]
        lines += list_table(["Row", "Why this source"], reasons)
    return "\n".join(lines) + "\n"


def plain(entries):
    heads, cells = worst_cells(entries)
    keep = [0, 2, 4, 5, 6, 7, 9]
    return aligned([[line[index] for index in keep] for line in [heads] + cells])


def main(argv=None):
    parser = argparse.ArgumentParser(description="every row of the specification with its worst corner")
    parser.add_argument("--base-limits", default=str(ROOT / "signoff" / "dll.limits.toml"),
                        help="limits of the configuration with the tt, ss and ff corners")
    parser.add_argument("--base-own", default=str(ROOT / "signoff" / "dll.toml"),
                        help="configuration whose own rows join the base limits")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "dll_wire.limits.toml"),
                        help="limits of the doubled-wire configuration")
    parser.add_argument("--own", default=str(ROOT / "signoff" / "dll_wire.toml"),
                        help="configuration whose own rows join the doubled-wire limits")
    parser.add_argument("--base", nargs="+", default=["build/signoff/dll/spec/values.csv"],
                        help="values.csv of the base run")
    parser.add_argument("--wire", nargs="+", default=["build/signoff/dll_wire/spec/values.csv"],
                        help="values.csv of the doubled-wire run")
    parser.add_argument("--sources", default=str(ROOT / "doc" / "row_sources.toml"),
                        help="source, bench and reason of each row")
    parser.add_argument("--commit", default="not named", help="commit of the runs")
    parser.add_argument("--run", default="signoff run of each configuration", help="command that made the runs")
    parser.add_argument("--unmeasured", nargs="+", default=[],
                        help="rows whose bench is not built yet, shown as not measured where no run holds them")
    parser.add_argument("--output", help="RST file to write")
    arguments = parser.parse_args(argv)

    try:
        sources = read_sources(arguments.sources)
        print(f"spec table: {len(sources)} rows in {arguments.sources}", flush=True)
        configurations = [configuration(arguments.base_limits, arguments.base_own, arguments.base),
                          configuration(arguments.limits, arguments.own, arguments.wire)]
        corners = list(dict.fromkeys(corner for config in configurations for corner in config["corners"]))
        print(f"spec table: corners {', '.join(corners)}", flush=True)
        names = {row["name"] for config in configurations for row in config["rows"]}
        unknown = set(arguments.unmeasured) - names
        if unknown:
            raise MarginError(f"rows named as not measured are not in the limits: {', '.join(sorted(unknown))}")
        entries = gather(configurations, sources, set(arguments.unmeasured))
    except MarginError as error:
        print(f"spec table failed: {error}", file=sys.stderr, flush=True)
        return 1

    print(plain(entries), flush=True)
    if arguments.output:
        output = Path(arguments.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(rst(entries, corners, configurations, arguments.commit, arguments.run,
                              arguments.unmeasured))
        print(f"spec table: wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
