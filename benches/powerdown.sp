powerdown : avdd current of the channel and of each leaf with en low
* ******************************************************************************
* powerdown.sp : avdd current with en low, channel and each leaf
* ******************************************************************************
* Leakage is taken from a transient, because a failed operating point falls
* back to a transient of its own and leaves the shifters' latches undecided.
* The cells track, so that no held node floats at the operating point.

.model corvid_logic_cosim d_cosim simulation="$ROOT/build/rtl/corvid_cosim.so" delay=10p
.include $ROOT/spice/corvid_ramp.spice

* ------------------------------------------------------------------ whole channel
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
.model clock_source d_osc(cntl_array=[0 1] freq_array=[800e6 800e6] duty_cycle=0.5
+ init_phase=0 rise_delay=10p fall_delay=10p)
VCLKCTL clk_control 0 0
ACLK clk_control clk clock_source

VRST   rst_n_src 0 pwl(0 0 5n 0 5.2n {dvdd})
RRST   rst_n_src rst_n 200
REN    en     0 200
VSMP   sample_src 0 {dvdd}
RSMP   sample_src sample 200
VTRIM3 trim3_src 0 {dvdd}
RTRIM3 trim3_src trim3 1k
RTRIM0 trim0 0 1k
RTRIM1 trim1 0 1k
RTRIM2 trim2 0 1k
VRAMP0 vramp0_src 0 0.41
RRAMP0 vramp0_src vramp0 1k
VIN    vin_src 0 1.0
RIN0 vin_src vin0 1k
RIN1 vin_src vin1 1k
RIN2 vin_src vin2 1k
RIN3 vin_src vin3 1k
RIN4 vin_src vin4 1k
RIN5 vin_src vin5 1k
RIN6 vin_src vin6 1k
RIN7 vin_src vin7 1k
RIN8 vin_src vin8 1k
RIN9 vin_src vin9 1k
RIN10 vin_src vin10 1k
RIN11 vin_src vin11 1k
RIN12 vin_src vin12 1k
RIN13 vin_src vin13 1k
RIN14 vin_src vin14 1k
RIN15 vin_src vin15 1k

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

* ------------------------------------------------------------------ leaves alone, each on its own supply
VBIAS  avdd_bias 0 {vdd}
XBIAS  avdd_bias 0 0 avdd_bias bias_iramp bias_vbp_ota bias_vbp_cmp bias_ref
XBLOAD bias_iramp bias_iramp 0 0 sg13_hv_nmos w=4u l=2u ng=1

VRAMPG avdd_ramp 0 {vdd}
XRAMPG avdd_ramp 0 0 avdd_ramp avdd_ramp 0 vramp0 ramp_iramp avdd_ramp
+ 0 0 0 avdd_ramp ramp_out ramp_gen
RRLOAD ramp_iramp 0 100meg

VCMP   avdd_cmp 0 {vdd}
XCMP   avdd_cmp dvdd 0 0 avdd_cmp avdd_cmp ramp_out cell_alone cmp_out comparator

VCELL  avdd_cell 0 {vdd}
XCELL  avdd_cell 0 vin_src avdd_cell 0 cell_alone storage_cell

VSHL   avdd_shift_low 0 {vdd}
XSHL   avdd_shift_low dvdd 0 0 shift_low shift_low_b level_up
VSHH   avdd_shift_high 0 {vdd}
XSHH   avdd_shift_high dvdd 0 dvdd shift_high shift_high_b level_up

.control
set num_threads=1
save i(VAVDD) i(VBIAS) i(VRAMPG) i(VCMP) i(VCELL) i(VSHL) i(VSHH)
tran 1n 600n
meas tran idle_a    avg i(VAVDD)  from=400n to=600n
meas tran bias_a    avg i(VBIAS)  from=400n to=600n
meas tran ramp_a    avg i(VRAMPG) from=400n to=600n
meas tran cmp_a     avg i(VCMP)   from=400n to=600n
meas tran cell_a    avg i(VCELL)  from=400n to=600n
meas tran shlow_a   avg i(VSHL)   from=400n to=600n
meas tran shhigh_a  avg i(VSHH)   from=400n to=600n
* the channel has 16 comparators and cells, and 7 shifters of which one
* (trim3) is high here
let leaves_a = bias_a + ramp_a + 16 * (cmp_a + cell_a) + 6 * shlow_a + shhigh_a
let idle_ua = -idle_a * 1e6
let bias_ua = -bias_a * 1e6
let ramp_ua = -ramp_a * 1e6
let cmp_ua = -cmp_a * 1e6
let cmps_ua = -16 * cmp_a * 1e6
let cells_ua = -16 * cell_a * 1e6
let shlow_ua = -shlow_a * 1e6
let shhigh_ua = -shhigh_a * 1e6
let leaves_ua = -leaves_a * 1e6
echo "idle_ua = $&idle_ua"
echo "bias_ref_ua = $&bias_ua"
echo "ramp_gen_ua = $&ramp_ua"
echo "comparator_ua = $&cmp_ua"
echo "comparators_ua = $&cmps_ua"
echo "storage_cells_ua = $&cells_ua"
echo "level_up_low_ua = $&shlow_ua"
echo "level_up_high_ua = $&shhigh_ua"
echo "sum_of_leaves_ua = $&leaves_ua"
.endc
.end
