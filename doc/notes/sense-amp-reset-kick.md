# Data lines kicked above VDD by the sense amplifier's reset

The pattern's data lines reached 2.00 to 2.12 V on a 1.80 V supply at tt, about 1.4 ns after CLK fell following a read (schematic pattern and access runs at tt).

## Cause

The kick came as SAE fell. The input pair's source (the tail node) sits near ground while SAE is high. When SAE falls, the reset devices pull the pair's drains to VDD and the pair charges its source to about DL less a threshold within 0.1 ns. The gate-source capacitance of each 2.4/0.42 input device (about 6 fF) against about 10 fF of data line lifted DL and DLB by 0.2 to 0.3 V, faster than the 0.42 um data-line pull-ups could hold them.

## Fix

The four reset devices of each amplifier draw from a shared rail (RSTV) behind one always-on 0.42/1.0 PMOS, so the source rises over about 1 ns and the equaliser, already on, holds the lines. The reset still completes well inside the low phase. The highest data line or bitline of the pattern at tt fell to 90 mV above VDD. Widening the equaliser was rejected, because its channel charge lifts both lines as DLEQB releases them.
