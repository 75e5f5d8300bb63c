# fumarole-link DQ byte slice

An HBM-style data-byte slice for a logic die that talks to stacked DRAM over a silicon
interposer, on IHP SG13G2 (sg13_lv devices, 1.2 V). Each pin runs at 2.0 Gb/s, DDR against a
forwarded 1 GHz strobe. The receiver is a chain of inverters whose first stage sits on VDDR, a
local supply that a replica loop regulates so that the inverter's logical threshold equals the
shared 0.6 V reference. A per-bit offset current at the receiver's input makes the fine threshold
moves. The technique follows Raghunandan, Sun and Viswanathan, "Analog Signal Processing in Deep
Submicron CMOS Technologies using Inverters" (sections II-C and II-D).

```
 d[7:0] 250 Mb/s                                                  q_even[3:0] q_odd[3:0]
   |                                                                         ^ 250 MHz
 tx_mux2 x4 --250M--+                                                        |
 tx_mux2 x2 --500M--+-- tx_mux2 --1G-- tx_driver --[3 mm, 3 coupled]-- rx_afe --+-- rx_sampler(e) -- rx_latch -- rx_deser4
                                                                          |   |   +-- rx_sampler(o) -- rx_latch -- rx_deser4
 1 GHz -- tx_mux2 (1/0) ------------- tx_driver --[3 mm, quiet pair]-- rx_afe -- dly_line -- rx_ckdist --+-- clke, clko
                                                                          |                            +-- clk_div -- rx_clk4
                                                  vref 0.6 V, ibias --- rx_vddr (one per byte): VDDR, DAC bias, vcal
```

## Results

Figures come from the benches of `signoff run signoff/dq_slice.toml` and
`signoff run signoff/rx_layout.toml` in one run of `.ci/run` on a clean clone (commit 041ba31,
21 December 2026, 17:19 to 17:53 UTC on 8 cores, with nothing else on the machine and an empty
HOME). rx_afe and rx_vddr are simulated from their drawn layouts (Magic's extraction, reduced as
`layout/reduce_extracted.py` describes), and every other block from its schematic. Every bench
characterises the corner in its own run folder, and nothing one bench writes is read by another.
The verdicts were SIGNOFF OPEN for dq_slice and SIGNOFF PASS for rx_layout. Every row of the
specification was met, the logic's flow included, and all four faults were caught. The one row
that failed is the project's own `rx_sensitivity` (the receiver's pulse sensitivity, below),
which stands on the pending list. The dly bench runs only at the corners of its rows, and the
mismatch samples only at tt. The rest of the pending list is three items shown out of reach (the
driver's impedance over the corners, and the CPU time of the lane bench and of the flow) with
their records, the CPU time of the whole run, of the model bench and of the rx bench, and the review's findings that later work
covers (design review, Review of the built specification).

An earlier state of the slice (commit 11f260c) also ran `signoff run signoff/dq_slice.toml
--release` once, in a clean clone right after its CI run, with every figure equal to that CI run's
except the flow's wall time. That release run has not been repeated on the present state.

### Drawn receiver

`layout/rx_layout.py` draws both blocks from the kit's PCells (`doc/layout.png`). rx_afe is one
receiver, placed nine times in the byte at the bump pitch with its first stage at the edge that
faces rx_vddr. rx_vddr carries the replica first stage at its edge towards the receivers, in the
same orientation and finger as the receivers' first stages, the calibration buffer that drives
the calibration switches' node (vcal), and 160 pF of MIM decoupling on VDDR (22 squares of
70 um) beside 5 pF on vcal and 2.6 pF on vref. The decoupling sets rx_vddr's size. It holds VDDR
within the droop budget when every bit starts toggling 1010 with a 100 uA step, where the 51 pF
drawn before let it dip 40 to 66 mV (design notes, VDDR dip with every bit toggling 1010). Both have zero DRC errors and match their schematics in LVS. The planted layout fault
(`pair_gate_on_vref`, one gate strap of the regulator's common-centroid pair on the wrong track)
failed LVS.

| rx_layout | rx_afe | rx_vddr |
|---|---|---|
| Area, `CELL.area_um2` (um2) | 3,664 | 127,440 |
| Wiring capacitance, `CELL.wiring_fF` (fF) | 184.8 | 952.6 |
| Devices, Magic's extraction / reduced / schematic | 184 / 57 / 57 transistors and 1 resistor | 163 / 41 / 41 transistors and 79 / 79 / 79 rsil strips |

| rx_layout threshold bench (extracted) | tt | ss_hot | ff_cold | fs_cold | sf_hot |
|---|---|---|---|---|---|
| Worst of nine receivers from vref before trim (mV) | 0.5 | 0.5 | 0.5 | 2.5 | 3.5 |

### Training on the model

The byte logic in `rtl/` trains the byte by itself: it calibrates the eight receivers' offsets,
walks the strobe delay, takes the centre of the lowest closed common eye and aligns the words
(`doc/logic.rst`). The model bench characterises every block at the corner on transistors, writes
the parameter file of the real-number model (`model/byte_model.sv`), and runs the real logic on the
model in Verilator for byte skews of -0.3, 0 and +0.3 UI with per-bit skews within +-0.1 UI. It
then sweeps the byte skew over one UI in 0.05 UI steps and prints the chosen code's largest
distance from the common-eye centre (R3 of the design review).

| Model bench (extracted receiver, other blocks' schematics) | tt | ss_hot | ff_cold | fs_cold | sf_hot |
|---|---|---|---|---|---|
| Word clocks to train, worst of three skews | 2,483 | 2,489 | 2,473 | 2,481 | 2,486 |
| Bits trained, worst case | 8 | 8 | 8 | 8 | 8 |
| Skew sweep, largest distance from the common-eye centre (UI) | 0.019 | 0.023 | 0.019 | 0.022 | 0.014 |
| Skew sweep trainings that failed | 0 | 0 | 0 | 0 | 0 |
| Characterisation, `char_cpu_s` (s) | 194 | 186 | 207 | 201 | 186 |
| Whole model bench, `model_cpu_s` (s) | 223 | 213 | 235 | 224 | 213 |

The logic bench closes the training loop around the model from reset to DONE, with every clock
from the modelled strobe path. It printed `logic.failures` = 0 and
`logic.cal_fail_flagged` = 1 (a bit whose offset lies past the DAC's range ends in FAIL with
cause 2). The reset test in Icarus printed `reset.unknown_outputs` = 0. The logic bench runs on
the model's own parameters and the reset test is a logic simulation, so no corner moves either. `doc/training_trace.png` shows the per-bit
pass maps against delay code and the chosen centre from the logic bench.

### The lane at the trained codes

The lane is every block of one DQ bit and its strobe as transistors, carrying PRBS7 through the
coupled channel model with both neighbours switching in opposite phase. Its codes come from the
logic: the lane bench trains a model copy of the lane bit under the lane's own conditions (its
pattern, its neighbours and the byte's clock load) with the real logic, then runs the transistor
deck at the strobe code and offset codes that the logic found. The neighbours are one receiver
instance and the five bits with the victim's pattern another, so each group runs at one offset
code (the code that most of them got, the lower on a tie; the bench prints each group's codes). The bench
compares the last 127 bits that reach the deserialisers, which shows the lane works and proves no
error rate, since ngspice's devices make no noise in transient. vref reaches the lane through
2 kohm, the source impedance of a resistive reference.

The bench prints its error count first, at the lag that the lane's design gives: each received
bit's sampler edge, fixed by the deserialisers' order, must fall inside the span of one sent bit
at the sampler input, whose arrival is measured in the same run. The lag found by a search over
every lag is printed beside it, so a slip of one bit shows as errors. The receiver output's
crossings over the compared bits are counted against the transitions sent, and each later figure
is measured on its own, so one that can't be measured fails the bench without taking the others
with it (design notes, Lane measurement when bits are lost). `model_error_pct` compares the
model's eye width at the sampler input with the transistors'. The link budget (`model/budget.py`)
sums loss, crosstalk, threshold error and jitter into an eye width and height at the corner from
the same parameters. The sampling offsets are each sampler's decision instant from the eye
centre, later positive.

The lane deck runs at trtol 10 and a 10 ps maximum step, which holds both sampling instants within
2.3 to 2.8 ps of a converged run (trtol 1, 5 ps) at tt and ss_hot (`doc/lane_convergence.rst`,
`make lane-reference`). At the former 20 ps step the samplers sat 7.4 to 8.0 ps late.

| Lane bench (extracted receiver, other blocks' schematics) | tt | ss_hot | ff_cold | fs_cold | sf_hot |
|---|---|---|---|---|---|
| PRBS7 bit errors at the designed lag | 0 | 0 | 0 | 0 | 0 |
| Bits compared | 127 | 127 | 127 | 127 | 127 |
| Designed lag (bits) | -7 | -10 | -6 | -7 | -6 |
| Lag found by the search (bits) | -7 | -10 | -6 | -7 | -6 |
| Receiver output crossings, compared bits | 63 | 64 | 63 | 63 | 63 |
| Transitions sent, compared bits | 63 | 64 | 63 | 63 | 63 |
| Strobe code chosen by the logic | 52 | 25 | 77 | 35 | 22 |
| Victim offset code | 0 | 0 | 32 | 32 | 0 |
| Eye width at the sampler input, transistors (UI) | 0.943 | 0.935 | 0.942 | 0.898 | 0.965 |
| Eye width, model copy of the lane bit (UI) | 0.974 | 0.950 | 0.963 | 0.933 | 0.955 |
| Eye width, link budget (UI) | 0.944 | 0.911 | 0.961 | 0.920 | 0.918 |
| `model_error_pct` (%) | 3.2 | 1.6 | 2.3 | 3.9 | 1.1 |
| Even sampler from the eye centre, transistors (UI) | -0.052 | -0.050 | -0.011 | -0.068 | +0.020 |
| Even sampler from the eye centre, model (UI) | -0.036 | -0.005 | -0.006 | -0.048 | +0.028 |
| Odd sampler from the eye centre, transistors (UI) | -0.051 | -0.084 | -0.007 | -0.020 | -0.067 |
| Odd sampler from the eye centre, model (UI) | -0.034 | -0.042 | -0.002 | +0.012 | -0.052 |
| Receiver duty-cycle error, pad to rxp-rxn (ps) | -4.3 | -3.9 | -16.7 | -11.1 | -12.7 |
| Eye height at the receive pad (mV) | 1,199 | 1,140 | 1,260 | 1,138 | 1,259 |
| Eye height, link budget (mV) | 1,188 | 1,128 | 1,252 | 1,128 | 1,246 |
| Energy, whole slice (pJ/bit) | 4.14 | 3.62 | 4.72 | 3.73 | 4.52 |
| VDDR (V) | 0.961 | 0.914 | 0.974 | 1.034 | 0.853 |
| vref worst deviation (mV) | -0.18 | -0.15 | -0.21 | -0.21 | -0.17 |
| VDDR worst deviation (mV) | +6.04 | +7.38 | +6.07 | +6.07 | +8.45 |
| Driver output resistance at mid-rail (ohm) | 39.6 | 57.5 | 28.1 | 41.8 | 39.9 |
| Odd bit at its latch, setup margin (ps) | 413 | 389 | 436 | 380 | 460 |
| Odd bit at the deserialiser, setup margin (ps) | 428 | 407 | 445 | 401 | 467 |
| Parallel load from the nearest shift edge (ps) | 112 | 18 | 219 | 37 | 187 |
| Characterisation, `char_cpu_s` (s) | 164 | 142 | 164 | 171 | 153 |
| Deck, `deck_cpu_s` (s) | 929 | 840 | 1,042 | 923 | 897 |
| Whole lane bench, `lane_cpu_s` (s) | 1,100 | 987 | 1,211 | 1,100 | 1,055 |

The lane decodes every bit at the logic's codes at every corner, with 0.898 to 0.965 UI of eye
at the sampler input, and the designed lag equals the lag found. The transistor samplers sit
within 0.084 UI of the eye centre and within 0.045 UI of where the model places them, the most at
ss_hot. The byte's clock wires (100 fF trunks on clke, clko and rx_clk4 and each bit's branches)
moved the trained codes down by two or three and cost 0.26 to 0.30 pJ/bit, and the calibration
buffer and the regulator's larger bleed another 0.2 pJ/bit. The retiming rows give the odd bit's
setup margin at its retiming latch and at the deserialiser's shift, and the parallel load's
distance from the nearest shift edge (design notes, Clock and retiming wires). `make code-sweep` ran the lane at tt on the schematic at
4 and 8 codes either side of the code then chosen (51) with 0 errors at every code
(`doc/code_sweep.rst`).

### Receiver, delay line and calibration

| rx bench (extracted receiver) | tt | ss_hot | ff_cold | fs_cold | sf_hot |
|---|---|---|---|---|---|
| Threshold from vref before trim (mV) | 1.0 | 1.0 | 1.0 | 3.0 | 3.0 |
| Threshold from vref after trim (mV) | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 |
| DAC step (mV) | 2.13 | 2.11 | 2.16 | 2.00 | 2.26 |
| DAC range each way (mV) | 64.5 | 64.5 | 65.5 | 61.5 | 68.5 |
| VLT0 headroom over 0.6 V (mV) | 145 | 127 | 187 | 47 | 267 |
| R_os time constant (ps) | 16 | 20 | 12 | 12 | 21 |
| Duty-cycle error, pad to rxp-rxn, PRBS7 (ps) | 9.9 | 4.0 | 8.3 | 10.5 | 8.4 |
| Data-dependent jitter (ps) | 12.1 | 8.8 | 9.5 | 12.4 | 11.7 |
| Receiver delay, pad to rxp-rxn (ps) | 450 | 639 | 339 | 423 | 518 |
| vref's shift while eight bits trim (uV) | 0.11 | 0.06 | 0.20 | 0.13 | 0.10 |
| 1 UI pulse past the threshold, worse polarity (mV) | 200.0 | 275.0 | 137.5 | 187.5 | 212.5 |
| 1 UI pulse, rising pad (mV) | 200.0 | 275.0 | 137.5 | 187.5 | 212.5 |
| 1 UI pulse, falling pad (mV) | 137.5 | 187.5 | 87.5 | 100.0 | 162.5 |
| Static VDD current a receiver, pad low (uA) | 0.015 | 0.042 | 0.062 | 0.0002 | 4.94 |
| CPU (s) | 86 | 98 | 96 | 119 | 101 |

The receivers' calibration switches tie the pads to vcal, which the calibration buffer in rx_vddr
drives from vref, so vref feeds only gates and moves by well under a microvolt while the byte
trims (row `rx_vref_cal_shift`, at most one DAC step of 2 mV, where the switches on vref moved it
up to 48 mV). The buffer's own offset (0.8 to 1.7 mV, cal_buffer bench) goes into the trimmed
threshold. The DAC step comes from rx_vddr's XRREF drawn as 25 rsil strips, each with its own
contact heads, in the schematic and the extraction alike, and sits at 2.00 mV at fs_cold, the
bottom of the architecture's 2 to 3 mV. The pulse rows give the smallest amplitude past the
threshold that an isolated 1 UI pulse at the pad needs to switch the receiver. The row
`rx_sensitivity` asks for at most 150 mV, which the eye-height budget leaves, and is missed at
four corners, because the first stage swallows the pulse (pending, design notes, Narrow pulses
swallowed in the receiver's first stage). At sf_hot each receiver draws 4.9 uA from VDD through
the splitter's VDD inverters, whose gates sit at VDDR.

In the rx bench's 20 fixed-seed mismatch samples at tt, the worst receiver of nine sits 7 to
23 mV from vref before trim (limit 40 mV) and 1.5 to 5.5 mV after trim (limit 15 mV), and vref
moves by under 0.2 uV in every sample. The buffer's devices changed the draws, so these are not
the samples of earlier runs. The bench
searches in one ngspice session and falls back to a deck for each step where a solve in the
session fails. `make rx-mismatch CORNER=fs_cold` runs the same trim over the 20 seeds at fs_cold,
outside CI (`doc/rx_trim_mismatch.rst`).

| Other benches | Corner | Figure | Limit |
|---|---|---|---|
| Strobe delay range (dly) | ff_cold | 1,039 ps | at least 550 ps |
| Largest strobe delay step (dly) | ss_hot | 21.9 ps | at most 35 ps |
| VDDR droop, nine receivers, byte from idle to toggling (droop) | ss_hot, fs_cold | 11.0 mV, 9.3 mV | at most 30 mV |
| vref kick with nine pads switching (droop) | ss_hot, fs_cold | 0.15 mV, 0.20 mV | |
| One DQ receiver in calibration on the running strobe, all 24 bits opposite two codes either side of the trip (cal) | tt | codes 2 and 34 around 32 | |
| Receive chain bit errors, 20 mV input (rx_chain) | ss at -40 C | 0 | 0 |
| Odd bit's setup margin at its retiming latch and at the deserialiser (rx_chain) | ss at -40 C | 195 ps, 211 ps | |
| Parallel register's hold against the shift register's outputs (rx_chain) | ss at -40 C | 112 ps | |

The four planted faults were caught: `short_flush` (the sequencer's flush back to 4 words) failed
`logic_bench` with 38 failures, `large_delay_load` (one delay-line load drawn four times too
large) failed `dly_step` with 82.2 ps at ss_hot, `odd_clock_from_even` (rx_ckdist's odd clock
driver on the even path) failed `training_bits_tt` with 0 bits, and `pair_gate_on_vref` (in
rx_layout) failed LVS. `training_bits_tt` is `training_bits` at tt alone, so the circuit fault
reruns one model bench in place of five.

### VDDR loop and calibration buffer

The loop bench breaks the VDDR loop at the error amplifier's input and measures its gain by
double injection with the byte's nine first stages on VDDR, in mission idle, with the toggling
byte's current and a 100 uA step drawn from VDDR, and in calibration with receivers one code
either side of their trip. It also steps VDD by 50 mV with 100 ps edges and starts every bit
toggling 1010 with the 100 uA step. Rows of our own hold each phase margin to 45 degrees, VDDR and
the replica threshold to 3 mV for the VDD step (the drift share of the after-trim threshold
budget), and the dip to the 30 mV droop budget. The cal_buffer bench holds the calibration
buffer's loop to 45 degrees with eight receivers calibrating at full code, each pad on 180 fF of
pad and ESD without its line, and idle. The datasheet gives both benches in full.

| Loop bench (extracted) | tt | ss_hot | ff_cold | fs_cold | sf_hot |
|---|---|---|---|---|---|
| Phase margin, idle (deg) | 63.0 | 66.0 | 61.5 | 68.3 | 65.7 |
| Phase margin, toggling (deg) | 51.0 | 54.8 | 50.6 | 70.2 | 49.7 |
| Phase margin, calibration (deg) | 64.8 | 71.6 | 68.5 | 80.0 | 70.0 |
| Crossover, idle (MHz) | 17.8 | 11.5 | 24.6 | 18.0 | 13.3 |
| Gain margin, idle (dB) | 19.7 | 20.5 | 19.9 | 21.4 | 21.1 |
| VDDR supply rejection at DC (dB) | 52.7 | 50.2 | 51.9 | 33.8 | 45.2 |
| VDDR supply rejection at 10 MHz (dB) | 31.9 | 29.6 | 33.0 | 23.6 | 30.2 |
| VDDR for a 50 mV VDD step (mV) | 1.57 | 1.55 | 1.70 | 2.55 | 1.56 |
| Replica threshold for the same step (mV) | 1.22 | 1.29 | 1.13 | 1.81 | 1.20 |
| VDDR dip, byte to 1010 with 100 uA (mV) | 22.0 | 28.0 | 18.2 | 21.1 | 26.0 |
| CPU (s) | 136 | 122 | 133 | 140 | 134 |

| cal_buffer bench | tt | ss_hot | ff_cold | fs_cold | sf_hot |
|---|---|---|---|---|---|
| Phase margin (deg) | 60.2 | 64.6 | 55.4 | 58.2 | 63.4 |
| vcal from vref, idle (mV) | -1.15 | -1.69 | -0.75 | -1.05 | -1.25 |
| CPU (s) | 11.5 | 9.7 | 17.7 | 19.0 | 11.9 |

### Logic through the OpenROAD flow

`flow/logic_flow.py` takes the logic of `rtl/` through OpenROAD-flow-scripts on ihp-sg13g2
(`flow/config.mk`, `flow/byte_logic.sdc`) and times the routed design at the kit's slow and fast
Liberty corners with a 5 % derate on cells and nets, early and late. The SDC gives clk_word
(125 MHz) and ck250 (250 MHz) from one source and rx_clk4 (250 MHz) asynchronous to both, crossing
only through the receive FIFO's Gray pointers. Each FIFO entry takes its clock through the
library's integrated clock gate. Figures are from the bench `flow` in the run above, at 4 threads.

| Logic flow (routed, RCX parasitics) | Slow corner | Fast corner | Limit |
|---|---|---|---|
| Setup slack (ns) | 0.620 | 2.151 | at least 0 |
| Hold slack (ns) | 0.187 | 0.035 | at least 0 |
| Violations after detailed routing | 0 | | 0 |

The routed logic holds 17,660 cells (321,229 um2 of cells in a core of 590,790 um2), and the flow
took 1,658 CPU s and 11.3 minutes at 4 threads. Its run time stays past the architecture's
10 minutes on 4 threads (pending item `flow_cpu_time`, out of reach after the attempts in the
design notes' Logic flow section).

### Link budget and strobe drift

`doc/link_budget.rst` gives the budget of one bit at every corner from the model's parameters,
beside the model's and the transistors' eye widths, with its assumptions (1.5 ps rms random jitter,
1 mV rms noise, rates as estimates). `make drift` trains at one end of the supply range and runs
the transistor lane at the other at the highest code that training can choose
(`doc/strobe_drift.rst`). A supply step moves the samplers by 4.62 ps/mV at ss and 3.61 ps/mV at
sf, so after the architecture's other timing terms the slice takes about 20 mV of supply change
(or about 80 C) between trainings at ss and 125 C (an estimate from the slopes of those runs and
the margins of CI's run of commit 90eaf50), and the byte must be retrained after any larger step.

### Run time

CPU figures come from the run above, made with nothing else on the machine: 12,244 CPU seconds in
all (user and system time of `.ci/run` under `/usr/bin/time`, including the build, the tests, the
faults and both configurations) and 33 minutes on 8 cores. That is past the 12,000 s that lets CI
land on a 2-core machine within 120 minutes (pending item `ci_cpu_time`). The run before it, of
commit edd89d9 on the same day (16:37 to 17:09 UTC, also alone on the machine), gave every figure
of this one except the cal_buffer bench's, which then opened the loop on rx_vddr's schematic, in
10,997 CPU s and 31 minutes. Between the two every bench's CPU moved by -18 to +24 %, the dly
bench's too, whose circuits and deck did not change, so the machine's own speed moves a reading
by that much and the margin to 12,000 s is not held. Each bench's own figure counts its
characterisation, which it runs for itself, and the lane's is in its table above. The lane bench
stays past its 600 s a corner (and past 1,000 s at four corners in this run), the flow past its
10 minutes on 4 threads, the model bench past its 200 s (213 to 235 s here, 166 to 191 s in the
run before), and the rx bench past its 60 s at the corners, where the pulse sweep takes 33 to
42 s (pending items `lane_cpu_time`, `flow_cpu_time`, `model_cpu_time` and `rx_cpu_time`).
Figures read while other work shares the machine come out up to 1.6 times higher, so only runs
made alone compare.

| Bench | Runs | CPU (s) |
|---|---|---|
| lane | 5 corners | 5,453 (792 of it the characterisation) |
| flow | once, 4 threads | 1,658 |
| rx | 5 corners and 20 mismatch samples at tt | 1,829 (501 and 1,328) |
| model | 5 corners | 1,109 (974 of it the characterisation) |
| loop | 5 corners | 666 |
| faults of dq_slice | `odd_clock_from_even` (model at tt), `large_delay_load` (dly at ss_hot), `short_flush` | 316 (173, 139 and about 5) |
| cal | tt | 275 |
| dly | ff_cold, ss_hot | 311 |
| droop | ss_hot, fs_cold | 105 |
| cal_buffer | 5 corners | 70 |
| the rest: rx_layout with its fault, the build, the layout and its extraction, the tests, rx_chain, logic, reset, the fault's logic build and the sign-off tool | | 453 |
| Total | | 12,244 |

The lane's fixed part is a plain deck, `bench/lane.sp`, which a designer can open in ngspice from
a lane run folder. The bench writes only what changes around it: the corner (`lane_corner.inc`),
the serialiser and neighbour patterns with the driver's measured impedance (`lane_stimulus.inc`),
the codes (`lane_codes.inc`) and the VDDR loop's start as node sets (`lane_start.inc`).

The seven other bits of the byte are in the lane as loads. Their receivers hang on VDDR (nine first
stages in all with the victim, the strobe, both neighbours and five driven with the victim's
pattern), and their samplers, latches and deserialiser clock inputs load the strobe's clocks.
The clock trunks, each bit's clock branches, its retiming nets and its deserialiser outputs carry
estimated wire capacitance, which the lane, the drift and cal benches, the strobe characterisation
and rx_chain take from the same parents in `spice/` (design notes, Clock and retiming wires).
The energy counts the data transmitter, the strobe transmitter, the victim's receive chain, the
strobe receiver with the delay line, clock split and divider (which drive the whole byte's clock
load), and the VDDR loop with all nine first stages, all charged to the one data bit.

## What the slice does not do yet

- It is one byte: eight DQ pins and their strobe. A 16-bit version, with a spare pin and the
  lane repair that maps a failed pin onto it, is later work. Nothing in the logic or the register
  map steers a pin to a spare today.
- Its training and the lane assume a strobe forwarded with the data, which the slice centres in
  the eye by its own delay line. A read-path mode, in which the pads turn round between driving
  and receiving and the slice takes an edge-aligned strobe from the DRAM, is later work. The
  driver's `oe` already puts the pad in high impedance, which the offset calibration uses.
- The driver has no impedance calibration, so its 40 ohm +-20 % holds at tt only and stays out
  of reach without one (pending item `tx_driver_impedance`).
- The receiver's first stage swallows isolated 1 UI pulses less than 137.5 to 275 mV past its
  threshold over the corners, past the 150 mV that the eye-height budget leaves at four corners
  (pending row `rx_sensitivity`). A first stage with several times its transconductance per unit
  of node capacitance, with its replica, is later work.
- The calibration buffer runs in mission too (205 uA from VDD), although only calibration needs
  it.

## Getting started

The project needs the machine's EDA tools on PATH (ngspice 45 with the kit's OSDI models, KLayout
with the kit's PCells, Magic and netgen for `signoff`'s DRC, LVS and extraction, and `signoff`,
the project's sign-off command) and the IHP SG13G2 kit under `$PDK_ROOT`. A deck that
instantiates `dqs_rx` or `dly_line` must not define a parameter named `vdd`, because ngspice 45
can then read the delay line's `vdd` node as that parameter and leave the line unpowered. Only a
last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every failure
is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | Installs the Python packages, draws and extracts the receiver, builds the logic bench, characterises the blocks at tt in the bench's own run folder, trains a model copy of the lane bit with the logic, runs the transistor lane at the codes found and prints its figures and rows, about 20 minutes on one core. `make lane CORNER=ss_hot` runs another corner. |
| `make test` | What CI runs: `make logic-build`, `make layout` and `make extracted`, the project's own tests, `signoff lock`, then `signoff run` on every configuration in `signoff/` (`rx_layout.toml` and `dq_slice.toml`), failing on FAIL or ERROR. |
| `make layout` | Draws rx_afe and rx_vddr from the kit's PCells with `layout/rx_layout.py` into `build/gds/`. |
| `make extracted` | Magic's extraction of both blocks (`layout/extract.toml`), reduced by `layout/reduce_extracted.py` into `build/pex/`, the netlists that both configurations simulate. |
| `make logic-build` | Builds the logic bench's testbench with the logic and the model in Verilator (`build/logic-build/`, about 40 s), which the logic, model and lane benches and the tests share. It rebuilds only when the sources' hash differs from the stamp beside the binary, and a bench fails on a missing or stale binary. |
| `make rx`, `make dly`, `make cal`, `make model` | The receiver, delay-line, calibration and model benches at one corner. Every target that simulates through a configuration builds the drawn receiver's extraction first. |
| `make logic`, `make reset` | The logic bench (training around the model, the case that must end in FAIL, user words at every divider phase) and the reset test with random initial state. |
| `make flow` | The logic through OpenROAD-flow-scripts on ihp-sg13g2 (bench `flow`: synthesis to the routed design, and the slack at the slow and fast Liberty corners with the 5 % derate), at `FLOW_CORES` threads (at most 4 where CI is set), about 20 minutes at 4. |
| `make logic-unit`, `make rtl-check` | The sequencer's unit testbench, and Yosys with read_slang on the logic (cell count, no latch). |
| `make flow FLOW_CORES=4` | The logic through OpenROAD-flow-scripts on ihp-sg13g2 (`flow/`) to the routed design, printing the violations left after routing and the worst setup and hold slack at the slow and fast corners with a 5 % derate (the command bench flow, about 6,900 CPU s). FLOW_CORES sets its threads; it takes every core by default, and at most 4 where the environment sets CI. |
| `make code-sweep SWEEP_JOBS=2` | The transistor lane at tt at 4 and 8 strobe codes either side of the chosen one; results in `doc/code_sweep.rst`. |
| `make lane-reference CORNER=tt` | The lane bench at one corner and then its deck again, with the same include files and codes, at trtol 1 and 5 ps maximum step, printing both runs' sampling instants, sampler clock edges and data crossings and their differences, outside CI; results in `doc/lane_convergence.rst`. |
| `make training-trace` | Remakes `doc/training_trace.png` from the logic bench's pass maps. |
| `make rx-mismatch CORNER=fs_cold` | The rx bench at one corner with the 20 mismatch samples of its rows moved there from tt, two runs at a time; results in `doc/rx_trim_mismatch.rst`. |
| `make droop CORNER=ss_hot` | VDDR droop with nine receivers, all bits falling together and the byte going from idle to toggling (row `rx_vddr_droop`, ss_hot and fs_cold). |
| `make loop CORNER=ff_cold` | The VDDR loop's gain by double injection at the error amplifier's input in idle, toggling and calibration, its supply rejection, a 50 mV VDD step and the byte starting to toggle with a 100 uA step (rows `vddr_loop_margin_*` and `vddr_supply_step*`). |
| `make cal-buffer CORNER=tt` | The calibration buffer's loop gain and its offset from vref, with eight receivers calibrating at full code, each pad on 180 fF of pad and ESD without its line, and idle (row `cal_buffer_phase_margin`). |
| `make rx-chain CORNER=ss_hot` | Samplers, retiming latches and deserialisers on the strobe's clocks with the byte's clock wires, 20 mV input, printing bit errors and the retiming margins at the corner's own temperature (the row `rx_chain_bits_ss_cold` runs it at ss and -40 C). |
| `make crossed BENCH=dly` | One bench (`dly`, `tx`, `rx_chain`, `rx` or `lane`) at the crossed corners of `bench/crossed_corners.toml`, outside CI; results in `doc/crossed_corners.rst`. |
| `make drift` | Trains the logic on the model at one end of the supply range and runs the transistor lane at the other, at ss and sf at 125 C with the strobe at the highest code that training can choose, two corners at a time, outside CI; results in `doc/strobe_drift.rst`. |
| `make plots` | Remakes the PNGs in `doc/`. `make eye-plots` and `make margin-plot` take the lane bench's folders at tt and ss_hot from the last `make signoff` (or `LANE_RUN=...`), and `make layout-plot` remakes `doc/layout.png` alone. |

## Layout of the repository

| Folder | Holds |
|---|---|
| `spice/` | One leaf block a file, and the parents that only wire leaves with their estimated wire loads (`dq_tx`, `dqs_tx`, `tx_serialiser`, `dq_rx`, `dq_rx_retime`, `dq_rx_sample`, `dqs_rx`, `dqs_clocks`, and `dq_rx_load` and `dq_rx_clock_load` for the byte's other bits) |
| `channel/` | The coupled interposer model with its pads |
| `bench/` | The decks of every bench (`lane.sp`, `char_*.sp`, `rx_*.sp`, `tx.sp`, `rx_chain.sp` and the rest), the scripts that run them (`lane.py` for the model and lane benches, `characterise.py`, `rx.py`, `dly.py`, `cal.py`, `cal_buffer.py`, `droop.py`, `loop.py`, `logic.py`, `reset.py`), all their measurement code in `measure/`, and the crossed-corner and drift configurations |
| `layout/` | The layout script of the drawn receiver, the extraction configuration and the netlist reduction |
| `signoff/` | `dq_slice.toml`, `rx_layout.toml` (the drawn receiver: DRC, LVS, extraction and its threshold row), the copy of the locked limits, and `pending` |
| `rtl/` | The byte logic in SystemVerilog, one module a file (`files.f` lists them), described in `doc/logic.rst` |
| `flow/` | The flow's script (`logic_flow.py`), its configuration, SDC and the hooks it gives the stock flow |
| `verif/` | The logic bench, the reset test and the sequencer's unit testbench |
| `model/` | The real-number model of the byte (`byte_model.sv`), its parameter file reader and the link budget (`budget.py`) |
| `tests/` | Tests of the channel, the model and the measurement code, and the planted faults (`tests/faults/`) |
| `doc/` | The datasheet, the design review, design notes and plots (each PNG made by its generator in `doc/plots/`) |
