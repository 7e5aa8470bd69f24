# Bigslope

Bigslope is a die-to-die I/O lane for a compute chiplet and a memory chiplet on a silicon interposer, in IHP
SG13G2 (1.2 V sg13_lv MOS, rppd, rhigh, cap_cmim and sg13g2_stdcell). Each direction carries eight
single-ended data pins at 2 Gb/s, swinging from ground to a shared 0.4 V rail (VDDQ) into an unterminated
receiver, and a forwarded half-rate 1 GHz clock, across a 3 mm interposer line.

The driver holds its edge rate over process, voltage and temperature by one-cycle open-loop tuning. A 16-stage
delay line (`pvtdet`) is launched by one edge of the 1 GHz clock and sampled once, 500 ps later. The logic
(`pvt_map`) maps the count of stages passed to the number of binary-weighted driver units (1, 2, 4 and 8) that
`txout` enables, so a fast die burns no drive that it doesn't need.

The forwarded clock leaves the TX die on the Q phase, a quarter period after the data launch, through a twin
of the data path. Nothing of the clock path is matched across the two dies. The RX clock path carries a
digital delay trim (`rx_skew`, 96 settings) that the logic sets from a scan of the PRBS eye during training,
so the slicer clock is centred on the eye whatever the two dies' processes, rails and temperatures.

```
 TX chiplet                                                              RX chiplet
 d[7:0] -> ser8to1 -> txout -> pad ~ 3 mm line ~ pad -+-> slicer (clk)  -+-> rxcap -> q_even, q_odd (rx_clk)
              ^ clk_dat (I phase, clksplit)           +-> slicer (clkb) -+
 pvtdet -> therm[15:0] -> pvt_map -> seg[3:0] -> every txout                   vrefgen -> vref (0.2 V)
 clock pin: Q phase -> clksplit + clkdummy -> ser_mux twin -> txout twin -> pad ~ shielded line ~ pad
            -> clkrx (rx_skew) -> clk, clkb
```

The controller `bsl_ctrl` (SystemVerilog, `rtl/`) brings the link up without software. Its TX half maps the
detector's count to the segment code with a dead band and make-before-break code changes, and sends training
frames of PRBS7 and alignment words until the far RX reports READY in those frames. Its RX half calibrates the
16 slicers, scans `rx_skew` one step at a time with a self-synchronising PRBS7 check, aligns every pin's bit
slip and word order, and delivers words after the start word. `doc/logic.rst` describes it. It is closed
around real-number models of the detector, serialiser, driver, channel, slicers, capture stage and clock path
(`model/`), whose parameters come from block benches at each corner.

## Blocks

| Block | File | Kind |
|---|---|---|
| ser8to1 | `circuits/ser8to1.sp` with `ser_latch`, `ser_mux`, `ser_div` | transistors, parent of its leaves |
| clksplit, clkdummy, rstsync | `circuits/clksplit.sp`, `circuits/clkdummy.sp`, `circuits/rstsync.sp` | transistors, kit flops |
| txout | `circuits/txout.sp` | transistors, flat leaf |
| pvtdet | `circuits/pvtdet.sp` | transistors and kit cells |
| clkrx | `circuits/clkrx.sp` with `clkamp` | transistors and cap_cmim, parent |
| slicer | `circuits/slicer.sp` | transistors and kit cells |
| rxcap | `circuits/rxcap.sp` | kit latch and flops |
| vrefgen | `circuits/vrefgen.sp` | rhigh and cap_cmim |
| bsl_ctrl | `rtl/bsl_ctrl.sv` with `bsl_tx`, `bsl_rx`, `bsl_regs` and their blocks (`pvt_map` among them) | SystemVerilog |
| real-number models | `model/*.sv`, `model/params.svh` (written by `python3 -m bigslope.model_params`) | model, not IP |
| channel, supply | `channel/channel.sp` (written by `python3 -m bigslope.channel --write`), `channel/supply.sp` | model, not IP |

The `rx_skew` trim has 25 lines. Line `skew0` switches one unit of delay, `skew1` two units, and `skew2` to
`skew24` are segments of four units each, raised in order. Setting s (0 to 95) drives `skew0` and `skew1`
with the two low bits of s and raises the first s div 4 segments, so every step of one setting adds or
removes one unit net, and the logic moves the setting one step at a time.

## Commands

The project needs the `signoff` command, which is installed on the machine and is the project's sign-off.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the
pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | the typical lane: the blocks characterised at the corner, the logic trained on the model made from them, then the transistor deck on the logic's codes, printing its figures and the model against the transistors |
| `make check` | the tests (pytest) |
| `make setup` | the Python packages of `requirements.txt`, installed only when one fails to import |
| `make model CORNER=slow` | bench model at one corner: the characterisation, the logic's cases on the model made from it, the long run |
| `make lane-reference` | the reference deck at typical: every part as transistors, fine time step |
| `make lane-neighbours` | the lane at slow with the aggressors quiet and with them switching as the victim's complement |
| `make lane-extremes` | the lane at ff and ss, each at its weakest and strongest drive |
| `make budget` | energy by block and the eye margins from the lane's runs at each corner |
| `make bench BENCH=txout CORNER=slow` | one bench at one corner |
| `make crossings` | the block benches at the crossed corners of `benches/crossings.toml` |
| `make signoff` | `signoff run signoff/bigslope.toml`, the whole sign-off |
| `make plots` | the channel-loss and eye plots in `doc/` |
| `make margin-scan LANE_SETTING=N` | `doc/margin_scan.png` from bench model at typical, with the lane's setting marked |
| `make training-trace` | `doc/training_trace.png` from the `from_reset` case of bench model at typical |
| `make logic` | the logic bench: both controllers on the committed real-number models, every case |
| `make reset-test` | the reset test of `bsl_ctrl` in Icarus |
| `python3 -m bigslope.model_params --sets CORNER=FILE` | the committed `model/params.svh` for bench logic, from the `sets.json` of bench characterise's runs |

Every make target that runs Python runs `make setup` first, so a fresh clone needs no other step. When a
package is missing, setup installs `requirements.txt` with pip into a venv in `build/venv` that also sees the
system's packages, because Debian's own Python refuses pip installs. The Makefile puts that venv first on
PATH, so the bench commands that `signoff` starts use it too.

`.ci/run` installs its apt packages, runs `make setup`, then runs `make check` beside `signoff run` on every
configuration in `signoff/`. At the end it prints its wall time and its CPU time in CPU minutes, its own and
every child's user and system time, against the 200 CPU minutes that a 2-core machine has in CI's 120
minutes. The tools come from the machine: ngspice 45, Icarus Verilog 13, Verilator 5.046 and the IHP SG13G2
kit under `$PDK_ROOT`. The logic bench runs on Verilator and the reset test on Icarus.

## Results

Each row holds the newest figure and the run that made it, and the last column says whether it comes from the
schematic or the model. Schematic figures are from transistor blocks with junction areas and estimated wire
loads, the channel model, and no layout. Model figures are from the logic bench, which runs the RTL on the
real-number models, and the reset test runs the RTL alone. The lane compares 254 bits a corner, which proves
no low error rate. Earlier runs and their accounts are kept in `doc/design_notes.rst` (Run history).

| Figure | Typical | Slow | Fast | Limit | Run | From |
|---|---|---|---|---|---|---|
| Detector stages, segment code | 10, 7 | 7, 9 | 13, 5 | | CI run of 1377f03, bench lane | schematic |
| rx_skew setting, passing range (settings, UI) | 28, 29, 0.94 | 32, 17, 0.85 | 36, 46, 0.94 | | CI run of 1377f03, bench lane | schematic |
| PRBS7 errors, bits compared | 0 of 254 | 0 of 254 | 0 of 254 | 0, at least 254 | CI run of 1377f03, bench lane | schematic |
| Far-end edge, rise / fall (ps) | 137 / 126 | 165 / 142 | 137 / 138 | 100 to 170 | CI run of 1377f03, bench lane | schematic |
| Eye height (mV), width (UI) | 337, 0.91 | 305, 0.86 | 345, 0.88 | at least 150 and 0.6 at slow | CI run of 1377f03, bench lane | schematic |
| Sampling offset, even / odd slicer (UI) | -0.022 / -0.045 | -0.016 / -0.073 | -0.025 / -0.032 | within 0.15 | CI run of 1377f03, bench lane | schematic |
| Sampling offset with the rails split, worst (UI) | -0.027 | -0.045 | -0.050 | within 0.15 | CI run of 1377f03, bench clockpath | schematic |
| Energy (pJ a bit) | 0.78 | 0.70 | 0.88 | at most 1.5 at typical (stretch 1.0) | CI run of 1377f03, bench lane | schematic |
| CPU seconds a simulated bit, each process | 4.2 | 3.6 | 5.1 | | CI run of 1377f03, bench lane | schematic |
| Logic bench failures, bits checked | 0, 5626112 | | | 0, at least 80000 | CI run of 1377f03, bench logic | model |
| Overrange case ends in FAIL(CAL_RANGE) | 1 | | | 1 | CI run of 1377f03, bench logic | model |
| from_reset: READY on die A / B (us), rx_skew setting (passing range) | 74.2 / 74.1, 24 (12 to 35) | | | | bench logic on 5b7978f, `/work/runs/logicvl/vl_bench2` | model |
| Output bits unknown after reset, of 383 | 0 | | | 0 | reset test, `/work/runs/trainfix/reset` | RTL on Icarus |

The clean-clone CI run of commit 1377f03 took 1578 s on the 8-core machine and ended SIGNOFF OPEN, with every
failure on the pending list. 401 tests passed, and 25 of 40 spec items passed.

## Documents

- `doc/design_notes.rst`: design failures met, with cause and fix, and the run history.
- `doc/design_review.rst`: the review findings and the run that covers each.
- `doc/logic.rst`: the controller, its states, time-outs, frame format and registers.
