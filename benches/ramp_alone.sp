ramp_alone : drawn ramp core alone, deviation at the trimmed code
* ******************************************************************************
* ramp_alone.sp : drawn ramp core alone, deviation at the trimmed code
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

* The code is searched at 0.45 V, near where the channel centres vramp0, and
* run again at 0.40 V, below the lowest centred value met (0.424 V), where
* the integrator starts from the bottom of its range.
Vstart vramp0_s 0      0.45
Rstart vramp0_s vramp0 1k

* ------------------------------------------------------------------ reference currents from kit devices
* The output branches of bias_ref, cascoded units with their cut switches
* and clamps, fed by a 20 uA bench source with 20 Mohm across it in place of
* the beta-multiplier core. The current is the same at every corner, so the
* trim code found here differs from the channel's.
Iref   pg      0       20u
Rref   pg      0       20meg
XREFD  p4      pg      avdd     avdd  sg13_hv_pmos w=6u    l=6u   ng=1
XREFDC pg      pg      p4       avdd  sg13_hv_pmos w=12u   l=0.5u ng=6
XIRAMP p5      pg      avdd     avdd  sg13_hv_pmos w=6u    l=6u   ng=1
XIRAMC iramp   pg      p5       avdd  sg13_hv_pmos w=12u   l=0.5u ng=6
XNB    p10     pg      avdd     avdd  sg13_hv_pmos w=6.6u  l=6u   ng=1
XNBC   nb      pg      p10      avdd  sg13_hv_pmos w=13.2u l=0.5u ng=6
XNBD   nb      nb      0        0     sg13_hv_nmos w=2.5u  l=4u   ng=1 m=4
XSOTA  sink_ota nb     0        0     sg13_hv_nmos w=2.5u  l=4u   ng=1 m=2
XCOTA  vbp_ota en      sink_ota 0     sg13_hv_nmos w=1u  l=0.6u ng=1
XDOTA  vbp_ota vbp_ota avdd     avdd  sg13_hv_pmos w=4u  l=2u   ng=1 m=2
XSCMP  sink_cmp nb     0        0     sg13_hv_nmos w=2.5u  l=4u   ng=1 m=3
XCCMP  vbp_cmp en      sink_cmp 0     sg13_hv_nmos w=1u  l=0.6u ng=1
XDCMP  vbp_cmp vbp_cmp avdd     avdd  sg13_hv_pmos w=4u  l=2u   ng=1 m=3
XKPG   pg      en      avdd     avdd  sg13_hv_pmos w=1u  l=0.5u ng=1
XKNB   nb      en_b    0        0     sg13_hv_nmos w=1u  l=0.6u ng=1
XKOTA  vbp_ota en      avdd     avdd  sg13_hv_pmos w=1u  l=0.5u ng=1
XKCMP  vbp_cmp en      avdd     avdd  sg13_hv_pmos w=1u  l=0.5u ng=1
XKP4   p4      en      avdd     avdd  sg13_hv_pmos w=0.5u l=0.5u ng=1
XKP5   p5      en      avdd     avdd  sg13_hv_pmos w=0.5u l=0.5u ng=1
XKP10  p10     en      avdd     avdd  sg13_hv_pmos w=0.5u l=0.5u ng=1

* ------------------------------------------------------------------ ramp core
XRAMP  avdd 0 en en_b rst rst_b vramp0 iramp vbp_ota trim0 trim1 trim2 trim3 ramp ramp_gen

* ------------------------------------------------------------------ loads
* Each comparator is drawn up to its diode loads: tail, input pair, diodes
* and their power-down clamps as in the comparator, with its cell held at one
* of the sixteen levels, so every pair switches as the ramp passes. Left out
* are the current comparison, gain stage and shifter, which reach the ramp
* only through the gate-drain overlap of the ramp-side device onto its
* low-impedance diode node.
.subckt cmp_input avdd vss en_b vbp_cmp inp inn
XMT    tail   vbp_cmp avdd   avdd   sg13_hv_pmos w=8u    l=2u    ng=2
XM1    n1     inp     tail   avdd   sg13_hv_pmos w=24u   l=0.75u ng=4
XM2    n2     inn     tail   avdd   sg13_hv_pmos w=24u   l=0.75u ng=4
XMD1   n1     n1      vss    vss    sg13_hv_nmos w=1.5u  l=3u    ng=1
XMD2   n2     n2      vss    vss    sg13_hv_nmos w=1.5u  l=3u    ng=1

* XCT holds the tail at vss while powered down, as in the comparator. Left to
* leakage between the off tail device and the pair, the sixteen tails kept
* the operating point at slow_cold from converging by gmin stepping.
XCT    tail   en_b    vss    vss    sg13_hv_nmos w=0.3u  l=0.6u  ng=1
XCN1   n1     en_b    vss    vss    sg13_hv_nmos w=0.3u  l=0.6u  ng=1
XCN2   n2     en_b    vss    vss    sg13_hv_nmos w=0.3u  l=0.6u  ng=1
.ends cmp_input

* the sixteen levels, 0.52 to 1.48 V, from a ladder between two sources
Vlow   low_s   0       0.52
Rlow   low_s   cell0   10
Rstep1  cell0  cell1   1k
Rstep2  cell1  cell2   1k
Rstep3  cell2  cell3   1k
Rstep4  cell3  cell4   1k
Rstep5  cell4  cell5   1k
Rstep6  cell5  cell6   1k
Rstep7  cell6  cell7   1k
Rstep8  cell7  cell8   1k
Rstep9  cell8  cell9   1k
Rstep10 cell9  cell10  1k
Rstep11 cell10 cell11  1k
Rstep12 cell11 cell12  1k
Rstep13 cell12 cell13  1k
Rstep14 cell13 cell14  1k
Rstep15 cell14 cell15  1k
Vhigh  high_s  0       1.48
Rhigh  high_s  cell15  10

XC0    avdd 0 en_b vbp_cmp ramp cell0  cmp_input
XC1    avdd 0 en_b vbp_cmp ramp cell1  cmp_input
XC2    avdd 0 en_b vbp_cmp ramp cell2  cmp_input
XC3    avdd 0 en_b vbp_cmp ramp cell3  cmp_input
XC4    avdd 0 en_b vbp_cmp ramp cell4  cmp_input
XC5    avdd 0 en_b vbp_cmp ramp cell5  cmp_input
XC6    avdd 0 en_b vbp_cmp ramp cell6  cmp_input
XC7    avdd 0 en_b vbp_cmp ramp cell7  cmp_input
XC8    avdd 0 en_b vbp_cmp ramp cell8  cmp_input
XC9    avdd 0 en_b vbp_cmp ramp cell9  cmp_input
XC10   avdd 0 en_b vbp_cmp ramp cell10 cmp_input
XC11   avdd 0 en_b vbp_cmp ramp cell11 cmp_input
XC12   avdd 0 en_b vbp_cmp ramp cell12 cmp_input
XC13   avdd 0 en_b vbp_cmp ramp cell13 cmp_input
XC14   avdd 0 en_b vbp_cmp ramp cell14 cmp_input
XC15   avdd 0 en_b vbp_cmp ramp cell15 cmp_input

* ramp wiring along the 16 columns, as estimated in the channel top
Cwire  ramp    0       0.2p

* ------------------------------------------------------------------ trim search and deviation
* Every code is run in this one deck, so all see the same mismatch draw. The
* full scale rises with the code, so a binary search finds the lowest code
* that reaches 1 V and the code below it is run too. A failed measure does
* not stop ngspice, so every figure starts at -1 and a run that leaves one
* there quits with an error before anything is printed. The ramp is measured
* from the reset release on, so the start-up of the follower is never taken.
.control
set num_threads=1
save ramp
let fs = vector(16)*0 - 1
let deviation = vector(16)*0 - 1
let done = vector(16)*0
let low = 0
let high = 15
let pass = 0
while pass < 6
  * four halvings find the lowest code reaching 1 V, then it and the code below
  if pass < 4
    let code = floor((low + high)/2)
  else
    let code = low + 4 - pass
  end
  let fresh = 0
  if code >= 0
    if done[code] = 0
      let fresh = 1
    end
  end
  if fresh = 1
    let bit0 = code - 2*floor(code/2)
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit2 = floor(code/4) - 2*floor(code/8)
    let bit3 = floor(code/8)
    alterparam b0 = $&bit0
    alterparam b1 = $&bit1
    alterparam b2 = $&bit2
    alterparam b3 = $&bit3
    reset
    tran 0.5n 900n 0 1n
    meas tran t_low  when v(ramp)=0.5 rise=1 from=$&trel
    meas tran t_high when v(ramp)=1.5 rise=1 from=$&trel
    let fs[code] = count_window/(t_high - t_low)
    if fs[code] <= 0
      echo "ramp_alone: code $&code gave no ramp from 0.5 to 1.5 V after the release, so no figure is given"
      quit 1
    end
    set start = $&t_low
    set finish = $&t_high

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
    if deviation[code] < 0
      echo "ramp_alone: code $&code left no line fit, so no figure is given"
      quit 1
    end
    let done[code] = 1
    let full = fs[code]
    echo "code $&code full scale $&full V"
    destroy all
  end
  if pass < 4
    if fs[code] < 1
      let low = code + 1
    else
      let high = code
    end
  end
  let pass = pass + 1
end

* ------------------------------------------------------------------ report
let error = abs(fs - 1) + 10*(1 - done)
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
let chosen_deviation = deviation[chosen]
let runs = 16*mean(done)

* ------------------------------------------------------------------ the chosen code from a 0.40 V start
let bit0 = chosen - 2*floor(chosen/2)
let bit1 = floor(chosen/2) - 2*floor(chosen/4)
let bit2 = floor(chosen/4) - 2*floor(chosen/8)
let bit3 = floor(chosen/8)
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
alterparam b3 = $&bit3
reset
alter vstart dc = 0.40
tran 0.5n 900n 0 1n
meas tran t_low  when v(ramp)=0.5 rise=1 from=$&trel
meas tran t_high when v(ramp)=1.5 rise=1 from=$&trel
if t_high - t_low <= 0
  echo "ramp_alone: the 0.40 V start gave no ramp from 0.5 to 1.5 V, so no figure is given"
  quit 1
end
set start = $&t_low
set finish = $&t_high
linearize ramp
let inside = (v(ramp) ge 0.5) and (v(ramp) le 1.5) and (time ge $start) and (time le $finish)
let share = mean(inside)
let tc = time - $start
let mt = mean(inside*tc)/share
let mv = mean(inside*v(ramp))/share
let stt = mean(inside*(tc - mt)*(tc - mt))/share
let stv = mean(inside*(tc - mt)*(v(ramp) - mv))/share
let residual = inside*(v(ramp) - mv - (stv/stt)*(tc - mt))
let low_deviation = 1000*max(vecmax(residual), -vecmin(residual))
if low_deviation < 0
  echo "ramp_alone: the 0.40 V start left no line fit, so no figure is given"
  quit 1
end
set low_deviation = $&low_deviation
destroy all
let low_deviation = $low_deviation
let worst = max(chosen_deviation, low_deviation)
echo "trim_code = $&chosen"
echo "fs_error_pct = $&fs_error"
echo "codes_run = $&runs"
echo "deviation_start045_mv = $&chosen_deviation"
echo "deviation_start040_mv = $&low_deviation"
echo "deviation_mv = $&worst"
.endc
.end
