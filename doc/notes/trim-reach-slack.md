# How little the ladder's reach leaves at the crossings

The trim search takes the code whose full scale lies nearest 1 V. With the simulated ladder (fs15 / fs0 = 1.790, first and last steps 3.97% and 3.95%), a code from 1 to 14, which leaves a spare code at each end, is chosen when the untrimmed full scale at code 0 lies between 0.5696 V (below it code 15 is nearer 1 V than code 14) and 0.9805 V (above it code 0 is nearer than code 1). That window spans a ratio of 1.721.

Over the 32 crossings of `make crossings` at commit 3e1f03f (schematic, trim decks at vramp0 = 0.45 V) the code-0 full scale runs from 0.5738 V (ss, wcs, 2.97 V, -40 C) to 0.9835 V (ff, bcs, 3.63 V, -40 C), a ratio of 1.714. The spread fits the window with 0.4% to spare in all, but it sits 0.3% too high: at ff, bcs and at fs, bcs, 3.63 V, -40 C the bench takes code 0 (1.64% and 1.88% from 1 V, within trim_full_scale), and at the slow end the margin is 0.7%.

Moving the window cannot give both ends a useful margin. A 0.5% lower gain (Cint 0.5% larger) would leave about 0.2% at each end of the schematic crossings, while the extracted ramp runs about 0.25% slower than the schematic (channel search at slow_cold, code 14: 0.9843 V extracted at vramp0 = 0.44 V, 0.9883 V schematic at 0.45 V; vramp0 adds 0.15% per 10 mV), and device mismatch alone moves the untrimmed ramp by -2.9% to +5.1% at tt (`doc/notes/untrimmed-ramp-mismatch.md`). A spare code at both ends in every case would need either a smaller untrimmed spread (the passives' corners make most of it) or a span above 1.79, which with 16 codes means steps above 4% and a half-step residual above 2%.

The crossing rows that miss a spare code stay listed in `signoff/pending`. Attempts recorded so far: the first ladder (reach 0.748 to 1.29, `doc/notes/bias_ref.md`), the redesigned reference and ladder (span 1.79, `doc/design_review.rst` V1), and the trim decks moved to the channel's vramp0 (`doc/notes/trim-vramp0.md`), which moved the miss from the slow end of the extracted ramp to the fast end of the crossings.

`doc/notes/trim-ladder-limits.md` works out the whole budget of the sixteen codes, with the step of bit 3, the run with the trim one code low, and the same mismatch samples run at the two extreme crossings, where two of five dice miss trim_full_scale at one of them.
