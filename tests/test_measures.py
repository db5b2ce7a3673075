"""Bench measure tests on ideal decks."""

import unittest

from ideal import ROOT, VDD, Pattern, Waves, measure_deck, run_deck, stimulus
import pattern_check

PERIOD = 10.0


def edge(cycle):
    return stimulus.edge(cycle, PERIOD)


def node(name):
    return stimulus.node(name)


def stop(steps):
    return stimulus.edge(len(steps), PERIOD)


def current_pulses(charges):
    """A load on VPWR drawing charge (pC) in a 1 ns pulse from 1 ns after each listed edge."""
    points = [(0.0, 0.0)]
    for cycle, charge in sorted(charges.items()):
        start = edge(cycle) + 1.0
        points += [(start, 0.0), (start + 0.1, charge * 1e-3), (start + 1.0, charge * 1e-3), (start + 1.1, 0.0)]
    return "iload vpwr 0 pwl(" + " ".join(f"{time:.4f}n {value:.6e}" for time, value in points) + ")"


class AccessMeasureTest(unittest.TestCase):
    """tcq_ns, tcq_open_burst_ns, pcb_to_wl_ps and sel_to_sae_ps."""

    cells = stimulus.random_cells()

    def run_access(self, tcq=None, pcb=None, wl=None, sel=None, sae=None, skip=(), glitch=None, reopen=None):
        steps = stimulus.access_steps()
        records = stimulus.replay(steps, self.cells)
        toggled, open_burst, randoms = stimulus.access_cycles(self.cells)
        tcq, pcb, wl, sel, sae = tcq or {}, pcb or {}, wl or {}, sel or {}, sae or {}
        waves = Waves()
        waves.level("clk", 0.0)
        for cycle in range(len(steps)):
            waves.move("clk", edge(cycle), VDD)
            waves.move("clk", edge(cycle) + PERIOD / 2, 0.0)

        # DOUT of every read, the toggled ones at their set delay
        for bit in range(4):
            waves.level(f"dout{bit}", 0.0)
        for cycle in stimulus.served_reads(records):
            for bit in range(4):
                level = VDD * (records[cycle]["data"] >> bit & 1)
                if level != waves.now(f"dout{bit}"):
                    waves.move(f"dout{bit}", edge(cycle) + tcq.get((cycle, bit), 2.5), level)

        # precharge, word line, column select and sense enable of the random reads
        waves.level(node("pcb"), VDD)
        waves.level(node("sae"), 0.0)
        for row in range(16):
            waves.level(node(f"wl{row}"), 0.0)
        for word in range(4):
            waves.level(node(f"sel{word}"), 0.0)
        for cycle in randoms:
            start, step = edge(cycle), steps[cycle]
            if glitch and glitch[0] == cycle:
                waves.cross(node(f"wl{glitch[1]}"), start + glitch[2], 0.2 * VDD, 0.5)
                waves.move(node(f"wl{glitch[1]}"), start + glitch[2] + 0.3, 0.0)
            waves.move(node("pcb"), start + 0.3, 0.0)
            waves.cross(node("pcb"), start + pcb.get(cycle, 1.2), VDD - 0.1, VDD, 0.2)
            waves.pulse(node(f"wl{step['row']}"), start + wl.get(cycle, 1.35), start + 3.5, 0.2 * VDD, VDD)
            waves.pulse(node(f"sel{step['word']}"), start + 1.5, start + sel.get(cycle, 2.0), 0.2 * VDD, VDD)
            if reopen and reopen[0] == cycle:
                waves.pulse(node(f"sel{reopen[1]}"), start + 2.2, start + 2.4, 0.2 * VDD, VDD)
            waves.pulse(node("sae"), start + sae.get(cycle, 2.1), start + 4.0, VDD / 2, VDD)
        text, figures, _ = measure_deck(waves, stimulus.access_measures(PERIOD, self.cells), PERIOD, stop(steps), skip)
        return figures, toggled, open_burst, randoms

    def test_known_answer(self):
        print("access measures: set delays and gaps come back exactly")
        _, toggled, open_burst, randoms = self.run_access()
        tcq = {(cycle, bit): 2.5 for cycle in toggled for bit in range(4)}
        tcq[(toggled[0], 2)] = 3.1
        tcq[(open_burst[0], 1)] = 2.8
        figures, *_ = self.run_access(tcq=tcq, pcb={randoms[1]: 1.4}, sel={randoms[2]: 2.03})
        self.assertAlmostEqual(figures["tcq_ns"], 3.1, delta=0.002)
        self.assertAlmostEqual(figures["tcq_open_burst_ns"], 2.8, delta=0.002)
        self.assertAlmostEqual(figures["pcb_to_wl_ps"], -50, delta=1)
        self.assertAlmostEqual(figures["sel_to_sae_ps"], 70, delta=1)

    def test_worst_in_both_orders(self):
        print("access measures: the worst read is found first or last")
        _, toggled, open_burst, randoms = self.run_access()
        for first, last in ((toggled[0], randoms[0]), (toggled[-2], randoms[-1])):
            figures, *_ = self.run_access(tcq={(first, 3): 3.4}, wl={last: 1.25}, sae={last: 2.06})
            self.assertAlmostEqual(figures["tcq_ns"], 3.4, delta=0.002)
            self.assertAlmostEqual(figures["pcb_to_wl_ps"], 50, delta=1)
            self.assertAlmostEqual(figures["sel_to_sae_ps"], 60, delta=1)

        # the open-burst read is the last part of tcq_ns
        figures, *_ = self.run_access(tcq={(open_burst[-1], 0): 3.4, (toggled[0], 0): 2.9})
        self.assertAlmostEqual(figures["tcq_ns"], 3.4, delta=0.002)
        self.assertAlmostEqual(figures["tcq_open_burst_ns"], 3.4, delta=0.002)

    def test_late_select_is_negative(self):
        print("access measures: SEL falling after SAE, and a word line ahead of PCB, give negative gaps")
        _, _, _, randoms = self.run_access()
        figures, *_ = self.run_access(sel={randoms[0]: 2.3}, wl={randoms[3]: 1.0})
        self.assertAlmostEqual(figures["sel_to_sae_ps"], -200, delta=1)
        self.assertAlmostEqual(figures["pcb_to_wl_ps"], -200, delta=1)

    def test_last_select_counts(self):
        print("access measures: a SEL line that opens again and falls after SAE gives a negative gap")
        _, _, _, randoms = self.run_access()
        figures, *_ = self.run_access(reopen=(randoms[2], 1))
        self.assertAlmostEqual(figures["sel_to_sae_ps"], -300, delta=1)

    def test_any_word_line_counts(self):
        print("access measures: a word line of another row that opens first sets the gap")
        _, _, _, randoms = self.run_access()
        figures, *_ = self.run_access(glitch=(randoms[1], 11, 1.3))
        self.assertAlmostEqual(figures["pcb_to_wl_ps"], 100, delta=1)

    def test_missing_nodes_fail(self):
        print("access measures: a missing DOUT, word line, SEL or PCB leaves its figure unprinted")
        for missing, figure in (("dout2", "tcq_ns"), ("dout0", "tcq_open_burst_ns"), (node("wl7"), "pcb_to_wl_ps"),
                                (node("sel3"), "sel_to_sae_ps"), (node("pcb"), "pcb_to_wl_ps"), (node("sae"), "sel_to_sae_ps")):
            figures, *_ = self.run_access(skip=(missing,))
            self.assertNotIn(figure, figures, missing)


class HoldMeasureTest(unittest.TestCase):
    """dv4_mv and sel_to_sae_ps of the hold bench."""

    cells = stimulus.opposite_cells(stimulus.HOLD_ROW, stimulus.DATA)

    def run_hold(self, fourth_mv=(300, 300, 300, 300), sel=None, skip=()):
        steps = stimulus.hold_steps()
        fourth, held, records = stimulus.hold_cycles(self.cells)
        sel = sel or {}
        waves = Waves()
        waves.level(node("sae"), 0.0)
        for word in range(4):
            waves.level(node(f"sel{word}"), 0.0)
        for cycle in stimulus.served_reads(records):
            start = edge(cycle)
            waves.pulse(node(f"sel{steps[cycle]['word']}"), start + 1.5, start + sel.get(cycle, 2.0), 0.2 * VDD, VDD)
            waves.pulse(node("sae"), start + 2.1, start + 4.0, VDD / 2, VDD)

        # data lines that reach the set differential at SAE and keep moving
        sense = edge(fourth) + 2.1
        for bit in range(4):
            sign = 1 if records[fourth]["data"] >> bit & 1 else -1
            for line, side in (("dl", 1), ("dlb", -1)):
                name = node(f"xslice{bit}.{line}")
                waves.level(name, VDD - 0.4)
                for time, share in ((sense - 1.0, 0), (sense, 1), (sense + 1.0, 3)):
                    waves.points[name].append((time, VDD - 0.4 + side * sign * share * fourth_mv[bit] / 2000))
        text, figures, _ = measure_deck(waves, stimulus.hold_measures(PERIOD, self.cells), PERIOD, stop(steps), skip)
        return figures, held

    def test_figure_is_the_fourth_word_of_a_burst(self):
        print("hold measures: dv4_mv is taken on word 3 of a 0, 1, 2, 3 burst, read from held bitlines")
        fourth, held, records = stimulus.hold_cycles(self.cells)
        reads = stimulus.served_reads(records)
        self.assertEqual([records[cycle]["step"]["word"] for cycle in reads], [0, 1, 2, 3])
        self.assertEqual(held, reads[1:])
        self.assertEqual(fourth, reads[-1])
        self.assertFalse(any(records[cycle]["hit"] for cycle in reads))

    def test_known_answer_in_both_orders(self):
        print("hold measures: the smallest fourth-word differential and SEL gap, first or last")
        _, held = self.run_hold()
        for bits, cycle in (((140, 300, 300, 300), held[0]), ((300, 300, 300, 140), held[-1])):
            figures, _ = self.run_hold(bits, sel={cycle: 2.02})
            self.assertAlmostEqual(figures["dv4_mv"], 140, delta=0.5)
            self.assertAlmostEqual(figures["sel_to_sae_ps"], 80, delta=1)

    def test_wrong_direction_is_negative(self):
        print("hold measures: a differential against the data is negative")
        figures, _ = self.run_hold((300, -90, 300, 300))
        self.assertAlmostEqual(figures["dv4_mv"], -90, delta=0.5)

    def test_missing_nodes_fail(self):
        print("hold measures: a missing data line or SAE leaves the figures unprinted")
        figures, _ = self.run_hold(skip=(node("xslice2.dlb"),))
        self.assertNotIn("dv4_mv", figures)
        figures, _ = self.run_hold(skip=(node("sae"),))
        self.assertNotIn("dv4_mv", figures)
        self.assertNotIn("sel_to_sae_ps", figures)
        figures, _ = self.run_hold(skip=(node("sel2"),))
        self.assertNotIn("sel_to_sae_ps", figures)


class BurstWriteMeasureTest(unittest.TestCase):
    """cells_wrong, wl_pulses and low_bl_mv."""

    cells = stimulus.opposite_cells(stimulus.BURST_ROW, [data ^ 0xF for data in stimulus.DATA])

    def run_burst(self, bumps=None, extra_pulse=None, wrong_cell=None, skip=()):
        steps = stimulus.burst_write_steps()
        writes, landing = stimulus.burst_write_cycles(self.cells)
        bumps = bumps or {}
        waves = Waves()
        for row in range(16):
            waves.level(node(f"wl{row}"), 0.0)
        land = edge(landing)
        waves.pulse(node(f"wl{stimulus.BURST_ROW}"), land + 1.5, land + 3.5, VDD / 2, VDD)
        if extra_pulse:
            waves.pulse(node(f"wl{extra_pulse[0]}"), edge(extra_pulse[1]) + 1.5, edge(extra_pulse[1]) + 3.5, VDD / 2, VDD)

        # Each parked low line gets its set bump inside the pulse and a larger one just outside it.
        for index in range(16):
            for line in ("bl", "blb"):
                waves.level(node(f"{line}{index}"), VDD)
        for cycle in writes:
            word, data = steps[cycle]["word"], steps[cycle]["data"]
            for bit in range(4):
                low = node(f"{'blb' if data >> bit & 1 else 'bl'}{stimulus.column(bit, word)}")
                waves.move(low, edge(cycle) + 1.5, 0.0)
                inside = 0.5 if cycle == landing else bumps.get(stimulus.column(bit, word), 0.02)
                if cycle != landing:
                    waves.move(low, land + 0.5, 0.4, 0.2)
                    waves.move(low, land + 0.8, 0.0, 0.2)
                waves.move(low, land + 2.0, inside, 0.4)
                waves.move(low, land + 2.5, 0.0, 0.4)
                waves.move(low, land + 4.0, 0.6, 0.2)
                waves.move(low, land + 4.5, 0.0, 0.2)

        # cells of the row at the end
        for cycle in writes:
            word, data = steps[cycle]["word"], steps[cycle]["data"]
            for bit in range(4):
                name = node(f"xarray.xr{stimulus.BURST_ROW}c{stimulus.column(bit, word)}.q")
                level = data >> bit & 1
                waves.level(name, VDD * (1 - level))
                waves.move(name, land + 2.0, VDD * (level ^ (wrong_cell == stimulus.column(bit, word))))
        text, figures, _ = measure_deck(waves, stimulus.burst_write_measures(PERIOD, self.cells), PERIOD, stop(steps), skip)
        return figures, writes, landing

    def test_known_answer(self):
        print("burst-write measures: one pulse, no wrong cell, the highest low line inside the pulse")
        figures, writes, landing = self.run_burst(bumps={9: 0.085})
        self.assertEqual((figures["wl_pulses"], figures["cells_wrong"]), (1, 0))
        self.assertAlmostEqual(figures["low_bl_mv"], 85, delta=0.5)

    def test_highest_low_line_in_both_orders(self):
        print("burst-write measures: the highest low line is found on the first or the last parked word")
        for index in (0, 14):
            figures, *_ = self.run_burst(bumps={index: 0.11})
            self.assertAlmostEqual(figures["low_bl_mv"], 110, delta=0.5)

    def test_counts(self):
        print("burst-write measures: a second pulse and a wrong cell are counted")
        _, writes, _ = self.run_burst()
        figures, *_ = self.run_burst(extra_pulse=(2, writes[1]), wrong_cell=13)
        self.assertEqual((figures["wl_pulses"], figures["cells_wrong"]), (2, 1))

    def test_missing_nodes_fail(self):
        print("burst-write measures: a missing cell, word line or bitline leaves its figure unprinted")
        for missing, figure in ((node(f"xarray.xr{stimulus.BURST_ROW}c5.q"), "cells_wrong"), (node("wl9"), "wl_pulses"), (node("blb4"), "low_bl_mv")):
            figures, *_ = self.run_burst(skip=(missing,))
            self.assertNotIn(figure, figures, missing)


class SupplyMeasureTest(unittest.TestCase):
    """Read energy and average power from the supply current."""

    def test_energy_known_answer(self):
        print("energy measures: 1.0 pC random and first reads, 0.4 pC held reads, heavy idle cycles left out")
        cells = stimulus.opposite_cells(stimulus.ENERGY_ROW, stimulus.DATA)
        steps = stimulus.energy_steps()
        randoms, bursts, firsts = stimulus.energy_cycles(cells)
        charges = {cycle: 5.0 for cycle in range(len(steps))}
        charges.update({cycle: 1.0 for cycle in randoms + firsts})
        charges.update({cycle: 0.4 for cycle in bursts if cycle not in firsts})
        text, figures, _ = measure_deck(Waves(), stimulus.energy_measures(PERIOD, cells), PERIOD, stop(steps), extra=[current_pulses(charges)])
        self.assertAlmostEqual(figures["e_random_pj"], 1.8, delta=0.005)
        self.assertAlmostEqual(figures["e_held_pj"], 0.72, delta=0.005)
        self.assertAlmostEqual(figures["e_burst_pj"], (2 * 1.8 + 6 * 0.72) / 8, delta=0.005)
        self.assertAlmostEqual(figures["burst_ratio"], 0.55, delta=0.003)

    def test_power_known_answer(self):
        print("power measures: 1.2 pC writes and 0.8 pC reads in the window, heavy cycles outside it")
        cells = stimulus.power_cells()
        steps = stimulus.power_steps()
        window = stimulus.power_cycles(cells)
        charges = {cycle: 5.0 for cycle in range(len(steps))}
        charges.update({cycle: 1.2 if steps[cycle]["kind"] == "write" else 0.8 for cycle in window})
        text, figures, _ = measure_deck(Waves(), stimulus.power_measures(PERIOD, cells), PERIOD, stop(steps), extra=[current_pulses(charges)])
        self.assertAlmostEqual(figures["avg_uw"], 1.8 * (4 * 1.2 + 4 * 0.8) / 80 * 1000, delta=0.5)

    def test_missing_supply_fails(self):
        print("energy and power measures: a supply under another name leaves the figures unprinted")
        benches = ((stimulus.power_steps(), stimulus.power_measures(PERIOD, stimulus.power_cells()), ["avg_uw"]),
                   (stimulus.energy_steps(), stimulus.energy_measures(PERIOD, stimulus.opposite_cells(stimulus.ENERGY_ROW, stimulus.DATA)),
                    ["e_random_pj", "e_held_pj", "e_burst_pj", "burst_ratio"]))
        for steps, measures, names in benches:
            lines = [".param vdd=1.8", "vsupply vpwr 0 1.8", current_pulses({3: 1.0}), f".tran 0.01n {stop(steps):.3f}n"]
            lines += stimulus.control([], measures, PERIOD, stop(steps))
            text, figures, _ = run_deck(lines)
            for name in names:
                self.assertNotIn(name, figures)


class PatternRunTest(unittest.TestCase):
    """The pattern deck's waveform dump and overshoot figure."""

    reads = [(2, 5, 0, 0x6, "sense"), (3, 5, 1, 0x9, "sense"), (4, 5, 1, 0x9, "hit"), (6, 7, 2, 0xA, "sense")]
    ready = {0: 0, 1: 1, 2: 1, 3: 1, 4: 1, 5: 0, 6: 1, 7: 1}

    def run_pattern(self, bumps, skip=()):
        pattern = Pattern(self.reads, self.ready)
        short = pattern.waves()
        waves = Waves()
        names = {"sae": node("sae"), "ready": "ready"}
        names.update({f"sel{word}": node(f"sel{word}") for word in range(4)})
        names.update({f"dout{bit}": f"dout{bit}" for bit in range(4)})
        names.update({f"{line}{bit}": node(f"xslice{bit}.{line}") for bit in range(4) for line in ("dl", "dlb")})
        for name, deck_name in names.items():
            waves.points[deck_name] = short.points[name]
        for index in range(16):
            for line in ("bl", "blb"):
                waves.level(node(f"{line}{index}"), VDD)

        # bumps in cycle 5, where no line is moving
        for name, height in bumps.items():
            points = waves.points[name]
            start = edge(5) + 2.0
            at = next(index for index, (time, _) in enumerate(points + [(1e9, 0)]) if time > start)
            level = Waves.value(waves, name, start)
            points[at:at] = [(start, level), (start + 0.5, VDD + height), (start + 1.0, level)]
        lines = [".param vdd=1.8", f".param stop_time={pattern.stop():.3f}n", "vvpwr vpwr 0 1.8"] + waves.sources(skip)
        lines.append(f".include {ROOT / 'bench' / 'pattern_run.sp'}")
        text, figures, folder = run_deck(lines)
        return pattern, figures, folder

    def test_overshoot_in_both_orders(self):
        print("pattern run: the highest line above VDD, on a bitline or a data line")
        for bumps in ({node("bl3"): 0.04, node("xslice2.dlb"): 0.07}, {node("xslice0.dl"): 0.04, node("blb15"): 0.07}):
            _, figures, _ = self.run_pattern(bumps)
            self.assertAlmostEqual(figures["overshoot_mv"], 70, delta=0.5)

    def test_dump_reads_back(self):
        print("pattern run: the waveform dump passes the read check with the expected answers")
        pattern, _, folder = self.run_pattern({node("blb9"): 0.02})
        (folder / "expected").write_text(pattern.expected())
        settings, ready, reads = pattern_check.read_expected(folder / "expected")
        result = pattern_check.check(settings, ready, reads, pattern_check.read_waveforms(folder / "pattern.dat"), VDD)
        self.assertEqual((result["errors"], result["words"]), (0, 4))
        self.assertAlmostEqual(result["sae_margin_mv"], 100, delta=1)

    def test_missing_line_fails(self):
        print("pattern run: a missing bitline leaves the overshoot unprinted")
        _, figures, _ = self.run_pattern({node("bl3"): 0.04}, skip=(node("blb9"),))
        self.assertNotIn("overshoot_mv", figures)


class OffsetSearchTest(unittest.TestCase):
    """The sense-amplifier offset bisection on an ideal latch."""

    def run_search(self, offset_v, latch_nodes=("outl", "outr")):
        lines = [".param vdd=1.8", "vbl0 bl0_src 0 1.8", "vblb0 blb0_src 0 1.8", "vdropbl0 bl0_set bl0_src 0",
                 "vdropblb0 blb0_set blb0_src 0", "rbl0 bl0_set bl0 5k", "rblb0 blb0_set blb0 5k",
                 "cbl0 bl0 0 1f", "cblb0 blb0 0 1f", "xsa bl0 blb0 latch", ".subckt latch bl blb"]
        if "outr" in latch_nodes:
            lines.append(f"boutr outr 0 v = (v(bl) - v(blb) - {offset_v}) > 0 ? 1.8 : 0")
        if "outl" in latch_nodes:
            lines.append(f"boutl outl 0 v = (v(bl) - v(blb) - {offset_v}) > 0 ? 0 : 1.8")
        lines += [".ends", f".include {ROOT / 'bench' / 'offset_search.sp'}"]
        text, figures, _ = run_deck(lines)
        return figures

    def test_known_offsets_of_both_signs(self):
        print("offset search: +23.0 and -37.2 mV come back within half a step")
        self.assertAlmostEqual(self.run_search(0.023)["offset_mv"], 23.0, delta=0.5)
        self.assertAlmostEqual(self.run_search(-0.0372)["offset_mv"], -37.2, delta=0.5)

    def test_offset_outside_the_bracket_fails(self):
        print("offset search: 200 mV lies outside the bracket and is not printed")
        self.assertNotIn("offset_mv", self.run_search(0.2))
        self.assertNotIn("offset_mv", self.run_search(-0.2))

    def test_missing_latch_node_fails(self):
        print("offset search: a latch without outl is not read")
        self.assertNotIn("offset_mv", self.run_search(0.01, latch_nodes=("outr",)))


if __name__ == "__main__":
    unittest.main()
