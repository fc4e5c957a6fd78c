* ******************************************************************************
* bias_ref.spice : beta-multiplier reference with start-up and clamps
* ******************************************************************************
.subckt bias_ref avdd vss en en_b iramp vbp_ota vbp_cmp

* ------------------------------------------------------------------ core
* The pair sits near the bottom of moderate inversion, where the falling
* mobility cancels the rise of VT over rsil. Deeper in weak inversion the
* current turns PTAT, and higher up it falls with temperature and follows
* rsil more than 1/R, which widens the untrimmed slope over the corners.
* At L = 1.35 um that point lies at 2/3 of the current density of a 1 um
* pair, so the segments are 1.5 times wider than the old W/L 42 per 5.5 uA.
* XM1 carries three times the XM2 current, so K = 16 needs only 16/3 of
* its area in XM2 and XM1 itself is large enough to match.
XM1      ng        ng       vss       vss   sg13_hv_nmos  w=930u  l=1.35u ng=90        $ three segments, 60 uA
XM2      nd2       ng       nr        vss   sg13_hv_nmos  w=310u  l=1.35u ng=30  m=16  $ 16 segments, K = 16, 79 mV across R
XM2C     nc2       nb       nd2       vss   sg13_hv_nmos  w=35u   l=0.9u  ng=4         $ cascode, sets the damping with XM11
XM2CUT   pg        en       nc2       vss   sg13_hv_nmos  w=16u   l=0.6u  ng=4         $ cuts XM2 leakage, 5 mV at 20 uA

* Each PMOS unit is a self-cascode pair: the wide lower device fixes the drain
* of the long upper one, so the mirror ratio does not follow avdd. The upper
* device is strongly inverted (gm/ID 1.5) and 36 um2, so that XM5 against XM4
* holds iramp to about 0.2% sigma.
XM3      p3        pg       avdd      avdd  sg13_hv_pmos  w=6u    l=6u    ng=1   m=3   $ three units, 60 uA
XM3C     ng        pg       p3        avdd  sg13_hv_pmos  w=12u   l=0.5u  ng=6   m=3   $ unit cascode
XM4      p4        pg       avdd      avdd  sg13_hv_pmos  w=6u    l=6u    ng=1         $ unit, 20 uA
XM4C     pg        pg       p4        avdd  sg13_hv_pmos  w=12u   l=0.5u  ng=6         $ unit cascode

* rsil because its +3100 ppm/K follows VT
XR1      nr        vss      vss   rsil  w=2u  l=54.2u  b=19                          $ 3.9 kohm, 542 squares in 20 legs

* ------------------------------------------------------------------ iramp
XM5      p5        pg       avdd      avdd  sg13_hv_pmos  w=6u    l=6u    ng=1         $ unit, 20 uA
XM5C     iramp     pg       p5        avdd  sg13_hv_pmos  w=12u   l=0.5u  ng=6         $ unit cascode

* ------------------------------------------------------------------ cascode and sink bias
* XM2C follows nb, so the charge on the wide XM2 drain feeds back onto pg
* through this branch and speeds the loop. Four units in XM11 keep that path
* from ringing, and the sinks are scaled with them.
XM10     p10       pg       avdd      avdd  sg13_hv_pmos  w=6.6u  l=6u    ng=1         $ 1.1 units, 22 uA
XM10C    nb        pg       p10       avdd  sg13_hv_pmos  w=13.2u l=0.5u  ng=6         $ cascode of 1.1 units
XM11     nb        nb       vss       vss   sg13_hv_nmos  w=2.5u  l=4u    ng=1   m=4   $ four units of 5.5 uA, about 1 V for XM2C

* ------------------------------------------------------------------ vbp_ota
XM12     sink_ota  nb       vss       vss   sg13_hv_nmos  w=2.5u  l=4u    ng=1   m=2   $ 11 uA
XM12CUT  vbp_ota   en       sink_ota  vss   sg13_hv_nmos  w=1u    l=0.6u  ng=1         $ leakage cut, triode
XM13     vbp_ota   vbp_ota  avdd      avdd  sg13_hv_pmos  w=4u    l=2u    ng=1   m=2   $ two units at 10 uA

* ------------------------------------------------------------------ vbp_cmp
XM14     sink_cmp  nb       vss       vss   sg13_hv_nmos  w=2.5u  l=4u    ng=1   m=3   $ 16.5 uA slews 0.8 pF in 60 ns
XM14CUT  vbp_cmp   en       sink_cmp  vss   sg13_hv_nmos  w=1u    l=0.6u  ng=1         $ leakage cut, triode
XM15     vbp_cmp   vbp_cmp  avdd      avdd  sg13_hv_pmos  w=4u    l=2u    ng=1   m=3   $ three units at 15 uA

* ------------------------------------------------------------------ start-up
* The pair puts about 9 pF on ng. The rising edge of en couples most of the
* operating charge onto ng through XCK, and kick pulls pg down until the nb
* branch carries current, so the core starts from both sides. Sensing nb
* rather than ng keeps the kick on while avdd rises slowly with en, when XCK
* lifts ng with no current flowing. The kick is weak and released early
* because the core overshoots while it is on, and every nanosecond of
* overshoot costs several in settling. XMS2 keeps drawing about 1 uA.
XCK      ng        en                   cap_cmim      w=48u   l=48u                $ 3.5 pF, lifts ng near its 0.58 V
XMS1     pg        kick     start     vss   sg13_hv_nmos  w=1u    l=1.8u  ng=1         $ weak kick, limits the overshoot
XMS1EN   start     en       vss       vss   sg13_hv_nmos  w=2u    l=0.6u  ng=1         $ off while powered down
XMS2     kick      vss      avdd      avdd  sg13_hv_pmos  w=0.5u  l=40u   ng=1         $ pull-up, about 1 uA
XMS3     kick      nb       sense     vss   sg13_hv_nmos  w=6u    l=0.6u  ng=1         $ trips well below the final nb
XMS3EN   sense     en       vss       vss   sg13_hv_nmos  w=1u    l=0.6u  ng=1         $ off while powered down

* ------------------------------------------------------------------ power-down clamps
XMC1     pg        en       avdd      avdd  sg13_hv_pmos  w=1u    l=0.5u  ng=1         $ minimum
XMC2     ng        en_b     vss       vss   sg13_hv_nmos  w=1u    l=0.6u  ng=1         $ minimum
XMC3     nb        en_b     vss       vss   sg13_hv_nmos  w=1u    l=0.6u  ng=1         $ minimum
XMC4     vbp_ota   en       avdd      avdd  sg13_hv_pmos  w=1u    l=0.5u  ng=1         $ minimum
XMC5     vbp_cmp   en       avdd      avdd  sg13_hv_pmos  w=1u    l=0.5u  ng=1         $ minimum
* The self-cascode midpoints and the XM2 branch sit between devices that are
* all off while powered down, and the channel's operating point failed with
* them left to leakage.
XMC6     p3        en       avdd      avdd  sg13_hv_pmos  w=0.5u  l=0.5u  ng=1         $ minimum
XMC7     p4        en       avdd      avdd  sg13_hv_pmos  w=0.5u  l=0.5u  ng=1         $ minimum
XMC8     p5        en       avdd      avdd  sg13_hv_pmos  w=0.5u  l=0.5u  ng=1         $ minimum
XMC9     p10       en       avdd      avdd  sg13_hv_pmos  w=0.5u  l=0.5u  ng=1         $ minimum
XMC10    nc2       en_b     vss       vss   sg13_hv_nmos  w=0.5u  l=0.6u  ng=1         $ minimum
XMC11    sense     en_b     vss       vss   sg13_hv_nmos  w=0.5u  l=0.6u  ng=1         $ minimum
.ends bias_ref
