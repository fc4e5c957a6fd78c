comparator_offset : comparator input offset at 1.0 V common mode
* ******************************************************************************
* comparator_offset.sp : comparator input offset at 1.0 V common mode
* ******************************************************************************
* One sample per run. The ramp climbs at 0.1 mV/ns across the held cell, so
* the delay adds about 3 mV to every sample alike and leaves the spread.

* ------------------------------------------------------------------ timing
* The comparator wakes at en_time and the ramp climbs from ramp_start to
* ramp_end. A trip counts only inside the ramp. The output must be low from
* quiet_from to ramp_start: 80 ns after en, vbp_cmp is back from its start-up
* dip and the cell has taken its wake shift, and the ramp still sits 30 mV
* below the cell.
.param en_time    = 70n
.param quiet_from = 150n
.param ramp_start = 200n
.param ramp_end   = 1000n
.param ramp_low   = 0.99
.param ramp_high  = 1.07
.csparam quiet_from = {quiet_from}
.csparam ramp_start = {ramp_start}
.csparam ramp_end   = {ramp_end}

* ------------------------------------------------------------------ supplies
VAVDD  avdd  0 {vdd}
VDVDD  dvdd  0 {dvdd}

* ------------------------------------------------------------------ controls
VSMP   smp_src   0 pwl(0 {vdd} 60n {vdd} 60.3n 0)
VSMPB  smpb_src  0 pwl(0 0 60n 0 60.3n {vdd})
VEN    en_src    0 pwl(0 0 {en_time} 0 {en_time + 0.3n} {vdd})
VENB   enb_src   0 pwl(0 {vdd} {en_time} {vdd} {en_time + 0.3n} 0)
RSMP   smp_src   smp   200
RSMPB  smpb_src  smp_b 200
REN    en_src    en    200
RENB   enb_src   en_b  200

* ------------------------------------------------------------------ bias
XBIAS  avdd 0 en en_b iramp vbp_ota vbp_cmp bias_ref
XIRAMP iramp iramp 0 0 sg13_hv_nmos w=10u l=1u ng=1
CVBPO  vbp_ota 0 0.2p
CVBPC  vbp_cmp 0 0.75p

* ------------------------------------------------------------------ ramp and cell
* The cell rises by about 21 mV as the comparator wakes and its input pair
* turns over, so the ramp spans 1.0 to 1.07 V and the offset is taken against
* the cell voltage at the trip.
VRAMP  ramp_src 0 pwl(0 {ramp_low} {ramp_start} {ramp_low} {ramp_end} {ramp_high})
RRAMP  ramp_src ramp 1k
CRAMP  ramp     0    1.5p
VIN    vin_src  0 1.0
RIN    vin_src  vin  1k
XS     avdd 0 vin smp smp_b cell storage_cell

* ------------------------------------------------------------------ comparator
XC     avdd dvdd 0 en en_b vbp_cmp ramp cell out comparator
XL     load out dvdd 0 sg13g2_buf_1

.control
set num_threads=1
save dvdd ramp cell out
tran 50p 1020n 0 0.5n

* ------------------------------------------------------------------ offset
let half = v(dvdd)[0]/2
meas tran out_before_ramp max v(out) from=$&quiet_from to=$&ramp_start
if out_before_ramp > half
  echo "comparator_offset: out is high before the ramp starts"
  quit 1
end
let trip = 0
meas tran trip when v(out)=$&half rise=1 from=$&ramp_start to=$&ramp_end
if trip < ramp_start
  echo "comparator_offset: out did not rise while the ramp climbed"
  quit 1
end
meas tran ramp_trip find v(ramp) at=$&trip
meas tran cell_trip find v(cell) at=$&trip
let offset_mv = (ramp_trip-cell_trip)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
