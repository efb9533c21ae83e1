# Tests that the macro's per-cell wire loads follow the extracted bit cell

import pathlib
import re
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "rf_cell.spice"
MACRO = ROOT / "cells" / "rf_sim.spice"
LINES = ["rbl0", "rbl1", "rbl2", "wbl0", "wblb0", "wbl1", "wblb1",
         "wwl0", "wwl1", "rwl0", "rwl1", "rwl2", "sca", "scb"]
PAIRS = [("wbl0", "wbl1"), ("wblb0", "wblb1"), ("wbl1", "wblb1")]
TOLERANCE = 0.10
SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12}


def number(text):
    """A SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([-+0-9.eE]+)([afp]?)", text.strip())
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def capacitors(text):
    """Every two-terminal capacitor of a netlist as (net, net, farads)."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0].lower() == "c" and len(fields) >= 4:
            found.append((fields[1], fields[2], number(fields[3])))
    return found


def cell_loads(caps):
    """Per-cell load of each line: modelled couplings apart, the rest goes to ground."""
    loads = {line: 0.0 for line in LINES}
    for a, b in PAIRS:
        loads[f"{a}_{b}"] = 0.0
    for a, b, value in caps:
        pair = next((f"{x}_{y}" for x, y in PAIRS if {x, y} == {a, b}), None)
        if pair:
            loads[pair] += value
            continue
        for net in (a, b):
            if net in LINES:
                loads[net] += value
    return loads


def macro_params(text):
    """The cell_* parameters of the macro netlist, in farads."""
    params = {}
    statement = ""
    for line in text.splitlines() + [""]:
        if line.startswith("+") and statement:
            statement += " " + line[1:]
            continue
        if statement.startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", statement):
                params[name] = number(value)
        statement = line
    return {name[5:]: value for name, value in params.items() if name.startswith("cell_")}


class Lumping(unittest.TestCase):
    def test_known_answer(self):
        netlist = "\n".join([
            "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1",
            "C0 wbl0 wblb0 2f",
            "C1 wblb0 wbl0 1f",
            "C6 wbl1 wbl0 1.5f",
            "C7 wbl0 wbl1 500a",
            "C2 rbl0 vss 3f",
            "C3 rbl0 q 0.5f",
            "C4 rbl0 wbl0 250a",
            "C5 rwl0 rwl1 4f",
            "C8 rbl2 vss 1.2f",
            "C9 rwl2 rbl2 300a",
        ])
        loads = cell_loads(capacitors(netlist))
        self.assertAlmostEqual(loads["wbl0"], 3.25e-15)
        self.assertAlmostEqual(loads["wblb0"], 3e-15)
        self.assertAlmostEqual(loads["rbl0"], 3.75e-15)
        self.assertAlmostEqual(loads["rwl0"], 4e-15)
        self.assertAlmostEqual(loads["rwl1"], 4e-15)
        self.assertAlmostEqual(loads["rbl2"], 1.5e-15)
        self.assertAlmostEqual(loads["rwl2"], 0.3e-15)
        self.assertAlmostEqual(loads["wbl0_wbl1"], 2e-15)
        self.assertEqual(loads["wbl1_wblb1"], 0.0)

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            capacitors("C0 a b 2x")

    def test_macro_params_read_continuations(self):
        params = macro_params(".param cell_rbl0=1f cell_wbl0=2f\n+ cell_wwl0=300a\n.param other=1")
        self.assertEqual(set(params), {"rbl0", "wbl0", "wwl0"})
        self.assertAlmostEqual(params["wwl0"], 0.3e-15)


class ExtractedLoads(unittest.TestCase):
    def test_macro_loads_within_10_percent_of_the_extraction(self):
        print(f"reading {EXTRACTED.relative_to(ROOT)}")
        self.assertTrue(EXTRACTED.exists(), "the bit cell is not extracted; run make extract")
        extracted = cell_loads(capacitors(EXTRACTED.read_text()))
        committed = macro_params(MACRO.read_text())
        for name, value in extracted.items():
            with self.subTest(line=name):
                self.assertIn(name, committed, f"cell_{name} missing from rf_sim.spice")
                print(f"cell_{name}: committed {committed[name] * 1e15:.4f} fF, "
                      f"extracted {value * 1e15:.4f} fF")
                self.assertLessEqual(abs(committed[name] - value), TOLERANCE * value,
                                     f"cell_{name} differs from the extraction by more than 10%")


if __name__ == "__main__":
    unittest.main()
