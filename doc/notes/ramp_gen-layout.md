# ramp_gen layout notes

## 1 Drawn core

`layout/ramp.py` draws `ramp_gen` with gdstk from the kit's own PCells, which `layout/kit_cells.py` generates one at a time through KLayout. It reads every device, size and net from `spice/ramp_gen.spice`. Every transistor that matters for matching is split into unit devices of one finger, each in its own diffusion, so that matched devices can be interleaved freely and every unit sees the same surroundings. Only XM11 is a single kit cell with all its fingers. The units stand in rows of one device type, each unit centred on the middle line of its row, with a tap strip along the top of each row. Under each row runs a channel of Metal3 tracks, one per net of the row. Sources and drains drop to their tracks on Metal1, and gates are strapped above the fingers and drop on Metal2 in the gap beside the unit. Nets that reach more than one channel, and every port, are joined by vertical Metal4 trunks placed near the middle of their drops. Cint, Cc and Rz sit above the rows, with their own channel below them. Ports are labelled on their Metal4 trunks.

The rows are listed below from the bottom up.

| row | devices | arrangement |
|---|---|---|
| 1 | XNP0a to XNP3b (0.5u/0.5u) | PMOS of the four NAND gates, bit by bit |
| 2 | XNN0a to XNN3b (1u/0.5u) | NMOS of the four NAND gates, bit by bit |
| 3 | XL1_0 to XL15_3 (1u/0.5u), XKN3 | links in order of segment, the `iramp` clamp last |
| 4 to 12 | XD0, XD1 to XD15, XO (L 9u) | common-centroid grid of 9 by 5 (section 2), dummies at both row ends |
| 13 | XMB2, XMB5, XM3, XM4, XM12 (2u/1u sinks) | XM3 and XM4 in two ABBA groups either side of the XMB2 and XMB5 diodes, XM12 split over both ends |
| 14 | XM1, XM2 (5u/0.5u) | ABBA ABBA with dummies, own well on `tail` |
| 15 | XM5, XM6, reset and steering switches, clamps | XM5 and XM6 ABBA with dummies |
| 16 | XM7 to XM11, XMB6, clamps XKP1 to XKP3, XKP5, XKP6 | XM7 and XM8 ABBA, XM9 and XM10 ABBA, dummies |
| 17 | XM0, XMB1, XMB3 (4u/2u) | XM0 split around the two bias units, dummies |

Cint has its bottom plate on `ramp` and its top plate on `inv`, as in the schematic.

The core measures 92.6 by 273.6 µm (25321 µm²), from the bounding box of `build/layout/ramp_gen.gds` drawn by `make layout` on the working tree over b297ce1 with the one-mirror trim DAC. The drawing of b297ce1 itself, with the cascaded DAC, measured 99.3 by 270.6 µm (26871 µm², `python3 layout/ramp.py` on an export of that commit), so the core is 5.8% smaller. The picture `doc/ramp_gen_layout.png` shows the drawn layers of the present layout (wells, diffusion, poly, metals and MIM). It was made by `make layout-figure` on the same working tree, and its own comment names b297ce1, the commit under that tree.

## 2 Trim DAC array

The DAC is one NMOS mirror of L 9 µm: the diode base XD0 (20 fingers of 2.08 µm), fifteen one-finger segments XD1 to XD15 (2.665 µm down to 1.58 µm) and the output XO (8 fingers of 2.1 µm). Code c takes the segments XD1 to XDc out of the diode. The grid below is listed from its top row down, as drawn in rows 12 to 4. Every row also has a dummy at each end, which is left out here.

| grid row | column 1 | column 2 | column 3 | column 4 | column 5 |
|---|---|---|---|---|---|
| 9 | XO | XD0 | XO | XD0 | dummy |
| 8 | XD0 | XO | XD0 | XO | XD0 |
| 7 | XD14 | XD0 | XD4 | XD0 | XD12 |
| 6 | XD10 | XD0 | XD2 | XD0 | XD8 |
| 5 | XD5 | XD0 | XD15 | XD0 | XD6 |
| 4 | XD7 | XD0 | XD1 | XD0 | XD9 |
| 3 | XD11 | XD0 | XD3 | XD0 | XD13 |
| 2 | XD0 | XO | XD0 | XO | XD0 |
| 1 | dummy | XD0 | XO | XD0 | XO |

The segments fill the odd columns of the five middle rows, with diode units between them. They stand in mirrored pairs about the centre, (XD1, XD2) nearest to it, then (XD3, XD4) and so on, and XD15 takes the centre. At an even code the segments left in the diode are therefore balanced about the centre, and at an odd code they are off by the one segment whose partner has left. The rest of XD0 and all of XO fill the two outer rows at each end in mirrored pairs, and the two dummies inside the grid take opposite corners. `dac_array` in `layout/ramp.py` builds the grid from the unit counts of the schematic, and `tests/test_layout_arrays.py` checks it.

The nine rows of the array share the height of the widest finger (2.665 µm) and the depth of the fullest channel (five tracks), so they stand at one pitch of 11.19 µm. Because every unit is centred on its row's middle line (snapped to the 5 nm grid) and all units have the same length, a mirrored pair in the grid is mirrored on the chip too. The array is 73.8 µm wide over its end dummies and 94.7 µm tall from the bottom of its first row to the top of its last tap strip. Computed from the unit positions that `layout/ramp.py` places on the working tree, the width-weighted centroids of XD0 and XO coincide. The centroid of the diode side (XD0 and the segments still in it) lies at most 0.82 µm from that of XO in either direction at the odd codes, and at most 0.11 µm at the even codes, where only the unequal widths within a pair remain.

In the outer rows, the only rows that hold `dac_out`, its track lies below the `vss` track, which separates it from `iramp` above. The step of `dac_out` when the reset opens must not reach the mirror gate that sets its current. The segment drains, which sit on `iramp` through their links while in the diode, have their tracks on the gate's side for the same reason. The trunk of `dac_out` stands over the right-hand end dummies of the array, away from the trunks of `iramp` and the segments. In the extraction of section 3, `dac_out` carries 2.0 fF to `iramp` and 1.0 fF to all segment drains together.

## 3 Verification

The figures below come from `make layout SIGNOFF_FLAGS="-j 2"` (the kit DRC, then `signoff run -j 2 signoff/ramp_gen.toml`) on the working tree over b297ce1. That tree holds the one-mirror trim DAC in `spice/ramp_gen.spice` and the lone bench as revised for it (20 µA into `iramp`, trim search from a 0.45 V start and the chosen code run again from 0.40 V). The deviations are of the extracted netlist (capacitance only), and the verdict was SIGNOFF PASS.

| item | result |
|---|---|
| KLayout DRC, the kit's deck (density and antenna rules not run) | no violation |
| LVS, Magic and netgen | 99 devices and 14 ports match |
| wiring capacitance | 852.6 fF |
| ramp deviation alone, tt (trim code 8) | 0.585 mV |
| ramp deviation alone, slow_cold (trim code 10) | 0.311 mV |
| ramp deviation alone, fast_hot (trim code 5) | 0.771 mV |
| planted fault, Cint plates exchanged | caught by LVS |

The same bench was run on the schematic with `signoff sim signoff/ramp_gen.toml ramp_alone --corner tt,slow_cold,fast_hot --schematic -j 2` on the same tree. It chose the same codes and gave the deviations below.

| corner | schematic (mV) | extracted (mV) |
|---|---|---|
| tt | 0.513 | 0.585 |
| slow_cold | 0.361 | 0.311 |
| fast_hot | 0.527 | 0.771 |

The extracted core has 188 transistors, dummies included, against 96 in the schematic. The channel configuration's benches have not been run on this layout.

## 4 Mirror gate still settling when the ramp starts

In the runs of section 3 the larger deviation always came from the 0.45 V start, and the ramp's deviation is set by how far `iramp` has settled when the reset opens. The mirror gate holds about 90 µm of gate width at 9 µm length, which the bench's 20 µA must charge after `en`. The extraction adds 223 fF of wiring from `iramp` to `vss`, spread over the gate straps, poly and tracks of the 43 mirror units in nine rows. In copies of the tt and fast_hot decks of that run with only this capacitor removed, run by hand with ngspice, the deviation fell to 0.061 mV at tt and 0.113 mV at fast_hot. Coupling is not the cause, since `dac_out` carries only 2.0 fF to `iramp`. The row holds with 1.2 mV of margin at fast_hot. A faster start of the mirror gate, or shorter gate straps and tracks on `iramp`, is left open.

## 5 Drawing rules found on earlier drawings

The first drawing failed NW.e1 at 15 places, because the row well enclosed the n+ tap strip by 0.6 µm where a tap inside ThickGateOx needs 0.62 µm. The well of each PMOS row encloses its tap strip by 1.0 µm.

Once the trunks moved next to the devices, a via pad on a trunk could land 0.07 µm from a source or drain pad on the same track. Both pads stood 0.05 µm proud of the track, which left a notch that failed M3.b. The Metal3 pads are exactly as high as the track.

In the first drawing every trunk stood at the right edge of the block and each track ran the full width to reach it. With that extraction the ramp loop had 63.6° of phase margin at tt, against 79.1° on the schematic, and the folding nodes carried about 15 fF of coupling each to `inv` and to each other. The trunks were moved to the middle of their drops, and the OTA rows were ordered so that the folding nodes join neighbouring rows (sinks, input pair, cascodes), which brought the margin to 74.7° at tt with an earlier DAC (`signoff sim signoff/corvid_ramp.toml stability`).

The first `ramp_alone` deck fed `vbp_ota` and `iramp` from bias branches without the cut switches and clamps of `bias_ref`. With `en` low at the start, the OTA tail then still ran while the clamps in `ramp_gen` held its sinks off, a state that the channel never reaches, and ngspice found the operating point only by its transient fallback. The bench has the cut switches and clamps of `bias_ref`. In the runs of section 3 every operating point converged without that fallback.

## 6 History

Up to b297ce1 the trim DAC was a cascade of three mirrors with cascodes and bit switches, drawn in thirteen rows below the OTA as three common-centroid grids of 1 to 2 µm long units. Its last run, `signoff run signoff/ramp_gen.toml -j 1` on the layout of d4ae422 with the lone bench of a44949b (5 µA into `iramp`), gave 0.795 mV at tt, 0.190 mV at slow_cold and 1.547 mV at fast_hot, with 1124 fF of wiring and 402 extracted transistors. Most of that deviation came from the ladder's last mirror still settling at the release. Its gate and output tracks had first run side by side, and keeping the `vss` track between them is the origin of the separation described in section 2. The channel benches of that layout at d4ae422 gave a phase margin of 73.7° at tt on the extraction against 78.7° on the schematic, and a `ramp_linearity` deviation of 0.118 mV at tt.
