#!/usr/bin/env python3
"""Stopped-clock and long-idle stimulus for noaburst."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from stimulus import ic_lines, idle, levels, read, replay, write  # noqa: E402

PERIOD_NS = 10.0
FIRST_EDGE_NS = 5.0
INPUT_DELAY_NS = 2.0
EDGE_NS = 0.1
ROWS, WORDS, BITS = 16, 4, 4
PREFIX = "xdut.xcore."
DATA = [0x6, 0x9, 0x3, 0xC]

PARKED_ROW = 6
PARKED_WORDS = 3
PARKED_STOP_NS = 1000.0

IDLE_ROW = 9
IDLE_CYCLES = 100

BURST_ROW = 4
BURST_STOP_NS = 100000.0


def column(bit, word):
    return BITS * bit + word


def flipped(data):
    return data ^ 0xF


# sequences

def parked_steps():
    """Three parked words, the clock stopped, the landing at an idle cycle, then random reads of the whole row."""
    steps = [idle(reset=True), idle()]
    steps += [write(PARKED_ROW, word, flipped(DATA[word]), last=False) for word in range(PARKED_WORDS)]
    stop = {len(steps) - 1: PARKED_STOP_NS}
    steps += [idle()] + [read(PARKED_ROW, word, burst=False) for word in range(WORDS)]
    return steps + [idle()], stop


def idle_steps():
    """A random read opens the row, the clock runs on for IDLE_CYCLES idle cycles, then a read, a write and random read-backs."""
    steps = [idle(reset=True), idle(), read(IDLE_ROW, 0)] + [idle() for _ in range(IDLE_CYCLES)]
    after = len(steps)
    steps += [read(IDLE_ROW, 1), write(IDLE_ROW, 3, flipped(DATA[3]))]
    steps += [read(IDLE_ROW, word, burst=False) for word in (3, 0, 2)]
    return steps + [idle()], [after, after + 1]


def burst_stop_steps():
    """A four-word burst read, one cycle with BURST_EN low, the clock stopped, then reads of the same row."""
    steps = [idle(reset=True), idle()] + [read(BURST_ROW, word) for word in range(WORDS)]
    steps += [idle(burst=False)]
    stop = {len(steps) - 1: BURST_STOP_NS}
    steps += [read(BURST_ROW, 0), read(BURST_ROW, 1)]
    return steps + [idle()], stop


# cell contents

def parked_cells():
    """The row holds DATA; above and below it the parked words keep the opposite of what is parked, word 3 the opposite of the row."""
    cells = []
    for row in range(ROWS):
        if row == PARKED_ROW:
            cells.append(DATA[:])
        else:
            cells.append([DATA[word] if word < PARKED_WORDS else flipped(DATA[word]) for word in range(WORDS)])
    return cells


def opposite_cells(row):
    return [[DATA[word] if each == row else flipped(DATA[word]) for word in range(WORDS)] for each in range(ROWS)]


# clock and sources

def edges(count, stops):
    """Rising edges of CLK; after a cycle listed in stops, CLK stays low for that many more ns."""
    times = [FIRST_EDGE_NS]
    for cycle in range(1, count):
        times.append(times[-1] + PERIOD_NS + stops.get(cycle - 1, 0.0))
    return times


def clock_source(times):
    points = [(0.0, 0)]
    for time in times:
        high = time + PERIOD_NS / 2
        points += [(time, 0), (time + EDGE_NS, 1), (high, 1), (high + EDGE_NS, 0)]
    text = " ".join(f"{time:.3f}n {{vdd*{value}}}" for time, value in points)
    return f"vclk clk_source 0 pwl({text})"


def input_source(name, values, times):
    """Level for cycle k, presented INPUT_DELAY_NS after edge k - 1."""
    points = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            start = times[cycle - 1] + INPUT_DELAY_NS
            points += [(start, values[cycle - 1]), (start + EDGE_NS, values[cycle])]
    text = " ".join(f"{time:.3f}n {{vdd*{value}}}" for time, value in points)
    return f"v{name} {name}_source 0 pwl({text})"


def sources(steps, times):
    presented = [levels(step) for step in steps]
    pins = list(presented[0])
    return [clock_source(times)] + [input_source(pin, [level[pin] for level in presented], times) for pin in pins]


# expected reads and watched lines

def expected_reads(steps, cells, precharged):
    """Reads served, from the controller reference; each must sense, and each listed cycle must precharge."""
    records = replay(steps, cells)
    reads = []
    for cycle, record in enumerate(records):
        step = record["step"]
        if cycle in precharged and not record["pre"]:
            raise ValueError(f"cycle {cycle} is listed as precharged, but the reference does not precharge it")
        if step["kind"] != "read" or not record["ready"]:
            continue
        if record["hit"]:
            raise ValueError(f"cycle {cycle} is a DOUT hit, which fires no SAE to check")
        reads.append((cycle, step["row"], step["word"], record["data"]))
    return reads


def parked_lines(steps):
    """The low line of every parked column: BL for a 0, BLB for a 1."""
    lines = []
    for step in steps:
        if step["kind"] == "write" and not step["last"]:
            for bit in range(BITS):
                side = "blb" if step["data"] >> bit & 1 else "bl"
                lines.append(f"{side}{column(bit, step['word'])}")
    return lines


# files

def control(name, parked):
    saves = [f"{PREFIX}sae", f"{PREFIX}pcb", "dout0", "dout1", "dout2", "dout3"]
    saves += [f"{PREFIX}xslice{bit}.{line}" for bit in range(BITS) for line in ("dl", "dlb")]
    saves += [f"{PREFIX}{line}" for line in parked]
    lines = [".control", "* Lift the step limit of tstep so that the stopped clock is crossed in long steps.",
             "set nostepsizelimit", "save " + " ".join(saves), "run"]
    lines += [f"let sae = v({PREFIX}sae)", f"let pcb = v({PREFIX}pcb)"]
    for bit in range(BITS):
        lines += [f"let dl{bit} = v({PREFIX}xslice{bit}.dl)", f"let dlb{bit} = v({PREFIX}xslice{bit}.dlb)"]
    lines += [f"let {line} = v({PREFIX}{line})" for line in parked]
    vectors = ["sae", "pcb"] + [f"{kind}{bit}" for bit in range(BITS) for kind in ("dl", "dlb")]
    vectors += [f"dout{bit}" for bit in range(BITS)] + parked
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat " + " ".join(vectors), ".endc"]
    return lines


def write_case(name, title, steps, stops, cells, precharged=(), park_window=None):
    times = edges(len(steps), stops)
    stop_ns = times[-1] + PERIOD_NS
    parked = parked_lines(steps) if park_window else []

    lines = [f"* {title}, typed out by tests/cases/idle_stimulus.py", ""]
    lines += sources(steps, times) + [""] + ic_lines(cells, prefix=PREFIX) + [""]
    lines += [f".tran 0.1n {stop_ns:.3f}n"] + control(name, parked)
    (HERE / f"{name}.sp").write_text("\n".join(lines) + "\n")

    expected = [f"# expected reads of {name}, typed out by tests/cases/idle_stimulus.py", f"period_ns {PERIOD_NS:.6f}"]
    expected += [f"edge {cycle} {time:.3f}" for cycle, time in enumerate(times)]
    expected += [f"read {cycle} {row} {word} {data:x}" for cycle, row, word, data in expected_reads(steps, cells, precharged)]
    expected += [f"precharge {cycle}" for cycle in precharged]
    if park_window:
        start, end = times[park_window[0]] + PERIOD_NS / 2, times[park_window[1]] + PERIOD_NS / 2
        expected += [f"parked {line} {start:.3f} {end:.3f}" for line in parked]
    (HERE / f"{name}.expected").write_text("\n".join(expected) + "\n")
    print(f"wrote {name}.sp and {name}.expected: {len(steps)} cycles, {stop_ns / 1000:.3f} us")


def main():
    steps, stops = parked_steps()
    last_drive = max(stops)
    write_case("stopped_clock", "parked words through a stopped clock", steps, stops, parked_cells(),
               park_window=(last_drive, last_drive + 1))

    steps, precharged = idle_steps()
    write_case("long_idle", f"open row left idle for {IDLE_CYCLES} cycles", steps, {}, opposite_cells(IDLE_ROW),
               precharged=precharged)

    steps, stops = burst_stop_steps()
    write_case("burst_stop", "burst read, BURST_EN low and a long clock stop", steps, stops, opposite_cells(BURST_ROW),
               precharged=[max(stops) + 1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
