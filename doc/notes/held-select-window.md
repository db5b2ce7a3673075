# Held select never opened

After the NAND-based select logic went in, the hold bench measured nothing at tt and the pattern read every held word wrong: no SEL pulse rose in a held read, while SAE still fired (schematic, `signoff sim signoff/noaburst.toml hold --corner tt`).

## Cause

The held select opens when the far end of DLEQB is high and closes when the held delay ends. The held delay (clkdlybuf4s15 and clkdlybuf4s25) started at the end of the precharge window and ended 0.31 ns later, while the far end of DLEQB rose 0.29 ns after the same edge. The window was 18 ps wide, too short for SEL to rise.

## Fix

The held delay starts from the local equaliser release (eqoff) and uses clkdlybuf4s15 and clkdlybuf4s50, so SEL stays open about 0.4 ns at tt after the far end of DLEQB. The delay now runs only in read cycles. The hold bench then gave 231 mV at tt with the first weakened cell, and SEL falls 0.2 ns before SAE.

## Again with the drawn slice

With four extracted slices on the shared lines, DLEQB and the select lines carry about four times the wire that the schematic estimated, so the far end of DLEQB rose later while the held delay still ran from eqoff. In slice_hold at tt the held select was open for about 0.2 ns and rose only to 1.1 V, and the fourth word kept 8.6 to 166 mV over the corners (`signoff run signoff/slice.toml` before the fix). The held delay now starts from the far end of DLEQB, so the window no longer depends on the lines' load. slice_hold then gave 188 to 220 mV, and on the schematic the hold bench gave 362 to 447 mV at the five corners, against 327 to 425 mV before, with the held select closed 196 to 429 ps before SAE (`signoff sim signoff/noaburst.toml hold`).
