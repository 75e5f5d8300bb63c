* StrongARM sampler with NAND SR latch
.subckt rx_sampler inp inn clk q qb vdd vss

* tail and input pair
XMN0 tail clk vss vss sg13_lv_nmos w=3u l=0.13u ng=3
XMN1 drain_p inp tail vss sg13_lv_nmos w=3u l=0.3u ng=3  $ longer L lowers the threshold, for mid-rail inputs at ss and -40 C
XMN2 drain_n inn tail vss sg13_lv_nmos w=3u l=0.3u ng=3  $ longer L lowers the threshold, for mid-rail inputs at ss and -40 C

* regenerative pair
XMN3 set_b reset_b drain_p vss sg13_lv_nmos w=0.7u l=0.2u  $ lower threshold for regeneration near mid-rail
XMN4 reset_b set_b drain_n vss sg13_lv_nmos w=0.7u l=0.2u  $ lower threshold for regeneration near mid-rail
XMP3 set_b reset_b vdd vdd sg13_lv_pmos w=0.7u l=0.13u
XMP4 reset_b set_b vdd vdd sg13_lv_pmos w=0.7u l=0.13u

* precharge while clk is low
XMP5 set_b clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMP6 reset_b clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMP7 drain_p clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMP8 drain_n clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* SR latch, set_b low gives q high
* The set_b and reset_b devices sit at the bottom of the NMOS stacks, so their gate load
* does not depend on the stored bit. On top they gave several mV of hysteresis.
XMP10 q set_b vdd vdd sg13_lv_pmos w=0.7u l=0.13u
XMP11 q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMN11 q qb stack_q vss sg13_lv_nmos w=0.5u l=0.13u
XMN10 stack_q set_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP12 qb reset_b vdd vdd sg13_lv_pmos w=0.7u l=0.13u
XMP13 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMN13 qb q stack_qb vss sg13_lv_nmos w=0.5u l=0.13u
XMN12 stack_qb reset_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* direct pull-downs
* Without them an output falls only after the other NAND has risen, two gate delays, which at
* ss and -40 C took the odd bit past the closing edge of its retiming latch.
XMPS set set_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNS set set_b vss vss sg13_lv_nmos w=0.2u l=0.13u
XMPR reset reset_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMNR reset reset_b vss vss sg13_lv_nmos w=0.2u l=0.13u
XMN14 q reset vss vss sg13_lv_nmos w=0.8u l=0.13u
XMN15 qb set vss vss sg13_lv_nmos w=0.8u l=0.13u

.ends rx_sampler
