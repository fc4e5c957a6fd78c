# Full-channel transient too slow

The first full-channel transient used `tran 50p`, which also caps the time step at 50 ps. A run of 600 ns took 4.3 minutes on one thread at tt, too close to the 5-minute budget for a bench that needs four such runs per corner.

The cap was raised to 0.5 ns, and the step control now places the steps at the comparator edges. The same run takes about 1.5 minutes and gives the same 16 codes and the same active power within 0.1% (1.890 against 1.890 mW, trim code 8, `vramp0` 0.41 V, tt).
