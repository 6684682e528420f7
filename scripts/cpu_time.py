# ==============================================================================
# cpu_time.py      run a command and log its CPU minutes
# ==============================================================================

import resource
import subprocess
import sys
from pathlib import Path

LOG = Path("build/cpu_minutes.txt")


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    if len(sys.argv) < 2:
        print("usage: cpu_time.py COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2
    if sys.argv[1] == "--sum":
        if not LOG.is_file():
            print(f"cpu_time: {LOG} is missing, so no CPU time was logged", file=sys.stderr)
            return 1
        total = 0.0
        for line in LOG.read_text().splitlines():
            minutes, _, command = line.partition(" ")
            total += float(minutes)
            print(f"  {float(minutes):8.1f} CPU-minutes  {command}")
        print(f"  {total:8.1f} CPU-minutes in all")
        return 0

    status = subprocess.call(sys.argv[1:])
    minutes = children_seconds() / 60
    LOG.parent.mkdir(parents=True, exist_ok=True)
    with LOG.open("a") as handle:
        handle.write(f"{minutes:.2f} {' '.join(sys.argv[1:])}\n")
    print(f"cpu_time: {minutes:.1f} CPU-minutes for {' '.join(sys.argv[1:])}")
    return status


if __name__ == "__main__":
    sys.exit(main())
