* DQ bit after the front end: samplers, retiming latches and deserialisers
.subckt dq_rx_retime rxp rxn clke clko clk4 qe3 qe2 qe1 qe0 qo3 qo2 qo1 qo0 vdd vss
xsample rxp rxn clke clko clk4 latched_even latched_odd vdd vss dq_rx_sample m=1
xde latched_even clke clk4 qe3 qe2 qe1 qe0 vdd vss rx_deser4 m=1
xdo latched_odd clke clk4 qo3 qo2 qo1 qo0 vdd vss rx_deser4 m=1

* wire loads, 110 um of Metal2 to the byte logic and a flip-flop input each
cwqe3 qe3 vss 25f
cwqe2 qe2 vss 25f
cwqe1 qe1 vss 25f
cwqe0 qe0 vss 25f
cwqo3 qo3 vss 25f
cwqo2 qo2 vss 25f
cwqo1 qo1 vss 25f
cwqo0 qo0 vss 25f
.ends dq_rx_retime
