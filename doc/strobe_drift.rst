Strobe drift after training
===========================

The strobe reaches its samplers through the DQS receiver, the delay line and the clock split, a
path of 2.2 ns at ss_hot at code 0 that the data path lacks. Training centres the strobe at the
supply and temperature of the moment, and nothing in the logic senses a later change. When the
supply rises every CMOS stage gets faster, the long strobe path shortens by more than the data
path, and both samplers move early in the eye. A falling supply moves them late. The slice
therefore tolerates a limited change of supply and temperature between two trainings, and a
retraining (the start bit of CTRL) must come before the change exceeds it.

The move is measured on the transistor lane. The logic trains on the model characterised at one
end of the specification's supply range, and the lane runs at the other end with the codes that
the logic found, so each run sees a supply step of 0.12 V. The runs are at ss and sf at 125 C,
the temperature of ss_hot and sf_hot, where the first lane left the least sampling margin.

Results
-------

The four runs are ``make drift`` at commits 92ba910 (sf_hot_high), c815066 (sf_hot_low), 0f5f2af
(ss_hot_high) and 207933c (ss_hot_low), on the schematic. Their characterisation held the byte in
calibration for 0.8 us before mission mode, because at ss, 1.14 V and 125 C VDDR jumped by 7 mV
about 315 ns after enable and its recovery failed the settling check's 2 mV in a 0.5 us window. The
jump matches the kick of the eight calibrating receivers flipping together, which comes at 325 ns
at ss_hot on the extracted receiver. The project's characterisation keeps 0.5 us and starts the
checked tail after their last flip instead (design notes, Receiver settling after the calibrating
receivers' flip), so a rerun of ``make drift`` now characterises with the shorter calibration.

Every run carried its 127 compared bits without error, and in every run both samplers had left
the bit that training centred them on. A PRBS7 comparison aligns the received bits at any lag, so
it cannot see such a slip. The bench tells it from the offsets that the two characterisations
predict (``expected_even_ui`` and ``expected_odd_ui``), which lay within 0.14 UI of the measured
ones in all eight cases. A supply step of 0.12 V moves the samplers by 0.8 to 1.1 UI at the
highest code, so after the step the lane would have errors while the strobe crossed the edge of
the eye and would deliver every word shifted by one bit afterwards.

.. list-table:: Transistor lane at the other supply end, schematic, 127 bits compared
   :header-rows: 1

   * - Corner
     - Supply, training to lane (V)
     - Code at zero skew
     - Highest code, rule and trained
     - Byte skew (UI)
     - Victim offset code
     - PRBS7 errors
     - Eye width, UI (ps)
     - Even and odd sampler from the trained bit's centre (UI)
     - Margin to the nearer edge, even and odd (ps)
   * - ss_hot_high
     - 1.14 to 1.26
     - 24
     - 36, 35
     - +0.464
     - 1
     - 0
     - 0.918 (459)
     - -1.159, -1.209
     - -360, -385
   * - ss_hot_low
     - 1.26 to 1.14
     - 23
     - 43, 42
     - -0.376
     - 1
     - 0
     - 0.908 (454)
     - +1.029, +0.977
     - -298, -274
   * - sf_hot_high
     - 1.14 to 1.26
     - 32
     - 49, 49
     - -0.500
     - 2
     - 0
     - 0.943 (471)
     - -0.843, -0.929
     - -200, -238
   * - sf_hot_low
     - 1.26 to 1.14
     - 20
     - 60, 60
     - -0.048
     - 2
     - 0
     - 0.901 (450)
     - +0.836, +0.755
     - -205, -163

The offsets are measured from the centre of the bit that each sampler was trained on, later
positive, with the slip of one bit added (``sampling_*_ui`` plus ``slip_*``). The margins are
negative because the samplers sit in the neighbouring bit's eye. The rule's code was one above
the trained one at ss, where the eye before the chosen run left code 0 in the model about 0.01
UI of skew earlier than the map's half-step edges put it (design notes, "Byte skew of the
highest code").

The strobe path from the DQS far pad to the decision instants changes by 439 to 618 ps between
the supply ends at these codes (``strobe_*_change_ps``), 14 to 16 % of its length at 1.14 V
(3.1 to 3.8 ns). The
data path from the DQ far pad to the sampler input changes much less, so nearly all of the strobe
path's change shows as drift.

Drift per millivolt
-------------------

The two runs of a process bridge each other. Run ss_hot_low measures the lane at 1.14 V, at its
own code and skew, and the strobe's delay table at 1.14 V moves that sampler to the code and skew
of ss_hot_high. That gives the transistor sampler's place right after training at 1.14 V, and
ss_hot_high measures the same sampler at 1.26 V. For the even sampler at ss:

- ss_hot_low: +1.029 UI at 1.14 V with code 42 at a byte skew of -0.376 UI.
- Code 35 against code 42 at 1.14 V: 3,647.7 - 3,794.2 = -146.5 ps, -0.293 UI
  (``strobe_even_training_ps`` of ss_hot_high, ``strobe_even_lane_ps`` of ss_hot_low).
- A byte skew of +0.464 UI against -0.376 UI puts the data 0.840 UI later, so the sampler moves
  0.840 UI earlier in the eye.
- Right after training at 1.14 V: 1.029 - 0.293 - 0.840 = -0.104 UI, to be folded into one UI
  (it already lies within it). The model put this sampler at +0.021 UI.
- At 1.26 V (ss_hot_high): -1.159 UI, so a rise of 0.12 V moves it by -1.159 + 0.104 =
  -1.055 UI, 528 ps or 4.40 ps/mV.

The other cases follow in the same way. The characterisations' own prediction (the expected
offset less the model's offset at training) agrees within 0.03 UI.

.. list-table:: Sampler after training and its drift over 0.12 V, schematic
   :header-rows: 1

   * - Process, sampler
     - Place after training at 1.14 V, transistors (model) (UI)
     - Place after training at 1.26 V, transistors (model) (UI)
     - Drift 1.14 to 1.26 V, lanes (characterisations) (UI)
     - Drift 1.26 to 1.14 V, lanes (characterisations) (UI)
     - Steeper of the two (ps/mV)
   * - ss, even
     - -0.104 (+0.021)
     - -0.080 (+0.027)
     - -1.055 (-1.063)
     - +1.109 (+1.116)
     - 4.62
   * - ss, odd
     - -0.155 (-0.038)
     - -0.129 (-0.027)
     - -1.053 (-1.083)
     - +1.106 (+1.136)
     - 4.61
   * - sf, even
     - -0.035 (+0.043)
     - -0.026 (+0.040)
     - -0.808 (-0.805)
     - +0.863 (+0.859)
     - 3.59
   * - sf, odd
     - -0.117 (-0.041)
     - -0.111 (-0.038)
     - -0.812 (-0.834)
     - +0.866 (+0.887)
     - 3.61

A falling supply moves the samplers 5 to 7 % further than a rising one, since CMOS delay grows
faster towards the low end. The transistor samplers sat 0.07 to 0.13 UI earlier after training
than the model put them in these runs. That placement gap has since been closed at tt and ss_hot
(design notes, "Sampler placement of the model against the lane"), and the drift runs have not
been repeated with the mended model.

Supply change allowed between retrainings
-----------------------------------------

The architecture's timing table spends 211 ps of the eye after the eye itself: the sampler's
aperture (40 ps), strobe quantisation with the untrimmed DQS receiver and supply jitter (50 ps),
per-bit skew after byte training (100 ps) and random jitter (21 ps), 105.5 ps a side. The lane
holds none of these. What is left of a half eye after them is the drift that the slice can take
before a retraining. Drift adds linearly over a supply step this small, and the steeper
slope of the two directions is taken.

With the budget's own eye of 400 ps, 94.5 ps a side remains (L7 of the design review):

- ss: 94.5 ps / 4.62 ps/mV = 20.5 mV either way.
- sf: 94.5 ps / 3.61 ps/mV = 26.2 mV either way.

With the eye the lane measured (the narrower of the two supplies, 0.908 UI at ss and 0.901 UI at
sf) and the transistor samplers where training left them, a rising supply moves the early side
and a falling supply the late side. For the odd sampler at ss after training at 1.14 V, 0.454
less 0.155 leaves 0.299 UI (149.5 ps) on the early side, less 105.5 ps is 44 ps, which a rise of
44 / 4.61 = 9.5 mV uses up. All cases:

.. list-table:: Supply change that uses up the margin after the budget's terms, highest code, 125 C
   :header-rows: 1

   * - Process, sampler
     - Rise after training at 1.14 V (mV)
     - Fall after training at 1.26 V (mV)
     - Either way with 94.5 ps a side (mV)
   * - ss, even
     - 15.1
     - 34.9
     - 20.5
   * - ss, odd
     - 9.5
     - 40.4
     - 20.5
   * - sf, even
     - 28.5
     - 36.9
     - 26.3
   * - sf, odd
     - 17.0
     - 48.6
     - 26.2

So, at the highest code that training can choose, the slice tolerates about 20 mV of supply
change between retrainings at ss and 125 C by the budget's figures, and only 9.5 mV of rise with
today's placement of the samplers. The specification allows 1.14 to 1.26 V, so a supply that
moves across a good part of its range after training breaks the link. The drift line of the
timing table therefore reads: at most 9.5 mV of supply change between retrainings at ss_hot
(20 mV once the samplers sit at the eye centre), less any temperature change below.

Temperature
-----------

The lane was not run at another temperature. The estimate below takes the delay line and clock
split's change with temperature from the dly bench (``signoff sim bench/drift_corners.toml dly
--corner C [--at temp=-40] --samples 0 -j 1``, schematic) at ss, at both supply ends and at 125
and -40 C. The bench prints the delay from the line's input to clke at codes 0, 32, 64, 96 and
127, and the codes in between are interpolated.

.. list-table:: Delay line and clock split at ss, input to clke (ps)
   :header-rows: 1

   * - Supply, temperature
     - Code 32
     - Code 64
     - Code 35
     - Code 42
   * - 1.14 V, 125 C
     - 2,864.8
     - 3,536.4
     - 2,927.8
     - 3,074.7
   * - 1.14 V, -40 C
     - 2,773.6
     - 3,427.8
     - 2,834.9
     - 2,978.0
   * - 1.26 V, 125 C
     - 2,352.2
     - 2,900.6
     - 2,403.6
     - 2,523.6
   * - 1.26 V, -40 C
     - 2,156.8
     - 2,662.5
     - 2,204.2
     - 2,314.8

Over the supply step at 125 C this path changes by 524 ps at code 35 and 551 ps at code 42,
while the lanes moved the samplers by 527 and 554 ps (the even samplers above). The changes of the
DQS receiver and the sampler therefore cancel against that of the DQ receiver, and the drift of
the sampling instant is the change of the delay line and clock split. The same is taken to hold
for temperature. From -40 to 125 C the path grows by 93 ps at 1.14 V and code 35 (0.56 ps/C) and
by 209 ps at 1.26 V and code 42 (1.27 ps/C). A rising temperature moves the samplers late, and
the coefficient is largest at the high supply. As an estimate, with the strobe at the eye centre
and the 94.5 ps a side of the budget:

- Temperature alone, at 1.26 V: 94.5 ps / 1.27 ps/C = 74 C either way. At 1.14 V the whole
  range of 165 C takes 93 ps, so temperature alone stays within the budget there.
- Supply and temperature together add: 4.62 ps/mV times the supply change plus 1.27 ps/C times
  the temperature change must stay within 94.5 ps, for example 10 mV and 38 C.

With the samplers where training leaves them today, the early side is shorter. At ss after
training at 1.26 V the odd sampler has 57 ps before the budget's terms on the early side, which
a fall of 45 C uses up.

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
   parameter set to each end, each in its own folder of the run.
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
       the worst instant over the 127 compared bits, negative outside the eye. ``margin_ui`` is
       the worse sampler

A PRBS7 comparison finds the alignment with the fewest errors, so a strobe that drifted by a
whole bit would still compare clean. The expected offsets are good to a small fraction of a UI,
enough to tell which bit each sampler takes. A slip other than zero means that the sampler left
its bit, and the margin then counts the slip.

Runs
----

All runs are on the schematic, on a machine with 8 cores (Intel Xeon at 2.0 GHz) shared with
other simulations, one ngspice thread each and at most two runs at a time. ``make drift`` first
ran all four corners at commit 92ba910. sf_hot_high came through. The characterisation at ss and
1.26 V and the drift deck's operating point at sf and 1.14 V failed, and so did the
characterisation at ss and 1.14 V once the first was fixed (design notes, "Strobe drift bench").
The other three corners then ran one at a time with ``make drift DRIFT=C DRIFT_JOBS=1``: sf_hot_low
at commit c815066, ss_hot_high at 0f5f2af and ss_hot_low at 207933c (the bench as in 0f5f2af).
Between these commits the drift deck gained ``itl1=500`` (operating point only), the threshold
sweep ``itl2=200`` (its iteration limit only), and the characterisation a calibration window of
0.8 us in place of 0.5 us. The two sf characterisations kept the 0.5 us window, whose settling
check they passed. ss_hot_low took both characterisations from the cache that ss_hot_high had
filled.

.. list-table::
   :header-rows: 1

   * - Run
     - ``signoff sim`` user and system CPU (s)
     - Lane deck, ``deck_cpu_s`` (s)
     - Both characterisations, ``char_cpu_s`` (s)
     - Whole bench, ``drift_cpu_s`` (s)
   * - ss_hot_high
     - 1,232
     - 837
     - 308
     - 1,228
   * - ss_hot_low
     - 861
     - 787
     - 308 (reused)
     - 1,166
   * - sf_hot_high
     - 1,050
     - 862
     - 242 (one reused)
     - 1,173
   * - sf_hot_low
     - 1,311
     - 888
     - 343
     - 1,307
   * - dly at ss: 1.14 V and 125 C, 1.14 V and -40 C, 1.26 V and 125 C, 1.26 V and -40 C
     - 149, 474, 142, 501
     -
     -
     -

``drift_cpu_s`` counts each characterisation's recorded CPU whether it was made or reused, as the
lane bench does.

What remains open
-----------------

- The slice tolerates about 20 mV of supply change between retrainings at ss and 125 C with the
  strobe at the eye centre, and 9.5 mV with today's placement, against a specification range of
  120 mV. Nothing in the logic senses the drift. The fixed part of the strobe path (1.8 ns of
  stages at ss_hot) is the lever, as L4 and L7 of the design review say, and a retraining
  started on every supply or temperature event is the other.
- The placement gap of these runs costs up to 0.155 UI of the early side. The runs have not been
  repeated since the gap was closed.
- The runs cover ss and sf at 125 C at the highest code. The drift at a lower code is smaller
  (the line's own part of the path shrinks), the temperature figures are an estimate from the
  delay line at ss only, and the drift is taken as linear between the supply ends.
- The timing table of the link budget document carries these slopes as its drift line, on the
  margins of the last CI run.
