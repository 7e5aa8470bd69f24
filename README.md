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

RESULTS_TABLE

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
