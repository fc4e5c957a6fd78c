* ******************************************************************************
* ideal.spice : comparator stand-in without offset or delay
* ******************************************************************************
.subckt comparator avdd dvdd vss en en_b vbp_cmp inp inn out
BOUT   drive  vss  V = V(dvdd, vss) * u(V(en, vss) - V(avdd, vss) / 2) * u(V(inp, inn))
ROUT   drive  out  100
.ends comparator
