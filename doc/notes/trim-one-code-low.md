# Sixteen levels with the trim one code low

The conversion bench repeats the sixteen-level run with the trim one code below the chosen one and `vramp0` unchanged. At tt (code 7 instead of 8), at fast_hot (code 1 instead of 2) and at slow_cold the 1.48 V cell never fired, so 15 of 16 cells were converted. The other cells moved up by up to 9 codes and the cell at 1.42 V read 242.

The cause is the size of a trim step. The ramp is 3.6% slower one code down, and a cell 0.48 V above the 1.0 V centre then crosses about 9.6 counts later, while the nominal run leaves 6 LSB of clearance at the top. The ladder cannot take finer steps, because its 16 codes must span 1.69 to reach both passive corners.

No fix is in the design yet. The case is kept as the row `cells_converted_trim_low`, listed in `signoff/pending`. Re-centring `vramp0` after a trim change brings the top cell back only to the edge of the window (about code 254), so the calibration must always follow the trim search at the same corner.

Figures are from the `conversion` bench of the `signoff run` of commit d0806d4, on the schematic.
