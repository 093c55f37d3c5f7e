"""Static phase error of the settling runs"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import dll  # noqa: E402
from settling_waves import settling_waves  # noqa: E402

PS = 1e-12
WORD = [0, 0, 0, 1, 1, 1]


def stopped_decay(gain, amplitude, spe, count, step=8 * PS):
    """Errors c + a r^n of pairings 1 to count - 1, after a first pairing that carries a start-up step."""
    errors = spe + amplitude * (1 - gain) ** np.arange(count - 1)
    return np.concatenate([[errors[0] - np.sign(amplitude) * step], errors])


def moving_decay(first_gain, last_gain, amplitude, spe, count):
    """Errors whose ratio moves from first_gain at the start offset to last_gain at lock."""
    offsets = [amplitude]
    for _ in range(count - 2):
        gain = last_gain + (first_gain - last_gain) * min(abs(offsets[-1] / amplitude), 1.0)
        offsets.append(offsets[-1] * (1 - gain))
    errors = spe + np.array(offsets)
    return np.concatenate([[errors[0] - np.sign(amplitude) * 8 * PS], errors])


# Asymptote of the decay

@pytest.mark.parametrize("spe, amplitude", [(0.7 * PS, 16 * PS), (-0.7 * PS, -16 * PS), (0.7 * PS, -17 * PS),
                                            (-0.4 * PS, 16 * PS)])
def test_asymptote_of_a_run_stopped_early(spe, amplitude):
    print(f"G 0.046 from {amplitude / PS:+g} ps toward {spe / PS:+g} ps, stopped after 84 pairings")
    errors = stopped_decay(0.046, amplitude, spe, 84)
    window = np.mean(errors[-20:])
    # The window mean still holds 0.5 ps or more of the decay, on the side of the start
    assert (window - spe) * np.sign(amplitude) > 0.5 * PS
    found, first = dll.decay_asymptote(errors)
    print(f"asymptote {found / PS:+.4f} ps, window mean {window / PS:+.4f} ps, fit from pairing {first}")
    assert found == pytest.approx(spe, abs=0.01 * PS)
    assert np.sign(found) == np.sign(spe)
    assert abs(window - spe) > 50 * abs(found - spe)


def test_asymptote_fit_begins_at_a_quarter():
    print("G 0.1 from 16 ps: the fit begins where the distance to the window mean falls to a quarter")
    errors = stopped_decay(0.1, 16 * PS, 0.3 * PS, 60)
    later = errors[1:]
    distance = np.abs(later - later[-20:].mean())
    _, first = dll.decay_asymptote(errors)
    assert distance[first - 1] <= 0.25 * distance.max() < distance[first - 2]
    assert first == 14


@pytest.mark.parametrize("first_gain, last_gain, amplitude", [(0.043, 0.047, 16 * PS), (0.049, 0.045, 16 * PS),
                                                              (0.072, 0.078, -17 * PS)])
def test_asymptote_with_a_moving_ratio(first_gain, last_gain, amplitude):
    print(f"G {first_gain} at the start and {last_gain} at lock: the later part keeps the asymptote")
    errors = moving_decay(first_gain, last_gain, amplitude, 0.7 * PS, 86)
    found, _ = dll.decay_asymptote(errors)
    later = errors[1:]
    whole = dll.measure.settling(later, start=int(np.argmax(np.abs(later))))["c"]
    print(f"asymptote {found / PS:.4f} ps, constant of the fit over the whole decay {whole / PS:.4f} ps")
    assert found == pytest.approx(0.7 * PS, abs=0.03 * PS)
    assert abs(whole - 0.7 * PS) > 2 * abs(found - 0.7 * PS)


@pytest.mark.parametrize("errors", [
    stopped_decay(0.046, 16 * PS, 0.7 * PS, 25),
    np.concatenate([stopped_decay(0.046, 16 * PS, 0.7 * PS, 60)[:-1], [np.nan]]),
    np.concatenate([stopped_decay(0.046, 16 * PS, 0.7 * PS, 60)[:30], [np.inf], stopped_decay(0.1, PS, 0, 29)]),
    np.full(60, 0.7 * PS),
    np.concatenate([[0.0, 3 * PS], np.tile([PS, -PS], 20)]),
    np.ones((2, 40)) * PS,
])
def test_asymptote_refuses_short_or_garbled(errors):
    print(f"{np.size(errors)} errors, garbled or too few, give no static phase error")
    with pytest.raises(dll.measure.MeasurementError):
        dll.decay_asymptote(errors)
    value, first = dll.settled_error(errors, "test")
    assert np.isnan(value) and first == 0


def test_asymptote_refuses_noise_with_no_decay():
    print("errors of pure noise follow no decay, so no static phase error")
    errors = 0.7 * PS + 0.2 * PS * np.random.default_rng(3).standard_normal(60)
    with pytest.raises(dll.measure.MeasurementError):
        dll.decay_asymptote(errors)


# Settling criterion and the row

def test_settling_result_gives_both_forms():
    print("a settling run stopped early gives the asymptote and the window mean beside it")
    errors = stopped_decay(0.07, -17 * PS, -0.3 * PS, 70)
    waves, enable_at, stop = settling_waves(errors, WORD)
    result = dll.settling_result({"vdd": 0.7}, dll.ENDS[0], waves, enable_at, stop)
    assert result["settled"]
    assert result["spe"] == pytest.approx(-0.3 * PS, abs=0.02 * PS)
    assert result["spe_window"] == pytest.approx(np.mean(errors[-20:]), abs=0.02 * PS)
    # 0.27 ps of the decay is left in the window mean
    assert result["spe_window"] < -0.55 * PS


def test_settling_result_fails_without_an_asymptote(monkeypatch):
    print("a settled decay whose asymptote cannot be fitted has not settled, with no static phase error")

    def failing(errors):
        raise dll.measure.MeasurementError("no decay")

    monkeypatch.setattr(dll, "decay_asymptote", failing)
    errors = stopped_decay(0.1, 10 * PS, 0.2 * PS, 60)
    waves, enable_at, stop = settling_waves(errors, WORD)
    result = dll.settling_result({"vdd": 0.7}, dll.ENDS[0], waves, enable_at, stop)
    assert result["movement"] < 0.2 * PS and result["word_ok"] and np.isfinite(result["gain"])
    assert np.isnan(result["spe"]) and not result["settled"]


@pytest.mark.parametrize("values, worst", [([0.3 * PS, -0.9 * PS], 0.9 * PS), ([-0.9 * PS, 0.3 * PS], 0.9 * PS),
                                           ([0.5 * PS, 0.2 * PS], 0.5 * PS), ([0.2 * PS, 0.5 * PS], 0.5 * PS)])
def test_worst_static_phase_error_in_both_orders(values, worst):
    print(f"ends {[value / PS for value in values]} ps give {worst / PS} ps")
    assert dll.worst_static_phase_error(values) == pytest.approx(worst)


@pytest.mark.parametrize("values", [[0.3 * PS, np.nan], [np.nan, 0.3 * PS], [np.inf], []])
def test_worst_static_phase_error_refuses_a_missing_end(values):
    print(f"ends {values} give no row")
    with pytest.raises(dll.measure.MeasurementError):
        dll.worst_static_phase_error(values)


# Full settling runs by hand

def test_early_end_takes_the_first_settled_halt():
    print("a full run judged at the halts of a shorter run gives the figures of its first settled halt")
    errors = stopped_decay(0.1, 16 * PS, 0.3 * PS, 100)
    waves, enable_at, _ = settling_waves(errors, WORD)
    period = dll.period_of(dll.ENDS[0])
    counts = list(range(30, 100, 2))
    moments = [enable_at + count * period + period / 2 for count in counts]
    early = dll.early_end({"vdd": 0.7}, dll.ENDS[0], waves, enable_at, counts, moments)
    # Movement over the 20 errors before each halt
    settled = [count for count in counts if np.ptp(errors[count - 20:count]) < 0.5 * PS]
    assert early["cycles"] == settled[0]
    assert early["spe"] == pytest.approx(0.3 * PS, abs=0.02 * PS)
    assert early["spe_window"] == pytest.approx(np.mean(errors[settled[0] - 20:settled[0]]), abs=0.02 * PS)


def test_early_end_with_no_settled_halt():
    print("a full run that settles at none of the halts gives no early figures")
    errors = stopped_decay(0.02, 16 * PS, 0.3 * PS, 60)
    waves, enable_at, _ = settling_waves(errors, WORD)
    period = dll.period_of(dll.ENDS[0])
    counts = [40, 50, 58]
    moments = [enable_at + count * period + period / 2 for count in counts]
    early = dll.early_end({"vdd": 0.7}, dll.ENDS[0], waves, enable_at, counts, moments)
    assert early["cycles"] == 0 and np.isnan(early["spe"])


@pytest.mark.parametrize("arguments, environment", [(["loop", "--full-settling"], {"SIGNOFF_NETLIST": "top.sp"}),
                                                    (["whole", "--full-settling"], {})])
def test_full_settling_refused_under_signoff(monkeypatch, arguments, environment):
    print(f"{' '.join(arguments)} with {environment or 'no signoff'} is refused")
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(sys, "argv", ["dll.py", *arguments])
    with pytest.raises(SystemExit, match="by hand only"):
        dll.main()
