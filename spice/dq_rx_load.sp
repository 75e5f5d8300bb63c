* Another DQ bit of the byte as a load on VDDR, vcal and the strobe's clocks
.subckt dq_rx_load pad vcal cal os5 os4 os3 os2 os1 os0 nbias pbias vddr clke clko clk4 vdd vss
xafe pad vcal cal os5 os4 os3 os2 os1 os0 nbias pbias vddr rxp rxn vdd vss rx_afe m=1
xbit rxp rxn clke clko clk4 vdd vss dq_rx_clock_load m=1
.ends dq_rx_load
