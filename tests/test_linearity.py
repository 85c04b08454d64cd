"""Tests of the linearity fit."""

import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(case, points=11):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "linearity.py"), str(CASES / case),
                           "--points", str(points)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures


class KnownBow(unittest.TestCase):
    def check(self, case, percent):
        print(f"linearity case {case}")
        code, figures = run(case)
        self.assertEqual(code, 0)
        self.assertEqual(figures["monotonic"], 1)
        self.assertAlmostEqual(figures["span_ns"], 800, places=3)
        self.assertAlmostEqual(figures["nonlinearity_pct"], percent, places=5)

    def test_bow_at_high_end(self):
        self.check("linearity_bow_up.txt", 0.1275)

    def test_bow_at_high_end_reversed(self):
        self.check("linearity_bow_up_reversed.txt", 0.1275)

    def test_bow_at_low_end(self):
        self.check("linearity_bow_down.txt", 0.0825)

    def test_bow_at_low_end_reversed(self):
        self.check("linearity_bow_down_reversed.txt", 0.0825)


class BadRecords(unittest.TestCase):
    def test_dip_is_not_monotonic(self):
        print("linearity case linearity_dip.txt")
        code, figures = run("linearity_dip.txt")
        self.assertEqual(code, 0)
        self.assertEqual(figures["monotonic"], 0)

    def test_garbled_record_fails(self):
        for case in ("linearity_garbled.txt", "linearity_not_numbers.txt", "no_such_record.txt"):
            print(f"linearity case {case}")
            code, figures = run(case)
            self.assertNotEqual(code, 0)
            self.assertNotIn("nonlinearity_pct", figures)

    def test_short_record_fails(self):
        print("linearity case linearity_short.txt")
        code, figures = run("linearity_short.txt")
        self.assertNotEqual(code, 0)
        self.assertNotIn("nonlinearity_pct", figures)

    def test_count_must_match(self):
        print("linearity case linearity_bow_up.txt against 12 points")
        code, figures = run("linearity_bow_up.txt", points=12)
        self.assertNotEqual(code, 0)
        self.assertNotIn("nonlinearity_pct", figures)


if __name__ == "__main__":
    unittest.main(verbosity=2)
