"""Logic bench"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name for name in (
    "dll_synchroniser.sv",
    "dll_reset_synchroniser.sv",
    "dll_bus_crossing.sv",
    "dll_word_decode.sv",
    "dll_sequencer.sv",
    "dll_registers.sv",
    "dll_logic.sv",
)]
TOP = "dll_logic"
FLOP_TYPES = ("$adff", "$aldff", "$dff", "$dffe", "$adffe", "$aldffe", "$sdff", "$sdffe", "$dffsr")
# Bounds of the tool runs in seconds. They catch a hung tool, the work itself is bounded by count.
YOSYS_TIMEOUT = 300
ICARUS_TIMEOUT = 300
COCOTB_TIMEOUT = 1800


class ToolError(RuntimeError):
    pass


def progress(text):
    print(f"logic: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_tool(command, log, timeout, cwd=None, env=None):
    """Runs a tool with its output in a log file. A missing tool or a non-zero exit is an error."""
    if shutil.which(command[0]) is None and not Path(command[0]).exists():
        raise ToolError(f"{command[0]} not found")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=cwd, env=env,
                                    timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise ToolError(f"{command[0]} ran past {timeout} s") from error
    if result.returncode != 0:
        raise ToolError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


# Yosys

def synthesise(work):
    """Reads the RTL with read_slang, writes the flop list and synthesises. Returns latches, flops."""
    progress("yosys read_slang and synth")
    flops_json = work / "flops.json"
    latch_report = work / "latches.txt"
    check_report = work / "check.txt"
    script = work / "synth.ys"
    script.write_text(
        f"read_slang {' '.join(str(path) for path in SOURCES)} --top {TOP}\n"
        f"hierarchy -top {TOP}\n"
        "proc\n"
        f"write_json {flops_json}\n"
        f"synth -top {TOP}\n"
        f"tee -q -o {latch_report} select -count t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH* t:$_SR_*\n"
        f"tee -q -o {check_report} check\n"
        f"tee -q -o {work / 'cells.txt'} stat\n"
    )
    text = run_tool(["yosys", "-q", "-s", str(script)], work / "yosys.log", YOSYS_TIMEOUT)
    if "ERROR" in text:
        raise ToolError("yosys reported an error")
    match = re.search(r"(\d+)\s+objects", latch_report.read_text() if latch_report.exists() else "")
    if match is None:
        raise ToolError("yosys latch count not found")
    # read_slang turns an incomplete always_comb into a mux that feeds itself, not a latch cell,
    # so every logic loop that check reports counts as a latch.
    if not check_report.exists() or "Checking module" not in check_report.read_text():
        raise ToolError("yosys check printed no report")
    loops = check_report.read_text().count("found logic loop")
    latches = int(match.group(1)) + loops
    cells = (work / "cells.txt").read_text()
    flop_bits = sum(int(count) for count, _ in re.findall(r"(\d+)\s+\$_(S?DFFE?_\w+)", cells))
    return latches, flop_bits, json.loads(flops_json.read_text())


def flop_list(design):
    """Each flop's variable and width from the elaborated design, before synthesis."""
    module = design["modules"][TOP]
    flops = []
    for name, cell in sorted(module["cells"].items()):
        if cell["type"] not in FLOP_TYPES:
            continue
        if not name.startswith("$driver$"):
            raise ToolError(f"flop {name} has no driven variable")
        source = cell.get("attributes", {}).get("src", "")
        flops.append((name[len("$driver$"):], len(cell["connections"]["Q"]), source))
    return flops


# Reset test

def reset_test(work, flops):
    progress(f"reset test, {len(flops)} flop variables")
    declare, force, release = [], [], []
    for index, (name, width, source) in enumerate(flops):
        variable = f"flop_random_{index}"
        declare.append(f"logic [{width - 1}:0] {variable};")
        if "dll_reset_synchroniser" in source:
            # Released, as in a running design
            value = f"{{{width}{{1'b1}}}}"
        elif name == "registers.hold":
            value = "1'b0"
        else:
            value = "$random(seed)"
        force.append(f"{variable} = {value};")
        force.append(f"force dut.{name} = {variable};")
        release.append(f"release dut.{name};")
    (work / "reset_flops_declare.svh").write_text("\n".join(declare) + "\n")
    (work / "reset_flops_force.svh").write_text("\n".join(force) + "\n")
    (work / "reset_flops_release.svh").write_text("\n".join(release) + "\n")
    binary = work / "reset_test.vvp"
    run_tool(["iverilog", "-g2012", "-I", str(work), "-o", str(binary),
              *[str(path) for path in SOURCES], str(ROOT / "tb" / "reset_test.sv")],
             work / "reset_compile.log", ICARUS_TIMEOUT)
    text = run_tool(["vvp", "-n", str(binary)], work / "reset_test.log", ICARUS_TIMEOUT)
    for line in text.splitlines():
        if line.startswith("reset_test:") and ("unknown output" in line or "wrong reset" in line):
            print(line, flush=True)
    unknowns = re.search(r"^reset_unknowns = (\d+)$", text, re.M)
    wrong = re.search(r"^reset_wrong_values = (\d+)$", text, re.M)
    if unknowns is None or wrong is None:
        raise ToolError("reset test printed no result")
    return int(unknowns.group(1)), int(wrong.group(1))


# cocotb bench

def simulate(work):
    """Builds and runs the cocotb bench in this process (called as a child with --cocotb)."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = work / "sim_build"
    runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1fs"), always=True)
    environment = {
        "PYTHONPATH": os.pathsep.join([str(ROOT), str(ROOT / "tb")]),
        "LOGIC_RESULTS": str(work / "logic_results.json"),
        "COCOTB_ANSI_OUTPUT": "0",
    }
    if os.environ.get("LOGIC_CASES"):
        environment["LOGIC_CASES"] = os.environ["LOGIC_CASES"]
    runner.test(test_module="test_logic", hdl_toplevel=TOP, build_dir=build, test_dir=ROOT / "tb",
                extra_env=environment, seed=1, results_xml=str(work / "results.xml"))


def logic_bench(work):
    """Runs the cocotb bench as a child, streams its case lines and returns the failure count."""
    progress("cocotb bench on Icarus")
    results = work / "logic_results.json"
    if results.exists():
        results.unlink()
    log = work / "cocotb.log"
    command = [sys.executable, str(Path(__file__).resolve()), "--cocotb"]
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   cwd=work)
        try:
            for line in process.stdout:
                handle.write(line)
                if line.startswith("case ") or line.startswith("logic_bench:"):
                    print(line.rstrip().replace(" = ", " is "), flush=True)
            process.wait(timeout=COCOTB_TIMEOUT)
        except subprocess.TimeoutExpired as error:
            process.kill()
            raise ToolError(f"cocotb bench ran past {COCOTB_TIMEOUT} s") from error
    if process.returncode != 0:
        raise ToolError(f"cocotb bench exited with {process.returncode}, see {log}")
    if not results.exists():
        raise ToolError(f"cocotb bench wrote no results, see {log}")
    data = json.loads(results.read_text())
    return data["failures"], len(data["cases"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cocotb", action="store_true", help="run the cocotb bench in this process")
    arguments = parser.parse_args()
    work = work_folder()
    if arguments.cocotb:
        simulate(work)
        return 0
    try:
        latches, flop_bits, design = synthesise(work)
        figure("latches", latches)
        figure("flop_bits", flop_bits)
        unknowns, wrong = reset_test(work, flop_list(design))
        figure("reset_unknowns", unknowns)
        failures, cases = logic_bench(work)
    except ToolError as error:
        progress(f"tool failure: {error}")
        return 2
    # Wrong reset values count as failed checks beside the cases
    figure("cases", cases)
    figure("reset_wrong_values", wrong)
    figure("failures", failures + wrong)

    # CPU time of the bench and its tools
    own = resource.getrusage(resource.RUSAGE_SELF)
    tools = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_seconds", round(own.ru_utime + own.ru_stime + tools.ru_utime + tools.ru_stime, 1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
