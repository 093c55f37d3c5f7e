"""CPU time of each bench"""

import re
import sys
from collections import defaultdict
from pathlib import Path

FIGURE = re.compile(r"^\s*cpu_seconds\s*=\s*([0-9.eE+-]+)(?:\s*s)?\s*$")


def bench_cpu(root):
    """CPU seconds printed by each bench run under signoff's build folders, by configuration, bench and corner."""
    table = defaultdict(dict)
    for log in sorted(Path(root).glob("*/spec/*/*/command.log")):
        configuration, bench, corner = log.parents[3].name, log.parent.parent.name, log.parent.name
        values = [float(match.group(1)) for line in log.read_text(errors="replace").splitlines()
                  if (match := FIGURE.match(line))]
        table[(configuration, bench)][corner] = values[-1] if values else None
    return table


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
        return
    times = bench_times(root)
    total = 0.0
    width = max(len("configuration"), *(len(configuration) for configuration, _ in table))
    print(f"{'configuration':<{width}} {'bench':<10} {'corner':<8} {'CPU minutes':>12} {'started':>8} {'ended':>8}")
    for configuration, bench in sorted(table):
        for corner, seconds in sorted(table[(configuration, bench)].items()):
            shown = "not printed" if seconds is None else f"{seconds / 60:.1f}"
            start, end = (f"{minute:.1f}" for minute in times[(configuration, bench, corner)]) \
                if (configuration, bench, corner) in times else ("", "")
            print(f"{configuration:<{width}} {bench:<10} {corner:<8} {shown:>12} {start:>8} {end:>8}")
            total += seconds or 0.0
    print(f"{'all':<{width}} {'':<10} {'':<8} {total / 60:>12.1f}")
    print("cpu: started and ended are minutes from the first bench's start, from the times of signoff's log files")


if __name__ == "__main__":
    main()
