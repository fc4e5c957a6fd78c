* ******************************************************************************
* ramp_gen.spice : ramp integrator with geometric trim DAC
* ******************************************************************************
.subckt ramp_gen avdd vss en en_b rst rst_b vramp0 iramp vbp_ota trim_hv0 trim_hv1 trim_hv2 trim_hv3 ramp

* ------------------------------------------------------------------ bias lines
XMB1  bias_n     vbp_ota   avdd       avdd sg13_hv_pmos w=4u     l=2u   ng=1   $ unit, 5 uA
XMB2  bias_n     bias_n    vss        vss  sg13_hv_nmos w=2u     l=1u   ng=1   $ sink unit, gm/ID 8.5
XMB3  bias_ncas  vbp_ota   avdd       avdd sg13_hv_pmos w=4u     l=2u   ng=1   $ unit, 5 uA
XMB4  bias_ncas  bias_ncas vss        vss  sg13_hv_nmos w=0.5u   l=1.5u ng=1   $ 1/6 of XMB2, sinks keep 0.3 V
XMB5  bias_pcas  bias_n    vss        vss  sg13_hv_nmos w=2u     l=1u   ng=1   $ sink unit, 5 uA
XMB6  bias_pcas  bias_pcas avdd       avdd sg13_hv_pmos w=1u     l=1u   ng=1   $ VSG 1.25 V, mirror keeps 0.3 V

* ------------------------------------------------------------------ first stage
XM0   tail       vbp_ota   avdd       avdd sg13_hv_pmos w=16u    l=2u   ng=4   $ four units, 20 uA
XM1   fold_left  inv       tail       tail sg13_hv_pmos w=20u    l=0.5u ng=4   $ gm/ID 12 at 10 uA
XM2   fold_right vramp0    tail       tail sg13_hv_pmos w=20u    l=0.5u ng=4   $ gm/ID 12 at 10 uA
XM3   fold_left  bias_n    vss        vss  sg13_hv_nmos w=8u     l=1u   ng=4   $ four sink units, 20 uA
XM4   fold_right bias_n    vss        vss  sg13_hv_nmos w=8u     l=1u   ng=4   $ four sink units, 20 uA
XM5   mirror     bias_ncas fold_left  vss  sg13_hv_nmos w=4u     l=0.6u ng=2   $ short L for the folding pole
XM6   stage1     bias_ncas fold_right vss  sg13_hv_nmos w=4u     l=0.6u ng=2   $ short L for the folding pole
XM7   top_left   mirror    avdd       avdd sg13_hv_pmos w=6u     l=0.5u ng=2   $ gm/ID 8, small mirror pole
XM8   top_right  mirror    avdd       avdd sg13_hv_pmos w=6u     l=0.5u ng=2   $ gm/ID 8, small mirror pole
XM9   mirror     bias_pcas top_left   avdd sg13_hv_pmos w=6u     l=0.5u ng=2   $ as XM7
XM10  stage1     bias_pcas top_right  avdd sg13_hv_pmos w=6u     l=0.5u ng=2   $ as XM7

* ------------------------------------------------------------------ second stage and compensation
XM11  ramp       stage1    avdd       avdd sg13_hv_pmos w=32u    l=0.5u ng=8   $ gm/ID 9 at 45 uA, 0.4 mS
XM12  ramp       bias_n    vss        vss  sg13_hv_nmos w=18u    l=1u   ng=9   $ nine sink units, 45 uA
XCC   comp       ramp                      cap_cmim     w=20u    l=20u         $ 0.6 pF, 30 MHz crossover
* Rz is about 2.5/gm of XM11 rather than 1/gm, so its zero lands on the
* output pole and buys the phase margin lost at fast_hot.
XRZ   stage1     comp      vss             rppd         w=1u     l=24u         $ 6.3 kohm

* ------------------------------------------------------------------ integrator and reset
* The bottom plate goes to ramp, where its substrate capacitance is driven.
XCINT inv        ramp                      cap_cmim     w=36.45u l=36.45u      $ 2.0 pF
XSR   ramp       rst       inv        vss  sg13_hv_nmos w=1u     l=0.6u ng=1   $ carries no DC, small charge

* ------------------------------------------------------------------ trim DAC
* Each bit scales the current by a ratio of its own, so the 16 slopes are
* spaced geometrically, at just under 1.04 per code:
* (49 + 2 b0)/49 x (37 + 3 b1)/37 x (29 + 5 b2)/29 x 62/(62 - 17 b3).
* Bit 3 takes units out of the PMOS diode rather than adding outputs, which
* gives the large ratio with few units. The outputs that work against avdd
* are cascoded from stacked diodes, so the ladder does not follow the supply.
* The ratios are set about 0.1% (bits 0 and 2) and 1% (bit 3) above the
* steps they give, which the simulated trim sweep showed.
XMA0  a_dio      a_dio     vss        vss  sg13_hv_nmos w=49u    l=2u   ng=49  $ 49 units of 1u/2u
XMA0C iramp      iramp     a_dio      vss  sg13_hv_nmos w=10u    l=1u   ng=2   $ stacked diode, sets the cascode gate
XMA1  a_out      a_dio     fine0_on   vss  sg13_hv_nmos w=49u    l=2u   ng=49  $ base, 49 units
XSA1  fine0_on   en        vss        vss  sg13_hv_nmos w=25u    l=0.6u ng=5   $ as XSA0 per unit, so the bit weighs 2/49
XMA2  a_out      a_dio     fine0      vss  sg13_hv_nmos w=2u     l=2u   ng=2   $ bit 0, two units
XSA0  fine0      trim_hv0  vss        vss  sg13_hv_nmos w=1u     l=0.6u ng=1   $ switch, 0.2 uA
XMAC  dac_mid    iramp     a_out      vss  sg13_hv_nmos w=10u    l=1u   ng=2   $ as XMA0C, so a_out sits at a_dio

XMD0  d_dio      d_dio     avdd       avdd sg13_hv_pmos w=45u    l=1u   ng=45  $ diode, 45 fixed units of 1u/1u
XMD3  d_dio      d_dio     coarse3    avdd sg13_hv_pmos w=17u    l=1u   ng=17  $ bit 3, 17 units leave the diode
XSD3  coarse3    trim_hv3  avdd       avdd sg13_hv_pmos w=40u    l=0.5u ng=8   $ switch, opens with the bit set; wide, as the outputs have none
XSD5  coarse3    trim3_b   d_dio      avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ holds the open units at VGS 0, no floating source
XIP3  trim3_b    trim_hv3  avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ static inverter for XSD5
XIN3  trim3_b    trim_hv3  vss        vss  sg13_hv_nmos w=0.5u   l=0.6u ng=1   $ static inverter for XSD5
XMD0C dac_mid    dac_mid   d_dio      avdd sg13_hv_pmos w=10u    l=0.5u ng=2   $ stacked diode, sets the cascode gates
XMD1  d_out      d_dio     avdd       avdd sg13_hv_pmos w=29u    l=1u   ng=29  $ base, 29 units
XMDC  dac_low    dac_mid   d_out      avdd sg13_hv_pmos w=5u     l=0.5u ng=1   $ as XMD0C at 29/62 of its current
XMD2  coarse2    d_dio     avdd       avdd sg13_hv_pmos w=5u     l=1u   ng=5   $ bit 2, five units
XMDC2 coarse2_c  dac_mid   coarse2    avdd sg13_hv_pmos w=1u     l=0.5u ng=1   $ cascode of bit 2
XSD2  coarse2_c  trim_hv2  dac_low    vss  sg13_hv_nmos w=1u     l=0.6u ng=1   $ switch, drain near 0.7 V

XME0  dac_low    dac_low   vss        vss  sg13_hv_nmos w=40u    l=2u   ng=20  $ 20 units of 2u/2u, sets the gain
XME1  dac_out    dac_low   fine1_on   vss  sg13_hv_nmos w=74u    l=2u   ng=37  $ base, 37 units
XSE2  fine1_on   en        vss        vss  sg13_hv_nmos w=12u    l=0.6u ng=3   $ as XSE1 per unit, so the bit weighs 3/37
XME2  dac_out    dac_low   fine1      vss  sg13_hv_nmos w=6u     l=2u   ng=3   $ bit 1, three units
XSE1  fine1      trim_hv1  vss        vss  sg13_hv_nmos w=1u     l=0.6u ng=1   $ switch, 0.3 uA

* ------------------------------------------------------------------ DAC steering
* In reset the DAC sinks from ramp, which the follower holds at the voltage
* of inv. The reset switch then carries no DC current and dac_out does not
* move when the ramp starts.
XSRUN dac_out    rst_b     inv        vss  sg13_hv_nmos w=1u     l=0.6u ng=1   $ minimum for 3.3 V gate
XSPRK dac_out    rst       ramp       vss  sg13_hv_nmos w=1u     l=0.6u ng=1   $ minimum for 3.3 V gate

* ------------------------------------------------------------------ power-down clamps
XKP1  mirror     en        avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum
XKP2  stage1     en        avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum
XKP3  bias_pcas  en        avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum
XKP4  d_dio      en        avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum
XKP7  dac_mid    en        avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum, cascode gates defined
XKN1  bias_n     en_b      vss        vss  sg13_hv_nmos w=0.5u   l=0.6u ng=1   $ minimum
XKN2  bias_ncas  en_b      vss        vss  sg13_hv_nmos w=0.5u   l=0.6u ng=1   $ minimum
XKN3  iramp      en_b      vss        vss  sg13_hv_nmos w=0.5u   l=0.6u ng=1   $ minimum
XKN6  a_dio      en_b      vss        vss  sg13_hv_nmos w=0.5u   l=0.6u ng=1   $ minimum
XKN4  dac_low    en_b      vss        vss  sg13_hv_nmos w=0.5u   l=0.6u ng=1   $ minimum
XKN5  ramp       en_b      vss        vss  sg13_hv_nmos w=0.5u   l=0.6u ng=1   $ minimum, ramp starts from 0 V
* top_left and top_right are tied to avdd while powered down, where neither
* PMOS beside them carries current. Between two PMOS that are both off, only
* leakage set them, and the operating point of mismatch samples failed.
XKP5  top_left   en        avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum
XKP6  top_right  en        avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum

.ends ramp_gen
