# Keeper NMOS pair

The keeper first held a parked low bitline with a literal cross-coupled NMOS pair whose common source went to ground through one enable device gated by HOLD. Column runs at tt showed three faults:

- The common source node (about 8 fF) floated while HOLD was low, charged from the bitlines during precharge, and slowed the next write.
- The pair's gates loaded both bitlines, and their coupling pulled a held high line about 250 mV down during a read.
- A HOLD edge bumped the parked low line by about 60 mV.

## Fix

Each line now has its own 4/0.15 pull-down, switched on by a NAND of HOLD and the other line followed by an inverter. The function is the same (a line is held low while HOLD is high and the other line is high), but no node floats and the bitlines see only small gates. In the column bench at ff the landing peak fell from 42.5 to 34 mV and the ss write from 500 to 338 ps. HOLD must still be high only while the column is parked at full rail, because both pull-downs would discharge a precharged pair.
