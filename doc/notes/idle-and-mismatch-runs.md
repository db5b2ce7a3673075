# Stopped clock, long idle and column mismatch

These benches run outside CI as make targets. Their stimulus is typed out by tests/cases/idle_stimulus.py, which takes each read's data and READY from the controller reference in tests/cases/stimulus.py, and bench/idle_check.py judges the waveforms. A read counts as a bit error when DOUT is wrong before the next edge, when SAE does not fire exactly once in its high phase, or when the data-line differential at the SAE rise is under 40 mV or of the wrong sign.

| Bench | Sequence | Cell contents |
| --- | --- | --- |
| stopped_clock | three words of row 6 parked with LAST low, CLK stopped for 1 us, an idle cycle that lands them, then random reads of all four words with BURST_EN low | the other rows hold the opposite of each parked word, and the opposite of row 6 in word 3, whose pairs float through the stop |
| long_idle | a random read opens row 9, 100 idle cycles at 100 MHz with BURST_EN high, a read and a write of row 9 that must both precharge, then random reads of three words | the other rows hold the opposite of row 9 |
| burst_stop | a four-word burst read of row 4, one cycle with BURST_EN low, CLK stopped for 100 us, then two reads of row 4, the first of which must precharge | the other rows hold the opposite of row 4 |
| column_mismatch | read 1, write 0 and read 0 on word 0 of row 5 through the timing block, decoder, array and slices, with mismatch in every device | column neighbours hold 0, the rest of row 5 holds 9, 3 and C |

## Results

Each run is one `signoff sim` of bench/extra/idle.toml or bench/extra/column.toml on the schematic netlists as they stood at the time of the run, with the committed trim code.

| Run | Bit errors | Words | Smallest differential at SAE (mV) | Other |
| --- | --- | --- | --- | --- |
| stopped_clock ff | 0 | 4 | 515.8 | highest parked low line 54.6 mV |
| stopped_clock fs | 0 | 4 | 155.6 | highest parked low line 54.1 mV |
| long_idle ff | 0 | 5 | 60.7 | no precharge missing |
| long_idle ff, rerun after the sense-amplifier and mux changes | 0 | 5 | 240.4 | no precharge missing |
| long_idle fs | 0 | 5 | 203.5 | no precharge missing |
| burst_stop ff | 0 | 6 | 160.7 | first read after the stop precharged |
| stopped_clock ff, rerun on the committed circuit | 0 | 4 | 372.5 | highest parked low line 39.5 mV |
| stopped_clock fs, rerun on the committed circuit | 0 | 4 | 312.4 | highest parked low line 129.9 mV |
| burst_stop ff, rerun on the committed circuit | 0 | 6 | 301.8 | first read after the stop precharged |
| column_mismatch sf, samples 1 and 2 | 0 | 2 | 252.7, 292.9 | slowest write 342.5 ps, no cell with wrong data |

The highest parked low line is on the word parked last and comes during the landing pulse. It was 54 mV in the first runs and 129.9 mV at fs in the rerun on the committed circuit. The cause of the rise was not traced. That meets the specification's 150 mV for held low bitlines with little margin, and it is well above the plan's 50 mV budget.

In long_idle at ff the smallest differentials came from the two random reads with BURST_EN low that follow a random read of the same row (cycles 106 and 107, 63.1 and 60.7 mV), against 170 to 290 mV on the other reads of the run. Both read correctly, but they were below the 150 mV that a random read should keep at SAE. Those runs came before the mux's read pass was widened and the sense amplifier's reset was slowed. A rerun at ff on the later circuit gave 240.4 mV as its smallest differential. long_idle at fs and the mismatch samples were not rerun.

The 50 samples at sf and fs of `make column-mismatch` are not run yet. Mismatch is switched on for every device of the deck, not only the bitcells, because the kit's mismatch switch is global.
