# Average power over the limit

The power bench draws 512 uW at tt (schematic, whole `signoff run signoff/noaburst.toml`), about twice the specification's 250 uW, on alternating random reads and writes at 100 MHz. That is 5.1 pJ a cycle.

## Where the energy goes

A copy of the power bench with one supply source for each block (not committed, run at tt before device bypass was switched on) gave the split below, averaged over the same eight cycles. Between switching events every block draws under 1 uA, so the whole figure is switching energy.

| Block | pJ a cycle |
| --- | --- |
| I/O slices (bitline restore, keepers, mux, sense amplifiers, write drivers) | 1.72 |
| timing block gates and the control lines they drive | 1.55 |
| decision latches and their clock buffer | 0.53 |
| delay chain | 0.52 |
| precharge driver (PCB) | 0.35 |
| row decoder and word line | 0.33 |
| output and READY drivers | 0.05 |
| clock buffer | 0.05 |
| array | 0.02 |
| total | 5.11 |

## Cause

The cell's read current (about 150 uA at tt) takes a 21 fF bitline to ground in about 0.3 ns, so every word-line pulse swings one line of all sixteen pairs fully, which costs about 1.1 pJ before the precharge gates are counted. The plan assumed a partial swing. The timing block also charges about 0.5 pF of gate and wire load in every access (keeper enables, column selects, SAE, data-line equalise, write enable, word-line enable), and its nineteen latches take the clock every cycle.

## Status

Not fixed. The row stays on the pending list with its figure. Reaching 2.5 pJ a cycle needs both a smaller bitline swing (a weaker read current with a shorter word-line pulse on reads) and less control switching per access, which changes the bitcell, the delay chain and the timing block together.
