flat_ramp : a ramp that never leaves its start level
* ******************************************************************************
* flat_ramp.sp : a ramp that never leaves its start level
* ******************************************************************************
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0
.param trel = 210n
.csparam trel = {trel}
.csparam count_window = {count_window}

Vramp  ramp    0       0.41
Rramp  ramp    0       1k
