Byte logic
==========

The byte logic (``rtl/byte_logic.sv``) feeds the eight serialisers, collects the sixteen
deserialiser outputs, and trains the strobe delay and the eight offset codes of the DQ
receivers. It runs on three clocks. The word clock ``clk_word`` (125 MHz) and the transmit clock
``ck250`` (250 MHz) come from one source with coincident rising edges, so every path between them
is synchronous. ``rx_clk4`` is the received strobe divided by 4. It has the transmit clock's
frequency and an unknown phase, and it only runs while the strobe receiver is powered.

Clocks and resets
-----------------

``rst_n`` asserts every flip-flop asynchronously. The word-clock domain (with ``ck250``) releases
on the second ``clk_word`` edge after ``rst_n`` rises, and the ``rx_clk4`` domain on the second
``rx_clk4`` edge, so a strobe that starts late keeps its domain in reset until it runs. The DQS
driver enable ``dqs_oe`` is high from reset, since the samplers, the deserialisers and ``rx_clk4``
all run from the strobe. The delay code resets to 0, and it only ever moves one step a word clock
after that, also when a new training walks it back to 0.

Data path
---------

Each pin carries a 16-bit word a word clock, bit 0 first.

The transmit gearbox registers the word on ``clk_word`` and hands it to the serialiser as two
frames on ``ck250``, bits 7 to 0 first (``d0`` leaves first). A parity bit toggled on
``clk_word`` tells the ``ck250`` edge after a new word from the one that coincides with the next
word clock. The word comes from the pin's PRBS7 generator (x^7 + x^6 + 1, seeds 16 bits apart in
the sequence so that every pin has its own phase), from ``tx_word`` in user-data mode, or during
alignment from the known word (``0xED14`` on even pins, its complement on odd pins, so neighbours
switch in opposite phase).

The receive gearbox interleaves ``q_even`` and ``q_odd`` of a pin in arrival order (e_q0, o_q0,
e_q1 and so on) at each ``rx_clk4`` edge, and every second group completes a 16-bit word. Words
cross into ``clk_word`` through an 8-entry FIFO with Gray-coded pointers and a two-flop
synchroniser. Each entry is written through a clock gate of its own (the kit's sg13g2_lgcp_1),
which a one-hot enable register opens a clock ahead. The read side starts once two words are
visible and then reads every word clock while the FIFO is not empty. The spare word matters because the strobe sweep slides ``rx_clk4``
against ``clk_word`` by up to a few nanoseconds, and a write that slips past a read edge would
otherwise leave a word clock without data.

The FIFO output feeds the offset search, the PRBS7 checkers and the word aligners directly. The
checker is self-synchronising: each bit is compared with the XOR of the bits 6 and 7 before it,
so it needs no seed and no word alignment, and one flipped bit counts as three errors. The word
aligner takes each output word from the last two received words at the pin's rotation (0 to 15),
so ``rx_word`` carries whole transmitted words whatever the divider phase and pairing.

Training
--------

Writing ``start`` runs the phases below. ``vddr_en`` goes high with the first start and stays
high. Each phase has a bound, and the sequencer fails with the time-out cause when a phase
reaches it. The sequencer's own time-out of 3,584 word clocks backs them up, so a failure is
flagged inside the specification's 4,096 word clocks.

.. list-table::
   :header-rows: 1
   :widths: 12 14 16 46 12

   * - Phase
     - DQ drivers
     - DQ receivers
     - Work
     - Bound
   * - WAIT
     - off
     - calibration switch
     - VDDR settles, the delay code walks to 0, the offset codes sit at mid code. Lasts
       exactly 256 word clocks.
     - 256
   * - OFFSET
     - off
     - calibration switch
     - Binary search of each DQ receiver's offset code, 6 steps of 10 word clocks
     - 64
   * - STROBE
     - PRBS7
     - pad
     - Delay codes 0 to 127, each held 16 word clocks, per-pin pass maps
     - 2,048
   * - CENTRE
     - PRBS7
     - pad
     - Choice of the byte's eye, walk to its centre one step a word clock
     - 128
   * - ALIGN
     - known word
     - pad
     - Rotation of each pin
     - 32
   * - DONE or FAIL
     - mission
     - pad
     - Codes held, PRBS7 or user data
     -

Every step of OFFSET and STROBE first discards 8 words (the flush) and then counts. The flush
covers the receive path from a code change to the counters: deserialiser, gearbox, FIFO write,
synchroniser, FIFO read and its output register. The logic bench measures that path with the pads
on the calibration switch (an offset code swung between both rails on every pin) at delay codes 0
and 127 and at each of the four divider phases. The first samples of a new code reach the
counters 4 to 5 word clocks after the change, and the first word holding only new samples 5 to 6
word clocks after it, so the flush of 8 words keeps 2 words of margin.

**Offset search.** Only the eight DQ receivers calibrate, with their pads on vref through the
calibration switch. The DQS receiver stays in mission mode at mid code, so the strobe, the
samplers and ``rx_clk4`` keep running. Each step counts 2 words, 32 samples a pin from both
samplers. The first step, at mid code, sets the sign: a pin that reads vref high has its threshold
below vref and gets ``os[5] = 1``, which raises it. The five magnitude bits follow from the top,
and a bit is kept while fewer than half the samples have crossed to the other side. That search
ends on the last code before the crossing, so at the end the code moves up by one when the
samples that crossed at the last kept code and at the last cleared code add up to fewer than 32.
This puts the crossing nearer to the upper code by a straight line through the two counts. A pin
whose magnitude ends at 31 never saw a crossing, and training fails with the cause "offset search
at a rail code".

**Strobe sweep.** The drivers come on with PRBS7 and the pads leave the calibration switch when
STROBE begins, and the first code's flush covers that change too. Each code is held 16 word
clocks, 8 flushed and 8 counted (128 bits a pin), and the error counters restart at every step.
A pin passes a code when its count is zero.

**Centre.** The byte's eye is the AND of the eight pass maps. A run counts only when it is closed
at both ends, so runs that touch code 0 or code 127 are dropped and the ends never join. Among the
closed runs that are at most 2 codes shorter than the longest, the one at the lowest codes is
taken, and the delay walks to its centre, the lower middle code for an even length. For example,
with closed runs of 21 codes from code 20, 23 codes from code 60 and 21 codes from code 100, the
run from code 20 is taken and the centre is code 30. The sweep keeps a short list of the runs
that can still win (each longer than every run below it and within 2 codes of the longest), which
never holds more than three runs. No closed run at all fails training with the cause "no closed
common eye".

.. figure:: training_trace.png

   Pass maps of the strobe sweep on the model, from the logic bench's first training (divider
   phase 0, offset and skew seed 1, bit skews up to 0.1 UI) with the model's typical parameters,
   made by ``make training-trace``. Runs that touch code 0 or 127 are open and never chosen;
   the run from code 22 is the longest, and its centre is code 34.

**Alignment.** All pins send the known word. After the flush each pin looks for it at every
rotation of its last two words, and keeps a rotation seen in 4 consecutive words. Training ends
in DONE when every pin has its rotation.

A training at the model's typical parameters takes about 2,470 word clocks: 256 + 60 + 2,048,
then 129 less the centre code, then about 13 for the alignment.

Registers
---------

The register port runs on ``clk_word``. A write takes effect on the clock edge that samples
``reg_write``, and ``reg_rdata`` shows the register at ``reg_addr`` one clock later.

.. list-table::
   :header-rows: 1
   :widths: 10 18 10 62

   * - Address
     - Name
     - Access
     - Bits
   * - 0x00
     - CTRL
     - R/W
     - [0] start, write 1 (reads 0); [1] prbs_check, mission checker on (its counters hold at 0
       while off); [2] user_data, drivers send ``tx_word`` (else PRBS7); [3] vddr_on, VDDR on
       without training; [4] offset_set, offset codes from OFFSET_SET; [5] delay_set, delay code
       walks to DELAY_SET; [6] cal_on, pads on the calibration switch and drivers off; [7] tx_on,
       drivers on before the first training. Bits 4 to 7 act only outside training.
   * - 0x01
     - STATUS
     - R
     - [3:0] phase, [7:4] cause, [15:8] pins that trained, [31:16] word clocks from start to
       DONE or FAIL (saturating)
   * - 0x02
     - DELAY
     - R
     - [6:0] delay code now
   * - 0x03
     - OFFSET_LO
     - R
     - offset code of pin p (0 to 3) at [6p+5:6p]
   * - 0x04
     - OFFSET_HI
     - R
     - offset code of pin p (4 to 7) at [6(p-4)+5:6(p-4)]
   * - 0x05
     - ALIGN
     - R
     - rotation of pin p at [4p+3:4p]
   * - 0x06
     - DELAY_SET
     - R/W
     - [6:0] delay code for delay_set
   * - 0x07
     - EYE
     - R
     - [6:0] chosen centre, [14:8] first code of the chosen run, [23:16] its length in codes
   * - 0x08 to 0x0F
     - ERRORS
     - R
     - [15:0] PRBS7 error count of pin (address - 8), saturating
   * - 0x10
     - OFFSET_SET_LO
     - R/W
     - offset codes of pins 0 to 3 for offset_set, as OFFSET_LO
   * - 0x11
     - OFFSET_SET_HI
     - R/W
     - offset codes of pins 4 to 7 for offset_set, as OFFSET_HI

.. list-table::
   :header-rows: 1
   :widths: 10 30 10 50

   * - Phase
     - Name
     - Cause
     - Name
   * - 0
     - IDLE
     - 0
     - none
   * - 1
     - WAIT
     - 1
     - no closed common eye
   * - 2
     - OFFSET
     - 2
     - offset search at a rail code
   * - 3
     - STROBE
     - 3
     - time-out
   * - 4
     - CENTRE
     -
     -
   * - 5
     - ALIGN
     -
     -
   * - 6
     - DONE
     -
     -
   * - 7
     - FAIL
     -
     -

A pin has trained when its offset search saw a crossing and it found its rotation. After DONE
the drivers send PRBS7 until ``user_data`` is set, and the checker counts errors while
``prbs_check`` is set.

Verification
------------

Assertions sit beside the logic: the delay code moves at most one step a word clock and its
thermometer matches it, no phase outlasts its bound, training leaves only for DONE or FAIL, a
FAIL carries a cause, the FIFO never overflows and the known word matches at one rotation only.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Check
     - What it does
   * - ``make rtl-check``
     - Reads ``rtl/`` with Yosys (``read_slang``), synthesises it generically and fails on any
       latch, any problem that ``check`` reports, or any warning
   * - ``make logic-unit``
     - Icarus testbench of the sequencer alone: offset search against ideal comparators,
       the centre choice against a reference on made-up pass maps (near-equal runs, a longer
       run, pins that close the byte's eye, a run from code 1, open runs only, random maps)
   * - logic bench
     - Verilator, the logic around the byte model from reset to DONE, with ``rx_clk4`` and the
       samplers only from the modelled strobe path. Four trainings, one at each divider phase
       with its own offsets and skews, check VDDR settled before OFFSET, every trimmed code
       within 1 LSB of the model's offset for that bit, the delay code's single steps, zero
       PRBS7 errors in mission mode, the chosen code inside the common eye, user words equal to
       those sent, and the receive-path latency against the flush. A fifth run with one offset
       beyond the DAC's range must end in FAIL with the rail cause.
   * - model bench
     - The corner's characterisation writes the model's parameters, and the logic trains on the
       model at byte skews of -0.3, 0 and +0.3 UI, each with bit skews within +-0.1 UI and
       offsets from fixed seeds, then over a sweep of byte skew (below)
   * - reset test
     - Icarus, from an unknown state and from two random states (every variable deposited
       before reset), three stimuli each. An output counts as unknown when it shows X or Z
       after reset, or when its values differ between runs of one stimulus.

The logic bench's testbench (``verif/byte_bench.sv``) serves the model and lane benches too, from
one Verilator build. ``make logic-build`` makes it in ``build/logic-build/`` with a stamp of the
sources' hash beside the binary, and rebuilds only when the hash differs. A bench never builds: it
fails when the binary is missing or its stamp does not match the sources, so ``make test`` runs
``make logic-build`` first. Besides the model's own plusargs (``+model_params``, ``+byte_skew_ui``,
``+bit_skew_ui``, ``+skew_seed``, ``+offset_seed``, ``+no_offset``, ``+lane_aggressors``,
``+cal_fail_bit``, ``+clk4_phase``, ``+rng_seed``) it reads the ones below, and it ends every run
with its figures as ``name = value`` lines.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Plusarg
     - Effect
   * - ``+pass_map=FILE``
     - Where the pass maps of the strobe sweep go (default ``pass_map.txt``), one line a code
       with a column a pin and one for the byte, after the chosen centre and run
   * - ``+training_only``
     - Training and the mission PRBS7 check only, without the user words and the latency
       measurement
   * - ``+cal_fail_bit=K``
     - Also tells the testbench to expect FAIL with the rail cause, and to print
       ``cal_fail_flagged``

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``training_result``, ``training_cause``
     - DONE or FAIL, and the cause (``none``, ``no_closed_common_eye``,
       ``offset_search_at_rail_code``, ``time_out``)
   * - ``train_cycles``
     - Word clocks from start to DONE or FAIL
   * - ``converged_bits``
     - Pins that trained
   * - ``delay_code``, ``eye_first_code``, ``eye_codes``
     - Chosen delay code, and the run of the byte's eye it is the centre of
   * - ``offset_code_p``, ``offset_ideal_p``
     - Trimmed offset code of pin p, and the model's code nearest its offset
   * - ``rotation_p``
     - Word rotation of pin p
   * - ``common_eye_code``, ``centre_margin_ps``, ``common_margin_ps``
     - The model's common-eye centre, and the smallest distance from the chosen code's
       sampling instants and from the centre's to an eye edge, from the mission PRBS7 bits
   * - ``eye_width_ps_p``, ``sampling_even_ui_p``, ``sampling_odd_ui_p``
     - Eye width of pin p at the sampler input, and the even and odd decision instants at the
       chosen code from that eye's centre (later is positive)
   * - ``prbs_errors``, ``prbs_bits``
     - PRBS7 errors the mission checkers counted, and the bits they saw
   * - ``user_words_compared``, ``user_word_mismatches``
     - User words compared with those sent, and those that differed
   * - ``rx_first_sample_words``, ``rx_latency_words``, ``flush_words``
     - Receive-path latency in word clocks to the first new sample and to the first word of
       only new samples, and the flush
   * - ``failures``
     - Checks that failed in this run

Model bench
-----------

``bench/model_bench.py`` is the command bench ``model``. At each corner it runs the
characterisation, which writes ``model_params.txt`` into the run folder, and trains the logic on
the model with that file. The three skew cases give ``train_cycles`` (the most word clocks) and
``converged_bits`` (the fewest pins that trained). The sweep then trains at byte skews from -0.5
to +0.45 UI in steps of 0.05 UI with the bits aligned, and prints ``sweep_centre_distance_ui``,
the largest distance of a chosen code from the common-eye centre. The distance is taken as the
common-eye centre's ``sampling_margin`` less the chosen code's, since a margin falls by exactly
the distance moved from the centre. Each training prints a line with its delay code and cause.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``train_cycles``, ``converged_bits``
     - Worst of the three skew cases (rows training_cycles and training_bits)
   * - ``sweep_centre_distance_ui``, ``sweep_failed_trainings``
     - Largest distance from the common-eye centre over the sweep, and the sweep's trainings
       that did not end in DONE
   * - ``training_cpu_s``, ``sweep_cpu_s``, ``model_cpu_s``
     - CPU of the skew cases, of the sweep, and of the whole bench with the characterisation

The five locked corners gave the figures below in ``signoff sim signoff/dq_slice.toml model
--corner C --samples 0 -j 1``, with parameters from the schematic and one run a corner on a shared
machine. The largest distance from the common-eye centre, 0.029 UI at tt, is about one delay step.
Each training took about 1.8 s of CPU, the sweep 34 to 40 s and the skew cases about 6 s, and the
characterisation took the rest of ``model_cpu_s``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - ``train_cycles``
     - ``converged_bits``
     - ``sweep_centre_distance_ui``
     - ``model_cpu_s``
   * - tt
     - 2,483
     - 8
     - 0.029
     - 240
   * - ss_hot
     - 2,490
     - 8
     - 0.019
     - 226
   * - ff_cold
     - 2,474
     - 8
     - 0.016
     - 245
   * - fs_cold
     - 2,482
     - 8
     - 0.015
     - 204
   * - sf_hot
     - 2,487
     - 8
     - 0.021
     - 241

The lane bench trains its own copy of the lane bit with ``train_lane_bit(parameters, folder)``
from the same file. It runs one training with ``+lane_aggressors``, ``+no_offset`` and no skew
and returns the strobe code and the offset code of model pin 3, that pin's eye width at the
sampler input in UI, and the even and odd decision instants from its eye centre in UI. Under
``+lane_aggressors`` every model line has both neighbours in the complement of its own bits, as
the transistor lane's victim has, and pin 3 is taken from the middle of the byte.
