#!/usr/bin/env python3
"""Whole-macro decks for command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "build" / "noaburst_ctrl.vvp"

INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
END = re.compile(r"^\.end\s*$", re.IGNORECASE)


class DeckError(RuntimeError):
    pass


def defined_subckts(text):
    return {match.group(1).lower() for line in text.splitlines() if (match := SUBCKT.match(line.strip()))}


def expand(path, title=True, seen=None):
    """Lines of a deck with every .include written out in place, without .end."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise DeckError(f"{path} includes itself")
    if not path.is_file():
        raise DeckError(f"missing include {path}")
    seen = seen | {path.resolve()}
    lines = []
    for number, line in enumerate(path.read_text().splitlines()):
        if number == 0 and not title:
            lines.append("* " + line.lstrip("* ") if line.strip() else line)
            continue
        stripped = line.strip()
        match = INCLUDE.match(stripped)
        if match:
            target = (path.parent / match.group(1).strip("'\"")).resolve()
            lines.extend(expand(target, title=False, seen=seen))
        elif END.match(stripped):
            continue
        else:
            lines.append(line)
    return lines


def drop_subckts(lines, names):
    """Remove the .subckt blocks whose names the sign-off netlist defines."""
    kept, skipping = [], None
    for line in lines:
        stripped = line.strip()
        match = SUBCKT.match(stripped)
        if skipping is None and match and match.group(1).lower() in names:
            skipping = match.group(1)
            continue
        if skipping is not None:
            if ENDS.match(stripped):
                skipping = None
            continue
        kept.append(line)
    if skipping is not None:
        raise DeckError(f".subckt {skipping} has no .ends")
    return kept


def write_deck(bench, run_dir, header, netlist, name="run", after_run=()):
    """Write RUN_DIR/NAME.sp from a bench deck, with the sign-off models and cells, and lines to add after its run."""
    run_dir = Path(run_dir)
    header, netlist = Path(header), Path(netlist)
    for needed in (header, netlist, CONTROLLER):
        if not needed.is_file():
            raise DeckError(f"missing {needed}")
    body = expand(bench)
    body = drop_subckts(body, defined_subckts(netlist.read_text()))

    # link the controller, because d_cosim takes a short path best
    link = run_dir / "controller.vvp"
    if not link.exists():
        link.symlink_to(CONTROLLER)
    body = [line.replace("$ROOT/build/noaburst_ctrl.vvp", "./controller.vvp") for line in body]
    if after_run:
        runs = [index for index, line in enumerate(body) if line.strip().lower() == "run"]
        if len(runs) != 1:
            raise DeckError(f"{bench} needs exactly one run line in its .control block")
        body[runs[0] + 1:runs[0] + 1] = list(after_run)

    # write the header out, because ngspice takes .option from the deck itself only
    deck = [body[0]] + header.read_text().splitlines() + [f".include {netlist}"] + body[1:] + [".end"]
    path = run_dir / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def run_ngspice(deck, log):
    """Run one deck in batch mode in its folder and return the log text."""
    deck, log = Path(deck), Path(log)

    # take signoff's start-up file, which sets the kit's HSPICE compatibility and the options
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise DeckError("SPICE_USERINIT_DIR is not set; run this through signoff")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                stderr=subprocess.STDOUT, env=environment).returncode
    text = log.read_text()
    if status != 0:
        raise DeckError(f"ngspice exited {status} on {deck}, see {log}")
    for marker in ("Error:", "error:", "Timestep too small", "doAnalyses: iteration limit"):
        if marker in text:
            raise DeckError(f"ngspice reported '{marker.strip()}' on {deck}, see {log}")
    return text


def printed_values(text):
    """Figures that a deck printed as 'name = number'."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DeckError(f"garbled value in '{line.strip()}'")
    return values


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set; run this through signoff")
    return value


if __name__ == "__main__":
    print("macro_deck is a module for the command benches", file=sys.stderr)
    sys.exit(2)
