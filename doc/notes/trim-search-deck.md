# Trim search on another deck than the conversion

The command benches first took the trim code from `benches/trim.sp`, which holds the reference and the ramp with stand-in loads. With mismatch, the kit draws its random values in the order in which devices are instantiated, so that deck gave `ramp_gen` other draws than the channel deck with the same seed. At tt with seed 1 the search chose code 6 for a full scale of 0.988 V, while the channel's own ramp at that code was 3.6% slow. Centring then moved `vramp0` to 0.474 V, both ends of the range left the count window, and 15 of 16 cells converted.

The search now runs `benches/channel.sp` itself, with every cell at 1.0 V and only `.param` values changed, and fits the ramp of that run over 0.5 to 1.5 V. Code 8 runs first, its full scale and the designed ratios of the ladder (read from the `ramp_gen` netlist) predict the nearest code, and that code runs next. A neighbour of the best code runs only when the ratios put it within 1% of the best code's error, and a code whose ramp misses 1.5 V is never chosen. The run at the chosen code also gives the centred `vramp0`, so no separate centring run is needed. At tt the search takes one run (code 8, full scale 1.011 V). Mismatch moves the untrimmed ramp a long way, so a sample can take three runs. At seed 3 code 8 gave 1.168 V, and the search ran codes 4 and 3 and chose code 4 (1.018 V).

Figures are from `signoff sim signoff/corvid_ramp.toml conversion --corner tt --samples 2` at commit 8273ff5 (before) and `signoff sim signoff/corvid_ramp.toml conversion --corner tt --samples 3` at commit 6e05fe1 (after), on the schematic.
