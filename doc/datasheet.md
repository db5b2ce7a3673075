# noaburst datasheet

noaburst is a 256-bit single-port SRAM hard macro for SKY130 (sky130A with sky130_fd_sc_hd), organised as 64 words of 4 bits in 16 rows of 16 cells with 4:1 column interleaving. It runs at 100 MHz from a single supply of 1.62 to 1.98 V over -40 to 125 C. It is built for streamed sample buffers: a run of accesses to one row fires the word line and the precharge once, and the following words of that row are read from the bitlines, which still hold the row. A burst write parks its words on the bitlines and lands the whole row with a single word-line pulse. Random accesses need no special handling.

## Block diagram

```
 CLK RST_N EN WE LAST BURST_EN ADDR[5:0]                       DIN[3:0]  TRIM[2:0]
   |                                                              |          |
   v                                                              v          v
 +------------------+  decisions  +-------------------------------------------+
 | burst controller |------------>| timing block: decision and data latches,  |
 | (synthesised)    |--> READY    | pulse gates, self-timed sense delay chain |
 +------------------+             +-------------------------------------------+
                                     | row, WLEN        | PCB KEEPB HOLD SEL DLEQB WDE SAE
                                     v                  v
                              +-------------+   +-----------------------------+
                              | row decoder |   | 4 I/O slices of 4 columns:  |
                              +-------------+   | precharge, keepers, 4:1 mux,|
                                     | WL[15:0] | write driver, sense amp     |
                                     v          +-----------------------------+
                              +-------------+        ^              |
                              | 16 x 16 6T  |<------>+              v
                              | array       | BL, BLB          DOUT[3:0]
                              +-------------+
```

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| CLK | input | The rising edge starts every operation. |
| RST_N | input | Asynchronous reset of the controller, active low. A reset discards any parked words without landing them. |
| EN | input | Access enable. |
| WE | input | 1 for a write. |
| LAST | input | With WE, 1 commits the row in this cycle and 0 parks the word on its bitlines. |
| BURST_EN | input | 1 allows held reads and parked writes, 0 makes every access a random one. |
| ADDR[5:0] | input | Row ADDR[5:2], word ADDR[1:0]. |
| DIN[3:0] | input | Write data. |
| DOUT[3:0] | output | Read data, held until the next read. |
| READY | output | 0 when the coming cycle is spent landing parked words. |
| TRIM[2:0] | input | Sense-enable delay code, static. Tie it to the production code (see Trim). |
| VPWR, VGND | supply | 1.62 to 1.98 V. |

Every input but TRIM must be stable from its setup time before the rising edge of CLK until its hold time after it. The figures are referred to the CLK pin, and each is the worse of ss (1.62 V, -40 C) and ff (1.98 V, 125 C).

| Pins | Setup (ns) | Hold (ns) |
| --- | --- | --- |
| EN, WE, LAST, BURST_EN, ADDR[5:0], RST_N | 5.23 (ss) | -0.23 (ff) |
| DIN[3:0] | -0.24 (ff) | 0.67 (ss) |

The control pins' setup is the routed controller's slowest input-to-decision delay at the slow corner (5.08 ns, 5% derate) plus the decision latches' own setup behind the macro's clock buffers, which was measured on the transistor netlist. A host that launches DIN from a flop on the rising edge of CLK must delay DIN, because a dfxtp_1's clock-to-output at ss (0.55 ns) is short of the 0.67 ns hold.

## Operation

Every access is presented on the pins before the rising edge of CLK. The controller decides the access while CLK is low, from the pins and from its record of the open row, and the macro latches that decision at the edge. Every analog action is then timed from the edge: precharge, word line, column select and sense enable. Bit b of word w is stored in column 4b + w, so the four bits of a word sit in the four I/O slices.

A read of the row that was pulsed last, within three cycles of the pulse, is a held read: no precharge and no word line, only a column select and the sense amplifiers. Each column is sensed once, because sensing shares part of the pair's differential with the data lines, so a second read of the same word of that row needs a pulse. A read of the word that DOUT already holds (same address, BURST_EN high, no write to it since) is a DOUT hit, which takes no analog action at all.

A write with LAST low parks its word on its bitlines, where the keepers hold it at full rail. The row lands with one word-line pulse at the first idle cycle, at a write with LAST high, or at the third cycle after the first parked word, whichever comes first. An access to another row, or an access with BURST_EN low, while words are parked gets READY low: the macro spends that cycle landing the parked words, and you must present the same access again at the next edge.

| Access | Precharge | Word line | READY |
| --- | --- | --- | --- |
| DOUT hit | no | none, or the landing pulse when it falls due | 1 |
| Another row, or BURST_EN low, while words are parked | no | landing pulse | 0, present the access again |
| Read of a parked word at park age 3 | no | landing pulse | 0, present the access again |
| Read of a parked word | no | none (held read) | 1 |
| Read of an unparked word of the parked row | no | one pulse that lands and reads | 1 |
| Read of the open row, column held, within three cycles of the pulse | no | none (held read) | 1 |
| Any other read | yes | one pulse | 1 |
| Write, LAST low | yes for the first parked word | none | 1 |
| Write, LAST high or park age 3 | yes when nothing is parked | one pulse | 1 |
| Idle with words parked | no | landing pulse | 1 |

The full operations table, with the read and park ages, is in noaburst circuit design, section Operations.

## Timing

The diagram shows, one cycle a column, a random read of word 0 of row 4, held reads of words 1 and 2, a DOUT hit on word 2, a parked write of word 0 of row 9 and its landing at the idle cycle, and a read of row 4 behind a parked word, which waits one cycle on READY. Inputs change after the edge and must be stable by the setup time before the next one.

```
cycle           1       2       3       4       5       6       7       8       9
CLK          /‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___
access        R 4.0   R 4.1   R 4.2   R 4.2   W 9.0    idle   W 9.1   R 4.3   R 4.3
              random   held    held    hit     park    land    park    wait   random
WE           ________________________________‾‾‾‾‾‾‾‾________‾‾‾‾‾‾‾‾________________
LAST         ________________________________________________________________________
READY        ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾________‾‾‾‾‾‾‾‾
PCB          ‾\_/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_/‾‾‾‾‾‾‾‾‾‾‾‾‾\_/‾‾‾‾‾‾‾‾‾‾‾‾‾\_/‾‾‾‾
WL4          __/‾\_____________________________________________________________/‾\___
WL9          __________________________________________/‾‾\____________/‾‾\__________
SEL          __/‾\______/\______/\_____________/‾\_____________/‾\_____________/‾\___
SAE          ____/‾\______/\______/\_____________________________________________/‾\_
DOUT         ===Xw4.0===Xw4.1===Xw4.2===========================================Xw4.3
```

SEL stands for the column select of the addressed word. In cycle 8 the read of row 4 meets word 1 of row 9 parked, so READY is low, the landing pulse fires on WL9, and the host presents the read again in cycle 9. DOUT changes the access time after the edge of each read that senses, and stays unchanged through a DOUT hit, a write and an idle cycle.

![Burst read at tt](burst_read.png)

The plot comes from the model bench's parameter run at tt on the schematic (see Figures): a random read of word 0 of row 4 at 25 ns, then held reads of words 1, 2 and 3. The word line closes at the sense tap. The held pair of word 3 keeps its differential, with the keeper holding its high line, until its column select opens at 56.5 ns and shares it with the data lines.

## Clock stop and reset

BURST_EN high assumes that CLK runs at 100 MHz, because the held and parked states are counted in cycles. Before you stop CLK, hold BURST_EN low for one cycle: that cycle lands any parked words and closes the row, and the first read after the stop is a random read. A reset discards parked words without landing them, so the cells keep their earlier data, and forgets the word on DOUT.

## Trim

TRIM sets the delay from the word line to sense enable in eight steps, code 0 fastest. The production code is 2. It was found at tt, 1.8 V and 27 C by a search over a four-word burst read from code 0 upward, which takes the first code that reads every bit right and keeps at least 150 mV between the data lines at sense enable on the fourth word, and adds one guard step. Code 0 reads right but keeps only 133 mV, code 1 keeps 280 mV. Every figure below is taken with code 2.

## Figures

Every figure below comes from `.ci/run` on a clean clone of the commit that brought in the model, the trim search and the controller's flow (its sign-off run of signoff/noaburst.toml), at trim code 2, unless the row names another run. Source says what was simulated: the schematic (transistor netlists of the leaf cells with estimated wire loads, the controller in d_cosim), the model (model/noaburst_model.sv in Icarus), or the routed controller. No figure of the macro comes from an extracted layout.

| Figure | Limit | tt | ss | ff | sf | fs | Source |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Read access, CLK to DOUT (ns) | at most 5 | 3.11 | 4.80 | 2.39 | 4.40 | 2.81 | schematic, missed on the drawn slice (see Layout) |
| Read access on the model (ns) | | 3.11 | 4.75 | 2.35 | 4.31 | 2.77 | model |
| Model error on the access time (%) | at most 15 | 0.2 | 1.1 | 1.5 | 2.1 | 1.3 | model against the schematic |
| Bit errors in the random and burst pattern, 34 words | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| Smallest data-line differential at SAE over the pattern (mV) | | 296 | 243 | 169 | 223 | 244 | schematic |
| Fourth word of a burst read, differential at SAE (mV) | at least 120 | 419 | 388 | 399 | 407 | 356 | schematic, missed on the drawn slice (see Layout) |
| Sense-amplifier offset, \|mean\| + 3 sigma, 50 samples (mV) | at most 40 | 29.1 | 26.2 | 31.8 | 26.9 | 30.6 | schematic |
| Cells wrong after a four-word burst write | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| Word-line pulses in a four-word burst write | exactly 1 | 1 | 1 | 1 | 1 | 1 | schematic |
| Highest held low bitline during the landing (mV) | at most 150 | 6.9 | 5.4 | 8.2 | 5.6 | 7.6 | schematic |
| Highest line above VDD over the pattern (mV) | at most 100 | 86 | 72 | 93 | 92 | 99 | schematic |
| CLK to word line (ns) | | 1.74 | 2.70 | 1.36 | 2.46 | 1.54 | schematic, model bench |
| CLK to SAE, held read (ns) | | 2.15 | 3.53 | 1.67 | 3.31 | 1.81 | schematic, model bench |
| SAE to DOUT, random read (ns) | | 0.40 | 0.59 | 0.31 | 0.49 | 0.37 | schematic, model bench |
| Held pair's differential lost per ns (mV/ns, negative: it grows) | | -2.1 | -1.8 | -4.9 | -1.1 | -0.1 | schematic, model bench |
| Share of a held pair's differential on the data lines | | 0.50 | 0.49 | 0.50 | 0.39 | 0.53 | schematic, model bench |

The corners are tt (1.80 V, 27 C), ss and sf (1.62 V, -40 C), and ff and fs (1.98 V, 125 C). Read access is taken from the CLK pin to the DOUT pins, each loaded with 10 fF and a dfxtp_1 D input. The differential at SAE is read on the data lines, which the pattern check counts as a bit error under 40 mV, as the model reads X.

| Figure at tt, 1.8 V, 27 C | Limit | Value | Source |
| --- | --- | --- | --- |
| Energy of a random read (pJ) | | 3.79 | schematic, analog supply |
| Energy of a held read (pJ) | | 1.77 | schematic, analog supply |
| Energy per word of a four-word burst read, its first access included (pJ) | | 2.26 | schematic, analog supply |
| Burst read energy per word over that of a random read | at most 0.6 | 0.597 | schematic, analog supply |
| Average power, alternating random reads and writes at 100 MHz (uW) | at most 250 | 453, missed | schematic, analog supply |
| Controller power at the same activity (uW) | | 445 | routed controller, typical Liberty |
| The pattern at 150 MHz, bit errors in 34 words (stretch) | 0 | 0 | schematic |
| Array standby leakage at ff, 1.98 V, 125 C (uA, stretch) | at most 5 | 0.031 | schematic |

A DOUT hit takes no analog action, so its energy is that of the clock and the decision latches alone, which the benches do not measure on their own. The energy per word of a burst of n reads is (E random + (n - 1) E held) / n, plotted below from the two measured energies with the measured four-word point. Average power misses its limit after three recorded attempts (doc/notes, Average power over the limit), and is listed as open.

| Records on the model | Corners | Result | Run |
| --- | --- | --- | --- |
| 100,000 random and burst accesses, with the clock-stop and reset cases | tt, ss, ff, sf, fs | 0 failures in 156,699 checks at each | `make controller-records` |
| Open row idle for 1000 cycles, then the row read back, also with parked words | ff, fs | 0 failures in 9 reads at each | `make model-idle` |
| Controller bench, every line of the operations table | tt | 0 failures in 4934 checks | sign-off run |

![Energy per word against burst length](burst_energy.png)

![Access time by corner](access_by_corner.png)

## Layout

The I/O slice is drawn in Magic and passes DRC, LVS and a capacitance-only extraction. It is 13.39 um wide and 156.4 um tall (2095 um2), wider than the 10 um of four bitcells that the floor plan assumes. The array, decoder, timing block and controller are not drawn yet, so the macro has no GDS or LEF view, and the macro's figures above come from the schematic slice. With the drawn slice in place of the schematic one, the macro misreads in the cycle after any write or landing pulse, random accesses included, and at ss and sf in a read that lands parked words. It also reads wrong bits on the fourth word of a burst read at tt, ss and ff, and its read access time misses 5 ns at ss and sf (doc/notes, Wire loads of the drawn slice).

![Slice layout](slice_layout.png)
