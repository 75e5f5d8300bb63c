Crossed corners
===============

Lane at slow-cold
-----------------

The lane was run at ss devices, 1.14 V and -40 C, a corner that the five sign-off corners do not
hold, with

::

   signoff sim signoff/dq_slice.toml lane --corner ss_hot --at temp=-40 --samples 0 -j 1

on the schematic (ss_hot already sets 1.14 V and the worst-case resistors and capacitors).

A copy of the earlier lane bench found no operating point at this corner. With the strobe low at
t = 0, clke is high and the samplers on it sit in evaluate. There the node under the input device
that is off is held only by leakage, which is least at ss and -40 C, and the Newton solve has
nothing to hold it by. The lane deck (``bench/lane.sp``) and the VDDR loop start now give every
node 1 pS to ground (``.options rshunt=1e12``). In a 500 ps evaluate phase that takes under 1 aC
from a node of a few femtofarads.

The shunt's effect was measured at tt, where the lane also starts without it. Both runs used the
same deck, vref through 2 kohm and strobe code 15 (the code the bench chose at tt):

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - With 1 pS a node
     - Without
   * - PRBS7 errors, 127 bits
     - 0
     - 0
   * - Eye width at the sampler input (UI)
     - 0.86318
     - 0.86319
   * - Even and odd sampler from the eye centre (UI)
     - -0.0826, +0.0437
     - -0.0831, +0.0435
   * - Pad eye height (mV)
     - 1198.64
     - 1198.64
   * - Energy (pJ/bit)
     - 3.53554
     - 3.53559
   * - VDDR mean and worst deviation
     - 0.97139 V, 7.04 mV
     - 0.97139 V, 7.04 mV
   * - vref worst deviation (mV)
     - -57.96
     - -57.96

The operating points differ only in states that leakage alone decides. Without the shunt, the
odd sampler of the five bits with the victim's pattern started with its SR latch balanced at
0.59 V on both outputs, where the shunt gave a settled 0 and 1.2 V, and the even sampler's
internal nodes sat 0.27 V from where the shunt put them. No other node moved by more than 10 mV
(62 of 2,114 by more than 1 mV), and both samplers settle at their first clock edge.

At slow-cold the lane gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.14 V, -40 C
   * - PRBS7 errors, 127 bits compared
     - 0
   * - Eye width at the sampler input (UI)
     - 0.911
   * - Strobe delay code chosen
     - 7
   * - Even and odd sampler from the eye centre (UI)
     - +0.001, +0.006
   * - VDDR (V)
     - 1.016
   * - vref worst deviation, through 2 kohm (mV)
     - -51
   * - Lane deck CPU (s)
     - 1,208
   * - Whole bench CPU (s)
     - 1,861

The lane found its operating point and carried the 127 compared bits without error. The figures are from the run above on the schematic, with the rx_afe and rx_vddr of
that run, on a machine shared with other simulations, which raises the CPU figures. The short
runs that choose the strobe code took 294 s (delay line against code) and 322 s (lane probe at
code 0) of the whole bench's CPU.
