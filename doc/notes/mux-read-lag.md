# Data lines lagged the selected bitline

With the weakened cell and a word line that closes at the SAE tap, a random read at tt gave about 150 mV on the data lines at SAE while the unselected pairs had swung 550 mV (schematic access run at tt, trim code 2). The selected pair, on its bitline and data line together, should have had about 0.35 V.

## Cause

The read goes through the mux's PMOS, because the NMOS is off with both sides near VDD. At 0.42/0.25 it has about 15 kOhm, so the data lines followed the bitline with about 0.15 ns of lag, and SEL closed together with the word line, before the charge had been shared.

## Fix

The read pass devices are 0.84/0.25, and a random read's SEL stays open about 0.15 ns past the word line's close (a clkdlybuf4s15 on the SAE tap). The pattern's smallest random-read differential at SAE then rose to about 300 mV at tt.
