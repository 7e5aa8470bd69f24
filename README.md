# Bigslope

Bigslope is a die-to-die I/O lane for a compute chiplet and a memory chiplet on a silicon interposer, in IHP
SG13G2 (1.2 V sg13_lv MOS, rppd, rhigh, cap_cmim and sg13g2_stdcell). Each direction carries eight
single-ended data pins at 2 Gb/s, swinging from ground to a shared 0.4 V rail (VDDQ) into an unterminated
receiver, and a forwarded half-rate 1 GHz clock, across a 3 mm interposer line.

The driver holds its edge rate over process, voltage and temperature by one-cycle open-loop tuning. A 16-stage
delay line (`pvtdet`) is launched by one edge of the 1 GHz clock and sampled once, 500 ps later. The logic
(`pvt_map`) maps the count of stages passed to the number of binary-weighted driver units (1, 2, 4 and 8) that
`txout` enables, so a fast die burns no drive that it doesn't need.

```
 TX chiplet                                                              RX chiplet
 d[7:0] -> ser8to1 -> txout -> pad ~ 3 mm line ~ pad -+-> slicer (clk)  -> q_even
              ^ clk_dat (clkrep)                      +-> slicer (clkb) -> q_odd
 pvtdet -> therm[15:0] -> pvt_map -> seg[3:0] -> every txout and clkrep     vrefgen -> vref (0.2 V)
 clock pin: Q phase -> ser_mux twin -> txout twin -> pad ~ shielded line ~ pad -> clkrx -> clk, clkb
```

## Results

Every figure below is from the schematic (transistor blocks with junction areas and estimated wire loads, the
channel model, and no layout). The lane figures come from `signoff sim signoff/bigslope.toml lane --corner X`,
run once at each corner. Each run simulates two ngspice processes side by side, and each process compares one
PRBS7 period (127 bits) after a 16-bit preamble, from PRBS7 phases 0 and 64, with both aggressors switching on
their own phases. That is 254 bits a corner, which proves no low error rate.

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| Detector stages, segment code | 10, 9 | 7, 13 | 13, 7 | |
| Slicer trim code (search at the corner) | 0 | 35 | 0 | |
| PRBS7 errors, bits compared | 0 of 254 | 0 of 254 | 0 of 254 | 0, at least 254 |
| Far-end edge, rise / fall (ps) | 83 / 94 | 95 / 95 | 70 / 94 | 100 to 170, **missed** |
| Eye height at the slicer input (mV) | 367 | 350 | 392 | at least 150 at slow |
| Eye width (UI) | 0.90 | 0.87 | 0.91 | at least 0.6 at slow |
| Sampling offset, even / odd slicer (UI) | -0.025 / -0.038 | +0.019 / -0.027 | -0.006 / -0.004 | within 0.15 |
| Energy (pJ a bit) | 0.56 | 0.51 | 0.63 | at most 1.5 at typical (stretch 1.0) |
| ld_clk skew between serialisers (ps) | 11 | 15 | 8 | own row, at most 100 |
| CPU seconds a simulated bit, each process | 29 | 25 | 27 | |

These runs came before the lane deck gained the clock and reset pin loads of the five serialisers that it
leaves out. With them, the clean-clone CI run gave the same errors and eyes at slow and fast, and sampling
offsets of -0.078 / -0.124 UI at slow and -0.052 / -0.052 UI at fast.

Energy at typical, in pJ a bit (lane bench, typical): serialiser 0.178, pre-drivers 0.066, driver 0.049, two
slicers 0.090, local clocks 0.034, clock pin 0.057 (an eighth), clkrx 0.051 (an eighth), clkrep 0.034 (an
eighth), 0.559 in all.

Channel model (bench `channel`, typical, model): 2.05 dB of loss and -29.1 dB of near-end coupling at 1 GHz with
50 ohm ports, 150 fF of pad at each end, and a transient pulse response within 0.16 percent of the peak of the
inverse FFT of S21.

The far-end edge misses its floor at every corner: the 3 mm line gives a sharper step at the far end than the
lumped load that the map round(90 / n) was sized for. It stands on the pending list with its figures. The
real-number model, IBIS, the logic, the layout and the flow are not built yet, and their rows are pending.

The lane bench took 76 to 89 minutes of wall time at each corner, with the three corners running side by side
on 8 cores, and each of its ngspice processes took 75 to 80 CPU minutes. The whole CI run (`.ci/run`) is
therefore expected to take about 95 minutes, close to its 120 minute cut; a complete CI run has not been timed
yet. A machine with fewer cores takes longer in proportion.

![Eye at the slicer input, typical corner](doc/lane_eye_typical.png)

![Channel loss and coupling](doc/channel_loss.png)

## Blocks

| Block | File | Kind |
|---|---|---|
| ser8to1 | `circuits/ser8to1.sp` with `ser_latch`, `ser_mux`, `ser_div` | transistors, parent of its leaves |
| clksplit, rstsync | `circuits/clksplit.sp`, `circuits/rstsync.sp` | transistors, kit flops |
| txout, txrep | `circuits/txout.sp`, `circuits/txrep.sp` | transistors, flat leaves |
| pvtdet | `circuits/pvtdet.sp` | transistors and kit cells |
| clkrep | `circuits/clkrep.sp` with `txrep`, `clkload`, `clkamp` | transistors, parent |
| clkrx | `circuits/clkrx.sp` with `clkamp` | transistors, parent |
| slicer | `circuits/slicer.sp` | transistors and kit cells |
| vrefgen | `circuits/vrefgen.sp` | rhigh and cap_cmim |
| pvt_map | `rtl/pvt_map.sv` | SystemVerilog |
| channel, supply | `channel/channel.sp` (written by `python3 -m bigslope.channel --write`), `channel/supply.sp` | model, not IP |

## Commands

The project needs the `signoff` command, which is installed on the machine and is the project's sign-off.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the
pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | the typical lane: characterisation, then the whole transistor deck, printing its figures |
| `make check` | the tests (pytest) |
| `make bench BENCH=txout CORNER=slow` | one bench at one corner |
| `make signoff` | `signoff run signoff/bigslope.toml`, the whole sign-off |
| `make plots` | the channel-loss and eye plots in `doc/` |

`.ci/run` installs what it uses, runs `make check`, and runs `signoff run` on every configuration in `signoff/`.
The tools come from the machine: ngspice 45, Icarus Verilog 13 and the IHP SG13G2 kit under `$PDK_ROOT`. Python
needs numpy, pytest and matplotlib (`requirements.txt`).

## Documents

- `doc/design_notes.rst`: design failures met, with cause and fix.
- `doc/design_review.rst`: the review findings and the run that covers each.
- `doc/logic.rst`: rules for the control logic that is not built yet.
