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


def main():
    root = sys.argv[1] if len(sys.argv) > 1 else "build/signoff"
    table = bench_cpu(root)
    if not table:
        print("cpu: no bench logs found under", root)
        return
    total = 0.0
    width = max(len("configuration"), *(len(configuration) for configuration, _ in table))
    print(f"{'configuration':<{width}} {'bench':<10} {'corner':<8} {'CPU minutes':>12}")
    for configuration, bench in sorted(table):
        for corner, seconds in sorted(table[(configuration, bench)].items()):
            shown = "not printed" if seconds is None else f"{seconds / 60:.1f}"
            print(f"{configuration:<{width}} {bench:<10} {corner:<8} {shown:>12}")
            total += seconds or 0.0
    print(f"{'all':<{width}} {'':<10} {'':<8} {total / 60:>12.1f}")


if __name__ == "__main__":
    main()
