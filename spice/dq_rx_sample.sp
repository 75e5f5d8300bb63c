* DQ bit's samplers and retiming latches with the bit's own wires
.subckt dq_rx_sample rxp rxn clke clko clk4 latched_even latched_odd vdd vss
xse rxp rxn clke se seb vdd vss rx_sampler m=1
xso rxp rxn clko so sob vdd vss rx_sampler m=1
xle se clko latched_even vdd vss rx_latch m=1
xlo so clko latched_odd vdd vss rx_latch m=1

* wire loads
* Metal2 at 0.2 fF/um (design notes, Clock and retiming wires). Each clock branch runs from
* its trunk into the bit's 55 um lane to the pins it feeds.
cwrxp rxp vss 15f $ 80 um to both samplers
cwrxn rxn vss 15f $ 80 um to both samplers
cwse se vss 4f $ 20 um to the even latch
cwso so vss 4f $ 20 um to the odd latch
cwle latched_even vss 4f $ 20 um to the even deserialiser
cwlo latched_odd vss 4f $ 20 um to the odd deserialiser
cwclke clke vss 8f $ 40 um, even sampler and both deserialisers' shift clocks
cwclko clko vss 8f $ 40 um, odd sampler and both retiming latches
cwclk4 clk4 vss 8f $ 40 um, both deserialisers' load clocks
.ends dq_rx_sample
