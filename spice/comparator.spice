* ******************************************************************************
* comparator.spice : ramp comparator with shifter to the logic supply
* ******************************************************************************
.subckt comparator avdd dvdd vss en en_b vbp_cmp inp inn out

* ------------------------------------------------------------------ input pair
* The well of the pair stays on avdd. Tied to the tail it would couple the
* held cell to a node that follows the ramp, and the cell would move by tens
* of mV before the crossing.
XMT    tail   vbp_cmp avdd   avdd   sg13_hv_pmos w=8u    l=2u    ng=2  $ two bias units, 10 uA
XM1    n1     inp     tail   avdd   sg13_hv_pmos w=24u   l=0.75u ng=4  $ 18 um2 for offset, gm/ID 16
XM2    n2     inn     tail   avdd   sg13_hv_pmos w=24u   l=0.75u ng=4  $ 18 um2 for offset, gm/ID 16

* Long diode loads at gm/ID 4.5 make their mismatch count a quarter as much
* as the pair's. The pair keeps 0.7 V across it at 0.5 V common mode.
XMD1   n1     n1      vss    vss    sg13_hv_nmos w=1.5u  l=3u    ng=1  $ VGS 1.05 V at 5 uA
XMD2   n2     n2      vss    vss    sg13_hv_nmos w=1.5u  l=3u    ng=1  $ VGS 1.05 V at 5 uA

* ------------------------------------------------------------------ cell charge compensation
* The source of XM2 sits at 0 V while the cell is held and follows the cell
* level at the decision, so its overlap draws a charge that grows with the
* level. XMC is inverted only once en is high and gives back the same slope.
XMC    en     inn     en     avdd   sg13_hv_pmos w=1.2u  l=0.7u  ng=1  $ trimmed for a flat cell shift

* ------------------------------------------------------------------ current comparison
* The ramp side pulls out1 down directly and the cell side pushes it up
* through the PMOS mirror. Out1 rests low before the crossing, the state
* that the direct path sets first at power-up, so the output cannot glitch.
XMA    pa     n2      vss    vss    sg13_hv_nmos w=1.5u  l=3u    ng=1  $ copy of the load
XMB    out1   n1      vss    vss    sg13_hv_nmos w=1.5u  l=3u    ng=1  $ copy of the load
XMPA   pa     pa      avdd   avdd   sg13_hv_pmos w=3u    l=1.5u  ng=1  $ gm/ID 3.5, short for a fast pa
XMPC   out1   pa      avdd   avdd   sg13_hv_pmos w=3u    l=1.5u  ng=1  $ matches XMPA

* ------------------------------------------------------------------ gain stage
* XMF closes a positive loop once o2 falls. It is kept weaker than XMB, so
* a glitch at power-up cannot latch the output.
XMR    o2     out1    vss    vss    sg13_hv_nmos w=1u    l=0.6u  ng=1  $ small gate, out1 is the slow node
XML    o2     vbp_cmp avdd   avdd   sg13_hv_pmos w=1u    l=2u    ng=1  $ quarter bias unit, 1.25 uA
XMF    out1   o2      avdd   avdd   sg13_hv_pmos w=0.3u  l=8u    ng=1  $ a few uA, below the 10 uA of XMB
XI2N   o3     o2      vss    vss    sg13_hv_nmos w=0.5u  l=0.6u  ng=1
XI2P   o3     o2      avdd   avdd   sg13_hv_pmos w=1u    l=0.5u  ng=1

* ------------------------------------------------------------------ shifter to dvdd
XMNA   xa     o3      vss    vss    sg13_hv_nmos w=0.5u  l=0.6u  ng=1  $ beats the 1.08 V PMOS at slow_cold
XMNB   xb     o2      vss    vss    sg13_hv_nmos w=0.5u  l=0.6u  ng=1  $ beats the 1.08 V PMOS at slow_cold
XMLA   xa     xb      dvdd   dvdd   sg13_lv_pmos w=0.3u  l=0.3u  ng=1  $ weak so the pull-downs win
XMLB   xb     xa      dvdd   dvdd   sg13_lv_pmos w=0.3u  l=0.3u  ng=1  $ weak so the pull-downs win
XBUF   out    xb      dvdd   vss    sg13g2_buf_1

* ------------------------------------------------------------------ power-down clamps
* The tail is held at vss rather than left floating, so that the charge the
* input gate draws from the held cell at power-up is the same every time.
XCT    tail   en_b    vss    vss    sg13_hv_nmos w=0.3u  l=0.6u  ng=1
XCN1   n1     en_b    vss    vss    sg13_hv_nmos w=0.3u  l=0.6u  ng=1
XCN2   n2     en_b    vss    vss    sg13_hv_nmos w=0.3u  l=0.6u  ng=1
XCO    out1   en_b    vss    vss    sg13_hv_nmos w=0.3u  l=0.6u  ng=1
XCPA   pa     en      avdd   avdd   sg13_hv_pmos w=0.3u  l=0.5u  ng=1
XCO2   o2     en      avdd   avdd   sg13_hv_pmos w=0.3u  l=0.5u  ng=1
.ends comparator
