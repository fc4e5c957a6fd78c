# What sixteen trim codes can hold, and what they cannot

Four open items of `signoff/pending` are about the trim ladder: the step of bit 3 at the cold crossings (`trim_step_crossings`), the spare code at two fast crossings (`trim_spare_code_crossings`), the reach with device mismatch (`trim_reach_mismatch`) and the sixteen levels with the trim one code low (`cells_converted_trim_low`). All four come from one budget, and this note works it out with the runs behind each figure.

## 1 The budget

The specification sets a static 4-bit slope trim that brings full scale within 2% of 1 V, and expects at most 15% of error before trim. With 16 codes and every step at most 4%, the ladder spans at most 1.04^15 = 1.801. The kit's passive corners alone (rsil 6.02 to 7.98 ohm/sq, cap_cmim 0.9 to 1.1 times typical) move the untrimmed slope by a ratio of 1.620, and over the 32 crossings of `make crossings` it moves by 1.714 (code-0 full scale 0.5738 to 0.9835 V, schematic, circuits of commit 3e1f03f). A spare code at each end takes two steps out of the span, so the ladder must span at least 1.714 x 1.04 x 1.04 / 1.0408 = 1.78, where 1.0408 is the +-2% window of the trim row. That leaves the 15 steps 1.1% in all, across every corner, supply, temperature and device draw.

The present ladder spends about 0.6% of that on its steps being unequal (3.95 to 4.05% over the crossings) and leaves 0.4% of reach (`doc/notes/trim-reach-slack.md`).

## 2 Step against reach

Lowering the steps lowers the span one for one. The step of bit 3 runs 0.05 to 0.08% above the others at fast PMOS and -40 C (4.054% at ff, wcs, 3.63 V, -40 C; the 15 steps there run from 3.94 to 4.05%, `signoff sim crossings/crossings.toml trim --corner ff_wcs --at vdd=3.63 --at temp=-40,27 --at dvdd=1.32` at commit a431ad7). Taking 0.1% off every step, or off bit 3 alone, takes 0.1 to 1.5% off the span, and the span has 0.4% to give. Each bit's ratio is a ratio of whole units, so bit 3 cannot move by less than about 0.6% (one unit of 45 in its diode) without a device of another size, and mismatch moves each step by several tenths of a percent (section 3), far more than the 0.05 to 0.08% to be taken off.

## 3 Mismatch

Device mismatch moves both the untrimmed slope and the steps, and by far more than the budget above. `signoff sim signoff/corvid_ramp.toml trim --corner tt --samples 5` (commit a431ad7) gives, from each sample's own sweep of the 16 codes in one deck (the sweep runs the schematic ramp on the stand-in load; `--schematic` gave the same figures):

| sample | code 8 from nominal | nearest code | its error | largest step |
|---|---|---|---|---|
| 1 | -5.70% | 10 | +1.55% | 4.11% (3 to 4) |
| 2 | +1.03% | 8 | +0.71% | 4.47% (1 to 2) |
| 3 | +1.39% | 8 | +1.06% | 4.57% (1 to 2) |
| 4 | +0.76% | 8 | +0.44% | 4.69% (3 to 4) |
| 5 | +3.80% | 7 | -0.57% | 4.06% (7 to 8) |

Every sample has a step above 4%, so the half-step residual of some dice can exceed 2% wherever their untrimmed slope falls. The untrimmed slope moves with a sigma of 3.5% over the five samples; the reference alone gives 1.9% (iramp_ua 5.35 to 5.68 over ten samples of `signoff sim signoff/corvid_ramp.toml startup --corner tt --samples 10`, schematic, commit a431ad7), and the rest of the ramp, mostly the DAC's unit mirrors, about 3.0%.

The same five samples at the two extreme crossings (`signoff sim crossings/crossings.toml trim --samples 5` at ff, bcs, 3.63 V, -40 C and at ss, wcs, 2.97 V, -40 C, schematic, commit a431ad7):

| crossing | nominal | samples needing code 0 or 15 | samples outside the 2% of the trim row |
|---|---|---|---|
| ff, bcs, 3.63 V, -40 C | code 0, -1.65% | 4 of 5 (code 0) | sample 5: +2.81% at code 0 |
| ss, wcs, 2.97 V, -40 C | code 14, -1.22% | 1 of 5 (code 15) | sample 1: -4.51% at code 15 |

So over the whole stated range and with mismatch, two of the five dice miss trim_full_scale itself at one of the two extreme crossings, not only the spare code. At commit a431ad7 the trim bench still chose a sample's code from real-load runs, which are other decks with other draws, so its printed code and error were not those of one die; the tables above take the nearest code from each sample's own sweep, which is what the bench now prints for a sample (design review B15).

## 4 Unit area

Quadrupling the area of every DAC unit and of the reference's PMOS mirror units (W and L both doubled, ratios unchanged) was tried on the schematic: a copy of the design with XMA0 to XMA2, XMD0 to XMD3 and XME0 to XME2 of `ramp_gen` and XM3, XM4, XM5 and XM10 of `bias_ref` changed, run with `signoff sim signoff/corvid_ramp.toml trim --schematic --corner tt --samples 5` against the same command on the design. The sigma of the untrimmed slope fell from 3.5% to 2.0%, and the largest step's spread above its nominal roughly halved. The longer units also changed every ratio's systematic error (largest nominal step 5.8%) and the temperature coefficient (code 8 read 1.020 V at 27 C and 1.065 V at 125 C, against 0.997 and 0.998 V for the design), so the ladder and the reference would have to be tuned again and the DAC redrawn. Even at 2.0%, three sigma is 6% against the 0.4% left at the crossings, so the variant was not taken.

## 5 Trim one code low

With `vramp0` held, one code down slows the ramp by one step s, and every code grows by the factor 1 + s about the ramp's start. At a full scale of F volts the sixteen levels (0.52 to 1.48 V) span 245.8 / F codes, and the lowest cell keeps at least 2 codes of clearance, so the top cell reads at least (2 + 245.8 / F)(1 + s) codes in that run and must stay under about 254. With s = 3.97% that needs F above 1.014, a full scale 1.4 to 2% high, which the trim search gives only by chance and the centring of 1.0 V at 127.5 never does (it leaves about 4.6 codes at each end, so the top cell reads about 260). With F = 1 the step would have to be under 2.5% with the lowest cell at 2 codes, and under 1.4% with the centring; 15 steps of 2.5% span 1.45, against the 1.714 that the crossings need. Re-centring `vramp0` for the lower code, as a calibration after a trim change would, does not save it either: 1.0 V then reads 127.5 and the top cell 127.5 + 122.9 / F', where F' is the lower code's full scale, that is 127.5 + 127.8 / F with F the chosen code's full scale. The top cell stays under about 254 codes only where F is above about 1.01, and at tt, where the trim bench gives F = 0.9943 V at code 8 (extracted ramp on its real load, commit a431ad7), it reads 256.0. The row has been run on three designs and converted 15 of 16 in each run: the first ladder (steps of 3.6%, commit d0806d4), the redesigned reference and ladder (3.97%, commit 4906162) and the trim decks and search at vramp0 = 0.45 V (clean-clone runs of b66aee7 and a431ad7).

## 6 What would meet them

A reference whose untrimmed spread is well under the kit's passive ratio of 1.62, which a current on rsil cannot give against cap_cmim (a slope set by a clock and a capacitor of the same kind, I = C V f, would track Cint), or a trim of more than 16 codes. The specification names both the beta-multiplier reference and the 4-bit trim, so neither is in this design; the four items stay in `signoff/pending` with their figures.

## 7 After the matching redesign

Sections 1 to 6 were written for the three-stage DAC of commit b297ce1. The DAC is now one long NMOS mirror with a thermometer of fifteen diode segments, and the reference was enlarged for matching (`doc/notes/trim-dac-matching.md`). `make trim-mismatch` at commit f4704b0 (`doc/records/trim_mismatch.md`) gives an untrimmed sigma of 0.59% over ten samples at tt (extracted) and 0.60 to 0.85% at the four extreme crossings (schematic), against 3.5% before, and every one of the fifty samples meets trim_full_scale, with a largest error of 1.84% and a largest step of 3.949%. The reach with mismatch (section 3) and the step (sections 2 and 4) are met by the redesign. The spare codes (section 1) and the run with the trim one code low (section 5) are not, for the reasons given there: the ladder spans 1.75 against an untrimmed spread of about 1.69, and one step of 3.8% still moves the top cell past code 255.
