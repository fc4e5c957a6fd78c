level_up : shifter delays and pull-down margin on the sample load
* ******************************************************************************
* level_up.sp : shifter delays and pull-down margin on the sample load
* ******************************************************************************

* ------------------------------------------------------------------ supplies
VAVDD  avdd  0  {vdd}
VDVDD  dvdd  0  {dvdd}

* ------------------------------------------------------------------ stimulus
* 200 ps edges into a kit buffer, as the logic drives pwr_en and ramp_rst,
* high from in_rise to in_fall. Each delay is counted from its own input
* edge, so an output edge at power-up cannot be taken for it.
.param in_rise = 10n
.param in_fall = 60n
.csparam in_rise = {in_rise}
.csparam in_fall = {in_fall}
VSRC   src   0  pwl(0 0 {in_rise} 0 {in_rise + 0.2n} {dvdd} {in_fall} {dvdd} {in_fall + 0.2n} 0)
RSRC   src   a  200
XBUF   in    a  dvdd  0  sg13g2_buf_1

* ------------------------------------------------------------------ shifter on the sample load
* The sample shifter is loaded as in the top, by the 16 cell gates and the
* wire estimates.
XDUT   avdd  dvdd  0  in  out  out_b  level_up
CWOUT  out    0  150f
CWOUTB out_b  0  150f
VCELLIN cell_in 0 1.0
XS0    avdd 0 cell_in out out_b cell0  storage_cell
XS1    avdd 0 cell_in out out_b cell1  storage_cell
XS2    avdd 0 cell_in out out_b cell2  storage_cell
XS3    avdd 0 cell_in out out_b cell3  storage_cell
XS4    avdd 0 cell_in out out_b cell4  storage_cell
XS5    avdd 0 cell_in out out_b cell5  storage_cell
XS6    avdd 0 cell_in out out_b cell6  storage_cell
XS7    avdd 0 cell_in out out_b cell7  storage_cell
XS8    avdd 0 cell_in out out_b cell8  storage_cell
XS9    avdd 0 cell_in out out_b cell9  storage_cell
XS10   avdd 0 cell_in out out_b cell10 storage_cell
XS11   avdd 0 cell_in out out_b cell11 storage_cell
XS12   avdd 0 cell_in out out_b cell12 storage_cell
XS13   avdd 0 cell_in out out_b cell13 storage_cell
XS14   avdd 0 cell_in out out_b cell14 storage_cell
XS15   avdd 0 cell_in out out_b cell15 storage_cell

* ------------------------------------------------------------------ same shifter, pull-ups doubled
* A copy of each latch pull-up is placed across the inner nodes of a second
* shifter, which halves the pull-downs' strength relative to the pull-ups.
* If that shifter still flips both ways, the pull-downs have at least twice
* the strength they need.
XMGN   avdd  dvdd  0  in  out_m  out_m_b  level_up
XPU1   xmgn.latch_b  xmgn.latch    avdd  avdd  sg13_hv_pmos  w=1.5u  l=1u  ng=1
XPU2   xmgn.latch    xmgn.latch_b  avdd  avdd  sg13_hv_pmos  w=1.5u  l=1u  ng=1
CWOUTM  out_m    0  150f
CWOUTMB out_m_b  0  150f
XM0    avdd 0 cell_in out_m out_m_b cell_m0  storage_cell
XM1    avdd 0 cell_in out_m out_m_b cell_m1  storage_cell
XM2    avdd 0 cell_in out_m out_m_b cell_m2  storage_cell
XM3    avdd 0 cell_in out_m out_m_b cell_m3  storage_cell
XM4    avdd 0 cell_in out_m out_m_b cell_m4  storage_cell
XM5    avdd 0 cell_in out_m out_m_b cell_m5  storage_cell
XM6    avdd 0 cell_in out_m out_m_b cell_m6  storage_cell
XM7    avdd 0 cell_in out_m out_m_b cell_m7  storage_cell
XM8    avdd 0 cell_in out_m out_m_b cell_m8  storage_cell
XM9    avdd 0 cell_in out_m out_m_b cell_m9  storage_cell
XM10   avdd 0 cell_in out_m out_m_b cell_m10 storage_cell
XM11   avdd 0 cell_in out_m out_m_b cell_m11 storage_cell
XM12   avdd 0 cell_in out_m out_m_b cell_m12 storage_cell
XM13   avdd 0 cell_in out_m out_m_b cell_m13 storage_cell
XM14   avdd 0 cell_in out_m out_m_b cell_m14 storage_cell
XM15   avdd 0 cell_in out_m out_m_b cell_m15 storage_cell

* ------------------------------------------------------------------ measurement
* At ff, wcs, -40 C, 2.97 V gmin and source stepping failed and the
* transient fallback ran into NaN. 1 Tohm from every node to ground lets the
* stepping converge (10 Tohm needed the fallback again). The shunts draw 1 pA
* per volt from each node, against the uA of the shifter's switching
* branches, but they add to the leakage that static_ua reads: 2.53 nA at tt
* with them, 1.26 nA without. static_ua is a check for a DC path, which would
* read in uA.
.option rshunt=1e12

.control
set num_threads=1
save in out out_b out_m out_m_b avdd dvdd i(VAVDD)
tran 5p 110n 0 50p
meas tran vdig   find v(dvdd) at=1n
meas tran vana   find v(avdd) at=1n
let half_in  = vdig/2
let half_out = vana/2

* delays both ways
meas tran trise    trig v(in) val=$&half_in rise=1 td=$&in_rise targ v(out)   val=$&half_out rise=1 td=$&in_rise
meas tran tfall    trig v(in) val=$&half_in fall=1 td=$&in_fall targ v(out)   val=$&half_out fall=1 td=$&in_fall
meas tran trise_b  trig v(in) val=$&half_in rise=1 td=$&in_rise targ v(out_b) val=$&half_out fall=1 td=$&in_rise
meas tran tfall_b  trig v(in) val=$&half_in fall=1 td=$&in_fall targ v(out_b) val=$&half_out rise=1 td=$&in_fall
let rise_ns   = trise*1e9
let fall_ns   = tfall*1e9
let rise_b_ns = trise_b*1e9
let fall_b_ns = tfall_b*1e9
let release_skew_ns = fall_b_ns-fall_ns

* static current
meas tran ihigh  avg i(VAVDD) from=45n  to=58n
meas tran ilow   avg i(VAVDD) from=95n  to=108n
let static_ua = abs(ihigh)*1e6
if abs(ilow) > abs(ihigh)
  let static_ua = abs(ilow)*1e6
end
meas tran outlow find v(out) at=5n

* doubled pull-ups, settled 45 ns after each edge
* A fall counts only from a high output, so a shifter stuck low fails both.
meas tran high_m   find v(out_m)   at=55n
meas tran high_m_b find v(out_m_b) at=55n
meas tran low_m    find v(out_m)   at=105n
meas tran low_m_b  find v(out_m_b) at=105n
let margin_rise = (high_m gt 0.9*vana)*(high_m_b lt 0.1*vana)
let margin_fall = (high_m gt 0.9*vana)*(low_m lt 0.1*vana)*(low_m_b gt 0.9*vana)

echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "rise_b_ns = $&rise_b_ns"
echo "fall_b_ns = $&fall_b_ns"
echo "release_skew_ns = $&release_skew_ns"
echo "static_ua = $&static_ua"
echo "out_idle_v = $&outlow"
echo "margin_rise = $&margin_rise"
echo "margin_fall = $&margin_fall"
.endc
.end
