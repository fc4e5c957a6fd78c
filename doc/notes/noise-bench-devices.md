# The noise bench lost its devices

`benches/noise.sp` summed the DAC's noise from a typed list of device names in `ramp_gen` and `bias_ref`. The redesigned reference and DAC renamed and added devices, and the extracted `ramp_gen` names its transistors by number (`X0` to `X403`), so ngspice refused every name in the list and the stretch row `code_noise_stretch` was not measured. The bench also swept the comparator's input from -100 to 100 mV in 50 uV steps to find its trip point, 4001 operating points of the whole deck, which took 261 s at tt and 822 s at slow_cold in the clean-clone run of 4906162.

`noise` is now a command bench (`python/corvid_ramp/noise.py`). It reads the netlist that signoff gives and lists the `ramp_gen` transistors whose drain or source is on a node of the DAC (its mirrors, switches and cascodes, by the node names that the layout labels carry) and every transistor and resistor of `bias_ref`, and fills both lists into the deck, which checks that ngspice found each of them. The trip point is found by a 1 mV sweep and then a 20 uV sweep over 4 mV starting 2 mV below it, whose first point starts from the first sweep's solution there, 402 points in all.

At tt it gave 36 DAC devices and 36 reference devices, a code noise of 0.352 LSB (comparator 1.21 mV, DAC 0.59 mV, OTA 0.28 mV, cell 0.06 mV) and took 53 s, from `signoff sim signoff/corvid_ramp.toml noise --corner tt` at commit dffc83e with the extracted ramp.

In the clean-clone run of 01a64e3 the bench printed nothing at slow_cold: the operating point of the powered networks, with the extracted ramp, needed ngspice's transient fallback, which the benches refuse. `.option rshunt=1e12` in the deck lets gmin stepping converge there; by hand, on that run's slow_cold deck, the code noise came out 0.298 LSB, and on its tt deck the five figures were unchanged to five digits (0.352 LSB). The clean-clone run of b66aee7 gave 0.352, 0.298 and 0.373 LSB at tt, slow_cold and fast_hot.
