# Tests of the macro bench writer and its measurements

import os
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import make_benches as mb  # noqa: E402

PDK = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A"
MODELS = PDK / "libs.tech" / "combined" / "continuous"
CORNER = PDK / "libs.tech" / "combined" / "corners"
KIT_CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
VDD = 1.8
LEAD = 3e-9
CYCLE = 5e-9
PORTS = (["clk", "we0", "we1"] + [f"ra{p}{b}" for p in (0, 1, 2) for b in range(4)]
         + [f"wa{p}{b}" for p in (0, 1) for b in range(4)]
         + [f"wd{p}_{b}" for p in (0, 1) for b in range(mb.BITS)]
         + [f"dout{p}_{b}" for p in (0, 1, 2) for b in range(mb.BITS)]
         + ["sca", "scb", "si", "so", "sxi", "sxib", "vdd", "vss"])
SCAN_PINS = ("sca", "scb", "si", "sxi", "sxib")


def header():
    """Typical-corner model set, the same files the sign-off header names."""
    names = ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
             "models_fet"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1",
             ".param mismatch_factor=1"]
    lines += [f".include {MODELS / (name + '.spice')}" for name in names]
    lines += [f".include {CORNER / 'tt.spice'}", f".include {KIT_CELLS}", ".temp 27",
              f".param vdd={VDD}"]
    return "\n".join(lines)


def pulse(start, width, level=VDD, edge=50e-12):
    """PWL points of one pulse whose 50% crossings are at start and start + width."""
    rise = start - edge / 2
    fall = start + width - edge / 2
    return [(rise, 0), (rise + edge, level), (fall, level), (fall + edge, 0)]


def pwl(points, end):
    text = ["0 0"]
    last = 0
    for time, value in sorted(points):
        text.append(f"{time:.6e} {value:.4g}")
        last = value
    text.append(f"{end:.6e} {last:.4g}")
    return " ".join(text)


class StandIn:
    """An ideal stand-in for rf_sim that answers each read with a known waveform."""

    def __init__(self, bench, delay=1.0e-9, width=0.8e-9, delays=None):
        self.bench = bench
        self.delays = delays or {port: delay for port in (0, 1, 2)}
        self.width = width
        self.dout = {f"dout{p}_{b}": [] for p in (0, 1, 2) for b in range(mb.BITS)}
        self.nets = {}
        self.resistor = None
        self.current = None
        for index, port, word, value in bench.reads():
            for bit in range(mb.BITS):
                if mb.expected_bit(word, value, bit):
                    start = LEAD + index * CYCLE + self.delays[port]
                    self.dout[f"dout{port}_{bit}"] += pulse(start, width)

    def flip(self, cycle, port, bit):
        start = LEAD + cycle * CYCLE + self.delays[port]
        name = f"dout{port}_{bit}"
        points = pulse(start, self.width)
        if points[0] in self.dout[name]:
            for point in points:
                self.dout[name].remove(point)
        else:
            self.dout[name] += points

    def netlist(self, end):
        # continue the port list, because ngspice cuts a long .subckt line
        lines = [".subckt rf_sim " + " ".join(PORTS[:23])]
        lines += ["+ " + " ".join(PORTS[start:start + 16]) for start in range(23, len(PORTS), 16)]
        for name, points in self.dout.items():
            lines.append(f"v{name} {name} vss pwl({pwl(points, end)})")
        columns = {}
        for net, points in self.nets.items():
            if "." in net:
                column, inner = net.split(".")
                columns.setdefault(column, {})[inner] = points
            else:
                lines.append(f"v_{net} {net} vss pwl({pwl(points, end)})")
        for column in columns:
            lines.append(f"{column} vss standin_{column}")
        if self.resistor:
            lines.append(f"rload vdd vss {self.resistor}")
        if self.current:
            lines.append(f"iload vdd vss pwl({pwl(self.current, end)})")
        lines.append(".ends")
        for column, inner_nets in columns.items():
            lines.append(f".subckt standin_{column} vss")
            for inner, points in inner_nets.items():
                lines.append(f"v_{inner} {inner} vss pwl({pwl(points, end)})")
            lines.append(".ends")
        return "\n".join(lines) + "\n"


BLOCK_PORTS = (["we0", "we1"] + [f"wa{p}{b}" for p in (0, 1) for b in range(4)]
               + [f"wd{p}_{b}" for p in (0, 1) for b in range(mb.BITS)] + ["vdd", "vss"])
# a written cell takes its new value this long after its cycle's edge
SETTLE = 1.5e-9


def steps(events, end):
    """PWL points of a level that steps to each (time, level) in 50 ps."""
    events = sorted(events)
    level = events[0][1]
    points = [(0, level)]
    for time, new in events[1:]:
        points += [(time, level), (time + 50e-12, new)]
        level = new
    points.append((end, level))
    return " ".join(f"{time:.6e} {value:.4g}" for time, value in points)


class BlockStandIn:
    """An ideal stand-in for rf_wpath whose real cells take each expected value SETTLE after
    the edge of the cycle that writes it. q and qb of each cell are lists of (time, level)
    steps that a test can add to."""

    def __init__(self, bench, contents=None):
        self.bench = bench
        self.q = {}
        self.qb = {}
        self.nets = {}
        memory = dict(bench.preload)
        cells = [(w, b) for w in range(mb.WORDS) for b in mb.real_bits(w)]
        for cell in cells:
            self.q[cell] = [(0, VDD * ((memory[cell[0]] >> cell[1]) & 1))]
        # a cell steps only where its value changes, so a disturbance added by a test stays
        for index, after in (contents or bench.stored()):
            for word, bit in cells:
                level = VDD * ((after[word] >> bit) & 1)
                if level != self.q[(word, bit)][-1][1]:
                    self.q[(word, bit)].append((LEAD + index * CYCLE + SETTLE, level))
        for cell, events in self.q.items():
            self.qb[cell] = [(time, VDD - level) for time, level in events]
        for cycle in bench.cycles:
            if cycle.watch_wwl1 is not None:
                self.nets[f"wwl1_{cycle.watch_wwl1}"] = [(0, 0)]

    def set(self, word, bit, time, level, qb=None):
        """From time on, q of the cell sits at level and qb at its complement or at qb."""
        self.q[(word, bit)].append((time, level))
        self.qb[(word, bit)].append((time, VDD - level if qb is None else qb))

    def netlist(self, end):
        tree = {}
        for (word, bit), events in self.q.items():
            for name, waves in (("q", self.q), ("qb", self.qb)):
                if waves[(word, bit)] is None:
                    continue
                net = mb.cell_net(word, bit, name).replace("xrf.", "")
                self.nets[net] = waves[(word, bit)]
        for net, events in self.nets.items():
            *path, leaf = net.split(".")
            node = tree
            for part in path:
                node = node.setdefault(part, {})
            node[leaf] = events
        lines = []

        def subcircuit(name, ports, node):
            body = [f".subckt {name} {ports}"]
            for key, value in node.items():
                if isinstance(value, dict):
                    child = f"{name}_{key}"
                    body.append(f"{key} vss {child}")
                    subcircuit(child, "vss", value)
                elif value is not None:
                    body.append(f"v_{key} {key} vss pwl({steps(value, end)})")
            body.append(".ends")
            lines.extend(body)

        ports = " ".join(BLOCK_PORTS[:23]) + "\n+ " + " ".join(BLOCK_PORTS[23:])
        subcircuit("rf_wpath", ports, tree)
        return "\n".join(lines) + "\n"


def run(bench, stand_in):
    """Write the bench with the stand-in macro, run ngspice and return its figures and log."""
    text = bench.deck()
    cycles = len(bench.cycles)
    end = LEAD + (cycles + 1) * CYCLE
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "standin.spice").write_text(stand_in.netlist(end))
        text = text.replace(f".include {bench.netlist}", f".include {folder / 'standin.spice'}")
        text = "\n".join(line for line in text.splitlines() if not line.startswith("spreset"))
        title, rest = text.split("\n", 1)
        deck = folder / "deck.sp"
        deck.write_text(f"{title}\n{header()}\n{rest}\n")
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                                cwd=folder, timeout=600)
    log = result.stdout + result.stderr
    if re.search(r"^Error", log, flags=re.M):
        # any ngspice error voids the run, as in sign-off
        return {}, log
    figures = {}
    for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, flags=re.M):
        figures.setdefault(name, []).append(float(value))
    return figures, log


class Schedule(unittest.TestCase):
    def test_every_bench_reads_only_known_words_not_being_written(self):
        for make in mb.BENCHES:
            bench = make()
            if isinstance(bench, mb.BlockBench):
                continue
            print(f"checking the schedule of {bench.name}")
            reads = list(bench.reads())
            self.assertTrue(reads, bench.name)
            for index, port, word, value in reads:
                self.assertIsNotNone(value, f"{bench.name} cycle {index}")

    def test_pattern_has_48_cycles_with_two_writes_and_three_reads(self):
        bench = mb.pattern()
        self.assertEqual(len(bench.cycles), 48)
        for cycle in bench.cycles:
            self.assertTrue(all(p is not None and p.enable for p in cycle.write))
            self.assertTrue(all(r is not None for r in cycle.read))

    def test_static_inputs_move_at_plus_and_minus_300_ps(self):
        bench = mb.write()
        initial, events = bench.pin_events()["wa00"]
        offsets = {re.sub(r"\{tlead\+\d+\*tcyc\+(.*)\}", r"\1", time) for time, _ in events}
        # a bit that already holds its next value steps away 1 ns before the edge
        self.assertEqual(offsets, {"0.3n+0", "-0.3n+0", "-1n+0"})
        bench = mb.collide()
        _, events = bench.pin_events()["wa10"]
        offsets = {re.sub(r"\{tlead\+\d+\*tcyc\+(.*)\}", r"\1", time) for time, _ in events}
        self.assertIn("-0.3n+-0.1n", offsets)
        self.assertIn("0.3n+0.1n", offsets)

    def test_collision_keeps_port_0_data(self):
        bench = mb.collide()
        stored = dict(bench.stored())
        collisions = [k for k, c in enumerate(bench.cycles)
                      if all(p is not None and p.enable for p in c.write)
                      and c.write[0].addr == c.write[1].addr]
        self.assertEqual(collisions, [0, 4])
        for k in collisions:
            self.assertEqual(stored[k][15], 0xA5A5)
            self.assertEqual(bench.cycles[k].write[1].data, 0x5A5A)
        # port 1 early in the first collision and late in the second
        self.assertEqual([bench.cycles[k].skew for k in collisions], [["0.1n", "-0.1n"], ["-0.1n", "0.1n"]])
        # port 1 alone writes the word that wa0 holds, and the word changes
        self.assertFalse(bench.cycles[5].write[0].enable)
        self.assertEqual(bench.cycles[5].write[0].addr, bench.cycles[5].write[1].addr)
        self.assertNotEqual(stored[4][0], stored[5][0])

    def test_b2b_reads_ones_from_the_same_bits_in_consecutive_cycles(self):
        bench = mb.b2b()
        reads = {(i, p): (w, v) for i, p, w, v in bench.reads()}
        print(f"b2b has {len(bench.cycles)} cycles")
        self.assertLessEqual(len(bench.cycles), 16)
        for port in (0, 1, 2):
            for word in (0, 15):
                pairs = [i for i in range(len(bench.cycles) - 1)
                         if reads.get((i, port)) == (word, mb.FULL) == reads.get((i + 1, port))]
                print(f"port {port} reads word {word} as all ones in cycles {pairs} and the next")
                self.assertTrue(pairs, f"port {port} word {word}")

            # the chopper lost every third pulse, so each column needs three ones in a row
            for bit in range(mb.BITS):
                run = longest = 0
                for i in range(len(bench.cycles)):
                    word, value = reads[(i, port)]
                    run = run + 1 if mb.expected_bit(word, value, bit) else 0
                    longest = max(longest, run)
                self.assertGreaterEqual(longest, 3, f"port {port} bit {bit}")

    def test_b2b_keeps_alternation_checkerboards_and_reads_of_0(self):
        bench = mb.b2b()
        reads = {(i, p): v for i, p, w, v in bench.reads()}
        count = len(bench.cycles)
        for port in (0, 1, 2):
            values = [reads[(i, port)] for i in range(count)]
            turns = [i for i in range(count - 1) if {values[i], values[i + 1]} == {0, mb.FULL}]
            self.assertGreaterEqual(len(turns), 2, f"port {port}")
            self.assertIn(mb.checkerboard(0), values)
            self.assertIn(mb.checkerboard(1), values)

            # zeros on this port beside ones on another while write bitlines move
            moving = [i for i, cycle in enumerate(bench.cycles)
                      if (cycle.wiggle or any(cycle.write)) and values[i] == 0
                      and any(reads[(i, other)] == mb.FULL for other in (0, 1, 2) if other != port)]
            print(f"b2b port {port} reads zeros beside falling bitlines in cycles {moving}")
            self.assertTrue(moving, f"port {port}")

    def test_every_clock_edge_reads_on_all_three_ports(self):
        for make in mb.BENCHES:
            bench = make()
            if isinstance(bench, mb.BlockBench):
                continue
            for index, cycle in enumerate(bench.cycles):
                if cycle.clock:
                    self.assertTrue(all(word is not None for word in cycle.read),
                                    f"{bench.name} cycle {index}")
            ports = {port for _, port, _, _ in bench.reads()}
            print(f"{bench.name} reads on ports {sorted(ports)}")
            self.assertEqual(ports, {0, 1, 2}, bench.name)

    def test_pattern_reads_words_0_and_15_on_port_2(self):
        bench = mb.pattern()
        seen = {(word, value) for _, port, word, value in bench.reads() if port == 2}
        inverse = lambda w: mb.FULL ^ mb.checkerboard(w)
        self.assertIn((0, mb.checkerboard(0)), seen)
        self.assertIn((15, mb.checkerboard(15)), seen)
        self.assertIn((0, inverse(0)), seen)
        positions = {value.bit_length() - 1 for word, value in seen
                     if word in (0, 15) and bin(value).count("1") == 1}
        print(f"pattern: port 2 reads the walking one at bit positions {sorted(positions)}")
        self.assertEqual(positions, set(range(mb.BITS)))

    def test_power_keeps_port_2_on_zeros_in_the_locked_window(self):
        bench = mb.power()
        for index, port, word, value in bench.reads():
            if port == 2 and index < mb.POWER_CYCLES:
                self.assertEqual(value, 0, f"cycle {index}")
            if port == 2 and index >= mb.POWER_CYCLES:
                self.assertEqual(word, bench.cycles[index].read[0], f"cycle {index}")
        self.assertEqual(len(bench.cycles), mb.POWER_CYCLES + mb.THREE_READ_CYCLES)

    def test_every_static_input_moves_on_both_sides_of_its_edges(self):
        for make in (mb.b2b, mb.write, mb.collide, mb.pattern):
            self.check_inputs_move(make())

    def check_inputs_move(self, bench):
        pins = bench.pin_events()
        for bit in range(4):
            if isinstance(bench, mb.BlockBench):
                self.assertNotIn(f"ra2{bit}", pins, bench.name)
            else:
                self.assertIn(f"ra2{bit}", pins, bench.name)
        checked = 0
        for name, (initial, events) in pins.items():
            if name in ("clk", "we0", "we1") or name in SCAN_PINS:
                continue
            changes = set()
            level = initial
            for time, bit in events:
                if bit != level:
                    changes.add(time)
                level = bit
            port = int(name[2])
            write = not name.startswith("ra")
            for k, cycle in enumerate(bench.cycles):
                used = cycle.write[port] is not None if write else cycle.read[port] is not None
                if not used:
                    continue
                edge = cycle.skew[port] if write else "0"
                for offset in (f"-0.3n+{edge}", f"0.3n+{edge}"):
                    self.assertIn(bench.time(k, offset), changes, f"{name} cycle {k} {offset}")
                    checked += 1
        print(f"{bench.name}: {checked} input moves 0.3 ns from an edge")

    def test_block_benches_write_both_values_on_both_ports_over_the_old_value(self):
        for make in (mb.write, mb.collide):
            bench = make()
            before = dict(bench.preload)
            seen = set()
            for k, after in bench.stored():
                for port in (0, 1):
                    op = bench.cycles[k].write[port]
                    if op is None or not op.enable or after[op.addr] != op.data:
                        continue
                    for bit in mb.real_bits(op.addr):
                        value = (op.data >> bit) & 1
                        if (before[op.addr] >> bit) & 1 != value:
                            seen.add((port, value))
                before = after
            print(f"{bench.name}: (port, value) written over the opposite: {sorted(seen)}")
            self.assertEqual(seen, {(0, 0), (0, 1), (1, 0), (1, 1)}, bench.name)

    def test_block_benches_check_before_the_next_inputs_move(self):
        def seconds(time, twe):
            expression = time.strip("{}").replace("tlead", repr(LEAD)).replace("tcyc", repr(CYCLE))
            expression = expression.replace("twe", repr(twe)).replace("n", "e-9").replace("p", "e-12")
            return eval(expression)

        check = float(mb.CHECK_BEFORE_EDGE.rstrip("n")) * 1e-9
        for make in (mb.write, mb.collide):
            bench = make()
            self.assertNotIn("clk", bench.pin_events())
            for twe in (0.4e-9, 3e-9):
                times = sorted(seconds(time, twe) for _, events in bench.pin_events().values()
                               for time, _ in events)
                checks = [LEAD + (k + 1) * CYCLE - check for k in range(len(bench.cycles))]
                for moment in checks:
                    near = [time for time in times if moment - 0.5e-9 < time < moment + 50e-12]
                    self.assertFalse(near, f"{bench.name} twe {twe}: inputs move near the check at {moment}")
                self.assertLess(times[-1], checks[-1], bench.name)
            print(f"{bench.name}: {len(bench.cycles)} cycles, checks clear of every input move")

    def test_block_bench_refuses_a_read(self):
        bench = mb.BlockBench("bad", "bad", [mb.Cycle(w0=mb.Port(3, 1), r0=5)],
                              preload={w: 0 for w in range(mb.WORDS)})
        with self.assertRaises(SystemExit):
            list(bench.stored())

    def test_block_bench_refuses_a_cell_without_preload(self):
        bench = mb.BlockBench("bad", "bad", [mb.Cycle(w0=mb.Port(3, 1))], preload={0: 0, 15: 0})
        with self.assertRaises(SystemExit):
            list(bench.stored())

    def test_reading_a_word_being_written_is_refused(self):
        bench = mb.Bench("bad", "bad", [mb.Cycle(w0=mb.Port(3, 1), r0=3)], preload={3: 0})
        with self.assertRaises(SystemExit):
            list(bench.reads())


class Presets(unittest.TestCase):
    def presets(self, text):
        found = {}
        for line in text.splitlines():
            if line.startswith("spreset"):
                _, net, rail, control, _, model = line.split()
                self.assertEqual((control, model), ("preset", "rf_preset"))
                found[net] = rail
        return found

    def test_every_preloaded_cell_and_latch_has_its_rail(self):
        for make in mb.BENCHES:
            bench = make()
            found = self.presets(bench.deck())
            expected = {}
            if isinstance(bench, mb.BlockBench):
                # write windows and the one sense stage of the block, inside the core
                for pgen in ("xwctl.xpg0", "xwctl.xpg1"):
                    expected[f"xrf.{pgen}.winq"] = "0"
                expected["xrf.xcol15.xcore.xsense0_p"] = "0"
            elif not bench.ramp:
                for pgen in ("xrpgen0", "xrpgen1", "xrpgen2", "xwctl.xpg0", "xwctl.xpg1"):
                    expected[f"xrf.{pgen}.winq"] = "0"
                for column in range(mb.BITS):
                    for port in mb.READ_PORTS:
                        expected[mb.sense_net(column, port, "p")] = "0"
                for word in range(mb.WORDS):
                    for bit in mb.real_bits(word):
                        expected[mb.scan_out_net(word, bit)] = "0"
            for word, value in (bench.preload or {}).items():
                for bit in mb.real_bits(word):
                    expected[mb.cell_net(word, bit, "q")] = "supply" if (value >> bit) & 1 else "0"
            self.assertEqual(found, expected, bench.name)

    def test_presets_open_at_10_ps_and_no_ic_is_left(self):
        text = mb.pattern().deck()
        self.assertIn("vpreset preset 0 pwl(0 1 10p 1 20p 0)", text)
        self.assertNotIn(".ic ", text)


class Measurements(unittest.TestCase):
    def test_access_time_known_answer(self):
        bench = mb.access()
        figures, log = run(bench, StandIn(bench, delay=1.2e-9))
        print("access", figures.get("t_access_ns"))
        self.assertEqual(len(figures.get("t_access_ns", [])), 6, log[-2000:])
        for value in figures["t_access_ns"]:
            # the clk pin lags its source by the kit inverter, a few tens of ps
            self.assertGreater(value, 1.1)
            self.assertLess(value, 1.25)
        self.assertEqual(figures["errors"], [0.0])

    def test_port_2_against_the_slower_port_in_both_orders(self):
        bench = mb.access()
        for first, second in ((1.0e-9, 1.2e-9), (1.2e-9, 1.0e-9)):
            stand_in = StandIn(bench, delays={0: first, 1: second, 2: 1.32e-9})
            figures, log = run(bench, stand_in)
            print("access", first, second, figures.get("t_access_ns"), figures.get("access2_share_pct"))
            self.assertEqual(len(figures.get("access2_share_pct", [])), 2, log[-2000:])
            # the clk pin lags its source by about 30 ps, which every port shares
            for value in figures["access2_share_pct"]:
                self.assertAlmostEqual(value, 110.3, delta=0.5)

        # port 2 faster than both stays below 100%
        stand_in = StandIn(bench, delays={0: 1.1e-9, 1: 1.2e-9, 2: 0.9e-9})
        figures, log = run(bench, stand_in)
        print("access, port 2 faster:", figures.get("access2_share_pct"))
        for value in figures.get("access2_share_pct", [None, None]):
            self.assertIsNotNone(value, log[-2000:])
            self.assertAlmostEqual(value, 74.4, delta=1.0)

    def test_missing_port_2_read_voids_its_figures(self):
        bench = mb.access()
        stand_in = StandIn(bench)
        stand_in.dout["dout2_15"] = []
        figures, log = run(bench, stand_in)
        self.assertLess(len(figures.get("t_access_ns", [])), 6)
        self.assertLess(len(figures.get("access2_share_pct", [])), 2)
        self.assertRegex(log, r"(?i)error")

    def test_one_wrong_bit_is_one_error(self):
        bench = mb.access()
        stand_in = StandIn(bench)
        stand_in.flip(2, 1, 3)
        figures, log = run(bench, stand_in)
        self.assertEqual(figures.get("errors"), [1.0], log[-2000:])

    def test_missing_read_voids_the_run(self):
        bench = mb.access()
        stand_in = StandIn(bench)
        stand_in.dout["dout0_15"] = []
        figures, log = run(bench, stand_in)
        self.assertLess(len(figures.get("t_access_ns", [])), 4)
        self.assertRegex(log, r"(?i)error")

    def test_pulse_width_and_extra_pulses(self):
        bench = mb.pulse()

        def wordlines(stand_in):
            for net in ("rwl0_15", "rwl1_0", "rwl2_15"):
                points = []
                for k in range(4):
                    points += pulse(LEAD + k * CYCLE + 0.5e-9, 0.6e-9)
                stand_in.nets[net] = points
            for net in ("rwl0_0", "rwl1_15", "rwl0_14", "rwl1_1", "rwl2_0", "rwl2_14"):
                stand_in.nets[net] = []

        stand_in = StandIn(bench, width=0.7e-9)
        wordlines(stand_in)
        figures, log = run(bench, stand_in)
        print("pulse", figures.get("pw_ns"), figures.get("extra_pulses"))
        self.assertEqual(len(figures.get("pw_ns", [])), 12, log[-2000:])
        for value in figures["pw_ns"]:
            self.assertAlmostEqual(value, 0.7, delta=0.02)
        self.assertEqual(figures["extra_pulses"], [0.0])

        # one late data-out pulse and one idle wordline pulse
        stand_in = StandIn(bench, width=0.7e-9)
        wordlines(stand_in)
        stand_in.nets["rwl1_1"] = pulse(LEAD + 2 * CYCLE + 0.5e-9, 0.6e-9)
        stand_in.dout["dout0_15"] += pulse(LEAD + 1 * CYCLE + 2.5e-9, 0.5e-9)
        figures, log = run(bench, stand_in)
        self.assertEqual(figures.get("extra_pulses"), [2.0], log[-2000:])

        # port 2: a second wordline pulse after one edge, a pulse on an idle wordline and a
        # second data-out pulse
        stand_in = StandIn(bench, width=0.7e-9)
        wordlines(stand_in)
        stand_in.nets["rwl2_15"] += pulse(LEAD + 1 * CYCLE + 2.0e-9, 0.4e-9)
        stand_in.nets["rwl2_14"] = pulse(LEAD + 3 * CYCLE + 0.5e-9, 0.6e-9)
        stand_in.dout["dout2_15"] += pulse(LEAD + 2 * CYCLE + 2.5e-9, 0.5e-9)
        figures, log = run(bench, stand_in)
        print("pulse, three port 2 faults:", figures.get("extra_pulses"))
        self.assertEqual(figures.get("extra_pulses"), [3.0], log[-2000:])

    def test_port_2_pulse_width_known_answer(self):
        bench = mb.pulse()
        stand_in = StandIn(bench, width=0.7e-9)
        for net in ("rwl0_15", "rwl1_0", "rwl2_15"):
            stand_in.nets[net] = [p for k in range(4) for p in pulse(LEAD + k * CYCLE + 0.5e-9, 0.6e-9)]
        for net in ("rwl0_0", "rwl1_15", "rwl0_14", "rwl1_1", "rwl2_0", "rwl2_14"):
            stand_in.nets[net] = []
        stand_in.dout["dout2_15"] = [p for k in range(4) for p in pulse(LEAD + k * CYCLE + 1e-9, 1.3e-9)]
        figures, log = run(bench, stand_in)
        widths = figures.get("pw_ns", [])
        print("pulse, port 2 at 1.3 ns:", widths)
        self.assertEqual(len(widths), 12, log[-2000:])
        # printed cycle by cycle as ports 0, 1 and 2
        self.assertEqual([round(w, 1) for w in widths[2::3]], [1.3] * 4)
        self.assertEqual([round(w, 1) for w in widths[0::3] + widths[1::3]], [0.7] * 8)

    def test_missing_wordline_voids_the_run(self):
        bench = mb.pulse()
        figures, log = run(bench, StandIn(bench))
        self.assertNotIn("extra_pulses", figures)

    def test_lowest_read_bitline_in_both_orders(self):
        for first, second in ((0.7, 0.8), (0.8, 0.7)):
            bench = mb.b2b()
            stand_in = StandIn(bench)
            for column in range(mb.BITS):
                for port in (0, 1, 2):
                    net = mb.rbl_net(column, port).replace("xrf.", "")
                    stand_in.nets[net] = [(1e-12, VDD)]
            dip = lambda share, k: [(LEAD + k * CYCLE - 0.2e-9, VDD), (LEAD + k * CYCLE - 0.1e-9, share * VDD),
                                    (LEAD + k * CYCLE + 0.1e-9, share * VDD), (LEAD + k * CYCLE + 0.2e-9, VDD)]
            stand_in.nets["xcol3.rbl0"] = [(1e-12, VDD)] + dip(first, 3)
            stand_in.nets["rbl1_7"] = [(1e-12, VDD)] + dip(second, 5)
            figures, log = run(bench, stand_in)
            print("rbl_min_pct", first, second, figures.get("rbl_min_pct"))
            self.assertEqual(len(figures.get("rbl_min_pct", [])), 1, log[-2000:])
            self.assertAlmostEqual(figures["rbl_min_pct"][0], 70.0, delta=0.5)

    def b2b_stand_in(self, bench):
        stand_in = StandIn(bench)
        for column in range(mb.BITS):
            for port in (0, 1, 2):
                net = mb.rbl_net(column, port).replace("xrf.", "")
                stand_in.nets[net] = [(1e-12, VDD)]
        return stand_in

    def test_b2b_known_answer(self):
        bench = mb.b2b()
        figures, log = run(bench, self.b2b_stand_in(bench))
        print("b2b", {name: figures.get(name) for name in ("errors", "rbl_min_pct", "rbl_read0_min_pct")})
        self.assertEqual(figures.get("errors"), [0.0], log[-2000:])
        self.assertAlmostEqual(figures["rbl_min_pct"][0], 100.0, delta=0.01)
        self.assertAlmostEqual(figures["rbl_read0_min_pct"][0], 100.0, delta=0.01)

    def test_b2b_missing_pulse_in_a_consecutive_pair_is_an_error(self):
        bench = mb.b2b()
        reads = {(i, p): (w, v) for i, p, w, v in bench.reads()}
        # second of two reads of word 15 as all ones on port 0
        self.assertEqual(reads[(7, 0)], reads[(8, 0)])
        self.assertEqual(reads[(8, 0)], (15, mb.FULL))
        stand_in = self.b2b_stand_in(bench)
        stand_in.flip(8, 0, 4)
        figures, log = run(bench, stand_in)
        print("b2b, pulse 8 of port 0 bit 4 missing:", figures.get("errors"))
        self.assertEqual(figures.get("errors"), [1.0], log[-2000:])

    def test_b2b_missing_port_2_pulse_in_a_consecutive_pair_is_an_error(self):
        bench = mb.b2b()
        reads = {(i, p): (w, v) for i, p, w, v in bench.reads()}
        self.assertEqual(reads[(7, 2)], reads[(8, 2)])
        self.assertEqual(reads[(8, 2)], (15, mb.FULL))
        stand_in = self.b2b_stand_in(bench)
        stand_in.flip(8, 2, 11)
        figures, log = run(bench, stand_in)
        print("b2b, pulse 8 of port 2 bit 11 missing:", figures.get("errors"))
        self.assertEqual(figures.get("errors"), [1.0], log[-2000:])

    def test_b2b_port_2_recovery_at_an_edge(self):
        bench = mb.b2b()
        stand_in = self.b2b_stand_in(bench)
        k = 6
        stand_in.nets["xcol9.rbl2"] += [(LEAD + k * CYCLE - 0.2e-9, VDD), (LEAD + k * CYCLE - 0.1e-9, 0.6 * VDD),
                                        (LEAD + k * CYCLE + 0.1e-9, 0.6 * VDD), (LEAD + k * CYCLE + 0.2e-9, VDD)]
        figures, log = run(bench, stand_in)
        print("b2b, rbl2 of column 9 at 60% at an edge:", figures.get("rbl_min_pct"))
        self.assertEqual(len(figures.get("rbl_min_pct", [])), 1, log[-2000:])
        self.assertAlmostEqual(figures["rbl_min_pct"][0], 60.0, delta=0.5)

    def test_b2b_one_wrong_bit_is_one_error(self):
        bench = mb.b2b()
        reads = {(i, p): (w, v) for i, p, w, v in bench.reads()}
        self.assertEqual(reads[(12, 0)], (15, 0))
        stand_in = self.b2b_stand_in(bench)
        stand_in.flip(12, 0, 9)
        figures, log = run(bench, stand_in)
        print("b2b, a 1 in a read of 0:", figures.get("errors"))
        self.assertEqual(figures.get("errors"), [1.0], log[-2000:])

    def test_b2b_pulse_held_over_an_edge_counts_once(self):
        bench = mb.b2b()
        stand_in = self.b2b_stand_in(bench)
        stand_in.flip(9, 1, 2)
        stand_in.flip(10, 1, 2)
        stand_in.dout["dout1_2"] += pulse(LEAD + 9 * CYCLE + 1.0e-9, CYCLE + 0.8e-9)
        figures, log = run(bench, stand_in)
        print("b2b, one pulse over cycles 9 and 10 of port 1 bit 2:", figures.get("errors"))
        self.assertEqual(figures.get("errors"), [1.0], log[-2000:])

    def test_b2b_lowest_read_bitline_during_reads_of_0_in_both_orders(self):
        bench = mb.b2b()
        reads = {(i, p): (w, v) for i, p, w, v in bench.reads()}
        self.assertEqual(reads[(11, 0)], (15, 0))
        self.assertEqual(reads[(13, 1)], (15, 0))
        # dips inside the windows, clear of the edges
        dip = lambda share, k: [(LEAD + k * CYCLE + 1.3e-9, VDD), (LEAD + k * CYCLE + 1.4e-9, share * VDD),
                                (LEAD + k * CYCLE + 1.6e-9, share * VDD), (LEAD + k * CYCLE + 1.7e-9, VDD)]
        for first, second in ((0.78, 0.83), (0.83, 0.78)):
            stand_in = self.b2b_stand_in(bench)
            stand_in.nets["xcol15.rbl0"] += dip(first, 11)
            stand_in.nets["rbl1_7"] += dip(second, 13)
            figures, log = run(bench, stand_in)
            print("rbl_read0_min_pct", first, second, figures.get("rbl_read0_min_pct"))
            self.assertEqual(len(figures.get("rbl_read0_min_pct", [])), 1, log[-2000:])
            self.assertAlmostEqual(figures["rbl_read0_min_pct"][0], 78.0, delta=0.5)
            self.assertAlmostEqual(figures["rbl_min_pct"][0], 100.0, delta=0.01)

        # port 2 reads zeros from word 15 in cycles 11 to 13 beside falling read bitlines
        self.assertEqual(reads[(12, 2)], (15, 0))
        for first, second in ((0.76, 0.81), (0.81, 0.76)):
            stand_in = self.b2b_stand_in(bench)
            stand_in.nets["xcol15.rbl2"] += dip(first, 12)
            stand_in.nets["xcol15.rbl0"] += dip(second, 11)
            figures, log = run(bench, stand_in)
            print("rbl_read0_min_pct with port 2", first, second, figures.get("rbl_read0_min_pct"))
            self.assertEqual(len(figures.get("rbl_read0_min_pct", [])), 1, log[-2000:])
            self.assertAlmostEqual(figures["rbl_read0_min_pct"][0], 76.0, delta=0.5)

    def test_power_known_answer(self):
        bench = mb.power()
        stand_in = StandIn(bench)
        stand_in.resistor = "1.08k"
        figures, log = run(bench, stand_in)
        print("p_mw", figures.get("p_mw"))
        self.assertEqual(len(figures.get("p_mw", [])), 1, log[-2000:])
        self.assertAlmostEqual(figures["p_mw"][0], VDD * VDD / 1.08e3 * 1e3, delta=0.03)

    def test_power_windows_known_answer(self):
        bench = mb.power()
        stand_in = StandIn(bench)
        locked = LEAD + mb.POWER_CYCLES * CYCLE
        end = LEAD + (mb.POWER_CYCLES + mb.THREE_READ_CYCLES) * CYCLE
        # 10 mA before the locked window, 2 mA in it, 3 mA after it and 20 mA past the end
        stand_in.current = [(LEAD + 2 * CYCLE - 1e-12, 10e-3), (LEAD + 2 * CYCLE, 2e-3),
                            (locked - 1e-12, 2e-3), (locked, 3e-3),
                            (end - 1e-12, 3e-3), (end, 20e-3)]
        stand_in.current.insert(0, (1e-12, 10e-3))
        figures, log = run(bench, stand_in)
        print("power", figures.get("p_mw"), figures.get("p_three_reads_mw"))
        self.assertEqual(len(figures.get("p_mw", [])), 1, log[-2000:])
        self.assertEqual(len(figures.get("p_three_reads_mw", [])), 1, log[-2000:])
        self.assertAlmostEqual(figures["p_mw"][0], VDD * 2.0, delta=0.02)
        self.assertAlmostEqual(figures["p_three_reads_mw"][0], VDD * 3.0, delta=0.02)

    def test_power_missing_read_is_an_error(self):
        bench = mb.power()
        stand_in = StandIn(bench)
        stand_in.resistor = "1.08k"
        index = mb.POWER_CYCLES + 1
        _, _, word, value = next(r for r in bench.reads() if r[0] == index and r[1] == 2)
        bit = next(b for b in range(mb.BITS) if mb.expected_bit(word, value, b))
        stand_in.flip(index, 2, bit)
        figures, log = run(bench, stand_in)
        print("power, one port 2 pulse missing:", figures.get("read_errors"))
        self.assertEqual(figures.get("read_errors"), [1.0], log[-2000:])



class BlockMeasurements(unittest.TestCase):
    def test_right_run_is_0_on_both_benches(self):
        for make in (mb.write, mb.collide):
            bench = make()
            figures, log = run(bench, BlockStandIn(bench))
            print(bench.name, {name: figures.get(name) for name in ("errors", "wwl1_peak_pct")})
            self.assertEqual(figures.get("errors"), [0.0], log[-2000:])
        self.assertEqual(figures.get("wwl1_peak_pct"), [0.0, 0.0])

    def test_one_wrong_cell_is_one_error(self):
        bench = mb.write()
        stored = dict(bench.stored())
        # word 0 bit 3 is written 1 in cycle 0 and 0 in cycle 2, then left alone in cycle 3
        self.assertEqual([(stored[k][0] >> 3) & 1 for k in (0, 2, 3)], [1, 0, 0])
        stand_in = BlockStandIn(bench)
        stand_in.set(0, 3, LEAD + 2 * CYCLE + SETTLE + 0.2e-9, VDD)
        stand_in.set(0, 3, LEAD + 3 * CYCLE + SETTLE, 0)
        figures, log = run(bench, stand_in)
        print("write, word 0 bit 3 written a cycle late:", figures.get("errors"))
        self.assertEqual(figures.get("errors"), [1.0], log[-2000:])

    def test_disturbed_unwritten_cell_counts_at_every_later_check(self):
        bench = mb.write()
        # word 3 of column 15 is never written and holds 0
        self.assertTrue(all(p is None or p.addr != 3 for c in bench.cycles for p in c.write))
        stand_in = BlockStandIn(bench)
        stand_in.set(3, 15, LEAD + 6 * CYCLE + 1.0e-9, VDD)
        figures, log = run(bench, stand_in)
        print("write, word 3 bit 15 flipped in cycle 6:", figures.get("errors"))
        self.assertEqual(figures.get("errors"), [3.0], log[-2000:])

    def test_levels_against_80_and_20_percent(self):
        bench = mb.write()
        stored = dict(bench.stored())
        self.assertEqual((stored[4][15] >> 7) & 1, 0)
        self.assertEqual((stored[4][0] >> 7) & 1, 1)
        cases = [
            # (word, stored level, q, qb, errors)
            (0, 1, 0.85, 0.15, 0), (0, 1, 0.75, 0.25, 1), (0, 1, 1.0, 0.5, 1),
            (15, 0, 0.15, 0.85, 0), (15, 0, 0.25, 0.75, 1), (15, 0, 0.0, 0.5, 1),
        ]
        for word, level, q, qb, errors in cases:
            stand_in = BlockStandIn(bench)
            # only the check after cycle 4 sees the level
            stand_in.set(word, 7, LEAD + 4 * CYCLE + 3.0e-9, q * VDD, qb=qb * VDD)
            stand_in.set(word, 7, LEAD + 4 * CYCLE + 4.0e-9, level * VDD)
            figures, log = run(bench, stand_in)
            print(f"word {word} bit 7 holding {level} at q {q}, qb {qb}:", figures.get("errors"))
            self.assertEqual(figures.get("errors"), [float(errors)], log[-2000:])

    def test_cells_are_judged_just_before_the_next_inputs_move(self):
        bench = mb.write()
        stored = dict(bench.stored())
        # word 15 bit 0 goes from 1 to 0 in cycle 4
        self.assertEqual([stored[k][15] & 1 for k in (3, 4)], [1, 0])
        for late, errors in ((1.3e-9, 0), (1.1e-9, 1)):
            stand_in = BlockStandIn(bench)
            stand_in.set(15, 0, LEAD + 4 * CYCLE + SETTLE + 0.1e-9, VDD)
            stand_in.set(15, 0, LEAD + 5 * CYCLE - late, 0)
            figures, log = run(bench, stand_in)
            print(f"write, word 15 bit 0 falls {late * 1e9:.1f} ns before the next edge:", figures.get("errors"))
            self.assertEqual(figures.get("errors"), [float(errors)], log[-2000:])

    def test_port_1_winning_both_collisions_counts_every_bit(self):
        bench = mb.collide()
        contents = []
        memory = dict(bench.preload)
        for k, cycle in enumerate(bench.cycles):
            for port in (0, 1):
                op = cycle.write[port]
                if op is not None and op.enable:
                    memory[op.addr] = op.data
            contents.append((k, dict(memory)))
        stand_in = BlockStandIn(bench, contents=contents)
        figures, log = run(bench, stand_in)
        print("collide with port 1 winning:", figures.get("errors"))
        # word 15 wrong in all 16 bits after cycles 0, 1, 2, 4, 5 and 6
        self.assertEqual(figures.get("errors"), [96.0], log[-2000:])

    def test_port_1_wordline_in_a_collision_counts(self):
        bench = mb.collide()
        stand_in = BlockStandIn(bench)
        stand_in.nets["wwl1_15"] = [(0, 0), (LEAD + 4 * CYCLE + 0.8e-9, 0.5 * VDD),
                                    (LEAD + 4 * CYCLE + 1.3e-9, 0)]
        figures, log = run(bench, stand_in)
        print("collide, wwl1_15 at half supply in cycle 4:", figures.get("errors"), figures.get("wwl1_peak_pct"))
        self.assertEqual(figures.get("errors"), [1.0], log[-2000:])
        self.assertEqual(len(figures.get("wwl1_peak_pct", [])), 2)
        self.assertAlmostEqual(figures["wwl1_peak_pct"][0], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["wwl1_peak_pct"][1], 50.0, delta=0.1)

        # 9% of the supply is below the bar
        stand_in.nets["wwl1_15"] = [(0, 0), (LEAD + 0 * CYCLE + 0.8e-9, 0.09 * VDD),
                                    (LEAD + 0 * CYCLE + 1.3e-9, 0)]
        figures, log = run(bench, stand_in)
        self.assertEqual(figures.get("errors"), [0.0], log[-2000:])
        self.assertAlmostEqual(figures["wwl1_peak_pct"][0], 9.0, delta=0.1)

    def test_missing_measure_voids_the_run(self):
        for make, word, bit in ((mb.write, 15, 15), (mb.collide, 0, 4)):
            bench = make()
            stand_in = BlockStandIn(bench)
            stand_in.qb[(word, bit)] = None
            figures, log = run(bench, stand_in)
            print(f"{bench.name} without qb of word {word} bit {bit}:", figures.get("errors"))
            self.assertNotIn("errors", figures)
            self.assertRegex(log, r"(?m)^Error")
            self.assertNotRegex(log, r"(?m)^errors = ")

        # a missing wordline as well
        bench = mb.collide()
        stand_in = BlockStandIn(bench)
        stand_in.nets["wwl1_15"] = None
        figures, log = run(bench, stand_in)
        self.assertNotRegex(log, r"(?m)^errors = ")


if __name__ == "__main__":
    unittest.main()
