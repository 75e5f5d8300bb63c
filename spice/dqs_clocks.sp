* Strobe clock split and divider with the byte's clock trunk
.subckt dqs_clocks dly rst clke clko clk4 div2 vdd vss
xck dly clke clko vdd vss rx_ckdist m=1
xdiv clko rst div2 clk4 vdd vss clk_div m=1

* wire loads
* The trunks run along the byte's nine 55 um lanes from the strobe's lane, Metal3 at 0.2 fF/um
* (design notes, Clock and retiming wires). Each bit adds its own branch.
cwdly dly vss 10f $ 50 um of Metal2 from the delay line
cwclke clke vss 100f $ 500 um
cwclko clko vss 100f $ 500 um
cwclk4 clk4 vss 100f $ 500 um
.ends dqs_clocks
