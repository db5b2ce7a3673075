# Controller delay and read energy

The transistor benches gave the controller's d_cosim model a delay of 1.5 ns until the controller went through its flow. The routed controller's slowest clock-to-decision delay is 6.02 ns at the slow corner with a 5% derate (input to decision 5.21 ns), so every bench first took 5.97 ns at every corner. With it, `signoff sim signoff/noaburst.toml energy --corner tt` gave a held read of 1.82 pJ against 1.75 pJ and a burst ratio of 0.608, over the 0.6 of read_energy_ratio. The pattern still read every word at every corner, but line_overshoot at fs moved with the delay: 96.6 mV at 5.97 ns and 103.9 mV, over its 100 mV, at 5.85 ns (`signoff sim` of the pattern at fs on copies with those defaults), against 99.1 mV at 1.5 ns.

Cause: at 5.97 ns the register path's new decision arrives after the fall of CLK, while the decision latches are open, and it is computed from the new state with the last cycle's inputs. That intermediate decision passes through the latches into the row predecode, the column decode and the pulse gates, and then the input path's decision, about 2 ns later, switches them back. At 1.5 ns both arrive while CLK is high and the latches are closed. A typical controller is as fast as its typical Liberty says, 2.62 ns from the clock, which is still inside the high phase.

Fix: each corner takes the flow's figure for its own supply, the slow Liberty's at 1.62 V (ss, sf), the typical one's at 1.8 V (tt), the fast one's at 1.98 V (ff, fs), in spice/control.sp. In the sign-off run on that commit the energy bench at tt gives 0.597 and line_overshoot at fs 99.1 mV, and every row but average_power is met. The slow figure at ss and sf keeps the setup case, and `make hold-race` runs the pattern at ff with the fastest clock-to-decision delay, 0.72 ns, for the hold case.
