# ramp_gen layout notes

## 1 Drawn core

`layout/ramp.py` draws `ramp_gen` with gdstk from the kit's own PCells, which `layout/kit_cells.py` generates one at a time through KLayout. Every transistor that matters for matching is split into unit devices of one finger, each in its own diffusion, so that matched devices can be interleaved freely and every unit sees the same surroundings. XM11 and the wide DAC switches (XSA1, XSE2, XSD3) are single kit cells with all their fingers. The units stand in rows of one device type, with a tap strip along the top of each row. Under each row runs a channel of Metal3 tracks, one per net of the row. Sources and drains drop to their tracks on Metal1, and gates are strapped above the fingers and drop on Metal2 in the gap beside the unit. Nets that reach more than one channel, and every port, are joined by vertical Metal4 trunks placed near the middle of their drops. Cint, Cc and Rz sit above the rows, with their own channel below them. Ports are labelled on their Metal4 trunks.

The rows are listed below from the bottom up.

| row | devices | arrangement |
|---|---|---|
| 1 to 5 | XMA0 to XMA2 (1u/2u units) | common-centroid grid of 5 by 21 with 5 dummies inside, dummies at the row ends |
| 6 | XMA0C, XMAC (5u/1u), DAC switches, XIN3, XKN3, XKN4, XKN6 | XMA0C and XMAC ABBA with dummies |
| 7 to 9 | XME0 to XME2 (2u/2u units) | common-centroid grid of 3 by 21 with 3 dummies inside |
| 10 to 12 | XMD0, XMD3, XMD1, XMD2 (1u/1u units) | common-centroid grid of 3 by 33 with 3 dummies inside |
| 13 | XMD0C, XMDC (5u/0.5u), XSD3, XSD5, XIP3, XMDC2, XKP4, XKP7 | XMD0C around XMDC, with dummies |
| 14 | XMB2, XMB5, XM3, XM4, XM12 (2u/1u sinks) | XM3 and XM4 in two ABBA groups either side of the XMB2 and XMB5 diodes, XM12 split over both ends |
| 15 | XM1, XM2 (5u/0.5u) | ABBA ABBA with dummies, own well on `tail` |
| 16 | XM5, XM6, reset and steering switches, clamps | XM5 and XM6 ABBA with dummies |
| 17 | XM7 to XM11, XMB6, clamps XKP1 to XKP3, XKP5, XKP6 | XM7 and XM8 ABBA, XM9 and XM10 ABBA, dummies |
| 18 | XM0, XMB1, XMB3 (4u/2u) | XM0 split around the two bias units, dummies |

The DAC is drawn from the settled ladder of commit a498f22, and the OTA's power-down clamps XKP5 and XKP6, added to the schematic for the operating point of mismatch samples, were drawn into row 17 afterwards (LVS matched again with `signoff extract signoff/ramp_gen.toml ramp_gen`). Its unit counts and the rows of each array are set at the top of the script, so a change of count is one edit there. In each DAC grid the units go in pairs mirrored about the centre place, so that every device's centroid lies exactly on the centre in both directions. One odd unit takes the centre, and each further device with an odd count takes three places whose centroid is the centre, the mirror image of those three going to the next such device or to three dummies. For that reason every grid has an odd number of rows and columns. The pairs are interleaved in proportion to the counts. A grid that cannot be built this way falls back to a bounded search of unit swaps.

Cint has its bottom plate on `ramp` and its top plate on `inv`, as in the schematic.

The core measures 99.3 by 270.6 µm (26871 µm²). The picture `doc/ramp_gen_layout.png` shows the drawn layers of that layout (wells, diffusion, poly, metals and MIM). It was made by `make layout-figure` at commit d4ae422, from the GDS that `layout/ramp.py` draws, and names that commit in its own comment.

## 2 Verification

The figures below come from `signoff run signoff/ramp_gen.toml -j 1` of the layout of commit d4ae422 with the lone bench of commit a44949b, on the extracted netlist (capacitance only).

| item | result |
|---|---|
| KLayout DRC, the kit's deck (density and antenna rules not run) | no violation |
| LVS, Magic and netgen | 60 devices and 14 ports match |
| wiring capacitance | 1124 fF |
| ramp deviation alone, tt (trim code 10) | 0.795 mV |
| ramp deviation alone, slow_cold (trim code 13) | 0.190 mV |
| ramp deviation alone, fast_hot (trim code 7) | 1.547 mV |
| planted fault, Cint plates exchanged | caught by LVS |

The bench `benches/ramp_alone.sp` feeds the core from the output branches of `bias_ref` built of kit devices and a 5 µA bench source, so its current does not follow the corner as the reference's does, and its trim codes differ from the channel's. Section 7 explains why the deviation is much larger than on the schematic.

The channel configuration simulates the extracted core in every bench. The table below compares a few of its benches with the same runs on the schematic (`signoff sim signoff/corvid_ramp.toml BENCH --corner CORNER`, with and without `--schematic`), all at commit d4ae422. CPU times are of the whole `signoff sim` command, which includes the extraction.

| bench, figure | schematic | extracted |
|---|---|---|
| stability, phase margin tt / slow_cold / fast_hot (deg) | 78.7 / 86.4 / 70.6 | 73.7 / 81.0 / 66.1 |
| stability, CPU time at tt (s) | 6.7 | 41.0 |
| trim, code and full-scale error at tt (%) | 11, 1.66 | 11, 1.38 |
| trim, reach at tt (%) | 26.7 | 26.7 |
| ramp_linearity, deviation at tt (mV) | 0.128 | 0.118 |
| ramp_linearity, CPU time at tt (s) | 264 | 658 |
| wakeup, wake-up at tt (ns) | | 109.6 |

The extracted core has 402 transistors, dummies included, against 57 in the schematic, because every unit and every finger is a device of its own in the extraction. That sets most of the extra CPU time. The other benches of the channel, and these benches at the other corners apart from the phase margin, have not been run on the extracted core. These runs use the `bias_ref` of this branch, not the one redesigned together with the ladder.

## 3 NWell enclosure of the tap strips

The first drawing failed NW.e1 at 15 places, because the row well enclosed the n+ tap strip by 0.6 µm where a tap inside ThickGateOx needs 0.62 µm. The well of each PMOS row now encloses its tap strip by 1.0 µm.

## 4 Metal3 notch between via pads

Once the trunks moved next to the devices, a via pad on a trunk could land 0.07 µm from a source or drain pad on the same track. Both pads stood 0.05 µm proud of the track, which left a notch that failed M3.b. The Metal3 pads are now exactly as high as the track.

## 5 Phase margin lost to long tracks

In the first drawing every trunk stood at the right edge of the block and each track ran the full width to reach it. With that extraction the ramp loop had 63.6° of phase margin at tt, against 79.1° on the schematic, and the folding nodes carried about 15 fF of coupling each to `inv` and to each other. The trunks were moved to the middle of their drops, and the rows were reordered so that the folding nodes join neighbouring rows (sinks, input pair, cascodes). With the earlier DAC the margin then came to 74.7° at tt, 82.4° at slow_cold and 66.7° at fast_hot, against 79.1°, 86.8° and 70.9° on the schematic (`signoff sim signoff/corvid_ramp.toml stability` at each corner). Section 2 has the figures with the settled ladder.

## 6 Operating point of the ramp benches

The first `ramp_alone` deck fed `vbp_ota` and `iramp` from bias branches without the cut switches and clamps of `bias_ref`. With `en` low at the start, the OTA tail then still ran while the clamps in `ramp_gen` held its sinks off, a state that the channel never reaches, and ngspice found the operating point only by its transient fallback. The bench now has the cut switches and clamps of `bias_ref`, and source stepping finds the operating point at tt.

The fallback still appears. With the present layout, `ramp_alone` fell back in one of its runs at tt, two at slow_cold and none at fast_hot. With an earlier layout `trim` fell back once in its 16 runs at tt, and on the schematic it never did. Its cause has not been found, and signoff prints a note whenever it happens. The fallback starts from a state in which `en` is low and every node of the core is clamped, and the reset is released 200 ns later.

## 7 Trim DAC still settling when the ramp starts

With the settled ladder drawn, the deviation of the core alone at tt rose from 0.032 mV on the schematic to 1.01 mV on the extraction (`signoff sim signoff/ramp_gen.toml ramp_alone --corner tt`, with and without `--schematic`, trim code 10 both times). In a copy of that deck run by hand at code 10, removing the wiring capacitors of `dac_low` and `dac_out` from the extracted netlist brought it back to 0.06 mV, and probes of the DAC nodes show why. The three mirrors of the ladder start one after the other after `en`, each charging the gates of its own large unit array from a few µA. On the schematic `dac_low` is within 2 mV of its final 0.600 V about 190 ns after `en`. On the extraction it is still at 0.50 V when the reset opens 200 ns after `en`, and comes within 2 mV of its final value about 50 ns later, so the ramp starts while the DAC current still rises.

The tracks of `dac_low` and `dac_out` ran side by side in the channels of the last mirror, and the step of `dac_out` at the release coupled straight into the mirror gate. They now keep the `vss` track between them, which brought the deviation at tt to 0.82 mV. With the lone bench then fed through cascoded units as in the redesigned reference, the deviation is 0.79 mV at tt, 0.19 mV at slow_cold and 1.55 mV at fast_hot, so fast_hot keeps only 0.45 mV of margin. On the schematic the same bench gives 0.034 mV at fast_hot. The remaining slowness belongs to the circuit, because the schematic alone is settled only 10 ns before the release. A faster start of the ladder (a start-up current into its diodes, or a smaller last mirror) is left open. The row holds as it is. In the channel's `ramp_linearity` bench at tt, where `bias_ref` feeds the core, the extracted deviation is 0.118 mV, which suggests that the ladder is settled there before the ramp starts. The start of the lone bench's reference has not been compared with that of `bias_ref`.
