* char: sampler decision instant, a data edge swept across the clock edge
* char_sampler_data.inc holds the clock and the complementary data sources and the run length.
.include char_corner.inc
.include char_sampler_data.inc

vsa vdd_sa 0 {vdd}
vhold hold 0 0

* sampler with its retiming latch and wire as in the DQ receiver
xs inp inn clk q qb vdd_sa 0 rx_sampler
xl q hold latched vdd_sa 0 rx_latch
cwq q 0 4f

.control
set wr_vecnames
set wr_singlescale
tran 2p $&sampler_stop 0 10p
let data = v(inp) - v(inn)
wrdata char_sampler.txt v(clk) data v(q)
.endc
.end
