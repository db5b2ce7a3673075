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
