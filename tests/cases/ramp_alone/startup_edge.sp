startup_edge : a straight ramp after a start-up pulse through 0.5 to 1.5 V
* ******************************************************************************
* startup_edge.sp : straight ramp after a start-up pulse
* ******************************************************************************
* The full scale is 0.8 V at code 0 and rises by 4% a code, so code 6 gives
* 1.0123 V. The pulse peaks at 1.6 V at 60 ns, long before the release.
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0
.param trel = 210n
.csparam trel = {trel}
.csparam count_window = {count_window}
.param scale = {0.8 * pwr(1.04, b0 + 2*b1 + 4*b2 + 8*b3)}

Bramp  ramp    0       V = 0.41 + 1.19*exp(-((time - 60n)/15n)**2) + max(0, time - trel)*scale/320n
Rramp  ramp    0       1k
