#!/usr/bin/env python3
"""Pattern read check."""

import argparse
import math
import sys
from pathlib import Path

BITS = 4
MIN_DIFFERENTIAL_MV = 40.0
SAMPLE_BEFORE_EDGE_NS = 0.1


class PatternError(Exception):
    pass


def read_expected(path):
    """Return (settings, reads) from an expected-read file; reads are (cycle, row, word, data)."""
    settings, reads = {}, []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PatternError(f"cannot read {path}: {error}")
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "read" and len(words) == 5:
                reads.append((int(words[1]), int(words[2]), int(words[3]), int(words[4], 16)))
            elif words[0] in ("period_ns", "first_edge_ns", "cycles") and len(words) == 2:
                settings[words[0]] = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise PatternError(f"{path}:{number}: cannot parse '{line}'")
    missing = {"period_ns", "first_edge_ns"} - set(settings)
    if missing or not reads:
        raise PatternError(f"{path}: no {', '.join(sorted(missing)) or 'read lines'}")
    return settings, reads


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


def check(settings, reads, waveforms, vdd):
    """Count bit errors: a wrong DOUT, or a differential at SAE below the limit in the direction of the data."""
    time = column(waveforms, "time")
    sae = column(waveforms, "sae")
    period, first = settings["period_ns"] * 1e-9, settings["first_edge_ns"] * 1e-9
    errors, worst_mv, report = 0, math.inf, []
    for cycle, row, word, data in reads:
        edge = first + cycle * period
        fires = rising_crossings(time, sae, vdd / 2, edge, edge + period / 2)
        wrong = []
        for bit in range(BITS):
            expected = data >> bit & 1
            dout = value_at(time, column(waveforms, f"dout{bit}"), edge + period - SAMPLE_BEFORE_EDGE_NS * 1e-9)
            bad = (dout > vdd / 2) != bool(expected)
            if len(fires) == 1:
                differential = value_at(time, column(waveforms, f"dl{bit}"), fires[0]) - value_at(time, column(waveforms, f"dlb{bit}"), fires[0])
                margin_mv = 1000 * differential * (1 if expected else -1)
                worst_mv = min(worst_mv, margin_mv)
                bad = bad or margin_mv < MIN_DIFFERENTIAL_MV
            else:
                bad = True
            if bad:
                wrong.append(bit)
        errors += len(wrong)
        status = "ok" if not wrong else f"bits {wrong} wrong, {len(fires)} SAE pulses"
        report.append(f"cycle {cycle}: row {row} word {word} expect {data:x}: {status}")
    return errors, len(reads), worst_mv, report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the pattern's read data against the written data.")
    parser.add_argument("expected")
    parser.add_argument("waveforms")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        settings, reads = read_expected(args.expected)
        waveforms = read_waveforms(args.waveforms)
        errors, words, worst_mv, report = check(settings, reads, waveforms, args.vdd)
    except PatternError as error:
        print(f"pattern check failed: {error}", file=sys.stderr)
        return 1
    for line in report:
        print(line)
    print(f"bit_errors = {errors}")
    print(f"words_checked = {words}")
    print(f"sae_margin_mv = {worst_mv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
