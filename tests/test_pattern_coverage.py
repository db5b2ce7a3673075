"""Pattern coverage of the operations table."""

import unittest

from ideal import stimulus

MAX_CYCLES = 60
MIN_WORDS = 24

# lines of the operations table, in its order
TABLE = [
    "read of the word on DOUT",
    "access to another row, or with BURST_EN low, while words are parked",
    "read of a parked word at park age 3",
    "read of a parked word, park age under 3",
    "read of an unparked word of the parked row",
    "read of the open row, nothing parked, column held, read age 3 or less",
    "any other read",
    "write, LAST low, nothing parked",
    "write to the parked row, LAST low, park age under 3",
    "write to the parked row, LAST high or park age 3",
    "write, nothing parked, LAST high or BURST_EN low",
    "idle, words parked",
    "idle, nothing parked",
]


def table_line(state, step):
    """The first line of the operations table that matches the access, from the state before it."""
    kind, burst = step["kind"], step.get("burst", True)
    if kind in ("reset", "idle"):
        return "idle, words parked" if state.parked and kind == "idle" else "idle, nothing parked"
    row, word = step["row"], step["word"]
    if kind == "read" and burst and state.dout == (row, word):
        return TABLE[0]
    if state.parked and (not burst or row != state.open_row):
        return TABLE[1]
    if kind == "read":
        if word in state.parked:
            return TABLE[2] if state.park_age == 3 else TABLE[3]
        if state.parked:
            return TABLE[4]
        if burst and row == state.open_row and word in state.held and state.read_age <= 3:
            return TABLE[5]
        return TABLE[6]
    if state.parked:
        return TABLE[9] if step["last"] or state.park_age == 3 else TABLE[8]
    return TABLE[10] if step["last"] or not burst else TABLE[7]


def walk(steps):
    """Each cycle's state before the access, its table line and its decision."""
    controller, cycles = stimulus.Controller(), []
    for step in steps:
        state = {"open_row": controller.open_row, "held": set(controller.held), "parked": set(controller.parked),
                 "read_age": controller.read_age, "park_age": controller.park_age, "dout": controller.dout}
        line = table_line(controller, step)
        decision = controller.decide(step)
        controller.take(step, decision)
        cycles.append(dict(state, line=line, decision=decision, step=step))
    return cycles


def served(cycle):
    return cycle["step"]["kind"] == "read" and cycle["decision"]["ready"]


class PatternCoverageTest(unittest.TestCase):
    cycles = walk(stimulus.pattern_steps())

    def find(self, what, test):
        found = [number for number, cycle in enumerate(self.cycles) if test(number, cycle)]
        print(f"pattern coverage: {what}: cycles {found}")
        self.assertTrue(found, f"the pattern has no {what}")
        return found

    def test_size(self):
        print("pattern coverage: at most 60 cycles and at least 24 checked words")
        self.assertLessEqual(len(self.cycles), MAX_CYCLES)
        self.assertGreaterEqual(sum(served(cycle) for cycle in self.cycles), MIN_WORDS)

    def test_every_table_line(self):
        for line in TABLE:
            self.find(line, lambda number, cycle: cycle["line"] == line)

    def test_landing_read(self):
        found = self.find("landing read of an unparked column, one pulse and no precharge", lambda number, cycle: (
            cycle["line"] == TABLE[4] and cycle["decision"]["wl"] and not cycle["decision"]["pre"]
            and cycle["decision"]["ready"] and cycle["step"]["word"] not in cycle["parked"]))
        self.assertTrue(all(self.cycles[number]["decision"]["rd"] for number in found))

    def test_ready_low_read_at_park_age_3(self):
        self.find("READY-low read of a parked word at park age 3", lambda number, cycle: (
            cycle["line"] == TABLE[2] and not cycle["decision"]["ready"] and cycle["decision"]["wl"]))

    def test_rewrite_of_a_parked_word(self):
        self.find("rewrite of a parked word", lambda number, cycle: (
            cycle["step"]["kind"] == "write" and cycle["step"]["word"] in cycle["parked"] and cycle["decision"]["ready"]))

    def test_last_high_before_park_age_3(self):
        self.find("LAST-high commit before park age 3", lambda number, cycle: (
            cycle["line"] == TABLE[9] and cycle["step"]["last"] and cycle["park_age"] < 3))

    def test_dout_hit_with_landing(self):
        self.find("DOUT hit whose landing falls due in its cycle", lambda number, cycle: (
            cycle["line"] == TABLE[0] and cycle["parked"] and cycle["park_age"] == 3 and cycle["decision"]["wl"]))

    def test_unparked_words_of_landed_rows_read_back(self):
        landings = [number for number, cycle in enumerate(self.cycles) if cycle["parked"] and cycle["decision"]["wl"]]
        for landing in landings:
            row, parked = self.cycles[landing]["open_row"], self.cycles[landing]["parked"]
            self.find(f"read-back of an unparked word of row {row} after its landing in cycle {landing}", lambda number, cycle: (
                number > landing and served(cycle) and cycle["step"]["row"] == row and cycle["step"]["word"] not in parked))

    def test_read_after_a_dout_hit(self):
        self.find("sensed read straight after a DOUT hit", lambda number, cycle: (
            number > 0 and self.cycles[number - 1]["decision"]["hit"] and served(cycle) and not cycle["decision"]["hit"]))

    def test_one_held_read_and_two_hits(self):
        def sequence(number, cycle):
            if number < 2 or number + 2 >= len(self.cycles):
                return False
            first, second, third, after = (self.cycles[number + offset] for offset in (-1, 0, 1, 2))
            same = first["step"].get("row") == second["step"].get("row") == third["step"].get("row")
            return (same and first["decision"]["hrd"] and second["decision"]["hit"] and third["decision"]["hit"]
                    and first["step"]["word"] == second["step"]["word"] == third["step"]["word"] and served(after)
                    and after["step"]["row"] == first["step"]["row"] and after["step"]["word"] != first["step"]["word"])
        self.find("held read, two DOUT hits and a read of another word of the row", sequence)

    def test_second_read_of_a_sensed_column(self):
        self.find("read of a sensed column of the open row inside the read age, which pulses", lambda number, cycle: (
            cycle["line"] == TABLE[6] and cycle["step"]["burst"] and cycle["step"]["row"] == cycle["open_row"]
            and cycle["read_age"] <= 3 and cycle["step"]["word"] not in cycle["held"] and cycle["decision"]["pre"]))


if __name__ == "__main__":
    unittest.main()
