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

## Results

Every figure below is from the schematic (transistor blocks with junction areas and estimated wire loads, the
channel model, and no layout), and names the run that made it.

### Lane

The lane figures come from `signoff sim signoff/bigslope.toml lane --corner X`, run once at each corner on the
committed blocks. Each run characterises the detector and the slicer trim at the corner, finds the
`rx_skew` setting from three short runs of the victim and the clock pin at settings 0, 48 and 95, and then
runs two ngspice processes side by side. Each process compares one PRBS7 period (127 bits) after a 16-bit
preamble, from PRBS7 phases 0 and 64, with both aggressors switching on their own phases. That is 254 bits a
corner, which proves no low error rate. Bits are read from the capture stage `rxcap`, in the `rx_clk` domain.

@@LANE_TABLE@@

### Fast deck against the reference deck

The lane's fast deck keeps the victim's serialiser, driver, slicers and capture stage, every driver, both
clock splits, clkrx and the channel as transistors. The aggressors' serialisers are replaced by their serial
streams through kit buffers, timed from the victim serialiser's own latency, and the other pins' slicers and
capture stages by their pin capacitance from bench `pins` (6.7 fF of slicer clock pin, 6.0 fF of slicer pad
pin, 8.0 fF of slicer vref pin, 12.7 and 13.2 fF of capture clock pins at typical). It runs with the largest
time step at 20 ps and reltol at 2e-3. The reference deck (`make lane-reference`) keeps all sixteen slicers,
all capture stages and the aggressors' own serialisers, with the first lane's steps (2 ps, at most 5 ps) and
the default tolerances.

@@REFERENCE_TABLE@@

### Blocks

@@BLOCK_TABLE@@

### Crossed corners

Each block's shortest bench was also run once, outside CI, at crossings that the specification's ranges
allow (`make crossings`, configuration `benches/crossings.toml`, and the crossing rows of
`signoff/bigslope.toml`).

@@CROSSING_TABLE@@

### CI

@@CI_TEXT@@

![Eye at the slicer input, typical corner](doc/lane_eye_typical.png)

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
| pvt_map | `rtl/pvt_map.sv` | SystemVerilog |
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

`.ci/run` installs what it uses, runs `make check`, runs `signoff run` on every configuration in `signoff/`,
and prints its own time at the end. The tools come from the machine: ngspice 45, Icarus Verilog 13 and the
IHP SG13G2 kit under `$PDK_ROOT`. Python needs numpy, pytest and matplotlib (`requirements.txt`).

## Documents

- `doc/design_notes.rst`: design failures met, with cause and fix.
- `doc/design_review.rst`: the review findings and the run that covers each.
- `doc/logic.rst`: rules for the control logic that is not built yet.
