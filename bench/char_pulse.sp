* char: isolated pad pulses about the threshold, a ladder of widths at two amplitudes each way
* char_pulse_data.inc holds the four pad sources and the stop time. Receivers 1 and 2 rest low
* and take rising pulses, 3 and 4 rest high and take falling ones.
.include char_corner.inc
.include char_pulse_data.inc

* supplies and references
vrx vdd_rx 0 {vdd}
vpad vdd_pad 0 {vdd}
vref_src vref_src 0 0.6
rvref vref_src vref 2k
ibias vdd_rx ibias 10u
vos_on os_on 0 {vdd}
vos_off os_off 0 0
vcal_off cal_off 0 0

* VDDR loop
xreg vref vcal ibias vddr nbias pbias vdd_rx vdd_rx 0 rx_vddr

* receivers at mid code behind the driver's 40 ohm, with two sampler inputs and 20 fF of wire
rpad1 p1_src pad1 40
xpad1 pad1 vdd_pad 0 interposer_pad
xrx1 pad1 vcal cal_off os_on os_off os_off os_off os_off os_off nbias pbias vddr rxp1 rxn1 vdd_rx 0 rx_afe
crxp1 rxp1 0 40f
crxn1 rxn1 0 40f
rpad2 p2_src pad2 40
xpad2 pad2 vdd_pad 0 interposer_pad
xrx2 pad2 vcal cal_off os_on os_off os_off os_off os_off os_off nbias pbias vddr rxp2 rxn2 vdd_rx 0 rx_afe
crxp2 rxp2 0 40f
crxn2 rxn2 0 40f
rpad3 p3_src pad3 40
xpad3 pad3 vdd_pad 0 interposer_pad
xrx3 pad3 vcal cal_off os_on os_off os_off os_off os_off os_off nbias pbias vddr rxp3 rxn3 vdd_rx 0 rx_afe
crxp3 rxp3 0 40f
crxn3 rxn3 0 40f
rpad4 p4_src pad4 40
xpad4 pad4 vdd_pad 0 interposer_pad
xrx4 pad4 vcal cal_off os_on os_off os_off os_off os_off os_off nbias pbias vddr rxp4 rxn4 vdd_rx 0 rx_afe
crxp4 rxp4 0 40f
crxn4 rxn4 0 40f

.control
set wr_vecnames
set wr_singlescale
tran 5p $&pulse_stop 0 20p
let d1 = v(rxp1) - v(rxn1)
let d2 = v(rxp2) - v(rxn2)
let d3 = v(rxp3) - v(rxn3)
let d4 = v(rxp4) - v(rxn4)
wrdata char_pulse.txt v(pad1) v(pad2) v(pad3) v(pad4) d1 d2 d3 d4
.endc
.end
