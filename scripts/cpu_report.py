"""CPU time of each bench"""

import re
import sys
from collections import defaultdict
from pathlib import Path

FIGURE = re.compile(r"^\s*cpu_seconds\s*=\s*([0-9.eE+-]+)(?:\s*s)?\s*$")
# Line of benches/spice.py after a wait for a processor slot
WAIT_MARK = "slot wait:"
WAIT = re.compile(r"^slot wait: run (\S+) waited ([0-9]+\.[0-9]) s for a processor slot, taken at minute "
                  r"([0-9]+\.[0-9]) of the bench$")


class ReportError(ValueError):
    """A log line that the report cannot read."""


def bench_cpu(root):
    """CPU seconds printed by each bench run under signoff's build folders, by configuration, bench and corner."""
    table = defaultdict(dict)
    for log in sorted(Path(root).glob("*/spec/*/*/command.log")):
        configuration, bench, corner = log.parents[3].name, log.parent.parent.name, log.parent.name
        values = [float(match.group(1)) for line in log.read_text(errors="replace").splitlines()
                  if (match := FIGURE.match(line))]
        table[(configuration, bench)][corner] = values[-1] if values else None
    return table


def longest_wait(text, where="log"):
    """Longest single wait for a processor slot in seconds and the bench minute at which it ended.

    None where no run waited long enough to write its line. A wait line that cannot be read is an error.
    """
    longest = None
    for number, line in enumerate(text.splitlines(), 1):
        if WAIT_MARK not in line:
            continue
        match = WAIT.match(line.strip())
        if not match:
            raise ReportError(f"{where}, line {number}: unreadable wait line: {line.strip()}")
        seconds, minute = float(match.group(2)), float(match.group(3))
        if longest is None or seconds > longest[0]:
            longest = (seconds, minute)
    return longest


def bench_waits(root):
    """Longest wait of each bench run under signoff's build folders, by configuration, bench and corner."""
    waits = {}
    for log in sorted(Path(root).glob("*/spec/*/*/command.log")):
        key = (log.parents[3].name, log.parent.parent.name, log.parent.name)
        waits[key] = longest_wait(log.read_text(errors="replace"), str(log))
    return waits


def bench_times(root):
    """Start and end of each bench run in minutes from the first start, by configuration, bench and corner.

    signoff writes a run's command.log.cmd as it starts the command and its command.log until it ends, so
    the files' modification times give both.
    """
    found = {}
    for log in sorted(Path(root).glob("*/spec/*/*/command.log")):
        started = log.with_name("command.log.cmd")
        if started.exists():
            key = (log.parents[3].name, log.parent.parent.name, log.parent.name)
            found[key] = (started.stat().st_mtime, log.stat().st_mtime)
    if not found:
        return {}
    first = min(start for start, _ in found.values())
    return {key: ((start - first) / 60, (end - first) / 60) for key, (start, end) in found.items()}


def main():
    root = sys.argv[1] if len(sys.argv) > 1 else "build/signoff"
    table = bench_cpu(root)
    if not table:
        print("cpu: no bench logs found under", root)
        return 0
    times = bench_times(root)
    try:
        waits = bench_waits(root)
    except ReportError as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    total = 0.0
    width = max(len("configuration"), *(len(configuration) for configuration, _ in table))
    print(f"{'configuration':<{width}} {'bench':<10} {'corner':<8} {'CPU minutes':>12} {'started':>8} {'ended':>8} "
          f"{'waited':>8} {'until':>8}")
    for configuration, bench in sorted(table):
        for corner, seconds in sorted(table[(configuration, bench)].items()):
            key = (configuration, bench, corner)
            shown = "not printed" if seconds is None else f"{seconds / 60:.1f}"
            start, end = (f"{minute:.1f}" for minute in times[key]) if key in times else ("", "")
            longest = waits.get(key)
            wait, until = ("-", "-") if longest is None else (f"{longest[0] / 60:.1f}", f"{longest[1]:.1f}")
            print(f"{configuration:<{width}} {bench:<10} {corner:<8} {shown:>12} {start:>8} {end:>8} {wait:>8} "
                  f"{until:>8}")
            total += seconds or 0.0
    print(f"{'all':<{width}} {'':<10} {'':<8} {total / 60:>12.1f}")
    print("cpu: started and ended are minutes from the first bench's start, from the times of signoff's log files")
    print("cpu: waited is the longest single wait of a run for a processor slot in minutes, and until the bench's own "
          "minute at which it got the slot, a dash where no run waited more than a few seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
