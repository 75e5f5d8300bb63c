* DQ receiver: front end, even and odd samplers, retiming latches and deserialisers
.subckt dq_rx pad vcal cal os5 os4 os3 os2 os1 os0 nbias pbias vddr clke clko clk4
+ qe3 qe2 qe1 qe0 qo3 qo2 qo1 qo0 vdd vss
xafe pad vcal cal os5 os4 os3 os2 os1 os0 nbias pbias vddr rxp rxn vdd vss rx_afe
xretime rxp rxn clke clko clk4 qe3 qe2 qe1 qe0 qo3 qo2 qo1 qo0 vdd vss dq_rx_retime
.ends dq_rx
