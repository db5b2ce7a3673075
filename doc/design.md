# noaburst circuit design

noaburst is a 16 x 16 6T SRAM with 4:1 column interleaving and 4-bit words. Bit b of word w sits in column 4b + w, so each of the four I/O slices serves four adjacent columns through a 4:1 mux. The row address is ADDR[5:2] and the column address ADDR[1:0].

## Ports

| Port | Dir | Function |
| --- | --- | --- |
| CLK | in | Rising edge starts every operation. |
| RST_N | in | Asynchronous reset of the controller. |
| EN | in | Access enable. |
| WE | in | 1 for a write. |
| LAST | in | With WE, 1 commits the row in this cycle and 0 parks the word on its bitlines. |
| BURST_EN | in | 1 enables held reads and parked writes. 0 makes every access a random one. |
| ADDR[5:0] | in | Row ADDR[5:2], column ADDR[1:0]. |
| DIN[3:0] | in | Write data. |
| DOUT[3:0] | out | Read data, held until the next read. |
| READY | out | 0 when the controller spends the coming cycle landing parked words. The host then presents the same access again at the next edge. |
| TRIM[2:0] | in | Sense-enable delay code, 0 fastest. Static. |
| VPWR, VGND | supply | 1.62 to 1.98 V. |

Every input but RST_N and TRIM must be stable for a setup time before CLK rises, because the macro decodes the next access while CLK is low, and must hold for a short time after it, because the decision and data latches close at that edge. READY is valid before the edge that it refers to.

## Floor plan and wire loads

The bitcell pitch is 2.5 um along the word line and 1.7 um along the bitline, so a slice is 10 um wide. Wire loads are estimated at 0.15 fF/um and added as capacitors in the netlist that owns the wire. These are the first bitcell's pitches. The weakened cell's 1.5 um access devices make it taller, which the bitline and predecode estimates below do not include yet; at 2.4 um a row the bitline wire would grow by about 1.7 fF, about 9% of a bitline.

| Wire | Length | Load | Added in |
| --- | --- | --- | --- |
| bitline, array part | 16 x 1.7 um = 27.2 um | 4.1 fF each line | spice/array.sp |
| bitline, periphery part | 15 um | 2.3 fF each line | spice/slice.sp |
| word line | 16 x 2.5 um = 40 um | 6.0 fF | spice/array.sp |
| data line DL, DLB | 15 um | 2.3 fF each line | spice/slice.sp |
| PCB, SEL, KEEPB, HOLD, SAE, WDE, DLEQB across 4 slices | 40 um | 6.0 fF each | spice/noaburst.sp |
| WLEN along the decoder | 16 x 1.7 um = 27.2 um | 4.1 fF | spice/noaburst.sp |
| predecode lines PA, PB | 16 x 1.7 um = 27.2 um | 4.1 fF each | spice/decoder.sp |

The drawn slice puts far more on its lines than these estimates: 22 to 27 fF on each bitline and 21 to 23 fF on each data line (Slice layout, below). The whole-macro benches of the sign-off still use the estimates.

## Leaf cells

Leaf cells are xschem schematics in cells/, each with its symbol. Port order is the symbol's pin order.

| Cell | Ports |
| --- | --- |
| bitcell | BL BLB WL VDD VSS |
| precharge | BL BLB PCB VDD |
| keeper | BL BLB KEEPB HOLD VDD VSS |
| colmux | BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SEL0 SEL1 SEL2 SEL3 DLEQB DL DLB VDD VSS |
| wdriver | D WDE DL DLB VDD VSS |
| senseamp | DL DLB SAE Q VDD VSS |
| predecoder | A0 A1 Y0 Y1 Y2 Y3 VDD VSS |
| wldriver | PA PB WLEN WL VDD VSS |
| delaychain | START TRIM0 TRIM1 TRIM2 SAE WLOFF VDD VSS |

The keeper restores the high line with a cross-coupled PMOS pair behind a PMOS enable, and holds the low line of a parked pair with one pull-down a line, switched on by HOLD together with the other line being high (see the note Keeper NMOS pair in doc/notes). The bitcell's storage nodes are Q (BL side) and QB. A cell holds 1 when Q is high. The write driver drives DL to D and DLB to its complement, and the sense amplifier's Q is 1 when DL is above DLB, so DOUT equals the stored bit.

Every PMOS that touches a bitline (precharge, equaliser, keeper, mux) has L = 0.25 um. The device leakage bench (bench/block/device_leakage.sp, run with `signoff sim bench/block/devices.toml device_leakage --corner ff,fs`) gives these off-state currents for a 1 um wide device at 1.98 V and 125 C, in nA:

| Device, voltage across it | corner | L 0.15 | L 0.18 | L 0.25 | L 0.35 |
| --- | --- | --- | --- | --- | --- |
| pfet_01v8, 1.98 V | ff | 206 | 12.4 | 0.049 | 0.016 |
| pfet_01v8, 1.98 V | fs | 116 | 8.4 | 0.089 | 0.019 |
| pfet_01v8, 0.3 V (held low line) | ff | 8.9 | 1.4 | 0.025 | 0.013 |
| pfet_01v8, 0.3 V (held low line) | fs | 10.9 | 2.0 | 0.044 | 0.015 |
| nfet_01v8, 1.98 V | ff | 0.22 | 0.028 | 0.032 | |
| nfet_01v8, 1.98 V | fs | 0.028 | 0.017 | 0.018 | |

At L = 0.25 um every PMOS on a low line together leaks well under 1 nA, far inside the 40 nA that the held-bitline budget allows, and above 0.25 um the junction sets the floor. The bitcell's pull-up takes a long channel for the same reason, because 256 cells share the 5 uA standby budget.

## Cycle

The controller decides the next access while CLK is low, from the inputs and its registered state. Latches of sky130_fd_sc_hd (dlxtn, transparent while CLK is low) hold the decisions through the high phase. The write data flops take the clock only in write cycles, through a dlclkp clock gate whose enable is the write decision. The row and HOLD latches stay ungated, because a gated flop changes after the edge, too late for the row decode, and a HOLD level must never glitch. Every analog action is a pulse that the timing block starts from the rising edge of CLK and gates with the latched levels. Every pulse ends by the fall of CLK, except SAE, which ends with the delay chain's reset.

| Pulse | Active | When |
| --- | --- | --- |
| PCB | low | precharge, from the edge for the precharge window, when PRE |
| DLEQB | low | data-line equalise, through the whole low phase and the precharge window, released for a read; in a write, on again as soon as WDE falls |
| START | high | from the end of the precharge window (the far end of the PCB line) to the fall of CLK, when WL or WR |
| STARTW | high | START, except for a read pulse that lands no parked word |
| WLEN | high | a read that lands nothing: START until the SAE tap; every other pulse: START until WLOFF |
| WDE | high | START until WLOFF, when WR |
| SEL[w] | high | random read: START and the far end of DLEQB until 0.15 ns past the SAE tap; held read: from the far end of DLEQB for the held delay (clkdlybuf4s15 and clkdlybuf4s50), which starts at that far end; write: with WDE. Only the addressed column w. |
| SAE | high | random read: the SAE tap; held read: the end of the held select window. It fires only once all four SEL lines read low at their far ends. |
| KEEPB[w] | high (keeper off) | during PCB, and during WDE on the driven column |
| HOLD[w] | high | latched level: word w is parked |

The delay chain has eight tap stages and three write-end stages. Each stage is a NAND whose pull-down stack copies the bitcell's read path (a long NMOS over a pull-down), so the SAE tap follows NMOS current over the corners. TRIM selects the tap for SAE. The write-end stages take STARTW, so a read that lands nothing runs the chain only through its taps. WLOFF comes from the last stage and sits about 1.7 ns after START at tt (2.4 ns at ss), which is more than half again the slowest write of the block runs.

A read that lands nothing closes its word line at the SAE tap, so the unselected pairs stop near the swing of the selected pair. The bitcell reads at about 33 uA at tt, so at trim code 2 a random read leaves about 0.3 V on the selected pair at SAE and about 0.5 V on the others. Every write and every pulse that lands parked words keeps the word line to WLOFF.

## Operations

Each column of the open row is precharged, held (a read copy on its bitlines that has not been sensed yet) or parked (a written word at full rail, not yet in the cells). The controller keeps the open row, the held and parked columns, a read age (cycles since the last word-line pulse, saturating at 4), a park age (cycles since the first parked word, saturating at 3) and the address of the word on DOUT. The first line of the table that matches an access decides it. BURST_EN is high unless the line says otherwise.

| Access | Precharge | Word line | Column path | READY |
| --- | --- | --- | --- | --- |
| Read of the word on DOUT (DOUT hit) | no | none, or the landing pulse on the open row when words are parked at park age 3 | none | 1 |
| Access to another row, or with BURST_EN low, while words are parked | no | landing pulse on the open row | none, the access follows at the next edge | 0 |
| Read of a parked word at park age 3 | no | landing pulse on the open row | none, the read follows at the next edge | 0 |
| Read of a parked word, park age under 3 | no | none | held read | 1 |
| Read of an unparked word of the parked row | no | one pulse on the open row, which lands the parked words and reads the addressed column | sense during the pulse | 1 |
| Read of the open row, nothing parked, column held, read age 3 or less | no | none | held read | 1 |
| Any other read, including one with BURST_EN low | yes | one pulse | sense during the pulse | 1 |
| Write, LAST low, nothing parked | yes | none | drive, then the column is parked and the row is open | 1 |
| Write to the parked row, LAST low, park age under 3 | no | none | drive, then the column is parked | 1 |
| Write to the parked row, LAST high or park age 3 | no | one pulse on the open row | drive during the pulse | 1 |
| Write, nothing parked, LAST high or BURST_EN low | yes | one pulse | drive during the pulse | 1 |
| Idle, words parked (also with BURST_EN low) | no | landing pulse on the open row | none | 1 |
| Idle, nothing parked | no | none | none | 1 |

A word-line pulse makes every column of its row held and clears the parked state, except that the column a read pulse senses is not held afterwards. A held read also clears its own column, so each column is sensed once. A later read of it needs a pulse, because every sensing shares part of the pair's differential with the data lines. The read age is 1 for the access after a pulse. The first parked word precharges the row and sets the park age to 1 for the next access, so a four-word burst written in consecutive cycles lands at its fourth word.

The word on DOUT is that of the last read with READY high. A write to that word, a cycle with BURST_EN low or a reset forgets it, so the first read after a clock stop is never a DOUT hit. A DOUT hit fires no SAE and leaves DOUT as it is. It never waits, even for a row other than the parked one, and it does not stop the park age. A landing that falls due in a DOUT-hit cycle fires in that cycle, to avoid floating pairs older than three cycles.

A rewrite of a parked word drops that column's HOLD for its drive. HOLD is gated with RST_N, so it is low while RST_N is low from power-up, and a reset discards parked words without landing them. A cycle with BURST_EN low ends with no open row and no held or parked column.

## Real-number model

model/noaburst_model.sv is the macro's view for chip simulation. It has the macro's ports without the supplies, instantiates the controller's RTL unchanged, and carries out each decision in real numbers at the decision latches' edge. It reads its parameters at time zero from the file named by the plusarg `+noaburst_params`, and stops if one of its twenty parameters is missing.

Each bitline pair is precharged, held (its low line developed by a pulse), parked (driven to full rail by a write) or unknown. The keeper holds the high line of a held pair at VDD, so the pair is described by its low line alone:

| Interval | Low line |
| --- | --- |
| word line open, from t_open to t_close | V_start - slope_v_per_ns (t - t_open) |
| after the close | V_start - slope_v_per_ns (t_close - t_open) + decay_v_per_ns (t - t_close) |

V_start is VDD for a precharged pair. The word line opens clk_to_wl_ns after the edge and closes clk_to_wl_close_read_ns after it for a read that lands nothing, or clk_to_wloff_ns after it for every other pulse. A pulse writes every parked pair into the row, and a held pair whose differential points against the cell by more than VDD/2 overwrites it. A random read senses at clk_to_sae_ns for its trim code with a data-line differential of read_slope_v_per_ns (t_SAE - t_open), because its pair develops through the open mux. A held read senses at clk_to_held_sae_ns with share (VDD - V_low) on the data lines. A differential under sense_threshold_v (40 mV, the pattern check's bit-error threshold) gives X on that bit of DOUT, so a held read of a decayed pair shows. DOUT follows SAE by sae_to_dout_ns or held_sae_to_dout_ns.

The model bench (bench/model/model_bench.py, run by signoff at every corner) takes these parameters from transistor runs at the corner. A whole-macro run of bench/model_params.sp (a random read, three held reads and a random read of row 4, whose column holds the opposite data in every other row, then a write pulse on row 9) gives the delays from the CLK pin, the slopes, the decay from the close to the third held read's select, and the data lines' share. The delay chain's block bench gives the step between trim codes, which the model adds to the committed code's SAE delay. The bench then runs the access bench's deck on the transistors and its stimulus (tests/cases/access.vectors) on the model in Icarus, and prints the model's error on the access time.

## Slice layout

The I/O slice is drawn by layout/slice.tcl, a Magic script that paints every transistor of the slice's five cells in twenty rows, with gates alternately up and down, and joins each terminal to a metal2 track of its net in the channel beside its row. Nets whose tracks do not overlap share a track. A net's tracks are joined by a vertical column: the bitlines and data lines run on metal4, the bitlines 1.4 um apart, over metal3 columns kept free for their vias, and every other net runs on metal3 at a 0.7 um pitch. The sense amplifier's input pair is split into two 1.2/0.42 fingers a side in an ABBA row, with the tail device between the halves and DL and DLB in columns mirrored about the pair's centre. `make layout` builds build/layout/slice.gds, and layout/plot.py draws doc/slice_layout.png from it.

The slice is 13.39 um wide and 156.4 um tall (2095 um2), so it is wider than the four-bitcell pitch of 10 um that the floor plan assumes. `signoff run signoff/slice.toml` passes DRC, LVS and the capacitance-only extraction. The extraction gives each bitline 22 to 27 fF of wire, DL 23.4 fF and DLB 21.0 fF, and the amplifier's latch nodes about 14 fF each, against the 2.3 fF per bitline and data line estimated in spice/slice.sp: every bitline passes the keepers' eight rows on its way to the mux. The slice's bench slice_hold runs one extracted slice with its 64 schematic bitcells, three more extracted slices as the load on the shared control lines, the timing block's and decoder's kit cells as Magic extracts them, and the schematics of the delay chain, predecoder and word-line drivers. The whole-macro rows are still signed off on the schematic slice with estimated wires, because with the drawn slice the macro misreads in the cycle after any write or landing pulse, random accesses included, and at ss and sf in a read that lands parked words. It also misreads in the hold bench's burst and misses access_time at ss and sf (Wire loads of the drawn slice, under doc/notes). `make macro-slice` runs the access and hold benches with the drawn slice.

![Slice layout](slice_layout.png)

