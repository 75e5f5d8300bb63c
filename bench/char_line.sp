* char: edge and coupling responses of the three-line interposer channel
* char_line_data.inc holds the three driver-input sources and the run length.
.include char_corner.inc
.include char_line_data.inc

* supplies and references
vtx vdd_tx 0 {vdd}
vpad vdd_pad 0 {vdd}
vrx vdd_rx 0 {vdd}
voe oe 0 {vdd}
vref_src vref_src 0 0.6
rvref vref_src vref 2k
ibias vdd_rx ibias 10u
vos_on os_on 0 {vdd}
vos_off os_off 0 0
vcal_off cal_off 0 0

* victim v and neighbours a and c, each with its own driver
xdrv_a d_a oe a_near vdd_tx 0 tx_driver
xdrv_v d_v oe v_near vdd_tx 0 tx_driver
xdrv_c d_c oe c_near vdd_tx 0 tx_driver
xch a_near v_near c_near a_far v_far c_far vdd_pad 0 interposer3

* receivers in mission mode at mid code on one VDDR
xreg vref vcal ibias vddr nbias pbias vdd_rx vdd_rx 0 rx_vddr
xrx_a a_far vcal cal_off os_on os_off os_off os_off os_off os_off nbias pbias vddr rxp_a rxn_a vdd_rx 0 rx_afe
xrx_v v_far vcal cal_off os_on os_off os_off os_off os_off os_off nbias pbias vddr rxp_v rxn_v vdd_rx 0 rx_afe
xrx_c c_far vcal cal_off os_on os_off os_off os_off os_off os_off nbias pbias vddr rxp_c rxn_c vdd_rx 0 rx_afe

* The victim's receiver is loaded as the strobe receiver is, with the delay line's input
* inverter and 50 um of wire, so its edges also give the strobe path's front end.
cwrxp_v rxp_v 0 10f
cdly_v rxp_v 0 3f
crxp_a rxp_a 0 40f
crxn_a rxn_a 0 40f
crxp_c rxp_c 0 40f
crxn_c rxn_c 0 40f

.control
set wr_vecnames
set wr_singlescale
tran 5p $&line_stop 0 20p
wrdata char_line.txt v(d_v) v(d_a) v(v_far) v(rxp_v)
.endc
.end
