* ******************************************************************************
* early_pulse.spice : comparator stand-in, one pulse before the ramp
* ******************************************************************************
* High from en until 120 ns, then low whatever its inputs do.
.subckt comparator avdd dvdd vss en en_b vbp_cmp inp inn out
BOUT   drive  vss  V = V(dvdd, vss) * u(V(en, vss) - V(avdd, vss) / 2) * u(120n - time)
ROUT   drive  out  100
.ends comparator
