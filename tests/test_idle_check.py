"""Stopped-clock read check tests."""

import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import idle_check  # noqa: E402

VDD = 1.8
PERIOD_NS = 10.0
STEP_NS = 0.05
SAE_RISE_NS, SAE_FALL_NS = 2.0, 4.0
PCB_FALL_NS, PCB_RISE_NS = 0.5, 1.0


def edges(count, stop_after=None, stop_ns=0.0):
    times = [5.0]
    for cycle in range(1, count):
        times.append(times[-1] + PERIOD_NS + (stop_ns if cycle - 1 == stop_after else 0.0))
    return times


def waveforms(times, reads, at_sae_mv, late_mv=None, dout=None, precharged=(), parked=None):
    """Synthetic wrdata text. In each read cycle DL - DLB ramps from 0 at the edge to at_sae_mv, stays there
    for one step either side of the SAE rise, and ramps to late_mv at the SAE fall, signed by the data. parked maps a line to
    [(start_ns, end_ns, volts)] bumps on a line that is otherwise at 0 V."""
    parked = parked or {}
    names = ["time", "sae", "pcb"] + [f"{kind}{bit}" for bit in range(4) for kind in ("dl", "dlb", "dout")] + list(parked)
    by_cycle = {cycle: index for index, (cycle, *_) in enumerate(reads)}
    stop = times[-1] + PERIOD_NS
    samples = set()
    for time in times:
        samples |= {round(time + STEP_NS * step, 6) for step in range(int(PERIOD_NS / STEP_NS) + 1)}
    samples |= {round(start, 6) for bumps in parked.values() for start, end, _ in bumps}
    samples |= {round(end, 6) for bumps in parked.values() for start, end, _ in bumps}
    samples |= {0.0, round(stop, 6)}
    rows = []
    level = {bit: 0.0 for bit in range(4)}
    for time in sorted(samples):
        cycle = max((index for index, edge in enumerate(times) if edge <= time), default=None)
        into = time - times[cycle] if cycle is not None else -1.0
        sae, pcb = 0.0, VDD
        values = {}
        if cycle in precharged and PCB_FALL_NS <= into < PCB_RISE_NS:
            pcb = 0.0
        read_index = by_cycle.get(cycle)
        if read_index is not None and 0 <= into <= PERIOD_NS:
            if SAE_RISE_NS <= into < SAE_FALL_NS:
                sae = VDD
            data = reads[read_index][3]
            for bit in range(4):
                low_mv = at_sae_mv[read_index][bit] if isinstance(at_sae_mv[read_index], list) else at_sae_mv[read_index]
                high_mv = low_mv if late_mv is None else late_mv
                settled, leaves = SAE_RISE_NS - STEP_NS, SAE_RISE_NS + STEP_NS
                if into <= settled:
                    swing = low_mv * into / settled
                elif into <= leaves:
                    swing = low_mv
                else:
                    swing = low_mv + (high_mv - low_mv) * min(into - leaves, SAE_FALL_NS - leaves) / (SAE_FALL_NS - leaves)
                swing /= 1000
                dl, dlb = (VDD, VDD - swing) if data >> bit & 1 else (VDD - swing, VDD)
                values[f"dl{bit}"], values[f"dlb{bit}"] = dl, dlb
                if into >= SAE_FALL_NS:
                    word = data if dout is None else dout[read_index]
                    level[bit] = VDD * (word >> bit & 1)
        row = [time * 1e-9, sae, pcb]
        for bit in range(4):
            row += [values.get(f"dl{bit}", VDD), values.get(f"dlb{bit}", VDD), level[bit]]
        for line, bumps in parked.items():
            row.append(max([volts for start, end, volts in bumps if start <= time <= end], default=0.0))
        rows.append(" ".join(f"{value:.9e}" for value in row))
    return " ".join(names) + "\n" + "\n".join(rows) + "\n"


def expected_text(times, reads, precharged=(), parked=()):
    lines = [f"period_ns {PERIOD_NS}"] + [f"edge {cycle} {time:.3f}" for cycle, time in enumerate(times)]
    lines += [f"read {cycle} {row} {word} {data:x}" for cycle, row, word, data in reads]
    lines += [f"precharge {cycle}" for cycle in precharged]
    lines += [f"parked {line} {start:.3f} {end:.3f}" for line, start, end in parked]
    return "\n".join(lines) + "\n"


class IdleCheckTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_check(self, expected, waves):
        (self.root / "case.expected").write_text(expected)
        (self.root / "case.dat").write_text(waves)
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = idle_check.main([str(self.root / "case.expected"), str(self.root / "case.dat"), "--vdd", str(VDD)])
        figures = {}
        for line in out.getvalue().splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                figures[name] = float(value)
        return code, figures, err.getvalue()

    def test_reads_after_a_stop_use_their_own_edges(self):
        print("idle check: reads on both sides of a 1 us stop")
        times = edges(6, stop_after=2, stop_ns=1000.0)
        reads = [(2, 5, 0, 0x6), (3, 5, 1, 0x9), (4, 5, 2, 0x3)]
        code, figures, _ = self.run_check(expected_text(times, reads), waveforms(times, reads, [300, 200, 250]))
        self.assertEqual(code, 0)
        self.assertEqual(figures["bit_errors"], 0)
        self.assertEqual(figures["words_checked"], 3)
        self.assertAlmostEqual(figures["sae_margin_mv"], 200, delta=1)

    def test_uniform_edges_would_miss_the_stop(self):
        print("idle check: an edge list that ignores the stop finds no SAE")
        times = edges(6, stop_after=2, stop_ns=1000.0)
        reads = [(2, 5, 0, 0x6), (3, 5, 1, 0x9)]
        waves = waveforms(times, reads, [300, 300])
        uniform = edges(6)
        code, figures, _ = self.run_check(expected_text(uniform, reads), waves)
        self.assertEqual(code, 0)
        self.assertEqual(figures["bit_errors"], 4)

    def test_differential_is_taken_at_the_sae_rise(self):
        print("idle check: differential sampled at the SAE rise, not its fall")
        times = edges(4)
        reads = [(2, 1, 0, 0xA)]
        code, figures, _ = self.run_check(expected_text(times, reads), waveforms(times, reads, [150], late_mv=400))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["sae_margin_mv"], 150, delta=1)

    def test_smallest_differential_in_both_orders(self):
        print("idle check: smallest differential, worst first and worst last")
        times = edges(5)
        reads = [(2, 1, 0, 0x5), (3, 1, 1, 0xA)]
        for order in ([[90, 300, 300, 300], 250], [250, [300, 300, 300, 90]]):
            code, figures, _ = self.run_check(expected_text(times, reads), waveforms(times, reads, order))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["sae_margin_mv"], 90, delta=1)
            self.assertEqual(figures["bit_errors"], 0)

    def test_wrong_sign_and_small_differential_count_as_errors(self):
        print("idle check: a pair that splits the wrong way, and one under 40 mV")
        times = edges(4)
        reads = [(2, 1, 0, 0xF)]
        waves = waveforms(times, reads, [[200, -120, 30, 200]])
        code, figures, _ = self.run_check(expected_text(times, reads), waves)
        self.assertEqual(code, 0)
        self.assertEqual(figures["bit_errors"], 2)
        self.assertAlmostEqual(figures["sae_margin_mv"], -120, delta=1)

    def test_wrong_dout_counts_each_bit(self):
        print("idle check: DOUT bits that differ from the data")
        times = edges(5)
        reads = [(2, 1, 0, 0x6), (3, 1, 1, 0x9)]
        code, figures, _ = self.run_check(expected_text(times, reads), waveforms(times, reads, [300, 300], dout=[0x6, 0x8]))
        self.assertEqual(code, 0)
        self.assertEqual(figures["bit_errors"], 1)

    def test_missing_precharge_is_counted(self):
        print("idle check: precharge present in one listed cycle and missing in the other")
        times = edges(5)
        reads = [(2, 1, 0, 0x6), (3, 1, 1, 0x9)]
        code, figures, _ = self.run_check(expected_text(times, reads, precharged=[2, 3]),
                                          waveforms(times, reads, [300, 300], precharged=[2]))
        self.assertEqual(code, 0)
        self.assertEqual(figures["missing_precharges"], 1)

    def test_parked_peak_within_its_window_in_both_orders(self):
        print("idle check: highest parked low line, inside the window only")
        times = edges(5, stop_after=1, stop_ns=1000.0)
        reads = [(3, 1, 0, 0x6)]
        window = (20.0, 1020.0)
        for first, second in ((0.037, 0.012), (0.012, 0.037)):
            parked = {"bl4": [(100.0, 200.0, first), (1030.0, 1032.0, 0.5)], "blb9": [(500.0, 600.0, second)]}
            code, figures, _ = self.run_check(expected_text(times, reads, parked=[("bl4", *window), ("blb9", *window)]),
                                              waveforms(times, reads, [300], parked=parked))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["parked_low_mv"], 37, delta=0.5)

    def test_missing_and_garbled_inputs_fail(self):
        print("idle check: missing file, empty file, missing column, garbled line, unfinite value, missing edge")
        times = edges(4)
        reads = [(2, 1, 0, 0x6)]
        expected = expected_text(times, reads)
        waves = waveforms(times, reads, [300])
        self.assertEqual(idle_check.main([str(self.root / "none.expected"), str(self.root / "none.dat"), "--vdd", "1.8"]), 1)
        self.assertEqual(self.run_check(expected, "")[0], 1)
        self.assertEqual(self.run_check(expected, waves.replace("dout2", "doutx"))[0], 1)
        self.assertEqual(self.run_check(expected + "read 3 1 x\n", waves)[0], 1)
        self.assertEqual(self.run_check(expected, waves.replace("1.800000000e+00", "nan", 1))[0], 1)
        self.assertEqual(self.run_check(expected.replace("edge 2 ", "edge 9 "), waves)[0], 1)
        self.assertEqual(self.run_check(expected + "parked bl4 10 20\n", waves)[0], 1)
        self.assertEqual(self.run_check(expected + "parked bl4 30 20\n", waves)[0], 1)

    def test_no_sae_at_all_fails(self):
        print("idle check: SAE never fires")
        times = edges(4)
        reads = [(2, 1, 0, 0x6)]
        waves = waveforms(times, reads, [300]).splitlines()
        header, rows = waves[0], [line.split() for line in waves[1:]]
        for row in rows:
            row[1] = "0"
        code, _, error = self.run_check(expected_text(times, reads), "\n".join([header] + [" ".join(row) for row in rows]) + "\n")
        self.assertEqual(code, 1)
        self.assertIn("SAE", error)


if __name__ == "__main__":
    unittest.main()
