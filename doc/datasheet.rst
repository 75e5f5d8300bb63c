DQ byte slice datasheet
=======================

The slice carries one HBM-style data byte, eight DQ pins and the forwarded strobe DQS, across a
3 mm silicon interposer at 2.0 Gb/s per pin, DDR against a 1 GHz strobe. It is built on IHP
SG13G2 from sg13_lv devices at 1.2 V, with rsil and cap_cmim as its passives. Each receiver is a
chain of inverters whose first stage runs from VDDR, a local supply that a replica loop regulates
so that the inverter's logical threshold equals the shared 0.6 V reference, and a per-bit offset
DAC at its input makes the fine threshold moves. The byte logic, in SystemVerilog on a 125 MHz
word clock, serialises a 16-bit word per pin, trains the strobe delay and the eight offset codes
by itself, and returns aligned words.

A byte is made of the blocks below. Every analog block is a hand-written SPICE subcircuit, and
the parents (``dq_tx``, ``dqs_tx``, ``tx_serialiser``, ``dq_rx``, ``dqs_rx``) only wire them.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Block
     - In a byte
     - Function
   * - ``tx_mux2``
     - 57
     - 2:1 mux, seven per pin as the 8:1 serialiser tree (250 MHz, 500 MHz and 1 GHz stages),
       and one with fixed data in front of the DQS driver so that strobe and data edges leave
       together
   * - ``tx_driver``
     - 9
     - Unterminated push-pull pad driver with a break-before-make pre-driver. ``oe`` low puts
       the pad in high impedance.
   * - ``rx_afe``
     - 9
     - Calibration switch from pad to vcal, series R_os of about 400 ohm, offset DAC (sign and
       5 bits), three inverter stages on VDDR and a phase splitter giving ``rxp`` and ``rxn``
   * - ``rx_vddr``
     - 1
     - Replica loop that sets VDDR, the DAC's bias from ``ibias``, the calibration buffer that
       drives vcal from vref, and the decoupling of VDDR, vref and vcal
   * - ``dly_line``
     - 1
     - Strobe delay of 128 codes, one switched unit load per thermometer bit
   * - ``rx_ckdist``
     - 1
     - Complementary sampler clocks ``clke`` and ``clko`` for the whole byte
   * - ``clk_div``
     - 1
     - The delayed strobe divided by 2 and 4, giving ``rx_clk4`` to the logic
   * - ``rx_sampler``
     - 16
     - StrongARM sampler with a NAND latch, even (``clke``) and odd (``clko``) per pin
   * - ``rx_latch``
     - 16
     - Retiming latch that puts both samplers' bits on one clock edge
   * - ``rx_deser4``
     - 16
     - 1:4 flip-flop deserialiser
   * - ``byte_logic``
     - 1
     - Transmit and receive gearboxes, PRBS7 generators and checkers, word aligners, delay code,
       training sequencer and registers (the document on the byte logic)

In the transmit path the logic hands each pin two 8-bit frames per word clock on ``ck250``. The
serialiser sends them one bit a UI (``d0`` first) into the driver and the line. At the far end
``rx_afe`` compares the pad with the VDDR-referenced inverter threshold, and the two samplers take
the bit on each edge of the delayed strobe. Each deserialiser hands four bits to the logic on
``rx_clk4``, which crosses them into the word clock through a FIFO.

Pins and levels
---------------

The slice has one supply, ``vdd``, for every block. The lane bench splits it into separate
sources only to divide the energy between the parts. Every logic-level pin swings from ``vss`` to
``vdd``. A deck that instantiates ``dqs_rx`` or ``dly_line`` must not define a parameter named
``vdd``, because ngspice 45 can then read the delay line's ``vdd`` node as that parameter and leave
the line unpowered.

.. list-table::
   :header-rows: 1
   :widths: 14 18 20 48

   * - Pin
     - Block
     - Level
     - Notes
   * - ``vdd``, ``vss``
     - every block
     - 1.2 V +-5 %
     - Junction temperature -40 to 125 C
   * - ``pad``
     - ``tx_driver``, ``rx_afe``
     - 0 to ``vdd``
     - One DQ pad per pin and one DQS pad. The driver's output resistance and the pad eye are
       under Characteristics. The benches put the kit's ESD diodes (diodevdd_2kv,
       diodevss_2kv) and pad metal, about 180 fF together, at each end of a line.
   * - ``vref``
     - ``rx_vddr``
     - 0.6 V
     - Shared reference. The benches feed it through 2 kohm, the source impedance of a resistive
       reference. It drives gates only, so it carries no DC current in calibration or in
       mission mode. ``rx_vddr`` decouples it with cap_cmim.
   * - ``vcal``
     - ``rx_vddr`` to every ``rx_afe``
     - vref within 1.7 mV
     - Calibration level of the byte, internal to the byte. The calibration buffer in
       ``rx_vddr`` holds it at vref and takes the DAC residue of the receivers in calibration,
       so vref moves by less than 2 mV while the byte trims (row ``rx_vref_cal_shift``).
   * - ``ibias``
     - ``rx_vddr``
     - 10 uA into the pin
     - Bias of the loop's error amplifier and of the offset DAC
   * - ``vddr``
     - ``rx_vddr`` to every ``rx_afe``
     - 0.85 to 1.03 V
     - Regulated supply of the inverter stages of the nine receivers, internal to the byte. The
       range is the lane's mean VDDR over the five corners.
   * - ``nbias``, ``pbias``
     - ``rx_vddr`` to every ``rx_afe``
     - analog
     - Offset DAC bias (``nbias``) and first-stage load bias (``pbias``), internal to the byte
   * - ``en``
     - ``rx_vddr``
     - logic, high enables
     - From the logic's ``vddr_en``
   * - ``cal``
     - ``rx_afe``
     - logic, high calibrates
     - Connects the pad node to vcal through the calibration switch. From the logic's ``cal``
       for the DQ receivers. The DQS receiver's is tied low.
   * - ``os5`` to ``os0``
     - ``rx_afe``
     - logic
     - Offset code. ``os5`` = 1 raises the pad threshold by the magnitude ``os4:os0`` in DAC
       steps, ``os5`` = 0 lowers it, and codes 32 and 0 both have zero magnitude. From the
       logic's ``os_code`` for the DQ receivers. The DQS receiver's is tied to mid code (32).
   * - ``d0`` to ``d7``
     - ``dq_tx``
     - logic
     - Serialiser frame from the logic's ``tx_d``, ``d0`` sent first. The inputs may change from
       0 to 3.9 ns after a rising edge of ``ck250``.
   * - ``ck250``, ``ck500``, ``ck1g`` and complements
     - ``dq_tx``, ``dqs_tx``
     - logic
     - Serialiser clocks of 250 MHz, 500 MHz and 1 GHz from one source with ``ck250`` and
       ``clk_word``. ``ck500`` rises 1.13 ns and ``ck1g`` 0.75 ns after a ``ck250`` rising edge,
       and a frame taken on a ``ck250`` rising edge leaves from the ``ck1g`` falling edge
       5.25 ns later.
   * - ``oe``
     - ``tx_driver``
     - logic, high drives
     - ``dq_oe`` for the eight DQ drivers, ``dqs_oe`` (always high) for the DQS driver
   * - ``sel126`` to ``sel0``
     - ``dly_line``
     - logic
     - Thermometer delay code from the logic's ``dly_sel``. Code c sets ``sel0`` to
       ``sel(c-1)`` high and the rest low.
   * - ``rst``
     - ``clk_div``
     - logic, high resets
     - Holds the divider in reset. The byte logic does not drive it, and the lane bench holds it
       high for the first 1 ns. Its release reaches the counter two clock edges later, just after
       a rising edge.
   * - ``qe3`` to ``qe0``, ``qo3`` to ``qo0``
     - ``dq_rx``
     - logic
     - Even and odd deserialiser outputs on ``rx_clk4`` (``q0`` the oldest), to the logic's
       ``q_even`` and ``q_odd``
   * - ``clk4``
     - ``dqs_rx``
     - logic, 250 MHz
     - ``rx_clk4`` to the logic, the delayed strobe divided by 4 with an unknown phase to
       ``clk_word``

The logic's ports (``rtl/byte_logic.sv``) are listed below. Pin p of the byte takes the bits
given in each port's description.

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 14 54

   * - Port
     - Width
     - Dir
     - Clock
     - Function
   * - ``clk_word``
     - 1
     - in
     - 125 MHz
     - Word clock
   * - ``ck250``
     - 1
     - in
     - 250 MHz
     - Transmit clock, from the same source as ``clk_word`` with coincident rising edges
   * - ``rst_n``
     - 1
     - in
     - async
     - Reset, active low. The word-clock domain releases on the second ``clk_word`` edge after
       it rises, the ``rx_clk4`` domain on the second ``rx_clk4`` edge.
   * - ``rx_clk4``
     - 1
     - in
     - 250 MHz
     - Strobe divided by 4, from ``dqs_rx``
   * - ``tx_d``
     - 64
     - out
     - ``ck250``
     - Serialiser frames, pin p at [8p+7:8p] as ``d7`` to ``d0``
   * - ``dq_oe``, ``dqs_oe``
     - 1, 1
     - out
     - ``clk_word``
     - Driver enables. ``dqs_oe`` is high from reset, since the samplers, deserialisers and
       ``rx_clk4`` all run from the strobe.
   * - ``vddr_en``
     - 1
     - out
     - ``clk_word``
     - VDDR loop on, from the first start or CTRL.vddr_on, and held high after that
   * - ``cal``
     - 8
     - out
     - ``clk_word``
     - Calibration switch of pin p
   * - ``os_code``
     - 48
     - out
     - ``clk_word``
     - Offset code of pin p at [6p+5:6p], mid code (32) after reset
   * - ``dly_sel``
     - 127
     - out
     - ``clk_word``
     - Thermometer delay code, which moves at most one step a word clock
   * - ``q_even``, ``q_odd``
     - 32, 32
     - in
     - ``rx_clk4``
     - Deserialiser outputs, pin p at [4p+3:4p] as ``q3`` to ``q0``
   * - ``tx_word``
     - 128
     - in
     - ``clk_word``
     - User data, pin p at [16p+15:16p], bit 0 sent first
   * - ``rx_word``, ``rx_valid``
     - 128, 1
     - out
     - ``clk_word``
     - Aligned received words in the same order, and their valid flag
   * - ``reg_write``, ``reg_addr``, ``reg_wdata``
     - 1, 6, 32
     - in
     - ``clk_word``
     - Register write port. A write takes effect on the edge that samples ``reg_write``.
   * - ``reg_rdata``
     - 32
     - out
     - ``clk_word``
     - Register at ``reg_addr``, one clock later

Operating conditions
--------------------

Every transistor figure below comes from one of five corners of process, supply and temperature.
The resistor, capacitor and bipolar corners go with the MOS corner at ss_hot (worst case) and
ff_cold (best case) and stay typical elsewhere.

=======  =======  ==========  ===============  ==========
Corner   Process  Supply (V)  Temperature (C)  Passives
=======  =======  ==========  ===============  ==========
tt       tt       1.20        27               typical
ss_hot   ss       1.14        125              worst case
ff_cold  ff       1.26        -40              best case
fs_cold  fs       1.14        -40              typical
sf_hot   sf       1.26        125              typical
=======  =======  ==========  ===============  ==========

The channel is the project's own model of three coupled 3 mm interposer lines (RLGC ladders with
skin and dielectric loss, 2 dB at 1 GHz, 25 % mutual capacitance per neighbour), and no
compliance with a standard is claimed. Each victim line has both neighbours switching in opposite
phase in the lane bench.

.. figure:: channel_loss.png

   The magnitude of S21 of the victim line in a 50 ohm system, bare and with the pads, from the
   channel model (``make plots``).

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 14 22 18 18 28

   * - Mode
     - Entered by
     - DQ drivers
     - DQ receivers
     - Logic
   * - Reset
     - ``rst_n`` low
     - off
     - pad
     - Phase IDLE, delay code 0, offset codes at mid code, ``vddr_en`` low, DQS driver on
   * - Calibration
     - start (WAIT and OFFSET), or CTRL.cal_on outside training
     - off
     - calibration switch, pad node on vcal
     - Offset search on the sampler outputs, clocked by the running strobe
   * - Training
     - start (STROBE, CENTRE, ALIGN)
     - PRBS7, then the known word
     - pad
     - Strobe sweep, centring and word alignment
   * - Mission
     - DONE, or FAIL with a cause
     - PRBS7, or ``tx_word`` with CTRL.user_data
     - pad
     - Codes held, PRBS7 checkers count while CTRL.prbs_check is set

The strobe never stops, so the DQS receiver stays in mission mode at its mid code through every
mode. Outside training the codes can be set by hand: CTRL.offset_set takes the offset codes from
OFFSET_SET_LO and OFFSET_SET_HI, and CTRL.delay_set walks the delay code to DELAY_SET one step a
word clock. A new start can be written from any phase and begins again at WAIT.

Training sequence
-----------------

Writing CTRL.start runs the phases below in order. Each phase has its own bound and fails with
the time-out cause when it reaches it, and the sequencer's own time-out of 3,584 word clocks backs
them up, so a failure is flagged inside the specification's 4,096 word clocks. Times are at
``clk_word`` = 125 MHz (8 ns a word clock).

==================  ================================  ==================================  ===================  ==========
Phase               Work                              Typical on the model (word clocks)  Bound (word clocks)  Bound (us)
==================  ================================  ==================================  ===================  ==========
WAIT                VDDR settles, delay walks to 0    256                                 256                  2.048
OFFSET              6 search steps of 10 word clocks  60                                  64                   0.512
STROBE              128 codes of 16 word clocks       2,048                               2,048                16.384
CENTRE              walk to the chosen centre         129 less the centre code            128                  1.024
ALIGN               rotation of each pin              about 13                            32                   0.256
Sequencer time-out                                                                        3,584                28.672
Specification                                                                             4,096                32.768
==================  ================================  ==================================  ===================  ==========

The model bench trains the logic on the byte model with parameters from the corner's
characterisation, at byte skews of -0.3, 0 and +0.3 UI with per-bit skews within +-0.1 UI, and
prints the most word clocks taken (``training_cycles``). The lane bench's own training of the
lane bit, with both neighbours in opposite phase and no skew, is given beside it. Both come from
the CI run named under Characteristics.

=================================================================  =====  ======  =======  =======  ======
Training, model                                                    tt     ss_hot  ff_cold  fs_cold  sf_hot
=================================================================  =====  ======  =======  =======  ======
Word clocks, worst of three skews                                  2,483  2,489   2,473    2,481    2,486
Time at 125 MHz (us)                                               19.86  19.91   19.78    19.85    19.89
Bits trained, worst case                                           8      8       8        8        8
Lane bit's training, word clocks                                   2,454  2,481   2,429    2,471    2,484
Byte skew sweep, largest distance from the common-eye centre (UI)  0.019  0.023   0.019    0.022    0.014
Byte skew sweep, trainings that failed                             0      0       0        0        0
=================================================================  =====  ======  =======  =======  ======

Register map
------------

The registers sit on ``clk_word``. Reads of an address not listed return 0, and writes to it are
ignored.

.. list-table::
   :header-rows: 1
   :widths: 10 16 8 12 54

   * - Address
     - Name
     - Access
     - Reset
     - Bits
   * - 0x00
     - CTRL
     - R/W
     - 0
     - [7:0] control bits, below
   * - 0x01
     - STATUS
     - R
     - 0
     - [3:0] phase, [7:4] cause, [15:8] pins that trained, [31:16] word clocks from start to
       DONE or FAIL (saturating)
   * - 0x02
     - DELAY
     - R
     - 0
     - [6:0] delay code now
   * - 0x03
     - OFFSET_LO
     - R
     - 0x820820
     - Offset code of pin p (0 to 3) at [6p+5:6p]
   * - 0x04
     - OFFSET_HI
     - R
     - 0x820820
     - Offset code of pin p (4 to 7) at [6(p-4)+5:6(p-4)]
   * - 0x05
     - ALIGN
     - R
     - 0
     - Word rotation of pin p at [4p+3:4p]
   * - 0x06
     - DELAY_SET
     - R/W
     - 0
     - [6:0] delay code for delay_set
   * - 0x07
     - EYE
     - R
     - 0
     - [6:0] chosen centre, [14:8] first code of the chosen run, [23:16] its length in codes
   * - 0x08 to 0x0F
     - ERRORS
     - R
     - 0
     - [15:0] PRBS7 error count of pin (address - 8), saturating
   * - 0x10
     - OFFSET_SET_LO
     - R/W
     - 0x820820
     - Offset codes of pins 0 to 3 for offset_set, as OFFSET_LO
   * - 0x11
     - OFFSET_SET_HI
     - R/W
     - 0x820820
     - Offset codes of pins 4 to 7 for offset_set, as OFFSET_HI

The control bits of CTRL are listed below. Bits 4 to 7 act only outside training.

===  ==========  =================================================================
Bit  Name        When set
===  ==========  =================================================================
0    start       Starts a training. Write 1, reads 0.
1    prbs_check  Mission checkers count. Their counts hold at 0 while it is clear.
2    user_data   The drivers send ``tx_word`` in mission mode, else PRBS7.
3    vddr_on     VDDR on without a training
4    offset_set  Offset codes from OFFSET_SET_LO and OFFSET_SET_HI
5    delay_set   The delay code walks to DELAY_SET.
6    cal_on      Pads on the calibration switch and drivers off
7    tx_on       Drivers on before the first training
===  ==========  =================================================================

STATUS reads the phase and the cause as below.

=====  ======  =====  ============================
Phase  Name    Cause  Name
=====  ======  =====  ============================
0      IDLE    0      none
1      WAIT    1      no closed common eye
2      OFFSET  2      offset search at a rail code
3      STROBE  3      time-out
4      CENTRE
5      ALIGN
6      DONE
7      FAIL
=====  ======  =====  ============================

A pin has trained when its offset search saw a crossing and its rotation was found. For example,
the lane bench's training of the lane bit at tt in the CI run (see Characteristics) took the
closed run of 36 codes from code 35 and chose its centre, code 52, so EYE reads 0x00242334.

Characteristics
---------------

Every figure below comes from the CI run of commit edd89d9 on a clean clone (``.ci/run``, which
runs ``make test``, 21 December 2026 from 16:37:58 to 17:09:26 UTC, 31.5 minutes and
10,997 CPU seconds on 8 cores with nothing else on the machine), from its ``signoff run
signoff/dq_slice.toml`` and ``signoff run signoff/rx_layout.toml``, unless a table names another
run. The verdicts were SIGNOFF OPEN for the slice, where the only failing row is the project's own
``rx_sensitivity``, which stands on the pending list, and SIGNOFF PASS for the drawn receiver (DRC,
LVS, extraction and its threshold row). CI ran once more on commit 041ba31 (17:19 to 17:53 UTC,
alone on the machine), after the cal_buffer bench moved from rx_vddr's schematic to the extracted
cell. Every figure was the same except the cal_buffer bench's, which come from that run below, and
the CPU readings, which the README gives from it (12,244 CPU s in all).

Each figure is marked with the netlist that made it:

- extracted: rx_afe and rx_vddr from Magic's extraction of the drawn cells, reduced by
  ``make extracted``, and every other block from its schematic. This is what every row of the
  slice's configuration simulates wherever a receiver is present. The sign-off report calls a
  row met on the schematic wherever a block without layout takes part.
- schematic: the blocks' transistor netlists with junction areas and estimated wire loads, where
  no drawn block takes part.
- model: the real-number byte model, with parameters from the corner's characterisation on the
  extracted receiver and the other blocks' schematics.
- logic: a simulation of the byte logic alone, or its routed layout from the OpenROAD flow.

A PRBS7 run of 127 bits shows that the lane works and proves no error rate, since ngspice's
devices make no noise in transient.

Specification
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 32 30 10 10

   * - Row
     - Requirement
     - Result
     - Netlist
     - State
   * - ``prbs_tt``
     - PRBS7 bit errors through the channel, opposite-phase neighbours, trained codes
     - 0 (at most 0) at tt
     - extracted
     - met
   * - ``prbs_bits_tt``
     - PRBS7 bits compared with those sent
     - 127 (at least 127) at tt
     - extracted
     - met
   * - ``prbs_corners``
     - PRBS7 bit errors through the channel, opposite-phase neighbours, trained codes
     - 0 (at most 0) at tt; 5 values from 0 to 0
     - extracted
     - met
   * - ``prbs_bits_corners``
     - PRBS7 bits compared with those sent
     - 127 (at least 127) at tt; 5 values from 127 to 127
     - extracted
     - met
   * - ``eye_width``
     - Eye width at the sampler input, extracted receiver
     - 0.934723 UI (at least 0.5) at ss_hot
     - extracted
     - met
   * - ``eye_width_stretch``
     - Eye width at the sampler input, extracted receiver (stretch)
     - 0.934723 UI (at least 0.6) at ss_hot
     - extracted
     - met (stretch)
   * - ``pad_eye_height``
     - Eye height at the receive pad, with aggressors
     - 1139.92 mV (at least 400) at ss_hot
     - extracted
     - met
   * - ``energy``
     - Energy per bit of the whole slice, strobe path counted in full
     - 4.13652 pJ/bit (at most 12) at tt
     - extracted
     - met
   * - ``energy_stretch``
     - Energy per bit of the whole slice, strobe path counted in full (stretch)
     - 4.13652 pJ/bit (at most 6) at tt
     - extracted
     - met (stretch)
   * - ``model_agreement``
     - Model eye width against the transistor lane
     - 3.90868 % (at most 20) at fs_cold; 5 values from 1.0542 to 3.9087
     - extracted
     - met
   * - ``rx_threshold``
     - Receiver threshold from the reference, before trim
     - 3 mV (at most 40) at fs_cold; 5 values from 1 to 3
     - extracted
     - met
   * - ``rx_threshold_mismatch``
     - Receiver threshold from the reference, before trim, mismatch
     - 23 mV (at most 40) at tt sample 11; 20 values from 7 to 23
     - extracted
     - met
   * - ``rx_trimmed``
     - Receiver threshold from the reference, after offset trim
     - 0.5 mV (at most 15) at tt; 5 values from 0.5 to 0.5
     - extracted
     - met
   * - ``rx_trimmed_mismatch``
     - Receiver threshold from the reference, after offset trim, mismatch
     - 5.5 mV (at most 15) at tt sample 12; 20 values from 1.5 to 5.5
     - extracted
     - met
   * - ``dly_range``
     - Strobe delay range
     - 1039.21 ps (at least 550) at ff_cold
     - schematic
     - met
   * - ``dly_step``
     - Largest strobe delay step
     - 21.8623 ps (at most 35) at ss_hot
     - schematic
     - met
   * - ``training_cycles``
     - Word clocks to train the byte, +-0.3 UI byte skew and +-0.1 UI bit skew
     - 2489 cycles (at most 4096) at ss_hot; 5 values from 2473 to 2489
     - model
     - met
   * - ``training_bits``
     - Bits of the byte that trained, in the worst skew case
     - 8 (at least 8) at tt; 5 values from 8 to 8
     - model
     - met
   * - ``logic_bench``
     - Failures of the self-checking logic bench around the model
     - 0 (at most 0) at tt
     - model
     - met
   * - ``logic_cal_fail``
     - The case where calibration can't succeed is flagged
     - 1 (at least 1) at tt
     - model
     - met
   * - ``reset_unknowns``
     - Logic outputs unknown after reset, in Icarus
     - 0 (at most 0) at tt
     - logic
     - met
   * - ``route_violations``
     - Violations left in the routed logic
     - 0 (at most 0) at tt
     - logic
     - met
   * - ``setup_slack_slow``
     - Logic setup slack, slow corner, 5 % derate
     - 0.62 ns (at least 0) at tt
     - logic
     - met
   * - ``hold_slack_slow``
     - Logic hold slack, slow corner, 5 % derate
     - 0.1866 ns (at least 0) at tt
     - logic
     - met
   * - ``setup_slack_fast``
     - Logic setup slack, fast corner, 5 % derate
     - 2.151 ns (at least 0) at tt
     - logic
     - met
   * - ``hold_slack_fast``
     - Logic hold slack, fast corner, 5 % derate
     - 0.0345 ns (at least 0) at tt
     - logic
     - met
   * - ``cal_on_strobe``
     - A DQ receiver in calibration, clocked by the running strobe, reads all ones two
       offset codes below its trip and all zeros two above
     - 1 (at least 1) at tt
     - extracted
     - met
   * - ``training_bits_tt``
     - Bits of the byte that trained, in the worst skew case, at the typical corner
     - 8 (at least 8) at tt
     - model
     - met
   * - ``rx_chain_bits_ss_cold``
     - Bit errors through samplers, retiming latches and deserialisers, 20 mV input, ss at
       -40 C
     - 0 (at most 0) at ss_hot temp=-40
     - schematic
     - met
   * - ``rx_duty_cycle``
     - Receiver duty-cycle error, pad to rxp-rxn, PRBS7 at 2 Gb/s through the driver's
       impedance and edge
     - 10.49 ps (at most 25) at fs_cold; 5 values from 3.994 to 10.49
     - extracted
     - met
   * - ``rx_vddr_droop``
     - Peak VDDR deviation with nine receivers, all bits falling together and a byte going
       from idle to toggling
     - 11.04 mV (at most 30) at ss_hot; 2 values from 9.251 to 11.04
     - extracted
     - met
   * - ``rx_sensitivity``
     - Smallest amplitude past the threshold that an isolated 1 UI pad pulse of either
       polarity needs to switch rxp-rxn, through the driver's impedance and edge
     - 275 mV (at most 150) at ss_hot; 5 values from 137.5 to 275, 4 outside
     - extracted
     - missed, pending
   * - ``vddr_loop_margin_idle``
     - VDDR loop phase margin, mission idle, every pad at rest
     - 61.55 deg (at least 45) at ff_cold; 5 values from 61.55 to 68.26
     - extracted
     - met
   * - ``vddr_loop_margin_cal``
     - VDDR loop phase margin in calibration, eight receivers one code either side of their
       trip
     - 64.75 deg (at least 45) at tt; 5 values from 64.75 to 79.96
     - extracted
     - met
   * - ``vddr_loop_margin_toggle``
     - VDDR loop phase margin with the toggling byte's current and a 100 uA step drawn from
       VDDR
     - 49.74 deg (at least 45) at sf_hot; 5 values from 49.74 to 70.24
     - extracted
     - met
   * - ``vddr_supply_step``
     - Worst VDDR deviation for a 50 mV VDD step up and back down, 100 ps edges, byte at
       rest
     - 2.551 mV (at most 3) at fs_cold; 5 values from 1.552 to 2.551
     - extracted
     - met
   * - ``vddr_supply_step_threshold``
     - Worst move of the replica threshold against vref for the same 50 mV VDD steps
     - 1.809 mV (at most 3) at fs_cold; 5 values from 1.128 to 1.809
     - extracted
     - met
   * - ``vddr_toggle_droop``
     - Peak VDDR dip from rest when every bit starts toggling 1010 together with a 100 uA
       step drawn from VDDR
     - 28.01 mV (at most 30) at ss_hot; 5 values from 18.21 to 28.01
     - extracted
     - met
   * - ``rx_vref_cal_shift``
     - Largest move of vref while eight receivers search their offset codes together, vref
       through 2 kohm
     - 0.0002008 mV (at most 2) at ff_cold; 5 values from 5.676e-05 to 0.0002008
     - extracted
     - met
   * - ``cal_buffer_phase_margin``
     - Phase margin of the calibration buffer's loop, eight receivers calibrating at full
       code, each pad on 180 fF of pad and ESD without its line, and idle
     - 56.78 deg (at least 45) at ff_cold; 5 values from 56.78 to 65.66
     - extracted rx_afe
     - met

Lane
~~~~

The lane is one DQ bit and the strobe on transistors, every block of the data path, carrying
PRBS7 through the coupled channel with both neighbours switching in opposite phase, at the strobe
and offset codes that the logic found on a model copy of the lane bit. The seven other bits of the
byte are there as loads on VDDR and on the strobe's clocks. The sampling offsets are each
sampler's decision instant from the eye centre, later positive.

================================================  ======  ======  =======  =======  ======
Lane bench, extracted                             tt      ss_hot  ff_cold  fs_cold  sf_hot
================================================  ======  ======  =======  =======  ======
PRBS7 bit errors                                  0       0       0        0        0
Bits compared                                     127     127     127      127      127
Strobe code from the logic                        52      25      77       35       22
Victim offset code from the logic                 0       0       32       32       0
Eye width at the sampler input (UI)               0.943   0.935   0.942    0.898    0.965
Eye width, model copy of the lane bit (UI)        0.974   0.950   0.963    0.933    0.955
Eye width, link budget (UI)                       0.944   0.911   0.961    0.920    0.918
Model against transistors, eye width (%)          3.2     1.6     2.3      3.9      1.1
Even sampler from the eye centre (UI)             -0.052  -0.050  -0.011   -0.068   +0.020
Even sampler, model (UI)                          -0.036  -0.005  -0.006   -0.048   +0.028
Odd sampler from the eye centre (UI)              -0.051  -0.084  -0.007   -0.020   -0.067
Odd sampler, model (UI)                           -0.034  -0.042  -0.002   +0.012   -0.052
Receiver duty-cycle error, pad to rxp-rxn (ps)    -4.3    -3.9    -16.7    -11.1    -12.7
Eye height at the receive pad (mV)                1,199   1,140   1,260    1,138    1,259
Eye height, link budget (mV)                      1,188   1,128   1,252    1,128    1,246
Pad swing (mV)                                    1,200   1,140   1,260    1,140    1,260
Driver output resistance at mid-rail (ohm)        39.6    57.5    28.1     41.8     39.9
Driver edge, 20 to 80 % (ps)                      28      39      21       28       29
VDDR (V)                                          0.961   0.914   0.974    1.034    0.853
VDDR worst deviation (mV)                         6.04    7.38    6.07     6.07     8.45
vref worst deviation (mV)                         -0.18   -0.15   -0.21    -0.21    -0.17
Largest strobe delay step, characterisation (ps)  13.3    21.1    8.3      15.0     12.5
Characterisation CPU, ``char_cpu_s`` (s)          146     135     155      168      149
Deck CPU, ``deck_cpu_s`` (s)                      828     729     916      807      769
Whole bench CPU, ``lane_cpu_s`` (s)               980     868     1,075    980      923
================================================  ======  ======  =======  =======  ======

.. figure:: eye_tt.png

   The lane's eye at tt, at the receive pad and at the sampler input, folded over 2 UI and
   centred on the eye, from the lane bench of the CI run above (commit edd89d9, extracted
   receiver, ``make eye-plots LANE_RUN=...`` on that run's folder).

.. figure:: eye_ss_hot.png

   The same at ss_hot, the corner of the specification's eye rows.

Receiver
~~~~~~~~

The rx bench hangs nine receivers on one VDDR loop with vref through 2 kohm, trims the eight DQ
receivers together, and drives one pad with PRBS7 through the driver's impedance and edge.

========================================  =====  ======  =======  =======  ======
rx bench, extracted                       tt     ss_hot  ff_cold  fs_cold  sf_hot
========================================  =====  ======  =======  =======  ======
Threshold from vref before trim (mV)      1.0    1.0     1.0      3.0      3.0
Threshold from vref after trim (mV)       0.5    0.5     0.5      0.5      0.5
DQS receiver at mid code, from vref (mV)  1.0    1.0     -1.0     -3.0     3.0
DAC step (mV)                             2.13   2.11    2.16     2.00     2.26
DAC range each way (mV)                   64.5   64.5    65.5     61.5     68.5
VDDR (V)                                  0.968  0.924   0.978    1.041    0.861
VLT0 headroom over 0.6 V (mV)             145    127     187      47       267
R_os time constant (ps)                   16     20      12       12       21
Duty-cycle error, pad to rxp-rxn (ps)     9.9    4.0     8.3      10.5     8.4
Data-dependent jitter (ps)                12.1   8.8     9.5      12.4     11.7
Pad to rxp-rxn delay (ps)                 449.9  638.6   338.8    422.7    518.5
vref shift while eight bits trim (uV)     0.11   0.06    0.20     0.13     0.10
CPU (s)                                   90     96      96       94       80
========================================  =====  ======  =======  =======  ======

The receiver's AC input level is the smallest amplitude past its threshold that an isolated
pulse at the pad needs to switch rxp-rxn, with the pad resting at a rail and the pulse arriving
through the driver's 40 ohm and 55 ps edge. It is given for pulses of 0.75, 1 and 1.5 UI, and
each figure is the upper end of a 12.5 mV step. The row ``rx_sensitivity`` holds the worse
polarity of the 1 UI pulse to 150 mV. In an earlier run (rx bench, extracted receiver, commit
6981204) a 0.25 UI pulse was not taken 400 mV past the threshold at any corner. The last line is
each receiver's current from VDD with its pad low.

========================================  =====  ======  =======  =======  ======
rx bench, extracted                       tt     ss_hot  ff_cold  fs_cold  sf_hot
========================================  =====  ======  =======  =======  ======
0.75 UI pulse, worse polarity (mV)        275    375     200      250      312.5
1 UI pulse, rising pad (mV)               200    275     137.5    187.5    212.5
1 UI pulse, falling pad (mV)              137.5  187.5   87.5     100      162.5
1.5 UI pulse, worse polarity (mV)         125    162.5   75       112.5    112.5
Static VDD current, each receiver (uA)    0.015  0.042   0.062    0.0002   4.94
========================================  =====  ======  =======  =======  ======

vref feeds only gates, so it moves by less than 1 uV while the byte trims (row
``rx_vref_cal_shift``, at most 2 mV, one DAC step). The calibration buffer's offset, within
1.7 mV of vref at every corner (cal_buffer bench, under VDDR loop), goes into the trimmed
threshold instead.

The rx bench also runs 20 fixed-seed mismatch samples at tt (extracted). The worst receiver of
nine sits 7 to 23 mV from vref before trim (limit 40 mV) and 1.5 to 5.5 mV after trim (limit
15 mV), and vref moves by less than 0.2 uV in every sample. The drawn receiver's own
configuration holds its threshold bench (nine receivers on one VDDR at mid code, each pad swept
through its crossing) to the same 40 mV. The worst receiver sat 0.5, 0.5, 0.5, 2.5 and 3.5 mV
from vref at tt, ss_hot, ff_cold, fs_cold and sf_hot.

Strobe path, VDDR and calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 44 16 14 14 12

   * - Figure
     - Bench, netlist
     - Corner
     - Value
     - Limit
   * - Strobe delay range, code 0 to 127
     - dly, schematic
     - ff_cold
     - 1,039 ps
     - at least 550 ps
   * - Largest strobe delay step
     - dly, schematic
     - ss_hot
     - 21.9 ps
     - at most 35 ps
   * - Strobe delay range at the slow corner
     - dly, schematic
     - ss_hot
     - 2,648 ps
     -
   * - Strobe pad to sampler clock, code 0 and code 127
     - dly, schematic
     - ff_cold
     - 1,118 and 2,157 ps
     -
   * - Strobe pad to sampler clock, code 0 and code 127
     - dly, schematic
     - ss_hot
     - 2,211 and 4,859 ps
     -
   * - Narrowest output pulse with the code stepping under a running strobe
     - dly, schematic
     - ss_hot
     - 477 ps
     -
   * - VDDR droop, nine receivers, byte from idle to toggling
     - droop, extracted
     - ss_hot, fs_cold
     - 11.0 mV, 9.3 mV
     - at most 30 mV
   * - vref kick with nine pads switching
     - droop, extracted
     - ss_hot, fs_cold
     - 0.15 mV, 0.20 mV
     -
   * - One DQ receiver in calibration on the running strobe: all 24 bits read one at the lower
       code and zero at the upper
     - cal, extracted
     - tt
     - codes 2 and 34 around 32
     -
   * - The same with the calibration buffer (commit df7e84e, ``make cal``)
     - cal, extracted
     - ff_cold, sf_hot
     - codes 2 and 34 around 32, codes 4 and 32 around 2
     -
   * - Supply change tolerated between retrainings, at the highest delay code training can choose
     - make drift, schematic, and the link budget from the CI run of commit 90eaf50 (an
       estimate)
     - ss, sf at 125 C
     - 22.6 mV, 30.0 mV (or about 80 C alone at ss)
     -
   * - Receive chain bit errors after the front end, 20 mV input
     - rx_chain, schematic
     - ss at -40 C
     - 0 in 72 bits
     - 0

VDDR loop
~~~~~~~~~

The loop bench breaks the VDDR loop at the gate of the error amplifier's input device and measures
the loop gain by double injection, with the byte's nine first stages on VDDR behind the driver's
40 ohm and 180 fF of pad and vref through 2 kohm. In mission idle every pad rests low. The
toggling state is the idle byte with a DC sink of the extra current that the nine receivers draw
toggling at 2 Gb/s (every bit 1010, the strobe at 1 GHz) plus a 100 uA step. In calibration the
pads hang on vref through the calibration switch, receivers 1 to 4 sit one code past their trip
and 5 to 8 one code short of it (the signed codes below). Supply rejection is VDDR's and the
replica threshold's (``vlt``) response to VDD in idle. The transient steps VDD by 50 mV up and
back down with 100 ps edges with the byte at rest, then starts every bit toggling together with
the 100 uA step. Settling is to a tenth of that dip, VDDR averaged over 1 ns, against its mean
over the last 4 ns of the run, and VDDR still creeps up at the end by the slope given. The
figures come from the loop bench of the CI run, on the extracted ``rx_afe`` and ``rx_vddr``.

================================================  =======  =======  =======  =======  =======
Loop bench, extracted                             tt       ss_hot   ff_cold  fs_cold  sf_hot
================================================  =======  =======  =======  =======  =======
Loop gain at DC, idle (dB)                        38.8     36.5     40.6     29.5     38.5
Crossover, idle (MHz)                             17.8     11.5     24.6     18.0     13.3
Phase margin, idle (deg)                          63.0     66.0     61.5     68.3     65.7
Gain margin, idle (dB)                            19.7     20.5     19.9     21.4     21.1
Toggling byte's extra VDDR current and step (uA)  524      496      537      540      493
Loop gain at DC, toggling (dB)                    36.8     32.7     40.7     22.0     40.6
Crossover, toggling (MHz)                         30.2     19.7     41.3     24.7     25.3
Phase margin, toggling (deg)                      51.0     54.8     50.6     70.2     49.7
Gain margin, toggling (dB)                        14.0     14.8     14.2     18.1     14.1
Calibration codes, receivers 1 to 4 and 5 to 8    +1, -2   +1, -2   +2, -1   +3, +0   +0, -3
Loop gain at DC, calibration (dB)                 29.8     23.4     24.0     18.7     24.6
Crossover, calibration (MHz)                      19.2     12.5     27.8     19.1     15.1
Phase margin, calibration (deg)                   64.8     71.6     68.5     80.0     70.0
Gain margin, calibration (dB)                     19.1     19.8     19.0     20.9     20.0
VDDR supply rejection at 1 Hz (dB)                52.7     50.2     51.9     33.8     45.2
VDDR supply rejection at 1 MHz (dB)               45.9     42.2     47.8     31.7     43.1
VDDR supply rejection at 10 MHz (dB)              31.9     29.6     33.0     23.6     30.2
VDDR supply rejection at 100 MHz (dB)             34.0     36.1     32.1     31.5     35.1
VDDR supply rejection at 1 GHz (dB)               53.8     56.5     51.0     50.5     55.6
Replica threshold rejection at 1 Hz (dB)          54.1     49.5     57.1     34.5     78.1
Replica threshold rejection at 1 MHz (dB)         46.6     42.3     49.6     32.9     47.3
Replica threshold rejection at 10 MHz (dB)        32.5     30.5     33.7     25.6     31.6
Replica threshold rejection at 100 MHz (dB)       35.2     32.9     35.1     36.1     36.1
Replica threshold rejection at 1 GHz (dB)         29.6     29.6     29.6     29.3     29.9
VDDR worst deviation, 50 mV VDD step (mV)         1.57     1.55     1.70     2.55     1.56
Replica threshold against vref, same step (mV)    1.22     1.29     1.13     1.81     1.20
VDDR dip, byte to 1010 with the 100 uA step (mV)  22.0     28.0     18.2     21.1     26.0
Settling to a tenth of the dip (ns)               24.1     29.2     30.7     29.9     25.6
VDDR shift, idle to toggling, end of run (mV)     12.8     19.9     8.3      13.3     17.1
VDDR slope at the end of the run (mV/ns)          0.11     0.04     0.08     0.10     0.08
CPU (s)                                           127      110      117      119      114
================================================  =======  =======  =======  =======  =======

The VDD step moves VDDR by at most 2.6 mV against the 3 mV of the row ``vddr_supply_step``, a share
derived from the threshold budget's 3 mV drift term with the threshold taken to follow VDDR one for
one. The replica's threshold also follows VDD through the first stages' pull-up bias, and against
vref it moves by at most 1.8 mV (row ``vddr_supply_step_threshold``). With every bit toggling 1010
and the 100 uA step, VDDR dips by at most 28.0 mV (at ss_hot) against the 30 mV of the row
``vddr_toggle_droop``. The dip is taken from VDDR at rest, so it holds the load's DC shift as well.
It takes 160 pF of decap, XRZ of 54 strips and a 150 uA bleed (design notes, VDDR dip with every
bit toggling 1010). Before that change the dip was 40 to 66 mV (commit a956f2c).

The cal_buffer bench opens the calibration buffer's loop at its input pair's gate in the extracted
rx_vddr, found by its nets, with the eight extracted DQ receivers in calibration at full code and
with every calibration switch off (idle). The row ``cal_buffer_phase_margin`` takes the lower of
the two. Each calibrating pad carries 180 fF, its pad metal and ESD diodes, without the 3 mm line
and far-end pad that it carries in the byte.

=========================================  =====  ======  =======  =======  ======
cal_buffer bench, CI run of 041ba31        tt     ss_hot  ff_cold  fs_cold  sf_hot
=========================================  =====  ======  =======  =======  ======
Phase margin, full code (deg)              60.2   64.6    55.8     58.7     63.4
Phase margin, idle (deg)                   60.9   65.4    55.4     58.2     63.6
Crossover, full code (MHz)                 10.7   7.4     13.9     13.6     7.8
vcal from vref, full code (mV)             -0.38  -0.84   +0.40    -0.99    +0.53
vcal from vref, idle (mV)                  -1.15  -1.69   -0.75    -1.05    -1.25
CPU (s)                                    11.5   9.7     17.7     19.0     11.9
=========================================  =====  ======  =======  =======  ======

Retiming
~~~~~~~~

Each sampler's bit passes a retiming latch that is open while clko is high, and enters its
deserialiser's first flip-flop on the deserialiser's own shift clock, which follows clke through
six inverters. The even bit waits for the latch to open and then has about half a strobe period to
the shift edge. The odd bit leaves its sampler late in clko's high phase, so it has the least
margin at both the latch and the deserialiser. Each margin is the least over the run, from a data
edge at mid-rail to the edge that takes it at mid-rail: the latch's delayed clock (``clk_d``)
falling, and the deserialiser's shift clock rising. rx_chain drives both samplers with 20 mV about
mid-rail, their slowest decision, and carries the byte's clock trunks and the seven other bits'
clock pins with their branches. The lane's samplers see the full receiver output.

The parallel register loads on rx_clk4, which comes from clko through the divider, so its edge
moves against the shift edge over the corners (before it at tt, after it at ss). The last rows
give the load edge's distance from the nearest shift edge, and the register's setup and hold
against the shift register's outputs.

=================================================  ======  ======  =======  =======  ======  ===========
rx_chain, schematic, commit 8918bd4 (ps)           tt      ss_hot  ff_cold  fs_cold  sf_hot  ss at -40 C
=================================================  ======  ======  =======  =======  ======  ===========
Odd bit at its latch before the latch closes       327     229     379      307      330     195
Even bit at its latch before the latch closes      826     729     882      805      833     687
Odd bit at its deserialiser before the shift       338     242     387      322      335     211
Even bit at its deserialiser before the shift      505     505     503      502      503     507
Load edge to the nearest shift edge                114     40      219      64       143     19
Parallel register setup                            759     863     686      801      730     851
Parallel register hold                             211     92      290      174      232     112
Bit errors in 72                                   0       0       0        0        0       0
=================================================  ======  ======  =======  =======  ======  ===========

=============================================  ===  ======  =======  =======  ======
Lane bench, extracted (ps)                     tt   ss_hot  ff_cold  fs_cold  sf_hot
=============================================  ===  ======  =======  =======  ======
Odd bit at its latch before the latch closes   413  389     436      380      460
Even bit at its latch before the latch closes  913  872     937      903      915
Odd bit at its deserialiser before the shift   428  407     445      401      467
Even bit at its deserialiser before the shift  500  517     503      475      547
Load edge to the nearest shift edge            112  18      219      37       187
=============================================  ===  ======  =======  =======  ======

The rx_chain runs were ``signoff sim signoff/dq_slice.toml rx_chain --corner C --at temp=T`` at
each corner's own temperature, and the row's own run at ss and -40 C. The row's run in the CI
run gave the same figures at ss and -40 C within a picosecond. The lane figures are from the lane
bench of the CI run, which prints the same margins for the victim bit (``latch_setup_ps``,
``shift_setup_ps`` and the rest). The
figures come from wire loads that are estimates (design notes, Clock and retiming wires), not
from an extracted layout.

Energy per bit
--------------

The lane bench integrates each supply over the 127 compared bits and charges the strobe path in
full to the one data bit. The data transmitter is the serialiser and driver of the bit. The strobe
transmitter is the DQS mux and driver. The data receiver is the bit's receive chain on ``vdd``
(the offset DAC's current, the calibration switch's drivers, the phase splitter's output stages,
the samplers, latches and deserialisers). The strobe receiver is the same for the DQS bit with the
delay line, the clock split and the divider, which drive the whole byte's clock load. The VDDR
loop is ``rx_vddr`` with its bias and the inverter stages on VDDR in each of the nine receivers.
The other seven bits' receive chains and the pads' ESD diodes are not counted. The specification
holds the whole slice to 12 pJ/bit at tt (stretch 6 pJ/bit).

======================================  ====  ======  =======  =======  ======
Energy, lane bench, extracted (pJ/bit)  tt    ss_hot  ff_cold  fs_cold  sf_hot
======================================  ====  ======  =======  =======  ======
Data transmitter (energy_vtxd_pj)       0.72  0.64    0.80     0.64     0.80
Strobe transmitter (energy_vtxs_pj)     1.22  1.10    1.37     1.10     1.37
Data receiver (energy_vrxd_pj)          0.31  0.27    0.35     0.28     0.36
Strobe receiver (energy_vrxs_pj)        1.28  1.08    1.50     1.11     1.40
VDDR loop (energy_vreg_pj)              0.60  0.51    0.70     0.60     0.59
Whole slice (energy_pj_per_bit)         4.14  3.62    4.72     3.73     4.52
======================================  ====  ======  =======  =======  ======

Area
----

rx_afe and rx_vddr are drawn. In the CI run's ``signoff run signoff/rx_layout.toml``, rx_afe
takes 3,664 um2 (one per bit, nine in a byte) and rx_vddr 127,440 um2 (one per byte, most of it
the 160 pF of MIM decoupling on VDDR), so the byte's receivers take about 160,400 um2. Their
extracted wiring is 184.8 fF and 952.6 fF. In the same CI run the logic, placed and routed by the
flow, holds 17,660 cells with 321,229 um2 of cell area in a core of 590,790 um2 (54 % used,
with one site of padding beside every cell). The other analog blocks (``tx_mux2``,
``tx_driver``, ``dly_line``, ``rx_ckdist``, ``clk_div``, ``rx_sampler``, ``rx_latch``,
``rx_deser4``) are not drawn, so the slice has no total area yet.

.. figure:: layout.png

   The drawn rx_afe and rx_vddr (``make layout-plot``).

Margin
------

The strobe margin plot puts the model's strobe sweep of the lane bit beside the transistor lane.
The upper panel is the pass map that the lane bench's own training of the lane bit produced at tt
(model, parameters from the extracted receiver), with the code that the logic chose. The plot was
drawn from the CI run of commit 90eaf50 and not again from the run above. The lower panel is the
strobe code sweep at tt on the schematic (the document on the strobe code sweep, ``make
code-sweep``), which ran the transistor lane at 4 and 8 codes either side of the code then chosen,
and gives each sampler's decision instant from the transistor eye centre. A straight line through
those instants shows where the transistor samplers would leave the eye.

.. figure:: strobe_margin.png

   Strobe margin at tt (``make margin-plot``). Above, the model's pass map of the lane bit and
   of the byte against delay code, from the lane bench of the CI run above (commit edd89d9,
   model), with the code it chose. Below, the transistor lane's sampling instants against code,
   from the earlier strobe code sweep around code 51 (schematic, code sweep document), which was
   not run again.

In the CI run of commit edd89d9 every bit of the model at tt passes codes 35 to 70 between
failures at 34 and 71, and the logic chose code 52, the centre of that run. The transistor lane
at code 52 decides 0.052 UI (even) and 0.051 UI (odd) before the eye centre, against 0.036 and
0.034 UI before it in the model. The code sweep in the lower panel ran on the schematic around
code 51, the code chosen before the strobe characterisation took the byte's real clock pins. It
gave no error at any swept code (43 to 59), and its sampling instants move 0.026 UI a code. The
straight line through them leaves the transistor eye of 0.930 UI at codes 36.5 and 72.2, within
two codes of the model's run of passing codes at each end. The line is an estimate beyond the
swept codes.

Not met or not built
--------------------

Every row of the specification is met, and of the project's own rows all but the receiver's pulse
sensitivity. The items below stay open. The driver impedance, the lane bench's CPU time and the
flow's run time stand in the pending list as out of reach, each with its records in the design
notes, and the pulse sensitivity, the rx bench's CPU time and the review's uncovered findings
stand there as open. The CI run's 10,997 CPU seconds were within the 12,000 s that lets CI land on
a 2-core machine within 120 minutes, but the run of commit 041ba31 an hour later, with the same
figures, read 12,244 s, and the model bench's 166 to 191 s a corner read 213 to 235 s there.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Item
     - State
     - Figures
   * - Receiver pulse sensitivity (``rx_sensitivity``)
     - not met
     - An isolated 1 UI pulse needs 200, 275, 137.5, 187.5 and 212.5 mV past the threshold at
       tt, ss_hot, ff_cold, fs_cold and sf_hot against 150 mV (rx bench, extracted receiver).
       The first stage swallows it. Five sizings of the first stage at tt on the schematic left
       it at 162.5 mV or more (design notes, Narrow pulses swallowed in the receiver's first
       stage), and a first stage with several times its transconductance per unit of node
       capacitance is not built yet (design review, V13).
   * - Static VDD current at sf_hot
     - open
     - 4.94 uA a receiver, 44.5 uA for the nine, through XM5P or XM7P, whose gate sits at
       VDDR 0.39 V below VDD. It is 0.062 uA or less at the other corners. Cross-coupling their
       gates removed it but moved the duty-cycle error at tt from 1.8 to 23.5 ps (design notes,
       XM5P and XM7P conduct at sf_hot).
   * - Driver impedance
     - out of reach
     - The architecture's 40 ohm +-20 % at mid-rail holds at tt (39.6 ohm) but not at ss_hot
       (57.5 ohm) or ff_cold (28.1 ohm) (lane bench, schematic driver). The devices'
       on-resistance moves by a factor of 2.0 to 2.1 from ff_cold to ss_hot and rsil's by 2.2,
       against 1.5 in the window. An impedance calibration would hold it but needs a reference
       resistor, a pin and a code port that the byte does not have (design notes, Driver
       impedance over the corners).
   * - Lane bench CPU time
     - out of reach
     - ``lane_cpu_s`` was 868 to 1,075 s a corner (its own characterisation 135 to 168 s and the
       deck 729 to 916 s) against the architecture's 600 s, and past the 1,000 s allowed with
       its own characterisation at ff_cold (design notes, Lane run time).
   * - Logic flow run time
     - out of reach
     - The flow took 1,573 CPU s and 651 s (10.9 minutes) at 4 threads against the
       architecture's 10 minutes on 4 threads (design notes, Logic flow).
   * - CI and model bench CPU time
     - open
     - The whole CI run took 10,997 CPU s on commit edd89d9 and 12,244 s on commit 041ba31, both
       alone on the machine, against 12,000 s; every bench moved by -18 to +24 % between the
       two, so the margin lies inside the machine's own spread. The model bench took 166 to 191 s
       and 213 to 235 s a corner against 200 s.
   * - rx bench CPU time
     - open
     - The rx bench took 80 to 96 CPU s at the corners against the architecture's 60 s a run,
       of which the pulse sweep took 32 to 36 s. The 20 mismatch samples, which skip the pulse
       sweep and the PRBS run, took 27 to 83 s each. Nothing has been tried yet.
   * - Review findings not covered
     - open
     - The PRBS7 checker counts no error on a pin stuck low (V6). A second start during the
       strobe sweep can end in DONE with a wrong centre (V7). A bit whose trim lies at the top
       code fails calibration (V8). The FIFO depth, phase bounds and training time-out are not
       set from measured figures (V9). The strobe code does not track drift in mission (V12,
       X1, X2, X4), and training picks the lowest closed run rather than the one with the most
       tracking room (X3). Sixteen bits, word alignment across bytes, lane repair and a park
       switch are not built (W1 to W3), and no second characterisation condition exists (X5).
   * - Strobe drift between retrainings
     - narrow
     - A supply step moves both samplers by 4.62 ps/mV at ss and 3.61 ps/mV at sf at the highest
       code that training can choose (``make drift``, transistor lane, schematic, before the model's
       strobe characterisation took the byte's real clock pins). After the architecture's other
       timing terms, about 20 mV of supply change (or about 80 C) at ss and 125 C is allowed
       between trainings (the link budget, from the CI run of commit 90eaf50), against a supply
       range of 120 mV. The byte must be retrained (CTRL.start) after any larger supply or
       temperature step.
   * - Other blocks drawn
     - not built
     - Only rx_afe and rx_vddr are drawn, so every other analog block runs from its schematic and
       the slice has no total area.
   * - Error rate
     - not claimed
     - The transistor lane compares 127 bits a corner, and ngspice's devices make no noise in
       transient. The datasheet gives no bit error rate.
