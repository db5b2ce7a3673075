# Data-line capacitance

The plan capped the data-line capacitance at 0.15 of a bitline, so that a held read shares little charge with a held low bitline. The drawn read path has 10.3 fF on each data line against 18.8 fF on a bitline at tt, a ratio of 0.55: 2.3 fF of wire, about 2.2 fF of sense-amplifier input, 1.9 fF of write-driver junction and 3.9 fF of mux and equaliser. The wire alone is 0.12 of a bitline.

## Cause

The cap was set for a bitline that keeps only about 300 mV of differential when the word line closes. The bitcell reads at 150 uA at tt (97 uA at ss), so the low bitline is discharged by more than 1.2 V before WLOFF at every corner, and the held differential is far above the budget's 300 mV.

## Fix

None in the circuit. A held read still sees about 1.2 V at tt after charge sharing (the hold bench prints the figure at every corner). Each repeat read of one word loses about 35% of what is left, which the hold bench's words 0, 1, 1, 1 sequence measures.
