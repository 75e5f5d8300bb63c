* 8:1 transmit serialiser tree
.subckt tx_serialiser d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1g ck1gb y vdd vss

* ck500 rises 1.13 ns and ck1g 0.75 ns after a ck250 rising edge (modulo their own periods), so
* every stage samples near the middle of its input bit. A frame taken on a ck250 rising edge
* leaves y in order d0 to d7, one bit a UI, from the ck1g falling edge 5.25 ns later.
* d0 to d7 may change anywhere from 0 to 3.9 ns after a ck250 rising edge.

* 250 MHz stage
X04 d0 d4 ck250 ck250b s04 vdd vss tx_mux2
X26 d2 d6 ck250 ck250b s26 vdd vss tx_mux2
X15 d1 d5 ck250 ck250b s15 vdd vss tx_mux2
X37 d3 d7 ck250 ck250b s37 vdd vss tx_mux2

* 500 MHz stage
X0246 s04 s26 ck500 ck500b s0246 vdd vss tx_mux2
X1357 s15 s37 ck500 ck500b s1357 vdd vss tx_mux2

* 1 GHz stage
XOUT s0246 s1357 ck1g ck1gb y vdd vss tx_mux2

.ends tx_serialiser
