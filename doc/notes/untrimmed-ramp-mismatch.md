# Untrimmed ramp spread from device mismatch

## 1 First reference and DAC

The trim search of each mismatch sample runs code 8 first, and its full scale shows how far mismatch alone moves the untrimmed ramp at tt. The table below lists it for the ten seeds of the mismatch record.

| seed | full scale at code 8 (V) | chosen code | full scale at the chosen code (V) |
|---|---|---|---|
| 1 | 1.018 | 7 | 0.995 |
| 2 | 1.007 | 8 | 1.007 |
| 3 | 1.168 | 4 | 1.018 |
| 4 | 0.932 (ramp short of 1.5 V, fitted to 1.2 V) | 10 | 1.000 |
| 5 | 0.894 (ramp short of 1.5 V, fitted to 1.2 V) | 11 | 0.988 |
| 6 | 0.965 | 9 | 0.999 |
| 7 | 1.129 | 5 | 1.004 |
| 8 | 1.018 | 8 | 1.018 |
| 9 | 1.149 | 4 | 0.984 |
| 10 | 1.023 | 7 | 0.983 |

At tt the ladder absorbs this, and every seed converted its sixteen levels. The spread (from −11% to +17% over ten seeds) is of the size of the passive corners, though, and the ladder reaches only 0.75 to 1.29 times the full scale of code 8. A sample like seed 5 at slow_cold (0.781 times nominal before trim) or like seed 3 at fast_hot (1.312 times) would end outside the reach. The mismatch rows run at tt only, so CI does not see this. The block that causes the spread (the reference core, its output mirror or the DAC mirrors) has not been found yet.

Figures are from `make mismatch` (`signoff sim signoff/corvid_ramp.toml conversion --corner tt --samples 10`) at commit c513c54, on the schematic. Seeds 4 and 5 show the rough fit that the search uses only to predict a code. The sixteen-level runs of the same seeds kept only 2 LSB of clearance at the low end and 3 LSB at the high end at seeds 9 and 10, against the 2.5 LSB that the budget of the architecture allows for.

## 2 After the redesign

The wide reference pair (K 16) and the larger DAC arrays shrank the spread. The table below is from `make mismatch MISMATCH_FLAGS=--schematic` at commit 3fea9c6, every block on the schematic, where the nominal run gives 0.996 V at code 8.

| seed | full scale at code 8 (V) | chosen code | full scale at the chosen code (V) |
|---|---|---|---|
| 1 | 1.0214 | 8 | 1.0214 |
| 2 | 0.9930 | 8 | 0.9930 |
| 3 | 1.0469 | 7 | 1.0037 |
| 4 | 0.9733 | 9 | 1.0143 |
| 5 | 0.9925 | 8 | 0.9925 |
| 6 | 0.9717 | 9 | 1.0096 |
| 7 | 0.9866 | 8 | 0.9866 |
| 8 | 0.9667 | 9 | 1.0064 |
| 9 | 0.9919 | 8 | 0.9919 |
| 10 | 0.9773 | 9 | 1.0194 |

Mismatch alone now moves the untrimmed ramp by -2.9% to +5.1%. At the extreme crossings the reach leaves only 0.1 to 0.5% before codes 0 and 15 are needed, so a sample like seed 3 there would take code 0 or 15; no mismatch run is made at the crossings.

## 3 Where the spread comes from

Ten samples of the reference alone (`signoff sim signoff/corvid_ramp.toml startup --corner tt --samples 10`, schematic, commit a431ad7) move `iramp` from 5.35 to 5.68 uA, a sigma of 1.9%. Five samples of the trim bench's sweep at tt (`signoff sim signoff/corvid_ramp.toml trim --corner tt --samples 5`, same commit, schematic ramp on the stand-in load) move the code-8 full scale with a sigma of 3.5%, so the rest of the ramp, mostly the DAC's unit mirrors, gives about 3.0% and the reference 1.9%. A copy with four times the unit area in the DAC and the reference's PMOS mirrors brought the sigma to 2.0% on the schematic; `doc/notes/trim-ladder-limits.md` section 4 gives why it was not taken, and section 3 what these samples do at the extreme crossings.
