* Strobe divider by 2 and 4 with synchronised reset release
.subckt clk_div in rst div2 div4 vdd vss

* local clock
XPCK1 ckb in vdd vdd sg13_lv_pmos w=1.4u l=0.13u
XNCK1 ckb in vss vss sg13_lv_nmos w=0.6u l=0.13u
XPCK2 ck ckb vdd vdd sg13_lv_pmos w=1.4u l=0.13u
XNCK2 ck ckb vss vss sg13_lv_nmos w=0.6u l=0.13u

* reset synchroniser
* rst sets both flops at once and its release reaches the counter two clock edges
* later, just after a rising edge, so the counter never sees it near its own sampling edge.
XPRB rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNRB rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u
XNTR1D r1m1 ckb vss vss sg13_lv_nmos w=0.3u l=0.13u
XPTR1D r1m1 ck vss vdd sg13_lv_pmos w=0.6u l=0.13u
XPAR1M xR1Mo r1m1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XPBR1M r1m2 rst xR1Mo vdd sg13_lv_pmos w=1.2u l=0.13u
XNAR1M r1m2 r1m1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNBR1M r1m2 rst vss vss sg13_lv_nmos w=0.3u l=0.13u
XPFR1M r1mf r1m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNFR1M r1mf r1m2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XNTR1F r1m1 ck r1mf vss sg13_lv_nmos w=0.15u l=0.13u
XPTR1F r1m1 ckb r1mf vdd sg13_lv_pmos w=0.3u l=0.13u
XNTR1S r1s1 ck r1m2 vss sg13_lv_nmos w=0.3u l=0.13u
XPTR1S r1s1 ckb r1m2 vdd sg13_lv_pmos w=0.6u l=0.13u
XPAR1S sync1 r1s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XPBR1S sync1 rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNAR1S sync1 r1s1 xR1Sa vss sg13_lv_nmos w=0.6u l=0.13u
XNBR1S xR1Sa rstb vss vss sg13_lv_nmos w=0.6u l=0.13u
XPFR1S sync1b sync1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNFR1S sync1b sync1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNTR1G r1s1 ckb sync1b vss sg13_lv_nmos w=0.15u l=0.13u
XPTR1G r1s1 ck sync1b vdd sg13_lv_pmos w=0.3u l=0.13u
XNTR2D r2m1 ckb sync1 vss sg13_lv_nmos w=0.3u l=0.13u
XPTR2D r2m1 ck sync1 vdd sg13_lv_pmos w=0.6u l=0.13u
XPAR2M xR2Mo r2m1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XPBR2M r2m2 rst xR2Mo vdd sg13_lv_pmos w=1.2u l=0.13u
XNAR2M r2m2 r2m1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNBR2M r2m2 rst vss vss sg13_lv_nmos w=0.3u l=0.13u
XPFR2M r2mf r2m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNFR2M r2mf r2m2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XNTR2F r2m1 ck r2mf vss sg13_lv_nmos w=0.15u l=0.13u
XPTR2F r2m1 ckb r2mf vdd sg13_lv_pmos w=0.3u l=0.13u
XNTR2S r2s1 ck r2m2 vss sg13_lv_nmos w=0.3u l=0.13u
XPTR2S r2s1 ckb r2m2 vdd sg13_lv_pmos w=0.6u l=0.13u
XPAR2S clear r2s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XPBR2S clear rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNAR2S clear r2s1 xR2Sa vss sg13_lv_nmos w=0.6u l=0.13u
XNBR2S xR2Sa rstb vss vss sg13_lv_nmos w=0.6u l=0.13u
XPFR2S clearb clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNFR2S clearb clear vss vss sg13_lv_nmos w=0.3u l=0.13u
XNTR2G r2s1 ckb clearb vss sg13_lv_nmos w=0.15u l=0.13u
XPTR2G r2s1 ck clearb vdd sg13_lv_pmos w=0.3u l=0.13u

* divide by 2
XNTD2D d2m1 ckb q2b vss sg13_lv_nmos w=0.3u l=0.13u
XPTD2D d2m1 ck q2b vdd sg13_lv_pmos w=0.6u l=0.13u
XPAD2M d2m2 d2m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XPBD2M d2m2 clearb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNAD2M d2m2 d2m1 xD2Ma vss sg13_lv_nmos w=0.6u l=0.13u
XNBD2M xD2Ma clearb vss vss sg13_lv_nmos w=0.6u l=0.13u
XPFD2M d2mf d2m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNFD2M d2mf d2m2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XNTD2F d2m1 ck d2mf vss sg13_lv_nmos w=0.15u l=0.13u
XPTD2F d2m1 ckb d2mf vdd sg13_lv_pmos w=0.3u l=0.13u
XNTD2S d2s1 ck d2m2 vss sg13_lv_nmos w=0.3u l=0.13u
XPTD2S d2s1 ckb d2m2 vdd sg13_lv_pmos w=0.6u l=0.13u
XPAD2S xD2So d2s1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XPBD2S q2 clear xD2So vdd sg13_lv_pmos w=1.2u l=0.13u
XNAD2S q2 d2s1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNBD2S q2 clear vss vss sg13_lv_nmos w=0.3u l=0.13u
XPFD2S q2b q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNFD2S q2b q2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNTD2G d2s1 ckb q2b vss sg13_lv_nmos w=0.15u l=0.13u
XPTD2G d2s1 ck q2b vdd sg13_lv_pmos w=0.3u l=0.13u

* divide by 4, toggles when q2 is high
XNTX1 xn q2 q4 vss sg13_lv_nmos w=0.3u l=0.13u
XPTX1 xn q2b q4 vdd sg13_lv_pmos w=0.6u l=0.13u
XNTX2 xn q2b q4b vss sg13_lv_nmos w=0.3u l=0.13u
XPTX2 xn q2 q4b vdd sg13_lv_pmos w=0.6u l=0.13u
XPX3 d4 xn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNX3 d4 xn vss vss sg13_lv_nmos w=0.3u l=0.13u
XNTD4D d4m1 ckb d4 vss sg13_lv_nmos w=0.3u l=0.13u
XPTD4D d4m1 ck d4 vdd sg13_lv_pmos w=0.6u l=0.13u
XPAD4M d4m2 d4m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XPBD4M d4m2 clearb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNAD4M d4m2 d4m1 xD4Ma vss sg13_lv_nmos w=0.6u l=0.13u
XNBD4M xD4Ma clearb vss vss sg13_lv_nmos w=0.6u l=0.13u
XPFD4M d4mf d4m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNFD4M d4mf d4m2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XNTD4F d4m1 ck d4mf vss sg13_lv_nmos w=0.15u l=0.13u
XPTD4F d4m1 ckb d4mf vdd sg13_lv_pmos w=0.3u l=0.13u
XNTD4S d4s1 ck d4m2 vss sg13_lv_nmos w=0.3u l=0.13u
XPTD4S d4s1 ckb d4m2 vdd sg13_lv_pmos w=0.6u l=0.13u
XPAD4S xD4So d4s1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XPBD4S q4 clear xD4So vdd sg13_lv_pmos w=1.2u l=0.13u
XNAD4S q4 d4s1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNBD4S q4 clear vss vss sg13_lv_nmos w=0.3u l=0.13u
XPFD4S q4b q4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNFD4S q4b q4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XNTD4G d4s1 ckb q4b vss sg13_lv_nmos w=0.15u l=0.13u
XPTD4G d4s1 ck q4b vdd sg13_lv_pmos w=0.3u l=0.13u

* output buffers
XPO2A div2b q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XNO2A div2b q2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPO2B div2 div2b vdd vdd sg13_lv_pmos w=1.4u l=0.13u
XNO2B div2 div2b vss vss sg13_lv_nmos w=0.6u l=0.13u
XPO4A div4b q4 vdd vdd sg13_lv_pmos w=2.6u l=0.13u
XNO4A div4b q4 vss vss sg13_lv_nmos w=1.2u l=0.13u
XPO4B div4 div4b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=5  $ rx_clk4 load, eight deserialisers and 500 um of wire
XNO4B div4 div4b vss vss sg13_lv_nmos w=5u l=0.13u ng=2

.ends clk_div
