# Select driver strength against margin and overshoot

The NAND that merges the three select requests (selany in the timing block) drives the four SEL gates. With the other energy changes in place, one run each of the pattern at sf on the schematic gave:

| selany | Smallest random-read differential at SAE | Highest line above VDD |
| --- | --- | --- |
| nand3_1 | 150 mV | 92 mV |
| nand3_2 | 201 mV | 115 mV |

The stronger gate opens SEL earlier, so the data lines share more of the selected pair's charge, but its sharper falling edge couples through the mux's read pass gates and lifts the lines above the 100 mV that the pulse-ordering rules allow. The nand3_1 is kept, because it meets both and draws less. The random read at sf then sits at the 150 mV floor with no margin, which the next change to the read path must restore, for example by a select driver with a fast rise and a slow fall.
