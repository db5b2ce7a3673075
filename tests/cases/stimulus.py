#!/usr/bin/env python3
"""Bench stimulus for noaburst."""

import random
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
FIRST_EDGE_NS = 5.0
INPUT_DELAY_NS = 2.0
EDGE_NS = 0.1
ROWS, WORDS, BITS = 16, 4, 4
INPUT_PINS = ["rst_n", "en", "we", "last", "burst_en"] + [f"addr{bit}" for bit in range(6)] + [f"din{bit}" for bit in range(BITS)]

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


# sequences

def pattern_steps():
    """One access a cycle. A stalled access is presented again in the next cycle, as the host does on READY low."""
    steps = [idle(reset=True)]

    # four-word burst write, landing at park age 3 with LAST low throughout
    steps += [write(5, word, DATA[word], last=False) for word in range(WORDS)]

    # held reads of the landed row, then a random read and a held read straight after it
    steps += [read(5, 0), read(5, 1), read(5, 2), read(5, 3), read(5, 2)]

    # one more held read, then a burst read of a row that holds the complement from power-up
    steps += [read(5, 3)] + [read(COMPLEMENT_ROW, word) for word in range(WORDS)]

    # burst write one cycle after a read of its own row, onto opposite data
    steps += [write(COMPLEMENT_ROW, word, DATA[word], last=word == 3) for word in range(WORDS)]
    steps += [read(COMPLEMENT_ROW, word) for word in range(WORDS)]

    # read of a parked word, then a read of another row while the burst is open
    steps += [write(7, 2, 0x5, last=False), read(7, 2), read(5, 1, stall=True), read(5, 1), read(7, 2)]

    # open burst closed by an idle cycle, and one closed by a write with BURST_EN low
    steps += [write(12, 1, 0x7, last=False), idle(), write(13, 2, 0x4, last=False)]
    steps += [write(0, 3, 0xB, burst=False, stall=True), write(0, 3, 0xB, burst=False), read(0, 3, burst=False)]

    # read back the landed words, then mixed reads to the end
    steps += [read(12, 1), read(13, 2), read(5, 0), read(10, 2), read(0, 3), read(5, 1)]
    return steps


ACCESS_READS = [5, 6, 7]
ACCESS_OPEN_BURST = 10


def access_steps():
    """Random reads that toggle every DOUT bit both ways, then a read of another row behind an open burst."""
    steps = [idle(reset=True), idle(), write(3, 0, 0x0), write(9, 2, 0xF)]
    steps += [read(3, 0), read(9, 2), read(3, 0), read(9, 2)]
    steps += [write(6, 1, 0x0, last=False), read(3, 0, stall=True), read(3, 0)]
    return steps + [idle(), idle()]


HOLD_ROW = 4
HOLD_FOURTH = [5, 10]


def hold_steps():
    """Two burst reads of one row: words 0 to 3, then word 0 and word 1 three times."""
    steps = [idle(reset=True), idle()]
    steps += [read(HOLD_ROW, word) for word in range(WORDS)] + [idle()]
    steps += [read(HOLD_ROW, 0), read(HOLD_ROW, 1), read(HOLD_ROW, 1), read(HOLD_ROW, 1)]
    return steps + [idle()]


BURST_ROW = 6
BURST_CYCLES = [3, 4, 5, 6]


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


POWER_CYCLES = 8


def power_steps():
    """Alternating random writes and reads."""
    steps = [idle(reset=True), idle(burst=False)]
    for pair in range(POWER_CYCLES // 2):
        steps += [write(1 + pair, pair % WORDS, 0xF if pair % 2 else 0x0, burst=False),
                  read(9 + pair, (pair + 2) % WORDS, burst=False)]
    return steps + [idle(burst=False)]


# initial cell contents

def random_cells(seed=11):
    generator = random.Random(seed)
    return [[generator.randrange(16) for _ in range(WORDS)] for _ in range(ROWS)]


def opposite_cells(row, data):
    """Row holds data; every other cell of each column holds the opposite bit."""
    return [[data[word] if each == row else data[word] ^ 0xF for word in range(WORDS)] for each in range(ROWS)]


def ic_lines(cells, prefix="xdut."):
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

def largest(name, parts, scale):
    """Control lines that set name to scale times the largest of the measured parts."""
    lines = [f"let {name} = vector({len(parts)})"]
    lines += [f"let {name}[{index}] = {part}" for index, part in enumerate(parts)]
    return lines + [f"let {name} = {scale}*vecmax({name})"]


def access_measures(period_ns):
    lines, every, open_burst = [], [], []
    for cycle in ACCESS_READS + [ACCESS_OPEN_BURST]:
        start = edge(cycle, period_ns)
        for bit in range(BITS):
            name = f"delay_c{cycle}_b{bit}"
            lines.append(f"meas tran {name} trig v(clk) val=$&half rise=1 td={start - 1:.3f}n "
                         f"targ v(dout{bit}) val=$&half cross=1 td={start:.3f}n")
            (open_burst if cycle == ACCESS_OPEN_BURST else every).append(name)
    lines += largest("tcq_ns", every + open_burst, "1e9")
    lines += largest("tcq_open_burst_ns", open_burst, "1e9")
    return lines + ["echo tcq_ns = $&tcq_ns", "echo tcq_open_burst_ns = $&tcq_open_burst_ns"]


def sense_differentials(cycles, period_ns, data_of, prefix):
    """Measure DL - DLB of every slice at the SAE edge of each cycle, signed so that the right direction is positive."""
    lines = [f"let dline{bit} = v(xdut.xslice{bit}.dl) - v(xdut.xslice{bit}.dlb)" for bit in range(BITS)]
    names = []
    for cycle in cycles:
        start = edge(cycle, period_ns)
        lines.append(f"meas tran sense_c{cycle} when v(xdut.sae)=$&half rise=1 td={start:.3f}n")
        for bit in range(BITS):
            name = f"{prefix}_c{cycle}_b{bit}"
            sign = 1 if data_of(cycle) >> bit & 1 else -1
            lines.append(f"meas tran raw_{name} find dline{bit} at=$&sense_c{cycle}")
            lines.append(f"let {name} = {sign}*raw_{name}")
            names.append(name)
    return lines, names


def hold_measures(period_ns, cells):
    steps = hold_steps()
    lines, names = sense_differentials(HOLD_FOURTH, period_ns, lambda cycle: cells[HOLD_ROW][steps[cycle]["word"]], "held")
    lines += [f"let smallest = vector({len(names)})"] + [f"let smallest[{index}] = -{name}" for index, name in enumerate(names)]
    return lines + ["let dv4_mv = -1000*vecmax(smallest)", "echo dv4_mv = $&dv4_mv"]


def burst_write_measures(period_ns):
    lines, pulses, lows = [], [], []

    # word-line pulses on every row during the burst
    for row in range(ROWS):
        for cycle in BURST_CYCLES:
            name = f"wl_r{row}_c{cycle}"
            start = edge(cycle, period_ns)
            lines.append(f"meas tran {name} max v(xdut.wl{row}) from={start:.3f}n to={start + period_ns:.3f}n")
            pulses.append(f"({name} gt half)")
    lines.append("let wl_pulses = " + " + ".join(pulses))

    # highest low bitline while the landing pulse is up
    land = edge(BURST_CYCLES[-1], period_ns)
    lines.append(f"meas tran landing_on when v(xdut.wl{BURST_ROW})=$&half rise=1 td={land:.3f}n")
    lines.append(f"meas tran landing_off when v(xdut.wl{BURST_ROW})=$&half fall=1 td={land:.3f}n")

    # The fourth word is driven during the landing pulse, so only the first three are held.
    for word in range(WORDS - 1):
        for bit in range(BITS):
            line = "bl" if not DATA[word] >> bit & 1 else "blb"
            name = f"low_c{column(bit, word)}"
            lines.append(f"meas tran {name} max v(xdut.{line}{column(bit, word)}) from=$&landing_on to=$&landing_off")
            lows.append(name)
    lines += largest("low_bl_mv", lows, "1000")

    # cells of the row that do not hold the burst's data at the end
    wrong = []
    for word in range(WORDS):
        for bit in range(BITS):
            name = f"cell_c{column(bit, word)}"
            lines.append(f"meas tran {name} find v(xdut.xarray.xr{BURST_ROW}c{column(bit, word)}.q) at=$&stop")
            wrong.append(f"({name} lt half)" if DATA[word] >> bit & 1 else f"({name} gt half)")
    lines.append("let cells_wrong = " + " + ".join(wrong))
    return lines + ["echo cells_wrong = $&cells_wrong", "echo wl_pulses = $&wl_pulses", "echo low_bl_mv = $&low_bl_mv"]


def supply_energy(name, first, last, period_ns):
    """Energy drawn from VPWR over cycles first to last, in pJ."""
    start, stop = edge(first, period_ns), edge(last + 1, period_ns)
    return [f"meas tran charge_{name} integ i(vvpwr) from={start:.3f}n to={stop:.3f}n", f"let {name} = -1e12*supply*charge_{name}"]


def energy_measures(period_ns):
    random_first, burst_first = 2, 2 + ENERGY_WORDS + 2
    lines = supply_energy("random_total", random_first, random_first + ENERGY_WORDS - 1, period_ns)
    lines += supply_energy("burst_total", burst_first, burst_first + ENERGY_WORDS - 1, period_ns)
    first_reads = [burst_first + offset for offset in range(0, ENERGY_WORDS, WORDS)]
    lines += [line for cycle in first_reads for line in supply_energy(f"first_c{cycle}", cycle, cycle, period_ns)]
    lines += [f"let e_random_pj = random_total/{ENERGY_WORDS}", f"let e_burst_pj = burst_total/{ENERGY_WORDS}"]
    firsts = " + ".join(f"first_c{cycle}" for cycle in first_reads)
    held = ENERGY_WORDS - len(first_reads)
    lines += [f"let e_held_pj = (burst_total - ({firsts}))/{held}", "let burst_ratio = e_burst_pj/e_random_pj"]
    return lines + [f"echo {name} = $&{name}" for name in ("e_random_pj", "e_held_pj", "e_burst_pj", "burst_ratio")]


def power_measures(period_ns):
    first, last = 2, 2 + POWER_CYCLES - 1
    lines = supply_energy("total", first, last, period_ns)
    lines.append(f"let avg_uw = total*1e-12/({POWER_CYCLES}*period_s)*1e6")
    return lines + ["echo avg_uw = $&avg_uw"]


# files

def control(saves, measures, period_ns, stop_ns):
    lines = [".control", f"save vpwr {' '.join(name for name in saves if name != 'vpwr')}", "run",
             "let supply = v(vpwr)[0]", "let half = supply/2", f"let stop = {stop_ns - 0.2:.3f}e-9", f"let period_s = {period_ns:.4f}e-9"]
    return lines + measures + [".endc"]


def write_bench(name, title, steps, cells, period_ns, saves=None, measures=None):
    stop = edge(len(steps), period_ns)
    lines = [f"* {title}, typed out by tests/cases/stimulus.py", ""] + sources(steps, period_ns) + [""] + ic_lines(cells)
    if measures is not None:
        lines += ["", f".tran 0.1n {stop:.3f}n"] + control(saves, measures, period_ns, stop)
    (HERE / f"{name}.sp").write_text("\n".join(lines) + "\n")
    print(f"wrote {name}.sp: {len(steps)} cycles at {1000 / period_ns:.0f} MHz")


def write_expected(name, steps, cells, period_ns):
    memory = [row[:] for row in cells]
    lines = [f"# expected reads of {name}, typed out by tests/cases/stimulus.py",
             f"period_ns {period_ns:.6f}", f"first_edge_ns {FIRST_EDGE_NS}", f"cycles {len(steps)}", "# read cycle row word data"]
    for cycle, step in enumerate(steps):
        if step["kind"] == "write" and not step["stall"]:
            memory[step["row"]][step["word"]] = step["data"]
        elif step["kind"] == "read" and not step["stall"]:
            lines.append(f"read {cycle} {step['row']} {step['word']} {memory[step['row']][step['word']]:x}")
    (HERE / f"{name}.expected").write_text("\n".join(lines) + "\n")
    print(f"wrote {name}.expected: {len(lines) - 5} reads")


def main():
    cells = random_cells()
    complement = [row[:] for row in cells]
    complement[COMPLEMENT_ROW] = [data ^ 0xF for data in DATA]
    for name, period_ns in (("pattern_100mhz", 10.0), ("pattern_150mhz", 20.0 / 3)):
        write_bench(name, f"pattern stimulus at {1000 / period_ns:.0f} MHz", pattern_steps(), complement, period_ns)
        write_expected(name, pattern_steps(), complement, period_ns)

    outputs = ["clk", "dout0", "dout1", "dout2", "dout3"]
    write_bench("access", "access-time stimulus and measures", access_steps(), cells, 10.0, outputs, access_measures(10.0))

    held = opposite_cells(HOLD_ROW, DATA)
    sense = ["xdut.sae"] + [f"xdut.xslice{bit}.{line}" for bit in range(BITS) for line in ("dl", "dlb")]
    write_bench("hold", "held-read stimulus and measures", hold_steps(), held, 10.0, sense, hold_measures(10.0, held))

    landing = opposite_cells(BURST_ROW, [data ^ 0xF for data in DATA])
    lines = [f"xdut.wl{row}" for row in range(ROWS)] + [f"xdut.{line}{index}" for index in range(16) for line in ("bl", "blb")]
    lines += [f"xdut.xarray.xr{BURST_ROW}c{index}.q" for index in range(16)]
    write_bench("burst_write", "burst-write stimulus and measures", burst_write_steps(), landing, 10.0, lines, burst_write_measures(10.0))

    stored = opposite_cells(ENERGY_ROW, DATA)
    write_bench("energy", "read-energy stimulus and measures", energy_steps(), stored, 10.0, ["vpwr", "vvpwr#branch"], energy_measures(10.0))
    write_bench("power", "average-power stimulus and measures", power_steps(), cells, 10.0, ["vpwr", "vvpwr#branch"], power_measures(10.0))

    lines = ["* power-up contents for the leakage bench, typed out by tests/cases/stimulus.py", ""] + ic_lines(cells, prefix="")
    (HERE / "leakage.sp").write_text("\n".join(lines) + "\n")
    print("wrote leakage.sp: array contents")
    return 0


if __name__ == "__main__":
    sys.exit(main())
