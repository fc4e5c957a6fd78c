model_comparator : static trip points of one comparator, up and down
* ******************************************************************************
* model_comparator.sp : comparator offset and hysteresis against its held cell
* ******************************************************************************
* inp climbs slowly across the held 1.0 V cell, which the held step and the
* shift at power-up put near 1.02 V, and then falls until the output drops.
* The offset is the upward trip less the cell, as in comparator_offset.sp; at
* 0.02 mV/ns a 10 ns decision delay adds 0.2 mV to it. The positive feedback
* of the gain stage holds the output high well below the cell, and the
* hysteresis is how far below the upward trip it falls again, read at
* 0.1 mV/ns.

* ------------------------------------------------------------------ supplies
VAVDD  avdd  0 {vdd}
VDVDD  dvdd  0 {dvdd}

* ------------------------------------------------------------------ controls
* the cell holds from 60 ns and the comparator wakes at 70 ns, as in the channel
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

* ------------------------------------------------------------------ inp
* 3.125 mV/ns to 1.0 V, 0.02 mV/ns to 1.04 V, then 0.1 mV/ns down to 0.92 V
VRAMP  ramp_src 0 pwl(0 0.41 200n 0.41 388.8n 1.0 2388.8n 1.04 3588.8n 0.92)
RRAMP  ramp_src ramp 1k
CRAMP  ramp     0    1.5p

* ------------------------------------------------------------------ cell and comparator
VIN    vin_src 0 1.0
RIN    vin_src vin 1k
XS     avdd 0 vin smp smp_b cell storage_cell
XC     avdd dvdd 0 en en_b vbp_cmp ramp cell out comparator
XL     load out dvdd 0 sg13g2_buf_1

.control
set num_threads=1
save dvdd ramp cell out
tran 0.2n 3588n 0 2n

* ------------------------------------------------------------------ trips
* The output must be low through the fast part of the ramp, so a rise at
* power-up cannot be taken as the upward trip.
let half = v(dvdd)[0]/2
meas tran out_early max v(out) from=150n to=388n
if out_early > half
  echo "model_comparator: out is high before the slow ramp starts"
  quit 1
end
meas tran t_up   when v(out)=$&half rise=1 from=388.8n
meas tran t_down when v(out)=$&half fall=1 from=2388.8n
meas tran trip_up   find v(ramp) at=$&t_up
meas tran trip_down find v(ramp) at=$&t_down
meas tran cell_up   find v(cell) at=$&t_up
meas tran cell_down find v(cell) at=$&t_down

let offset_mv     = (trip_up-cell_up)*1e3
let hysteresis_mv = (trip_up-trip_down)*1e3
let cell_v        = cell_up
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "cell_v = $&cell_v"
.endc
.end
