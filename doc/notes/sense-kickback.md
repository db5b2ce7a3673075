# Sense-amplifier kickback on a held bitline

In a held read, SEL and SAE switch together, so the StrongARM latch's kickback reaches the selected bitline through the still-open mux. The held low line dips 66 to 99 mV across the corners, and the keeper restores it within about 3 ns.

## Cause

Both edges come about three gates after the held-read delay tap, so SEL falls up to 0.45 ns after SAE rises.

## Fix

Dropping SEL 36 ps before SAE cut the dip to 18 mV in a column run. The timing block now passes both sense-enable paths (the random read's tap and the held read's delay) through two more buffers, so SEL falls before SAE rises. The dip itself has not been measured again on the whole macro; the pattern at tt ran with this change and had no bit errors.
