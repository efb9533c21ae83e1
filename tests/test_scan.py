# Tests of the scan word bench writer and its measurements

import math
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import make_scan as ms  # noqa: E402

WRITER = ROOT / "benches" / "make_scan.py"
CHECKERBOARD = 0x5555
INVERSE = 0xAAAA
LEAD = 1000
PERIOD = 3000

SCHEDULE_HEAD = """\
sca_high  1n
scb_high  1n
gap       0.5n
edge      50p
lead      1n
preset    0xaaaa
next      0
"""

# Ideal stand-ins for the kit inverter and the scan blocks. Each latch is a 1 pF node behind
# a switch that closes as its clock passes half of 1.8 V, and so follows the last cell's L2
# through 100 fF and a resistor of rrise or rfall, so its delay is that RC times ln 2.
STAND_INS = """\
* stand-ins
.param rrise=1k rfall=1k
.model standin_sw sw vt=0.9 vh=0 ron=1 roff=1e12

.subckt sky130_fd_sc_hd__inv_2 a vgnd vnb vpb vpwr y
by y 0 v=v(vpwr)-v(a)
.ends

.subckt rf_cell wwl0 wwl1 rwl0 rwl1 rwl2 sca scb si sib so sob wbl0 wblb0 wbl1 wblb1 rbl0 rbl1 rbl2 vdd vss
bin in 0 v=v(vdd)*(v(si) > v(sib))
sa in q {write_clock} 0 standin_sw
cq q 0 1p
bqb qb 0 v=v(vdd)-v(q)
bl1 l1 0 v=v(vdd)*(v(q) > v(qb))
sb l1 so {capture_clock} 0 standin_sw
cso so 0 1p
bsob sob 0 v=v(vdd)-v(so)
.ends

.subckt rf_scpin sca scb si so_last sca_g scb_g si0 sib0 so vdd vss
bsca sca_g 0 v=v(sca)
bscb scb_g 0 v=v(scb)
bsi si0 0 v=v(si)
bsib sib0 0 v=v(vdd)-v(si)
bstep step 0 v=v(vdd)*(v(so_last) > v(vdd)/2)
bcharge 0 slow i=(v(step)-v(slow))/(v(step) > v(slow) ? rrise : rfall)
cslow slow 0 100f
bso so 0 v=v(slow)
.ends

.subckt rf_scdrv sca_g scb_g sca scb vdd vss
bsca sca 0 v=v(sca_g)
bscb scb 0 v=v(scb_g)
.ends

.subckt rf_scedge so sob si sib vdd vss
bsi si 0 v=v(so)
bsib sib 0 v=v(sob)
.ends
"""


def committed():
    return ms.parse(ms.SCHEDULE.read_text(), ms.SCHEDULE.name)


def schedule_with(changes=None, lines="1 yes yes 0 so cells\n"):
    head = SCHEDULE_HEAD
    for key, value in (changes or {}).items():
        head = re.sub(rf"^{key}\s+\S+$", f"{key} {value}", head, flags=re.M)
    return head + lines


def bits(value):
    return [(value >> bit) & 1 for bit in range(ms.BITS)]


def pulses(text, pin):
    """(rise, fall) pairs in ps of a pin, at the 50% points of its source's complement."""
    match = re.search(rf"^vsrc_{pin} src_{pin} 0 pwl\((.*?)\)$", text, flags=re.M | re.S)
    values = match.group(1).replace("\n+", " ").split()
    points = [(values[k], values[k + 1]) for k in range(0, len(values), 2)]
    high = [level == "0" for _, level in points]
    to_ps = lambda time: round(float(time[:-1]) * 1000)
    edges = []
    for k in range(1, len(points)):
        if high[k] != high[k - 1]:
            middle = (to_ps(points[k - 1][0]) + to_ps(points[k][0])) // 2
            edges.append((middle, high[k]))
    return high[0], edges


def so_checks(text):
    """Expected so level and sample time in ps after each checked line, from the deck."""
    checks = {}
    for line, at, level in re.findall(
            r"^meas tran so_(\d+) find v\(so\) at=(\S+)n > /dev/null\n"
            r"let wrong\d+ = wrong\d+ \(?\+ \(\(so_\d+ (lt vone|gt vzero)\)\)", text, flags=re.M):
        checks[int(line)] = (1 if level == "lt vone" else 0, round(float(at) * 1000))
    return checks


class ScheduleTest(unittest.TestCase):
    def test_committed_schedule(self):
        print("\n  the committed table: 49 lines at the scan rules' bounds")
        schedule = committed()
        self.assertEqual(schedule.timing, {"sca_high": 1000, "scb_high": 1000, "gap": 500,
                                           "edge": 50, "lead": 1000})
        self.assertEqual((schedule.preset, schedule.next), (INVERSE, 0))
        self.assertEqual([line.number for line in schedule.lines], list(range(1, 50)))
        self.assertEqual([line.number for line in schedule.lines if not line.sca], [33])
        self.assertTrue(all(line.scb for line in schedule.lines))

    def test_checkerboard_in_after_16_shifts(self):
        l1, l2 = committed().states()[15]
        self.assertEqual(l1[:ms.BITS], bits(CHECKERBOARD))
        self.assertEqual(l2[:ms.BITS], bits(CHECKERBOARD))
        # the next word's bit 0 holds the first value shifted in, bit 15 of the checkerboard
        self.assertEqual((l1[ms.BITS], l2[ms.BITS]), (0, 0))

    def test_checkerboard_out_on_so_bit_15_first(self):
        so = committed().so_values()
        self.assertEqual(so[15:31], [(CHECKERBOARD >> bit) & 1 for bit in range(15, -1, -1)])

    def test_preset_out_on_so_during_the_first_shifts(self):
        so = committed().so_values()
        self.assertEqual(so[:15], [(INVERSE >> bit) & 1 for bit in range(14, -1, -1)])

    def test_walking_one_position_after_each_shift(self):
        states = committed().states()
        for k in range(1, 17):
            l1, l2 = states[15 + k]
            self.assertEqual(l1, l2)
            self.assertEqual(l1[:k], [int(bit == k - 1) for bit in range(k)], f"after {k} shifts")
            self.assertEqual(l1[k:ms.BITS], bits(CHECKERBOARD)[:ms.BITS - k], f"after {k} shifts")

    def test_capture_alone_changes_nothing(self):
        states = committed().states()
        self.assertEqual(states[32], states[31])

    def test_walking_one_out_and_inverse_in(self):
        schedule = committed()
        so = schedule.so_values()
        self.assertEqual(so[31:48], [1, 1] + [0] * 15)
        self.assertEqual(so[48], 1)
        l1, l2 = schedule.states()[48]
        self.assertEqual(l1[:ms.BITS], bits(INVERSE))
        self.assertEqual(l2[:ms.BITS], bits(INVERSE))
        # the next word's bit 0 took the last bit to leave the word, bit 0 of the walking one
        self.assertEqual((l1[ms.BITS], l2[ms.BITS]), (0, 0))

    def test_scan_clock_a_alone_takes_the_previous_l2(self):
        schedule = ms.parse(schedule_with(lines="1 yes no 1 so\n2 yes no 1 so\n3 no yes 0 cells\n"))
        preset = bits(INVERSE)
        after_a = [1] + preset
        states = schedule.states()
        self.assertEqual(states[0], (after_a, preset + [0]))
        # L2 has not moved, so a second pulse of A writes the same values again
        self.assertEqual(states[1], (after_a, preset + [0]))
        self.assertEqual(states[2], (after_a, after_a))
        self.assertEqual(schedule.so_values(), [1, 1, preset[14]])

    def test_so_changes_with_direction(self):
        changes = committed().so_changes()
        # preset bit 15 is 1 and bit 14 is 0, so the first shift brings so down
        self.assertEqual(changes[0], (0, 0))
        self.assertEqual(changes[-1], (48, 1))
        so = committed().so_values()
        self.assertEqual(len(changes), sum(1 for k in range(1, 49) if so[k] != so[k - 1]) + 1)

    def test_times_of_each_line(self):
        schedule = committed()
        for index in (0, 15, 32, 48):
            start = LEAD + PERIOD * index
            self.assertEqual(schedule.sca_edges(index), (start, start + 1000))
            self.assertEqual(schedule.scb_edges(index), (start + 1500, start + 2500))
            self.assertEqual(schedule.sample(index), start + PERIOD - 50)
        self.assertEqual(schedule.si_change(1), LEAD + 1500)
        self.assertEqual(schedule.stop(), LEAD + PERIOD * 49)


class DeckTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.text = ms.Deck(committed()).text()

    def test_scan_clock_pulses_at_the_rule_bounds(self):
        print("\n  scan clock pulses 1 ns high, 0.5 ns apart, pins high while the sources are low")
        starts_high, sca = pulses(self.text, "sca")
        self.assertFalse(starts_high)
        expected = []
        for index in range(49):
            if index != 32:
                start = LEAD + PERIOD * index
                expected += [(start, True), (start + 1000, False)]
        self.assertEqual(sca, expected)
        starts_high, scb = pulses(self.text, "scb")
        self.assertFalse(starts_high)
        expected = []
        for index in range(49):
            start = LEAD + PERIOD * index + 1500
            expected += [(start, True), (start + 1000, False)]
        self.assertEqual(scb, expected)

    def test_gap_between_clocks_both_ways(self):
        _, sca = pulses(self.text, "sca")
        _, scb = pulses(self.text, "scb")
        falls_a = [time for time, high in sca if not high]
        rises_b = [time for time, high in scb if high]
        falls_b = [time for time, high in scb if not high]
        rises_a = [time for time, high in sca if high]
        self.assertTrue(all(any(rise - fall == 500 for rise in rises_b) for fall in falls_a))
        self.assertTrue(all(any(rise - fall == 500 for fall in falls_b) for rise in rises_a[1:]))

    def test_si_moves_as_the_previous_scb_rises(self):
        schedule = committed()
        starts_high, si = pulses(self.text, "si")
        self.assertEqual(int(starts_high), schedule.lines[0].si)
        expected, level = [], schedule.lines[0].si
        for index, line in enumerate(schedule.lines[1:], 1):
            if line.si != level:
                expected.append((LEAD + PERIOD * (index - 1) + 1500, bool(line.si)))
                level = line.si
        self.assertEqual(si, expected)

    def test_so_expected_after_every_line(self):
        checks = so_checks(self.text)
        expected = {}
        for line in range(1, 16):
            expected[line] = (INVERSE >> (15 - line)) & 1
        for line in range(16, 32):
            expected[line] = (CHECKERBOARD >> (31 - line)) & 1
        expected.update({32: 1, 33: 1, 49: 1})
        for line in range(34, 49):
            expected[line] = 0
        self.assertEqual({line: value for line, (value, _) in checks.items()}, expected)
        for line, (_, at) in checks.items():
            self.assertEqual(at, LEAD + PERIOD * line - 50)

    def test_every_latch_checked_on_the_cells_lines(self):
        for line in (16, 32, 33, 49):
            for stage in list(range(16)) + ["next"]:
                for name in (f"l1_{line}_{stage}", f"l1b_{line}_{stage}", f"l2_{line}_{stage}",
                             f"l2b_{line}_{stage}"):
                    self.assertIn(f"meas tran {name} find", self.text)
        self.assertIn("let errors = wrong185", self.text)

    def test_checkerboard_levels_in_the_deck(self):
        for bit in range(16):
            value = (CHECKERBOARD >> bit) & 1
            condition = "lt vone" if value else "gt vzero"
            self.assertIn(f"(l1_16_{bit} {condition})", self.text)
            self.assertIn(f"(l2_16_{bit} {condition})", self.text)

    def test_presets_are_the_inverse_checkerboard(self):
        for bit in range(16):
            rail = "vdd" if (INVERSE >> bit) & 1 else "0"
            self.assertIn(f"spreset_l1_{bit} xbit{bit}.q {rail} preset", self.text)
            self.assertIn(f"spreset_l2_{bit} so{bit} {rail} preset", self.text)
        self.assertIn("spreset_l1_16 xnext.q 0 preset", self.text)


class RefusalTest(unittest.TestCase):
    def refused(self, text, message):
        with self.assertRaisesRegex(ms.ScheduleError, message):
            ms.parse(text)

    def test_good_small_schedule(self):
        schedule = ms.parse(schedule_with())
        self.assertEqual(len(schedule.lines), 1)

    def test_overlap_refused(self):
        print("\n  overlapping clocks, short pulses and short gaps are refused")
        self.refused(schedule_with({"gap": "-0.2n"}), "overlap")
        self.refused(schedule_with({"gap": "0n"}), "overlap")

    def test_short_gap_refused(self):
        self.refused(schedule_with({"gap": "0.499n"}), "at least 500 ps")

    def test_short_pulses_refused(self):
        self.refused(schedule_with({"sca_high": "0.999n"}), "sca_high")
        self.refused(schedule_with({"scb_high": "900p"}), "scb_high")

    def test_bounds_accepted(self):
        ms.parse(schedule_with({"gap": "500p", "sca_high": "1000p"}))

    def test_garbled_lines_refused(self):
        print("\n  garbled table lines are refused")
        for line, message in (("1 yes maybe 0 so", "'yes' or 'no'"),
                              ("1 yes yes 2 so", "si is 0 or 1"),
                              ("1 yes yes 0", "a line is"),
                              ("1 yes yes 0 sq", "checks are"),
                              ("1 yes yes 0 so so", "checks are"),
                              ("2 yes yes 0 so", "follows line 0"),
                              ("one yes yes 0 so", "unknown line")):
            with self.subTest(line=line):
                self.refused(schedule_with(lines=line + "\n"), message)

    def test_line_numbers_must_run_on(self):
        self.refused(schedule_with(lines="1 yes yes 0 so\n3 yes yes 0 so\n"), "follows line 1")

    def test_garbled_settings_refused(self):
        self.refused(schedule_with({"gap": "0.5 ns"}), "one value")
        self.refused(schedule_with({"edge": "50ps"}), "not a time")
        self.refused(schedule_with({"edge": "0.0505n"}), "whole number")
        self.refused(schedule_with({"preset": "0x1ffff"}), "does not fit")
        self.refused(schedule_with({"preset": "checkerboard"}), "not a number")
        self.refused(schedule_with({"next": "2"}), "next is 0 or 1")
        self.refused(SCHEDULE_HEAD.replace("lead      1n\n", "") + "1 yes yes 0 so\n", "no lead")
        self.refused(SCHEDULE_HEAD + "gap 0.5n\n1 yes yes 0 so\n", "given twice")
        self.refused(SCHEDULE_HEAD, "no lines")

    def test_no_so_change_refused(self):
        text = schedule_with({"preset": "0x0"}, lines="1 yes yes 0 so\n")
        with self.assertRaisesRegex(ms.ScheduleError, "no line moves so"):
            ms.Deck(ms.parse(text)).text()

    def test_writer_exits_on_a_bad_table(self):
        with tempfile.TemporaryDirectory() as folder:
            table = pathlib.Path(folder) / "bad.schedule"
            table.write_text(schedule_with({"gap": "0.3n"}))
            result = subprocess.run([sys.executable, str(WRITER), "--schedule", str(table),
                                     "--out", str(pathlib.Path(folder) / "deck.sp")],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("at least 500 ps", result.stderr)
            self.assertFalse((pathlib.Path(folder) / "deck.sp").exists())


class CheckModeTest(unittest.TestCase):
    def check(self, deck):
        return subprocess.run([sys.executable, str(WRITER), "--check", "--out", str(deck)],
                              capture_output=True, text=True)

    def test_committed_deck_is_fresh(self):
        print("\n  --check passes the committed deck and finds an edited one")
        self.assertEqual(self.check(ms.DECK).returncode, 0)

    def test_hand_edited_deck_is_found(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = pathlib.Path(folder) / "scanword.sp"
            deck.write_text(ms.DECK.read_text().replace("cload_so so 0 20.0f", "cload_so so 0 10.0f"))
            result = self.check(deck)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("stale", result.stderr)

    def test_missing_deck_is_found(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(self.check(pathlib.Path(folder) / "scanword.sp").returncode, 0)


class MeasurementTest(unittest.TestCase):
    """The committed deck run on ideal stand-ins whose answers are known."""

    def run_deck(self, rrise="1k", rfall="1k", swap_clocks=False, edit=None):
        library = STAND_INS.replace("rrise=1k rfall=1k", f"rrise={rrise} rfall={rfall}")
        clocks = ("scb", "sca") if swap_clocks else ("sca", "scb")
        library = library.format(write_clock=clocks[0], capture_clock=clocks[1])
        deck = ms.DECK.read_text()
        deck = re.sub(r"^\.include cells/rf_cell\.spice$", ".include standins.spice", deck, flags=re.M)
        deck = re.sub(r"^\.include cells/.*\n", "", deck, flags=re.M)
        deck = deck.replace("\n", "\n.param vdd=1.8\n.temp 27\n", 1)
        if edit:
            old, new = edit
            self.assertIn(old, deck)
            deck = deck.replace(old, new, 1)
        with tempfile.TemporaryDirectory() as folder:
            (pathlib.Path(folder) / "standins.spice").write_text(library)
            (pathlib.Path(folder) / "deck.sp").write_text(deck)
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                    text=True, timeout=120)
        figures = dict(re.findall(r"^(errors|t_so_ns) = (\S+)$", result.stdout, flags=re.M))
        return {name: float(value) for name, value in figures.items()}

    def test_right_chain_known_delay(self):
        print("\n  ideal stand-ins: no wrong bit and the RC delay of so")
        figures = self.run_deck()
        self.assertEqual(figures["errors"], 0)
        self.assertAlmostEqual(figures["t_so_ns"], 0.1 * math.log(2), delta=0.002)

    def test_slowest_delay_in_both_orders(self):
        # the first change of so is a fall and the last a rise
        for rrise, rfall in (("2k", "1k"), ("1k", "2k")):
            with self.subTest(rrise=rrise, rfall=rfall):
                figures = self.run_deck(rrise, rfall)
                self.assertEqual(figures["errors"], 0)
                self.assertAlmostEqual(figures["t_so_ns"], 0.2 * math.log(2), delta=0.003)

    def test_swapped_scan_clocks_are_caught(self):
        figures = self.run_deck(swap_clocks=True)
        self.assertGreater(figures["errors"], 0)
        self.assertNotIn("t_so_ns", figures)

    def test_one_wrong_latch_is_one_error(self):
        figures = self.run_deck(edit=("find v(xbit3.q) at=48.95n", "find v(xbit3.qb) at=48.95n"))
        self.assertEqual(figures["errors"], 1)
        self.assertNotIn("t_so_ns", figures)

    def test_one_wrong_so_bit_is_one_error(self):
        # so after line 20 is bit 11 of the checkerboard, a 0, and sob of bit 15 is high
        figures = self.run_deck(edit=("so_20 find v(so)", "so_20 find v(sob15)"))
        self.assertEqual(figures["errors"], 1)

    def test_missing_node_voids_the_run(self):
        print("\n  a missing node leaves no figure")
        figures = self.run_deck(edit=("find v(xnext.qb) at=96.95n", "find v(xnext.nothing) at=96.95n"))
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
