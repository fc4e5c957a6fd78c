# bias_ref design notes

## 1 Start-up stayed on

The first start-up pull-up (0.5/20 µm) sourced 2.3 µA and the sense device (2.5/1 µm) could not sink it at the operating `ng` of 0.73 V. The kick node rested at 0.67 V, the start-up kept pulling `pg` and `iramp` came out at 9.3 µA instead of 5 µA. The pull-up was lengthened to 60 µm (0.7 µA) and the sense device made able to sink the full branch current.

## 2 Length modulation on the bias lines

The `vbp_ota` and `vbp_cmp` sinks were first mirrored straight from `ng`. They work at 2.2 V of drain against 0.7 V on the 1 µm core diode, and the unit tail carried 6.0 µA instead of 5.0 µA. The sinks now have a mirror of their own, fed by a unit from `pg` into a 4 µm-long diode (`nb`).

## 3 Ramp current followed temperature and supply

The first core (W/L 10, K 4) ran in moderate inversion. Its current fell about 1500 ppm/K, because the mobility term of a strongly inverted pair falls faster than rsil rises, and it followed rsil as R^-1.45 instead of 1/R. The locked corners pair slow passives with cold and fast with hot, where the drift cancels part of the passives, so they hid it. Over the crossings the untrimmed ramp spanned 0.63 to 1.75 of nominal, against a ladder of 0.75 to 1.29. The trim bench at ss, wcs, 2.97 V also showed 11.7% between 2.97 and 3.63 V at one code, about half from the core (the XM2 drain followed avdd through DIBL, and the PMOS mirror ran at unequal drains) and half from the DAC mirrors.

The core is now a wide pair near the bottom of moderate inversion (W/L 42, K 16), where the current's temperature coefficient is close to zero and it follows R^-1.1. XM2 has a cascode biased from `nb`, and every PMOS unit is a self-cascode pair, so the core moves under 0.2% over the supply range. A deeper weak-inversion pair tracks rsil better (R^-1.04) but turns PTAT by 6% over the temperature range, and a shorter one (L 0.5 µm) follows rsil as R^-1.4, so both widen the spread more than they save. The residual spread of the untrimmed ramp is set by the passives, rsil (±14%) against cap_cmim (±10%), which alone give a ratio of 1.62. The spread over the 32 crossings is 1.714 (code 0 from 0.570 to 0.978 V in the trim runs of `make crossings`, doc/records/crossings.md).

## 4 Start-up of the wide pair

The wide pair puts about 2 pF on `ng`, and the kick of the first design overshot the core current eightfold and left it 155 ns from its final value, which made the wake-up 201 ns at tt. A capacitor (XCK, 1.1 pF) from `en` now couples most of the operating charge onto `ng` as `en` rises, and the kick pulls `pg` only until the `nb` branch carries current. With the kick sensing `ng` instead, a slow avdd ramp with `en` following let XCK hold `ng` near 0.6 V with no current in the core, the kick stayed off and the core started 260 to 345 ns after avdd settled. Sensing `nb` keeps the kick on until the core conducts.

Figures in sections 3 and 4 are from `signoff sim` of the `startup`, `trim` and `wakeup` benches run by hand on the schematic during the redesign, at the corners named; the record of the crossings is doc/records/crossings.md.

## 5 Operating point of the channel while powered down

With the wide core in place, the channel deck's operating point failed at tt (gmin and source stepping failed, and the transient operating point stopped with a timestep too small at `trim0`), while the reference alone and the old reference in the same deck solved. The new self-cascode midpoints (`p3`, `p4`, `p5`, `p10`) and the XM2 branch (`nc2`) sit between devices that are all off while `en` is low, so only leakage set them. Minimum clamps XMC6 to XMC11 now tie them to a rail while powered down, and `signoff sim signoff/corvid_ramp.toml typical --corner tt` runs again (2 LSB from code 64, 1.78 mW, with the extracted ramp).
