# Trim DAC and reference designed for matching

## 1 The design

The ramp current is iramp (20 uA from bias_ref) scaled by one NMOS mirror in ramp_gen. Every device of the mirror is 9 um long. The diode is XD0 (41.6 um) plus fifteen segments XD1 to XD15 (2.665 to 1.58 um), and the output XO is 16.92 um. Code c leaves XD0 and the segments above c in the diode, so its width is 41.6 um x 1.038^(15 - c) and the slope rises about 3.8% a code. Each code takes exactly one segment out of the diode, so a step depends on one segment's match with the rest and never on a carry between bits.

The segments hang on a chain of link switches. Link k joins seg<k> to the segment above it (seg15 to iramp) through parallel switches gated by the complements of the bits set in k, so it is open only at code k, and a segment stays in the diode while the code is below its number. The complements come from NAND gates with en, which hold every link closed while powered down so that no segment drain floats.

## 2 Mismatch budget

With the kit's constants (delvto sigma 7.0 mV um for sg13_hv_nmos and 4.5 for sg13_hv_pmos) a mirror's current error is (gm/ID) x dVT, so the earlier three-stage DAC, in weak inversion at gm/ID 17 to 22, added about 2% a stage. The new mirror runs at gm/ID 6 (code 15) to 8 (code 0), and its output (152 um2) and diode (375 to 655 um2) give about 0.47% (calc). A step moves by the segment's own error times its share of the diode, about 0.045% (calc for a 14 um2 segment at gm/ID 6.5).

The reference now gives iramp with a sigma of 0.43% (`signoff sim signoff/corvid_ramp.toml startup --schematic --corner tt --samples 10`, circuits of commit f4704b0), against 1.89% before. Its pair is three segments against sixteen at L = 1.35 um, with XM1 at three times the XM2 current so that K = 16 needs only 16/3 of the XM1 area in XM2, and its PMOS units are strongly inverted (doc/notes/bias_ref.md).

## 3 Speed

Matching area at low current is slow: the mirror's gate settles with about C/gm, which for a given match falls only with gm/ID and L. The diode takes the 20 uA of iramp, four times the output current, so its gm is four times larger while the output keeps the area that sets the match. The wake-up bench runs the channel at code 0, where the diode is widest, and prints the time at which the DAC gate (iramp) stays within 0.1 mV of its final level, 0.1% of the DAC current for gm/ID below 10. It must come before the count opens, 192 clocks (240 ns) after en. With XO at 16.8 um the schematic gave 156, 172 and 202 ns at tt, slow_cold and fast_hot (working tree of f4704b0 before XO was set to 16.92 um); the sign-off run gives the figures on the extracted core.

## 4 Full scale against vramp0

XO works with its drain at vramp0 (0.42 to 0.46 V) and needs about 0.3 V to saturate. At L = 9 um its output resistance holds the full scale to 0.046% per 10 mV of vramp0: the conversion bench at tt moved vramp0 from the search's 0.45 V to the centred 0.4442 V and the full scale by -0.027% (0.9961 to 0.9959 V, `signoff sim signoff/corvid_ramp.toml conversion --corner tt`, extracted ramp, commit f4704b0). The earlier DAC's last stage moved it 0.15% per 10 mV.

## 5 Centring of the ladder

The ladder spans 1.75. A die can be trimmed into the 2% window while its code-0 full scale lies between 0.98 / 1.75 and 1.02 V, so the untrimmed spread of the crossed corners is placed in the middle of that range. On the schematic, the lowest code-15 full scale was 1.0086 V (ss, wcs, 2.97 V, 125 C) and the highest code-0 full scale 0.9776 V (ff, bcs, 3.63 V, -40 C) with XO at 16.8 um (`signoff sim crossings/crossings.toml trim` at those points, working tree of f4704b0), which left 2.9% and 4.3% to the two ends. XO was widened by 0.7% to 16.92 um to share that out, about 3.6% on each side.
