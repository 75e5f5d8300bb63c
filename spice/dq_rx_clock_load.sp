* Another DQ bit of the byte as a load on the strobe's clocks, without its front end
* The deserialisers are stood in for by their clock input buffers with the stage each drives
* (sizes as in rx_deser4), which is all the clock nets see of them. Every instance says m=1, so
* that a multiplier on the bit reaches it.
.subckt dq_rx_clock_load rxp rxn clke clko clk4 vdd vss
xsample rxp rxn clke clko clk4 latched_even latched_odd vdd vss dq_rx_sample m=1
xde clke clk4 vdd vss rx_deser4_clock_pins m=1
xdo clke clk4 vdd vss rx_deser4_clock_pins m=1
.ends dq_rx_clock_load

.subckt rx_deser4_clock_pins clk clk4 vdd vss
xp1 shift_delay1 clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn1 shift_delay1 clk vss vss sg13_lv_nmos w=0.6u l=0.13u
xp2 shift_delay1b shift_delay1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2 shift_delay1b shift_delay1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xp5 load_delay1 clk4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn5 load_delay1 clk4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xp6 load_delay2 load_delay1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xn6 load_delay2 load_delay1 vss vss sg13_lv_nmos w=0.8u l=0.13u
.ends rx_deser4_clock_pins
