* rx_chain: samplers, retiming latches and deserialisers on the strobe's clocks, 20 mV input
vdd vdd 0 {vdd}

* strobe through 150 ohm into the clock splitter, rising at 1 ns and every ns after
vstrobe strobe_src 0 pulse(0 {vdd} 0.975n 50p 50p 0.45n 1n)
rstrobe strobe_src strobe 150
xck strobe clke clko vdd 0 rx_ckdist

* the byte's sampler, latch and deserialiser clock pins and the clock wires, as in the lane
cload_e clke 0 390f
cload_o clko 0 310f

* divider, reset released at 1.5 ns
vrst rst 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
xdiv clko rst div2 clk4 vdd 0 clk_div
cdiv2 div2 0 5f
cclk4 clk4 0 164f $ eight deserialisers' load clocks and 500 um of wire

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
cwrxp rxp 0 15f $ 80 um of Metal2 to both samplers
cwrxn rxn 0 15f

* one bit's receive chain after the front end, as in dq_rx
xse rxp rxn clke se seb vdd 0 rx_sampler
xso rxp rxn clko so sob vdd 0 rx_sampler
xle se clko latched_even vdd 0 rx_latch
xlo so clko latched_odd vdd 0 rx_latch
xde latched_even clke clk4 qe3 qe2 qe1 qe0 vdd 0 rx_deser4
xdo latched_odd clke clk4 qo3 qo2 qo1 qo0 vdd 0 rx_deser4
cwse se 0 4f $ 20 um
cwso so 0 4f $ 20 um

.control
tran 5p 50n 0 20p
set wr_vecnames
set wr_singlescale
wrdata rx_chain.txt v(strobe) v(clke) v(clko) v(clk4) v(se) v(so) v(qe3) v(qe2) v(qe1) v(qe0)
+ v(qo3) v(qo2) v(qo1) v(qo0)
.endc
.end
