"""Rail-start bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ends  # noqa: E402
from model import measure  # noqa: E402
from model.phase_domain import detector_word, reads_one_period  # noqa: E402

PERIOD = 1e-9
DUTY = 0.4
VDD = 0.7


def words_of(delays, duty=DUTY):
    return [detector_word(delay, PERIOD, duty) for delay in delays]


def measure_reads(delay, duty=DUTY):
    return reads_one_period(detector_word(delay, PERIOD, duty)[0])


def pull_in(start, cycles, share=0.15):
    """Line delays that close a share of their distance to one period each cycle, and the control's moves."""
    delays = [start]
    for _ in range(cycles - 1):
        delays.append(delays[-1] + share * (PERIOD - delays[-1]))
    delays = np.array(delays)
    # The control rises for a long line, 1 mV for each 10 ps of error.
    movements = (delays - PERIOD) / 10e-12 * 1e-3
    return delays, movements


# Capture

def test_slow_rail_series_captures_at_its_cycle():
    print("slow rail: a line from 1.5 periods")
    delays, movements = pull_in(1.5 * PERIOD, 20)
    readings = [measure_reads(delay) for delay in delays]
    first = readings.index(True)
    verdict = ends.judge_start(words_of(delays), delays, movements, PERIOD, 20)
    assert verdict["capture"] == first + 2
    assert verdict["locked"] and verdict["slipped"] is None


def test_fast_rail_series_captures_at_its_cycle():
    print("fast rail: a line from 0.5 periods, which reads no delay")
    delays, movements = pull_in(0.5 * PERIOD, 20)
    readings = [measure_reads(delay) for delay in delays]
    first = readings.index(True)
    assert first > 0
    assert words_of(delays)[0] == ((0, 0, 0, 0, 0, 0), 0)
    verdict = ends.judge_start(words_of(delays), delays, movements, PERIOD, 20)
    assert verdict["capture"] == first + 2
    assert verdict["locked"]


def test_capture_needs_three_cycles():
    print("capture: two one-period cycles are not enough")
    delays = np.array([1.5, 1.4, 1.05, 1.04, 1.5, 1.5]) * PERIOD
    movements = np.full(6, 1e-3)
    verdict = ends.judge_start(words_of(delays), delays, movements, PERIOD, 6)
    assert verdict["capture"] is None and not verdict["locked"]


def test_series_that_reads_two_periods_fails():
    print("two periods: a line pulled from 1.5 to 2 periods")
    delays = np.linspace(1.5, 2.0, 20) * PERIOD
    movements = np.full(20, -1e-3)
    verdict = ends.judge_start(words_of(delays), delays, movements, PERIOD, 20)
    assert verdict["capture"] is None and not verdict["locked"]


def test_series_that_slips_after_capture_fails():
    print("slip: captured, then the line runs out to two periods")
    delays = np.concatenate([np.full(6, 1.05), np.linspace(1.1, 2.0, 8)]) * PERIOD
    movements = np.full(14, 1e-3)
    verdict = ends.judge_start(words_of(delays), delays, movements, PERIOD, 14)
    assert verdict["capture"] == 2
    assert not verdict["locked"]
    readings = [measure_reads(delay) for delay in delays]
    assert verdict["slipped"] == readings.index(False)


def test_series_that_reads_zero_after_capture_fails():
    print("zero: captured, then the line falls to no delay")
    delays = np.concatenate([np.full(5, 0.95), np.full(5, 0.05)]) * PERIOD
    movements = np.full(10, -1e-3)
    verdict = ends.judge_start(words_of(delays), delays, movements, PERIOD, 10)
    assert verdict["capture"] == 2 and verdict["slipped"] == 5 and not verdict["locked"]


def test_correction_of_the_wrong_sign_fails():
    print("wrong sign: the control falls while the line is long")
    delays, movements = pull_in(1.5 * PERIOD, 20)
    verdict = ends.judge_start(words_of(delays), delays, -movements, PERIOD, 20)
    assert verdict["capture"] is None and not verdict["locked"]
    print("wrong sign: the control rises while the line is short")
    delays, movements = pull_in(0.7 * PERIOD, 20)
    verdict = ends.judge_start(words_of(delays), delays, -movements, PERIOD, 20)
    assert verdict["capture"] is None


def test_correction_sign():
    print("correction: each side of one period and no movement")
    assert ends.corrects_toward(1.1 * PERIOD, 1e-4, PERIOD)
    assert not ends.corrects_toward(1.1 * PERIOD, -1e-4, PERIOD)
    assert ends.corrects_toward(0.9 * PERIOD, -1e-4, PERIOD)
    assert not ends.corrects_toward(0.9 * PERIOD, 1e-4, PERIOD)
    assert not ends.corrects_toward(1.1 * PERIOD, 0.0, PERIOD)
    assert not ends.corrects_toward(float("nan"), 1e-4, PERIOD)


def test_short_or_garbled_series_fails():
    print("garbled: a series shorter than its cycles, and a word with a bit of 2")
    delays, movements = pull_in(1.5 * PERIOD, 10)
    with pytest.raises(measure.MeasurementError):
        ends.judge_start(words_of(delays)[:9], delays, movements, PERIOD, 10)
    words = words_of(delays)
    words[3] = ((0, 2, 0, 0, 1, 1), 1)
    with pytest.raises(measure.MeasurementError):
        ends.judge_start(words, delays, movements, PERIOD, 10)
    with pytest.raises(measure.MeasurementError):
        ends.judge_start(words_of(delays), delays, movements, 0.0, 10)


# Worst end

def test_worse_end_in_both_orders():
    print("worst end: unequal ends in both orders")
    both = {"slow": True, "fast": True}
    one = {"slow": False, "fast": True}
    assert ends.rails_locked({"1000mhz": both, "750mhz": one}) == 1
    assert ends.rails_locked({"1000mhz": one, "750mhz": both}) == 1
    assert ends.rails_locked({"1000mhz": both, "750mhz": both}) == 2
    assert ends.rails_locked({"1000mhz": {"slow": False, "fast": False}, "750mhz": both}) == 0
    with pytest.raises(measure.MeasurementError):
        ends.rails_locked({"1000mhz": both, "750mhz": {"slow": True}})
    with pytest.raises(measure.MeasurementError):
        ends.rails_locked({})


# Band of the search

def test_search_band_follows_the_logic():
    print("search: the short line's bands at the mid preset at tt")
    delays = 1e-12 * np.array([698.9, 760.4, 824.5, 893.0, 936.7, 1011.0, 1085.8, 1163.2, 1215.4, 1296.0, 1375.5,
                               1457.3, 1517.4, 1600.5, 1682.1, 1766.0])
    # Band 5 is nearer one period at 1.0 GHz, but the search keeps the last band that reads short.
    assert ends.search_band(delays, 1e-9, 0.4) == 4
    assert ends.search_band(delays, 1.333e-9, 0.6) == 9
    assert ends.search_band(2 * delays, 1e-9, 0.4) == 0
    assert ends.search_band(0.5 * delays, 1.333e-9, 0.6) == 15
    with pytest.raises(measure.MeasurementError):
        ends.search_band(delays[:15], 1e-9, 0.4)
    with pytest.raises(measure.MeasurementError):
        ends.search_band(np.concatenate([delays[:15], [float("nan")]]), 1e-9, 0.4)


def test_logic_short_decode():
    print("decode: thermometer words read short, a 1 on tap 3 does not")
    assert ends.logic_reads_short((0, 0, 0, 0, 0, 1), 1)
    assert ends.logic_reads_short((0, 0, 0, 1, 1, 1), 1)
    assert not ends.logic_reads_short((0, 0, 0, 0, 0, 0), 0)
    assert not ends.logic_reads_short((0, 0, 0, 0, 1, 1), 0)
    assert not ends.logic_reads_short((0, 0, 1, 1, 1, 1), 1)
    assert not ends.logic_reads_short((0, 0, 0, 1, 0, 1), 1)


# Waveforms

def synthetic_waves(delays, movements, cycles_before=3, step=2e-12, cut=None):
    """Taps of an ideal line with one delay a launch, the detector word, pd_en and the control."""
    launches = [0.5e-9 + n * PERIOD for n in range(cycles_before + len(delays) + 3)]
    line = [1.5 * PERIOD] * cycles_before + list(delays) + [delays[-1]] * 3
    stop = launches[-1] + 2.5 * PERIOD
    time_axis = np.arange(0.0, stop, step)
    waves = {"time": time_axis}
    edge = 10e-12
    for k in range(9):
        level = np.zeros_like(time_axis)
        for launch, delay in zip(launches, line):
            rise = launch + k * delay / 8
            fall = rise + DUTY * PERIOD
            level += np.clip((time_axis - rise) / edge, 0, 1) - np.clip((time_axis - fall) / edge, 0, 1)
        waves[f"v(xtop.tap{k})"] = VDD * level
    for k in range(6):
        waves[f"v(word{k})"] = np.zeros_like(time_axis)
    waves["v(early)"] = np.zeros_like(time_axis)
    for launch, delay in zip(launches, line):
        bits, early = detector_word(delay, PERIOD, DUTY)
        inside = (time_axis >= launch + 50e-12) & (time_axis < launch + PERIOD + 50e-12)
        for k in range(6):
            waves[f"v(word{k})"][inside] = VDD * bits[k]
        waves["v(early)"][inside] = VDD * early
    enable_at = launches[cycles_before] - 0.3 * PERIOD
    waves["v(pd_en)"] = VDD * np.clip((time_axis - enable_at) / edge, 0, 1)
    waves["v(mode)"] = np.full_like(time_axis, VDD)
    # The control moves between the read moments, half a period after each launch.
    steps = np.concatenate([[0.0], np.cumsum(movements)])
    moments = [launch + PERIOD / 2 for launch in launches[cycles_before:cycles_before + len(steps)]]
    waves["v(vctrl)"] = 0.1 + np.interp(time_axis, moments, steps)
    if cut is not None:
        keep = time_axis < cut
        waves = {name: values[keep] for name, values in waves.items()}
    return waves


def test_cycle_series_of_a_synthetic_start():
    print("waveform: a slow-rail start on an ideal line")
    delays, movements = pull_in(1.4 * PERIOD, 16)
    waves = synthetic_waves(delays, movements)
    end = {"name": "test", "freq": 1 / PERIOD, "duty": DUTY}
    series = ends.cycle_series({"vdd": VDD}, end, waves, 16)
    assert series["mode"] == 1
    assert np.allclose(series["delays"], delays, atol=2e-12)
    assert np.allclose(series["movements"], movements, rtol=0.01)
    assert [word for word in series["words"]] == [(list(bits), early) for bits, early in words_of(delays)]
    verdict = ends.judge_start(series["words"], series["delays"], series["movements"], PERIOD, 16)
    readings = [measure_reads(delay) for delay in delays]
    assert verdict["capture"] == readings.index(True) + 2 and verdict["locked"]


def test_truncated_waveform_fails():
    print("waveform: cut short of its cycles")
    delays, movements = pull_in(1.4 * PERIOD, 16)
    waves = synthetic_waves(delays, movements, cut=10e-9)
    end = {"name": "test", "freq": 1 / PERIOD, "duty": DUTY}
    with pytest.raises(measure.MeasurementError):
        ends.cycle_series({"vdd": VDD}, end, waves, 16)


def test_waveform_without_enable_fails():
    print("waveform: pd_en never rises")
    delays, movements = pull_in(1.4 * PERIOD, 8)
    waves = synthetic_waves(delays, movements)
    waves["v(pd_en)"] = np.zeros_like(waves["time"])
    waves["v(pd_en)"][-1] = 0.1
    end = {"name": "test", "freq": 1 / PERIOD, "duty": DUTY}
    with pytest.raises(measure.MeasurementError):
        ends.cycle_series({"vdd": VDD}, end, waves, 8)


# Run to capture

END = {"name": "test", "freq": 1 / PERIOD, "duty": DUTY}


def test_pause_times_follow_the_reference():
    print("pauses: three quarters of a period after each reference edge, before the stop")
    times = ends.pause_times(PERIOD, 10e-9)
    first = ends.dll.QUIET + PERIOD / 4 + 0.75 * PERIOD
    assert len(times) == 8
    assert np.allclose(times, first + PERIOD * np.arange(8), atol=1e-15)
    assert all(abs(moment * 1e12 - round(moment * 1e12)) < 1e-6 for moment in times)
    assert times[-1] < 10e-9
    slow = ends.pause_times(2 * PERIOD, 10e-9)
    assert len(slow) == 4 and slow[1] - slow[0] == pytest.approx(2 * PERIOD)
    with pytest.raises(measure.MeasurementError):
        ends.pause_times(-PERIOD, 10e-9)
    with pytest.raises(measure.MeasurementError):
        ends.pause_times(PERIOD, 0.0)


def test_cycles_ready_counts_read_moments():
    print("ready: launches 1 ns apart from 3.5 ns, pd_en at 3.2 ns, cut at several times")
    delays, movements = pull_in(1.4 * PERIOD, 16)
    # Cycle n is read at 4.0 + n ns and needs the read of cycle n + 1 for its movement.
    for cut, ready in ((3.9e-9, 0), (5.1e-9, 1), (6.2e-9, 2), (9.6e-9, 5)):
        waves = synthetic_waves(delays, movements, cut=cut)
        assert ends.cycles_ready({"vdd": VDD}, END, waves) == ready, cut
    waves = synthetic_waves(delays, movements, cut=8e-9)
    waves["v(pd_en)"] = np.zeros_like(waves["time"])
    assert ends.cycles_ready({"vdd": VDD}, END, waves) == 0


def test_capture_so_far_matches_the_whole_run():
    print("pauses: a slow-rail start cut after each read moment finds the capture of the whole run")
    delays, movements = pull_in(1.4 * PERIOD, 16)
    whole = ends.judge_start(words_of(delays), delays, movements, PERIOD, 16)["capture"]
    assert whole is not None and whole > ends.CAPTURE_RUN
    found = []
    for cycle in range(16):
        waves = synthetic_waves(delays, movements, cut=(4.0 + cycle + 0.25) * 1e-9)
        found.append(ends.capture_so_far({"vdd": VDD}, END, waves))
    # The waveform cut after the read of cycle n holds n cycles in full.
    assert found[:whole + 1] == [None] * (whole + 1)
    assert found[whole + 1:] == [whole] * (15 - whole)


def test_capture_so_far_of_a_wrong_sign_start():
    print("pauses: a start whose control moves the wrong way is never captured")
    delays, movements = pull_in(1.4 * PERIOD, 16)
    waves = synthetic_waves(delays, -movements, cut=18.2e-9)
    assert ends.cycles_ready({"vdd": VDD}, END, waves) == 14
    assert ends.capture_so_far({"vdd": VDD}, END, waves) is None


def test_pause_deck_drops_the_control_block():
    print("deck: the control block goes, the circuit stays")
    text = "* title\nr1 a 0 1\n.control\ntran 1p 1n\n.endc\n.end\n"
    assert ends.pause_deck(text) == "* title\nr1 a 0 1\n.end\n"
    with pytest.raises(ends.spice.SimulationError):
        ends.pause_deck("* title\nr1 a 0 1\n.end\n")


# Runs in ngspice's pipe mode, against a stand-in that plays back a synthetic start

STAND_IN = '''#!{python}
"""Stand-in for ngspice in pipe mode, playing back a waveform"""
import sys
import numpy as np

data = np.load({waves!r})
names = [str(name) for name in data["names"]]
table = data["table"]
time_axis = table[:, 0]
fail_at = {fail_at!r}
now, pause, stop = 0.0, None, None
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    print("ngspice -> " + line.strip(), flush=True)
    if words[0] == "stop":
        pause = float(words[-1])
    elif words[0] == "delete":
        pause = None
    elif words[0] in ("tran", "resume"):
        if words[0] == "tran":
            stop = float(words[2])
        target = stop if pause is None else min(pause, stop)
        if fail_at is not None and fail_at < target:
            now = fail_at
            print("doAnalyses: TRAN:  Timestep too small; time = " + str(now), flush=True)
        elif pause is not None and pause < stop:
            now = float(time_axis[time_axis > pause][0])
        else:
            now = stop
    elif words[0] == "wrdata":
        keep = time_axis <= now * (1 + 1e-12)
        columns = [time_axis[keep]] + [table[keep, names.index(name)] if name in names else np.zeros(keep.sum())
                                       for name in words[2:]]
        with open(words[1], "w") as handle:
            handle.write(" ".join(["time"] + words[2:]) + "\\n")
            for row in np.column_stack(columns):
                handle.write(" ".join(f"{{value:.12e}}" for value in row) + "\\n")
    elif words[0] == "echo":
        if ">" in words:
            with open(words[-1], "w") as handle:
                handle.write(words[1] + "\\n")
        else:
            print(" ".join(words[1:]), flush=True)
    elif words[0] == "quit":
        break
'''


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Puts a stand-in ngspice first on PATH and the processor slots in a folder of the test."""
    monkeypatch.setattr(ends.spice, "SLOT_FOLDER", tmp_path / "slots")
    monkeypatch.setattr(ends, "PAUSE_POLL", 0.01)
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    monkeypatch.setenv("PATH", f"{bin_folder}:{ends.os.environ['PATH']}")

    def install(waves, fail_at=None, crash=False):
        names = ["time"] + [name for name in waves if name != "time"]
        np.savez(tmp_path / "waves.npz", names=np.array(names), table=np.column_stack([waves[name] for name in names]))
        text = STAND_IN.format(python=sys.executable, waves=str(tmp_path / "waves.npz"), fail_at=fail_at)
        if crash:
            text = f"#!{sys.executable}\nimport sys\nsys.exit(3)\n"
        script = bin_folder / "ngspice"
        script.write_text(text)
        script.chmod(0o755)
        run_folder = tmp_path / "run"
        run_folder.mkdir(exist_ok=True)
        return run_folder
    return install


def run_stand_in(folder, stop):
    return ends.run_paused("* deck\n.end\n", folder, "start", {"vdd": VDD}, END, stop, 2e-12)


def test_paused_run_ends_at_its_capture(stand_in):
    print("pipe: a slow-rail start ends at the first pause that finds its capture")
    delays, movements = pull_in(1.4 * PERIOD, 16)
    whole = ends.judge_start(words_of(delays), delays, movements, PERIOD, 16)["capture"]
    folder = stand_in(synthetic_waves(delays, movements))
    run = run_stand_in(folder, 20e-9)
    assert run["captured_at"] == whole
    # The read of cycle whole + 1 lies at 5.0 + whole ns, and the next pause half a period later.
    assert run["end"] == pytest.approx((5.5 + whole) * 1e-9, abs=3e-12)
    waves = ends.dll.read_waves(folder, ends.PROBES, run["end"])
    assert waves["time"][-1] == pytest.approx(run["end"])
    assert run["seconds"] >= 0.0


def test_paused_run_without_capture_reaches_its_stop(stand_in):
    print("pipe: a start whose control moves the wrong way runs to its stop")
    delays, movements = pull_in(1.4 * PERIOD, 16)
    folder = stand_in(synthetic_waves(delays, -movements))
    run = run_stand_in(folder, 20e-9)
    assert run["captured_at"] is None
    assert run["end"] == pytest.approx(20e-9)


def test_paused_run_that_stops_on_its_step_fails(stand_in):
    print("pipe: a run that stops on its time step before capture fails and names the reason")
    delays, movements = pull_in(1.4 * PERIOD, 16)
    folder = stand_in(synthetic_waves(delays, movements), fail_at=6.01e-9)
    with pytest.raises(ends.spice.SimulationError, match="timestep too small"):
        run_stand_in(folder, 20e-9)


def test_paused_run_whose_ngspice_ends_fails(stand_in):
    print("pipe: an ngspice that ends at once fails")
    delays, movements = pull_in(1.4 * PERIOD, 16)
    folder = stand_in(synthetic_waves(delays, movements), crash=True)
    with pytest.raises(ends.spice.SimulationError):
        run_stand_in(folder, 20e-9)
