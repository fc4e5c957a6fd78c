# Comparator current after its decision

A comparator draws 11.1 µA from avdd until the ramp passes its cell and 24.0 µA after, so the channel's active power depends on where the cells lie. With every cell at 1.5 V (no comparator decides) the typical bench gives 1.2349 mW. With every cell at 0.52 V, where every comparator decides in the first clocks of the count, it gives 1.8811 mW. The difference, 196 µA of avdd, is 12.2 µA per comparator. The typical bench therefore reports the larger of the power at VIN and at 0.52 V as `active_power_mw`. At 0.5 V it gives 1.8635 mW, slightly less than at 0.52 V, because the comparators then decide as the count opens and part of the current drawn during the decision falls before the window.

## Current by branch

Each avdd branch of every comparator was fed through its own 0 V source in a probe of the full channel, with the cells at 0.56 + 0.05 k V so that the sixteen comparators decide 16 ns apart (codes 14 to 207). The table below gives the mean current per comparator. "Before" is 300 to 350 ns for comparators 8 to 15, while the ramp is at least 140 mV below their cells. "Just after" is 10 to 35 ns after each of the sixteen outputs rises. "Long after" is 450 to 500 ns for comparators 0 to 5, with the ramp at least 330 mV above their cells. The spread between comparators is under 0.05 µA in every entry.

| branch | devices | before (µA) | just after (µA) | long after (µA) |
|---|---|---|---|---|
| tail and input pair | XMT, wells of XM1, XM2, XMC | 11.09 | 11.13 | 11.15 |
| current comparison, diode leg | XMPA | 0.00 | 8.99 | 11.33 |
| current comparison, output leg | XMPC | 0.00 | 2.39 | 0.03 |
| gain stage load | XML | 0.00 | 1.50 | 1.51 |
| positive feedback | XMF | 0.00 | 0.22 | 0.00 |
| inverter | XI2P | 0.00 | 0.00 | 0.00 |
| power-down clamps | XCPA, XCO2 | 0.00 | 0.00 | 0.00 |
| total from avdd | | 11.09 | 24.23 | 24.01 |
| shifter, from dvdd | XMLA, XMLB, XBUF | 0.00 | 0.00 | 0.00 |

Before the decision the ramp-side device XM1 carries the tail current. Its copy XMB holds `out1` low, and the PMOS mirror has no input, so neither leg of the current comparison conducts. After the decision the cell-side device XM2 carries the tail current, and XMA copies it into the diode XMPA, which draws it from avdd. The output leg XMPC is then cut off, because `out1` is high and XMB has lost its current. `o2` falls, so the quarter-unit load XML conducts through XMR. The step of 12.9 µA long after the decision is 11.3 µA in XMPA and 1.5 µA in XML. Just after the decision the pair is not yet fully steered, and XMPC and XMF still carry the remaining 2.6 µA. The bench difference of 12.2 µA per comparator is a little lower, because at 0.52 V every comparator decides in the first clocks of the count and XMPA carries only 9.0 µA in the first tens of nanoseconds after.

## Switching a fired comparator off

The logic sets `fired` for a cell at its capture, asynchronously to the clock, and holds it until the next preset. Every comparator takes its `en` and `en_b` from the one `level_up` on `pwr`. Switching a fired comparator off would need the sixteen fired bits brought out of the logic and sixteen more shifters to avdd. The codes would not be disturbed by the comparator output itself, because a capture takes only the first rising edge of its strobe.

Driving the existing power-down clamps of a fired comparator would remove the step but not the tail current. XCN2 pulls `n2` to vss, which stops XMA and the 11.3 µA of XMPA, and XCO2 lifts `o2`, which stops XML. XCT pulls the tail to vss while the gate of XMT stays on the shared `vbp_cmp`, so the 11.1 µA of the tail keeps flowing into the clamp. This has three costs for the comparators still deciding:

- The tail falls from one VSG above the cell to vss within the clamp's switching time. The gate overlap of XM1 couples that step onto the ramp. The kick record gives a ramp dip of 1.27 mV and a shift of 0.059 LSB for the decisions of fifteen comparators (doc/records/kick.md), but at a decision the tail moves slowly with the ramp. The tail step was not simulated and is expected to kick harder per comparator.
- The same step reaches `vbp_cmp` through the gate-drain capacitance of XMT and moves the tail and XML currents of every other comparator while the line recovers.
- `fired` rises with the comparator output, when cells a few codes away are deciding. With every cell at one level, all sixteen decide within one or two clocks, so the kick lands on their crossings.

Cutting the tail as well, by switching the gate of XMT to avdd, would save another 11.1 µA, but it moves the whole gate charge of XMT against `vbp_cmp`. A clamp on `n2` alone disturbs the others least. XM2 stays in saturation with its drain at vss, so the tail and the ramp side do not move. That clamp removes 11.3 µA per fired comparator, about 0.60 mW at the worst input (16 × 11.3 µA × 3.3 V, an estimate from the probe that was not simulated). It needs a device in the comparator and a signal from the logic per cell. The kick of its switching would have to be measured as in the kick record before it is used. The `active_power` row (2.8 mW) is met at the worst input with 0.92 mW to spare, so the comparator and the logic are unchanged.

## Runs

The table below gives the run behind each figure.

| figure | run |
|---|---|
| 1.2349 mW (every cell at 1.5 V), 1.8811 mW (every cell at 0.52 V) | `VIN=1.5 signoff sim signoff/corvid_ramp.toml typical --corner tt`, ramp_gen extracted and the other blocks on the schematic, circuits and benches of commit c7a28cd (trim code 8, `vramp0` 0.44806 V) |
| 1.8635 mW (every cell at 0.5 V) | the same with `VIN=0.5` |
| branch currents | a probe deck outside the project at tt: `benches/channel.sp` of 95e7e41 on the leaf netlist of a typical run of 3e3096b, recorded as its schematic one and not checked again (spice/ differs from 95e7e41 only in its banners), each avdd branch of the comparator subcircuit fed through its own 0 V source and every branch current saved, trim code 8 and `vramp0` 0.44806 V |
| kick of fifteen decisions | `make records-kick`, tt, commit d87e5be-dirty |
