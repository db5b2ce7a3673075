#!/usr/bin/env python3
"""Production trim search."""

import argparse
import math
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "bench"))

import macro_deck  # noqa: E402
import trim_measure as measure  # noqa: E402
import pattern_check  # noqa: E402

BENCH = HERE / "burst.sp"
EXPECTED = ROOT / "tests" / "cases" / "trim" / "burst.expected"
COMMITTED = ROOT / "bench" / "trim_code.sp"
WAVEFORMS = "pattern.dat"

# The trim is set at typical, 1.8 V and 27 C, and every other corner runs with it.
TRIM_CORNER = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": 1.8, "SIGNOFF_TEMP": 27.0}

FAILURES = (macro_deck.DeckError, pattern_check.PatternError, measure.TrimError, OSError, ValueError)


def check_corner():
    for name, wanted in TRIM_CORNER.items():
        value = macro_deck.environment(name)
        if isinstance(wanted, float):
            if not math.isclose(float(value), wanted, abs_tol=1e-6):
                raise measure.TrimError(f"{name} is {value}; the trim is set at {wanted:g} only")
        elif value != wanted:
            raise measure.TrimError(f"{name} is {value}; the trim is set at {wanted} only")


def measure_run(run_dir, expected, vdd):
    settings, ready, reads = expected
    waveforms = pattern_check.read_waveforms(Path(run_dir) / WAVEFORMS)
    return measure.burst_figures(settings, ready, reads, waveforms, vdd)


def runner(folder, header, netlist, expected, vdd):
    def run_code(code):
        run_dir = folder / f"code{code}"
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / WAVEFORMS).unlink(missing_ok=True)

        # write the deck with this code in place of the committed one
        deck = macro_deck.write_deck(BENCH, run_dir, header, netlist)
        deck.write_text(measure.set_code(deck.read_text(), code))

        print(f"trim: code {code}, running {deck}", flush=True)
        start = time.monotonic()
        macro_deck.run_ngspice(deck, run_dir / "ngspice.log")
        result = measure_run(run_dir, expected, vdd)

        # report the reads and the code's figures
        for line in result["report"]:
            print(f"trim: code {code}: {line}")
        verdict = "passes" if measure.passes(result) else "fails"
        print(f"trim: code {code} {verdict} after {time.monotonic() - start:.0f} s", flush=True)
        print(f"errors_code{code} = {result['errors']}")
        if math.isfinite(result["sae_margin_mv"]):
            print(f"sae_margin_mv_code{code} = {result['sae_margin_mv']:.2f}")
        if result["dv4_mv"] is None:
            print(f"trim: code {code}: SAE did not fire once on the fourth word, so its differential is not measured")
        else:
            print(f"dv4_mv_code{code} = {result['dv4_mv']:.2f}", flush=True)
        return result
    return run_code


def run_search():
    check_corner()
    folder = Path(macro_deck.environment("SIGNOFF_DIR"))
    header = macro_deck.environment("SIGNOFF_HEADER")
    netlist = macro_deck.environment("SIGNOFF_NETLIST")
    vdd = float(macro_deck.environment("SIGNOFF_VDD"))
    committed = measure.committed_code(COMMITTED.read_text())
    expected = pattern_check.read_expected(EXPECTED)

    # sweep from the fastest code and add the guard step
    results = measure.search(runner(folder, header, netlist, expected, vdd))
    code, passing = measure.chosen_code(results)
    print(f"passing_code = {passing}")
    print(f"code = {code}")
    print(f"committed_code = {committed}")
    print(f"code_change = {code - committed}")

    # write the trim file for make trim to install
    (folder / "trim_code.sp").write_text(measure.trim_file(code, passing))
    print(f"trim: wrote {folder / 'trim_code.sp'} with code {code}")


def install(source):
    """Copy a search's trim file over the committed one, after reading it back."""
    text = Path(source).read_text()
    if measure.GENERATED not in text:
        raise measure.TrimError(f"{source} was not written by the trim search")
    code = measure.committed_code(text)
    COMMITTED.write_text(text)
    print(f"trim: {COMMITTED} now holds code {code}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the trim code at tt from 0 upward and take the first passing code plus a guard step.")
    parser.add_argument("--install", metavar="TRIM_FILE", help="copy the trim file that a search wrote into bench/trim_code.sp")
    args = parser.parse_args(argv)
    try:
        if args.install:
            install(args.install)
        else:
            run_search()
    except FAILURES as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
