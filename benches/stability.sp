stability : ramp OTA loop gain, reset and integrating
* ******************************************************************************
* stability.sp : ramp OTA loop gain, reset and integrating
* ******************************************************************************

* ------------------------------------------------------------------ supplies and controls
VDD    avdd    0       {vdd}
Ven    en_s    0       {vdd}
Venb   en_b_s  0       0
Ren    en_s    en      500
Renb   en_b_s  en_b    500

* trim code 8
Vhigh  high_s  0       {vdd}
Vlow   low_s   0       0
Rhigh  high_s  high    1k
Rlow   low_s   low     1k

* ------------------------------------------------------------------ follower: reset switch closed, DAC parked on the ramp
Vrstf  rst_f_s 0       {vdd}
Rrstf  rst_f_s rst_f   500
Rrstbf low     rst_b_f 500
Vstartf start_f_s 0    0.41 ac 1
Rstartf start_f_s vramp0_f 1k
XREFF  avdd 0 en en_b iramp_f vbp_ota_f vbp_cmp_f bias_ref
XRAMPF avdd 0 en en_b rst_f rst_b_f vramp0_f iramp_f vbp_ota_f low low low high ramp_f ramp_gen
* 16 comparator input gates held inverted stand in for the comparators. With
* 16 real comparators the margins came out higher (85.5 deg at tt, 77.4 deg
* at fast_hot), but the slow_cold operating point then fell back to a transient
* and took 13 minutes, so the heavier stand-in stays.
XLOADF avdd    ramp_f  avdd    avdd  sg13_hv_pmos w=20u l=0.5u ng=4 m=16
Cwiref ramp_f  0       0.2p
XTAILF tails_f vbp_cmp_f avdd  avdd  sg13_hv_pmos w=4u  l=2u   ng=1 m=16
Rtailf tails_f 0       60k

* ------------------------------------------------------------------ integrator: reset switch open, ramp held at 1.0 V
* The integrator has no DC operating point of its own. The reset switch is
* therefore held in weak inversion by a slow servo that parks the ramp at
* 1.0 V, and the DAC is fed 50 nA so that the switch's transconductance
* (about 2 uS) stays far below that of Cint at the crossover.
Vhold  hold    0       1.0
Esense sense   0       ramp_i  hold  20
Rservo sense   servo   1meg
Cservo servo   0       1
Egate  rst_i   hold    servo   0     1
Rrstbi high    rst_b_i 500
Vstarti start_i_s 0    0.41 ac 1
Rstarti start_i_s vramp0_i 1k
XREFI  avdd 0 en en_b iramp_park vbp_ota_i vbp_cmp_i bias_ref
XPARK  iramp_park iramp_park 0 0 sg13_hv_nmos w=26u l=2u ng=26
Iidle  avdd    iramp_i 50n
XRAMPI avdd 0 en en_b rst_i rst_b_i vramp0_i iramp_i vbp_ota_i low low low high ramp_i ramp_gen
XLOADI avdd    ramp_i  avdd    avdd  sg13_hv_pmos w=20u l=0.5u ng=4 m=16
Cwirei ramp_i  0       0.2p
XTAILI tails_i vbp_cmp_i avdd  avdd  sg13_hv_pmos w=4u  l=2u   ng=1 m=16
Rtaili tails_i 0       60k

* ------------------------------------------------------------------ operating point
* At ss, 3.63 V, -40 C (wcs and bcs) gmin and source stepping failed at the
* reference's ng, and the transient fallback left the servo where it started,
* so the integrator was not held. 1 Tohm from every node to ground lets the
* stepping converge; it draws 1 pA at 1 V, against the 50 nA that the switch
* carries, and its 1 pS is nothing beside the uS of the loop. The margins at
* the locked corners read the same with it to 0.01 deg.
.option rshunt=1e12

* ------------------------------------------------------------------ loop gain
* The loop closes inside ramp_gen, so its gain is taken from the closed-loop
* response at the inverting input, T = H / (1 - H) with H = v(inv) / v(vramp0).
.control
set num_threads=1
save vramp0_f vramp0_i xrampf.inv xrampi.inv ramp_i
op
let hold_error = abs(v(ramp_i) - 1.0)
let held = v(ramp_i)
if hold_error > 0.05
  echo "stability: integrator not held, ramp_i = $&held V, nothing measured"
  quit 1
end

* A failed measure does not stop ngspice and leaves the value set here.
ac dec 50 10k 3g
let fu_f = -1
let fu_i = -1
let bw_i = -1
let h_f = v(xrampf.inv)/v(vramp0_f)
let h_i = v(xrampi.inv)/v(vramp0_i)
let t_f = h_f/(1 - h_f)
let t_i = h_i/(1 - h_i)
let gain_f = db(t_f)
let gain_i = db(t_i)
let phase_f = 180/pi*cph(t_f)
let phase_i = 180/pi*cph(t_i)
let closed_i = mag(t_i/(1 + t_i))
meas ac fu_f when gain_f=0 fall=1
meas ac fu_i when gain_i=0 fall=1
meas ac ph_f find phase_f at=fu_f
meas ac ph_i find phase_i at=fu_i
meas ac bw_i when closed_i=0.7071 fall=1
if fu_f <= 0 or fu_i <= 0 or bw_i <= 0
  echo "stability: a loop gain never falls through 0 dB, so no margin is given"
  quit 1
end

let pm_f = 180 + ph_f
let pm_i = 180 + ph_i
let pm = min(pm_f, pm_i)
let fu_f_mhz = fu_f/1e6
let fu_i_mhz = fu_i/1e6
let bw_i_mhz = bw_i/1e6
echo "pm_follower_deg = $&pm_f"
echo "pm_integrator_deg = $&pm_i"
echo "phase_margin_deg = $&pm"
echo "unity_gain_follower_mhz = $&fu_f_mhz"
echo "unity_gain_integrator_mhz = $&fu_i_mhz"
echo "integrator_bw_mhz = $&bw_i_mhz"
.endc
.end
