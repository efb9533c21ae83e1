#!/usr/bin/env python3
"""Plot read access per corner, model against transistors"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
PORTS = (0, 1, 2)
COLOURS = {0: ("#4c72b0", "#9ab3dd"), 1: ("#dd8452", "#f2bf9b"), 2: ("#55a868", "#a8d5b2")}


def read_log(path):
    """Model and transistor access per port, worst of the two cycles."""
    model = {}
    transistors = {}
    pattern = r"port (\d) cycle \d model (\S+) ns transistors (\S+) ns"
    for port, model_ns, path_ns in re.findall(pattern, path.read_text()):
        port = int(port)
        model[port] = max(model.get(port, 0.0), float(model_ns))
        transistors[port] = max(transistors.get(port, 0.0), float(path_ns))
    if tuple(sorted(model)) != PORTS:
        sys.exit(f"{path}: no model bench comparison for every port")
    return model, transistors


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_access.py OUT.png RUN_FOLDER...")
    results = {}
    for folder in map(Path, sys.argv[2:]):
        for corner in CORNERS:
            log = folder / "spec" / "model" / corner / "command.log"
            if log.exists():
                results[corner] = read_log(log)
    missing = [corner for corner in CORNERS if corner not in results]
    if missing:
        sys.exit("no model bench run for " + ", ".join(missing))

    # Draw six bars per corner
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    bars = [(port, kind, COLOURS[port][k]) for port in PORTS
            for k, kind in enumerate(("transistors", "model"))]
    width = 0.8 / len(bars)
    for index, (port, kind, colour) in enumerate(bars):
        values = [results[corner][0 if kind == "model" else 1][port] for corner in CORNERS]
        positions = [position + (index - (len(bars) - 1) / 2) * width
                     for position in range(len(CORNERS))]
        axes.bar(positions, values, width, color=colour, label=f"port {port} {kind}")
    axes.axhline(3.0, color="black", linewidth=0.8, linestyle="--")
    axes.text(len(CORNERS) - 0.5, 2.9, "limit 3.0 ns", ha="right", va="top", fontsize=8)
    axes.set_xticks(range(len(CORNERS)))
    axes.set_xticklabels(CORNERS)
    axes.set_ylabel("clk to dout at 50% (ns)")
    axes.set_ylim(0, 3.2)
    axes.legend(fontsize=7, ncol=3, loc="upper left")
    figure.tight_layout()
    figure.savefig(sys.argv[1])
    print(f"wrote {sys.argv[1]}")


if __name__ == "__main__":
    main()
