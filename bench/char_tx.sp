* char: serialiser latency, strobe launch, DQ driver edge and output resistance
* char_tx_data.inc holds the bench clocks, the eight 250 Mb/s inputs and the run length.
.include char_corner.inc
.include char_tx_data.inc

* supplies
vtx vdd_tx 0 {vdd}
vpad vdd_pad 0 {vdd}
voe oe 0 {vdd}

* data and strobe transmitters
xtxd d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1g ck1gb oe dq_near vdd_tx 0 dq_tx
xtxs ck1g ck1gb oe dqs_near vdd_tx 0 dqs_tx

* near pads
xpadd dq_near vdd_pad 0 interposer_pad
xpads dqs_near vdd_pad 0 interposer_pad

* output resistance at mid-rail, pulling up and pulling down
xup vdd_tx vdd_tx up_pad vdd_tx 0 tx_driver
vup up_pad 0 {vdd / 2}
xdown 0 vdd_tx down_pad vdd_tx 0 tx_driver
vdown down_pad 0 {vdd / 2}

.control
set wr_vecnames
set wr_singlescale
op
print i(vup) i(vdown)
tran 5p $&tx_stop 0 20p
wrdata char_tx.txt v(ck250) v(xtxd.ser) v(xtxs.ser) v(dq_near)
.endc
.end
