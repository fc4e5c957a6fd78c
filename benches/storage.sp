storage : storage cell tracking, pedestal and droop
* ******************************************************************************
* Three cells track 0.5, 1.0 and 1.5 V through 1 kohm and hold from 200 ns.
* A fourth tracks a 1 V step. Each cell drives the input of a comparator that
* stays powered down, as it is while the channel samples.
* ******************************************************************************

* ------------------------------------------------------------------ supplies
VAVDD  avdd  0 {vdd}
VDVDD  dvdd  0 {dvdd}

* ------------------------------------------------------------------ controls
VSMP   smp_src   0 pwl(0 {vdd} 200n {vdd} 200.3n 0)
VSMPB  smpb_src  0 pwl(0 0 200n 0 200.3n {vdd})
RSMP   smp_src   smp   200
RSMPB  smpb_src  smp_b 200
VOFF   en    0 0
VOFFB  en_b  0 {vdd}
VBPC   vbp_cmp 0 {vdd}

* ------------------------------------------------------------------ inputs
VIN1   vin1_src 0 0.5
VIN2   vin2_src 0 1.0
VIN3   vin3_src 0 1.5
VIN4   vin4_src 0 pwl(0 0.5 50n 0.5 50.3n 1.5)
RIN1   vin1_src vin1 1k
RIN2   vin2_src vin2 1k
RIN3   vin3_src vin3 1k
RIN4   vin4_src vin4 1k

* ------------------------------------------------------------------ cells
XS1    avdd 0 vin1 smp smp_b cell1 storage_cell
XS2    avdd 0 vin2 smp smp_b cell2 storage_cell
XS3    avdd 0 vin3 smp smp_b cell3 storage_cell
XS4    avdd 0 vin4 smp smp_b cell4 storage_cell
XC1    avdd dvdd 0 en en_b vbp_cmp ramp cell1 out1 comparator
XC2    avdd dvdd 0 en en_b vbp_cmp ramp cell2 out2 comparator
XC3    avdd dvdd 0 en en_b vbp_cmp ramp cell3 out3 comparator
XC4    avdd dvdd 0 en en_b vbp_cmp ramp cell4 out4 comparator
VRAMP  ramp 0 0.41

.control
set num_threads=1
option reltol=1e-6 vntol=1e-8
save vin1 vin2 vin3 cell1 cell2 cell3 cell4
tran 20p 820n 0 0.2n

* ------------------------------------------------------------------ pedestal
* The tracked level is read just before the edge and the held one 10 ns after.
meas tran track1 find v(cell1) at=199n
meas tran track2 find v(cell2) at=199n
meas tran track3 find v(cell3) at=199n
meas tran held1 find v(cell1) at=210n
meas tran held2 find v(cell2) at=210n
meas tran held3 find v(cell3) at=210n
let ped1 = (held1-track1)*1e3
let ped2 = (held2-track2)*1e3
let ped3 = (held3-track3)*1e3
let peds = vector(3)
let peds[0] = ped1
let peds[1] = ped2
let peds[2] = ped3
let ped_spread = vecmax(peds)-vecmin(peds)

* ------------------------------------------------------------------ droop
meas tran late1 find v(cell1) at=810n
meas tran late3 find v(cell3) at=810n
let droops = vector(2)
let droops[0] = abs(late1-held1)*1e3
let droops[1] = abs(late3-held3)*1e3
let droop = vecmax(droops)

* ------------------------------------------------------------------ tracking
meas tran settle when v(cell4)=1.4999 rise=1
let track_ns = (settle-50e-9)*1e9

echo "pedestal_mv_0p5 = $&ped1"
echo "pedestal_mv_1p0 = $&ped2"
echo "pedestal_mv_1p5 = $&ped3"
echo "pedestal_spread_mv = $&ped_spread"
echo "droop_mv = $&droop"
echo "track_ns = $&track_ns"
.endc
.end
