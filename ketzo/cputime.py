"""ngspice CPU time of a signoff run, from the benches' own logs"""

import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^ngspice_cpu_s = (\S+)\s*$", re.M)


def bench_times(folder):
    """{log path: seconds} for every bench log under folder that printed its ngspice CPU time."""
    found = {}
    for log in sorted(Path(folder).rglob("command.log")):
        values = LINE.findall(log.read_text(errors="replace"))
        if values:
            found[log] = float(values[-1])
    return found


def summary(folder):
    """The total in minutes, and the logs that printed no time, which make the total a lower bound."""
    logs = sorted(Path(folder).rglob("command.log"))
    if not logs:
        raise ValueError(f"no bench logs under {folder}")
    times = bench_times(folder)
    silent = [log for log in logs if log not in times]
    return sum(times.values()) / 60, len(times), silent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="signoff's output folder, for example build/signoff")
    args = parser.parse_args(argv)
    try:
        minutes, counted, silent = summary(args.folder)
    except ValueError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print(f"ngspice CPU of {counted} bench runs: {minutes:.1f} minutes")
    for log in silent:
        print(f"  no CPU time printed: {log}")
    return 1 if silent else 0


if __name__ == "__main__":
    sys.exit(main())
