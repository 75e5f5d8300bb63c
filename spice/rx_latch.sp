* Retiming latch, transparent while clk is high
.subckt rx_latch d clk q vdd vss

* local clock inverse
XMP0 clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN0 clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u

* input stage, on while clk is high
XMP1 input_p d vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ stacked PMOS carries the slow falling edge of the sampler
XMP2 store clk_b input_p vdd sg13_lv_pmos w=1.5u l=0.13u
XMN2 store clk input_n vss sg13_lv_nmos w=0.7u l=0.13u
XMN1 input_n d vss vss sg13_lv_nmos w=0.7u l=0.13u

* output inverter
XMP5 q store vdd vdd sg13_lv_pmos w=2u l=0.13u  $ deserialiser input and its wire
XMN5 q store vss vss sg13_lv_nmos w=1u l=0.13u

* keeper, on while clk is low
XMP3 keep_p q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMP4 store clk keep_p vdd sg13_lv_pmos w=0.3u l=0.13u
XMN4 store clk_b keep_n vss sg13_lv_nmos w=0.3u l=0.13u
XMN3 keep_n q vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends rx_latch
