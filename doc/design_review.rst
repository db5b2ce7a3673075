Design review
=============

The plan was reviewed twice before circuit work, by reading it against the specification with kit data for numbers. Each finding below gives the failing case, its severity, the fix that the design carries, and the test or run that covers it with its status. Findings R1 to R10 come from the first review and S1 to S6 from the second.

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
     - pattern (a read of a parked word, and its read-back from the cells), met at all five corners in the whole signoff run on the schematic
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
     - the note Bench times in doc/, measured at tt and ff. The pattern was cut from 44 to 40 cycles and runs 306 s at tt against 300 s, and hold runs 93 s against 60 s because it simulates the whole macro. Both overruns are written down there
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
     - The hold bench reads words 0, 1, 2, 3 and words 0, 1, 1, 1, and reports the smaller fourth-read differential.
     - hold (dv4_mv), met at all five corners in the whole signoff run on the schematic. Words 0, 1, 1, 1 give the smaller figure (250 mV at sf)
   * - S6
     - An access with BURST_EN low while words are parked matched two conflicting rows of the operations table.
     - loses data
     - Parked words always land before any precharge; the access waits one cycle behind READY.
     - pattern (a write with BURST_EN low behind an open burst), met at all five corners in the whole signoff run on the schematic
