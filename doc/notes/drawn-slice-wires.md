# Wire loads of the drawn slice

The floor plan estimated 2.3 fF of wire on each bitline inside the I/O slice and 2.3 fF on each data line, for 15 um of wire at 0.15 fF/um. The drawn slice is about 156 um tall, because layout/slice.tcl places the five cells in twenty full-width rows, the four keepers alone in eight of them, and every bitline has to pass all of them between the precharge at the array's edge and the mux. Its capacitance-only extraction in `signoff run signoff/slice.toml` gives each bitline 22 to 27 fF of wire, DL 23.4 fF and DLB 21.0 fF, the sense amplifier's latch nodes OUTL and OUTR 13.8 and 14.3 fF, and its outputs Q and QB 5.2 and 6.0 fF, where the schematic slice has 2.3 fF on each bitline and data line and none on the amplifier's nodes. The array adds 4.1 fF of estimated wire to each bitline, so the slice's wire is now by far the largest part of a bitline's wire.

## Effect on the macro

`make macro-slice` runs the access and hold benches of the whole macro with the four slices taken from the extraction, every other cell from its schematic and the kit cells from the kit's netlists. With the committed circuit:

- The read in the cycle after a landing pulse reads bits 1 and 3 wrong at all five corners (access cycle 10). The landing swings one line of each half-selected pair to about 0.2 V, and the PCB window, 0.31 ns wide at ff, does not bring it back before the next word line opens: in the first drawing's run at sf it reached only about 1.0 V, so the next random read of those columns started from a pair 0.6 V apart the wrong way. At tt, ss and sf bit 3 of the read in cycle 5 comes out wrong as well, and DOUT takes its value only a cycle later.
- The largest delay among the right reads of the access bench's sequence, the figure that access.tcq_ns would print, is 3.58 ns at tt, 5.58 ns at ss, 2.76 ns at ff, 5.01 ns at sf and 3.16 ns at fs, against 3.15, 4.87, 2.36, 4.39 and 2.78 ns on the schematic slice, so ss and sf miss the 5 ns row. In the runs of attempt 3 below, at ss, the time from SAE to DOUT grew from 0.62 ns on the schematic slice to 1.15 ns on the drawn one: the latch regenerates into about three times the capacitance it was sized for (SAE to the latch's split, 0.19 against 0.36 ns), and the output NOR pulls Q up through two series PMOS into 5 fF more (0.19 against 0.42 ns).
- The hold bench's fourth word gives dv4_mv of -165 mV at tt, -64 mV at ss, -424 mV at ff, 155 mV at sf and 135 mV at fs: at tt, ss and ff one or two bits of the burst come out wrong. The burst's first read starts from the operating point, where the keepers leave one line of each pair low, as after a long idle, and at ff the PCB window is again 0.31 ns. Which pairs fail first was not traced further.

Two more cases fail in whole-macro runs with the same four extracted slices, trim code 2, host buffers on the inputs and a host flop on each output. No committed bench runs them yet.

- At tt, 1.8 V and 27 C, a random stream with BURST_EN low that alternates a write and a read, each to another row, reads wrong words. Every write pulse leaves the pairs of its row fully swung, as a landing does, and the precharge window does not restore them on the drawn wire. The same stream reads every word right on the schematic slice.
- At ss and sf, the read of an unparked word of a parked row, the one pulse that lands the parked words and reads with no precharge, reads wrong. The schematic slice reads that line of the operations table right.

The delays above take the kit cells from the kit's netlists. In a whole-macro run at ss with the kit cells also taken from their extracted layouts, as slice_hold runs them, every read, the right ones included, took longer than those figures, so the drawn macro misses 5 ns at ss by more than they show.

The slice's own bench, slice_hold, gives 188 to 220 mV on the fourth word of a burst (at least 120), because its bitlines start precharged.

## Attempts

1. The first drawing ran all nets' vertical joins on metal3 at a 0.7 um pitch. Each bitline coupled about 11 fF into each neighbour and carried 37 to 40 fF of wire; DL and DLB carried 30 fF each. The macro's access bench read wrong bits at sf and ss in several of cycles 5, 6, 7 and 10 (run: `signoff sim` of the access bench at sf and ss with that slice).
2. The bitlines and data lines moved to metal4, the bitlines 1.4 um apart, nets that do not overlap share a metal2 track, and the amplifier's tail device moved into the input pair's row. The slice shrank from 2365 to 2095 um2 and the wire on each bitline fell to 22 to 27 fF (run: `signoff run signoff/slice.toml`). The macro still misreads, as listed above (run: `make macro-slice`).
3. With the precharge pull-ups widened from 1.0/0.25 to 2.0/0.25 in the cell (not committed), the read after the landing came out right at ss and sf, but not at fs, and the hold bench still read wrong bits at three corners (dv4_mv -456 to 174 mV). access.tcq_ns rose to 5.78 ns at ss on the drawn slice, and to 5.05 ns at ss on the schematic slice, which then also missed the row: the wider pull-ups load PCB, and every read's word line waits for PCB at the far end of its line (runs: `signoff sim bench/extra/macro_slice.toml` access at ss, sf and fs and hold at every corner, and `signoff sim signoff/noaburst.toml access --corner ss`, all with the wider cell).

The model bench run through the four extracted slices (`make model-slice`, bench/extra/macro_slice.toml, at tt and ss) takes no parameters either. In its parameter run DOUT bit 0 does not change in the third held read and bit 3 does not change in the random read that follows, so the SAE to DOUT measures find their crossings a cycle later (10.7 ns) or none at all, and the bench fails. The model's parameters and its agreement with the transistors therefore come from the schematic slice only.

## Fix

Not done yet. A fourth attempt would take the slice's wire off the lines rather than drive it harder: the keepers moved to the far end of the bitlines, where the array's own wire already reaches, so that the slice's bitlines run only through the precharge and the mux; the sense amplifier drawn as one compact block beside the write driver, with OUTL, OUTR, Q and QB a few um long; and then the precharge window, the PCB and SAE drivers and the output NOR sized again against the extracted loads. Until then the whole-macro rows are signed off on the schematic slice with its estimated wires, and signoff/pending says so.
