"""PFD bench measurement tests"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pfd_block  # noqa: E402
from model import measure  # noqa: E402

PS = 1e-12
VDD = 0.7


def square(edges, stop=1000 * PS, initial=0.0):
    """Waves of one node that toggles at each edge time, with 2 ps ramps, on a 0.5 ps grid."""
    time = np.arange(0.0, stop + PS / 4, PS / 2)
    points_time, points_level = [0.0], [initial]
    level = initial
    for edge in edges:
        points_time += [edge - PS, edge + PS]
        points_level += [level, VDD - level]
        level = VDD - level
    points_time.append(stop)
    points_level.append(level)
    return {"time": time, "v(out)": np.interp(time, points_time, points_level)}


# Pulse width

def test_pulse_width_takes_the_first_pulse_in_the_window():
    waves = square([100 * PS, 160 * PS, 400 * PS, 490 * PS])
    rises = pfd_block.rising(waves, "v(out)", VDD / 2)
    falls = pfd_block.falling(waves, "v(out)", VDD / 2)
    print(f"rises {rises / PS} ps, falls {falls / PS} ps")
    assert pfd_block.pulse_width(rises, falls, 0.0, 300 * PS) == pytest.approx(60 * PS, abs=0.01 * PS)
    assert pfd_block.pulse_width(rises, falls, 300 * PS, 600 * PS) == pytest.approx(90 * PS, abs=0.01 * PS)


def test_pulse_width_fails_without_a_pulse():
    waves = square([100 * PS, 160 * PS, 400 * PS])
    rises = pfd_block.rising(waves, "v(out)", VDD / 2)
    falls = pfd_block.falling(waves, "v(out)", VDD / 2)
    with pytest.raises(measure.MeasurementError):
        pfd_block.pulse_width(rises, falls, 200 * PS, 300 * PS)
    with pytest.raises(measure.MeasurementError, match="never falls"):
        pfd_block.pulse_width(rises, falls, 300 * PS, 600 * PS)


# High time

@pytest.mark.parametrize("initial, expected", [(0.0, 170 * PS), (VDD, 230 * PS)])
def test_high_time_counts_both_levels_at_the_window_ends(initial, expected):
    # Low start: high 100 to 200 and 380 to 450. High start: the rest of the window from 50 to 450.
    waves = square([100 * PS, 200 * PS, 380 * PS], stop=500 * PS, initial=initial)
    found = pfd_block.high_time(waves, "v(out)", VDD / 2, 50 * PS, 450 * PS)
    print(f"start level {initial} V: high for {found / PS:.2f} ps")
    assert found == pytest.approx(expected, abs=0.01 * PS)


def test_high_time_of_a_silent_node():
    waves = square([], stop=500 * PS)
    assert pfd_block.high_time(waves, "v(out)", VDD / 2, 0.0, 500 * PS) == 0.0


# Enable trials

@pytest.mark.parametrize("period", [1.0e-9, 4.0e-9 / 3])
def test_enable_trials_take_every_sixteenth_once(period):
    trials = pfd_block.enable_trials(period)
    assert len(trials) == pfd_block.ENABLE_PHASES
    first_tap4 = pfd_block.ENABLE_FIRST_EDGE + 1.5 * period
    phases = [((rise - first_tap4 + pfd_block.ENABLE_LEAD) / period) % 1.0 for rise, _ in trials]
    sixteenths = sorted(round(phase * 16) % 16 for phase in phases)
    print(f"period {period * 1e9:.3f} ns: sixteenths {sixteenths}")
    assert sixteenths == list(range(16))
    for (rise, fall), (next_rise, _) in zip(trials, trials[1:]):
        assert fall - rise == pytest.approx(pfd_block.ENABLE_HOLD * period, abs=1 * PS)
        assert next_rise > fall + 0.2 * period


# Sweep decks

def test_sweep_decks_hold_one_detector_each():
    decks = pfd_block.sweep_decks(VDD)
    expected = {f"s{step + 100}" for step in pfd_block.SWEEP_STEPS_PS} | {"zlow", "zhigh"}
    assert set(decks) == expected
    for name, (body, probes) in decks.items():
        detectors = re.findall(r"^X(\S+)_pfd ", body, re.MULTILINE)
        assert detectors == [name]
        for probe in probes:
            node = re.sub(r"^[vi]\((v?)(.*)\)$", r"\2", probe).split(".")[0]
            assert node.startswith((name, f"x{name}", "dummy_tap")), probe
    assert "tap_dummy" in decks["s100"][0]
    assert all("tap_dummy" not in body for name, (body, _) in decks.items() if name != "s100")


def test_sweep_deck_line_edge_follows_its_step():
    decks = pfd_block.sweep_decks(VDD)
    for step in (-20, 20):
        body = decks[f"s{step + 100}"][0]
        delays = {tap: float(re.search(rf"^Vs{step + 100}_{tap} \S+ 0 PULSE\(0 \S+ (\S+)", body, re.MULTILINE).group(1))
                  for tap in ("tap0", "tap8")}
        print(f"step {step:+d} ps: tap 8 source starts {(delays['tap8'] - delays['tap0']) / PS:.1f} ps after tap 0")
        assert delays["tap8"] - delays["tap0"] == pytest.approx(step * PS, abs=0.01 * PS)


# Deck runs

def test_detector_decks_fail_on_a_garbled_waves_file(monkeypatch, tmp_path):
    def garbled_run(title, body, probes, stop, settings, folder, name, step):
        (folder / f"{name}.txt").write_text("time v(a_up)\n1e-12 0.1\nnot numbers\n")
        return 1.0
    monkeypatch.setattr(pfd_block, "run_stepped", garbled_run)
    with pytest.raises(measure.MeasurementError):
        pfd_block.run_detectors("test", {"a": ("", ["v(a_up)"])}, 1e-9, {}, tmp_path, 2e-12)


def test_detector_decks_fail_on_a_missing_waves_file(monkeypatch, tmp_path):
    monkeypatch.setattr(pfd_block, "run_stepped", lambda *arguments: 1.0)
    with pytest.raises(measure.MeasurementError, match="not found"):
        pfd_block.run_detectors("test", {"a": ("", ["v(a_up)"])}, 1e-9, {}, tmp_path, 2e-12)


def test_detector_decks_add_their_cpu_seconds(monkeypatch, tmp_path):
    spent = iter([3.0, 5.0])

    def run(title, body, probes, stop, settings, folder, name, step):
        (folder / f"{name}.txt").write_text(f"time v({name}_up)\n0 0\n1e-9 0.7\n")
        return next(spent)
    monkeypatch.setattr(pfd_block, "run_stepped", run)
    cpu, waves = pfd_block.run_detectors("test", {"a": ("", ["v(a_up)"]), "b": ("", ["v(b_up)"])}, 1e-9, {},
                                         tmp_path, 2e-12)
    assert cpu == 8.0
    assert waves["b"]["v(b_up)"][-1] == pytest.approx(0.7)


# Retries

def fake_runs(monkeypatch, outcomes):
    """ngspice runs that stop on their time step or fail as listed, and the largest steps they were given."""
    given = []

    def run_timed(text, folder, name):
        given.append(float(re.search(r"^tran 1p \S+ 0 (\S+)$", text, re.MULTILINE).group(1)))
        outcome = outcomes[len(given) - 1]
        if outcome is not None:
            raise pfd_block.spice.SimulationError(f"{name}: ngspice reported '{outcome}'", 2.0)
        return "", 10.0
    monkeypatch.setattr(pfd_block.spice, "run_timed", run_timed)
    monkeypatch.setattr(pfd_block.spice, "header_lines", lambda settings, tight: "* header\n")
    monkeypatch.setattr(pfd_block.spice, "netlist_lines", lambda cells: "* cells\n")
    return given


def test_deck_that_stops_runs_again_at_one_picosecond(monkeypatch, tmp_path):
    given = fake_runs(monkeypatch, ["timestep too small", None])
    cpu = pfd_block.run_stepped("test", "", ["v(a)"], 1e-9, {"vdd": VDD}, tmp_path, "a", 3e-12)
    print(f"steps tried {given}, {cpu} CPU seconds")
    assert given == [3e-12, 1e-12]
    assert cpu == 12.0


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    given = fake_runs(monkeypatch, ["singular matrix", None])
    with pytest.raises(pfd_block.spice.SimulationError, match="singular"):
        pfd_block.run_stepped("test", "", ["v(a)"], 1e-9, {"vdd": VDD}, tmp_path, "a", 3e-12)
    assert given == [3e-12]


def test_second_stop_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, ["timestep too small"] * 2)
    with pytest.raises(pfd_block.spice.SimulationError, match="timestep"):
        pfd_block.run_stepped("test", "", ["v(a)"], 1e-9, {"vdd": VDD}, tmp_path, "a", 3e-12)


# Pump input devices

def test_pump_input_copies_the_switches_and_their_sources(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = pfd_block.pump_input()
    print(text)
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", "pump_input", "up", "upb", "dn", "dnb", "vctrl", "icp", "vbp", "vdd", "vss"]
    assert lines[-1] == ".ends pump_input"
    names = sorted(line.split()[0] for line in lines[1:-1])
    assert names == sorted(["Ndnsrc", "Ndnsw", "Ndntrim", "Nupsw", "Nupsrc", "Nupdummy", "Ndnbdummy",
                            "Cwdnsrc", "Cwupsrc"])
    assert "Ndnsw dnsrc dn vss vss nmos_rvt nfin=7 l=20n" in lines


def test_pump_input_needs_the_pump(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt cp up upb dn dnb vctrl icp preset_mid preset_fast vdd vss\n"
                       "Ndnsw dnsrc dn vss vss nmos_rvt nfin=7 l=20n\n.ends cp\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(measure.MeasurementError, match="switch gates"):
        pfd_block.pump_input()
    netlist.write_text(".subckt pfd tap0 vdd vss\n.ends pfd\n")
    with pytest.raises(measure.MeasurementError, match="no subcircuit cp"):
        pfd_block.pump_input()


def test_detector_with_levels_drives_the_pump_inputs_only():
    text = pfd_block.detector("d", 0, VDD, levels={"icp": 0.338, "vbp": 0.358})
    print(text)
    assert "bias" not in text
    assert re.search(r"^Xd_cp d_up d_upb d_dn d_dnb d_vctrl d_icp d_vbp vdd 0 pump_input$", text, re.MULTILINE)
    assert "Vd_icp d_icp 0 0.338000" in text
    assert "Vd_vbp d_vbp 0 0.358000" in text
    assert "Vd_control d_vctrl hold 0" in text


def level_log(monkeypatch, text):
    monkeypatch.setattr(pfd_block.spice, "run_timed", lambda deck, folder, name: (text, 0.5))
    monkeypatch.setattr(pfd_block.spice, "header_lines", lambda settings, tight: "* header\n")
    monkeypatch.setattr(pfd_block.spice, "netlist_lines", lambda cells: "* cells\n")


def test_pump_levels_read_by_node(monkeypatch, tmp_path):
    level_log(monkeypatch, "v(level_icp) = 3.380373e-01\nv(xlevel_cp.vbp) = 3.579937e-01\n")
    levels, cpu = pfd_block.pump_levels({"vdd": VDD}, tmp_path)
    print(f"levels {levels}")
    assert levels == {"icp": pytest.approx(0.3380373), "vbp": pytest.approx(0.3579937)}
    assert cpu == 0.5


@pytest.mark.parametrize("text", ["v(level_icp) = 3.38e-01\n",
                                  "v(level_icp) = 3.38e-01\nv(xlevel_cp.vbp) = 7.5e-01\n",
                                  "v(level_icp) = nan\nv(xlevel_cp.vbp) = 3.58e-01\n"])
def test_pump_levels_fail_when_missing_or_outside_the_supply(monkeypatch, tmp_path, text):
    level_log(monkeypatch, text)
    with pytest.raises(measure.MeasurementError):
        pfd_block.pump_levels({"vdd": VDD}, tmp_path)


def test_sweep_decks_save_what_they_write(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    settings = pfd_block.spice.CORNERS["tt"]
    for name, (body, probes) in pfd_block.sweep_decks(VDD).items():
        text = pfd_block.deck(name, body, probes, pfd_block.SWEEP_STOP, settings, pfd_block.SWEEP_STEP, f"{name}.txt")
        saved = [line.split()[1:] for line in text.splitlines() if line.startswith(".save ")]
        written = [line.split()[2:] for line in text.splitlines() if line.startswith("wrdata ")]
        print(f"{name}: {len(saved[0])} vectors saved")
        assert saved == written == [[probe.lower() for probe in probes]]
