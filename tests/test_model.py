# Tests of the model bench's measurements and composition

import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import collect_timing  # noqa: E402
import model_bench as mbench  # noqa: E402
import period_bench as pbench  # noqa: E402
import periods  # noqa: E402

VDD = 1.8
EDGE = 50e-12


def control_section(deck):
    """The .control block of a characterisation deck, which holds its measurements."""
    text = deck if "\n" in deck else (ROOT / "model" / deck).read_text()
    start = text.index(".control")
    return text[start:text.index(".endc") + len(".endc")]


def ramp(events, end):
    """PWL text from (time of the 50% crossing, level) pairs with 50 ps edges."""
    points = ["0 0"]
    level = 0.0
    for time, new in events:
        points.append(f"{time - EDGE / 2:.6e} {level:.4g}")
        points.append(f"{time + EDGE / 2:.6e} {new:.4g}")
        level = new
    points.append(f"{end:.6e} {level:.4g}")
    return " ".join(points)


def stand_in(deck, waves, params, end, supply=True):
    """Run a deck's measurements on ideal waveforms with known crossings."""
    lines = ["stand-in for " + deck.splitlines()[0], "vdd vdd 0 " + str(VDD)]
    if supply:
        lines.append("vsupply supply 0 " + str(VDD))
    for name, value in params.items():
        lines.append(f"v{name} {name} 0 {value}")
    for node, events in waves.items():
        lines.append(f"v_{node} {node} 0 pwl({ramp(events, end)})")
    lines.append(f".tran 5p {end} 0 5p")
    lines.append(control_section(deck))
    lines.append(".end")
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "standin.sp"
        path.write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", str(path)], stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, cwd=folder)
    return result.stdout


def row_waves(*ports):
    """clk edge at 8 ns; each port's window and wordline at the given delays in ns."""
    edge = 8e-9
    waves = {"clk": [(3e-9, VDD), (4e-9, 0), (edge, VDD), (edge + 1e-9, 0)]}
    for port, (win, row, rowoff, close) in enumerate(ports):
        waves[f"win{port}"] = [(edge + win * 1e-9, VDD), (edge + close * 1e-9, 0)]
        waves[f"wl{port}_15"] = [(edge + row * 1e-9, VDD), (edge + rowoff * 1e-9, 0)]
    return waves


class RowMeasures(unittest.TestCase):

    def measure(self, waves):
        print("running char_row measurements on a stand-in", flush=True)
        text = stand_in("char_row.sp", waves, {"ptcyc": "5e-9", "ptlead": "3e-9"}, 12e-9)
        names = [f"{key}{p}" for p in (0, 1, 2) for key in ("t_win", "t_row", "t_rowoff", "t_close")]
        return mbench.tagged_values(text, "row_ns", names)

    def test_known_delays(self):
        values = self.measure(row_waves((0.2, 0.45, 1.2, 1.6), (0.3, 0.7, 1.9, 2.4),
                                        (0.25, 0.9, 1.5, 2.1)))
        expected = {"t_win0": 0.2, "t_row0": 0.45, "t_rowoff0": 1.2, "t_close0": 1.6,
                    "t_win1": 0.3, "t_row1": 0.7, "t_rowoff1": 1.9, "t_close1": 2.4,
                    "t_win2": 0.25, "t_row2": 0.9, "t_rowoff2": 1.5, "t_close2": 2.1}
        for name, value in expected.items():
            self.assertAlmostEqual(values[name], value, delta=0.003, msg=name)

    def test_missing_wordline_fails(self):
        for node in ("wl1_15", "wl2_15", "win2"):
            waves = row_waves((0.2, 0.45, 1.2, 1.6), (0.3, 0.7, 1.9, 2.4), (0.25, 0.9, 1.5, 2.1))
            waves[node] = [(20e-9, VDD)]
            with self.assertRaises(SystemExit, msg=node):
                self.measure(waves)


class ColumnMeasures(unittest.TestCase):

    def measure(self, waves):
        print("running char_column measurements on a stand-in", flush=True)
        text = stand_in("char_column.sp", waves, {"ptlead": "3e-9"}, 10e-9)
        names = [f"{key}{p}" for p in (0, 1, 2) for key in ("t_col", "pw", "t_rec")]
        return mbench.tagged_values(text, "column_ns", names)

    def waves(self):
        lead = 3e-9
        return {
            "rwl0": [(lead, VDD), (lead + 2e-9, 0)],
            "rwl1": [(lead, VDD), (lead + 2e-9, 0)],
            "rwl2": [(lead + 0.1e-9, VDD), (lead + 2e-9, 0)],
            "dout0": [(lead + 0.6e-9, VDD), (lead + 1.5e-9, 0)],
            "dout1": [(lead + 0.8e-9, VDD), (lead + 1.5e-9, 0)],
            "dout2": [(lead + 1.2e-9, VDD), (lead + 2.3e-9, 0)],
            "win0": [(lead - 0.3e-9, VDD), (lead + 2.5e-9, 0)],
            "win1": [(lead - 0.3e-9, VDD), (lead + 2.6e-9, 0)],
            "win2": [(lead - 0.3e-9, VDD), (lead + 2.7e-9, 0)],
            "rbl0": [(1e-9, VDD), (lead + 0.4e-9, 0), (lead + 2.8e-9, VDD)],
            "rbl1": [(1e-9, VDD), (lead + 0.4e-9, 0), (lead + 3.0e-9, VDD)],
            "rbl2": [(1e-9, VDD), (lead + 0.6e-9, 0), (lead + 3.5e-9, VDD)],
        }

    def test_known_delays(self):
        values = self.measure(self.waves())
        # a 50 ps edge reaches 90% 20 ps after its midpoint
        expected = {"t_col0": 0.6, "t_col1": 0.8, "t_col2": 1.1, "pw0": 0.9, "pw1": 0.7,
                    "pw2": 1.1, "t_rec0": 0.32, "t_rec1": 0.42, "t_rec2": 0.82}
        for name, value in expected.items():
            self.assertAlmostEqual(values[name], value, delta=0.003, msg=name)

    def test_missing_pulse_fails(self):
        for node in ("dout1", "dout2", "rbl2"):
            waves = self.waves()
            waves[node] = [(20e-9, VDD)]
            with self.assertRaises(SystemExit, msg=node):
                self.measure(waves)


class CycleMeasures(unittest.TestCase):
    """Five reads of a 1 a port, with a clock edge every 2.5 ns from 3 ns."""

    period = 2.5

    def waves(self, width=0.8, level=VDD, skip=None):
        lead, period = 3e-9, self.period * 1e-9
        waves = {}
        for port in (0, 1, 2):
            dout = []
            rbl = []
            for k in range(6):
                edge = lead + k * period
                if k < 5 and (port, k) != skip:
                    rise = edge + (1.0 + 0.1 * port) * 1e-9
                    dout += [(rise, level), (rise + width * 1e-9, 0)]
                rbl += [(edge + 0.5e-9, 0), (edge + 2.0e-9, VDD)]
            waves[f"dout{port}"] = dout
            waves[f"rbl{port}"] = [(1e-9, VDD)] + rbl
        return waves

    def measure(self, waves):
        print("running char_cycle measurements on a stand-in", flush=True)
        params = {"ptlead": "3e-9", **{f"ptper{p}": f"{self.period}e-9" for p in (0, 1, 2)}}
        text = stand_in("char_cycle.sp", waves, params, 20e-9)
        return mbench.lenient_values(text, "cycle_s", "cycle_v")

    def test_known_reads(self):
        values = self.measure(self.waves())
        for port in (0, 1, 2):
            for k in range(5):
                self.assertAlmostEqual(values[f"r{port}_{k}"] - values[f"e{port}_{k}"],
                                       1.0 + 0.1 * port, delta=0.003)
                self.assertAlmostEqual(values[f"f{port}_{k}"] - values[f"r{port}_{k}"], 0.8,
                                       delta=0.003)
                self.assertGreater(values[f"peak{port}_{k}"], 0.99)
            self.assertEqual(pbench.cycle_check(values, port, self.period), [])

    def test_short_pulse_fails(self):
        values = self.measure(self.waves(width=0.45))
        for port in (0, 1, 2):
            self.assertTrue(pbench.cycle_check(values, port, self.period))

    def test_missing_read_fails_its_port_only(self):
        for missing in (1, 2):
            values = self.measure(self.waves(skip=(missing, 2)))
            for port in (0, 1, 2):
                reasons = pbench.cycle_check(values, port, self.period)
                if port == missing:
                    self.assertIn("read 2 gave no pulse of its own", reasons)
                else:
                    self.assertEqual(reasons, [])

    def test_low_pulse_fails(self):
        values = self.measure(self.waves(level=0.7 * VDD))
        self.assertTrue(pbench.cycle_check(values, 0, self.period))

    def test_slow_bitline_fails(self):
        values = {}
        for k in range(5):
            values.update({f"e0_{k}": 2.5 * k, f"r0_{k}": 2.5 * k + 1.0,
                           f"f0_{k}": 2.5 * k + 1.8, f"peak0_{k}": 1.0, f"rbl0_{k}": 0.95})
        self.assertEqual(pbench.cycle_check(values, 0, 2.5), [])
        values["rbl0_3"] = 0.89
        self.assertEqual(pbench.cycle_check(values, 0, 2.5),
                         ["read 3 bitline at 89.0% at the next edge"])
        values["rbl0_3"] = 0.95
        values["f0_4"] = values["r0_4"] + 1.45
        self.assertEqual(pbench.cycle_check(values, 0, 2.5), ["read 4 pulse 1.450 ns"])
        values["f0_4"] = None
        self.assertEqual(pbench.cycle_check(values, 0, 2.5), ["read 4 not measured"])


class WriteMeasures(unittest.TestCase):
    """Two writes a port: port 0 every 1.8 ns, port 1 every 2.9 ns, from 2 ns."""

    def waves(self, early=0.0):
        lead = 2e-9
        waves = {}
        timing = {0: (1.8, 0.2, 0.45, 1.2, 1.55), 1: (2.9, 0.2, 1.15, 1.9, 2.25)}
        for port, (period, win, line, line_off, close) in timing.items():
            first, second = lead, lead + period * 1e-9
            waves[f"we{port}"] = [(first, VDD), (first + 1e-9, 0), (second, VDD), (second + 1e-9, 0)]
            waves[f"wwin{port}"] = []
            node = "wl0_15" if port == 0 else "wl1_0"
            waves[node] = []
            for start, shift in ((first, 0.0), (second, early if port == 1 else 0.0)):
                waves[f"wwin{port}"] += [(start + win * 1e-9, VDD), (start + close * 1e-9, 0)]
                waves[node] += [(start + (line - shift) * 1e-9, VDD), (start + line_off * 1e-9, 0)]
            waves[f"xwctl.xpg{port}.arm"] = [(1e-9, VDD), (first + 0.25e-9, 0),
                                             (first + (close - 0.02) * 1e-9, VDD),
                                             (second + 0.25e-9, 0), (second + (close - 0.02) * 1e-9, VDD)]
        waves["go1"] = [(lead + 0.95e-9, VDD), (lead + 2.3e-9, 0),
                        (lead + (2.9 + 0.95 - early) * 1e-9, VDD), (lead + 5.2e-9, 0)]
        return waves

    def measure(self, waves):
        print("running char_write measurements on a stand-in", flush=True)
        params = {"ptlead": "2e-9", "ptper0": "1.8e-9", "ptper1": "2.9e-9"}
        text = stand_in("char_write.sp", waves, params, 9e-9)
        return mbench.lenient_values(text, "write_s", "write_v")

    def test_known_delays(self):
        values = self.measure(self.waves())
        expected = {"w1_0": 0.2, "l1_0": 0.45, "f1_0": 1.2, "c1_0": 1.55, "r1_0": 1.53,
                    "w1_1": 0.2, "l1_1": 1.15, "f1_1": 1.9, "c1_1": 2.25, "g1_1": 0.95}
        for name, value in expected.items():
            port = name[-1]
            self.assertAlmostEqual(values[name] - values[f"a1_{port}"], value, delta=0.003, msg=name)
        self.assertAlmostEqual(values["a2_1"] - values["a1_1"], 2.9, delta=0.003)
        self.assertAlmostEqual(values["peak1_0"], 1.0, delta=0.01)
        self.assertEqual(pbench.write_check(values, 0), [])
        self.assertEqual(pbench.write_check(values, 1), [])

    def test_early_go1_fails(self):
        values = self.measure(self.waves(early=0.3))
        self.assertEqual(pbench.write_check(values, 0), [])
        self.assertEqual(pbench.write_check(values, 1),
                         ["go1 rose 0.650 ns after we, first write 0.950 ns"])

    def test_dropped_write_fails(self):
        waves = self.waves()
        waves["wwin1"] = waves["wwin1"][:2]
        values = self.measure(waves)
        self.assertEqual(pbench.write_check(values, 0), [])
        self.assertEqual(pbench.write_check(values, 1), ["second write not measured"])

    def test_tolerance_both_ways(self):
        first = {"a1_1": 0.0, "c1_1": 2.0, "g1_1": 1.0, "peak1_1": 1.0}
        for shift, good in ((0.015, True), (-0.015, True), (0.025, False), (-0.025, False)):
            values = dict(first, a2_1=3.0, c2_1=5.0, g2_1=4.0 + shift, peak2_1=1.0)
            self.assertEqual(pbench.write_check(values, 1) == [], good, shift)
            values = dict(first, a2_1=3.0, c2_1=5.0 + 2 * shift, g2_1=4.0, peak2_1=1.0)
            self.assertEqual(pbench.write_check(values, 1) == [], good, shift)
        values = dict(first, a2_1=3.0, c2_1=5.0, g2_1=4.0, peak2_1=0.9)
        self.assertEqual(pbench.write_check(values, 1), ["wordline peaks at 90%, first write 100%"])
        values["peak1_1"] = 0.92
        self.assertEqual(pbench.write_check(values, 1), [])


class Search(unittest.TestCase):

    def test_bisection_per_port(self):
        thresholds = {0: 2.37, 1: 3.91}
        runs = []

        def trial(periods):
            runs.append(dict(periods))
            return {p: [] if periods[p] >= thresholds[p] else ["too short"] for p in periods}

        found, resolution = pbench.bisect("test", {0: 1.0, 1: 1.0}, {0: 5.0, 1: 5.0}, 6, trial)
        self.assertEqual(len(runs), 7)
        for port in (0, 1):
            self.assertAlmostEqual(resolution[port], 4.0 / 64)
            self.assertGreaterEqual(found[port], thresholds[port])
            self.assertLess(found[port] - thresholds[port], resolution[port])

    def test_top_must_pass(self):
        def trial(periods):
            return {0: [], 1: ["too short"]}
        with self.assertRaises(SystemExit):
            pbench.bisect("test", {0: 1.0, 1: 1.0}, {0: 5.0, 1: 5.0}, 3, trial)

    def test_earlier_top_run_is_reused(self):
        runs = []

        def trial(periods):
            runs.append(periods)
            return {0: [], 1: []}
        found, _ = pbench.bisect("test", {0: 1.0, 1: 2.0}, {0: 5.0, 1: 5.0}, 2, trial,
                                 {0: [], 1: []})
        self.assertEqual(len(runs), 2)
        self.assertEqual(found, {0: 2.0, 1: 2.75})


class PeriodDeck(unittest.TestCase):
    """The macro deck's read checks on ideal data-out pulses."""

    tcyc, twp, lead, opens = 2.4, 2.9, 3.0, 0.6

    def reads(self):
        bench = periods.PeriodBench(periods.CYCLES, self.tcyc, self.twp, self.opens)
        starts = []
        for index in range(len(periods.CYCLES)):
            before = [row[0] for row in periods.CYCLES[:index]]
            starts.append(self.lead + before.count("twp") * self.twp + before.count("tcyc") * self.tcyc)
        return list(bench.reads()), starts

    def waves(self, flip=None, width=0.9):
        reads, starts = self.reads()
        waves = {f"dout{p}_{b}": [] for p in (0, 1, 2) for b in range(16)}
        for index, port, word, value in reads:
            for bit in range(16):
                one = periods.expected_bit(word, value, bit)
                if (index, port, bit) == flip:
                    one = 1 - one
                if one:
                    rise = (starts[index] + 1.2) * 1e-9
                    waves[f"dout{port}_{bit}"] += [(rise, VDD), (rise + width * 1e-9, 0)]
        return waves, starts

    def measure(self, waves, end):
        print("running the period deck's read checks on a stand-in", flush=True)
        deck = periods.deck(self.tcyc, self.twp, self.opens)
        params = {"ptlead": f"{self.lead}e-9", "ptcyc": f"{self.tcyc}e-9", "ptwp": f"{self.twp}e-9"}
        return stand_in(deck, waves, params, end)

    def test_every_read_its_own_measure(self):
        deck = periods.deck(self.tcyc, self.twp, self.opens)
        reads, _ = self.reads()
        self.assertEqual(deck.count("meas tran r"), 16 * len(reads))
        self.assertEqual(len(reads), 18)
        for port in (0, 1, 2):
            self.assertEqual(sum(1 for _, p, word, _ in reads if p == port and word == 15), 3)
        self.assertNotIn(".q 0 preset", deck)
        self.assertNotIn("_q 0 preset", deck)
        self.assertNotIn(".q supply preset", deck)
        self.assertNotIn("_q supply preset", deck)
        self.assertIn(".param tcyc=2.4000n tckh=1n twe=1n tlead=3n twp=2.9000n", deck)

    def test_transient_covers_the_last_window(self):
        for opens in (0.3, 0.9):
            deck = periods.deck(self.tcyc, self.twp, opens)
            stop = re.search(r"^\.tran 20p \{(.*)\} 0 100p$", deck, flags=re.M).group(1)
            names = {"tlead": self.lead, "twp": self.twp, "tcyc": self.tcyc}
            value = eval(stop.replace("n", ""), {}, names)
            twp_count = sum(1 for row in periods.CYCLES if row[0] == "twp")
            last_close = self.lead + twp_count * self.twp + (len(periods.CYCLES) - twp_count) * self.tcyc + opens
            self.assertGreater(value, last_close, opens)

    def test_writes_change_their_cells(self):
        memory = {}
        changed = 0
        for _, write0, write1, _, _, _ in periods.CYCLES:
            for write in (write1, write0):
                if write is not None and write.addr in memory:
                    self.assertNotEqual(memory[write.addr] & (1 << 15), write.data & (1 << 15))
                    changed += 1
                if write is not None:
                    memory[write.addr] = write.data
        self.assertEqual(changed, 6)

    def test_right_data_reads_clean(self):
        waves, starts = self.waves()
        text = self.measure(waves, (starts[-1] + self.tcyc + 1.0) * 1e-9)
        self.assertEqual(mbench.printed_values(text, "period_errors"), [0.0])

    def test_last_pulse_past_the_edge_is_not_the_next_read(self):
        # each pulse ends 0.4 ns after the next edge, still high where the old window opened
        waves, starts = self.waves(width=self.tcyc - 1.2 + 0.4)
        text = self.measure(waves, (starts[-1] + self.tcyc + 1.0) * 1e-9)
        self.assertEqual(mbench.printed_values(text, "period_errors"), [0.0])

    def test_one_wrong_bit_counts(self):
        for flip in ((11, 1, 15), (9, 2, 15), (12, 2, 15)):
            waves, starts = self.waves(flip=flip)
            text = self.measure(waves, (starts[-1] + self.tcyc + 1.0) * 1e-9)
            self.assertEqual(mbench.printed_values(text, "period_errors"), [1.0], flip)

    def test_missing_supply_voids_the_run(self):
        waves, starts = self.waves(flip=(11, 1, 15))
        deck = periods.deck(self.tcyc, self.twp, self.opens)
        params = {"ptlead": f"{self.lead}e-9", "ptcyc": f"{self.tcyc}e-9", "ptwp": f"{self.twp}e-9"}
        text = stand_in(deck, waves, params, (starts[-1] + self.tcyc + 1.0) * 1e-9, supply=False)
        self.assertEqual(mbench.printed_values(text, "period_errors"), [])

    def test_missing_read_voids_the_run(self):
        waves, starts = self.waves()
        text = self.measure(waves, (starts[-1] + 1.0) * 1e-9)
        self.assertEqual(mbench.printed_values(text, "period_errors"), [])


class TimingFile(unittest.TestCase):

    def write(self, text, folder=None, name="timing.svh"):
        folder = pathlib.Path(folder or tempfile.mkdtemp())
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / name
        path.write_text(text)
        return path

    def full(self, names=collect_timing.NAMES, value="1.2345"):
        return "".join(f"`define {name} {value}\n" for name in names)

    def test_reads_every_name(self):
        values = collect_timing.read_timing(self.write(self.full()))
        self.assertEqual(values["RF_T_WPERIOD1"], "1.2345")
        self.assertEqual(values["RF_T_ACCESS2"], "1.2345")

    def test_missing_name_fails(self):
        for name in ("RF_T_WRITE1", "RF_T_ACCESS2"):
            with self.assertRaises(SystemExit, msg=name):
                collect_timing.read_timing(self.write(self.full().replace(name, "RF_T_OTHER")))

    def test_garbled_value_fails(self):
        with self.assertRaises(SystemExit):
            collect_timing.read_timing(self.write(self.full().replace("1.2345", "abc", 1)))

    def runs(self, skip=None):
        """A run folder with each bench's timing at every corner, values telling bench and corner."""
        folder = pathlib.Path(tempfile.mkdtemp())
        for bench, names in collect_timing.BENCH_NAMES.items():
            for k, corner in enumerate(collect_timing.CORNERS):
                if (bench, corner) != skip:
                    value = f"{1 + k}.{1 if bench == 'model' else 2}"
                    self.write(self.full(names, value), folder / "spec" / bench / corner)
        return folder

    def test_both_benches_per_corner(self):
        print("collecting timing from a stand-in run folder", flush=True)
        runs = self.runs()
        out = pathlib.Path(tempfile.mkdtemp()) / "timing"
        subprocess.run([sys.executable, str(ROOT / "model" / "collect_timing.py"), str(out),
                        str(runs)], check=True, stdout=subprocess.PIPE)
        for k, corner in enumerate(collect_timing.CORNERS):
            values = collect_timing.read_timing(out / f"{corner}.svh")
            self.assertEqual(values["RF_T_ACCESS2"], f"{1 + k}.1")
            self.assertEqual(values["RF_T_PULSE"], f"{1 + k}.1")
            self.assertEqual(values["RF_T_CYCLE"], f"{1 + k}.2")
            self.assertEqual(values["RF_T_WPERIOD1"], f"{1 + k}.2")

    def test_missing_bench_run_fails(self):
        for skip in (("periods", "ss"), ("model", "fs")):
            with self.assertRaises(SystemExit, msg=str(skip)):
                collect_timing.find_runs([self.runs(skip)])

    def test_bench_must_write_its_own_names(self):
        folder = self.runs()
        path = folder / "spec" / "periods" / "tt" / "timing.svh"
        path.write_text(self.full(collect_timing.BENCH_NAMES["model"]))
        runs = collect_timing.find_runs([folder])
        with self.assertRaises(SystemExit):
            collect_timing.read_timing(runs[("periods", "tt")], collect_timing.BENCH_NAMES["periods"])


class Composition(unittest.TestCase):

    def blocks(self, rows, columns, pulses=(0.8, 1.0, 0.9)):
        row = {f"t_row{p}": value for p, value in enumerate(rows)}
        column = {f"t_col{p}": value for p, value in enumerate(columns)}
        column.update({f"pw{p}": value for p, value in enumerate(pulses)})
        return mbench.access_timing(row, column)

    def test_sums_per_port(self):
        delays = self.blocks((0.4, 0.5, 0.45), (0.7, 0.6, 0.9))
        self.assertAlmostEqual(delays["RF_T_ACCESS0"], 1.1)
        self.assertAlmostEqual(delays["RF_T_ACCESS1"], 1.1)
        self.assertAlmostEqual(delays["RF_T_ACCESS2"], 1.35)
        self.assertAlmostEqual(delays["RF_T_PULSE"], 0.9)

    def test_each_port_takes_its_own_blocks(self):
        for slow in (0, 1, 2):
            rows = [0.4, 0.4, 0.4]
            columns = [0.6, 0.6, 0.6]
            rows[slow] = 0.8
            columns[slow] = 1.2
            delays = self.blocks(rows, columns)
            for port in (0, 1, 2):
                want = 2.0 if port == slow else 1.0
                self.assertAlmostEqual(delays[f"RF_T_ACCESS{port}"], want, msg=(slow, port))

    def test_pulse_is_the_mean_of_every_port(self):
        self.assertAlmostEqual(self.blocks((0.4,) * 3, (0.6,) * 3, (0.6, 0.6, 1.2))["RF_T_PULSE"], 0.8)
        self.assertAlmostEqual(self.blocks((0.4,) * 3, (0.6,) * 3, (1.2, 0.6, 0.6))["RF_T_PULSE"], 0.8)

    def test_missing_port_fails(self):
        with self.assertRaises(KeyError):
            self.blocks((0.4, 0.5), (0.7, 0.6, 0.9))

    def test_cycle_takes_the_slowest_port_in_every_order(self):
        write = {"t_wclose0": 1.55, "t_wclose1": 2.3}
        wperiod = {0: 1.6, 1: 3.0}
        for slow in (0, 1, 2):
            floor = {p: 2.0 for p in (0, 1, 2)}
            cycle = {p: 2.2 for p in (0, 1, 2)}
            cycle[slow] = 2.6
            self.assertAlmostEqual(pbench.timing(floor, cycle, write, wperiod)["RF_T_CYCLE"], 2.6,
                                   msg=slow)
            floor[slow] = 2.9
            self.assertAlmostEqual(pbench.timing(floor, cycle, write, wperiod)["RF_T_CYCLE"], 2.9,
                                   msg=slow)

    def test_searched_periods(self):
        floor = {0: 1.8, 1: 2.1, 2: 1.9}
        write = {"t_wclose0": 1.55, "t_wclose1": 2.3}
        delays = pbench.timing(floor, {0: 1.9, 1: 2.0, 2: 1.95}, write, {0: 1.6, 1: 3.00001})
        self.assertAlmostEqual(delays["RF_T_CYCLE"], 2.1)
        self.assertAlmostEqual(delays["RF_T_WRITE0"], 1.55)
        self.assertAlmostEqual(delays["RF_T_WRITE1"], 2.3)
        self.assertAlmostEqual(delays["RF_T_WPERIOD0"], 1.6)
        self.assertAlmostEqual(delays["RF_T_WPERIOD1"], 3.0001)
        delays = pbench.timing(floor, {0: 1.9, 1: 2.0, 2: 1.95}, write, {0: 1.2, 1: 2.0})
        self.assertAlmostEqual(delays["RF_T_WPERIOD0"], 1.55)
        self.assertAlmostEqual(delays["RF_T_WPERIOD1"], 2.3)

    def test_garbled_value_fails(self):
        with self.assertRaises(SystemExit):
            mbench.tagged_values("row_ns t_row0=abc\n", "row_ns", ["t_row0"])

    def test_extra_value_may_be_missing(self):
        text = "row_ns t_row0=4.0e-10\n"
        self.assertEqual(mbench.tagged_values(text, "row_ns", ["t_row0"], ["t_slew0"]),
                         {"t_row0": 0.4})
        with self.assertRaises(SystemExit):
            mbench.tagged_values(text, "row_ns", ["t_row0", "t_slew0"])

    def test_printed_values_in_order(self):
        text = "t_access_ns = 1.0e+00\nerrors = 0\nt_access_ns = 2.5e+00\n"
        self.assertEqual(mbench.printed_values(text, "t_access_ns"), [1.0, 2.5])


class AccessComparison(unittest.TestCase):
    """The model's access bench, the transistor path's printout and the error per read."""

    def model_run(self, delays):
        print("running the model's access bench in Icarus", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            mbench.write_timing(folder, delays)
            binary = pathlib.Path(folder) / "access_tb.vvp"
            subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", str(binary),
                            str(ROOT / "model" / "access_tb.sv"), str(ROOT / "model" / "rf16x16.sv")],
                           check=True)
            result = subprocess.run(["vvp", "-n", str(binary)], stdout=subprocess.PIPE, text=True)
        return mbench.model_access(result.stdout)

    def test_model_gives_each_port_its_own_access(self):
        for order in ((1.1, 1.3, 1.7), (1.7, 1.3, 1.1)):
            delays = {f"RF_T_ACCESS{p}": value for p, value in enumerate(order)}
            delays["RF_T_PULSE"] = 0.8
            access = self.model_run(delays)
            self.assertEqual(len(access), 6)
            for (port, cycle), value in access.items():
                self.assertAlmostEqual(value, order[port], delta=0.001, msg=(port, cycle))

    def printout(self, times, errors="0"):
        return "".join(f"t_access_ns = {value}\n" for value in times) + f"errors = {errors}\n"

    def test_path_order(self):
        path, wrong = mbench.path_access(self.printout([1.0, 1.1, 1.2, 2.0, 2.1, 2.2]))
        self.assertEqual(path, {(0, 1): 1.0, (1, 1): 1.1, (2, 1): 1.2,
                                (0, 2): 2.0, (1, 2): 2.1, (2, 2): 2.2})
        self.assertEqual(wrong, 0)

    def test_path_missing_or_garbled_fails(self):
        for text in (self.printout([1.0, 1.1, 1.2, 2.0, 2.1]),
                     self.printout([1.0, 1.1, 1.2, 2.0, 2.1, 2.2, 2.3]),
                     self.printout([1.0, 1.1, 1.2, 2.0, 2.1, "x"]),
                     self.printout([1.0, 1.1, 1.2, 2.0, 2.1, 2.2]).replace("errors = 0\n", ""),
                     self.printout([1.0, 1.1, 1.2, 2.0, 2.1, 2.2]) + "errors = 0\n"):
            with self.assertRaises(SystemExit):
                mbench.path_access(text)

    def test_wrong_data_fails_every_read(self):
        path, wrong = mbench.path_access(self.printout([1.0, 1.1, 1.2, 2.0, 2.1, 2.2], errors="3"))
        self.assertEqual(wrong, 3)
        model = dict(path)
        errors = mbench.access_errors(model, path, wrong)
        print(f"errors with 3 wrong bits and a model equal to the transistors: {errors}")
        self.assertEqual(len(errors), 6)
        for value in errors.values():
            self.assertGreater(value, 15.0)
        self.assertEqual(mbench.access_errors(model, path), {key: 0.0 for key in path})

    def test_model_printout_missing_or_garbled_fails(self):
        lines = [f"model_access_ns port={p} cycle={c} value=1.2000" for c in (1, 2) for p in (0, 1, 2)]
        self.assertEqual(len(mbench.model_access("\n".join(lines))), 6)
        for broken in ("\n".join(lines[:-1]),
                       "\n".join(lines).replace("port=2 cycle=2 value=1.2000", "port=2 cycle=2 value=abc"),
                       "\n".join(lines + lines[:1])):
            with self.assertRaises(SystemExit):
                mbench.model_access(broken)

    def test_error_per_read(self):
        path = {(0, 1): 1.0, (1, 1): 2.0, (2, 1): 1.25}
        model = {(0, 1): 1.1, (1, 1): 1.0, (2, 1): 1.25}
        errors = mbench.access_errors(model, path)
        self.assertAlmostEqual(errors[(0, 1)], 10.0)
        self.assertAlmostEqual(errors[(1, 1)], 50.0)
        self.assertAlmostEqual(errors[(2, 1)], 0.0)


if __name__ == "__main__":
    unittest.main()
