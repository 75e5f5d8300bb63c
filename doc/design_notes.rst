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
0.3u/0.13u) to put VLT0 at 0.645 V at fs_cold, so its output rose far faster than it fell and the
receiver showed 100 to 200 ps of duty-cycle error. A 1.6 um PMOS in series, with its gate at vss,
now limits the pull-up current so the two edges are closer. The replica in rx_vddr carries the
same limiter, so the loop still sets the stage's own threshold. At sf_hot the error is still
-135 ps, because the second stage runs on vdd while its input swings only to VDDR (0.87 V there),
so its trip point sits high in that swing. That corner stays on the pending list.

Offset search stuck at code 0
-----------------------------

At fs_cold pbias sits near 0.48 V, which a PMOS pass switch cannot pass, so the source half of the
DAC stayed off and the search ended at code 0. The bias lines now go through transmission gates.
The 6 % source/sink mismatch that was left then flowed through the calibration switch, about
12 kohm at mid-rail when cold, and moved the pad by 40 mV. The sink reference is now held at vref
by a small amplifier, so the halves match within 0.5 %, and the calibration switch is four times
wider.

DAC range on one side
---------------------

Sign switches in series with the current sources dropped 0.3 to 0.4 V and left too little
headroom for one polarity. The DAC now has separate source and sink arrays on the pad and the gate
node, switched at their gates.

DAC step over the corners
-------------------------

A constant DAC current gave 1.7 to 2.9 mV a step, because R_os alone changes by 1.72 times from
fs_cold to ss_hot. The DAC current is now set by vref across an rsil copy of 25 times R_os, so the
step tracks R_os and stays at 2.5 to 2.6 mV.

Error amplifier offset
----------------------

The error amplifier's mirror load left a systematic offset of up to 12 mV between VLT and vref. A
short-channel mirror load (L = 0.16 um), whose node tracks the pass gate, brought it within 5 mV.

VDDR droop on a load step
-------------------------

Nine first stages going from idle to toggling drooped VDDR by 38 to 47 mV. Raising the loop's
crossover (100 uA tail, 20 kohm zero resistor, a 200 uA minimum load and 44 pF of cap_cmim) took
the droop to 23 to 28 mV with 63 to 84 degrees of phase margin. A slow tail of 12 to 15 mV remains
for about 0.3 us after the step, from the pass gate's lead-lag network.

Trim held against a pad pulled off vref
---------------------------------------

In one of the 20 mismatch samples at tt the trim left 16.5 mV of threshold error, where the
others trimmed to 2.5 to 5.5 mV. The sink and source halves of that sample's offset DACs differed
by up to 14 % (byte-wide, through the nbias reference), so the net DAC current left through the
pad. In calibration it had to flow through the calibration switch, about 1.2 kohm at mid-rail at
tt and 2.5 kohm at fs_cold, and the pad sat up to 18 mV below vref while the search ran, so the
search trimmed against the wrong voltage. The offset current flows only through R_os only while
the two DAC halves match. The calibration switch is now five times wider at L = 0.2 um (about
190 ohm at tt), which costs the receiver under 2 ps of delay.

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
