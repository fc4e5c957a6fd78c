cmp_input_unclamped : the load stand-in without its power-down clamps
* ******************************************************************************
* cmp_input_unclamped.sp : load stand-in without power-down clamps
* ******************************************************************************
.subckt cmp_input avdd vss vbp_cmp inp inn
XMT    tail   vbp_cmp avdd   avdd   sg13_hv_pmos w=8u    l=2u    ng=2
XM1    n1     inp     tail   avdd   sg13_hv_pmos w=24u   l=0.75u ng=4
XM2    n2     inn     tail   avdd   sg13_hv_pmos w=24u   l=0.75u ng=4
XMD1   n1     n1      vss    vss    sg13_hv_nmos w=1.5u  l=3u    ng=1
XMD2   n2     n2      vss    vss    sg13_hv_nmos w=1.5u  l=3u    ng=1
.ends cmp_input

* ------------------------------------------------------------------ reference branches
XREFD  p4      pg      avdd     avdd  sg13_hv_pmos w=2u  l=4u   ng=1
XREFDC pg      pg      p4       avdd  sg13_hv_pmos w=16u l=0.5u ng=2
XKPG   pg      en      avdd     avdd  sg13_hv_pmos w=1u  l=0.5u ng=1
