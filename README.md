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

RESULTS_TABLE

## Getting started

The project needs the machine's EDA tools on PATH (ngspice 45 with the kit's OSDI models, and
`signoff`, the project's sign-off command) and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last
line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every failure is
on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | Installs the Python packages, runs the lane bench at tt and prints its figures (about 15 minutes on one core). `make lane CORNER=ss_hot` runs another corner. |
| `make test` | What CI runs: the project's own tests, `signoff lock`, then `signoff run` on every configuration in `signoff/`, failing on FAIL or ERROR. |
| `make rx`, `make dly` | The receiver and delay-line benches at one corner. |
| `make plots` | Remakes the PNGs in `doc/` (the eye plot runs the lane at tt first). |

## Layout of the repository

| Folder | Holds |
|---|---|
| `spice/` | One leaf block a file, and the parents that only wire leaves (`dq_tx`, `dqs_tx`, `tx_serialiser`, `dq_rx`, `dqs_rx`) |
| `channel/` | The coupled interposer model with its pads |
| `bench/` | The command benches (`lane.py`, `rx.py`, `dly.py`) and their measurement code (`measure/`) |
| `signoff/` | `dq_slice.toml`, the copy of the locked limits, and `pending` |
| `tests/` | Tests of the channel and of the measurement code |
| `doc/` | Design review, design notes and plots |
