# Bench times

The times below are wall seconds of each run in one `.ci/run` on a clean clone, on an eight-core machine with six ngspice runs side by side (other work held about 6 GB of the memory, so `make signoff` chose -j 6), one ngspice thread a run, read from the run folders (the run log's last write less the deck's). Six runs share the memory bandwidth, so a run alone is faster, by about a third for the pattern. They come from the schematic netlists with the configuration's options (KLU, device bypass).

| Bench | Length | tt (s) | ss (s) | ff (s) | sf (s) | fs (s) | Runs in CI | Budget a run (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pattern | 57 cycles | 522 | 614 | 542 | 660 | 525 | 5 | 450 |
| pattern_150mhz | 57 cycles | 379 | | | | | 1 | 450 |
| access | 13 cycles | 168 | 186 | 141 | 189 | 116 | 5 | 120 |
| hold | 12 cycles | 70 | 81 | 79 | 135 | 74 | 5 | 60 |
| burst_write | 9 cycles | 96 | 181 | 91 | 147 | 124 | 5 | 120 |
| energy | 21 cycles | 185 | | | | | 1 | 240 |
| power | 13 cycles | 146 | | | | | 1 | 240 |
| leakage | 200 ns | | | 23 | | | 1 | 60 |
| model (command: delay chain, parameter run, access run, Icarus) | 9 cycles and 13 cycles | 232 | 281 | 231 | 323 | 233 | 5 | |
| trim (command: codes 0 and 1) | 7 cycles a code | 162 | | | | | 1 | |
| flow (command: OpenROAD flow and analysis) | | 129 | | | | | 1 | |
| controller and controller_reset (Icarus) | 3358 cycles | 1 | | | | | 1 each | |
| slice_hold (signoff/slice.toml) | 7 cycles, one slice of 64 cells and three load slices | 39 | 38 | 36 | 50 | 48 | 5 | 60 |

The noaburst sign-off's spec group took 1374 s and its four planted faults 603 s (the hold bench at five corners for each keeper fault, the access bench at five corners for the delay-chain fault, the controller bench for the logic fault). The slice's sign-off took 65 s for slice_hold and a few seconds each for DRC, LVS, extraction and its planted layout fault, and the whole `.ci/run` 2066 s, over the 30 minutes that CI aims at. The model bench adds five whole-macro parameter runs and five access runs, and the access fault five more access runs, which account for most of the growth from 1533 s.

## Over budget

- pattern runs 522 to 660 s beside five other runs, against 450 s. It grew from 40 to 57 cycles to reach every line of the operations table, READY checking and the DOUT-hit cases, at about 7 s a cycle alone (about 3400 devices, 1536 of them bitcells).
- access and hold run longer than their budgets under this load. hold simulates the whole macro where the plan foresaw one slice with 64 cells. slice_hold now runs that slice, extracted, in under a minute, but burst_hold is a row of the macro, so hold stays in the macro's sign-off.

- The model bench runs three simulations in turn at each corner, 230 to 320 s in all. Its access run repeats the access bench's deck, because the model must be compared with a transistor read of its own corner in the same run.

## Peak memory

Each bench of the sign-off configuration was run once at tt with `/usr/bin/time -v signoff sim signoff/noaburst.toml BENCH --corner tt`, at most two of them at once, on the schematic netlists. The figure is the largest resident set of any process of the run, which is the ngspice run. The benches outside CI were measured the same way at the corners shown. Other simulations shared the machine during these runs, so their wall times are not given here.

| Bench | Corner | Peak memory (GB) |
| --- | --- | --- |
| pattern | 57 cycles | 522 | 614 | 542 | 660 | 525 | 5 | 450 |
| pattern_150mhz | 57 cycles | 379 | | | | | 1 | 450 |
| access | 13 cycles | 168 | 186 | 141 | 189 | 116 | 5 | 120 |
| hold | 12 cycles | 70 | 81 | 79 | 135 | 74 | 5 | 60 |
| burst_write | 9 cycles | 96 | 181 | 91 | 147 | 124 | 5 | 120 |
| energy | 21 cycles | 185 | | | | | 1 | 240 |
| power | 13 cycles | 146 | | | | | 1 | 240 |
| leakage | 200 ns | | | 23 | | | 1 | 60 |
| offset | tt | 0.11 |
| stopped_clock (bench/extra/idle.toml) | ff, fs | 2.66, 2.64 |
| long_idle (bench/extra/idle.toml) | ff, fs | 2.64, 2.64 |
| burst_stop (bench/extra/idle.toml) | ff | 2.64 |

Every whole-macro run holds about 2.65 GB, and most of it is the kit's device models, so `make signoff` books 3 GB of MemAvailable for each run when it chooses signoff's -j. It prints the choice before the first configuration starts.

## Runs outside CI

These are make targets, each run once on the schematic with one ngspice thread. Their wall times were measured with other simulations on the machine, so they are upper bounds.

| Bench | Target | Length | Corner | Wall time (s) |
| --- | --- | --- | --- | --- |
| stopped_clock | make stopped-clock | 11 cycles and a 1 us stop | ff, fs | 115, 93 |
| burst_stop | make stopped-clock | 10 cycles and a 100 us stop | ff | 87 |
| long_idle | make long-idle | 109 cycles | ff, fs | 325, 331 |
| column_mismatch | make column-mismatch | 3 cycles a sample | sf, 2 samples | 578 |

At about 290 s a sample, the 50 samples at each of sf and fs take about 4 hours with two runs at once. The stopped-clock benches fit the 120 s that a CI run of this kind may take, but they stay outside CI while pattern and hold run over their budgets.
