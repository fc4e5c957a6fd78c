# ramp_gen layout notes

## 1 Drawn core

`layout/ramp.py` draws `ramp_gen` with gdstk from the kit's own PCells, which `layout/kit_cells.py` generates one at a time through KLayout. Every transistor is split into unit devices of one finger, each in its own diffusion, so that matched devices can be interleaved freely and every unit sees the same surroundings. The units stand in rows of one device type, with a tap strip along the top of each row. Under each row runs a channel of Metal3 tracks, one per net of the row. Sources and drains drop to their tracks on Metal1, and gates are strapped above the fingers and drop on Metal2 in the gap beside the unit. Nets that reach more than one channel, and every port, are joined by vertical Metal4 trunks placed near the middle of their drops. Cint, Cc and Rz sit above the rows, with their own channel below them. Ports are labelled on their Metal4 trunks.

The rows are listed below from the bottom up.

| row | devices | arrangement |
|---|---|---|
| 1 to 3 | XMA0 to XMA3 (1u/2u units) | common-centroid grid of 3 by 19, two padding dummies inside, dummies at the row ends |
| 4 | XME0 to XME2 (2u/2u), DAC switches, XKN3, XKN4 | common centroid in one row, dummies at its ends |
| 5 to 7 | XMD0 to XMD2 (1u/1u units) | common-centroid grid of 3 by 15, dummies at the row ends |
| 8 | XMB2, XMB5, XM3, XM4, XM12 (2u/1u sinks) | XM3 and XM4 in two ABBA groups either side of the XMB2 and XMB5 diodes, XM12 split over both ends |
| 9 | XM1, XM2 (5u/0.5u) | ABBA ABBA with dummies, own well on `tail` |
| 10 | XM5, XM6, reset and steering switches, clamps | XM5 and XM6 ABBA with dummies |
| 11 | XM7 to XM11, XMB6, clamps | XM7 and XM8 ABBA, XM9 and XM10 ABBA, dummies |
| 12 | XM0, XMB1, XMB3 (4u/2u) | XM0 split around the two bias units, dummies |

The DAC unit counts and the rows of each array are set at the top of the script, so a change of count is one edit there. Each DAC array starts from an interleaved order and is then improved by a bounded number of sweeps of unit swaps, which bring the centroid of every device onto the centre of its grid, in both directions, and keep like units apart. A grid of ten places or fewer is searched whole. Cint has its bottom plate on `ramp` and its top plate on `inv`, as in the schematic.

The core measures 92.6 by 191.3 µm (17702 µm²). The picture `doc/ramp_gen_layout.png` shows the drawn layers of that layout (wells, diffusion, poly, metals and MIM). It was made by `make layout-figure` at commit f5b69e4, from the GDS that `layout/ramp.py` draws, and names that commit in its own comment.

## 2 Verification

The figures below come from `signoff run signoff/ramp_gen.toml -j 2` of this layout, on the extracted netlist (capacitance only).

| item | result |
|---|---|
| KLayout DRC, the kit's deck (density and antenna rules not run) | no violation |
| LVS, Magic and netgen | 48 devices and 14 ports match |
| wiring capacitance | 534.3 fF |
| ramp deviation alone, tt (trim code 7) | 0.038 mV |
| ramp deviation alone, slow_cold (trim code 11) | 0.032 mV |
| ramp deviation alone, fast_hot (trim code 4) | 0.114 mV |
| planted fault, Cint plates exchanged | caught by LVS |

The bench `benches/ramp_alone.sp` feeds the core from the output branches of `bias_ref` built of kit devices and a 5 µA bench source, so its current does not follow the corner as the reference's does, and its trim codes differ from the channel's.

The channel configuration simulates the extracted core in every bench. The table below compares a few of its benches at tt (and the phase margin at every corner) with the same runs on the schematic (`signoff sim signoff/corvid_ramp.toml BENCH --corner CORNER`, with and without `--schematic`). CPU times are of the whole `signoff sim` command, which includes the extraction.

| bench, figure | schematic | extracted |
|---|---|---|
| stability, phase margin tt / slow_cold / fast_hot (deg) | 79.1 / 86.8 / 70.9 | 74.7 / 82.4 / 66.7 |
| stability, CPU time at tt (s) | 5.9 | 16.2 |
| trim, code and full-scale error at tt (%) | 8, 0.70 | 8, 0.41 |
| trim, reach at tt (%) | 24.9 | 24.9 |
| ramp_linearity, deviation at tt (mV) | 0.133 | 0.128 |
| ramp_linearity, CPU time at tt (s) | 211 | 406 |
| wakeup, wake-up at tt (ns) | 109.6 | 109.6 |

The extracted core has 204 transistors, dummies included, against 45 in the schematic, because every unit and every finger is a device of its own in the extraction. That sets most of the extra CPU time. The other benches of the channel, and these benches at the other corners apart from the phase margin, have not been run on the extracted core.

## 3 NWell enclosure of the tap strips

The first drawing failed NW.e1 at 15 places, because the row well enclosed the n+ tap strip by 0.6 µm where a tap inside ThickGateOx needs 0.62 µm. The well of each PMOS row now encloses its tap strip by 1.0 µm.

## 4 Metal3 notch between via pads

Once the trunks moved next to the devices, a via pad on a trunk could land 0.07 µm from a source or drain pad on the same track. Both pads stood 0.05 µm proud of the track, which left a notch that failed M3.b. The Metal3 pads are now exactly as high as the track.

## 5 Phase margin lost to long tracks

In the first drawing every trunk stood at the right edge of the block and each track ran the full width to reach it. With that extraction the ramp loop had 63.6° of phase margin at tt, against 79.1° on the schematic, and the folding nodes carried about 15 fF of coupling each to `inv` and to each other. The trunks were moved to the middle of their drops, and the rows were reordered so that the folding nodes join neighbouring rows (sinks, input pair, cascodes). The margin is now 74.7° at tt, 82.4° at slow_cold and 66.7° at fast_hot (`signoff sim signoff/corvid_ramp.toml stability` at each corner, extracted ramp), against 79.1°, 86.8° and 70.9° on the schematic.

## 6 Operating point of the ramp benches

The first `ramp_alone` deck fed `vbp_ota` and `iramp` from bias branches without the cut switches and clamps of `bias_ref`. With `en` low at the start, the OTA tail then still ran while the clamps in `ramp_gen` held its sinks off, a state that the channel never reaches, and ngspice found the operating point only by its transient fallback. The bench now has the cut switches and clamps of `bias_ref`, and source stepping finds the operating point at tt.

The fallback still appeared with layouts before the present one: in `trim` once in its 16 runs at tt, and in `ramp_alone` in two runs at slow_cold. With the present layout, neither bench fell back at the corners run (`ramp_alone` at all three, `trim` at tt), and `trim` on the schematic never did. Its cause has not been found, and signoff prints a note whenever it happens. The fallback starts from a state in which `en` is low and every node of the core is clamped, and the reset is released 200 ns later.
