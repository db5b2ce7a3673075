#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import macro_deck  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
CORE = "xdut.xcore."


def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name."""
    data = Path(path).read_bytes()
    start = data.index(b"Binary:\n")
    header = data[:start].decode()
    count = int(re.search(r"No. Variables:\s*(\d+)", header).group(1))
    points = int(re.search(r"No. Points:\s*(\d+)", header).group(1))
    names = [line.split()[1].lower() for line in header.split("Variables:\n")[1].strip().splitlines()[:count]]
    values = np.frombuffer(data[start + 8:start + 8 + 8 * count * points], dtype=np.float64).reshape(points, count)
    return {re.sub(r"^v\((.*)\)$", r"\1", name): values[:, index] for index, name in enumerate(names)}


def figures_of(signoff_dir, bench, corner):
    folder = Path(signoff_dir) / "spec" / bench / corner
    for log in ("run.log", "command.log"):
        if (folder / log).is_file():
            return macro_deck.printed_values((folder / log).read_text())
    raise SystemExit(f"figures: no log of {bench} at {corner} under {signoff_dir}")


# The PNGs in doc/ are written by this script from the sign-off run that the datasheet names.

def burst_read(raw, png):
    """Bitlines, data lines, word line and SAE over a random read and three held reads."""
    waves = read_raw(raw)
    time_ns = 1e9 * waves["time"]
    window = (time_ns > 24) & (time_ns < 66)
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(time_ns[window], waves["clk"][window], label="CLK", color="grey")
    axes[0].plot(time_ns[window], waves[CORE + "wl4"][window], label="WL4")
    axes[0].plot(time_ns[window], waves[CORE + "sae"][window], label="SAE")
    axes[0].plot(time_ns[window], waves[CORE + "sel3"][window], label="SEL3")
    axes[1].plot(time_ns[window], waves[CORE + "bl3"][window], label="BL3")
    axes[1].plot(time_ns[window], waves[CORE + "blb3"][window], label="BLB3")
    axes[2].plot(time_ns[window], waves[CORE + "xslice0.dl"][window], label="DL, bit 0")
    axes[2].plot(time_ns[window], waves[CORE + "xslice0.dlb"][window], label="DLB, bit 0")
    for axis, title in zip(axes, ["control", "held pair of word 3, bit 0", "data lines of bit 0"]):
        axis.set_ylabel("V")
        axis.set_title(title, fontsize=9)
        axis.legend(fontsize=7, loc="lower left")
        axis.grid(alpha=0.3)
    axes[2].set_xlabel("time (ns): random read of word 0 at 25 ns, held reads of words 1 to 3 at 35, 45 and 55 ns")
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    print(f"figures: wrote {png}")


def burst_energy(signoff_dir, png):
    """Read energy per word against burst length, from the random and held read energies at tt."""
    values = figures_of(signoff_dir, "energy", "tt")
    random_pj, held_pj, burst_pj = values["e_random_pj"], values["e_held_pj"], values["e_burst_pj"]
    lengths = np.arange(1, 9)
    per_word = (random_pj + (lengths - 1) * held_pj) / lengths
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(lengths, per_word, "o-", label="(E random + (n - 1) E held) / n")
    axis.plot([4], [burst_pj], "s", label="four-word burst, measured")
    axis.axhline(random_pj, color="grey", linestyle="--", label="random read")
    axis.axhline(0.6 * random_pj, color="red", linestyle=":", label="0.6 of a random read")
    axis.set_xlabel("words read from one row")
    axis.set_ylabel("energy per word (pJ)")
    axis.set_ylim(0, 1.1 * random_pj)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    print(f"figures: wrote {png}")


def access_by_corner(signoff_dir, png):
    """Transistor and model access time at each corner."""
    transistor = [figures_of(signoff_dir, "access", corner)["tcq_ns"] for corner in CORNERS]
    model = [figures_of(signoff_dir, "model", corner)["model_tcq_ns"] for corner in CORNERS]
    positions = np.arange(len(CORNERS))
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.bar(positions - 0.2, transistor, 0.4, label="transistors (access bench)")
    axis.bar(positions + 0.2, model, 0.4, label="model")
    axis.axhline(5.0, color="red", linestyle=":", label="limit, 5 ns")
    axis.set_xticks(positions, CORNERS)
    axis.set_ylabel("CLK to DOUT (ns)")
    axis.set_ylim(0, 6.5)
    axis.legend(fontsize=7, loc="upper center", ncol=3)
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    print(f"figures: wrote {png}")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run.")
    parser.add_argument("signoff_dir", help="the sign-off's output folder, for example build/signoff/noaburst")
    arguments = parser.parse_args()
    signoff_dir = Path(arguments.signoff_dir)
    burst_read(signoff_dir / "spec" / "model" / "tt" / "params.raw", HERE / "burst_read.png")
    burst_energy(signoff_dir, HERE / "burst_energy.png")
    access_by_corner(signoff_dir, HERE / "access_by_corner.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
