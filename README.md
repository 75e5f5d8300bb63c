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
                                                  vref 0.6 V, ibias --- rx_vddr (one per byte): VDDR, DAC bias
```

## Results

Figures come from the benches of `signoff run signoff/dq_slice.toml` and
`signoff run signoff/rx_layout.toml` in one run of `.ci/run` on a clean clone (commit 90eaf50,
21 December 2026, 02:46 to 03:41 UTC on 8 cores). rx_afe and rx_vddr are simulated from their drawn
layouts (Magic's extraction, reduced as `layout/reduce_extracted.py` describes), and every other
block from its schematic. Rows marked extracted are from that run. Rows marked schematic are from
an earlier such run (commit 6e2e782), before the receiver was drawn and before the model's strobe
characterisation took the byte's real clock pins, so their codes and sampling offsets differ. The
verdicts were SIGNOFF PASS for both dq_slice and rx_layout: every row of the specification met,
the logic's flow included, and all four faults caught. The dly bench runs only at the corners of
its rows, and the mismatch samples only at tt. What stays on the pending list are four items
shown out of reach (the driver's impedance over the corners, and the CPU time of the lane, of the
flow and of the whole run), each with its records, and one open item: the circuit fault
`odd_clock_from_even` characterises every block again, and its model bench took up to 303 CPU s
a corner against the 300 s a fault's bench may take (`fault_bench_time`).

`signoff run signoff/dq_slice.toml --release` ran once on that state, in the same clean clone
right after CI (03:41 to 04:27 UTC, 12,851 CPU seconds, with the lane and model benches taking the
characterisation that CI's run had cached). Every figure it printed equals the CI run's, and its
last line was:

```
SIGNOFF PASS dq_slice: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

### Drawn receiver

`layout/rx_layout.py` draws both blocks from the kit's PCells (`doc/layout.png`). rx_afe is one
receiver, placed nine times in the byte at the bump pitch with its first stage at the edge that
faces rx_vddr. rx_vddr carries the replica first stage at its edge towards the receivers, in the
same orientation and finger as the receivers' first stages, and 71 pF of MIM decoupling over its
circuits. Both have zero DRC errors and match their schematics in LVS. The planted layout fault
(`pair_gate_on_vref`, one gate strap of the regulator's common-centroid pair on the wrong track)
failed LVS.

| rx_layout | rx_afe | rx_vddr |
|---|---|---|
| Area, `CELL.area_um2` (um2) | 3,664 | 49,939 |
| Wiring capacitance, `CELL.wiring_fF` (fF) | 184.8 | 606.6 |
| Devices, Magic's extraction / reduced / schematic | 185 / 57 / 57 transistors and 1 resistor | 109 / 33 / 33 transistors and 75 / 2 / 2 resistors |

| rx_layout threshold bench (extracted) | tt | ss_hot | ff_cold | fs_cold | sf_hot |
|---|---|---|---|---|---|
| Worst of nine receivers from vref before trim (mV) | 2.5 | 3.5 | 1.5 | 0.5 | 6.5 |

### Training on the model

The byte logic in `rtl/` trains the byte by itself: it calibrates the eight receivers' offsets,
walks the strobe delay, takes the centre of the lowest closed common eye and aligns the words
(`doc/logic.rst`). The model bench characterises every block at the corner on transistors, writes
the parameter file of the real-number model (`model/byte_model.sv`), and runs the real logic on the
model in Verilator for byte skews of -0.3, 0 and +0.3 UI with per-bit skews within +-0.1 UI. It
then sweeps the byte skew over one UI in 0.05 UI steps and prints the chosen code's largest
distance from the common-eye centre (R3 of the design review).

| Model bench (model, parameters from the extracted receiver and the other blocks' schematics) | tt | ss_hot | ff_cold | fs_cold | sf_hot |
|---|---|---|---|---|---|
| Word clocks to train, worst of three skews | 2491 | 2487 | 2472 | 2480 | 2483 |
| Bits trained, worst case | 8 | 8 | 8 | 8 | 8 |
| Skew sweep, largest distance from the common-eye centre (UI) | 0.026 | 0.020 | 0.017 | 0.015 | 0.015 |
| Skew sweep trainings that failed | 0 | 0 | 0 | 0 | 0 |
| Whole model bench, model_cpu_s (s) | 313 | 298 | 330 | 311 | 305 |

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

`model_error_pct` compares the model's eye width at the sampler input with the transistors'. The
link budget (`model/budget.py`) sums loss, crosstalk, threshold error and jitter into an eye width
and height at the corner from the same parameters. The sampling offsets are each sampler's decision
instant from the eye centre, later positive.

| Lane bench | tt | ss_hot | ff_cold | fs_cold | sf_hot |
|---|---|---|---|---|---|
| PRBS7 bit errors, extracted | 0 | 0 | 0 | 0 | 0 |
| Bits compared, extracted | 127 | 127 | 127 | 127 | 127 |
| Strobe code chosen by the logic, extracted | 55 | 27 | 79 | 37 | 24 |
| Strobe code chosen by the logic, schematic | 51 | 23 | 76 | 34 | 20 |
| Victim offset code, extracted | 1 | 1 | 32 | 33 | 2 |
| Victim offset code, schematic | 1 | 1 | 32 | 33 | 2 |
| Eye width at the sampler input, transistors (UI), extracted | 0.928 | 0.918 | 0.934 | 0.893 | 0.947 |
| Eye width at the sampler input, transistors (UI), schematic | 0.938 | 0.902 | 0.937 | 0.902 | 0.949 |
| Eye width, model copy of the lane bit (UI), extracted | 0.977 | 0.951 | 0.960 | 0.935 | 0.951 |
| Eye width, model copy of the lane bit (UI), schematic | 0.972 | 0.967 | 0.972 | 0.952 | 0.970 |
| Eye width, link budget (UI), extracted | 0.943 | 0.909 | 0.960 | 0.919 | 0.917 |
| Eye width, link budget (UI), schematic | 0.962 | 0.940 | 0.972 | 0.935 | 0.934 |
| model_error_pct (%), extracted | 5.2 | 3.6 | 2.8 | 4.6 | 0.5 |
| model_error_pct (%), schematic | 3.6 | 7.3 | 3.7 | 5.6 | 2.2 |
| Even sampler from the eye centre, transistors (UI), extracted | -0.002 | -0.005 | 0.008 | -0.044 | 0.046 |
| Even sampler from the eye centre, transistors (UI), schematic | -0.088 | -0.133 | -0.032 | -0.113 | -0.036 |
| Even sampler from the eye centre, model, extracted (UI) | 0.003 | 0.019 | -0.001 | -0.035 | 0.036 |
| Odd sampler from the eye centre, transistors (UI), extracted | -0.000 | -0.039 | 0.011 | 0.005 | -0.042 |
| Odd sampler from the eye centre, transistors (UI), schematic | -0.092 | -0.184 | -0.029 | -0.063 | -0.127 |
| Odd sampler from the eye centre, model, extracted (UI) | 0.005 | -0.020 | 0.003 | 0.026 | -0.042 |
| Receiver duty-cycle error, pad to rxp-rxn (ps), extracted | -7.1 | -7.5 | -17.1 | -10.6 | -17.4 |
| Receiver duty-cycle error, pad to rxp-rxn (ps), schematic | -3.2 | 1.6 | -16.1 | -7.0 | -16.3 |
| Eye height at the receive pad, extracted (mV) | 1198 | 1139 | 1260 | 1138 | 1258 |
| Eye height, link budget, extracted (mV) | 1188 | 1128 | 1252 | 1128 | 1246 |
| Energy, whole slice (pJ/bit), extracted | 3.66 | 3.18 | 4.19 | 3.28 | 4.03 |
| Energy, whole slice (pJ/bit), schematic | 3.66 | 3.17 | 4.20 | 3.28 | 4.03 |
| VDDR (V), extracted | 0.962 | 0.915 | 0.975 | 1.036 | 0.855 |
| VDDR (V), schematic | 0.963 | 0.915 | 0.976 | 1.036 | 0.856 |
| vref worst deviation (mV), extracted | 1.64 | 1.41 | 1.94 | 1.51 | 2.37 |
| vref worst deviation (mV), schematic | -1.01 | -0.77 | -1.21 | -1.02 | 1.56 |
| VDDR worst deviation (mV), extracted | 17.7 | 13.8 | 14.8 | 16.3 | 14.8 |
| VDDR worst deviation (mV), schematic | 17.5 | 14.3 | 15.8 | 16.6 | 14.8 |
| Driver output resistance at mid-rail (ohm) | 39.6 | 57.5 | 28.1 | 41.8 | 39.9 |

On the extracted receiver the eye at the sampler input is 0.893 to 0.947 UI, within 0.016 UI of
the schematic's at every corner, and the lane still decodes every bit at the logic's codes. The
receiver's duty-cycle error in the lane moved by up to 9 ps towards negative, and its delay fell by
about 25 ps, since the drawn devices' shared diffusions carry less junction capacitance than the
schematic's defaults. The model now places both samplers within 0.025 UI of where the transistor
samplers decide at every corner, and the transistor samplers sit within 0.05 UI of the eye centre.
Until the strobe characterisation took the byte's real clock pins, the receiver delay of the
offset code's own half and the strobe transmitter's rising-to-falling skew, the transistors
decided 0.024 to 0.133 UI earlier than the model said (design notes, Sampler placement of the
model against the lane). `make code-sweep` ran the lane at tt on the schematic at 4 and 8 codes
either side of the code then chosen (51) with 0 errors at every code (`doc/code_sweep.rst`).

### Receiver, delay line and calibration

| rx bench | tt | ss_hot | ff_cold | fs_cold | sf_hot |
|---|---|---|---|---|---|
| Threshold from vref before trim (mV), extracted | 3.0 | 3.0 | 1.0 | 1.0 | 7.0 |
| Threshold from vref before trim (mV), schematic | 3.0 | 3.0 | 1.0 | 1.0 | 5.0 |
| Threshold from vref after trim (mV), extracted | 2.5 | 1.5 | 1.5 | 0.5 | 3.5 |
| Threshold from vref after trim (mV), schematic | 2.5 | 1.5 | 1.5 | 0.5 | 3.5 |
| DAC step (mV), extracted | 2.23 | 2.19 | 2.26 | 2.08 | 2.35 |
| DAC step (mV), schematic | 2.23 | 2.19 | 2.27 | 2.08 | 2.35 |
| DAC range each way (mV), extracted | 67.5 | 66.5 | 68.5 | 63.5 | 70.5 |
| DAC range each way (mV), schematic | 67.5 | 66.5 | 68.5 | 63.5 | 70.5 |
| VLT0 headroom over 0.6 V (mV), extracted | 145 | 127 | 187 | 47 | 267 |
| VLT0 headroom over 0.6 V (mV), schematic | 143 | 127 | 187 | 47 | 265 |
| R_os time constant (ps), extracted | 16 | 20 | 12 | 12 | 21 |
| R_os time constant (ps), schematic | 17 | 22 | 14 | 14 | 22 |
| Duty-cycle error, pad to rxp-rxn, PRBS7 (ps), extracted | 9.7 | 2.8 | 8.0 | 9.6 | 7.4 |
| Duty-cycle error, pad to rxp-rxn, PRBS7 (ps), schematic | 0.6 | 13.5 | 4.5 | 0.1 | 0.1 |
| Data-dependent jitter (ps), extracted | 11.6 | 7.4 | 9.1 | 11.3 | 11.1 |
| Data-dependent jitter (ps), schematic | 3.2 | 19.0 | 5.8 | 2.4 | 5.8 |
| Receiver delay, pad to rxp-rxn (ps), extracted | 448 | 634 | 338 | 421 | 514 |
| Receiver delay, pad to rxp-rxn (ps), schematic | 474 | 662 | 361 | 446 | 543 |
| vref's shift while eight bits trim (mV), extracted | 22.2 | 14.7 | 48.1 | 3.4 | 42.0 |
| vref's shift while eight bits trim (mV), schematic | 22.2 | 14.7 | 48.1 | 3.4 | 42.0 |
| CPU (s), extracted | 63 | 73 | 61 | 75 | 84 |
| CPU (s), schematic | 67 | 80 | 89 | 83 | 74 |

In the rx bench's 20 fixed-seed mismatch samples at tt on the extracted receiver, the worst
receiver of nine sits 7 to 31 mV from vref before trim (limit 40 mV) and 1.5 to 3.5 mV after trim
(limit 15 mV); on the schematic it was 7 to 29 mV and 1.5 to 3.5 mV. The bench searches in one
ngspice session, and in 7 of the 20 samples a solve in it failed and the search went on from that
step with a deck for each step, as before, with the same codes.
`make rx-mismatch CORNER=fs_cold` runs the same trim over the 20 seeds at fs_cold, outside CI
(`doc/rx_trim_mismatch.rst`).

| Other benches | Corner | Figure | Limit |
|---|---|---|---|
| Strobe delay range (dly), schematic blocks | ff_cold | 1,039 ps | at least 550 ps |
| Largest strobe delay step (dly), schematic blocks | ss_hot | 21.9 ps | at most 35 ps |
| VDDR droop, nine receivers, byte from idle to toggling (droop), extracted | ss_hot, fs_cold | 18.2 mV, 15.6 mV | at most 30 mV |
| VDDR droop, as above, schematic | ss_hot, fs_cold | 21.2 mV, 22.0 mV | at most 30 mV |
| vref kick with nine pads switching (droop), extracted | ss_hot, fs_cold | 3.7 mV, 4.0 mV | |
| One DQ receiver in calibration on the running strobe, all 24 bits opposite two codes either side of the trip (cal), extracted | tt | codes 2 and 34 around 32 | |
| Receive chain bit errors, 20 mV input (rx_chain) | ss at -40 C | 0 | 0 |

The four planted faults were caught: `short_flush` (the sequencer's flush back to 4 words) failed
`logic_bench` with 38 failures, `large_delay_load` (one delay-line load drawn four times too
large) failed `dly_step` with 82.2 ps at ss_hot, `odd_clock_from_even` (rx_ckdist's odd clock
driver on the even path) failed `training_bits` with 0 bits at all five corners, and
`pair_gate_on_vref` (in rx_layout) failed LVS.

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
took 2,967 CPU s and 19 minutes. The flow's run time stays past the architecture's budget (pending item `flow_cpu_time`, out of
reach after the attempts in the design notes' Logic flow section).

### Link budget and strobe drift

`doc/link_budget.rst` gives the budget of one bit at every corner from the model's parameters,
beside the model's and the transistors' eye widths, with its assumptions (1.5 ps rms random jitter,
1 mV rms noise, rates as estimates). `make drift` trains at one end of the supply range and runs
the transistor lane at the other at the highest code that training can choose
(`doc/strobe_drift.rst`). A supply step moves the samplers by 4.62 ps/mV at ss and 3.61 ps/mV at
sf, so after the architecture's other timing terms the slice takes about 20 mV of supply change
(or about 80 C) between trainings at ss and 125 C (an estimate from the slopes of those runs and
the margins of the run above), and the byte must be retrained after any
larger step.

### Run time

CPU figures come from the run above: 15,095 CPU seconds in all (user and system time of
`.ci/run` under `/usr/bin/time`, including the build, the tests, the faults and both
configurations) and 55 minutes on 8 cores. A routing probe of 4 threads and one model bench
shared the machine for the run's first 14 minutes. CPU varied by about 9 % between runs of the
same commit here. The run is past the 12,000 s that would let CI land on a 2-core machine within
120 minutes (pending item `ci_cpu_time`), because the lane bench is past its 600 s a corner by 488
to 866 s (`lane_cpu_time`) and the flow past its 10 minutes on 4 threads (`flow_cpu_time`); the
design notes' CI run time section gives the sums. The model and lane benches at one corner share
one characterisation through a cache keyed by everything it reads, so the lane made it and the
model bench reused it. `lane_cpu_s` and `model_cpu_s` both count it, so neither figure depends
on which bench ran first. The characterisation costs about 100 s a corner more than before,
since its strobe deck now carries the byte's real clock pins and the divider.

| lane_cpu_s at each corner, extracted | tt | ss_hot | ff_cold | fs_cold | sf_hot |
|---|---|---|---|---|---|
| Characterisation (s) | 274 | 260 | 285 | 265 | 266 |
| Deck, `deck_cpu_s` (s) | 1,019 | 795 | 1,137 | 942 | 923 |
| Whole lane bench, `lane_cpu_s` (s) | 1,335 | 1,088 | 1,466 | 1,249 | 1,228 |
| Whole lane bench on the schematic, run of 6e2e782 (s) | 1,178 | 973 | 1,353 | 1,200 | 1,097 |

| Bench | Runs | CPU (s) |
|---|---|---|
| lane | 5 corners | 6,366 (1,350 of it the characterisation) |
| flow | once, 4 threads | 2,967 |
| rx | 5 corners and 20 mismatch samples at tt | 2,268 (356 and 1,912) |
| faults of dq_slice | `odd_clock_from_even` at 5 corners, `large_delay_load` at ss_hot, `short_flush` | 1,667 (1,413, 247 and 8) |
| dly | ff_cold, ss_hot | 454 |
| cal | tt | 398 |
| droop | ss_hot, fs_cold | 162 |
| model | 5 corners | 207 beyond the reused characterisation (`model_cpu_s` 298 to 330 a corner with it) |
| the rest: rx_layout with its fault, the build, the layout and its extraction, the tests, rx_chain, logic, reset, the fault's logic build and the sign-off tool | | 605 |
| Total | | 15,095 |

The lane's fixed part is a plain deck, `bench/lane.sp`, which a designer can open in ngspice from
a lane run folder. The bench writes only what changes around it: the corner (`lane_corner.inc`),
the serialiser and neighbour patterns with the driver's measured impedance (`lane_stimulus.inc`),
the codes (`lane_codes.inc`) and the VDDR loop's start as node sets (`lane_start.inc`).

The seven other bits of the byte are in the lane as loads. Their receivers hang on VDDR (nine first
stages in all with the victim, the strobe, both neighbours and five driven with the victim's
pattern), and their samplers, latches and deserialiser clock inputs load the strobe's clocks.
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

## Getting started

The project needs the machine's EDA tools on PATH (ngspice 45 with the kit's OSDI models, KLayout
with the kit's PCells, Magic and netgen for `signoff`'s DRC, LVS and extraction, and `signoff`,
the project's sign-off command) and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last
line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every failure is
on the pending list, `signoff/pending`.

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
| `make crossed BENCH=dly` | One bench (`dly`, `tx`, `rx_chain`, `rx` or `lane`) at the crossed corners of `bench/crossed_corners.toml`, outside CI; results in `doc/crossed_corners.rst`. |
| `make drift` | Trains the logic on the model at one end of the supply range and runs the transistor lane at the other, at ss and sf at 125 C with the strobe at the highest code that training can choose, two corners at a time, outside CI; results in `doc/strobe_drift.rst`. |
| `make plots` | Remakes the PNGs in `doc/`. `make eye-plots` and `make margin-plot` take the lane bench's folders at tt and ss_hot from the last `make signoff` (or `LANE_RUN=...`), and `make layout-plot` remakes `doc/layout.png` alone. |

## Layout of the repository

| Folder | Holds |
|---|---|
| `spice/` | One leaf block a file, and the parents that only wire leaves (`dq_tx`, `dqs_tx`, `tx_serialiser`, `dq_rx`, `dqs_rx`) |
| `channel/` | The coupled interposer model with its pads |
| `bench/` | The decks of every bench (`lane.sp`, `char_*.sp`, `rx_*.sp`, `tx.sp`, `rx_chain.sp` and the rest), the scripts that run them (`lane.py` for the model and lane benches, `characterise.py`, `rx.py`, `dly.py`, `cal.py`, `droop.py`, `logic.py`, `reset.py`), all their measurement code in `measure/`, and the crossed-corner and drift configurations |
| `layout/` | The layout script of the drawn receiver, the extraction configuration and the netlist reduction |
| `signoff/` | `dq_slice.toml`, `rx_layout.toml` (the drawn receiver: DRC, LVS, extraction and its threshold row), the copy of the locked limits, and `pending` |
| `rtl/` | The byte logic in SystemVerilog, one module a file (`files.f` lists them), described in `doc/logic.rst` |
| `flow/` | The flow's script (`logic_flow.py`), its configuration, SDC and the hooks it gives the stock flow |
| `verif/` | The logic bench, the reset test and the sequencer's unit testbench |
| `model/` | The real-number model of the byte (`byte_model.sv`), its parameter file reader and the link budget (`budget.py`) |
| `tests/` | Tests of the channel, the model and the measurement code, and the planted faults (`tests/faults/`) |
| `doc/` | The datasheet, the design review, design notes and plots (each PNG made by its generator in `doc/plots/`) |
