"""Ideal signals and decks for the measurement tests."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
sys.path.insert(0, str(ROOT / "bench"))
import stimulus  # noqa: E402

VDD = 1.8
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class Waves:
    """Piecewise-linear node voltages, in ns and V."""

    def __init__(self):
        self.points = {}

    def level(self, node, value):
        self.points[node] = [(0.0, value)]

    def now(self, node):
        return self.points[node][-1][1]

    def move(self, node, start_ns, value, width_ns=0.1):
        """Ramp from the present level to value, starting at start_ns."""
        self.points[node] += [(start_ns, self.now(node)), (start_ns + width_ns, value)]

    def cross(self, node, time_ns, level, value, width_ns=0.1):
        """Ramp from the present level to value so that it passes level exactly at time_ns."""
        share = (level - self.now(node)) / (value - self.now(node))
        self.move(node, time_ns - share * width_ns, value, width_ns)

    def pulse(self, node, rise_ns, fall_ns, level, high, low=0.0):
        """A pulse that passes level rising at rise_ns and falling at fall_ns."""
        self.cross(node, rise_ns, level, high)
        self.cross(node, fall_ns, level, low)

    def value(self, node, time_ns):
        points = self.points[node]
        if time_ns >= points[-1][0]:
            return points[-1][1]
        for (start, low), (stop, high) in zip(points, points[1:]):
            if start <= time_ns <= stop:
                return low if stop == start else low + (high - low) * (time_ns - start) / (stop - start)
        return points[0][1]

    def sources(self, skip=()):
        lines = []
        for index, (node, points) in enumerate(sorted(self.points.items())):
            times = [time for time, _ in points]
            if any(later <= earlier for earlier, later in zip(times, times[1:])):
                raise ValueError(f"the points of {node} do not move forward in time")
            if node not in skip:
                text = " ".join(f"{time:.5f}n {value:.6f}" for time, value in points)
                lines.append(f"vwave{index} {node} 0 pwl({text})")
        return lines

    def wrdata(self, columns, stop_ns, step_ns=0.05):
        """wrdata text of the named nodes, sampled on a grid that holds every corner of every node."""
        grid = {round(index * step_ns, 6) for index in range(int(stop_ns / step_ns) + 1)}
        for name in columns.values():
            grid.update(time for time, _ in self.points[name] if time <= stop_ns)
        rows = [" ".join(["time"] + list(columns))]
        for time in sorted(grid):
            rows.append(" ".join([f"{time * 1e-9:.9e}"] + [f"{self.value(name, time):.6e}" for name in columns.values()]))
        return "\n".join(rows) + "\n"


def run_deck(lines, title="ideal measurement deck"):
    """Run a deck in its own folder with ngspice; return its output, its figures and the folder."""
    folder = Path(tempfile.mkdtemp(prefix="noaburst_"))
    (folder / "deck.sp").write_text("\n".join([title] + lines + [".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return text, figures, folder


def measure_deck(waves, measures, period_ns, stop_ns, skip=(), extra=()):
    """A deck of ideal sources around the control block that the stimulus generator writes."""
    saves = [node for node in waves.points if node != "vpwr"] + ["vvpwr#branch"]
    lines = [".param vdd=1.8", "vvpwr vpwr 0 1.8"] + list(extra) + waves.sources(skip)
    lines += [f".tran 0.01n {stop_ns:.3f}n"] + stimulus.control(saves, measures, period_ns, stop_ns)
    return run_deck(lines)


# synthetic pattern

CM = VDD - 0.4
LEFTOVER = 0.2
SEL_NS, SAE_NS, DOUT_NS, READY_NS = 1.0, 2.0, 2.5, 3.5
SEL_RISE_NS = 0.4


class Pattern:
    """Waveforms of a pattern run as the checker reads them.

    The data lines carry a leftover differential at the edge, reach the residual as SEL passes
    0.02 VDD, the margin at SAE, and keep moving after it. DOUT switches after SAE and READY for cycle k
    switches 3.5 ns after edge k - 1, so a checker that samples at the wrong moment fails.
    """

    def __init__(self, reads, ready, period_ns=10.0, first_ns=5.0):
        self.reads = reads
        self.ready = ready
        self.period = period_ns
        self.first = first_ns
        self.cycles = len(ready)
        self.margin = {cycle: [100.0] * 4 for cycle, *_ in reads}
        self.residual = {cycle: [2.0] * 4 for cycle, *_ in reads}
        self.dout = {cycle: data for cycle, _, _, data, _ in reads}
        self.sae = {cycle: ("pulse" if path == "sense" else "none") for cycle, *_, path in reads}
        self.sel = {cycle: path == "sense" for cycle, *_, path in reads}
        self.ready_seen = dict(ready)

    def edge(self, cycle):
        return self.first + cycle * self.period

    def stop(self):
        return self.edge(self.cycles + 1)

    def waves(self):
        waves = Waves()
        for name in ["sae", "ready"] + [f"sel{word}" for word in range(4)] + [f"dout{bit}" for bit in range(4)]:
            waves.level(name, 0.0)
        for bit in range(4):
            waves.level(f"dl{bit}", CM + LEFTOVER / 2)
            waves.level(f"dlb{bit}", CM - LEFTOVER / 2)
        waves.level("ready", VDD * self.ready_seen[0])

        # READY ahead of each edge
        for cycle in range(1, self.cycles):
            if self.ready_seen[cycle] != self.ready_seen[cycle - 1]:
                waves.move("ready", self.edge(cycle - 1) + READY_NS, VDD * self.ready_seen[cycle])

        for cycle, row, word, data, path in self.reads:
            edge = self.edge(cycle)

            # sense enable and column select
            if self.sae[cycle] in ("pulse", "double"):
                waves.pulse("sae", edge + SAE_NS, edge + SAE_NS + 1.5, VDD / 2, VDD)
            if self.sae[cycle] == "double":
                waves.pulse("sae", edge + SAE_NS + 2.0, edge + SAE_NS + 2.5, VDD / 2, VDD)
            if self.sae[cycle] == "fall":
                waves.move("sae", edge - 1.0, VDD)
                waves.cross("sae", edge + SAE_NS, VDD / 2, 0.0)
            # SEL passes 0.02 VDD at SEL_NS and rises slowly, so the lines have moved on by mid-supply
            if self.sel[cycle]:
                waves.cross(f"sel{word}", edge + SEL_NS, 0.02 * VDD, VDD, SEL_RISE_NS)
                waves.cross(f"sel{word}", edge + SEL_NS + 0.8, VDD / 2, 0.0)

            # data lines of a sensed read
            if path == "sense":
                for bit in range(4):
                    sign = 1 if data >> bit & 1 else -1
                    margin = sign * self.margin[cycle][bit] / 1000
                    shape = [(0.2, LEFTOVER), (SEL_NS, self.residual[cycle][bit] / 1000), (SAE_NS, margin),
                             (SAE_NS + 1.0, 3 * margin), (self.period - 0.2, LEFTOVER)]
                    for offset, differential in shape:
                        waves.points[f"dl{bit}"].append((edge + offset, CM + differential / 2))
                        waves.points[f"dlb{bit}"].append((edge + offset, CM - differential / 2))

            # DOUT after SAE
            for bit in range(4):
                level = VDD * (self.dout[cycle] >> bit & 1)
                if level != waves.now(f"dout{bit}"):
                    waves.move(f"dout{bit}", edge + DOUT_NS, level)
        return waves

    def wrdata(self):
        names = ["sae"] + [f"sel{word}" for word in range(4)] + [f"{line}{bit}" for bit in range(4) for line in ("dl", "dlb")]
        names += [f"dout{bit}" for bit in range(4)] + ["ready"]
        return self.waves().wrdata({name: name for name in names}, self.stop())

    def expected(self):
        lines = [f"period_ns {self.period}", f"first_edge_ns {self.first}", f"cycles {self.cycles}"]
        lines += [f"ready {cycle} {level}" for cycle, level in sorted(self.ready.items())]
        lines += [f"read {cycle} {row} {word} {data:x} {path}" for cycle, row, word, data, path in self.reads]
        return "\n".join(lines) + "\n"
