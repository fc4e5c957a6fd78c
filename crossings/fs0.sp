* fs0 : untrimmed ramp full scale (study)
****************************************************************************

*---------------------------------------------------------------------------
* Supplies and controls
*---------------------------------------------------------------------------
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0
.param ton  = 10n
.param trel = 210n

VDD    avdd    0       {vdd}
Ven    en_s    0       PWL(0 0 {ton} 0 {ton + 0.5n} {vdd})
Venb   en_b_s  0       PWL(0 {vdd} {ton} {vdd} {ton + 0.5n} 0)
Vrst   rst_s   0       PWL(0 {vdd} {trel} {vdd} {trel + 0.5n} 0)
Vrstb  rst_b_s 0       PWL(0 0 {trel} 0 {trel + 0.5n} {vdd})
Ren    en_s    en      500
Renb   en_b_s  en_b    500
Rrst   rst_s   rst     500
Rrstb  rst_b_s rst_b   500

Vtrim0 trim0_s 0       {b0*vdd}
Vtrim1 trim1_s 0       {b1*vdd}
Vtrim2 trim2_s 0       {b2*vdd}
Vtrim3 trim3_s 0       {b3*vdd}
Rtrim0 trim0_s trim0   1k
Rtrim1 trim1_s trim1   1k
Rtrim2 trim2_s trim2   1k
Rtrim3 trim3_s trim3   1k

Vstart vramp0_s 0      0.41
Rstart vramp0_s vramp0 1k

*---------------------------------------------------------------------------
* Reference and ramp
*---------------------------------------------------------------------------
XREF   avdd 0 en en_b iramp vbp_ota vbp_cmp bias_ref
XRAMP  avdd 0 en en_b rst rst_b vramp0 iramp vbp_ota trim0 trim1 trim2 trim3 ramp ramp_gen

*---------------------------------------------------------------------------
* Loads
*---------------------------------------------------------------------------
* 16 comparator input gates with their channels held inverted, the largest
* capacitance they can show. Real comparators with their held cells make this
* sweep take 14 minutes at tt instead of under half a minute, so the stand-in
* stays. With them firing along the ramp, tt gave the same trim code and full
* scale, and a deviation of 0.12 mV instead of 0.04 mV.
XLOAD  avdd    ramp    avdd    avdd  sg13_hv_pmos w=20u l=0.5u ng=4 m=16
Cwire  ramp    0       0.2p
* comparator tails on vbp_cmp
XTAILS tails   vbp_cmp avdd    avdd  sg13_hv_pmos w=4u  l=2u   ng=1 m=16
Rtails tails   0       60k
Cbias  vbp_cmp 0       0.3p

*---------------------------------------------------------------------------
* Sweep of the 16 codes
*---------------------------------------------------------------------------
* A measurement that fails leaves its vector undefined after "destroy all",
* so the next line that uses it stops the run before anything is printed.
.control
set num_threads=1
save ramp
tran 0.5n 1500n 0 1n
meas tran t_low  when v(ramp)=0.5 rise=1
meas tran t_high when v(ramp)=1.5 rise=1
let fs0 = 256*1.25e-9/(t_high - t_low)
echo "fs_code0 = $&fs0"
.endc
.end
