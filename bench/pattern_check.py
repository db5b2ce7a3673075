#!/usr/bin/env python3
"""Pattern read check."""

import argparse
import math
import sys
from pathlib import Path

BITS = 4
MIN_DIFFERENTIAL_MV = 40.0
SEL_OPENING = 0.02
SAMPLE_BEFORE_EDGE_NS = 0.1
PATHS = ("sense", "hit")


class PatternError(Exception):
    pass


def read_expected(path):
    """Return (settings, ready, reads): ready maps each cycle to its READY level, reads are (cycle, row, word, data, path)."""
    settings, ready, reads = {}, {}, []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PatternError(f"cannot read {path}: {error}")
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "read" and len(words) == 6 and words[5] in PATHS:
                reads.append((int(words[1]), int(words[2]), int(words[3]), int(words[4], 16), words[5]))
            elif words[0] == "ready" and len(words) == 3 and words[2] in ("0", "1") and int(words[1]) not in ready:
                ready[int(words[1])] = int(words[2])
            elif words[0] in ("period_ns", "first_edge_ns", "cycles") and len(words) == 2:
                settings[words[0]] = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise PatternError(f"{path}:{number}: cannot parse '{line}'")
    missing = {"period_ns", "first_edge_ns", "cycles"} - set(settings)
    if missing:
        raise PatternError(f"{path}: no {', '.join(sorted(missing))}")
    cycles = range(int(settings["cycles"]))
    if sorted(ready) != list(cycles):
        raise PatternError(f"{path}: the ready lines do not name every cycle from 0 to {len(cycles) - 1} once")
    if not any(path == "sense" for *_, path in reads):
        raise PatternError(f"{path}: no sensed read")
    if any(cycle not in cycles for cycle, *_ in reads) or len({cycle for cycle, *_ in reads}) != len(reads):
        raise PatternError(f"{path}: a read names a cycle twice or one outside the pattern")
    return settings, ready, reads


def read_waveforms(path):
    """Return {name: [values]} from an ngspice wrdata file with one time column and vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PatternError(f"cannot read {path}: {error}")
    if not lines:
        raise PatternError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise PatternError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PatternError(f"{path}:{number}: cannot parse '{line}'")
        if not all(map(math.isfinite, values)):
            raise PatternError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns[names[0]]) < 2:
        raise PatternError(f"{path} holds fewer than two time points")
    return columns


def column(waveforms, name):
    for key in (name, f"v({name})"):
        if key in waveforms:
            return waveforms[key]
    raise PatternError(f"the waveforms have no column {name}")


def value_at(time, values, when):
    """Linear interpolation of values at time when."""
    if not time[0] <= when <= time[-1]:
        raise PatternError(f"{when * 1e9:.3f} ns lies outside the simulated {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if time[middle] <= when else (low, middle)
    if time[high] == time[low]:
        return values[high]
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def rising_crossings(time, values, level, start, stop):
    """Times at which values rises through level within [start, stop)."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            when = time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
            if start <= when < stop:
                found.append(when)
    return found


def check(settings, ready, reads, waveforms, vdd):
    """Count errors and measure margins.

    A bit is an error when DOUT is wrong before the next edge. A sensed read also needs exactly one
    SAE pulse, its column's SEL, and a differential at SAE of at least the limit in the direction
    of the data. A DOUT hit must fire no SAE. Every cycle whose READY differs from the expected
    level is one more error.
    """
    time = column(waveforms, "time")
    sae = column(waveforms, "sae")
    period, first = settings["period_ns"] * 1e-9, settings["first_edge_ns"] * 1e-9
    before_edge = SAMPLE_BEFORE_EDGE_NS * 1e-9
    result = {"errors": 0, "ready_errors": 0, "words": len(reads), "sae_margin_mv": math.inf, "dl_equalise_mv": None, "report": []}

    # READY, valid before the edge that it refers to
    levels = column(waveforms, "ready")
    for cycle, expected in sorted(ready.items()):
        seen = int(value_at(time, levels, first + cycle * period - before_edge) > vdd / 2)
        if seen != expected:
            result["ready_errors"] += 1
            result["report"].append(f"cycle {cycle}: READY {seen}, expected {expected}")
    result["errors"] += result["ready_errors"]

    # reads
    equalise = []
    for cycle, row, word, data, path in reads:
        edge = first + cycle * period
        wrong, notes = [], []
        for bit in range(BITS):
            dout = value_at(time, column(waveforms, f"dout{bit}"), edge + period - before_edge)
            if (dout > vdd / 2) != bool(data >> bit & 1):
                wrong.append(bit)

        if path == "hit":
            fires = rising_crossings(time, sae, vdd / 2, edge, edge + period)
            if fires:
                notes.append(f"{len(fires)} SAE pulses on a DOUT hit")
                wrong = list(range(BITS))
        else:
            fires = rising_crossings(time, sae, vdd / 2, edge, edge + period / 2)
            opens = rising_crossings(time, column(waveforms, f"sel{word}"), vdd / 2, edge, edge + period / 2)

            # Read the data lines as SEL first starts to rise. Hot, the NMOS pass gate already shares a
            # full-swing pair's charge from about 0.05 VDD, so a later reading includes the new signal.
            leaving = rising_crossings(time, column(waveforms, f"sel{word}"), SEL_OPENING * vdd, edge, edge + period / 2)[:1]
            for when in leaving:
                equalise += [1000 * abs(value_at(time, column(waveforms, f"dl{bit}"), when) - value_at(time, column(waveforms, f"dlb{bit}"), when)) for bit in range(BITS)]
            if len(fires) != 1 or not opens:
                notes.append(f"{len(fires)} SAE pulses, {len(opens)} SEL{word} pulses")
                wrong = list(range(BITS))
            else:
                margins = []
                for bit in range(BITS):
                    differential = value_at(time, column(waveforms, f"dl{bit}"), fires[0]) - value_at(time, column(waveforms, f"dlb{bit}"), fires[0])
                    margin_mv = 1000 * differential * (1 if data >> bit & 1 else -1)
                    margins.append(margin_mv)
                    result["sae_margin_mv"] = min(result["sae_margin_mv"], margin_mv)
                    if margin_mv < MIN_DIFFERENTIAL_MV and bit not in wrong:
                        wrong.append(bit)
                notes.append(f"{min(margins):.0f} mV at SAE")

        result["errors"] += len(wrong)
        status = "ok" if not wrong else f"bits {sorted(wrong)} wrong"
        result["report"].append(f"cycle {cycle}: {path} row {row} word {word} expect {data:x}: {', '.join([status] + notes)}")

    if not equalise:
        raise PatternError("no sensed read opened its column, so the data lines at SEL cannot be measured")
    result["dl_equalise_mv"] = max(equalise)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the pattern's READY levels and read data against the written data.")
    parser.add_argument("expected")
    parser.add_argument("waveforms")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        settings, ready, reads = read_expected(args.expected)
        waveforms = read_waveforms(args.waveforms)
        result = check(settings, ready, reads, waveforms, args.vdd)
    except PatternError as error:
        print(f"pattern check failed: {error}", file=sys.stderr)
        return 1
    for line in result["report"]:
        print(line)
    print(f"bit_errors = {result['errors']}")
    print(f"ready_errors = {result['ready_errors']}")
    print(f"words_checked = {result['words']}")
    if math.isfinite(result["sae_margin_mv"]):
        print(f"sae_margin_mv = {result['sae_margin_mv']:.2f}")
    print(f"dl_equalise_mv = {result['dl_equalise_mv']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
