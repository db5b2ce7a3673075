"""Latch window search tests on ideal latches."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ideal import ROOT, run_deck  # noqa: E402

LATCHES = ["xtiming.wl", "xtiming.rd", "xtiming.hrd", "xtiming.wr", "xtiming.col0", "xtiming.col1",
           "ra0", "ra1", "ra2", "ra3", "xtiming.holdq0", "xtiming.holdq1", "xtiming.holdq2", "xtiming.holdq3",
           "xtiming.xgatedin.a_642_307#"]


def clocked(name, delay_ns, width_ns=2.0):
    """A 1.8 V pulse every 10 ns that crosses 0.9 V delay_ns after CLK does."""
    return f"v{name.replace('.', '_')} {name} 0 pulse(0 1.8 {5.0 + delay_ns:.4f}n 0.1n 0.1n {width_ns}n 10n)"


def closing(name, close_ns):
    """A switch control, high (transparent) while CLK is low, that opens close_ns after CLK rises."""
    return f"v{name} {name} 0 pulse(1.8 0 {5.05 + close_ns:.4f}n 1p 1p 4.999n 10n)"


def run_search(decision_close=0.30, pulse_start=0.10, din_close=0.40, drive_start=0.60, clock_buffer=0.08,
               skip=(), latch_close=None):
    """An ideal decision latch and data latch, each a switch onto a capacitor, around the search.

    A decision holds its new level from the pulse start when it arrives before it, and keeps its old one
    when it changes after the latch closes, so the setup is -pulse_start and the hold decision_close. The
    data latch closes before the write drive starts, so its window is -din_close and din_close.
    """
    lines = [".param vdd=1.8", "vvdd vdd 0 1.8", "vclk clk 0 pulse(0 1.8 5n 0.1n 0.1n 4.9n 10n)",
             clocked("clock", clock_buffer), clocked("xtiming.ck", pulse_start), clocked("wde", drive_start),
             closing("gate", decision_close if latch_close is None else latch_close), closing("dgate", din_close),
             "vdecision decision 0 pulse(0 1.8 5n 0.1n 0.1n 9.9n 100n)", "vdin din 0 pulse(0 0 5n 0.1n 0.1n 9.9n 100n)",
             ".model latch sw vt=0.9 vh=0 ron=10 roff=1e15",
             "slatch decision xtiming.pre gate 0 latch", "cpre xtiming.pre 0 10f",
             "sdata din d0 dgate 0 latch", "cd0 d0 0 10f"]
    lines += [f"b{index} {node} 0 v = v(xtiming.pre)" for index, node in enumerate(LATCHES) if node not in skip]
    lines += [f"bd{bit} d{bit} 0 v = v(d0)" for bit in range(1, 4) if f"d{bit}" not in skip]
    lines.append(f".include {ROOT / 'bench' / 'interface' / 'latch_search.sp'}")
    _, figures, _ = run_deck(lines, title="latch window search on ideal latches")
    return figures


class LatchSearchTest(unittest.TestCase):
    names = ("clock_buffer_ns", "latch_setup_ns", "latch_hold_ns", "din_setup_ns", "din_hold_ns")

    def test_known_windows(self):
        print("latch search: ideal latches give their setup and hold within 3 ps")
        figures = run_search()
        self.assertAlmostEqual(figures["clock_buffer_ns"], 0.08, delta=0.003)
        self.assertAlmostEqual(figures["latch_setup_ns"], -0.10, delta=0.003)
        self.assertAlmostEqual(figures["latch_hold_ns"], 0.30, delta=0.003)
        self.assertAlmostEqual(figures["din_setup_ns"], -0.40, delta=0.003)
        self.assertAlmostEqual(figures["din_hold_ns"], 0.40, delta=0.003)

    def test_late_pulse_start_moves_only_the_setup(self):
        print("latch search: a pulse start after the latch closes makes the setup the closing edge")
        figures = run_search(decision_close=0.20, pulse_start=0.50)
        self.assertAlmostEqual(figures["latch_setup_ns"], -0.20, delta=0.003)
        self.assertAlmostEqual(figures["latch_hold_ns"], 0.20, delta=0.003)

    def test_edge_outside_the_bracket_fails(self):
        print("latch search: a latch that closes 2 ns after CLK lies outside the bracket")
        figures = run_search(latch_close=2.0)
        for name in self.names:
            self.assertNotIn(name, figures)

    def test_missing_latch_node_fails(self):
        print("latch search: a missing hold latch voids the search")
        figures = run_search(skip=("xtiming.holdq2",))
        for name in self.names:
            self.assertNotIn(name, figures)

    def test_missing_data_node_fails(self):
        print("latch search: a missing write data output voids the search")
        figures = run_search(skip=("d3",))
        for name in self.names:
            self.assertNotIn(name, figures)


if __name__ == "__main__":
    unittest.main()
