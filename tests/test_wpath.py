# Tests that the write-path block stays in step with the macro

import pathlib
import re
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MACRO = ROOT / "cells" / "rf_sim.spice"
BLOCK = ROOT / "cells" / "rf_wpath.spice"

# elements of the macro that belong to the read side and are left out of the block
READ_SIDE = re.compile(r"xread\d|xload_rbl\d|cg_rbl\d|cc_next|crbl1_edge|c_rwl\d|cgate_rwl\d"
                       r"|xrpgen\d|xrdec\d")
READ_SUBCIRCUITS = {"rf_sim_read"}
READ_NET = re.compile(r"rwl|rbl|rwin|dout|ra\d|clk$")

# the scan chain is left out too, its clocks low and its data inputs at a fixed level
SCAN_SIDE = re.compile(r"xscpin|xscdrv\d+|xscedge\d+|cwire_sc[ab]_g|cload_sib?e_\d+|cwire_sib?e_15"
                       r"|c_sc[ab]|cgate_sc[ab]")
SCAN_NET = re.compile(r"(sca|scb|si|sib|so|sob|sie|sibe|sol|sobl|sxi|sxib)\d*(_\d+)?$")


def statements(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


class Netlist:
    def __init__(self, path):
        self.params = {}
        self.subcircuits = {}
        current = None
        for line in statements(path.read_text()):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".param":
                self.params.update(re.findall(r"(\w+)\s*=\s*(\S+)", line))
            elif keyword == ".subckt":
                ports = [f for f in fields[2:] if "=" not in f]
                current = self.subcircuits[fields[1]] = {"ports": ports, "elements": {}}
            elif keyword == ".ends":
                current = None
            elif current is not None:
                current["elements"][fields[0]] = fields[1:]


def split(fields):
    """Nodes, model and parameters of an element line after its name."""
    parameters = [f for f in fields if "=" in f]
    rest = [f for f in fields if "=" not in f]
    if len(rest) == 3 and not rest[-1][0].isalpha():
        # a capacitor: two nodes and a value
        return rest[:2], rest[2], parameters
    return rest[:-1], rest[-1], parameters


def tie(node):
    """What the block connects where the macro has a read or scan net: read wordlines, windows,
    scan clocks and true scan inputs at vss, read bitlines and complement scan inputs at vdd.
    Data-out routes and L2 outputs stay local, given as None."""
    if re.match(r"rwl\d|rwin\d", node):
        return "vss"
    if node.startswith("rbl"):
        return "vdd"
    if SCAN_NET.match(node):
        if re.match(r"sc[ab]|si\d|si_|sie|sxi$", node):
            return "vss"
        if re.match(r"sib|sxib", node):
            return "vdd"
        return None
    return node


def same(block_node, tied):
    return tied is None or block_node == tied


def counterpart(name):
    return "rf_wpath" + name[len("rf_sim"):] if name.startswith("rf_sim") else name


class InStep(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.macro = Netlist(MACRO)
        cls.block = Netlist(BLOCK)

    def test_parameters_match(self):
        self.assertTrue(self.block.params)
        for name, value in self.block.params.items():
            print(f"{name} = {value}")
            self.assertEqual(value, self.macro.params.get(name), name)

    def test_every_write_side_element_is_kept_with_its_connections(self):
        kept = left = 0
        for name, macro in self.macro.subcircuits.items():
            if name in READ_SUBCIRCUITS:
                self.assertNotIn(counterpart(name), self.block.subcircuits)
                continue
            block = self.block.subcircuits.get(counterpart(name))
            self.assertIsNotNone(block, f"{counterpart(name)} is missing")

            # ports: the macro's less its read nets
            expected = [p for p in macro["ports"] if not READ_NET.match(p) and not SCAN_NET.match(p)]
            self.assertEqual(block["ports"], expected, name)

            extra = set(block["elements"]) - set(macro["elements"])
            self.assertFalse(extra, f"{counterpart(name)} has elements the macro lacks: {extra}")
            for element, fields in macro["elements"].items():
                if READ_SIDE.fullmatch(element) or SCAN_SIDE.fullmatch(element):
                    self.assertNotIn(element, block["elements"], f"{name} {element}")
                    left += 1
                    continue
                self.assertIn(element, block["elements"], f"{name} {element}")
                self.check_element(name, element, fields, block["elements"][element])
                kept += 1
        print(f"rf_wpath keeps {kept} elements of rf_sim and leaves out {left} on the read side")
        self.assertGreater(kept, 70)

    def check_element(self, subcircuit, element, macro_fields, block_fields):
        where = f"{subcircuit} {element}"
        macro_nodes, macro_model, macro_params = split(macro_fields)
        block_nodes, block_model, block_params = split(block_fields)
        self.assertEqual(block_model, counterpart(macro_model), where)
        self.assertEqual(block_params, macro_params, where)
        if macro_model in self.macro.subcircuits:
            # an instance of a subcircuit of the file, compared port by port
            macro_ports = self.macro.subcircuits[macro_model]["ports"]
            block_ports = self.block.subcircuits[block_model]["ports"]
            self.assertEqual(len(macro_nodes), len(macro_ports), where)
            self.assertEqual(len(block_nodes), len(block_ports), where)
            by_port = dict(zip(macro_ports, macro_nodes))
            for port, node in zip(block_ports, block_nodes):
                self.assertTrue(same(node, tie(by_port[port])), f"{where} port {port}")
        else:
            self.assertEqual(len(block_nodes), len(macro_nodes), where)
            for node, macro_node in zip(block_nodes, macro_nodes):
                self.assertTrue(same(node, tie(macro_node)), f"{where} node {macro_node}")

    def test_every_read_net_of_a_real_cell_is_tied(self):
        cells = {}
        for name, block in self.block.subcircuits.items():
            for element, fields in block["elements"].items():
                nodes, model, _ = split(fields)
                if model == "rf_cell":
                    # rwl0 rwl1 rwl2, sca scb si sib and rbl0 rbl1 rbl2 among the cell's ports
                    self.assertEqual(nodes[2:5], ["vss"] * 3, f"{name} {element}")
                    self.assertEqual(nodes[5:9], ["vss", "vss", "vss", "vdd"], f"{name} {element}")
                    self.assertEqual(nodes[15:18], ["vdd"] * 3, f"{name} {element}")
                    cells[name] = cells.get(name, 0) + 1
        print(f"hand cells with their read and scan lines tied: {cells}")
        self.assertEqual(cells, {"rf_wpath_column": 2, "rf_wpath_column15": 12})

    def test_no_read_block_is_left(self):
        models = set()
        for block in self.block.subcircuits.values():
            for fields in block["elements"].values():
                models.add(split(fields)[1])
        print(f"models in rf_wpath: {sorted(models)}")
        for model in ("rf_read", "rf_pgen", "rf_rbl", "rf_sense"):
            self.assertNotIn(model, models)
        decoders = [e for e, f in self.block.subcircuits["rf_wpath"]["elements"].items()
                    if split(f)[1] == "rf_rowdec"]
        self.assertEqual(decoders, ["xwdec0", "xwdec1"])


if __name__ == "__main__":
    unittest.main()
