# Trim code chosen on the schematic ramp

The trim bench sweeps the 16 codes on the schematic ramp with a stand-in load, and runs only the chosen code on the extracted ramp with its real load. In the clean-clone `.ci/run` of commit 3e305c9 the sweep at slow_cold chose code 14, which on the extracted ramp gave 0.9798 V, an error of 2.02% against the 2% row, while code 15 would have given about 1.8%. The extracted ramp runs about 0.3% slower than the schematic one, so near the middle between two codes the sweep can pick the wrong neighbour. The bench now also runs the code on the other side of 1 V on the real load whenever the chosen one is more than 1.5% away, and keeps the nearer. In the clean-clone `.ci/run` of commit 4906162 slow_cold took code 15 with 1.84%.

The same first run also lost the slow_cold ramp deviation, because `ramp_linearity` (a trim search of up to three channel runs and the sixteen-level run, all on the extracted ramp) did not finish within signoff's 30 minutes with other simulations sharing the machine. The channel benches now have 60 minutes, and the second run gave 0.733 mV there.

Later: the trim decks held vramp0 at 0.41 V, which read the full scale 0.3 to 0.5% low (`doc/notes/trim-vramp0.md`). At vramp0 = 0.45 V the trim bench takes code 14 at slow_cold with 1.43% on the extracted ramp and its real load, so the spare code at the slow end is back (clean-clone run of b66aee7).
