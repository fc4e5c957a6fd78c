* ******************************************************************************
* level_up.spice : 1.2 V to 3.3 V cross-coupled level shifter
* ******************************************************************************
.subckt level_up avdd dvdd vss in out out_b

* ------------------------------------------------------------------ complement on dvdd
XMLN  in_b     in       vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ drives one 3.6 um2 gate
XMLP  in_b     in       dvdd  dvdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ about 2x the nmos

* ------------------------------------------------------------------ latch
* 3 um is the least pull-down that still flips at ss, -40 C, 1.08 V / 3.63 V
XMN1  latch_b  in       vss   vss   sg13_hv_nmos  w=8u    l=0.45u  ng=1  $ 2.7x the 3 um needed
XMN2  latch    in_b     vss   vss   sg13_hv_nmos  w=8u    l=0.45u  ng=1  $ 2.7x the 3 um needed
XMP1  latch_b  latch    avdd  avdd  sg13_hv_pmos  w=1.5u  l=1u     ng=1  $ long to lose the fight
XMP2  latch    latch_b  avdd  avdd  sg13_hv_pmos  w=1.5u  l=1u     ng=1  $ long to lose the fight

* ------------------------------------------------------------------ dvdd-absent reset
* With dvdd missing both pull-downs are off. The absent node is lifted by the
* avdd ramp and held by leakage, so latch is pulled low until dvdd turns XMD1 on.
XCD   absent   avdd     cap_cmim  w=4u  l=4u                             $ 24 fF against about 3 fF
XMD1  absent   dvdd     vss   vss   sg13_hv_nmos  w=0.5u  l=2u     ng=1  $ low leakage, slow is fine
XMD2  absent   avdd     avdd  avdd  sg13_hv_pmos  w=2u    l=0.5u   ng=1  $ off, leaks more than XMD1
XMD3  latch    absent   vss   vss   sg13_hv_nmos  w=1u    l=0.6u   ng=1  $ about 2x XMP2 at full gate

* ------------------------------------------------------------------ output drivers
XMO1  out      latch_b  vss   vss   sg13_hv_nmos  w=4u    l=0.6u   ng=2  $ 0.3 pF in about 1 ns
XMO2  out      latch_b  avdd  avdd  sg13_hv_pmos  w=8u    l=0.5u   ng=2  $ 2x nmos for mobility
XMO3  out_b    latch    vss   vss   sg13_hv_nmos  w=4u    l=0.6u   ng=2  $ 0.3 pF in about 1 ns
XMO4  out_b    latch    avdd  avdd  sg13_hv_pmos  w=8u    l=0.5u   ng=2  $ 2x nmos for mobility
.ends level_up
