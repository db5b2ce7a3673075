#!/usr/bin/env python3
"""Bench stimulus for noaburst."""

import random
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
GENERATOR = "tests/cases/stimulus.py"
FIRST_EDGE_NS = 5.0
INPUT_DELAY_NS = 2.0
EDGE_NS = 0.1
ROWS, WORDS, BITS = 16, 4, 4
INPUT_PINS = ["rst_n", "en", "we", "last", "burst_en"] + [f"addr{bit}" for bit in range(6)] + [f"din{bit}" for bit in range(BITS)]

# hierarchy above every inner node of the macro
CORE = "xdut.xcore."

# row data and its complement, so every column is read holding 0 and 1
DATA = [0x6, 0x9, 0x3, 0xC]
COMPLEMENT_ROW = 10


def read(row, word, burst=True, stall=False):
    return {"kind": "read", "row": row, "word": word, "burst": burst, "stall": stall}


def write(row, word, data, last=True, burst=True, stall=False):
    return {"kind": "write", "row": row, "word": word, "data": data, "last": last, "burst": burst, "stall": stall}


def idle(reset=False, burst=True):
    return {"kind": "reset" if reset else "idle", "burst": burst}


def column(bit, word):
    return BITS * bit + word


def edge(cycle, period_ns):
    return FIRST_EDGE_NS + cycle * period_ns


def node(name):
    return CORE + name


# controller reference

class Controller:
    """The operations table, one access a cycle, written apart from the RTL."""

    def __init__(self):
        self.close()
        self.dout = None

    def close(self):
        self.open_row = None
        self.held = set()
        self.parked = set()
        self.read_age = 4
        self.park_age = 0

    def decide(self, step):
        decision = {"ready": True, "pre": False, "wl": False, "rd": False, "hrd": False, "wr": False, "hit": False}
        kind, burst = step["kind"], step.get("burst", True)
        landing_due = bool(self.parked) and self.park_age == 3
        if kind == "reset":
            decision["ready"] = False
            return decision
        if kind == "idle":
            decision["wl"] = bool(self.parked)
            return decision

        row, word = step["row"], step["word"]
        if kind == "read" and burst and self.dout == (row, word):
            decision.update(hit=True, wl=landing_due)
        elif self.parked and (not burst or row != self.open_row):
            decision.update(ready=False, wl=True)
        elif kind == "read":
            if word in self.parked and landing_due:
                decision.update(ready=False, wl=True)
            elif word in self.parked:
                decision["hrd"] = True
            elif self.parked:
                decision.update(wl=True, rd=True)
            elif burst and row == self.open_row and word in self.held and self.read_age <= 3:
                decision["hrd"] = True
            else:
                decision.update(pre=True, wl=True, rd=True)
        else:
            commit = not burst or step.get("last", True) or landing_due
            decision.update(wr=True, wl=commit, pre=not self.parked)
        return decision

    def take(self, step, decision):
        kind = step["kind"]
        if kind == "reset":
            self.close()
            self.dout = None
            return
        if not step.get("burst", True):
            self.close()
            self.dout = None
            return

        address = (step.get("row"), step.get("word"))
        if decision["wl"]:
            if not self.parked:
                self.open_row = address[0]
            self.held = set(range(WORDS)) - ({address[1]} if decision["rd"] else set())
            self.parked = set()
            self.read_age = 1
            self.park_age = 0
        elif decision["wr"]:
            if not self.parked:
                self.open_row = address[0]
                self.held = set()
                self.read_age = 4
                self.park_age = 1
            else:
                self.read_age = min(self.read_age + 1, 4)
                self.park_age = min(self.park_age + 1, 3)
            self.parked.add(address[1])
        else:
            if decision["hrd"]:
                self.held.discard(address[1])
            self.read_age = min(self.read_age + 1, 4)
            if self.parked:
                self.park_age = min(self.park_age + 1, 3)

        if kind == "read" and decision["ready"]:
            self.dout = address
        elif kind == "write" and self.dout == address:
            self.dout = None


def replay(steps, cells):
    """Decision and read data of every cycle, with the host's stalls checked against READY."""
    memory = [row[:] for row in cells]
    controller = Controller()
    records = []
    for cycle, step in enumerate(steps):
        decision = controller.decide(step)
        controller.take(step, decision)
        if step["kind"] in ("read", "write"):
            if step["stall"] == decision["ready"]:
                raise ValueError(f"cycle {cycle}: the step says stall={step['stall']}, the controller READY={int(decision['ready'])}")
            if step["stall"] and (cycle + 1 == len(steps) or {**steps[cycle + 1], "stall": True} != step):
                raise ValueError(f"cycle {cycle}: a stalled access must be presented again in the next cycle")
        data = None
        if step["kind"] == "write" and decision["ready"]:
            memory[step["row"]][step["word"]] = step["data"]
        elif step["kind"] == "read" and decision["ready"]:
            data = memory[step["row"]][step["word"]]
        records.append(dict(decision, data=data, step=step))
    return records


def served_reads(records):
    return [cycle for cycle, record in enumerate(records) if record["step"]["kind"] == "read" and record["ready"]]


# sequences

def pattern_steps():
    """One access a cycle. A stalled access is presented again in the next cycle, as the host does on READY low."""
    steps = [idle(reset=True)]

    # four-word burst write, landing at park age 3 with LAST low throughout
    steps += [write(5, word, DATA[word], last=False) for word in range(WORDS)]

    # held reads of the landed row, a random read, a held read straight after it, a sensed column again
    steps += [read(5, 0), read(5, 1), read(5, 2), read(5, 3), read(5, 2), read(5, 3)]

    # 0, 1, 1, 1 on the complement row: one held read and two DOUT hits, then the words after them
    steps += [read(COMPLEMENT_ROW, 0), read(COMPLEMENT_ROW, 1), read(COMPLEMENT_ROW, 1), read(COMPLEMENT_ROW, 1)]
    steps += [read(COMPLEMENT_ROW, 2), read(COMPLEMENT_ROW, 3)]

    # burst write one cycle after a read of its row, committed by LAST at park age 2
    steps += [write(COMPLEMENT_ROW, word, DATA[word], last=word == 2) for word in range(3)]
    steps += [read(COMPLEMENT_ROW, 0), read(COMPLEMENT_ROW, 3), read(COMPLEMENT_ROW, 1), read(COMPLEMENT_ROW, 2)]

    # read and rewrite of a parked word, its READY-low read at park age 3, and the unparked words
    steps += [write(7, 2, 0x5, last=False), read(7, 2), write(7, 2, 0xA, last=False)]
    steps += [read(7, 2, stall=True), read(7, 2), read(7, 1)]

    # a read that lands the parked word and reads an unparked one, then the landed word
    steps += [write(12, 1, 0x7, last=False), read(12, 3), read(12, 1)]

    # read of another row while a burst is open
    steps += [write(13, 2, 0x4, last=False), read(5, 1, stall=True), read(5, 1)]

    # open burst closed by an idle cycle, and one closed by a write with BURST_EN low
    steps += [write(14, 0, 0x2, last=False), idle(), write(13, 1, 0x8, last=False)]
    steps += [write(0, 3, 0xB, burst=False, stall=True), write(0, 3, 0xB, burst=False), read(0, 3, burst=False)]

    # DOUT hit behind three parked words of its row, which land in the same cycle
    steps += [read(5, 3)] + [write(5, word, DATA[word] ^ 0xF, last=False) for word in range(3)]
    steps += [read(5, 3), idle(), read(5, 0), read(5, 1), read(5, 2), read(5, 3)]

    # read back the landed words, and an unparked word of the row that the idle landed
    steps += [read(13, 2), read(14, 0), read(14, 3), read(13, 1), read(12, 0)]
    return steps


def access_steps():
    """Random reads that toggle every DOUT bit both ways, then a read of another row behind an open burst."""
    steps = [idle(reset=True), idle(), write(3, 0, 0x0), write(9, 2, 0xF)]
    steps += [read(3, 0), read(9, 2), read(3, 0), read(9, 2)]
    steps += [write(6, 1, 0x0, last=False), read(3, 0, stall=True), read(3, 0)]
    return steps + [idle(), idle()]


HOLD_ROW = 4


def hold_steps():
    """A four-word burst read of one row."""
    steps = [idle(reset=True), idle()]
    steps += [read(HOLD_ROW, word) for word in range(WORDS)]
    return steps + [idle()]


BURST_ROW = 6


def burst_write_steps():
    """A read of the row, then four parked words onto opposite data, landing at the fourth word."""
    steps = [idle(reset=True), idle(), read(BURST_ROW, 0)]
    steps += [write(BURST_ROW, word, DATA[word], last=False) for word in range(WORDS)]
    return steps + [idle(), idle()]


ENERGY_ROW = 2
ENERGY_WORDS = 8


def energy_steps():
    """The same eight reads twice: every one random (BURST_EN low), then as two four-word bursts."""
    steps = [idle(reset=True), idle(burst=False)]
    steps += [read(ENERGY_ROW, word % WORDS, burst=False) for word in range(ENERGY_WORDS)]
    steps += [idle(), idle()]
    steps += [read(ENERGY_ROW, word % WORDS) for word in range(ENERGY_WORDS)]
    return steps + [idle()]


POWER_ACCESSES = 8
POWER_WRITE_ROWS = [1, 2, 3, 4, 5]
POWER_READ_ROWS = [9, 10, 11, 12, 13]


def power_steps():
    """Alternating writes and reads, each to another row, one of each ahead of the measured cycles."""
    steps = [idle(reset=True), idle()]
    for pair, (write_row, read_row) in enumerate(zip(POWER_WRITE_ROWS, POWER_READ_ROWS)):
        steps += [write(write_row, pair % WORDS, 0xF if pair % 2 else 0x0), read(read_row, (pair + 2) % WORDS)]
    return steps + [idle()]


# initial cell contents

def random_cells(seed=11):
    generator = random.Random(seed)
    return [[generator.randrange(16) for _ in range(WORDS)] for _ in range(ROWS)]


def opposite_cells(row, data):
    """Row holds data; every other cell of each column holds the opposite bit."""
    return [[data[word] if each == row else data[word] ^ 0xF for word in range(WORDS)] for each in range(ROWS)]


def power_cells():
    """Every write flips its four cells, and reads return 0xF and 0x0 in turn."""
    cells = random_cells()
    for step in power_steps():
        if step["kind"] == "write":
            cells[step["row"]][step["word"]] = step["data"] ^ 0xF
    reads = [step for step in power_steps() if step["kind"] == "read"]
    for index, step in enumerate(reads):
        cells[step["row"]][step["word"]] = 0xF if index % 2 == 0 else 0x0
    return cells


def ic_lines(cells, prefix=CORE):
    """Hold the low node of every cell at 0 V in the operating point; the cell pulls the other node up."""
    lines = []
    for row in range(ROWS):
        nodes = []
        for word in range(WORDS):
            for bit in range(BITS):
                low = "qb" if cells[row][word] >> bit & 1 else "q"
                nodes.append(f"v({prefix}xarray.xr{row}c{column(bit, word)}.{low})=0")
        lines.append(".ic " + " ".join(nodes))
    return lines


# sources

def levels(step):
    """Input levels (0 or 1) that the host drives for a step."""
    level = dict.fromkeys(INPUT_PINS, 0)
    level["rst_n"] = int(step["kind"] != "reset")
    level["burst_en"] = int(step.get("burst", True))
    if step["kind"] in ("read", "write"):
        level["en"] = 1
        level["we"] = int(step["kind"] == "write")
        level["last"] = int(step.get("last", True))
        address = step["row"] * WORDS + step["word"]
        for bit in range(6):
            level[f"addr{bit}"] = address >> bit & 1
        for bit in range(BITS):
            level[f"din{bit}"] = step.get("data", 0) >> bit & 1
    return level


def pwl(name, values, period_ns):
    """A PWL source whose level for cycle k is presented INPUT_DELAY_NS after edge k - 1."""
    points = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            start = edge(cycle - 1, period_ns) + INPUT_DELAY_NS
            points += [(start, values[cycle - 1]), (start + EDGE_NS, values[cycle])]
    text = " ".join(f"{time:.3f}n {{vdd*{value}}}" for time, value in points)
    return f"v{name} {name}_source 0 pwl({text})"


def sources(steps, period_ns):
    stop = edge(len(steps), period_ns)
    lines = [f".param period={period_ns:.4f}n stop_time={stop:.3f}n"]
    lines.append(f"vclk clk_source 0 pulse(0 {{vdd}} {FIRST_EDGE_NS}n {EDGE_NS}n {EDGE_NS}n {period_ns / 2 - EDGE_NS:.4f}n {period_ns:.4f}n)")
    presented = [levels(step) for step in steps]
    lines += [pwl(pin, [level[pin] for level in presented], period_ns) for pin in INPUT_PINS]
    return lines


# measures
# Every measured or derived name is new, so a measure that fails leaves its figure undefined
# and the figure is never printed; a failed let would otherwise keep an older value.

def extreme(name, parts, scale, compare):
    """Control lines that set name to scale times the largest (gt) or smallest (lt) part."""
    other = {"gt": "le", "lt": "ge"}[compare]
    lines = [f"let {name}_0 = {parts[0]}"]
    for index, part in enumerate(parts[1:], 1):
        before = f"{name}_{index - 1}"
        lines.append(f"let {name}_{index} = ({part} {compare} {before})*{part} + ({part} {other} {before})*{before}")
    return lines + [f"let {name} = {scale}*{name}_{len(parts) - 1}"]


def largest(name, parts, scale):
    return extreme(name, parts, scale, "gt")


def smallest(name, parts, scale):
    return extreme(name, parts, scale, "lt")


def envelope(name, nodes):
    """Control lines that set name to the highest of the nodes at every time point."""
    return extreme(name, [f"v({each})" for each in nodes], 1, "gt")


def figures(*names):
    return [f"echo {name} = $&{name}" for name in names]


def within(cycle, period_ns):
    start = edge(cycle, period_ns)
    return f"from={start:.3f}n to={start + period_ns:.3f}n"


def pcb_to_wl(cycles, period_ns):
    """Smallest time from PCB released (VDD - 0.1 V) to the first word line at 0.2 VDD, in ps."""
    lines = ["let pcb_released = supply - 0.1", "let wl_opening = 0.2*supply"]
    lines += envelope("wl_any", [node(f"wl{row}") for row in range(ROWS)])
    gaps = []
    for cycle in cycles:
        lines.append(f"meas tran pcb_up_c{cycle} when v({node('pcb')})=$&pcb_released rise=1 {within(cycle, period_ns)}")
        lines.append(f"meas tran wl_up_c{cycle} when wl_any=$&wl_opening rise=1 {within(cycle, period_ns)}")
        lines.append(f"let pcb_to_wl_c{cycle} = wl_up_c{cycle} - pcb_up_c{cycle}")
        gaps.append(f"pcb_to_wl_c{cycle}")
    return lines + smallest("pcb_to_wl_ps", gaps, "1e12")


def sel_to_sae(cycles, period_ns):
    """Smallest time from the last SEL line below 0.2 VDD to SAE at 0.5 VDD, in ps."""
    lines = ["let sel_closed = 0.2*supply"]
    lines += envelope("sel_any", [node(f"sel{word}") for word in range(WORDS)])
    gaps = []
    for cycle in cycles:
        lines.append(f"meas tran sel_down_c{cycle} when sel_any=$&sel_closed fall=LAST {within(cycle, period_ns)}")
        lines.append(f"meas tran sae_up_c{cycle} when v({node('sae')})=$&half rise=1 {within(cycle, period_ns)}")
        lines.append(f"let sel_to_sae_c{cycle} = sae_up_c{cycle} - sel_down_c{cycle}")
        gaps.append(f"sel_to_sae_c{cycle}")
    return lines + smallest("sel_to_sae_ps", gaps, "1e12")


def random_reads(records):
    return [cycle for cycle in served_reads(records) if records[cycle]["pre"]]


def held_reads(records):
    return [cycle for cycle in served_reads(records) if records[cycle]["hrd"]]


def access_cycles(cells):
    """Reads whose DOUT toggles every bit, and those among them that follow a READY-low cycle."""
    records = replay(access_steps(), cells)
    reads = served_reads(records)
    toggled = [cycle for before, cycle in zip(reads, reads[1:]) if records[before]["data"] ^ records[cycle]["data"] == 0xF]
    open_burst = [cycle for cycle in toggled if not records[cycle - 1]["ready"]]
    return toggled, open_burst, random_reads(records)


def access_measures(period_ns, cells):
    toggled, open_burst, randoms = access_cycles(cells)
    lines, every, after_stall = [], [], []
    for cycle in toggled:
        start = edge(cycle, period_ns)
        for bit in range(BITS):
            name = f"delay_c{cycle}_b{bit}"
            lines.append(f"meas tran {name} trig v(clk) val=$&half rise=1 td={start - 1:.3f}n "
                         f"targ v(dout{bit}) val=$&half cross=1 td={start:.3f}n")
            (after_stall if cycle in open_burst else every).append(name)
    lines += largest("tcq_ns", every + after_stall, "1e9")
    lines += largest("tcq_open_burst_ns", after_stall, "1e9")
    lines += pcb_to_wl(randoms, period_ns) + sel_to_sae(randoms, period_ns)
    return lines + figures("tcq_ns", "tcq_open_burst_ns", "pcb_to_wl_ps", "sel_to_sae_ps")


def sense_differentials(cycles, period_ns, data_of, prefix):
    """Measure DL - DLB of every slice at the SAE edge of each cycle, signed so that the right direction is positive."""
    lines = [f"let dline{bit} = v({node(f'xslice{bit}.dl')}) - v({node(f'xslice{bit}.dlb')})" for bit in range(BITS)]
    names = []
    for cycle in cycles:
        lines.append(f"meas tran sense_c{cycle} when v({node('sae')})=$&half rise=1 {within(cycle, period_ns)}")
        for bit in range(BITS):
            name = f"{prefix}_c{cycle}_b{bit}"
            sign = 1 if data_of(cycle) >> bit & 1 else -1
            lines.append(f"meas tran raw_{name} find dline{bit} at=$&sense_c{cycle}")
            lines.append(f"let {name} = {sign}*raw_{name}")
            names.append(name)
    return lines, names


def hold_cycles(cells):
    """The fourth read of the burst, and every held read."""
    records = replay(hold_steps(), cells)
    return served_reads(records)[WORDS - 1], held_reads(records), records


def hold_measures(period_ns, cells):
    fourth, held, records = hold_cycles(cells)
    lines, names = sense_differentials([fourth], period_ns, lambda cycle: records[cycle]["data"], "held")
    lines += smallest("dv4_mv", names, "1000") + sel_to_sae(held, period_ns)
    return lines + figures("dv4_mv", "sel_to_sae_ps")


def burst_write_cycles(cells):
    """The burst's write cycles, and the one that lands it."""
    records = replay(burst_write_steps(), cells)
    writes = [cycle for cycle, record in enumerate(records) if record["step"]["kind"] == "write"]
    landing = [cycle for cycle in writes if records[cycle]["wl"]]
    if len(landing) != 1:
        raise ValueError(f"the burst write lands in cycles {landing}, not once")
    return writes, landing[0]


def burst_write_measures(period_ns, cells):
    writes, landing = burst_write_cycles(cells)
    steps = burst_write_steps()
    lines, pulses, lows = [], [], []

    # word-line pulses on every row during the burst
    for row in range(ROWS):
        for cycle in writes:
            name = f"wl_r{row}_c{cycle}"
            lines.append(f"meas tran {name} max v({node(f'wl{row}')}) {within(cycle, period_ns)}")
            pulses.append(f"({name} gt half)")
    lines.append("let wl_pulses = " + " + ".join(pulses))

    # highest low bitline while the landing pulse is up
    land = edge(landing, period_ns)
    lines.append(f"meas tran landing_on when v({node(f'wl{BURST_ROW}')})=$&half rise=1 td={land:.3f}n")
    lines.append(f"meas tran landing_off when v({node(f'wl{BURST_ROW}')})=$&half fall=1 td={land:.3f}n")

    # The landing word is driven during the pulse, so only the words parked before it are held.
    for cycle in writes:
        if cycle == landing:
            continue
        word, data = steps[cycle]["word"], steps[cycle]["data"]
        for bit in range(BITS):
            line = "bl" if not data >> bit & 1 else "blb"
            name = f"low_c{column(bit, word)}"
            lines.append(f"meas tran {name} max v({node(f'{line}{column(bit, word)}')}) from=$&landing_on to=$&landing_off")
            lows.append(name)
    lines += largest("low_bl_mv", lows, "1000")

    # cells of the row that do not hold the burst's data at the end
    wrong = []
    for cycle in writes:
        word, data = steps[cycle]["word"], steps[cycle]["data"]
        for bit in range(BITS):
            name = f"cell_c{column(bit, word)}"
            lines.append(f"meas tran {name} find v({node(f'xarray.xr{BURST_ROW}c{column(bit, word)}.q')}) at=$&stop")
            wrong.append(f"({name} lt half)" if data >> bit & 1 else f"({name} gt half)")
    lines.append("let cells_wrong = " + " + ".join(wrong))
    return lines + figures("cells_wrong", "wl_pulses", "low_bl_mv")


def supply_energy(name, first, last, period_ns):
    """Energy drawn from VPWR over cycles first to last, in pJ."""
    start, stop = edge(first, period_ns), edge(last + 1, period_ns)
    return [f"meas tran charge_{name} integ i(vvpwr) from={start:.3f}n to={stop:.3f}n", f"let {name} = -1e12*supply*charge_{name}"]


def consecutive(cycles, what):
    if not cycles or cycles != list(range(cycles[0], cycles[0] + len(cycles))):
        raise ValueError(f"the {what} cycles {cycles} are not one unbroken run")
    return cycles


def energy_cycles(cells):
    """The random reads, the burst reads, and the burst reads that pulse."""
    records = replay(energy_steps(), cells)
    reads = served_reads(records)
    randoms = consecutive([cycle for cycle in reads if not records[cycle]["step"]["burst"]], "random read")
    bursts = consecutive([cycle for cycle in reads if records[cycle]["step"]["burst"]], "burst read")
    firsts = [cycle for cycle in bursts if records[cycle]["pre"]]
    if len(randoms) != ENERGY_WORDS or len(bursts) != ENERGY_WORDS or any(records[cycle]["hit"] for cycle in bursts):
        raise ValueError("the energy bench needs eight random and eight burst reads, none of them a DOUT hit")
    if any(not records[cycle]["hrd"] for cycle in bursts if cycle not in firsts):
        raise ValueError("every burst read but the first of each burst must be a held read")
    return randoms, bursts, firsts


def energy_measures(period_ns, cells):
    randoms, bursts, firsts = energy_cycles(cells)
    lines = supply_energy("random_total", randoms[0], randoms[-1], period_ns)
    lines += supply_energy("burst_total", bursts[0], bursts[-1], period_ns)
    lines += [line for cycle in firsts for line in supply_energy(f"first_c{cycle}", cycle, cycle, period_ns)]
    lines += [f"let e_random_pj = random_total/{len(randoms)}", f"let e_burst_pj = burst_total/{len(bursts)}"]
    first_total = " + ".join(f"first_c{cycle}" for cycle in firsts)
    lines += [f"let e_held_pj = (burst_total - ({first_total}))/{len(bursts) - len(firsts)}", "let burst_ratio = e_burst_pj/e_random_pj"]
    return lines + figures("e_random_pj", "e_held_pj", "e_burst_pj", "burst_ratio")


def power_cycles(cells):
    """The measured accesses, each checked to be a random access that toggles its data pins."""
    records = replay(power_steps(), cells)
    accesses = [cycle for cycle, record in enumerate(records) if record["step"]["kind"] in ("read", "write")]
    window = consecutive(accesses[-POWER_ACCESSES:], "power")
    for before, cycle in zip(accesses, accesses[1:]):
        step = records[cycle]["step"]
        if cycle not in window:
            continue
        if step["row"] == records[before]["step"]["row"] or not (records[cycle]["pre"] and records[cycle]["wl"]):
            raise ValueError(f"power cycle {cycle} is not a random access to another row")
        same = [earlier for earlier in accesses if earlier < cycle and records[earlier]["step"]["kind"] == step["kind"]]
        value = step["data"] if step["kind"] == "write" else records[cycle]["data"]
        previous = records[same[-1]]["step"]["data"] if step["kind"] == "write" else records[same[-1]]["data"]
        if value ^ previous != 0xF:
            raise ValueError(f"power cycle {cycle} does not toggle every {'DIN' if step['kind'] == 'write' else 'DOUT'} bit")
    return window


def power_measures(period_ns, cells):
    window = power_cycles(cells)
    lines = supply_energy("total", window[0], window[-1], period_ns)
    lines.append(f"let avg_uw = total*1e-12/({len(window)}*period_s)*1e6")
    return lines + figures("avg_uw")


BLOCK_SUPPLIES = ["clock", "latch", "chain", "drive", "timing", "decoder", "array", "slice", "output"]


def power_split_measures(period_ns, cells):
    """Energy a cycle from each block's own supply over the power bench's window."""
    window = power_cycles(cells)
    start, stop = edge(window[0], period_ns), edge(window[-1] + 1, period_ns)
    lines = []
    for block in BLOCK_SUPPLIES:
        lines += [f"meas tran charge_{block} integ i(vsupply_{block}) from={start:.3f}n to={stop:.3f}n",
                  f"let {block}_pj = -1e12*supply*charge_{block}/{len(window)}"]
    lines.append("let total_pj = " + " + ".join(f"{block}_pj" for block in BLOCK_SUPPLIES))
    return lines + figures(*[f"{block}_pj" for block in BLOCK_SUPPLIES], "total_pj")


# files

MODEL_ROW = HOLD_ROW
MODEL_WRITE_ROW = 9


def model_steps():
    """A random read, three held reads and a random read of one row, then a write pulse to another row."""
    steps = [idle(reset=True), idle()]
    steps += [read(MODEL_ROW, word) for word in range(WORDS)] + [read(MODEL_ROW, 0)]
    steps += [write(MODEL_WRITE_ROW, 0, 0xF)]
    return steps + [idle()]


def model_cycles(cells):
    """The random reads, the held reads, the write pulse, and the checks that the steps give them."""
    records = replay(model_steps(), cells)
    reads = served_reads(records)
    randoms, held = random_reads(records), held_reads(records)
    if randoms != [reads[0], reads[-1]] or held != reads[1:-1] or len(held) != WORDS - 1:
        raise ValueError("model: the parameter run needs random, held, held, held, random reads")
    write_cycle = len(model_steps()) - 2
    if not (records[write_cycle]["wr"] and records[write_cycle]["wl"]):
        raise ValueError("model: the write of the parameter run must pulse its word line")
    return randoms, held, write_cycle, records


def model_measures(period_ns, cells):
    """Block delays, bitline slopes, held decay, charge sharing and output delays of the model."""
    randoms, held, write_cycle, records = model_cycles(cells)
    wl, sae = node(f"wl{MODEL_ROW}"), node("sae")
    first, last_held = randoms[0], held[-1]
    lines = ["let sel_opening = 0.1*supply"]

    # delays from the CLK pin
    def delay(name, cycle, target, edge_kind):
        start = edge(cycle, period_ns)
        return [f"meas tran {name} trig v(clk) val=$&half rise=1 td={start - 1:.3f}n targ v({target}) val=$&half {edge_kind}=1 td={start:.3f}n"]

    for cycle in randoms:
        lines += delay(f"wl_on_c{cycle}", cycle, wl, "rise") + delay(f"sae_c{cycle}", cycle, sae, "rise")
    lines += delay(f"wl_close_c{first}", first, wl, "fall")
    for cycle in held:
        lines += delay(f"sae_c{cycle}", cycle, sae, "rise")
    lines += delay("wloff", write_cycle, node(f"wl{MODEL_WRITE_ROW}"), "fall")

    # times inside the first read
    lines.append(f"meas tran open_c{first} when v({wl})=$&half rise=1 {within(first, period_ns)}")
    lines.append(f"meas tran close_c{first} when v({wl})=$&half fall=1 {within(first, period_ns)}")
    lines.append(f"meas tran sense_c{first} when v({sae})=$&half rise=1 {within(first, period_ns)}")
    lines.append(f"meas tran select_c{last_held} when v({node(f'sel{WORDS - 1}')})=$&sel_opening rise=1 {within(last_held, period_ns)}")
    lines.append(f"meas tran sense_c{last_held} when v({sae})=$&half rise=1 {within(last_held, period_ns)}")

    # pairs and data lines, signed so that the stored bit's direction is positive
    for bit in range(BITS):
        sign = 1 if DATA[0] >> bit & 1 else -1
        lines.append(f"let dline{bit} = v({node(f'xslice{bit}.dl')}) - v({node(f'xslice{bit}.dlb')})")
        lines.append(f"meas tran raw_read_dl_b{bit} find dline{bit} at=$&sense_c{first}")
        lines.append(f"let read_dl_b{bit} = {sign}*raw_read_dl_b{bit}")
        sign = 1 if DATA[WORDS - 1] >> bit & 1 else -1
        pair = column(bit, WORDS - 1)
        lines.append(f"let pair{bit} = {sign}*(v({node(f'bl{pair}')}) - v({node(f'blb{pair}')}))")
        lines.append(f"meas tran pair_close_b{bit} find pair{bit} at=$&close_c{first}")
        lines.append(f"meas tran pair_open_b{bit} find pair{bit} at=$&select_c{last_held}")
        lines.append(f"meas tran raw_held_dl_b{bit} find dline{bit} at=$&sense_c{last_held}")
        lines.append(f"let held_dl_b{bit} = {sign}*raw_held_dl_b{bit}")

    # output delays on the bits that toggle
    for cycle in randoms[1:] + held:
        previous = served_reads(records)[served_reads(records).index(cycle) - 1]
        toggled = records[cycle]["data"] ^ records[previous]["data"]
        start = edge(cycle, period_ns)
        for bit in range(BITS):
            if toggled >> bit & 1:
                lines.append(f"meas tran sae_dout_c{cycle}_b{bit} trig v({sae}) val=$&half rise=1 td={start:.3f}n "
                             f"targ v(dout{bit}) val=$&half cross=1 td={start:.3f}n")
    printed = [f"wl_on_c{cycle}" for cycle in randoms] + [f"sae_c{cycle}" for cycle in randoms + held]
    printed += [f"wl_close_c{first}", "wloff", f"open_c{first}", f"close_c{first}", f"sense_c{first}",
                f"select_c{last_held}", f"sense_c{last_held}"]
    printed += [f"{kind}_b{bit}" for kind in ("read_dl", "pair_close", "pair_open", "held_dl") for bit in range(BITS)]
    printed += [line.split()[2] for line in lines if line.startswith("meas tran sae_dout_")]
    return lines + figures(*printed)


def write_vectors(name, steps, cells, measured, period_ns):
    """Inputs of every cycle, the power-up cells and the measured cycles, for the model's testbenches."""
    lines = [f"# {name} stimulus for the model, typed out by tests/cases/stimulus.py",
             f"period_ns {period_ns:.4f}", f"first_edge_ns {FIRST_EDGE_NS}", f"input_delay_ns {INPUT_DELAY_NS}",
             "# cells row word0 word1 word2 word3"]
    lines += [f"cells {row} " + " ".join(f"{word:x}" for word in cells[row]) for row in range(ROWS)]
    lines.append("# cycle " + " ".join(INPUT_PINS))
    lines += [f"cycle {index} " + " ".join(str(levels(step)[pin]) for pin in INPUT_PINS) for index, step in enumerate(steps)]
    lines += [f"measure {cycle}" for cycle in measured]
    (HERE / f"{name}.vectors").write_text("\n".join(lines) + "\n")
    print(f"wrote {name}.vectors: {len(steps)} cycles, {len(measured)} measured")


def control(saves, measures, period_ns, stop_ns):
    lines = [".control", f"save vpwr {' '.join(name for name in saves if name != 'vpwr')}", "run",
             "let supply = v(vpwr)[0]", "let half = supply/2", f"let stop = {stop_ns - 0.2:.3f}e-9", f"let period_s = {period_ns:.4f}e-9"]
    return lines + measures + [".endc"]


def write_bench(name, title, steps, cells, period_ns, saves=None, measures=None, folder=HERE, generator=GENERATOR):
    stop = edge(len(steps), period_ns)
    lines = [f"* {title}, typed out by {generator}", ""] + sources(steps, period_ns) + [""] + ic_lines(cells)
    if measures is not None:
        lines += ["", f".tran 0.1n {stop:.3f}n"] + control(saves, measures, period_ns, stop)
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    print(f"wrote {name}.sp: {len(steps)} cycles at {1000 / period_ns:.0f} MHz")


def write_expected(name, steps, cells, period_ns, folder=HERE, generator=GENERATOR):
    records = replay(steps, cells)
    lines = [f"# expected READY and reads of {name}, typed out by {generator}",
             f"period_ns {period_ns:.6f}", f"first_edge_ns {FIRST_EDGE_NS}", f"cycles {len(steps)}", "# ready cycle level"]
    lines += [f"ready {cycle} {int(record['ready'])}" for cycle, record in enumerate(records)]
    lines.append("# read cycle row word data path")
    reads = served_reads(records)
    for cycle in reads:
        step, record = steps[cycle], records[cycle]
        lines.append(f"read {cycle} {step['row']} {step['word']} {record['data']:x} {'hit' if record['hit'] else 'sense'}")
    (folder / f"{name}.expected").write_text("\n".join(lines) + "\n")
    hits = sum(records[cycle]["hit"] for cycle in reads)
    print(f"wrote {name}.expected: {len(reads)} reads, {hits} of them DOUT hits, {sum(not record['ready'] for record in records)} cycles with READY low")


def pattern_cells():
    cells = random_cells()
    cells[COMPLEMENT_ROW] = [data ^ 0xF for data in DATA]
    return cells


def main():
    cells = random_cells()
    try:
        for name, period_ns in (("pattern_100mhz", 10.0), ("pattern_150mhz", 20.0 / 3)):
            write_bench(name, f"pattern stimulus at {1000 / period_ns:.0f} MHz", pattern_steps(), pattern_cells(), period_ns)
            write_expected(name, pattern_steps(), pattern_cells(), period_ns)

        probes = ["clk"] + [f"dout{bit}" for bit in range(BITS)] + [node(name) for name in ["pcb", "sae"]]
        probes += [node(f"wl{row}") for row in range(ROWS)] + [node(f"sel{word}") for word in range(WORDS)]
        write_bench("access", "access-time stimulus and measures", access_steps(), cells, 10.0, probes, access_measures(10.0, cells))

        held = opposite_cells(HOLD_ROW, DATA)
        probes = [node("sae")] + [node(f"xslice{bit}.{line}") for bit in range(BITS) for line in ("dl", "dlb")]
        probes += [node(f"sel{word}") for word in range(WORDS)]
        write_bench("hold", "held-read stimulus and measures", hold_steps(), held, 10.0, probes, hold_measures(10.0, held))

        landing = opposite_cells(BURST_ROW, [data ^ 0xF for data in DATA])
        probes = [node(f"wl{row}") for row in range(ROWS)] + [node(f"{line}{index}") for index in range(16) for line in ("bl", "blb")]
        probes += [node(f"xarray.xr{BURST_ROW}c{index}.q") for index in range(16)]
        write_bench("burst_write", "burst-write stimulus and measures", burst_write_steps(), landing, 10.0, probes, burst_write_measures(10.0, landing))

        write_vectors("access", access_steps(), cells, access_cycles(cells)[0], 10.0)
        probes = ["clk"] + [f"dout{bit}" for bit in range(BITS)] + [node(name) for name in ["sae", f"wl{MODEL_ROW}", f"wl{MODEL_WRITE_ROW}", f"sel{WORDS - 1}"]]
        probes += [node(f"xslice{bit}.{line}") for bit in range(BITS) for line in ("dl", "dlb")]
        probes += [node(f"{line}{column(bit, WORDS - 1)}") for bit in range(BITS) for line in ("bl", "blb")]
        write_bench("model_params", "model parameter stimulus and measures", model_steps(), held, 10.0, probes, model_measures(10.0, held))

        stored = opposite_cells(ENERGY_ROW, DATA)
        write_bench("energy", "read-energy stimulus and measures", energy_steps(), stored, 10.0, ["vpwr", "vvpwr#branch"], energy_measures(10.0, stored))
        toggling = power_cells()
        write_bench("power", "average-power stimulus and measures", power_steps(), toggling, 10.0, ["vpwr", "vvpwr#branch"], power_measures(10.0, toggling))
        supplies = [f"vsupply_{block}#branch" for block in BLOCK_SUPPLIES]
        write_bench("power_split", "per-block power stimulus and measures", power_steps(), toggling, 10.0, ["vpwr"] + supplies, power_split_measures(10.0, toggling))
    except ValueError as error:
        print(f"stimulus: {error}", file=sys.stderr)
        return 1

    lines = ["* power-up contents for the leakage bench, typed out by tests/cases/stimulus.py", ""] + ic_lines(cells, prefix="")
    (HERE / "leakage.sp").write_text("\n".join(lines) + "\n")
    print("wrote leakage.sp: array contents")
    return 0


if __name__ == "__main__":
    sys.exit(main())
