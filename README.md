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

Figures come from the benches of `signoff run signoff/dq_slice.toml` in CI's run on a clean clone,
all on the schematic (no block is drawn yet). The dly bench runs only at the corners of its rows.
The lane is every block of one DQ bit and its strobe as transistors, carrying PRBS7 through the coupled channel model with both neighbours switching in
opposite phase. It compares the last 127 bits that reach the deserialisers, a few bits after the
first one leaves the driver, which shows the lane works and proves no error rate. ngspice's
devices make no noise in transient. vref reaches the lane through 2 kohm, the source impedance of
a resistive reference, and the bench prints the worst deviation of vref from 0.6 V and of VDDR
from its mean over the compared bits (`vref_deviation_mv`, `vddr_deviation_mv`).

| Lane bench, schematic | tt | ss_hot | ff_cold | fs_cold | sf_hot | Limit or target |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, 127 bits compared | 0 | 0 | 0 | 0 | 0 | 0 at every corner |
| Eye width at the sampler input (UI) | 0.86 | 0.86 | 0.87 | 0.96 | 0.67 | at least 0.5 at ss_hot (extracted receiver) |
| Eye height at the receive pad (mV) | 1199 | 1140 | 1260 | 1138 | 1259 | at least 400 at ss_hot |
| Energy, whole slice (pJ/bit) | 3.54 | 3.10 | 4.00 | 3.18 | 3.96 | at most 12 at tt |
| Strobe delay code chosen | 15 | 3 | 16 | 3 | 23 |  |
| Even sampler from the eye centre (UI) | -0.082 | -0.059 | -0.062 | -0.016 | -0.165 |  |
| Odd sampler from the eye centre (UI) | +0.043 | +0.049 | +0.067 | +0.009 | +0.153 |  |
| VDDR (V) | 0.973 | 0.928 | 0.986 | 1.041 | 0.871 |  |
| VDDR pass gate (V) | 0.648 | 0.579 | 0.741 | 0.491 | 0.826 |  |
| Driver output resistance at mid-rail (ohm) | 39.6 | 57.5 | 28.1 | 41.8 | 39.9 | 40 +-20 % |
| Lane CPU time, deck alone (s) | 1479 | 1099 | 1776 | 1498 | 1391 | whole bench 600 budgeted |

| rx and dly benches, schematic | tt | ss_hot | ff_cold | fs_cold | sf_hot | Limit |
|---|---|---|---|---|---|---|
| Threshold from vref before trim (mV) | 0.75 | 1.75 | 0.25 | 0.75 | 1.75 | at most 40 |
| Threshold from vref after trim (mV) | 0.50 | 1.50 | 0.50 | 0.50 | 1.50 | at most 15 |
| DAC step (mV) | 2.56 | 2.52 | 2.56 | 2.52 | 2.52 | 2 to 3 |
| DAC range each way (mV) | 79 | 77 | 79 | 78 | 77 | at least +-55 |
| VLT0 headroom over 0.6 V (mV) | 132 | 116 | 170 | 44 | 242 | at least 30 at fs_cold |
| R_os time constant (ps) | 22 | 30 | 16 | 17 | 27 | under 50 at ss_hot |
| Strobe delay range (ps) | - | 2648 | 1039 | - | - | at least 550 at ff_cold |
| Largest strobe delay step (ps) | - | 23.9 | 9.0 | - | - | at most 35 at ss_hot |

In the rx bench's 20 fixed-seed mismatch samples at tt (`signoff sim signoff/dq_slice.toml rx
--corner tt -j 2`, schematic, with the receiver's 40u/0.6u DAC mirror and 12u/24u calibration
switch), the worst receiver of nine sits 7 to 29 mV from vref before trim (limit 40 mV) and 1.5 to
3.5 mV after trim (limit 15 mV) in the 18 samples that finish. Samples 10 and 11 stop on an
operating point that ngspice cannot solve, so both mismatch rows are on the pending list. At
fs_cold (`make rx-mismatch CORNER=fs_cold`) 19 of 20 samples trim to 1.5 to 3.5 mV, as the document
on the receiver trim over mismatch describes.

The delay code of the lane comes from the lane bench itself until the training logic exists. The
bench measures the data eye at the sampler input and the sampler clock phases in a short run of
the lane at code 0, measures the line's delay against code on the line and clock split alone, and
takes the lowest code that puts both samplers' decision instants within 0.02 UI of the best
(`bench/strobe_code.py`). The offset codes stay at mid code, since the lane has no mismatch.
`bench/lane.py --strobe-code N --offset-codes C` runs the lane at given codes and leaves both
short runs out, which is how the model's codes will reach it (`run_lane` in the same script).

The lane's fixed part is a plain deck, `bench/lane.sp`, which a designer can open in ngspice from
a lane run folder. The bench writes only what changes around it: the corner (`lane_corner.inc`),
the serialiser and neighbour patterns with the driver's measured impedance (`lane_stimulus.inc`),
the codes (`lane_codes.inc`) and the VDDR loop's start as node sets (`lane_start.inc`).

The seven other bits of the byte are in the lane as loads. Their receivers hang on VDDR (nine first
stages in all with the victim, the strobe, both neighbours and five driven with the victim's
pattern), and their samplers, latches and deserialiser clock inputs load the strobe's clocks.
The five bits with the victim's pattern are identical, so the deck holds them as one instance with
`m=5`. The
energy counts the data transmitter, the strobe transmitter, the victim's receive chain, the strobe
receiver with the delay line, clock split and divider (which drive the whole byte's clock load),
and the VDDR loop with all nine first stages, all charged to the one data bit.

### Lane bench run time

The lane bench is budgeted at 600 CPU seconds a corner in all. The table gives its parts from
`signoff sim signoff/dq_slice.toml lane --corner C --samples 0 -j 1` on the schematic, before
and after the lane's deck became `bench/lane.sp` with the five identical bits as one instance,
the shorter span and no nested rx bench run. Both were run on a machine shared with other
simulations, which raised every figure by a varying amount (the unchanged delay-line run took
76 s and 100 s at tt), so they are not CI's figures. The ff_cold deck before is the earlier
bench's deck rerun alone with ngspice, and the whole bench before is the sum of its parts there.

| Part, CPU seconds | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| Driver edge, impedance and launch time | 58 | 27 | 60 | 33 |
| rx bench run inside the lane | 89 | - | 104 | - |
| VDDR loop start | 12 | 9 | 10 | 13 |
| Strobe delay against code, until the model places the strobe | 76 | 100 | 86 | 83 |
| Lane probe at code 0, until the model places the strobe | 476 | 362 | 551 | 515 |
| Lane deck (`lane_cpu_s`) | 2,471 | 1,394 | 2,838 | 1,806 |
| Whole bench (`bench_cpu_s`) | 3,183 | 1,892 | 3,650 | 2,449 |

The lane still runs past its budget (pending item `lane_cpu_time`). Nearly all of a lane run is
spent evaluating the PSP devices (see the design notes, "Lane run time"), so the time follows the
device count and the span: about 2,070 transistors and 81 ns at tt.

### Calibration on the running strobe

The cal bench shows offset calibration clocked by the running strobe. One DQ receiver sits in
calibration with its pad on vref, while the DQS driver toggles and the strobe receiver at mid code
drives the delay line, clock split and divider with the byte's clock load. A DC search finds the
trip code, and the transient steps the receiver from two codes below the trip to two above. In
`signoff sim` of the schematic every bit of three rx_clk4 words reads one at the lower code and
zero at the upper one at tt, ss_hot and fs_cold.

| cal bench, schematic | tt | ss_hot | fs_cold |
|---|---|---|---|
| Trip code (lowest code with the threshold at or above vref) | 32 | 32 | 33 |
| Codes run, lower and upper | 2, 34 | 2, 34 | 1, 35 |
| Ones of 24 bits at the lower code | 24 | 24 | 24 |
| Ones of 24 bits at the upper code | 0 | 0 | 0 |
| Receiver output settled after the code step (ns) | 3.6 | 4.4 | 2.5 |
| VDDR sag after the strobe starts (mV) | 3.5 | 3.8 | 7.2 |
| CPU time (s) | 421 | 316 | 478 |

## Getting started

The project needs the machine's EDA tools on PATH (ngspice 45 with the kit's OSDI models, and
`signoff`, the project's sign-off command) and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last
line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every failure is
on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | Installs the Python packages, characterises the blocks at tt (or takes the model bench's characterisation of the same netlist), trains a model copy of the lane bit with the logic, runs the transistor lane at the codes found and prints its figures and rows, about 25 minutes on one core. `make lane CORNER=ss_hot` runs another corner. |
| `make test` | What CI runs: `make logic-build`, the project's own tests, `signoff lock`, then `signoff run` on every configuration in `signoff/`, failing on FAIL or ERROR. |
| `make logic-build` | Builds the logic bench's testbench with the logic and the model in Verilator (`build/logic-build/`, about 40 s), which the logic, model and lane benches and the tests share. It rebuilds only when the sources' hash differs from the stamp beside the binary, and a bench fails on a missing or stale binary. |
| `make rx`, `make dly`, `make cal`, `make model` | The receiver, delay-line, calibration and model benches at one corner. |
| `make logic`, `make reset` | The logic bench (training around the model, the case that must end in FAIL, user words at every divider phase) and the reset test with random initial state. |
| `make logic-unit`, `make rtl-check` | The sequencer's unit testbench, and Yosys with read_slang on the logic (cell count, no latch). |
| `make code-sweep SWEEP_JOBS=2` | The transistor lane at tt at 4 and 8 strobe codes either side of the chosen one; results in `doc/code_sweep.rst`. |
| `make training-trace` | Remakes `doc/training_trace.png` from the logic bench's pass maps. |
| `make rx-mismatch CORNER=fs_cold` | The rx bench at one corner with the 20 mismatch samples of its rows moved there from tt, two runs at a time; results in `doc/rx_trim_mismatch.rst`. |
| `make droop CORNER=ss_hot` | VDDR droop with nine receivers, all bits falling together and the byte going from idle to toggling (row `rx_vddr_droop`, ss_hot and fs_cold). |
| `make crossed BENCH=dly` | One bench (`dly`, `tx`, `rx_chain`, `rx` or `lane`) at the crossed corners of `bench/crossed_corners.toml`, outside CI; results in `doc/crossed_corners.rst`. |
| `make plots` | Remakes the PNGs in `doc/` (the eye plot runs the lane at tt first). |

## Layout of the repository

| Folder | Holds |
|---|---|
| `spice/` | One leaf block a file, and the parents that only wire leaves (`dq_tx`, `dqs_tx`, `tx_serialiser`, `dq_rx`, `dqs_rx`) |
| `channel/` | The coupled interposer model with its pads |
| `bench/` | The command benches (`lane.py` for the model and lane benches, `characterise.py`, `rx.py`, `dly.py`, `cal.py`, `droop.py`, `logic.py`, `reset.py`), the short transmitter and receive chain decks (`tx.sp`, `rx_chain.sp`), their measurement code (`measure/`), and the crossed-corner configuration |
| `signoff/` | `dq_slice.toml`, the copy of the locked limits, and `pending` |
| `rtl/` | The byte logic in SystemVerilog, one module a file (`files.f` lists them), described in `doc/logic.rst` |
| `verif/` | The logic bench, the reset test and the sequencer's unit testbench |
| `model/` | The real-number model of the byte (`byte_model.sv`), its parameter file reader and the link budget (`budget.py`) |
| `tests/` | Tests of the channel, the model and the measurement code, and the planted faults (`tests/faults/`) |
| `doc/` | Design review, design notes and plots |
