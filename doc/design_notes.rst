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

The output devices (39 um NMOS, 90 um PMOS) give 39.6 ohm both ways at tt with the pad forced
to 0.6 V. Without impedance calibration the figure moves to 54 to 61 ohm at ss_hot and 28 ohm at
ff_cold, outside the 40 ohm +-20 % target. The item stays on the pending list.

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

Lane time-out under a loaded machine
------------------------------------

The lane bench at ff_cold, its slowest corner at about 1,450 CPU seconds, ran past the bench's
40-minute limit in a sign-off run that shared the machine with another lane run. The limit is now
90 minutes, which also leaves room on a 2-core machine, where the five corners queue for the cores.
The lane's run time itself stays on the pending list.
