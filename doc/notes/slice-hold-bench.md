# slice_hold started from a false state and missed the other slices' load

The first slice_hold gave -67 mV at sf and 389 to 455 mV at the other corners (`signoff run` of the slice's first configuration, before it joined signoff/). Once that was mended it gave 187 to 226 mV at every corner while the same held read in the whole macro failed.

## Cause

The bench began at its operating point, where precharge is off and the keepers hold one line of every pair high while the cells pull the other down: each BLB started at 0.28 V, and the first PCB window at sf brought it only to 1.35 V, so the first random read started from a pair already apart. A macro in use starts each read from the precharge of the access before.

The bench then drove one slice only, with 6 fF for the control wires across four slices. In the macro, PCB, DLEQB, SEL, SAE, KEEPB and HOLD each reach four slices, and the drawn slice puts 5 to 11 fF of wire on each of them inside every slice, so the bench's held select opened wider and faster than the macro's.

## Fix

The bench sets the bitlines to VDD at time zero (the precharge left by an earlier access; the long idle belongs to the long-idle and stopped-clock benches), and it carries three more extracted slices on the shared control lines, with their bitlines on VDD. It then failed at three corners (8.6 to 166 mV), which led to the held-select fix in Held select never opened, and now gives 188 to 220 mV (`signoff run signoff/slice.toml`).
