"""Flow bench of the logic"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

FLOW_SCRIPT = ROOT / "flow" / "run.sh"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
SDC_FILE = ROOT / "flow" / "dll_logic.sdc"
TOP = "dll_logic"
DERATE_PCT = 5
# Bounds of the tool runs in seconds. They catch a hung tool, the work itself is bounded by the flow.
FLOW_TIMEOUT = 1500
STA_TIMEOUT = 300
# Liberty list of each timing corner, as the flow script writes it
CORNER_LISTS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
# A worst slack this large means that no path was timed.
NO_PATH_SLACK = 1e6


class FlowError(RuntimeError):
    pass


def progress(text):
    print(f"flow: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / "run")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def design_folders(run):
    """Logs and results folders of the flow's run."""
    return (run / "logs" / "asap7" / TOP / "base", run / "results" / "asap7" / TOP / "base")


# Reports

def parse_violations(route_log, metrics):
    """Routing violations after detailed routing.

    route_log is the detailed router's log, whose last count line is the final one, and metrics the text of
    the step's metrics file. Both must be there and agree.
    """
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", route_log, re.M)
    if not counts:
        raise FlowError("the detailed routing log holds no violation count")
    if "Complete detail routing" not in route_log and "DRT-0198" not in route_log:
        raise FlowError("the detailed routing log does not reach the end of routing")
    final = re.search(r'"detailedroute__route__drc_errors"\s*:\s*(-?\d+)\s*[,}]', metrics)
    if final is None:
        raise FlowError("the detailed routing metrics hold no final violation count")
    if int(final.group(1)) != int(counts[-1]):
        raise FlowError(f"the routing log gives {counts[-1]} violations and its metrics {final.group(1)}")
    return int(counts[-1])


def parse_libraries(text):
    """Liberty files of each timing corner from the flow's print of its lists."""
    found = {}
    for corner, variable in CORNER_LISTS.items():
        match = re.search(rf"^{variable}: (.+)$", text, re.M)
        if match is None:
            raise FlowError(f"the flow printed no {variable}")
        files = match.group(1).split()
        if not files:
            raise FlowError(f"{variable} is empty")
        found[corner] = files
    return found


def parse_slacks(text):
    """Worst setup and hold slack in ps from the timing script's output."""
    if not re.search(r"^\s*time 1ps\s*$", text, re.M):
        raise FlowError("the timing report does not give its time unit as 1ps")
    slacks = {}
    for check in ("setup", "hold"):
        matches = re.findall(rf"^sta: {check}_slack = (\S+)\s*$", text, re.M)
        if len(matches) != 1:
            raise FlowError(f"the timing report holds {len(matches)} {check} slack lines")
        try:
            value = float(matches[0])
        except ValueError as error:
            raise FlowError(f"unreadable {check} slack {matches[0]}") from error
        if not math.isfinite(value) or abs(value) >= NO_PATH_SLACK:
            raise FlowError(f"{check} slack {matches[0]}: no path timed")
        slacks[check] = value
    derate = re.findall(r"^sta: derate_pct = (\S+)\s*$", text, re.M)
    if derate != [str(DERATE_PCT)]:
        raise FlowError("the timing report does not confirm the derate")
    return slacks


def worst_slack(slacks):
    """Worst of the setup and hold slack of one corner."""
    if set(slacks) != {"setup", "hold"}:
        raise FlowError(f"slacks of {sorted(slacks)} in place of setup and hold")
    return min(slacks["setup"], slacks["hold"])


def parse_annotation(text):
    """Drivers left without parasitics, from report_parasitic_annotation."""
    match = re.search(r"^Found (\d+) unannotated drivers\.\s*$", text, re.M)
    if match is None:
        raise FlowError("the timing report holds no parasitic annotation count")
    return int(match.group(1))


# Tools

def run_logged(command, log, timeout, env=None, echo=None):
    """Runs a tool with its output in a log file, and prints the lines that echo picks."""
    if shutil.which(command[0]) is None and not Path(command[0]).exists():
        raise FlowError(f"{command[0]} not found")
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=env, start_new_session=True)
        started = time.monotonic()
        try:
            for line in process.stdout:
                handle.write(line)
                if echo and echo(line):
                    shown = line.rstrip().removeprefix("flow: ")
                    progress(f"{shown} ({(time.monotonic() - started) / 60:.1f} min)")
                if time.monotonic() - started > timeout:
                    raise subprocess.TimeoutExpired(command, timeout)
            process.wait(timeout=max(1.0, timeout - (time.monotonic() - started)))
        except subprocess.TimeoutExpired as error:
            os.killpg(process.pid, 9)
            process.wait()
            raise FlowError(f"{Path(command[0]).name} ran past {timeout} s, see {log}") from error
    if process.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {process.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def flow_step(line):
    """Lines of the flow's output worth showing as progress."""
    return line.startswith("flow: ") or re.match(r"^\d_\d?_?\w+\s+\d+\s+\d+", line) is not None or \
        "Number of violations" in line


def run_flow(work):
    run = work / "orfs"
    if run.exists():
        shutil.rmtree(run)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    progress("waiting for a processor slot")
    with spice.processor_slot(spice.SHORT, "flow/orfs") as slot:
        progress(f"stock flow on processor slot {slot}")
        text = run_logged(["bash", str(FLOW_SCRIPT), str(run)], work / "flow.log", FLOW_TIMEOUT, environment,
                          flow_step)
        if "flow: make lvs is not run" not in text:
            raise FlowError("the flow script ended without its last line")
        logs, results = design_folders(run)
        for path in (logs / "5_2_route.log", logs / "5_2_route.json", results / "6_final.v",
                     results / "6_final.spef", run / "libraries.txt"):
            if not path.exists():
                raise FlowError(f"the flow wrote no {path}")
        violations = parse_violations((logs / "5_2_route.log").read_text(errors="replace"),
                                      (logs / "5_2_route.json").read_text(errors="replace"))
        figure("violations", violations)
        libraries = parse_libraries((run / "libraries.txt").read_text())
        slacks = {}
        for corner, files in libraries.items():
            progress(f"OpenSTA at the {corner} corner, {DERATE_PCT} % derate, routed parasitics")
            environment = dict(os.environ, DLL_LIB_FILES=" ".join(files), DLL_NETLIST=str(results / "6_final.v"),
                               DLL_SPEF=str(results / "6_final.spef"), DLL_SDC_FILE=str(SDC_FILE),
                               DLL_CORNER=corner)
            text = run_logged(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                              work / f"sta_{corner}.log", STA_TIMEOUT, environment)
            slacks[corner] = parse_slacks(text)
            progress(f"{corner}: setup slack {slacks[corner]['setup']:.1f} ps, hold slack "
                     f"{slacks[corner]['hold']:.1f} ps, {parse_annotation(text)} drivers without parasitics")
    return violations, slacks


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    work = work_folder()
    try:
        violations, slacks = run_flow(work)
    except (FlowError, spice.SimulationError, OSError) as error:
        progress(f"failure: {error}")
        return 2
    for corner, found in slacks.items():
        figure(f"setup_{corner}_ps", round(found["setup"], 2))
        figure(f"hold_{corner}_ps", round(found["hold"], 2))
    figure("slack_slow_ps", round(worst_slack(slacks["slow"]), 2))
    figure("slack_fast_ps", round(worst_slack(slacks["fast"]), 2))
    figure("derate_pct", DERATE_PCT)

    # CPU time of the bench and its tools
    own = resource.getrusage(resource.RUSAGE_SELF)
    tools = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_seconds", round(own.ru_utime + own.ru_stime + tools.ru_utime + tools.ru_stime, 1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
