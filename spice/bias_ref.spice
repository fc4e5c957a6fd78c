* ******************************************************************************
* bias_ref.spice : beta-multiplier reference with start-up and clamps
* ******************************************************************************
.subckt bias_ref avdd vss en en_b iramp vbp_ota vbp_cmp

* ------------------------------------------------------------------ core
* The pair sits near the bottom of moderate inversion, where the falling
* mobility cancels the rise of VT over rsil. Deeper in weak inversion the
* current turns PTAT, and higher up it falls with temperature and follows
* rsil more than 1/R, which widens the untrimmed slope over the corners.
XM1      ng        ng       vss       vss   sg13_hv_nmos  w=42u   l=1u    ng=4       $ W/L 42, ramp TC near zero
XM2      nd2       ng       nr        vss   sg13_hv_nmos  w=42u   l=1u    ng=4  m=16  $ K = 16, about 80 mV across R
XM2C     nc2       nb       nd2       vss   sg13_hv_nmos  w=8u    l=1u    ng=1       $ cascode, small gate load on nb
XM2CUT   pg        en       nc2       vss   sg13_hv_nmos  w=2u    l=0.6u  ng=1       $ cuts XM2 leakage

* Each PMOS unit is a self-cascode pair: the wide lower device fixes the drain
* of the long upper one, so the mirror ratio does not follow avdd.
XM3      p3        pg       avdd      avdd  sg13_hv_pmos  w=2u    l=4u    ng=1       $ unit
XM3C     ng        pg       p3        avdd  sg13_hv_pmos  w=16u   l=0.5u  ng=2       $ unit cascode
XM4      p4        pg       avdd      avdd  sg13_hv_pmos  w=2u    l=4u    ng=1       $ unit
XM4C     pg        pg       p4        avdd  sg13_hv_pmos  w=16u   l=0.5u  ng=2       $ unit cascode

* rsil because its +3100 ppm/K follows VT
XR1      nr        vss      vss   rsil  w=0.5u  l=53.4u  b=19                      $ 15 kohm, 2136 squares in 20 legs

* ------------------------------------------------------------------ iramp
XM5      p5        pg       avdd      avdd  sg13_hv_pmos  w=2u    l=4u    ng=1       $ unit, 5 uA
XM5C     iramp     pg       p5        avdd  sg13_hv_pmos  w=16u   l=0.5u  ng=2       $ unit cascode

* ------------------------------------------------------------------ cascode and sink bias
XM10     p10       pg       avdd      avdd  sg13_hv_pmos  w=2u    l=4u    ng=1       $ unit, 5 uA
XM10C    nb        pg       p10       avdd  sg13_hv_pmos  w=16u   l=0.5u  ng=2       $ unit cascode
XM11     nb        nb       vss       vss   sg13_hv_nmos  w=2u    l=4u    ng=1       $ strong inversion, about 1 V for XM2C

* ------------------------------------------------------------------ vbp_ota
XM12     sink_ota  nb       vss       vss   sg13_hv_nmos  w=2u    l=4u    ng=1  m=2  $ 10 uA
XM12CUT  vbp_ota   en       sink_ota  vss   sg13_hv_nmos  w=1u    l=0.6u  ng=1       $ leakage cut, triode
XM13     vbp_ota   vbp_ota  avdd      avdd  sg13_hv_pmos  w=4u    l=2u    ng=1  m=2  $ two units at 10 uA

* ------------------------------------------------------------------ vbp_cmp
XM14     sink_cmp  nb       vss       vss   sg13_hv_nmos  w=2u    l=4u    ng=1  m=3  $ 15 uA slews 0.8 pF in 60 ns
XM14CUT  vbp_cmp   en       sink_cmp  vss   sg13_hv_nmos  w=1u    l=0.6u  ng=1       $ leakage cut, triode
XM15     vbp_cmp   vbp_cmp  avdd      avdd  sg13_hv_pmos  w=4u    l=2u    ng=1  m=3  $ three units at 15 uA

* ------------------------------------------------------------------ start-up
* The wide pair puts about 2 pF on ng, which the core alone charges in
* 150 ns. The rising edge of en couples most of the operating charge onto ng
* through XCK, and kick pulls pg down until the nb branch carries current, so
* the core starts from both sides. Sensing nb rather than ng keeps the kick on
* while avdd rises slowly with en, when XCK lifts ng with no current flowing.
* XMS2 keeps drawing 0.7 uA.
XCK      ng        en                   cap_cmim      w=27u   l=27u              $ 1.1 pF, lifts ng near its 0.6 V
XMS1     pg        kick     start     vss   sg13_hv_nmos  w=2u    l=0.6u  ng=1       $ strong kick, core still settles
XMS1EN   start     en       vss       vss   sg13_hv_nmos  w=2u    l=0.6u  ng=1       $ off while powered down
XMS2     kick      vss      avdd      avdd  sg13_hv_pmos  w=0.5u  l=60u   ng=1       $ 0.7 uA pull-up
XMS3     kick      nb       sense     vss   sg13_hv_nmos  w=2u    l=4u    ng=1       $ as XM11, 5 uA against 0.7 uA
XMS3EN   sense     en       vss       vss   sg13_hv_nmos  w=1u    l=0.6u  ng=1       $ off while powered down

* ------------------------------------------------------------------ power-down clamps
XMC1     pg        en       avdd      avdd  sg13_hv_pmos  w=1u    l=0.5u  ng=1       $ minimum
XMC2     ng        en_b     vss       vss   sg13_hv_nmos  w=1u    l=0.6u  ng=1       $ minimum
XMC3     nb        en_b     vss       vss   sg13_hv_nmos  w=1u    l=0.6u  ng=1       $ minimum
XMC4     vbp_ota   en       avdd      avdd  sg13_hv_pmos  w=1u    l=0.5u  ng=1       $ minimum
XMC5     vbp_cmp   en       avdd      avdd  sg13_hv_pmos  w=1u    l=0.5u  ng=1       $ minimum
* The self-cascode midpoints and the XM2 branch sit between devices that are
* all off while powered down, and the channel's operating point failed with
* them left to leakage.
XMC6     p3        en       avdd      avdd  sg13_hv_pmos  w=0.5u  l=0.5u  ng=1       $ minimum
XMC7     p4        en       avdd      avdd  sg13_hv_pmos  w=0.5u  l=0.5u  ng=1       $ minimum
XMC8     p5        en       avdd      avdd  sg13_hv_pmos  w=0.5u  l=0.5u  ng=1       $ minimum
XMC9     p10       en       avdd      avdd  sg13_hv_pmos  w=0.5u  l=0.5u  ng=1       $ minimum
XMC10    nc2       en_b     vss       vss   sg13_hv_nmos  w=0.5u  l=0.6u  ng=1       $ minimum
XMC11    sense     en_b     vss       vss   sg13_hv_nmos  w=0.5u  l=0.6u  ng=1       $ minimum
.ends bias_ref
