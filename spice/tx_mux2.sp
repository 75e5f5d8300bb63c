* 2:1 serialiser mux for every stage of the transmit tree
.subckt tx_mux2 a b ck ckb y vdd vss

* a flip-flop, master
XMA1N a ckb am vss sg13_lv_nmos w=0.3u l=0.13u
XMA1P a ck am vdd sg13_lv_pmos w=0.5u l=0.13u
XMA2N amb am vss vss sg13_lv_nmos w=0.3u l=0.13u
XMA2P amb am vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMA3P amk1 amb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMA4P am ckb amk1 vdd sg13_lv_pmos w=0.3u l=0.13u
XMA4N am ck amk2 vss sg13_lv_nmos w=0.3u l=0.13u
XMA3N amk2 amb vss vss sg13_lv_nmos w=0.3u l=0.13u

* a flip-flop, slave
XSA1N amb ck as vss sg13_lv_nmos w=0.3u l=0.13u
XSA1P amb ckb as vdd sg13_lv_pmos w=0.5u l=0.13u
XSA2N aq as vss vss sg13_lv_nmos w=0.3u l=0.13u
XSA2P aq as vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XSA3P ask1 aq vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XSA4P as ck ask1 vdd sg13_lv_pmos w=0.3u l=0.13u
XSA4N as ckb ask2 vss sg13_lv_nmos w=0.3u l=0.13u
XSA3N ask2 aq vss vss sg13_lv_nmos w=0.3u l=0.13u

* b flip-flop, master
XMB1N b ckb bm vss sg13_lv_nmos w=0.3u l=0.13u
XMB1P b ck bm vdd sg13_lv_pmos w=0.5u l=0.13u
XMB2N bmb bm vss vss sg13_lv_nmos w=0.3u l=0.13u
XMB2P bmb bm vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMB3P bmk1 bmb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMB4P bm ckb bmk1 vdd sg13_lv_pmos w=0.3u l=0.13u
XMB4N bm ck bmk2 vss sg13_lv_nmos w=0.3u l=0.13u
XMB3N bmk2 bmb vss vss sg13_lv_nmos w=0.3u l=0.13u

* b flip-flop, slave
XSB1N bmb ck bs vss sg13_lv_nmos w=0.3u l=0.13u
XSB1P bmb ckb bs vdd sg13_lv_pmos w=0.5u l=0.13u
XSB2N bq bs vss vss sg13_lv_nmos w=0.3u l=0.13u
XSB2P bq bs vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XSB3P bsk1 bq vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XSB4P bs ck bsk1 vdd sg13_lv_pmos w=0.3u l=0.13u
XSB4N bs ckb bsk2 vss sg13_lv_nmos w=0.3u l=0.13u
XSB3N bsk2 bq vss vss sg13_lv_nmos w=0.3u l=0.13u

* b half-period latch, open while ck is low
XLB1N bq ckb bl vss sg13_lv_nmos w=0.3u l=0.13u
XLB1P bq ck bl vdd sg13_lv_pmos w=0.5u l=0.13u
XLB2N blb bl vss vss sg13_lv_nmos w=0.3u l=0.13u
XLB2P blb bl vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XLB3P blk1 blb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XLB4P bl ckb blk1 vdd sg13_lv_pmos w=0.3u l=0.13u
XLB4N bl ck blk2 vss sg13_lv_nmos w=0.3u l=0.13u
XLB3N blk2 blb vss vss sg13_lv_nmos w=0.3u l=0.13u

* Both flip-flops capture on the rising ck edge. The pair taken on one edge leaves as a in the
* ck-low half that follows and then as b in the next ck-high half, so a is the earlier bit.
* aq changes just after the rising edge that deselects it, and bl only while ck is low.

* select a while ck is low
XTA1P tak1 aq vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XTA2P x ck tak1 vdd sg13_lv_pmos w=1.2u l=0.13u
XTA2N x ckb tak2 vss sg13_lv_nmos w=0.6u l=0.13u
XTA1N tak2 aq vss vss sg13_lv_nmos w=0.6u l=0.13u

* select b while ck is high
XTB1P tbk1 bl vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XTB2P x ckb tbk1 vdd sg13_lv_pmos w=1.2u l=0.13u
XTB2N x ck tbk2 vss sg13_lv_nmos w=0.6u l=0.13u
XTB1N tbk2 bl vss vss sg13_lv_nmos w=0.6u l=0.13u

* output
XYN y x vss vss sg13_lv_nmos w=1u l=0.13u $ sized for the tx_driver input (9 fF) and wire
XYP y x vdd vdd sg13_lv_pmos w=2u l=0.13u
C_wire_y y vss 5f $ 30 um of M2 to the next stage

.ends tx_mux2
