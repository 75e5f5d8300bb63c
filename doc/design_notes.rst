Design notes
============

Each note is a failure met while designing, with its cause and the fix. The figures in a note come
from the block's own scratch decks on the schematic, at the corner the note names, unless the note
names a bench of the project.

Lane operating point
--------------------

The whole lane (about 3,000 transistors, two channels, the VDDR loop) found no operating point:
gmin and source stepping both failed, and a solve with raised iteration limits ran for minutes
without an answer. The lane bench now solves the VDDR loop alone with its nine first stages and
hands that solution to the lane as node sets (``.nodeset``), after which dynamic gmin stepping
finds the lane's operating point in about 20 s. A start from zero with the loop's nodes forced
(``uic`` with ``.ic``) was tried first. It converged, but the error amplifier and the pass gate
started away from the loop's own state, the pass gate swung to 1.13 V and VDDR took more than
60 ns to return, which is longer than the whole preamble.

Lane run time
-------------

A first lane with every bit of the byte complete (8 receive chains with their deserialisers,
5,250 transistors) cost 0.15 s of CPU a time point, about 40 s for each nanosecond simulated.
The seven bits other than the victim exist only as loads, on VDDR and on the strobe's clocks.
Their deserialisers were replaced by the deserialiser's clock input buffers, which is all that the
clock nets see of them, and the lane fell to about 3,000 transistors.

That lane still cost 2,470 CPU seconds at tt for its 100 ns deck (lane bench, schematic, on a
machine shared with other simulations). ngspice's own accounting (``rusage all``) shows where it
goes. In a 14 ns run of today's deck at tt, 84 % of the analysis time is spent evaluating the PSP
devices, at about 3.8 Newton iterations for each of some 98 time points a nanosecond, and the
matrix factor and solve take the rest. So the time follows the device count and the span simulated.
Short runs at tt with a larger maximum step (100 ps in place of 20 ps), KLU or Gear integration
saved nothing worth having, though those runs had the strobe path unpowered (see "A node named
after a parameter" below). Looser tolerances did save time in whole lane runs at tt, but they moved
the sampling instants through the long strobe path: reltol 3e-3 saved 32 % and moved both instants
by 0.013 UI, trtol 14 saved 26 % and moved them by 0.006 to 0.008 UI. Neither was taken.

Two changes took the deck to 1,380 CPU seconds at tt on the same machine, with the eye width,
sampling offsets, pad eye height and energy within 0.001 UI, 0.1 mV and 0.01 % of the longer run
(both with vref through 50 ohm, code 15):

- The five bits that carry the victim's pattern are identical, so one instance with ``m=5``
  stands for all five (2,840 transistors down to 2,070). ngspice passes the multiplier on to a
  nested subcircuit only where the instance inside also says ``m=1``, and fails with
  "Mismatch: 0 formal but 1 actual params" otherwise.
- The deck ends once the last 127 bits are read from the deserialiser words, about 80 ns at tt
  in place of 100 ns. In the longer run the eye, the sampling instants and VDDR came out the same
  within 0.002 UI and 1 mV whether the 127-bit window started at the first bit or 40 bits later,
  so only a few bits run ahead of the compared ones.

The lane bench's ``lane_cpu_s`` is now the whole bench: the characterisation, the training on
the model, the driver and VDDR loop runs and the deck (``deck_cpu_s``). When the runs below were
made, the model and lane benches at one corner shared the characterisation through a cache, which
has since been removed (see "Benches sharing one characterisation"). With the lane on the default solver, the lane bench took these CPU seconds (schematic,
``signoff sim signoff/dq_slice.toml lane --corner C --samples 0 -j 1``, runs lane-C, with up to
three other lane runs and other simulations on the machine):

.. list-table::
   :header-rows: 1

   * - Part, CPU seconds
     - tt
     - ss_hot
     - ff_cold
     - fs_cold
     - sf_hot
   * - Characterisation (``char_cpu_s``)
     - 287
     - 283
     - 319
     - 318
     - 310
   * - Training, driver and VDDR loop start
     - 41
     - 41
     - 48
     - 42
     - 41
   * - Deck (``deck_cpu_s``)
     - 1,220
     - 901
     - 1,536
     - 1,221
     - 1,148
   * - Whole bench (``lane_cpu_s``)
     - 1,548
     - 1,226
     - 1,904
     - 1,581
     - 1,499

The deck alone is past the 600 s that the architecture gives the whole bench, so no tolerance
setting can close the gap while the figures hold. Two more settings were tried on the lane decks
of the runs above, rerun alone with ngspice in a scratch folder and measured by the lane bench's
own code. Each is held to the run it was copied from, which must keep the eye width and both
sampling instants within 0.005 UI.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - Deck CPU before and after (s)
     - Eye width change (UI)
     - Sampling instant change, even and odd (UI)
   * - KLU in place of the default solver
     - tt
     - 1,220 and 1,113
     - -0.0005
     - -0.0002 and -0.0003
   * - trtol 10 in place of 7
     - tt
     - 1,220 and 997
     - +0.0004
     - +0.0026 and +0.0029
   * - trtol 10 in place of 7
     - ff_cold
     - 1,536 and 1,298
     - -0.0012
     - +0.0040 and +0.0044

KLU saved 9 %, which is within the spread of CPU figures on this shared machine, and it finds no
operating point at ff_cold (see "Lane operating point with KLU" below), so it was not taken. trtol
10 saved 15 to 18 % and held the figures at both corners, with 0.0044 UI used of the 0.005 UI at
ff_cold. The deck now runs at trtol 10. With it, and with the receiver's wider calibration switch,
the lane gave 0 errors at ss_hot, fs_cold and sf_hot with decks of 762 to 955 CPU seconds
(``signoff sim`` of the lane bench on the schematic, shared machine). The bench still runs past
its 600 s.


Lane operating point at slow-cold
---------------------------------

At ss and -40 C the lane found no operating point. With the strobe low at t = 0, clke is high
and the samplers on it sit in evaluate, where the node under the input device that is off is
held only by leakage, which is smallest at ss and -40 C. Every node of the lane now has 1 pS to
ground (``.options rshunt=1e12``). In an evaluate phase of 500 ps that draws under 1 aC from a
node of a few femtofarads, and the lane at tt gives the same figures with and without it (see
the crossed corners document, section "Lane at slow-cold").

Lane operating point with KLU
-----------------------------

With ``.options klu`` in the lane deck, ngspice's dynamic and true gmin stepping and source
stepping all failed at ff_cold (strobe code 76, offset codes 32), reporting a singular matrix at
the internal node of an offset resistor, and the lane bench stopped before its transient. The
same deck on the default solver found the operating point by dynamic gmin stepping in 50 CPU
seconds. The deck is back on the default solver at every corner.

A node named after a parameter
------------------------------

In one form of the lane deck the strobe clocks never toggled. ngspice 45 had read the ``vdd``
node on the delay line's instance inside ``dqs_rx`` as the corner header's ``.param vdd`` and
made it a floating internal node ``{vdd}``, so the delay line ran unpowered. Whether it happened
depended on lines elsewhere in the deck (the PWL sources), not on that instance. The lane bench
now writes the corner's header without its ``vdd`` parameter and gives the supply as
``vsupply``, and it fails a run whose operating point lists a node name with a brace.

Driver delay through the break-before-make interlock
----------------------------------------------------

The first tx_driver took 530 ps from d to the pad at tt, because its break-before-make interlock
ran through the whole pre-driver taper on each side and every edge waited for both chains. The
interlock now sits in the last stage only: each output gate is turned off by one wide device and
turned on through a two-device stack that waits for a sense inverter on the other gate. The delay
fell to about 370 ps.

Driver duty-cycle error
-----------------------

The second tx_driver showed 62 ps of duty-cycle error at tt, from a slow PMOS-stack turn-on of
the NMOS gate and a slow turn-off of the pull-up gate. Widening both paths to 20 um left 6 to
9 ps at tt. The skewed corners still show 31 ps (fs_cold) and 20 ps (sf_hot), from the N/P
imbalance of the pre-driver.

Driver input capacitance
------------------------

The driver's d input measured 12.6 fF, mostly Miller capacitance of the first NAND and NOR,
which loads the last serialiser stage. Shrinking that stage brought it to 8.6 fF for about
35 ps of delay.

Driver impedance over the corners
---------------------------------

The first driver had only its output devices (39 um NMOS, 90 um PMOS) at the pad. They gave
39.6 ohm both ways at tt with the pad forced to mid-rail, but 56.3 ohm up and 58.8 ohm down at
ss_hot, 27.0 and 29.2 ohm at ff_cold and 50.8 and 51.5 ohm at ss_cold (tx bench, schematic),
against the architecture's 40 ohm +-20 %. With the specification's devices (sg13_lv devices,
and rsil where a passive is needed) no driver without an impedance calibration holds the window,
and the calibration needs a pin and a port that the byte does not have. The driver therefore
stays as it is, and the item stays on the pending list as out of reach.

The spread comes from the devices themselves. The table gives each element's resistance at a
corner over its value at tt, from one operating-point deck with a single 3 um finger of each
device and ten squares of each resistor (0.1 V across). Mid-rail means the drain at VDD/2 with
the gate at the rail, and linear means 50 mV across.

==========  ========  ========  ========  ========  ====  ====
Corner      NMOS      PMOS      NMOS      PMOS      rsil  rppd
            mid-rail  mid-rail  linear    linear
==========  ========  ========  ========  ========  ====  ====
tt          1.00      1.00      1.00      1.00      1.00  1.00
ss_hot      1.49      1.42      1.39      1.36      1.39  1.08
ff_cold     0.74      0.68      0.83      0.70      0.75  0.93
fs_cold     0.96      1.15      0.98      1.07      0.79  1.01
sf_hot      1.15      0.87      1.16      0.92      1.31  1.00
ss_cold     1.30      1.28      1.07      1.16      0.84  1.08
==========  ========  ========  ========  ========  ====  ====

From ff_cold to ss_hot a device at mid-rail moves by a factor of 2.0 (NMOS) or 2.1 (PMOS). For
the NMOS the process alone gives 1.45 (ss over ff at 27 C and 1.2 V), the supply 1.19 (1.14 V
over 1.26 V) and the temperature 1.17 (125 C over -40 C). The window of 32 to 48 ohm allows a
factor of 1.5, and a change of sizing scales every corner alike, so no sizing of the devices alone
can hold it. The best such sizing centres the spread and still misses by about 37 % each way.
rsil does not help either. Its sheet resistance (6.02 to 7.98 ohm/sq over the process, tc1
3,100 ppm/K) goes from 4.8 ohm/sq at ff_cold to 10.4 ohm/sq at ss_hot, a factor of 2.2 in the
same direction as the devices. rppd (234 to 286 ohm/sq, tc1 170 ppm/K) moves by only -7 to +8 %,
and a device deep in its linear region moves less than at mid-rail, so a stage in which rppd
carries most of the 40 ohm can stay inside the window. The specification names only rsil and
cap_cmim as the slice's passives, so rppd was simulated to see what it would take, not taken.

Four designs were simulated at the five corners and at ss_cold (ss, 1.14 V, -40 C). The first
three designs' figures come from operating-point runs of copies of the driver with the pad forced to
VDD/2 as in the tx bench (schematic), and the fourth from the tx bench on a copy of the product
with that driver (``signoff sim signoff/dq_slice.toml tx --corner C --samples 0 -j 1``, and
bench/crossed_corners.toml for ss_cold, at commit c05df76 of the trial). The first three are the
three attempts within the specification's devices. The best of them without calibration, the
widened devices, misses by 35 % below and 37 % above 40 ohm.

.. list-table::
   :header-rows: 1

   * - Design, up/down (ohm)
     - tt
     - ss_hot
     - ff_cold
     - fs_cold
     - sf_hot
     - ss_cold
     - Worst from 40 ohm
   * - Devices alone, widened to 14 NMOS and 31 PMOS fingers to centre the spread
     - 38.3/36.7
     - 54.5/54.6
     - 26.1/27.1
     - 44.0/35.4
     - 33.2/42.3
     - 49.1/47.8
     - -35 %, +37 %
   * - rsil in series (20 um by 80.8 um) with 26 NMOS and 60 PMOS fingers
     - 41.5/38.5
     - 60.0/56.3
     - 28.5/27.9
     - 37.5/32.8
     - 48.7/48.6
     - 41.9/38.0
     - -30 %, +50 %
   * - Fingers selected by a code, the nearest code at each corner
     - 39.6/39.6
     - 40.2/40.2
     - 40.5/38.0
     - 40.1/41.3
     - 39.6/39.5
     - 38.1/39.4
     - -5 %, +3 %
   * - rppd in series (40 um by 4.26 um) with 30 NMOS and 75 PMOS fingers (not taken, rppd)
     - 39.3/37.7
     - 46.6/44.9
     - 33.3/33.2
     - 40.1/37.3
     - 38.8/39.6
     - 43.8/41.3
     - -17 %, +17 %

The rsil design was also run with 1.5, 3 and 4 times the first driver's fingers, with the
resistor's length set for 40 ohm at tt each time. Its highest figure stayed 2.15 to 2.17 times
its lowest, as the resistor's own spread predicts.

The coded design selects 3 um fingers separately for the pull-down and the pull-up, as an
impedance calibration would. The nearest codes are 13, 19, 10, 12, 15 and 17 NMOS fingers and
30, 42, 20, 34, 26 and 40 PMOS fingers at tt, ss_hot, ff_cold, fs_cold, sf_hot and ss_cold. A
calibrated driver would therefore need about 20 NMOS and 44 PMOS fingers in legs that resolve
one finger (a step under 10 % at ff_cold), and a reference that is itself within a few percent
at every corner. An on-chip rsil reference moves as much as the devices, so the reference would
be an external precision resistor, with a pin, a comparator and a code port on tx_driver that
the byte's architecture does not have. The rppd design would need none of these, but rppd is
not among the specification's passives.

The rest of this section records the rppd trial. In it the devices carry about a quarter of the stage's resistance at tt (8.3 ohm
NMOS, 9.9 ohm PMOS, resistor 29.4 ohm), and the resistor's length puts the lowest and highest
figures equally far from 40 ohm. With 26 NMOS and 65 PMOS fingers the worst figure was 18.2 %
from 40 ohm and with 39 and 95 fingers 15.5 %, so 30 and 75 fingers keep about 3 % of margin for
a little more than twice the first driver's gate load. The gate stages were scaled by 2.4, the
inverters and sense inverters before them by 1.55 and the first NAND and NOR by 1.5. With the
inverters also at 2.4 and the NAND and NOR as they were, 36 ps of DQS duty-cycle error was left
at tt. The d input rises from 8.6 fF to
12.9 fF (charge over one rising edge at tt, scratch deck). The kit's own I/O cells also place
rppd at the pad. The resistor carries up to 15 mA with the pad at mid-rail, 0.37 mA per um of
width, and the kit's current-density limit for rppd has not been checked.

.. list-table::
   :header-rows: 1

   * - tx bench, first driver, then rppd driver
     - tt
     - ss_hot
     - ff_cold
     - fs_cold
     - sf_hot
     - ss_cold
   * - 20-80 % edge at the near pad (ps)
     - 27.9, 24.3
     - 39.2, 34.3
     - 21.2, 19.2
     - 28.5, 25.8
     - 29.0, 25.4
     - 34.8, 30.4
   * - DQS duty-cycle error (ps)
     - 10.2, 8.6
     - 2.4, 3.4
     - 1.5, 0.4
     - 33.9, 24.7
     - -19.1, -13.4
     - 12.9, 10.2

The DQ and DQS transmitters together draw 1.96 pJ per DQ bit at tt against 1.03 pJ before
(1.73 against 0.91 at ss_hot and 2.24 against 1.17 at ff_cold, a copy of the tx bench without
the resistance measurement, schematic). The lane bench at tt and ss_hot
(``signoff sim signoff/dq_slice.toml lane --corner C --samples 0 -j 1``, extracted receiver,
the rest schematic) still decodes all 127 bits at the same strobe codes (51 and 24) as with the
first driver. The first driver's figures come from the same bench on commit d49e715, and equal
those of CI's signoff run of commit 957e95f.

==========================================  ==============  ==============
Lane bench, first driver, then rppd driver  tt              ss_hot
==========================================  ==============  ==============
Eye width at the sampler input (UI)         0.927, 0.948    0.918, 0.898
Eye width at the receive pad (UI)           0.953, 0.964    0.946, 0.936
Eye height at the receive pad (mV)          1198, 1198      1139, 1139
Receiver duty-cycle error (ps)              -7.3, -3.1      -7.3, -1.2
Neighbour's coupling peak (mV)              47.0, 60.5      34.0, 51.1
Energy, whole slice (pJ/bit)                3.65, 4.54      3.18, 3.94
Driver output resistance (ohm)              39.6, 38.5      57.5, 45.8
Driver edge, 20 to 80 % (ps)                28.0, 24.7      39.7, 34.5
==========================================  ==============  ==============

The eye at the sampler input widened by 0.021 UI at tt and narrowed by 0.019 UI at ss_hot. The
faster and stiffer neighbours put more crosstalk on the victim (a coupling peak 17 mV higher at
ss_hot), which is the likely cause of the narrower eye there, although no run has separated it. The slice's
energy rises by 0.8 to 0.9 pJ/bit and stays under the specification's 12 pJ/bit.

Delay line losing pulses at the top code
----------------------------------------

The first dly_line carried eight PMOS-capacitor loads a stage with the switch on the node side.
At code 127 it lost every pulse, because the heavy stages stretched the falling edges and the
tails compounded stage after stage. The line now has four loads a stage (one code bit switches one
load onto stage (i mod 32) + 1), so no stage is loaded much more than its neighbours.

Delay line operating point at fs_cold
-------------------------------------

With the switch on the node side, the node between switch and capacitor floats when the switch is
off, and at -40 C nothing conducts to set it, so the operating point failed. The switch now sits
at the capacitor's ground end (a 1.45 um square cap_cmim over an NMOS). This also loads rising and
falling edges alike, where the node-side switch lost a threshold and loaded mostly one edge.

Delay bench pairing edges from the start
----------------------------------------

Early ss_hot delays were off by a whole strobe period. The first strobe pulse after start-up can
come out of the line narrowed and be swallowed by rx_ckdist, so pairing input and output edges by
counting from the start slipped by one. The dly bench now stops the strobe, lets the line drain and
pairs edges from the end, and the lane bench measures the last edges of each run.

Switching a load under a high node
----------------------------------

Closing a load switch while its stage output is high pulls the node down by about a tenth of VDD,
which showed as a false pair of 9 ps and 42 ps steps at ss_hot. The dly bench's sweep switches each
load only while its node is low. The lane walks no codes while it runs.

Clock split duty cycle
----------------------

rx_ckdist first showed 20 ps of duty-cycle error from the pass gate's slow rise, and then +12/-16 ps
of skew when driven by the line. An NMOS-heavy first inverter in the clko path, a weaker first
cross-coupled pair, a wider pass-gate PMOS and a P/N ratio of 3.4 in the input inverter brought the
skew under 8 ps at every corner into equal loads.

Sampler hysteresis
------------------

With the set and reset devices at the top of the NAND stacks, their gate load depended on the
stored bit, and the sampler kept its last decision for inputs up to 10 mV. Moving them to the
bottom of the stacks, with the longer input pair below, took the hysteresis under 0.8 mV.

Slow small-signal decisions
---------------------------

At the 0.6 V common mode a 0.13 um NMOS input pair (threshold about 0.46 V) integrates slowly, and
20 mV took 375 to 435 ps from clock to output at tt. An input pair and cross pair of L = 0.2 um
(threshold about 0.38 V, 30 % more gm a micron) with lighter NAND and precharge loads gave 215 to
261 ps.

Odd bit setup at the deserialiser
---------------------------------

At ss_hot the odd bit leaves its retiming latch 916 ps after the clke edge, 84 ps before the
deserialiser shifts. Two more inverters in rx_deser4's shift clock buffer delay the shift, which is
safe because the latches reopen only when clko rises. The 4-inverter buffers (last stages 1.5/3 um)
also sharpen the clock on the sixteen clocked gates, which had 140 ps edges at ss_hot with 0.6/1.2 um
buffers.

Net names read as operators
---------------------------

A net named ``le`` is read as an operator in ngspice's ``.control`` expressions, so ``wrdata v(le)``
failed. The latch outputs in ``dq_rx`` are named ``latched_even`` and ``latched_odd``.

First-stage duty-cycle error
----------------------------

The first stage must have a PMOS about 65 times stronger than its NMOS (20u/0.2u against
0.3u/0.13u) to put VLT0 at 0.64 V at fs_cold, so its output rose far faster than it fell and the
receiver showed 100 to 200 ps of duty-cycle error. A 1.6 um PMOS in series at the source of the big
PMOS, with its gate at vss, first limited the pull-up current. That limiter followed neither the
NMOS over the corners nor the kick of the big PMOS's gate-drain capacitance, which pushes n1 up to
1.5 V and down to -0.4 V on every edge. The limiter now sits between the big PMOS and n1 as a
cascode, with its gate at pbias, which rx_vddr makes from a copy of the first-stage NMOS at full
drive into a PMOS diode on VDDR. The pull-up current is then 0.7 of the pull-down current at every
corner, and the big drain no longer hangs on n1. The replica carries the same cascode.

Second stage tripping high in the swing of n1
---------------------------------------------

With the second stage on vdd, its trip point sat near 0.6 V while n1 swings from 0 to VDDR
(0.87 V at sf_hot), which gave -128 ps of duty-cycle error at sf_hot and -25 ps at tt in the rx
bench's PRBS run (-155 ps and -40 ps in the first lane). Inverters on VDDR trip within 40 mV of
VDDR/2 over the corners, where inverters on vdd spread by 100 to 200 mV, so the second and third
stages now run on VDDR. The trouble then moves to the level change back to vdd: a vdd inverter fed
from 0 to VDDR still trips high, and with both splitter paths crossing over on the same sense of
edge it cost -89 ps at sf_hot. The splitter now takes x4 (pass gate) and x6 (inverter) both on
VDDR, in opposite senses, so the high trip points of the two small vdd inverters after them delay
one of c4 and c6 and advance the other by the same amount, and the crossing of rxp and rxn stays
put. The rx bench now gives 1 to 13 ps of duty-cycle error over the five corners.

In the lane, with PRBS7 through the channel and both neighbours in opposite phase, the receiver's
duty-cycle error from the far pad's crossing of vref to the crossing of rxp and rxn
(``rx_duty_cycle_error_ps``) and the eye at the sampler input are as follows (lane bench,
schematic, runs lane-C). sf_hot, whose eye was 0.67 UI with the receiver of the first lane, now has
the widest eye.

.. list-table::
   :header-rows: 1

   * - Lane bench
     - tt
     - ss_hot
     - ff_cold
     - fs_cold
     - sf_hot
   * - Duty-cycle error, far pad to rxp-rxn (ps)
     - -6.2
     - -4.0
     - -16.6
     - -7.9
     - -19.8
   * - Eye width at the sampler input (UI)
     - 0.931
     - 0.912
     - 0.936
     - 0.900
     - 0.943

Slow stages on VDDR
-------------------

VDDR is close to the sum of the two thresholds at short channel, so inverters on it are slow while
their input sits near its trip point, and a VDDR stage driving the splitter's large gates added
150 ps a stage with rise and fall 60 ps apart. The VDDR stages are kept small and drive small
gates only, with the vdd inverters c4, c6 and then the output inverters after them.

Receiver deciding away from the replica's operating point
----------------------------------------------------------

The replica's input and output sit together at vlt, while the receiver decides with n1 at the
second stage's trip point near VDDR/2, about 0.1 V lower. Through the first stage's finite gain
(about 25) the receiver's threshold sat 0.5 to 7.5 mV above vref, most at sf_hot where VDDR is
lowest. The replica's PMOS is now an eighth wider than the receiver's (22.5u against 20u, fingers
of equal width), which leaves 0.5 to 4.5 mV over the corners before trim.

Offset DAC with a hundred devices
---------------------------------

The first DAC had separate binary source and sink arrays on pad and gate node, each cell switched
at its gate through transmission gates, for 100 of rx_afe's 116 devices, nine times in the lane.
Its sink and source halves were biased separately from rx_vddr, so a mismatch between the two bias
lines was byte-wide. The DAC now has 28 devices: a binary NMOS array under the code sets the
current into a local PMOS diode, whose mirror sources it into one end of R_os through a pair of
sign switches, and a second NMOS array under the same code sinks it at the other end. rx_afe went
from 116 to 58 devices.

DAC sink mirrored from the source
---------------------------------

A sink derived from the source through a second PMOS output and a local NMOS mirror left a nearly
constant 2 uA more sink than source at every code (27 % at one LSB), because that PMOS output's
drain sat at the NMOS diode's voltage, well below the source output's. Longer NMOS devices did not
help. The second array under the same code in place of the two extra mirrors brought the residue at
small codes to 0.2 to 0.9 uA.

DAC range at full scale
-----------------------

With a 6u/0.3u PMOS mirror and 2 um sign switches the code of 31 gave only 39 to 63 mV, because the
mirror left no headroom for the array below it at 190 uA and the source output ran out of drain
voltage. A 20u/0.3u mirror, 8 um PMOS sign switches and unit array cells of 1.2u/1u give 62 to
70 mV of range each way over the corners.

DAC step over the corners
-------------------------

A constant DAC current gave 1.7 to 2.9 mV a step, because R_os alone changes by 1.72 times from
fs_cold to ss_hot. The DAC current is set by vref across an rsil copy of 25 times R_os, so the step
tracks R_os and stays at 2.05 to 2.36 mV (rx bench, schematic, five corners).

DAC residue during the search
-----------------------------

The PMOS diode sits at its own gate voltage, while the source output's drain sits near the pad, so
the two halves of the DAC still differ by 1 to 4 % at 16 LSB, in a sense that follows the supply
(more source than sink at 1.26 V, less at 1.14 V). On the search's first magnitude step all eight
bits take 16 LSB, and through the 2 kohm of a resistive reference vref moves by 8 to 43 mV
(rx bench, schematic, sf_hot the largest). At the trimmed codes the shift is a few millivolts. At
fs_cold, the corner with the least VLT0 headroom, vref moves down, away from railing the loop. An
NMOS cascode with its gate at vdd over the source array traded the sign at 1.26 V for a larger
error at fs_cold and was left out.

Error amplifier offset
----------------------

The error amplifier's mirror load left a systematic offset of up to 12 mV between VLT and vref. A
short-channel mirror load, whose node tracks the pass gate, brought it within 5 mV. The load is now
16u/0.32u, twice the pass device's length, for the DC gain the larger load step needs.

VDDR droop on a load step
-------------------------

Nine first stages going from idle to toggling drooped VDDR by 38 to 47 mV. Raising the loop's
crossover (100 uA tail, 20 kohm zero resistor, a 200 uA minimum load and 44 pF of cap_cmim) took
the droop to 23 to 28 mV. With the second stages and the splitter's first half on VDDR, each
toggling receiver drew 77 uA from VDDR at 2 Gb/s instead of 19 uA, and eight bits toggling 1010
drooped it by 64 mV at ss_hot. The splitter's VDDR half now drives small gates only (48 uA a
receiver), the tail is 200 uA, the error amplifier's load is longer for DC gain, and the decap is
51 pF. The droop bench gives 19 to 21 mV at ss_hot and fs_cold with PRBS7 on all eight bits in
phase, and 7 to 10 mV when all bits fall with the strobe. The minimum load is now 50 uA beside the
150 uA of the first-stage pull-up bias.

Reference kicked through the calibration switches
-------------------------------------------------

The off calibration switch coupled its pad into calb, which only a 0.6 um inverter held, and calb
coupled into vref, so nine pads switching together kicked the shared reference. Both switch gates
now come from local 1u/2u inverters, the switch is 4u/8u at 0.13 um in place of 20u/40u at 0.2 um,
and vref carries 10 pF of cap_cmim inside rx_vddr. The droop bench shows 1.1 mV on vref at ss_hot
and fs_cold with nine pads switching.

A lane run with the earlier receiver showed vref 58 mV below 0.6 V through its 2 kohm source. In the
lane with today's receiver, whose calibration switches are held off (cal tied low), vref stays
within 0.27 mV of 0.6 V over the whole run at tt, ss_hot, ff_cold and fs_cold (lane bench,
schematic, runs lane-tt to lane-fs_cold). Its mean over the run moves by 0.1 mV at most, so no DC
current leaves vref, and what is left is the coupling of the pads and of the error amplifier's
input.

Trim held against a pad pulled off vref
---------------------------------------

In one of the 20 mismatch samples at tt the first DAC's trim left 16.5 mV of threshold error, where
the others trimmed to 2.5 to 5.5 mV. Its sink and source halves differed by up to 14 % (byte-wide,
through the two bias lines), and the net current held the pad up to 18 mV below vref through the
calibration switch while the search ran. With both halves now local to each receiver the residue is
a few percent at most, and the calibration switch went back to 4u/8u at 0.13 um.

rx bench run time
-----------------

With the new receiver the rx bench first took 120 CPU seconds a corner. Every search step's
operating point took about 4 s of gmin stepping with nine receivers at their crossing. Node sets
from a first operating point made the first step fast but slowed the later steps and every DC
sweep, and source stepping halved the search but failed outright once at ff_cold after 210 s. The
bench now measures the DAC ends, VLT0 and the input pole on a single receiver in a deck of its
own. In the mismatch samples the sweep of the trimmed byte, with eight receivers crossing within a
few millivolts of each other, took 50 to 300 s, so each pad now sits 6 mV from its neighbour's in
the sweeps and the receivers cross one at a time. A 100 kohm park resistor from each data pad to
ground first loaded vref through the calibration switches with 36 uA and moved it by 72 mV; paths
that are not in use are now 1 Tohm.

Threshold sweep missing the crossing at sf_hot
----------------------------------------------

The lane and model benches stopped at sf_hot in the characterisation's receiver DC program, where
the mid-code sweep from 0.595 to 0.605 V found no crossing. The rail-code sweeps of the same run
put the first stage's gate trip at 0.6068 V, so the mid-code threshold sat 6.8 mV above vref, just
past the sweep's 5 mV span. The mid-code and reference sweeps now span 12 mV either side, on the
same 0.1 mV grid, so at a corner whose crossing lay inside the old span the sweep passes through
the same points as before.

Lane time-out under a loaded machine
------------------------------------

The lane bench at ff_cold, its slowest corner at about 1,450 CPU seconds, ran past the bench's
40-minute limit in a sign-off run that shared the machine with another lane run. The limit is now
90 minutes, which also leaves room on a 2-core machine, where the five corners queue for the cores.
The lane's run time itself stays on the pending list.

Offset search on the running strobe
-----------------------------------

The first offset search kept each magnitude bit while fewer than half of its 32 samples had
crossed, and stopped on the last code before the crossing. In the logic bench on the model's
typical parameters (offset seed 1, divider phase 0) pin 5 ended 2 LSB from the model's offset
(-1 LSB against -3). The strobe receiver keeps switching while the DQ pads sit on vref, and the
model lowers every DQ threshold by its switching term (1.5 mV, 0.6 LSB) for a UI after each
falling strobe pad, so the even and odd samplers see thresholds 0.6 LSB apart. At the code
between them the samplers split 16 to 16, the tie counted as crossed, and the search stopped one
code early, on top of its own one-sided error of up to 1 LSB. The search now rounds at the end.
It keeps the crossed counts of the last kept and the last cleared code and moves up by one code
when they add up to fewer than 32. In 24 further trainings of the logic bench on the same
parameters (offset seeds 9 to 32, skews and divider phases varied) every trimmed code lay within
1 LSB of the model's offset: 83 codes equal to it and 109 one above, none below. The model's offset
leaves the switching term out, and the samplers see it, so the trim sits a little high.

Logic bench build time
----------------------

The first Verilator build of the logic bench took 80 s of CPU, against 60 s for the whole bench.
Most of it went into one C++ function of 43,000 lines: Verilator unrolled the model's transmitter
loops (eight pins by eight bits, three line responses an edge) and inlined the response functions
into every copy. The build now keeps loops of more than four passes as loops
(``--unroll-count 4``) and compiles the code run only at start-up without optimisation, which
took the build to about 30 s with the same simulation speed. With the model as merged, the build
takes about 38 s and the whole bench, its five runs included, 49 s.

The model bench runs at five corners and the lane bench at five more, each on the same binary, so
rebuilding in every bench would have cost about 400 s of CPU in a sign-off run. ``make
logic-build`` now builds once before the tests and the sign-off run, and the benches refuse a
binary whose stamp does not match the hash of its sources. The logic bench alone then took 9.4 s
of CPU (``signoff sim signoff/dq_slice.toml logic -j 1``). A fault that patches the logic rebuilds
in its own copy of the project through the fault's build command.

Depth of the receive path in one word clock
-------------------------------------------

The first logic put the FIFO's read multiplexer, the count of ones, the offset search's decision,
the phase change and the delay code's next value in one word clock. A scratch timing run (Yosys
mapping onto the slow library, sg13g2_stdcell_slow_1p08V_125C, then OpenSTA after OpenROAD's
``repair_design`` without placement) gave 12 ns on that path against the 8 ns word clock, and
7.4 ns against 4 ns for the write enables of the FIFO's 1,024 storage flip-flops on rx_clk4. The
FIFO word is now registered together with each pin's count of ones, the read and write selects
are one-hot registers, the delay target follows the present phase instead of the next one, a
closed run reaches the list of eye candidates one clock later, and the rounding of the offset
codes takes the clock after the search. The extra register moved the measured receive path to 5
to 6 word clocks, which the 8-word flush still covers with 2 words to spare. The same scratch run
then showed -1.3 ns, on paths whose delay sits almost all in high-fanout nets that only a placed
flow buffers.

Sampler too slow for a small input at ss and -40 C
--------------------------------------------------

With 20 mV between the sampler inputs at mid-rail, the first rx_sampler took 570 ps from the
clko edge to its output at ss, 1.14 V and -40 C (434 ps at ss_hot). At 1.14 V and -40 C the
0.2 um input pair has little gate drive at 0.57 V, and an output of the NAND SR latch falls
only after the other NAND has risen, so the falling edge took two slow gate delays. The odd bit
then reached its retiming latch after clko had fallen, and the odd bits came out one strobe
period late. The input pair is now 0.3 um long (lower threshold, 0.4 fF more input capacitance
with the clock low and 3.5 fF more with it high, small-signal at tt), the set and reset pull-ups
are 0.7 um, and small inverters on set_b
and reset_b drive an NMOS that pulls each output low directly. The same input now takes 420 ps
at ss and -40 C, 380 ps at ss_hot and 250 ps at tt, with no added hysteresis at 1 mV.

Odd bit past the retiming latch and the shift edge
--------------------------------------------------

Even with the faster sampler, the odd bit at ss and -40 C reached the retiming latch less than
100 ps before clko fell, too late to flip it, and once the latch was given more time it missed
the setup of the deserialiser's first flip-flop, where 156 ps failed and 183 ps passed. The
retiming latch now runs from its own clock delayed by two inverters (about 130 ps at ss and
-40 C), which also lightens the load on clko, and the deserialiser's shift clock has two more
inverters. Both moves are safe because each sampler output holds until that sampler's next
decision, well after the latch has closed and the shift edge has passed. At ss and -40 C the odd bit now arrives
233 ps before the shift edge, and the shortest hold at the five locked corners, ss_cold and
ff_hot is 419 ps.

Calibration bench codes and flush
---------------------------------

The cal bench takes the trip code from a DC search with the strobe still, and the first version
then stepped the receiver to one code above the trip. Its output took 7.8 ns after the step to
fall (a scratch run at tt). Once the strobe toggles, the strobe receiver's first stage draws charge
from VDDR, which sags by 3.5 to 7.2 mV (the bench's ``signoff sim`` runs at tt, ss_hot and
fs_cold) and recovers over tens of nanoseconds, and the measured receiver's threshold falls with
it by one to two codes. Just above the DC trip the first stage therefore has almost no overdrive
and swings slowly. The bench now runs two codes either side of the DC trip and counts words only
from 16 ns after the step. The output settles 2.5 to 4.4 ns after the step in those runs, and took
9.6 ns in a scratch run at ss_hot with a receiver whose second stage also sits on VDDR. In a real
byte the strobe runs from power-up, so VDDR has long settled when the search starts, and the
logic flushes eight words after each step.

The same first version stepped the codes of all eight bits together. With no decoupling on vref,
the step rang on vref by about 4 mV either way at 150 MHz for more than 15 ns, and the words
after the step still held ones. The other seven bits now hold mid code and only the measured
receiver steps, as in a search where each bit moves on its own.

With that receiver the operating point of the cal deck failed at ss_hot and fs_cold: gmin
stepping, source stepping and the transient start all stopped. The trip deck's last operating
point, at the lower code, now goes to the cal deck as node sets for the VDDR loop, the data
channel and the eight DQ first stages, and dynamic gmin stepping then converges.

Model bench run time
--------------------

The model bench took 354 CPU seconds at tt and 345 s at ss_hot (model bench, schematic), against
the 300 s a corner that the architecture allows it. The characterisation took 307 s and 298 s of
that, the strobe part alone 196 s and 192 s, and the trainings on the model about 46 s. The strobe
part simulates the delay line with all 127 loads and the clock split while a sweep walks one code
a strobe period, 133 periods in about 139 ns at a 10 ps maximum step. In 20 ns of that deck at tt,
ngspice's accounting (``rusage all``) put 90 % of the time into evaluating the devices, and KLU in
place of the default solver gave 31.6 s of CPU against 29.5 s. The cost follows the span simulated,
so we looked for a shorter sweep.

The line's steps are regular enough to measure only some of the codes. With every code measured,
the old tables at tt and ss_hot scatter by at most 1.7 ps and 2.7 ps about straight lines through
codes 2, 4, 8 or 16 apart, and the scatter hardly grows with the spacing. Interpolating between
codes eight apart therefore costs no more than the scatter of a single measurement. A load may
only be switched on while its node is low, that is after a rising edge has passed it on an
inverted node and after a falling edge otherwise, so a move of eight codes takes a rising and a
falling edge.

Three sweeps were tried in scratch runs of the strobe part at tt and ss_hot:

- Rising edges saw codes 0, 8, ..., 120, 127 on the way up and falling edges the same codes on
  the way down, with the loads switched off again. The sweep stopped on its own check, because
  code 0 at the start and at the end differed by 7.5 ps at tt. An off load's capacitor floats on
  the switch's junction, and after the load has been on it floats at another level than after
  start-up.
- Up only, each code seen by the two edges just after its move (30 periods, strobe part 75 s).
  At ss_hot the measured codes came out up to 4.2 ps later than in the old sweep. The excess sat
  on the edges that passed loads switched on 300 ps earlier, four loads on the way where the old
  sweep had switched one.
- Up only, each code held for two strobe periods and measured in the second (37 periods). Every
  measured edge passes loads switched on at least 800 ps earlier. This sweep is in use.

The switch instants come from the time each edge takes to reach a load: the bare line's delay
shared by the load's position, plus an equal share of the loads' extra delay for every load that
is on at or before it. Scaling the code's whole line delay by the position, as before, counts up
to twelve loads too few ahead of a load in the top quarter of the codes, about 250 ps at ss_hot.
In a scratch run at ss_hot with the line's nodes recorded, every switch came 185 to 214 ps after
the edge had passed its node and 290 to 370 ps before the next edge.

We held the strobe tables to 5 ps, the accuracy that the 10 ps step gives them against a converged
run. Against the old sweep, dqs_even moved by at most 1.7 ps at tt and 3.9 ps at ss_hot (at code
2, interpolated over one of the old table's outliers), and dqs_odd by at most 1.0 ps and 2.6 ps.
clk4_delay moved by 0.02 ps through the strobe's clock edge, and every other parameter came out
the same. With the new sweep the strobe part took 64 to 81 s, the characterisation 163 to 204 s
and the model bench 204 to 245 s at the five locked corners, one run each on a shared machine.
The figures of each corner are in the model bench's section of the logic document.

Receiver threshold sweeps at sf_hot
-----------------------------------

The model bench at sf_hot stopped in the receiver threshold part, with no crossing in the mid-code
sweep from 0.595 to 0.605 V. At sf_hot the measured receiver trips with its pad 6.8 mV above vref
in that program, where the other locked corners stay inside the 5 mV span, and the two sweeps with
vref moved by 10 mV missed their crossings for the same reason. The mid-code and reference sweeps
now span 12 mV either side, as the rail-code checks already did. That adds 420 steps to the DC
program of about 3,600, and at tt it moved no parameter by more than 0.1 nV.

Delay bench sweep switching loads early
---------------------------------------

The dly bench's code sweep switched each select bit a fixed 150 ps after the time its edge was
expected at the load. That time scaled the whole line delay of the code by the load's position,
but the loads are spread over the stages out of code order, so in the top quarter of the codes up
to twelve loads already on sit ahead of the one being switched. At ss_hot some selects then
switched up to about 110 ps before the edge had passed the node, and the step at that code was
measured on a disturbed edge. The sweep now counts the loads on ahead of each one, as the
characterisation's strobe sweep does. In ``signoff sim signoff/dq_slice.toml dly --corner
ss_hot`` of the schematic the largest step fell from 23.9 ps to 21.9 ps (code 101) and the range
stayed at 2,648 ps.

Trim pulled by the DAC residue across the calibration switch
------------------------------------------------------------

With the 20 mismatch seeds moved to fs_cold (``make rx-mismatch CORNER=fs_cold``), two of the
first nine samples trimmed to 11.5 mV from vref, where the nominal corner trims to 0.5 mV. In
sample 5 the receivers that needed large codes came out low by about the same share of their
code: code 11 left -12 mV, code 8 left -5 mV and code 6 left -7 mV, while the bits near mid code
trimmed to 2 mV or better. The cause is the current that the DAC's two halves fail to share. It
leaves the pad through the calibration switch, whose on-resistance at mid-rail was 2.7 kohm at
fs_cold (1.2 kohm at tt), because both of its devices see little gate drive at 1.14 V and
-40 C. The pad then sat below vref by the residue times that resistance while the search ran,
the search put the threshold there, and in mission mode the pad is driven and the offset
remains.

The residue is systematic. At 16 LSB (109 uA) at fs_cold the PMOS diode sat at 0.61 V of
source-drain voltage and the source output, whose drain follows the pad plus its sign switch, at
0.37 V, so the output carried 6 % less than the diode. The source array's drains at the diode
carried 3 % more than the sink array's, which sit below the gate node by the NMOS sign switch's
drop. The net was 3.7 uA more sink than source (scratch deck, pad held at 0.6 V). The mirror is now
40u/0.6u in place of 20u/0.3u, with the same ratio of width to length, which halves its error and
leaves 0.5 uA at 16 LSB at fs_cold, and the calibration switch is 12u/24u, which takes its
on-resistance at fs_cold to 0.92 kohm. Sample 5 now trims to 2.5 mV, and the 19 samples that
finished trim to 1.5 to 3.5 mV (the run is in "Receiver trim over mismatch"). At tt, sf_hot and
ff_cold the two errors add, in the other sense (source 2 to 4 % above sink at 16 LSB), but there
the switch is 0.2 to 0.4 kohm, so the pad moves by less than 1 mV. The wider switch kicks vref
harder when nine pads switch together. The droop bench shows 3.8 mV on vref at ss_hot and 3.9 mV at
fs_cold, where the 4u/8u switch gave 1.1 mV.

Search operating points in the rx bench
---------------------------------------

Four of the 20 mismatch samples at tt gave no figures. Each step of the offset search solved the
byte from scratch, then again with vref moved to where the 2 kohm would put it. In samples 8 and 20
a solve failed outright (dynamic and true gmin stepping, source stepping and the transient start
all gave up, "timestep too small"), in sample 8 the second solve of a step. In samples 11 and 18 a
solve fell back to the transient start and the run passed the bench's 10-minute limit. After a
failed solve ngspice carried on from the unsolved circuit. The search now solves each step once
with vref through 1 ohm and sweeps that resistor to 2 kohm in four steps, each solved from the
last, so the final point is the byte behind 2 kohm without another start from scratch. The
decisions read that point, and vref settles where the one-step estimate had overshot (-55 against
-80 mV in fs_cold sample 5 on the earlier receiver). In the tt run with the new search (``signoff
sim signoff/dq_slice.toml rx --corner tt -j 2``, schematic) samples 8, 18 and 20 finished, but
samples 10 and 11 failed, one in a step's first solve from scratch and the other at a point of the
sweep, each through every fallback to "timestep too small". In the fs_cold run sample 9 failed the
same way. The search still meets eight receivers at their crossing in every solve, so the rows
rx_threshold_mismatch and rx_trimmed_mismatch stay on the pending list. In ngspice a comparison of
two plain vectors inside brackets, such as ``(a gt b)``, reads as one missing vector and is false,
so the decisions are first put into vectors of their own. The shared ngspice runner now fails a run
whose log reports a missing vector.

Search steps started from the last solution
-------------------------------------------

With the search above, samples 10 and 11 of the tt mismatch run still gave no figures. In sample
10 the bit-0 step's first solve, from scratch with vref through 1 ohm and eight receivers at their
crossing, went through every fallback to "timestep too small". The samples that finished cost 87
to 248 CPU seconds against 55 to 76 s for the nominal run, and a sample took longer the more of
its solves fell back from dynamic gmin stepping. Only the sign step now starts from scratch. It stays in the deck
of the mid-code sweep and settles vref through the sweep of rvref. Each magnitude step runs in a
deck of its own, with node sets for every circuit node at the last step's final point, and solves
one operating point behind the 2 kohm with the trial bit set. The bench writes each final point as
an ASCII raw file and takes the node sets from it, leaving out the nodes that a source holds and
the device models' internal nodes. The decisions read rxp and rxn at that point, as before, and are
now made in the bench script. Each step needs a deck of its own because ngspice keeps node sets in
force for every later analysis of a deck. The sweep after trim runs in a last deck without node
sets. A deck costs 2.3 CPU s to parse.

The decks draw the same mismatch. In sample 10 the vref shift at steps 4 to 1 came out within
5 uV of the single-deck run, and the bit-0 step that had failed solved in 14 s. The nominal
figures are unchanged at tt (threshold error 3 mV, trimmed error 2.5 mV, vref shift 22.23 mV),
fs_cold (1 mV, 0.5 mV, 3.435 mV) and sf_hot (5 mV, 3.5 mV, 42.02 mV), at 71.5, 82.8 and 72.8 CPU s
against 56.8, 75.9 and 63.4 s before (``signoff sim signoff/dq_slice.toml rx --corner C --samples 0
-j 1``, schematic).
In the tt mismatch run (``signoff sim signoff/dq_slice.toml rx --corner tt -j 2 --out
build/signoff/rx-mm``, schematic) every one of the 20 samples finished. The 18 that had finished
before gave the same threshold and trimmed errors, samples 10 and 11 sit 13 and 25 mV from vref
before trim and trim to 1.5 mV, and the 20 trim to 1.5 to 3.5 mV. The run time did not improve.
The samples took 89 to 214 CPU s, 2,449 s for the 18 that had finished before against 2,357 s.
A node set start does not make the step's solve easy, because every receiver whose decision
flips moves its whole chain from one rail to the other. Most step decks still solve by dynamic
gmin stepping in 5 to 15 s, but in 10 samples a step fell past gmin stepping and in 4
samples on to the transient start, which then succeeded (up to 50 s for a step). The run time of
the mismatch samples therefore stays open.

Two other starts were tried on sample 10 and dropped. A DC sweep that moved the trial and cleared
bits' gates together from one code to the next, through a divider on one swept source, fell back
to gmin stepping at mid-rail gate voltages, took 350 CPU s for steps 4 to 1 and failed outright in
the bit-0 step.
The plain Newton start from the node sets, without noopiter, failed in every step and fell back,
and a dynamic gmin factor of 1000 fell back further in the late steps.

Where the rx mismatch samples spend their time
----------------------------------------------

Each deck of the rx bench now ends its log with the CPU time that ngspice used, and the decks of
tt samples 1 to 3 and of scratch runs of seeds 4 and 7 (schematic) show where a sample goes. A
deck with nine receivers takes 1.4 s to parse, and one Newton iteration costs about 4.5 ms, 90 %
of it in evaluating the devices. Three kinds of solve carry most of the time:

* Every operating point starts from zero, because noopiter sends it straight to dynamic gmin
  stepping, which clears the start and begins with 1 mS on every node. Node sets act only on its
  first level. Such a solve takes 600 to 700 iterations (about 3 s), whether it is a search step,
  the first point of a sweep or a fallback.
* In the threshold sweeps a receiver whose output flips between two points fails the Newton
  step from the last point, and ngspice solves that point again from zero. About half of the
  crossings do, so the mid-code sweep took 9 to 33 s and the sweep after trim 11 to 19 s in the
  samples, against 7 and 5 s at the nominal corner.
* A search step whose gmin stepping fails goes on to true gmin and source stepping, 14 to 30 s
  for one step (seed 4 steps 1 and 0, seed 7 step 2).

The plain Newton start does converge from a good start. From node sets at the step's own solution
it took 6 iterations. It fails only because the receivers that flip start on the wrong side.
These changes were tried on those decks and dropped:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - Newton from the last step's node sets (itl1 = 100 or 1000)
     - fails, then falls back as before, 25 and 34 s against 16 s (sample 3, step 1)
   * - itl2 = 100 or 300 in the sweep after trim
     - the same four solves from zero, 16 and 35 s against 15.5 s
   * - gminfactor 3, 30 or 100, gshunt = 1e-10, gmin = 1e-11
     - the same fallbacks, no gain
   * - source stepping first (gminsteps = 0)
     - better on some steps, worse on others; seed 4 step 1 went on to the transient start and took 205 s
   * - a transient of 2 to 10 ns from the last step's state with the new code, then the operating point
     - 550 to 2,700 iterations, and the operating point after it still started from zero
   * - a transient of 200 ns instead of the operating point
     - 740 iterations, and one receiver near its crossing had not settled, so a decision could differ

The rows that carry samples (rx_threshold_mismatch and rx_trimmed_mismatch) need only the sweeps
and the search, so a mismatch sample now skips the PRBS run, which cost about 9 s a sample. The
single-receiver deck stays in every sample, because it gives the VLT0 headroom under mismatch.
The solves from zero remain the main cost of a sample and are still open.

rx bench in one ngspice session
-------------------------------

In CI's run of commit 8f20b26 (tt, extracted) the 20 mismatch samples of the rx bench took 70 to
308 CPU s each, 2,196 s in all, and the five corners 68 to 82 s. Each sample ran eight decks, and
each deck spent 2.3 s parsing the nine receivers. Each magnitude step solved behind 2 kohm from
node sets of the last step, and in 15 of the 100 steps dynamic gmin stepping failed and the solve
went on through true gmin and source stepping to the transient start. Such a step took 20 to
214 s, 43 s on average, against 7 s for a step that solved at once.

The deck of the mid-code sweep (``rx.sp``) now holds the whole search and the sweep after trim.
Each magnitude step solves the byte from zero with vref through 1 ohm and then sweeps rvref to
2 kohm, as the sign step does, whose solve never failed in that CI run. The session decides in
the control language, and the bench checks each decision. Each step's point must hold the code
that ``decide()`` gives from the step before, and the sweep after trim writes out the code bits
it ran with (``trim_codes.dat``), which must equal the final codes. A step may use dynamic gmin
stepping alone, and strict error handling ends the session at the first solve that fails. The
bench then goes on from that step with the step decks as before and sweeps after trim in a deck
of its own. A mismatch sample no longer runs ``rx_single.sp``, because only the threshold rows
carry samples, so the DAC step and range, VLT0 and the input pole are printed at the corners only.
The VLT0 headroom under mismatch (37 to 57 mV at fs_cold in "Receiver trim over mismatch") is no
longer printed by a mismatch run. The single receiver's sweeps at the two end codes now span only
their own side of mid code, on the same 1 mV grid.

The run of record is ``signoff sim signoff/dq_slice.toml rx --corner tt -j 2 --out
build/signoff/rx-2`` at commit b2f7ee8 (extracted), with the other four corners from the same
command with ``--samples 0 -j 1``. Every trim code of the 20 samples and the five corners equals
CI's. Every figure is unchanged apart from ``vref_cal_shift_mv``, by at most 0.02 mV, because the
magnitude steps now read vref at the last point of a sweep instead of an operating point. In 7
samples (1, 4, 7, 11, 13, 16 and 17) a step failed in the session and the step decks took over.

===================================  ===========  =============
CPU (s)                              CI, 8f20b26  rx-2, b2f7ee8
===================================  ===========  =============
20 mismatch samples                  2,196        1,348
one sample                           70 to 308    43 to 158
the 13 that finished in the session               43 to 65
the 7 that stopped at a step                      65 to 158
tt, ss_hot, ff_cold                  69, 72, 68   46, 74, 62
fs_cold, sf_hot                      82, 79       71, 83
===================================  ===========  =============

CPU time here moves with the load of other runs on the machine by about as much as the change
itself. An earlier run with the same solves (rx-1) took 1,856 s for the samples and 58 s at tt, and
sf_hot took 63 and 83 s in two runs that differ only in the single receiver's sweeps. Run side by
side with the bench of 8f20b26 on CI's header and cells, under the same load, tt took 68.7 s against
72.1 s, sample 2 55.4 s against 106.5 s, sample 9 78.5 s against 130.6 s, and sample 16 189.6 s
against 170.2 s. So the session gains most where the old step decks fell back, and it loses where
a sample stops early in the session and most of its steps then need the decks' fallbacks. The
40 s a run that the architecture budgets for the rx bench is met neither at a corner nor in a
sample.

The samples still spend most of their time in solves from zero, about 4.5 s each at tt. A sample
needs at least eight of them (the first point of each sweep, the sign step and the five magnitude
steps), and about half the crossings in the two sweeps add one more, because the Newton step from
the last point fails there. We think the output keeper (XM8/XM9) makes each crossing a jump in the
DC solution rather than a slope, so that no continuation in the pad voltage follows it. These
changes were tried on decks of the CI run and dropped:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - One step deck each of samples 1, 11, 12, 14, 15 and 16: dynamic gmin stepping alone
     - failed on all four decks tried, after 14 to 19 s each
   * - the same decks: source stepping alone
     - solved three of five in 6.5 to 11 s, failed on two after 16 and 18 s
   * - the same decks: spice3 gmin stepping (gminsteps = 10), then source stepping and the transient start
     - solved the four hard ones in 11 to 33 s, but took 7.6 to 16.5 s on a step each of samples 3, 5 and 8 that dynamic gmin stepping solved in 3.9 to 8.1 s
   * - the same decks: the transient start alone (10 us in 100 ns steps)
     - 8.7 to 16.8 s on three, and stopped unsolved after 46, 46 and 143 s on the other three
   * - the session's steps as one operating point behind 2 kohm, without node sets (samples 9 and 15)
     - a step failed in both samples
   * - the session's steps by the transient start alone, 100 ns in 1 ns steps (samples 16 and 20)
     - the first step had not solved after 95 s of the run, stopped
   * - gminfactor 3, 30 or 100 on the sweeps (sweep after trim of samples 1, 9 and 14, fs_cold mid-code sweep)
     - from 50 % less to 30 % more CPU, no consistent gain
   * - spice3 gmin stepping (gminsteps = 3 or 10) for the crossings of the sweep after trim (sample 9)
     - failed at the crossings and went on to source stepping
   * - the sweep after trim of sample 9 from the top down
     - one more solve from zero than upwards

Drawn receiver
--------------

rx_afe
~~~~~~

The offset DAC's two arrays hold 62 fingers of 1.2u/1u. At the 1.38 um finger pitch of a 1 um
gate that is a row of 85.6 um, too wide for the 55 um lane pitch, so the row is turned on its side.
Its PCells are rotated by 90 degrees and the row runs up the left edge of the cell, 90 um tall,
which sets the cell's height. The bits of the two arrays are placed as mirror images about the
row's middle in pairs that share a drain, the two unit cells get a short diffusion of their own in
the middle, and a dummy finger closes each end. Each array's centroid then lies 0.016 um from the
row's centre. The mirror pair XMPD/XMPS is a second rotated row, its finger pairs in ABBA order.
The first stage sits at the bottom edge in the PCells' own orientation, with XM1P between two
dummy fingers in one diffusion. The rest of the chain follows in a PMOS row on the vddr and vdd
wells with the NMOS row above it, so that each stage's gate and output cross only the channel
between the rows.

The figures below come from ``signoff run signoff/rx_layout.toml --only drc,lvs,pex`` and
``signoff extract`` of the cell (Magic's extraction, capacitance only). The cell is
40.4 um wide, 3664.3 um² in all, with 188.5 fF of wiring. Each net's figure is the sum of its
wiring capacitors, to ground and to other nets.

======  ==============  ======  ==============
Net     Extracted (fF)  Net     Extracted (fF)
======  ==============  ======  ==============
gin     4.79            x6      1.69
n1      1.23            c4      1.95
n1p     3.30            c6      1.58
s2      1.28            rxp     2.56
s3      3.99            rxn     2.80
x4      1.76            pad     8.17
======  ==============  ======  ==============

Magic extracts every finger as a device of its own, so its netlist holds 185 devices against
the schematic's 58 instances. A 6 ns pulse through the block alone at tt took about 6 CPU s on
that netlist and about 3 CPU s on the schematic (ngspice, one thread). The netlist that the
sign-off simulates is reduced (see Extracted netlist below).

Layout failures met while drawing it:

- PMOS PCells side by side at a 1.2 um pitch leave 0.03 um between their pSD boxes (pSD.b). One
  pSD box now covers each PMOS row.
- An ntap whose Metal1 missed its via stack left the calibration switch's well floating. DRC then
  took it for a well on another net and failed NW.b1, NBL.c and NBL.d against the mirror's well
  0.8 um away. A Metal1 patch joins the tap to the vdd strap.
- The vdd jumper from the mirror's rail down to the chain's vdd rail was first drawn on Metal3 and
  crossed the vss strap on the same layer, and LVS reported vdd and vss shorted. The jumper is on
  Metal4 now.
- The DAC's a0 and b0 buses, each fed by a single stripe, ended short of their switch rows, so the
  Metal3 drops landed on nothing and LVS found the DAC drains unmatched. Each bus now runs on to its
  switch row.

rx_vddr
~~~~~~~

The vref decoupling of 82 um square cannot be drawn as one MIM, because the kit's DRC allows at
most 5625 um2 per MIM (MIM.g). The schematic now has two parallel caps of 70 um by 48 um (6720 um2
against 6724 um2), which also fit the 70 um column of the decoupling grid.

The rsil PCell's SegmentSpacing is the pitch of the segments and not the gap between them. At 0.5u
the segments of XRZ overlapped and LVS found pg shorted to pgz. At a 1 um pitch the segments are
0.5 um apart, and then the EXTBlock of each segment fails EXTB.b (0.31 um space). One EXTBlock
box is now drawn over each resistor.

The 48 um caps get their TopMetal1 only 0.06 um inside the MIM edge, against 0.35 um for the 70 um
caps, so the TopMetal1 of a vref cap and of the vddr cap below it came 1.61 um apart (TM1.b asks
1.64 um). The two vref halves are joined on TopMetal1 over their gap, and the vddr cap below them
sits 1 um lower with a Metal5 bridge that joins its vss plate to theirs.

A dummy's gate strap lies between its active and the rail, and with the rail 0.6 um from the
active the strap's contact came within 0.07 um of a rail tap (Gat.d). The rails are now 0.8 um
from the actives.

Extracted netlist
~~~~~~~~~~~~~~~~~

Magic writes every transistor finger and every rsil segment as a device of its own: 185
transistors in rx_afe (57 in the schematic) and 109 transistors and 75 resistor segments in
rx_vddr (33 and 2). rx_afe appears nine times in the lane, so its fingers alone would have added
about 1,150 PSP instances to the lane's 2,900 devices, and the lane already runs past its CPU
budget. ``layout/reduce_extracted.py`` (``make extracted``) therefore merges parallel fingers into
one device with ng fingers and the summed junction areas, joins series resistor segments, and
drops dummies whose terminals share one net. Every capacitor is kept. Both configurations name the
reduced netlist, and the sign-off's LVS of it against the schematic and its check of the
capacitance against Magic's hold it to the layout. In CI's run of commit 957e95f the lane took 917
to 1,275 CPU s a corner on the reduced netlist, against 973 to 1,353 s on the schematic (commit
6e2e782).

Magic's netlist also has conductors that touch no device: the resistor bodies of rx_vddr (one per
segment) and a metal piece in rx_afe, each tied to its neighbours only by capacitors. Their nodes
leave the operating point singular, so every DC solution needed gmin stepping: on the extracted
receiver the rx bench's decks ran 2 to 4 times slower than on the schematic (the PRBS deck 35 s
against 9 s at tt) and the DAC step came out 2.13 mV instead of 2.23 mV. Such a node is now taken
out by the star-mesh transform, exact for capacitors, and the rx bench at tt runs in 62 CPU s with
the schematic's DC figures (runs of ``signoff sim signoff/dq_slice.toml rx --corner tt`` before and
after the change).

The joining of series segments and the star-mesh of the resistor bodies were later undone (section
Resistor heads and bodies in the reduced netlist).

Trap integration on the extracted receiver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first CI run on the extracted receiver (commit 79f2ae1) lost two lane corners, two model
corners and three rx mismatch samples to the integrator. The characterisation's VDDR start-up
deck (``char_rx.sp``) stalled at tt 15.8 ns into the run with "timestep too small", at the
instant when VDDR comes up through the trip point of the nine first stages, which sit at their
threshold in calibration. The node named in the stall moved (en, a DAC node, a splitter output, a
pad's ESD diode) with changes as small as the floating-conductor step above, so the event itself
was fragile under trap. At ff_cold the same deck ran but failed the characterisation's settling
check: VDDR rang by 5 to 7 mV in calibration with trap, on the schematic too with 1 ns steps,
and by 0.01 mV with gear, so the ringing was trap's own. In the rx bench, seeds 11, 12 and 16
failed a search step's operating point: gmin and source stepping failed and the transient start
then stalled at vref. Both decks now integrate with gear (the rx bench only in that transient
start). Gear passed all three failing steps (33 to 51 CPU s each) and the model bench at tt and
ff_cold (training 2,484 and 2,475 cycles, 8 bits).


Logic flow
----------

The byte logic goes through OpenROAD-flow-scripts on ihp-sg13g2 (the command bench flow, ``make
flow``). One run times the slow and fast Liberty corners together, with a 5 % derate on cells and
nets, and the bench reads its figures from the routed design with RCX parasitics. The figures
below are those of the bench run at FLOW_CORES 4 of commit 77c6fb9 (``FLOW_CORES=4 signoff sim
signoff/dq_slice.toml flow --samples 0 -j 1 --out build/signoff/flow-7`` under ``/usr/bin/time
-v``).

==============================  ==================
Figure                          Routed design
==============================  ==================
Violations after routing        0
Setup slack, slow (ns)          0.620
Hold slack, slow (ns)           0.187
Setup slack, fast (ns)          2.151
Hold slack, fast (ns)           0.0345
Logic cells                     17,660
Cell area (um²)                 321,229
Core area (um²)                 590,790
CPU, user and system (s)        2,729
Wall time (min)                 16
==============================  ==================

The logic cells leave out the fill cells and antenna diodes. Synthesis gives 15,261 cells, 2,790
of them flip-flops, and the flow adds the tie cells, the clock trees and the hold buffers.

The worst setup path runs from the TX gearbox's parity flip-flop on clk_word to a frame flip-flop
on ck250. The tree builder balances each clock on its own, so at
the slow corner clk_word reaches the parity flip-flop 1.29 ns after its port and ck250 reaches
the frame flip-flop only 0.41 ns after its own. That difference is taken out of the 4 ns
between the two clocks' edges, which leaves 0.62 ns.

Flow run time
~~~~~~~~~~~~~

CI can give the flow about 1,500 CPU seconds at FLOW_CORES 4, since the rest of the run already
takes most of its 12,000 s. The first bench run at FLOW_CORES 4, with a layer adjustment of 0.3
on every layer for global routing, took 6,049 CPU s: 391 s up to the clock tree, 592 s in global
routing, 4,869 s in detailed routing and 141 s in the final steps. Global routing spent 414 s of
its share in pin access, which the detailed router then repeated (431 s) before its first pass.
We looked for the cause in the router's logs and with ``perf record`` on the running router (30
to 40 s of samples in each phase):

- Fill is not in the database during detailed routing, because the flow inserts it after routing.
- The end iteration plays no part. The router reached 0 violations in its fifth pass, far below
  the 64 that the flow allows.
- In pin access about 45 % of the samples fall in the C library's malloc and free, called from
  the rule checker that is set up for each candidate pattern. Preloaded jemalloc cut
  ``pin_access`` alone from 414 to 360 CPU s (``build/pa``). The flow does not use it.
- In each routing pass about half of the samples fall in the maze search. The first three passes
  rip up and reroute every net, so each costs about as much as the first.
- Global routing used Metal2 at 35 % and Metal3 at 29 % of their derated capacity, but Metal4 and
  Metal5 at only 4 % and 1 %. The first pass left 5,974 violations, 5,043 of them on Metal2.

The table gives every attempt since. A probe started from a saved stage database and ran the
stock flow's later steps in a folder of its own under ``build``. Its flow CPU adds, where noted,
the CPU of the steps before it from the run it started from. Other simulations loaded the machine
during all runs after the first bench run (load average 9 to 13 on 8 cores), and the same steps
then read up to twice the CPU of quieter runs (global placement 128 s at NUM_CORES 2 in
``build/flow-dev``, 272 s at NUM_CORES 4 in flow-5), so figures from different runs compare only
roughly.

========  ============================================  ======  =========  ====  ======  ======  ======  ======
Run       Setting                                       Cells   CPU (s)    Viol  Setup   Hold    Setup   Hold
                                                                                 slow    slow    fast    fast
========  ============================================  ======  =========  ====  ======  ======  ======  ======
bench     0.3 on every layer                            18,790  6,049      0     0.761   0.204   2.170   0.040
probe2    Metal2 0.7, Metal3 0.5 for global routing     18,790  4,010 (a)  0     0.760   0.200   2.188   0.036
probe3    Metal2 0.8, Metal3 0.6 for global routing     18,791  4,330 (a)  0     0.780   0.200   2.185   0.051
syn-area  probe2 with ABC_AREA 1, synthesis only        18,405  --         --    --      --      --      --
pa2       probe2's tree with one site of padding,       --      48 (b)     --    --      --      --      --
          pin access only
probe4    probe2's global route, detailed router        --      --         --    --      --      --      --
          without pin access (-no_pin_access)
flow-5    probe2 with one site of padding               --      --         --    --      --      --      --
probe5    flow-5 with the FIFO's clock gates            17,660  3,265      0     0.594   0.188   2.161   0.035
probe6    flow-5's global route, targeted passes        --      --         --    --      --      --      --
probe7    probe5's global route, targeted passes with   --      --         0     --      --      --      --
          rising costs, NUM_CORES 2
flow-6    probe5 without the stock metrics reports      17,660  3,381      0     0.594   0.188   2.161   0.035
flow-7    flow-6 with probe7's passes                   17,660  2,729      0     0.620   0.187   2.151   0.035
flow-A    flow-7 with the stock router's passes         17,660  3,507      0     0.594   0.188   2.161   0.035
flow-B    flow-A at 60 % utilisation, density 0.72      17,444  5,042      0     0.427   0.182   2.110   0.036
========  ============================================  ======  =========  ====  ======  ======  ======  ======

flow-A and flow-B are bench runs (``signoff sim signoff/dq_slice.toml flow``) of commit 4697244
with the configuration changed as shown, side by side at FLOW_CORES 4. In flow-B detailed routing
alone took 4,380 CPU s against 2,839 s in flow-A, so a denser core does not help here.

OpenROAD's threads spin while they wait for work by default. With OMP_WAIT_POLICY=PASSIVE the
global placement of flow-7's database took 99 CPU s in place of 133 s at NUM_CORES 4 and wrote
the same database (the flow's own hash of 3_3_place_gp.odb), so the bench sets it. Detailed
routing from flow-A's global route with it took 2,988 CPU s against flow-A's 2,839 s, on a
machine loaded by a CI run, so it saves nothing there that these runs can show.

(a) adds the bench run's 391 s up to the clock tree. (b) against 414 s without padding. Cells are
the routed design's logic cells, except syn-area's, which are synthesis cells (16,756 with the
speed script).

- The harder derate of probe2 shortened the passes, and probe3's harder still one left an antenna
  violation. The flow then inserted a diode and ran the detailed router again with its pin access,
  so probe3 cost more in all. The flow keeps probe2's derate.
- ABC's area script maps the multiplexers into smaller gates and gave more cells, so it was left.
- Without the second pin access (probe4), the first two passes gave exactly the violations of
  probe2 (3,506 and 624), so the router reads the global router's access points correctly. It
  was stopped after two passes, and the flow does not use the option, because padding made pin
  access cheap.
- One site of padding either side of every cell (CELL_PAD_IN_SITES_DETAIL_PLACEMENT) cut pin
  access from 414 to 40 CPU s in global routing and to 43 s in the detailed router (flow-5).
  Detailed placement moved the cells of probe2's tree by 1.8 um on average to make room (pa2).
  The first pass still took 910 CPU s and left 3,392 violations. flow-5 was stopped in its second
  pass to free the cores.
- Each receive FIFO entry now takes its clock through an integrated clock gate in place of a
  multiplexer in front of each of its 128 flip-flops (probe5). Synthesis gives 15,261 cells
  instead of 16,756, and the routed design has 1,130 fewer cells. The first pass still took 899
  CPU s and left 3,419 violations, so the routing time hardly depends on these cells. The passes
  of probe5 took 899, 630, 440 and 242 CPU s. After the change the logic bench gave 0 failures,
  the reset test 0 unknown outputs and the short_flush fault on a patched copy 38 failures, so
  the fault is still caught (all at tt).
- flow-6 leaves out the stock timing summaries after each stage (SKIP_REPORT_METRICS), which the
  bench does not read. The steps before detailed routing took 580 CPU s against 789 s in
  probe5, but the detailed router took 2,649 s against 2,339 s for the same passes with the same
  violation counts, so the load on the machine hid the gain in the total.
- In probe6 the detailed router ran single steps (``-single_step_dr`` and ``drt::step_dr``): the
  stock first pass, then passes that rip up only around the violations, in place of the stock
  second and third passes that reroute every net. The first targeted pass took 898 CPU s and left
  297 violations, against 630 s and 624 in the stock second pass. The second left 5 in 98 CPU s
  and the third 1. The router then skipped every further pass, because their costs equalled those
  of the pass before, so probe6 was stopped. In probe7 each pass from the third on raises the
  costs (``flow/detail_route.tcl``). Its passes took 909, 915, 142 and 2 CPU s and left 3,419,
  248, 6 and 0 violations, 1,968 s in all against 2,211 s for the stock passes of probe5 on
  the same global route. The detailed routing step took 2,090 CPU s at NUM_CORES 2. The flow
  now routes this way. In flow-7 the passes took 834, 1,017, 163 and 3 CPU s with the same
  violation counts, and the whole bench 2,729 CPU s in 16 minutes. The load was lower during
  flow-7 (load average 5 to 7), so part of its gain over flow-6 is the machine's.

The flow therefore still needs 2,729 CPU s, nearly twice what CI can give it. The first routing
pass alone takes about 900 CPU s on every configuration tried, and 1,130 fewer cells did not
shorten it. Cutting it needs a smaller routing problem, for example a denser placement on a smaller core
(the core is now about half empty), which has not been tried.

Clock gates in the RTL check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first clock gate model chose the kit's cell under ``SYNTHESIS``, which Yosys's slang frontend
defines by itself, so ``make rtl-check`` stopped on the unknown OPENROAD_CLKGATE module. The cell
is now chosen under OPENROAD_CLKGATE, which only the flow defines, and the RTL check, Icarus and
Verilator see a model that takes the enable on the falling clock edge. With the storage an
unpacked array written from eight processes, slang inferred a memory with eight write clocks in
place of flip-flops, so the storage is now a packed array.

Final report without units
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run stopped in its last step because ``report_units`` in this OpenSTA refuses an output
redirection (STA-0564), so the corner report was never written. The report script now sends the
units through OpenSTA's file redirection, and the bench fails when the report is missing.

Strobe drift bench
------------------

Highest strobe code at zero skew
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drift bench was first to run the lane at the highest code that training can choose, with the
lane's data and strobe unskewed as in the lane bench. At ss_hot training chooses code 23 at zero
skew and code 35 only with the data about 0.46 UI late, so at zero skew code 35 would have put
the samplers about 0.5 UI from the eye centre before any drift (model trainings on the lane
bench's characterisation at ss_hot, commit ad42241). The drift deck (``bench/drift.sp``) now
clocks the strobe transmitter from bench clocks of its own, launched earlier than the data's by
the byte skew at which training chooses that code.

Byte skew of the highest code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rule that derives the highest code from the pass map gave code 35 at ss_hot at a byte skew of
+0.474 UI, the last of its skews to give that code, and the logic on the model chose code 11 at
that skew. The map places each eye edge to half a step only, and there the model's eye before the
run had already left code 0, so its run was closed and chosen. The bench now trains the logic on
the model at the sweep's skews and at eleven skews from the rule's skew down in 0.01 UI steps,
takes the highest code that a training chose, and runs the lane at the skew that gave it with the
samplers nearest the model's eye centre (code 35 at +0.464 UI in the same case).

Threshold sweep at ss and 1.26 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The characterisation at ss, 1.26 V and 125 C, a corner that the locked ones leave out, stopped in
the receiver's threshold sweep (``char_threshold.sp``). At step 2,918 of the single DC sweep, with
the offset code at 63 and the pad at 0.675 V near the trip point, the point's Newton iteration ran
out, and gmin and source stepping found no solution either ("timestep too small", naming a pad's
ESD diode). With 200 iterations a sweep point (``itl2``) in place of ngspice's 50 the same sweep
passed in 14 CPU seconds. The deck now sets ``itl2=200``. A point that converged before converges
to the same solution, so the other corners' thresholds stay as they were.

Drift deck operating point at sf and 1.14 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At sf, 1.14 V and 125 C the drift deck found no operating point (dynamic and true gmin stepping
and source stepping all failed), while the lane deck at the same corner and codes found one in
50 CPU seconds. The two differ in the strobe transmitter's clock sources only, which sit at the
same DC levels, so the failure lay in the path of the iterations and not in the circuit. With 500
iterations for the operating point (``itl1``) in place of 100, dynamic gmin stepping converged in
66 CPU seconds. ``itl1`` sets the operating point's limit only, so the transient is unchanged.

VDDR settling in the characterisation at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the VDDR start-up deck on gear, the characterisation at ss, 1.14 V and 125 C on the schematic
stopped in its receiver part ("still moving by 2.23 mV at the end of the run"). VDDR sat at 0.923 V
until about 315 ns after enable, then rose by 7 mV within 25 ns and settled back to 0.929 V, so the
last 0.15 us of the 0.5 us calibration window still held the tail of that move. With calibration
lasting 0.8 us the same deck showed VDDR within 2 mV of its final value from 0.32 us on (scratch
copy of the deck, 19 CPU s). The characterisation then held calibration for 0.8 us and drove the
pads to mission 0.95 us into the run. A later merge went back to 0.5 us and 0.65 us. The 7 mV rise
matches the kick of the eight calibrating receivers flipping together, and the settling check now
starts after their last flip (Receiver settling after the calibrating receivers' flip). The logic's
WAIT phase lasts 256 word clocks (2 us), so the start-up itself stays inside the architecture's
bound.

Sampler placement of the model against the lane
------------------------------------------------

The lane bench trains a model copy of the lane bit and runs the transistor lane at the codes
found, then prints each sampler's decision instant from the transistor eye centre beside the
model's. In CI's run of commit 8f20b26 (clean clone, extracted receiver) the transistor samplers
decided 0.024 to 0.133 UI earlier than the model put them, most at ss_hot, and the code sweep at
tt had the transistor eye centre about 3 codes above the chosen code.

We split the gap into its legs with a 40 ns copy of the lane deck at tt and ss_hot, at CI's codes,
that also recorded the strobe pad, the strobe receiver's output (``srxp``) and the delay line's
output. Each leg was timed in the lane and set against the value that the characterisation gives
the model. Later in the lane is positive (ps), and in the delay line's row the rising columns are
clke and the falling ones clko:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Leg, lane less characterisation
     - tt rising
     - tt falling
     - ss_hot rising
     - ss_hot falling
   * - DQS pad to ``srxp`` (strobe receiver)
     - +8.5
     - +6.7
     - +16.1
     - +18.1
   * - ``srxp`` to clke and clko (delay line and clock split)
     - -19.4
     - -19.6
     - -27.5
     - -31.1
   * - DQ pad to the sampler input (data receiver)
     - +22.0
     - +20.7
     - +46.7
     - +38.0

Most of the gap is two faults of the characterisation and a third of the model:

- Clock load. The strobe deck hung 352 fF on each sampler clock, a capacitor estimate of eight
  bits' clock pins (19 fF a bit) and 200 fF of clock wire. The lane hangs the pins themselves and
  no wire, and they come to far less. A scratch strobe deck at code 51 and tt gave 2,222.6 ps from
  the line input to clke with the capacitors and 2,199.5 ps with the lane's pins, which matches the
  lane's 2,200.7 ps. The strobe deck (``char_strobe.sp``) now carries the same pins as the lane:
  both samplers, the retiming latches and the deserialisers' clock buffers of one bit as one
  instance with m=8, and the real divider. Note that the byte's clock wire is now in neither bench.
  When the layout gives its capacitance, it belongs in both.
- Offset code half. The receiver delay was measured at mid code 32 only. Codes 32 and 0 both carry
  no DAC current, but the sign bit picks which DAC switch hangs on the first stage's input, and
  training chose codes 1 and 2 at tt, ss_hot and sf_hot. A scratch copy of the delay deck at code 1
  gave 445.5 ps on rising pads against 430.3 ps at code 32 (tt), and 442.2 against 438.8 ps on
  falling pads. Clocking the samplers instead of holding them moved the delay at the real slew by
  0.2 ps at most. The delay deck (``char_delay.sp``) now measures a second receiver at code 0, the parameter file
  carries ``rx_delay_rise_down`` and ``rx_delay_fall_down``, and the model takes the tables of
  the half that a bit's code lies in.
- Strobe launch skew. The strobe transmitter launches rising edges 9 ps (tt) and 11 ps (ss_hot)
  before falling ones. The model launched both edges at their mean, so against the odd sampler it
  put the even one that much too late. In the short lane runs the strobe's rising edges reached the
  pad 12.5 ps before its falling ones at tt and 0.7 ps at ss_hot, where the line's rising edge is
  10 ps slower. The characterisation now reports the skew (``dqs_tx_duty``), and the model
  launches each strobe edge with its own half of it.

The first two were taken together and the third after them, each checked with whole lane runs
(``signoff sim signoff/dq_slice.toml lane --corner C --samples 0 -j 1``, extracted receiver). The
error is the transistor's offset less the model's (UI, even / odd):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Run
     - Commit
     - tt
     - ss_hot
   * - CI's run (before)
     - 8f20b26
     - -0.079 / -0.068
     - -0.133 / -0.115
   * - Clock load and code half (runs lane-tt-1, lane-ss_hot-1)
     - f2efdef
     - -0.013 / +0.004
     - -0.035 / -0.009
   * - With the launch skew (runs lane-tt-2, lane-ss_hot-2)
     - 46ec8fe
     - -0.005 / -0.005
     - -0.023 / -0.019

The other corners were then run once with all three (same command, extracted receiver):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Run
     - Commit
     - Before (CI's run)
     - After
   * - fs_cold (lane-fs_cold-2)
     - 46ec8fe
     - -0.078 / -0.066
     - -0.010 / -0.022
   * - sf_hot (lane-sf_hot-3)
     - d8ea49d
     - -0.066 / -0.071
     - +0.010 / +0.000
   * - ff_cold (lane-ff_cold-3)
     - 23027ec
     - -0.029 / -0.024
     - +0.008 / +0.009

With all three the chosen strobe code rose from 51 to 55 at tt and from 24 to 27 at ss_hot, and
the transistor samplers sit within 0.005 UI of the transistor eye centre at tt (-0.002 / -0.000)
and 0.005 / 0.039 UI early at ss_hot. Every run had 0 bit errors.

What is left comes mostly from VDDR under traffic. In the lane VDDR sits 10 mV (tt) to 17 mV
(ss_hot) below the mission level of the characterisation's VDDR run, and the six first stages with
the victim's pattern pull it down together on every edge. That slows both receivers, and it slows
the data receiver's falling pads, whose first stage pulls its output up from VDDR together with the
others, by about 14 ps more than the strobe's at ss_hot (the short runs above, at CI's codes). The
model has the switching term on the threshold only.

The clock pins cost CPU. The strobe part of the characterisation took 94 to 164 s against 62 s in
CI's run at tt, and the lane bench 1,017 to 1,502 s (``lane_cpu_s`` of the runs above, shared
machine). The model bench at tt (``signoff sim signoff/dq_slice.toml model --corner tt --samples 0
-j 1``, commit 46ec8fe, characterisation reused) trained in 2,491 word clocks with all 8 bits
against 2,484 in CI's run, and its byte skew sweep ended at most 0.026 UI from the common-eye
centre against 0.016 UI, with no failed training. The lane's ``model_error_pct`` rose from 3.1 %
to 5.2 % at tt and fell from 4.6 % to 3.6 % at ss_hot: the model's eye at the sampler input widened
from 0.956 to 0.977 UI at tt, because the delays at code 1 carry a smaller duty-cycle error than at
mid code. The logic bench, which runs on the analytic parameters of the tests, gave the same
figures as in CI's run.

Sampler decision near balance at sf_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the byte's clock pins on the strobe the sampler clock's edge got faster, and the
characterisation at sf_hot then stopped in its sampler part ("not monotonic in the data-edge
offset", lane bench run lane-sf_hot-2 of commit 46ec8fe). On rising data the sampler took the old
bit at 42.9 ps after its clock and the new one at 43.4 ps, one fine step of 0.5 ps later, and the
old one again from 43.9 ps on. So close to balance the regeneration can go either way. The
decision instant now allows the decisions to disagree within 1 ps of the boundary and takes the
midpoint of the first old and the last new decision there. A wider disorder still fails.


CI run time
-----------

CI's run of commit 90eaf50 on a clean clone (``.ci/run`` under ``/usr/bin/time``, 8 cores, with a routing probe of
4 threads and one model bench sharing the machine for its first 14 minutes) took 15,095 CPU seconds and 55 minutes, against the 12,000 s that lets CI
land on a 2-core machine within 120 minutes. The parts below are the benches' own CPU figures from
that run.

==============================================  ==========  ============
Part                                            CPU (s)     Budget (s)
==============================================  ==========  ============
Lane, five corners (characterisation included)  6,366       3,000
Logic flow, FLOW_CORES 4                        2,967       2,400
rx, five corners and 20 mismatch samples        2,268       1,000
Faults (odd_clock_from_even 1,413 of it)        1,667
dly, cal, droop                                 1,014
Model bench beyond the shared characterisation  207
Build, tests, rx_layout and the rest            605
Total                                           15,095      12,000
==============================================  ==========  ============

The lane and the flow are past their own budgets by 3,366 s and 567 s, more than the 3,095 s by
which the run is past 12,000 s, and both stand out of reach with their records (Lane run time,
Logic flow). Three cuts were made on the way and are recorded in their own notes: the rx bench
searches in one ngspice session (the 20 samples from 2,196 to 1,912 s in CI, 1,348 s on a
quieter machine), the flow went from 6,049 to 2,967 s, and the lane's deck runs at trtol 10. The
strobe characterisation now carries the byte's real clock pins (Sampler placement of the model
against the lane), which costs about 90 s more a corner in the lane and in the circuit fault. Two
cuts remain untried. The circuit fault characterises every block again at five corners, although
its patch touches only rx_ckdist, so a cache entry for each part of the characterisation would
save about 650 s and bring that fault's model bench, 250 to 303 CPU s a corner in this run, back
under the 300 s a fault's bench may take. A cheaper strobe deck would save part of the 90 s a
corner. Neither brings the
run under 12,000 s while the lane and the flow stay where they are.

The run was measured again with nothing else on the machine. CI's run of commit 11f260c took
10,995 CPU seconds and 33 minutes on 8 cores, and the 15,095 s above was mostly the load that
shared the machine (up to 1.6 times, as kit notes record), not the benches. In that run the
benches no longer shared a characterisation, the circuit fault aimed at one model bench at tt,
the strobe sweep measured every twelfth code and the lane deck ran at a 10 ps maximum step.

==============================================  ==========  ============
Part                                            CPU (s)     Budget (s)
==============================================  ==========  ============
Lane, five corners (own characterisation)       5,042       3,000
Logic flow, FLOW_CORES 4                        1,859       2,400
rx, five corners and 20 mismatch samples        1,550       1,000
Model, five corners (own characterisation)      952         1,000
Faults (odd_clock_from_even 220 of it)          421
dly, cal, droop                                 696
Build, tests, rx_layout and the rest            475
Total                                           10,995      12,000
==============================================  ==========  ============

The whole run is under its budget. At the 110 CPU s a minute of an earlier clean-clone run pinned
to two cores (8,065 s in 74 minutes, architecture, Budgets), a 2-core machine would take about
100 minutes of CI's 120.
The lane is still past its own budget, and the flow past its 10 minutes of wall time on 4 threads
(11.8 minutes), both out of reach with their records. The circuit fault's model bench took 220 s,
under the 300 s a fault's bench may take.


Lane measurement when bits are lost
-----------------------------------

With 2 kohm in series between the victim's line and its far pad (a weak bump), the receiver at
tt drops isolated bits. The pad eye is still 0.350 UI wide and 166 mV high at vref, but the
receiver output makes 30 crossings where the compared bits carry 63 transitions. The lane bench
then printed nothing of the lane. Its figures were measured one after the other, and the
receiver's duty-cycle error, which pairs each pad edge with an output edge, stopped the bench
with "a rising output edge comes 5934 ps after the pad, past the 1000 ps allowed", so every row,
the error count included, read not measured. Had the bench gone on, the eye between the output's
crossings would have read 0.308 UI, although no sampling phase decides every bit. The comparison
also searched every lag for the fewest errors, so a word or bit that slipped by one position
would still have read 0 errors.

The bench now measures each figure in a block of its own. A figure that can't be measured is
left out, and once every other figure has been printed the bench names it with its reason on
stderr and exits non-zero. The error count comes first and is taken at the designed lag, found
for each run from measured timing as follows.

1. The bits' arrival at the sampler input is the circular mean phase of the output's crossings
   from the launch of the first bit, plus the whole UIs (up to 4 ns) at which deciding every
   compared bit at mid-bit gives the fewest errors.
2. Each received bit's decision instant is its sampler clock edge plus the characterised
   decision delay. The deserialisers fix which edge that is. A word's newest pair is the one
   shifted on the last clke edge before its clk4 edge, its even bit was decided on the clke edge
   before that and its odd bit on the clko edge between the two, and each older pair one clke
   period earlier.
3. The designed bit of each decision is the sent bit whose span at the sampler input holds it.
   The 127 compared decisions must fall in 127 consecutive sent bits.

The shift clock in rx_deser4 passes two more inverters than the load clock, so a word whose clk4
edge comes less than 200 ps after a clke edge may be loaded before that edge's shift. For such a
word the bench works out the designed lag both ways, keeps the one the bits fit and says so on
stderr. The two differ by two bits, so a one-bit slip still shows. The lag found by the search is
printed beside the designed one, with its own error count. The receiver output's crossings are
counted within half a UI of each boundary's arrival between the compared bits and set against
the transitions sent there. Where any boundary differs, the eye is the widest span of phases that
decide every compared bit, which is 0 when a bit is lost, and the sampling offsets, which need an
eye centre, are not measured.

The runs below are the lane bench through `signoff sim` with rx_afe and rx_vddr extracted, on an
AMD EPYC while other simulations shared the machine, so the CPU figures read high. The tt run is
of commit b737635 (strobe code 55, offset codes 1, deck 638 CPU s). The weak bump is a copy of
its run folder with `rbump`, 2 kohm, ahead of the far pad's model, run in ngspice by hand
(10.5 minutes on one thread, CPU not recorded). Both columns of each are the old and the new
lane_figures on the same lane.txt.

==========================  ==============  ==============  ==============  ================
Figure                      tt, before      tt, after       weak, before    weak, after
==========================  ==============  ==============  ==============  ================
prbs_errors                 0               0               not measured    18
bits_compared               127             127             not measured    127
prbs_lag                    -7              -7              not measured    -6
prbs_designed_lag                           -7                              -6
rx_arrival_ps                               513.2                           979.4
rx_crossings                                63                              30
sent_transitions                            63                              63
rx_crossing_faults                          0                               33
eye_width_ui                0.928           0.928           not measured    0
sampling_even_ui            -0.002          -0.002          not measured    not measured
rx_duty_cycle_error_ps      -7.08           -7.08           not measured    not measured
pad_eye_width_ui            0.953           0.953           not measured    0.350
pad_eye_height_mv           1198            1198            not measured    166
energy_pj_per_bit           3.66            3.66            not measured    3.56
==========================  ==============  ==============  ==============  ================

The weak bump lengthens the arrival by 466 ps, so its designed lag is one bit shorter, and the
search agrees. The lane bench of commit 6ead07a at ss_hot (strobe code 27, deck 638 CPU s) and
ff_cold (code 79, deck 925 CPU s) shows the designed lag moving with the corner as well.

==================================  ============  ============  ============
Lane at the trained codes           tt            ss_hot        ff_cold
==================================  ============  ============  ============
prbs_lag and prbs_designed_lag      -7            -10           -6
rx_arrival_ps                       513           737           377
Decisions into their bits (UI)      0.48 to 0.52  0.44 to 0.52  0.49 to 0.53
clk4 after the last clke edge (ps)  855 to 861    977 to 990    756 to 766
==================================  ============  ============  ============

The decisions sit near the middle of their designed bits, so the designed lag has nearly half a
UI of margin either way. At ss_hot clk4 rises only 10 to 23 ps before the next clke edge. The
load still comes ahead of that edge's shift there, because the shift clock's two extra inverters
delay the shift, but that is the margin the word framing has at the slow corner.


Receiver settling after the calibrating receivers' flip
-------------------------------------------------------

At tt, 1.26 V and -40 C the characterisation stopped in its receiver part ("receiver failed: still
moving by 3.76 mV at the end of the run"). We reproduced it with the transmitter, line and
receiver parts of commit 2e0ba1d on the sign-off netlist (extracted rx_afe and rx_vddr), with the
corner's header written by hand. The eight calibrating receivers hold their pads at vref, through
their drivers and their own calibration switches, so they sit within a fraction of a millivolt of
their trip point. VDDR had settled to 1.0038 V by 220 ns and then crept up by another 0.15 mV.
At 382 ns the creep carried all eight across their trip point, their outputs flipped
together and VDDR rose to 1.0076 V, then settled at 1.0052 V, within 2 mV of it 21 ns after the flip
and within 0.5 mV after 56 ns. The kick fell inside the checked tail, the last 0.15 us of the 0.5 us
calibration window. The same flip came at 298 ns at tt and at 325 ns at ss_hot, where its tail
left 1.81 mV in the checked window.

Driving the calibrating pads a few millivolts off vref would not move the receivers off their trip
point in this deck. The calibration switches (0.4 kohm at tt) tie the eight pads to vref, whose
2 kohm source is far weaker than the eight drivers, so vref follows the pads and the receivers
stay balanced. We did not run that variant.

The receiver deck now records the eight calibrating receivers' outputs, and the settling check
finds their flips (a sign change through a band of 0.1 VDD). The checked tail starts no earlier
than 50 ns after the last flip before mission mode and must still last 50 ns, or the part fails
and names the flip's time. VDDR must stay within 2 mV over that tail, and the settling time still
runs from enable to VDDR's last exit from the 2 mV band around the tail's mean, so a late kick
lengthens it. On the same netlist the receiver part then passed at tt, 1.26 V and -40 C with
``vddr_settle`` at 397 ns, against the 2 us of the logic's WAIT phase. At tt the tail is unchanged
and every figure of the part came out the same. At ss_hot the tail now starts at 375 ns, and the
calibration level moved from 0.9295 V to 0.9293 V, with the settling time and the mission level
unchanged.


Strobe characterisation on fewer codes
--------------------------------------

The strobe part now measures every twelfth code in place of every eighth, with four static
periods in place of five and a 9 ps step in place of 10 ps. The choices and their runs are in the
strobe characterisation document. Four settings failed on the way, all in scratch runs of the
strobe part of commit 0216f0e on the sign-off netlist.

Three static periods at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With three static periods the static run stopped at ss_hot ("code 0: delay still moving
(-25.6 ps)"). Code 0 takes 2.2 ns there, more than two strobe periods, and the first output pulse
after the start is lost, so three input edges gave two output pulses and the first of them still
carried the start. Four periods passed at both corners, and the sweep's tables with three or four
static periods differed by at most 0.02 ps at tt, since the static run only times the switches.

Pulse check on moves of sixteen codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every sixteenth code the sweep stopped at ss_hot ("clko lost or gained a pulse near period
3"). The check took any change of more than a quarter period between neighbouring periods as a lost
or gained pulse, and a move of sixteen codes adds 324 to 337 ps at ss_hot. The check now subtracts
the change that the move should give, the line's mean step from the static run times the loads on
at each edge, and keeps the quarter period on what is left. In the failed run what was left
stayed within 20 ps, and a lost pulse still shows as a whole period.

Sixteen codes at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~

Every sixteenth code kept the tables within 0.9 ps of the eighth-code ones at tt, but at ss_hot
code 8 came out 2.0 ps off, against the 1.5 ps we allowed. Code 8 sits on one of the line's
outliers, which an interpolation over sixteen codes cannot follow. Every fourteenth code left
1.7 ps there and every twelfth 1.3 ps, so the sweep measures every twelfth code.

Coarse time steps
~~~~~~~~~~~~~~~~~

A 40 ps step in the static run stopped it at tt ("code 0: delay still moving (28.9 ps)"), so the
static run keeps 20 ps. The sweep's 10 ps step put the measured codes up to 3.7 ps later than a
run at trtol 1 and 5 ps at tt, more than the 3 ps we hold them to, and 9 ps keeps them within
2.7 ps.

Benches sharing one characterisation
------------------------------------

The model and lane benches at a corner, the code sweep and the drift bench used to read one
characterisation from a cache under ``build/characterisation/``, keyed by a hash of what it read.
Whichever bench ran first made it, and the others printed its figures again as their own. The key
left out the kit's model cards and the simulator, and the release run of commit 90eaf50 took the
entry that CI's run had made minutes before, so it showed nothing that CI had not. A bench that
prints a figure must have measured it in its own run.

The cache and everything that read or wrote it are gone. Every bench characterises the corner in
its own run folder, and nothing a bench writes outlives its run. The characterisation now costs
in both the model and the lane bench, so it was made cheaper. The strobe sweep measures every
twelfth code (the strobe characterisation document has the comparison), and the lane takes the
driver's output resistance, edge and launch time from the characterisation's transmitter part
rather than from two decks of its own. The circuit fault ``odd_clock_from_even`` reruns a model
bench at every corner of its row, so it now aims at ``training_bits_tt``, the same figure and
limit as ``training_bits`` at tt alone, and costs one model bench in place of five.

Lane time step judged against the previous setting
--------------------------------------------------

The lane deck ran at trtol 10 and 20 ps maximum step. trtol 10 was taken because it moved the
sampling instants by at most 0.0044 UI from the run at trtol 7, which was the setting before it.
That comparison showed only that the two settings agreed. At 20 ps the maximum step, not trtol,
limits the strobe path's accuracy, so both runs carried nearly the same error, and neither was
compared with a converged run.

The lane reference (``make lane-reference``, Lane time-step convergence) runs the same deck with
the same include files and codes at trtol 1 and 5 ps. Against it the old setting put both samplers
7.4 to 8.0 ps late at tt and ss_hot, because the sampler clocks came out 8.5 to 9.1 ps late while
the data at the samplers moved about 1 ps. The lane and drift decks now take their time step from
``lane_numerics.inc``, which the lane bench writes, and run at trtol 10 and 10 ps. That keeps both
sampling instants within 2.8 ps of the reference at both corners, for 8 to 12 % more deck CPU at
tt and 26 to 32 % at ss_hot, which takes the lane bench past its 1,000 s at the slower corners. A
time-step setting is now judged against the reference, not against the setting it replaces.

Sampler decision near balance at sf_hot
---------------------------------------

CI's run of commit 61d7fba stopped the model and lane benches at sf_hot in the characterisation's
sampler part: "the sampler's decisions are not monotonic in the data-edge offset". On rising data
the fine sweep read old at 42.38 and 42.89 ps and new at 43.40 ps. The sampler near balance may
decide either way within two fine steps of its boundary, and the check allowed exactly 1 ps for
that, but the offsets it compares are measured from the waveforms, and they step by 0.47 to
0.54 ps for the planned 0.5 ps at the five corners. Two steps measured 1.02 ps. The strobe
sweep's new time step moved the clock edge that the sampler part takes from the strobe part,
which moved the balance point by a fraction of a step.

The span is now two fine steps plus 0.1 ps for the measured offsets' scatter (1.1 ps), and a flip
three steps from the boundary still fails. The decision instant at sf_hot came out 42.76 ps (rise
42.89, fall 42.64), the midpoint of the first old and the last new decision, as before.

Resistor heads and bodies in the reduced netlist
------------------------------------------------

The layout draws rx_vddr's XRREF as 25 rsil strips of 0.5 by 28 um and XRZ as 50, joined in
Metal1, and every strip carries its own pair of contact heads. The reduction joined each chain
into one strip of the summed length, and the schematic drew the same single strips (700 and
1,400 um). The kit's rsil adds the heads' resistance once an instance, so the joined strip is
shorter in ohms than the chain. Operating points of the kit's rsil at tt give 394.9 ohm for one
28 um strip, 9,873 ohm for 25 of them and 9,441 ohm for one 700 um strip. XRREF therefore came out
4.4 % low (23.9 R_os units where 25 are drawn), and since vref across XRREF sets the DAC current,
every DAC step that the rx bench signed off was about 4.6 % above the drawn one. XRZ came out
18,864 ohm against 19,746.

The reduction also took each strip's body out as a floating conductor. Magic gives the poly
between a strip's heads a net of its own that only capacitors touch (2.49 fF to vss, 0.68 fF to
each neighbouring body), and the star-mesh transform left only those capacitors in series.
rx_vddr's wire capacitance fell from 850 to 607 fF.

The reduction now keeps every rsil strip as Magic writes it, so rx_vddr has 75 resistor instances
where it had 2, and the chain's joints stay nets. The schematic draws XRREF as 25 and XRZ as 50
strips of 28 um. A floating net beside both heads of a strip is taken for that strip's body. Its
capacitance to vss is dropped because the kit's rsil carries the same capacitance from the strip
to its body terminal (2.77 fF a strip at tt in an AC run of the kit's model, against Magic's
2.49 fF). The rest of its capacitance is split in halves onto the strip's two ends, where the kit
places its own. Of rx_vddr's 850.2 fF of extracted wire capacitance, 647.0 fF is written, 189.2 fF of body to vss is left to
the kit's model, and 14.0 fF lands on both plates of one joint and is dropped. LVS of both blocks
against the new schematic passed (``signoff run signoff/rx_layout.toml --only drc,lvs``, DRC
clean too).

The rx bench ran at the five corners on the extracted receiver, before the fix at commit 40c3166
and after it at commit bb78b19 (``signoff sim signoff/dq_slice.toml rx --corner C --samples 0``).
The before run gave the same figures as the README's table.

=====================================  =====  ======  =======  =======  ======
rx bench, extracted                    tt     ss_hot  ff_cold  fs_cold  sf_hot
=====================================  =====  ======  =======  =======  ======
DAC step before (mV)                   2.23   2.19    2.26     2.08     2.35
DAC step after (mV)                    2.13   2.13    2.16     2.00     2.26
DAC range each way before (mV)         67.5   66.5    68.5     63.5     70.5
DAC range each way after (mV)          64.5   64.5    65.5     61.5     67.5
=====================================  =====  ======  =======  =======  ======

The step fell by 3.0 to 4.4 % (4.4 % expected from the resistance). The bench reads each threshold on a 1 mV DC sweep, so the step
resolves to 1/62 mV. At fs_cold the bench's single-receiver deck rerun by hand at 0.05 mV steps
gave 2.002 mV and a range of 62.0 mV, so fs_cold sits at the bottom of the architecture's 2 to
3 mV with 0.1 % to spare. The threshold rows stay met with the same figures (before trim 3, 3, 1,
1 and 7 mV, after trim 2.5, 1.5, 1.5, 0.5 and 3.5 mV), the duty-cycle error moved by at most
0.1 ps, and the droop bench after the fix gave 17.6 mV at ss_hot and 15.3 mV at fs_cold (limit
30 mV). The mismatch samples and the lane were not rerun.

Narrow pulses swallowed in the receiver's first stage
-----------------------------------------------------

The rx bench now sends isolated pulses to ten receivers on one VDDR loop, each pulse from a pad
resting at a rail through the driver's 40 ohm and 180 fF, with each edge taking the driver's
55 ps 20-80 % edge from rest to peak whatever the amplitude. The width is the time the pad spends
past the receiver's mid-code threshold, and five bisection steps from 0 to 400 mV find the
smallest amplitude past the threshold that flips rxp-rxn past half the supply within 2 UI of the
pulse's end. Each figure is the upper end of its last 12.5 mV step.

At every corner but ff_cold an isolated 1 UI pulse needs more than the 150 mV of the
``rx_sensitivity`` row (rx bench, extracted receiver, commit 6981204):

===============================================  =====  ======  =======  =======  ======
mV past the threshold                            tt     ss_hot  ff_cold  fs_cold  sf_hot
===============================================  =====  ======  =======  =======  ======
0.75 UI, rising / falling pad                    275    362.5   200      250      300
                                                 175    287.5   112.5    137.5    225
1 UI, rising / falling pad                       200    262.5   137.5    175      212.5
                                                 125    187.5   87.5     100      162.5
1.5 UI, rising / falling pad                     112.5  162.5   75       112.5    112.5
                                                 87.5   125     62.5     75       100
===============================================  =====  ======  =======  =======  ======

A 0.25 UI pulse was not taken 400 mV past the threshold at any corner, nor a 0.5 UI pulse except
at ff_cold (312.5 and 175 mV) and fs_cold (375 and 225 mV).

The pulse dies in the first stage. In a probe at tt on the schematic, a 1 UI rising pulse 200 mV
past the threshold pulled n1 from 0.97 V only to 0.29 V, at about 2.6 mV/ps, and s2 reached
0.75 V and s3 0.37 V before the pad came back. c4 rose to 0.26 V and rxp never moved, so the
keeper and the output stages are not involved. At 100 to 200 mV of overdrive the 0.3 um XM1N
carries a few tens of microamps more than the pull-up, and until n1 is about 0.3 V below n1p,
XM1L also ties n1 to n1p, the drain of the 20 um XM1P, which has to come down with it. A falling
pad pulse needs less because n1 rises through XM1P and the limiter at up to 0.7 of the NMOS's
full current.

We tried sizing alone, on the schematic at tt, where the figure was 219 mV rising and 131 mV
falling. The whole first stage doubled (XM1N, XM1P and XM1L, so that the replica's ratios still
hold) gave 181 mV. XM2N halved, which moves the second stage's trip towards VDDR, gave 200 and
150 mV, and both together 162.5 mV. XM1L four times wider with the pbias diode in rx_vddr to
match (so that n1 leaves n1p sooner) gave 275 mV, and a 6 fF MIM from s3 back to n1p 250 mV. No
sizing brings ss_hot's 262.5 mV under 150 mV, so the receiver is unchanged and the row stands as
a miss. The first stage needs several times its transconductance per unit of node capacitance at
100 to 200 mV of overdrive, with the replica in rx_vddr following it.

XM5P and XM7P conduct at sf_hot
-------------------------------

With its pad at rest each receiver draws 0.013 uA from VDD at tt, 0.039 at ss_hot, 0.058 at
ff_cold and 0.0002 at fs_cold, but 4.59 uA at sf_hot (rx bench, ``vdd_static_low_ua`` and
``vdd_static_high_ua``, extracted receiver, commit 6981204). At sf_hot VDDR sits at 0.869 V and
VDD at 1.26 V. Whichever of x4 and x6 is high sits at VDDR, so the PMOS of XM5 or XM7 sees 0.39 V
of gate drive, about its threshold there. An operating point on the schematic at sf_hot, with a
zero-volt source in each of their sources, put 4.55 uA of the 4.64 uA through XM5P (pad low) or
XM7P (pad high). Nine receivers draw about 41 uA (52 uW) from VDD this way. XM5N and XM7N hold c4
and c6 within a few millivolts of ground, and none of the current flows in VDDR.

Cross-coupling the two PMOS gates to the opposite output (XM5P's gate to c6, XM7P's to c4)
removes the static path, but on the schematic at tt it moved the PRBS delay from 472 to 683 ps,
the duty-cycle error from 1.8 to 23.5 ps and the data-dependent jitter from 4.1 to 37 ps, so it
was not kept. The current is left as it is, and the datasheet states it.

Pulse term in the byte model
----------------------------

The model now swallows the pulses that the receiver's first stage swallows. The first version
filtered the overdrive with a first-order pole and took a crossing only once the filtered value
passed a minimum overdrive, with both fitted to the pulse curve. It broke training: the model
bench at tt (commit 4e87b00) trained 0 of 8 bits, because in calibration the input sits within a
few millivolts of the threshold, never builds the minimum overdrive, and no receiver ever
decided.

The term now gathers area instead. After each crossing the model waits a dead time, then sums the
overdrive times the step, and the output transition goes ahead once the sum reaches an area. A
crossing back before then drops the pulse. Any steady overdrive still decides, after area over
overdrive. The characterisation's pulse part runs one deck with four receivers on the VDDR loop,
each taking a ladder of isolated pulses, 300 and 120 mV past the mission threshold for each
polarity, with widths stepping by about 40 %. The narrowest width taken at each amplitude gives
two points of the curve, and the dead time is the one at which both points' pulses hold the same
area past it (zero where the narrow pulse holds no more area than the wide one even without a
dead time, and then the larger area stands). Taking the narrowest width taken keeps the model on
the safe side.

Against the rx bench the term is pessimistic for rising pulses and close for falling ones. The
parameters come from the model bench at tt (commit 171623f) and ss_hot (commit 2d466b8), and at
ff_cold from the pulse part run by hand on the rx bench's netlists at commit 171623f. The model's
1 UI figures follow from them for the rx bench's pulse shape.

=======================================  =====  ======  =======
                                         tt     ss_hot  ff_cold
=======================================  =====  ======  =======
Dead time, rising / falling pad (ps)     0      189     0
                                         95     129     62
Area, rising / falling pad (mV ns)       110    91      79
                                         48     63      34
1 UI in the model, rising (mV)           232    300     164
1 UI in the rx bench, rising (mV)        200    262.5   137.5
1 UI in the model, falling (mV)          119    174     80
1 UI in the rx bench, falling (mV)       125    187.5   87.5
=======================================  =====  ======  =======

With the term the model bench trained 8 of 8 bits in at most 2,491 word clocks at tt and 2,487
at ss_hot, as before the term. The pulse part took 9.4 CPU s at tt and 7.5 s at ss_hot in those
runs, read with other work on the machine (up to 1.6 times high). The lane bench at ss_hot with the term
(commit c500086, extracted receiver) met each of its rows, with 0 errors in 127 bits, strobe code
27, an eye width of 0.914 UI at the sampler input and 3.7 % between the model copy and the
transistor lane.

VDDR loop margins with the byte toggling
----------------------------------------

The loop bench (``bench/loop.py``) breaks the VDDR loop at the gate of the error amplifier's input
device, the NMOS on ``vlt``, and measures the loop gain by double injection (Middlebrook): a
series voltage source and a shunt current source at the break, one AC run each, combined as
T = (Tv Ti - 1)/(Tv + Ti + 2). The byte hangs on VDDR as in the rx bench, eight data receivers
and the strobe's behind the driver's 40 ohm and 180 fF of pad, with vref through 2 kohm. We
measure three states. In mission idle every pad rests low. In calibration the drivers are off,
the pads hang on vref through the calibration switch, and a six-step search in the same session
finds the trip code, after which receivers 1 to 4 sit one code past it and 5 to 8 one code
short of it. Codes right next to the trip gave a loop gain of -10.8 at ff_cold, an operating
point that only balances, so the bench keeps one code away from them. For toggling we first run every bit at
2 Gb/s (1010, half the bits in each phase) with the strobe, read the receivers' extra VDDR
current, and measure the idle byte with that current plus the 100 uA step drawn as a DC sink.

With XRZ at 50 units of 28 um (about 19.7 kohm) the loop kept 49 to 58 degrees in idle, but with
the toggling byte's 485 to 535 uA only 20 to 24 degrees at four corners (ff_cold 20.3, tt 19.7,
ss_hot 23.6, sf_hot 20.5, fs_cold 41.5; the loop bench as first written, on the extracted
netlists of commit 40c3166). VDDR rang at about 100 MHz for more than 20 ns after the byte
started toggling at ff_cold, with trap at a 25 ps maximum step, and settled to no 1 mV band.

XRZ times the pass device's gate capacitance puts a pole on ``pg`` near 50 MHz. The crossover
rises with the pass device's transconductance, from 45 MHz idle to 86 MHz toggling at ff_cold,
and runs into that pole, while the phase falls through -180 degrees near 120 MHz at every load.
A hand sweep of a DC load on VDDR in the same deck at ff_cold gave 49, 40, 34, 25 and 14 degrees
at 0, 100, 200, 400 and 800 uA.

XRZ is now 18 units (about 7.1 kohm). The pole moves up by the same factor as the mid-band gain
falls, so the crossover drops and the phase there improves. The loop bench on commit a956f2c gives
54 to 59 degrees idle, 50 to 70 degrees toggling and 59 to 94 degrees in calibration at the five
corners.

The slower loop costs droop. The droop bench's toggling case rose from the datasheet's 18.2 to
25.4 mV at ss_hot and from 15.6 to 18.9 mV at fs_cold (limit 30 mV, commit 743b67e). The rx bench
at the five corners kept every threshold and moved the duty-cycle error by at most 0.2 ps, while
its data-dependent jitter rose by 0.3 to 1.4 ps (7.4 to 8.8 ps at ss_hot). With every bit at 1010
and the 100 uA step at once, VDDR dips 40 to 66 mV and comes back to a tenth of the dip in 22 to
34 ns, after which it still creeps up by as much as 0.45 mV/ns at ss_hot (loop bench, commit
9afa17f). The change moved the lead-lag zero (XRZ with XCZ) from about 3 to about 9 MHz, away
from the pole it was placed against, which is the likely source of that slow tail.

The 1010 pattern has twice the transitions of PRBS7, and even before the change it dipped VDDR by
26 to 43 mV without the step, past the 30 mV of the droop budget, so the droop row holds for
random data only. A training or clock-like pattern on all eight bits needs more decoupling, or a
compensation that keeps the crossover up without leaning on the pole of ``pg``. A larger XCZ
would bring the zero back down, but it does not fit beside the vref capacitors without a redraw.

Calibrating receivers moving VDDR at ff_cold
--------------------------------------------

The receiver part of the characterisation (``char_rx.sp``) integrates with gear because trap
showed VDDR moving by 5 to 7 mV in calibration at ff_cold. We ran its calibration window (enable
at 5 ns, 0.5 us in calibration, all eight receivers at mid code with their pads on vref) at
ff_cold on the extracted netlists of commit 40c3166 four ways, by hand from ``char_rx.sp`` with
its data include written as the characterisation writes it.

============================  =============  =============  ============  ============
VDDR peak to peak (mV)        gear, 10 ns    trap, 10 ns    trap, 100 ps  gear, 100 ps
============================  =============  =============  ============  ============
200 to 300 ns                 0.06           0.80           5.39          5.41
300 to 400 ns                 0.01           1.02           3.57          3.57
400 to 500 ns                 0.00           4.66           1.00          1.00
Receiver flips after 100 ns   0              1              11            11
CPU (s)                       8              7              56            56
============================  =============  =============  ============  ============

The CPU figures were read while other work shared the machine, so they may run up to 1.6 times
high. At a 100 ps maximum step trap and gear agree to 0.02 mV. Trap at a 20 ps maximum step over
the first 300 ns (169 CPU s) gave the same 5.39 mV between 200 and 300 ns and the same 11 flips,
each within 1.2 ns of its time at 100 ps, so 100 ps has converged. What moves VDDR is the eight calibrating
receivers flipping together at their trip point, in bursts about 8 ns apart, each flip kicking
VDDR by 2 to 3 mV through their crossing current. At the characterisation's 10 ns maximum step
gear steps over the flips, and trap adds its own point-to-point ringing of about 0.8 mV on top
of one late flip. So the 5 to 7 mV was neither the loop ringing on its own nor trap's numerical
ringing. It is real, it needs a small time step to show, and gear only hid it. We keep gear,
since at a step that resolves the flips it gives trap's answer and it still starts the byte
where trap stalled at tt. The characterisation's VDDR checks in calibration see none of this at
10 ns. The loop bench's calibration state avoids the trip for the same reason. Right at the trip
the AC answer has no meaning, since the bench read a loop gain of -10.8 there.

With XRZ at 18 units the same run (trap, 100 ps, commit 743b67e) gives 38 flips and 10.2 mV peak
to peak between 200 and 400 ns, twice the old figure. The lower crossover leaves VDDR's impedance
higher in the tens of MHz, where the flips repeat. Receivers spread by mismatch or trimmed to
within a code of their trip sit off this point, and the search reads the sampler outputs, for
which either answer at the trip is right within an LSB.

DAC residue moved the shared reference during calibration
---------------------------------------------------------

While the eight DQ receivers searched their offset codes together, vref moved by 22.2 mV at tt and
48.2 mV at ff_cold through its 2 kohm source (rx bench, extracted, commit 40c3166, figure
``vref_cal_shift_mv``), and by 14.7, 3.4 and 42.0 mV at ss_hot, fs_cold and sf_hot in the CI
run of that commit. VDDR and the strobe receiver's threshold moved with it, and a sixteen-bit
version that shares vref between two bytes would carry one byte's calibration into the other's
threshold in mission mode.

We measured one receiver at code +31 with its pad on an ideal 0.6 V through the calibration
switch, with ammeters on the PMOS diode, the mirror output and the sink array (scratch deck on
the schematic of commit 40c3166):

============================================  ===========  ===========
One receiver at code +31                      tt           ff_cold
============================================  ===========  ===========
Source array into the PMOS diode (uA)         180.5        267.5
Mirror output into the pad (uA)               176.3        262.5
Sink array from gin (uA)                      171.2        251.0
Net into the reference (uA)                   5.1          11.5
Net into the reference at code -31 (uA)       3.4          8.6
Diode pd (V)                                  0.59         0.65
Sink sn (V)                                   0.32         0.33
Mirror output sp (V)                          0.79         0.80
============================================  ===========  ===========

The sink array's drains sit about 0.3 V below the source array's, so with 1 um unit cells it
delivers 5 to 6 % less than the source array. The mirror's output has less drain voltage than
its diode and gives back 2 % of that. Both errors are systematic, so every receiver pushes the
same sign of current into the reference, and eight of them at 16 LSB on the search's first
magnitude step add up to the shift above. Unit-cell mismatch adds a random part. With the kit's
mismatch at 20 fixed seeds at tt (the same scratch deck with eight receivers at code +31), a
receiver's residue is 5.0 uA on average with a standard deviation of 1.9 uA (0.5 to 9.7 uA), and
the byte's eight add to 31 to 50 uA. Equal drain voltages in the two halves (cascodes) would take
out the mean, but the random part alone would still move vref by about 11 mV (one standard
deviation of the byte's sum, through 2 kohm), far above one DAC step. An NMOS cascode tried
earlier (DAC residue during the search) also traded one corner's error for another's.

The fix is a calibration buffer in rx_vddr, one per byte. The calibration switches of every
rx_afe now tie the pad to a new node vcal, which the buffer holds at vref, so vref feeds only
gates. The buffer is an NMOS pair of the VDDR amplifier's size (20u/2u) on a 5 uA tail, with a
3u/1.5u PMOS mirror load, driving a PMOS common-source output (80u/0.5u) against a 200 uA NMOS
sink. The sink takes twice the largest residue of eight receivers at full code, because the
residue always flows into vcal. A 20 um square Miller cap across the output stage sets the
crossover, and vcal carries the 70 by 48 um cap that vref had for the pads' kicks. vref keeps a
70 by 25 um cap against the kick of the amplifiers' inputs. The mirror load's size puts its
gate voltage near the output device's, which holds the buffer's systematic offset within 1.7 mV.
The buffer draws 205 uA from vdd.

Loop gain at the pair's feedback gate (cal_buffer bench, schematic of rx_vddr with the extracted
rx_afe, eight receivers calibrating at code +31, then idle):

=====================================  =====  ======  =======  =======  ======
cal_buffer bench                       tt     ss_hot  ff_cold  fs_cold  sf_hot
=====================================  =====  ======  =======  =======  ======
Phase margin, calibrating (deg)        61.6   66.0    57.4     60.5     64.7
Phase margin, idle (deg)               62.2   66.5    56.8     59.5     64.9
Crossover, calibrating (MHz)           10.8   7.5     14.0     13.7     7.9
DC loop gain, calibrating (dB)         44.2   42.1    43.1     45.6     40.6
vcal from vref, calibrating (mV)       -0.36  -0.77   0.45     -0.96    0.60
vcal from vref, idle (mV)              -1.15  -1.69   -0.75    -1.05    -1.26
=====================================  =====  ======  =======  =======  ======

With the buffer, vref moves by less than 1 uV while the byte trims, at every corner (rx bench,
extracted, commit df7e84e, row ``rx_vref_cal_shift``):

========================================  =====  ======  =======  =======  ======
rx bench, extracted                       tt     ss_hot  ff_cold  fs_cold  sf_hot
========================================  =====  ======  =======  =======  ======
vref shift while eight bits trim (mV)     0.000  0.000   0.000    0.000    0.000
Threshold from vref before trim (mV)      3.0    3.0     1.0      1.0      7.0
Threshold from vref after trim (mV)       0.5    1.5     1.5      0.5      1.5
Largest trim code (LSB)                   1      1       0        0        2
Duty-cycle error (ps)                     9.7    2.8     8.1      9.7      7.5
========================================  =====  ======  =======  =======  ======

The buffer's own offset now goes into the trimmed threshold, which is why the trim codes are no
longer all zero at the nominal corners. In the 20 fixed-seed mismatch samples at tt (rx bench,
extracted, commit df7e84e, ``--samples 20 -j 2``) vcal sits -2.5 to +1.9 mV from vref at the
last search step, the worst receiver is 0.5 to 5.5 mV from vref after trim (limit 15 mV) and 9 to
35 mV before it (limit 40 mV), and vref moves by less than 1 uV in every sample. The samples took
43 to 419 CPU seconds each, 1,543 s in all, on a shared machine (up to 1.6 times what they take
alone). The droop bench (extracted, commit df7e84e) gives 18.0 mV of VDDR
droop at ss_hot and 19.6 mV at fs_cold (limit 30 mV), and the kick on vref with nine pads
switching fell from 3.7 and 4.0 mV to 0.23 and 0.37 mV. At fs_cold the droop was 15.6 mV on
commit 40c3166 (same bench and netlist), but the lowest VDDR while the byte toggles moved by only
1.2 mV (1,026.7 to 1,025.5 mV). The droop is measured from VDDR just before the toggling starts,
and there the old vref still sat 1.1 mV low from the calibration switches' kick, which held VDDR
2.8 mV lower. On the schematic the droop went from 21.8 to 20.2 mV.

The cal bench (one DQ receiver calibrating on the running strobe, run as ``make cal`` runs it,
extracted receiver, commit df7e84e) read all ones two codes below the trip and all zeros two codes
above at ff_cold (trip code 32) and sf_hot (trip code 2), with vref within 0.23 mV over the run.
The runs took 311 and 277 CPU seconds on a shared machine. The table of loop gain above came from a
first form of the cal_buffer bench, which opened the loop at XMC1's gate in a copy of rx_vddr's
schematic, taking the extracted cell for one without names. The extracted cell keeps its net
names, so the bench now finds the pair's feedback device by its nets (gate vcal, source ctail), as
the loop bench finds the regulator's, and opens the loop in the configured, extracted rx_vddr. On
commit f7b7fa4 that gave 60.2, 64.6, 55.4, 58.2 and 63.4 degrees at tt, ss_hot, ff_cold, fs_cold
and sf_hot, within 1.4 degrees of the schematic.

The lane bench at tt (extracted receiver, commit cb2e9c3, whose circuits are those of df7e84e)
carried its 127 bits without error with an eye 0.93 UI wide, and vref stayed within 0.33 mV of
0.6 V. The slice's energy rose from 3.66 to 3.79 pJ/bit (limit 12), about what the buffer's
205 uA from vdd adds. The run took 719 CPU seconds on a shared machine. The model bench at tt on
the same commit trained all eight bits. The lane and model benches ran at tt only.

Clock and retiming wires
------------------------

The sampler clocks clke and clko, rx_clk4 and each bit's retiming nets carried no wire
capacitance in the lane, the drift and cal benches or the strobe characterisation, although
clk_div's output buffer was sized for 500 um of wire and the deserialiser outputs for 25 fF.
rx_chain hung lumped capacitors of its own on the clocks (390, 310 and 164 fF), and four benches
each carried a private copy of another bit's clock load. The wires now sit in the parents that
wire the leaves, and every bench takes them from there.

================  ===================================================================  ===========================
Parent            Holds                                                                Used by
================  ===================================================================  ===========================
dqs_clocks        rx_ckdist, clk_div and the trunks of clke, clko and rx_clk4          dqs_rx, char_strobe, rx_chain
dq_rx_sample      both samplers and retiming latches with the bit's own wires          dq_rx_retime, dq_rx_clock_load
dq_rx_retime      dq_rx_sample, both deserialisers and their output wires              dq_rx, rx_chain
dq_rx_clock_load  dq_rx_sample and the deserialisers' clock buffers, as a bit's load   dq_rx_load, char_strobe, rx_chain
dq_rx_load        rx_afe and dq_rx_clock_load, as another bit on VDDR and the clocks   lane, drift, cal
================  ===================================================================  ===========================

The byte's nine bumps (eight DQ bits and the strobe) sit at a 55 um pitch, as an interposer's
micro-bumps in two staggered rows do, and each receiver is placed in its own 55 um lane behind its
bump (Drawn receiver), so the byte spans about 500 um. The strobe's lane is in the middle. Its
clock split drives three trunks that run the byte's length on Metal3, and each bit takes a short
Metal2 branch into its lane. We took the capacitance per um from the kit's Magic extraction rules
for a 1 um track over Metal2 that covers half of it, with neighbours 1 um away on both sides:
39.6 aF/um of area (67.2 aF/um2 to Metal2, 12.0 to the substrate), 80.9 aF/um of fringe on two
edges, and 78.9 aF/um of sidewall (37.7/(s - 0.045) aF/um a side at s = 1 um), about 0.2 fF/um.
Metal2 comes out alike, so every wire below is taken at 0.2 fF/um.

=================================  ================  ===========================  =======
Net                                Parent            Length                       C (fF)
=================================  ================  ===========================  =======
clke, clko, rx_clk4 trunk, each    dqs_clocks        500 um, Metal3               100
Delay line to the clock split      dqs_clocks        50 um, Metal2                10
clke, clko, rx_clk4 branch, each   dq_rx_sample      40 um, Metal2                8
rxp, rxn                           dq_rx_sample      80 um, Metal2                15
se, so                             dq_rx_sample      20 um, Metal2                4
latched_even, latched_odd          dq_rx_sample      20 um, Metal2                4
qe3 to qo0                         dq_rx_retime      110 um, Metal2, a flip-flop  25
=================================  ================  ===========================  =======

Each sampler clock and rx_clk4 thus carry 164 fF of wire in a byte of eight bits. The capacitors are
lumped at the nodes. Metal3's 88 mohm/sq puts 22 ohm between the clock split and the farthest bit,
about 2 ps across the trunk and its share of the pins, which the lumped estimate leaves out.

With the wires the lane bench met every one of its rows at tt, ss_hot, fs_cold and sf_hot, with no
bit error in 127 at the designed lag. Against the CI run of commit 11f260c in the README, the strobe
path's extra load moved the trained code down by two at each corner, and the eye width at the
sampler input stayed within 0.001 UI. The model's strobe path carries the same wires, so it still
places the samplers where the transistors put them (the sampling errors against the model moved by
at most 0.001 UI). The wires cost 0.26 to 0.30 pJ/bit. The table gives each sampler's decision
instant from the eye centre and its error against the model. The cal bench at tt gave codes 2 and 34
around 32 as before, rx_chain decoded every bit at the five corners and at ss and -40 C, and the
drift bench at ss_hot_low (trained at 1.26 V, the lane at 1.14 V and code 43) made no error in 127
bits.

=====================  ===================  ========  ======================  ======================  ===============
Lane bench, extracted  Strobe, offset code  Eye (UI)  Even, odd sampler (UI)  Against the model (UI)  Energy (pJ/bit)
=====================  ===================  ========  ======================  ======================  ===============
tt, 11f260c            55, 1                0.930     -0.012, -0.011          -0.014, -0.015          3.66
tt, wires              53, 1                0.930     -0.025, -0.023          -0.014, -0.015          3.94
ss_hot, 11f260c        27, 1                0.919     -0.016, -0.051          -0.034, -0.030          3.18
ss_hot, wires          25, 2                0.919     -0.043, -0.076          -0.035, -0.030          3.44
fs_cold, 11f260c       37, 33               0.894     -0.054, -0.006          -0.019, -0.030          3.28
fs_cold, wires         35, 33               0.894     -0.068, -0.019          -0.020, -0.031          3.54
sf_hot, 11f260c        24, 2                0.948     +0.030, -0.055          -0.004, -0.011          4.03
sf_hot, wires          22, 2                0.948     +0.019, -0.066          -0.004, -0.012          4.33
=====================  ===================  ========  ======================  ======================  ===============

The runs were ``signoff sim signoff/dq_slice.toml lane --corner C --samples 0 -j 1`` of commit
b2a5df8 (tt, ss_hot), 8918bd4 (fs_cold) and e540059 (sf_hot), all with the same lane deck and bench,
with rx_afe and rx_vddr extracted, while other simulations shared the machine. The drift run was
``signoff sim bench/drift_corners.toml drift --corner ss_hot_low`` of commit e540059. The model
bench at tt of commit 8918bd4 trained every skew case in at most 2,483 word clocks, with the skew
sweep's largest distance from the common-eye centre 0.019 UI and no failed training.

The retiming margins all stay positive (datasheet, Retiming). The one that the wires move most is
the parallel load against the shift. rx_clk4 comes from clko through the divider, so its edge moves
against the shift edge with the load on either path. In the CI run clk4 rose 10 to 23 ps before the
next clke edge at ss_hot (Lane measurement when bits are lost). With the wires it rises 57 to 70 ps
after that edge, and the deserialisers' load clock comes 15 ps after their shift clock in the lane
at ss_hot, 9 to 22 ps after it in the drift run at ss and 1.14 V and 40 ps after it in rx_chain at
ss_hot, while at fs_cold it comes 36 ps before it. The lane bench's designed lag at ss_hot then had
to choose between the two word framings, and the bits fit the lag that the search found. The
parallel register still takes its bits before the shift register's outputs move, with 92 ps of hold
at ss_hot and 112 ps at ss and -40 C in rx_chain, and 211 ps at tt, where the load comes 114 ps
before the shift. No buffer was resized.

Note that the order of the two edges is not held over the corners. The load comes before the shift
at tt, fs_cold and sf_hot and after it at ss, but which bits a word holds does not follow that
order. The parallel register takes the shift register's outputs as they were before the shift edge
as long as the load comes earlier than the shift register's clock-to-output delay less the
register's hold, and the 92 ps of hold at ss_hot (the latest load of the five corners, since the
load's path through the divider is the longer one) is the margin that a supply or temperature
change in mission must not use up. A word would slip by one bit of each deserialiser only past it.
The load edge sits about 400 ps from the centre of its window, so taking the divider's clock from
clke in place of clko (load edge about 400 to 500 ps after the shift at every corner) would centre
it. That moves the word framing that the model, the characterisation and the lane's designed lag
assume, and has not been done.

VDDR dip with every bit toggling 1010
-------------------------------------

With every bit toggling 1010 and the 100 uA step at once, the loop bench showed VDDR dipping 40 to
66 mV below its rest value over the five corners (commit 9afa17f), against the 30 mV of the droop
budget, which the row ``vddr_toggle_droop`` now holds at every corner. The byte's step is about
500 uA at ss_hot and 560 uA at ff_cold. Two parts add up in the dip, since it is taken from VDDR at
rest. The first is the load regulation. An operating point at ss_hot (the loop bench's deck,
schematic) put VDDR 15 mV lower with 500 uA more load, with the pass gate moved by 157 mV and VLT
9.5 mV below vref, so the amplifier gives a gain of only about 17 there. The second is the
transient, set by the decap and by the mid-band gain of the pass gate's load (XRZ), because the
crossover cannot rise past the pass gate's pole.

We tried each candidate in the loop bench at ss_hot, the corner with the largest dip, on the
schematics of rx_vddr and rx_afe from a scratch configuration (commit 9151eed with the change
applied, one run each with ``--schematic``). Each change is from the block as it was, with 51 pF
of decap, XRZ of 18 strips, XCZ of 40 um and a 50 uA bleed, which gave 65.8 mV there (extracted,
commit a956f2c).

===============================================  ========  =================  ==============
Change, loop bench at ss_hot, schematic          Dip (mV)  Toggling PM (deg)  End shift (mV)
===============================================  ========  =================  ==============
XCZ 70 um (lead-lag zero from 9 to 3 MHz)        68.5      61.1               45.8
102 pF, XRZ 36                                   42.1      57.0               28.0
102 pF, XRZ 36, 400 uA amplifier tail            40.2      54.2               26.5
102 pF, XRZ 36, mirror load 32u/0.64u            41.8      51.2               25.3
102 pF, XRZ 36, mirror load 48u/1u               43.3      45.5               24.5
102 pF, XRZ 36, XCZ 28 um                        41.5      53.0               21.2
102 pF, XRZ 36, 150 uA bleed                     35.4      55.8               22.1
153 pF, XRZ 54                                   33.7      57.9               26.0
153 pF, XRZ 54, XCZ 23 um                        33.2      53.4               19.7
153 pF, XRZ 54, pass device 90 um                32.0      50.2               22.7
153 pF, XRZ 54, pass device 90 um, XCZ 23 um     31.7      46.8               17.0
153 pF, XRZ 54, pass device 90 um, 150 uA bleed  26.7      47.8               17.8
138 pF, XRZ 54, 150 uA bleed                     29.2      54.2               20.6
153 pF, XRZ 54, 150 uA bleed                     28.2      56.7               20.6
160 pF, XRZ 54, 150 uA bleed                     27.8      57.7               20.7
===============================================  ========  =================  ==============

The end shift is VDDR's distance from rest at the end of the run, 49 ns after the step. The larger
XCZ alone made the dip worse, because the lower zero slows the recovery from the mid-band level to
the DC level, and the dip had not bottomed out before the zero took over. A longer mirror load
raised the DC loop gain by 1.5 to 2 dB only and cost phase margin. What works is the decap and XRZ
scaled up together, which holds the crossover where it was while the mid-band output impedance
falls, and a larger bleed, which raises the pass device's transconductance before the step. The
400 uA tail moved the dip by 2 mV only. The 90 um pass device took 1.7 mV off but cost 7.7 degrees
of toggling phase margin and would need the vdd row redrawn, so neither was kept. With 138 pF the
drawn block (extracted, not committed) gave 29.6 mV at ss_hot, too close to the limit.

rx_vddr now carries 160 pF of decap (22 caps of 70 um, fifteen of them in five columns beside the
two over the circuits), XRZ of 54 strips (about 21 kohm at tt), and a 15u/0.5u bleed device for
150 uA. The strips and the DAC reference's 25 strips moved left in their row to make room. The
block grows from 50,544 to 127,440 um2 (590 by 216 um), and the byte's VDDR current rises by
100 uA at every corner.

On the drawn block (commit 7177d91, extracted rx_afe and rx_vddr, one ``signoff sim`` run a corner)
every loop row holds at the five corners:

=================================================  =====  ======  =======  =======  ======
Loop bench, extracted, commit 7177d91              tt     ss_hot  ff_cold  fs_cold  sf_hot
=================================================  =====  ======  =======  =======  ======
VDDR dip, byte to 1010 with the 100 uA step (mV)   22.0   28.0    18.2     21.1     26.0
Phase margin, idle (deg)                           63.0   66.0    61.5     68.3     65.7
Phase margin, toggling (deg)                       51.0   54.8    50.6     70.2     49.7
Phase margin, calibration (deg)                    64.8   71.6    68.5     80.0     70.0
VDDR worst deviation, 50 mV VDD step (mV)          1.57   1.55    1.70     2.55     1.56
Replica threshold against vref, same step (mV)     1.22   1.29    1.13     1.81     1.20
=================================================  =====  ======  =======  =======  ======

The VDD step at fs_cold moved from 1.91 to 2.55 mV (limit 3 mV), and VDDR's supply rejection at
1 Hz there fell from 46.5 to 33.8 dB. The likely cause is the extra 100 uA of bleed, which takes
the pass device closer to the edge of saturation where VDDR sits highest (1.04 V), but that was
not checked on its own. The droop bench (PRBS7, same commit) gives 11.0 mV at ss_hot and 9.3 mV
at fs_cold, down from 18.0 and 19.6 mV, with the vref kick at 0.15 and 0.20 mV. The rx bench at
ss_hot and ff_cold keeps its thresholds (1.0 mV from vref before trim and 0.5 mV after, at both),
its duty-cycle error (4.0 and 8.3 ps) and vref's shift while the byte trims (below 1 uV). VDDR is
5 mV lower at ss_hot (0.924 V) and 3 mV lower at ff_cold, and the 1 UI pulse at ss_hot now needs
275 mV past the threshold instead of 262.5 mV, one step of the search, against a limit of 150 mV
that was already missed there. The other three corners of the rx bench were not rerun.

The 36 extra strips and 15 extra caps do not slow the loop bench. At fs_cold, run side by side on a
shared machine (so both up to 1.6 times high), commit 9151eed took 134 CPU seconds and commit
7177d91 took 132 s. The old block dipped 47.5 mV there in the same run.
