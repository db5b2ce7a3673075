"""Trim search tests."""

import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from ideal import ROOT, VDD, Pattern
import macro_deck
import pattern_check

sys.path.insert(0, str(ROOT / "bench" / "trim"))
import trim_measure  # noqa: E402
import trim_search  # noqa: E402

CASES = ROOT / "tests" / "cases" / "trim"
FOURTH = 5


def burst():
    """Synthetic waveforms of the committed trim burst, 200 mV at SAE on every read."""
    _, ready, reads = pattern_check.read_expected(CASES / "burst.expected")
    run = Pattern(reads, ready)
    run.margin = {cycle: [200.0] * 4 for cycle in run.margin}
    return run


def figures(run):
    folder = Path(tempfile.mkdtemp())
    (folder / trim_search.WAVEFORMS).write_text(run.wrdata())
    return trim_search.measure_run(folder, pattern_check.read_expected(CASES / "burst.expected"), VDD)


def result(errors, dv4_mv):
    return {"errors": errors, "dv4_mv": dv4_mv, "sae_margin_mv": 0.0, "report": []}


PASS, FAIL = result(0, 200.0), result(0, 100.0)


class BurstFiguresTest(unittest.TestCase):
    def test_known_answer(self):
        print("trim burst: 180 mV on bit 2 of the fourth word reads as 180 mV, no errors, a pass")
        run = burst()
        run.margin[FOURTH] = [200, 200, 180, 200]
        run.margin[2] = [170, 300, 300, 300]
        found = figures(run)
        self.assertEqual(found["errors"], 0)
        self.assertAlmostEqual(found["dv4_mv"], 180, delta=0.5)
        self.assertAlmostEqual(found["sae_margin_mv"], 170, delta=0.5)
        self.assertTrue(trim_measure.passes(found))

    def test_fourth_word_is_taken_at_its_own_sae(self):
        print("trim burst: the fourth word's figure ignores the other reads and the lines after SAE")
        run = burst()
        run.margin[4] = [90] * 4
        found = figures(run)
        self.assertAlmostEqual(found["dv4_mv"], 200, delta=0.5)
        self.assertAlmostEqual(found["sae_margin_mv"], 90, delta=0.5)

    def test_worst_bit_in_both_orders(self):
        print("trim burst: the smallest bit of the fourth word is found wherever it sits")
        for bits in ([155, 240, 240, 240], [240, 240, 240, 155], [240, 155, 240, 240]):
            run = burst()
            run.margin[FOURTH] = bits
            self.assertAlmostEqual(figures(run)["dv4_mv"], 155, delta=0.5)

    def test_wrong_direction_is_negative(self):
        print("trim burst: a fourth word against its data is negative and four errors")
        run = burst()
        run.margin[FOURTH] = [-160] * 4
        found = figures(run)
        self.assertAlmostEqual(found["dv4_mv"], -160, delta=0.5)
        self.assertEqual(found["errors"], 4)
        self.assertFalse(trim_measure.passes(found))

    def test_errors_fail_with_margin_kept(self):
        print("trim burst: a wrong DOUT bit on the second word fails the code though the fourth word keeps 200 mV")
        run = burst()
        run.dout[3] = 0x9 ^ 0x4
        found = figures(run)
        self.assertEqual(found["errors"], 1)
        self.assertAlmostEqual(found["dv4_mv"], 200, delta=0.5)
        self.assertFalse(trim_measure.passes(found))

    def test_margin_fails_without_errors(self):
        print("trim burst: 130 mV on the fourth word reads right but fails the 150 mV criterion")
        run = burst()
        run.margin[FOURTH] = [130] * 4
        found = figures(run)
        self.assertEqual(found["errors"], 0)
        self.assertFalse(trim_measure.passes(found))
        self.assertFalse(trim_measure.passes(result(0, 149.9)))
        self.assertTrue(trim_measure.passes(result(0, 150.0)))

    def test_fourth_word_without_sense_enable(self):
        print("trim burst: no SAE on the fourth word leaves its figure unmeasured and fails the code")
        run = burst()
        run.sae[FOURTH] = "none"
        found = figures(run)
        self.assertIsNone(found["dv4_mv"])
        self.assertGreater(found["errors"], 0)
        self.assertFalse(trim_measure.passes(found))

    def test_missing_run_log_fails(self):
        print("trim burst: a run folder without its waveforms is refused")
        expected = pattern_check.read_expected(CASES / "burst.expected")
        with self.assertRaises(pattern_check.PatternError):
            trim_search.measure_run(Path(tempfile.mkdtemp()), expected, VDD)

    def test_garbled_run_log_fails(self):
        print("trim burst: a garbled or cut waveform file is refused")
        lines = burst().wrdata().splitlines()
        garbled = list(lines)
        garbled[7] = garbled[7].replace("e", "x", 1)
        expected = pattern_check.read_expected(CASES / "burst.expected")
        for text in ("\n".join(garbled) + "\n", "\n".join(lines[:200]) + "\n", ""):
            folder = Path(tempfile.mkdtemp())
            (folder / trim_search.WAVEFORMS).write_text(text)
            with self.assertRaises(pattern_check.PatternError):
                trim_search.measure_run(folder, expected, VDD)


class CodeChoiceTest(unittest.TestCase):
    def test_first_passing_code_in_both_orders(self):
        print("trim choice: code 1 is the first pass whichever order the results arrive in, so code 2 is chosen")
        ordered = {0: FAIL, 1: PASS, 2: PASS, 3: FAIL}
        reverse = dict(reversed(list(ordered.items())))
        self.assertEqual(trim_measure.chosen_code(ordered), (2, 1))
        self.assertEqual(trim_measure.chosen_code(reverse), (2, 1))
        self.assertEqual(trim_measure.chosen_code({1: FAIL, 0: PASS}), (1, 0))
        self.assertEqual(trim_measure.chosen_code({0: result(2, 300.0), 1: result(0, 120.0), 2: PASS}), (3, 2))

    def test_search_stops_at_the_first_pass(self):
        print("trim choice: the search runs codes 0 to 3 and stops where code 3 passes")
        outcomes = [FAIL, result(1, 300.0), FAIL, PASS, PASS]
        ran = []

        def run_code(code):
            ran.append(code)
            return outcomes[code]
        results = trim_measure.search(run_code)
        self.assertEqual(ran, [0, 1, 2, 3])
        self.assertEqual(trim_measure.chosen_code(results), (4, 3))

    def test_no_passing_code_fails(self):
        print("trim choice: no pass, a pass only at code 7, or a search that skipped code 0 is refused")
        for results in ({code: FAIL for code in range(8)}, {**{code: FAIL for code in range(7)}, 7: PASS},
                        {1: PASS}, {0: FAIL, 2: PASS}, {}):
            with self.assertRaises(trim_measure.TrimError):
                trim_measure.chosen_code(results)


class TrimFileTest(unittest.TestCase):
    def test_known_code(self):
        print("trim file: TRIM2 and TRIM0 high is code 5")
        self.assertEqual(trim_measure.committed_code((CASES / "code5.sp").read_text()), 5)

    def test_every_code_round_trips(self):
        print("trim file: each code written by the search reads back as itself")
        for code in trim_measure.CODES:
            text = trim_measure.trim_file(code, max(code - 1, 0))
            self.assertTrue(text.startswith("* Sense-enable trim code\n* Generated by bench/trim/trim_search.py"))
            self.assertEqual(trim_measure.committed_code(text), code)
            self.assertEqual(trim_measure.committed_code(trim_measure.set_code((CASES / "code5.sp").read_text(), code)), code)

    def test_deck_code_is_replaced(self):
        print("trim file: the burst deck, written out, sets the trim once and takes code 6 in its place")
        deck = "\n".join(macro_deck.expand(ROOT / "bench" / "trim" / "burst.sp"))
        changed = trim_measure.set_code(deck, 6)
        self.assertEqual(trim_measure.committed_code(changed), 6)
        self.assertEqual(len(changed.splitlines()), len(deck.splitlines()))

    def test_garbled_trim_file_fails(self):
        print("trim file: no trim line, two of them, a missing pin or a level of 2 is refused")
        text = (CASES / "code5.sp").read_text()
        for bad in ("* Sense-enable trim code\n", text + text, text.replace(" trim0=1", ""),
                    text.replace("trim1=0", "trim1=2"), text.replace("trim2=1", "trim2=vdd")):
            with self.assertRaises(trim_measure.TrimError):
                trim_measure.committed_code(bad)
        with self.assertRaises(trim_measure.TrimError):
            trim_measure.param_line(8)


class SearchCommandTest(unittest.TestCase):
    def test_outside_signoff_exits_nonzero(self):
        print("trim search: without signoff's environment the command exits non-zero")
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        with mock.patch.dict(os.environ, environment, clear=True):
            self.assertNotEqual(trim_search.main([]), 0)

    def test_other_corner_exits_nonzero(self):
        print("trim search: a run at ss or at 1.62 V is refused, since the trim is set at tt")
        for process, vdd in (("ss", "1.8"), ("tt", "1.62")):
            environment = {"SIGNOFF_PROCESS": process, "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": "27"}
            with mock.patch.dict(os.environ, environment):
                with self.assertRaises(trim_measure.TrimError):
                    trim_search.check_corner()

    def test_failed_run_exits_nonzero(self):
        print("trim search: a simulation that fails at code 1 ends the search non-zero and writes no trim file")
        folder = Path(tempfile.mkdtemp())
        environment = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": str(folder),
                       "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice")}

        def runner(*arguments):
            def run_code(code):
                if code == 1:
                    raise macro_deck.DeckError("ngspice exited 1")
                return FAIL
            return run_code
        with mock.patch.dict(os.environ, environment), mock.patch.object(trim_search, "runner", runner):
            self.assertNotEqual(trim_search.main([]), 0)
        self.assertFalse((folder / "trim_code.sp").exists())

    def test_install_refuses_a_hand_written_file(self):
        print("trim search: only a file that the search wrote is installed")
        with mock.patch.object(trim_search, "COMMITTED", Path(tempfile.mkdtemp()) / "trim_code.sp"):
            self.assertNotEqual(trim_search.main(["--install", str(CASES / "code5.sp")]), 0)
            self.assertFalse(trim_search.COMMITTED.exists())
            source = Path(tempfile.mkdtemp()) / "trim_code.sp"
            source.write_text(trim_measure.trim_file(3, 2))
            self.assertEqual(trim_search.main(["--install", str(source)]), 0)
            self.assertEqual(trim_measure.committed_code(trim_search.COMMITTED.read_text()), 3)


if __name__ == "__main__":
    unittest.main()
