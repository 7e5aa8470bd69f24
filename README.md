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

## Results

Every figure below names the run that made it. Transistor figures are from the schematic (transistor blocks
with junction areas and estimated wire loads, the channel model, and no layout). The controller's figures are
from the logic bench, which runs the RTL on the real-number models.

### Lane

The lane figures come from the lane bench at each corner in the clean-clone CI run of commit 8e6a464
(schematic), with the slicer and the single-chain clkrx of that commit; the faster slicer and the two-chain
clkrx are described under Slicer decision and clock edges. Each run characterises the detector and the slicer
trim at the corner, finds the `rx_skew` setting from three short runs of the victim and the clock pin at
settings 0, 48 and 95, and then runs two ngspice processes side by side. Each process compares one PRBS7 period (127 bits) after a 16-bit
preamble, from PRBS7 phases 0 and 64, with both aggressors switching on their own phases. That is 254 bits a
corner, which proves no low error rate. Bits are read from the capture stage `rxcap`, in the `rx_clk` domain.

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Detector stages, segment code | 10, 7 | 7, 9 | 13, 5 | |
| Slicer trim code (search at the corner) | 0 | 35 | 0 | |
| rx_skew setting, passing range (settings, UI) | 24, 27, 0.87 | 10, 16, 0.80 | 31, 46, 0.95 | |
| PRBS7 errors, bits compared | 0 of 254 | 0 of 254 | 0 of 254 | 0, at least 254 |
| Far-end edge, rise / fall (ps) | 136 / 127 | 163 / 142 | 136 / 137 | 100 to 170 |
| Eye height at the slicer input (mV) | 337 | 306 | 346 | at least 150 at slow |
| Eye width (UI) | 0.91 | 0.86 | 0.89 | at least 0.6 at slow |
| Sampling offset, even / odd slicer (UI) | -0.010 / -0.056 | +0.017 / -0.090 | -0.033 / -0.038 | within 0.15 |
| Energy (pJ a bit) | 0.68 | 0.60 | 0.76 | at most 1.5 at typical (stretch 1.0) |
| Clock pin split less data split (ps) | -2.4 | -5.8 | -0.5 | own row, within 10 |
| CPU seconds a simulated bit, each process | 5.6 | 4.6 | 7.0 | at most 8 |

Energy at typical, in pJ a bit: serialiser 0.178, predriver 0.057, driver 0.048, slicers 0.090, capture 0.062,
local clocks 0.045, clock pin 0.080, clock pin q 0.012, clkrx 0.110, 0.680 in all.

Every lane row is met at the three corners on the schematic, with the detector's own code at each corner. The
far-end edge at slow has 7 ps of margin on its rise. The odd slicer sits 0.05 to 0.11 UI earlier than the
even one at typical and slow, because the trim chain's duty error moves `clkb` against `clk`, and the search
places both inside the eye. At slow two passing ranges of the same width (16 settings) lie one clock period
apart; with the shorter probe the search now takes the lower, setting 10, where the CI run of commit b65bb62
took setting 47. Energy counts the capture stage in full and an eighth of the clock pin and clkrx.

CPU seconds a bit depend on the machine's load. In the CI run of commit b65bb62, where up to 17 ngspice
processes shared the 8 threads, the fast corner's deck took 8.6 CPU seconds a bit; in the run of commit
8e6a464, with the clock-path bench cheaper and giving way to the lanes, it took 7.0.

### Lane with the faster slicer and the two-chain clkrx

The clean-clone CI run of commit 328d164 ran the same lane bench on the faster slicer and the two-chain clkrx
(schematic, 254 bits a corner). The CI run of commit ce65488, on the same circuits and lane bench, printed the
same figures to the digits below, except 8.2 rather than 8.5 CPU seconds a bit at fast. The CI run of commit
1377f03, whose lane solves with KLU and takes the trim's delays at 48 and 95 from clock decks, printed them
within 1 mV, 0.5 ps and 0.001 UI, with the same settings and a passing range at fast 0.944 UI wide rather than
0.948, at 4.2, 3.6 and 5.1 CPU seconds a bit (typical, slow, fast):

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Detector stages, segment code | 10, 7 | 7, 9 | 13, 5 | |
| rx_skew setting, passing range (settings, UI) | 28, 29, 0.94 | 32, 17, 0.85 | 36, 46, 0.95 | |
| PRBS7 errors, bits compared | 0 of 254 | 0 of 254 | 0 of 254 | 0, at least 254 |
| Far-end edge, rise / fall (ps) | 137 / 126 | 165 / 142 | 137 / 138 | 100 to 170 |
| Eye height (mV), width (UI) | 337, 0.91 | 305, 0.86 | 345, 0.88 | at least 150 and 0.6 at slow |
| Sampling offset, even / odd slicer (UI) | -0.022 / -0.045 | -0.016 / -0.073 | -0.025 / -0.032 | within 0.15 |
| Energy (pJ a bit) | 0.78 | 0.70 | 0.88 | at most 1.5 at typical (stretch 1.0) |
| CPU seconds a simulated bit, each process | 6.4 | 5.7 | 8.5 | |

Energy at typical rises from 0.68 to 0.78 pJ a bit: the slicers from 0.090 to 0.132 and clkrx from 0.110 to
0.168, the rest unchanged. The rise on the slow corner's edge (165 ps) leaves 5 ps to the limit. The lane still
chooses `rx_skew` from its own eye geometrically, so the slicer's decision delay does not move these offsets;
the odd slicer's offset at slow came in from -0.090 to -0.073 UI.

### Controller on the model

The logic bench (`make logic`, `signoff sim signoff/bigslope.toml logic`) runs two dies, each with its own
`bsl_ctrl`, 1 GHz TX clock, `pclk` and reset, joined by one `link_model` each way at full eight-pin width. A
core on each die sends words while `tx_ready` is high and checks every word delivered with `rx_valid` high
against the word sent, in order, on every pin. The bench is compiled with Verilator once for each model
variant, and each case is a separate run of it (`--simulator icarus` runs it on Icarus). The figures below
come from `python3 -m bigslope.logic --jobs 3` on commit 5b7978f at typical, with the model parameters of
commit bf74c2e (run folder `/work/runs/logicvl/vl_bench2`, model, Verilator). The same bench on Icarus (commit
20e67d8, `/work/runs/logicvl/ic_bench1`) printed the same lines in every case. Every case shortens its
training through the SCAN and CONTROL registers: the cases about the scan, bring-up times and wake training
scan 8 words a setting, the others 4, all train at least 2 frames (3 in `one_asleep`), and `from_reset` keeps
every default.

| Case | Review item | Result |
|---|---|---|
| from_reset | B1, D1, D8 | READY at 74.2 us (A) and 74.1 us (B), 96 settings scanned, setting 24 chosen (12 to 35 on both dies), no data error |
| word_order | B2 | 1276 and 200 words in order on all eight pins |
| start_word | B3 | no word taken before MISSION, word 0 delivered first on both dies |
| ready_in_frame | B5 | far READY decoded at 26.5 and 26.4 us, MISSION with no other path between the dies |
| clock_late | B6 | FAIL(NO_CLOCK) at 200.2 us, then READY at 242.4 and 240.4 us with no register write |
| reset_rx_late | R8 | RX released 20 us after the TX, READY at 50.6 and 48.0 us |
| reset_rx_early | R8 | RX released 149.8 us before the clocks start, READY at 180.4 us |
| late_ready | B5 | die B's RX READY at 39.3 us, 17 us after die A's; both TXs in MISSION (43.9 and 52.5 us), neither before its own READY |
| no_clock | | FAIL(NO_CLOCK) at 200.2 us, read in STATUS |
| sleep_wake | R6, R7 | both links asleep 3 us with `tx_clk` running, no wrong word; 2 and 3 accepted words lost in flight |
| one_asleep | E4 | die B READY again at 60.9 us, before die A's TX re-entered MISSION at 74.1 us; the other link kept delivering |
| detector_sweep | R5 | the code follows the detector 3 steps up and 3 down from 7 with no turn back and no data error |
| random_reads | C7, E5 | 10^4 reads of 9 (4958) and 10 (5042) stages, code 7 held |
| clock_offset_k_k+4 | E3 | every offset from 0 to 7/8 UI reaches READY at 30.7 us |
| corners | C1, D2 | slow TX to fast RX chose setting 33 (range 15 to 50), fast TX to slow RX chose 11 (4 to 18); neither hit an end of the range |
| temp_swing | D6 | scan at -40 C, MISSION at 105 C, no data error |
| rail_step | E2 | RX rails stepped by -20 and +20 mV in MISSION, no data error |
| overrange | | an offset beyond the trim range ends in FAIL(CAL_RANGE), read in STATUS |

The bench printed `failures = 0`, `bits_checked = 5626112` and `overrange_flagged = 1`, in 284.1 CPU
seconds and 2.1 minutes of wall time, three cases at a time on a machine loaded to about 5. Of those seconds
175.7 went to the two compiles and 108.2 to the cases. The Icarus run took 1144.3 CPU seconds and 6.5 minutes
at the same load (`doc/design_notes.rst`, Logic bench CPU time, Verilator). Verilator is 2-state, so the
bench's checks for unknown values act only on Icarus, and the reset test runs on Icarus. The
reset test (`python3 -m bigslope.logic --reset`, run folder `/work/runs/trainfix/reset`) checks all 383 output
bits of `bsl_ctrl` after reset and finds none unknown. Sleeping loses the two or three words that are still in
the far RX's pipeline when its clock stops, which the core must resend.

Under auto-go a TX leaves TRAIN only after a frame whose whole status block carried its own RX's READY, as
well as the far READY and the wake-frame minimum. Before this rule, case `late_ready` hung with die A's TX in
TRAIN (`doc/design_notes.rst`, Training exit).

The model's parameters (`model/params.svh`, written by `python3 -m bigslope.model_params`) come from benches
detector, ser8to1, slicer_search, channel_steps, clockpath and slicer_timing at typical, slow and fast on the
schematics with the faster slicer and the two-chain clkrx (commit 9e7c49b). Detector, slicer_timing and
clockpath at slow are read from the CI run of commit 328d164, whose circuits are the same, ser8to1 from its
runs of 20 December on the serialiser as it still stands, and the others were run again. The file's header
lists every run folder. The noise (3 mV rms at the slicer) and jitter (3 mV rms of RX rail noise times the
rail sensitivity, 8.1 to 14.3 ps rms) are assumptions stated in that file.

![Training trace, logic bench case from_reset at typical (model)](doc/training_trace.png)

### Slicer decision and clock edges

The slicer decides on its input some time after its clock edge. Bench `slicer_timing` slides a clock with a
1004.5 ps period through PRBS7 at the far end of the channel model, and the last vref crossing after the clock
edge that still changes the decision gives the decision delay (schematic):

| Corner | Decision delay, before / after (ps) | Clock-to-q median, before / after (ps) |
|---|---|---|
| typical | 101.1 / 59.1 | 372 / 253 |
| slow | 148.4 / 82.9 | 494 / 423 |
| fast | 70.6 / 43.1 | 263 / 211 |
| ss, 1.14 V, -40 C | 152.9 / 88.2 | 558 / 450 |

The faster slicer (a skewed clock inverter, a 10 um tail and 4 um pair, a lighter latch) decides about 40
percent sooner but still misses the 40 ps that the sampling-offset budget allows, and its trim now misses its
step and range (first step 5.9 mV and range 44 / 32 mV at slow, against 3 mV and 80 mV). Both stand open in
`signoff/pending` with the attempts in the design notes.

Each slicer clock now has its own trim chain from one of clkamp's two outputs, so both sampling edges are
rising edges of equal chains. The odd edge against half a period after the even one, worst of settings 0, 48
and 95 (bench `clkrx_static`, schematic; negative is early):

| Corner | Before (ps) | After (ps) |
|---|---|---|
| typical | -3.8 | +10.4 |
| slow | | +2.3 |
| fast | +11.3 | +11.6 |
| ss, 1.14 V, -40 C | | -14.9 |
| ff, 1.14 V, 105 C, bcs | +25.1 | +13.5 (settings 0 and 48) |
| sf; sf -40 C; fs -40 C | | +6.3; -2.2; +9.2 |
| ss bcs; ff wcs | | +4.6; +10.2 |

Before, clk's duty error (up to -114 ps at ss and -40 C) set the spread, since the odd slicer fired on clk's
falling edge. The second chain adds about 1 pJ a clock cycle at setting 48, about 0.06 pJ a bit.

The lane deck at ss, 1.14 V and -40 C failed its operating point at high `rx_skew` settings. The cause was the
solver, not the circuit: the kit tie cells have an inner node held only by a device at zero current, so at
-40 C the matrix is nearly singular. Every deck that holds clkrx now carries `rshunt=1e12` and the nodeset on
`en`. The lane there (`signoff sim signoff/bigslope.toml lane --corner slow --at temp=-40`, schematic, with the
two-chain clkrx and the slicer before its change) compared 254 bits with no error: eye 311 mV and 0.879 UI,
edges 161 / 118 ps, sampling offsets -0.015 (even) and -0.106 UI (odd), 0.638 pJ a bit, 8.9 CPU s a bit. The
odd edge is still 46 ps early there because the forwarded clock reaches the far pad with a duty error of
-52 ps from the TX clock pin, and clkamp passes about half of it on.

### Fast deck against the reference deck

The lane's fast deck keeps the victim's serialiser, driver, slicers and capture stage, every driver, both
clock splits, clkrx and the channel as transistors. The aggressors' serialisers are replaced by their serial
streams through kit buffers, timed from the victim serialiser's own latency, and the other pins' slicers and
capture stages by their pin capacitance from bench `pins` at typical (6.0 fF of slicer pad pin and 8.0 fF of
slicer vref pin by charge over swing; 4.75 fF of slicer clock pin and 9.4 and 9.7 fF of capture clock pins by
a rising edge's charge up to mid-rail). It runs with the largest time step at 20 ps, reltol at 2e-3, abstol at
1e-10 A and vntol at 10 uV, and solves with KLU. The reference deck (`make lane-reference`) keeps all
sixteen slicers, all capture stages and the aggressors' own serialisers, with the first lane's steps (2 ps, at
most 5 ps), the default tolerances and the Sparse solver.

The clock search (a short run of the victim at setting 0, and clock decks without the data path at settings 0,
48 and 95 that stop once their clock edges have paired with the pad's) and the timing run use the fast settings
in every deck, so that each deck's figures are measured at one `rx_skew` setting. Three recorded runs at typical, each
`signoff sim signoff/bigslope.toml BENCH --corner typical` with the circuits of commit e80e65e (unchanged since)
and the first clock-pin stand-ins, chose setting 23:

- `lane_reference`: the reference deck, both PRBS7 phases (254 bits), 30.4 CPU seconds a simulated bit.
- `lane_real_slicers`: the fast deck with all sixteen slicers and eight capture stages, phase 0 (127 bits),
  15.2 CPU seconds a bit.
- `lane_real_serialisers`: the fast deck with the aggressors' own serialisers, phase 0 (127 bits), 9.1 CPU
  seconds a bit.

The slicer run showed that the first clock-pin stand-ins (charge over the full swing) put `rclk` 12 ps late, so
both sampling offsets read 0.022 and 0.024 UI late. The RX clock pins now stand in by a rising edge's charge
up to mid-rail (bench `pins`: 4.75 fF a slicer, 9.4 and 9.7 fF a capture stage), which moves the fast deck's
own search to setting 24. For the comparison the fast deck was run with the setting held at 23
(`python3 -m bigslope.lane --setting 23`, with the header and netlist that `signoff sim` wrote for the typical
reference run) on commit d1f68a5, whose fast settings add abstol 1e-10 A and vntol 10 uV to reltol 2e-3; 5.7
CPU seconds a bit, with the fast corner's lane bench running beside it. All figures are from the schematic:

| Figure (typical, setting 23) | Fast deck | Reference deck | Difference | Agreement asked |
|---|---|---|---|---|
| PRBS7 errors, bits compared | 0 of 254 | 0 of 254 | 0 | |
| Eye height (mV) | 336.9 | 335.0 | -1.9 | 5 mV |
| Eye width (UI) | 0.907 | 0.903 | -0.004 | 0.01 UI |
| Rise / fall (ps) | 135.4 / 126.3 | 136.1 / 126.8 | +0.6 / +0.5 | 3 ps |
| Sampling offset, even / odd (UI) | -0.046 / -0.092 | -0.050 / -0.098 | -0.003 / -0.006 | 0.01 UI |
| Energy (pJ a bit) | 0.680 | 0.686 | +0.85 % | 2 % |

The same comparison on commit 2db1b04, before abstol and vntol were set, gave -2.1 mV, -0.004 UI, +0.6 / +0.4 ps,
-0.004 / -0.007 UI and +0.85 %.

Each stand-in against the part it replaces, PRBS7 phase 0 at setting 23 (difference = real less stand-in):

| Figure (typical, phase 0) | Slicers and capture stages | Aggressors' serialisers |
|---|---|---|
| Runs compared | fast deck with `--setting 23` and `lane_real_slicers` | fast lane at typical with the first clock-pin stand-ins (setting 23) and `lane_real_serialisers` |
| Eye height (mV) | -0.7 | -1.6 |
| Eye width (UI) | +0.000 | +0.002 |
| Rise / fall (ps) | -0.2 / -0.1 | -0.3 / +0.3 |
| Sampling offset, even / odd (UI) | +0.008 / +0.007 | +0.006 / +0.007 |
| Energy | +1.0 % | 0.0 % |

Both stand-ins hold every figure inside the agreement asked of the whole deck. The slicer stand-in leaves the
clock about 3.5 ps early and the fast deck's step and tolerance about 5 ps late (real slicers at the fast
settings against the reference, phase 0: -0.010 / -0.012 UI), so the whole deck lands closer to the
reference than either part alone. The serialiser comparison was made before the clock-pin stand-ins changed,
with the first ones on both sides.

### Blocks

| Bench (schematic) | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| txout into the channel, detector's stages and code | 10, 7 | 7, 9 | 13, 5 | |
| txout far-end rise / fall, neighbours switching (ps) | 120 / 112 | 144 / 128 | 121 / 121 | 100 to 170 |
| capture: bits lost of 127, slicer clock-to-q (ps) | 0, 442 | 0, 604 | 0, 308 | 0 |
| capture: odd latch setup at slow, 105 and -40 C (ps) | | 393, 377 | | |
| clocksplit: Q split less data split, all eight serialisers (ps) | -1.3 | -1.9 | -0.8 | |

- txout: bench `txout`, 28 bits of PRBS7 at far1 with both neighbours driven by their own txouts from PRBS7
  phases 41 and 87, two real slicers on far1. The window is met at every code the map can pick at these
  corners.
- capture: bench `capture`, one slicer pair and `rxcap`, 127 bits of PRBS7 with every third bit 20 mV off
  vref. At slow the odd decision lands 90 to 108 ps after the next `rx_clk` rising edge, so a plain flop would
  miss it, and the latch leaves about 380 ps.
- clocksplit: bench `clocksplit`, the data split driving eight real ser8to1 and the reset synchroniser, the Q
  split driving the clock pin's ser_mux and `clkdummy`.

The clock trim (clkrx with `rx_skew`), from the lane's own clock search at each corner (delay from the clock
pad to `rclk` at settings 0, 48 and 95, final trim chain) and from bench `clkrx` at slow on commit 4b082ea
(schematic; its branch loads are the pins' charge over the full swing):

| Figure | Typical | Slow | Fast | Need |
|---|---|---|---|---|
| Trim range, setting 95 less setting 0 (ps), lane clock search | 1619 | 2580 | 1014 | at least 960 at fast |
| Mean step (ps), lane clock search | 17.0 | 27.2 | 10.7 | at most 31.25 at slow, every step |
| Largest and smallest step (ps), walk of all 95 steps, bench clkrx | | 29.5, 23.5 | | at most 31.25 at slow |
| Trim range (ps), same walk, bench clkrx | | 2580 | | |
| Delay at setting 0, pad to clk (ps), bench clkrx | | 2256 | | |
| Duty error, setting 0 and worst (ps), bench clkrx | | -35, -73 | | |
| clk to clkb skew (ps), bench clkrx | | 7.7 | | |
| Energy a cycle at setting 48 (pJ), bench clkrx | | 1.83 | | |

- A static run at slow toggles at settings 0, 48 and 95. At a high setting the chain can swallow the narrow
  first pulse after start-up, so the clock search counts edges from rest and puts back any period lost.
- The largest step (bench `clkrx`, slow, final chain, commit 4b082ea): walking all 96 settings one step at a
  time, the largest step is 29.5 ps (setting 47 to 48, where three fine units go off and a segment of four
  goes on) and the smallest 23.5 ps, against UI/16 = 31.25 ps. The bench follows each pad edge through the
  chain node by node, because the output stage swallows the narrow first pulse after start-up even at setting
  0 at slow, and edges counted from rest had read every delay one period long.
- One-step moves (bench `clkrx_walk`, slow, final chain, all lines switching at once at eight clock phases):
  no pulse is lost, the narrowest pulse is 373 ps stepping 47 to 48 and back and 347 ps walking the whole
  range down, against the kit flop's 214 ps minimum (sg13g2_stdcell_slow_1p08V_125C.lib), a margin of
  133 ps.
- Rail noise (bench `clkrx_noise`, typical, setting 48, final chain): a 30 mV, 123 MHz tone on the clkrx rail
  moves the clock edges by 213 ps peak-to-peak and 76 ps rms against the same run without it. The trim
  chain's 2.2 ns of CMOS delay at that setting is about seven times as sensitive as the data path, so the
  chain needs a supply-independent bias or a filtered local rail. This is open.

### Crossed corners

Each block's shortest bench was also run once, outside CI, at crossings that the specification's ranges
allow (`make crossings`, configuration `benches/crossings.toml`, and the crossing rows of
`signoff/bigslope.toml`).

| Crossing | Process, rails, temperature, passives | Detector stages | txout code, rise / fall (ps) | Other benches |
|---|---|---|---|---|
| ss cold | ss, 1.14 / 0.38 V, -40 C, wcs | 7 | 9, 142 / 105 | slicer, vrefgen, capture work |
| ff hot, rails low | ff, 1.14 / 0.38 V, 105 C, bcs | 11 | 7, 123 / 130 | slicer, vrefgen work |
| sf | sf, 1.20 / 0.40 V, 25 C | 10 and 11 | 7, 133 / 119 | slicer, vrefgen work |
| fs | fs, 1.20 / 0.40 V, 25 C | 10 | 7, 109 / 106 | slicer, vrefgen work |
| tt, wcs and bcs passives | tt, 1.20 / 0.40 V, 25 C | 10 | 7, 120 / 112 | slicer, vrefgen work |
| ss, bcs passives | ss, 1.14 / 0.38 V, 105 C | 7 | 9, 144 / 128 | slicer search lands 6.1 mV off |
| ff, wcs passives | ff, 1.26 / 0.42 V, -40 C | 13 | 5, 121 / 121 | slicer, vrefgen work |

- The detector counts 7 stages at ss at both -40 and 105 C, while the driver's pull-down is about 23 percent
  stronger cold. The first map (code 10 for 7 stages) fell in 92 ps at ss and -40 C, below the floor. Code 9
  holds both ends, with 5 ps of margin on the cold fall. The two crossings are project rows
  (`edge_time_ss_cold`, `edge_time_ff_hot`).
- At sf and 25 C the two reads of one detector run differ (10, then 11 stages), which the map's dead band must
  hold once the logic is built.
- At ss with bcs passives the slicer's trim search ends 6.1 mV from zero with one LSB of 2.3 mV. It still
  meets the residual's 10 mV, but the search can land several LSB off, which the calibration logic must not
  copy.
- The slicer's clock-to-q is longest at ss and -40 C (619 ps, against 577 ps at slow), which the capture
  bench covers at that crossing.
- The detector, vrefgen and slicer figures come from `signoff sim benches/crossings.toml` on the committed
  blocks, and the txout figures from the same configuration and from the two crossing rows.

The serialiser, the capture stage and the clock trim at every crossing (`signoff sim benches/crossings.toml
ser8to1 capture clkrx_static`, schematic; ser8to1 and capture on commit aa11e6c, clkrx_static on commit
4b082ea). `clkrx_static` is clkrx's shortest run: static runs at settings 0, 48 and 95, with each pad edge
followed through the chain, and clk's duty error and narrowest pulse once the chain has filled.

| Crossing | ser8to1: errors of 96, crossing spread (ps) | capture: errors of 127, odd decision after the next clk rise (ps; negative is before it) | clkrx: range, mean step (ps) | clkrx: worst duty error, narrowest pulse (ps) |
|---|---|---|---|---|
| ss cold (wcs) | 0, 16.5 | 0, 108 | 2517, 26.5 | -114, 443 |
| ff hot, rails low (bcs) | 0, 16.1 | 0, -138 | 1284, 13.5 | +63, 468 |
| sf | 0, 30.4 | 0, -100 | 1603, 16.9 | +45, 478 |
| fs | 0, 9.5 | 0, -36 | 1651, 17.4 | -41, 480 |
| sf, 105 C | 0, 35.1 | 0, -108 | 1633, 17.2 | +85, 457 |
| fs, 105 C | 0, 10.6 | 0, -44 | 1689, 17.8 | -18, 491 |
| sf, -40 C | 0, 30.5 | 0, -99 | 1574, 16.6 | +25, 488 |
| fs, -40 C | 0, 9.5 | 0, -37 | 1612, 17.0 | -51, 475 |
| tt, wcs passives | 0, 12.2 | 0, -67 | 1790, 18.9 | +3, 498 |
| tt, bcs passives | 0, 12.2 | 0, -67 | 1461, 15.4 | -3, 499 |
| ss, bcs passives | 0, 19.7 | 0, 90 | 2110, 22.2 | -49, 475 |
| ff, wcs passives | 0, 10.9 | 0, -199 | 1247, 13.1 | +32, 484 |

- Nothing failed: no serialiser or capture error, the trim toggles at 0, 48 and 95 everywhere, its range is at
  least 1247 ps (960 ps needed at a fast die) and its mean step at most 26.5 ps (31.25 ps allowed at a slow
  die), and the narrowest clk pulse, 443 ps at ss and -40 C, is twice the kit flop's 214 ps.
- The first run of `clkrx_static` failed its operating point at ss and sf at -40 C (NaN on every node).
  Bisection showed the kit buffer that drives `en` together with clkrx; with a nodeset on `en` the operating
  point converges, and the bench now carries it.
- The clk duty error spans -114 ps (ss, -40 C) to +85 ps (sf, 105 C). clkb rises at clk's fall, so the odd
  slicer samples up to 57 ps away from half a period after the even one. At the slow corner (duty error -73 ps
  at setting 0, bench clkrx) the lane's odd offset is -0.090 UI at setting 10 (CI run of commit 8e6a464) and
  was -0.105 UI at setting 47 (CI run of commit b65bb62), so at ss and -40 C it would come nearer the 0.15 UI
  limit.
  The lane is not run at the crossings, and the logic's eye scan must count both slicers. This is recorded,
  not mended.
- At ss the odd decision settles 90 to 108 ps after the next clk rise, which the capture stage's latch takes.

### CI

The clean-clone run of `.ci/run` on commit 1377f03 (a fresh clone with a copy of shared/ beside it, an empty
HOME, nothing else running on the 8-core machine) took 1578 s (26 minutes) and ended SIGNOFF OPEN with every
failure on the pending list. 401 tests passed beside the sign-off, 25 of 40 spec items passed in 1515 s, and
the logic fault was caught in 57 s. The specification aims CI at 30 minutes, and we hold it to 45 at most. The
ngspice, Verilator and vvp processes used about 10700 CPU seconds (sampled every 2 s from /proc), against
about 21000 in the run of commit ce65488, which took 3027 s.

| Bench | CPU seconds, three corners, 1377f03 | ce65488 | Change |
|---|---|---|---|
| lane | 6475 | 11743 | KLU in the fast decks, clock decks in place of the probes at 48 and 95 (design notes, KLU and clock decks) |
| clockpath | 1942 | 2958 | the segment code from the detector's short run |
| slicer_timing | 707 | 1190 | none (the load was lower) |
| clkrx_static | 494 | 1506 | only the written vectors saved, at most 5 ps a step (design notes, Block bench CPU) |
| logic | 396 | 2557 | Verilator in place of Icarus (design notes, Logic bench CPU time) |
| txout_own, detector, capture | 650 | 1061 | the segment code from the detector's short run |

The figures of the run agree with those of ce65488 as this README rounds them (eye within 1 mV, edges within
0.5 ps, offsets within 0.001 UI). The lane printed 0 errors in 254 bits
at each corner and the same `rx_skew` settings (28, 32 and 36 at typical, slow and fast), bench `clockpath`
gave worst sampling offsets of -0.027, -0.045 and -0.050 UI, and the logic bench printed `failures = 0`,
`bits_checked = 5626112` and `overrange_flagged = 1`. The fast corner's lane was again the last bench to
finish, at 5.1 CPU seconds a simulated bit against 8.2.

The run of commit 328d164, the first with the controller, the faster slicer and the two-chain clkrx, took
4081 s and ended SIGNOFF FAIL, because bench `clockpath` ran out of its 60 minutes at typical and fast.
The earlier runs below used the single chain and no logic bench.

The clean-clone run of `.ci/run` on commit 8e6a464 (a fresh clone with a copy of shared/ beside it, an empty
HOME, nothing else running on the 8-core machine) took 2132 s, 36 minutes, and ended SIGNOFF OPEN with every
failure on the pending list: 248 tests passed and 19 of 38 spec items passed, the others being the rows of
parts not built yet. The runs of commits b65bb62 and 7f7ce11 took 3362 s and 2803 s.

Three changes brought it under 45 minutes:
- Bench `clockpath` ran its 62 ns trim sweep at the fine step, 27 CPU minutes a run and six runs. The sweep now
  runs at the lane's fast settings and only chooses the setting; a run at the fine step at that setting gives
  the offsets, the setting is chosen again on the sweep's edges moved by that run's offset error, and a second
  fine run follows when the choice moves (design notes, Lane). In this run the choice moved by one setting in
  3 of the 6 cases, where the sweep's clock was 7.8 to 11.3 ps late.
- The lane's clock-search probes above setting 0 give only clock edges and now stop 10 ns after the first
  launch edge; the probe at setting 0 sends 24 bits rather than 40.
- Bench `clockpath` runs its ngspice at niceness 10. The fast corner's lane is the longest path
  (characterisation 4.5 minutes, clock search 8, then its two PRBS7 runs 22), and in the run of 7f7ce11 the load average
  reached 15.6 on the 8 threads in its first 20 minutes. Here clockpath finished within a minute of the
  lanes.

A machine with fewer cores takes longer in proportion.

The split-rail rows of bench `clockpath` in the same run (sampling offset after the `rx_skew` search, even /
odd slicer, in UI, from the fine-step run at the chosen setting):

| Rails | Typical | Slow | Fast |
|---|---|---|---|
| TX 1.14 V, RX 1.26 V | +0.007 / -0.060 (setting 35) | +0.023 / -0.054 (6) | +0.008 / -0.055 (31) |
| TX 1.26 V, RX 1.14 V | +0.006 / -0.033 (14) | +0.012 / -0.050 (11) | +0.011 / -0.009 (47) |

In the run of commit b65bb62, with the whole bench at the fine step, the same cases gave +0.009 / -0.057,
+0.023 / -0.054, +0.033 / -0.031 (first row) and +0.008 / -0.031, +0.016 / -0.046, +0.013 / -0.007 (second row).

The crossing rows in the same run: txout's edge 142 / 105 ps at ss and -40 C and 123 / 130 ps at ff, 105 C
and both rails low, and the capture bench lost 0 of 127 bits at slow at 105 and -40 C.

![Eye at the slicer input, typical corner: lane bench, CI run of commit b65bb62, schematic](doc/lane_eye_typical.png)

![Channel loss and coupling](doc/channel_loss.png)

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
| `make lane` | the typical lane: characterisation, clock search, then the fast transistor deck, printing its figures |
| `make lane-reference` | the reference deck at typical: every part as transistors, fine time step |
| `make check` | the tests (pytest) |
| `make bench BENCH=txout CORNER=slow` | one bench at one corner |
| `make crossings` | the block benches at the crossed corners of `benches/crossings.toml` |
| `make signoff` | `signoff run signoff/bigslope.toml`, the whole sign-off |
| `make plots` | the channel-loss and eye plots in `doc/` |
| `make logic` | the logic bench: both controllers on the real-number models, every case |
| `make reset-test` | the reset test of `bsl_ctrl` in Icarus |
| `make training-trace` | the `from_reset` case again on Icarus and `doc/training_trace.png` from its trace |
| `python3 -m bigslope.model_params` | the model's parameters from block benches at typical, slow and fast, into `model/params.svh` |

`.ci/run` installs what it uses, runs `make check` beside `signoff run` on every configuration in `signoff/`,
and prints its own time at the end. The tools come from the machine: ngspice 45, Icarus Verilog 13, Verilator
5.046 and the IHP SG13G2 kit under `$PDK_ROOT`. The logic bench runs on Verilator and the reset test on
Icarus. Python needs numpy, pytest and matplotlib (`requirements.txt`).

## Documents

- `doc/design_notes.rst`: design failures met, with cause and fix.
- `doc/design_review.rst`: the review findings and the run that covers each.
- `doc/logic.rst`: the controller, its states, time-outs, frame format and registers.
