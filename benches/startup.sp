startup : bias_ref start-up from en and from avdd
* ******************************************************************************
* startup.sp : bias_ref start-up from en and from avdd
* ******************************************************************************

* ------------------------------------------------------------------ stimulus
* Case 0 raises en with avdd up. Case 1 ramps avdd over 1 us with en following
* it, as a level_up output would.
.param case  = 0
.param tedge = {1n + case*999n}
.param alow  = {vdd*(1 - case)}

Vavdd  avdd   0       PWL(0 {alow} 100n {alow} {100n + tedge} {vdd})
Vload  aload  0       PWL(0 {alow} 100n {alow} {100n + tedge} {vdd})
Ven    en_s   0       PWL(0 0 100n 0 {100n + tedge} {vdd})
Venb   en_b_s 0       PWL(0 {alow} 100n {alow} {100n + tedge} 0)
Ren    en_s   en      1k
Renb   en_b_s en_b    1k

* ------------------------------------------------------------------ reference
XREF   avdd 0 en en_b iramp vbp_ota vbp_cmp bias_ref

* ------------------------------------------------------------------ loads
* ramp_gen trim DAC diode at code 8, current probed
Viramp iramp      iramp_d  0
XMRD   iramp_d    iramp_d  0  0  sg13_hv_nmos w=54u l=9u ng=27

* 16 comparator tails, drains near 1 V, one of them probed
Vtaild tail_d 0   PWL(0 {alow/3.3} 100n {alow/3.3} {100n + tedge} {vdd/3.3})
Vprobe tail_d tail_p 0
XTAIL0 tail_p     vbp_cmp  aload aload sg13_hv_pmos w=4u l=2u ng=1
XTAILS tail_d     vbp_cmp  aload aload sg13_hv_pmos w=4u l=2u ng=1 m=15
Ccmp   vbp_cmp    0        0.3p                  $ wire load estimate, 0.8 pF in all

* OTA current sources
Votad  ota_d 0    PWL(0 {alow*0.6} 100n {alow*0.6} {100n + tedge} {vdd*0.6})
XOTA   ota_d      vbp_ota  aload aload sg13_hv_pmos w=4u l=2u ng=1 m=16
Cota   vbp_ota    0        0.1p                  $ wire load estimate

* ------------------------------------------------------------------ measurement
.control
set num_threads=1
save i(Viramp) i(Vavdd) i(Vprobe) vbp_ota vbp_cmp

* en rising
tran 0.2n 1.1u 0 1n
meas tran ifinal  avg i(Viramp) from=1.0u  to=1.1u
meas tran idd     avg i(Vavdd)  from=1.0u  to=1.1u
meas tran idle    avg i(Vavdd)  from=50n   to=95n
meas tran itail   avg i(Vprobe) from=1.0u  to=1.1u
meas tran vota    find v(vbp_ota) at=1.1u
meas tran vcmp    find v(vbp_cmp) at=1.1u
let late      = (abs(i(Vprobe)/itail - 1) gt 0.05)*time
let tail_ns   = (vecmax(late) - 100.5e-9)*1e9
if -itail < 1e-6
  echo "comparator tail never started after en, so cmp_tail_ns is not given"
else
  echo "cmp_tail_ns = $&tail_ns"
end
let late      = (abs(i(Viramp)/ifinal - 1) gt 0.05)*time
let start_en  = (vecmax(late) - 100.5e-9)*1e9
let late      = (abs(i(Viramp)/ifinal - 1) gt 0.001)*time
let settle    = (vecmax(late) - 100.5e-9)*1e9
if ifinal < 1e-6
  let start_en = 1000
  let settle = 1000
  echo "iramp never started after en"
end
let iramp_ua  = ifinal*1e6
let idd_ua    = -idd*1e6
let idle_na   = -idle*1e9
let tail_ua   = -itail*1e6
echo "iramp_ua = $&iramp_ua"
echo "vbp_ota_v = $&vota"
echo "vbp_cmp_v = $&vcmp"
echo "idd_ua = $&idd_ua"
echo "idle_na = $&idle_na"
echo "cmp_tail_ua = $&tail_ua"
echo "start_en_ns = $&start_en"
echo "settle_ns = $&settle"

* avdd ramp
alterparam case = 1
reset
tran 0.2n 2.1u 0 1n
meas tran ifinal_supply  avg i(Viramp) from=2.0u to=2.1u
let late          = (abs(i(Viramp)/ifinal_supply - 1) gt 0.05)*time
let start_supply  = (vecmax(late) - 1.1e-6)*1e9
if start_supply < 0
  let start_supply = 0
end
if ifinal_supply < 1e-6
  let start_supply = 1000
  echo "iramp never started after avdd"
end
echo "start_supply_ns = $&start_supply"

let start = tran1.start_en
if start_supply > start
  let start = start_supply
end
echo "start_ns = $&start"
.endc
.end
