#!/usr/bin/env python3
# Simulation time of a sign-off run, per bench

import argparse
import collections
import pathlib
import sys


def runs(root):
    """Yield (group, seconds) for every ngspice deck under root that has its log beside it.

    A deck is written as its run starts and its log last as the run ends, and every run is
    one thread, so the gap is the run's time on one core.
    """
    for log in sorted(root.rglob("*.log")):
        deck = log.with_suffix(".sp")
        if not deck.exists():
            continue
        parts = log.relative_to(root).parts
        if "faults" in parts:
            group = "fault " + parts[parts.index("faults") + 1]
        elif "spec" in parts:
            group = parts[parts.index("spec") + 1]
        else:
            continue
        yield group, max(0.0, log.stat().st_mtime - deck.stat().st_mtime)


def table(roots):
    totals = collections.OrderedDict()
    for root in roots:
        if not root.is_dir():
            sys.exit(f"cost: no run folder {root}")
        found = False
        for group, seconds in runs(root):
            found = True
            count, total = totals.get((root.name, group), (0, 0.0))
            totals[(root.name, group)] = (count + 1, total + seconds)
        if not found:
            sys.exit(f"cost: no simulation under {root}")
    lines = ["| configuration | bench | runs | seconds |", "|---|---|---|---|"]
    for (config, group), (count, seconds) in sorted(totals.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {config} | {group} | {count} | {seconds:,.0f} |")
    runs_all = sum(count for count, _ in totals.values())
    seconds_all = sum(seconds for _, seconds in totals.values())
    lines.append(f"| all | | {runs_all} | {seconds_all:,.0f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="simulation time of sign-off runs, per bench")
    parser.add_argument("roots", nargs="+", help="run folders such as build/signoff/regfile")
    args = parser.parse_args()
    print(table([pathlib.Path(root) for root in args.roots]))


if __name__ == "__main__":
    main()
