********************************************************************************
* comparator : ramp comparator with shifter to the logic supply
********************************************************************************
.subckt comparator avdd dvdd vss en en_b vbp_cmp inp inn out

* ---------------------------------------------------------------- input pair
* The well of the pair stays on avdd. Tied to the tail it would couple the
* held cell to a node that follows the ramp, and the cell would move by tens
* of mV before the crossing.
XMT    tail   vbp_cmp avdd   avdd   sg13_hv_pmos w=8u    l=2u    ng=2  $ two bias units, 10 uA
XM1    n1     inp     tail   avdd   sg13_hv_pmos w=20u   l=0.5u  ng=4  $ 10 um2 for offset, gm/ID 16
XM2    n2     inn     tail   avdd   sg13_hv_pmos w=20u   l=0.5u  ng=4  $ 10 um2 for offset, gm/ID 16

* Diode loads keep n1 and n2 within a few tens of mV of each other, so the
* input drains barely move and little charge is kicked back onto the ramp.
XMD1   n1     n1      vss    vss    sg13_hv_nmos w=3u    l=2u    ng=1  $ gm/ID 7, VGS below 0.9 V for headroom
XMD2   n2     n2      vss    vss    sg13_hv_nmos w=3u    l=2u    ng=1  $ gm/ID 7, VGS below 0.9 V for headroom

* ---------------------------------------------------------------- second stage
XMA    pa     n2      vss    vss    sg13_hv_nmos w=3u    l=2u    ng=1  $ copy of the load, 5 uA
XMB    pb     n1      vss    vss    sg13_hv_nmos w=3u    l=2u    ng=1  $ copy of the load, 5 uA
XMPA   pa     pa      avdd   avdd   sg13_hv_pmos w=2u    l=2u    ng=1  $ gm/ID 3.5 so its mismatch stays small
XMPB   pb     pb      avdd   avdd   sg13_hv_pmos w=2u    l=2u    ng=1  $ gm/ID 3.5 so its mismatch stays small
XMPC   out1   pa      avdd   avdd   sg13_hv_pmos w=2u    l=2u    ng=1  $ matches XMPA
XMPD   q      pb      avdd   avdd   sg13_hv_pmos w=2u    l=2u    ng=1  $ matches XMPB
XMQ    q      q       vss    vss    sg13_hv_nmos w=1.5u  l=2u    ng=1  $ gm/ID 4.5 so its mismatch stays small
XMQ2   out1   q       vss    vss    sg13_hv_nmos w=1.5u  l=2u    ng=1  $ matches XMQ

* ---------------------------------------------------------------- gain stage
* XMR trips near 0.75 V, which out1 reaches only after the currents of the
* two paths have crossed. XMF closes a positive loop once o2 falls, so it
* sharpens the rising edge and leaves the trip point alone.
XMR    o2     out1    vss    vss    sg13_hv_nmos w=1u    l=0.6u  ng=1  $ small gate, out1 is the slow node
XML    o2     vbp_cmp avdd   avdd   sg13_hv_pmos w=1u    l=2u    ng=1  $ quarter bias unit, 1.25 uA
XMF    out1   o2      avdd   avdd   sg13_hv_pmos w=0.3u  l=0.5u  ng=1  $ weak, speeds the edge only
XI2N   o3     o2      vss    vss    sg13_hv_nmos w=0.5u  l=0.6u  ng=1
XI2P   o3     o2      avdd   avdd   sg13_hv_pmos w=1u    l=0.5u  ng=1

* ---------------------------------------------------------------- shifter to dvdd
XMNA   xa     o3      vss    vss    sg13_hv_nmos w=0.5u  l=0.6u  ng=1  $ beats the 1.08 V PMOS at slow_cold
XMNB   xb     o2      vss    vss    sg13_hv_nmos w=0.5u  l=0.6u  ng=1  $ beats the 1.08 V PMOS at slow_cold
XMLA   xa     xb      dvdd   dvdd   sg13_lv_pmos w=0.3u  l=0.3u  ng=1  $ weak so the pull-downs win
XMLB   xb     xa      dvdd   dvdd   sg13_lv_pmos w=0.3u  l=0.3u  ng=1  $ weak so the pull-downs win
XBUF   out    xb      dvdd   vss    sg13g2_buf_1

* ---------------------------------------------------------------- power-down clamps
* The tail is held at vss rather than left floating, so that the charge the
* input gate draws from the held cell at power-up is the same every time.
XCT    tail   en_b    vss    vss    sg13_hv_nmos w=0.3u  l=0.6u  ng=1
XCN1   n1     en_b    vss    vss    sg13_hv_nmos w=0.3u  l=0.6u  ng=1
XCN2   n2     en_b    vss    vss    sg13_hv_nmos w=0.3u  l=0.6u  ng=1
XCQ    q      en_b    vss    vss    sg13_hv_nmos w=0.3u  l=0.6u  ng=1
XCO    out1   en_b    vss    vss    sg13_hv_nmos w=0.3u  l=0.6u  ng=1
XCPA   pa     en      avdd   avdd   sg13_hv_pmos w=0.3u  l=0.5u  ng=1
XCPB   pb     en      avdd   avdd   sg13_hv_pmos w=0.3u  l=0.5u  ng=1
XCO2   o2     en      avdd   avdd   sg13_hv_pmos w=0.3u  l=0.5u  ng=1
.ends comparator
