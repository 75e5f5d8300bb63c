* DQ receiver: front end, even and odd samplers, retiming latches and deserialisers
.subckt dq_rx pad vcal cal os5 os4 os3 os2 os1 os0 nbias pbias vddr clke clko clk4
+ qe3 qe2 qe1 qe0 qo3 qo2 qo1 qo0 vdd vss
xafe pad vcal cal os5 os4 os3 os2 os1 os0 nbias pbias vddr rxp rxn vdd vss rx_afe
xse rxp rxn clke se seb vdd vss rx_sampler
xso rxp rxn clko so sob vdd vss rx_sampler
xle se clko latched_even vdd vss rx_latch
xlo so clko latched_odd vdd vss rx_latch
xde latched_even clke clk4 qe3 qe2 qe1 qe0 vdd vss rx_deser4
xdo latched_odd clke clk4 qo3 qo2 qo1 qo0 vdd vss rx_deser4

* wire loads
cwrxp rxp vss 15f $ 80 um of Metal2 to both samplers
cwrxn rxn vss 15f $ 80 um of Metal2 to both samplers
cwse se vss 4f $ 20 um
cwso so vss 4f $ 20 um
.ends dq_rx
