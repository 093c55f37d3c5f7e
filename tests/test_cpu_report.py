"""CPU report of the benches"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cpu_report  # noqa: E402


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
    assert lines[1].split()[-2:] == ["0.0", "10.0"]
    assert lines[2].split()[-2:] == ["2.0", "5.0"]


def test_run_without_start_file_shows_no_times(tmp_path):
    write_log(tmp_path, "dll", "pi", "tt", "cpu_seconds = 5\n")
    assert cpu_report.bench_times(tmp_path) == {}
