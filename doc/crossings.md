# Crossings

The sign-off corners pair slow transistors with low supply and cold, and fast transistors with high supply and heat. The specification's ranges also allow the other pairings, so each block's shortest bench is run once at these crossings:

| Crossing | Process | Supply (V) | Temperature (C) |
| --- | --- | --- | --- |
| slow and cold, low supply | ss, sf | 1.62 | -40 |
| slow and cold, high supply | ss, sf | 1.98 | -40 |
| fast and hot, low supply | ff, fs | 1.62 | 125 |

You run them with `make crossings`, which calls `signoff sim` on each bench with the corner's process and temperature and sets the supply with `--at vdd=...`. The results go to build/crossings/BENCH/cold and build/crossings/BENCH/hot. The runs are outside CI, and none of these benches carries a row of the specification, so each result below is the bench's main figures, read against the same bench at tt.

## Benches

| Block | Bench | Main figures | tt |
| --- | --- | --- | --- |
| control | control_decoder | word lines raised for rows 5, 10 and 0 (lines_row5, lines_row10, lines_row0, each must be 1), word lines raised while idle (lines_idle, must be 0), word-line rise and width | 1, 1, 1, 0; 0.164 ns rise, 1.365 ns wide |
| devices | device_leakage | off current of a held PMOS at L 0.25 um (p_held_l025_na) and of a fully off one (p_full_l025_na) | 0.0003 nA, 0.0018 nA |
| read | read_precharge | time to restore a read pair (restore_ns), pair error after precharge (pair_error_mv) | 0.700 ns, 0.03 mV |
| write | write_driver | idle driver leakage (driver_idle_na) | 0.026 nA |

## Results

Every run below is one `make crossings` run on the schematic netlists of the present cells, named by signoff's run label.

| Run | Result |
| --- | --- |
| control_decoder ss vdd=1.62 | rows 5, 10, 0 selected, none while idle; 0.299 ns rise, 1.315 ns wide |
| control_decoder ss vdd=1.98 | rows 5, 10, 0 selected, none while idle; 0.186 ns rise, 1.333 ns wide |
| control_decoder sf vdd=1.62 | rows 5, 10, 0 selected, none while idle; 0.234 ns rise, 1.335 ns wide |
| control_decoder sf vdd=1.98 | rows 5, 10, 0 selected, none while idle; 0.140 ns rise, 1.361 ns wide |
| control_decoder ff vdd=1.62 | rows 5, 10, 0 selected, none while idle; 0.173 ns rise, 1.368 ns wide |
| control_decoder fs vdd=1.62 | rows 5, 10, 0 selected, none while idle; 0.195 ns rise, 1.383 ns wide |
| device_leakage ss vdd=1.62 | held PMOS 0.0003 nA, off PMOS 0.0016 nA |
| device_leakage ss vdd=1.98 | held PMOS 0.0003 nA, off PMOS 0.0020 nA |
| device_leakage sf vdd=1.62 | held PMOS 0.0003 nA, off PMOS 0.0016 nA |
| device_leakage sf vdd=1.98 | held PMOS 0.0003 nA, off PMOS 0.0020 nA |
| device_leakage ff vdd=1.62 | held PMOS 0.025 nA, off PMOS 0.043 nA |
| device_leakage fs vdd=1.62 | held PMOS 0.044 nA, off PMOS 0.079 nA |
| read_precharge ss vdd=1.62 | restored in 0.998 ns, pair error 0.02 mV |
| read_precharge ss vdd=1.98 | restored in 0.666 ns, pair error 0.39 mV |
| read_precharge sf vdd=1.62 | restored in 0.952 ns, pair error 0.02 mV |
| read_precharge sf vdd=1.98 | restored in 0.616 ns, pair error 0.01 mV |
| read_precharge ff vdd=1.62 | restored in 0.700 ns, pair error 0.02 mV |
| read_precharge fs vdd=1.62 | restored in 0.777 ns, pair error 0.13 mV |
| write_driver ss vdd=1.62 | idle leakage 0.012 nA |
| write_driver ss vdd=1.98 | idle leakage 0.020 nA |
| write_driver sf vdd=1.62 | idle leakage 0.013 nA |
| write_driver sf vdd=1.98 | idle leakage 0.020 nA |
| write_driver ff vdd=1.62 | idle leakage 28.3 nA |
| write_driver fs vdd=1.62 | idle leakage 22.4 nA |

No block stopped working at a crossing. The slowest precharge restore, 0.998 ns at ss, 1.62 V, -40 C, is the same crossing as the ss corner itself, so the crossings add no new worst case for the read path. The write driver's idle leakage rises from 0.026 nA at tt to 28.3 nA at ff, 1.62 V, 125 C, which is the periphery's leakage and not part of the array standby figure.

## Bitcell and delay chain

The bitcell and the delay chain set the partial swing, so their block benches were run at the corners and the crossings too, on the present cells. write_cell reads one cell into a bitline held at VDD and writes it through a bitline pulled to ground. read_delaychain gives the SAE tap for every trim code and WLOFF, from START.

| Run | Read current (uA) | Read disturb (mV) | Write (ps) |
| --- | --- | --- | --- |
| write_cell tt | 31.8 | 79 | 454 |
| write_cell ss | 25.9 | 70 | 466 |
| write_cell ff | 35.0 | 91 | 512 |
| write_cell sf | 33.5 | 71 | 384 |
| write_cell fs | 27.8 | 89 | 651 |
| write_cell ss vdd=1.98 | 43.7 | 97 | 371 |
| write_cell sf vdd=1.98 | 55.3 | 103 | 302 |
| write_cell ff vdd=1.62 | 22.2 | 66 | 592 |
| write_cell fs vdd=1.62 | 17.3 | 66 | 782 |

| Run | SAE, code 2 (ns) | WLOFF (ns) |
| --- | --- | --- |
| read_delaychain tt | 0.574 | 1.678 |
| read_delaychain ss | 0.819 | 2.402 |
| read_delaychain ff | 0.469 | 1.363 |
| read_delaychain sf | 0.701 | 2.004 |
| read_delaychain fs | 0.554 | 1.640 |
| read_delaychain ss vdd=1.98 | 0.543 | 1.587 |
| read_delaychain sf vdd=1.98 | 0.467 | 1.345 |
| read_delaychain ff vdd=1.62 | 0.611 | 1.775 |
| read_delaychain fs vdd=1.62 | 0.744 | 2.206 |

No cell flipped on a read, and every write completed. The slowest write is 0.78 ns at fs, 1.62 V, 125 C. There WLOFF comes 2.2 ns after START and the word line rises about 0.35 ns after START, so a write pulse lasts about twice the slowest write. The read current spans 17 to 55 uA over the crossings, and the chain moves with it: where the cell is weakest (fs at 1.62 V) the code-2 tap is 1.3 times later than at tt, and where it is strongest (sf at 1.98 V) 0.8 times earlier. A random read's differential at SAE (current times the time to the tap) therefore stays within about 0.7 to 1.3 times the tt value, which is 304 mV in the tt pattern. This is an estimate from the block runs; the whole-macro pattern was run at the five corners only.

The leakage figure of write_cell is -3.2 nA at ff and 2.6 nA at fs, at 1.98 V and 125 C. The cell's idle current there is below what the bench's integration resolves, so the sign is noise and the figure is not used.

## Not run yet

The wire-load crossings (every estimated wire capacitor 30% up at ss and 30% down at ff) are not run. A single parameter cannot set them through `signoff sim --at` while the netlists in spice/ give it a default, because signoff writes the `--at` parameters ahead of the deck and a later `.param` in the deck overrides them. The block benches also carry their own wire capacitors, so a parameter in spice/ would reach only the whole-macro benches.

The column read and write with bitcell mismatch (`make column-mismatch`) ran two samples at sf, not the 50 at sf and fs that it is set up for, because each sample takes about 290 s (doc/notes, Idle and mismatch runs).
