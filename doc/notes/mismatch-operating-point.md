# Operating point of mismatch samples

## 1 Symptom

With device mismatch at tt, the operating point of the full channel failed at most seeds. ngspice went through dynamic gmin stepping down to 1e-12 S, failed at the last step without the shunts, failed again in true gmin and source stepping, and then took a transient operating point. At seed 2 the last step sometimes stopped with "singular matrix: check node xdut.xramp.comp" instead. The runner only looked for errors, so every other sample went on silently from the transient operating point. The nominal tt run converged by dynamic gmin stepping.

## 2 Cause

The channel starts powered down. In the OTA of `ramp_gen` the clamps hold `mirror`, `bias_pcas` and `stage1` at avdd, so the sources of the PMOS cascodes, `top_left` and `top_right`, sit between two PMOS (XM7 and XM9, XM8 and XM10) that are both off. Only leakage sets those two nodes (3.294 V at seed 2). Newton steps on such a node are huge, and whether the last gmin step converged depended on the draws.

The table below lists, for each configuration, the seeds at which the operating point fell back to a transient one. Each is an `op` of the channel deck as the conversion bench writes it for seed 2 (trim code 7, vramp0 0.41 V, every cell at 1.0 V), with the header of each seed and nothing else changed. Because extra devices move the draws of every later instance, clamps on other nodes of the same OTA serve as the control.

| clamps added to ramp_gen while powered down | seeds tried | fell back |
|---|---|---|
| none | 1 to 10 | 1, 2, 4, 8, 9, 10 |
| `tail` to vss | 1, 2, 4, 8, 9, 10 | 2, 4, 8, 10 |
| `fold_left`, `fold_right` to vss | 1, 2, 4, 8, 9, 10 | 1, 4, 10 |
| `top_left`, `top_right` to avdd | 1, 2, 4, 8, 9, 10 | none |
| `tail`, `fold_left`, `fold_right`, `top_left`, `top_right` | 1, 2, 4 to 10 | none |

## 3 Fix

Two minimum PMOS clamps, XKP5 and XKP6, tie `top_left` and `top_right` to avdd while `en` is low. Both PMOS beside each node then have their source and drain at avdd, so the clamps add no powered-down current. The channel runner now also refuses a run whose log shows source stepping failing or a transient operating point, because such a start leaves the latches of the channel metastable.
