Strobe drift after training
===========================

The strobe reaches its samplers through the DQS receiver, the delay line and the clock split, a
path of 2.2 ns at ss_hot at code 0 that the data path lacks. Training centres the strobe at the
supply and temperature of the moment, and nothing in the logic senses a later change. When the
supply rises every CMOS stage gets faster, the long strobe path shortens by more than the data
path, and both samplers move early in the eye. A falling supply moves them late. The slice
therefore tolerates a limited change of supply and temperature between two trainings, and a
retraining (the start bit of CTRL) must come before the change exceeds it.

We measure the move on the transistor lane. The logic trains on the model characterised at one
end of the specification's supply range, and the lane runs at the other end with the codes that
the logic found, so each run sees a supply step of 0.12 V. The runs are at ss and sf at 125 C,
the temperature of ss_hot and sf_hot, where the first lane left the least sampling margin.

RESULTS

How the runs are set up
-----------------------

The corners are in ``bench/drift_corners.toml``, a configuration of the slice's cells outside
``signoff/``, since CI runs every configuration there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Lane supply (V)
     - Training supply (V)
     - Temperature (C)
     - rsil and cap_cmim
   * - ss_hot_low (ss_hot)
     - ss
     - 1.14
     - 1.26
     - 125
     - wcs
   * - ss_hot_high
     - ss
     - 1.26
     - 1.14
     - 125
     - wcs
   * - sf_hot_low
     - sf
     - 1.14
     - 1.26
     - 125
     - typical
   * - sf_hot_high (sf_hot)
     - sf
     - 1.26
     - 1.14
     - 125
     - typical

The ``drift`` bench (``bench/drift.py``) does the following at each corner:

1. It characterises the blocks at both supply ends, with the corner's header and its vdd
   parameter set to each end. Both runs of a process share the two characterisations through the
   cache that the model and lane benches use, whichever run makes them.
2. It trains a model copy of the lane bit at the other supply end, exactly as the lane bench does
   (opposite-phase neighbours, no random offset, no skew), which gives the offset codes and the
   byte's pass map against delay code.
3. From that pass map and the strobe's delay table it derives the highest delay code that
   training can choose at that supply (next section), and confirms it with trainings of the
   logic on the model at byte skews over one UI.
4. It runs the transistor lane at the corner's own supply with those codes. The fixed deck is
   ``bench/drift.sp``, the lane deck ``bench/lane.sp`` with the strobe transmitter on bench
   clocks of its own, launched earlier than the data's by the byte skew at which training picks
   the highest code. The data transmitter's 1 GHz clocks then drive its own mux alone.

.. code-block:: sh

   make drift                          # all four corners, two at a time
   make drift DRIFT="ss_hot_high"      # one corner

The target calls ``signoff sim bench/drift_corners.toml drift --corner C --samples 0 -j 1`` for
each corner, ``DRIFT_JOBS`` (2) at a time, and leaves the log, the CPU time and the run folder in
``build/drift/``. Every corner runs, and the target fails at the end if any run failed or missed
a row. The configuration's rows ask for no PRBS7 error in the 127 compared bits.

The highest code that training can choose
-----------------------------------------

Training takes the lowest closed run of the byte's common eye among the runs at most 2 codes
shorter than the longest, and walks to its centre (the logic document, R10). A run that touches
code 0 is open and dropped. The eye repeats every UI of strobe delay, so the code that training
chooses depends on where the byte skew puts the eyes against code 0. The highest choice comes
when the eye before it just covers code 0 and is dropped: the first closed run then starts a
whole UI of delay above code 0, and training walks to the middle of it, at about one UI plus half
an eye above code 0. For example, with 20 ps a step and an eye of 400 ps the run touching code 0
is dropped, the next one covers codes 25 to 44, and training chooses code 34, as L7 of the design
review puts it at ss_hot.

The bench finds that code from the model's own pass map. The eye of the chosen run spans the
delays from halfway between its first code and the failing code below to halfway between its last
code and the failing code above, on the strobe's delay table at the training supply (``dqs_even``
of the characterisation, from the DQS far pad to the even sampler's decision instant). The bench
moves a copy of that eye every UI over one UI of byte skew in 500 steps, builds the pass map that
each skew gives, applies the training rule to it, and keeps the highest code chosen
(``rule_code``, at ``rule_skew_ui``). Since the map gives each eye edge to half a step only, the
logic on the model then trains at the model bench's 20 byte skews from -0.5 to +0.45 UI and at
eleven skews from the rule's skew down in steps of 0.01 UI. The highest code that any of these
trainings chose is the strobe code, and of the skews that gave it the one whose worse sampler the
model put nearest the eye centre is the lane's byte skew (``strobe_code``, ``byte_skew_ui``).

A lane without skew at that code would not show a trained state. At zero skew training chooses
another code (23 at ss_hot), and code 35 would put the samplers about 0.5 UI from the eye centre
before any drift.

What the bench prints
---------------------

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Figure
     - Meaning
   * - ``training_vdd``, ``lane_vdd``
     - Supply of the training and of the transistor lane (V)
   * - ``trained_code``
     - Code that the logic chose for the lane bit at zero skew at the training supply
   * - ``rule_code``, ``rule_skew_ui``
     - Highest code from the pass map and the training rule, and the byte skew that gives it
   * - ``strobe_code``, ``byte_skew_ui``
     - Highest code that a training on the model chose, and the byte skew the lane runs at
       (data later is positive)
   * - ``model_sampling_even_ui``, ``model_sampling_odd_ui``
     - Where the model put each sampler in the eye at that code and skew, at the training supply
   * - ``offset_code``, ``neighbour_offset_code``, ``other_offset_code``
     - Offset codes of the lane's receivers, as in the lane bench
   * - ``strobe_even_change_ps``, ``strobe_odd_change_ps``
     - Change of the strobe path from the DQS far pad to each decision instant at the strobe
       code, lane supply less training supply, from the two characterisations
   * - ``expected_even_ui``, ``expected_odd_ui``
     - Each sampler's expected offset from the centre of the bit it was trained on: the model's
       offset moved by the change of the strobe's launch, of its path and of the data receiver's
       delay between the supplies, not folded into one UI
   * - ``prbs_errors``, ``bits_compared``, ``eye_width_ui``, ``eye_width_ps``
     - As in the lane bench
   * - ``sampling_even_ui``, ``sampling_odd_ui`` (and ``_ps``)
     - Each sampler's mean decision instant from the eye centre, folded into one UI, later
       positive
   * - ``slip_even``, ``slip_odd``
     - Whole bits between the folded offset and the expected one
   * - ``margin_even_ui``, ``margin_odd_ui``, ``margin_ui`` (and ``_ps``)
     - Distance from each sampler's decision instants to the nearer edge of its own bit's eye,
       the worst instant over the 127 compared bits, negative outside the eye; ``margin_ui`` is
       the worse sampler

A PRBS7 comparison finds the alignment with the fewest errors, so a strobe that drifted by a
whole bit would still compare clean. The expected offsets are good to a small fraction of a UI,
enough to tell which bit each sampler takes. A slip other than zero means that the sampler left
its bit, and the margin then counts the slip.
