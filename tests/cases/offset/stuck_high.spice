* ******************************************************************************
* stuck_high.spice : comparator stand-in, high once enabled
* ******************************************************************************
.subckt comparator avdd dvdd vss en en_b vbp_cmp inp inn out
BOUT   drive  vss  V = V(dvdd, vss) * u(V(en, vss) - V(avdd, vss) / 2)
ROUT   drive  out  100
.ends comparator
