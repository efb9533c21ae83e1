# Tests that the project names no absolute path

import pathlib
import re
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATTERNS = ["benches/*.sp", "benches/*.sh", "cells/*.spice", "signoff/*.toml", "layout/*.tcl",
            "model/*.sp", "model/*.sv", "model/*.py", "model/timing/*.svh", "Makefile"]
ABSOLUTE = re.compile(r"""(?:^|[\s"'=(,])(/[A-Za-z_][\w.-]*(?:/[\w.-]+)*)""")


def absolute_paths(text):
    """Absolute paths in a text, ignoring shebang lines and the null device."""
    found = []
    for line in text.splitlines():
        if line.startswith("#!"):
            continue
        found += [path for path in ABSOLUTE.findall(line) if path != "/dev/null"]
    return found


class AbsolutePaths(unittest.TestCase):
    def test_finder_known_answers(self):
        self.assertEqual(absolute_paths(".include /opt/pdk/sky130A/x.spice"), ["/opt/pdk/sky130A/x.spice"])
        self.assertEqual(absolute_paths('include = ["/home/user/lib.spice"]'), ["/home/user/lib.spice"])
        self.assertEqual(absolute_paths("#!/usr/bin/env python3\nc1 a b {cells*c/2}"), [])
        self.assertEqual(absolute_paths("meas dc vflip when v(q)=0.9 > /dev/null"), [])
        self.assertEqual(absolute_paths('include = ["$PDK_ROOT/sky130A/x.spice"]'), [])

    def test_no_committed_source_names_an_absolute_path(self):
        files = [path for pattern in PATTERNS for path in sorted(ROOT.glob(pattern))]
        self.assertTrue(files)
        for path in files:
            print(f"checking {path.relative_to(ROOT)} for absolute paths")
            self.assertEqual(absolute_paths(path.read_text()), [], path.name)


if __name__ == "__main__":
    unittest.main()
