"""ngspice CPU time of a signoff run, from the benches' own logs"""

import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^ngspice_cpu_s = (\S+)\s*$", re.M)
# one run's own CPU time, printed by ketzo.spice
DECK = re.compile(r"^deck (\S+): ngspice CPU (\S+) s\s*$", re.M)
CORNERS = ("tt", "ss", "ff")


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


def deck_times(folder):
    """{(bench, deck family, corner): [runs, seconds]} from the runs' own lines in every bench log.

    A bench log lies at BENCH/CORNER/command.log, a mismatch sample's corner ends in _sample_N, and
    a deck's family is its name with every number as #, so that band 4 at 1000 mV and band 5 at
    800 mV are one family.
    """
    logs = sorted(Path(folder).rglob("command.log"))
    if not logs:
        raise ValueError(f"no bench logs under {folder}")
    found = {}
    for log in logs:
        corner = re.sub(r"_sample_\d+$", "", log.parent.name)
        for name, seconds in DECK.findall(log.read_text(errors="replace")):
            key = (log.parent.parent.name, re.sub(r"\d+", "#", name), corner)
            entry = found.setdefault(key, [0, 0.0])
            entry[0] += 1
            entry[1] += float(seconds)
    return found


def deck_table(found):
    """Markdown table of ngspice CPU minutes by bench and deck family, a column a corner, largest first."""
    corners = sorted({corner for _, _, corner in found}, key=lambda c: (CORNERS.index(c) if c in CORNERS else 9, c))
    rows = {}
    for (bench, deck, corner), (runs, seconds) in found.items():
        rows.setdefault((bench, deck), {})[corner] = (runs, seconds)
    lines = ["| Bench | Deck | " + " | ".join(f"{corner} runs | {corner} CPU (min)" for corner in corners) + " |",
             "|---|---|" + "---|---|" * len(corners)]
    for (bench, deck), cells in sorted(rows.items(), key=lambda item: -sum(s for _, s in item[1].values())):
        values = [cells.get(corner, (0, 0.0)) for corner in corners]
        lines.append(f"| {bench} | {deck} | " + " | ".join(f"{runs} | {seconds / 60:.2f}" for runs, seconds in values) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="signoff's output folder, for example build/signoff")
    parser.add_argument("--decks", action="store_true", help="also print the CPU by bench, deck and corner")
    args = parser.parse_args(argv)
    try:
        minutes, counted, silent = summary(args.folder)
    except ValueError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print(f"ngspice CPU of {counted} bench runs: {minutes:.1f} minutes")
    for log in silent:
        print(f"  no CPU time printed: {log}")
    if args.decks:
        try:
            print(deck_table(deck_times(args.folder)))
        except ValueError as error:
            print(f"cputime: {error}", file=sys.stderr)
            return 1
    return 1 if silent else 0


if __name__ == "__main__":
    sys.exit(main())
