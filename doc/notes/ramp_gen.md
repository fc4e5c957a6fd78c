# ramp_gen design notes

## 1 Phase margin at fast_hot

With the nulling resistor at about 1/gm of the output device (rppd, 2.9 kΩ) the loop crossed at 25 MHz with 57° of margin at fast_hot, against 60° required. The output pole sits close to the crossover because the ramp carries 16 comparator gates and 0.2 pF of wiring. The resistor was raised to 6.3 kΩ, so its zero lands near the output pole. The margin is now 71° at fast_hot and 79° at tt, and the integrating loop keeps a closed-loop bandwidth above 33 MHz.

## 2 Full scale 14% high

The first DAC scaled its middle mirror by 19/20 and put the tt slope near code 4 (full scale 0.867 V at code 0). The mirror outputs work at 1.7 to 1.9 V more drain voltage than their diodes, and length modulation adds about 10%. The middle mirror's diode was widened to 23 units, which puts the tt full scale at 1.007 V on code 8.

## 3 Integrator operating point in the stability bench

The integrator has no DC operating point, so the stability bench holds its ramp at 1.0 V through the reset switch in weak inversion. With the full DAC current in that switch its transconductance (about 170 µS) loaded the inverting node and cut the loop gain by 4 dB at the crossover. The bench now feeds the DAC 50 nA, the switch shows about 2 µS, and the loop gain agrees with the follower's above 3 MHz. A double-injection check at the input gate of a broken copy agreed with the closed-loop method within 1° and 1% at tt.

Figures are from `signoff sim signoff/corvid_ramp.toml stability` and `trim` at the corner named, on the schematic.
