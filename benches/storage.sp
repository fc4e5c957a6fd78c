storage : held step of sixteen cells sampled through level_up
* ******************************************************************************
* storage.sp : held step, droop and tracking of the storage cells
* ******************************************************************************

* ------------------------------------------------------------------ supplies
VAVDD  avdd  0 {vdd}
VDVDD  dvdd  0 {dvdd}

* ------------------------------------------------------------------ sample through its shifter
* sample falls at 200 ns with the edge and source resistance of the channel
* benches. The shifter carries the 16 gates and the wire estimates of the top.
VSMP   sample_src 0 pwl(0 {dvdd} 200n {dvdd} 200.2n 0)
RSMP   sample_src sample 200
XLSMP  avdd dvdd 0 sample smp smp_b level_up
CWSMP  smp    0 150f
CWSMPB smp_b  0 150f

* ------------------------------------------------------------------ comparators powered down
VOFF   en      0 0
VOFFB  en_b    0 {vdd}
VBPC   vbp_cmp 0 {vdd}
VRAMP  ramp    0 0.41

* ------------------------------------------------------------------ inputs
* Cells 0 to 10 hold 0.5 to 1.5 V in 0.1 V steps, cell 11 tracks a 1 V step
* at 50 ns and must hold through a 1 V fall of its input at 500 ns, and cells
* 12 to 15 sit at mid-range.
VIN0   vin0_src  0 0.5
VIN1   vin1_src  0 0.6
VIN2   vin2_src  0 0.7
VIN3   vin3_src  0 0.8
VIN4   vin4_src  0 0.9
VIN5   vin5_src  0 1.0
VIN6   vin6_src  0 1.1
VIN7   vin7_src  0 1.2
VIN8   vin8_src  0 1.3
VIN9   vin9_src  0 1.4
VIN10  vin10_src 0 1.5
VIN11  vin11_src 0 pwl(0 0.5 50n 0.5 50.3n 1.5 500n 1.5 500.3n 0.5)
VIN12  vin12_src 0 1.0
RIN0   vin0_src  vin0  1k
RIN1   vin1_src  vin1  1k
RIN2   vin2_src  vin2  1k
RIN3   vin3_src  vin3  1k
RIN4   vin4_src  vin4  1k
RIN5   vin5_src  vin5  1k
RIN6   vin6_src  vin6  1k
RIN7   vin7_src  vin7  1k
RIN8   vin8_src  vin8  1k
RIN9   vin9_src  vin9  1k
RIN10  vin10_src vin10 1k
RIN11  vin11_src vin11 1k
RIN12  vin12_src vin12 1k
RIN13  vin12_src vin13 1k
RIN14  vin12_src vin14 1k
RIN15  vin12_src vin15 1k

* ------------------------------------------------------------------ cells
XS0    avdd 0 vin0  smp smp_b cell0  storage_cell
XS1    avdd 0 vin1  smp smp_b cell1  storage_cell
XS2    avdd 0 vin2  smp smp_b cell2  storage_cell
XS3    avdd 0 vin3  smp smp_b cell3  storage_cell
XS4    avdd 0 vin4  smp smp_b cell4  storage_cell
XS5    avdd 0 vin5  smp smp_b cell5  storage_cell
XS6    avdd 0 vin6  smp smp_b cell6  storage_cell
XS7    avdd 0 vin7  smp smp_b cell7  storage_cell
XS8    avdd 0 vin8  smp smp_b cell8  storage_cell
XS9    avdd 0 vin9  smp smp_b cell9  storage_cell
XS10   avdd 0 vin10 smp smp_b cell10 storage_cell
XS11   avdd 0 vin11 smp smp_b cell11 storage_cell
XS12   avdd 0 vin12 smp smp_b cell12 storage_cell
XS13   avdd 0 vin13 smp smp_b cell13 storage_cell
XS14   avdd 0 vin14 smp smp_b cell14 storage_cell
XS15   avdd 0 vin15 smp smp_b cell15 storage_cell

XC0    avdd dvdd 0 en en_b vbp_cmp ramp cell0  out0  comparator
XC1    avdd dvdd 0 en en_b vbp_cmp ramp cell1  out1  comparator
XC2    avdd dvdd 0 en en_b vbp_cmp ramp cell2  out2  comparator
XC3    avdd dvdd 0 en en_b vbp_cmp ramp cell3  out3  comparator
XC4    avdd dvdd 0 en en_b vbp_cmp ramp cell4  out4  comparator
XC5    avdd dvdd 0 en en_b vbp_cmp ramp cell5  out5  comparator
XC6    avdd dvdd 0 en en_b vbp_cmp ramp cell6  out6  comparator
XC7    avdd dvdd 0 en en_b vbp_cmp ramp cell7  out7  comparator
XC8    avdd dvdd 0 en en_b vbp_cmp ramp cell8  out8  comparator
XC9    avdd dvdd 0 en en_b vbp_cmp ramp cell9  out9  comparator
XC10   avdd dvdd 0 en en_b vbp_cmp ramp cell10 out10 comparator
XC11   avdd dvdd 0 en en_b vbp_cmp ramp cell11 out11 comparator
XC12   avdd dvdd 0 en en_b vbp_cmp ramp cell12 out12 comparator
XC13   avdd dvdd 0 en en_b vbp_cmp ramp cell13 out13 comparator
XC14   avdd dvdd 0 en en_b vbp_cmp ramp cell14 out14 comparator
XC15   avdd dvdd 0 en en_b vbp_cmp ramp cell15 out15 comparator

* the LSB of build/design.spice
.csparam lsb_volts = {lsb_volts}

.control
set num_threads=1
option reltol=1e-6 vntol=1e-8
save avdd sample smp smp_b cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11
tran 20p 820n 0 0.2n

* ------------------------------------------------------------------ release of the two gates
meas tran vana        find v(avdd) at=1n
let half_avdd = vana/2
meas tran smp_fall    when v(smp)=$&half_avdd fall=1
meas tran smp_b_rise  when v(smp_b)=$&half_avdd rise=1
let smp_fall_ns   = (smp_fall-200.1e-9)*1e9
let smp_b_rise_ns = (smp_b_rise-200.1e-9)*1e9
let release_skew_ns = smp_b_rise_ns-smp_fall_ns

* ------------------------------------------------------------------ held step
* Read 20 ns after the edge, once the shifter outputs have settled. A cell
* more than 20 mV (ten times the largest step) from its input did not track,
* and one that follows its input after the edge did not hold, so the run stops
* before the straight-line fit can read either as a small residual.
meas tran held0   find v(cell0)  at=220n
meas tran held1   find v(cell1)  at=220n
meas tran held2   find v(cell2)  at=220n
meas tran held3   find v(cell3)  at=220n
meas tran held4   find v(cell4)  at=220n
meas tran held5   find v(cell5)  at=220n
meas tran held6   find v(cell6)  at=220n
meas tran held7   find v(cell7)  at=220n
meas tran held8   find v(cell8)  at=220n
meas tran held9   find v(cell9)  at=220n
meas tran held10  find v(cell10) at=220n
let step_mv_0p5 = (held0-0.5)*1e3
let step_mv_0p6 = (held1-0.6)*1e3
let step_mv_0p7 = (held2-0.7)*1e3
let step_mv_0p8 = (held3-0.8)*1e3
let step_mv_0p9 = (held4-0.9)*1e3
let step_mv_1p0 = (held5-1.0)*1e3
let step_mv_1p1 = (held6-1.1)*1e3
let step_mv_1p2 = (held7-1.2)*1e3
let step_mv_1p3 = (held8-1.3)*1e3
let step_mv_1p4 = (held9-1.4)*1e3
let step_mv_1p5 = (held10-1.5)*1e3
let steps_mv = vector(11)
let steps_mv[0]  = step_mv_0p5
let steps_mv[1]  = step_mv_0p6
let steps_mv[2]  = step_mv_0p7
let steps_mv[3]  = step_mv_0p8
let steps_mv[4]  = step_mv_0p9
let steps_mv[5]  = step_mv_1p0
let steps_mv[6]  = step_mv_1p1
let steps_mv[7]  = step_mv_1p2
let steps_mv[8]  = step_mv_1p3
let steps_mv[9]  = step_mv_1p4
let steps_mv[10] = step_mv_1p5
let levels = vector(11)*0.1+0.5
let steps  = steps_mv*1e-3
if vecmax(abs(steps_mv)) > 20
  echo "storage: a held level is more than 20 mV from its input"
  quit 1
end
meas tran held11 find v(cell11) at=490n
meas tran kept11 find v(cell11) at=600n
let hold_mv = abs(kept11-held11)*1e3
if hold_mv > 20
  echo "storage: cell11 followed its input after sample fell"
  quit 1
end

* ------------------------------------------------------------------ straight-line residual
let level_mean = mean(levels)
let step_mean  = mean(steps)
let slope      = mean((levels-level_mean)*(steps-step_mean))/mean((levels-level_mean)^2)
let residual   = steps-step_mean-slope*(levels-level_mean)
let step_residual_lsb = vecmax(abs(residual))/lsb_volts
let step_spread_mv    = (vecmax(steps)-vecmin(steps))*1e3
let step_slope_mv_per_v = slope*1e3

* ------------------------------------------------------------------ droop
meas tran late0  find v(cell0)  at=810n
meas tran late10 find v(cell10) at=810n
let droops = vector(2)
let droops[0] = abs(late0-held0)*1e3
let droops[1] = abs(late10-held10)*1e3
let droop_mv = vecmax(droops)

* ------------------------------------------------------------------ tracking
meas tran settle when v(cell11)=1.4999 rise=1
let track_ns = (settle-50e-9)*1e9

echo "smp_fall_ns = $&smp_fall_ns"
echo "smp_b_rise_ns = $&smp_b_rise_ns"
echo "release_skew_ns = $&release_skew_ns"
echo "step_mv_0p5 = $&step_mv_0p5"
echo "step_mv_0p6 = $&step_mv_0p6"
echo "step_mv_0p7 = $&step_mv_0p7"
echo "step_mv_0p8 = $&step_mv_0p8"
echo "step_mv_0p9 = $&step_mv_0p9"
echo "step_mv_1p0 = $&step_mv_1p0"
echo "step_mv_1p1 = $&step_mv_1p1"
echo "step_mv_1p2 = $&step_mv_1p2"
echo "step_mv_1p3 = $&step_mv_1p3"
echo "step_mv_1p4 = $&step_mv_1p4"
echo "step_mv_1p5 = $&step_mv_1p5"
echo "step_slope_mv_per_v = $&step_slope_mv_per_v"
echo "step_spread_mv = $&step_spread_mv"
echo "step_residual_lsb = $&step_residual_lsb"
echo "droop_mv = $&droop_mv"
echo "track_ns = $&track_ns"
.endc
.end
