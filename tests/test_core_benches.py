# Tests of the drawn core's re-arm and first-pulse measurements

import os
import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A"
MODELS = PDK / "libs.tech" / "combined" / "continuous"
CORNER = PDK / "libs.tech" / "combined" / "corners"
KIT_CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
VDD = 1.8
LEAD = 2e-9
CYCLE = 5e-9
PORTS = " ".join([f"wwl0_{w} wwl1_{w} rwl0_{w} rwl1_{w} rwl2_{w}" for w in range(12, 16)]
                 + [f"sca_{w} scb_{w}" for w in range(12, 16)]
                 + [f"si_{w} sib_{w}" for w in range(12, 16)]
                 + [f"so_{w} sob_{w}" for w in range(12, 16)]
                 + ["rbl0 rbl1 rbl2 wbl0 wblb0 wbl1 wblb1 win0 dout0 vdd vss"])


def header():
    """Typical-corner model set, the same files the sign-off header names."""
    names = ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
             "models_fet"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1",
             ".param mismatch_factor=1"]
    lines += [f".include {MODELS / (name + '.spice')}" for name in names]
    lines += [f".include {CORNER / 'tt.spice'}", f".include {KIT_CELLS}", ".temp 27"]
    return "\n".join(lines)


def pulse(start, width, edge=50e-12):
    """PWL points of one pulse whose 50% crossings are at start and start + width."""
    rise = start - edge / 2
    fall = start + width - edge / 2
    return [(rise, 0), (rise + edge, VDD), (fall, VDD), (fall + edge, 0)]


def stand_in(points, start_high=False):
    """A core whose dout0 follows a PWL, in place of the extracted rf_col4."""
    text = ["0 {:.4g}".format(VDD if start_high else 0)]
    for time, value in sorted(points):
        text.append(f"{time:.6e} {value:.4g}")
    return (f".subckt rf_col4 {PORTS}\n"
            f"vdout dout0 vss pwl({' '.join(text)})\n"
            "rbl rbl0 vdd 1k\n"
            ".ends\n")


def run(bench, points, start_high=False):
    """Run a core bench with the stand-in core and return its figures and log."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    text = "\n".join(line for line in text.splitlines()
                     if not line.startswith(".include cells/") and not line.startswith(".ic "))
    title, rest = text.split("\n", 1)
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        deck = folder / "deck.sp"
        deck.write_text(f"{title}\n{header()}\n{stand_in(points, start_high)}{rest}\n.param vdd={VDD}\n")
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                                cwd=folder, timeout=600)
    log = result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, flags=re.M):
        figures.setdefault(name, []).append(float(value))
    return figures, log


def reads(widths, delay=1.0e-9):
    """dout pulses of the given widths, one after each edge of the re-arm bench."""
    points = []
    for index, width in enumerate(widths):
        if width is not None:
            points += pulse(LEAD + index * CYCLE + delay, width)
    return points


class Rearm(unittest.TestCase):
    def test_five_known_widths_and_their_deviation(self):
        widths = [0.80e-9, 0.82e-9, 0.74e-9, 0.80e-9, 0.81e-9]
        figures, log = run("rearm", reads(widths))
        print("rearm", figures.get("pw_ns"), figures.get("rearm_dev_pct"))
        self.assertEqual(figures.get("pulses"), [5.0], log[-2000:])
        self.assertEqual(len(figures.get("pw_ns", [])), 5, log[-2000:])
        for value, width in zip(figures["pw_ns"], widths):
            self.assertAlmostEqual(value, width * 1e9, delta=0.005)
        self.assertAlmostEqual(figures["rearm_dev_pct"][0], 7.5, delta=0.3)

    def test_largest_deviation_in_both_orders(self):
        for widths in ([0.80e-9, 0.88e-9, 0.80e-9, 0.80e-9, 0.84e-9],
                       [0.80e-9, 0.84e-9, 0.80e-9, 0.80e-9, 0.88e-9]):
            figures, log = run("rearm", reads(widths))
            print("rearm_dev_pct", figures.get("rearm_dev_pct"))
            self.assertEqual(len(figures.get("rearm_dev_pct", [])), 1, log[-2000:])
            self.assertAlmostEqual(figures["rearm_dev_pct"][0], 10.0, delta=0.3)

    def test_missing_pulse_prints_the_count_and_no_width(self):
        figures, log = run("rearm", reads([0.8e-9, 0.8e-9, None, 0.8e-9, 0.8e-9]))
        print("pulses", figures.get("pulses"))
        self.assertEqual(figures.get("pulses"), [4.0], log[-2000:])
        self.assertNotIn("pw_ns", figures)
        self.assertNotIn("rearm_dev_pct", figures)

    def test_two_pulses_in_one_cycle_print_no_width(self):
        points = reads([0.8e-9, 0.8e-9, 0.8e-9, None, 0.8e-9])
        points += pulse(LEAD + CYCLE + 2.5e-9, 0.6e-9)
        figures, log = run("rearm", points)
        self.assertEqual(figures.get("pulses"), [5.0], log[-2000:])
        self.assertNotIn("pw_ns", figures)

    def test_dout_high_before_the_first_read_prints_no_width(self):
        points = [(LEAD + 0.3e-9, VDD), (LEAD + 0.35e-9, 0)] + reads([0.8e-9] * 5)
        figures, log = run("rearm", points, start_high=True)
        self.assertNotIn("pw_ns", figures, log[-2000:])

    def test_flat_dout_fails(self):
        figures, log = run("rearm", [])
        self.assertEqual(figures.get("pulses"), [0.0], log[-2000:])
        self.assertNotIn("pw_ns", figures)


class First(unittest.TestCase):
    def test_known_width(self):
        figures, log = run("first", pulse(LEAD + 1.0e-9, 0.9e-9))
        print("first", figures.get("pw_ns"))
        self.assertEqual(len(figures.get("pw_ns", [])), 1, log[-2000:])
        self.assertAlmostEqual(figures["pw_ns"][0], 0.9, delta=0.005)

    def test_dout_left_high_prints_no_width(self):
        points = [(LEAD + 1.0e-9, 0), (LEAD + 1.05e-9, VDD)]
        figures, log = run("first", points)
        self.assertNotIn("pw_ns", figures, log[-2000:])

    def test_no_pulse_fails(self):
        figures, log = run("first", [])
        self.assertNotIn("pw_ns", figures)
        self.assertRegex(log, r"(?i)error")


if __name__ == "__main__":
    unittest.main()
