comparator_offset : comparator input offset at 1.0 V common mode
* ******************************************************************************
* comparator_offset.sp : comparator input offset at 1.0 V common mode
* ******************************************************************************
* One sample per run. The ramp climbs at 0.1 mV/ns across the held cell, so
* the delay adds about 3 mV to every sample alike and leaves the spread.

* ------------------------------------------------------------------ supplies
VAVDD  avdd  0 {vdd}
VDVDD  dvdd  0 {dvdd}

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
CVBPC  vbp_cmp 0 0.75p

* ------------------------------------------------------------------ ramp and cell
* The cell rises by about 21 mV as the comparator wakes and its input pair
* turns over, so the ramp spans 1.0 to 1.07 V and the offset is taken against
* the cell voltage at the trip.
VRAMP  ramp_src 0 pwl(0 0.99 200n 0.99 1000n 1.07)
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
meas tran trip when v(out)=$&half rise=1
meas tran ramp_trip find v(ramp) at=$&trip
meas tran cell_trip find v(cell) at=$&trip
let offset_mv = (ramp_trip-cell_trip)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
