# Typical run eight codes high

The first typical run at tt read code 72 in every cell for 0.75 V, against 64 ideal and the 4 LSB limit. The run used `vramp0` = 0.41 V as a fixed value, so the comparator delay (8.8 ns, 27 mV of ramp) and the integrator's start lag were not taken out.

The plan sets `vramp0` per corner so that a 1.0 V cell reads 127.5, and the typical bench now does the same before it converts (one run at 1.0 V, then `vramp0` = 0.443 V at tt). The cells then read 63.

Figures are from `make typical VIN=0.75` (bench `typical`, tt, schematic) before and after the change.
