"""ngspice runner"""

import contextlib
import fcntl
import os
import subprocess
import sys
import threading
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


# Corners of the specification, for runs by hand
CORNERS = {
    "tt": {"name": "tt", "process": "tt", "vdd": 0.70, "temp": 25, "rfac": 1.0, "cfac": 1.0, "wfac": 1.0},
    "ss": {"name": "ss", "process": "ss", "vdd": 0.665, "temp": 100, "rfac": 1.15, "cfac": 1.15, "wfac": 1.0},
    "ss_wire": {"name": "ss_wire", "process": "ss", "vdd": 0.665, "temp": 100, "rfac": 1.15, "cfac": 1.15, "wfac": 2.0},
    "ff": {"name": "ff", "process": "ff", "vdd": 0.735, "temp": -40, "rfac": 0.85, "cfac": 0.85, "wfac": 1.0},
    "ss_cold": {"name": "ss_cold", "process": "ss", "vdd": 0.665, "temp": -40, "rfac": 1.15, "cfac": 1.15, "wfac": 1.0},
    "ss_cold_high_supply": {"name": "ss_cold_high_supply", "process": "ss", "vdd": 0.735, "temp": -40, "rfac": 1.15, "cfac": 1.15, "wfac": 1.0},
    "ff_hot_low_supply": {"name": "ff_hot_low_supply", "process": "ff", "vdd": 0.665, "temp": 100, "rfac": 0.85, "cfac": 0.85, "wfac": 1.0},
    "ss_low_passives": {"name": "ss_low_passives", "process": "ss", "vdd": 0.665, "temp": 100, "rfac": 0.85, "cfac": 0.85, "wfac": 1.0},
    "ff_high_passives": {"name": "ff_high_passives", "process": "ff", "vdd": 0.735, "temp": -40, "rfac": 1.15, "cfac": 1.15, "wfac": 1.0},
}


class SimulationError(RuntimeError):
    """A run that failed, with the CPU seconds that its ngspice process spent before it ended."""

    def __init__(self, message, cpu_seconds=0.0):
        super().__init__(message)
        self.cpu_seconds = cpu_seconds


# ngspice runs under way, so a bench can stop the others once one has failed
RUNNING = set()
RUNNING_LOCK = threading.Lock()
STOPPED = threading.Event()


OUTPUT_LOCK = threading.Lock()


def say(text, stream=None):
    """Writes one whole line and flushes it.

    print writes a line's text and its newline in two calls, so a line that another thread writes between them
    lands in the middle, and signoff then cannot read a figure on that line.
    """
    stream = stream or sys.stdout
    with OUTPUT_LOCK:
        stream.write(f"{text}\n")
        stream.flush()


def transient_lines(analysis, vectors, data="waves.txt"):
    """The end of a transient deck: it keeps the vectors that it writes to data and no others.

    ngspice keeps every node voltage and branch current of every time point unless a deck names the ones it
    reads. The time points do not depend on what is kept.
    """
    listed = " ".join(vectors)
    return [f".save {listed}", ".control", analysis, "set wr_singlescale", "set wr_vecnames",
            f"wrdata {data} {listed}", f"echo {DONE_MARK}", ".endc", ".end"]


def stop_all():
    """Ends every ngspice run of this process that is still going, and refuses new ones."""
    with RUNNING_LOCK:
        STOPPED.set()
        for process in RUNNING:
            process.terminate()


def use_corner(name):
    """Sets a corner's environment for a run by hand, as signoff does. Under signoff it does nothing."""
    if os.environ.get("SIGNOFF_HEADER"):
        return
    for key, value in CORNERS[name].items():
        os.environ[f"SIGNOFF_{'CORNER' if key == 'name' else key.upper()}"] = str(value)


def bench_corner(parser, what):
    """Parses a bench's command line with its --corner, sets that corner for a run by hand and prints it."""
    parser.add_argument("--corner", choices=sorted(CORNERS),
                        help="corner of a run by hand, typical when unset (signoff sets its own)")
    arguments = parser.parse_args()
    if arguments.corner:
        use_corner(arguments.corner)
    settings = corner()
    print(f"{what} at corner {settings['name']}, vdd {settings['vdd']} V, {settings['temp']} C", flush=True)
    return arguments, settings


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


# At the fast process the whole top, the line deck and some PFD enable decks stopped on their time step
# with a step of 2.5e-24 s. A charge tolerance a hundred times under ngspice's default cured the line deck,
# and a thousand times under it cured every deck tried, each within 0.1 ps of a run at 1 ps (fast top
# time step note). The tighter one costs about half as much time again on the line deck, so only the decks
# that need it ask for it.
FAST_PROCESS_CHARGE = {False: "1e-16", True: "1e-17"}


def header_lines(settings, tight=False):
    """Models, temperature and corner parameters. Under signoff its own header file is used.

    tight asks for the smaller charge tolerance at the fast process.
    """
    extra = f".options chgtol={FAST_PROCESS_CHARGE[tight]}\n" if settings["process"] == "ff" else ""
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        return f".include {header}\n" + extra
    model = MODELS / f"7nm_{settings['process'].upper()}.pm"
    return (f".include {model}\n.temp {settings['temp']}\n.param vdd={settings['vdd']}\n"
            f".param rfac={settings['rfac']} cfac={settings['cfac']} wfac={settings['wfac']}\n" + extra)


def netlist_lines(cells):
    """Transistor netlists of the leaf cells. Under signoff its own cell netlist is used."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        return f".include {netlist}\n"
    return "".join(f".include {ROOT / 'circuits' / (cell + '.sp')}\n" for cell in cells)


def level_lines(levels):
    """Levels above the leaf cells (dl_line, dll_top), always from the project."""
    return "".join(f".include {ROOT / 'circuits' / (level + '.sp')}\n" for level in levels)


def work_folder(name, corner_name=None):
    """Run folder of one simulation, inside signoff's folder when it runs the bench.

    By hand a bench whose folder names do not carry the corner gives corner_name, and its folders go
    under build/runs/CORNER, so that benches of two corners may run side by side.
    """
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / name
    elif corner_name:
        folder = ROOT / "build" / "runs" / corner_name / name
    else:
        folder = ROOT / "build" / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


# Processor slots shared by every bench process of this tree
# CI runs the benches of every corner side by side, each with its own ngspice runs. With more runs than
# cores every run slowed down, so each ngspice run holds one of os.cpu_count() slots, a file lock in
# build/slots, and the runs of all benches together never exceed the cores.
# A run waiting for a slot leaves a mark with its priority and the slots it may take, and a free slot goes
# to the highest priority that waits and may take it. The short benches, whose time-outs are 30 and 60
# minutes, ask with SHORT, so their few runs never wait behind the chains. The longest single runs and the
# chains of runs that other runs wait for ask with CHAIN, so they start early, and the many short runs of
# the dj samples ask with FILLER, so they fill the cores at the end. This orders the runs and changes no
# result.
# A long run (a rail start, a ten-cycle run, a whole-loop run) takes only slots 0 to SLOT_COUNT - 3, and
# every other run tries the slots from the highest down. So at least two slots always turn over on runs of
# a few minutes, and a short bench that starts late waits for one of those at most.
# SPICE_SLOT_FOLDER lets several work trees on one machine share the same slots.
SLOT_FOLDER = Path(os.environ.get("SPICE_SLOT_FOLDER", ROOT / "build" / "slots"))
SLOT_COUNT = os.cpu_count() or 1
SLOT_POLL = 0.2
FILLER, NORMAL, CHAIN, SHORT = 0, 1, 2, 3
PRIORITIES = (FILLER, NORMAL, CHAIN, SHORT)
PRIORITY = {"bench": NORMAL}
THREAD = threading.local()
# Slots kept from the long runs
TURNOVER_SLOTS = 2
# Waits for a slot longer than this are written to standard error.
WAIT_SHOWN = 5.0
BENCH_START = time.monotonic()
WAIT_LINE = ("slot wait: run {name} waited {seconds:.1f} s for a processor slot, taken at minute {minute:.1f} of "
             "the bench")


def _pid_alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _waiting_marks():
    """Priority and reach of the live waiting marks, with those of ended processes removed."""
    marks = []
    for path in SLOT_FOLDER.glob("waiting-*"):
        parts = path.name.split("-")
        if len(parts) != 5 or not all(part.isdigit() for part in parts[1:]):
            raise SimulationError(f"unreadable waiting mark {path}")
        if _pid_alive(int(parts[1])):
            marks.append((int(parts[3]), int(parts[4])))
        else:
            path.unlink(missing_ok=True)
    return marks


def slot_order(long_run):
    """Slots that a run tries, in order.

    A long run tries slots 0 to SLOT_COUNT - 3 upward, every other run all slots from the highest down. With
    fewer than three slots a long run may take every slot.
    """
    if long_run and SLOT_COUNT > TURNOVER_SLOTS:
        return list(range(SLOT_COUNT - TURNOVER_SLOTS))
    if long_run:
        return list(range(SLOT_COUNT))
    return list(range(SLOT_COUNT - 1, -1, -1))


def wait_line(name, seconds, minute):
    """Line that a run writes after a wait for its slot. It carries no figure, so signoff reads none."""
    return WAIT_LINE.format(name="_".join(str(name).split()) or "run", seconds=seconds, minute=minute)


@contextlib.contextmanager
def bench_priority(level):
    """Sets the priority of this bench's runs, while it lasts."""
    before = PRIORITY["bench"]
    PRIORITY["bench"] = level
    try:
        yield
    finally:
        PRIORITY["bench"] = before


@contextlib.contextmanager
def run_priority(level):
    """Sets the priority of the runs that this thread starts, while it lasts."""
    before = getattr(THREAD, "level", None)
    THREAD.level = level
    try:
        yield
    finally:
        THREAD.level = before


def current_priority():
    level = getattr(THREAD, "level", None)
    return PRIORITY["bench"] if level is None else level


@contextlib.contextmanager
def processor_slot(level, name, long_run=False):
    """Holds one processor slot for the ngspice run name and gives its index.

    A slot goes to this run only while no run of a higher priority waits that may take that slot. A long run
    never takes the last TURNOVER_SLOTS slots. A wait over WAIT_SHOWN seconds is written to standard error.
    """
    if level not in PRIORITIES:
        raise ValueError(f"no run priority {level!r}")
    order = slot_order(long_run)
    reach = max(order) + 1
    SLOT_FOLDER.mkdir(parents=True, exist_ok=True)
    waiting = SLOT_FOLDER / f"waiting-{os.getpid()}-{threading.get_ident()}-{level}-{reach}"
    waiting.touch()
    asked = time.monotonic()
    handle, index = None, None
    try:
        while handle is None:
            if STOPPED.is_set():
                raise SimulationError(f"{name}: not started, the bench is stopping after a failure")
            higher = [other for other_level, other in _waiting_marks() if other_level > level]
            for candidate_index in order:
                # A slot that a higher waiter may take is left to it.
                if any(candidate_index < other for other in higher):
                    continue
                candidate = open(SLOT_FOLDER / f"slot{candidate_index}", "a")
                try:
                    fcntl.flock(candidate, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    candidate.close()
                    continue
                handle, index = candidate, candidate_index
                break
            if handle is None:
                time.sleep(SLOT_POLL)
        waiting.unlink(missing_ok=True)
        taken = time.monotonic()
        if taken - asked > WAIT_SHOWN:
            say(wait_line(name, taken - asked, (taken - BENCH_START) / 60), sys.stderr)
        yield index
    finally:
        waiting.unlink(missing_ok=True)
        if handle is not None:
            handle.close()


def run_timed(deck, folder, name="deck", priority=None, long_run=False):
    """Runs one deck in batch mode and returns its log text and the CPU seconds of that ngspice run.

    The deck's control block must end with `echo run_complete_marker`, so a run that stopped
    early is caught even when ngspice exits with code 0. long_run marks a run of many CPU minutes, which
    leaves the last slots to the others.
    """
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    if priority is None:
        priority = current_priority()
    with processor_slot(priority, f"{folder.name}/{name}", long_run), open(log_path, "w") as handle:
        wall = time.time()
        process = start_ngspice(["-b", deck_path.name], folder, handle, name)
        # wait4 gives this child's own CPU time, which stays right when runs overlap in threads
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        with RUNNING_LOCK:
            RUNNING.discard(process)
    cpu = usage.ru_utime + usage.ru_stime
    log = check_log(name, log_path, process.returncode, cpu)
    run.last_cpu_seconds = cpu
    run.last_wall_seconds = time.time() - wall
    return log, cpu


def start_ngspice(arguments, folder, handle, name, pipe=False):
    """Starts ngspice in folder with its output to handle, registered so that a failing bench can stop it.

    With pipe the commands come on its standard input as text.
    """
    with RUNNING_LOCK:
        if STOPPED.is_set():
            raise SimulationError(f"{name}: not started, the bench is stopping after a failure")
        process = subprocess.Popen(["ngspice", *arguments], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                   stdin=subprocess.PIPE if pipe else None, text=pipe)
        RUNNING.add(process)
    return process


def netlist_text(cells):
    """Text of the leaf cells, from signoff's netlist or the project's circuits."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        return Path(netlist).read_text()
    return "\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in cells)


class PipeRun:
    """An ngspice run that the bench drives through its pipe, with the child's own CPU time at its end."""

    def __init__(self, folder, deck_name, handle, name, log_path):
        self.process = start_ngspice(["-p", deck_name], folder, handle, name, pipe=True)
        self.name = name
        self.log_path = Path(log_path)
        self.usage = None

    def send(self, *lines):
        self.process.stdin.write("".join(line + "\n" for line in lines))
        self.process.stdin.flush()

    def _ended(self, status, usage):
        self.usage = usage
        self.process.returncode = os.waitstatus_to_exitcode(status)
        with RUNNING_LOCK:
            RUNNING.discard(self.process)

    def cpu(self):
        return self.usage.ru_utime + self.usage.ru_stime

    def finish(self):
        """Ends the run where it is still going, and gives its CPU seconds."""
        if self.usage is None:
            try:
                self.send("quit")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            _, status, usage = os.wait4(self.process.pid, 0)
            self._ended(status, usage)
        return self.cpu()

    def stop(self):
        """Kills a run that is still going, after a failure of the bench."""
        if self.usage is None:
            self.process.kill()
            self.finish()

    def wait_for(self, mark, part):
        """Waits until mark exists, failing where ngspice ends first or reports an error on the way."""
        while not Path(mark).exists():
            found, status, usage = os.wait4(self.process.pid, os.WNOHANG)
            if found:
                self._ended(status, usage)
                raise SimulationError(f"{self.name}: ngspice ended before {part} with exit code "
                                      f"{self.process.returncode}, see {self.log_path}", self.cpu())
            time.sleep(0.2)
        reason = _first_failure(self.log_path.read_text(errors="replace"))
        if reason:
            raise SimulationError(f"{self.name}: ngspice reported '{reason}', see {self.log_path}", self.finish())

    @property
    def returncode(self):
        return self.process.returncode


def check_log(name, log_path, returncode, cpu):
    """The log text of an ended run, or a SimulationError where it failed, reported an error or ended early."""
    log = Path(log_path).read_text(errors="replace")
    reason = _first_failure(log)
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice failed ({reason or f'exit code {returncode}'}), see {log_path}", cpu)
    if reason:
        raise SimulationError(f"{name}: ngspice reported '{reason}', see {log_path}", cpu)
    if DONE_MARK not in log.lower():
        raise SimulationError(f"{name}: the analysis did not reach its end, see {log_path}", cpu)
    return log


def _first_failure(log):
    for line in log.lower().splitlines():
        if "warning" in line or DONE_MARK in line:
            continue
        for mark in FAILURE_MARKS:
            if mark in line:
                return line.strip()
    return None


def run(deck, folder, name="deck"):
    """Runs one deck and returns its log text (see run_timed)."""
    return run_timed(deck, folder, name)[0]


run.last_cpu_seconds = 0.0
run.last_wall_seconds = 0.0
