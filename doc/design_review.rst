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
       sampler's offset from the transistor eye centre at every corner. The model's placement
       and the code sweep on transistors are not built yet.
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
       to PRBS7 on every bit. ``make droop`` on the schematic gave 21.2 mV at ss_hot and 22.0 mV
       at fs_cold (77 and 93 CPU seconds).
   * - R7
     - A configuration of kind models runs no DRC, LVS or extraction, so the receiver is never
       shown clean and a layout fault has nothing to catch it.
     - Undermines verification
     - A configuration of kind analog holds the drawn rx_afe and rx_vddr to DRC, LVS and one
       row, and the main configuration simulates their extracted netlists.
     - Not built yet. The receiver is not drawn.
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
     - The lane's code computation takes the lowest code within 0.02 UI of the best
       (``bench/strobe_code.py``, with its tests). The training sequencer takes the lowest
       closed run within 2 codes of the longest, which its unit testbench (``make logic-unit``)
       checks against a reference on made-up pass maps.
