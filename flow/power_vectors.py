#!/usr/bin/env python3
"""Power-bench vectors for the controller flow."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tests" / "cases"))
import stimulus  # noqa: E402

PINS = ["rst_n", "en", "we", "last", "burst_en"] + [f"addr{bit}" for bit in range(5, -1, -1)]


def vector_lines(steps):
    """Each cycle's input levels in binary, rst_n first and addr0 last."""
    return ["".join(str(stimulus.levels(step)[pin]) for pin in PINS) for step in steps]


def window_ns(cycles, period_ns):
    """Start and stop of the measured cycles, from the edge that starts the first to the edge after the last."""
    return stimulus.edge(cycles[0], period_ns), stimulus.edge(cycles[-1] + 1, period_ns)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()

    period_ns = 10.0
    steps = stimulus.power_steps()
    cycles = stimulus.power_cycles(stimulus.power_cells())
    start, stop = window_ns(cycles, period_ns)
    arguments.output.write_text("\n".join(vector_lines(steps)) + "\n")
    plusargs = [f"+vectors={arguments.output}", f"+cycles={len(steps)}", f"+period={period_ns}",
                f"+first_edge={stimulus.FIRST_EDGE_NS}", f"+input_delay={stimulus.INPUT_DELAY_NS}",
                f"+start={start}", f"+stop={stop}"]
    print(" ".join(plusargs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
