comparator_delay : comparator delay over input common mode
* ******************************************************************************
* comparator_delay.sp : comparator delay over input common mode
* ******************************************************************************
* Five comparators share one ramp, each against its own held cell. The ramp
* source is 1 kohm into 1.5 pF (the integrator output as seen through its
* virtual ground, plus the eleven other comparator inputs and the wire), and
* an identical network without comparators gives the undisturbed ramp.
* Sample falls before en, as in the channel, and the cell shift runs from the
* held level 5 ns after sample falls to the cell voltage at the decision.

* ------------------------------------------------------------------ supplies
VAVDD  avdd  0 {vdd}
VDVDD  dvdd  0 {dvdd}

* ------------------------------------------------------------------ timing
* Cells hold from 60 ns and the analog wakes at 70 ns. The ramp climbs from
* ramp_start to ramp_end, and a trip counts only from ramp_start. Every
* output must be low from quiet_from, once vbp_cmp is back from its start-up
* dip, to ramp_start, while the ramp sits 90 mV below the lowest cell.
.param quiet_from = 150n
.param ramp_start = 200n
.param ramp_end   = 580.8n
.param ramp_low   = 0.41
.param ramp_high  = 1.6
.csparam quiet_from = {quiet_from}
.csparam ramp_start = {ramp_start}

* ------------------------------------------------------------------ controls
VSMP   smp_src   0 pwl(0 {vdd} 60n {vdd} 60.3n 0)
VSMPB  smpb_src  0 pwl(0 0 60n 0 60.3n {vdd})
VEN    en_src    0 pwl(0 0 70n 0 70.3n {vdd})
VENB   enb_src   0 pwl(0 {vdd} 70n {vdd} 70.3n 0)
RSMP   smp_src   smp   200
RSMPB  smpb_src  smp_b 200
REN    en_src    en    200
RENB   enb_src   en_b  200

* ------------------------------------------------------------------ bias
XBIAS  avdd 0 en en_b iramp vbp_ota vbp_cmp bias_ref
XIRAMP iramp iramp 0 0 sg13_hv_nmos w=10u l=1u ng=1
CVBPO  vbp_ota 0 0.2p
CVBPC  vbp_cmp 0 0.55p

* ------------------------------------------------------------------ ramp
VRAMP  ramp_src 0 pwl(0 {ramp_low} {ramp_start} {ramp_low} {ramp_end} {ramp_high})
RRAMP  ramp_src ramp     1k
CRAMP  ramp     0        1.5p
RREF   ramp_src ramp_ref 1k
CREF   ramp_ref 0        1.5p

* ------------------------------------------------------------------ cells
VIN1   vin1_src 0 0.5
VIN2   vin2_src 0 0.75
VIN3   vin3_src 0 1.0
VIN4   vin4_src 0 1.25
VIN5   vin5_src 0 1.5
RIN1   vin1_src vin1 1k
RIN2   vin2_src vin2 1k
RIN3   vin3_src vin3 1k
RIN4   vin4_src vin4 1k
RIN5   vin5_src vin5 1k
XS1    avdd 0 vin1 smp smp_b cell1 storage_cell
XS2    avdd 0 vin2 smp smp_b cell2 storage_cell
XS3    avdd 0 vin3 smp smp_b cell3 storage_cell
XS4    avdd 0 vin4 smp smp_b cell4 storage_cell
XS5    avdd 0 vin5 smp smp_b cell5 storage_cell

* ------------------------------------------------------------------ comparators
XC1    avdd dvdd 0 en en_b vbp_cmp ramp cell1 out1 comparator
XC2    avdd dvdd 0 en en_b vbp_cmp ramp cell2 out2 comparator
XC3    avdd dvdd 0 en en_b vbp_cmp ramp cell3 out3 comparator
XC4    avdd dvdd 0 en en_b vbp_cmp ramp cell4 out4 comparator
XC5    avdd dvdd 0 en en_b vbp_cmp ramp cell5 out5 comparator

* Capture register clock pin as the load of each output
XL1    load1 out1 dvdd 0 sg13g2_buf_1
XL2    load2 out2 dvdd 0 sg13g2_buf_1
XL3    load3 out3 dvdd 0 sg13g2_buf_1
XL4    load4 out4 dvdd 0 sg13g2_buf_1
XL5    load5 out5 dvdd 0 sg13g2_buf_1

.control
set num_threads=1
save dvdd ramp ramp_ref cell1 cell2 cell3 cell4 cell5 out1 out2 out3 out4 out5
tran 20p 600n 0 0.1n

* ------------------------------------------------------------------ delays
* Each delay runs from the ramp meeting the held cell to out crossing dvdd/2.
* The kick is the largest move of the ramp against the undisturbed copy within
* 20 ns either side of that comparator's crossing.
let half = v(dvdd)[0]/2
let dev = v(ramp)-v(ramp_ref)

* low before the ramp, then one trip each inside it
meas tran out1_before_ramp max v(out1) from=$&quiet_from to=$&ramp_start
meas tran out2_before_ramp max v(out2) from=$&quiet_from to=$&ramp_start
meas tran out3_before_ramp max v(out3) from=$&quiet_from to=$&ramp_start
meas tran out4_before_ramp max v(out4) from=$&quiet_from to=$&ramp_start
meas tran out5_before_ramp max v(out5) from=$&quiet_from to=$&ramp_start
if max(max(max(out1_before_ramp, out2_before_ramp), max(out3_before_ramp, out4_before_ramp)), out5_before_ramp) > half
  echo "comparator_delay: an output is high before the ramp starts"
  quit 1
end
let to1 = 0
let to2 = 0
let to3 = 0
let to4 = 0
let to5 = 0
meas tran to1 when v(out1)=$&half rise=1 from=$&ramp_start
meas tran to2 when v(out2)=$&half rise=1 from=$&ramp_start
meas tran to3 when v(out3)=$&half rise=1 from=$&ramp_start
meas tran to4 when v(out4)=$&half rise=1 from=$&ramp_start
meas tran to5 when v(out5)=$&half rise=1 from=$&ramp_start
if min(min(min(to1, to2), min(to3, to4)), to5) < ramp_start
  echo "comparator_delay: an output did not rise while the ramp climbed"
  quit 1
end

meas tran tc1 when v(ramp)=v(cell1) cross=1
let delay1 = to1-tc1
let before = tc1-20e-9
let after = tc1+20e-9
meas tran base1 find dev at=$&before
meas tran high1 max dev from=$&before to=$&after
meas tran low1 min dev from=$&before to=$&after
let kick1 = max(high1-base1, base1-low1)

meas tran tc2 when v(ramp)=v(cell2) cross=1
let delay2 = to2-tc2
let before = tc2-20e-9
let after = tc2+20e-9
meas tran base2 find dev at=$&before
meas tran high2 max dev from=$&before to=$&after
meas tran low2 min dev from=$&before to=$&after
let kick2 = max(high2-base2, base2-low2)

meas tran tc3 when v(ramp)=v(cell3) cross=1
let delay3 = to3-tc3
let before = tc3-20e-9
let after = tc3+20e-9
meas tran base3 find dev at=$&before
meas tran high3 max dev from=$&before to=$&after
meas tran low3 min dev from=$&before to=$&after
let kick3 = max(high3-base3, base3-low3)

meas tran tc4 when v(ramp)=v(cell4) cross=1
let delay4 = to4-tc4
let before = tc4-20e-9
let after = tc4+20e-9
meas tran base4 find dev at=$&before
meas tran high4 max dev from=$&before to=$&after
meas tran low4 min dev from=$&before to=$&after
let kick4 = max(high4-base4, base4-low4)

meas tran tc5 when v(ramp)=v(cell5) cross=1
let delay5 = to5-tc5
let before = tc5-20e-9
let after = tc5+20e-9
meas tran base5 find dev at=$&before
meas tran high5 max dev from=$&before to=$&after
meas tran low5 min dev from=$&before to=$&after
let kick5 = max(high5-base5, base5-low5)

let kicks = vector(5)
let kicks[0] = kick1
let kicks[1] = kick2
let kicks[2] = kick3
let kicks[3] = kick4
let kicks[4] = kick5
let worst_kick = vecmax(kicks)

let delays = vector(5)
let delays[0] = delay1
let delays[1] = delay2
let delays[2] = delay3
let delays[3] = delay4
let delays[4] = delay5
let spread = vecmax(delays)-vecmin(delays)

* ------------------------------------------------------------------ cell shift
meas tran held1 find v(cell1) at=65n
meas tran held3 find v(cell3) at=65n
meas tran held5 find v(cell5) at=65n
meas tran final1 find v(cell1) at=$&to1
meas tran final3 find v(cell3) at=$&to3
meas tran final5 find v(cell5) at=$&to5
let shift1 = (final1-held1)*1e3
let shift3 = (final3-held3)*1e3
let shift5 = (final5-held5)*1e3
let shifts = vector(3)
let shifts[0] = shift1
let shifts[1] = shift3
let shifts[2] = shift5
let shift_spread = vecmax(shifts)-vecmin(shifts)

* ------------------------------------------------------------------ figures
let d1 = delay1*1e9
let d2 = delay2*1e9
let d3 = delay3*1e9
let d4 = delay4*1e9
let d5 = delay5*1e9
let spread_ns = spread*1e9
let kick_mv = worst_kick*1e3
echo "delay_ns_0p50 = $&d1"
echo "delay_ns_0p75 = $&d2"
echo "delay_ns_1p00 = $&d3"
echo "delay_ns_1p25 = $&d4"
echo "delay_ns_1p50 = $&d5"
echo "spread_ns = $&spread_ns"
echo "kick_mv = $&kick_mv"
echo "cell_shift_mv_0p50 = $&shift1"
echo "cell_shift_mv_1p00 = $&shift3"
echo "cell_shift_mv_1p50 = $&shift5"
echo "cell_shift_spread_mv = $&shift_spread"
.endc
.end
