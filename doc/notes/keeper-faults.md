# Planted keeper faults

Two planted faults in the keeper are [[fault]] entries of the sign-off configuration. Each is a patch in tests/faults/ that the faults check applies to a copy of the project, rebuilt with `make cells`, and each is aimed at the burst_hold row, whose fourth-word differential depends on the keeper.

| Fault | Slip | Aimed at | Caught |
| --- | --- | --- | --- |
| keeper_pulldown_gate | the gate of the BL pull-down (M10) on NBL instead of GBL | burst_hold | yes, at tt, ss, ff and fs |
| keeper_diode_pair | the gates of the restoring PMOS pair (M2, M3) on their own drains | burst_hold | no, a listed miss |

Every figure below comes from `signoff sim signoff/noaburst.toml hold` or a block bench on the schematic, run on a copy of the project with the patch applied. A clean figure beside it comes from a copy without the patch, taken at the same time for the hold runs.

## Pull-down gate on NBL

NBL is high whenever HOLD is low, so the pull-down is on outside a park and pulls BL low against the precharge. The fourth word of the hold bench then reads with the wrong sign on every bit.

| Corner | Clean dv4_mv | Patched dv4_mv |
| --- | --- | --- |
| tt | 266.0 | -1893.2 |
| ss | not run | -1602.5 |
| ff | not run | -1701.4 |
| fs | not run | -1889.0 |
| sf | not run | not run |

## Diode-connected pair

With its gates on its own lines, each PMOS of the pair is a diode from the enabled tail to its line. A held pair keeps about 300 mV, which leaves the diode on the low line below its threshold, so it only adds subthreshold current to the low line, and the high line loses its restoring current. Both cost some differential, but far less than the hold row's margin.

| Run | Corner | Clean | Patched |
| --- | --- | --- | --- |
| hold, dv4_mv | tt | 310.6 mV | 290.2 mV |
| write_hold (bench/block/write.toml), change of the held differential over 35 ns | tt | -0.02 mV | -0.04 mV |
| write_hold | ss | -0.01 mV | -0.01 mV |
| write_hold | ff | -1.1 mV | -13.2 mV |
| write_hold | fs | -1.1 mV | -20.4 mV |
| burst_write, cells_wrong and low_bl_mv | tt | not run | 0 and 20.0 mV |

The two hold runs were made on an earlier copy of the circuit, which is why the clean figure differs from the 266.0 mV above. The fault takes about 20 mV from a margin of about 190 mV, so no bench of the configuration catches it, and it stays a listed miss of the faults check.
