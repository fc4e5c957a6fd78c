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
* One NMOS mirror from iramp, long and near gm/ID 7 so that its ratio holds
* under mismatch and does not follow the drain of XO. Code c leaves 41.6u x
* 1.038^(15 - c) in the diode, so each code raises the slope 3.8% by taking
* out one segment, and no code switches more than one segment.
XD0    iramp     iramp      vss        vss  sg13_hv_nmos w=41.6u  l=9u   ng=20  $ 20 uA in at code 15, gm/ID 6
XD1    seg1      iramp      vss        vss  sg13_hv_nmos w=2.665u      l=9u   ng=1   $ 1/26.3 of the diode with it
XD2    seg2      iramp      vss        vss  sg13_hv_nmos w=2.565u      l=9u   ng=1   $ 1/26.3 of the diode with it
XD3    seg3      iramp      vss        vss  sg13_hv_nmos w=2.475u      l=9u   ng=1   $ 1/26.3 of the diode with it
XD4    seg4      iramp      vss        vss  sg13_hv_nmos w=2.385u      l=9u   ng=1   $ 1/26.3 of the diode with it
XD5    seg5      iramp      vss        vss  sg13_hv_nmos w=2.295u      l=9u   ng=1   $ 1/26.3 of the diode with it
XD6    seg6      iramp      vss        vss  sg13_hv_nmos w=2.21u       l=9u   ng=1   $ 1/26.3 of the diode with it
XD7    seg7      iramp      vss        vss  sg13_hv_nmos w=2.13u       l=9u   ng=1   $ 1/26.3 of the diode with it
XD8    seg8      iramp      vss        vss  sg13_hv_nmos w=2.05u       l=9u   ng=1   $ 1/26.3 of the diode with it
XD9    seg9      iramp      vss        vss  sg13_hv_nmos w=1.975u      l=9u   ng=1   $ 1/26.3 of the diode with it
XD10   seg10     iramp      vss        vss  sg13_hv_nmos w=1.905u      l=9u   ng=1   $ 1/26.3 of the diode with it
XD11   seg11     iramp      vss        vss  sg13_hv_nmos w=1.835u      l=9u   ng=1   $ 1/26.3 of the diode with it
XD12   seg12     iramp      vss        vss  sg13_hv_nmos w=1.77u       l=9u   ng=1   $ 1/26.3 of the diode with it
XD13   seg13     iramp      vss        vss  sg13_hv_nmos w=1.705u      l=9u   ng=1   $ 1/26.3 of the diode with it
XD14   seg14     iramp      vss        vss  sg13_hv_nmos w=1.64u       l=9u   ng=1   $ 1/26.3 of the diode with it
XD15   seg15     iramp      vss        vss  sg13_hv_nmos w=1.58u       l=9u   ng=1   $ 1/26.3 of the diode with it
XO     dac_out   iramp      vss        vss  sg13_hv_nmos w=16.92u l=9u   ng=8   $ 5.9 uA at code 8, keeps 0.3 V to the drain

* Segment k stays in the diode while the code is below k. Link k joins seg<k>
* to the next segment up while a bit that is set in k is clear in the code, so
* code c opens only link c and every segment below it leaves the diode.
XL1_0  seg1      trim0_b    seg2       vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL2_1  seg2      trim1_b    seg3       vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL3_0  seg3      trim0_b    seg4       vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL3_1  seg3      trim1_b    seg4       vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL4_2  seg4      trim2_b    seg5       vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL5_0  seg5      trim0_b    seg6       vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL5_2  seg5      trim2_b    seg6       vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL6_1  seg6      trim1_b    seg7       vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL6_2  seg6      trim2_b    seg7       vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL7_0  seg7      trim0_b    seg8       vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL7_1  seg7      trim1_b    seg8       vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL7_2  seg7      trim2_b    seg8       vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL8_3  seg8      trim3_b    seg9       vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL9_0  seg9      trim0_b    seg10      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL9_3  seg9      trim3_b    seg10      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL10_1 seg10     trim1_b    seg11      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL10_3 seg10     trim3_b    seg11      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL11_0 seg11     trim0_b    seg12      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL11_1 seg11     trim1_b    seg12      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL11_3 seg11     trim3_b    seg12      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL12_2 seg12     trim2_b    seg13      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL12_3 seg12     trim3_b    seg13      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL13_0 seg13     trim0_b    seg14      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL13_2 seg13     trim2_b    seg14      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL13_3 seg13     trim3_b    seg14      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL14_1 seg14     trim1_b    seg15      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL14_2 seg14     trim2_b    seg15      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL14_3 seg14     trim3_b    seg15      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL15_0 seg15     trim0_b    iramp      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL15_1 seg15     trim1_b    iramp      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL15_2 seg15     trim2_b    iramp      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link
XL15_3 seg15     trim3_b    iramp      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ link

* Complements of the bits, all high while powered down, so every link then
* ties its segment to the clamped iramp and no segment drain floats.
XNP0a  trim0_b   trim_hv0   avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum
XNP0b  trim0_b   en         avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum
XNN0a  trim0_b   trim_hv0   nand0      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ minimum, two in series
XNN0b  nand0      en         vss        vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ minimum, two in series
XNP1a  trim1_b   trim_hv1   avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum
XNP1b  trim1_b   en         avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum
XNN1a  trim1_b   trim_hv1   nand1      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ minimum, two in series
XNN1b  nand1      en         vss        vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ minimum, two in series
XNP2a  trim2_b   trim_hv2   avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum
XNP2b  trim2_b   en         avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum
XNN2a  trim2_b   trim_hv2   nand2      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ minimum, two in series
XNN2b  nand2      en         vss        vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ minimum, two in series
XNP3a  trim3_b   trim_hv3   avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum
XNP3b  trim3_b   en         avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum
XNN3a  trim3_b   trim_hv3   nand3      vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ minimum, two in series
XNN3b  nand3      en         vss        vss  sg13_hv_nmos w=1u     l=0.5u ng=1   $ minimum, two in series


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
XKN1  bias_n     en_b      vss        vss  sg13_hv_nmos w=0.5u   l=0.6u ng=1   $ minimum
XKN2  bias_ncas  en_b      vss        vss  sg13_hv_nmos w=0.5u   l=0.6u ng=1   $ minimum
XKN3  iramp      en_b      vss        vss  sg13_hv_nmos w=0.5u   l=0.6u ng=1   $ minimum
XKN5  ramp       en_b      vss        vss  sg13_hv_nmos w=0.5u   l=0.6u ng=1   $ minimum, ramp starts from 0 V
* top_left and top_right are tied to avdd while powered down, where neither
* PMOS beside them carries current. Between two PMOS that are both off, only
* leakage set them, and the operating point of mismatch samples failed.
XKP5  top_left   en        avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum
XKP6  top_right  en        avdd       avdd sg13_hv_pmos w=0.5u   l=0.5u ng=1   $ minimum

.ends ramp_gen
