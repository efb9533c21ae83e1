# Tests of the sign-off cost table

import os
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import cost  # noqa: E402


def run_files(folder, start, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text("* deck\n")
    log.write_text("done\n")
    os.utime(deck, (start, start))
    os.utime(log, (start + seconds, start + seconds))


class CostTable(unittest.TestCase):
    def test_groups_and_sums_per_bench(self):
        print("cost table of a made-up run folder")
        with tempfile.TemporaryDirectory() as tmp:
            root = pathlib.Path(tmp) / "regfile"
            run_files(root / "spec" / "pattern" / "tt", 1000, 400)
            run_files(root / "spec" / "pattern" / "ss", 1000, 700)
            run_files(root / "spec" / "access" / "tt", 1000, 90)
            run_files(root / "faults" / "slip" / "run" / "spec" / "model" / "ss", 1000, 250)
            text = cost.table([root])
            self.assertIn("| regfile | pattern | 2 | 1,100 |", text)
            self.assertIn("| regfile | access | 1 | 90 |", text)
            self.assertIn("| regfile | fault slip | 1 | 250 |", text)
            self.assertIn("| all | | 4 | 1,440 |", text)
            # the longest bench comes first
            self.assertLess(text.index("pattern"), text.index("fault slip"))

    def test_log_without_deck_is_not_a_run(self):
        with tempfile.TemporaryDirectory() as tmp:
            root = pathlib.Path(tmp) / "regfile"
            run_files(root / "spec" / "access" / "tt", 1000, 90)
            (root / "spec" / "access" / "tt" / "netgen.log").write_text("x\n")
            self.assertIn("| all | | 1 | 90 |", cost.table([root]))

    def test_missing_or_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaises(SystemExit):
                cost.table([pathlib.Path(tmp) / "absent"])
            (pathlib.Path(tmp) / "empty").mkdir()
            with self.assertRaises(SystemExit):
                cost.table([pathlib.Path(tmp) / "empty"])


if __name__ == "__main__":
    unittest.main()
