"""Pattern read check tests."""

import tempfile
import unittest
from pathlib import Path

from ideal import VDD, Pattern
import pattern_check

# two sensed reads, a DOUT hit, a stalled read and its repeat
READS = [(2, 5, 0, 0x6, "sense"), (3, 5, 1, 0x9, "sense"), (4, 5, 1, 0x9, "hit"), (6, 7, 2, 0xA, "sense")]
READY = {0: 0, 1: 1, 2: 1, 3: 1, 4: 1, 5: 0, 6: 1, 7: 1}


def pattern():
    return Pattern(READS, READY)


class PatternCheckTest(unittest.TestCase):
    def run_check(self, run, expected_text=None, waves_text=None):
        folder = Path(tempfile.mkdtemp())
        (folder / "expected").write_text(expected_text if expected_text is not None else run.expected())
        (folder / "waves").write_text(waves_text if waves_text is not None else run.wrdata())
        settings, ready, reads = pattern_check.read_expected(folder / "expected")
        return pattern_check.check(settings, ready, reads, pattern_check.read_waveforms(folder / "waves"), VDD)

    def test_known_answer(self):
        print("pattern check: clean reads give no errors, the smallest margin and the largest residual")
        run = pattern()
        run.margin[3] = [100, 100, 75, 100]
        run.residual[6] = [2, 2, 2, 7.5]
        result = self.run_check(run)
        self.assertEqual((result["errors"], result["ready_errors"], result["words"]), (0, 0, 4))
        self.assertAlmostEqual(result["sae_margin_mv"], 75, delta=0.5)
        self.assertAlmostEqual(result["dl_equalise_mv"], 7.5, delta=0.2)

    def test_margin_is_taken_at_sae(self):
        print("pattern check: 60 mV at SAE reads as 60 mV, though the lines move on after it")
        run = pattern()
        run.margin = {cycle: [60] * 4 for cycle in run.margin}
        result = self.run_check(run)
        self.assertEqual(result["errors"], 0)
        self.assertAlmostEqual(result["sae_margin_mv"], 60, delta=0.5)

    def test_wrong_dout_counts_each_bit(self):
        print("pattern check: DOUT 0x9 where 0x6 was written is four bit errors")
        run = pattern()
        run.dout[2] = 0x9
        self.assertEqual(self.run_check(run)["errors"], 4)

    def test_dout_is_read_at_the_end_of_its_cycle(self):
        print("pattern check: DOUT that switches after SAE is read, and one that switches a cycle late is wrong")
        run = pattern()
        run.dout[6] = 0x5
        run.dout[7] = 0xA
        run.reads = READS + [(7, 7, 3, 0xA, "hit")]
        run.sel[7], run.sae[7] = False, "none"
        result = self.run_check(run, expected_text=Pattern(READS, READY).expected())
        self.assertEqual(result["errors"], 4)
        self.assertIn("cycle 6: sense row 7 word 2 expect a: bits [0, 1, 2, 3] wrong, 100 mV at SAE", result["report"])

    def test_weak_differential_is_an_error(self):
        print("pattern check: 30 mV at SAE is an error even with DOUT right")
        run = pattern()
        run.margin[2] = [30, 100, 100, 100]
        result = self.run_check(run)
        self.assertEqual(result["errors"], 1)
        self.assertAlmostEqual(result["sae_margin_mv"], 30, delta=0.5)

    def test_differential_of_the_wrong_sign(self):
        print("pattern check: a differential against the data is negative margin")
        run = pattern()
        run.margin[3] = [-80] * 4
        result = self.run_check(run)
        self.assertEqual(result["errors"], 4)
        self.assertAlmostEqual(result["sae_margin_mv"], -80, delta=0.5)

    def test_worst_bit_and_read_in_both_orders(self):
        print("pattern check: the smallest margin is found whichever bit and read hold it")
        for cycle, bits in ((2, [120, 55, 120, 120]), (2, [120, 120, 120, 55]), (6, [55, 120, 120, 120]), (3, [120, 120, 55, 120])):
            run = pattern()
            run.margin[cycle] = bits
            self.assertAlmostEqual(self.run_check(run)["sae_margin_mv"], 55, delta=0.5)

    def test_largest_residual_in_both_orders(self):
        print("pattern check: the largest data-line residual at SEL is found whichever slice and read hold it")
        for cycle, bits in ((2, [9, 1, 1, 1]), (6, [1, 1, 1, 9]), (3, [1, -9, 1, 1])):
            run = pattern()
            run.residual = {each: [1] * 4 for each in run.residual}
            run.residual[cycle] = bits
            self.assertAlmostEqual(self.run_check(run)["dl_equalise_mv"], 9, delta=0.2)

    def test_read_without_its_sel_is_an_error(self):
        print("pattern check: a sensed read whose column never opens is four errors")
        run = pattern()
        run.sel[3] = False
        self.assertEqual(self.run_check(run)["errors"], 4)

    def test_falling_sense_enable_is_not_a_fire(self):
        print("pattern check: SAE that only falls in the cycle counts as missing")
        run = pattern()
        run.sae[2] = "fall"
        self.assertEqual(self.run_check(run)["errors"], 4)

    def test_two_sense_enables_are_an_error(self):
        print("pattern check: two SAE pulses in one read are four errors")
        run = pattern()
        run.sae[6] = "double"
        self.assertEqual(self.run_check(run)["errors"], 4)

    def test_dout_hit_needs_no_sense(self):
        print("pattern check: a DOUT hit with no SAE and DOUT held passes")
        result = self.run_check(pattern())
        self.assertIn("cycle 4: hit row 5 word 1 expect 9: ok", result["report"])

    def test_dout_hit_with_sense_enable_is_an_error(self):
        print("pattern check: SAE on a DOUT hit is four errors")
        run = pattern()
        run.sae[4] = "pulse"
        self.assertEqual(self.run_check(run)["errors"], 4)

    def test_dout_hit_with_wrong_dout_is_an_error(self):
        print("pattern check: DOUT that changes on a DOUT hit is an error")
        run = pattern()
        run.dout[4] = 0x0
        self.assertEqual(self.run_check(run)["errors"], 2)

    def test_ready_mismatch_is_an_error(self):
        print("pattern check: READY high in a stall cycle is one error")
        run = pattern()
        run.ready_seen[5] = 1
        result = self.run_check(run)
        self.assertEqual((result["errors"], result["ready_errors"]), (1, 1))
        self.assertIn("cycle 5: READY 1, expected 0", result["report"])

    def test_ready_stuck_high(self):
        print("pattern check: READY stuck at 1 is an error in each cycle that expects 0")
        run = pattern()
        run.ready_seen = {cycle: 1 for cycle in READY}
        self.assertEqual(self.run_check(run)["ready_errors"], 2)

    def test_ready_one_cycle_late(self):
        print("pattern check: READY that follows a cycle late is caught")
        run = pattern()
        run.ready_seen = {cycle: READY[max(cycle - 1, 0)] for cycle in READY}
        self.assertEqual(self.run_check(run)["ready_errors"], 3)

    def test_missing_columns_fail(self):
        print("pattern check: waveforms without dout3, ready, sel2 or dlb1 are refused")
        for name in ("dout3", "ready", "sel2", "dlb1"):
            lines = pattern().wrdata().splitlines()
            lines[0] = " ".join("other" if word == name else word for word in lines[0].split())
            with self.assertRaises(pattern_check.PatternError):
                self.run_check(pattern(), waves_text="\n".join(lines) + "\n")

    def test_garbled_waveforms_fail(self):
        print("pattern check: a garbled line is refused")
        lines = pattern().wrdata().splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        with self.assertRaises(pattern_check.PatternError):
            self.run_check(pattern(), waves_text="\n".join(lines))

    def test_short_run_fails(self):
        print("pattern check: a run that ends before the last read is refused")
        lines = pattern().wrdata().splitlines()
        with self.assertRaises(pattern_check.PatternError):
            self.run_check(pattern(), waves_text="\n".join(lines[:300]))

    def test_garbled_expected_fails(self):
        print("pattern check: expected files with a bad read, a bad path or a missing READY cycle are refused")
        text = pattern().expected()
        for bad in (text + "read two 5 0 6 sense\n", text + "read 7 5 0 6 maybe\n", text.replace("ready 5 0\n", ""),
                    text + "ready 5 1\n", text.replace("cycles 8\n", "")):
            with self.assertRaises(pattern_check.PatternError):
                self.run_check(pattern(), expected_text=bad)

    def test_missing_file_exits_nonzero(self):
        print("pattern check: a missing waveform file exits non-zero")
        folder = Path(tempfile.mkdtemp())
        (folder / "expected").write_text(pattern().expected())
        self.assertNotEqual(pattern_check.main([str(folder / "expected"), str(folder / "none"), "--vdd", "1.8"]), 0)


if __name__ == "__main__":
    unittest.main()
