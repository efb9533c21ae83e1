#!/usr/bin/env python3
"""rf16x16 model bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
MODEL = ROOT / "model"

BENCH = "model bench"
READ_PORTS = (0, 1, 2)
ACCESS_CYCLES = (1, 2)
WRONG_READ_ERROR = 100.0


def fail(message):
    print(f"{BENCH}: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("not run by signoff, missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def write_deck(source, env, name, params=None):
    """Copy a plain deck into the run folder with the corner's models and cells.

    params are set in a last .param line, which wins over the deck's defaults.
    """
    text = source if isinstance(source, str) else source.read_text()
    lines = text.splitlines()
    body = [re.sub(r"^\.include\s+((cells|model)/\S+)", lambda m: f".include {ROOT / m.group(1)}", line)
            for line in lines[1:]]
    if params:
        end = max(k for k, line in enumerate(body) if line.strip().lower() == ".end")
        body.insert(end, ".param " + " ".join(f"{key}={value:.4f}n" for key, value in params.items()))
    deck = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"] + body
    path = Path(env["SIGNOFF_DIR"]) / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def run_spice(deck):
    log = deck.with_suffix(".log")
    print(f"{BENCH}: ngspice {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        fail(f"ngspice {deck.name} exited with {result.returncode}, see {log}")
    return result.stdout


def tag_pairs(text, tag):
    """Every name=value pair on lines that start with tag, as printed."""
    values = {}
    for line in text.splitlines():
        if line.startswith(tag + " "):
            for key, value in re.findall(r"(\w+)=(\S+)", line):
                values[key] = value
    return values


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def tagged_values(text, tag, names, extra=(), scale=1e9):
    """Read name=value pairs from lines that start with tag, times in ns by default.

    Every one of names must be there. The extra names are printed for the reader and may be
    missing, as a 10 to 90% edge is when a slow wordline falls before it reaches 90%.
    """
    values = tag_pairs(text, tag)
    result = {}
    for name in list(names) + list(extra):
        if name not in values:
            if name in extra:
                continue
            fail(f"{tag}: {name} missing from the simulation output")
        value = number(values[name])
        if value is None:
            if name in extra:
                continue
            fail(f"{tag}: {name} is not a number ({values[name]})")
        result[name] = value * scale
    return result


def lenient_values(text, time_tag, level_tag=None):
    """Times in ns and levels as printed, with None for a measure that failed."""
    times = {key: number(value) for key, value in tag_pairs(text, time_tag).items()}
    result = {key: None if value is None else value * 1e9 for key, value in times.items()}
    if level_tag:
        result.update({key: number(value) for key, value in tag_pairs(text, level_tag).items()})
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
    """Row and column delays of every read port at the corner."""
    row = run_spice(write_deck(MODEL / "char_row.sp", env, "char_row"))
    names = [f"{key}{p}" for p in READ_PORTS
             for key in ("t_win", "t_row", "t_close", "t_rowoff")]
    row = tagged_values(row, "row_ns", names, [f"t_slew{p}" for p in READ_PORTS])
    column = run_spice(write_deck(MODEL / "char_column.sp", env, "char_column"))
    names = [f"{key}{p}" for p in READ_PORTS for key in ("t_col", "pw", "t_rec")]
    column = tagged_values(column, "column_ns", names, ["t_rwlslew"])
    return row, column


def access_timing(row, column):
    """Compose each port's access from its row and column, and the pulse from every column."""
    delays = {f"RF_T_ACCESS{p}": row[f"t_row{p}"] + column[f"t_col{p}"] for p in READ_PORTS}
    delays["RF_T_PULSE"] = sum(column[f"pw{p}"] for p in READ_PORTS) / len(READ_PORTS)
    return delays


def write_timing(folder, delays):
    text = "".join(f"`define {name} {value:.4f}\n" for name, value in delays.items())
    (Path(folder) / "timing.svh").write_text(text)


def model_access(text):
    """Access times that the model's bench printed, per port and cycle; each one must be there."""
    access = {}
    for port, cycle, value in re.findall(r"model_access_ns port=(\d) cycle=(\d) value=(\S+)", text):
        key = (int(port), int(cycle))
        if key in access:
            fail(f"the model's access bench printed port {port} cycle {cycle} twice")
        access[key] = number(value)
        if access[key] is None:
            fail(f"the model's access bench printed port {port} cycle {cycle} as {value}")
    wanted = {(p, c) for p in READ_PORTS for c in ACCESS_CYCLES}
    if set(access) != wanted:
        missing = ", ".join(f"port {p} cycle {c}" for p, c in sorted(wanted - set(access)))
        fail(f"the model's access bench printed {len(access)} of {len(wanted)} access times"
             + (f", missing {missing}" if missing else ""))
    return access


def run_model(env, delays):
    folder = Path(env["SIGNOFF_DIR"])
    write_timing(folder, delays)
    binary = folder / "access_tb.vvp"
    print(f"{BENCH}: iverilog access_tb", flush=True)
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
    return model_access(sim.stdout)


def path_access(log):
    """Access times of the transistor read path, per port and cycle.

    access.sp reads word 15 twice and prints each cycle's ports in order, port 0 first.
    """
    errors = printed_values(log, "errors")
    if len(errors) != 1:
        fail(f"the transistor read path printed {errors} as its count of wrong bits")
    times = printed_values(log, "t_access_ns")
    count = len(READ_PORTS) * len(ACCESS_CYCLES)
    if len(times) != count:
        fail(f"the transistor read path printed {len(times)} of {count} access times")
    keys = [(p, c) for c in ACCESS_CYCLES for p in READ_PORTS]
    return dict(zip(keys, times)), errors[0]


def transistor_path(env):
    return path_access(run_spice(write_deck(ROOT / "benches" / "access.sp", env, "access")))


def access_errors(model, path, wrong=0):
    """Error of the model's access against the transistors, in %, per port and cycle.

    A transistor read path that read wrong data disagrees with the model, which reads every bit
    right, so each read then counts as an error of WRONG_READ_ERROR and the row fails.
    """
    if wrong:
        return {key: WRONG_READ_ERROR for key in sorted(path)}
    return {key: 100.0 * abs(model[key] - path[key]) / path[key] for key in sorted(path)}


def main():
    env = environment()
    row, column = characterise(env)
    delays = access_timing(row, column)
    for name, value in {**row, **column}.items():
        print(f"{BENCH}: block {name} {value:.4f} ns")
    for name, value in delays.items():
        print(f"{BENCH}: model {name} {value:.4f} ns")

    path, wrong = transistor_path(env)
    for (port, cycle), value in sorted(path.items()):
        print(f"{BENCH}: transistors port {port} cycle {cycle} {value:.4f} ns")
    if wrong:
        print(f"{BENCH}: the transistor read path read {wrong:g} wrong bits, so every read counts "
              f"as a {WRONG_READ_ERROR:g}% error")
    model = run_model(env, delays)

    # Compare read by read, then print the figure once per read
    errors = access_errors(model, path, wrong)
    for (port, cycle), error in errors.items():
        print(f"{BENCH}: port {port} cycle {cycle} model {model[(port, cycle)]:.4f} ns "
              f"transistors {path[(port, cycle)]:.4f} ns, {error:.3f}%")
        print(f"access_err_pct = {error:.3f}")


if __name__ == "__main__":
    main()
