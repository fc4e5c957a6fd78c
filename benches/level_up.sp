* ******************************************************************************
* level_up : shifter delay and static current with 0.3 pF loads
* ******************************************************************************

* ------------------------------------------------------------------ supplies
Vavdd  avdd  0  {vdd}
Vdvdd  dvdd  0  {dvdd}

* ------------------------------------------------------------------ stimulus
* 100 ps edges into a kit buffer, high from 10 ns to 60 ns
Vsrc   src   0  PWL(0 0 10n 0 10.1n {dvdd} 60n {dvdd} 60.1n 0)
Rsrc   src   a  500
XBUF   in    a  dvdd  0  sg13g2_buf_1

* ------------------------------------------------------------------ shifter and loads
XDUT   avdd  dvdd  0  in  out  out_b  level_up
Cout   out   0  0.3p
Coutb  out_b 0  0.3p

* ------------------------------------------------------------------ measurement
.control
set num_threads=1
save in out out_b avdd dvdd i(Vavdd)
tran 5p 110n 0 50p
meas tran vdig   find v(dvdd) at=1n
meas tran vana   find v(avdd) at=1n
let half_in  = vdig/2
let half_out = vana/2
meas tran trise  trig v(in) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1
meas tran tfall  trig v(in) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1
meas tran ihigh  avg i(Vavdd) from=45n  to=58n
meas tran ilow   avg i(Vavdd) from=95n  to=108n
meas tran outlow find v(out) at=5n
let rise_ns   = trise*1e9
let fall_ns   = tfall*1e9
let static_ua = abs(ihigh)*1e6
if abs(ilow) > abs(ihigh)
  let static_ua = abs(ilow)*1e6
end
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "static_ua = $&static_ua"
echo "out_idle_v = $&outlow"
.endc
.end
