Lane time-step convergence
==========================

The lane bench runs one DQ bit and its strobe on transistors, and its figures are judged by where
the two samplers decide in the data eye. The strobe reaches the samplers through the DQS receiver,
the delay line and the clock split, a chain of some 2 ns of CMOS delay, so any error that the
transient makes on each edge of that chain adds up before it reaches clke and clko. The data path
is short and sees little of it. The time-step setting of the lane deck must therefore be judged on
the sampling instants, against a run that has converged, and not against another loose setting.

The reference is the lane deck itself, with the same include files and codes, at trtol 1 and a
maximum step of 5 ps. ``make lane-reference CORNER=tt`` runs the lane bench's whole flow
(characterisation, training of the model copy, driver and VDDR loop start, the lane deck at the
lane's setting) and then the reference in ``reference/`` under the same run folder. It is the
``lane_reference`` bench of ``signoff/dq_slice.toml`` (``bench/lane_reference.py``), which no row
names, so it runs outside CI. Both runs take ``bench/lane.sp`` whole, and only
``lane_numerics.inc`` differs between them: it carries trtol, the integration method and the
maximum step, and the bench writes the lane's own setting there unless told otherwise.

The bench prints, for the lane's setting and for the reference:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``lane_sampling_even_ps``, ``reference_sampling_even_ps`` (and odd)
     - Each sampler's decision instant from the transistor eye centre, the lane bench's
       ``sampling_even_ui`` and ``sampling_odd_ui`` in ps (later is positive)
   * - ``sampling_even_shift_ps``, ``sampling_odd_shift_ps``
     - Lane less reference
   * - ``lane_clke_first_ns``, ``reference_clke_first_ns`` (and clko)
     - First rising edge of the sampler clock over the compared bits
   * - ``clke_shift_ps``, ``clke_shift_earliest_ps``, ``clke_shift_latest_ps`` (and clko)
     - Mean, least and largest shift of the paired clock edges, lane less reference
   * - ``data_shift_ps`` and its earliest and latest
     - The same for the zero crossings of the differential data at the samplers
   * - ``reference_deck_cpu_s``
     - The reference deck's CPU seconds

The window is the lane bench's own, the 127 compared bits and the 1 ns after them. Edges pair in
order, and a lost edge or a pair more than a quarter UI apart fails the comparison.

Other settings ran on copies of the reference's run folder, with the same include files and codes,
through the same script::

   python3 bench/lane_reference.py --lane RUN_FOLDER --out FOLDER --trtol 10 --max-step 10p \
       --reference RUN_FOLDER/reference

Reference
---------

Both references ran as ``make lane-reference`` at commit b4e1bb9, where the lane's own setting was
still trtol 10 and 20 ps, on the schematic with the drawn receiver (rx_afe and rx_vddr extracted),
with ngspice 45 on one thread of an 8-core AMD EPYC. The trained strobe code was 55 at tt and 27 at
ss_hot, and every run below carried its 127 compared bits without error. Every CPU figure here was
read while other simulations shared the machine, at load averages of 1 to 10 on 8 cores. The same
lane deck at tt took 425 s in a quiet spell and 726 s in a busy one, so only ratios of runs made
side by side are compared.

.. list-table:: Lane setting (trtol 10, 20 ps) against the reference (trtol 1, 5 ps)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - Even sampler, lane and reference (ps)
     - −1.14, −8.52
     - −2.26, −10.04
   * - Odd sampler, lane and reference (ps)
     - −0.20, −7.89
     - −19.63, −27.67
   * - Sampling shift, even and odd (ps)
     - 7.38, 7.69
     - 7.79, 8.04
   * - clke shift, mean and range (ps)
     - 8.47 (4.98 to 11.71)
     - 8.84 (5.92 to 11.48)
   * - clko shift, mean and range (ps)
     - 8.78 (3.72 to 13.49)
     - 9.10 (5.54 to 11.66)
   * - Data crossing shift, mean and range (ps)
     - 1.13 (0.20 to 1.99)
     - 0.78 (−0.75 to 2.14)
   * - First clke edge, lane and reference (ns)
     - 11.4357, 11.4263
     - 13.3120, 13.3021
   * - Deck CPU, lane and reference (s, loaded)
     - 654, 1,625
     - 508, 1,333

At the lane's setting both samplers sit 7.4 to 8.0 ps (about 0.015 UI) late, because the sampler
clocks come out 8.5 to 9.1 ps late while the data moves 0.8 to 1.1 ps. The clock error is not
steady. It varies by up to 10 ps from edge to edge, so at 20 ps a single edge can be off by more
than the mean.

The reference was checked at ss_hot by moving each of its settings alone, on copies of its run
folder. trtol 0.5 at 5 ps put both samplers 0.11 ps earlier, and trtol 1 at 2.5 ps 0.55 ps earlier
(commit ba92abf, deck CPU 991 s and 1,357 s). The step still matters at 5 ps, so the reference lies
about 0.6 ps late of a converged run at ss_hot, a little more than the 0.5 ps aimed at, and the
shifts below read that much small. Against the run at 2.5 ps the chosen setting lies 2.89 and 2.94
ps late at ss_hot and trtol 10 at 8 ps 1.81 and 1.84 ps. At tt the run at 2.5 ps had not finished
when these figures were written. A run at trtol 0.5 and 2.5 ps together was not made, because at
about twice the reference's CPU it did not fit in the time.

At trtol 10 the sampling shift falls from 7.4 ps at 20 ps to 2.8 ps at 10 ps and 0.25 ps at 5 ps
(tt), faster than in proportion to the step, and trtol 1 at 20 ps lies 0.67 ps from the reference
at tt.

Candidates
----------

Each candidate's deck CPU is given as a ratio to the lane setting's deck at the same corner run at
the same time, where such a pair exists. The ratios in parentheses come from runs that only partly
overlapped the lane deck, or followed it, and are rough. A rerun of a setting gave the same figures
to the last printed digit, so the differences below are the setting's and not the run's.

.. list-table:: Sampling instants from the reference (ps, lane less reference) and deck CPU
   :header-rows: 1

   * - Setting
     - tt even, odd
     - ss_hot even, odd
     - Deck CPU ratio, tt
     - Deck CPU ratio, ss_hot
     - Commit
   * - trtol 10, 20 ps (lane before)
     - 7.38, 7.69
     - 7.79, 8.04
     - 1
     - 1
     - b4e1bb9, ba92abf, 5843b21
   * - trtol 20, 10 ps
     - 3.15, 3.04
     - 2.32, 2.43
     - 1.04
     - (1.15)
     - ba92abf
   * - trtol 10, 10 ps (chosen)
     - 2.75, 2.58
     - 2.34, 2.39
     - 1.08, 1.12
     - 1.26, 1.32
     - ba92abf, 5843b21
   * - trtol 10, 8 ps
     - 1.77, 1.72
     - 1.26, 1.30
     - 1.14
     - 1.43
     - ba92abf
   * - trtol 14, 20 ps
     - 8.42, 8.93
     - not run
     - 0.91
     -
     - ba92abf
   * - trtol 10, 20 ps, gear
     - 16.48, 19.92
     - not run
     - (1.12)
     -
     - ba92abf
   * - trtol 1, 20 ps
     - 0.67, 0.64
     - not run
     - (2.3)
     -
     - b4e1bb9
   * - trtol 10, 5 ps
     - 0.25, 0.25
     - 0.06, 0.08
     - (1.6)
     - (2.0)
     - b4e1bb9
   * - trtol 1, 5 ps (reference)
     - 0
     - 0
     - (2.5)
     - (2.6)
     - b4e1bb9

The deck CPU seconds behind the ratios, all read on the loaded machine:

.. list-table::
   :header-rows: 1

   * - Runs side by side (start, UTC, and load average)
     - Corner
     - Setting and deck CPU (s)
   * - ``make lane-reference``, 08:44, 8 to 10
     - tt
     - trtol 10, 20 ps: 654; trtol 1, 5 ps: 1,625 (after the former)
   * - ``make lane-reference``, 08:44, 8 to 10
     - ss_hot
     - trtol 10, 20 ps: 508; trtol 1, 5 ps: 1,333 (after the former)
   * - Copies, 08:50, 8 to 10
     - tt
     - trtol 10, 5 ps: 1,056; trtol 1, 20 ps: 1,501
   * - Copies, 08:50, 8 to 10
     - ss_hot
     - trtol 10, 5 ps: 992
   * - Copies, 09:18, 8 to 9
     - tt, ss_hot
     - trtol 10, 10 ps: 850 (tt), 776 (ss_hot)
   * - Copies, 09:34, 6 to 9
     - tt
     - trtol 10, 20 ps: 726; trtol 10, 10 ps: 788; trtol 20, 10 ps: 755; gear, trtol 10, 20 ps:
       815 (started 09:41)
   * - Copies, 09:34, 6 to 9
     - ss_hot
     - trtol 20, 10 ps: 707
   * - Copies, 09:51, 3.5 to 5
     - ss_hot
     - trtol 10, 20 ps: 556; trtol 10, 10 ps: 699; trtol 10, 8 ps: 796
   * - Copies, 09:51, 3.5 to 5
     - tt
     - trtol 10, 8 ps: 868
   * - Copies, 10:00, 1 to 5
     - ss_hot
     - trtol 0.5, 5 ps: 991
   * - Copies, 10:09, 1 to 4
     - tt
     - trtol 10, 20 ps: 425; trtol 10, 8 ps: 484; trtol 14, 20 ps: 387
   * - Copies, 10:20, 4 to 7
     - tt
     - trtol 10, 20 ps: 724; trtol 10, 10 ps: 812
   * - Copies, 10:20, 4 to 7
     - ss_hot
     - trtol 10, 20 ps: 540; trtol 10, 10 ps: 710

The rough ratio of trtol 20 at 10 ps at ss_hot is its CPU against trtol 10 at 10 ps in the run
before it (0.91), times the latter's paired ratio.

Chosen setting
--------------

The lane and drift decks run at trtol 10 and 10 ps maximum step (``LANE_NUMERICS`` in
``bench/lane_deck.py``). It is the cheapest setting tried that holds both sampling instants within 3
ps of the reference at both corners, 2.75 and 2.58 ps at tt and 2.34 and 2.39 ps at ss_hot. Its
margin is thin, because the reference itself lies about 0.6 ps late at ss_hot. trtol 10 at 8 ps, for
1.14 times the old deck's CPU at tt and 1.43 times at ss_hot, holds 1.3 to 1.8 ps against the
reference at both corners and 1.8 ps against the run at 2.5 ps at ss_hot, and is the setting to take
if the margin matters more than the CPU. At trtol 10 the maximum step sets the error. trtol 20 at 10
ps saves about 4 % at tt but misses 3 ps there by 0.15 ps. Gear at 20 ps moves the samplers the same
way as trap and more than twice as far, for more CPU, and trtol 14 at 20 ps saves 9 % and leaves
them 8.4 and 8.9 ps late at tt. trtol 1 at 20 ps is accurate but costs more than twice the old deck.

The lane bench must stay under 1,000 CPU s a corner with its own characterisation on an idle machine
(DQ byte slice architecture, Budgets), and the chosen setting does not hold that at every corner. At
the old setting the deck took 589 to 872 s a corner and the whole bench 770 to 1,068 s on a quiet
machine, so the slowest corner was already past the budget. At 10 ps the deck took 1.08 and 1.12
times as long at tt and 1.26 and 1.32 times at ss_hot, in two pairs of runs side by side, so on an
idle machine it should take about 640 to 1,150 s, and the bench about 820 to 1,350 s a corner. No
setting tried meets 3 ps within 1,000 s at every corner, and neither did the old one. A corner whose
bench took under about 800 s at 20 ps stays within it at 10 ps. Keeping 20 ps would save 50 to 280 s
a corner and leave both samplers 7.4 to 8.0 ps late. Holding 3 ps within the budget needs a cut in
the deck's cost elsewhere, which was not tried here.

In CI's run of commit 11f260c, made with nothing else on the machine, the lane deck at this setting
took 731 to 983 CPU s a corner and the whole lane bench 894 to 1,153 s with its characterisation
(159 to 167 s): 1,024 s at tt, 894 s at ss_hot, 1,153 s at ff_cold, 1,010 s at fs_cold and 960 s
at sf_hot. The bench is past its 1,000 s at tt, fs_cold and ff_cold, and the whole CI run took
10,995 CPU s against its 12,000 s.
