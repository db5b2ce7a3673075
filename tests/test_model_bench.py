#!/usr/bin/env python3
"""Tests of the model bench's parameter and error arithmetic."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench" / "model"))
import model_bench  # noqa: E402


def parameter_run():
    """Printed values of a parameter run, in seconds and volts, with round answers."""
    run = {"wl_on_c2": 1.0e-9, "wl_on_c6": 1.2e-9, "sae_c2": 2.0e-9, "sae_c6": 2.2e-9,
           "sae_c3": 2.5e-9, "sae_c4": 2.6e-9, "sae_c5": 2.7e-9, "wl_close_c2": 2.3e-9, "wloff": 3.1e-9,
           "open_c2": 26.0e-9, "close_c2": 27.0e-9, "sense_c2": 26.5e-9, "select_c5": 57.0e-9, "sense_c5": 57.5e-9,
           "sae_dout_c6_b1": 0.5e-9, "sae_dout_c6_b3": 0.7e-9, "sae_dout_c3_b0": 0.4e-9, "sae_dout_c5_b2": 0.6e-9}
    for bit in range(4):
        run[f"pair_close_b{bit}"] = 0.4
        run[f"pair_open_b{bit}"] = 0.37
        run[f"read_dl_b{bit}"] = 0.15
        run[f"held_dl_b{bit}"] = 0.222
    return run


def chain_run():
    return {f"sae_code{code}_ns": 1.0 + 0.25 * code for code in range(8)}


class Parameters(unittest.TestCase):
    def setUp(self):
        self.params = model_bench.parameters(parameter_run(), chain_run(), 2, 1.8)

    def test_delays(self):
        self.assertAlmostEqual(self.params["clk_to_wl_ns"], 1.1)
        self.assertAlmostEqual(self.params["clk_to_wl_close_read_ns"], 2.3)
        self.assertAlmostEqual(self.params["clk_to_wloff_ns"], 3.1)
        self.assertAlmostEqual(self.params["clk_to_held_sae_ns"], 2.6)

    def test_trim_steps_follow_the_chain(self):
        # the committed code 2 keeps the run's own SAE delay; code 0 is two chain steps earlier
        self.assertAlmostEqual(self.params["clk_to_sae_ns_2"], 2.1)
        self.assertAlmostEqual(self.params["clk_to_sae_ns_0"], 1.6)
        self.assertAlmostEqual(self.params["clk_to_sae_ns_7"], 3.35)

    def test_output_delays_by_kind(self):
        self.assertAlmostEqual(self.params["sae_to_dout_ns"], 0.6)
        self.assertAlmostEqual(self.params["held_sae_to_dout_ns"], 0.5)

    def test_slopes(self):
        # 0.4 V over the 1 ns pulse on the held pairs, 0.15 V over 0.5 ns on the data lines
        self.assertAlmostEqual(self.params["slope_v_per_ns"], 0.4)
        self.assertAlmostEqual(self.params["read_slope_v_per_ns"], 0.3)

    def test_decay_is_a_loss(self):
        # 30 mV lost over the 30 ns from the close to the select
        self.assertAlmostEqual(self.params["decay_v_per_ns"], 0.001)
        run = parameter_run()
        for bit in range(4):
            run[f"pair_open_b{bit}"] = 0.43
        self.assertAlmostEqual(model_bench.parameters(run, chain_run(), 2, 1.8)["decay_v_per_ns"], -0.001)

    def test_share(self):
        self.assertAlmostEqual(self.params["share"], 0.6)

    def test_missing_value_fails(self):
        run = parameter_run()
        del run["wloff"]
        with self.assertRaises(model_bench.BenchError):
            model_bench.parameters(run, chain_run(), 2, 1.8)

    def test_missing_code_fails(self):
        chain = chain_run()
        del chain["sae_code7_ns"]
        with self.assertRaises(model_bench.BenchError):
            model_bench.parameters(parameter_run(), chain, 2, 1.8)

    def test_late_dout_fails(self):
        run = parameter_run()
        run["sae_dout_c3_b0"] = 10.4e-9
        with self.assertRaises(model_bench.BenchError):
            model_bench.parameters(run, chain_run(), 2, 1.8)

    def test_cycles_from_the_printed_names(self):
        self.assertEqual(model_bench.read_cycles(parameter_run()), ([2, 6], [3, 4, 5]))

    def test_missing_random_read_fails(self):
        run = parameter_run()
        del run["wl_on_c6"]
        with self.assertRaises(model_bench.BenchError):
            model_bench.parameters(run, chain_run(), 2, 1.8)

    def test_swapped_edges_fail(self):
        run = parameter_run()
        run["open_c2"], run["close_c2"] = run["close_c2"], run["open_c2"]
        with self.assertRaises(model_bench.BenchError):
            model_bench.parameters(run, chain_run(), 2, 1.8)

    def test_file_lists_every_parameter(self):
        text = model_bench.params_text(self.params, "tt")
        self.assertEqual(len([line for line in text.splitlines() if not line.startswith("#")]), 20)


class AccessError(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(model_bench.error_pct(4.5, 5.0), 10.0)

    def test_both_orders(self):
        self.assertAlmostEqual(model_bench.error_pct(5.5, 5.0), 10.0)
        self.assertAlmostEqual(model_bench.error_pct(5.0, 5.5), 100 * 0.5 / 5.5)

    def test_no_transistor_figure_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.error_pct(4.5, 0.0)


if __name__ == "__main__":
    unittest.main()
