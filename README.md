# Bigslope

Bigslope is a die-to-die I/O lane for a compute chiplet and a memory chiplet on a silicon interposer, in IHP
SG13G2 (1.2 V sg13_lv MOS, rppd, rhigh, cap_cmim and sg13g2_stdcell). Each direction carries eight
single-ended data pins at 2 Gb/s, swinging from ground to a shared 0.4 V rail (VDDQ) into an unterminated
receiver, and a forwarded half-rate 1 GHz clock, across a 3 mm interposer line.

The driver holds its edge rate over process, voltage and temperature by one-cycle open-loop tuning. A 16-stage
delay line (`pvtdet`) is launched by one edge of the 1 GHz clock and sampled once, 500 ps later. A clocked
comparator (`railcmp`) reads at the same time whether VDDQ is above 0.3175 VDD, because the driver's edges
follow VDDQ as well and the two rails may sit at opposite ends of their ranges. The logic (`pvt_map`) maps the
count of stages passed and that rail bit to the number of binary-weighted driver units (1, 2, 4 and 8) that
`txout` enables, with a pull-up code and a pull-down code of its own (written up/down), so a fast die burns no
drive that it doesn't need.

The forwarded clock leaves the TX die on the Q phase, a quarter period after the data launch, through a twin
of the data path. Nothing of the clock path is matched across the two dies. The RX clock path carries a
digital delay trim (`rx_skew`, 96 settings) that the logic sets from a scan of the PRBS eye during training,
so the slicer clock is centred on the eye at training, whatever the two dies' processes, rails and temperatures.
Two clock samplers (`clksampler`, the slicer with wider trim banks) sample the clock pad on clk and clkb. At the
trained setting the logic trims each onto a crossing of the forwarded clock, and from then on it steps `rx_skew`
to keep them there, so the slicer clock stays at its trained place in the eye while the RX die's 1.2 V rail and
temperature move after training.

```
 TX chiplet                                                              RX chiplet
 d[7:0] -> ser8to1 -> txout -> pad ~ 3 mm line ~ pad -+-> slicer (clk)  -+-> rxcap -> q_even, q_odd (rx_clk)
              ^ clk_dat (I phase, clksplit)           +-> slicer (clkb) -+
 pvtdet -> therm[15:0] --+-> pvt_map -> up[3:0], dn[3:0] -> every txout       vrefgen -> vref (0.2 V)
 railcmp -> rail_high ---+
 clock pin: Q phase -> clksplit + clkdummy -> ser_mux twin -> txout twin -> pad ~ shielded line ~ pad
            -> clkrx (rx_skew) -> clk, clkb
            -> clksampler (clk), clksampler (clkb) -> rxcap -> rx_edge_q -> skew_track (steps rx_skew)
```

The controller `bsl_ctrl` (SystemVerilog, `rtl/`) brings the link up without software. Its TX half maps the
detector's count and the rail bit to the pull-up and pull-down codes with a dead band and make-before-break code changes, and sends training
frames of PRBS7 and alignment words until the far RX reports READY in those frames. Its RX half calibrates the
16 slicers, scans `rx_skew` one step at a time with a self-synchronising PRBS7 check, aligns every pin's bit
slip and word order, and delivers words from the start word to the stop word. A TX leaves MISSION only through
a run of stop words that flushes the far RX, so a sleep loses no word, and an RX that loses its link sends its own
TX back to training, which brings the far die back too after a clock stall or a one-die reset. A failed scan or
alignment is retried. After each scan the clock samplers are trimmed at the chosen setting, and in ALIGN, LOCK
and READY the logic steps `rx_skew` by one setting whenever three quarters of their decisions over 32 words fall
on one side of the crossings. `doc/logic.rst` describes it. It is closed
around real-number models of the detector, serialiser, driver, channel, slicers, capture stage and clock path
(`model/`), whose parameters come from block benches at each corner.

## Blocks

| Block | File | Kind |
|---|---|---|
| ser8to1 | `circuits/ser8to1.sp` with `ser_latch`, `ser_mux`, `ser_div` | transistors, parent of its leaves |
| clksplit, clkdummy, rstsync | `circuits/clksplit.sp`, `circuits/clkdummy.sp`, `circuits/rstsync.sp` | transistors, kit flops |
| txout | `circuits/txout.sp` | transistors, flat leaf |
| pvtdet | `circuits/pvtdet.sp` | transistors and kit cells |
| railcmp | `circuits/railcmp.sp` | transistors, rhigh and cap_cmim |
| clkrx | `circuits/clkrx.sp` with `clkamp` | transistors and cap_cmim, parent |
| slicer | `circuits/slicer.sp` | transistors and kit cells |
| clksampler | `circuits/clksampler.sp` | transistors and kit cells, the slicer with cross-gated trim banks |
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
| `make -j4 edge-crossings` | bench `txout_own` with the detector's code at tt, ss and ff, each with VDD, VDDQ and temperature at both ends of their ranges (24 runs) |
| `make clock-drift-extremes` | bench clockdrift's combined worst moves of rail and temperature at each corner |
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

Every figure below comes from the clean-clone CI run of commit 1533fd5 (`.ci/run` on a fresh clone, 8 cores),
unless its row names another run, and the last column says whether it comes from the schematic or the model.
Schematic figures are from transistor blocks with junction areas and estimated wire loads, the channel model,
and no layout. Model figures are from the real-number models with parameters characterised at the same corner
in the same bench run, or read from the tree's store of characterisations (`build/characterised`), which holds
one set for each header, netlist and source. The lane compares 254 bits a corner, which proves no low error rate, and a rate from the
model is an estimate with the noise and jitter that the model assumes.

At each corner the lane characterises its blocks, trains the logic on the model made from them (slicers at
their nominal offset), and runs the transistor deck on the codes that the logic found: the driver's up/down code, both
victim slicers' trims, both clock samplers' trims and `rx_skew`. The column ss, 1.14 V, -40 C is the lane of
commit 0fc535b, before the slicer's input-copy trim, the wider txout pull-up (1.675 times the pull-down, where
that lane had 1.6) and the clock samplers (`signoff sim ... lane --corner slow --at temp=-40`).

| Figure | Typical | Slow | Fast | ss, 1.14 V, -40 C | Limit | From |
|---|---|---|---|---|---|---|
| Detector stages, rail bit, driver code (up/down) | 10, 1, 7/7 | 7, 1, 11/9 | 13, 1, 6/6 | 7, none, 9/9 | | schematic |
| Trims (even, odd), `rx_skew` setting (logic's passing range) | 0, 0, 56 (45 to 67) | 0, 0, 50 (44 to 56) | 0, 0, 35 (15 to 55) | 0, 0, 16 (11 to 21) | | model |
| Clock sampler trims (even, odd) | +2, +3 | +3, 0 | +1, +1 | | | model |
| PRBS7 errors, bits compared | 0 of 254 | 0 of 254 | 0 of 254 | 0 of 254 | 0, at least 254 | schematic |
| Far-end edge, median of settled edges from 20 to 80 percent of VDDQ, neighbours switching at random, rise / fall (ps) | 133.7 / 129.4 | 130.6 / 146.5 | 107.2 / 114.8 | 167.6 / 119.6 | 100 to 170 | schematic |
| Eye at the slicer input, height (mV), width (UI) | 336.4, 0.906 | 315.2, 0.873 | 368.0, 0.905 | 308.1, 0.878 | at least 150 and 0.6 at slow | schematic |
| Sampling offset at the logic's setting, even / odd (UI) | -0.040 / -0.060 | -0.037 / -0.052 | -0.049 / -0.058 | -0.036 / -0.128 | within 0.15 | schematic |
| Sampling offset after the RX rail or temperature moves, tracked (held setting) (UI) | -0.096 (+0.528) | -0.099 (-1.309) | +0.044 (+0.640) | | within 0.15 | schematic |
| Clock sampler trims at the scan's setting, transistors, worst codes left of 31 | 27 | 15 | 27 | | at least 8, every point calibrated | schematic |
| Odd slicer clock less half a period after the even one, slicer pins (ps) | -14.1 | -10.8 | -7.4 | -49.7 (open) | within 20 | schematic |
| Energy (pJ a bit) | 0.830 | 0.739 | 0.902 | 0.689 | at most 1.5 at typical (stretch 1.0) | schematic |
| Model against transistors: eye height, edge time (percent) | 3.9, 1.9 | 5.1, 2.3 | 3.2, 3.1 | 5.9, 1.8 | at most 20 | model and schematic |
| Model against transistors: sampling offset even / odd (UI), spread (ps) | 0.031 / 0.025, 1.0 | 0.047 / 0.045, 2.3 | 0.030 / 0.028, 2.0 | 0.028 / 0.025, 2.6 | 0.05, 10 | model and schematic |
| Slicer decision delay after its clock edge (ps) | 8.0 | 3.2 | 7.4 | 18.6 (bench slicer_timing) | at most 40 | schematic |
| Logic on the model: lanes failing to train, overrange flagged, failed cases | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | | 0, 1, 0 | model |
| Long run on the model: bits, errors, rate estimate | 1200128, 0, 2.5e-6 | 1200128, 0, 2.5e-6 | 1200128, 0, 2.5e-6 | | at least 10^6, 0 | model |
| Noise and jitter assumed (mV rms, ps rms) | 3, 11.8 | 3, 19.4 | 3, 7.2 | | | model |
| Edge at the eight rail crossings of each process, rise / fall (ps) | 111.1 to 162.5 / 107.1 to 161.4 | 116.3 to 153.4 / 103.5 to 154.3 | 107.7 to 151.3 / 111.5 to 156.0 | | 100 to 170 | schematic, bench `txout_own` on cfcddb3 |
| Edge with VDDQ 1 mV above the rail comparator's threshold, VDD 1.26 V, -40 C, rise / fall (ps) | 102.8 / 105.0 | | 102.0 / 113.5 | | 100 to 170 | schematic, bench `txout_threshold` on cfcddb3 |
| CPU seconds a simulated bit, each PRBS7 process | 6.5 | 5.3 | 9.5 | 4.2 | | schematic |

Single edges spread wider with the neighbours' patterns.

The crossing row takes bench `txout_own` with the detector's count, the rail comparator's decision and the
map's pair at tt, ss and ff, each with VDD, VDDQ and temperature at both ends of their ranges (the points of
`make edge-crossings`, run one by one on cfcddb3, four of them the edge rows of the CI run of 1533fd5), and
gives the span of the eight crossings of each process. The threshold row holds with txout's pull-up unit at 1.675 times the
pull-down. Over the rail comparator's mismatch it does not: with the rail bit forced high 10 mV below the
threshold the rise is 98.1 ps at ff and 96.9 ps at tt, and forced low 10 mV above it the fall at ss, 1.2 V,
105 C is 177.0 ps (`doc/design_notes.rst`, Edge just above the rail comparator's threshold; pending item
`edge_rail_spread`).

The tracked row and the trim row are bench clockdrift: the setting is trained on transistors at one condition,
where the scan puts it (both slicers' sampling instants centred on the eye), and both clock samplers are trimmed
there as `skew_track` trims them. Then the RX die's 1.2 V rail (with VDDQ) moves to 1.14 and 1.26 V at tt,
25 C, the temperature of both dies from -40 to 105 C at tt, ss and ff, the rail from 1.14 to 1.26 V at ss,
105 C and from 1.26 to 1.14 V at ff, -40 C. The tracked figure is the worst slicer clock from the eye centre
once the tracking loop's rule has settled, and the held setting's in brackets. The trim row is the fewest codes
left between a sampler's trim and the end of its range over the corner's training points (15 at ss, 1.14 V,
-40 C, trim +16), and a point that did not calibrate would hold its setting. These figures come from
the bench in the clean-clone CI run of 1533fd5. The samplers' trims move with the forwarded clock's duty
cycle at the far pad, which the specification does not bound (`doc/design_notes.rst`, Clock samplers at the
scan's setting). `make clock-drift-extremes` runs the combined worst moves of rail and temperature
(`doc/design_notes.rst`, Clock drift after training).

The error-rate estimate is the 95 percent upper bound for 0 errors in 1200128 decisions on the model, with the
noise and jitter of the table. Bench model's cases are training from reset, overrange, the long run, a 20 mV RX
rail step after training followed by a sleep and wake whose rescan must follow the step, the RX rail and
temperature moved in MISSION (`drift`), a scan on the cold set run on the hot set (slow), and at fast a die on
the fast set facing a die on a slow set made in the same run (D2). In that case the ff TX into the ss RX chose
`rx_skew` 50 in 44 to 56, and the ss TX into the ff RX 35 in 16 to 53, neither at an end of the range. In
`drift` the sampling point stayed within 0.043, 0.066 and 0.028 UI of the eye centre (typical, slow, fast).
The logic bench (committed parameters, 31 cases with the recovery, drift and rail cases of `doc/logic.rst`,
the same CI run) printed `failures = 0`, `bits_checked = 11418240` and
`overrange_flagged = 1`, and the reset test (bench `reset` in the same run) found 0 unknown outputs of 399 and
no move of `rx_skew` through a lane reset (RTL on Icarus). In bench model's `rail_step` the
rescan moved the chosen setting by +4 and -5 settings at typical, +5 and -4 at slow and +5 and -4 at fast,
against +5.1 and -4.8, +5.1 and -4.7 and +4.2 and -3.9 that the model's clock path predicts.

Energy at typical, in pJ a bit: serialiser 0.178, predriver 0.057, driver 0.049, slicers 0.117, capture 0.062,
local clocks 0.045, clock pin 0.080, clock pin q 0.012, clkrx 0.205, clock samplers 0.025, 0.830 in all.

The run took 6870 s and 45,662 CPU seconds (761 CPU minutes, against the 200 that a 2-core machine has in 120
minutes, with about a dozen other ngspice runs on the machine for its first hour), ended SIGNOFF OPEN with 56 of 64 spec items passed (the other 8 on `signoff/pending`), both planted
faults caught and 919 tests passed. The lane's training and bench model share one characterisation a corner
(`bigslope/store.py`), made by whichever starts first. The lane took 5502 (typical), 4960 (slow) and 3972
(fast) CPU seconds, of which 2892, 2878 and 243 went to its training (with the characterisation at typical and
slow, with the set read from the store at fast), bench model 288, 3907 and 3589, of which 0, 3302 (the cold set)
and 3065 went to characterisation, bench clockdrift 3192, 3219 and 2130, and the logic bench 1476. The earlier
runs are in the run history of `doc/design_notes.rst`.

![Errors against rx_skew, bench model at typical (model)](doc/margin_scan.png)

![Training trace, bench model at typical (model)](doc/training_trace.png)

## Documents

- `doc/design_notes.rst`: design failures met, with cause and fix, and the run history.
- `doc/design_review.rst`: the review findings and the run that covers each.
- `doc/logic.rst`: the controller, its states, time-outs, frame format and registers.
