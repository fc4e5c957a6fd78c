channel : full-channel transient, sixteen cells
* ******************************************************************************
* channel.sp : full-channel transient, sixteen cells
* ******************************************************************************
* The runner in python/corvid_ramp/channel.py puts the corner header, the leaf
* netlist, the logic model and the top in front of this deck and sets the
* .param lines below.

.param vramp0_level = 0.41
.param trim_code    = 8
.param t_stop       = 600n
.param vin0_level = 1.0
.param vin1_level = 1.0
.param vin2_level = 1.0
.param vin3_level = 1.0
.param vin4_level = 1.0
.param vin5_level = 1.0
.param vin6_level = 1.0
.param vin7_level = 1.0
.param vin8_level = 1.0
.param vin9_level = 1.0
.param vin10_level = 1.0
.param vin11_level = 1.0
.param vin12_level = 1.0
.param vin13_level = 1.0
.param vin14_level = 1.0
.param vin15_level = 1.0

* ------------------------------------------------------------------ supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* ------------------------------------------------------------------ clock and controls
.model clock_source d_osc(cntl_array=[0 1] freq_array=[800e6 800e6] duty_cycle=0.5
+ init_phase=0 rise_delay=10p fall_delay=10p)
VCLKCTL clk_control 0 0
ACLK clk_control clk clock_source

* rst_n released at 5 ns, sample falls at 15 ns, en is a 20 ns trigger pulse
VRST   rst_n_src  0 pwl(0 0 5n 0 5.2n {dvdd})
RRST   rst_n_src  rst_n 200
VSMP   sample_src 0 pwl(0 {dvdd} 15n {dvdd} 15.2n 0)
RSMP   sample_src sample 200
VEN    en_src     0 pwl(0 0 20n 0 20.2n {dvdd} 40n {dvdd} 40.2n 0)
REN    en_src     en 200
VTRIM0 trim0_src  0 {dvdd * (trim_code - 2 * floor(trim_code / 2))}
VTRIM1 trim1_src  0 {dvdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
VTRIM2 trim2_src  0 {dvdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
VTRIM3 trim3_src  0 {dvdd * floor(trim_code / 8)}
RTRIM0 trim0_src  trim0 1k
RTRIM1 trim1_src  trim1 1k
RTRIM2 trim2_src  trim2 1k
RTRIM3 trim3_src  trim3 1k

* ------------------------------------------------------------------ analog inputs
VRAMP0 vramp0_src 0 {vramp0_level}
RRAMP0 vramp0_src vramp0 1k
VIN0 vin0_src 0 {vin0_level}
RIN0 vin0_src vin0 1k
VIN1 vin1_src 0 {vin1_level}
RIN1 vin1_src vin1 1k
VIN2 vin2_src 0 {vin2_level}
RIN2 vin2_src vin2 1k
VIN3 vin3_src 0 {vin3_level}
RIN3 vin3_src vin3 1k
VIN4 vin4_src 0 {vin4_level}
RIN4 vin4_src vin4 1k
VIN5 vin5_src 0 {vin5_level}
RIN5 vin5_src vin5 1k
VIN6 vin6_src 0 {vin6_level}
RIN6 vin6_src vin6 1k
VIN7 vin7_src 0 {vin7_level}
RIN7 vin7_src vin7 1k
VIN8 vin8_src 0 {vin8_level}
RIN8 vin8_src vin8 1k
VIN9 vin9_src 0 {vin9_level}
RIN9 vin9_src vin9 1k
VIN10 vin10_src 0 {vin10_level}
RIN10 vin10_src vin10 1k
VIN11 vin11_src 0 {vin11_level}
RIN11 vin11_src vin11 1k
VIN12 vin12_src 0 {vin12_level}
RIN12 vin12_src vin12 1k
VIN13 vin13_src 0 {vin13_level}
RIN13 vin13_src vin13 1k
VIN14 vin14_src 0 {vin14_level}
RIN14 vin14_src vin14 1k
VIN15 vin15_src 0 {vin15_level}
RIN15 vin15_src vin15 1k

* ------------------------------------------------------------------ channel
XDUT avdd dvdd 0 clk rst_n en sample trim0 trim1 trim2 trim3 vramp0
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
+ corvid_ramp

.tran 0.5n {t_stop}
.save v(xdut.ramp) v(xdut.vbp_cmp) v(xdut.rst) v(xdut.pwr) v(xdut.cmp0) v(xdut.cell0) i(VAVDD)
.save v(xdut.iramp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let time_points = length(time)
echo "time_points = $&time_points"
wrdata dac.txt v(xdut.iramp)
wrdata analog.txt v(xdut.ramp) v(xdut.vbp_cmp) v(xdut.rst) v(xdut.pwr) v(xdut.cmp0) v(xdut.cell0) i(VAVDD)
eprvcd eoc f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 > digital.vcd
eprvcd c0b0 c0b1 c0b2 c0b3 c0b4 c0b5 c0b6 c0b7 > cell0.vcd
eprvcd c1b0 c1b1 c1b2 c1b3 c1b4 c1b5 c1b6 c1b7 > cell1.vcd
eprvcd c2b0 c2b1 c2b2 c2b3 c2b4 c2b5 c2b6 c2b7 > cell2.vcd
eprvcd c3b0 c3b1 c3b2 c3b3 c3b4 c3b5 c3b6 c3b7 > cell3.vcd
eprvcd c4b0 c4b1 c4b2 c4b3 c4b4 c4b5 c4b6 c4b7 > cell4.vcd
eprvcd c5b0 c5b1 c5b2 c5b3 c5b4 c5b5 c5b6 c5b7 > cell5.vcd
eprvcd c6b0 c6b1 c6b2 c6b3 c6b4 c6b5 c6b6 c6b7 > cell6.vcd
eprvcd c7b0 c7b1 c7b2 c7b3 c7b4 c7b5 c7b6 c7b7 > cell7.vcd
eprvcd c8b0 c8b1 c8b2 c8b3 c8b4 c8b5 c8b6 c8b7 > cell8.vcd
eprvcd c9b0 c9b1 c9b2 c9b3 c9b4 c9b5 c9b6 c9b7 > cell9.vcd
eprvcd c10b0 c10b1 c10b2 c10b3 c10b4 c10b5 c10b6 c10b7 > cell10.vcd
eprvcd c11b0 c11b1 c11b2 c11b3 c11b4 c11b5 c11b6 c11b7 > cell11.vcd
eprvcd c12b0 c12b1 c12b2 c12b3 c12b4 c12b5 c12b6 c12b7 > cell12.vcd
eprvcd c13b0 c13b1 c13b2 c13b3 c13b4 c13b5 c13b6 c13b7 > cell13.vcd
eprvcd c14b0 c14b1 c14b2 c14b3 c14b4 c14b5 c14b6 c14b7 > cell14.vcd
eprvcd c15b0 c15b1 c15b2 c15b3 c15b4 c15b5 c15b6 c15b7 > cell15.vcd
.endc
.end
