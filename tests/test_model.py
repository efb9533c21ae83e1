# Tests of the model bench's measurements and composition

import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model_bench as mbench  # noqa: E402

VDD = 1.8
EDGE = 50e-12


def control_section(deck):
    """The .control block of a characterisation deck, which holds its measurements."""
    text = (ROOT / "model" / deck).read_text()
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


def stand_in(deck, waves, params, end):
    """Run a deck's measurements on ideal waveforms with known crossings."""
    lines = ["stand-in for " + deck, "vdd vdd 0 " + str(VDD)]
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


def row_waves(port0, port1):
    """clk edge at 8 ns; each port's window and wordline at the given delays in ns."""
    edge = 8e-9
    waves = {"clk": [(3e-9, VDD), (4e-9, 0), (edge, VDD), (edge + 1e-9, 0)]}
    for port, (win, row, rowoff, close) in ((0, port0), (1, port1)):
        waves[f"win{port}"] = [(edge + win * 1e-9, VDD), (edge + close * 1e-9, 0)]
        waves[f"wl{port}_15"] = [(edge + row * 1e-9, VDD), (edge + rowoff * 1e-9, 0)]
    return waves


class RowMeasures(unittest.TestCase):

    def measure(self, waves):
        print("running char_row measurements on a stand-in", flush=True)
        text = stand_in("char_row.sp", waves, {"ptcyc": "5e-9", "ptlead": "3e-9"}, 12e-9)
        return mbench.tagged_values(text, "row_ns", ["t_win0", "t_win1", "t_row0", "t_row1",
                                                     "t_rowoff0", "t_rowoff1", "t_close0",
                                                     "t_close1"])

    def test_known_delays(self):
        values = self.measure(row_waves((0.2, 0.45, 1.2, 1.6), (0.3, 0.7, 1.9, 2.4)))
        expected = {"t_win0": 0.2, "t_row0": 0.45, "t_rowoff0": 1.2, "t_close0": 1.6,
                    "t_win1": 0.3, "t_row1": 0.7, "t_rowoff1": 1.9, "t_close1": 2.4}
        for name, value in expected.items():
            self.assertAlmostEqual(values[name], value, delta=0.003, msg=name)

    def test_missing_wordline_fails(self):
        waves = row_waves((0.2, 0.45, 1.2, 1.6), (0.3, 0.7, 1.9, 2.4))
        waves["wl1_15"] = [(20e-9, VDD)]
        with self.assertRaises(SystemExit):
            self.measure(waves)


class ColumnMeasures(unittest.TestCase):

    def measure(self, waves):
        print("running char_column measurements on a stand-in", flush=True)
        text = stand_in("char_column.sp", waves, {"ptlead": "3e-9"}, 10e-9)
        return mbench.tagged_values(text, "column_ns", ["t_col0", "t_col1", "pw0", "pw1",
                                                        "t_rec0", "t_rec1"])

    def waves(self):
        lead = 3e-9
        return {
            "rwl0": [(lead, VDD), (lead + 2e-9, 0)],
            "rwl1": [(lead, VDD), (lead + 2e-9, 0)],
            "dout0": [(lead + 0.6e-9, VDD), (lead + 1.5e-9, 0)],
            "dout1": [(lead + 0.8e-9, VDD), (lead + 1.5e-9, 0)],
            "win0": [(lead - 0.3e-9, VDD), (lead + 2.5e-9, 0)],
            "win1": [(lead - 0.3e-9, VDD), (lead + 2.6e-9, 0)],
            "rbl0": [(1e-9, VDD), (lead + 0.4e-9, 0), (lead + 2.8e-9, VDD)],
            "rbl1": [(1e-9, VDD), (lead + 0.4e-9, 0), (lead + 3.0e-9, VDD)],
        }

    def test_known_delays(self):
        values = self.measure(self.waves())
        # a 50 ps edge reaches 90% 20 ps after its midpoint
        expected = {"t_col0": 0.6, "t_col1": 0.8, "pw0": 0.9, "pw1": 0.7, "t_rec0": 0.32,
                    "t_rec1": 0.42}
        for name, value in expected.items():
            self.assertAlmostEqual(values[name], value, delta=0.003, msg=name)

    def test_missing_pulse_fails(self):
        waves = self.waves()
        waves["dout1"] = [(20e-9, VDD)]
        with self.assertRaises(SystemExit):
            self.measure(waves)


class Composition(unittest.TestCase):

    def blocks(self, close, recover):
        row = {"t_row0": 0.4, "t_row1": 0.5, "t_close0": close[0], "t_close1": close[1]}
        column = {"t_col0": 0.7, "t_col1": 0.6, "pw0": 0.8, "pw1": 1.0, "t_rec0": recover[0],
                  "t_rec1": recover[1]}
        return mbench.timing(row, column)

    def test_sums_per_port(self):
        delays = self.blocks((1.5, 1.5), (0.3, 0.3))
        self.assertAlmostEqual(delays["RF_T_ACCESS0"], 1.1)
        self.assertAlmostEqual(delays["RF_T_ACCESS1"], 1.1)
        self.assertAlmostEqual(delays["RF_T_PULSE"], 0.9)

    def test_cycle_takes_the_slower_port_in_both_orders(self):
        self.assertAlmostEqual(self.blocks((1.5, 1.7), (0.3, 0.4))["RF_T_CYCLE"], 2.1)
        self.assertAlmostEqual(self.blocks((1.7, 1.5), (0.4, 0.3))["RF_T_CYCLE"], 2.1)
        self.assertAlmostEqual(self.blocks((1.7, 1.5), (0.4, 0.3))["RF_T_WRITE"], 1.7)
        self.assertAlmostEqual(self.blocks((1.5, 1.7), (0.3, 0.4))["RF_T_WRITE"], 1.7)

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


if __name__ == "__main__":
    unittest.main()
