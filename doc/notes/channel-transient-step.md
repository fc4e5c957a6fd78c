# Full-channel transient too slow

The first full-channel transient used `tran 50p`, which also caps the time step at 50 ps. A run of 600 ns took 4.3 minutes on one thread at tt, too close to the 5-minute budget for a bench that needs four such runs per corner.

The cap was raised to 0.5 ns, and the step control now places the steps at the comparator edges. With a 1 ns cap the same run took 72 s and gave the same 16 codes and active power (1.890 mW at trim code 8 and `vramp0` 0.41 V, tt). The bench uses 0.5 ns, and a 650 ns run then takes 84 s of CPU on one thread.

Figures are from ngspice runs by hand of the `typical` deck at tt on the schematic, timed with `/usr/bin/time`.
