"""CPU report of the benches"""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import cpu_report  # noqa: E402
import spice  # noqa: E402


def write_log(root, configuration, bench, corner, text):
    folder = root / configuration / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_reads_seconds_with_and_without_unit(tmp_path):
    write_log(tmp_path, "dll", "loop", "tt", "locked = 1\ncpu_seconds = 120.5\n")
    write_log(tmp_path, "dll", "rail_detect", "ss", "cpu_seconds = 133.1 s\n")
    table = cpu_report.bench_cpu(tmp_path)
    assert table[("dll", "loop")]["tt"] == 120.5
    assert table[("dll", "rail_detect")]["ss"] == 133.1


def test_takes_the_last_figure(tmp_path):
    write_log(tmp_path, "dll", "dj", "tt", "cpu_seconds = 10\ncpu_seconds = 2400\n")
    assert cpu_report.bench_cpu(tmp_path)[("dll", "dj")]["tt"] == 2400


def test_other_unit_or_missing_figure_is_not_read(tmp_path, capsys):
    write_log(tmp_path, "dll", "pfd", "ff", "cpu_seconds = 5 ms\n")
    write_log(tmp_path, "dll", "pi", "tt", "monotonic = 1\n")
    table = cpu_report.bench_cpu(tmp_path)
    assert table[("dll", "pfd")]["ff"] is None
    assert table[("dll", "pi")]["tt"] is None
    sys.argv = ["cpu_report.py", str(tmp_path)]
    cpu_report.main()
    assert capsys.readouterr().out.count("not printed") == 2


def test_start_and_end_from_the_log_times(tmp_path, capsys):
    write_log(tmp_path, "dll", "loop", "tt", "cpu_seconds = 60\n")
    write_log(tmp_path, "dll_wire", "loop", "ss_wire", "cpu_seconds = 30\n")
    for configuration, bench, corner, start, end in [("dll", "loop", "tt", 1000, 1600),
                                                     ("dll_wire", "loop", "ss_wire", 1120, 1300)]:
        folder = tmp_path / configuration / "spec" / bench / corner
        (folder / "command.log.cmd").write_text("cd . && true\n")
        os.utime(folder / "command.log.cmd", (start, start))
        os.utime(folder / "command.log", (end, end))
    times = cpu_report.bench_times(tmp_path)
    assert times[("dll", "loop", "tt")] == (0.0, 10.0)
    assert times[("dll_wire", "loop", "ss_wire")] == (2.0, 5.0)
    sys.argv = ["cpu_report.py", str(tmp_path)]
    cpu_report.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[-4:-2] == ["0.0", "10.0"]
    assert lines[2].split()[-4:-2] == ["2.0", "5.0"]


def test_run_without_start_file_shows_no_times(tmp_path):
    write_log(tmp_path, "dll", "pi", "tt", "cpu_seconds = 5\n")
    assert cpu_report.bench_times(tmp_path) == {}


# Waits for processor slots

def wait_text(*waits):
    return "".join(spice.wait_line(name, seconds, minute) + "\n" for name, seconds, minute in waits)


@pytest.mark.parametrize("order", [1, -1])
def test_longest_wait_and_its_minute(tmp_path, order):
    print("the longest of two waits and the minute it ended, in either order")
    waits = [("line_tt/deck_5ps", 120.0, 3.0), ("line_tt/deck_7ps", 1500.0, 26.5)][::order]
    write_log(tmp_path, "dll_wire", "line", "ss_wire", "started\n" + wait_text(*waits) + "cpu_seconds = 80\n")
    assert cpu_report.bench_waits(tmp_path)[("dll_wire", "line", "ss_wire")] == (1500.0, 26.5)


def test_wait_columns(tmp_path, capsys):
    print("a bench that waited 25 minutes shows 25.0 and its minute, one that did not shows dashes")
    write_log(tmp_path, "dll", "loop", "tt", "cpu_seconds = 60\n")
    write_log(tmp_path, "dll_wire", "pi", "ss_wire", wait_text(("pi_code0/pi", 1500.0, 27.2)) + "cpu_seconds = 30\n")
    sys.argv = ["cpu_report.py", str(tmp_path)]
    capsys.readouterr()
    assert cpu_report.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split()[-2:] == ["waited", "until"]
    assert lines[1].split()[:2] == ["dll", "loop"] and lines[1].split()[-2:] == ["-", "-"]
    assert lines[2].split()[:2] == ["dll_wire", "pi"] and lines[2].split()[-2:] == ["25.0", "27.2"]


@pytest.mark.parametrize("line", [
    "slot wait: run pi_code0/pi waited many s for a processor slot, taken at minute 27.2 of the bench",
    "slot wait: run pi_code0/pi waited 1500.0 s for a processor slot, taken at minute",
    "slot wait: run pi_code0/pi waited -3.0 s for a processor slot, taken at minute 27.2 of the bench",
])
def test_garbled_wait_line_fails(tmp_path, capsys, line):
    print(f"an unreadable wait line fails the report: {line}")
    text = wait_text(("pi_code1/pi", 60.0, 2.0)) + line + "\ncpu_seconds = 30\n"
    write_log(tmp_path, "dll_wire", "pi", "ss_wire", text)
    with pytest.raises(cpu_report.ReportError):
        cpu_report.bench_waits(tmp_path)
    sys.argv = ["cpu_report.py", str(tmp_path)]
    assert cpu_report.main() == 1
    assert "unreadable wait line" in capsys.readouterr().err
