# Byte model

`byte_model.sv` is a real-number SystemVerilog model of the DQ byte slice: the eight coupled DQ
lines and the strobe line, the nine receivers, the strobe path, the two samplers of each bit and
their 1:4 deserialisers. The training logic runs on it in the logic and model benches, and the lane
bench trains a copy of the lane bit on it before it runs the transistors. Every number in the
model comes from a parameter file that the characterisation writes at one corner. The model runs
in Verilator 5 (`--binary --timing`) and in Icarus 13 (`-g2012`).

## How it works

The model steps at 15.625 ps (UI/32) on a `1ps/1fs` timescale and interpolates every crossing
linearly between two steps, so its timing resolution is far finer than the step.

On each ck250 rising edge the transmitter takes each pin's byte of `tx_d` (d0 first) and launches
its bits one UI apart, the first `tx_latency` after the edge. Every change of a pin's level is an
edge. DQ edges move by the byte skew and by the pin's own bit skew, and the strobe rises on every
even bit boundary of the same frame, `dqs_tx_offset` after it. Its rising edges leave half of
`dqs_tx_duty` later than that and its falling edges half of it earlier.

Each edge adds its whole response to the line's waveform ahead of time: the victim response
(`line_rise` or `line_fall`) to its own line and the coupling response (`couple_rise` or
`couple_fall`) to lines k-1 and k+1. A line's far-pad voltage is therefore `pad_low` plus the
superposition of the responses of its own edges and its neighbours' (lines 0 and 7 have one
neighbour each). With `+lane_aggressors` both
neighbours of every line carry the complement of its own bits instead, as in the transistor lane.
The strobe line has quiet neighbours. Once a response has settled, its final value is carried as
a level. Rising and falling responses settle on the mean of their two final swings, so a small
asymmetry in the tables cannot make the level drift over a long run.

A DQ receiver compares its first-stage input with its threshold at every step. The input is the
pad, or vref while `cal` is high (the calibration switch to vcal, which the calibration buffer
holds within 1.7 mV of vref; the model leaves that offset out). The threshold is

    rx_threshold[os] + offset + rx_sso * (number of other first stages whose input fell through vref within the last UI)

plus input noise of `noise_rms`. Noise samples are independent at each step and interpolated
between steps with the crossing, so each sample carries sqrt(3/2) times `noise_rms` to keep the
mean square over time at `noise_rms` squared. The receiver output (rxp above rxn) changes `rx_delay_rise` or
`rx_delay_fall` after the crossing, interpolated in `rx_slew` at the input's slope there, plus
random jitter of `rj_rms`. At codes 0 to 31 (os[5] = 0) the other DAC switch hangs on the first
stage's input, and `rx_delay_rise_down` and `rx_delay_fall_down` take their place. A pulse shorter than the difference of the two delays is swallowed.

The first stage takes a crossing only once it has gathered enough overdrive: from
`rx_pulse_dead` after the crossing, the model sums the input's distance past the threshold over
time, and the output transition goes ahead when the sum reaches `rx_pulse_area`. If the input
crosses back first, the pulse is dropped and the output never moves, as in the transistor
receiver, which swallows short low pulses in its first stage. A steady overdrive of a few
millivolts, as in calibration, still decides after area over overdrive. The transition keeps its
delay from the tables unless the stage decides later than that.

The strobe receiver stays at mid code. Its crossings of `rx_threshold[32]` plus its own random
offset, plus `dqs_even[code]` for a rising pad or `dqs_odd[code]` for a falling one, give the
sampler decision instants, each with random jitter. The code is the number of ones in `dly_sel`.
The even sampler takes the receiver output at its decision instant into the retiming latch, and
the odd sampler's decision shifts both bits into the deserialisers, so q3 is the newest bit and
the stream reads e_q0, o_q0, e_q1, ... in time. The clko edge lies `sampler_decision` before the
odd decision instant, and rx_clk4 rises `clk4_delay` after every fourth clko edge. The sampler
clocks and rx_clk4 come only from the modelled strobe, so they stop with it.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| `ck250` | in | frame clock of the transmitter |
| `tx_d[63:0]` | in | pin p at `[8p+7:8p]` = d7..d0, d0 sent first |
| `dq_oe`, `dqs_oe` | in | DQ drivers and strobe driver enabled, taken with each frame |
| `vddr_en` | in | VDDR loop enabled |
| `cal[7:0]` | in | calibration switch of each DQ receiver |
| `os_code[47:0]` | in | pin p at `[6p+5:6p]`; os[5] = 1 raises the threshold, mid code is 32 |
| `dly_sel[126:0]` | in | strobe delay as a thermometer code |
| `q_even[31:0]`, `q_odd[31:0]` | out | pin p at `[4p+3:4p]` = q3..q0, q0 the oldest |
| `rx_clk4` | out | clko divided by 4 |
| `vddr_ready` | out | `vddr_settle` after `vddr_en` rose |

## Plusargs

| Plusarg | Default | Meaning |
|---|---|---|
| `+model_params=FILE` | required | parameter file |
| `+byte_skew_ui=R` | 0 | DQ launches against the strobe (UI, later is positive) |
| `+bit_skew_ui=R`, `+skew_seed=N` | 0, 1 | each pin's extra skew, uniform within +-R UI |
| `+offset_seed=N`, `+no_offset` | 1 | receiver random offsets drawn with `offset_sigma`, or none |
| `+cal_fail_bit=K` | none | bit K gets 1.5 times the largest threshold move of the DAC as offset |
| `+lane_aggressors` | off | neighbours carry each line's complement |
| `+clk4_phase=0..3` | 0 | clko edge (counted from the first) on which rx_clk4 first rises |
| `+rng_seed=N` | 1 | input noise and random jitter |

## Parameter file

Plain text, one entry a line as `name count v0 v1 ...`, in s, V and V/s. A line that starts with
`#` is a comment, and a generated file names the run and script that made it in its first line.
Every name must be present exactly once. An unknown or missing name, a wrong count or an
unreadable number stops the model with `$fatal` naming the entry, and so does a missing file.
All four response tables have the same length N, and the three receiver delay tables the same
length M, with `rx_slew` ascending.

| Name | Count | Meaning |
|---|---|---|
| `dt` | 1 | sample step of the response tables |
| `vdd`, `vref`, `pad_low` | 1 each | supply, reference, far-pad level of a line held low |
| `line_rise`, `line_fall` | N | victim far-pad voltage less its starting level, after its driver input crosses vdd/2 at t = 0, neighbours quiet |
| `couple_rise`, `couple_fall` | N | victim far-pad deviation when one neighbour's driver input switches at t = 0 |
| `tx_latency` | 1 | ck250 rising edge to the driver-input crossing of the frame's first bit |
| `dqs_tx_offset` | 1 | strobe driver-input crossing less the DQ bit boundary of the same clock edge |
| `dqs_tx_duty` | 1 | mean phase of the strobe's rising driver-input crossings less that of its falling ones |
| `rx_threshold` | 64 | pad threshold without mismatch at offset codes 0 to 63 |
| `rx_slew` | M | pad slope at the threshold crossing |
| `rx_delay_rise`, `rx_delay_fall` | M | threshold crossing to the rxp-rxn crossing at codes 32 to 63 |
| `rx_delay_rise_down`, `rx_delay_fall_down` | M | the same at codes 0 to 31 |
| `rx_sso` | 1 | threshold shift per other first stage whose input fell within the last UI |
| `rx_pulse_dead` | 2 | time after a crossing before the first stage gathers overdrive, rising and falling pad |
| `rx_pulse_area` | 2 | overdrive times time (V s) that the first stage needs to take a crossing, rising and falling pad |
| `offset_sigma` | 1 | receiver random offset sigma |
| `dqs_even`, `dqs_odd` | 128 each | strobe pad crossing (rising, falling) to the even and odd decision instants, per delay code |
| `sampler_decision` | 1 | decision instant after the sampler clock crossing |
| `clk4_delay` | 1 | rx_clk4 rising edge after its clko edge |
| `vddr_settle` | 1 | VDDR settling time after `vddr_en` |
| `rj_rms` | 1 | random jitter per edge (1.5 ps assumed) |
| `noise_rms` | 1 | receiver input noise (1 mV assumed) |

`params.py` reads the same files in Python with the same checks.

## Start-up and special cases

While `vddr_en` is low, VDDR is off and no receiver switches, so the strobe path is static: no
sampler decisions and no rx_clk4. Once `vddr_en` rises the strobe runs, but until `vddr_ready`
every DQ sample reads 1, as a first stage on a VDDR that has not settled trips far below vref. An
offset search started too early therefore reads ones at every code and ends on a rail code.

A pad whose driver is off keeps its last level, because nothing else drives it. Enables and data
are taken with each frame. With `dqs_oe` low the strobe stops low, since every frame ends on a
falling strobe edge.

A `dly_sel` that is no thermometer code raises `$error` and counts in `dly_sel_faults` (Verilator
stops on it, Icarus goes on). Unknown inputs in Icarus count as 0, an unknown offset code as mid
code and an unknown `dly_sel` leaves the code as it was.

Steps run in groups of four. The inputs are read and the outputs change once a group, so a
control input that changes on a logic clock edge acts up to 62.5 ps early, and rx_clk4, q_even,
q_odd and vddr_ready change on a 62.5 ps grid. The words change one group after rx_clk4 rises,
never together with it. The transmitter takes its frames at the exact ck250 edge.

## Functions for testbenches

Call them hierarchically on the instance, for example `dut.eye_width(3)`.

| Function | Returns |
|---|---|
| `eye_restart()` | clears the eye and strobe statistics; call it once mission data runs |
| `eye_width(k)`, `eye_centre(k)` | widest span (s) without a receiver output transition of bit k, folded on the UI, and its centre phase (s from t = 0) |
| `sampling_offset(k, code, odd)` | even (odd = 0) or odd decision instant at a delay code from bit k's eye centre (UI, later is positive) |
| `sampling_margin(code)` | smallest distance (s) from a decision instant to an eye edge over all bits and both samplers |
| `common_eye_code()` | delay code with the largest `sampling_margin`, lowest on a tie |
| `local_eye_code(code)` | the same within the open run of codes that holds `code`, -1 if `code` is closed |
| `ideal_offset_code(k)` | offset code whose threshold lies nearest vref for bit k |
| `bit_offset(k)`, `bit_threshold(k, code)` | bit k's random offset and its threshold at a code (V) |
| `last_transition(k)` | instant of bit k's latest receiver output transition (s) |

The eye statistics use the receiver output transitions and the strobe crossings since the last
`eye_restart()`, as `bench/measure/eye.py` does on a waveform.

## Parameter files in tests/cases

`tests/cases/model_params.py` writes all of them. `model_params_tt.txt` comes from an analytic
channel and receiver shaped after the first lane at tt (395 ps driver delay, a 30 ps main edge with
a 12 % skin tail, 80 mV of crosstalk per neighbour, 20 ps of receiver duty-cycle error, a 2.56 mV
DAC step, 13 ps delay steps), not from a transistor run, and serves the logic bench until the
characterisation writes real files. The other files have known answers for the tests, and the
`model_bad_*` files are spoilt on purpose.

## Link budget

`budget.py` sums the loss, the crosstalk, the receiver's duty-cycle error, the trimmed threshold
error and the VDDR droop into the eye width at the sampler input, and the loss and crosstalk into
the eye height at the receive pad, from a parameter file and the trimmed threshold error of the rx
bench:

    python3 model/budget.py model_params.txt --threshold-mv 2.5

It prints each term and `budget_eye_width_ui`, `budget_eye_height_mv` and the margins at a bit
error ratio of 1e-12 (random jitter and noise as stated in the file). Loss comes from every bit
history of the victim's own response tables. Crosstalk takes both neighbours with any data, as
single-bit pulses, and is the worst case rather than the lane's opposite-phase pattern.

## Tests and run time

`tests/test_model.py` builds `verif/model_harness.sv` with the model in Verilator and Icarus and
checks known answers, and `tests/test_model_budget.py` checks the reader and the budget. A 25 us
run of PRBS on every pin with the tt file, the length of a training from reset, takes about 1.5 s
of CPU in Verilator with its default build options on this machine (model only, from the test
`test_training_length_run_is_fast`, 1.4 to 1.8 s in three runs on a loaded machine). Icarus is
much slower, 15 to 30 s of CPU per simulated microsecond, so it suits the reset test and short
runs.
