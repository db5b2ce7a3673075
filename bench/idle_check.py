#!/usr/bin/env python3
"""Read check across a stopped clock."""

import argparse
import math
import sys
from pathlib import Path

import pattern_check
from pattern_check import column, value_at

BITS = 4
MIN_DIFFERENTIAL_MV = 40.0
SAMPLE_BEFORE_END_NS = 0.1


# The waveform readers are shared with the pattern check, so both raise its error.
CheckError = pattern_check.PatternError


class Expected:
    def __init__(self):
        self.period_ns = None
        self.edges = {}
        self.reads = []
        self.precharges = []
        self.parked = []


def read_expected(path):
    """Parse the expected file: period, every rising edge, reads, precharged cycles and parked lines."""
    expected = Expected()
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}")
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "period_ns" and len(words) == 2:
                expected.period_ns = float(words[1])
            elif words[0] == "edge" and len(words) == 3:
                expected.edges[int(words[1])] = float(words[2])
            elif words[0] == "read" and len(words) == 5:
                expected.reads.append((int(words[1]), int(words[2]), int(words[3]), int(words[4], 16)))
            elif words[0] == "precharge" and len(words) == 2:
                expected.precharges.append(int(words[1]))
            elif words[0] == "parked" and len(words) == 4:
                start, end = float(words[2]), float(words[3])
                if end <= start:
                    raise ValueError
                expected.parked.append((words[1].lower(), start, end))
            else:
                raise ValueError
        except ValueError:
            raise CheckError(f"{path}:{number}: cannot parse '{line}'")

    # every cycle that is checked needs its edge
    if expected.period_ns is None or expected.period_ns <= 0:
        raise CheckError(f"{path}: no period_ns")
    if not expected.reads:
        raise CheckError(f"{path}: no read lines")
    cycles = [cycle for cycle, *_ in expected.reads] + expected.precharges
    if missing := sorted(set(cycles) - set(expected.edges)):
        raise CheckError(f"{path}: no edge for cycles {missing}")
    return expected


def read_waveforms(path):
    """Return {name: [values]} from an ngspice wrdata file, which must have a time column."""
    columns = pattern_check.read_waveforms(path)
    if "time" not in columns:
        raise CheckError(f"{path} has no time column")
    return columns


def crossings(time, values, level, start, stop, rising=True):
    """Times within [start, stop) at which values crosses level in the given direction."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            when = time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
            if start <= when < stop:
                found.append(when)
    return found


def highest(time, values, start, stop):
    """Largest value within [start, stop], the interpolated ends included."""
    inside = [value for when, value in zip(time, values) if start < when < stop]
    return max(inside + [value_at(time, values, start), value_at(time, values, stop)])


def check_reads(expected, waveforms, vdd):
    """Count bit errors: a wrong DOUT, a missing or doubled SAE, or a differential at SAE below the limit."""
    time, sae = column(waveforms, "time"), column(waveforms, "sae")
    period = expected.period_ns * 1e-9
    errors, worst_mv, report = 0, math.inf, []
    for cycle, row, word, data in expected.reads:
        edge = expected.edges[cycle] * 1e-9
        fires = crossings(time, sae, vdd / 2, edge, edge + period / 2)
        wrong, read_mv = [], math.inf
        for bit in range(BITS):
            expected_bit = data >> bit & 1
            dout = value_at(time, column(waveforms, f"dout{bit}"), edge + period - SAMPLE_BEFORE_END_NS * 1e-9)
            bad = (dout > vdd / 2) != bool(expected_bit)
            if len(fires) == 1:
                differential = value_at(time, column(waveforms, f"dl{bit}"), fires[0]) - value_at(time, column(waveforms, f"dlb{bit}"), fires[0])
                margin_mv = 1000 * differential * (1 if expected_bit else -1)
                worst_mv = min(worst_mv, margin_mv)
                read_mv = min(read_mv, margin_mv)
                bad = bad or margin_mv < MIN_DIFFERENTIAL_MV
            else:
                bad = True
            if bad:
                wrong.append(bit)
        errors += len(wrong)
        status = "ok" if not wrong else f"bits {wrong} wrong, {len(fires)} SAE pulses"
        if math.isfinite(read_mv):
            status += f", smallest differential at SAE {read_mv:.1f} mV"
        report.append(f"cycle {cycle} at {expected.edges[cycle]:.3f} ns: row {row} word {word} expect {data:x}: {status}")
    if not math.isfinite(worst_mv):
        raise CheckError("SAE fired once in no read cycle, so no differential was measured")
    return errors, worst_mv, report


def check_precharges(expected, waveforms, vdd):
    """Count listed cycles in which PCB did not fall through mid-supply in the high phase."""
    if not expected.precharges:
        return None, []
    time, pcb = column(waveforms, "time"), column(waveforms, "pcb")
    period, missing, report = expected.period_ns * 1e-9, 0, []
    for cycle in expected.precharges:
        edge = expected.edges[cycle] * 1e-9
        found = crossings(time, pcb, vdd / 2, edge, edge + period / 2, rising=False)
        missing += not found
        report.append(f"cycle {cycle}: {'precharged' if found else 'no precharge'}")
    return missing, report


def check_parked(expected, waveforms):
    """Highest voltage of any parked low line within its window, in mV."""
    if not expected.parked:
        return None, []
    time, worst, report = column(waveforms, "time"), -math.inf, []
    for line, start, end in expected.parked:
        peak = highest(time, column(waveforms, line), start * 1e-9, end * 1e-9)
        worst = max(worst, peak)
        report.append(f"{line}: highest {1000 * peak:.2f} mV from {start:.3f} to {end:.3f} ns")
    return 1000 * worst, report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check reads and parked lines across a stopped clock.")
    parser.add_argument("expected")
    parser.add_argument("waveforms")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        expected = read_expected(args.expected)
        waveforms = read_waveforms(args.waveforms)
        print(f"idle check: {len(expected.reads)} reads, {len(column(waveforms, 'time'))} time points")
        errors, worst_mv, report = check_reads(expected, waveforms, args.vdd)
        missing, precharge_report = check_precharges(expected, waveforms, args.vdd)
        parked_mv, parked_report = check_parked(expected, waveforms)
    except CheckError as error:
        print(f"idle check failed: {error}", file=sys.stderr)
        return 1
    for line in report + precharge_report + parked_report:
        print(line)
    print(f"bit_errors = {errors}")
    print(f"words_checked = {len(expected.reads)}")
    print(f"sae_margin_mv = {worst_mv:.2f}")
    if missing is not None:
        print(f"missing_precharges = {missing}")
    if parked_mv is not None:
        print(f"parked_low_mv = {parked_mv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
