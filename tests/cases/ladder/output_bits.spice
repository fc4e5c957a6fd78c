* ******************************************************************************
* output_bits.spice : fixed output plus binary outputs the bits add
* ******************************************************************************
.subckt ramp_gen avdd vss en en_b rst rst_b vramp0 iramp vbp_ota trim_hv0 trim_hv1 trim_hv2 trim_hv3 ramp

XD0    iramp     iramp      vss       vss  sg13_hv_nmos w=16u    l=2u     ng=16
XO     dac_out   iramp      vss       vss  sg13_hv_nmos w=8u     l=2u     ng=8
XB0    bit0      iramp      vss       vss  sg13_hv_nmos w=1u     l=2u     ng=1
XB1    bit1      iramp      vss       vss  sg13_hv_nmos w=2u     l=2u     ng=2
XB2    bit2      iramp      vss       vss  sg13_hv_nmos w=4u     l=2u     ng=4
XB3    bit3      iramp      vss       vss  sg13_hv_nmos w=4u     l=2u     ng=4     m=2

XS0    bit0      trim_hv0   dac_out   vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XS1    bit1      trim_hv1   dac_out   vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XS2    bit2      trim_hv2   dac_out   vss  sg13_hv_nmos w=1u     l=0.5u   ng=1
XS3    bit3      trim_hv3   dac_out   vss  sg13_hv_nmos w=1u     l=0.5u   ng=1

XSRUN  dac_out   rst_b      inv       vss  sg13_hv_nmos w=1u     l=0.6u   ng=1

.ends ramp_gen
