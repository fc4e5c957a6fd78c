# Wake-up bench ran the short sequence

The wake-up bench needs the reset phase held for 1.5 us, so that the ramp's settled reset level can be read. The logic for it was built with `ngspice vlnggen -GSETTLE_CYCLES=1200`, but ngspice took `-G...` as its own options, ignored them and built the normal sequence. The conversion ended at 583 ns, the analog powered down, and the bench reported 654 ns measured against a ramp at 0 V.

The build now passes `+define+CORVID_SETTLE_CYCLES=1200`, which ngspice leaves alone, and the bench fails unless the channel is powered and in reset over the last 100 ns of its run.

Figures are from `signoff sim signoff/corvid_ramp.toml wakeup --corner tt` on the schematic.
