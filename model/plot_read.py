#!/usr/bin/env python3
"""Plot one read of the column block at the typical corner"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NAMES = ("win0", "rwl0", "rbl0", "dout0")


def read_waves(path):
    """wrdata writes a time and a value column for each vector."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 2 * len(NAMES) for row in rows):
        sys.exit(f"{path}: expected {2 * len(NAMES)} columns on every line")
    time = [float(row[0]) * 1e9 for row in rows]
    return time, {name: [float(row[2 * index + 1]) for row in rows]
                  for index, name in enumerate(NAMES)}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_read.py OUT.png RUN_FOLDER")
    path = Path(sys.argv[2]) / "spec" / "model" / "tt" / "column_waves.txt"
    if not path.exists():
        sys.exit(f"{path} is missing; run the model bench at tt first")
    time, waves = read_waves(path)

    # Draw the window, wordline, bitline and data out of port 0
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for name, colour in zip(NAMES, ("#999999", "#4c72b0", "#dd8452", "#55a868")):
        axes.plot(time, waves[name], color=colour, label=name)
    axes.set_xlim(2.0, 7.5)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.legend(fontsize=8, loc="center right")
    figure.tight_layout()
    figure.savefig(sys.argv[1])
    print(f"wrote {sys.argv[1]}")


if __name__ == "__main__":
    main()
