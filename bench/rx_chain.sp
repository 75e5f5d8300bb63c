* rx_chain: samplers, retiming latches and deserialisers on the strobe's clocks, 20 mV input
.include $ROOT/spice/dq_rx_retime.sp
.include $ROOT/spice/dq_rx_sample.sp
.include $ROOT/spice/dq_rx_clock_load.sp
.include $ROOT/spice/dqs_clocks.sp
vdd vdd 0 {vdd}

* strobe through 150 ohm into the clock split, rising at 1 ns and every ns after
vstrobe strobe_src 0 pulse(0 {vdd} 0.975n 50p 50p 0.45n 1n)
rstrobe strobe_src strobe 150

* clock split and divider with the byte's clock trunk, reset released at 1.5 ns
vrst rst 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
xclocks strobe rst clke clko clk4 div2 vdd 0 dqs_clocks
cdiv2 div2 0 5f

* the byte's seven other bits as clock loads, as in the lane
xbyte vdd 0 clke clko clk4 vdd 0 dq_rx_clock_load m=7

* data: +-10 mV about mid-rail on each input through 200 ohm, 2 Gb/s
* One 8 ns period of 1001110100010110 repeats. Each bit starts 150 ps after a strobe edge at
* the source. The clock split and the samplers' aperture place the samples 250 to 490 ps after
* that edge over the corners, so every bit is taken 100 to 340 ps into its 500 ps.
vinp_mid inp_mid 0 {vdd/2}
vinn_mid inn_mid 0 {vdd/2}
vinp_bits inp_src inp_mid pwl(0p -10m 50p 10m 500p 10m 550p -10m 1500p -10m 1550p 10m 3000p 10m
+ 3050p -10m 3500p -10m 3550p 10m 4000p 10m 4050p -10m 5500p -10m 5550p 10m 6000p 10m 6050p -10m
+ 6500p -10m 6550p 10m 7500p 10m 7550p -10m 8000p -10m) r=0 td=1.125n
vinn_bits inn_src inn_mid pwl(0p 10m 50p -10m 500p -10m 550p 10m 1500p 10m 1550p -10m 3000p -10m
+ 3050p 10m 3500p 10m 3550p -10m 4000p -10m 4050p 10m 5500p 10m 5550p -10m 6000p -10m 6050p 10m
+ 6500p 10m 6550p -10m 7500p -10m 7550p 10m 8000p 10m) r=0 td=1.125n
rinp inp_src rxp 200
rinn inn_src rxn 200

* one bit's receive chain after the front end, the parent inside dq_rx
xretime rxp rxn clke clko clk4 qe3 qe2 qe1 qe0 qo3 qo2 qo1 qo0 vdd 0 dq_rx_retime

.control
tran 5p 50n 0 20p
set wr_vecnames
set wr_singlescale
wrdata rx_chain.txt v(strobe) v(clke) v(clko) v(clk4) v(xretime.xsample.se) v(xretime.xsample.so)
+ v(qe3) v(qe2) v(qe1) v(qe0) v(qo3) v(qo2) v(qo1) v(qo0)
+ v(xretime.latched_even) v(xretime.latched_odd) v(xretime.xsample.xle.clk_d) v(xretime.xsample.xlo.clk_d)
+ v(xretime.xde.shift_clk) v(xretime.xdo.shift_clk) v(xretime.xde.load_clk) v(xretime.xdo.load_clk)
+ v(xretime.xde.shift1) v(xretime.xde.shift2) v(xretime.xde.shift3) v(xretime.xde.shift4)
+ v(xretime.xdo.shift1) v(xretime.xdo.shift2) v(xretime.xdo.shift3) v(xretime.xdo.shift4)
.endc
.end
