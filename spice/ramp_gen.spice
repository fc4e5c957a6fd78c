****************************************************************************
* ramp_gen.spice : ramp integrator with geometric trim DAC
****************************************************************************
.subckt ramp_gen avdd vss en en_b rst rst_b vramp0 iramp vbp_ota trim_hv0 trim_hv1 trim_hv2 trim_hv3 ramp

*---------------------------------------------------------------------------
* Bias lines
*---------------------------------------------------------------------------
XMB1  bias_n     vbp_ota   avdd       avdd sg13_hv_pmos w=4u     l=2u   ng=1   $ unit, 5 uA
XMB2  bias_n     bias_n    vss        vss  sg13_hv_nmos w=2u     l=1u   ng=1   $ sink unit, gm/ID 8.5
XMB3  bias_ncas  vbp_ota   avdd       avdd sg13_hv_pmos w=4u     l=2u   ng=1   $ unit, 5 uA
XMB4  bias_ncas  bias_ncas vss        vss  sg13_hv_nmos w=0.5u   l=1.5u ng=1   $ 1/6 of XMB2, sinks keep 0.3 V
XMB5  bias_pcas  bias_n    vss        vss  sg13_hv_nmos w=2u     l=1u   ng=1   $ sink unit, 5 uA
XMB6  bias_pcas  bias_pcas avdd       avdd sg13_hv_pmos w=1u     l=1u   ng=1   $ VSG 1.25 V, mirror keeps 0.3 V

*---------------------------------------------------------------------------
* First stage
*---------------------------------------------------------------------------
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

*---------------------------------------------------------------------------
* Second stage and compensation
*---------------------------------------------------------------------------
XM11  ramp       stage1    avdd       avdd sg13_hv_pmos w=32u    l=0.5u ng=8   $ gm/ID 9 at 45 uA, 0.4 mS
XM12  ramp       bias_n    vss        vss  sg13_hv_nmos w=18u    l=1u   ng=9   $ nine sink units, 45 uA
XCC   comp       ramp                      cap_cmim     w=20u    l=20u         $ 0.6 pF, 30 MHz crossover
* Rz is about 2.5/gm of XM11 rather than 1/gm, so its zero lands on the
* output pole and buys the phase margin lost at fast_hot.
XRZ   stage1     comp      vss             rppd         w=1u     l=24u         $ 6.3 kohm

*---------------------------------------------------------------------------
* Integrator and reset
*---------------------------------------------------------------------------
* The bottom plate goes to ramp, where its substrate capacitance is driven.
XCINT inv        ramp                      cap_cmim     w=36.45u l=36.45u      $ 2.0 pF
XSR   ramp       rst       inv        vss  sg13_hv_nmos w=1u     l=0.6u ng=1   $ carries no DC, small charge

*---------------------------------------------------------------------------
* Trim DAC
*---------------------------------------------------------------------------
* Three mirrors in cascade multiply their ratios, so the 16 slopes are
* spaced nearly geometrically: (26 + b0 + 2 b1)/26 x (19 + 3 b2)/19 x (3 + b3)/3.
* The switched units of the first mirror are cut at their sources because
* their drains sit 0.8 V below avdd.
XMA0  iramp      iramp     vss        vss  sg13_hv_nmos w=26u    l=2u   ng=26  $ 26 units of 1u/2u
XMA1  dac_mid    iramp     vss        vss  sg13_hv_nmos w=26u    l=2u   ng=26  $ base, 26 units
XMA2  dac_mid    iramp     fine0      vss  sg13_hv_nmos w=1u     l=2u   ng=1   $ bit 0, one unit
XMA3  dac_mid    iramp     fine1      vss  sg13_hv_nmos w=2u     l=2u   ng=2   $ bit 1, two units
XSA0  fine0      trim_hv0  vss        vss  sg13_hv_nmos w=1u     l=0.6u ng=1   $ switch, 0.2 uA
XSA1  fine1      trim_hv1  vss        vss  sg13_hv_nmos w=1u     l=0.6u ng=1   $ switch, 0.4 uA

* 23 units set the nominal slope near code 8 at tt
XMD0  dac_mid    dac_mid   avdd       avdd sg13_hv_pmos w=23u    l=1u   ng=23  $ 23 units of 1u/1u
XMD1  dac_low    dac_mid   avdd       avdd sg13_hv_pmos w=19u    l=1u   ng=19  $ base, 19 units
XMD2  coarse2    dac_mid   avdd       avdd sg13_hv_pmos w=3u     l=1u   ng=3   $ bit 2, three units
XSD2  coarse2    trim_hv2  dac_low    vss  sg13_hv_nmos w=1u     l=0.6u ng=1   $ switch, drain near 0.8 V

XME0  dac_low    dac_low   vss        vss  sg13_hv_nmos w=6u     l=2u   ng=3   $ three units of 2u/2u
XME1  dac_out    dac_low   vss        vss  sg13_hv_nmos w=6u     l=2u   ng=3   $ base, Vdsat 0.2 V under inv
XME2  coarse3    dac_low   vss        vss  sg13_hv_nmos w=2u     l=2u   ng=1   $ bit 3, one unit
XSE3  coarse3    trim_hv3  dac_out    vss  sg13_hv_nmos w=1u     l=0.6u ng=1   $ switch, drain near 0.4 V

*---------------------------------------------------------------------------
* DAC steering
*---------------------------------------------------------------------------
* In reset the DAC sinks from ramp, which the follower holds at the voltage
* of inv. The reset switch then carries no DC current and dac_out does not
* move when the ramp starts.
XSRUN dac_out    rst_b     inv        vss  sg13_hv_nmos w=1u     l=0.6u ng=1   $ minimum for 3.3 V gate
XSPRK dac_out    rst       ramp       vss  sg13_hv_nmos w=1u     l=0.6u ng=1   $ minimum for 3.3 V gate

*---------------------------------------------------------------------------
* Power-down clamps
*---------------------------------------------------------------------------
XKP1  mirror     en        avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum
XKP2  stage1     en        avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum
XKP3  bias_pcas  en        avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum
XKP4  dac_mid    en        avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum
XKN1  bias_n     en_b      vss        vss  sg13_hv_nmos w=0.5u   l=0.6u ng=1   $ minimum
XKN2  bias_ncas  en_b      vss        vss  sg13_hv_nmos w=0.5u   l=0.6u ng=1   $ minimum
XKN3  iramp      en_b      vss        vss  sg13_hv_nmos w=0.5u   l=0.6u ng=1   $ minimum
XKN4  dac_low    en_b      vss        vss  sg13_hv_nmos w=0.5u   l=0.6u ng=1   $ minimum
XKN5  ramp       en_b      vss        vss  sg13_hv_nmos w=0.5u   l=0.6u ng=1   $ minimum, ramp starts from 0 V

.ends ramp_gen
