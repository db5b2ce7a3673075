#!/usr/bin/env python3
"""Trim search stimulus."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import stimulus  # noqa: E402

PERIOD_NS = 10.0
ROW = stimulus.HOLD_ROW
GENERATOR = "tests/cases/trim/burst_stimulus.py"


def burst_steps():
    """A random read of word 0, then held reads of words 1, 2 and 3 of the same row."""
    steps = [stimulus.idle(reset=True), stimulus.idle()]
    steps += [stimulus.read(ROW, word) for word in range(stimulus.WORDS)]
    return steps + [stimulus.idle()]


def burst_cells():
    return stimulus.opposite_cells(ROW, stimulus.DATA)


def burst_records():
    """Replay the burst and check that its reads are one random read and three held reads."""
    records = stimulus.replay(burst_steps(), burst_cells())
    reads = stimulus.served_reads(records)
    if len(reads) != stimulus.WORDS:
        raise ValueError(f"the burst serves {len(reads)} reads, not {stimulus.WORDS}")
    if not records[reads[0]]["pre"] or any(not records[cycle]["hrd"] for cycle in reads[1:]):
        raise ValueError("the burst must be a random read followed by held reads")
    return records


def deck_lines(steps, cells):
    lines = [f"* four-word burst read for the trim search, typed out by {GENERATOR}", ""]
    return lines + stimulus.sources(steps, PERIOD_NS) + [""] + stimulus.ic_lines(cells)


def expected_lines(steps, records):
    lines = [f"# expected READY and reads of the trim burst, typed out by {GENERATOR}",
             f"period_ns {PERIOD_NS:.6f}", f"first_edge_ns {stimulus.FIRST_EDGE_NS}", f"cycles {len(steps)}", "# ready cycle level"]
    lines += [f"ready {cycle} {int(record['ready'])}" for cycle, record in enumerate(records)]
    lines.append("# read cycle row word data path")
    for cycle in stimulus.served_reads(records):
        step = steps[cycle]
        lines.append(f"read {cycle} {step['row']} {step['word']} {records[cycle]['data']:x} sense")
    return lines


def main():
    steps = burst_steps()
    try:
        records = burst_records()
    except ValueError as error:
        print(f"trim stimulus: {error}", file=sys.stderr)
        return 1

    # write the sources and the expected reads
    (HERE / "burst.sp").write_text("\n".join(deck_lines(steps, burst_cells())) + "\n")
    (HERE / "burst.expected").write_text("\n".join(expected_lines(steps, records)) + "\n")
    print(f"wrote trim/burst.sp and trim/burst.expected: {len(steps)} cycles, reads of row {ROW} words 0 to 3")
    return 0


if __name__ == "__main__":
    sys.exit(main())
