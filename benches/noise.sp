noise : code noise of one conversion, estimate from .noise
* ******************************************************************************
* noise.sp : code noise of one conversion, estimate from .noise
* ******************************************************************************
* python/corvid_ramp/noise.py puts the corner header and the leaf netlist in
* front of this deck and fills in the device lists marked with @.
* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the code noise is an estimate built from .noise analyses of
* three separate networks, taken at their own operating points and added as a
* root sum of squares.

* KLU breaks .noise
.option sparse
* At slow_cold the operating point of the powered networks needed the
* transient fallback. 1 Tohm from every node to ground lets gmin stepping
* converge; its noise current is 4kT/R, and the pole it makes with the
* 2 pF nodes sits near 0.1 Hz, below the 1 kHz where every figure starts.
* At tt the figures are the same with it to five digits.
.option rshunt=1e12

* ------------------------------------------------------------------ supplies
* The cell and ramp networks stay unpowered while the comparator's trip
* point is found, so that its operating point comes from direct iteration
* and the nodeset below holds.
.param powered = 0
.csparam lsb_volts = {lsb_volts}
VAVDD  avdd     0  {vdd}
VDVDD  dvdd     0  {dvdd}
VEN    en_s     0  {vdd}
VENB   en_b_s   0  0
REN    en_s     en    500
RENB   en_b_s   en_b  500
VHIGH  high_s   0  {vdd}
VLOW   low_s    0  0
RHIGH  high_s   high  1k
RLOW   low_s    low   1k

VAVDDR avdd_r   0  {vdd*powered}
VDVDDR dvdd_r   0  {dvdd*powered}
VENR   en_r_s   0  {vdd*powered}
RENR   en_r_s   en_r    500
RENBR  low_r    en_b_r  500
VHIGHR high_r_s 0  {vdd*powered}
RHIGHR high_r_s high_r  1k
RLOWR  low_r    0       1k

* ------------------------------------------------------------------ hold capacitor
* The cell tracks 1.0 V through 1 kohm into a powered-down comparator. Its
* total output noise is what the switch freezes when sample falls.
VCIN   cin_s    0  {1.0*powered}  ac 1
RCIN   cin_s    cin    1k
XSC    avdd_r 0 cin high_r low_r cell_t storage_cell
XCC    avdd_r dvdd_r 0 low_r high_r high_r ramp_off cell_t out_off comparator
VROFF  ramp_off 0  {0.41*powered}

* ------------------------------------------------------------------ comparator at its trip point
* Both inputs sit near 1.0 V. The cell is held and its level is set through a
* noiseless 1 Gohm, and the ramp source is a noiseless 1 kohm, because the
* noise of both sources is counted in the other parts.
.param offset = 0
VCMP   cmp_s    0  1.0
VOFS   cmp_o    cmp_s  {offset}  ac 1
RCMP   cmp_o    cmp_ramp  1k  noisy=0
VHELD  held_s   0  1.0
RHELD  held_s   cmp_cell  1g  noisy=0
XSH    avdd 0 held_s low high cmp_cell storage_cell
XBC    avdd 0 en en_b iramp_c vbp_ota_c vbp_cmp_c bias_ref
XIRC   iramp_c  iramp_c  0  0  sg13_hv_nmos  w=26u  l=2u  ng=26
CVBOC  vbp_ota_c  0  0.2p
* other 15 tails and wire
CVBCC  vbp_cmp_c  0  0.55p
XCMP   avdd dvdd 0 en en_b vbp_cmp_c cmp_ramp cmp_cell cmp_out comparator
XCL    cmp_load cmp_out dvdd 0 sg13g2_buf_1

* The comparator latches through its own output stage, and both states exist
* for ramp levels from about 50 mV below the trip point up to it. Every node
* of the comparator and its reference is set to its value on the rising
* branch of the sweep below, where the decision is made, and the solver is
* kept from gmin stepping, because otherwise the operating point can land on
* the latched state.
.param ns0=2.1 ns1=1.0 ns2=1.0 ns3={vdd-1} ns4=0.5 ns5={vdd} ns6=0 ns7={dvdd} ns8=0
+ ns9=0 ns10=0 ns11=1.0 ns12=1.0 ns13={vdd-1} ns14={vdd-1} ns15=0.6 ns16=0.6 ns17={vdd-1}
+ ns18=1.0 ns19=0.2 ns20=0.1 ns21=0 ns22=0 ns23=0 ns24=0.1 ns25=0.1
.nodeset v(xcmp.tail)={ns0} v(xcmp.n1)={ns1} v(xcmp.n2)={ns2} v(xcmp.pa)={ns3} v(xcmp.out1)={ns4}
+ v(xcmp.o2)={ns5} v(xcmp.o3)={ns6} v(xcmp.xa)={ns7} v(xcmp.xb)={ns8} v(cmp_out)={ns9}
+ v(cmp_load)={ns10} v(cmp_ramp)={ns11} v(cmp_cell)={ns12} v(vbp_cmp_c)={ns13} v(vbp_ota_c)={ns14}
+ v(iramp_c)={ns15} v(xbc.ng)={ns16} v(xbc.pg)={ns17} v(xbc.nb)={ns18} v(xbc.nd2)={ns19}
+ v(xbc.nr)={ns20} v(xbc.kick)={ns21} v(xbc.start)={ns22} v(xbc.sense)={ns23} v(xbc.sink_ota)={ns24}
+ v(xbc.sink_cmp)={ns25}

* ------------------------------------------------------------------ ramp in reset
* Two references, so that the noise reaching the ramp through iramp (the
* DAC) can be told from the noise of the OTA bias. The correlation of the two
* paths through one reference in the channel is lost.
VRST   rst_s    0  {vdd*powered}
RRST   rst_s    rst    500
RRSTB  low_r    rst_b  500
VSTART start_s  0  {0.41*powered}
RSTART start_s  vramp0  1k
XREF   avdd_r 0 en_r en_b_r iramp_ota vbp_ota vbp_cmp bias_ref
XIRO   iramp_ota  iramp_ota  0  0  sg13_hv_nmos  w=26u  l=2u  ng=26
XREFD  avdd_r 0 en_r en_b_r iramp vbp_ota_d vbp_cmp_d bias_ref
CVBOD  vbp_ota_d  0  20f
CVBCD  vbp_cmp_d  0  0.8p
XRAMP  avdd_r 0 en_r en_b_r rst rst_b vramp0 iramp vbp_ota low_r low_r low_r high_r ramp ramp_gen
CWR    ramp     0  0.2p
CWV    vbp_cmp  0  0.1p
CWO    vbp_ota  0  20f

* unit current into ramp, for the follower's output impedance
IINJ   0        ramp  dc 0  ac 1

* 16 comparators against cells from 0.52 to 1.48 V, tracking through
* noiseless sources
VL0    lvl0  0  {0.52*powered}
VL1    lvl1  0  {0.584*powered}
VL2    lvl2  0  {0.648*powered}
VL3    lvl3  0  {0.712*powered}
VL4    lvl4  0  {0.776*powered}
VL5    lvl5  0  {0.84*powered}
VL6    lvl6  0  {0.904*powered}
VL7    lvl7  0  {0.968*powered}
VL8    lvl8  0  {1.032*powered}
VL9    lvl9  0  {1.096*powered}
VL10   lvl10 0  {1.16*powered}
VL11   lvl11 0  {1.224*powered}
VL12   lvl12 0  {1.288*powered}
VL13   lvl13 0  {1.352*powered}
VL14   lvl14 0  {1.416*powered}
VL15   lvl15 0  {1.48*powered}
RL0    lvl0  vin0   1k  noisy=0
RL1    lvl1  vin1   1k  noisy=0
RL2    lvl2  vin2   1k  noisy=0
RL3    lvl3  vin3   1k  noisy=0
RL4    lvl4  vin4   1k  noisy=0
RL5    lvl5  vin5   1k  noisy=0
RL6    lvl6  vin6   1k  noisy=0
RL7    lvl7  vin7   1k  noisy=0
RL8    lvl8  vin8   1k  noisy=0
RL9    lvl9  vin9   1k  noisy=0
RL10   lvl10 vin10  1k  noisy=0
RL11   lvl11 vin11  1k  noisy=0
RL12   lvl12 vin12  1k  noisy=0
RL13   lvl13 vin13  1k  noisy=0
RL14   lvl14 vin14  1k  noisy=0
RL15   lvl15 vin15  1k  noisy=0
XS0    avdd_r 0 vin0  high_r low_r cell0  storage_cell
XS1    avdd_r 0 vin1  high_r low_r cell1  storage_cell
XS2    avdd_r 0 vin2  high_r low_r cell2  storage_cell
XS3    avdd_r 0 vin3  high_r low_r cell3  storage_cell
XS4    avdd_r 0 vin4  high_r low_r cell4  storage_cell
XS5    avdd_r 0 vin5  high_r low_r cell5  storage_cell
XS6    avdd_r 0 vin6  high_r low_r cell6  storage_cell
XS7    avdd_r 0 vin7  high_r low_r cell7  storage_cell
XS8    avdd_r 0 vin8  high_r low_r cell8  storage_cell
XS9    avdd_r 0 vin9  high_r low_r cell9  storage_cell
XS10   avdd_r 0 vin10 high_r low_r cell10 storage_cell
XS11   avdd_r 0 vin11 high_r low_r cell11 storage_cell
XS12   avdd_r 0 vin12 high_r low_r cell12 storage_cell
XS13   avdd_r 0 vin13 high_r low_r cell13 storage_cell
XS14   avdd_r 0 vin14 high_r low_r cell14 storage_cell
XS15   avdd_r 0 vin15 high_r low_r cell15 storage_cell
XC0    avdd_r dvdd_r 0 en_r en_b_r vbp_cmp ramp cell0  out0  comparator
XC1    avdd_r dvdd_r 0 en_r en_b_r vbp_cmp ramp cell1  out1  comparator
XC2    avdd_r dvdd_r 0 en_r en_b_r vbp_cmp ramp cell2  out2  comparator
XC3    avdd_r dvdd_r 0 en_r en_b_r vbp_cmp ramp cell3  out3  comparator
XC4    avdd_r dvdd_r 0 en_r en_b_r vbp_cmp ramp cell4  out4  comparator
XC5    avdd_r dvdd_r 0 en_r en_b_r vbp_cmp ramp cell5  out5  comparator
XC6    avdd_r dvdd_r 0 en_r en_b_r vbp_cmp ramp cell6  out6  comparator
XC7    avdd_r dvdd_r 0 en_r en_b_r vbp_cmp ramp cell7  out7  comparator
XC8    avdd_r dvdd_r 0 en_r en_b_r vbp_cmp ramp cell8  out8  comparator
XC9    avdd_r dvdd_r 0 en_r en_b_r vbp_cmp ramp cell9  out9  comparator
XC10   avdd_r dvdd_r 0 en_r en_b_r vbp_cmp ramp cell10 out10 comparator
XC11   avdd_r dvdd_r 0 en_r en_b_r vbp_cmp ramp cell11 out11 comparator
XC12   avdd_r dvdd_r 0 en_r en_b_r vbp_cmp ramp cell12 out12 comparator
XC13   avdd_r dvdd_r 0 en_r en_b_r vbp_cmp ramp cell13 out13 comparator
XC14   avdd_r dvdd_r 0 en_r en_b_r vbp_cmp ramp cell14 out14 comparator
XC15   avdd_r dvdd_r 0 en_r en_b_r vbp_cmp ramp cell15 out15 comparator

* ------------------------------------------------------------------ integrator capacitance
* a kit capacitor of the size of Cint, measured at the corner
VCK    ck       0  0  ac 1
XCK    ck       0  cap_cmim  w=36.45u  l=36.45u

* ------------------------------------------------------------------ analyses
* Every figure is integrated from 1 kHz, and slower noise is counted as drift.
* Each result leaves its plot in a variable, and the const plot is made
* current before the next analysis, so that a failed analysis finds no
* vectors to read and the final check prints nothing.
.control
set num_threads=1

* trip point, approached from below: a sweep in 1 mV steps finds it roughly,
* and one in 20 uV steps from 2 mV under it, whose first point starts from
* the first sweep's solution there, finds it finely
save xcmp.tail xcmp.n1 xcmp.n2 xcmp.pa xcmp.out1 xcmp.o2 xcmp.o3 xcmp.xa xcmp.xb cmp_out cmp_load cmp_ramp cmp_cell vbp_cmp_c vbp_ota_c iramp_c xbc.ng xbc.pg xbc.nb xbc.nd2 xbc.nr xbc.kick xbc.start xbc.sense xbc.sink_ota xbc.sink_cmp
dc VOFS -100m 100m 1m
meas dc rough when v(xcmp.out1)=0.5 cross=1
let point = floor((rough - 2e-3 + 100e-3)/1e-3)
let fine_low = -100e-3 + point*1e-3
let fine_high = fine_low + 4e-3
set fine_low = "$&fine_low"
set fine_high = "$&fine_high"
let index = 0
foreach node xcmp.tail xcmp.n1 xcmp.n2 xcmp.pa xcmp.out1 xcmp.o2 xcmp.o3 xcmp.xa xcmp.xb cmp_out cmp_load cmp_ramp cmp_cell vbp_cmp_c vbp_ota_c iramp_c xbc.ng xbc.pg xbc.nb xbc.nd2 xbc.nr xbc.kick xbc.start xbc.sense xbc.sink_ota xbc.sink_cmp
  let level = v($node)[point]
  alterparam ns$&index = $&level
  let index = index + 1
end
destroy all
reset
save xcmp.tail xcmp.n1 xcmp.n2 xcmp.pa xcmp.out1 xcmp.o2 xcmp.o3 xcmp.xa xcmp.xb cmp_out cmp_load cmp_ramp cmp_cell vbp_cmp_c vbp_ota_c iramp_c xbc.ng xbc.pg xbc.nb xbc.nd2 xbc.nr xbc.kick xbc.start xbc.sense xbc.sink_ota xbc.sink_cmp
dc VOFS $fine_low $fine_high 20u
meas dc trip when v(xcmp.out1)=0.5 cross=1
let trip_offset = trip
alterparam offset = $&trip_offset
let point = floor((trip_offset - $fine_low)/20e-6 + 0.5)
let index = 0
foreach node xcmp.tail xcmp.n1 xcmp.n2 xcmp.pa xcmp.out1 xcmp.o2 xcmp.o3 xcmp.xa xcmp.xb cmp_out cmp_load cmp_ramp cmp_cell vbp_cmp_c vbp_ota_c iramp_c xbc.ng xbc.pg xbc.nb xbc.nd2 xbc.nr xbc.kick xbc.start xbc.sense xbc.sink_ota xbc.sink_cmp
  let level = v($node)[point]
  alterparam ns$&index = $&level
  let index = index + 1
end
destroy all
reset
save all

option gminsteps=0 srcsteps=0 itl1=1000

op
let flag = (abs(v(xcmp.out1) - 0.5) lt 0.02)*(v(xcmp.o2) gt 0.9*v(avdd))
set trip_ok = "$&flag"
setplot const

* comparator gain from the ramp input to out1, and Cint
ac dec 20 1k 10g
let gain = mag(v(xcmp.out1))
let current = mag(i(VCK))
meas ac unity when gain=1 fall=1
meas ac admittance find current at=1meg
let capacitance = admittance/(2*pi*1e6)
set unity = "$&unity"
set cint = "$&capacitance"
setplot const

* Out1 integrates the pair's current while the ramp crosses, so the noise
* bandwidth runs to the unity-gain frequency rather than to the 3 dB point.
noise v(xcmp.out1) VOFS dec 20 1k $unity
set comparator_v = "$&inoise_total"
setplot const

* cell and ramp networks powered, solver defaults back
alterparam powered = 1
destroy all
reset
save all
option gminsteps=1 srcsteps=1 itl1=100

* hold capacitor
noise v(cell_t) VCIN dec 20 1k 100g
set cell_v = "$&onoise_total"
setplot const

* The DAC's current noise is found from the contributions of its own devices
* and of its reference, each divided by the follower's output impedance.
* Integrated on Cint from reset release to a mid-scale crossing (200 ns), it
* has the variance of S_i through the window's response. The window is
* replaced by a single pole of the same noise bandwidth, T^2/(1+(pi f T)^2),
* which a log-spaced sweep can integrate.
noise v(ramp) IINJ dec 20 1k 10g 1
setplot previous
let impedance = onoise_spectrum/inoise_spectrum
let total = onoise_spectrum^2
let dac = 0*total
let found = 0
foreach device @DAC_DEVICES@
  let dac = dac + onoise_n.xramp.$device^2
  let found = found + length(onoise_n.xramp.$device)/length(frequency)
end
foreach device @REFERENCE_DEVICES@
  let dac = dac + onoise_n.xrefd.$device^2
  let found = found + length(onoise_n.xrefd.$device)/length(frequency)
end
let flag = found eq @DEVICE_COUNT@
set devices_ok = "$&flag"

let window = 200e-9
let weight = window^2/(1 + (pi*frequency*window)^2)
let charge = integ(weight*dac/impedance^2)
let dac_v = sqrt(charge[length(charge) - 1])/$cint
set dac_v = "$&dac_v"

* The OTA's noise reaches the ramp through the same unity loop in reset and
* while integrating, so the rest of the follower's output noise stands for
* the ramp level at the crossing.
let others = integ(total - dac)
let ota_v = sqrt(others[length(others) - 1])
set ota_v = "$&ota_v"
setplot const

* ------------------------------------------------------------------ report
let lsb = lsb_volts
let cell_mv = 1000*$cell_v
let comparator_mv = 1000*$comparator_v
let ota_mv = 1000*$ota_v
let dac_mv = 1000*$dac_v
let code_mv = sqrt(cell_mv^2 + comparator_mv^2 + ota_mv^2 + dac_mv^2)
let code_lsb = code_mv/(1000*lsb)
let checks = 0
let checks = checks + $trip_ok + $devices_ok
let checks = checks + (code_lsb gt 0)
if checks = 3
  echo "code noise is an estimate from .noise analyses, not from a transient"
  echo "cell_noise_mv = $&cell_mv"
  echo "comparator_noise_mv = $&comparator_mv"
  echo "ramp_ota_noise_mv = $&ota_mv"
  echo "ramp_dac_noise_mv = $&dac_mv"
  echo "code_noise_mv = $&code_mv"
  echo "code_noise_lsb = $&code_lsb"
else
  echo "noise estimate incomplete, nothing reported"
end
.endc
.end
