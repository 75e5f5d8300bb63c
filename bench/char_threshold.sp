* char: receiver threshold against offset code, one DC sweep through every code
* char_threshold_data.inc holds the program of the sweep: the offset code, the pad and vref
* against the step variable. The offset current's drop across R_os does not depend on the
* load on VDDR, so one receiver serves here, and the trip point is moved to the VDDR that
* the nine-stage bench settles at.
.include char_corner.inc
.include char_threshold_data.inc

* At ss, 1.26 V and 125 C the rail-code sweep lost its solution at the receiver's trip point
* in the default 50 iterations of a DC sweep point, and 200 carried it through.
.options itl2=200

* supplies and references
vrx vdd_rx 0 {vdd}
vpad vdd_pad 0 {vdd}
rvref vref_src vref 2k
ibias vdd_rx ibias 10u
vcal_off cal_off 0 0

* VDDR loop
xreg vref vcal ibias vddr nbias pbias vdd_rx vdd_rx 0 rx_vddr

* receiver behind a 40 ohm driver
rpad0 p0_src pad0 40
xpad0 pad0 vdd_pad 0 interposer_pad
xrx0 pad0 vcal cal_off os5 os4 os3 os2 os1 os0 nbias pbias vddr rxp rxn vdd_rx 0 rx_afe
crxp rxp 0 40f
crxn rxn 0 40f

.control
set wr_vecnames
set wr_singlescale
dc vstep 0 $&last_step 1
let diff = v(rxp) - v(rxn)
wrdata char_threshold.txt v(pad0) v(xrx0.gin) diff v(vddr)
.endc
.end
