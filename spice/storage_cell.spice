* ******************************************************************************
* storage_cell.spice : transmission gate onto the hold capacitor
* ******************************************************************************
.subckt storage_cell avdd vss vin smp smp_b cell

* ------------------------------------------------------------------ switch
* Equal widths make the gate overlaps of the two devices cancel at the edge.
XMN    cell   smp     vin    vss    sg13_hv_nmos w=1.5u  l=0.6u  ng=1  $ scaled with the capacitor for the same settling
XMP    cell   smp_b   vin    avdd   sg13_hv_pmos w=1.5u  l=0.5u  ng=1  $ width matches XMN overlap

* ------------------------------------------------------------------ charge dummies
* Half-width dummies on the cell side take back the channel charge that the
* switch releases when it opens. Each one conducts only where its own switch
* did, so the cancellation holds across the input range.
XDN    cell   smp_b   cell   vss    sg13_hv_nmos w=0.75u l=0.6u  ng=1
XDP    cell   smp     cell   avdd   sg13_hv_pmos w=0.75u l=0.5u  ng=1

* ------------------------------------------------------------------ hold capacitor
* 1 pF keeps the charge that the comparator input draws at its decision to
* about 20 mV, almost all of it common to every level.
XC     cell   vss     cap_cmim w=25.8u l=25.8u  $ 1.0 pF
.ends storage_cell
