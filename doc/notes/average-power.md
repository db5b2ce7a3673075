# Average power over the limit

The power bench alternates random reads and writes at 100 MHz, each to another row than the access before and with every DIN and DOUT bit toggling, so no held read or DOUT hit lowers the figure. The specification allows 250 uW, 2.5 pJ a cycle. Three attempts have been made, each measured on the schematic at tt.

| Attempt | Change | Power bench | Energy a cycle |
| --- | --- | --- | --- |
| 1 | first circuit | 512 uW, `.ci/run` of the first circuit | 5.11 pJ |
| 2 | timing block reworked: clock buffers down-sized, write-data flops on a clock gate, NAND-based select logic, DOUT drivers buf_2, read word line closed at the SAE tap | 525 uW, `signoff sim signoff/noaburst.toml power --corner tt` | 4.97 pJ in a split taken on an earlier state of the same rework (OR and NOR select logic), with an uncommitted copy of the power bench that had one supply a block |
| 3 | partial-swing reads: bitcell weakened (access 0.42/1.5, pull-up 0.42/1.0), delay chain on long-NMOS stages with the write end gated off for plain reads, precharge 1.0/0.25 with a 0.42/0.25 equaliser, mux read pass 0.84/0.25, sense-amplifier reset on a limited rail | 454 uW, same command | 4.58 pJ, `signoff sim bench/block/power.toml power_split --corner tt` |

## Where the energy goes

The split of the third attempt, from the per-block power bench (bench/block/power_split.sp), over the power bench's eight measured cycles, in pJ a cycle:

| Block | Attempt 1 | Attempt 2 | Attempt 3 |
| --- | --- | --- | --- |
| I/O slices (bitline restore, keepers, mux, sense amplifiers, write drivers) | 1.72 | 1.71 | 1.36 |
| line drivers of the timing block (PCB, SEL, SAE, WDE, DLEQB, KEEPB, HOLD, WLEN) | 1.90 | 1.12 | 0.99 |
| timing block gates | included above | 0.63 | 0.66 |
| decision and data latches and their clock buffer | 0.53 | 0.56 | 0.57 |
| row decoder and word line | 0.33 | 0.33 | 0.51 |
| delay chain | 0.52 | 0.54 | 0.38 |
| output drivers, clock buffer and array | 0.12 | 0.09 | 0.11 |
| total | 5.11 | 4.97 | 4.58 |

Attempt 1's split was taken before device bypass was switched on and lumps the line drivers with the gates.

## Cause

Partial swing cut the read's bitline energy, but three costs remain. A write still swings the twelve half-selected pairs fully, because its word line stays on for the slowest write plus half again, about 0.4 pJ a cycle on this bench. The long access device of the weakened cell loads each word line with about 170 fF of gate, which raised the decoder's share from 0.33 to 0.51 pJ. And the control lines, latches and gates of the timing block still take about 2.2 pJ, most of it on lines that every access switches (PCB across sixteen columns, SEL, SAE, DLEQB, WLEN and the latch clock).

## Status

Not met after three attempts. The row stays on the pending list with 454 uW. A fourth attempt would change the bitcell and the control together: keep the short access device and end the read word line from a replica column instead, which gives back the decoder's 0.2 pJ; end the write pulse from a replica cell that has flipped rather than from a fixed delay, so the half-selected pairs stop early; split SEL into a read line and a write line so that reads do not switch the NMOS pass gates; and clock the decision latches only in cycles with EN high.
