"""Loop bench run lengths"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dll  # noqa: E402
from settling_waves import settling_waves  # noqa: E402

PS = 1e-12


def decay(gain, amplitude, count, offset=0.3 * PS):
    return offset + amplitude * (1 - gain) ** np.arange(count)


# Decay fit

@pytest.mark.parametrize("gain", [0.05, 0.12])
def test_decay_fit_known_gain(gain):
    print(f"decay of G {gain} with a quiet first pairing")
    errors = np.concatenate([[0.0], decay(gain, 20 * PS, 80)])
    fitted, amplitude, first = dll.decay_fit(errors, "test")
    assert fitted == pytest.approx(gain, rel=0.01)
    assert amplitude == pytest.approx(20 * PS, rel=0.02)
    assert first == 1


def test_decay_fit_leaves_out_first_pairing():
    print("a first pairing 1.5 times the decay must not raise G")
    errors = decay(0.065, -22 * PS, 70)
    errors = np.concatenate([[-34 * PS], errors])
    fitted, _, _ = dll.decay_fit(errors, "test")
    assert fitted == pytest.approx(0.065, rel=0.01)


def test_decay_fit_sign_of_amplitude():
    print("a long start gives a negative amplitude, a short start a positive one")
    assert dll.decay_fit(np.concatenate([[0.0], decay(0.1, -25 * PS, 60)]), "test")[1] < 0
    assert dll.decay_fit(np.concatenate([[0.0], decay(0.1, 25 * PS, 60)]), "test")[1] > 0


def test_decay_fit_too_few_errors():
    print("four errors cannot be fitted")
    gain, amplitude, first = dll.decay_fit(decay(0.1, 20 * PS, 4), "test")
    assert math.isnan(gain) and math.isnan(amplitude) and first == 0


# Run length

def test_settling_cycles_known_length():
    print("G 0.06 from 24 ps needs 1.1 times 66 decay cycles")
    cycles = dll.settling_cycles(0.06, 24e-12, 1)
    decay_cycles = math.log(0.4 / 24) / math.log(0.94)
    assert cycles == 1 + math.ceil(1.1 * decay_cycles) + dll.LOCK_WINDOW + 4 == 98
    assert cycles < dll.SETTLING_LONGEST


def test_settling_cycles_slower_gain_runs_longer():
    print("the slower of two gains sets the longer run, in either order")
    slow, fast = dll.settling_cycles(0.047, 20e-12, 2), dll.settling_cycles(0.094, 20e-12, 2)
    assert slow > fast
    assert dll.settling_cycles(min(0.094, 0.047), 20e-12, 2) == slow
    assert dll.settling_cycles(min(0.047, 0.094), 20e-12, 2) == slow


def test_settling_cycles_ignores_amplitude_sign():
    assert dll.settling_cycles(0.1, -20e-12, 2) == dll.settling_cycles(0.1, 20e-12, 2)


@pytest.mark.parametrize("gain, amplitude", [(float("nan"), 20e-12), (0.0, 20e-12), (1.2, 20e-12),
                                             (0.1, 0.0), (0.1, float("nan"))])
def test_settling_cycles_refuses_bad_input(gain, amplitude):
    print(f"G {gain} and amplitude {amplitude} give no length")
    assert dll.settling_cycles(gain, amplitude, 2) is None


def test_settling_cycles_small_error_needs_only_the_window():
    assert dll.settling_cycles(0.1, 0.2e-12, 2) == 2 + dll.LOCK_WINDOW + 4


# Tries after a stop on the time step

def stopping_runner(stops):
    """run_timed that stops on its time step for the first `stops` decks and records each step."""
    steps = []

    def run_timed(text, folder, name, level=None, long_run=False):
        tran = next(line for line in text.splitlines() if line.startswith("tran "))
        steps.append(float(tran.split()[4]))
        if len(steps) <= stops:
            raise dll.spice.SimulationError(f"{name}: ngspice failed (timestep too small)", 10.0)
        return "", 100.0
    return run_timed, steps


@pytest.mark.parametrize("step, retry, stops, tried", [
    (3e-12, 2e-12, 2, [3e-12, 2e-12, 1e-12]),
    (3e-12, 2e-12, 1, [3e-12, 2e-12]),
    (2e-12, 2e-12, 1, [2e-12, 1e-12]),
    (1.25e-12, 1e-12, 1, [1.25e-12, 1e-12]),
])
def test_simulate_tries_smaller_steps(monkeypatch, tmp_path, step, retry, stops, tried):
    print(f"a run at {step * 1e12:g} ps that stops {stops} times tries {[size * 1e12 for size in tried]} ps")
    run_timed, steps = stopping_runner(stops)
    monkeypatch.setattr(dll.spice, "run_timed", run_timed)
    monkeypatch.setattr(dll.spice, "header_lines", lambda settings: "* header\n")
    settings = {"process": "tt"}
    seconds = dll.simulate("title", settings, "", 1e-9, "", ["ref"], "", tmp_path, "run", step=step, retry=retry)
    assert steps == pytest.approx(tried)
    assert seconds == pytest.approx(100.0 + 10.0 * stops)


def test_simulate_fails_after_its_last_try(monkeypatch, tmp_path):
    print("a run at 3 ps that stops at 3, 2 and 1 ps fails")
    run_timed, steps = stopping_runner(3)
    monkeypatch.setattr(dll.spice, "run_timed", run_timed)
    monkeypatch.setattr(dll.spice, "header_lines", lambda settings: "* header\n")
    with pytest.raises(dll.spice.SimulationError):
        dll.simulate("title", {"process": "tt"}, "", 1e-9, "", ["ref"], "", tmp_path, "run", step=3e-12, retry=2e-12)
    assert steps == pytest.approx([3e-12, 2e-12, 1e-12])


# Settling runs in parts

def test_settling_checks_schedule():
    print("a run of 65 cycles halts every 2 cycles from cycle 39, a run of 40 from the 30 that a judgement needs")
    assert dll.settling_checks(65) == list(range(39, 65, 2))
    assert dll.settling_checks(40) == list(range(30, 40, 2))
    assert dll.settling_checks(30) == []
    assert all(count < 99 for count in dll.settling_checks(99))


RC_DECK = """* rc for halts
v1 a 0 pulse(0 1 1n 20p 20p 480p 1n)
r1 a b 1k
c1 b 0 100f
d1 b c diode
r2 c 0 2k
c2 c 0 50f
.model diode d(is=1e-14)
.save v(a) v(b) v(c)
"""
RC_VECTORS = ["v(a)", "v(b)", "v(c)"]
RC_TRAN = "tran 1p 20n 0 5p"


def rc_run(folder, halts, check):
    """The RC deck run through the pipe with halts, and the times of its waves."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    text = RC_DECK + ".control\nset noaskquit\nset wr_singlescale\nset wr_vecnames\n.endc\n.end\n"
    seconds, ended = dll.run_with_checks(text, folder, "rc", RC_TRAN, halts, check, RC_VECTORS)
    waves = dll.measure.read_wrdata(folder / "waves.txt", RC_VECTORS)
    return seconds, ended, waves


def test_run_with_checks_takes_the_points_of_one_run(tmp_path):
    print("halts on corners of the pulse source that never end the run leave every time point and value")
    whole = tmp_path / "whole"
    whole.mkdir()
    (whole / ".spiceinit").write_text("set num_threads=1\n")
    deck = (RC_DECK + f".control\n{RC_TRAN}\nset wr_singlescale\nset wr_vecnames\nwrdata waves.txt "
            + " ".join(RC_VECTORS) + "\necho run_complete_marker\n.endc\n.end\n")
    dll.spice.run_timed(deck, whole, "rc")
    reference = dll.measure.read_wrdata(whole / "waves.txt", RC_VECTORS)
    parts = tmp_path / "parts"
    parts.mkdir()
    seen = []
    seconds, ended, waves = rc_run(parts, [5e-9, 10e-9, 15e-9], lambda halt: seen.append(halt) and False)
    assert seen == [5e-9, 10e-9, 15e-9]
    assert ended is None
    assert seconds >= 0
    assert len(waves["time"]) == len(reference["time"]) > 2000
    for name in ["time"] + RC_VECTORS:
        assert np.array_equal(waves[name], reference[name])


def test_run_with_checks_ends_at_the_first_true_check(tmp_path):
    print("a check that is true at the second halt ends the run just after 10 ns")
    seen = []

    def check(halt):
        seen.append(halt)
        waves = dll.measure.read_wrdata(tmp_path / "check.txt", RC_VECTORS)
        assert halt < waves["time"][-1] < halt + 10e-12
        return halt >= 10e-9

    _, ended, waves = rc_run(tmp_path, [5e-9, 10e-9, 15e-9], check)
    assert seen == [5e-9, 10e-9]
    assert ended == 10e-9
    assert 10e-9 < waves["time"][-1] < 10.01e-9
    assert not (tmp_path / "check.txt").exists()


def test_run_with_checks_fails_on_a_broken_deck(tmp_path):
    print("a deck with an unknown subcircuit fails with the CPU time it spent")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    text = RC_DECK + "x1 a b nosuchcell\n.control\nset noaskquit\n.endc\n.end\n"
    with pytest.raises(dll.spice.SimulationError) as caught:
        dll.run_with_checks(text, tmp_path, "rc", RC_TRAN, [5e-9], lambda halt: False, RC_VECTORS)
    assert caught.value.cpu_seconds >= 0


def test_simulate_with_checks_tries_smaller_steps(monkeypatch, tmp_path):
    print("a run in parts that stops on its 3 ps step tries 2 ps and gives the halt at which it ended")
    steps = []

    def run_with_checks(text, folder, name, analysis, halts, check, vectors, level=None, long_run=False):
        steps.append(float(analysis.split()[4]))
        assert "i(vsupply)" in vectors and "v(ref)" in vectors
        if len(steps) == 1:
            raise dll.spice.SimulationError(f"{name}: ngspice reported 'timestep too small'", 10.0)
        return 100.0, halts[1]

    monkeypatch.setattr(dll, "run_with_checks", run_with_checks)
    monkeypatch.setattr(dll.spice, "header_lines", lambda settings: "* header\n")
    seconds, ended = dll.simulate("title", {"process": "tt"}, "", 1e-9, "", ["ref"], "", tmp_path, "run",
                                  step=3e-12, retry=2e-12, checks=([1e-10, 2e-10], lambda halt: True))
    assert steps == pytest.approx([3e-12, 2e-12])
    assert seconds == pytest.approx(110.0)
    assert ended == 2e-10


# Settling criterion of a settling run

@pytest.mark.parametrize("gain, amplitude, settled", [(0.1, 10 * PS, True), (0.05, 10 * PS, False),
                                                      (0.07, -25 * PS, False), (0.2, -25 * PS, True)])
def test_settling_result_known_decay(gain, amplitude, settled):
    print(f"G {gain} from {amplitude * 1e12:g} ps over 60 cycles {'settles' if settled else 'does not settle'}")
    errors = 0.2 * PS + amplitude * (1 - gain) ** np.arange(60)
    waves, enable_at, stop = settling_waves(errors, [0, 0, 0, 1, 1, 1])
    result = dll.settling_result({"vdd": 0.7}, dll.ENDS[0], waves, enable_at, stop)
    assert result["movement"] == pytest.approx(np.ptp(errors[-20:]), abs=0.02 * PS)
    assert result["spe"] == pytest.approx(0.2 * PS, abs=0.02 * PS)
    assert result["spe_window"] == pytest.approx(np.mean(errors[-20:]), abs=0.02 * PS)
    assert result["gain"] == pytest.approx(gain, rel=0.05)
    assert result["word_ok"] and result["settled"] == settled


def test_settling_result_needs_the_one_period_word():
    print("a settled decay with tap 6 reading 0 has not settled")
    errors = 0.2 * PS + 10 * PS * 0.8 ** np.arange(60)
    waves, enable_at, stop = settling_waves(errors, [0, 0, 0, 1, 0, 1])
    result = dll.settling_result({"vdd": 0.7}, dll.ENDS[0], waves, enable_at, stop)
    assert result["movement"] < 0.1 * PS
    assert not result["word_ok"] and not result["settled"]


def test_settling_result_refuses_a_short_run():
    print("25 pairings are too few to judge")
    waves, enable_at, stop = settling_waves(10 * PS * 0.9 ** np.arange(25), [0, 0, 0, 1, 1, 1])
    with pytest.raises(dll.measure.MeasurementError):
        dll.settling_result({"vdd": 0.7}, dll.ENDS[0], waves, enable_at, stop)


@pytest.mark.parametrize("period, moment, corner", [
    (1e-9, 42.125e-9, 42.25e-9),
    (1e-9, 42.25e-9, 42.25e-9),
    (1.333e-9, 60.0e-9, 0.333e-9 + 45 * 1.333e-9),
    (1e-9, 0.1e-9, 0.25e-9),
])
def test_reference_corner_after(period, moment, corner):
    print(f"the first reference rise at or after {moment * 1e9:g} ns of a {period * 1e9:g} ns period starts at "
          f"{corner * 1e9:g} ns")
    assert dll.reference_corner_after(period, moment) == pytest.approx(corner, abs=1e-18)


def test_reference_corner_after_the_quiet_time():
    print("a quiet time of 1.5 ns moves every corner by 1.5 ns")
    assert dll.reference_corner_after(1e-9, 10.1e-9, quiet=1.5e-9) == pytest.approx(10.75e-9, abs=1e-18)


@pytest.mark.parametrize("end", dll.ENDS, ids=[end["name"] for end in dll.ENDS])
def test_settling_enable_after_the_pump_settles(end):
    period = dll.period_of(end)
    enable_at = dll.enable_time(period)
    print(f"{end['name']}: pd_en of the settling run at {enable_at * 1e9:.3f} ns after {dll.FILL_CYCLES} launches")
    assert enable_at == dll.fill_enable_time(period)
    # The pump's replica amplifier settled within 6.6 ns of the uic start at ss_cold.
    assert enable_at > 6.6e-9 + period
    # Between the tap 0 edge of launch FILL_CYCLES - 1 and the next one
    launch = dll.QUIET + period / 4 + (dll.FILL_CYCLES - 1) * period
    assert launch < enable_at < launch + period / 2


@pytest.mark.parametrize("end", dll.ENDS, ids=[end["name"] for end in dll.ENDS])
def test_longer_fill_moves_enable_by_whole_periods(end):
    period = dll.period_of(end)
    fill = dll.TEN_STARTS[end["name"]]["fill"]
    longer = fill + dll.FILL_EXTRA
    first = dll.fill_enable_time(period, fill, dll.TEN_QUIET)
    second = dll.fill_enable_time(period, longer, dll.TEN_QUIET)
    print(f"{end['name']}: pd_en at {first * 1e9:.3f} ns with {fill} launches, {second * 1e9:.3f} ns with {longer}")
    assert dll.FILL_EXTRA >= 1
    assert second - first == pytest.approx(dll.FILL_EXTRA * period, abs=1.01e-12)
    # Still between the tap 0 edge of launch fill - 1 and the next one
    launch = dll.TEN_QUIET + period / 4 + (longer - 1) * period
    assert launch < second < launch + period / 2


@pytest.mark.parametrize("end", dll.ENDS, ids=[end["name"] for end in dll.ENDS])
def test_bias_release_ends_before_the_judged_launches(end):
    period = dll.period_of(end)
    fill = dll.TEN_STARTS[end["name"]]["fill"]
    start, length = dll.bias_release(end)
    finish = start + length
    print(f"{end['name']}: bias hold released from {start * 1e9:.3f} to {finish * 1e9:.3f} ns, {fill} fill launches")
    # Launches fill - 4 to fill - 2 give the fill movement, and the first of them starts at least half a
    # period after the release.
    judged = dll.launch_time(period, fill - 4, dll.TEN_QUIET)
    assert start >= dll.TEN_QUIET
    assert finish <= judged - period / 2 + 1.01e-12
    for launches in (fill, fill + dll.FILL_EXTRA):
        assert finish < dll.fill_enable_time(period, launches, dll.TEN_QUIET)


def test_bias_release_spans_the_first_launches_at_750mhz():
    print("at 0.75 GHz the release runs from launch 0 to launch 2.5, at 1.0 GHz over 200 ps")
    slow = next(end for end in dll.ENDS if end["name"] == "750mhz")
    fast = next(end for end in dll.ENDS if end["name"] == "1000mhz")
    start, length = dll.bias_release(slow)
    assert start == pytest.approx(dll.launch_time(dll.period_of(slow), 0, dll.TEN_QUIET), abs=1.01e-12)
    assert length == pytest.approx(2.5 * dll.period_of(slow))
    assert dll.bias_release(fast)[1] == pytest.approx(dll.RELEASE)


def test_bias_and_pump_nodes_come_from_their_netlists():
    print("the bias's own nodes and the pump's own nodes, without their ports")
    text = (dll.ROOT / "circuits" / "bias.sp").read_text() + (dll.ROOT / "circuits" / "cp.sp").read_text()
    bias = dll.own_nodes(text, "bias")
    pump = dll.own_nodes(text, "cp")
    assert set(bias) == {"n1", "deg", "n3", "snd", "spd"}
    assert "vbp" in pump and "rep" in pump and "vctrl" not in pump and "icp" not in pump and "vdd" not in pump
    with pytest.raises(dll.measure.MeasurementError):
        dll.own_nodes(text, "no_such_cell")


def test_bias_hold_releases_every_held_node():
    print("each held node has its own source through HOLD_OHMS, all on one release gain")
    end = next(end for end in dll.ENDS if end["name"] == "750mhz")
    values = {"xtop.vbn": 0.41, "xtop.vbp": 0.32, "xtop.xbias.n1": 0.46}
    text = dll.bias_hold_text(values, list(values), end)
    lines = text.splitlines()
    assert lines[0].startswith("vbiasgain biasgain 0 pwl(0 1 ")
    assert "vbiashold2 biashold2 0 0.460000" in lines
    assert f"bbiashold0 biashold0 xtop.vbn i={{v(biashold0,xtop.vbn)*v(biasgain)/{dll.HOLD_OHMS}}}" in lines
    assert len(lines) == 1 + 2 * len(values)
    words = lines[0].split("pwl(")[1][:-1].split()[2:]
    assert float(words[-1]) == 0 and float(words[-2]) == pytest.approx(sum(dll.bias_release(end)), abs=1.01e-12)


def test_run_with_checks_keeps_the_deck_save(tmp_path):
    print("the deck's .save holds in a run with halts, so a vector it leaves out cannot be written")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = RC_DECK.replace(".save v(a) v(b) v(c)", ".save v(c)")
    text = deck + ".control\nset noaskquit\nset wr_singlescale\nset wr_vecnames\n.endc\n.end\n"
    with pytest.raises(dll.spice.SimulationError):
        dll.run_with_checks(text, tmp_path, "rc", RC_TRAN, [5e-9], lambda halt: False, ["v(a)"])
