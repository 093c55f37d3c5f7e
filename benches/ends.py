"""Rail-start bench"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import dll  # noqa: E402
import model_bench  # noqa: E402
import spice  # noqa: E402
from model import measure  # noqa: E402
from model import phase_domain  # noqa: E402

RATED_CORNER = "tt"
RAILS = ("slow", "fast")
# Longest run in reference cycles after pd_en rises at each rail, where a start is not captured, a quarter
# more than the later capture of the two reference ends in the recorded runs of the ends note
RUN_CYCLES = {"slow": 34, "fast": 18}
CAPTURE_RUN = 3           # one-period cycles in a row, each with a correction toward one period
# Logic cycles that the start waits after reset, and the reference cycles to its end. From uic the divider
# gave its first rising edge on the fifth reference edge, after four launches had left tap 0.
FILL_LOGIC_CYCLES = 1
FILL_REFERENCE_CYCLES = 6
TAIL_CYCLES = 2           # cycles after the judged ones, so the last judged launch crosses the line
BRIDGE_DELAY = 10e-12     # delay of the bridges into the logic and of the logic's outputs
TRUNCATION_TOLERANCE = 7  # ngspice's trtol without XSPICE devices
LOGIC_EDGE = 20e-12       # edges of the logic's outputs, which reach the top through 50 ohm
# Every start stopped on the loop bench's 3 ps step after 13 to 25 CPU minutes and ran through at 2 ps
# with chgtol=1e-16, so the starts begin at 2 ps and keep a retry at 1 ps (ends note).
START_STEP = 2e-12
START_RETRY = 1e-12
# Each start pauses three quarters of a period after every reference edge, past the moment half a period
# after that edge's launch at which the bench reads the word and the control, and ends at its capture.
PAUSE_PHASE = 0.75
PAUSE_POLL = 0.2          # seconds between looks for a pause's mark
WRAPPER = ROOT / "tb" / "ends_start.sv"
LOGIC_SOURCES = [ROOT / "rtl" / "dll_word_decode.sv", WRAPPER]
WORDS = [f"word{k}" for k in range(6)]
PROBES = ["ref", "vctrl", "pd_en", "mode", "clk_logic", "early"] + WORDS + dll.TAPS + ["xtop.up", "xtop.dn"]
# The pauses write a part of the probes, because the deck keeps the probes' vectors and no others.
CHECK_PROBES = [probe for probe in PROBES if probe not in ("ref", "clk_logic", "xtop.up", "xtop.dn")]


def log(message):
    spice.say(f"[ends] {message}", sys.stderr)


# Band of the search

def logic_reads_short(bits, early):
    """The logic's short-line decode: taps 1 to 3 at 0, tap 8 at 1 and a thermometer on taps 5 to 8."""
    tap1, tap2, tap3, tap5, tap6, tap7 = bits
    return (not tap1 and not tap2 and not tap3 and bool(early) and (not tap5 or bool(tap6))
            and (not tap6 or bool(tap7)))


def search_band(line_delays, period, duty):
    """Band that the logic's binary search keeps, from the line delay of every band at the mid preset.

    Each step tries the code with its bit set and keeps the bit while the line still reads short.
    """
    delays = np.asarray(line_delays, dtype=float)
    if delays.shape != (phase_domain.BANDS,) or not np.all(np.isfinite(delays)) or not np.all(delays > 0):
        raise measure.MeasurementError(f"{delays.size} band delays, {phase_domain.BANDS} positive delays needed")
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        bits, early = phase_domain.detector_word(delays[trial], period, duty)
        if logic_reads_short(bits, early):
            code = trial
    return code


def mid_window_delays(settings):
    """Line delay of every band at the mid preset, eight times the short line's stage."""
    stage, cpu = model_bench.delays_at(settings, settings["vdd"] / 2, log, list(range(phase_domain.BANDS)))
    return phase_domain.STAGES * np.asarray(stage), cpu


# Deck

def compile_logic(folder):
    """The PFD start of the logic compiled for Icarus in the run folder."""
    target = Path(folder) / "ends_start.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), "-P", f"ends_start.FILL_CYCLES={FILL_LOGIC_CYCLES}",
               "-s", "ends_start"] + [str(path) for path in LOGIC_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise spice.SimulationError(f"iverilog could not compile the PFD start: {result.stderr.strip()}")
    return target.name


def logic_lines(vvp):
    """Bridges to the logic in d_cosim and back into the top, each with its delay set."""
    inputs = ["clk_logic", "reset_n"] + [f"word{k}" for k in range(5, -1, -1)] + ["early"]
    digital = [f"logic_{name}" for name in inputs]
    release = dll.grid(dll.QUIET)
    return "\n".join([
        # The divider's start from uic gives clk_logic a rising edge at once, so the logic stays in reset
        # until the reference starts.
        f"vreset reset_n 0 pwl(0 0 {release:.4e} 0 {release + dll.EDGE:.4e} {{vdd}})",
        f"alogic_in [{' '.join(inputs)}] [{' '.join(digital)}] logic_input",
        f".model logic_input adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={BRIDGE_DELAY:.3e} "
        f"fall_delay={BRIDGE_DELAY:.3e}",
        f"astart [{' '.join(digital)}] [logic_mode logic_pd_en] ends_start",
        f".model ends_start d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={BRIDGE_DELAY:.3e}",
        "alogic_out [logic_mode logic_pd_en] [modesrc pdensrc] logic_output",
        f".model logic_output dac_bridge out_low=0 out_high={{vdd}} t_rise={LOGIC_EDGE:.3e} t_fall={LOGIC_EDGE:.3e}",
        f"rmode modesrc mode {dll.SOURCE_OHMS}",
        f"rpden pdensrc pd_en {dll.SOURCE_OHMS}",
    ]) + "\n"


def stop_time(period, cycles):
    return dll.grid(dll.QUIET + period / 4 + (FILL_REFERENCE_CYCLES + cycles + TAIL_CYCLES) * period)


def pause_times(period, stop):
    """Pauses of a start, PAUSE_PHASE of a period after each reference edge and before the stop, on the 1 ps grid."""
    if not (period > 0 and stop > 0):
        raise measure.MeasurementError(f"period {period} and stop {stop} must be positive")
    first_edge = dll.QUIET + period / 4
    times = []
    for edge in range(int(stop / period) + 1):
        moment = dll.grid(first_edge + (edge + PAUSE_PHASE) * period)
        if moment < stop:
            times.append(moment)
    return times


def run_start(settings, end, band, rail, cycles):
    """One start on the whole transistor top, the control at a rail and the PFD started by the logic.

    The run pauses after every reference edge and ends once the start is captured, or at its stop.
    """
    period = dll.period_of(end)
    level = 0.0 if rail == "slow" else settings["vdd"]
    folder = spice.work_folder(f"ends_{end['name']}_{rail}")
    # ngspice lowers trtol from 7 to 1 in a circuit with XSPICE devices, which more than doubled the
    # time points of the top. The bridges and d_cosim are event-driven, so the top keeps the loop
    # bench's default of 7 (ends note).
    with open(folder / ".spiceinit", "a") as handle:
        handle.write(f"set xtrtol={TRUNCATION_TOLERANCE}\n")
    vvp = compile_logic(folder)
    body = dll.sources(settings, end, [(0, band)], 0, None, quiet=dll.QUIET, logic_driven=True) + logic_lines(vvp)
    initial = f".ic v(vctrl)={level:.4f}\n"
    stop = stop_time(period, cycles)
    log(f"{end['name']} {rail} rail: band {band}, control at {level:.3f} V, at most {stop * 1e9:.1f} ns")
    run = simulate_to_capture(f"rail start at {end['name']} from the {rail} rail", settings, end, body, stop,
                              initial, folder)
    return dll.read_waves(folder, PROBES, run["end"]), run


# Run to capture

def pause_deck(text):
    """The start's deck without its control block, whose commands come from the bench while it runs."""
    head, marker, _ = text.partition(".control\n")
    if not marker:
        raise spice.SimulationError("the start's deck has no control block to replace")
    return head + ".end\n"


def simulate_to_capture(title, settings, end, body, stop, initial, folder):
    """One start at START_STEP, tried again at START_RETRY where it stops on its time step."""
    spent = 0.0
    with dll.RUN_SLOTS.take(dll.LATER):
        for attempt, step in enumerate((START_STEP, START_RETRY)):
            name = "start" if attempt == 0 else "start_retry"
            text = pause_deck(dll.deck(title, settings, body, stop, dll.circuit_text([]), PROBES, initial, step,
                                        dll.TEN_CHARGE))
            try:
                run = run_paused(text, folder, name, settings, end, stop, step)
            except spice.SimulationError as error:
                if "timestep too small" not in str(error) or attempt == 1:
                    raise
                # The stopped try counts in the bench's CPU time too.
                spent += error.cpu_seconds
                log(f"{name} in {Path(folder).name} stopped on its time step, trying again at "
                    f"{START_RETRY * 1e12:g} ps")
                continue
            run["seconds"] += spent
            return run


def capture_so_far(settings, end, waves):
    """Capture cycle in a waveform cut at a pause, or None, from the cycles that it holds in full."""
    cycles = cycles_ready(settings, end, waves)
    if cycles < CAPTURE_RUN:
        return None
    series = cycle_series(settings, end, waves, cycles)
    return judge_start(series["words"], series["delays"], series["movements"], dll.period_of(end), cycles)["capture"]


def cycles_ready(settings, end, waves):
    """Cycles after pd_en rises whose read moments, and the next launch's, lie inside the waveform."""
    period = dll.period_of(end)
    half = settings["vdd"] / 2
    time_axis = waves["time"]
    if len(time_axis) < 2 or not np.max(waves["v(pd_en)"]) > half:
        return 0
    enable_at = float(measure.edge_times(time_axis, waves["v(pd_en)"], half)[0])
    launches = measure.edge_times(time_axis, waves["v(xtop.tap0)"], half)
    read = launches[launches > enable_at] + period / 2
    return max(int(np.count_nonzero(read <= time_axis[-1])) - 1, 0)


def wait_for_mark(process, mark_path, token):
    """Waits until ngspice writes token into mark_path. False where ngspice has ended instead."""
    while True:
        if mark_path.exists() and mark_path.read_text(errors="replace").strip() == token:
            return True
        # WNOWAIT leaves an ended ngspice to wait4, which reads its CPU time
        if os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOHANG | os.WNOWAIT) is not None:
            return False
        if spice.STOPPED.is_set():
            raise spice.SimulationError("stopped, the bench is stopping after a failure")
        time.sleep(PAUSE_POLL)


def run_paused(text, folder, name, settings, end, stop, step):
    """Runs one start in ngspice's pipe mode, pausing at each of pause_times to look for its capture.

    The bench sends the commands. At each pause ngspice writes the probes that the capture needs, and the
    run resumes until a pause finds the start captured or the transient reaches its stop. The final waves
    hold every probe up to that point. Returns the CPU seconds of ngspice and of the looks, whether the
    run ended at a capture, and the time it reached.
    """
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    check_path = folder / "check.txt"
    mark_path = folder / "pause.mark"
    deck_path.write_text(text)
    for path in (check_path, mark_path, folder / "waves.txt"):
        path.unlink(missing_ok=True)
    saves = " ".join(dll.saved_vectors(PROBES))
    checks = " ".join(f"v({probe})" for probe in CHECK_PROBES)
    pauses = pause_times(dll.period_of(end), stop)
    looking = 0.0
    captured_at, reached = None, stop
    # A rail start takes many CPU minutes, so it leaves the last processor slots to the short runs.
    with spice.processor_slot(spice.current_priority(), f"{folder.name}/{name}", long_run=True), \
            open(log_path, "w") as handle:
        process = spice.start_ngspice(["-p", deck_path.name], folder, handle, name, pipe=True)
        try:
            def send(*commands):
                # An ngspice that has ended is found by the wait for the next mark and by its log
                try:
                    process.stdin.write("".join(f"{command}\n" for command in commands))
                    process.stdin.flush()
                except BrokenPipeError:
                    pass

            send("set wr_singlescale", "set wr_vecnames")
            if pauses:
                send(f"stop when time > {pauses[0]:.6e}")
            send(f"tran 1p {stop:.4e} 0 {step:.2e} uic")
            alive = True
            for index, moment in enumerate(pauses):
                token = f"pause_{index}"
                check_path.unlink(missing_ok=True)
                send(f"wrdata {check_path.name} {checks}", f"echo {token} > {mark_path.name}")
                alive = wait_for_mark(process, mark_path, token)
                if not alive or not check_path.exists():
                    reached = 0.0
                    break
                begun = time.thread_time()
                waves = measure.read_wrdata(check_path, ["time"] + [f"v({probe})" for probe in CHECK_PROBES])
                # A pause lands on the first time point past its moment. A run that ended early, on its time
                # step or otherwise, falls short of it, and the log names the reason below.
                if waves["time"][-1] < moment:
                    reached = float(waves["time"][-1])
                    looking += time.thread_time() - begun
                    break
                capture = capture_so_far(settings, end, waves)
                looking += time.thread_time() - begun
                if capture is not None:
                    captured_at, reached = capture, float(waves["time"][-1])
                    break
                # The running transient keeps its saved vectors when the debugs are deleted.
                send("delete all")
                if index + 1 < len(pauses):
                    send(f"stop when time > {pauses[index + 1]:.6e}")
                send("resume")
            if alive:
                send(f"wrdata waves.txt {saves}", f"echo {spice.DONE_MARK}", "quit")
            try:
                process.stdin.close()
            except BrokenPipeError:
                pass
            # wait4 gives this child's own CPU time, which stays right when runs overlap in threads
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        except BaseException:
            process.kill()
            process.wait()
            raise
        finally:
            with spice.RUNNING_LOCK:
                spice.RUNNING.discard(process)
    cpu = usage.ru_utime + usage.ru_stime + looking
    spice.check_log(name, log_path, process.returncode, cpu)
    if captured_at is None and reached < stop:
        raise spice.SimulationError(f"{name}: the transient ended at {reached * 1e9:.3f} ns, short of its stop at "
                                    f"{stop * 1e9:.3f} ns, see {log_path}", cpu)
    return {"seconds": cpu, "captured_at": captured_at, "end": reached}


# Measurement

def corrects_toward(delay, movement, period):
    """The control moved toward one period: up for a line longer than one period, down for a shorter one.

    The line shortens as the control rises. A missing delay or no movement is no correction.
    """
    if not (np.isfinite(delay) and np.isfinite(movement)) or movement == 0 or delay == period:
        return False
    return (movement > 0) == (delay > period)


def judge_start(words, delays, movements, period, cycles):
    """Capture cycle and lock of one start from its cycle-by-cycle word, line delay and control movement.

    words holds (bits, early) of each reference cycle after pd_en rises. The start is captured at the
    cycle that ends the first CAPTURE_RUN cycles in a row that read one period with a correction toward
    it. It is locked when it is captured and every later cycle reads one period, so the word never reads
    zero or two periods once captured.
    """
    if not cycles > 0:
        raise measure.MeasurementError(f"{cycles} cycles to judge")
    if len(words) < cycles or len(delays) < cycles or len(movements) < cycles:
        raise measure.MeasurementError(f"{len(words)} words, {len(delays)} delays and {len(movements)} "
                                       f"movements, {cycles} cycles needed, the waveform ends early")
    if not period > 0:
        raise measure.MeasurementError(f"period {period} is not positive")
    readings, corrections = [], []
    for cycle in range(cycles):
        bits, early = words[cycle]
        if len(bits) != 6 or any(bit not in (0, 1) for bit in list(bits) + [early]):
            raise measure.MeasurementError(f"cycle {cycle}: word {bits} with tap 8 {early} is not six bits and one")
        readings.append(bool(phase_domain.reads_one_period(bits)))
        corrections.append(corrects_toward(float(delays[cycle]), float(movements[cycle]), period))
    capture = None
    for cycle in range(CAPTURE_RUN - 1, cycles):
        window = range(cycle - CAPTURE_RUN + 1, cycle + 1)
        if all(readings[k] and corrections[k] for k in window):
            capture = cycle
            break
    slipped = None
    if capture is not None:
        later = [cycle for cycle in range(capture + 1, cycles) if not readings[cycle]]
        slipped = later[0] if later else None
    return {"capture": capture, "locked": capture is not None and slipped is None, "slipped": slipped,
            "one_period": readings, "toward": corrections}


def rails_locked(locked):
    """Rails captured at the worse reference end, from {end: {rail: locked}}."""
    if not locked or any(set(rails) != set(RAILS) for rails in locked.values()):
        raise measure.MeasurementError(f"starts {locked} do not hold both rails of every end")
    return min(sum(bool(value) for value in rails.values()) for rails in locked.values())


def level_at(time_axis, values, moment):
    if moment > time_axis[-1]:
        raise measure.MeasurementError(f"the waveform ends at {time_axis[-1] * 1e9:.3f} ns, before "
                                       f"{moment * 1e9:.3f} ns")
    return float(np.interp(moment, time_axis, values))


def cycle_series(settings, end, waves, cycles):
    """Word, tap 8, line delay and control movement of each reference cycle after pd_en rises.

    Cycle n begins at the n-th tap 0 edge after pd_en rises. The word is read half a period after that
    edge, and the control at the same phase, so its movement over a cycle holds the pump charge of the
    pairing of launch n with the next reference edge and none of the ripple within a cycle.
    """
    period = dll.period_of(end)
    half = settings["vdd"] / 2
    time_axis = waves["time"]
    rises = measure.edge_times(time_axis, waves["v(pd_en)"], half)
    if len(rises) == 0:
        raise measure.MeasurementError(f"{end['name']}: pd_en never rose")
    enable_at = float(rises[0])
    taps = [measure.edge_times(time_axis, waves[f"v(xtop.tap{k})"], half) for k in range(9)]
    launches = taps[0][taps[0] > enable_at]
    if len(launches) < cycles + 1:
        raise measure.MeasurementError(f"{end['name']}: {len(launches)} launches after pd_en rose, "
                                       f"{cycles + 1} needed, the waveform ends early")
    crossing = dict(dll.launch_delays(taps, enable_at, launches[cycles] + period / 2))
    words, delays, controls = [], [], []
    for launch in launches[:cycles + 1]:
        moment = launch + period / 2
        controls.append(level_at(time_axis, waves["v(vctrl)"], moment))
        if len(words) < cycles:
            bits, early = dll.sample_bits(waves, time_axis, moment, half)
            words.append((bits, early))
            delays.append(crossing.get(float(launch), float("nan")))
    mode = int(level_at(time_axis, waves["v(mode)"], enable_at) > half)
    return {"enable_at": enable_at, "mode": mode, "launches": launches[:cycles], "words": words,
            "delays": np.array(delays), "controls": np.array(controls[:cycles]),
            "movements": np.diff(np.array(controls))}


def print_cycles(label, series, verdict, period):
    log(f"{label}: cycle, word (taps 1 2 3 5 6 7), tap 8, line in periods, vctrl, movement, one period, toward")
    for cycle, (bits, early) in enumerate(series["words"]):
        delay = series["delays"][cycle]
        line = f"{delay / period:6.3f}" if np.isfinite(delay) else "  none"
        log(f"{label}: {cycle:3d} {''.join(str(bit) for bit in bits)} {early} {line} "
            f"{series['controls'][cycle]:.4f} V {series['movements'][cycle] * 1e3:+8.3f} mV "
            f"{int(verdict['one_period'][cycle])} {int(verdict['toward'][cycle])}")


# Bench

def one_start(settings, end, band, rail, limit):
    """One start judged over its cycles up to capture, or over limit cycles where it ran to its stop."""
    period = dll.period_of(end)
    label = f"{end['name']} {rail} rail"
    waves, run = run_start(settings, end, band, rail, limit)
    cycles = limit if run["captured_at"] is None else min(limit, cycles_ready(settings, end, waves))
    series = cycle_series(settings, end, waves, cycles)
    verdict = judge_start(series["words"], series["delays"], series["movements"], period, cycles)
    if run["captured_at"] is not None and verdict["capture"] != run["captured_at"]:
        raise measure.MeasurementError(f"{label}: the pause found capture at cycle {run['captured_at']}, the "
                                       f"final waves at {verdict['capture']}")
    log(f"{label}: pd_en rose at {series['enable_at'] * 1e9:.3f} ns with mode {series['mode']}, "
        f"{run['end'] * 1e9:.3f} ns simulated")
    print_cycles(label, series, verdict, period)
    if verdict["capture"] is None:
        log(f"{label}: not captured in {cycles} cycles")
    else:
        log(f"{label}: captured at cycle {verdict['capture']}, "
            + ("one period to the end" if verdict["locked"] else f"left one period at cycle {verdict['slipped']}"))
    return {"verdict": verdict, "series": series, "seconds": run["seconds"], "cycles": cycles, "limit": limit,
            "end": run["end"]}


def measure_all(settings, cycles):
    begun = time.time()
    log(f"corner {settings['name']}, {dll.count_devices([])} transistors in the top")
    delays, band_cpu = mid_window_delays(settings)
    log("line delay of every band at the mid preset (short line): "
        + " ".join(f"{delay * 1e12:.0f}" for delay in delays) + " ps")
    bands = {}
    for end in dll.ENDS:
        bands[end["name"]] = search_band(delays, dll.period_of(end), end["duty"])
        log(f"{end['name']}: the search keeps band {bands[end['name']]}")
    tasks = {(end["name"], rail): (one_start, settings, end, bands[end["name"]], rail, cycles or RUN_CYCLES[rail])
             for end in dll.ENDS for rail in RAILS}
    results = dll.run_all(tasks)
    report(results, bands, band_cpu)
    log(f"done in {time.time() - begun:.0f} s of wall time")


def report(results, bands, band_cpu):
    locked = {}
    for (name, rail), result in results.items():
        locked.setdefault(name, {})[rail] = result["verdict"]["locked"]
    log("ends_locked is the count of rails captured at one period and held there, at the worse reference end")
    print(f"ends_locked = {rails_locked(locked)}", flush=True)
    for rail in RAILS:
        print(f"cycles_{rail} = {results[(dll.ENDS[0]['name'], rail)]['limit']}")
    for end in dll.ENDS:
        name = end["name"]
        print(f"band_{name} = {bands[name]}")
        for rail in RAILS:
            result = results[(name, rail)]
            capture = result["verdict"]["capture"]
            print(f"locked_{name}_{rail} = {int(result['verdict']['locked'])}")
            print(f"capture_cycle_{name}_{rail} = {capture if capture is not None else -1}")
            print(f"mode_{name}_{rail} = {result['series']['mode']}")
            print(f"cycles_{name}_{rail} = {result['cycles']}")
            print(f"simulated_ns_{name}_{rail} = {result['end'] * 1e9:.3f}")
            print(f"cpu_{name}_{rail}_s = {result['seconds']:.1f}")
    print(f"cpu_band_s = {band_cpu:.1f}")
    print(f"cpu_seconds = {band_cpu + sum(result['seconds'] for result in results.values()):.1f}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Rail-start bench")
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), help="corner of a run by hand")
    parser.add_argument("--cycles", type=int, help="reference cycles after pd_en at both rails, by hand only")
    args = parser.parse_args()
    if args.corner:
        spice.use_corner(args.corner)
    settings = spice.corner()
    if args.cycles is not None and "SIGNOFF_DIR" in os.environ:
        raise SystemExit("the cycle count is set by the bench under signoff")
    if settings["name"] != RATED_CORNER:
        print(f"ends: the rail-start row is set at {RATED_CORNER} only. Corner {settings['name']} measures nothing.",
              flush=True)
        print(f"devices = {dll.count_devices([])}")
        return 0
    # The four starts are the longest single runs of the sign-off run, so they start first.
    try:
        with spice.bench_priority(spice.CHAIN):
            measure_all(settings, args.cycles)
    except (spice.SimulationError, measure.MeasurementError) as error:
        log(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
