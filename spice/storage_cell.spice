********************************************************************************
* storage_cell : transmission gate onto the hold capacitor
********************************************************************************
.subckt storage_cell avdd vss vin smp smp_b cell

* ---------------------------------------------------------------- switch
* Equal widths make the gate overlaps of the two devices cancel at the edge.
XMN    cell   smp     vin    vss    sg13_hv_nmos w=0.6u  l=0.6u  ng=1  $ settles to 0.1 mV in 31 ns through 1 kohm
XMP    cell   smp_b   vin    avdd   sg13_hv_pmos w=0.6u  l=0.5u  ng=1  $ width matches XMN overlap

* ---------------------------------------------------------------- charge dummies
* Half-width dummies on the cell side take back the channel charge that the
* switch releases when it opens. Each one conducts only where its own switch
* did, so the cancellation holds across the input range.
XDN    cell   smp_b   cell   vss    sg13_hv_nmos w=0.3u  l=0.6u  ng=1
XDP    cell   smp     cell   avdd   sg13_hv_pmos w=0.3u  l=0.5u  ng=1

* ---------------------------------------------------------------- hold capacitor
XC     cell   vss     cap_cmim w=16.3u l=16.3u  $ 0.40 pF
.ends storage_cell
