* tx: serialiser tree and pad driver, DQ and DQS, into their near pads
.include ../spice/tx_serialiser.sp
.include ../spice/dq_tx.sp
.include ../spice/dqs_tx.sp
.include ../channel/interposer.sp

vdd vdd 0 {vdd}

* bench clocks through 100 ohm, ck250 rising at 2 ns, ck500 1.13 ns and ck1g 0.75 ns later
vck250 ck250_src 0 pulse(0 {vdd} 1.98n 40p 40p 1.96n 4n)
rck250 ck250_src ck250 100
vck250b ck250b_src 0 pulse({vdd} 0 1.98n 40p 40p 1.96n 4n)
rck250b ck250b_src ck250b 100
vck500 ck500_src 0 pulse(0 {vdd} 1.11n 40p 40p 0.96n 2n)
rck500 ck500_src ck500 100
vck500b ck500b_src 0 pulse({vdd} 0 1.11n 40p 40p 0.96n 2n)
rck500b ck500b_src ck500b 100
vck1g ck1g_src 0 pulse(0 {vdd} 0.73n 40p 40p 0.46n 1n)
rck1g ck1g_src ck1g 100
vck1gb ck1gb_src 0 pulse({vdd} 0 0.73n 40p 40p 0.46n 1n)
rck1gb ck1gb_src ck1gb 100

* data through 200 ohm, changing midway between ck250 rising edges
* Frames alternate between 10101100 and 11100010 (d0 first), so the pad repeats
* 1010110011100010 with isolated bits and runs of two and three.
vd0 d0_src 0 {vdd}
vd1 d1_src 0 pulse({vdd} 0 0 50p 50p 3.95n 8n)
vd2 d2_src 0 {vdd}
vd3 d3_src 0 0
vd4 d4_src 0 pulse(0 {vdd} 0 50p 50p 3.95n 8n)
vd5 d5_src 0 pulse(0 {vdd} 0 50p 50p 3.95n 8n)
vd6 d6_src 0 pulse({vdd} 0 0 50p 50p 3.95n 8n)
vd7 d7_src 0 0
rd0 d0_src d0 200
rd1 d1_src d1 200
rd2 d2_src d2 200
rd3 d3_src d3 200
rd4 d4_src d4 200
rd5 d5_src d5 200
rd6 d6_src d6 200
rd7 d7_src d7 200

* transmitters into their pads
xdq d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1g ck1gb vdd dq_pad vdd 0 dq_tx
xdqs ck1g ck1gb vdd dqs_pad vdd 0 dqs_tx
xdq_pad dq_pad vdd 0 interposer_pad
xdqs_pad dqs_pad vdd 0 interposer_pad

* output resistance at mid-rail, pulling up and pulling down
xup vdd vdd up_pad vdd 0 tx_driver
vup up_pad 0 {vdd/2}
xdown 0 vdd down_pad vdd 0 tx_driver
vdown down_pad 0 {vdd/2}

.control
op
let r_up_ohm = v(up_pad) / abs(i(vup))
let r_down_ohm = v(down_pad) / abs(i(vdown))
print r_up_ohm
print r_down_ohm
tran 5p 40n 0 20p
set wr_vecnames
set wr_singlescale
wrdata tx.txt v(dq_pad) v(dqs_pad)
.endc
.end
