#!/usr/bin/env python3
"""rf16x16 model bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
MODEL = ROOT / "model"


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("not run by signoff, missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def write_deck(source, env, name):
    """Copy a plain deck into the run folder with the corner's models and cells."""
    lines = source.read_text().splitlines()
    body = [re.sub(r"^\.include\s+(cells/\S+)", lambda m: f".include {ROOT / m.group(1)}", line)
            for line in lines[1:]]
    deck = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"] + body
    path = Path(env["SIGNOFF_DIR"]) / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def run_spice(deck):
    log = deck.with_suffix(".log")
    print(f"model bench: ngspice {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        fail(f"ngspice {deck.name} exited with {result.returncode}, see {log}")
    return result.stdout


def tagged_values(text, tag, names, extra=()):
    """Read name=value pairs from lines that start with tag.

    Every one of names must be there. The extra names are printed for the reader and may be
    missing, as a 10 to 90% edge is when a slow wordline falls before it reaches 90%.
    """
    values = {}
    for line in text.splitlines():
        if line.startswith(tag + " "):
            for key, value in re.findall(r"(\w+)=(\S+)", line):
                values[key] = value
    result = {}
    for name in list(names) + list(extra):
        if name not in values:
            if name in extra:
                continue
            fail(f"{tag}: {name} missing from the simulation output")
        try:
            result[name] = float(values[name]) * 1e9
        except ValueError:
            if name in extra:
                continue
            fail(f"{tag}: {name} is not a number ({values[name]})")
    return result


def printed_values(text, name):
    """Read every 'name = number' line that an ngspice print wrote."""
    values = []
    for line in text.splitlines():
        match = re.match(rf"^{name}\s*=\s*(\S+)\s*$", line.strip())
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                fail(f"{name} is not a number ({match.group(1)})")
    return values


def characterise(env):
    row = run_spice(write_deck(MODEL / "char_row.sp", env, "char_row"))
    row = tagged_values(row, "row_ns", ["t_row0", "t_row1", "t_close0", "t_close1"],
                        ["t_win0", "t_win1", "t_rowoff0", "t_rowoff1", "t_slew0", "t_slew1"])
    column = run_spice(write_deck(MODEL / "char_column.sp", env, "char_column"))
    column = tagged_values(column, "column_ns", ["t_col0", "t_col1", "pw0", "pw1", "t_rec0",
                                                 "t_rec1"], ["t_rwlslew"])
    return row, column


def timing(row, column):
    """Compose the model's delays from the two blocks."""
    return {
        "RF_T_ACCESS0": row["t_row0"] + column["t_col0"],
        "RF_T_ACCESS1": row["t_row1"] + column["t_col1"],
        "RF_T_PULSE": 0.5 * (column["pw0"] + column["pw1"]),
        "RF_T_CYCLE": max(row["t_close0"] + column["t_rec0"], row["t_close1"] + column["t_rec1"]),
        "RF_T_WRITE": max(row["t_close0"], row["t_close1"]),
    }


def run_model(env, delays):
    folder = Path(env["SIGNOFF_DIR"])
    header = "".join(f"`define {name} {value:.4f}\n" for name, value in delays.items())
    (folder / "timing.svh").write_text(header)
    binary = folder / "access_tb.vvp"
    print("model bench: iverilog access_tb", flush=True)
    compile_run = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary),
                                  str(MODEL / "access_tb.sv"), str(MODEL / "rf16x16.sv")],
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compile_run.returncode != 0:
        fail("iverilog failed:\n" + compile_run.stdout)
    sim = subprocess.run(["vvp", "-n", str(binary)], stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    (folder / "access_tb.log").write_text(sim.stdout)
    if sim.returncode != 0 or "FATAL" in sim.stdout.upper():
        fail("the model's access bench failed:\n" + sim.stdout)
    access = {}
    for port, cycle, value in re.findall(r"model_access_ns port=(\d) cycle=(\d) value=(\S+)", sim.stdout):
        access[(int(port), int(cycle))] = float(value)
    if len(access) != 4:
        fail("the model's access bench printed %d of 4 access times" % len(access))
    return access


def transistor_path(env):
    log = run_spice(write_deck(ROOT / "benches" / "access.sp", env, "access"))
    errors = printed_values(log, "errors")
    if errors != [0.0]:
        fail(f"the transistor read path read wrong data (errors {errors})")
    times = printed_values(log, "t_access_ns")
    if len(times) != 4:
        fail(f"the transistor read path printed {len(times)} of 4 access times")
    # access.sp prints cycle 1 port 0, cycle 1 port 1, cycle 2 port 0, cycle 2 port 1
    return {(0, 1): times[0], (1, 1): times[1], (0, 2): times[2], (1, 2): times[3]}


def main():
    env = environment()
    row, column = characterise(env)
    delays = timing(row, column)
    for name, value in {**row, **column}.items():
        print(f"model bench: block {name} {value:.4f} ns")
    for name, value in delays.items():
        print(f"model bench: model {name} {value:.4f} ns")

    path = transistor_path(env)
    for (port, cycle), value in sorted(path.items()):
        print(f"model bench: transistors port {port} cycle {cycle} {value:.4f} ns")
    model = run_model(env, delays)

    # Compare read by read, then print the figure once per read
    for key in sorted(path):
        port, cycle = key
        error = 100.0 * abs(model[key] - path[key]) / path[key]
        print(f"model bench: port {port} cycle {cycle} model {model[key]:.4f} ns "
              f"transistors {path[key]:.4f} ns")
        print(f"access_err_pct = {error:.3f}")


if __name__ == "__main__":
    main()
