"""Run a command and print its CPU time"""

import resource
import subprocess
import sys


def main():
    code = subprocess.call(sys.argv[1:])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (usage.ru_utime + usage.ru_stime) / 60
    print(f"ci: CPU time of '{' '.join(sys.argv[1:])}' and everything it ran: {minutes:.1f} min", flush=True)
    sys.exit(code)


if __name__ == "__main__":
    main()
