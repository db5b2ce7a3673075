#!/usr/bin/env python3
"""Tests of the whole-macro deck writer."""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import macro_deck  # noqa: E402


class Expand(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "lib").mkdir()
        (self.root / "lib" / "cell.sp").write_text("* cell\n.subckt inv A Y\nm1 Y A 0 0 n\n.ends\n")
        (self.root / "lib" / "top.sp").write_text("* top\n.include cell.sp\n.subckt top A Y\nx1 A Y inv\n.ends\n")
        (self.root / "deck.sp").write_text("deck title\n.include lib/top.sp\nx0 a y top\n.end\n")

    def tearDown(self):
        self.folder.cleanup()

    def test_includes_in_place(self):
        lines = macro_deck.expand(self.root / "deck.sp")
        self.assertEqual(lines[0], "deck title")
        self.assertLess(lines.index(".subckt inv A Y"), lines.index(".subckt top A Y"))
        self.assertNotIn(".end", lines)

    def test_drops_cells_the_netlist_defines(self):
        lines = macro_deck.drop_subckts(macro_deck.expand(self.root / "deck.sp"), {"inv"})
        self.assertNotIn(".subckt inv A Y", lines)
        self.assertNotIn("m1 Y A 0 0 n", lines)
        self.assertIn("x1 A Y inv", lines)

    def test_missing_include_fails(self):
        (self.root / "bad.sp").write_text("title\n.include nowhere.sp\n")
        with self.assertRaises(macro_deck.DeckError):
            macro_deck.expand(self.root / "bad.sp")

    def test_open_subckt_fails(self):
        with self.assertRaises(macro_deck.DeckError):
            macro_deck.drop_subckts([".subckt inv A Y", "m1 Y A 0 0 n"], {"inv"})

    def test_defined_subckts(self):
        self.assertEqual(macro_deck.defined_subckts(".SUBCKT Inv A Y\n.ends\n.subckt nand A B Y\n"), {"inv", "nand"})


class WriteDeck(unittest.TestCase):
    def test_lines_after_run(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            (root / "bench.sp").write_text("title\nr1 a 0 1k\n.control\nrun\nprint v(a)\n.endc\n.end\n")
            (root / "header.sp").write_text(".temp 27\n")
            (root / "cells.sp").write_text("* none\n")
            original = macro_deck.CONTROLLER
            macro_deck.CONTROLLER = root / "cells.sp"
            try:
                deck = macro_deck.write_deck(root / "bench.sp", root, root / "header.sp", root / "cells.sp", after_run=["write a.raw"])
            finally:
                macro_deck.CONTROLLER = original
            lines = deck.read_text().splitlines()
            self.assertEqual(lines[lines.index("run") + 1], "write a.raw")
            self.assertEqual(lines[0], "title")
            self.assertEqual(lines[1], ".temp 27")
            self.assertEqual(lines[-1], ".end")


class PrintedValues(unittest.TestCase):
    def test_reads_names_and_numbers(self):
        values = macro_deck.printed_values("tcq_ns = 3.15\nnoise\nsae_c2      =  2.05e-09\n")
        self.assertEqual(values, {"tcq_ns": 3.15, "sae_c2": 2.05e-09})

    def test_garbled_number_fails(self):
        with self.assertRaises(macro_deck.DeckError):
            macro_deck.printed_values("tcq_ns = 3.1.5\n")


if __name__ == "__main__":
    unittest.main()
