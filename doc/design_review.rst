Design review
=============

The plan of the slice was read, before any design work, by reviewers who had no part in it. They
worked concrete cases through it by arithmetic and reported only faults they could show. The
table keeps each fault with its severity, the fix that went into the architecture, and the run in
this project that covers it. A later reading of the plan added R8 to R10. Where a run does not
exist yet the table says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Both first-stage devices long at VDDR 1.0 V (tt): the stage trips near 0.42 V, and a
       PMOS wide enough to reach 0.6 V puts a 0.4 ns pole behind the 2 kohm input. At fs_cold
       the loop rails near 1.09 V with VLT below 0.6 V.
     - Breaks the threshold, eye and PRBS rows
     - First stage sized at fs_cold first, with a short NMOS and a long PMOS, so VLT0 at
       VDD less 30 mV clears 0.6 V by 30 mV. R_os near 400 ohm, R_os times the gate node
       under 50 ps at ss_hot.
     - The rx bench prints VDDR, the pass-gate voltage, VLT0 headroom and the R_os time
       constant at every corner (VLT0 headroom 45 mV at fs_cold and R_os time constant 30 ps at
       ss_hot in the rx bench runs of the schematic). The lane bench prints VDDR and the pass
       gate at its corner. The rx bench's PRBS run prints the duty-cycle error and data-dependent
       jitter at every corner. ``make rx-mismatch CORNER=fs_cold`` runs the 20 mismatch samples
       at fs_cold. In its run on the schematic 19 samples trimmed to 1.5 to 3.5 mV with 37 to
       57 mV of VLT0 headroom, and sample 9 stopped on a failed operating point (see the
       document on the receiver trim over mismatch).
   * - R2
     - Offset calibration with every driver at oe low stops the strobe, so the samplers,
       deserialisers and rx_clk4 stop and every search step times out.
     - Breaks the lane
     - The DQS driver toggles and the DQS receiver stays in mission mode from power-up, at
       its mid code. Only the DQ receivers calibrate.
     - The lane runs the DQS path in mission mode from power-up with the strobe free-running.
       The logic bench trains the byte logic from reset to DONE on the model, with rx_clk4 and
       the sampler clocks only from the modelled strobe path, which stays silent until VDDR is
       on. The cal bench runs one DQ receiver (``dq_rx``) in calibration on transistors, with
       its driver at oe low, vref through 2 kohm, VDDR from ``rx_vddr`` with nine first stages,
       and the strobe from ``dqs_tx`` through its channel into ``dqs_rx`` at mid code with the
       byte's clock load. A DC search finds the trip code, and the transient steps the receiver
       from two codes below it to two above. In ``signoff sim`` of the schematic all 24 bits of
       three rx_clk4 words (every q_even and q_odd bit) read one at the lower code and zero at
       the upper one: codes 2 and 34 around trip code 32 at tt (row ``cal_on_strobe``,
       421 CPU s), the same codes at ss_hot, and codes 1 and 35 around 33 at fs_cold.
   * - R3
     - Centring with wrap-around joins the last code and code 0, which are not 1 UI apart, so
       the chosen centre sits 10 to 17 ps from an eye edge at ss_hot.
     - Breaks PRBS rows at some corners and skews
     - No wrap. The centre is the middle of the longest passing run closed at both ends, and
       the line covers 1 UI plus the widest common eye at every corner.
     - The dly bench prints the range in UI at its corner (2.1 UI at ff_cold and 5.3 UI at
       ss_hot in CI's ``signoff run`` of the schematic; ``make dly CORNER=...`` runs any other
       corner). The model bench's byte skew sweep, -0.5 to +0.45 UI with the bits aligned,
       trains every time at the five locked corners and ends at most 0.029 UI from the
       common-eye centre (tt; model bench, parameters from the schematic).
   * - R4
     - A binary-weighted code change while an edge is in the line makes an 80 ps runt, and
       clk_div slips.
     - Breaks the lane on silicon
     - One unit load per code step under a thermometer code, and the logic moves the code one
       step per word clock.
     - dly_line has 127 thermometer bits with one unit load each. The dly bench's transient at
       tt and ss_hot steps the code with the strobe running and prints the input and output
       edge counts (94 in, 94 out) and the narrowest output pulse (477 ps at ss_hot in CI's
       ``signoff run`` of the schematic). The logic's delay code moves at most one step a word
       clock, also to the centre and on a new training, which an assertion beside its register
       and a check of the logic bench on every word clock hold.
   * - R5
     - The model places the strobe without rx_ckdist's byte load, the sampler's aperture and
       the lane's own pattern, so the lane samples 0.15 UI late at tt while the eye-width
       comparison still passes.
     - Undermines verification
     - The strobe is characterised from the DQS pad to the sampler's decision instant with the
       byte's clock load, under the lane's pattern.
     - The lane bench measures the sampler clocks and the data eye in the lane itself (byte
       clock load, opposite-phase neighbours, the sampler's decision instant) and prints each
       sampler's offset from the transistor eye centre at every corner. It trains a model copy
       of the lane bit under the lane's conditions with the real logic, runs the transistor deck
       at the codes found, and prints the model's offsets beside the transistors'. The
       characterisation now hangs the lane's own clock pins on the strobe, measures the
       receiver delay in both halves of the offset codes and the strobe transmitter's
       rising-to-falling skew (design notes, "Sampler placement of the model against the
       lane"). The model then places both samplers within 0.005 UI of the transistors at tt
       and within 0.023 UI at ss_hot, against 0.079 and 0.133 UI in CI's run of commit 8f20b26
       (lane bench on the extracted receiver, runs lane-tt-2 and lane-ss_hot-2 of commit
       46ec8fe), within 0.022 UI at fs_cold, 0.010 UI at sf_hot and 0.009 UI at ff_cold.
       ``make code-sweep`` at tt on the schematic, around code 51, had 0 errors from -8 to +8
       codes with the eye centre about 3 codes above the chosen code, and
       training now chooses code 55 at tt (see the strobe code sweep document). In CI's run of
       commit 90eaf50 the model placed both samplers within 0.024 UI of the transistors at every
       corner, and the transistor samplers sat within 0.046 UI of the eye centre.
   * - R6
     - Nine first stages on one VDDR draw 110 to 225 fC, and a byte going from idle to
       toggling steps the load by 100 to 200 uA, far past the threshold budget with little
       decoupling.
     - Costs margin
     - Decoupling of cap_cmim sized from the charge and the load step, droop held within
       30 mV and budgeted as timing, and the lane's VDDR carries nine first stages.
     - The lane hangs nine first stages on VDDR (victim, strobe, both neighbours and five with
       the victim's pattern). The droop bench (row ``rx_vddr_droop``, at most 30 mV) hangs nine
       receivers on one VDDR and takes the byte from calibration through a byte-wide falling edge
       to PRBS7 on every bit. With the drawn rx_vddr and its 71 pF of MIM over the circuits, the
       CI run of commit 957e95f on the extracted receiver gave 18.2 mV at ss_hot and 15.6 mV at
       fs_cold (21.2 and 22.0 mV on the schematic, commit 6e2e782).
   * - R7
     - A configuration of kind models runs no DRC, LVS or extraction, so the receiver is never
       shown clean and a layout fault has nothing to catch it.
     - Undermines verification
     - A configuration of kind analog holds the drawn rx_afe and rx_vddr to DRC, LVS and one
       row, and the main configuration simulates their extracted netlists.
     - ``signoff/rx_layout.toml`` (kind analog) holds the drawn rx_afe and rx_vddr to DRC, LVS,
       extraction and the threshold row at the five corners, and ``signoff/dq_slice.toml`` gives
       both their layouts, so every locked row simulates their extracted netlists. In the CI runs
       of commits 957e95f and 90eaf50 rx_layout ended SIGNOFF PASS, and its fault ``pair_gate_on_vref`` (a gate
       strap of the regulator's common-centroid pair on the vref track) failed LVS.
   * - R8
     - Nothing aligns the received 16-bit words. clk_div leaves reset at any strobe cycle and
       the gearbox pairs its halves in any order, so 0x0001 sent can arrive as any of its 16
       rotations, while the self-synchronising checker and the lane's serial compare pass.
     - Breaks user data
     - After strobe training the logic sends a known word, finds the rotation and applies it
       in a 16-position word aligner. The logic bench compares user words at every divider
       phase.
     - The logic bench trains once at each of the four divider phases and compares 368 user
       words of all eight pins with those sent after each training. The lane compares a serial
       stream and does not cover it.
   * - R9
     - The walk leaves each code before its own data reaches the checker. With three word
       clocks in the path the counts belong to code k-3, which puts the centre 75 ps late at
       ss_hot, and 16 bits a code miss the worst patterns.
     - Costs most of the timing margin
     - Each code is held for a fixed dwell: the words still in the path are discarded, then at
       least 127 bits are counted (16 word clocks a code, 2048 of the 4096).
     - The logic holds each code 16 word clocks, 8 flushed and 8 counted (128 bits a pin). The
       logic bench measures the receive path at 5 to 6 word clocks to the first word of only
       new samples and fails when the flush leaves less than 2 words over it.
   * - R10
     - At ss_hot the sweep holds about five whole eyes, so the longest may lie near code 110.
       A supply rise from 1.14 to 1.20 V after training then moves the strobe about 165 ps.
     - Breaks PRBS after supply drift
     - Among closed runs nearly as long as the longest, the one at the lowest codes is taken,
       and its drift is budgeted.
     - The training sequencer takes the lowest closed run within 2 codes of the longest, which
       its unit testbench (``make logic-unit``) checks against a reference on made-up pass maps.
       The lane runs at the code that the logic chose on the model copy of the lane bit, and the
       model bench's byte skew sweep trains with the same choice at every corner.

Review of the first lane
------------------------

After the first lane ran at all five corners, its netlists and waveforms were read as at a design
review, and the changed plan for the logic and the model was read again (L1 to L8). L4 and L7
concern the strobe's drift after training, which ``make drift`` measures outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The receiver's duty-cycle error, pad to rxp-rxn in the lane, was -40 ps at tt and
       -155 ps at sf_hot. The first stage's output swings from 0 to VDDR while the stage after
       it, on VDD, trips high in that swing.
     - Costs a third of the eye at sf_hot
     - The second and third stages sit on VDDR, so their trip point follows the first stage's
       swing, and the first stage's pull-up tracks through pbias.
     - The rx bench drives the pad with PRBS7 through the driver's impedance and edge and
       prints ``duty_cycle_error_ps`` and ``ddj_ps`` at every corner, held by the row
       ``rx_duty_cycle`` (at most 25 ps): 0.1 to 13.5 ps in CI's run of the schematic. The lane
       prints ``rx_duty_cycle_error_ps``: -16.3 to +1.6 ps at the five corners in the same run,
       with eyes of 0.90 to 0.95 UI.
   * - L2
     - The lane cost 710 to 1,170 CPU s a corner in CI, against 400 s budgeted, before any
       logic or model existed.
     - Blocks landing on a smaller machine
     - The five bits with the victim's pattern are one instance with ``m=5`` and the neighbours
       one with ``m=2``, the span is the 127 compared bits plus settling, the probe run and the
       nested rx run are gone, and the model places the strobe.
     - The README gives ``lane_cpu_s`` at every corner and the run's CPU total. In CI's run of
       commit 90eaf50 the lane took 1,088 to 1,466 s a corner, the flow 2,967 s and the whole run
       15,095 s, past the 600 s, the 10 minutes on 4 threads and the 12,000 s. All three stand in
       ``signoff/pending`` as out of reach (``lane_cpu_time``, ``flow_cpu_time``,
       ``ci_cpu_time``), with their records in the design notes.
   * - L3
     - Every pad kicked the shared vref through its calibration switch, 190 mV through 2 kohm
       with no decoupling.
     - Costs threshold margin
     - The switch's gates are driven by their own inverters, vref has about 10 pF of cap_cmim
       inside rx_vddr, and the lane feeds vref through 2 kohm.
     - The lane prints ``vref_deviation_mv`` and ``vddr_deviation_mv``: vref within 1.6 mV of
       0.6 V and VDDR within 17.5 mV of its mean at the five corners in CI's run of the
       schematic.
   * - L4
     - The strobe path's long delay, which the data path lacks, moves the strobe about 0.25 UI
       when the supply rises from 1.14 to 1.20 V after training at ss_hot.
     - Can break mission mode after drift
     - Budget the drift from a run and retrain before it exceeds the margin.
     - ``make drift`` trains at one supply end and runs the transistor lane at the other at ss
       and sf at 125 C. A step of 0.12 V moved the samplers by 0.8 to 1.1 UI at the highest
       code, past the neighbouring bit's edge in all four runs, so the drift is confirmed and
       larger than the finding's estimate (see the strobe drift document). The timing table of
       the link budget document carries the drift line (L7).
   * - L5
     - A flush of 4 words is shorter than the 5.5 word clocks of the receive path, so each
       offset step decides on the previous code and the trim ends 16 LSB off.
     - Breaks the trim row on silicon
     - The sequencer flushes 8 words a step, set from the measured latency with 2 words over.
     - The logic bench checks every trimmed code within 1 LSB of the model's offset for that
       bit and measures the latency (6 words). The fault ``short_flush`` puts the flush back to
       4 words and must fail ``logic_bench``.
   * - L6
     - The plan's own figures put the CI run at 12,200 to 14,000 CPU s, past the 12,000 s cap.
     - Blocks landing on a 2-core machine
     - The lane bench's budget covers all it does, no bench runs inside another, and every
       fault is aimed at a row whose bench runs in under 300 s a corner.
     - Every bench characterises the corner in its own run folder. The faults aim at
       ``logic_bench``, ``dly_step`` at ss_hot and ``training_bits_tt``, which costs one model
       bench. The README gives each bench's CPU and the run's total.
   * - L7
     - The timing budget has no line for L4's drift.
     - Mission errors after drift
     - A drift line in the timing table, from a transistor run at the highest code that
       training can choose.
     - ``make drift`` at the highest code that training can choose (35 and 42 at ss, 49 and 60
       at sf). At ss and 125 C 4.6 ps/mV leaves 20 mV of supply change between retrainings
       with the budget's 94.5 ps a side, and 9.5 mV with today's sampler placement. The
       temperature estimate is 1.27 ps/C at 1.26 V. The timing table of the link budget
       document carries the drift line with the lane's extracted margins after training (CI run
       of commit 957e95f): about 11 mV at ss_hot and 19 mV at sf_hot. With the samplers placed
       nearer the eye centre, CI's run of commit 90eaf50 leaves about 23 mV and 30 mV, which the
       datasheet states.
   * - L8
     - Offset-DAC residue of eight bits trimming together could move the shared vref during
       calibration, up to 230 mV through 2 kohm.
     - Breaks the trim row at fs_cold
     - Each DAC's sink array takes its bias from its own source through a local PMOS mirror,
       and the mirror and calibration switch are sized so the residue across the switch stays
       out of the trim at fs_cold.
     - The rx bench trims all eight DQ receivers together with vref through 2 kohm.
       ``make rx-mismatch CORNER=fs_cold`` runs that trim over the 20 mismatch seeds: 19
       trimmed to 1.5 to 3.5 mV and one stopped on a failed operating point with the search of
       that run (see the document on the receiver trim over mismatch). At tt all 20 samples
       trim to 1.5 to 3.5 mV in CI's run.

Review of the built specification
---------------------------------

Once every row of the specification was met, the whole slice was read again as at a design
review: the netlists, the drawn receiver's reduction, the logic, the model and the flow, with a
clean-clone sign-off run and a few cases simulated on copies (V1 to V14). The plan's section on
sixteen bits with lane repair and more drawn blocks was then read by one reviewer by reading and
arithmetic only (W1 to W5), and the plan's drift tracking by another (X1 to X5). The rows of the
specification stand. These findings are where the verification was looser than the design, or
where a case that no bench ran breaks the logic. A finding that no run covers yet says so, and
stands in ``signoff/pending`` as an open item of the project's own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The model, lane, code-sweep and drift benches read one characterisation from a cache
       keyed by a hash, so whichever bench ran first at a corner made it and the others
       printed its figures again. The key left out the kit's model cards and the simulator.
     - Undermines verification
     - The cache and everything that read or wrote it are gone. Every bench characterises in
       its own run folder, and nothing a bench writes outlives its run. The characterisation
       is cheaper, so paying it twice stays inside the budget.
     - CI's run of commit 11f260c on a clean clone, with no cache code or folder: every model
       and lane bench characterised the corner for itself (``char_cpu_s`` 138 to 183 s), and
       the README gives each bench's CPU with it. ``tests/test_make_targets.py`` shows that
       every bench target builds the drawn receiver's extraction before it simulates, and
       ``make lane`` ran to its rows in a fresh clone of commit 830c59b (0 errors, 1,086 CPU s).
   * - V2
     - clke, clko and rx_clk4 carry no wire capacitance in the lane or the strobe
       characterisation, nor do the retiming latches' and deserialisers' outputs. The odd bit
       reaches the deserialiser 84 ps before its shift at ss_hot.
     - Breaks the retiming margins on silicon, unverified
     - Estimated wire loads for the byte's span in the parents that wire the leaves.
     - The byte's nine bumps at a 55 um pitch give 500 um trunks of Metal3 (100 fF each on
       clke, clko and rx_clk4) and Metal2 branches, retiming and output wires, all in the
       parents (``dqs_clocks``, ``dq_rx_sample``, ``dq_rx_retime``, ``dq_rx_clock_load``,
       ``dq_rx_load``) that the lane, the drift and cal benches, the strobe characterisation
       and rx_chain include. rx_chain at the five corners and at ss and -40 C, and the lane at
       every corner in CI, print the latch and deserialiser setup margins and the parallel
       load against the shift (design notes, Clock and retiming wires; datasheet, Retiming).
   * - V3
     - At tt the lane's delay-line output was 12.2 to 12.5 ps and its sampler clocks 13.1 to
       13.8 ps behind a run at trtol 0.5 and 2.5 ps, while data moved 1.3 ps. trtol 10 had been
       judged against the previous setting, not against a converged run.
     - Undermines verification
     - A converged reference of the lane, and time-step settings of the lane and of the strobe
       characterisation held within 3 ps of it on the sampling instants.
     - ``make lane-reference`` runs the lane bench and then its deck at trtol 1 and 5 ps. At tt
       and ss_hot the lane deck now runs at trtol 10 and 10 ps, and its samplers sit 2.34 to
       2.75 ps from that reference, where trtol 10 and 20 ps put them 7.4 to 8.0 ps late (lane
       time-step convergence document). The strobe characterisation's sweep runs at 9 ps and
       holds every measured code within 2.71 ps of its own converged sweep at both corners
       (strobe characterisation document).
   * - V4
     - No bench measures the VDDR loop's gain, phase margin or supply rejection, and Gear
       integration in the receiver characterisation may hide real ringing.
     - Breaks the receiver on silicon if the loop rings, unverified
     - A loop-gain bench and a supply-step run in idle, toggling and calibration.
     - The loop bench (double injection at the error amplifier's input) holds phase margin in
       idle, toggling and calibration to at least 45 degrees and VDDR and the replica threshold
       to 3 mV for a 50 mV VDD step, at every corner. With XRZ at 50 strips the toggling byte
       left 20 to 24 degrees, so XRZ is now 18 strips. The calibration ringing was rerun with
       trap at 100 and 20 ps: it is the eight receivers at their trip flipping together, the
       same with gear and trap, neither loop ringing nor the integrator (design notes, VDDR
       loop margins with the byte toggling, and Calibrating receivers moving VDDR at
       ff_cold).
   * - V5
     - The reduction joins each rsil chain into one strip with one pair of heads, so XRREF
       falls 4.4 % and every DAC step is 4.6 % above the drawn one, and the rsil body
       capacitance is star-meshed away. The schematic makes the same error.
     - Moves the trim's step and range
     - Strips kept as drawn, XRREF as 25 units in the schematic, body capacitance kept.
     - The reduction keeps every rsil strip as drawn and puts each body's capacitance on its
       strip's ends, leaving the part to the substrate to the kit's own rsil, and its tests
       carry a chain of three strips with known answers. The schematic draws XRREF as 25 and
       XRZ as 18 strips. The rx bench's DAC step came out 2.00 to 2.26 mV on the corrected
       netlists (design notes, Resistor heads and bodies in the reduced netlist).
   * - V6
     - The PRBS7 checker passes a pin stuck low, and a pin low from the start ends training at
       ALIGN by time-out.
     - Breaks the built-in self-test
     - Seven or more zeros in a row count as errors, and an ALIGN failure names its pins.
     - Not covered yet (``review_v6_stuck_low``).
   * - V7
     - A second start during the strobe sweep extends the old run and ends in DONE with a
       wrong centre.
     - Breaks training
     - Every run register cleared on start.
     - Not covered yet (``review_v7_restart``).
   * - V8
     - A bit whose trim lies at the top code fails calibration, and the model's receiver
       biases the trims one code high.
     - Breaks calibration at the range's edge
     - The rail code accepted on a partial crossing, noise crossings kept out of the
       pulse-swallowing rule, the mean trim error checked.
     - Not covered yet (``review_v8_rail_trim``).
   * - V9
     - The receive FIFO holds at most 4 of its 8 entries, one strobe bubble fails STROBE, the
       training time-out can never fire, and a reset steps the delay code to 0 in one clock.
     - Breaks training on a strobe pause
     - FIFO depth and phase bounds from measured figures, a time-out that a case fires, the
       code walked to zero after reset.
     - Not covered yet (``review_v9_bounds``).
   * - V10
     - While eight bits trim, vref moves 22 mV at tt, 48 mV at ff_cold and 42 mV at sf_hot.
     - Disturbs a neighbouring byte
     - Matched DAC halves or a byte-local buffer, and a row on vref's shift.
     - A calibration buffer in rx_vddr drives the calibration switches' node, vcal, so vref
       feeds only gates. The row ``rx_vref_cal_shift`` holds the rx bench's shift to 2 mV at
       every corner (under 1 uV at the corners and in the 20 mismatch samples at tt), and
       ``cal_buffer_phase_margin`` the buffer's loop to 45 degrees. Matched halves alone were
       ruled out because the random residue (5.0 +-1.9 uA a receiver) would still move vref
       about 11 mV (design notes, DAC residue moved the shared reference during calibration). The cal bench ran at ff_cold and sf_hot.
   * - V11
     - At tt, 1.26 V and -40 C the model and lane benches stopped in the receiver
       characterisation ("still moving by 3.76 mV at the end of the run"), because the eight
       calibrating receivers flip together near 380 ns and kick VDDR inside the checked tail.
       At ss_hot the same kick left 1.81 mV of the 2 mV allowed.
     - Breaks the model and lane benches at legal conditions
     - The settling check finds the calibrating receivers' flips and starts its tail at least
       50 ns after the last one, with at least 50 ns of tail. The design notes no longer give
       the 0.8 us window.
     - The model and lane benches at tt_cold_high (tt, 1.26 V, -40 C) and ff_hot (ff, 1.14 V,
       125 C) of the crossed configuration, outside CI, on the extracted receiver at commit
       ab3f8f8: VDDR settled 397 and 321 ns after enable, 8 bits trained, 0 errors in 127 bits
       with eyes of 0.923 and 0.940 UI (crossed corners document). The flip that stopped the old
       check came at 371 ns at tt_cold_high.
   * - V12
     - Codes trained at tt, 1.2 V and 27 C give 32 errors in 127 bits on the lane at tt,
       1.26 V and -40 C, and nothing senses the drift.
     - Mission errors after drift
     - The strobe code tracks drift in mission from a replica of the strobe path.
     - Not covered yet (``review_v12_drift_tracking``).
   * - V13
     - With 2 kohm in series at the far pad, rx_afe drops 17 of 32 isolated low-swing pulses
       that an ideal slicer would read, and nothing measures the receiver's sensitivity.
     - Unknown margin against a weak driver or bump
     - A bench of pulse amplitude against width at five corners, a row, and a term in the
       model.
     - Partly. The rx bench sweeps pulse amplitude against width at every corner and the row
       ``rx_sensitivity`` holds the 1 UI figure to 150 mV, which it misses at four corners
       (200, 275, 187.5 and 212.5 mV at tt, ss_hot, fs_cold and sf_hot in CI's run of commit
       edd89d9). The model takes a dead
       time and an area past the threshold from the characterisation. The first stage
       swallows the pulse and is not mended yet, and 4.9 uA a receiver flows from VDD at
       sf_hot through the splitter's VDD inverters (``rx_sensitivity`` and
       ``review_v13_sensitivity`` in ``signoff/pending``; design notes, Narrow pulses
       swallowed in the receiver's first stage).
   * - V14
     - With bits dropped at the receiver the eye between crossings read 0.31 UI where no phase
       decodes, a late edge stopped the bench with every row not measured, and the search over
       every lag hid a one-bit latency change.
     - Undermines verification
     - The error count at the designed lag comes first, each later figure is measured on its
       own, the output's crossings are counted against the transitions sent, and the lag found
       is printed beside the designed one, which is derived from measured timing in each run.
     - ``tests/test_lane_lost_bits.py`` and ``tests/test_measure_latency.py``: a made-up lane with
       five dropped bits (5 errors, 10 crossings lost, eye 0), one-bit slips either way, a late
       last edge, and missing or garbled input. A copy of the lane at tt with 2 kohm at the
       far pad printed 18 errors, 30 crossings for 63 transitions and an eye of 0, where the
       old bench stopped with nothing printed (design notes, Lane measurement when bits are
       lost).
   * - W1
     - The two bytes' words can sit a word apart, and training still ends in DONE.
     - Breaks the 16-bit word
     - An alignment pattern longer than one word and a delay of zero or one word a byte.
     - Not covered yet (``review_w1_word_alignment``).
   * - W2
     - Repair by a second sweep runs past the training time-out.
     - Breaks repair
     - One sweep keeps the nine leave-one-out eyes.
     - Not covered yet (``review_w2_repair_sweep``).
   * - W3
     - A parked pin can only be tied to vref, its trip point.
     - Disturbs vref in mission
     - A park switch holding the pad low.
     - Not covered yet (``review_w3_park_switch``).
   * - W4
     - The bytes share vref, so one byte's calibration moves the other's thresholds by 22 to
       48 mV.
     - Breaks the other byte's margin during a retrain
     - Calibration moves vref by at most one DAC step, V10's row.
     - V10's calibration buffer and row. The buffer's offset (within 1.7 mV at the corners,
       -2.5 to +1.9 mV in the mismatch samples) goes into the trimmed threshold, which
       ``rx_trimmed`` holds to 15 mV.
   * - W5
     - The CPU paragraph left out the plan's own new work (about 13,300 s).
     - Blocks landing on a 2-core machine
     - The flow hardens one byte, the FIFO sized down, CPU recorded on an idle machine.
     - Partly. CI's run of commit edd89d9, alone on the machine, took 10,997 CPU s with
       every bench's own characterisation, the clock wires, the loop bench and the pulse sweep,
       and the run of commit 041ba31 an hour later, also alone and with the same figures,
       12,244 s, from which the README's CPU table comes. Every bench moved by -18 to +24 %
       between the two, so the margin is not held (``ci_cpu_time``). The flow on one byte and
       the smaller FIFO are later work.
   * - X1
     - The drift oscillator's count is far too coarse: one count moves the code by 7 to 10.
     - Tracking adds the error it should remove
     - A larger count, a long window, the ring running continuously, two windows agreeing.
     - Not covered yet (``review_x1_count``).
   * - X2
     - The plan's K leaves out the clock split and differs from die to die by about 68 ps.
     - Tracking error past the budget
     - K measured on the die with the ring's unit loads off and on.
     - Not covered yet (``review_x2_k``).
   * - X3
     - The trained code leaves no room below it for most byte skews at ss.
     - Tracking fails for most skews
     - Training picks the near-longest run with the most tracking room.
     - Not covered yet (``review_x3_room``).
   * - X4
     - A supply step is tracked only after about 8.5 us of errors.
     - Errors during every fast step
     - Sliding windows and a stated tracked slew.
     - Not covered yet (``review_x4_step``).
   * - X5
     - A second characterisation at every corner adds 1,350 to 2,700 CPU s.
     - Blocks landing on a 2-core machine
     - Only the strobe table and the ring's period at the second condition, in one short deck.
     - Not covered yet (``review_x5_char_cpu``).
