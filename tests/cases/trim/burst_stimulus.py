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


def burst_records():
    """Replay the hold bench's burst and check that its reads are one random read and three held reads."""
    records = stimulus.replay(stimulus.hold_steps(), stimulus.opposite_cells(ROW, stimulus.DATA))
    reads = stimulus.served_reads(records)
    if len(reads) != stimulus.WORDS:
        raise ValueError(f"the burst serves {len(reads)} reads, not {stimulus.WORDS}")
    if not records[reads[0]]["pre"] or any(not records[cycle]["hrd"] for cycle in reads[1:]):
        raise ValueError("the burst must be a random read followed by held reads")
    return records


def main():
    try:
        burst_records()
    except ValueError as error:
        print(f"trim stimulus: {error}", file=sys.stderr)
        return 1

    # write the hold bench's sources and the expected reads
    steps, cells = stimulus.hold_steps(), stimulus.opposite_cells(ROW, stimulus.DATA)
    stimulus.write_bench("burst", "four-word burst read for the trim search", steps, cells, PERIOD_NS, folder=HERE, generator=GENERATOR)
    stimulus.write_expected("burst", steps, cells, PERIOD_NS, folder=HERE, generator=GENERATOR)
    return 0


if __name__ == "__main__":
    sys.exit(main())
