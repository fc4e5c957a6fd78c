trim_load : the ramp at one trim code, loaded by its comparators and cells
* ******************************************************************************
* trim_load.sp : one trim code, ramp loaded by comparators and cells
* ******************************************************************************
* python/corvid_ramp/trim.py puts the corner header and the leaf netlist in
* front of this deck and sets the .param lines below.

.param trim_code = 8
.param t_stop    = 650n
.param vin0_level = 0.520
.param vin1_level = 0.584
.param vin2_level = 0.648
.param vin3_level = 0.712
.param vin4_level = 0.776
.param vin5_level = 0.840
.param vin6_level = 0.904
.param vin7_level = 0.968
.param vin8_level = 1.032
.param vin9_level = 1.096
.param vin10_level = 1.160
.param vin11_level = 1.224
.param vin12_level = 1.288
.param vin13_level = 1.352
.param vin14_level = 1.416
.param vin15_level = 1.480

* ------------------------------------------------------------------ supplies and controls
* The logic and the level shifters do not load the ramp, so en, rst, sample
* and the trim bits come from avdd-level sources with real edges. The reset
* falls at trel, which python/corvid_ramp/trim.py reads as the release.
.param trel = 210n
VAVDD  avdd    0       {vdd}
VDVDD  dvdd    0       {dvdd}
Ven    en_s    0       PWL(0 0 10n 0 10.5n {vdd})
Venb   en_b_s  0       PWL(0 {vdd} 10n {vdd} 10.5n 0)
Vrst   rst_s   0       PWL(0 {vdd} {trel} {vdd} {trel + 0.5n} 0)
Vrstb  rst_b_s 0       PWL(0 0 {trel} 0 {trel + 0.5n} {vdd})
Vsmp   smp_s   0       PWL(0 {vdd} 5n {vdd} 5.5n 0)
Vsmpb  smp_b_s 0       PWL(0 0 5n 0 5.5n {vdd})
Ren    en_s    en      500
Renb   en_b_s  en_b    500
Rrst   rst_s   rst     500
Rrstb  rst_b_s rst_b   500
Rsmp   smp_s   smp     500
Rsmpb  smp_b_s smp_b   500
Vtrim0 trim0_s 0       {vdd * (trim_code - 2 * floor(trim_code / 2))}
Vtrim1 trim1_s 0       {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
Vtrim2 trim2_s 0       {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
Vtrim3 trim3_s 0       {vdd * floor(trim_code / 8)}
Rtrim0 trim0_s trim0   1k
Rtrim1 trim1_s trim1   1k
Rtrim2 trim2_s trim2   1k
Rtrim3 trim3_s trim3   1k
* vramp0 at 0.45 V, the middle of the centred values of the conversion bench
* (0.444 to 0.455 V at the locked corners and mismatch samples). The full
* scale rises 0.15% for 10 mV of vramp0, through the output resistance of the
* DAC's last stage, so 0.41 V read it 0.46% lower than 0.44 V.
Vstart vramp0_s 0      0.45
Rstart vramp0_s vramp0 1k

* ------------------------------------------------------------------ reference and ramp
XREF   avdd 0 en en_b iramp vbp_ota vbp_cmp bias_ref
XRAMP  avdd 0 en en_b rst rst_b vramp0 iramp vbp_ota trim0 trim1 trim2 trim3 ramp ramp_gen

* ------------------------------------------------------------------ cells and comparators
VIN0 vin0_s 0 {vin0_level}
RIN0 vin0_s vin0 1k
XS0 avdd 0 vin0 smp smp_b cell0 storage_cell
XC0 avdd dvdd 0 en en_b vbp_cmp ramp cell0 cmp0 comparator
VIN1 vin1_s 0 {vin1_level}
RIN1 vin1_s vin1 1k
XS1 avdd 0 vin1 smp smp_b cell1 storage_cell
XC1 avdd dvdd 0 en en_b vbp_cmp ramp cell1 cmp1 comparator
VIN2 vin2_s 0 {vin2_level}
RIN2 vin2_s vin2 1k
XS2 avdd 0 vin2 smp smp_b cell2 storage_cell
XC2 avdd dvdd 0 en en_b vbp_cmp ramp cell2 cmp2 comparator
VIN3 vin3_s 0 {vin3_level}
RIN3 vin3_s vin3 1k
XS3 avdd 0 vin3 smp smp_b cell3 storage_cell
XC3 avdd dvdd 0 en en_b vbp_cmp ramp cell3 cmp3 comparator
VIN4 vin4_s 0 {vin4_level}
RIN4 vin4_s vin4 1k
XS4 avdd 0 vin4 smp smp_b cell4 storage_cell
XC4 avdd dvdd 0 en en_b vbp_cmp ramp cell4 cmp4 comparator
VIN5 vin5_s 0 {vin5_level}
RIN5 vin5_s vin5 1k
XS5 avdd 0 vin5 smp smp_b cell5 storage_cell
XC5 avdd dvdd 0 en en_b vbp_cmp ramp cell5 cmp5 comparator
VIN6 vin6_s 0 {vin6_level}
RIN6 vin6_s vin6 1k
XS6 avdd 0 vin6 smp smp_b cell6 storage_cell
XC6 avdd dvdd 0 en en_b vbp_cmp ramp cell6 cmp6 comparator
VIN7 vin7_s 0 {vin7_level}
RIN7 vin7_s vin7 1k
XS7 avdd 0 vin7 smp smp_b cell7 storage_cell
XC7 avdd dvdd 0 en en_b vbp_cmp ramp cell7 cmp7 comparator
VIN8 vin8_s 0 {vin8_level}
RIN8 vin8_s vin8 1k
XS8 avdd 0 vin8 smp smp_b cell8 storage_cell
XC8 avdd dvdd 0 en en_b vbp_cmp ramp cell8 cmp8 comparator
VIN9 vin9_s 0 {vin9_level}
RIN9 vin9_s vin9 1k
XS9 avdd 0 vin9 smp smp_b cell9 storage_cell
XC9 avdd dvdd 0 en en_b vbp_cmp ramp cell9 cmp9 comparator
VIN10 vin10_s 0 {vin10_level}
RIN10 vin10_s vin10 1k
XS10 avdd 0 vin10 smp smp_b cell10 storage_cell
XC10 avdd dvdd 0 en en_b vbp_cmp ramp cell10 cmp10 comparator
VIN11 vin11_s 0 {vin11_level}
RIN11 vin11_s vin11 1k
XS11 avdd 0 vin11 smp smp_b cell11 storage_cell
XC11 avdd dvdd 0 en en_b vbp_cmp ramp cell11 cmp11 comparator
VIN12 vin12_s 0 {vin12_level}
RIN12 vin12_s vin12 1k
XS12 avdd 0 vin12 smp smp_b cell12 storage_cell
XC12 avdd dvdd 0 en en_b vbp_cmp ramp cell12 cmp12 comparator
VIN13 vin13_s 0 {vin13_level}
RIN13 vin13_s vin13 1k
XS13 avdd 0 vin13 smp smp_b cell13 storage_cell
XC13 avdd dvdd 0 en en_b vbp_cmp ramp cell13 cmp13 comparator
VIN14 vin14_s 0 {vin14_level}
RIN14 vin14_s vin14 1k
XS14 avdd 0 vin14 smp smp_b cell14 storage_cell
XC14 avdd dvdd 0 en en_b vbp_cmp ramp cell14 cmp14 comparator
VIN15 vin15_s 0 {vin15_level}
RIN15 vin15_s vin15 1k
XS15 avdd 0 vin15 smp smp_b cell15 storage_cell
XC15 avdd dvdd 0 en en_b vbp_cmp ramp cell15 cmp15 comparator

* ------------------------------------------------------------------ wire load estimates
* as in the channel's top
CWRAMP  ramp    0 200f
CWVBP   vbp_cmp 0 100f
CWVBPO  vbp_ota 0 20f
CWIRAMP iramp   0 20f

.tran 1n {t_stop}
.save v(ramp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata ramp.txt v(ramp)
.endc
.end
