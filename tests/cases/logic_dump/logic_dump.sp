logic_dump : logic alone under d_cosim, writes the dumps beside it
* ==============================================================================
* The tests run it in a folder of their own after `make rtl`, with the logic
* path set there. Comparator 0 rises at 280 ns, comparator 1 at 400 ns and
* again at 420 ns, comparator 15 is high throughout.
* ==============================================================================
.model osc d_osc(cntl_array=[0 1] freq_array=[800e6 800e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.model ab adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model logic d_cosim simulation="LOGIC" delay=10p
Vc cntl 0 0
aclk cntl clk osc
Vrst rstn_a 0 pwl(0 0 5n 0 5.1n 1.2)
Ven en_a 0 pwl(0 0 20n 0 20.2n 1.2 40n 1.2 40.2n 0)
Vc0 c0 0 pwl(0 0 280n 0 280.1n 1.2)
Vc1 c1 0 pwl(0 0 400n 0 400.1n 1.2 410n 1.2 410.1n 0 420n 0 420.1n 1.2)
Vc15 c15 0 1.2
Vz z 0 0
abr [rstn_a en_a c0 c1 z z z z z z z z z z z z z c15] [rst_n en cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 cmp8 cmp9 cmp10 cmp11 cmp12 cmp13 cmp14 cmp15] ab
alog [clk rst_n en cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 cmp8 cmp9 cmp10 cmp11 cmp12 cmp13 cmp14 cmp15]
+ [pwr_en ramp_rst eoc f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ c0b0 c0b1 c0b2 c0b3 c0b4 c0b5 c0b6 c0b7 c1b0 c1b1 c1b2 c1b3 c1b4 c1b5 c1b6 c1b7
+ c2b0 c2b1 c2b2 c2b3 c2b4 c2b5 c2b6 c2b7 c3b0 c3b1 c3b2 c3b3 c3b4 c3b5 c3b6 c3b7
+ c4b0 c4b1 c4b2 c4b3 c4b4 c4b5 c4b6 c4b7 c5b0 c5b1 c5b2 c5b3 c5b4 c5b5 c5b6 c5b7
+ c6b0 c6b1 c6b2 c6b3 c6b4 c6b5 c6b6 c6b7 c7b0 c7b1 c7b2 c7b3 c7b4 c7b5 c7b6 c7b7
+ c8b0 c8b1 c8b2 c8b3 c8b4 c8b5 c8b6 c8b7 c9b0 c9b1 c9b2 c9b3 c9b4 c9b5 c9b6 c9b7
+ c10b0 c10b1 c10b2 c10b3 c10b4 c10b5 c10b6 c10b7 c11b0 c11b1 c11b2 c11b3 c11b4 c11b5 c11b6 c11b7
+ c12b0 c12b1 c12b2 c12b3 c12b4 c12b5 c12b6 c12b7 c13b0 c13b1 c13b2 c13b3 c13b4 c13b5 c13b6 c13b7
+ c14b0 c14b1 c14b2 c14b3 c14b4 c14b5 c14b6 c14b7 c15b0 c15b1 c15b2 c15b3 c15b4 c15b5 c15b6 c15b7
+ s0 s1 s2] logic
.control
set num_threads=1
tran 0.1n 620n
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
