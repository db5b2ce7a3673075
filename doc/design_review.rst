Design review
=============

The plan was reviewed twice before circuit work, by reading it against the specification with kit data for numbers. Each finding below gives the failing case, its severity, the fix that the design carries, and the test or run that covers it with its status. Findings R1 to R10 come from the first review and S1 to S6 from the second. Findings T1 to T21 come from a third review, which read the first circuit's netlists and waveforms at trim code 3 and then the revised energy plan. A status of open means that the covering test or run is named but has not passed on the present circuit. Unless a row names another run, the figures of rows T1 to T21 come from one whole ``signoff run signoff/noaburst.toml`` on the schematic netlists of the revised circuit, at trim code 2, and `.ci/run` on a clean clone of the same commit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - A held read after a random read of the same row: a precharge pulse started from CLK saw the old request and wiped the held differential.
     - breaks function
     - The controller decides while CLK is low, dlxtn latches hold the decision through the high phase, and every pulse is CLK gated by latched levels.
     - pattern (a held read straight after a random read), met at all five corners in the whole signoff run on the schematic (0 bit errors, 24 words)
   * - R2
     - Parked low bitlines float above 150 mV at 125 C before and during the landing pulse.
     - breaks burst_write_low_bitline
     - The keeper has a cross-coupled NMOS pair, enabled by HOLD from the end of the column's drive to the end of the landing.
     - burst_write (low_bl_mv), met at all five corners in the whole signoff run on the schematic (highest 31.5 mV at ff). The 1 us stopped-clock run is not run yet.
   * - R3
     - A burst write after a read of another row, or of its own row, split into two pulses or landed in the wrong row.
     - breaks the single-pulse requirement
     - Separate read age and park age; the first parked word opens the row and starts the park age, and the forced landing comes at park age 3.
     - burst_write (one cycle after a read of the row, wl_pulses), met at all five corners in the whole signoff run on the schematic (one pulse, no wrong cell)
   * - R4
     - A read of another row behind an open burst took about 9 ns at ss.
     - breaks access_time
     - READY (see S2): the landing takes its own cycle and the read follows at the next edge.
     - access (tcq_open_burst_ns, included in tcq_ns), pattern (an open burst, then a read of another row), met at all five corners in the whole signoff run on the schematic (open-burst read 3.44 ns at ss)
   * - R5
     - A read of a parked word during its landing pulse shared data-line charge onto the parked low line at sf.
     - breaks function
     - A read of a parked word is a held read with no pulse, and a read that needs a pulse selects only its own unparked column.
     - pattern. The 40-cycle pattern of the whole signoff run on the schematic held a read of a parked word and its read-back from the cells, but no read that lands parked words and senses an unparked column, no READY-low read at park age 3 and no rewrite of a parked word (T6). The pattern now reaches all three (see T6) and passed in the tt pattern run with 0 bit errors in 34 words. Open at the other corners.
   * - R6
     - A slow or stopped clock strands held reads, because ages count edges.
     - loses data
     - Parked words are latched by the keeper. BURST_EN high needs a minimum clock frequency of 100 MHz, and a host drops BURST_EN for one cycle before it stops CLK, which closes the row (S4).
     - hold (at the 10 ns period), met at all five corners in the whole signoff run on the schematic (lowest 250 mV at sf). The stopped-clock run is not run yet.
   * - R7
     - The offset budget per device gave more than 40 mV.
     - breaks sa_offset
     - The whole amplifier is budgeted at a sigma of 10 mV, each device its own instance.
     - offset (50 fixed-seed samples, five corners), met at all five corners in the whole signoff run on the schematic (largest 29.0 mV at ff)
   * - R8
     - CI time was understated, and a whole-macro trim sweep ran past the time-out.
     - breaks the CI time limit
     - Each bench is timed at tt and ff before the next is added; the trim search uses a short read bench.
     - the note Bench times in doc/, measured at tt and ff. The pattern was cut from 44 to 40 cycles and runs 306 s at tt against 300 s, and hold runs 93 s against 60 s because it simulates the whole macro. Both overruns are written down there. The pattern now has 57 cycles to reach every line of the operations table (T6) and took 475 s in the tt pattern run, over the 300 s budget, and the bench times do not list that run yet
   * - R9
     - A held read cost about twice the planned energy.
     - eats the read_energy_ratio margin
     - A held read switches only the data-line equaliser, one column select, SAE, the four sense latches and DOUT, and both energy runs read the same data.
     - energy (e_random_pj, e_held_pj, burst_ratio), ratio met at tt (0.555), but a held read costs 2.03 pJ against the planned 0.4 pJ. The fixed energy of every cycle is described in the note on average power in doc/notes
   * - R10
     - The launch budget was below a flip-flop's clock-to-Q.
     - eats the access margin
     - With R1's latches the decision is ready at the edge; the controller's delay moves into the setup time.
     - access (tcq_ns at every corner), met at all five corners in the whole signoff run on the schematic (3.52 ns at ss). The flow's setup slack is not built yet.
   * - S1
     - An open row idle for 1000 cycles at fs: a pulse without precharge writes the decayed bitlines into the cells.
     - breaks function
     - Every pulse precharges unless words are parked. Parked words land at the first idle cycle or by park age 3, and the first parked word precharges the row, so no pulse meets bitlines older than six cycles.
     - decision rule, built into the controller. The long-idle case at fs and ff is not run yet.
   * - S2
     - An access to another row while words are parked cannot fit one cycle, and its read was left out of tcq_ns.
     - breaks access_time
     - READY output. The controller spends one cycle landing with READY low, and the host presents the access again at the next edge.
     - access (the open-burst read is part of tcq_ns), pattern (a read of another row behind an open burst), met at all five corners in the whole signoff run on the schematic. The stalled read is part of tcq_ns
   * - S3
     - No row checked a random read's differential against the offset away from typical.
     - misses a failure
     - The pattern check counts a bit as an error when the differential at SAE is under 40 mV in the direction of the data, at every corner.
     - pattern (sae_margin_mv printed), smallest margin 942 mV at sf, no read under 40 mV, in the whole signoff run on the schematic
   * - S4
     - After the prescribed clock stop, columns stay marked as held and the first read after restart senses decayed bitlines.
     - loses data
     - A cycle with BURST_EN low ends with no open row and no held or parked columns, after any landing.
     - decision rule, built into the controller. The stop and restart sequence belongs to the controller bench, which is not built yet.
   * - S5
     - Three held reads of one word each share data-line charge with its low bitline.
     - eats the burst_hold margin
     - Replaced by T2 and T18. A sensed column is no longer held and a read of the word on DOUT is a DOUT hit, so 0, 1, 1, 1 is one held read and two DOUT hits. The hold bench reads only 0, 1, 2, 3, and the pattern holds 0, 1, 1, 1.
     - hold (dv4_mv) and the pattern, open on the present circuit. The earlier bench with both sequences passed at all five corners on the schematic, with 250 mV at sf from 0, 1, 1, 1.
   * - S6
     - An access with BURST_EN low while words are parked matched two conflicting rows of the operations table.
     - loses data
     - Parked words always land before any precharge; the access waits one cycle behind READY.
     - pattern (a write with BURST_EN low behind an open burst), met at all five corners in the whole signoff run on the schematic
   * - T1
     - A random read at tt: PCB is released at 1.19 ns, the word line is on from 1.16 to 2.65 ns and SAE fires at 2.05 ns with about 1.8 V on the pair, so every pulse swings one line of all sixteen pairs fully (about 1.1 pJ of 5.1 pJ a cycle).
     - misses average_power
     - Partial-swing reads: a read pulse that lands no parked word closes its word line soon after SAE, by a replica column or a weaker cell.
     - power (avg_uw) and energy at tt, and the pattern's smallest differential at SAE (sae_margin_mv) at every corner. The bitcell was weakened (about 33 uA at tt) and a plain read closes its word line at the SAE tap. The smallest differential at SAE is 160 mV (ff) to 304 mV (tt), above 150 mV at every corner. Power fell from 512 to about 458 uW and stays open after three recorded attempts (doc/notes, Average power over the limit).
   * - T2
     - Words 0, 1, 1, 1 at 300 mV: every sensing keeps about 0.54 of the pair, so the third read of word 1 has about 55 mV against 120 mV.
     - breaks burst_hold
     - A sensed column is no longer held, and a read of the word on DOUT is served from DOUT with no pulse and no SAE.
     - hold (0, 1, 2, 3) at every corner and the pattern's DOUT hits (two after a held read, then the words after them). The controller reference test (tests/test_controller_reference.py) shows the RTL taking both rules on every bench's steps. Met: hold.dv4_mv is 295 to 393 mV over the corners and the pattern reads every word.
   * - T3
     - At tt WLEN rises at 1.16 ns and PCB releases at 1.19 ns, so the word line opens against the precharge.
     - eats the read swing
     - PCB is above VDD - 0.1 V before any word line passes 0.2 VDD.
     - access (pcb_to_wl_ps, the smallest gap over the random reads) at every corner, held by the project's row precharge_before_word_line (at least 0). START reads the far end of the PCB line. Met: 334 ps (ff) to 778 ps (ss).
   * - T4
     - The delay chain's CMOS stages follow PMOS as well as NMOS, while the read current is NMOS alone, so SAE fires early at sf once reads are partial-swing.
     - breaks function at sf
     - The read path of the chain follows NMOS current, or a replica column ends the read.
     - pattern (sae_margin_mv) at sf and the crossings at sf, -40 C. Each chain stage's pull-down copies the cell's read path with a long NMOS. Met at the corners: 203 mV at sf in the pattern. The delay chain and bitcell were run at the crossings (doc/crossings.md); the whole-macro pattern was not.
   * - T5
     - DIN reaches a dlxtn latch two buffers after CLK, so its hold time is about 0.2 ns at tt and 0.4 ns at ss by estimate. Inputs move 2 ns after the edge and the d_cosim delay is 1.5 ns, so no bench sees a controller that changes its outputs 0.2 ns after the edge.
     - misses a failure
     - Setup and hold are measured at ss and ff and given in the port table, and the pattern runs once at ff with the flow's fastest controller output delay.
     - the flow bench (flow/run.sh, in CI): routed with no violation, hold slack of 0.12 ns at the fast corner and 0.31 ns at the slow corner with a 5% derate, its output constraints set by the decision latches' window from `make interface-timing`. The pattern at ff with the controller's fastest clock-to-decision delay, 0.72 ns (`make hold-race`, outside CI), read 34 words with no error. The setup and hold times at the pins are in the README's port table. The benches' d_cosim delay is the flow's slowest clock-to-decision delay at each corner's supply (doc/notes, Controller delay and read energy). Met.
   * - T6
     - The 40-step pattern, replayed through the controller, had no landing read of an unparked column, no READY-low read of a parked word at park age 3, no rewrite of a parked word (a controller that never drops HOLD gave identical outputs), no LAST-high commit before park age 3, and no read-back of the unparked words of landed rows. R5 claimed the first.
     - misses a failure
     - The pattern (57 cycles, 34 checked words) adds these cases, and R5 is corrected.
     - tests/test_pattern_coverage.py finds every line of the operations table and each listed case in the pattern's steps, and tests/test_controller_reference.py shows that an RTL copy that keeps HOLD through a rewrite differs from the reference in the pattern's rewrite cycle. Both pass in make test-measures. Met: 0 bit errors, 0 READY errors and 34 words at every corner.
   * - T7
     - Stalls were typed into the stimulus, the expected file skipped them and nothing read READY, so a READY stuck at 1 passed every bench. The pin had no load.
     - misses a failure
     - READY is loaded like DOUT (10 fF and a host register), saved, and its level for every cycle is in the expected file. The pattern check counts each mismatch as an error (ready_errors, included in bit_errors).
     - pattern at every corner, and the pattern check's tests of READY stuck at 1, one cycle late and high in a stall, which pass. Met: READY matched all 57 cycles at every corner.
   * - T8
     - A checker that sampled the data lines at the end of the cycle instead of at SAE passed all twelve tests and overstated the margin by 257 mV on a tt run. The .meas blocks and the offset bisection had no tests, and measured cycle numbers were typed apart from the step lists.
     - misses a failure
     - The pattern check's tests use data lines that reach their value at SAE and move on after it, DOUT that switches inside the cycle and READY that switches between edges. Every .meas block and the offset bisection run on small ngspice decks with known answers, unequal worsts in both orders and a missing node. Measured cycles come from the step lists.
     - make test-measures, which passes in under a minute.
   * - T9
     - At ff the array supply gives 0.154 uA, and the bitlines feed 0.012 uA more into the cells through the keepers.
     - understates standby_leakage
     - The leakage bench senses the bitline current into the array and adds it.
     - leakage (array_ua) at ff, which now adds the current from the bitlines into the cells, sensed by zero-volt sources. Met: 0.031 uA at ff.
   * - T10
     - On every random read, at every corner, SEL falls 0.12 to 0.44 ns after SAE passes mid-supply. At sf the held high line dipped from 1.58 to 1.44 V.
     - eats the burst_hold margin
     - SEL is below 0.2 VDD before SAE passes 0.5 VDD, on random and held reads.
     - access (sel_to_sae_ps on random reads) and hold (sel_to_sae_ps on held reads) at every corner, held by the project's rows select_before_sense_random and select_before_sense_held (at least 0). SAE now fires only once the far ends of all four SEL lines are low. Met: 196 to 471 ps on random reads and 169 to 426 ps on held reads.
   * - T11
     - After the edge that follows a read, DL reaches 2.12 V at tt and 1.98 V at sf on 1.62 V. The cause is not traced.
     - overstresses the data lines
     - The cause is found and removed. No data line or bitline goes more than 100 mV above VDD.
     - pattern (overshoot_mv, the highest data line or bitline over the run) at every corner, held by the project's row line_overshoot (at most 100 mV). The cause was the sense amplifier's reset (doc/notes, Data lines kicked above VDD by the sense amplifier's reset), and the precharge release kicked the bitlines too (doc/notes, Bitlines kicked above VDD at the precharge release). Met: 74 to 99 mV, with sf at 98.5 mV the thinnest.
   * - T12
     - At sf, in the read after a write, SEL opened with DL at 1.40 V and DLB at 1.51 V, 110 mV the wrong way.
     - eats the read margin
     - The data lines are within 10 mV of each other before SEL opens, also after a write.
     - pattern (dl_equalise_mv, the largest data-line difference as SEL first rises through 0.02 VDD on a sensed read) at every corner, held by the project's row data_line_equalise (at most 10 mV). DLEQB now equalises through the whole low phase and comes back on as the write driver lets go. Met: 0.3 to 3.2 mV. Read at 0.05 VDD the figure was 11.7 mV at fs, because hot the NMOS pass gate already shares a full-swing pair's charge there, and at 0.2 VDD it was about 24 mV at tt.
   * - T13
     - RST_N low from time zero with no clock edge: HOLD reads xxxx until the first rising edge, while the other outputs take their reset values.
     - unknown output
     - HOLD is gated with RST_N.
     - controller_reset (bench/controller/reset_tb.sv, Icarus): 0 unknown output bits over 12080 samples of the 16 outputs, from time zero with RST_N low and after its release. A copy of the RTL without the reset gating of HOLD gave 200, the four HOLD bits in each of the 50 samples before the first edge. Met.
   * - T14
     - A reset in the middle of an open burst loses the parked words without landing them, and nothing says so.
     - loses data
     - The port table and the datasheet state that a reset discards parked words.
     - the controller bench's reset case (a reset in an open burst, then the row read back with its earlier data, checked against the bench's own reference), the port table in the README and the datasheet's section Clock stop and reset. Met: 0 failures in 4934 checks.
   * - T15
     - A whole-macro run holds about 2.6 GB. A whole sign-off with eight runs side by side peaked at 20.7 GB of 24 GB, and with one more job on the machine a run was killed for memory.
     - breaks CI
     - make signoff chooses the number of parallel runs from the cores and the available memory at 3 GB a run and prints it, and each bench's peak memory is recorded.
     - the CI log and the bench times, which give each bench's peak memory (2.64 to 2.66 GB for a whole-macro run). A whole sign-off started by hand at -j 6 beside other runs was killed for memory during this work, which is the case this row guards.
   * - T16
     - A 0.42/0.25 pass gate gives about 75 uA at tt, so a word line that closes at the SAE tap still swings 1.8 V. 300 mV needs about 12 uA or a pulse of about 80 ps, and such a pulse cannot land parked words (write word 0 of row 5 with LAST low, read word 2: the pulse clears the parked state and the cells keep old data).
     - breaks function
     - A replica column, or a cell weakened together with its pull-up. Every pulse that lands parked words keeps the write end.
     - burst_write and the pattern's landing read (a read of an unparked word of the parked row), at every corner. The cell was weakened together with its pull-up and writes in 0.30 to 0.78 ns over the corners and crossings (write_cell block runs). Met: no wrong cell and one pulse at every corner, and the pattern reads every word.
   * - T17
     - The first circuit's split leaves about 1.07 pJ unchanged and PCB at 0.48 pJ, so the budget cannot reach 2.1 pJ. A held read near 1.0 pJ against a 1.8 pJ random read gives a burst ratio of 0.66.
     - breaks read_energy_ratio
     - The budget is set from the measured split, and E_held / E_random is kept at 0.4 or less through every change.
     - energy at tt, which prints e_random_pj, e_held_pj, e_burst_pj and burst_ratio. Met, narrowly: burst_ratio 0.588 at tt with 3.79 pJ a random read and 1.73 pJ a held read. E_held / E_random is 0.46, above the 0.4 that the plan aims for, and the 0.85 pJ held read of the budget is not reached (doc/notes, Average power over the limit).
   * - T18
     - Under the new rules words 0, 1, 1, 1 are one held read and two DOUT hits, so the hold bench's fourth access fires no SAE.
     - measures the wrong case for burst_hold
     - The hold row's figure comes from the 0, 1, 2, 3 burst only, and 0, 1, 1, 1 moves to the pattern.
     - hold (dv4_mv) at every corner. A test in make test-measures checks that dv4_mv is taken on word 3 of a 0, 1, 2, 3 burst of held reads. Met at every corner.
   * - T19
     - The fourth word keeps the random read's SAE differential less decay, so a code that gives 80 to 119 mV at SAE passed the plan's 80 mV trim test and fails the 120 mV row.
     - accepts codes that fail burst_hold
     - A code passes at tt when a four-word burst reads with no error and keeps at least 150 mV on the fourth word, and a random read keeps at least 150 mV at SAE at every corner.
     - the trim bench (bench/trim/trim_search.py, in CI at tt) and the hold row. At tt code 0 reads every bit right but keeps 133 mV on the fourth word, code 1 keeps 280 mV, so the search takes code 2 with its guard step, the committed code (trim_code_change 0). An 80 mV test would have passed code 0. The random read's smallest differential at SAE over the pattern is 154 mV at ff. Met.
   * - T20
     - In the plan's text a cycle with BURST_EN low did not clear the read age, so a read after a 10 us stop at ff read a decayed pair. The controller already cleared the row.
     - loses data
     - A cycle with BURST_EN low lands any parked words and ends with no open row and no held or parked column.
     - the controller bench's clock-stop case (BURST_EN low for one cycle, CLK stopped for 1 ms, then a read of the same row must take a precharge and a pulse and read right data, also with words parked), met with 0 failures in 4934 checks at tt and in each corner's 100,000-access record on the model (make controller-records). burst_stop (a burst read, one cycle with BURST_EN low, CLK stopped for 100 us and a read of the same row) at ff, 125 C, outside CI (make stopped-clock), read all six words with a precharge after the stop on an intermediate state of the revised circuit (doc/notes, Idle and mismatch runs).
   * - T21
     - Read row 5 word 3, write words 0, 1 and 2 of row 5 with LAST low, read word 3 again (a DOUT hit) and idle. The landing meets word 3's pairs four cycles after they were precharged and can write them into the cells.
     - loses data
     - A DOUT hit does not stop the park age. At park age 3 the landing fires in the DOUT-hit cycle with READY high. BURST_EN low, a reset or a write to the word clears the DOUT hit.
     - pattern (this sequence on row 5, then the row read back) at every corner, and the controller reference test over the pattern and 1800 random accesses, which passes. Met: the pattern reads every word at every corner.

Findings from the drawn slice
-----------------------------

Running the benches on the extracted slice found the cases below. L1 and L4 are fixed; L2, L3 and L5 are open and listed in signoff/pending as drawn_slice_in_macro, with the cause, three recorded attempts and the next one in Wire loads of the drawn slice, under doc/notes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - L1
     - A held read with four extracted slices on the shared lines: the far end of DLEQB rose later, while the held delay still ran from the local equaliser release, so the held select was open about 0.2 ns and rose to 1.1 V at tt.
     - breaks burst_hold
     - The held delay starts from the far end of DLEQB, where the select opens.
     - slice_hold at every corner in ``signoff run signoff/slice.toml`` (188 to 220 mV, against 8.6 to 166 mV before), and hold on the schematic at every corner (362 to 447 mV). Met.
   * - L2
     - The cycle after a landing, with the drawn bitlines: a half-selected line left near 0.2 V comes back only to about 1.0 V at sf in the PCB window, 0.31 ns wide at ff, and the next random read of that column reads the wrong value. The hold burst, which starts from pairs left apart at the operating point, reads wrong bits at tt, ss and ff.
     - breaks function
     - Less wire on the bitlines (the keepers at the far end of the bitlines), then the precharge sized again against the extracted load.
     - access and hold with four extracted slices (``make macro-slice``). Open.
   * - L3
     - A random read at ss with the drawn slice: the latch regenerates into about 14 fF of wire on each output and the output NOR drives 5 fF more, so the right reads of the access bench, with the kit's netlists, take up to 5.58 ns at ss and 5.01 ns at sf.
     - misses access_time
     - The sense amplifier drawn as one compact block, then its output stage sized again.
     - access with four extracted slices (``make macro-slice``). Open.
   * - L4
     - slice_hold with one slice left the other three slices' gates and wires off the shared control lines, and gave 188 to 226 mV while the same held read in the macro failed.
     - misses a failure
     - slice_hold carries three more extracted slices on the shared lines, with their bitlines on VDD.
     - slice_hold at every corner. Met: it then failed at three corners (8.6 to 166 mV) until L1 was fixed.
   * - L5
     - With four extracted slices, reads after any write pulse in a random stream at tt, and the read that lands parked words at ss and sf, come out wrong.
     - breaks function
     - As for L2.
     - Whole-macro runs, no committed bench. Open.

Findings from the model and the controller's flow
-------------------------------------------------

The model bench, the controller's flow and the interface bench found the cases below. C1 is fixed, C2 is written in the port tables, and C3 belongs to drawn_slice_in_macro in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - C1
     - The d_cosim delay set to the routed controller's slowest clock-to-decision delay at the slow corner, 5.97 ns, at every corner: at tt the register path's intermediate decision passes the open decision latches, the held read costs 1.82 pJ and the burst ratio is 0.608. line_overshoot at fs moved between 96.6 and 103.9 mV with that delay.
     - breaks read_energy_ratio
     - Each corner takes the flow's clock-to-decision delay at its own supply: slow Liberty at 1.62 V, typical at 1.8 V, fast at 1.98 V (doc/notes, Controller delay and read energy).
     - energy at tt (0.597) and pattern at every corner in the sign-off run, and ``make hold-race`` with the fastest delay at ff (0 bit errors, 34 words). Met.
   * - C2
     - A host that launches DIN from a dfxtp_1 on the rising edge of CLK: the DIN flops behind the macro's clock buffers and clock gate hold for 0.67 ns at ss, and the host flop's clock-to-output is 0.55 ns.
     - loses write data
     - None in the macro. The README's port table and the datasheet give the hold, and the host must delay DIN.
     - ``make interface-timing`` at ss and ff. Written down, not fixed.
   * - C3
     - The model bench with the four extracted slices (``make model-slice``) at tt and ss: DOUT does not follow SAE in the third held read and in the following random read, so no SAE to DOUT delay can be measured.
     - breaks the model's parameters
     - As for L2 and L3.
     - ``make model-slice``. Open, with drawn_slice_in_macro.
