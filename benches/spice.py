"""ngspice runner"""

import os
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {OSDI}
"""

# Lines that mean the analysis did not run to its end, whatever the exit code says.
FAILURE_MARKS = ("error", "aborted", "timestep too small", "singular matrix", "no convergence",
                 "cannot", "unknown subckt", "could not find", "not found")
DONE_MARK = "run_complete_marker"


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner settings from signoff's environment, typical when run by hand."""
    return {
        "name": os.environ.get("SIGNOFF_CORNER", "tt"),
        "process": os.environ.get("SIGNOFF_PROCESS", "tt"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "0.7")),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "25")),
        "rfac": float(os.environ.get("SIGNOFF_RFAC", "1.0")),
        "cfac": float(os.environ.get("SIGNOFF_CFAC", "1.0")),
        "wfac": float(os.environ.get("SIGNOFF_WFAC", "1.0")),
    }


def header_lines(settings):
    """Models, temperature and corner parameters. Under signoff its own header file is used."""
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        return f".include {header}\n"
    model = MODELS / f"7nm_{settings['process'].upper()}.pm"
    return (f".include {model}\n.temp {settings['temp']}\n.param vdd={settings['vdd']}\n"
            f".param rfac={settings['rfac']} cfac={settings['cfac']} wfac={settings['wfac']}\n")


def netlist_lines(cells):
    """Transistor netlists of the leaf cells. Under signoff its own cell netlist is used."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        return f".include {netlist}\n"
    return "".join(f".include {ROOT / 'circuits' / (cell + '.sp')}\n" for cell in cells)


def level_lines(levels):
    """Levels above the leaf cells (dl_line, dll_top), always from the project."""
    return "".join(f".include {ROOT / 'circuits' / (level + '.sp')}\n" for level in levels)


def work_folder(name):
    """Run folder of one simulation, inside signoff's folder when it runs the bench."""
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs"))
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def run(deck, folder, name="deck", timeout=3600):
    """Runs one deck in batch mode and returns its log text.

    The deck's control block must end with `echo run_complete_marker`, so a run that stopped
    early is caught even when ngspice exits with code 0.
    """
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    before = _child_cpu()
    wall = time.time()
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice passed its time limit of {timeout} s") from error
    log = result.stdout + result.stderr
    log_path.write_text(log)
    cpu = _child_cpu() - before
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with code {result.returncode}, see {log_path}")
    lowered = log.lower()
    for mark in FAILURE_MARKS:
        for line in lowered.splitlines():
            if mark in line and "warning" not in line and DONE_MARK not in line:
                raise SimulationError(f"{name}: ngspice reported '{line.strip()}', see {log_path}")
    if DONE_MARK not in lowered:
        raise SimulationError(f"{name}: the analysis did not reach its end, see {log_path}")
    run.last_cpu_seconds = cpu
    run.last_wall_seconds = time.time() - wall
    return log


run.last_cpu_seconds = 0.0
run.last_wall_seconds = 0.0


def _child_cpu():
    times = os.times()
    return times.children_user + times.children_system
