"""Loop bench run lengths"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dll  # noqa: E402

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

    def run_timed(text, folder, name, chain=None):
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
