Strobe code sweep
=================

The training logic chooses the strobe delay code on the byte model, and the lane bench runs the
transistor lane at that code. The code sweep checks the choice on transistors. It runs the same
lane at tt at 4 and 8 codes either side of the chosen one, with the offset codes the logic found,
and prints for every code the bit errors, the eye width at the sampler input and each sampler's
decision instant from the eye centre (later is positive). If the model placed the strobe where the
transistors do, the errors would start at the same distance on either side, and the chosen code
would give offsets near zero.

The sweep is the ``code_sweep`` bench of ``signoff/dq_slice.toml`` (``bench/code_sweep.py``). It
characterises the corner in its own run folder, trains
the model copy of the lane bit exactly as the lane bench does, and runs ``bench/lane.sp`` with the
moved code in a folder of its own. The chosen code itself is the lane bench at tt, and
``make code-sweep`` runs both:

.. code-block:: sh

   make code-sweep SWEEP_JOBS=2

``SWEEP_JOBS`` sets how many of the four lane runs go at a time (one by default). Each is a whole
lane deck, about 1,000 to 1,200 CPU seconds at tt.

Result at tt
------------

At tt a code step moves both samplers by 13.1 ps (0.026 UI) around the chosen code 51, so 4 codes
are 0.105 UI and 8 codes are 0.21 UI. The logic chose offset code 1 for the victim and 0 for its
neighbours and the other five bits.

.. list-table::
   :header-rows: 1

   * - Step
     - Code
     - Bit errors (127 compared)
     - Eye width (UI)
     - Even sampler from the eye centre (UI)
     - Odd sampler from the eye centre (UI)
     - Deck CPU (s)
   * - -8
     - 43
     - 0
     - 0.930
     - -0.294
     - -0.297
     - 1,101
   * - -4
     - 47
     - 0
     - 0.931
     - -0.189
     - -0.191
     - 1,176
   * - 0 (chosen)
     - 51
     - 0
     - 0.931
     - -0.085
     - -0.088
     - 1,220
   * - +4
     - 55
     - 0
     - 0.932
     - +0.019
     - +0.016
     - 1,226
   * - +8
     - 59
     - 0
     - 0.931
     - +0.123
     - +0.119
     - 1,096

Every code gives a clean lane, and the eye width stays within 0.002 UI, so moving the strobe does
not disturb the data path. Both samplers move by 0.026 UI a code, as the characterised delay line
predicts. At the chosen code the transistor samplers decide 0.085 UI (even) and 0.088 UI (odd)
before the eye centre, where the model copy of the lane bit puts them 0.011 UI and 0.025 UI before
it. The transistor eye centre therefore lies about 3 codes above the chosen one, and with 0.93 UI
of eye there is still about 0.17 UI of margin on the early side at -8 codes. The lane bench at the
other corners shows the same sense, with the transistor samplers 0.02 to 0.11 UI earlier than the
model's (largest at ss_hot). The model thus places the samplers later in the eye than the
transistors do, and a sweep alone cannot tell whether its strobe path or its data path accounts
for the difference.

Run
---

The moved codes are from ``signoff sim signoff/dq_slice.toml code_sweep --corner tt --samples 0
-j 1 --out build/signoff/code-sweep`` with ``SWEEP_JOBS=2``, and the chosen code from
``signoff sim signoff/dq_slice.toml lane --corner tt --samples 0 -j 1 --out
build/signoff/lane-tt``, both on 20 December 2026 at tt on the schematic, on a machine shared with
other simulations. The code sweep characterised the corner itself (``char_reused = 0``, 314 CPU
seconds), and its whole run took 4,952 CPU seconds.
