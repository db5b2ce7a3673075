"""Pattern read check tests."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import pattern_check  # noqa: E402

VDD = 1.8
PERIOD_NS = 10.0
FIRST_NS = 5.0


def waveforms(reads, differential_mv, dout=None, sae_edge="rise"):
    """Synthetic wrdata text: one SAE pulse at 2 ns into each read cycle, with the given DL - DLB per bit (mV)."""
    names = ["time", "sae"] + [f"{kind}{bit}" for bit in range(4) for kind in ("dl", "dlb", "dout")]
    rows = []
    step = 0.05
    stop = FIRST_NS + (max(cycle for cycle, *_ in reads) + 2) * PERIOD_NS
    cycles = {cycle: (data, index) for index, (cycle, _, _, data) in enumerate(reads)}
    time = 0.0
    while time <= stop + 1e-9:
        cycle = int((time - FIRST_NS) // PERIOD_NS)
        into = time - FIRST_NS - cycle * PERIOD_NS
        sae = 0.0
        if cycle in cycles and 2.0 <= into < 4.0:
            sae = VDD if sae_edge == "rise" else 0.0
        elif cycle in cycles and sae_edge == "fall" and into < 2.0:
            sae = VDD
        row = [time * 1e-9, sae]
        # DOUT follows the read of the cycle before the sample point
        current = max((c for c in cycles if c <= cycle), default=None)
        for bit in range(4):
            if current is None:
                dl = dlb = VDD
                level = 0.0
            else:
                data, index = cycles[current]
                delta = differential_mv[index][bit] / 1000 if isinstance(differential_mv[index], list) else differential_mv[index] / 1000
                sign = 1 if data >> bit & 1 else -1
                dl, dlb = VDD, VDD - delta
                if sign < 0:
                    dl, dlb = VDD - delta, VDD
                want = data >> bit & 1
                level = VDD * (want if dout is None else dout[index] >> bit & 1)
            row += [dl, dlb, level]
        rows.append(" ".join(f"{value:.6e}" for value in row))
        time += step
    return " ".join(names) + "\n" + "\n".join(rows) + "\n"


def expected_text(reads):
    lines = [f"period_ns {PERIOD_NS}", f"first_edge_ns {FIRST_NS}"]
    lines += [f"read {cycle} {row} {word} {data:x}" for cycle, row, word, data in reads]
    return "\n".join(lines) + "\n"


class PatternCheckTest(unittest.TestCase):
    def run_check(self, reads, wave_text, expect_text=None):
        folder = Path(tempfile.mkdtemp())
        (folder / "expected").write_text(expect_text if expect_text is not None else expected_text(reads))
        (folder / "waves").write_text(wave_text)
        settings, parsed = pattern_check.read_expected(folder / "expected")
        return pattern_check.check(settings, parsed, pattern_check.read_waveforms(folder / "waves"), VDD)

    def test_known_answer(self):
        print("pattern check: clean reads give no errors and the smallest margin")
        reads = [(2, 5, 0, 0x6), (3, 5, 1, 0x9)]
        errors, words, worst, _ = self.run_check(reads, waveforms(reads, [100, 150]))
        self.assertEqual((errors, words), (0, 2))
        self.assertAlmostEqual(worst, 100, delta=2)

    def test_margin_is_not_halved_or_doubled(self):
        print("pattern check: a 60 mV differential reads as 60 mV")
        reads = [(2, 5, 0, 0x6)]
        _, _, worst, _ = self.run_check(reads, waveforms(reads, [60]))
        self.assertAlmostEqual(worst, 60, delta=2)

    def test_wrong_dout_counts_each_bit(self):
        print("pattern check: DOUT 0x9 where 0x6 was written is four bit errors")
        reads = [(2, 5, 0, 0x6)]
        errors, _, _, _ = self.run_check(reads, waveforms(reads, [100], dout=[0x9]))
        self.assertEqual(errors, 4)

    def test_weak_differential_is_an_error(self):
        print("pattern check: 30 mV at SAE is an error even with DOUT right")
        reads = [(2, 5, 0, 0x6)]
        errors, _, worst, _ = self.run_check(reads, waveforms(reads, [30]))
        self.assertEqual(errors, 4)
        self.assertAlmostEqual(worst, 30, delta=2)

    def test_differential_of_the_wrong_sign(self):
        print("pattern check: a differential against the data is negative margin")
        reads = [(2, 5, 0, 0x6)]
        errors, _, worst, _ = self.run_check(reads, waveforms(reads, [-80]))
        self.assertEqual(errors, 4)
        self.assertLess(worst, -70)

    def test_worst_bit_in_both_orders(self):
        print("pattern check: the smallest margin is found whichever bit holds it")
        reads = [(2, 5, 0, 0x6)]
        _, _, worst, _ = self.run_check(reads, waveforms(reads, [[120, 60, 120, 120]]))
        self.assertAlmostEqual(worst, 60, delta=2)
        _, _, worst, _ = self.run_check(reads, waveforms(reads, [[120, 120, 120, 60]]))
        self.assertAlmostEqual(worst, 60, delta=2)
        reads = [(2, 5, 0, 0x6), (3, 5, 1, 0x9)]
        _, _, worst, _ = self.run_check(reads, waveforms(reads, [70, 130]))
        self.assertAlmostEqual(worst, 70, delta=2)
        _, _, worst, _ = self.run_check(reads, waveforms(reads, [130, 70]))
        self.assertAlmostEqual(worst, 70, delta=2)

    def test_falling_sense_enable_is_not_a_fire(self):
        print("pattern check: SAE that only falls in the cycle counts as missing")
        reads = [(2, 5, 0, 0x6)]
        errors, _, _, _ = self.run_check(reads, waveforms(reads, [100], sae_edge="fall"))
        self.assertEqual(errors, 4)

    def test_missing_column_fails(self):
        print("pattern check: waveforms without dout3 are refused")
        reads = [(2, 5, 0, 0x6)]
        text = waveforms(reads, [100]).replace("dout3", "other")
        with self.assertRaises(pattern_check.PatternError):
            self.run_check(reads, text)

    def test_garbled_waveforms_fail(self):
        print("pattern check: a garbled line is refused")
        reads = [(2, 5, 0, 0x6)]
        lines = waveforms(reads, [100]).splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        with self.assertRaises(pattern_check.PatternError):
            self.run_check(reads, "\n".join(lines))

    def test_short_run_fails(self):
        print("pattern check: a run that ends before the last read is refused")
        reads = [(2, 5, 0, 0x6)]
        lines = waveforms(reads, [100]).splitlines()
        with self.assertRaises(pattern_check.PatternError):
            self.run_check(reads, "\n".join(lines[:300]))

    def test_garbled_expected_fails(self):
        print("pattern check: an expected file with a bad line is refused")
        reads = [(2, 5, 0, 0x6)]
        with self.assertRaises(pattern_check.PatternError):
            self.run_check(reads, waveforms(reads, [100]), expected_text(reads) + "read two 5 0 6\n")

    def test_missing_file_exits_nonzero(self):
        print("pattern check: a missing waveform file exits non-zero")
        folder = Path(tempfile.mkdtemp())
        (folder / "expected").write_text(expected_text([(2, 5, 0, 0x6)]))
        self.assertNotEqual(pattern_check.main([str(folder / "expected"), str(folder / "none"), "--vdd", "1.8"]), 0)


if __name__ == "__main__":
    unittest.main()
