#!/usr/bin/env python3
"""noaburst model bench"""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "trim"))
import macro_deck  # noqa: E402
import pattern_check  # noqa: E402
import trim_measure  # noqa: E402

ROOT = macro_deck.ROOT
TRIM_FILE = ROOT / "bench" / "trim_code.sp"
ACCESS_VECTORS = ROOT / "tests" / "cases" / "access.vectors"
MODEL_SOURCES = [ROOT / "model" / "noaburst_model.sv", ROOT / "rtl" / "noaburst_ctrl.sv", ROOT / "bench" / "model" / "access_tb.sv"]

# The pattern check counts a data-line differential under its threshold as a bit error, so the model reads X below it.
SENSE_THRESHOLD_V = pattern_check.MIN_DIFFERENTIAL_MV / 1000

PERIOD_S = 10e-9
CODES = range(8)
BITS = range(4)


class BenchError(RuntimeError):
    pass


def need(values, name):
    if name not in values:
        raise BenchError(f"the run printed no {name}")
    return values[name]


def mean(values, names):
    return sum(need(values, name) for name in names) / len(names)


def read_cycles(run):
    """Cycles of the random reads (a word line and SAE) and of the held reads (SAE alone), from the names the deck printed."""
    cycles = lambda prefix: sorted(int(match.group(1)) for name in run if (match := re.fullmatch(rf"{prefix}_c(\d+)", name)))
    randoms = cycles("wl_on")
    held = [cycle for cycle in cycles("sae") if cycle not in randoms]
    if len(randoms) != 2 or not held or not randoms[0] < held[0] <= held[-1] < randoms[1]:
        raise BenchError(f"the run must print a random read, held reads and a random read, not random {randoms} and held {held}")
    return randoms, held


def parameters(run, chain, code, vdd):
    """Model parameters in ns and V from the parameter run's and the delay chain's printed values (s and V)."""
    randoms, held_cycles = read_cycles(run)
    first, last_held = randoms[0], held_cycles[-1]
    sae_ns = 1e9 * mean(run, [f"sae_c{cycle}" for cycle in randoms])
    params = {"vdd_v": vdd}
    params["clk_to_wl_ns"] = 1e9 * mean(run, [f"wl_on_c{cycle}" for cycle in randoms])
    params["clk_to_wl_close_read_ns"] = 1e9 * need(run, f"wl_close_c{first}")
    params["clk_to_wloff_ns"] = 1e9 * need(run, "wloff")

    # Each code's SAE moves from the committed code's by the chain's own step.
    for each in CODES:
        step_ns = need(chain, f"sae_code{each}_ns") - need(chain, f"sae_code{code}_ns")
        params[f"clk_to_sae_ns_{each}"] = sae_ns + step_ns
    params["clk_to_held_sae_ns"] = 1e9 * mean(run, [f"sae_c{cycle}" for cycle in held_cycles])

    # output delays over the bits that toggled
    random = [name for name in run if re.fullmatch(rf"sae_dout_c{randoms[1]}_b\d", name)]
    held = [name for name in run if re.fullmatch(r"sae_dout_c(\d+)_b\d", name) and int(name.split("_")[2][1:]) in held_cycles]
    if not random or not held:
        raise BenchError("the run printed no SAE to DOUT delay of a random and a held read")
    # A bit that read wrong does not toggle in its own cycle, and its crossing comes a cycle later.
    for name in random + held:
        if not 0 < run[name] < PERIOD_S / 2:
            raise BenchError(f"{name} = {run[name]:.3g} s: DOUT did not follow SAE within half a cycle")
    params["sae_to_dout_ns"] = 1e9 * mean(run, random)
    params["held_sae_to_dout_ns"] = 1e9 * mean(run, held)

    # slopes: the held pairs until the word line closes, the read pair on its data lines until SAE
    opened, closed, sensed = need(run, f"open_c{first}"), need(run, f"close_c{first}"), need(run, f"sense_c{first}")
    if not (opened < sensed and opened < closed):
        raise BenchError("the word line must open before SAE and before it closes")
    params["slope_v_per_ns"] = mean(run, [f"pair_close_b{bit}" for bit in BITS]) / (1e9 * (closed - opened))
    params["read_slope_v_per_ns"] = mean(run, [f"read_dl_b{bit}" for bit in BITS]) / (1e9 * (sensed - opened))

    # held decay from the close to the third held read's select, and the data lines' share
    selected = need(run, f"select_c{last_held}")
    if not selected > closed:
        raise BenchError("the held select must open after the word line closes")
    loss = mean(run, [f"pair_close_b{bit}" for bit in BITS]) - mean(run, [f"pair_open_b{bit}" for bit in BITS])
    params["decay_v_per_ns"] = loss / (1e9 * (selected - closed))
    params["share"] = mean(run, [f"held_dl_b{bit}" for bit in BITS]) / mean(run, [f"pair_open_b{bit}" for bit in BITS])
    params["sense_threshold_v"] = SENSE_THRESHOLD_V

    for name, value in params.items():
        if name != "decay_v_per_ns" and not value > 0:
            raise BenchError(f"parameter {name} = {value} is not positive")
    return params


def error_pct(model_ns, transistor_ns):
    if not transistor_ns > 0:
        raise BenchError("the transistor access time must be positive")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns


def params_text(params, corner):
    lines = [f"# model parameters at {corner}, written by bench/model/model_bench.py from transistor runs"]
    return "\n".join(lines + [f"{name} {value:.6g}" for name, value in params.items()]) + "\n"


def run_model(run_dir, params_file, code):
    """Replay the access bench's stimulus on the model in Icarus and return its access time in ns."""
    program = run_dir / "access_model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "access_tb", "-o", str(program)] + [str(path) for path in MODEL_SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise BenchError(f"iverilog failed on the model:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(program), f"+noaburst_params={params_file}", f"+vectors={ACCESS_VECTORS}", f"+trim={code}"],
                         capture_output=True, text=True)
    (run_dir / "access_model.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        raise BenchError(f"the model run failed, see {run_dir / 'access_model.log'}")
    return need(macro_deck.printed_values(ran.stdout), "model_tcq_ns")


def main():
    run_dir = Path(macro_deck.environment("SIGNOFF_DIR"))
    header, netlist = macro_deck.environment("SIGNOFF_HEADER"), macro_deck.environment("SIGNOFF_NETLIST")
    corner, vdd = macro_deck.environment("SIGNOFF_CORNER"), float(macro_deck.environment("SIGNOFF_VDD"))
    code = trim_measure.committed_code(TRIM_FILE.read_text())

    print(f"model: delay chain at {corner}", flush=True)
    deck = macro_deck.write_deck(ROOT / "bench" / "block" / "read_delaychain.sp", run_dir, header, netlist, name="chain")
    chain = macro_deck.printed_values(macro_deck.run_ngspice(deck, run_dir / "chain.log"))

    print(f"model: parameter run of the whole macro at {corner}", flush=True)
    deck = macro_deck.write_deck(ROOT / "bench" / "model_params.sp", run_dir, header, netlist, name="params",
                                 after_run=["write params.raw"])
    run = macro_deck.printed_values(macro_deck.run_ngspice(deck, run_dir / "params.log"))
    params = parameters(run, chain, code, vdd)
    params_file = run_dir / "noaburst.params"
    params_file.write_text(params_text(params, corner))

    print(f"model: transistor read of the access bench at {corner}", flush=True)
    deck = macro_deck.write_deck(ROOT / "bench" / "access.sp", run_dir, header, netlist, name="access")
    transistor_ns = need(macro_deck.printed_values(macro_deck.run_ngspice(deck, run_dir / "access.log")), "tcq_ns")

    print(f"model: the access bench's reads on the model, trim code {code}", flush=True)
    model_ns = run_model(run_dir, params_file, code)

    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    print(f"transistor_tcq_ns = {transistor_ns:.4f}")
    print(f"model_tcq_ns = {model_ns:.4f}")
    print(f"access_error_pct = {error_pct(model_ns, transistor_ns):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, macro_deck.DeckError, trim_measure.TrimError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
