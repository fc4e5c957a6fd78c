* ******************************************************************************
* bias_ref : beta-multiplier reference with start-up and clamps
* ******************************************************************************
.subckt bias_ref avdd vss en en_b iramp vbp_ota vbp_cmp

* ------------------------------------------------------------------ core
XM1      ng        ng       vss       vss   sg13_hv_nmos  w=10u   l=1u    ng=1       $ gm/ID 14 at 5 uA, small ng load
XM2      nd2       ng       nr        vss   sg13_hv_nmos  w=10u   l=1u    ng=1  m=4  $ K = 4 keeps the resistor short
XM2CUT   pg        en       nd2       vss   sg13_hv_nmos  w=2u    l=0.6u  ng=1       $ cuts XM2 leakage, 0.1 V drop
XM3      ng        pg       avdd      avdd  sg13_hv_pmos  w=4u    l=2u    ng=1       $ unit, so pg matches the vbp lines
XM4      pg        pg       avdd      avdd  sg13_hv_pmos  w=4u    l=2u    ng=1       $ unit

* rsil instead of rppd because its +3100 ppm/K offsets the PTAT delta VGS
XR1      nr        vss      vss   rsil  w=0.5u  l=49u  b=19                        $ 13.3 kohm, 1900 squares in 20 legs

* ------------------------------------------------------------------ iramp
XM5      iramp     pg       avdd      avdd  sg13_hv_pmos  w=4u    l=2u    ng=1       $ unit, 5 uA

* ------------------------------------------------------------------ sink mirror
* The sinks sit at 2.2 V and the core diode at 0.7 V, so they take a long
* mirror of their own to avoid a 16% length-modulation error on the vbp lines.
XM10     nb        pg       avdd      avdd  sg13_hv_pmos  w=4u    l=2u    ng=1       $ unit, 5 uA
XM11     nb        nb       vss       vss   sg13_hv_nmos  w=2u    l=4u    ng=1       $ L 4u for gm/gds, tiny gate load

* ------------------------------------------------------------------ vbp_ota
XM12     sink_ota  nb       vss       vss   sg13_hv_nmos  w=2u    l=4u    ng=1  m=2  $ 10 uA
XM12CUT  vbp_ota   en       sink_ota  vss   sg13_hv_nmos  w=1u    l=0.6u  ng=1       $ leakage cut, triode
XM13     vbp_ota   vbp_ota  avdd      avdd  sg13_hv_pmos  w=4u    l=2u    ng=1  m=2  $ two units at 10 uA

* ------------------------------------------------------------------ vbp_cmp
XM14     sink_cmp  nb       vss       vss   sg13_hv_nmos  w=2u    l=4u    ng=1  m=3  $ 15 uA slews 0.8 pF in 60 ns
XM14CUT  vbp_cmp   en       sink_cmp  vss   sg13_hv_nmos  w=1u    l=0.6u  ng=1       $ leakage cut, triode
XM15     vbp_cmp   vbp_cmp  avdd      avdd  sg13_hv_pmos  w=4u    l=2u    ng=1  m=3  $ three units at 15 uA

* ------------------------------------------------------------------ start-up
* kick rests high through XMS2, pulls pg down as en rises and is sunk by XMS3
* once ng passes about 0.6 V. XMS2 keeps drawing 0.7 uA while the core runs.
XMS1     pg        kick     start     vss   sg13_hv_nmos  w=2u    l=0.6u  ng=1       $ strong kick, core still settles
XMS1EN   start     en       vss       vss   sg13_hv_nmos  w=2u    l=0.6u  ng=1       $ off while powered down
XMS2     kick      vss      avdd      avdd  sg13_hv_pmos  w=0.5u  l=60u   ng=1       $ 0.7 uA pull-up
XMS3     kick      ng       sense     vss   sg13_hv_nmos  w=10u   l=1u    ng=1       $ as XM1, 5 uA against 0.7 uA
XMS3EN   sense     en       vss       vss   sg13_hv_nmos  w=1u    l=0.6u  ng=1       $ off while powered down

* ------------------------------------------------------------------ power-down clamps
XMC1     pg        en       avdd      avdd  sg13_hv_pmos  w=1u    l=0.5u  ng=1       $ minimum
XMC2     ng        en_b     vss       vss   sg13_hv_nmos  w=1u    l=0.6u  ng=1       $ minimum
XMC3     nb        en_b     vss       vss   sg13_hv_nmos  w=1u    l=0.6u  ng=1       $ minimum
XMC4     vbp_ota   en       avdd      avdd  sg13_hv_pmos  w=1u    l=0.5u  ng=1       $ minimum
XMC5     vbp_cmp   en       avdd      avdd  sg13_hv_pmos  w=1u    l=0.5u  ng=1       $ minimum
.ends bias_ref
