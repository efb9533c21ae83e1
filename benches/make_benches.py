#!/usr/bin/env python3
# Bench writer for the simulated macro

import argparse
import pathlib
import sys

WORDS = 16
BITS = 16
FULL = (1 << BITS) - 1
REAL_WORDS = (0, 15)
REAL_COLUMN = 15
CORE_WORDS = range(12, 16)
READ_PORTS = (0, 1, 2)
WRITE_PORTS = (0, 1)
EDGE = "50p"
# Block benches judge the cells 0.1 ns before the earliest input step of the next cycle (1 ns
# early with 0.1 ns of skew) and end 0.1 ns after the last check.
CHECK_BEFORE_EDGE = "1.2n"
STOP_BEFORE_EDGE = "1.1n"
HERE = pathlib.Path(__file__).resolve().parent


def real_bits(word):
    return list(range(BITS)) if word in REAL_WORDS else [REAL_COLUMN]


def expected_bit(word, value, bit):
    """Expected data out: a column whose read bitline carries only loads reads 0."""
    if bit in real_bits(word):
        return (value >> bit) & 1
    return 0


# The drawn core and strip are simulated as flat extracted netlists, where the net n of
# the schematic instance x1 is named x1_n, so nets inside them are named that way.

def cell_net(word, bit, net):
    """A net of a real cell, inside the drawn core for words 12 to 15 of column 15."""
    if bit == REAL_COLUMN and word in CORE_WORDS:
        return f"xrf.xcol{bit}.xcore.xw{word}_{net}"
    return f"xrf.xcol{bit}.xw{word}.{net}"


def sense_net(column, port, net):
    """A net of a sense stage, in the drawn strip or in the core for read port 0 of column 15."""
    if column == REAL_COLUMN and port == 0:
        return f"xrf.xcol{column}.xcore.xsense0_{net}"
    return f"xrf.xcol{column}.xread{port}.xstrip.xsense_{net}"


def scan_out_net(word, bit):
    """The L2 node so of a real cell, named by the net it drives in the macro."""
    if bit < REAL_COLUMN or word in REAL_WORDS:
        return f"xrf.so{word}_{bit}"
    return f"xrf.sol_{word}"


def checkerboard(word):
    return sum(1 << bit for bit in range(BITS) if (word + bit) % 2 == 0)


def rbl_net(column, port):
    """Read bitline as seen from the bench: rbl1 of a sliced column is a port of its slice."""
    if port == 1 and column != REAL_COLUMN:
        return f"xrf.rbl1_{column}"
    return f"xrf.xcol{column}.rbl{port}"


def column_word(step):
    return 1 + step % 14


class Port:
    """One port's activity in one cycle."""

    def __init__(self, addr, data=0, enable=True):
        self.addr = addr
        self.data = data
        self.enable = enable


class Cycle:
    def __init__(self, w0=None, w1=None, r0=None, r1=None, r2=None, skew0="0", skew1="0",
                 clock=True, watch_wwl1=None, wiggle=False, note=""):
        self.write = [w0, w1]
        self.read = [r0, r1, r2]
        self.skew = [skew0, skew1]
        self.clock = clock
        self.watch_wwl1 = watch_wwl1
        self.wiggle = wiggle
        self.note = note


class Bench:
    def __init__(self, name, title, cycles, preload=None, params=None, lead="3n",
                 ramp=None):
        self.name = name
        self.title = title
        self.cycles = cycles
        self.preload = preload
        self.params = {"tcyc": "5n", "tckh": "1n", "twe": "1n", "tlead": lead}
        self.params.update(params or {})
        self.ramp = ramp
        self.figures = []
        self.ones_start_low = False
        self.every_bit_moves = False

    # expected contents

    def reads(self):
        """Yield (cycle, port, word, expected value) and check the schedule."""
        memory = dict(self.preload) if self.preload else {}
        for index, cycle in enumerate(self.cycles):
            self.before_cycle(index, memory)
            written = [p.addr for p in cycle.write if p is not None and p.enable]
            for port, word in enumerate(cycle.read):
                if word is None or not cycle.clock:
                    continue
                if word in written:
                    sys.exit(f"{self.name}: cycle {index} reads word {word} while writing it")
                yield index, port, word, memory.get(word)
            # port 1 first, so port 0 wins a collision
            for port in (1, 0):
                op = cycle.write[port]
                if op is not None and op.enable:
                    memory[op.addr] = op.data

    def before_cycle(self, index, memory):
        """Change the expected contents ahead of a cycle, for benches that do more than read and write."""

    # stimulus

    def time(self, cycle, offset):
        return f"{{tlead+{cycle}*tcyc+{offset}}}"

    def pin_events(self):
        """Map every macro input to its initial level and timed changes."""
        pins = {}
        count = len(self.cycles)
        clock = []
        for k, cycle in enumerate(self.cycles):
            if cycle.clock:
                clock += [(self.time(k, "0"), 1), (self.time(k, "tckh"), 0)]
        pins["clk"] = (0, clock)
        for port in WRITE_PORTS:
            events = []
            for k, cycle in enumerate(self.cycles):
                op = cycle.write[port]
                if op is not None and op.enable:
                    skew = cycle.skew[port]
                    events += [(self.time(k, skew), 1), (self.time(k, f"twe+{skew}"), 0)]
            pins[f"we{port}"] = (0, events)

        # static inputs take a decoy 0.3 ns after each edge and their value 0.3 ns before it
        def static(name, width, value_of, port, write):
            values = [value_of(k) for k in range(count)]
            for bit in range(width):
                events = []
                initial = None
                for k in range(count):
                    if values[k] is None:
                        continue
                    final = (values[k] >> bit) & 1
                    decoy = 1 - final
                    edge = self.cycles[k].skew[port] if write else "0"
                    if initial is None:
                        initial = decoy
                    else:
                        previous = self.cycles[k - 1].skew[port] if write else "0"
                        events.append((self.time(k - 1, f"0.3n+{previous}"), decoy))
                    events.append((self.time(k, f"-0.3n+{edge}"), final))
                pins[f"{name}{bit}"] = (initial or 0, events)

        # every bit moves 0.3 ns on each side of each edge that uses it
        def moving(name, width, value_of, port, write):
            values = [value_of(k) for k in range(count)]
            for bit in range(width):
                events = []
                initial = level = None
                for k in range(count):
                    if values[k] is None:
                        continue
                    final = (values[k] >> bit) & 1
                    edge = self.cycles[k].skew[port] if write else "0"
                    if initial is None:
                        initial = level = 1 - final
                    elif level == final:
                        # step away first, so the final value still arrives 0.3 ns before the edge
                        events.append((self.time(k, f"-1n+{edge}"), 1 - final))
                    events.append((self.time(k, f"-0.3n+{edge}"), final))
                    events.append((self.time(k, f"0.3n+{edge}"), 1 - final))
                    level = 1 - final
                pins[f"{name}{bit}"] = (initial or 0, events)

        # idle data inputs rise well before the edge and fall 0.5 ns into the read window
        def wiggle(name, width, port):
            # the data events are listed in time order, so no write may follow a wiggle
            wiggled = [k for k, cycle in enumerate(self.cycles) if cycle.wiggle]
            if wiggled and any(c.write[port] is not None for c in self.cycles[wiggled[0]:]):
                sys.exit(f"{self.name}: port {port} writes after its data inputs wiggle")
            for bit in range(width):
                initial, events = pins[f"{name}{bit}"]
                for k, cycle in enumerate(self.cycles):
                    if cycle.wiggle and cycle.write[port] is None:
                        events += [(self.time(k, "-1n"), 1), (self.time(k, "0.5n"), 0)]
                pins[f"{name}{bit}"] = (initial, events)

        def address(port, write):
            def value(k):
                op = (self.cycles[k].write if write else self.cycles[k].read)[port]
                if op is None:
                    return None
                return op.addr if write else op
            return value

        def data(port):
            def value(k):
                op = self.cycles[k].write[port]
                return None if op is None else op.data
            return value

        if self.every_bit_moves:
            static = moving
        for port in READ_PORTS:
            static(f"ra{port}", 4, address(port, False), port, False)
        for port in WRITE_PORTS:
            static(f"wa{port}", 4, address(port, True), port, True)
            static(f"wd{port}_", BITS, data(port), port, True)
            wiggle(f"wd{port}_", BITS, port)

        # scan clocks low, and the scan inputs of cells whose predecessor is not simulated at 0
        pins.update(self.scan_events())
        return pins

    def scan_events(self):
        return {"sca": (0, []), "scb": (0, []), "si": (0, []), "sxi": (0, []), "sxib": (1, [])}

    def pwl(self, initial, events):
        low, high = "0", "{vdd}"
        # the kit inverter inverts, so the source carries the complement
        level = lambda bit: low if bit else high
        points = [f"0 {level(initial)}"]
        current = initial
        for time, bit in events:
            if bit == current:
                continue
            points.append(f"{time} {level(current)}")
            points.append(f"{time[:-1]}+{EDGE}}} {level(bit)}")
            current = bit
        return " ".join(points)

    # deck

    def deck(self):
        lines = [f"{self.title}", "", "* defaults, overridden by the sign-off parameters"]
        lines.append(".param " + " ".join(f"{k}={v}" for k, v in self.params.items()))
        lines += ["", f"* Written by benches/make_benches.py. Edit that script, not this file.",
                  f".include {self.netlist}", ""]

        # ngspice reads every node from the 100th of an instance line as an expression, so the
        # macro's supply node must not share its name with the parameter vdd
        lines.append("* supplies")
        if self.ramp:
            ramp = f"pwl(0 0 {self.ramp} {{vdd}})"
            lines += [f"vdd supply 0 {ramp}", f"vbench vbench 0 {ramp}"]
        else:
            lines += ["vdd supply 0 {vdd}", "vbench vbench 0 {vdd}"]
        lines += ["vtcyc ptcyc 0 {tcyc}", "vtlead ptlead 0 {tlead}", ""]

        ports = self.ports()
        lines.append(self.instance_comment)
        lines.append("xrf " + " ".join(ports[:23]))
        for start in range(23, len(ports), 16):
            lines.append("+ " + " ".join(ports[start:start + 16]))
        lines.append(f"+ supply 0 {self.block}")
        lines += self.loads()
        lines.append("")

        lines.append("* inputs through kit inverters")
        for pin, (initial, events) in self.pin_events().items():
            cell = "sky130_fd_sc_hd__inv_2" if pin in ("clk", "we0", "we1") else "sky130_fd_sc_hd__inv_1"
            lines.append(f"xdrv_{pin} src_{pin} 0 0 vbench vbench {pin} {cell}")
            lines.append(f"vsrc_{pin} src_{pin} 0 pwl({self.pwl(initial, events)})")
        lines.append("")

        # The latches and cells start from switches to a rail, closed through the operating
        # point and open from 10 ps. An .ic costs a search of the KLU matrix for every node in
        # every operating-point iteration, and a switch costs nothing there.
        presets = []
        if not self.ramp:
            for pgen in self.window_latches():
                presets.append(("idle window latches", f"{pgen}.winq", 0))
            # the chopper loop also has a DC state at mid-supply
            for net in self.chopper_latches():
                presets.append(("idle chopper latches", net, 0))
            # L2 has a DC state at mid-supply that draws current in every real cell
            for net in self.scan_latches():
                presets.append(("scan latches", net, 0))
        if self.preload:
            for word, value in sorted(self.preload.items()):
                for bit in real_bits(word):
                    presets.append(("preloaded cells", cell_net(word, bit, "q"), (value >> bit) & 1))
        if presets:
            lines += ["* presets", "vpreset preset 0 pwl(0 1 10p 1 20p 0)",
                      ".model rf_preset sw vt=0.5 vh=0 ron=1k roff=1e12"]
            group = None
            for index, (what, net, level) in enumerate(presets):
                if what != group:
                    lines.append(f"* {what}")
                    group = what
                rail = "supply" if level else "0"
                lines.append(f"spreset{index} {net} {rail} preset 0 rf_preset")
            lines.append("")

        lines += [f".tran 20p {self.stop()} 0 {self.tmax()}", "", ".control", "set num_threads=1"]
        lines.append("save " + " ".join(self.saves()))
        lines += ["run", "", "* bench timing and levels",
                  "meas tran tc find v(ptcyc) at=1n",
                  "meas tran tl find v(ptlead) at=1n",
                  f"let tend = {self.end()}",
                  "meas tran vsup find v(supply) at=$&tend",
                  "let vone = 0.8*vsup", "let vzero = 0.2*vsup", "let vhalf = 0.5*vsup"]
        lines += self.checks()
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    # macro, pins and loads

    netlist = "cells/rf_sim.spice"
    block = "rf_sim"
    instance_comment = "* macro and its data-out loads"

    def ports(self):
        return (["clk", "we0", "we1"] + [f"ra{p}{b}" for p in READ_PORTS for b in range(4)]
                + [f"wa{p}{b}" for p in WRITE_PORTS for b in range(4)]
                + [f"wd{p}_{b}" for p in WRITE_PORTS for b in range(BITS)]
                + [f"dout{p}_{b}" for p in READ_PORTS for b in range(BITS)]
                + ["sca", "scb", "si", "so", "sxi", "sxib"])

    def loads(self):
        return ([f"cload{p}_{b} dout{p}_{b} 0 20f" for p in READ_PORTS for b in range(BITS)]
                + ["cload_so so 0 20f"])

    def window_latches(self):
        return ("xrf.xrpgen0", "xrf.xrpgen1", "xrf.xrpgen2", "xrf.xwctl.xpg0", "xrf.xwctl.xpg1")

    def chopper_latches(self):
        return [sense_net(column, port, "p") for column in range(BITS) for port in READ_PORTS]

    def scan_latches(self):
        return [scan_out_net(word, bit) for word in range(WORDS) for bit in real_bits(word)]

    def stop(self):
        return f"{{tlead+{len(self.cycles)}*tcyc+0.5n}}"

    def tmax(self):
        return "1n" if self.ramp else "100p"

    def end(self):
        return f"tl + {len(self.cycles)}*tc"

    def checks(self):
        return ["let errors = 0", ""] + self.read_checks() + self.extra()

    def saves(self):
        nodes = ["clk", "supply", "ptcyc", "ptlead"]
        nodes += [f"dout{port}_{b}" for port in READ_PORTS for b in range(BITS)]
        nodes += self.extra_saves()
        return sorted(set(nodes), key=nodes.index)

    def extra_saves(self):
        return []

    def read_checks(self):
        lines = ["* one measure per read bit"]
        for index, port, word, value in self.reads():
            lines.append(f"* cycle {index}, read port {port}, word {word}")
            lines.append(f"let ta = tl + {index}*tc + 0.05n")
            lines.append(f"let tb = tl + {index + 1}*tc - 0.05n")
            if value is None:
                sys.exit(f"{self.name}: cycle {index} reads word {word}, which holds no known data")
            for bit in range(BITS):
                name = f"r{index}_{port}_{bit}"
                lines.append(f"meas tran {name} max v(dout{port}_{bit}) from=$&ta to=$&tb")
                if expected_bit(word, value, bit):
                    lines.append(f"let errors = errors + ({name} lt vone)")
                    # a pulse held over the edge would otherwise count for two reads
                    if self.ones_start_low:
                        start = f"s{index}_{port}_{bit}"
                        lines.append(f"meas tran {start} find v(dout{port}_{bit}) at=$&ta")
                        lines.append(f"let errors = errors + ({start} gt vzero)")
                else:
                    lines.append(f"let errors = errors + ({name} gt vzero)")
        lines.append("")
        return lines

    def extra(self):
        return ["print errors"]


class BlockBench(Bench):
    """A write bench on the write-path block rf_wpath, judged by the stored value of every real cell."""

    netlist = "cells/rf_wpath.spice"
    block = "rf_wpath"
    instance_comment = "* write-path block"

    def ports(self):
        return (["we0", "we1"] + [f"wa{p}{b}" for p in WRITE_PORTS for b in range(4)]
                + [f"wd{p}_{b}" for p in WRITE_PORTS for b in range(BITS)])

    def loads(self):
        return []

    def pin_events(self):
        pins = super().pin_events()
        return {name: events for name, events in pins.items() if name in self.ports()}

    def window_latches(self):
        return ("xrf.xwctl.xpg0", "xrf.xwctl.xpg1")

    def chopper_latches(self):
        return [sense_net(REAL_COLUMN, 0, "p")]

    def scan_latches(self):
        return []

    # expected contents

    def stored(self):
        """Yield (cycle, contents of every real word after it) and check the schedule."""
        memory = dict(self.preload or {})
        cells = [(word, bit) for word in range(WORDS) for bit in real_bits(word)]
        missing = [cell for cell in cells if cell[0] not in memory]
        if missing:
            sys.exit(f"{self.name}: no preload for word {missing[0][0]}")
        for index, cycle in enumerate(self.cycles):
            if any(word is not None for word in cycle.read):
                sys.exit(f"{self.name}: cycle {index} reads, and the write-path block has no read port")
            # port 1 first, so port 0 wins a collision
            for port in (1, 0):
                op = cycle.write[port]
                if op is not None and op.enable:
                    memory[op.addr] = op.data
            yield index, dict(memory)

    # timing

    def check(self, cycle):
        """When the cells are judged after a cycle, relative to tl and tc."""
        return f"tl + {cycle + 1}*tc - {CHECK_BEFORE_EDGE}"

    def stop(self):
        return f"{{tlead+{len(self.cycles)}*tcyc-{STOP_BEFORE_EDGE}}}"

    # With the read side idle, 100 ps steps ran through the self-timed wordline edges and put
    # them up to 90 ps late. 30 ps keeps them within 15 ps of a converged run, closer than the
    # macro at 100 ps, for a fifth more time.
    def tmax(self):
        return "30p"

    def end(self):
        return self.check(len(self.cycles) - 1)

    def saves(self):
        nodes = ["supply", "ptcyc", "ptlead"]
        for word in range(WORDS):
            for bit in real_bits(word):
                nodes += [cell_net(word, bit, "q"), cell_net(word, bit, "qb")]
        nodes += self.extra_saves()
        return sorted(set(nodes), key=nodes.index)

    # checks

    def count(self, condition):
        """One more term of the error tally. Each sum is a new vector, so a missing measure
        leaves every later sum undefined and no errors figure is printed."""
        self.terms += 1
        return f"let wrong{self.terms} = wrong{self.terms - 1} + ({condition})"

    def checks(self):
        self.terms = 0
        lines = ["let wrong0 = 0", "", "* stored level of every real cell after each cycle"]
        for index, memory in self.stored():
            lines.append(f"* after cycle {index}")
            lines.append(f"let ts = {self.check(index)}")
            for word in range(WORDS):
                for bit in real_bits(word):
                    q, qb = f"q{index}_{word}_{bit}", f"qb{index}_{word}_{bit}"
                    lines.append(f"meas tran {q} find v({cell_net(word, bit, 'q')}) at=$&ts")
                    lines.append(f"meas tran {qb} find v({cell_net(word, bit, 'qb')}) at=$&ts")
                    if (memory[word] >> bit) & 1:
                        lines.append(self.count(f"({q} lt vone) or ({qb} gt vzero)"))
                    else:
                        lines.append(self.count(f"({q} gt vzero) or ({qb} lt vone)"))
        lines.append("")
        lines += self.extra()
        lines += [f"let errors = wrong{self.terms}", "print errors"]
        return lines

    def extra(self):
        return []


def interval_figure(figure, prefix, cycles, trig, targ, offset=""):
    """One trig-targ measure per cycle and port, printed in ns under one figure name."""
    lines = []
    for k in cycles:
        lines.append(f"let te = tl + {k}*tc{offset}")
        for port in READ_PORTS:
            name = f"{prefix}{k}_{port}"
            lines.append(f"meas tran {name} trig {trig(port)} td=$&te targ {targ(port)} td=$&te")
            lines.append(f"let {figure} = {name}*1e9")
            lines.append(f"print {figure}")
    return lines


# benches

def access():
    cycles = [
        Cycle(w0=Port(15, FULL), r0=0, r1=0, r2=0),
        Cycle(r0=15, r1=15, r2=15),
        Cycle(w1=Port(0, FULL), r0=15, r1=15, r2=15),
        Cycle(r0=0, r1=15, r2=0),
    ]
    bench = Bench("access", "access: read access from clk to data out",
                  cycles, preload={0: 0, 15: 0})
    timed = (1, 2)

    def extra():
        lines = ["* clock edge to data out at 50%"]
        lines += interval_figure("t_access_ns", "ta", timed,
                                 lambda port: "v(clk) val=$&vhalf rise=1",
                                 lambda port: f"v(dout{port}_{REAL_COLUMN}) val=$&vhalf rise=1",
                                 offset=" - 0.1n")
        lines.append("")
        lines.append("* port 2 as a share of the slower of ports 0 and 1")
        for k in timed:
            first, second, third = (f"ta{k}_{port}" for port in READ_PORTS)
            lines.append(f"let slower = {first} - ({first} - {second})*({second} gt {first})")
            lines.append(f"let access2_share_pct = 100*{third}/slower")
            lines.append("print access2_share_pct")
        lines.append("print errors")
        return lines

    bench.extra = extra
    return bench


def column_preload(pattern):
    preload = {w: pattern(w) for w in range(1, 15)}
    return preload


def b2b():
    cycles = [
        # all ones on one port and all zeros on the other, in turn
        Cycle(r0=15, r1=0, r2=15),
        Cycle(r0=0, r1=15, r2=0),
        Cycle(r0=15, r1=0, r2=15),

        # checkerboards
        Cycle(w0=Port(0, checkerboard(1)), w1=Port(15, checkerboard(0)), r0=5, r1=10, r2=10),
        Cycle(r0=15, r1=0, r2=0),
        Cycle(r0=0, r1=15, r2=15),

        # ones from the same bits in consecutive cycles, four on ports 0 and 2 and six on port 1
        Cycle(w0=Port(0, FULL), w1=Port(15, FULL), r0=5, r1=10, r2=10),
        Cycle(r0=15, r1=15, r2=15),
        Cycle(r0=15, r1=15, r2=15),
        Cycle(r0=0, r1=0, r2=0),
        Cycle(w1=Port(15, 0), r0=0, r1=0, r2=0),

        # zeros beside falling read bitlines while the write bitlines of the same columns move
        Cycle(w0=Port(5, 0), w1=Port(10, FULL), r0=15, r1=0, r2=15),
        Cycle(r0=15, r1=0, r2=15, wiggle=True),
        Cycle(r0=0, r1=15, r2=15, wiggle=True),
    ]
    preload = {0: 0, 15: FULL}
    preload.update(column_preload(lambda w: FULL if w % 2 else 0))
    bench = Bench("b2b", "b2b: back-to-back reads on all three ports", cycles, preload=preload)
    bench.ones_start_low = True
    bench.every_bit_moves = True
    count = len(cycles)

    def rbl_nets():
        return [rbl_net(c, p) for c in range(BITS) for p in READ_PORTS]

    bench.extra_saves = rbl_nets

    def extra():
        lines = ["* lowest read bitline at each edge"]
        lines.append("let rbl_min = vsup")
        for k in range(1, count + 1):
            lines.append(f"let te = tl + {k}*tc")
            for net in rbl_nets():
                name = "e{}_{}".format(k, net.replace("xrf.", "").replace(".", "_"))
                lines.append(f"meas tran {name} find v({net}) at=$&te")
                lines.append(f"let rbl_min = rbl_min - (rbl_min - {name})*({name} lt rbl_min)")
        lines += ["", "* lowest read bitline during each read of 0",
                  "let read0_min = vsup"]
        for index, port, word, value in bench.reads():
            lines.append(f"let ta = tl + {index}*tc")
            lines.append(f"let tb = tl + {index + 1}*tc")
            for bit in range(BITS):
                if expected_bit(word, value, bit):
                    continue
                name = f"z{index}_{port}_{bit}"
                lines.append(f"meas tran {name} min v({rbl_net(bit, port)}) from=$&ta to=$&tb")
                lines.append(f"let read0_min = read0_min - (read0_min - {name})*({name} lt read0_min)")
        lines += ["let rbl_min_pct = 100*rbl_min/vsup", "let rbl_read0_min_pct = 100*read0_min/vsup",
                  "print errors", "print rbl_min_pct", "print rbl_read0_min_pct"]
        return lines

    bench.extra = extra
    return bench


def pulse():
    cycles = [Cycle(r0=15, r1=0, r2=15) for _ in range(4)]
    bench = Bench("pulse", "pulse: data-out pulse width against clock high time",
                  cycles, preload={0: FULL, 15: FULL})
    count = len(cycles)
    outs = [f"dout{p}_{b}" for p in READ_PORTS for b in (0, REAL_COLUMN)]
    selected = ["xrf.rwl0_15", "xrf.rwl1_0", "xrf.rwl2_15"]
    idle = ["xrf.rwl0_0", "xrf.rwl1_15", "xrf.rwl0_14", "xrf.rwl1_1", "xrf.rwl2_0", "xrf.rwl2_14"]
    bench.extra_saves = lambda: outs + selected + idle

    def extra():
        lines = ["* width of each data-out pulse at 50%"]
        lines += interval_figure("pw_ns", "pw", range(count),
                                 lambda port: f"v(dout{port}_{REAL_COLUMN}) val=$&vhalf rise=1",
                                 lambda port: f"v(dout{port}_{REAL_COLUMN}) val=$&vhalf fall=1")
        lines += ["", "* rising crossings after each edge, one expected where a pulse belongs",
                  "let extra_pulses = 0", "let ntime = length(time)",
                  "let tm = time[1,ntime-1]"]
        for net in outs + selected + idle:
            expected = 0 if net in idle else 1
            label = net.replace("xrf.", "")
            # name each vector after its net, so a missing net cannot reuse the last one
            lines.append(f"let above_{label} = v({net}) gt vhalf")
            lines.append(f"let up_{label} = above_{label}[1,ntime-1] gt above_{label}[0,ntime-2]")
            for k in range(count):
                lines.append(f"let inside = (tm ge (tl + {k}*tc)) and (tm lt (tl + {k + 1}*tc))")
                lines.append(f"let n_{label}_{k} = mean(up_{label}*inside)*length(up_{label})")
                if expected:
                    lines.append(f"let extra_pulses = extra_pulses + (n_{label}_{k} - 1)*(n_{label}_{k} gt 1)")
                else:
                    lines.append(f"let extra_pulses = extra_pulses + n_{label}_{k}")
        lines += ["print errors", "print extra_pulses"]
        return lines

    bench.extra = extra
    return bench


def write():
    cycles = [
        Cycle(w0=Port(0, FULL), w1=Port(15, 0)),
        Cycle(w0=Port(5, 1 << 15), w1=Port(10, 1 << 15)),
        Cycle(w0=Port(15, FULL), w1=Port(0, 0)),
        Cycle(w0=Port(10, 0), w1=Port(5, 0)),
        Cycle(w0=Port(15, 0), w1=Port(0, FULL)),
        Cycle(w0=Port(5, 1 << 15), w1=Port(10, 1 << 15)),
        Cycle(w0=Port(0, 0), w1=Port(15, FULL)),
        Cycle(w0=Port(10, 0), w1=Port(5, 0)),
        Cycle(w0=Port(0, checkerboard(0)), w1=Port(15, checkerboard(1))),
    ]
    preload = {0: 0, 15: FULL}
    preload.update(column_preload(lambda w: 0))
    bench = BlockBench("write", "write: both ports, both values, enable width twe", cycles,
                       preload=preload)
    bench.every_bit_moves = True
    return bench


def collide():
    port1_data = 0x5A5A
    port0_data = FULL ^ port1_data
    early, late = "-0.1n", "0.1n"
    cycles = [
        Cycle(w0=Port(15, port0_data), w1=Port(15, port1_data), skew0=late, skew1=early,
              watch_wwl1=15),
        Cycle(w0=Port(0, FULL), w1=Port(0, 0, enable=False)),
        Cycle(w0=Port(0, 0, enable=False), w1=Port(5, 1 << 15)),
        Cycle(w0=Port(15, port1_data), w1=Port(10, 1 << 15)),
        Cycle(w0=Port(15, port0_data), w1=Port(15, port1_data), skew0=early, skew1=late,
              watch_wwl1=15),
        Cycle(w0=Port(0, 0, enable=False), w1=Port(0, 0)),
        Cycle(w0=Port(5, 0), w1=Port(10, 0)),
    ]
    preload = {0: 0, 15: port1_data}
    preload.update(column_preload(lambda w: 0))
    bench = BlockBench("collide", "collide: same-word write collision, port 0 wins", cycles,
                       preload=preload)
    bench.every_bit_moves = True
    watched = [(k, c.watch_wwl1) for k, c in enumerate(cycles) if c.watch_wwl1 is not None]
    bench.extra_saves = lambda: [f"xrf.wwl1_{w}" for _, w in watched]

    def extra():
        lines = ["* port 1 wordline of the shared word must stay below 10%"]
        for k, word in watched:
            name = f"wwl1max{k}"
            lines.append(f"let ta = tl + {k}*tc - 0.5n")
            lines.append(f"let tb = tl + {k + 1}*tc")
            lines.append(f"meas tran {name} max v(xrf.wwl1_{word}) from=$&ta to=$&tb")
            lines.append(bench.count(f"{name} gt 0.1*vsup"))
            lines.append(f"let wwl1_peak_pct = 100*{name}/vsup")
            lines.append("print wwl1_peak_pct")
        return lines

    bench.extra = extra
    return bench


def power():
    # Port 2 reads a word of zeros while the locked workload of two reads and one write runs,
    # then reads the same changing data as the other ports.
    zeros = 5
    cycles = []
    for k in range(POWER_CYCLES + THREE_READ_CYCLES):
        word = 0 if k % 2 == 0 else 15
        value = FULL if (k // 2) % 2 == 0 else 0
        other = 15 - word
        third = zeros if k < POWER_CYCLES else other
        cycles.append(Cycle(w0=Port(word, value), r0=other, r1=other, r2=third))
    bench = Bench("power", "power: two reads and one write every cycle at tcyc, then three reads",
                  cycles, preload={0: 0, 15: 0, zeros: 0})
    bench.extra_saves = lambda: ["i(vdd)"]
    end = POWER_CYCLES + THREE_READ_CYCLES

    def extra():
        return [f"* macro supply only, cycles 2 to {POWER_CYCLES - 1}",
                "let ta = tl + 2*tc", f"let tb = tl + {POWER_CYCLES}*tc",
                "meas tran iavg avg i(vdd) from=$&ta to=$&tb",
                "let p_mw = -iavg*vsup*1000",
                "",
                f"* three reads of changing data, cycles {POWER_CYCLES} to {end - 1}",
                f"let ta = tl + {POWER_CYCLES}*tc", f"let tb = tl + {end}*tc",
                "meas tran iavg3 avg i(vdd) from=$&ta to=$&tb",
                "let p_three_reads_mw = -iavg3*vsup*1000",
                "let read_errors = errors",
                "print read_errors", "print p_mw", "print p_three_reads_mw"]

    bench.extra = extra
    return bench


def pattern():
    cycles = []
    inverse = lambda w: FULL ^ checkerboard(w)

    # checkerboard, each pair read back in the next cycle and port 2 one cycle later
    for k in range(8):
        reads = (14, 15, 13) if k == 0 else (2 * k - 2, 2 * k - 1, 2 * k - 4 if k > 1 else 12)
        cycles.append(Cycle(w0=Port(2 * k, checkerboard(2 * k)),
                            w1=Port(2 * k + 1, checkerboard(2 * k + 1)),
                            r0=reads[0], r1=reads[1], r2=reads[2]))

    # inverse checkerboard with the ports swapped
    for j in range(8):
        reads = (15, 14, 13) if j == 0 else (2 * j - 1, 2 * j - 2, 2 * j - 4 if j > 1 else 15)
        cycles.append(Cycle(w0=Port(2 * j + 1, inverse(2 * j + 1)),
                            w1=Port(2 * j, inverse(2 * j)),
                            r0=reads[0], r1=reads[1], r2=reads[2]))

    # walking one through words 0 and 15 and down column 15
    # Port 2 reads word 15 at steps 0, 3, 4, 7 and so on, and word 0 at the others, so it sees
    # the one at every bit position.
    for step in range(16):
        cycles.append(Cycle(w0=Port(0, 1 << step), w1=Port(15, 1 << (15 - step)),
                            r0=column_word(step - 1), r1=column_word(step - 2),
                            r2=column_word(step - 1)))
        cycles.append(Cycle(w0=Port(column_word(step), 1 << 15),
                            w1=Port(column_word(step - 1), 0), r0=0, r1=15,
                            r2=15 if step % 4 in (0, 3) else 0))

    preload = {w: 0 for w in range(WORDS)}
    bench = Bench("pattern", "pattern: checkerboard, inverse and walking one on all ports",
                  cycles, preload=preload)
    bench.every_bit_moves = True
    return bench


def startup():
    cycles = [
        Cycle(w0=Port(15, FULL), w1=Port(0, FULL), clock=False),
        Cycle(r0=15, r1=0, r2=15),
        Cycle(r0=0, r1=15, r2=0),
        Cycle(w0=Port(15, 0), w1=Port(0, 0), r0=5, r1=10, r2=5, clock=False),
    ]
    bench = Bench("startup", "startup: supply ramp, idle levels, first write and read",
                  cycles, lead="1.02u", ramp="1u")
    wordlines = [f"xrf.{line}_{w}" for line in ("rwl0", "rwl1", "rwl2", "wwl0", "wwl1")
                 for w in range(WORDS)]
    bench.extra_saves = lambda: [rbl_net(c, p) for c in range(BITS) for p in READ_PORTS] + wordlines

    def extra():
        lines = ["* every read bitline high before the first edge", "let te = tl - 1n",
                 "let rbl_low = 0"]
        for c in range(BITS):
            for p in READ_PORTS:
                name = f"idle{c}_{p}"
                lines.append(f"meas tran {name} find v({rbl_net(c, p)}) at=$&te")
                lines.append(f"let rbl_low = rbl_low + ({name} lt 0.9*vsup)")
        lines += ["", "* no wordline above 10% of the supply before the first edge",
                  "let wl_high = 0"]
        for net in wordlines:
            name = "ramp_" + net.replace("xrf.", "")
            lines.append(f"meas tran {name} max v({net}) from=0 to=$&te")
            lines.append(f"let wl_high = wl_high + ({name} gt 0.1*vsup)")
        lines += ["let errors = errors + rbl_low + wl_high", "print rbl_low", "print wl_high",
                  "print errors"]
        return lines

    bench.extra = extra
    return bench


POWER_CYCLES = 12
THREE_READ_CYCLES = 8

class ScanBench(Bench):
    """A macro bench with a scan phase of idle cycles: a capture, then one shift a line of
    its table, each clock 1 ns high with 0.5 ns between clocks."""

    def __init__(self, name, title, cycles, scan_start, shifts, preload=None):
        super().__init__(name, title, cycles, preload=preload)
        self.scan_start = scan_start
        self.shifts = shifts
        needed = 1.5 + 3 * len(shifts)
        idle = [k for k in range(scan_start, len(cycles)) if not cycles[k].clock]
        if len(idle) * 5 < needed or idle[:1] != [scan_start]:
            sys.exit(f"{name}: the scan phase needs {needed} ns of idle cycles from cycle {scan_start}")

    def scan_time(self, offset_ns):
        return self.time(self.scan_start, f"{offset_ns:g}n")

    def sca_rise(self, shift):
        return 1.5 + 3 * shift

    def scan_events(self):
        events = super().scan_events()
        scb = [(self.scan_time(0), 1), (self.scan_time(1), 0)]
        sca, si = [], []
        for k, value in enumerate(self.shifts):
            rise = self.sca_rise(k)
            sca += [(self.scan_time(rise), 1), (self.scan_time(rise + 1), 0)]
            scb += [(self.scan_time(rise + 1.5), 1), (self.scan_time(rise + 2.5), 0)]
            # scan data moves in the middle of the gap before each sca pulse
            si.append((self.scan_time(rise - 0.25), value))
        events["sca"] = (0, sca)
        events["scb"] = (0, scb)
        events["si"] = (0, si)
        return events

    def scan_contents(self, memory):
        """The words 0 and 15 after the scan phase, with every unsimulated scan input at 0."""
        # after the shifts word 0 holds the scan data, first bit furthest along
        count = len(self.shifts)
        if count != BITS:
            sys.exit(f"{self.name}: the macro scan bench shifts exactly one word")
        word0 = sum(value << (BITS - 1 - k) for k, value in enumerate(self.shifts))
        # word 15 takes the captured bit 15 of word 14 followed by zeros from sxi
        word15 = ((memory[14] >> REAL_COLUMN) & 1) << (BITS - 1)
        return {0: word0, 15: word15}

    def before_cycle(self, index, memory):
        if index == self.scan_start:
            self.captured = memory[15]
            memory.update(self.scan_contents(memory))

    def extra(self):
        lines = ["* so before each scan clock A, bit 15 of word 15 first"]
        for k in range(len(self.shifts)):
            name = f"so{k}"
            at = f"tl + {self.scan_start}*tc + {self.sca_rise(k) - 0.05:g}n"
            lines.append(f"let ts = {at}")
            lines.append(f"meas tran {name} find v(so) at=$&ts")
            if (self.captured >> (BITS - 1 - k)) & 1:
                lines.append(f"let errors = errors + ({name} lt vone)")
            else:
                lines.append(f"let errors = errors + ({name} gt vzero)")
        lines += ["", "print errors"]
        return lines

    def extra_saves(self):
        return ["so", "sca", "scb", "si"]


def scan():
    written = 0xA5C3
    shifted = 0x3C5A
    cycles = [Cycle(w1=Port(15, written), r0=0, r1=0, r2=0)]
    cycles += [Cycle(clock=False) for _ in range(10)]
    cycles += [Cycle(r0=0, r1=15, r2=0), Cycle(r0=15, r1=0, r2=15)]
    shifts = [(shifted >> (BITS - 1 - k)) & 1 for k in range(BITS)]
    preload = {0: 0, 15: 0}
    preload.update(column_preload(lambda w: FULL if w % 2 == 0 else 0))
    return ScanBench("scan", "scan: a word written, captured and shifted out while another is shifted in and read",
                     cycles, scan_start=1, shifts=shifts, preload=preload)

BENCHES = [access, b2b, pulse, write, collide, power, pattern, startup, scan]


def main():
    parser = argparse.ArgumentParser(description="write the macro benches")
    parser.add_argument("--out", default=str(HERE), help="folder for the decks")
    parser.add_argument("--check", action="store_true",
                        help="fail if a committed deck differs from a fresh one")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    stale = []
    for make in BENCHES:
        bench = make()
        text = bench.deck()
        path = out / f"{bench.name}.sp"
        if args.check:
            if not path.exists() or path.read_text() != text:
                stale.append(path.name)
            print(f"checked {path.name}")
        else:
            path.write_text(text)
            print(f"wrote {path.name}")
    if stale:
        sys.exit("stale decks: " + " ".join(stale))


if __name__ == "__main__":
    main()
