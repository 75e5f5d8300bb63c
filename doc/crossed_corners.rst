Crossed corners
===============

The five locked corners pair the slow process with high temperature and low supply, and the
fast process with low temperature and high supply. The specification's ranges (1.14 to 1.26 V,
-40 to 125 C) also allow the crossings in between. At 1.14 V some circuits are slower at
-40 C than at 125 C (the sampler resolving a small input at mid-rail, the delay line's largest
step), so a slow corner at -40 C can be further out than ss_hot. Before the corners count as
closed, each block's shortest bench runs once at four crossed corners, outside CI. The model and
lane benches also run at tt, 1.26 V and -40 C (tt_cold_high), where the characterisation once
stopped in its receiver part, and at ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - rsil and cap_cmim
     - Same as
   * - ss_cold
     - ss
     - 1.14
     - -40
     - wcs
     - ss_hot at -40 C
   * - ff_hot
     - ff
     - 1.14
     - 125
     - bcs
     - ff_cold at 1.14 V and 125 C
   * - tt_cold_high
     - tt
     - 1.26
     - -40
     - typical
     -
   * - tt_rc_wcs
     - tt
     - 1.20
     - 27
     - wcs
     -
   * - tt_rc_bcs
     - tt
     - 1.20
     - 27
     - bcs
     -

The slow and fast crossings keep the passives of their process side, as ss_hot and ff_cold do.
The two typical corners move only the passives. Of the blocks, only dly_line (its cap_cmim
loads), rx_afe and rx_vddr hold kit passives, so the transmitter and receive chain benches give
the same figures at tt_rc_wcs, tt_rc_bcs and tt.

How to run
----------

The corners and the benches are in ``bench/crossed_corners.toml``, a configuration of the same
cells and benches as ``signoff/dq_slice.toml``. It lives outside ``signoff/`` because CI runs
every configuration there. Its rows are the specification's rows that hold at every corner, the
delay range and step and the lane's eye rows held at every crossing, the model bench's training
rows, and bit-error rows for the two short benches below. One bench runs at every crossed corner, one corner at a time, with

.. code-block:: sh

   make crossed BENCH=dly                      # or tx, rx_chain, rx, lane, model
   make crossed BENCH=tx CROSSED="ss_cold"     # some corners only

which calls ``signoff sim bench/crossed_corners.toml BENCH --corner C --samples 0 -j 1`` for
each corner and leaves the log, the CPU time and the run folder in ``build/crossed/``. The target
runs every corner and fails at the end if any run failed or missed a row. At a locked corner the
same benches run from the sign-off configuration, for example
``signoff sim signoff/dq_slice.toml tx --corner sf_hot --samples 0 -j 1``. The receive chain
bench has one row there at ss_hot moved to -40 C, so for rx_chain give the corner's own
temperature as well (``--corner sf_hot --at temp=125``), or the run stays at -40 C.

Benches
-------

Every figure below is from the schematic. A CPU time is the user and system time of the whole
``signoff sim`` run of one bench at one corner, on one thread of a shared machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
     - What it shows
   * - dly (``bench/dly.py``)
     - dly_line, rx_ckdist, clk_div
     - Delay against code, range and largest step, clock duty cycle and split skew, and, at tt,
       ss_hot and every crossed corner, edge counts and the narrowest clock pulse while the code
       steps under a running strobe
   * - tx (``bench/tx.sp``)
     - tx_mux2 (serialiser tree and DQS mux), tx_driver
     - Output resistance at mid-rail both ways, 20-80 % edge at the near pad (180 fF of pad and
       ESD), DQS duty-cycle error (high time less 500 ps), and bit errors of a 16-bit pattern
       with isolated bits and runs, from 10 ns on
   * - rx_chain (``bench/rx_chain.sp``)
     - rx_sampler, rx_latch, rx_deser4, with rx_ckdist and clk_div making the strobe's clocks
     - Both samplers take a 2 Gb/s pattern of +-10 mV on each input about mid-rail (20 mV
       between the inputs) through 200 ohm, and the bits are compared at the deserialiser
       outputs. It also gives the slowest clock-to-output time of each sampler.
   * - rx (``bench/rx.py``)
     - rx_afe, rx_vddr
     - Thresholds before and after the offset search of eight receivers behind a 2 kohm vref,
       DAC step and range, VLT0 headroom, input pole, and the duty-cycle error of a PRBS7 run

In rx_chain each bit starts 150 ps after a strobe edge at the source. The clock split delay
(224 ps at ff_cold to 418 ps at ss_hot) and the sampler's aperture (33 ps at ff_hot, 45 ps at tt
and 71 ps at ss_cold, from a scratch sweep of a 20 mV step across the clke edge) put every
sample about 100 to 340 ps into its 500 ps bit.

Delay line, clock split and divider
-----------------------------------

``make crossed BENCH=dly``, schematic. The ss_hot and ff_cold columns are the dly bench's
figures in the README, from the sign-off run at the corners of its rows.

.. list-table::
   :header-rows: 1

   * - dly bench
     - ss_cold
     - ff_hot
     - tt_rc_wcs
     - tt_rc_bcs
     - ss_hot
     - ff_cold
     - Limit or target
   * - Range (ps)
     - 2590
     - 1318
     - 1840
     - 1494
     - 2648
     - 1039
     - at least 550 (specification, fast corner); 950 (architecture)
   * - Largest step (ps)
     - 26.1 (code 113)
     - 11.2
     - 16.5
     - 13.2
     - 23.9
     - 9.0
     - at most 35 (specification, slow corner); 25 (architecture)
   * - Smallest step (ps)
     - 14.8
     - 8.5
     - 12.8
     - 10.5
     -
     -
     -
   * - Duty-cycle error, worst (ps)
     - 9.6
     - 11.3
     - 1.3
     - 1.0
     -
     -
     -
   * - clke/clko skew from 180 degrees (ps)
     - 3.3
     - 3.3
     - 1.7
     - 1.7
     -
     -
     - 10 (architecture)
   * - Edges in and out while stepping
     - 94 / 94
     - 92 / 92
     - 92 / 92
     - 92 / 92
     -
     -
     - equal
   * - Narrowest clock pulse while stepping (ps)
     - 475
     - 480
     - 486
     - 488
     -
     -
     -
   * - Narrowest rx_clk4 pulse (ps)
     - 1959
     - 1977
     - 1985
     - 1985
     -
     -
     -
   * - Delay at code 0 (ps)
     - 2127
     - 1418
     - 1556
     - 1551
     -
     -
     -
   * - CPU (s)
     - 811
     - 263
     - 282
     - 289
     -
     -
     - 60 budgeted

Every crossing meets the specification's rows. At ss_cold the largest step is 26.1 ps, over the
architecture's 25 ps (23.9 ps at ss_hot) and under the specification's 35 ps. The step stays as
it is and is listed here. The bench costs 811 CPU seconds at ss_cold, most of it in the code
sweep of 133 strobe periods and in the running steps, against the 60 s that the architecture
budgets for the dly bench.

Transmitter
-----------

``make crossed BENCH=tx`` at the crossed corners and
``signoff sim signoff/dq_slice.toml tx --corner C --samples 0 -j 1`` at the locked ones,
schematic.

.. list-table::
   :header-rows: 1

   * - tx bench
     - ss_cold
     - ff_hot
     - tt_rc_wcs, tt_rc_bcs
     - tt
     - ss_hot
     - ff_cold
     - fs_cold
     - sf_hot
     - Limit or target
   * - Output resistance up / down (ohm)
     - 50.8 / 51.5
     - 34.5 / 40.9
     - 39.6 / 39.6
     - 39.6 / 39.6
     - 56.3 / 58.8
     - 27.0 / 29.2
     - 45.5 / 38.1
     - 34.3 / 45.6
     - 32 to 48 (architecture)
   * - 20-80 % edge, rise / fall (ps)
     - 36.3 / 33.2
     - 31.3 / 27.0
     - 29.6 / 26.2
     - 29.6 / 26.2
     - 41.2 / 37.1
     - 22.2 / 20.1
     - 29.6 / 27.5
     - 30.8 / 27.1
     -
   * - DQS duty-cycle error (ps)
     - +12.9
     - -12.4
     - +10.2
     - +10.2
     - +2.4
     - +1.5
     - +33.9
     - -19.1
     -
   * - Bit errors from 10 ns to 40 ns
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU (s)
     - 99
     - 76
     - 88, 88
     - 96
     - 70
     - 81
     - 84
     - 84
     -

The serialiser carries its bits at every corner. The driver's output resistance is 51 ohm at
ss_cold, outside the architecture's 40 ohm +-20 % as at ss_hot and ff_cold. There is no
impedance calibration, so the case is listed with those corners in the pending list. The DQS
duty-cycle errors at the crossings lie inside those of the locked corners (fs_cold +33.9 ps,
sf_hot -19.1 ps).

Receive chain
-------------

``make crossed BENCH=rx_chain`` at the crossed corners, and ``signoff sim signoff/dq_slice.toml
rx_chain --corner C --at temp=T --samples 0 -j 1`` at the locked ones, schematic, 72 bits
compared in each run.

.. list-table::
   :header-rows: 1

   * - rx_chain bench
     - ss_cold
     - ff_hot
     - tt_rc_wcs, tt_rc_bcs
     - tt
     - ss_hot
     - ff_cold
     - fs_cold
     - sf_hot
   * - Bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Slowest sampler clock to output, 20 mV (ps)
     - 424
     - 234
     - 253
     - 253
     - 383
     - 174
     - 279
     - 244
   * - Strobe to clke (ps)
     - 402
     - 281
     - 303
     - 303
     - 418
     - 224
     - 333
     - 289
   * - CPU (s)
     - 154
     - 117
     - 118, 118
     - 135
     - 107
     - 150
     - 130
     - 111

This bench failed at ss_cold on the first blocks. With the sampler, latch and deserialiser as
they were, the same deck gave 18 bit errors of 72 at ss_cold, with the samplers taking 567 ps
from the clock to their outputs. The odd bit reached its retiming latch after clko had fallen,
so the odd bits came out one strobe period late. A faster sampler alone (423 ps) left 9 errors,
since the odd bit then reached the retiming latch less than 100 ps before clko fell, too late to
flip it, and once the latch closed later it missed the setup of the deserialiser's first
flip-flop. The design notes give the causes and the three fixes (the sampler's input pair and
output latch, a delayed clock inside the retiming latch, two more inverters before the shift
clock). After them every corner above passes. Scratch runs of the same deck at the five locked
corners, ss_cold and ff_hot gave at least 233 ps of setup for the odd bit at the shift edge (at
ss_cold) and at least 419 ps of hold. The case is kept as the row ``rx_chain_bits_ss_cold`` in
the sign-off configuration, at ss_hot moved to -40 C, which is met (0 errors, 187 CPU seconds).

The fixes change blocks that the lane runs. The lane bench at ss_hot with them
(``signoff sim signoff/dq_slice.toml lane --corner ss_hot --samples 0 -j 1``, schematic) gave
0 errors in 127 bits at code 3, an eye width of 0.859 UI at the sampler input, 1140 mV of eye
height at the pad and 3.12 pJ/bit, where the README has 0.86 UI, 1140 mV and 3.10 pJ/bit. The
lane bench counted 1,901 CPU seconds (2,528 s for the whole run) against 1,099 s in the README.
A 22 ns probe deck of the same lane, run back to back on the shared machine, took 401 s with
the new blocks and 437 s with the old ones, so the rise comes from the machine's load and every
CPU time in this document reads high for the same reason. The lane has not been run with the
fixes at the other locked corners or at the crossed ones.

Receiver
--------

``make crossed BENCH=rx`` on 20 December 2026, schematic, with the 40u/0.6u DAC mirror and the
12u/24u calibration switch in rx_afe. The fs_cold column is the nominal run of
``make rx-mismatch CORNER=fs_cold`` on the same receiver, for comparison.

.. list-table::
   :header-rows: 1

   * - rx bench
     - ss_cold
     - ff_hot
     - tt_rc_wcs
     - tt_rc_bcs
     - fs_cold
     - Limit or target
   * - Threshold from vref before trim, worst of nine (mV)
     - 1
     - 5
     - 3
     - 3
     - 1
     - at most 40
   * - Threshold from vref after trim, worst of eight (mV)
     - 0.5
     - 3.5
     - 2.5
     - 2.5
     - 0.5
     - at most 15
   * - DAC step (mV)
     - 2.00
     - 2.36
     - 2.23
     - 2.21
     - 2.08
     - 2 to 3
   * - DAC range each way (mV)
     - 60.5
     - 70.5
     - 67.5
     - 66.5
     - 63.5
     - at least 55
   * - VLT0 headroom over 0.6 V (mV)
     - 57
     - 165
     - 143
     - 143
     - 47
     - at least 30 at fs_cold
   * - R_os time constant (ps)
     - 10.3
     - 23.3
     - 19.7
     - 15.0
     - 13.9
     - under 50 at ss_hot
   * - VDDR in calibration (V)
     - 1.026
     - 0.893
     - 0.972
     - 0.972
     - 1.044
     -
   * - Duty-cycle error, pad to rxp-rxn (ps)
     - +6.5
     - +4.9
     - +0.1
     - -1.0
     - +0.1
     - at most 25
   * - vref moved during the search, through 2 kohm (mV)
     - 5.9
     - 33.5
     - 22.1
     - 22.6
     - 3.4
     -
   * - CPU (s)
     - 66
     - 49
     - 62
     - 57
     -
     -

The receiver meets both threshold rows and the duty-cycle row at every crossing. ss_cold has the least DAC step and the
highest calibration switch resistance (2.4 kohm at mid-rail in a scratch deck), but its DAC residue is small there (0.5 uA at
16 LSB), so the trim is unaffected. At ff_hot vref rises by 33.5 mV on the first magnitude step,
where the VLT0 headroom is 165 mV. No case needed a row of its own.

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

Model and lane at tt_cold_high and ff_hot
-----------------------------------------

At tt, 1.26 V and -40 C the characterisation once stopped in its receiver part, because the eight
calibrating receivers flipped late in calibration and kicked VDDR inside the settling check's
tail (design notes, Receiver settling after the calibrating receivers' flip). The model and lane
benches ran at that corner and at ff_hot with

.. code-block:: sh

   make crossed BENCH=model CROSSED="tt_cold_high ff_hot"
   make crossed BENCH=lane CROSSED="tt_cold_high"
   make crossed BENCH=lane CROSSED="ff_hot"

at commit b2350f1, on the schematic, the three in parallel. Both benches met every row of the
configuration at both corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_cold_high
     - ff_hot
   * - Calibrating receivers' flip (ns after the start)
     - 371
     - 252
   * - VDDR in calibration (V)
     - 1.0053
     - 0.8899
   * - VDDR settling (ns)
     - 389
     - 313
   * - Word clocks to train, worst skew case
     - 2,485
     - 2,473
   * - Bits trained
     - 8
     - 8
   * - Byte skew sweep, largest distance from the common-eye centre (UI)
     - 0.014
     - 0.020
   * - Strobe code, offset codes (victim, neighbours, other bits)
     - 34, 0, 0, 0
     - 34, 2, 2, 2
   * - PRBS7 errors, 127 bits compared
     - 0
     - 0
   * - Eye width at the sampler input (UI)
     - 0.931
     - 0.939
   * - Even and odd sampler from the eye centre (UI)
     - -0.022, -0.019
     - +0.020, -0.017
   * - Pad eye height (mV)
     - 1,260
     - 1,138
   * - Energy (pJ/bit)
     - 4.00
     - 3.42
   * - VDDR in the lane (V)
     - 0.998
     - 0.882
   * - Model eye width against the lane's (%)
     - 5.1
     - 1.0
   * - Model bench CPU (s)
     - 208
     - 135
   * - Lane bench CPU (s)
     - 1,054
     - 798

At tt_cold_high VDDR moved by 3.45 mV within the last 0.15 us of calibration after the flip, which
the former check took as still moving. The checked tail now starts 50 ns after the flip. At ff_hot
the flip comes early enough to leave the former tail alone (0.66 mV). The CPU figures are the
benches' own (``model_cpu_s``, ``lane_cpu_s``) on the 8-core machine that other simulations
shared, so they read up to 1.6 times high.


Since then the crossed configuration simulates rx_afe and rx_vddr from their reduced extraction,
as the sign-off configuration does, and the lane deck runs at trtol 10 and a 10 ps maximum step
(lane time-step convergence document). The same four runs were made again at commit ab3f8f8 with
``signoff sim bench/crossed_corners.toml BENCH --corner C --samples 0 -j 1``, the four in
parallel on a machine that one other lane run shared. Every row of the configuration was met.

.. list-table::
   :header-rows: 1

   * - Figure, extracted receiver
     - tt_cold_high
     - ff_hot
   * - VDDR settling (ns)
     - 397
     - 321
   * - Word clocks to train, worst skew case
     - 2,485
     - 2,473
   * - Bits trained
     - 8
     - 8
   * - Byte skew sweep, largest distance from the common-eye centre (UI)
     - 0.021
     - 0.021
   * - Strobe code, offset codes (victim, neighbours, other bits)
     - 34, 0, 0, 32
     - 34, 2, 2, 2
   * - PRBS7 errors, 127 bits compared, found and designed lag
     - 0, 127, -6 and -6
     - 0, 127, -6 and -6
   * - Receiver output crossings against transitions sent
     - 63 of 63
     - 63 of 63
   * - Eye width at the sampler input (UI)
     - 0.923
     - 0.940
   * - Even and odd sampler from the eye centre (UI)
     - -0.034, -0.027
     - +0.003, -0.032
   * - Pad eye height (mV)
     - 1,260
     - 1,138
   * - Energy (pJ/bit)
     - 3.99
     - 3.41
   * - VDDR in the lane (V)
     - 0.998
     - 0.882
   * - Model eye width against the lane's (%)
     - 4.9
     - 0.7
   * - Model bench CPU, characterisation included (s)
     - 125
     - 123
   * - Lane bench CPU, characterisation 104 s included (s)
     - 1,006
     - 898
