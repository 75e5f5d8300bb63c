* Clock pins of one rx_deser4: its first shift-clock and load-clock buffers, each with the stage
* it drives, as the load that every bit of the byte hangs on clke and clk4
.subckt deser_clock_pins clk clk4 vdd vss
xp1 shift_b clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn1 shift_b clk vss vss sg13_lv_nmos w=0.6u l=0.13u
xp2 shift shift_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2 shift shift_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xp3 load_b clk4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn3 load_b clk4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xp4 load load_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn4 load load_b vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends deser_clock_pins
