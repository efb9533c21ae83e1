#!/usr/bin/env python3
# Bench writer for the scan word block

import argparse
import pathlib
import re
import sys
from dataclasses import dataclass

HERE = pathlib.Path(__file__).resolve().parent
SCHEDULE = HERE / "scanword.schedule"
DECK = HERE / "scanword.sp"

BITS = 16
STAGES = BITS + 1  # the word and the next word's bit 0
TIMING = ("sca_high", "scb_high", "gap", "edge", "lead")
CHECKS = ("so", "cells")

# scan clock rules, in ps
SHORTEST_HIGH = 1000
SHORTEST_GAP = 500
# presets open by 20 ps, and the first source edge must start after them
FIRST_EDGE = 100
SAMPLE_BEFORE = 50
# the delay trigger looks for scan clock B from inside the gap before it
TRIGGER_BEFORE = 100
# 50 ps steps read the so delay 10 ps late against 10 ps steps, for half the time
TMAX = "50p"

# loads in fF
GATE_PER_UM = 1.77  # two 1.15 fF access gates of 0.65 um
SCA_GATES = 2 * 0.84 * GATE_PER_UM
SCB_GATES = 2 * 0.65 * GATE_PER_UM
SI_GATE = 0.84 * GATE_PER_UM
SCA_WIRE = BITS * 1.57  # per cell as extracted from the drawn cell
SCB_WIRE = BITS * 1.94
GLOBAL_WIRE = BITS * 9.05 * 0.3  # down the array's side at the 9.05 um cell pitch, 0.3 fF/um
EDGE_WIRE = 30.0  # across the array
SO_LOAD = 20.0
OTHER_WORDS = 14

UNITS = {"f": 0.001, "p": 1, "n": 1000, "u": 1000000}


class ScheduleError(ValueError):
    pass


@dataclass
class Line:
    number: int
    sca: bool
    scb: bool
    si: int
    checks: tuple


@dataclass
class Schedule:
    timing: dict
    preset: int
    next: int
    lines: list

    # timing, all in ps

    @property
    def period(self):
        t = self.timing
        return t["sca_high"] + t["gap"] + t["scb_high"] + t["gap"]

    def start(self, index):
        """Rise of scan clock A in the slot of line index (from 0)."""
        return self.timing["lead"] + index * self.period

    def sca_edges(self, index):
        rise = self.start(index)
        return rise, rise + self.timing["sca_high"]

    def scb_edges(self, index):
        rise = self.start(index) + self.timing["sca_high"] + self.timing["gap"]
        return rise, rise + self.timing["scb_high"]

    def si_change(self, index):
        """si takes line index's value as the previous line's scan clock B rises."""
        return self.scb_edges(index - 1)[0] if index else 0

    def sample(self, index):
        return self.start(index + 1) - SAMPLE_BEFORE

    def stop(self):
        return self.start(len(self.lines))

    # expected states

    def states(self):
        """L1 and L2 of every stage after each line, stage 16 being the next word's bit 0."""
        l1 = [(self.preset >> bit) & 1 for bit in range(BITS)] + [self.next]
        l2 = list(l1)
        result = []
        for line in self.lines:
            if line.sca:
                l1 = [line.si] + l2[:BITS]
            if line.scb:
                l2 = list(l1)
            result.append((list(l1), list(l2)))
        return result

    def so_values(self):
        """so after each line, from the last cell of the word."""
        return [l2[BITS - 1] for _, l2 in self.states()]

    def so_changes(self):
        """Indices of the lines whose scan clock B moves so, with the new value."""
        before = (self.preset >> (BITS - 1)) & 1
        changes = []
        for index, value in enumerate(self.so_values()):
            if value != before:
                changes.append((index, value))
            before = value
        return changes


# schedule

def parse_time(text, where):
    match = re.fullmatch(r"(-?\d+(?:\.\d+)?)([fpnu])", text)
    if not match:
        raise ScheduleError(f"{where}: '{text}' is not a time such as 1n or 50p")
    value = float(match.group(1)) * UNITS[match.group(2)]
    if abs(value - round(value)) > 1e-6:
        raise ScheduleError(f"{where}: '{text}' is not a whole number of ps")
    return int(round(value))


def parse_flag(text, where):
    if text not in ("yes", "no"):
        raise ScheduleError(f"{where}: a clock is 'yes' or 'no', not '{text}'")
    return text == "yes"


def parse(text, name="schedule"):
    timing, settings, lines = {}, {}, []
    for number, raw in enumerate(text.splitlines(), 1):
        fields = raw.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{name}:{number}"
        key = fields[0]
        if key in TIMING or key in ("preset", "next"):
            if len(fields) != 2:
                raise ScheduleError(f"{where}: '{key}' takes one value")
            if key in timing or key in settings:
                raise ScheduleError(f"{where}: '{key}' is given twice")
            if key in TIMING:
                timing[key] = parse_time(fields[1], where)
            else:
                settings[key] = fields[1]
            continue
        if not key.isdigit():
            raise ScheduleError(f"{where}: unknown line '{raw.strip()}'")
        if len(fields) < 5:
            raise ScheduleError(f"{where}: a line is 'number sca scb si check', got '{raw.strip()}'")
        if int(key) != len(lines) + 1:
            raise ScheduleError(f"{where}: line {key} follows line {len(lines)}")
        if fields[3] not in ("0", "1"):
            raise ScheduleError(f"{where}: si is 0 or 1, not '{fields[3]}'")
        checks = () if fields[4:] == ["-"] else tuple(fields[4:])
        for check in checks:
            if check not in CHECKS or checks.count(check) > 1:
                raise ScheduleError(f"{where}: checks are 'so', 'cells' or '-', not '{' '.join(fields[4:])}'")
        lines.append(Line(int(key), parse_flag(fields[1], where), parse_flag(fields[2], where),
                          int(fields[3]), checks))

    missing = [key for key in TIMING + ("preset", "next") if key not in timing and key not in settings]
    if missing:
        raise ScheduleError(f"{name}: no {', '.join(missing)}")
    if not lines:
        raise ScheduleError(f"{name}: no lines")
    try:
        preset = int(settings["preset"], 0)
    except ValueError:
        raise ScheduleError(f"{name}: preset '{settings['preset']}' is not a number") from None
    if not 0 <= preset < 1 << BITS:
        raise ScheduleError(f"{name}: preset {settings['preset']} does not fit {BITS} bits")
    if settings["next"] not in ("0", "1"):
        raise ScheduleError(f"{name}: next is 0 or 1, not '{settings['next']}'")

    # hold every pulse to the scan clock rules
    if timing["gap"] <= 0:
        raise ScheduleError(f"{name}: scan clocks A and B overlap, gap of {timing['gap']} ps")
    if timing["gap"] < SHORTEST_GAP:
        raise ScheduleError(f"{name}: gap of {timing['gap']} ps between the scan clocks, "
                            f"at least {SHORTEST_GAP} ps required")
    for clock in ("sca_high", "scb_high"):
        if timing[clock] < SHORTEST_HIGH:
            raise ScheduleError(f"{name}: {clock} of {timing[clock]} ps, at least {SHORTEST_HIGH} ps required")
    if not 0 < timing["edge"] < SHORTEST_GAP:
        raise ScheduleError(f"{name}: edge of {timing['edge']} ps must be positive and shorter than the gap")
    if timing["lead"] - timing["edge"] // 2 < FIRST_EDGE:
        raise ScheduleError(f"{name}: lead of {timing['lead']} ps leaves the presets no time to open")
    return Schedule(timing, preset, int(settings["next"]), lines)


# deck

def ns(ps):
    whole, part = divmod(ps, 1000)
    return f"{whole}.{part:03d}".rstrip("0").rstrip(".") + "n"


def fF(value):
    return f"{value:.1f}f"


def pwl(events, edge):
    """PWL text of a bench source driving a kit inverter, so it carries the complement."""
    level = {0: "{vdd}", 1: "0"}
    current = events[0][1] if events and events[0][0] == 0 else 0
    points = [f"0 {level[current]}"]
    for time, bit in events:
        if bit == current:
            continue
        points.append(f"{ns(time - edge // 2)} {level[current]} {ns(time + edge - edge // 2)} {level[bit]}")
        current = bit
    return points


def source(pin, points):
    lines = [f"xdrv_{pin} src_{pin} 0 0 vbench vbench {pin} sky130_fd_sc_hd__inv_2",
             f"vsrc_{pin} src_{pin} 0 pwl({points[0]}"]
    lines += [f"+ {point}" for point in points[1:]]
    lines[-1] += ")"
    return lines


def cell(name, sca, scb, si, sib, so, sob):
    return f"{name} 0 0 0 0 0 {sca} {scb} {si} {sib} {so} {sob} vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell"


def stage_nets(stage):
    """Instance and L2 nets of a stage, the next word's bit 0 being stage 16."""
    if stage == BITS:
        return "xnext", "so_next", "sob_next", "next"
    return f"xbit{stage}", f"so{stage}", f"sob{stage}", str(stage)


class Deck:
    def __init__(self, schedule):
        self.schedule = schedule
        self.terms = 0

    def count(self, condition):
        """One more term of the error tally. Each sum is a new vector, so a missing measure
        leaves every later sum undefined and no errors figure is printed."""
        self.terms += 1
        return f"let wrong{self.terms} = wrong{self.terms - 1} + ({condition})"

    def netlist(self):
        lines = ["* supplies", "vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", ""]

        lines += ["* pin buffers, so loaded by 20 fF and a kit inverter",
                  f"xpin sca scb si so{BITS - 1} sca_g scb_g si0 sib0 so vdd 0 rf_scpin",
                  f"cload_so so 0 {fF(SO_LOAD)}",
                  "xload_so so 0 0 vbench vbench so_load sky130_fd_sc_hd__inv_2",
                  "",
                  "* global scan clock lines down the array's side",
                  f"cwire_sca_g sca_g 0 {fF(GLOBAL_WIRE)}",
                  f"cwire_scb_g scb_g 0 {fF(GLOBAL_WIRE)}",
                  ""]

        lines += ["* word under test with the wire of its scan clock lines",
                  "xdrv_word sca_g scb_g sca_w scb_w vdd 0 rf_scdrv",
                  f"cwire_sca_w sca_w 0 {fF(SCA_WIRE)}",
                  f"cwire_scb_w scb_w 0 {fF(SCB_WIRE)}"]
        si, sib = "si0", "sib0"
        for bit in range(BITS):
            lines.append(cell(f"xbit{bit}", "sca_w", "scb_w", si, sib, f"so{bit}", f"sob{bit}"))
            si, sib = f"so{bit}", f"sob{bit}"
        lines.append("")

        lines += ["* step to the next word across the array, its bit 0 real",
                  f"xedge so{BITS - 1} sob{BITS - 1} si_next sib_next vdd 0 rf_scedge",
                  f"cwire_si_next si_next 0 {fF(EDGE_WIRE)}",
                  f"cwire_sib_next sib_next 0 {fF(EDGE_WIRE)}",
                  "xdrv_next sca_g scb_g sca_next scb_next vdd 0 rf_scdrv",
                  cell("xnext", "sca_next", "scb_next", "si_next", "sib_next", "so_next", "sob_next"),
                  "* the other 15 cells of the next word as gates and wire, its bit 1 as gates",
                  f"cload_sca_next sca_next 0 {fF((BITS - 1) * SCA_GATES + SCA_WIRE)}",
                  f"cload_scb_next scb_next 0 {fF((BITS - 1) * SCB_GATES + SCB_WIRE)}",
                  f"cload_so_next so_next 0 {fF(SI_GATE)}",
                  f"cload_sob_next sob_next 0 {fF(SI_GATE)}",
                  ""]

        lines.append(f"* drivers of the other {OTHER_WORDS} words, each line as 16 cells of gates and wire")
        for word in range(OTHER_WORDS):
            lines += [f"xdrv_other{word} sca_g scb_g sca_other{word} scb_other{word} vdd 0 rf_scdrv",
                      f"cload_sca_other{word} sca_other{word} 0 {fF(BITS * SCA_GATES + SCA_WIRE)}",
                      f"cload_scb_other{word} scb_other{word} 0 {fF(BITS * SCB_GATES + SCB_WIRE)}"]
        lines.append("")
        return lines

    def stimulus(self):
        schedule, edge = self.schedule, self.schedule.timing["edge"]
        sca, scb, si = [], [], [(0, schedule.lines[0].si)]
        for index, line in enumerate(schedule.lines):
            if line.sca:
                rise, fall = schedule.sca_edges(index)
                sca += [(rise, 1), (fall, 0)]
            if line.scb:
                rise, fall = schedule.scb_edges(index)
                scb += [(rise, 1), (fall, 0)]
            if index:
                si.append((schedule.si_change(index), line.si))
        lines = ["* scan pins through kit inverters, the sources carry the complement"]
        for pin, events in (("sca", sca), ("scb", scb), ("si", si)):
            lines += source(pin, pwl(events, edge))
        lines.append("")
        return lines

    def presets(self):
        l1 = [(self.schedule.preset >> bit) & 1 for bit in range(BITS)] + [self.schedule.next]
        lines = ["* start L1 and L2 of every stage from the preset by a switch to a rail",
                 "* The switches are closed through the operating point and open from 10 ps.",
                 "vpreset preset 0 pwl(0 1 10p 1 20p 0)",
                 ".model rf_preset sw vt=0.5 vh=0 ron=1k roff=1e12"]
        for stage in range(STAGES):
            instance, so, _, _ = stage_nets(stage)
            rail = "vdd" if l1[stage] else "0"
            lines.append(f"spreset_l1_{stage} {instance}.q {rail} preset 0 rf_preset")
            lines.append(f"spreset_l2_{stage} {so} {rail} preset 0 rf_preset")
        lines.append("")
        return lines

    def saves(self):
        nodes = ["sca", "scb", "si", "so", "sca_w", "scb_w", "si_next", "sib_next"]
        for stage in range(STAGES):
            instance, so, sob, _ = stage_nets(stage)
            nodes += [f"{instance}.q", f"{instance}.qb", so, sob]
        return nodes

    def checks(self):
        schedule = self.schedule
        states = schedule.states()
        lines = ["* levels", "let vone = 0.8*$&vsup", "let vzero = 0.2*$&vsup", "",
                 "* one measure per checked bit", "let wrong0 = 0"]
        for index, line in enumerate(schedule.lines):
            if not line.checks:
                continue
            l1, l2 = states[index]
            at = ns(schedule.sample(index))
            lines.append(f"* after line {line.number}")
            if "so" in line.checks:
                name = f"so_{line.number}"
                lines.append(f"meas tran {name} find v(so) at={at} > /dev/null")
                lines.append(self.count(self.level(name, l2[BITS - 1])))
            if "cells" in line.checks:
                for stage in range(STAGES):
                    instance, so, sob, label = stage_nets(stage)
                    for latch, nodes, value in (("l1", (f"{instance}.q", f"{instance}.qb"), l1[stage]),
                                                ("l2", (so, sob), l2[stage])):
                        true, inverse = f"{latch}_{line.number}_{label}", f"{latch}b_{line.number}_{label}"
                        lines.append(f"meas tran {true} find v({nodes[0]}) at={at} > /dev/null")
                        lines.append(f"meas tran {inverse} find v({nodes[1]}) at={at} > /dev/null")
                        lines.append(self.count(f"{self.level(true, value)} or {self.level(inverse, 1 - value)}"))
        lines.append("")

        lines += [f"let errors = wrong{self.terms}", "print errors", ""]

        # A shift whose so never moves would void every figure of the run, so the delays are
        # measured only once every bit has come out right.
        changes = schedule.so_changes()
        if not changes:
            raise ScheduleError("no line moves so, so there is no delay to measure")
        lines += ["* delay from the scb pin to so on every shift that moves so, with every bit right",
                  "if errors eq 0", "  let vhalf = 0.5*$&vsup"]
        for step, (index, value) in enumerate(changes, 1):
            after = ns(schedule.scb_edges(index)[0] - TRIGGER_BEFORE)
            edge = "rise" if value else "fall"
            name = f"tso_{schedule.lines[index].number}"
            lines.append(f"  meas tran {name} trig v(scb) val=$&vhalf td={after} rise=1"
                         f" targ v(so) val=$&vhalf td={after} {edge}=1 > /dev/null")
            if step == 1:
                lines.append(f"  let slowest1 = {name}")
            else:
                lines.append(f"  let slowest{step} = (slowest{step - 1} + {name}"
                             f" + abs(slowest{step - 1} - {name}))/2")
        lines += [f"  let t_so_ns = slowest{len(changes)}*1e9", "  print t_so_ns", "else",
                  "  echo \"no so delay, the bench counted wrong bits\"", "end"]
        return lines

    @staticmethod
    def level(name, value):
        return f"({name} lt vone)" if value else f"({name} gt vzero)"

    def text(self):
        lines = ["scanword: scan shifts and a capture through one word with its drivers, pins and edge step",
                 "",
                 "* Written by benches/make_scan.py from benches/scanword.schedule. Edit those, not this file.",
                 ".include cells/rf_cell.spice",
                 ".include cells/rf_scpin.spice",
                 ".include cells/rf_scdrv.spice",
                 ".include cells/rf_scedge.spice",
                 ""]
        lines += self.netlist()
        lines += self.stimulus()
        lines += self.presets()
        lines += [".csparam vsup={vdd}", f".tran 10p {ns(self.schedule.stop())} 0 {TMAX}", "",
                  ".control", "set num_threads=1", "save " + " ".join(self.saves()), "run", ""]
        lines += self.checks()
        lines += [".endc", ".end", ""]
        return "\n".join(lines)


def write(schedule_path=SCHEDULE):
    return Deck(parse(schedule_path.read_text(), schedule_path.name)).text()


def main():
    parser = argparse.ArgumentParser(description="write the scan word bench from its schedule")
    parser.add_argument("--schedule", default=str(SCHEDULE), help="schedule table")
    parser.add_argument("--out", default=str(DECK), help="deck to write or check")
    parser.add_argument("--check", action="store_true",
                        help="fail if the committed deck differs from a fresh one")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    try:
        text = write(pathlib.Path(args.schedule))
    except (ScheduleError, OSError) as error:
        sys.exit(f"make_scan: {error}")
    if args.check:
        if not out.exists() or out.read_text() != text:
            sys.exit(f"stale deck: {out.name}")
        print(f"checked {out.name}")
    else:
        out.write_text(text)
        print(f"wrote {out.name}")


if __name__ == "__main__":
    main()
