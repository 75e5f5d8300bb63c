* char: VDDR start-up and droop with nine first stages on VDDR
* char_rx_data.inc holds the enable, the calibration input and the drivers of the eight other
* pads. The byte starts up in calibration, then goes to mission mode, and the eight other
* pads fall together. Pad 0 is a receiver at mid code whose pad rests low.
.include char_corner.inc
.include char_rx_data.inc

* Gear integration: with trap, the start of nine first stages at their threshold stalled at tt
* (timestep too small) on the extracted receiver, and VDDR rang by 5 to 7 mV in calibration
* at ff_cold, which gear does not show
.options method=gear

* supplies and references
vrx vdd_rx 0 {vdd}
vpad vdd_pad 0 {vdd}
vref_src vref_src 0 0.6
rvref vref_src vref 2k
ibias vdd_rx ibias 10u
vos_on os_on 0 {vdd}
vos_off os_off 0 0
vcal_off cal_off 0 0

* VDDR loop, enabled by the logic
xreg vref vcal ibias vddr nbias pbias en vdd_rx 0 rx_vddr

* receiver at mid code, its pad held low, with both samplers and their wire
vp0 p0_src 0 0
rpad0 p0_src pad0 40
xpad0 pad0 vdd_pad 0 interposer_pad
xrx0 pad0 vcal cal_off os_on os_off os_off os_off os_off os_off nbias pbias vddr rxp rxn vdd_rx 0 rx_afe
xse rxp rxn clke se seb vdd_rx 0 rx_sampler
xso rxp rxn clko so sob vdd_rx 0 rx_sampler
vclke clke 0 0
vclko clko 0 {vdd}
cwrxp rxp 0 15f
cwrxn rxn 0 15f

* eight other first stages; their drivers sit at vref while they calibrate
rpad1 other_src pad1 40
xpad1 pad1 vdd_pad 0 interposer_pad
xrx1 pad1 vcal cal os_on os_off os_off os_off os_off os_off nbias pbias vddr rxp1 rxn1 vdd_rx 0 rx_afe
crxp1 rxp1 0 40f
crxn1 rxn1 0 40f
rpad2 other_src pad2 40
xpad2 pad2 vdd_pad 0 interposer_pad
xrx2 pad2 vcal cal os_on os_off os_off os_off os_off os_off nbias pbias vddr rxp2 rxn2 vdd_rx 0 rx_afe
crxp2 rxp2 0 40f
crxn2 rxn2 0 40f
rpad3 other_src pad3 40
xpad3 pad3 vdd_pad 0 interposer_pad
xrx3 pad3 vcal cal os_on os_off os_off os_off os_off os_off nbias pbias vddr rxp3 rxn3 vdd_rx 0 rx_afe
crxp3 rxp3 0 40f
crxn3 rxn3 0 40f
rpad4 other_src pad4 40
xpad4 pad4 vdd_pad 0 interposer_pad
xrx4 pad4 vcal cal os_on os_off os_off os_off os_off os_off nbias pbias vddr rxp4 rxn4 vdd_rx 0 rx_afe
crxp4 rxp4 0 40f
crxn4 rxn4 0 40f
rpad5 other_src pad5 40
xpad5 pad5 vdd_pad 0 interposer_pad
xrx5 pad5 vcal cal os_on os_off os_off os_off os_off os_off nbias pbias vddr rxp5 rxn5 vdd_rx 0 rx_afe
crxp5 rxp5 0 40f
crxn5 rxn5 0 40f
rpad6 other_src pad6 40
xpad6 pad6 vdd_pad 0 interposer_pad
xrx6 pad6 vcal cal os_on os_off os_off os_off os_off os_off nbias pbias vddr rxp6 rxn6 vdd_rx 0 rx_afe
crxp6 rxp6 0 40f
crxn6 rxn6 0 40f
rpad7 other_src pad7 40
xpad7 pad7 vdd_pad 0 interposer_pad
xrx7 pad7 vcal cal os_on os_off os_off os_off os_off os_off nbias pbias vddr rxp7 rxn7 vdd_rx 0 rx_afe
crxp7 rxp7 0 40f
crxn7 rxn7 0 40f
rpad8 other_src pad8 40
xpad8 pad8 vdd_pad 0 interposer_pad
xrx8 pad8 vcal cal os_on os_off os_off os_off os_off os_off nbias pbias vddr rxp8 rxn8 vdd_rx 0 rx_afe
crxp8 rxp8 0 40f
crxn8 rxn8 0 40f

.control
set wr_vecnames
set wr_singlescale
tran 1n $&rx_stop 0 $&rx_max_step
let cal1 = v(rxp1) - v(rxn1)
let cal2 = v(rxp2) - v(rxn2)
let cal3 = v(rxp3) - v(rxn3)
let cal4 = v(rxp4) - v(rxn4)
let cal5 = v(rxp5) - v(rxn5)
let cal6 = v(rxp6) - v(rxn6)
let cal7 = v(rxp7) - v(rxn7)
let cal8 = v(rxp8) - v(rxn8)
wrdata char_rx.txt v(en) v(vddr) v(pad1) cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8
.endc
.end
