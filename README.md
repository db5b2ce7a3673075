# noaburst

noaburst is a 256-bit 6T SRAM hard macro on SKY130 for the sample buffers of a radio baseband. It has 16 rows by 16 columns with 4:1 column interleaving and 4-bit words, runs at 100 MHz from 1.62 to 1.98 V and from -40 to 125 C, and is built from nfet_01v8, pfet_01v8 and sky130_fd_sc_hd cells. When a run of accesses stays within one row, the macro fires the word line and precharge once and reads the following words from the bitlines, which still hold the row. A burst write parks its words on their bitlines and lands the whole row with one word-line pulse. Random accesses work unchanged.

## Block diagram

```
 CLK, RST_N, EN, WE, LAST,                                     DIN[3:0]
 BURST_EN, ADDR[5:0]                                              |
        |                                                         |
        v                                                         v
 +---------------------+  decisions  +-----------------------------------------+
 | burst controller    |------------>| timing block                            |
 | (SystemVerilog,     |             | decision and data latches, pulse gates, |
 |  d_cosim in ngspice)|--> READY    | self-timed delay chain <-- TRIM[2:0]    |
 +---------------------+             +-----------------------------------------+
                                        | RA[3:0], WLEN      | PCB, KEEPB, HOLD, SEL,
                                        v                    | DLEQB, WDE, SAE, D
                                  +-------------+            v
                                  | row decoder |   +----------------------------+
                                  | NAND predec.|   | 4 I/O slices, 4 columns    |
                                  | + WL driver |   | each: precharge, keepers,  |
                                  +-------------+   | 4:1 mux, write driver,     |
                                        | WL[15:0]  | StrongARM sense amplifier  |
                                        v           +----------------------------+
                                  +-------------+          ^              |
                                  | 16 x 16 6T  |<-------->+              v
                                  | array       | BL, BLB[15:0]       DOUT[3:0]
                                  +-------------+
```

## Results

The first two tables come from transistor-level simulation of the schematic netlists, with estimated wire loads, in ngspice through `signoff`, at trim code 2. The third holds the model, the controller and the production trim search. The figures from the drawn I/O slice follow under Drawn slice, and the datasheet (doc/datasheet.md) gives them all for the macro's users.

| Figure | Limit | tt | ss | ff | sf | fs | Status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pattern.bit_errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| pattern.words_checked | at least 24 | 34 | 34 | 34 | 34 | 34 | met |
| pattern.sae_margin_mv, smallest read differential at SAE | counted as a bit error under 40 | 296 | 243 | 169 | 223 | 244 | |
| access.tcq_ns (ns) | at most 5 | 3.11 | 4.80 | 2.39 | 4.40 | 2.81 | met on the schematic, missed on the extracted slice (pending) |
| access.tcq_open_burst_ns (ns), included in tcq_ns | | 3.02 | 4.76 | 2.33 | 4.27 | 2.73 | |
| hold.dv4_mv (mV) | at least 120 | 419 | 388 | 399 | 407 | 356 | met on the schematic, missed on the extracted slice (pending) |
| offset.offset_mv, \|mean\| + 3 sigma of 50 samples (mV) | at most 40 | 29.1 | 26.2 | 31.8 | 26.9 | 30.6 | met |
| burst_write.cells_wrong | 0 | 0 | 0 | 0 | 0 | 0 | met |
| burst_write.wl_pulses | exactly 1 | 1 | 1 | 1 | 1 | 1 | met |
| burst_write.low_bl_mv (mV) | at most 150 | 6.9 | 5.4 | 8.2 | 5.6 | 7.6 | met |
| energy.burst_ratio | at most 0.6, tt | 0.597 | | | | | met |
| energy.e_random_pj (pJ) | | 3.79 | | | | | |
| energy.e_held_pj (pJ) | | 1.77 | | | | | |
| energy.e_burst_pj (pJ) | | 2.26 | | | | | |
| power.avg_uw (uW) | at most 250, tt | 453 | | | | | missed, pending |
| leakage.array_ua (uA), stretch | at most 5, ff | | | 0.031 | | | met |
| pattern_150mhz.bit_errors, stretch | 0, tt | 0 | | | | | met |
| pattern_150mhz.words_checked, stretch | at least 24, tt | 34 | | | | | met |
| pattern_150mhz.sae_margin_mv | | 288 | | | | | |

The project holds the order of the pulses and the data lines with rows of its own, in signoff/noaburst.toml:

| Figure | Limit | tt | ss | ff | sf | fs |
| --- | --- | --- | --- | --- | --- | --- |
| access.pcb_to_wl_ps, PCB released before any word line opens (ps) | at least 0 | 483 | 796 | 334 | 615 | 413 |
| access.sel_to_sae_ps, SEL closed before SAE on random reads (ps) | at least 0 | 265 | 469 | 199 | 439 | 221 |
| hold.sel_to_sae_ps, SEL closed before SAE on held reads (ps) | at least 0 | 259 | 437 | 208 | 386 | 193 |
| pattern.overshoot_mv, highest data line or bitline above VDD (mV) | at most 100 | 86 | 72 | 93 | 92 | 99 |
| pattern.dl_equalise_mv, data lines apart as SEL opens (mV) | at most 10 | 2.7 | 0.9 | 3.1 | 0.4 | 0.2 |

access.tcq_ns is taken from the CLK pin to the DOUT pins, each loaded with 10 fF and a dfxtp_1 D input. hold.dv4_mv is taken on the data lines at the SAE edge, after the mux has shared their charge with the bitlines, so it is never above the bitline differential. The corners are tt (1.80 V, 27 C), ss and sf (1.62 V, -40 C), and ff and fs (1.98 V, 125 C). A random read should keep at least 150 mV at SAE, and the smallest differential at SAE over the pattern is 169 mV, at ff. The held read costs 0.47 of a random read, above the 0.4 that the design aims for, and the burst ratio is 0.597 against 0.6, the thinnest of the met rows with line_overshoot at fs (99.1 mV against 100).

| Figure | Limit | tt | ss | ff | sf | fs | Source | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| model.access_error_pct (%) | at most 15 | 0.2 | 1.1 | 1.5 | 2.1 | 1.3 | model against the schematic | met |
| model.model_tcq_ns (ns) | | 3.11 | 4.75 | 2.35 | 4.31 | 2.77 | model | |
| model.transistor_tcq_ns (ns) | | 3.11 | 4.80 | 2.39 | 4.40 | 2.81 | schematic | |
| controller.failures | 0, tt | 0 | | | | | model, typical parameters | met |
| controller.checks | at least 1000, tt | 4934 | | | | | model, typical parameters | met |
| controller_reset.unknown_outputs | 0, tt | 0 | | | | | controller RTL in Icarus | met |
| flow.violations | 0 | 0 | | | | | routed controller | met |
| flow.setup_slack_slow_ns, flow.hold_slack_slow_ns (ns) | at least 0 | 2.56, 0.31 | | | | | routed controller, 5% derate | met |
| flow.setup_slack_fast_ns, flow.hold_slack_fast_ns (ns) | at least 0 | 5.74, 0.12 | | | | | routed controller, 5% derate | met |
| flow.controller_power_uw (uW) | | 445 | | | | | routed controller, typical Liberty | |
| trim.code, trim.code_change | change 0, tt | 2, 0 | | | | | schematic | met |

The controller's 445 uW is not part of power.avg_uw, which takes the analog supply of the macro with the controller in d_cosim. The flow, controller and trim rows sit at tt because they time their own corners or run once, and their figures appear in the tt column. On the model, 100,000 random and burst accesses with every corner's parameters (`make controller-records`) and an open row idle for 1000 cycles at ff and fs (`make model-idle`) read every word right: 0 failures in 156,699 checks at each corner, and 0 in 9 reads at each hot corner.

Every value in the tables comes from `.ci/run` on a clean clone of the commit that brought in the model, the trim search and the controller's bench, reset test and flow, whose two sign-offs ended SIGNOFF OPEN, and the records from the make targets named above on the same commit. The per-bit and per-cycle measures behind each figure are printed by the same run and kept in its logs under build/signoff/noaburst/. The bitcell and delay chain were also run at the supply and temperature crossings (doc/crossings.md).

## Drawn slice

layout/slice.tcl draws the I/O slice in Magic (`make layout`). `signoff run signoff/slice.toml` passes DRC, LVS and a capacitance-only extraction, and catches the planted layout fault (one quarter of the sense amplifier's common-centroid input pair drawn on the DLB device) by LVS. Its bench slice_hold runs one extracted slice with its 64 schematic bitcells, three more extracted slices loading the shared control lines, and the timing block and decoder, whose kit cells are extracted by Magic and whose own cells (delay chain, predecoder, word-line drivers) run from their schematics.

| Figure | Limit | tt | ss | ff | sf | fs | Source | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| slice.area_um2 | | 2095 | | | | | extracted slice | |
| slice_hold.dv4_mv (mV) | at least 120 | 194 | 198 | 190 | 220 | 188 | extracted slices and kit cells, schematic bitcells, delay chain, predecoder and word-line drivers | met on that mix; the row waits for the other cells' layouts (pending) |

The extraction puts 22 to 27 fF of wire on each bitline and about 22 fF on each data line, against the 2.3 fF that the schematic slice estimates. With four extracted slices, trim code 2 and every other cell from its schematic, the whole macro misreads in the cycle after any write or landing pulse, random accesses included, and at ss and sf in a read that lands parked words. It reads bits wrong in the hold burst at tt, ss and ff, and its access time misses 5 ns at ss and sf. `make macro-slice` runs the access and hold benches this way, outside CI. The access and hold rows in the tables above are therefore met on the schematic slice only. The cause, three recorded attempts and the next one are in Wire loads of the drawn slice, under doc/notes, and the item stays in signoff/pending.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| CLK | input | The rising edge starts every operation. |
| RST_N | input | Asynchronous reset of the controller, active low. A reset discards parked words without landing them. |
| EN | input | Access enable. |
| WE | input | 1 for a write. |
| LAST | input | With WE, 1 commits the row in this cycle and 0 parks the word on its bitlines. |
| BURST_EN | input | 1 allows held reads and parked writes, 0 makes every access a random one. |
| ADDR[5:0] | input | Row ADDR[5:2], word ADDR[1:0]. |
| DIN[3:0] | input | Write data. |
| DOUT[3:0] | output | Read data, held until the next read. |
| READY | output | 0 when the coming cycle is spent landing parked words. |
| TRIM[2:0] | input | Sense-enable delay code, 0 fastest, static. |
| VPWR, VGND | supply | 1.62 to 1.98 V. |

The macro decodes the next access while CLK is low and latches the decision at the rising edge, so each input must be stable from its setup time before that edge until its hold time after it.

| Pins | Setup (ns) | Hold (ns) |
| --- | --- | --- |
| EN, WE, LAST, BURST_EN, ADDR[5:0], RST_N | 5.23 (ss) | -0.23 (ff) |
| DIN[3:0] | -0.24 (ff) | 0.67 (ss) |

Both are referred to the CLK pin and are the worse of ss (1.62 V, -40 C) and ff (1.98 V, 125 C). The decision latches, behind the macro's two clock buffers, need 0.15 ns of setup and 0.39 ns of hold at ss, and 0.03 ns and 0.19 ns at ff (`make interface-timing`, transistor netlist). The control pins add the routed controller's slowest input-to-decision delay, 5.08 ns at the slow corner with a 5% derate, to the setup, and take its fastest, 0.42 ns at the fast corner, from the hold (`make flow`). A host that launches DIN from a dfxtp_1 on the rising edge of CLK misses the DIN hold by up to 0.15 ns (its clock-to-output is 0.55 ns at ss), so it must delay DIN. Every bench changes the inputs 2 ns after the rising edge.

## Using the macro

A read of the row that was last pulsed, within three cycles of that pulse, is served from the bitlines (a held read). Each column is sensed once, so a second read of a sensed column takes a pulse, and a read of the word that DOUT already holds (same address, BURST_EN high, no write to it since) is served from DOUT with no analog action. Writes with LAST low park their words on the bitlines, and the row lands with one word-line pulse at the first idle cycle, at a write with LAST high, or at the third cycle after the first parked word. An access to another row while words are parked, or an access with BURST_EN low while words are parked, gets READY low: the macro lands the parked words in that cycle, and you must present the same access again at the next edge. Before you stop CLK, hold BURST_EN low for one cycle, which lands any parked words and closes the row. BURST_EN high assumes that CLK runs at 100 MHz.

The trim code is set by bench/trim_code.sp, which `make trim` writes from the production trim search. At tt, 1.8 V and 27 C the search runs a four-word burst read at codes 0 upward and takes the first code that reads with no error and keeps at least 150 mV on the fourth word at SAE, plus one guard step. Code 0 reads right but keeps 133 mV, code 1 keeps 280 mV, so the code is 2. Every corner's benches run with it, and the row trim_code_change fails CI when the committed code differs from the search's.

A reset discards parked words without landing them, and forgets the word on DOUT. The datasheet, doc/datasheet.md, describes the macro for its users, with a timing diagram and every figure by corner.

The circuit design, the cycle and the operations table are in noaburst circuit design, the review table in Design review, and the design failures met on the way in short notes, all under doc/.

## Building and testing

You need a Linux machine with ngspice 45, xschem, Icarus Verilog 13, Magic and netgen (for the slice layout), OpenROAD, Yosys, KLayout and OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow, for the controller's flow), GNU make, Python 3 and the sky130A PDK under `PDK_ROOT` (default /opt/pdk). You also need `signoff`, the sign-off command installed on the project's machines, which runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending.

Build the cell netlists and the controller:

    make

Run the pattern at typical and print its figures (`make sim CORNER=ss` for another corner):

    make sim

Draw the I/O slice (build/layout/slice.gds), and run the macro's access and hold benches with the extracted slice at every corner, outside CI:

    make layout
    make macro-slice

The runs at the crossings, with mismatch and with a stopped clock are make targets too (`make crossings`, `make column-mismatch`, `make stopped-clock`, `make long-idle`).

The model, the controller and the trim have their own targets:

| Target | What it does |
| --- | --- |
| `make model-params` | runs the model bench at every corner into build/model and copies the typical parameters to tests/cases/model_typical.params |
| `make model-idle` | an open row idle for 1000 cycles on the model at ff and fs, then every word of the row read back |
| `make controller` | the controller bench on the model, and the reset test |
| `make controller-records` | 100,000 random and burst accesses on the model with each corner's parameters |
| `make model-slice` | the model bench with the four extracted slices, outside CI |
| `make trim` | the production trim search at tt, which writes bench/trim_code.sp |
| `make flow` | the controller through the stock OpenROAD flow |
| `make interface-timing` | the decision latches' and the write data's setup and hold at the CLK pin, at ss and ff |
| `make hold-race` | the pattern at ff with the controller's fastest clock-to-decision delay |

The model is model/noaburst_model.sv. Compile it with the controller's RTL (rtl/noaburst_ctrl.sv) and give it a parameter file of the model bench with the plusarg `+noaburst_params=FILE`.

Run the tests, which is what CI runs (`.ci/run` calls it):

    make test

`make test` runs the unit tests of the project's own measurement code, checks that tests/cases/ matches its generator, runs `signoff run` on every configuration in signoff/, and prints the pending list. `.ci/run` on a clean clone took 34 minutes (2066 s) on an eight-core machine with 24 GB, running six simulations side by side, over the 30 minutes that CI aims at. The core-seconds of each bench are in Bench times, under doc/.

## Open items

signoff/pending lists every row that is not met yet, with its figure and reason. Average power is the one specification row that is measured and missed, at 453 uW against 250 on the schematic after three recorded attempts (doc/notes, Average power over the limit). The whole-macro rows are met on the schematic slice only, because the macro with the four extracted slices misreads and misses the access time as described under Drawn slice, after three recorded attempts (doc/notes, Wire loads of the drawn slice), and the model bench cannot take its parameters through them. The slice's own hold row waits for layouts of the bitcell, delay chain, predecoder and word-line drivers, which are not drawn. The planted keeper fault with its cross-coupled gates on their own drains is listed as a miss, because the hold bench does not catch it.
