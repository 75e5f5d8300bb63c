* char: rx_clk4 against the sampler clock it is divided from
* char_divider_data.inc holds the clock, the reset and the run length.
.include char_corner.inc
.include char_divider_data.inc

vdiv vdd_div 0 {vdd}
xdiv clko rst div2 div4 vdd_div 0 clk_div
cdiv4 div4 0 {clk4_load}
cdiv2 div2 0 5f

.control
set wr_vecnames
set wr_singlescale
tran 5p $&divider_stop 0 10p
wrdata char_divider.txt v(clko) v(div4)
.endc
.end
