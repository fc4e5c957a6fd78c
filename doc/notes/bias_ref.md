# bias_ref design notes

## 1 Start-up stayed on

The first start-up pull-up (0.5/20 µm) sourced 2.3 µA and the sense device (2.5/1 µm) could not sink it at the operating `ng` of 0.73 V. The kick node rested at 0.67 V, the start-up kept pulling `pg` and `iramp` came out at 9.3 µA instead of 5 µA. The pull-up was lengthened to 60 µm (0.7 µA) and the sense device made as wide as XM1, so it can sink the full core current. The kick node now rests near 10 mV at tt.

## 2 Length modulation on the bias lines

The `vbp_ota` and `vbp_cmp` sinks were first mirrored straight from `ng`. They work at 2.2 V of drain against 0.7 V on the 1 µm core diode, and the unit tail carried 6.0 µA instead of 5.0 µA. The sinks now have a mirror of their own, fed by a unit from `pg` into a 4 µm-long diode, and the unit tail carries 5.1 µA at tt with its drain at 1 V.

Figures are from `signoff sim signoff/corvid_ramp.toml startup --corner tt` on the schematic.
