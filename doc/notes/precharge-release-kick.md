# Bitlines kicked above VDD at the precharge release

As PCB rose at the end of the precharge window, every bitline rose 80 to 120 mV above VDD at tt (schematic access run), against the 100 mV that the pulse-ordering rules allow.

## Cause

The channel charge and overlap of the two 1.5/0.25 pull-ups and the 1.0/0.25 equaliser of each column went onto about 19 fF of bitline as they turned off.

## Fix

The pull-ups are 1.0/0.25 and the equaliser 0.42/0.25, which also lightens PCB by about a third. A fully discharged line now takes 1.0 ns to come within 10 mV of VDD at ss (read_precharge block run) against 0.74 ns before. The pattern at ss, which reads right after writes, still reads every word, so the written pairs are equal enough when the word line opens.
