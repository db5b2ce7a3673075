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

## Not run yet

The wire-load crossings (every estimated wire capacitor 30% up at ss and 30% down at ff) are not run yet. A single parameter cannot set them through `signoff sim --at` while the netlists in spice/ give it a default, because signoff writes the `--at` parameters ahead of the deck and a later `.param` in the deck overrides them. The block benches also carry their own wire capacitors, so a parameter in spice/ would reach only the whole-macro benches.
