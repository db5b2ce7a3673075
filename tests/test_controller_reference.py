"""Controller reference against the RTL."""

import random
import subprocess
import tempfile
import unittest
from pathlib import Path

from ideal import ROOT, stimulus

BENCHES = {
    "pattern": (stimulus.pattern_steps, stimulus.pattern_cells),
    "access": (stimulus.access_steps, stimulus.random_cells),
    "hold": (stimulus.hold_steps, stimulus.random_cells),
    "burst_write": (stimulus.burst_write_steps, stimulus.random_cells),
    "energy": (stimulus.energy_steps, stimulus.random_cells),
    "power": (stimulus.power_steps, stimulus.power_cells),
}


def random_steps(seed, count):
    """Accesses on two rows, so that held reads, parked words and DOUT hits meet; a stalled access is mostly repeated."""
    generator = random.Random(seed)
    controller, steps = stimulus.Controller(), [stimulus.idle(reset=True)]
    while len(steps) < count:
        if steps and steps[-1]["kind"] in ("read", "write") and steps[-1]["stall"] and generator.random() < 0.8:
            step = dict(steps[-1], stall=False)
        else:
            kind = generator.choices(["read", "write", "idle", "reset"], [10, 6, 2, 0.3])[0]
            burst = generator.random() > 0.08
            row, word = generator.choice([3, 3, 5, 9]), generator.randrange(4)
            if kind == "read":
                step = stimulus.read(row, word, burst=burst)
            elif kind == "write":
                step = stimulus.write(row, word, generator.randrange(16), last=generator.random() < 0.25, burst=burst)
            else:
                step = stimulus.idle(reset=kind == "reset", burst=burst)
        decision = controller.decide(step)
        if step["kind"] in ("read", "write"):
            step["stall"] = not decision["ready"]
        controller.take(step, decision)
        steps.append(step)
    return steps


def reference(steps):
    """Expected output lines of the replay bench: READY, the pulse decisions, the pulsed row and HOLD."""
    controller, lines = stimulus.Controller(), []
    for step in steps:
        decision = controller.decide(step)
        hold = set() if step["kind"] == "reset" else set(controller.parked)
        if step["kind"] == "write" and decision["ready"]:
            hold.discard(step["word"])
        pulsed = controller.open_row if controller.parked else step.get("row")
        flags = [decision[name] for name in ("ready", "pre", "wl", "rd", "hrd", "wr")]
        lines.append((" ".join(str(int(flag)) for flag in flags), pulsed if decision["wl"] else None,
                      "".join(str(int(word in hold)) for word in reversed(range(4)))))
        controller.take(step, decision)
    return lines


def never_dropping_hold(steps):
    """Reference lines of a controller that keeps HOLD high through the rewrite of a parked word."""
    controller, lines = stimulus.Controller(), []
    for step, (flags, row, _) in zip(steps, reference(steps)):
        hold = set() if step["kind"] == "reset" else set(controller.parked)
        lines.append((flags, row, "".join(str(int(word in hold)) for word in reversed(range(4)))))
        controller.take(step, controller.decide(step))
    return lines


def replay(steps, rtl=ROOT / "rtl" / "noaburst_ctrl.sv"):
    folder = Path(tempfile.mkdtemp(prefix="noaburst_"))
    rows = []
    for step in steps:
        level = stimulus.levels(step)
        address = sum(level[f"addr{bit}"] << bit for bit in range(6))
        rows.append(f"{level['rst_n']} {level['en']} {level['we']} {level['last']} {level['burst_en']} {address}")
    (folder / "steps.txt").write_text("\n".join(rows) + "\n")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(folder / "replay.vvp"), str(rtl),
                    str(ROOT / "tests" / "controller_replay.sv")], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(folder / "replay.vvp"), f"+steps={folder / 'steps.txt'}"], check=True, capture_output=True, text=True)
    seen = [line.split() for line in done.stdout.splitlines() if not line.startswith(("VCD", "/"))]
    seen = [line for line in seen if len(line) == 8]
    if len(seen) != len(steps):
        raise AssertionError(f"the replay printed {len(seen)} cycles for {len(steps)} steps")
    return [(" ".join(line[:6]), int(line[6]), line[7]) for line in seen]


HOLD_KEPT_BUG = """// Deliberate test bug: HOLD stays high through the rewrite of a parked word.
// The test that writes this copy expects the pattern to tell it from the reference.
"""
HOLD_DROP = "hold[w] = rst_n && parked[w] && !(en && we && ready && col_in == w);"
HOLD_KEPT = "hold[w] = rst_n && parked[w];"


def differences(wanted, seen):
    """Cycles where the replay's READY, decisions, pulsed row or HOLD differ from the reference."""
    cycles = []
    for cycle, (want, got) in enumerate(zip(wanted, seen)):
        row_wrong = want[1] is not None and want[1] != got[1]
        if want[0] != got[0] or row_wrong or want[2] != got[2]:
            cycles.append(cycle)
    return cycles


def rewrites(steps):
    """Cycles that write a word while it is parked."""
    controller, cycles = stimulus.Controller(), []
    for cycle, step in enumerate(steps):
        decision = controller.decide(step)
        if step["kind"] == "write" and decision["ready"] and step["word"] in controller.parked:
            cycles.append(cycle)
        controller.take(step, decision)
    return cycles


class ControllerReferenceTest(unittest.TestCase):
    def compare(self, name, steps):
        wanted, seen = reference(steps), replay(steps)
        for cycle in differences(wanted, seen)[:1]:
            self.fail(f"{name} cycle {cycle} {steps[cycle]}: reference {wanted[cycle]}, RTL {seen[cycle]}")

    def test_bench_sequences(self):
        for name, (steps, cells) in BENCHES.items():
            print(f"controller reference: {name} steps agree with the RTL")
            stimulus.replay(steps(), cells())
            self.compare(name, steps())

    def test_random_sequences(self):
        for seed in (1, 2, 3):
            print(f"controller reference: 600 random accesses, seed {seed}, agree with the RTL")
            self.compare(f"seed {seed}", random_steps(seed, 600))

    def test_replay_catches_a_difference(self):
        print("controller reference: a changed reference decision is reported")
        steps = stimulus.pattern_steps()
        wanted = reference(steps)
        wanted[13] = ("1 1 1 1 0 0",) + wanted[13][1:]
        self.assertNotEqual(wanted, replay(steps))

    def test_pattern_tells_a_kept_hold(self):
        print("controller reference: HOLD kept through a rewrite differs from the RTL in the pattern's rewrite cycles")
        steps = stimulus.pattern_steps()
        found = rewrites(steps)
        self.assertTrue(found, "the pattern rewrites no parked word")
        self.assertEqual(differences(never_dropping_hold(steps), replay(steps)), found)

    def test_pattern_catches_an_rtl_that_keeps_hold(self):
        print("controller reference: an RTL copy that keeps HOLD through a rewrite fails the pattern")
        source = (ROOT / "rtl" / "noaburst_ctrl.sv").read_text()
        self.assertEqual(source.count(HOLD_DROP), 1, "the RTL's HOLD line has changed, so the planted bug cannot be applied")
        folder = Path(tempfile.mkdtemp(prefix="noaburst_"))
        planted = folder / "noaburst_ctrl_hold_kept.sv"
        planted.write_text(HOLD_KEPT_BUG + source.replace(HOLD_DROP, HOLD_KEPT))
        steps = stimulus.pattern_steps()
        self.assertEqual(differences(reference(steps), replay(steps, planted)), rewrites(steps))


if __name__ == "__main__":
    unittest.main()
