Strobe characterisation
=======================

The characterisation's strobe part gives the byte model its strobe tables: the delay from the
strobe receiver's output to each sampler clock, clke on rising strobe edges and clko on falling
ones, at all 128 delay codes. The model's ``dqs_even`` and ``dqs_odd`` add the strobe receiver's delay from its pad and
the sampler's decision instant to these tables, the same at every code.
The part simulates the delay line with its 127 loads and the clock split, loaded by the byte's
clock pins (``bench/char_strobe.sp``), in two runs:

- The static run holds code 0 for a few strobe periods, stops and drains the strobe, and holds
  code 127 for as many periods. It only times the sweep's load switches and sets the run length.
- The sweep runs the strobe while the code walks upward. Each measured code holds for two periods
  and is measured in the second on both clock phases. The codes in between are interpolated.

The part's settings are these.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Set by
   * - Measured codes (``SWEEP_CODE_STEP``)
     - every 12th, and 127
     - tables within 1.5 ps of the eighth-code tables at tt and ss_hot
   * - Static periods (``STATIC_PERIODS``)
     - 4
     - the static run's drift check at ss_hot
   * - Static run's maximum step (``STATIC_STEP``)
     - 20 ps
     - the static run's drift check at tt
   * - Sweep's maximum step (``SWEEP_STEP``)
     - 9 ps, ngspice's default trtol (7)
     - every measured code within 3 ps of a converged sweep at tt and ss_hot

Measured codes
--------------

The line's steps are regular enough that a straight line between measured codes gives the others
to within the scatter of single steps. We compared the tables of every code, interpolated ones
included, against those of every eighth code, all at the 10 ps step. The largest difference of
either table is given.

.. list-table::
   :header-rows: 1

   * - Measured codes
     - Static periods
     - tt (ps)
     - ss_hot (ps)
   * - every 16th
     - 3 at tt, 4 at ss_hot
     - 0.86
     - 2.04 (code 8)
   * - every 14th
     - 4
     - 0.89
     - 1.74 (code 8)
   * - every 12th
     - 4
     - 1.04
     - 1.27

At ss_hot the interpolation over 14 or 16 codes cannot follow code 8, which lies about 2 ps off
the line through its neighbours, so the sweep measures every twelfth code. Three static periods
are too few at ss_hot, where code 0 takes 2.2 ns (design notes, Strobe characterisation on fewer
codes). A move of 12 codes takes the same two periods as a move of 8, so the sweep holds 12 codes
in place of 17 and runs 27 periods in place of 37.

Time step
---------

Against a converged run the strobe's delays depend on the time step more than on anything else
the part sets. The reference ran both runs of the part at a 5 ps maximum step with
``.options trtol=1`` added to the deck, on the plan of every twelfth code with four static
periods. Each candidate ran the same plan with the static run at 20 ps and the sweep's step and
trtol below. The table gives the largest difference from the reference over every measured code,
for clke and clko. Every candidate put every measured code late, by at least 0.4 ps.

.. list-table::
   :header-rows: 1

   * - Sweep step, trtol
     - tt, clke / clko (ps)
     - ss_hot, clke / clko (ps)
     - Sweep time points, tt / ss_hot
     - Strobe part CPU against 9 ps, tt / ss_hot
   * - 10 ps, 7
     - 3.66 / 2.98
     - 3.00 / 2.43
     - 4,458 / 4,606
     - 0.93 / 0.98
   * - 10 ps, 3
     - 3.22 / 2.78
     - not run
     -
     -
   * - 10 ps, 1
     - 2.72 / 2.12
     - not run
     -
     -
   * - 9 ps, 7 (chosen)
     - 2.71 / 2.52
     - 2.25 / 1.82
     - 4,892 / 5,003
     - 1
   * - 8 ps, 7
     - 2.01 / 2.06
     - 1.59 / 1.32
     - 5,222 / 5,466
     - 1.07 / 1.11
   * - 7 ps, 7
     - 1.28 / 1.26
     - 0.97 / 0.82
     - 5,842 / 6,065
     - 1.05 / 1.03
   * - reference, 5 ps, 1
     - 0
     - 0
     - 7,909 / 8,061
     - 1.57 / 1.86

The sweep's accepted time points do not depend on the load and follow its cost. The CPU ratios
scatter by about 10 % from pair to pair on the loaded machine, so 7 ps came out no dearer than 8 ps
in its pair although it takes 12 % more time points. The former setting (every eighth code, five static periods, 10 ps) took 5,577
and 5,720 time points and 1.13 and 1.11 times the chosen setting's CPU in the same pairs.

Steps of 15 ps and 20 ps, run on every sixteenth code against a reference on the same plan, put
the measured codes 9.2 ps and 13.6 ps late at tt. A 40 ps static run stopped at tt on its drift
check (28.9 ps between its last two periods). The static run's periods do not move the sweep's
tables. The reference with three and with four static periods agreed within 0.02 ps at tt.

Runs
----

Every figure above is from scratch runs of ``Characterisation.strobe`` in ``bench/characterise.py``
with the settings overridden and, for the reference and trtol candidates, the options line added
to a copy of ``bench/char_strobe.sp``. The part ran at tt and ss_hot on the sign-off netlist (the
extracted rx_afe and rx_vddr, the other blocks from their schematics), with the strobe edge from
the transmitter and line parts of commit b737635 at the corner (40.6 ps at tt, 55.6 ps at
ss_hot). The differences come from the strobe part of commit 0216f0e. The runs of every eighth
code, of every sixteenth code at three static periods and of 15 ps and 20 ps ran on commit
b737635, whose strobe part is that of 2e0ba1d and differs from 0216f0e only in the pulse check,
which those runs passed. The time points and CPU ratios come from commit 019ff16, each candidate run side by side
with the chosen setting under the same load, and its runs gave the same tables as 0216f0e to the
last digit. The machine has 8 AMD EPYC cores, which other simulations shared
throughout (load 8 to 12), so absolute CPU figures read up to 1.6 times high and only the ratios
compare.

At ff_cold, fs_cold and sf_hot the time step and the spacing were not checked.

The model bench at tt ran side by side at commit 2e0ba1d and at commit 019ff16 on the same loaded
machine (``signoff sim signoff/dq_slice.toml model --corner tt --samples 0 -j 1``, sign-off
netlist).

.. list-table::
   :header-rows: 1

   * - CPU at tt (s)
     - 2e0ba1d
     - 019ff16
     - Ratio
   * - Strobe part
     - 114.0
     - 100.4
     - 0.88
   * - Transmitter part
     - 18.7
     - 19.1
     - 1.03
   * - Characterisation
     - 193.9
     - 177.9
     - 0.92
   * - Model bench (``model_cpu_s``)
     - 217.7
     - 204.0
     - 0.94

The other parts are unchanged and moved by up to 20 % either way with the load. The byte trained
in 2,491 word clocks with all 8 bits in both runs. On an idle machine the model bench took about
190 s a corner before these changes. It was not run idle since, and at the ratio above it would
take about 180 s.

