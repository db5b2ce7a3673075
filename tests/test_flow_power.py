"""Flow power vector tests."""

import re
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import power_vectors  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class Vectors(unittest.TestCase):
    def test_write_step(self):
        step = {"kind": "write", "row": 1, "word": 0, "data": 0, "last": True, "burst": True, "stall": False}
        self.assertEqual(power_vectors.vector_lines([step]), ["11111000100"])

    def test_read_step_address_order(self):
        step = {"kind": "read", "row": 9, "word": 2, "burst": True, "stall": False}
        self.assertEqual(power_vectors.vector_lines([step]), ["11011100110"])

    def test_reset_step(self):
        self.assertEqual(power_vectors.vector_lines([{"kind": "reset", "burst": True}]), ["00001000000"])

    def test_window_matches_power_bench(self):
        stimulus = power_vectors.stimulus
        start, stop = power_vectors.window_ns(stimulus.power_cycles(stimulus.power_cells()), 10.0)
        deck = (CASES / "power.sp").read_text()
        integrated = re.search(r"integ i\(vvpwr\) from=([\d.]+)n to=([\d.]+)n", deck)
        self.assertIsNotNone(integrated)
        self.assertEqual((start, stop), (float(integrated.group(1)), float(integrated.group(2))))


if __name__ == "__main__":
    unittest.main()
