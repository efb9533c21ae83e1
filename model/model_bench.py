#!/usr/bin/env python3
"""rf16x16 model bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
MODEL = ROOT / "model"
sys.path.insert(0, str(MODEL))
import periods  # noqa: E402

# consecutive reads of a 1
CYCLE_READS = 5
CYCLE_SPAN = 3.0
CYCLE_DEPTH = 6
PULSE_MIN = 0.5
PULSE_MAX = 1.4
DOUT_ONE = 0.8
RBL_RECOVERED = 0.9

# two writes of one port
WRITE_DEPTH = 5
WRITE_TOLERANCE = 0.02
WORDLINE_HIGH = 0.95


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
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
    print(f"model bench: ngspice {deck.name}", flush=True)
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
    row = run_spice(write_deck(MODEL / "char_row.sp", env, "char_row"))
    row = tagged_values(row, "row_ns", ["t_row0", "t_row1", "t_close0", "t_close1", "t_win0",
                                        "t_win1", "t_rowoff0", "t_rowoff1"],
                        ["t_slew0", "t_slew1"])
    column = run_spice(write_deck(MODEL / "char_column.sp", env, "char_column"))
    column = tagged_values(column, "column_ns", ["t_col0", "t_col1", "pw0", "pw1", "t_rec0",
                                                 "t_rec1"], ["t_rwlslew"])
    return row, column


def cycle_check(values, port, period):
    """Reasons why consecutive reads of a 1 on one port fail, empty when every read is good.

    Each read must give its own pulse, which rises before the next edge, lies within the
    pulse limits and reaches the level of a 1, and its bitline must be back at the next edge.
    """
    reasons = []
    for k in range(CYCLE_READS):
        name = f"{port}_{k}"
        edge, rise, fall = (values.get(f"{key}{name}") for key in ("e", "r", "f"))
        peak, rbl = values.get(f"peak{name}"), values.get(f"rbl{name}")
        if None in (edge, rise, fall, peak, rbl):
            reasons.append(f"read {k} not measured")
            continue
        if not 0 < rise - edge < period:
            reasons.append(f"read {k} gave no pulse of its own")
            continue
        width = fall - rise
        if not PULSE_MIN <= width <= PULSE_MAX:
            reasons.append(f"read {k} pulse {width:.3f} ns")
        if peak < DOUT_ONE:
            reasons.append(f"read {k} pulse peaks at {100 * peak:.0f}%")
        if rbl < RBL_RECOVERED:
            reasons.append(f"read {k} bitline at {100 * rbl:.1f}% at the next edge")
    return reasons


def write_check(values, port):
    """Reasons why a port's second write, one period after the first, differs from the first.

    The second window must close as long after its edge as the first, port 1's go1 must come as
    late, which keeps the collision margin, and the wordline must rise as high.
    """
    names = [f"{key}_{port}" for key in ("a1", "c1", "a2", "c2")]
    if port == 1:
        names += ["g1_1", "g2_1"]
    names += [f"peak1_{port}", f"peak2_{port}"]
    if any(values.get(name) is None for name in names):
        return ["second write not measured"]
    first, second = values[f"a1_{port}"], values[f"a2_{port}"]
    reasons = []
    pairs = [("window closed", "c")] + ([("go1 rose", "g")] if port == 1 else [])
    for what, key in pairs:
        delay1 = values[f"{key}1_{port}"] - first
        delay2 = values[f"{key}2_{port}"] - second
        if abs(delay2 - delay1) > WRITE_TOLERANCE * delay1:
            reasons.append(f"{what} {delay2:.3f} ns after we, first write {delay1:.3f} ns")
    peak1, peak2 = values[f"peak1_{port}"], values[f"peak2_{port}"]
    if peak2 < WORDLINE_HIGH * peak1:
        reasons.append(f"wordline peaks at {100 * peak2:.0f}%, first write {100 * peak1:.0f}%")
    return reasons


def bisect(name, low, high, depth, trial, reasons=None):
    """Shortest passing period per port by bisection of fixed depth.

    low and high map each port to its bracket. high must pass, and low is the floor that the
    period may not go below. trial runs one simulation for a period per port and returns the
    reasons for failure per port, and reasons may hold those of a run at high made before.
    Returns the period per port and its resolution.
    """
    low, high = dict(low), dict(high)
    if reasons is None:
        reasons = trial(high)
    for port, why in reasons.items():
        if why:
            fail(f"{name}: the top of the search, {high[port]:.4f} ns on port {port}, fails: "
                 + "; ".join(why))
    for step in range(depth):
        middle = {port: 0.5 * (low[port] + high[port]) for port in high}
        reasons = trial(middle)
        for port, why in reasons.items():
            if why:
                low[port] = middle[port]
            else:
                high[port] = middle[port]
    return high, {port: high[port] - low[port] for port in high}


def cycle_search(env, row, column):
    """Shortest read period of each port from consecutive reads of a 1 on the column block."""
    floor = {p: row[f"t_close{p}"] + column[f"t_rec{p}"] for p in (0, 1)}
    timing_params = {}
    for p in (0, 1):
        for key in ("win", "row", "rowoff", "close"):
            timing_params[f"t{key}{p}"] = row[f"t_{key}{p}"]
    runs = []

    def trial(periods):
        runs.append(periods)
        params = dict(timing_params, **{f"tper{p}": periods[p] for p in periods})
        text = run_spice(write_deck(MODEL / "char_cycle.sp", env, f"char_cycle{len(runs)}", params))
        values = lenient_values(text, "cycle_s", "cycle_v")
        reasons = {p: cycle_check(values, p, periods[p]) for p in periods}
        for p in periods:
            verdict = "; ".join(reasons[p]) or "good"
            print(f"model bench: cycle search port {p} period {periods[p]:.4f} ns: {verdict}",
                  flush=True)
        return reasons

    high = {p: floor[p] + CYCLE_SPAN for p in (0, 1)}
    return floor, bisect("cycle search", floor, high, CYCLE_DEPTH, trial)


def write_search(env, row):
    """Write delays and shortest write period of each port from two writes through rf_wrctl."""
    top = 2 * max(row["t_close0"], row["t_close1"]) + 1.0
    runs = []
    first = {}

    def trial(periods):
        runs.append(periods)
        params = {f"tper{p}": periods[p] for p in periods}
        text = run_spice(write_deck(MODEL / "char_write.sp", env, f"char_write{len(runs)}", params))
        values = lenient_values(text, "write_s", "write_v")
        if not first:
            first.update(tagged_values(text, "write_s", ["a1_0", "w1_0", "c1_0", "a1_1", "w1_1",
                                                         "c1_1", "g1_1"],
                                       ["l1_0", "f1_0", "r1_0", "l1_1", "f1_1", "r1_1"]))
        reasons = {p: write_check(values, p) for p in periods}
        for p in periods:
            verdict = "; ".join(reasons[p]) or "good"
            print(f"model bench: write search port {p} period {periods[p]:.4f} ns: {verdict}",
                  flush=True)
        return reasons

    # The first run, at the top of the search, also gives the delays of a single write
    reasons = trial({0: top, 1: top})
    write = {}
    for p in (0, 1):
        start = first[f"a1_{p}"]
        write[f"t_wwin{p}"] = first[f"w1_{p}"] - start
        write[f"t_wclose{p}"] = first[f"c1_{p}"] - start
        for name, key in (("t_wwl", "l1"), ("t_wwloff", "f1"), ("t_rearm", "r1")):
            if f"{key}_{p}" in first:
                write[f"{name}{p}"] = first[f"{key}_{p}"] - start
    write["t_go1"] = first["g1_1"] - first["a1_1"]
    low = {p: write[f"t_wclose{p}"] for p in (0, 1)}
    return write, bisect("write search", low, {0: top, 1: top}, WRITE_DEPTH, trial, reasons)


def round_up(value):
    """Round a period up to the 0.1 ps that the timing file keeps."""
    return math.ceil(round(value * 1e4, 6)) / 1e4


def timing(row, column, write=None, cycle=None, wperiod=None):
    """Compose the model's delays from the blocks."""
    delays = {
        "RF_T_ACCESS0": row["t_row0"] + column["t_col0"],
        "RF_T_ACCESS1": row["t_row1"] + column["t_col1"],
        "RF_T_PULSE": 0.5 * (column["pw0"] + column["pw1"]),
        "RF_T_CYCLE": max(row["t_close0"] + column["t_rec0"], row["t_close1"] + column["t_rec1"]),
    }
    if cycle is not None:
        delays["RF_T_CYCLE"] = round_up(max(delays["RF_T_CYCLE"], cycle[0], cycle[1]))
    if write is not None:
        delays["RF_T_WRITE0"] = write["t_wclose0"]
        delays["RF_T_WRITE1"] = write["t_wclose1"]
    if wperiod is not None:
        delays["RF_T_WPERIOD0"] = round_up(max(write["t_wclose0"], wperiod[0]))
        delays["RF_T_WPERIOD1"] = round_up(max(write["t_wclose1"], wperiod[1]))
    return delays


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


def period_path(env, delays):
    """Reads of a 1 at the model's shortest read period and port 1 writes at its shortest write period."""
    text = periods.deck(delays["RF_T_CYCLE"], delays["RF_T_WPERIOD1"])
    log = run_spice(write_deck(text, env, "periods"))
    errors = printed_values(log, "period_errors")
    if len(errors) != 1:
        fail(f"the period deck printed {len(errors)} error counts, expected 1")
    return errors[0]


def main():
    env = environment()
    row, column = characterise(env)
    write, (wperiod, wresolution) = write_search(env, row)
    floor, (cycle, cresolution) = cycle_search(env, row, column)
    delays = timing(row, column, write, cycle, wperiod)
    for name, value in {**row, **column, **write}.items():
        print(f"model bench: block {name} {value:.4f} ns")
    for p in (0, 1):
        print(f"model bench: read port {p} window close plus recovery {floor[p]:.4f} ns, "
              f"shortest period {cycle[p]:.4f} ns, search resolution {cresolution[p]:.4f} ns")
        print(f"model bench: write port {p} window close {write[f't_wclose{p}']:.4f} ns, "
              f"shortest period {wperiod[p]:.4f} ns, search resolution {wresolution[p]:.4f} ns")
    for name, value in delays.items():
        print(f"model bench: model {name} {value:.4f} ns")

    path = transistor_path(env)
    for (port, cycle_number), value in sorted(path.items()):
        print(f"model bench: transistors port {port} cycle {cycle_number} {value:.4f} ns")
    errors = period_path(env, delays)
    print(f"model bench: reads at {delays['RF_T_CYCLE']:.4f} ns and port 1 writes at "
          f"{delays['RF_T_WPERIOD1']:.4f} ns on transistors, {errors:g} wrong bits")
    model = run_model(env, delays)

    # Compare read by read, then print the figure once per read
    for key in sorted(path):
        port, cycle_number = key
        error = 100.0 * abs(model[key] - path[key]) / path[key]
        print(f"model bench: port {port} cycle {cycle_number} model {model[key]:.4f} ns "
              f"transistors {path[key]:.4f} ns")
        print(f"access_err_pct = {error:.3f}")
    print(f"period_errors = {errors:g}")


if __name__ == "__main__":
    main()
