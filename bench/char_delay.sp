* char: receiver delay against pad slew, with the samplers' input load
* char_delay_data.inc holds the pad ramps and the run length.
.include char_corner.inc
.include char_delay_data.inc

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

* receivers behind 40 ohm drivers, with both samplers and their wire
vclke clke 0 0
vclko clko 0 {vdd}

* Mid code 32 and code 0 have no DAC current, but the sign bit picks which DAC switch hangs
* on the first stage's input, and the one of the lowering half (code 0) slows rising pads by
* about 15 ps at tt. Both halves are measured.
rpad pad_src pad 40
xpad pad vdd_pad 0 interposer_pad
xrx pad vcal cal_off os_on os_off os_off os_off os_off os_off nbias pbias vddr rxp rxn vdd_rx 0 rx_afe
xse rxp rxn clke se seb vdd_rx 0 rx_sampler
xso rxp rxn clko so sob vdd_rx 0 rx_sampler
cwrxp rxp 0 15f
cwrxn rxn 0 15f

rpad_down pad_src pad_down 40
xpad_down pad_down vdd_pad 0 interposer_pad
xrx_down pad_down vcal cal_off os_off os_off os_off os_off os_off os_off nbias pbias vddr rxp_down rxn_down
+ vdd_rx 0 rx_afe
xse_down rxp_down rxn_down clke se_down seb_down vdd_rx 0 rx_sampler
xso_down rxp_down rxn_down clko so_down sob_down vdd_rx 0 rx_sampler
cwrxp_down rxp_down 0 15f
cwrxn_down rxn_down 0 15f

.control
set wr_vecnames
set wr_singlescale
tran 5p $&delay_stop 0 10p
let diff = v(rxp) - v(rxn)
let diff_down = v(rxp_down) - v(rxn_down)
wrdata char_delay.txt v(pad) diff v(rxp) v(pad_down) diff_down
.endc
.end
