* cal: one DQ receiver in offset calibration, clocked by the running strobe

* cal_corner.inc: corner header, cells, the slice's parents and the channel
* cal_codes.inc: the measured receiver's offset code, the lower code stepping to the upper
* one, and the run length cal_stop
* cal_start.inc: node sets from the trip deck's operating point at the lower code, without
* which the operating point fails at ss_hot and fs_cold
.include cal_corner.inc
.include cal_codes.inc
.include cal_start.inc

* Samplers on the high clock sit in evaluate at t = 0, where the node under the input device
* that is off is held by leakage alone. At -40 C that can leave no operating point, so every
* node gets 1 pS to ground.
.options rshunt=1e12

* supplies
vtx vdd_tx 0 {vdd}
vrx vdd_rx 0 {vdd}
vpad vdd_pad 0 {vdd}

* bench clock of the strobe mux
vck1g ck1g_src 0 pulse(0 {vdd} 100p 40p 40p 460p 1n)
rck1g ck1g_src ck1g 100
vck1gb ck1gb_src 0 pulse({vdd} 0 100p 40p 40p 460p 1n)
rck1gb ck1gb_src ck1gb 100

* reference through the source impedance of a resistive reference
vref_src vref_src 0 0.6
rvref vref_src vref 2k
ibias vdd_rx ibias 10u

* static controls from the logic: VDDR on, DQ drivers off, DQ receivers in calibration,
* strobe receiver in mission mode at mid code, delay code 0, divider reset released at 1 ns
vhigh ctl_high 0 {vdd}
vlow ctl_low 0 0
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* measured receiver's offset code through the logic's output impedance
rosv5 osv5_src osv5 200
rosv4 osv4_src osv4 200
rosv3 osv3_src osv3 200
rosv2 osv2_src osv2 200
rosv1 osv1_src osv1 200
rosv0 osv0_src osv0 200

* strobe transmitter and its channel, neighbours held low through the driver's 40 ohm
xtxs ck1g ck1gb ctl_high dqs_near vdd_tx 0 dqs_tx
rsa sa_near 0 40
rsc sc_near 0 40
xchs sa_near dqs_near sc_near sa_far dqs_far sc_far vdd_pad 0 interposer3

* data channel, the measured bit's driver at oe low and its neighbours' drivers left out
xtxd ctl_low ctl_low dq_near vdd_tx 0 tx_driver
xchd nba_near dq_near nbc_near x_pad dq_far x_pad vdd_pad 0 interposer3

* The byte's seven other bits calibrate at mid code. They are identical and their pads all sit
* on vcal, so one instance with m=7 stands for them. Its pad node carries the two neighbour
* lines and the other five bits' pads.
xpx x_pad vdd_pad 0 interposer_pad m=5
xrxx x_pad vcal ctl_high ctl_high ctl_low ctl_low ctl_low ctl_low ctl_low nbias pbias vddr clke clko clk4
+ vdd_rx 0 dq_rx_load m=7

* VDDR loop, one per byte
xreg vref vcal ibias vddr nbias pbias ctl_high vdd_rx 0 rx_vddr

* measured receiver in calibration
xrxv dq_far vcal ctl_high osv5 osv4 osv3 osv2 osv1 osv0 nbias pbias vddr clke clko clk4
+ qe3 qe2 qe1 qe0 qo3 qo2 qo1 qo0 vdd_rx 0 dq_rx

* strobe receiver, delay line at code 0, clock split and divider
xrxs dqs_far vcal ctl_low ctl_high ctl_low ctl_low ctl_low ctl_low ctl_low nbias pbias vddr
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low
+ ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low ctl_low
+ rst clke clko clk4 div2 vdd_rx 0 dqs_rx

.control
save v(clk4) v(clke) v(vddr) v(vref) v(dq_far) v(dqs_far) v(xrxv.rxp) v(xrxv.rxn)
save v(qe3) v(qe2) v(qe1) v(qe0) v(qo3) v(qo2) v(qo1) v(qo0)
tran 5p $&cal_stop 0 20p
set wr_vecnames
set wr_singlescale
wrdata cal.txt v(clk4) v(clke) v(vddr) v(vref) v(dq_far) v(dqs_far) v(xrxv.rxp) v(xrxv.rxn) v(qe3) v(qe2) v(qe1) v(qe0) v(qo3) v(qo2) v(qo1) v(qo0)
.endc
.end
