"""Datasheet plot script tests"""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import pi  # noqa: E402
import plots  # noqa: E402

ENDS = {"1000mhz": "4g", "750mhz": "3g"}
PS = 1e-12
VDD = 0.7
LATENCY = 300 * PS
BOW = 2 * PS


# Line table

def test_line_table_known_answer():
    table = plots.read_line_table(CASES / "plots_line_table.csv", 2)
    print(table)
    assert table[0] == [(0.2, 1.0), (0.35, 0.8), (0.5, 0.5)]
    assert table[1] == [(0.2, 1.25), (0.35, 1.0), (0.5, 0.625)]
    assert [4 / delay for _, delay in table[1]] == pytest.approx([3.2, 4.0, 6.4])


@pytest.mark.parametrize("name, message", [("plots_line_table_garbled.csv", "is not a band"),
                                           ("plots_line_table_one_band.csv", "need 0 to 1"),
                                           ("plots_line_table_absent.csv", "is missing")])
def test_line_table_bad_input_fails(name, message):
    with pytest.raises(plots.PlotError, match=message) as error:
        plots.read_line_table(CASES / name, 2)
    print(error.value)


# Deterministic jitter samples

def test_dj_sample_figure_is_the_larger_spread_in_both_orders():
    samples = plots.read_dj_samples(CASES / "plots_dj.log", ENDS, 2, 1601)
    print({end: list(values) for end, values in samples.items()})
    assert list(samples["1000mhz"]) == pytest.approx([5.0, 6.0])
    assert list(samples["750mhz"]) == pytest.approx([7.0, 8.0])


@pytest.mark.parametrize("name, message", [("plots_dj_rise_only.log", "the bench printed 5"),
                                           ("plots_dj_missing_sample.log", "samples \\[0\\] at 750mhz"),
                                           ("plots_dj_garbled.log", "sample 1 is not a number"),
                                           ("plots_dj_absent.log", "is missing")])
def test_dj_bad_log_fails(name, message):
    with pytest.raises(plots.PlotError, match=message) as error:
        plots.read_dj_samples(CASES / name, ENDS, 2, 1601)
    print(error.value)


def test_dj_sample_count_must_match():
    with pytest.raises(plots.PlotError, match="measured 2 samples, the rows need 16"):
        plots.read_dj_samples(CASES / "plots_dj.log", ENDS, 16, 1601)


# Interpolator sweep, from synthetic run folders

def pi_folder(tmp_path, offsets, printed_inl=None):
    """Run folders of the pi bench whose code k edge comes LATENCY + k T/128 + offsets[k] after tap 0."""
    folder = tmp_path / "pi" / "tt"
    (folder / "header.spice").parent.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* corner\n.param vdd={VDD}\n")
    for codes in pi.groups():
        run = folder / "pi" / "tt" / f"codes_{codes[0]:03d}"
        run.mkdir(parents=True)
        plan = pi.schedule(codes)
        stop = pi.grid(plan[-1]["launch"] + pi.PERIOD)
        deck = [f"* interpolator bench, codes {codes[0]} to {codes[-1]}"]
        deck += [f"V{name} {name}source 0 PWL({pi.code_source(name, plan, VDD, stop)})" for name in pi.CODE_BITS]
        (run / "codes.sp").write_text("\n".join(deck) + "\n")
        time = np.arange(0, stop + 2 * PS, 1 * PS)
        launches = pi.LEAD + np.arange(0, stop / pi.PERIOD + 1) * pi.PERIOD
        rises = []
        for index, entry in enumerate(plan):
            end = plan[index + 1]["change"] if index + 1 < len(plan) else stop
            first = pi.LEAD + (entry["code"] >> 4) * pi.PERIOD / 8
            for launch in first + np.arange(0, (stop - first) / pi.PERIOD) * pi.PERIOD:
                if entry["change"] <= launch < end:
                    rises.append(launch - (entry["code"] >> 4) * pi.PERIOD / 8 + LATENCY
                                 + entry["code"] * pi.PERIOD / pi.CODES + offsets[entry["code"]])
        columns = [time, square(time, launches), square(time, rises)]
        np.savetxt(run / "waves.txt", np.column_stack(columns), fmt="%.10e",
                   header=" time v(tap0) v(clk_retime)", comments="")
    figures = pi.interpolator_figures((LATENCY + np.arange(pi.CODES) * pi.PERIOD / pi.CODES + offsets) % pi.PERIOD,
                                      pi.PERIOD)
    if printed_inl is not None:
        figures["inl_ps"] = printed_inl
    (folder / "command.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return folder


def square(time, rises, edge=20 * PS):
    level = np.zeros_like(time)
    for rise in rises:
        level += (np.clip((time - rise + edge / 2) / edge, 0, 1)
                  - np.clip((time - rise - pi.PERIOD / 2 + edge / 2) / edge, 0, 1))
    return VDD * np.clip(level, 0, 1)


def bow():
    return BOW * np.sin(2 * np.pi * np.arange(pi.CODES) / pi.CODES)


def test_pi_sweep_known_bow(tmp_path):
    sweep = plots.read_pi_sweep(pi_folder(tmp_path, bow()), "tt")
    print(f"INL {sweep['figures']['inl_ps']:.4f} ps, code 32 {sweep['inl_ps'][32]:+.4f} ps")
    assert sweep["figures"]["inl_ps"] == pytest.approx(2.0, abs=0.05)
    assert sweep["inl_ps"][32] == pytest.approx(2.0, abs=0.05)
    assert sweep["inl_ps"][96] == pytest.approx(-2.0, abs=0.05)
    steps = np.diff(sweep["phase_ps"])
    assert steps.mean() == pytest.approx(1000 / 128, abs=0.05)
    assert sweep["phase_ps"][0] == pytest.approx(300, abs=0.5)


def test_pi_sweep_printed_inl_must_match(tmp_path):
    with pytest.raises(plots.PlotError, match="the phases give inl_ps") as error:
        plots.read_pi_sweep(pi_folder(tmp_path, bow(), printed_inl=4.0), "tt")
    print(error.value)


def test_pi_sweep_missing_waves_fail(tmp_path):
    folder = pi_folder(tmp_path, bow())
    (folder / "pi" / "tt" / "codes_048" / "waves.txt").unlink()
    with pytest.raises(plots.PlotError, match="waveform file not found") as error:
        plots.read_pi_sweep(folder, "tt")
    print(error.value)


def test_pi_sweep_other_plan_fails(tmp_path):
    folder = pi_folder(tmp_path, bow())
    deck = folder / "pi" / "tt" / "codes_016" / "codes.sp"
    deck.write_text(deck.read_text().replace("PWL(0 0.0000", "PWL(0 0.7000", 1))
    with pytest.raises(plots.PlotError, match="differ from the bench's plan"):
        plots.read_pi_sweep(folder, "tt")


# Whole script

def signoff_tree(tmp_path, wire="margins_wire.csv"):
    signoff = tmp_path / "signoff"
    for config, name in (("dll", "margins_base.csv"), ("dll_wire", wire)):
        (signoff / config / "spec").mkdir(parents=True)
        shutil.copy(CASES / name, signoff / config / "spec" / "values.csv")
    return signoff


def run_moves(tmp_path, wire="margins_wire.csv"):
    output = tmp_path / "plots"
    code = plots.main(["--signoff", str(signoff_tree(tmp_path, wire)),
                       "--limits", str(CASES / "margins_base_limits.toml"),
                       "--wire-limits", str(CASES / "margins_limits.toml"), "--output", str(output),
                       "--run", "a test run", "--commit", "abc1234", "--only", "wire_margin_moves"])
    return code, output / "wire_margin_moves.png"


def test_wire_moves_names_generator_and_run(tmp_path):
    code, path = run_moves(tmp_path)
    assert code == 0
    text = Image.open(path).text
    print(text)
    assert text["Software"] == "scripts/plots.py"
    assert "a test run at commit abc1234" in text["Description"]
    assert path.stat().st_size < 150 * 1024


def test_garbled_wire_values_draw_nothing(tmp_path):
    code, path = run_moves(tmp_path, "margins_wire_garbled.csv")
    print(f"exit code {code}")
    assert code == 1
    assert not path.exists()


def test_missing_line_table_draws_nothing(tmp_path):
    signoff = signoff_tree(tmp_path)
    output = tmp_path / "plots"
    code = plots.main(["--signoff", str(signoff), "--output", str(output), "--only", "tuning_curves"])
    print(f"exit code {code}")
    assert code == 1
    assert not (output / "tuning_curves.png").exists()
