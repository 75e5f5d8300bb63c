Link budget
===========

The budget of one DQ bit is computed by ``model/budget.py`` from the corner's model parameters,
which the characterisation measures on the transistors (rx_afe and rx_vddr extracted, every other
block from its schematic). It closes the eye width and height that the channel, the neighbours
and the receiver leave at the sampler input, and then the timing budget of the strobe against
that eye. Every figure below comes from the lane bench of the CI run of commit 90eaf50 on a clean
clone (21 December 2026), where the bench writes ``model_params.txt`` at each corner and runs the
budget with the victim's trimmed threshold at the offset code that the logic chose. The lane bench
prints the budget's eye width and height (``budget_eye_width_ui``, ``budget_eye_height_mv``); the
other terms were computed by ``model/budget.py`` from the same parameter files.

Assumptions
-----------

- Random jitter of 1.5 ps rms on the edge at the sampler input and 1 mV rms of noise at the
  receiver input. Neither is measured: ngspice's devices make no noise in transient, and the
  lane proves no error rate. Both are stated in the parameter file beside the figures they
  shape.
- Every rate is an estimate at a bit error ratio of 1e-12 (7.03 sigma each side) from those two
  assumptions. The transistor lane compares 127 bits a corner and gives no rate.
- Inter-symbol interference from every bit history that the line's step response spans, both
  neighbours switching in the worst pattern, the receiver's duty-cycle error from its rise and
  fall delays at the pad's slew, the trimmed threshold error, and the VDDR droop of the other
  eight first stages switching together.

Eye width and height
--------------------

========================================  ======  ======  =======  =======  ======
Term                                      tt      ss_hot  ff_cold  fs_cold  sf_hot
========================================  ======  ======  =======  =======  ======
Loss, inter-symbol interference (ps)      5.4     9.9     2.2      18.6     14.4
Crosstalk, both neighbours (ps)           13.0    15.8    11.1     12.7     12.9
Receiver duty-cycle error (ps)            9.8     19.0    6.2      8.5      13.5
Trimmed threshold error (ps)              0.02    0.40    0.01     0.26     0.12
VDDR droop of eight stages (ps)           0.39    0.49    0.32     0.44     0.38
Eye width, budget (UI)                    0.943   0.909   0.960    0.919    0.917
Eye width, model copy of the lane (UI)    0.977   0.951   0.960    0.935    0.951
Eye width, transistors (UI)               0.928   0.918   0.934    0.893    0.947
Random jitter at 1e-12, both sides (ps)   21.1    21.1    21.1     21.1     21.1
Width margin each side, budget (UI)       0.450   0.433   0.459    0.438    0.438
Swing at the receive pad (mV)             1200    1140    1260     1140     1260
Crosstalk (mV)                            11.5    12.0    7.7      10.8     13.6
Eye height, budget (mV)                   1188    1128    1252     1128     1246
Eye centre from vref (mV)                 0.1     30.0    30.0     29.9     30.0
Noise at 1e-12 (mV)                       7.0     7.0     7.0      7.0      7.0
Height margin each side (mV)              581     521     582      519      580
========================================  ======  ======  =======  =======  ======

The budget's eye width lies within 0.03 UI of the transistors' at every corner. The model copy
of the lane, which runs the same parameters through the logic, reads wider by up to 0.049 UI
(``model_error_pct`` 0.5 to 5.2 %). The height is set by the driver's full swing on a short
interposer line, so the eye is limited in time, not in voltage.

Timing budget
-------------

The strobe is trained to the centre of the lowest closed common eye, so what is left each side is
the eye's half width less the sampler's distance from the centre. The table takes the
transistors' eye and the transistors' sampling instants from the lane bench.

============================================  ======  ======  =======  =======  ======
Line                                          tt      ss_hot  ff_cold  fs_cold  sf_hot
============================================  ======  ======  =======  =======  ======
Eye width at the sampler input (UI)           0.928   0.918   0.934    0.893    0.947
Strobe code chosen by the logic               55      27      79       37       24
Even sampler from the eye centre (UI)         -0.002  -0.005  +0.008   -0.044   +0.046
Odd sampler from the eye centre (UI)          0.000   -0.039  +0.011   +0.005   -0.042
Random jitter at 1e-12, each side (UI)        0.021   0.021   0.021    0.021    0.021
Left at the near edge after training (UI)     0.441   0.399   0.435    0.381    0.406
============================================  ======  ======  =======  =======  ======

The last line is the eye's half width less the worse sampler's distance from the centre and half
the random jitter's 21 ps.

Drift line
----------

The strobe path holds the DQS receiver, the delay line and the clock split, a delay that the data
path lacks, so a supply or temperature change after training moves both samplers against the
eye. ``make drift`` measured it on the transistor lane (schematic) at the highest delay code that
training can choose, at ss and sf and 125 C, trained at one end of the supply range and run at
the other (``doc/strobe_drift.rst``): 4.62 ps/mV at ss and 3.61 ps/mV at sf, the steeper of the
two directions. The dly bench gives the delay line and clock split 0.56 ps/C at 1.14 V and
1.27 ps/C at 1.26 V at ss (an estimate for temperature, since the lane was not run at another
temperature).

The architecture's timing table holds terms that the lane does not show: the sampler's aperture
(40 ps), strobe quantisation with supply jitter (50 ps) and per-bit skew after training (100 ps),
95 ps a side. What the lane leaves after them is the drift allowed between trainings.

===============================================  ======  ======
Line                                             ss_hot  sf_hot
===============================================  ======  ======
Left at the near edge after training (ps)        199.3   203.2
Other terms of the architecture, each side (ps)  95.0    95.0
Left for drift (ps)                              104.3   108.2
Drift at the highest code (ps/mV)                4.62    3.61
Supply change allowed between trainings (mV)     22.6    30.0
Temperature change allowed alone, at 1.27 ps/C   82 C    -
===============================================  ======  ======

The drift slopes come from the drift runs, made before the model's strobe characterisation took
the byte's real clock pins, when training chose codes 3 to 4 lower, and the margins from this
run, so the allowed change is an estimate. In CI's run of commit 957e95f, with the samplers then
up to 0.143 UI early at ss_hot and 0.123 UI at sf_hot, the same lines gave 11.4 mV and 19.3 mV.
At tt, ff_cold and fs_cold no drift run was made; their margins after training are 0.441, 0.435
and 0.381 UI, against 0.399 UI at ss_hot. The slice therefore takes about 20 mV of supply change,
or about 80 C, between trainings at the slow corner, against the specification's supply range of
120 mV, so the byte must be retrained (CTRL start) after every supply or temperature step beyond
that. A shorter fixed part of the strobe path is the lever that would widen it.
