# ramp_gen design notes

## 1 Phase margin at fast_hot

With the nulling resistor at about 1/gm of the output device (rppd, 2.9 kΩ) the loop crossed at 25 MHz with 57° of margin at fast_hot, against 60° required. The output pole sits close to the crossover because the ramp carries 16 comparator gates and 0.2 pF of wiring. The resistor was raised to 6.3 kΩ, so its zero lands near the output pole. The margin is now 71° at fast_hot and 79° at tt, and the integrating loop keeps a closed-loop bandwidth above 33 MHz.

## 2 Full scale 14% high

The first DAC scaled its middle mirror by 19/20 and put the tt slope near code 4 (full scale 0.867 V at code 0). The mirror outputs worked at 1.7 to 1.9 V more drain voltage than their diodes, and length modulation added about 10%. This was first met by widening a diode, and the cascoded DAC of section 4 removed the cause.

## 3 Integrator operating point in the stability bench

The integrator has no DC operating point, so the stability bench holds its ramp at 1.0 V through the reset switch in weak inversion. With the full DAC current in that switch its transconductance (about 170 µS) loaded the inverting node and cut the loop gain by 4 dB at the crossover. The bench now feeds the DAC 50 nA, the switch shows about 2 µS, and the loop gain agrees with the follower's above 3 MHz. A double-injection check at the input gate of a broken copy agreed with the closed-loop method within 1° and 1% at tt.

## 4 Trim ladder over the whole range

The first ladder spanned 0.748 to 1.29 of nominal with two bits added in one mirror, so its steps were uneven (1.032 to 1.0385) and it could not reach the crossings once they were known (section 3 of the bias_ref notes). Its output mirrors also worked against avdd and moved the slope by about 5% over the supply range.

Each bit now has a ratio of its own: bits 0, 1 and 2 add units to the outputs of the three mirror stages, and bit 3 takes 17 of 62 units out of the PMOS diode. Every output that works against avdd is cascoded from a stacked diode, so the slope moves under 0.3% over the supply range. A perfect ladder with 4% steps reaches a ratio of 1.733 between the slowest and the fastest untrimmed ramp that it can bring within 2% without codes 0 and 15. With small integer unit counts the best found is 1.724, and the simulated steps at tt lie between 1.0391 and 1.0398.

Bit 3 gave about 1% less than its unit ratio with a narrow and with a wide switch, and 1.4% more when the fixed diode units got a matching switch, because the outputs have no switch in their sources and the diode's degeneration sets the weight. The switch is now wide (40 µm), and the unit counts are set above the steps they give as the tt sweep showed, bit 3 by about 1% and bits 0 and 2 by about 0.1%.

Figures are from `signoff sim signoff/corvid_ramp.toml stability` and `trim` at the corner named, on the schematic.

## 5 Operating point with bit 3 set

With bit 3 set, the 17 diode units that leave the PMOS diode kept their gates and drains on `d_dio` while their common source floated behind the open switch. The stability bench at tt then found no DC operating point (gmin and source stepping failed), fell back to a transient operating point and left the integrator unheld. A small PMOS (XSD5), driven by a local inverter, now ties that source to `d_dio` while the bit is set, so the open units sit at VGS 0, and the bench gives 80.2° at tt (`signoff sim signoff/corvid_ramp.toml stability --corner tt`, schematic).

## 6 The trim DAC made one mirror

Sections 4 and 5 describe the cascade of three mirrors that held the trim up to commit b297ce1. Its units ran in weak inversion, so each stage added about 2% of mismatch to the ramp current, and the step from code 7 to 8 changed all four bits at once. It was replaced by one long NMOS mirror whose diode loses one segment per code, described in `doc/notes/trim-dac-matching.md`.
