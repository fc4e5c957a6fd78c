* ******************************************************************************
* corvid_ramp.spice : top of the conversion channel, leaves and logic
* ******************************************************************************
* The logic runs in d_cosim, so a bench must define the model
* corvid_logic_cosim (build/rtl/corvid_cosim.so) before this file is read.
* Digital ports (clk, eoc, f*, c*b*) are event nodes.

.subckt corvid_ramp avdd dvdd vss clk rst_n en sample trim0 trim1 trim2 trim3 vramp0
+ vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 vin9 vin10 vin11 vin12 vin13 vin14 vin15 
+ eoc f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ c0b0 c0b1 c0b2 c0b3 c0b4 c0b5 c0b6 c0b7
+ c1b0 c1b1 c1b2 c1b3 c1b4 c1b5 c1b6 c1b7
+ c2b0 c2b1 c2b2 c2b3 c2b4 c2b5 c2b6 c2b7
+ c3b0 c3b1 c3b2 c3b3 c3b4 c3b5 c3b6 c3b7
+ c4b0 c4b1 c4b2 c4b3 c4b4 c4b5 c4b6 c4b7
+ c5b0 c5b1 c5b2 c5b3 c5b4 c5b5 c5b6 c5b7
+ c6b0 c6b1 c6b2 c6b3 c6b4 c6b5 c6b6 c6b7
+ c7b0 c7b1 c7b2 c7b3 c7b4 c7b5 c7b6 c7b7
+ c8b0 c8b1 c8b2 c8b3 c8b4 c8b5 c8b6 c8b7
+ c9b0 c9b1 c9b2 c9b3 c9b4 c9b5 c9b6 c9b7
+ c10b0 c10b1 c10b2 c10b3 c10b4 c10b5 c10b6 c10b7
+ c11b0 c11b1 c11b2 c11b3 c11b4 c11b5 c11b6 c11b7
+ c12b0 c12b1 c12b2 c12b3 c12b4 c12b5 c12b6 c12b7
+ c13b0 c13b1 c13b2 c13b3 c13b4 c13b5 c13b6 c13b7
+ c14b0 c14b1 c14b2 c14b3 c14b4 c14b5 c14b6 c14b7
+ c15b0 c15b1 c15b2 c15b3 c15b4 c15b5 c15b6 c15b7

* ------------------------------------------------------------------ logic
.model corvid_adc adc_bridge(in_low=0.5 in_high=0.6 rise_delay=10p fall_delay=10p)
.model corvid_dac dac_bridge(out_low=0 out_high={dvdd} t_rise=50p t_fall=50p)

abridge [rst_n en cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 cmp8 cmp9 cmp10 cmp11 cmp12 cmp13 cmp14 cmp15]
+ [rst_n_d en_d cmp0_d cmp1_d cmp2_d cmp3_d cmp4_d cmp5_d cmp6_d cmp7_d cmp8_d cmp9_d cmp10_d cmp11_d cmp12_d cmp13_d cmp14_d cmp15_d] corvid_adc
alogic [clk rst_n_d en_d cmp0_d cmp1_d cmp2_d cmp3_d cmp4_d cmp5_d cmp6_d cmp7_d cmp8_d cmp9_d cmp10_d cmp11_d cmp12_d cmp13_d cmp14_d cmp15_d]
+ [pwr_en_d ramp_rst_d eoc f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ c0b0 c0b1 c0b2 c0b3 c0b4 c0b5 c0b6 c0b7
+ c1b0 c1b1 c1b2 c1b3 c1b4 c1b5 c1b6 c1b7
+ c2b0 c2b1 c2b2 c2b3 c2b4 c2b5 c2b6 c2b7
+ c3b0 c3b1 c3b2 c3b3 c3b4 c3b5 c3b6 c3b7
+ c4b0 c4b1 c4b2 c4b3 c4b4 c4b5 c4b6 c4b7
+ c5b0 c5b1 c5b2 c5b3 c5b4 c5b5 c5b6 c5b7
+ c6b0 c6b1 c6b2 c6b3 c6b4 c6b5 c6b6 c6b7
+ c7b0 c7b1 c7b2 c7b3 c7b4 c7b5 c7b6 c7b7
+ c8b0 c8b1 c8b2 c8b3 c8b4 c8b5 c8b6 c8b7
+ c9b0 c9b1 c9b2 c9b3 c9b4 c9b5 c9b6 c9b7
+ c10b0 c10b1 c10b2 c10b3 c10b4 c10b5 c10b6 c10b7
+ c11b0 c11b1 c11b2 c11b3 c11b4 c11b5 c11b6 c11b7
+ c12b0 c12b1 c12b2 c12b3 c12b4 c12b5 c12b6 c12b7
+ c13b0 c13b1 c13b2 c13b3 c13b4 c13b5 c13b6 c13b7
+ c14b0 c14b1 c14b2 c14b3 c14b4 c14b5 c14b6 c14b7
+ c15b0 c15b1 c15b2 c15b3 c15b4 c15b5 c15b6 c15b7
+ spare0 spare1 spare2] corvid_logic_cosim
adac [pwr_en_d ramp_rst_d] [pwr_en_a ramp_rst_a] corvid_dac

* logic output cells
XBPWR pwr_en_l pwr_en_a dvdd vss sg13g2_buf_1
XBRST ramp_rst_l ramp_rst_a dvdd vss sg13g2_buf_1

* ------------------------------------------------------------------ level shifters
XLPWR avdd dvdd vss pwr_en_l pwr pwr_b level_up
XLRST avdd dvdd vss ramp_rst_l rst rst_b level_up
XLSMP avdd dvdd vss sample smp smp_b level_up
XLT0 avdd dvdd vss trim0 trim_hv0 trim_hv0_b level_up
XLT1 avdd dvdd vss trim1 trim_hv1 trim_hv1_b level_up
XLT2 avdd dvdd vss trim2 trim_hv2 trim_hv2_b level_up
XLT3 avdd dvdd vss trim3 trim_hv3 trim_hv3_b level_up

* ------------------------------------------------------------------ reference and ramp
XBIAS avdd vss pwr pwr_b iramp vbp_ota vbp_cmp bias_ref
XRAMP avdd vss pwr pwr_b rst rst_b vramp0 iramp vbp_ota trim_hv0 trim_hv1 trim_hv2 trim_hv3 ramp ramp_gen

* ------------------------------------------------------------------ cells and comparators
XS0 avdd vss vin0 smp smp_b cell0 storage_cell
XS1 avdd vss vin1 smp smp_b cell1 storage_cell
XS2 avdd vss vin2 smp smp_b cell2 storage_cell
XS3 avdd vss vin3 smp smp_b cell3 storage_cell
XS4 avdd vss vin4 smp smp_b cell4 storage_cell
XS5 avdd vss vin5 smp smp_b cell5 storage_cell
XS6 avdd vss vin6 smp smp_b cell6 storage_cell
XS7 avdd vss vin7 smp smp_b cell7 storage_cell
XS8 avdd vss vin8 smp smp_b cell8 storage_cell
XS9 avdd vss vin9 smp smp_b cell9 storage_cell
XS10 avdd vss vin10 smp smp_b cell10 storage_cell
XS11 avdd vss vin11 smp smp_b cell11 storage_cell
XS12 avdd vss vin12 smp smp_b cell12 storage_cell
XS13 avdd vss vin13 smp smp_b cell13 storage_cell
XS14 avdd vss vin14 smp smp_b cell14 storage_cell
XS15 avdd vss vin15 smp smp_b cell15 storage_cell

XC0 avdd dvdd vss pwr pwr_b vbp_cmp ramp cell0 cmp0 comparator
XC1 avdd dvdd vss pwr pwr_b vbp_cmp ramp cell1 cmp1 comparator
XC2 avdd dvdd vss pwr pwr_b vbp_cmp ramp cell2 cmp2 comparator
XC3 avdd dvdd vss pwr pwr_b vbp_cmp ramp cell3 cmp3 comparator
XC4 avdd dvdd vss pwr pwr_b vbp_cmp ramp cell4 cmp4 comparator
XC5 avdd dvdd vss pwr pwr_b vbp_cmp ramp cell5 cmp5 comparator
XC6 avdd dvdd vss pwr pwr_b vbp_cmp ramp cell6 cmp6 comparator
XC7 avdd dvdd vss pwr pwr_b vbp_cmp ramp cell7 cmp7 comparator
XC8 avdd dvdd vss pwr pwr_b vbp_cmp ramp cell8 cmp8 comparator
XC9 avdd dvdd vss pwr pwr_b vbp_cmp ramp cell9 cmp9 comparator
XC10 avdd dvdd vss pwr pwr_b vbp_cmp ramp cell10 cmp10 comparator
XC11 avdd dvdd vss pwr pwr_b vbp_cmp ramp cell11 cmp11 comparator
XC12 avdd dvdd vss pwr pwr_b vbp_cmp ramp cell12 cmp12 comparator
XC13 avdd dvdd vss pwr pwr_b vbp_cmp ramp cell13 cmp13 comparator
XC14 avdd dvdd vss pwr pwr_b vbp_cmp ramp cell14 cmp14 comparator
XC15 avdd dvdd vss pwr pwr_b vbp_cmp ramp cell15 cmp15 comparator

* ------------------------------------------------------------------ wire load estimates
* ramp and vbp_cmp run along all 16 columns (about 400 um each); the rest is local
CWRAMP  ramp    vss 200f
CWVBP   vbp_cmp vss 100f
CWVBPO  vbp_ota vss 20f
CWIRAMP iramp   vss 20f
CWPWR   pwr     vss 150f
CWPWRB  pwr_b   vss 150f
CWRST   rst     vss 30f
CWRSTB  rst_b   vss 30f
CWSMP   smp     vss 150f
CWSMPB  smp_b   vss 150f
CWCMP0 cmp0 vss 10f
CWCMP1 cmp1 vss 10f
CWCMP2 cmp2 vss 10f
CWCMP3 cmp3 vss 10f
CWCMP4 cmp4 vss 10f
CWCMP5 cmp5 vss 10f
CWCMP6 cmp6 vss 10f
CWCMP7 cmp7 vss 10f
CWCMP8 cmp8 vss 10f
CWCMP9 cmp9 vss 10f
CWCMP10 cmp10 vss 10f
CWCMP11 cmp11 vss 10f
CWCMP12 cmp12 vss 10f
CWCMP13 cmp13 vss 10f
CWCMP14 cmp14 vss 10f
CWCMP15 cmp15 vss 10f
.ends corvid_ramp
