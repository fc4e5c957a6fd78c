trim : ramp full scale at every trim code
* ******************************************************************************
* trim.sp : ramp full scale at every trim code
* ******************************************************************************

* ------------------------------------------------------------------ supplies and controls
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0
.param ton  = 10n
.param trel = 210n
.csparam count_window = {count_window}
.csparam trel = {trel}

VDD    avdd    0       {vdd}
Ven    en_s    0       PWL(0 0 {ton} 0 {ton + 0.5n} {vdd})
Venb   en_b_s  0       PWL(0 {vdd} {ton} {vdd} {ton + 0.5n} 0)
Vrst   rst_s   0       PWL(0 {vdd} {trel} {vdd} {trel + 0.5n} 0)
Vrstb  rst_b_s 0       PWL(0 0 {trel} 0 {trel + 0.5n} {vdd})
Ren    en_s    en      500
Renb   en_b_s  en_b    500
Rrst   rst_s   rst     500
Rrstb  rst_b_s rst_b   500

Vtrim0 trim0_s 0       {b0*vdd}
Vtrim1 trim1_s 0       {b1*vdd}
Vtrim2 trim2_s 0       {b2*vdd}
Vtrim3 trim3_s 0       {b3*vdd}
Rtrim0 trim0_s trim0   1k
Rtrim1 trim1_s trim1   1k
Rtrim2 trim2_s trim2   1k
Rtrim3 trim3_s trim3   1k

* vramp0 at 0.45 V, the middle of the centred values of the conversion bench
* (0.444 to 0.455 V at the locked corners and mismatch samples). The full
* scale rises 0.15% for 10 mV of vramp0, through the output resistance of the
* DAC's last stage, so 0.41 V read it 0.46% lower than 0.44 V.
Vstart vramp0_s 0      0.45
Rstart vramp0_s vramp0 1k

* ------------------------------------------------------------------ reference and ramp
XREF   avdd 0 en en_b iramp vbp_ota vbp_cmp bias_ref
XRAMP  avdd 0 en en_b rst rst_b vramp0 iramp vbp_ota trim0 trim1 trim2 trim3 ramp ramp_gen

* ------------------------------------------------------------------ loads
* 16 comparator input gates with their channels held inverted, the largest
* capacitance they can show. Real comparators with their held cells make this
* sweep take 14 minutes at tt instead of under half a minute, so the stand-in
* stays. With them firing along the ramp, tt gave the same trim code and full
* scale, and a deviation of 0.12 mV instead of 0.04 mV.
XLOAD  avdd    ramp    avdd    avdd  sg13_hv_pmos w=20u l=0.5u ng=4 m=16
Cwire  ramp    0       0.2p
* comparator tails on vbp_cmp
XTAILS tails   vbp_cmp avdd    avdd  sg13_hv_pmos w=4u  l=2u   ng=1 m=16
Rtails tails   0       60k
Cbias  vbp_cmp 0       0.3p

* ------------------------------------------------------------------ sweep of the 16 codes
* Every full scale starts at -1, which no ramp can give, and the report
* prints no figure while one is left. Code 0 at the slow crossings needs
* 1.1 us to reach 1.5 V. The ramp is measured from the reset release on,
* because the follower overshoots to about 0.475 V while it starts up.
.control
set num_threads=1
save ramp
let fs = vector(16)*0 - 1
let deviation = vector(16)*0
let tstop = 1300e-9
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset
  tran 0.5n $&tstop 0 1n
  meas tran t_low  when v(ramp)=0.5 rise=1 from=$&trel
  meas tran t_high when v(ramp)=1.5 rise=1 from=$&trel
  let slope = 1/(t_high - t_low)
  let fs[code] = count_window*slope
  let next = trel + 1.25/slope + 60e-9
  set start = $&t_low
  set finish = $&t_high
  set next = $&next

  * least-squares line over 0.5 to 1.5 V on a 0.5 ns grid
  linearize ramp
  let inside = (v(ramp) ge 0.5) and (v(ramp) le 1.5) and (time ge $start) and (time le $finish)
  let share = mean(inside)
  let tc = time - $start
  let mt = mean(inside*tc)/share
  let mv = mean(inside*v(ramp))/share
  let stt = mean(inside*(tc - mt)*(tc - mt))/share
  let stv = mean(inside*(tc - mt)*(v(ramp) - mv))/share
  let residual = inside*(v(ramp) - mv - (stv/stt)*(tc - mt))
  let deviation[code] = 1000*max(vecmax(residual), -vecmin(residual))

  * the next code is faster, so this one bounds its run
  let tstop = $next
  destroy all
  let code = code + 1
end

* ------------------------------------------------------------------ report
* the figures below follow this line; the measures above repeat their names
echo "sweep report"
setplot const
let code = 0
while code < 16
  let value = fs[code]
  echo "fs_code$&code = $&value"
  let code = code + 1
end
if vecmin(fs) <= 0
  echo "trim: a code left no full scale, so no trim figure is given"
  quit 1
end

* nearest code to 1 V, both neighbours compared
let error = abs(fs - 1)
let best = vecmin(error)
let chosen = 0
let code = 15
while code >= 0
  if error[code] = best
    let chosen = code
  end
  let code = code - 1
end
let fs_error = 100*best
let spread_low = 100*abs(fs[8] - fs[0])/fs[8]
let spread_high = 100*abs(fs[15] - fs[8])/fs[8]
let reach = min(spread_low, spread_high)
let chosen_deviation = deviation[chosen]
echo "trim_code = $&chosen"
echo "fs_error_pct = $&fs_error"
echo "reach_pct = $&reach"
echo "deviation_mv = $&chosen_deviation"
.endc
.end
