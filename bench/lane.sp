* DQ lane: one data bit and its strobe on transistors, PRBS7 through the coupled channel
*
* Run it from a lane bench run folder (build/signoff/.../spec/lane/CORNER), where bench/lane.py
* leaves the five lane_*.inc files below: corner and cells, patterns, codes, the VDDR loop's
* start as node sets, and the time step.

.include lane_corner.inc
.include ../spice/tx_serialiser.sp
.include ../spice/dq_tx.sp
.include ../spice/dqs_tx.sp
.include ../spice/dq_rx.sp
.include ../spice/dq_rx_retime.sp
.include ../spice/dq_rx_sample.sp
.include ../spice/dq_rx_load.sp
.include ../spice/dq_rx_clock_load.sp
.include ../spice/dqs_rx.sp
.include ../spice/dqs_clocks.sp
.include ../channel/interposer.sp
.include lane_stimulus.inc
.include lane_codes.inc
.include lane_start.inc
.include lane_numerics.inc

* Samplers on the high clock sit in evaluate at t = 0, where the node under the input device
* that is off is held by leakage alone. At ss and -40 C that leaves no operating point, so every
* node gets 1 pS to ground, which takes under 1 aC from such a node in a 500 ps evaluate phase.
* The default solver stays, because with KLU gmin stepping found no operating point at ff_cold.
* trtol, the integration method and the maximum step come from lane_numerics.inc.
.options rshunt=1e12

* supplies, one for each part of the slice so energy can be split
vtxd vdd_txd 0 {vsupply}
vtxs vdd_txs 0 {vsupply}
vrxd vdd_rxd 0 {vsupply}
vrxs vdd_rxs 0 {vsupply}
vreg vdd_reg 0 {vsupply}
vload vdd_load 0 {vsupply}
vpad vdd_pad 0 {vsupply}

* bench clocks, frame 0 taken on the ck250 rising edge at 2 ns
vck250 ck250_src 0 pulse(0 {vsupply} 1.98n 40p 40p 1.96n 4n)
rck250 ck250_src ck250 100
vck250b ck250b_src 0 pulse({vsupply} 0 1.98n 40p 40p 1.96n 4n)
rck250b ck250b_src ck250b 100
vck500 ck500_src 0 pulse(0 {vsupply} 1.11n 40p 40p 960p 2n)
rck500 ck500_src ck500 100
vck500b ck500b_src 0 pulse({vsupply} 0 1.11n 40p 40p 960p 2n)
rck500b ck500b_src ck500b 100
vck1g ck1g_src 0 pulse(0 {vsupply} 730p 40p 40p 460p 1n)
rck1g ck1g_src ck1g 100
vck1gb ck1gb_src 0 pulse({vsupply} 0 730p 40p 40p 460p 1n)
rck1gb ck1gb_src ck1gb 100

* serialiser inputs, patterns in lane_stimulus.inc
rd0 d0_src d0 200
rd1 d1_src d1 200
rd2 d2_src d2 200
rd3 d3_src d3 200
rd4 d4_src d4 200
rd5 d5_src d5 200
rd6 d6_src d6 200
rd7 d7_src d7 200

* reference through the source impedance of a resistive reference
vref_src vref_src 0 0.6
rvref vref_src vref 2k
ibias vdd_reg ibias 10u

* static controls from the logic
vhigh code_high 0 {vsupply}
vlow code_low 0 0
vcal_off cal_off 0 0
vrst rst 0 pwl(0 {vsupply} 1n {vsupply} 1.05n 0)

* transmitters
xtxd d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1g ck1gb vdd_txd dq_near vdd_txd 0 dq_tx
xtxs ck1g ck1gb vdd_txs dqs_near vdd_txs 0 dqs_tx

* Neighbours carry the complement of the victim's bits and the strobe's neighbours are held
* low, each through the driver's output impedance at the corner (lane_stimulus.inc).

* channels
* The two neighbours carry the same waveform (one pattern, a symmetric channel, equal loads), so
* their far ends are one node and one receiver instance with m=2 stands for both.
xchd nba_near dq_near nbc_near nb_far dq_far nb_far vdd_pad 0 interposer3
xchs sa_near dqs_near sc_near sa_far dqs_far sc_far vdd_pad 0 interposer3

* VDDR loop, one per byte
xreg vref vcal ibias vddr nbias pbias vdd_reg vdd_reg 0 rx_vddr

* victim receiver
xrxv dq_far vcal cal_off osv5 osv4 osv3 osv2 osv1 osv0 nbias pbias vddr clke clko clk4
+ qv_e3 qv_e2 qv_e1 qv_e0 qv_o3 qv_o2 qv_o1 qv_o0 vdd_rxd 0 dq_rx

* the byte's seven other bits as loads on VDDR and on the strobe's clocks, first the neighbours
xrxn nb_far vcal cal_off osn5 osn4 osn3 osn2 osn1 osn0 nbias pbias vddr clke clko clk4 vdd_load 0 dq_rx_load
+ m=2

* Five more bits carry the victim's pattern, the worst case for VDDR. They are identical, so one
* instance with m=5 stands for all five with their pads, behind a fifth of the source impedance.
xrxx x_pad vcal cal_off osx5 osx4 osx3 osx2 osx1 osx0 nbias pbias vddr clke clko clk4 vdd_pad vdd_load 0
+ byte_bit_copy m=5

* strobe receiver, delay line, clock split and divider
xrxs dqs_far vcal cal_off oss5 oss4 oss3 oss2 oss1 oss0 nbias pbias vddr
+ sel126 sel125 sel124 sel123 sel122 sel121 sel120 sel119 sel118 sel117 sel116 sel115 sel114
+ sel113 sel112 sel111 sel110 sel109 sel108 sel107 sel106 sel105 sel104 sel103 sel102 sel101
+ sel100 sel99 sel98 sel97 sel96 sel95 sel94 sel93 sel92 sel91 sel90 sel89 sel88 sel87 sel86
+ sel85 sel84 sel83 sel82 sel81 sel80 sel79 sel78 sel77 sel76 sel75 sel74 sel73 sel72 sel71 sel70
+ sel69 sel68 sel67 sel66 sel65 sel64 sel63 sel62 sel61 sel60 sel59 sel58 sel57 sel56 sel55 sel54
+ sel53 sel52 sel51 sel50 sel49 sel48 sel47 sel46 sel45 sel44 sel43 sel42 sel41 sel40 sel39 sel38
+ sel37 sel36 sel35 sel34 sel33 sel32 sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22
+ sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6
+ sel5 sel4 sel3 sel2 sel1 sel0
+ rst clke clko clk4 div2 vdd_rxs 0 dqs_rx

* A bit of the byte with its pad
.subckt byte_bit_copy pad vcal cal os5 os4 os3 os2 os1 os0 nbias pbias vddr clke clko clk4 vdd_pad vdd vss
xpad pad vdd_pad vss interposer_pad m=1
xbit pad vcal cal os5 os4 os3 os2 os1 os0 nbias pbias vddr clke clko clk4 vdd vss dq_rx_load m=1
.ends byte_bit_copy

.control
save v(dq_far) v(xrxv.rxp) v(xrxv.rxn) v(clke) v(clko) v(clk4)
save v(vddr) v(vref) v(xreg.pg)
save v(qv_e3) v(qv_e2) v(qv_e1) v(qv_e0) v(qv_o3) v(qv_o2) v(qv_o1) v(qv_o0)
save v(xrxv.xretime.xsample.se) v(xrxv.xretime.xsample.so) v(xrxv.xretime.latched_even)
save v(xrxv.xretime.latched_odd) v(xrxv.xretime.xsample.xle.clk_d) v(xrxv.xretime.xsample.xlo.clk_d)
save v(xrxv.xretime.xde.shift_clk) v(xrxv.xretime.xdo.shift_clk) v(xrxv.xretime.xde.load_clk)
save v(xrxv.xretime.xdo.load_clk)
save i(vtxd) i(vtxs) i(vrxd) i(vrxs) i(vreg)
tran 5p $&lane_stop 0 $&lane_step
set wr_vecnames
set wr_singlescale
wrdata lane.txt v(dq_far) v(xrxv.rxp) v(xrxv.rxn) v(clke) v(clko) v(clk4) v(vddr) v(vref) v(xreg.pg)
+ v(qv_e3) v(qv_e2) v(qv_e1) v(qv_e0) v(qv_o3) v(qv_o2) v(qv_o1) v(qv_o0)
+ i(vtxd) i(vtxs) i(vrxd) i(vrxs) i(vreg)
+ v(xrxv.xretime.xsample.se) v(xrxv.xretime.xsample.so) v(xrxv.xretime.latched_even)
+ v(xrxv.xretime.latched_odd) v(xrxv.xretime.xsample.xle.clk_d) v(xrxv.xretime.xsample.xlo.clk_d)
+ v(xrxv.xretime.xde.shift_clk) v(xrxv.xretime.xdo.shift_clk) v(xrxv.xretime.xde.load_clk)
+ v(xrxv.xretime.xdo.load_clk)
.endc

.end
