"""Controller reset test and bench scripts."""

import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESET_SCRIPT = ROOT / "bench" / "controller" / "reset.sh"
RESET_BENCH = ROOT / "bench" / "controller" / "reset_tb.sv"
BENCH_SCRIPT = ROOT / "bench" / "controller" / "run.sh"

# 50 samples before the first edge, 10 clocked reset cycles and 4000 cycles after the release, three samples a cycle
SAMPLES = 50 + 3 * 10 + 3 * 4000

# A controller with the RTL's ports whose outputs are all known but for the given ones.
STUB = """`timescale 1ns/1ps
module noaburst_ctrl (
    input  logic clk, rst_n, en, we, last, burst_en,
    input  logic [5:0] addr,
    output logic ready, pre, wl, rd, hrd, wr,
    output logic [1:0] col,
    output logic [3:0] row, hold
);
    assign {{ready, pre, wl, rd, hrd, wr}} = 6'b100000;
    assign col = {col};
    assign row = addr[5:2];
    assign hold = {hold};
endmodule
"""


def run_reset_test(rtl=None):
    """Figure and sample count of the reset test, on the RTL or on a stand-in controller."""
    with tempfile.TemporaryDirectory(prefix="noaburst_reset_") as name:
        return reset_test_in(Path(name), rtl)


def reset_test_in(folder, rtl):
    if rtl is None:
        done = subprocess.run([str(RESET_SCRIPT)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                              capture_output=True, text=True)
    else:
        (folder / "controller.sv").write_text(rtl)
        subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "reset_tb", "-o", str(folder / "reset.vvp"),
                        str(folder / "controller.sv"), str(RESET_BENCH)], check=True, capture_output=True, text=True)
        done = subprocess.run(["vvp", "-n", str(folder / "reset.vvp")], capture_output=True, text=True)
    if done.returncode != 0:
        raise AssertionError(f"the reset test exited with {done.returncode}: {done.stdout}{done.stderr}")
    figures = re.findall(r"^unknown_outputs = (\d+)$", done.stdout, re.MULTILINE)
    samples = re.findall(r"^reset test: (\d+) samples", done.stdout, re.MULTILINE)
    if len(figures) != 1 or len(samples) != 1:
        raise AssertionError(f"the reset test printed {len(figures)} figures and {len(samples)} sample counts")
    return int(figures[0]), int(samples[0])


class ResetTest(unittest.TestCase):
    def test_rtl_has_no_unknown_output(self):
        print("controller reset: the RTL gives no unknown output bit")
        self.assertEqual(run_reset_test(), (0, SAMPLES))

    def test_unknown_hold_is_counted_bit_by_bit(self):
        print("controller reset: four unknown HOLD bits count four times a sample")
        self.assertEqual(run_reset_test(STUB.format(col="2'b00", hold="4'bxxxx")), (4 * SAMPLES, SAMPLES))

    def test_floating_column_bit_is_counted(self):
        print("controller reset: one floating column bit counts once a sample")
        self.assertEqual(run_reset_test(STUB.format(col="2'bz0", hold="4'b0000")), (SAMPLES, SAMPLES))


class BenchScriptTest(unittest.TestCase):
    def test_missing_parameter_file_fails(self):
        print("controller bench: a missing parameter file stops the run")
        with tempfile.TemporaryDirectory(prefix="noaburst_bench_") as folder:
            done = subprocess.run([str(BENCH_SCRIPT), "--params", str(Path(folder) / "missing.params")],
                                  env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotRegex(done.stdout, r"(?m)^(failures|checks) = ")


if __name__ == "__main__":
    unittest.main()
