Receiver trim over mismatch
===========================

The eight DQ receivers of a byte trim their thresholds together. While the byte calibrates, each
DQ driver is off and each pad hangs on vref through its calibration switch (XMCN and XMCP in
rx_afe). The offset search sets the sign at mid code and then tries the five magnitude bits from
the top, keeping a bit while the receiver's output still sits where it started. The strobe
receiver stays in mission mode at mid code on the same vref and VDDR.

The offset DAC moves the threshold with a current through R_os, the rsil resistor between the
pad and the first stage's gate node (gin). One half sources the code current into one end of
R_os and the other half sinks the same code current at the other end, so ideally no current
leaves the receiver. The source half is a binary NMOS array under the code feeding a PMOS diode
(XMPD), whose mirror output (XMPS) drives the pad or gin through the PMOS sign switches. The sink
half is a second NMOS array under the same code, which pulls from gin or the pad through the NMOS
sign switches.

Where the residue goes
----------------------

Whatever the two halves fail to share leaves the receiver at its pad. In calibration it flows
through the calibration switch into vref, and the eight receivers' residues add up there. vref
comes from a resistive reference of about 2 kohm, so the byte moves it by 2 kohm times the sum.
The rx bench prints the largest of these moves over the six search steps as
``vref_cal_shift_mv``. It is largest on the first magnitude step, where every bit tries 16 LSB.

The halves differ because their devices do not see the same drain voltages. The PMOS diode sits
at its own gate voltage, while the mirror output's drain follows the pad plus its sign switch.
The source array's drains sit at the diode, while the sink array's sit below gin by the NMOS sign
switch. The table gives the residue of one receiver with its pad held at 0.6 V and its switch
off, and the switch's on-resistance at mid-rail, from a scratch deck of rx_vddr and one rx_afe
on the schematic at each corner. A positive residue is more sink than source, which pulls vref
down.

.. list-table::
   :header-rows: 1

   * - Corner
     - Residue at 16 LSB, before (uA)
     - Residue at 16 LSB, after (uA)
     - Switch resistance, before (kohm)
     - Switch resistance, after (kohm)
   * - tt
     - -0.79
     - -1.87
     - 1.18
     - 0.39
   * - fs_cold
     - +3.65
     - +0.54
     - 2.70
     - 0.92
   * - sf_hot
     - -3.78
     - -3.46
     - 0.65
     - 0.22
   * - ss_hot
     - -0.47
     - -1.17
     - 1.77
     - 0.60
   * - ff_cold
     - -3.17
     - -4.40
     - 0.65
     - 0.21
   * - ss_cold (crossed)
     - +3.32
     - +0.49
     - 5.28
     - 2.36

At fs_cold and ss_cold the mirror output has less drain voltage than its diode and the sink
wins. At the other corners the source wins. Before the fix the slow and cold corners combined a
large residue with a switch of several kilohms: 3.3 uA across 5.3 kohm at ss_cold would have held
a pad 17 mV off vref at 16 LSB.

Effect on the trimmed threshold
-------------------------------

The residue reaches the trim in two ways.

The shared part moves vref, and with it every pad in calibration and, through the replica loop,
every receiver's threshold. The comparison that the search makes does not change, so this part
leaves no residue in the trim. The nominal fs_cold run before the fix shows it: vref moved by
48 mV on the first magnitude step, and the byte trimmed to 0.5 mV. The loop could fail to follow
only if vref rose past the VLT0 headroom. It rises only at the tt, ff and sf corners, where
the headroom is 143 mV or more.

The local part is each receiver's own residue across its calibration switch. It holds the pad
off vref by the residue times the switch resistance while the search runs, the search puts the
threshold there, and in mission mode the pad is driven and the switch is off, so the offset
stays in the trimmed threshold. It grows with the code. At fs_cold before the fix, with 3.7 uA
at 16 LSB across 2.7 kohm, it reached about 10 mV at 16 LSB for the systematic part alone.

In mission mode the residue flows into the driver and the line instead, and their 40 ohm move the
pad by a fraction of a millivolt.

The rx_trimmed figure already covers this residue. The bench runs the search with the switches,
the DAC and the 2 kohm in the circuit, and then measures each trimmed threshold in mission mode
with the pad driven through 100 ohm, so the measured crossing holds whatever the calibration put
into the code.

The fix took the residue at 16 LSB at fs_cold from 3.7 to 0.5 uA with a longer PMOS mirror
(40u/0.6u in place of 20u/0.3u, the same ratio of width to length), and the switch resistance at
fs_cold from 2.7 to 0.92 kohm with a calibration switch three times wider (12u/24u). The design
notes give the detail under "Trim pulled by the DAC residue across the calibration switch".

Run at fs_cold
--------------

``make rx-mismatch CORNER=fs_cold`` runs the rx bench at fs_cold, nominal and with the 20
fixed-seed mismatch samples of the rows rx_threshold_mismatch and rx_trimmed_mismatch moved there
from tt. It calls
``signoff sim signoff/dq_slice.toml rx --corner fs_cold -j 2 --out build/signoff/rx-mismatch-fs_cold``
and leaves its log in ``build/rx-mismatch-fs_cold.log``.

The run of record was made on 20 December 2026 from 16:18 to 16:56 UTC on the schematic, with
the 40u/0.6u mirror and the 12u/24u switch, and the search settling vref as the rx bench does
now (see the design notes). Every figure below comes from it, apart from the two columns marked
before the fix. Those come from the same command at 15:40 UTC on the earlier receiver (20u/0.3u
mirror, 4u/8u switch) and the earlier search, which was stopped after sample 9 to free the cores.
The vref shift is the largest move of vref over the six search steps, the largest code is the
largest trimmed magnitude in the byte, and the CPU time is that of ngspice, as the bench counts
it (``cpu_s``).

.. list-table::
   :header-rows: 1

   * - Sample
     - Threshold before trim (mV)
     - Trimmed (mV)
     - vref shift (mV)
     - Largest code (LSB)
     - CPU (s)
     - Trimmed before the fix (mV)
     - vref shift before the fix (mV)
   * - nominal
     - 1
     - 0.5
     - 3.4
     - 0
     - 76
     - 0.5
     - 48.1
   * - 1
     - 11
     - 2.5
     - 8.7
     - 5
     - 155
     - 4.5
     - 56.0
   * - 2
     - 9
     - 1.5
     - 4.5
     - 3
     - 122
     - 4.5
     - 52.4
   * - 3
     - 7
     - 2.5
     - 5.1
     - 3
     - 193
     - 4.5
     - 43.3
   * - 4
     - 9
     - 3.5
     - 7.5
     - 3
     - 248
     - 3.5
     - 59.9
   * - 5
     - 13
     - 2.5
     - 18.9
     - 6
     - 117
     - 11.5
     - 79.8
   * - 6
     - 11
     - 2.5
     - 19.7
     - 4
     - 123
     - 5.5
     - 73.5
   * - 7
     - 25
     - 2.5
     - 2.1
     - 10
     - 122
     - 6.5
     - 46.9
   * - 8
     - 9
     - 1.5
     - 1.9
     - 4
     - 216
     - 1.5
     - 42.9
   * - 9
     - failed (see below)
     -
     -
     -
     -
     - 11.5
     - 32.3
   * - 10
     - 13
     - 2.5
     - 3.5
     - 5
     - 165
     - not run
     - not run
   * - 11
     - 27
     - 2.5
     - 9.1
     - 12
     - 190
     - not run
     - not run
   * - 12
     - 11
     - 2.5
     - 8.6
     - 5
     - 111
     - not run
     - not run
   * - 13
     - 17
     - 1.5
     - 14.9
     - 7
     - 201
     - not run
     - not run
   * - 14
     - 9
     - 2.5
     - 4.2
     - 4
     - 87
     - not run
     - not run
   * - 15
     - 9
     - 2.5
     - 12.3
     - 3
     - 161
     - not run
     - not run
   * - 16
     - 9
     - 1.5
     - 8.8
     - 3
     - 127
     - not run
     - not run
   * - 17
     - 9
     - 2.5
     - 6.5
     - 3
     - 136
     - not run
     - not run
   * - 18
     - 21
     - 2.5
     - 13.5
     - 11
     - 183
     - not run
     - not run
   * - 19
     - 19
     - 2.5
     - 5.4
     - 7
     - 144
     - not run
     - not run
   * - 20
     - 17
     - 1.5
     - 12.3
     - 7
     - 183
     - not run
     - not run

Of the 19 samples that finished, the worst receiver sits 7 to 27 mV from vref before trim (limit
40 mV) and 1.5 to 3.5 mV after it (limit 15 mV), and vref moves by 1.9 to 19.7 mV during the
search. Before the fix, samples 5 and 9 of the nine that ran trimmed to 11.5 mV, and vref moved by
32 to 80 mV. The
VLT0 headroom of the samples is 37 to 57 mV. The whole run took 3,065 CPU seconds (user) and
38 minutes on two cores of a shared machine. The samples took 87 to 248 s each, against 76 s for
the nominal corner. The time follows the search's solves that start from scratch: where dynamic
gmin stepping converged in every step the sample took 87 to 123 s, and the four slowest samples
(190 to 248 s) each fell back to source stepping four times, and up to twice further to the
transient start.

Sample 9 gave no figures. The first solve of the last search step failed (dynamic and true gmin
stepping, source stepping and the transient start, "timestep too small"), ngspice carried on
from the unsolved circuit, and the run passed the bench's 10-minute limit, so the rows
rx_threshold_mismatch and rx_trimmed_mismatch are not measured at fs_cold. Its figures up to
that step (vref within 6.5 mV of 0.6 V) match the other samples. A scratch run of the same
sample with 1 pS from every node to ground (``rshunt``) fell back to the transient start one step
earlier and was stopped there after four minutes, so the option was left out.

Run at tt
---------

The same samples at their own corner ran with
``signoff sim signoff/dq_slice.toml rx --corner tt -j 2 --out build/signoff/rx-mm`` on 20 December
2026, on the schematic with the new receiver. With the search as it was then, 18 of the 20 samples
finished (17:02 to 17:30 UTC, 3,152 CPU seconds), and samples 10 and 11 failed on an unsolved
operating point in the search, as sample 9 did at fs_cold. The search now starts each magnitude
step from the last step's solution (see the design notes, "Search steps started from the last
solution"). Rerun the same way from 17:45 UTC, all 20 samples finished. The worst receiver sits 7
to 29 mV from vref before trim and 1.5 to 3.5 mV after it, and the 18 samples that had finished
before gave the same figures. They took 89 to 214 CPU seconds each (2,785 s for the whole run).
The earlier run at tt on the earlier receiver and search gave 16 of 20 samples, trimmed to 1.5 to
5.5 mV, and vref moved by 10 to 30 mV. The fs_cold samples have not been rerun with the new search.

What is left
------------

The fix removes most of the residue at fs_cold and ss_cold, where the two errors of the DAC halves
now nearly cancel, but not at the tt, ff and sf corners, where they add. With the new receiver vref
moves by 22 mV at tt, against 13 mV before, and by 33.5 mV at ff_hot (rx bench, nominal,
schematic). The trim does not see this, since the switch is 0.2 to 0.4 kohm at those corners, and
vref rises only there, where the VLT0 headroom is 143 mV or more. The strobe receiver, which stays
in mission mode on the same vref, moves its threshold by the same amount while the byte calibrates,
which shows up as strobe duty-cycle error during calibration only. Keeping the residue out of vref
at every corner needs halves whose devices see matched drain voltages (cascodes with a bias that
leaves headroom at 1.14 V), or a byte-local vref buffer for the calibration switches, which takes a
new port on rx_vddr and rx_afe in every deck that places them. The byte now has the buffer, which
drives the switches' node vcal from vref (design notes, "DAC residue moved the shared reference
during calibration").
