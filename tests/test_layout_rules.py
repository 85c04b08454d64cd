"""Tests of the tie-distance and wide-metal checks."""

import os
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
FOLDER = ROOT / "build" / "layout_cases"


def run(*paths):
    done = subprocess.run([PYTHON, str(ROOT / "layout" / "rules.py"), *map(str, paths)],
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


class Cases(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("writing the layout cases")
        subprocess.run([PYTHON, str(ROOT / "tests" / "cases" / "make_layout_cases.py"), str(FOLDER)],
                       check=True, capture_output=True)

    def check_fails(self, case, rule):
        print(f"layout case {case}")
        code, output = run(FOLDER / f"{case}.gds")
        self.assertEqual(code, 1, output)
        self.assertIn(f": {rule}", output)
        reported = {line.split(": ")[2].split(" at ")[0].split()[0] for line in output.splitlines() if " at (" in line}
        self.assertEqual(reported, {rule}, output)

    def test_clean(self):
        print("layout case clean")
        code, output = run(FOLDER / "clean.gds")
        self.assertEqual(code, 0, output)
        self.assertIn("clean: 0 violations", output)

    def test_tie_too_far(self):
        self.check_fails("lub_far", "LU.b")

    def test_no_tie(self):
        self.check_fails("lub_no_tie", "LU.b")

    def test_metal1_wide(self):
        self.check_fails("m1_e", "M1.e")

    def test_metal1_very_wide(self):
        self.check_fails("m1_f", "M1.f")

    def test_upper_metal_wide(self):
        self.check_fails("mn_e", "Mn.e")

    def test_upper_metal_very_wide(self):
        self.check_fails("mn_f", "Mn.f")

    def test_top_metal_wide(self):
        self.check_fails("tm2_wide", "TM2.wide")

    def test_one_bad_layout_fails_the_run(self):
        print("layout cases clean and m1_e together")
        code, output = run(FOLDER / "clean.gds", FOLDER / "m1_e.gds")
        self.assertEqual(code, 1, output)

    def test_missing_layout_fails(self):
        print("layout case no_such_layout")
        code, output = run(FOLDER / "no_such_layout.gds")
        self.assertNotEqual(code, 0)

    def test_garbled_layout_fails(self):
        print("layout case garbled")
        garbled = FOLDER / "garbled.gds"
        garbled.write_bytes(b"this is no stream file\n")
        code, output = run(garbled)
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
