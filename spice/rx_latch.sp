* Retiming latch, transparent while clk is high
.subckt rx_latch d clk q vdd vss

* local clock, delayed
* Both local phases follow clk by two inverters, so the latch closes about 130 ps after clko
* falls at ss and -40 C. The odd sampler decides late in clko's high phase and needs that time.
* Its output holds until its next decision, so the later opening and closing take no margin.
XMPD1 clk_n clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMND1 clk_n clk vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPD2 clk_d clk_n vdd vdd sg13_lv_pmos w=1u l=0.13u
XMND2 clk_d clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP0 clk_b clk_d vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN0 clk_b clk_d vss vss sg13_lv_nmos w=0.5u l=0.13u

* input stage, on while clk_d is high
XMP1 input_p d vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ stacked PMOS carries the slow falling edge of the sampler
XMP2 store clk_b input_p vdd sg13_lv_pmos w=1.5u l=0.13u
XMN2 store clk_d input_n vss sg13_lv_nmos w=0.7u l=0.13u
XMN1 input_n d vss vss sg13_lv_nmos w=0.7u l=0.13u

* output inverter
XMP5 q store vdd vdd sg13_lv_pmos w=2u l=0.13u  $ deserialiser input and its wire
XMN5 q store vss vss sg13_lv_nmos w=1u l=0.13u

* keeper, on while clk_d is low
XMP3 keep_p q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMP4 store clk_d keep_p vdd sg13_lv_pmos w=0.3u l=0.13u
XMN4 store clk_b keep_n vss sg13_lv_nmos w=0.3u l=0.13u
XMN3 keep_n q vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends rx_latch
