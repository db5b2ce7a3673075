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

SETUP_HOLD_TABLE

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

TRIM sets the delay from the word line to sense enable in eight steps, code 0 fastest. TRIM_TEXT

## Figures

FIGURE_TABLES

![Energy per word against burst length](burst_energy.png)

![Access time by corner](access_by_corner.png)

## Layout

The I/O slice is drawn in Magic and passes DRC, LVS and a capacitance-only extraction. It is 13.39 um wide and 156.4 um tall (2095 um2), wider than the 10 um of four bitcells that the floor plan assumes. The array, decoder, timing block and controller are not drawn yet, so the macro has no GDS or LEF view, and the macro's figures above come from the schematic slice. With the drawn slice in place of the schematic one, the macro misreads in the cycle after a landing and its access time reaches 5.58 ns at ss (doc/notes, Wire loads of the drawn slice).

![Slice layout](slice_layout.png)
