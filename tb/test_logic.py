"""Logic bench cases"""

import json
import os
import random

import cocotb
from cocotb.handle import HierarchyObject
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

import loop as bench
from loop import Apb, Loop

RESULTS = os.environ.get("LOGIC_RESULTS", "logic_results.json")
DUTY = {1.0e9: 0.4, 0.75e9: 0.6}
OTHER_END = {1.0e9: 0.75e9, 0.75e9: 1.0e9}
# Bounds by count, in logic cycles
LOCK_LIMIT = 500
HOLD_CYCLES = 200
RAIL_LIMIT = 32
STOP_TIME_NS = 2000
RELOCK_LIMIT_NS = 1000
# The watch declares a loss after 64 pclk cycles, 640 ns at this pclk.
STOP_PCLK = 100e6
# Crossing cases: pclk at the logic clock's rate, each edge 300 ps after the launching clock's edge.
# The bits of a routed bus arrive up to 1000 ps apart, so a first stage whose input changed less than
# that before its edge takes each changed bit old or new at random.
CROSSING_PCLK = 125e6
CROSSING_OFFSET_FS = 300_000
SKEW_WINDOW_FS = 1_000_000
CROSSING_SEED = 7
CROSSING_RUNS = 8
CROSSING_BANDS = (15, 7, 11, 13, 14, 10, 5, 9)


def progress(text):
    print(f"logic_bench: {text}", flush=True)


class Case:
    """One case with its list of misses."""

    def __init__(self, name):
        self.name = name
        self.misses = []
        self.notes = []

    def check(self, condition, text):
        if not condition:
            self.misses.append(text)
        return condition

    def note(self, text):
        self.notes.append(text)


class Run:
    """The logic, the plant and the clocks of one case."""

    active = None
    last = None

    def __init__(self, dut, params, freq_hz, duty, pclk_hz=100e6):
        Run.active = self
        self.dut = dut
        self.apb = Apb(dut)
        self.freq_hz = freq_hz
        self.plant = bench.new_plant(params, freq_hz, duty)
        self.loop = Loop(dut, self.plant, freq_hz)
        self.pclk_hz = pclk_hz
        self.records = []
        self.loop.hooks.append(self._record)
        self.clock = None
        self.task = None
        self.control = None

    def _record(self, loop):
        dut = self.dut
        self.records.append({
            "cycle": loop.cycles,
            "time_ns": loop.time_fs * 1e-6,
            "lock": int(dut.lock.value),
            "pd_en": int(dut.pd_en.value),
            "preset_mid": int(dut.preset_mid.value),
            "preset_fast": int(dut.preset_fast.value),
            "band": int(dut.band.value),
            "failure": int(dut.calibration_failure.value),
            "lost": int(dut.lock_lost.value),
            "silent": bool(self.plant.silent),
            "up": int(self.plant.up),
            "dn": int(self.plant.dn),
            "running": bool(self.plant.reference_running),
            "vctrl": float(self.plant.vctrl),
            "mode": int(dut.mode.value),
            "line": float(self.plant.delay / self.plant.period),
            "state": int(dut.state_code.value),
        })

    async def start(self, start_band=None, pclk_offset_fs=None):
        """Starts the clocks and releases rst_n. pclk_offset_fs delays pclk behind the logic clock."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk_logic.value = 0
        dut.word.value = 0
        dut.early.value = 0
        dut.outside.value = 0
        dut.up_long.value = 0
        self.apb.idle()
        if pclk_offset_fs is None:
            self.clock = bench.start_pclk(dut, self.freq_hz, self.pclk_hz)
            self.task = cocotb.start_soon(self.loop.run())
        else:
            self.task = cocotb.start_soon(self.loop.run())
            await Timer(pclk_offset_fs, unit=bench.UNIT)
            self.clock = bench.start_pclk(dut, self.freq_hz, self.pclk_hz)
        await self.reference_cycles(16)
        dut.rst_n.value = 1
        self.start_cycle = self.loop.cycles
        if start_band is not None:
            # Stop, set the start band, then start again. The register block leaves reset two pclk
            # edges after rst_n, so the first access waits four.
            for _ in range(4):
                await RisingEdge(dut.pclk)
            await self.apb.write(bench.CONTROL_ADDRESS, start_band << 4)
            self.control = await self.apb.read(bench.CONTROL_ADDRESS)
            await self.reference_cycles(64)
            await self.apb.write(bench.CONTROL_ADDRESS, (start_band << 4) | 1)
            self.start_cycle = self.loop.cycles

    async def stop(self, name=None):
        self.mode_misses = self.mode_errors()
        if name and os.environ.get("LOGIC_TRACE"):
            with open(os.path.join(os.path.dirname(RESULTS), f"trace_{name}.json"), "w") as handle:
                json.dump(self.records, handle)
        self.loop.running = False
        await self.reference_cycles(2)
        if self.task is not None:
            self.task.cancel()
        if self.clock is not None:
            self.clock.stop()
        self.dut.rst_n.value = 0
        Run.active = None
        Run.last = self

    async def reference_cycles(self, count):
        await Timer(count * self.loop.period, unit=bench.UNIT)

    async def until(self, predicate, logic_cycles):
        """Waits until predicate holds, at most logic_cycles. Returns the reference cycle or None."""
        for _ in range(8 * logic_cycles):
            await Timer(self.loop.period, unit=bench.UNIT)
            if predicate():
                return self.loop.cycles
        return None

    def lock(self):
        return int(self.dut.lock.value) == 1

    def nanoseconds(self, cycles):
        return cycles * self.loop.period * 1e-6

    def enables(self, first=0, last=None):
        """Rising edges of pd_en between two reference cycles."""
        records = [r for r in self.records if r["cycle"] >= first and (last is None or r["cycle"] <= last)]
        return sum(1 for a, b in zip(records, records[1:]) if not a["pd_en"] and b["pd_en"])

    def mode_errors(self):
        """PFD starts whose mask mode does not match the line, long above one period."""
        errors = []
        for a, b in zip(self.records, self.records[1:]):
            if not a["pd_en"] and b["pd_en"] and b["mode"] != int(a["line"] > 1.0):
                errors.append(f"mode {b['mode']} for a line of {a['line']:.2f} T")
        return errors

    def band_at_first_enable(self):
        for a, b in zip(self.records, self.records[1:]):
            if not a["pd_en"] and b["pd_en"]:
                return b["band"]
        return None


# Skew of the crossings

def synchronisers(handle):
    """Every two-flop synchroniser below handle, found by its ports and first stage."""
    found = []
    names = {str(key) for key, _ in handle._items()}
    if {"clock", "reset_n", "d", "first", "q"} <= names:
        return [handle]
    for _, child in handle._items():
        if isinstance(child, HierarchyObject):
            found.extend(synchronisers(child))
    return found


class Skew:
    """Takes each bit that changed within the skew window before an edge old or new at random."""

    def __init__(self, synchroniser, rng):
        self.synchroniser = synchroniser
        self.rng = rng
        self.before = None
        self.changed_fs = None
        self.edges = 0
        self.mixed = 0
        self.tasks = [cocotb.start_soon(self._watch()), cocotb.start_soon(self._resolve())]

    async def _watch(self):
        d = self.synchroniser.d
        value = d.value
        while True:
            await d.value_change
            now = get_sim_time("fs")
            if self.changed_fs is None or now - self.changed_fs > SKEW_WINDOW_FS:
                self.before = value
            self.changed_fs = now
            value = d.value

    async def _resolve(self):
        synchroniser = self.synchroniser
        while True:
            await RisingEdge(synchroniser.clock)
            edge = get_sim_time("fs")
            # Changes at the edge itself settle first
            await Timer(1, unit="fs")
            if self.changed_fs is None or not edge - SKEW_WINDOW_FS <= self.changed_fs <= edge:
                continue
            if not synchroniser.reset_n.value.is_resolvable or not synchroniser.reset_n.value:
                continue
            if not self.before.is_resolvable or not synchroniser.d.value.is_resolvable:
                continue
            old = int(self.before)
            new = int(synchroniser.d.value)
            taken = self.rng.getrandbits(len(synchroniser.d)) & (old ^ new)
            value = (old & ~(old ^ new)) | taken
            self.edges += 1
            if value not in (old, new):
                self.mixed += 1
            synchroniser.first.value = value

    def stop(self):
        for task in self.tasks:
            task.cancel()


def skew_summary(skews):
    edges = sum(skew.edges for skew in skews)
    mixed = sum(skew.mixed for skew in skews)
    return f"{edges} first-stage edges in the skew window, {mixed} of them mixed"


def start_skew(dut):
    rng = random.Random(CROSSING_SEED)
    return [Skew(synchroniser, rng) for synchroniser in synchronisers(dut)]


# Cases

async def band_search(dut, start_band, band, freq_hz):
    duty = DUTY[freq_hz]
    case = Case(f"search_from_{start_band}_band_{band}_{freq_hz / 1e9:.2f}GHz")
    params = bench.with_band(bench.nominal("tt"), bench.plant_frequency(freq_hz), band, duty)
    model_band = params.search_band(bench.plant_frequency(freq_hz), duty)
    case.check(model_band == band, f"case built for band {band} but the model picks {model_band}")
    run = Run(dut, params, freq_hz, duty)
    await run.start(start_band=start_band)
    case.check(run.control == start_band << 4, f"control register reads {run.control} after the stop")
    locked = await run.until(run.lock, LOCK_LIMIT)
    chosen = run.band_at_first_enable()
    case.check(chosen == model_band, f"search chose band {chosen}, model {model_band}")
    case.check(locked is not None, "no lock")
    case.check(not run.records[-1]["failure"], "calibration failure set")
    readback = await run.apb.read(bench.BAND_ADDRESS)
    case.check(readback & 0xF == chosen and readback >> 8 & 0x7 == bench.STATE_RUN,
               f"BAND register reads {readback:#x}")
    case.note(f"band {chosen}, model {model_band}")
    if locked is not None:
        case.note(f"lock {run.nanoseconds(locked - run.start_cycle):.0f} ns after enable")
    await run.stop(case.name)
    return case


async def fast_start(dut, ratio, freq_hz):
    duty = DUTY[freq_hz]
    case = Case(f"start_at_{ratio:.1f}T_{freq_hz / 1e9:.2f}GHz")
    frequency = bench.plant_frequency(freq_hz)
    base = bench.with_band(bench.nominal("tt"), frequency, 5, duty)
    params = bench.with_fast_start(base, frequency, 5, ratio)
    start_line = params.line_delay(5, params.preset_fast_level) * frequency
    run = Run(dut, params, freq_hz, duty)
    await run.start()
    locked = await run.until(run.lock, LOCK_LIMIT)
    case.check(locked is not None, "no lock")
    enables = run.enables()
    case.check(enables == 1, f"{enables - 1} restarts")
    case.check(abs(start_line - ratio) < 0.01, f"fast preset line at {start_line:.3f} T")
    case.note(f"fast preset line {start_line:.2f} T, {max(enables - 1, 0)} restarts")
    if locked is not None:
        case.note(f"lock {run.nanoseconds(locked - run.start_cycle):.0f} ns after reset")
    await run.stop(case.name)
    return case


async def unreachable(dut, direction, freq_hz):
    duty = DUTY[freq_hz]
    case = Case(f"unreachable_line_too_{direction}_{freq_hz / 1e9:.2f}GHz")
    frequency = bench.plant_frequency(freq_hz)
    base = bench.nominal("tt")
    if direction == "short":
        # Band 15 at the slow rail reaches only 0.8 T, which still reads one period.
        params = bench.scaled(base, 0.8 / frequency / base.line_delay(15, 0.0))
    else:
        # Band 0 at the fast rail is still 1.2 T long.
        params = bench.scaled(base, 1.2 / frequency / base.line_delay(0, base.vdd))
    model_band = params.search_band(frequency, duty)
    run = Run(dut, params, freq_hz, duty)
    await run.start()
    failed = await run.until(lambda: int(dut.calibration_failure.value) == 1, 3 * LOCK_LIMIT)
    await run.reference_cycles(8 * 50)
    locks = sum(r["lock"] for r in run.records)
    case.check(failed is not None, "calibration failure not set")
    case.check(locks == 0, f"lock reported in {locks} reference cycles")
    case.check(not run.records[-1]["pd_en"], "PFD still enabled after the failure")
    case.note(f"band {run.band_at_first_enable()}, model {model_band}, {run.enables()} PFD starts")
    if failed is not None:
        case.note(f"failure flag {run.nanoseconds(failed - run.start_cycle):.0f} ns after reset")
    await run.stop(case.name)
    return case


async def code_zero(dut):
    freq_hz = 1.0e9
    duty = DUTY[freq_hz]
    case = Case("reachable_at_code_0_ss_1.00GHz")
    frequency = bench.plant_frequency(freq_hz)
    base = bench.nominal("ss")
    # Band 0 reads long at mid-window and reaches one period further up the window.
    params = bench.scaled(base, 1.06 / frequency / base.line_delay(0, base.preset_mid_level))
    control = params.lock_control(frequency, 0)
    low, high = params.window
    case.check(control is not None and low <= control <= high, f"lock control {control} outside the window")
    run = Run(dut, params, freq_hz, duty)
    await run.start()
    locked = await run.until(run.lock, LOCK_LIMIT)
    case.check(locked is not None, "no lock")
    failures = sum(r["failure"] for r in run.records)
    case.check(failures == 0, "calibration failure set")
    case.check(run.records[-1]["band"] == 0, f"locked in band {run.records[-1]['band']}")
    case.note(f"lock control {control:.3f} V in window {low:.2f} to {high:.2f} V")
    await run.stop(case.name)
    return case


async def rail(dut, ratio, freq_hz):
    duty = DUTY[freq_hz]
    case = Case(f"rail_line_at_{ratio:.2f}T_{freq_hz / 1e9:.2f}GHz")
    frequency = bench.plant_frequency(freq_hz)
    params = bench.with_band(bench.nominal("tt"), frequency, 5, duty)
    run = Run(dut, params, freq_hz, duty)
    await run.start()
    locked = await run.until(run.lock, LOCK_LIMIT)
    case.check(locked is not None, "no lock before the hold")
    await run.until(lambda: False, 20)
    # Drift past the band's reach, control held at the rail
    band = run.records[-1]["band"]
    level = 0.0 if ratio > 1 else params.vdd
    drifted = bench.scaled(params, ratio / frequency / params.line_delay(band, level))
    run.plant.params = drifted
    run.loop.hold_vctrl = level
    held = run.loop.logic_cycles
    cleared = await run.until(lambda: not run.lock(), 2 * RAIL_LIMIT)
    cleared_cycles = None if cleared is None else run.loop.logic_cycles - held
    case.check(cleared_cycles is not None and cleared_cycles <= RAIL_LIMIT,
               f"lock cleared after {cleared_cycles} logic cycles")
    rerun = await run.until(lambda: int(dut.preset_mid.value) == 1, 8)
    case.check(rerun is not None, "band search not rerun")
    case.note(f"lock cleared {cleared_cycles} logic cycles after the hold")
    await run.stop(case.name)
    return case


async def slow_corner(dut, freq_hz):
    duty = DUTY[freq_hz]
    case = Case(f"locked_at_ss_{freq_hz / 1e9:.2f}GHz")
    frequency = bench.plant_frequency(freq_hz)
    params = bench.with_band(bench.nominal("ss"), frequency, 5, duty)
    run = Run(dut, params, freq_hz, duty)
    await run.start()
    locked = await run.until(run.lock, LOCK_LIMIT)
    case.check(locked is not None, "no lock")
    first = run.loop.cycles
    await run.until(lambda: False, HOLD_CYCLES)
    after = [r for r in run.records if r["cycle"] > first]
    drops = sum(1 for r in after if not r["lock"])
    case.check(drops == 0, f"lock low in {drops} reference cycles after lock")
    case.check(not after[-1]["lost"], "loss of lock flagged")
    case.note(f"reset pulse {params.reset_width * 1e12:.0f} ps, held {HOLD_CYCLES} logic cycles")
    await run.stop(case.name)
    return case


async def reference_stop(dut, level, freq_hz, return_hz, pclk_hz=STOP_PCLK):
    duty = DUTY[freq_hz]
    case = Case(f"stop_{'high' if level else 'low'}_{freq_hz / 1e9:.2f}_to_{return_hz / 1e9:.2f}GHz")
    run = Run(dut, bench.nominal("tt"), freq_hz, duty, pclk_hz=pclk_hz)
    await run.start()
    locked = await run.until(run.lock, LOCK_LIMIT)
    case.check(locked is not None, "no lock before the stop")
    run.loop.stop(level)
    await run.until(lambda: not run.plant.reference_running, 2)
    stopped = run.loop.cycles
    # Stopped reference, time counted in the plant's steps
    steps = int(STOP_TIME_NS * 1e6 / run.loop.period)
    await run.reference_cycles(steps)
    during = [r for r in run.records if r["cycle"] > stopped]
    case.check(not during[-1]["lock"], "lock still set after the stop")
    case.check(not during[-1]["pd_en"], "pd_en still set after the stop")
    case.check(during[-1]["lost"], "sticky loss of lock not set")
    cleared = next((r["cycle"] for r in during if not r["pd_en"]), None)
    pulses = sum(1 for r in during if cleared is not None and r["cycle"] >= cleared and (r["up"] or r["dn"]))
    case.check(cleared is not None and pulses == 0, f"up or dn high in {pulses} cycles after pd_en fell")
    pumped = [r["vctrl"] for r in during if cleared is None or r["cycle"] < cleared]
    drift = max(pumped) - min(pumped) if pumped else 0.0
    pd_off_ns = None if cleared is None else run.nanoseconds(cleared - stopped)
    # Return
    run.loop.restart(return_hz, DUTY[return_hz])
    back = run.loop.cycles
    relocked = await run.until(run.lock, int(RELOCK_LIMIT_NS * 1.5 * return_hz * 1e-9 / 8) + 8)
    relock_ns = None if relocked is None else run.nanoseconds(relocked - back)
    case.check(relock_ns is not None and relock_ns <= RELOCK_LIMIT_NS, f"relock after {relock_ns} ns")
    # Sticky flag, write one to clear
    await run.apb.write(bench.STATUS_ADDRESS, 0x4)
    status = await run.apb.read(bench.STATUS_ADDRESS)
    case.check(status == 0x1, f"status {status:#x} after clearing lock_lost")
    case.note(f"pd_en low {pd_off_ns if pd_off_ns is None else round(pd_off_ns)} ns after the stop, "
              f"vctrl moved {drift * 1e3:.0f} mV before it fell, "
              f"relock {relock_ns if relock_ns is None else round(relock_ns)} ns after the return")
    await run.stop(case.name)
    return case


async def pclk_sweep(dut, pclk_hz, freq_hz):
    duty = DUTY[freq_hz]
    case = Case(f"pclk_{pclk_hz / 1e6:.0f}MHz_{freq_hz / 1e9:.2f}GHz")
    run = Run(dut, bench.nominal("tt"), freq_hz, duty, pclk_hz=pclk_hz)
    await run.start()
    locked = await run.until(run.lock, LOCK_LIMIT)
    case.check(locked is not None, "no lock")
    await run.until(lambda: False, HOLD_CYCLES)
    status = await run.apb.read(bench.STATUS_ADDRESS)
    losses = sum(r["lost"] for r in run.records)
    case.check(losses == 0, f"loss of lock flagged in {losses} reference cycles")
    case.check(not status & 0x8, "reference read as lost")
    case.check(status & 0x1, f"status {status:#x} without lock")
    if locked is not None:
        case.note(f"lock {run.nanoseconds(locked - run.start_cycle):.0f} ns after reset, status {status:#x}")
    await run.stop(case.name)
    return case


async def silent_band(dut):
    freq_hz = 1.0e9
    duty = DUTY[freq_hz]
    case = Case("silent_slow_band_1.00GHz")
    frequency = bench.plant_frequency(freq_hz)
    # Band 0 is right, and band 8, the first trial, cannot pass the 400 ps pulse.
    params = bench.with_band(bench.nominal("tt"), frequency, 0, duty)
    model_band = params.search_band(frequency, duty)
    run = Run(dut, params, freq_hz, duty)
    await run.start()
    locked = await run.until(run.lock, LOCK_LIMIT)
    silent = sum(1 for r in run.records if r["silent"] and r["band"] == 8)
    case.check(silent > 0, "band 8 never silent, so the case does not test it")
    chosen = run.band_at_first_enable()
    case.check(chosen == model_band, f"search chose band {chosen}, model {model_band}")
    case.check(locked is not None, "no lock")
    case.note(f"band 8 silent for {silent} reference cycles, band {chosen}, model {model_band}")
    await run.stop(case.name)
    return case


async def status_reads(dut):
    freq_hz = 1.0e9
    duty = DUTY[freq_hz]
    case = Case("status_read_in_search_1.00GHz")
    params = bench.with_band(bench.nominal("tt"), bench.plant_frequency(freq_hz), 5, duty)
    run = Run(dut, params, freq_hz, duty, pclk_hz=CROSSING_PCLK)
    await run.start(pclk_offset_fs=CROSSING_OFFSET_FS)
    skews = start_skew(dut)
    reads = []
    held = set()
    for _ in range(CROSSING_RUNS):
        # Stop, then start the search and read BAND through it
        await run.apb.write(bench.CONTROL_ADDRESS, 0)
        await run.until(lambda: False, 16)
        await run.apb.write(bench.CONTROL_ADDRESS, 1)
        for _ in range(24):
            reads.append(await run.apb.read(bench.BAND_ADDRESS))
            held.update((r["band"], r["mode"], r["state"]) for r in run.records)
    for skew in skews:
        skew.stop()
    values = [(value & 0xF, value >> 4 & 0x1, value >> 8 & 0x7) for value in reads]
    wrong = [value for value in values if value not in held]
    search = sum(1 for value in values if value[2] == 2)
    case.check(search > 0, "no read during the search, so the case does not test it")
    case.check(not wrong, f"{len(wrong)} of {len(values)} reads never held, first (band, mode, state) {wrong[:1]}")
    case.note(f"{len(values)} reads, {search} in the search, {len(set(values))} values, "
              f"{skew_summary(skews)}")
    await run.stop(case.name)
    return case


async def control_write(dut):
    freq_hz = 1.0e9
    duty = DUTY[freq_hz]
    case = Case("enable_with_start_band_1.00GHz")
    params = bench.with_band(bench.nominal("tt"), bench.plant_frequency(freq_hz), 5, duty)
    run = Run(dut, params, freq_hz, duty, pclk_hz=CROSSING_PCLK)
    # pclk edges 300 ps before the logic clock's edges
    await run.start(pclk_offset_fs=run.loop.period * 8 - CROSSING_OFFSET_FS)
    skews = start_skew(dut)
    wrong = []
    for start_band in CROSSING_BANDS:
        await run.apb.write(bench.CONTROL_ADDRESS, 0)
        await run.until(lambda: False, 16)
        first = len(run.records)
        await run.apb.write(bench.CONTROL_ADDRESS, start_band << 4 | 1)
        searching = await run.until(lambda: int(dut.state_code.value) == 2, 32)
        case.check(searching is not None, f"no search after enable with start band {start_band}")
        bands = {r["band"] for r in run.records[first:] if r["state"] == 1}
        if bands != {start_band}:
            wrong.append(f"start band {start_band} held as {sorted(bands)}")
    for skew in skews:
        skew.stop()
    case.check(not wrong, "; ".join(wrong))
    case.note(f"{len(CROSSING_BANDS)} starts, {skew_summary(skews)}")
    await run.stop(case.name)
    return case


def case_list():
    cases = []
    for freq_hz in (1.0e9, 0.75e9):
        for start_band in (0, 15):
            for band in (3, 5, 10):
                cases.append((band_search, (start_band, band, freq_hz)))
    for freq_hz in (1.0e9, 0.75e9):
        for ratio in (0.3, 0.5):
            cases.append((fast_start, (ratio, freq_hz)))
    for freq_hz in (1.0e9, 0.75e9):
        for direction in ("short", "long"):
            cases.append((unreachable, (direction, freq_hz)))
    cases.append((code_zero, ()))
    for freq_hz in (1.0e9, 0.75e9):
        for ratio in (1.1, 0.85):
            cases.append((rail, (ratio, freq_hz)))
    for freq_hz in (1.0e9, 0.75e9):
        cases.append((slow_corner, (freq_hz,)))
    for level in (1, 0):
        for freq_hz in (1.0e9, 0.75e9):
            cases.append((reference_stop, (level, freq_hz, freq_hz)))
            cases.append((reference_stop, (level, freq_hz, OTHER_END[freq_hz])))
    for freq_hz in (0.75e9, 1.0e9):
        for pclk_hz in (25e6, 50e6, 100e6, 200e6):
            cases.append((pclk_sweep, (pclk_hz, freq_hz)))
    cases.append((silent_band, ()))
    cases.append((status_reads, ()))
    cases.append((control_write, ()))
    return cases


@cocotb.test()
async def logic_bench(dut):
    """Every case in turn. A failing case is counted, never dropped."""
    selected = os.environ.get("LOGIC_CASES")
    results = []
    failures = 0
    cases = case_list()
    progress(f"{len(cases)} cases")
    for index, (function, arguments) in enumerate(cases):
        name = f"{function.__name__}{arguments}"
        if selected and not any(part in name for part in selected.split(";")):
            continue
        try:
            Run.last = None
            case = await function(dut, *arguments)
            if Run.last is not None:
                for miss in Run.last.mode_misses:
                    case.check(False, miss)
        except Exception as error:  # a crash is a failed case, never a skip
            case = Case(name)
            case.misses.append(f"crashed: {type(error).__name__}: {error}")
            if Run.active is not None:
                await Run.active.stop()
        failures += len(case.misses)
        verdict = "pass" if not case.misses else "FAIL"
        detail = "; ".join(case.notes + case.misses)
        print(f"case {case.name}: {verdict} ({detail})", flush=True)
        results.append({"name": case.name, "misses": case.misses, "notes": case.notes})
    with open(RESULTS, "w") as handle:
        json.dump({"cases": results, "failures": failures}, handle, indent=1)
    progress(f"{failures} failed checks in {len(results)} cases")
