# The integrator's step at the reset release

In reset the OTA follows vramp0 with inv and ramp tied, and the DAC sinks its current from ramp through XSPRK. When rst falls, inv steps down and the ramp bows for some tens of nanoseconds before it runs straight. The step has two parts, seen on the extracted core at fast_hot, code 5, with a start level of 0.40 V (a copy of the `ramp_alone` deck of `make layout` at commit f4704b0, with inv and dac_out saved):

| time after release (ns) | inv (V) | ramp (V) | dac_out (V) |
|---|---|---|---|
| -5 | 0.39996 | 0.39996 | 0.38480 |
| 0.5 | 0.39086 | 0.39282 | 0.37546 |
| 5 | 0.39098 | 0.40682 | 0.37598 |
| 10 | 0.38605 | 0.41705 | 0.37097 |
| 20 | 0.38394 | 0.44572 | 0.36876 |
| 40 | 0.38399 | 0.50766 | 0.36877 |
| 80 | 0.38406 | 0.63171 | 0.36882 |

The first 9 mV come within a nanosecond. The channel charge of XSR and the charge of dac_out, which sat 15 mV below ramp behind XSPRK's on-resistance, are shared onto inv as XSRUN closes. The rest, to 16 mV below the reset level, is the input error that the Miller-compensated OTA needs to move its output at the ramp's slope: its first stage must drive Cc (0.6 pF) at 3.1 mV/ns, 1.9 uA, which the input pair gives at about 15 mV of input. The loop settles to that level in about 20 ns, after which the ramp's slope is constant (3.10 mV/ns from 30 to 120 ns).

A start level of 0.40 V reaches 0.5 V, where the fit window opens, about 35 ns after the release, so the bow is over. At 0.45 V the window opens after about 16 ns and catches its tail. `ramp_alone` now runs the chosen code from both starts and judges the worse. In `make layout` at commit f4704b0 (extracted) it gave 0.292, 0.605 and 0.066 mV from 0.45 V and 0.024, 0.064 and 0.023 mV from 0.40 V at tt, slow_cold and fast_hot, against 2 mV.

The earlier core showed 1.65 mV at fast_hot from 0.41 V on its extraction, with inv settling in about 40 ns. It is no longer drawn and was not run again. During the re-draw, a bench that fed the new DAC from a 5 uA diode through a four-unit copy left the DAC gate still settling at the release and gave 0.771 mV at fast_hot (extracted); without the 223 fF of wiring on iramp the same deck gave 0.113 mV (hand runs on copies of the deck). The bench now copies the reference's present output branches at 20 uA.
