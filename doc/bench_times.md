# Bench times

Each bench was run once at tt and once at ff with `signoff sim signoff/noaburst.toml BENCH --corner C`, two runs side by side on an eight-core machine, one ngspice thread a run. The times are the wall seconds of each command, which include signoff's set-up of a few seconds, so they equal the core-seconds of the run. They come from the schematic netlists with the configuration's options (KLU, device bypass).

| Bench | Length | tt (s) | ff (s) | Runs in CI | Budget a run (s) |
| --- | --- | --- | --- | --- | --- |
| pattern | 40 cycles | 306 | 279 | 5 | 300 |
| pattern_150mhz | 40 cycles | 269 | 243 | 1 | 300 |
| access | 13 cycles | 97 | 100 | 5 | 120 |
| hold | 12 cycles | 93 | 96 | 5 | 60 |
| burst_write | 9 cycles | 93 | 80 | 5 | 120 |
| energy | 21 cycles | 170 | 170 | 1 | 240 |
| power | 11 cycles | 92 | 92 | 1 | 240 |
| leakage | 200 ns | 16 | 17 | 1 | 60 |
| offset | 50 samples | 19 | 18 | 5 | 150 |

Together the sign-off's runs take about 3600 core-seconds. A whole `signoff run`, which starts its runs side by side, took 13 minutes on eight cores.

## Over budget

- pattern at tt runs 306 s against 300 s. A whole-macro run costs about 7 s a cycle, set by the number of device evaluations (about 3400 devices, 1536 of them bitcells). At 44 cycles and without device bypass it took 416 s. It was cut to 40 cycles by presetting the complement row at power-up instead of writing it, which keeps 24 checked reads, and device bypass was switched on. Every remaining cycle is a read, a write that a later read checks, or one of the required cases (reset, the two READY stalls, the idle landing), so a shorter pattern would check fewer than 24 words or drop a case.
- hold runs 93 s against 60 s, because it simulates the whole macro where the plan foresaw one slice with 64 cells. It is to be cut down to a slice bench before another whole-macro bench is added.

## Peak memory

Each bench of the sign-off configuration was run once at tt with `/usr/bin/time -v signoff sim signoff/noaburst.toml BENCH --corner tt`, at most two of them at once, on the schematic netlists. The figure is the largest resident set of any process of the run, which is the ngspice run. The benches outside CI were measured the same way at the corners shown. Other simulations shared the machine during these runs, so their wall times are not given here.

| Bench | Corner | Peak memory (GB) |
| --- | --- | --- |
| pattern | tt | 2.64 |
| pattern_150mhz | tt | 2.65 |
| access | tt | 2.64 |
| hold | tt | 2.64 |
| burst_write | tt | 2.64 |
| energy | tt | 2.65 |
| power | tt | 2.64 |
| leakage | tt | 1.93 |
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
