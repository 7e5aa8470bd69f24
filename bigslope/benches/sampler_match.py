"""Sampling instant of the clock sampler against the data slicer, both on one pad and one clock."""

import sys

import numpy as np

from bigslope import measure, spice
from bigslope.benches import slicer

PERIOD = 1e-9
CYCLES = 4  # the first decision is dropped, the majority of the other three read
CLOCK_START = 1.0e-9
WINDOW = 80e-12  # pad crossing searched this far either side of the clock edge
STEPS = 10
PAD_DELAY = 60e-12  # source edge start to the pad's vref crossing through the line, about
SOURCE_EDGE = 100e-12
READ_LEAD = 60e-12  # a decision is read this long before the next clock edge
CELLS = ("slicer", "clksampler")


# MEASUREMENTS

def sampling_instant(offsets, decisions, rising):
    """Sampling instant from pad crossings at offsets (crossing less clock edge) and the decisions taken there.
    A rising pad reads high when it crossed before the sample, a falling pad when it crossed after it. The
    decisions must change once, and the instant is the midpoint of the two offsets either side of the change."""
    offsets = np.asarray(offsets, float)
    decisions = np.asarray(decisions, bool)
    if offsets.size != decisions.size or offsets.size < 4:
        raise measure.MeasurementError("sampling instant needs four or more offsets with a decision each")
    order = np.argsort(offsets)
    offsets, decisions = offsets[order], decisions[order]
    early = decisions if rising else ~decisions  # the pad crossed before the sample
    changes = np.nonzero(early[1:] != early[:-1])[0]
    if changes.size != 1 or not early[0] or early[-1]:
        raise measure.MeasurementError(f"decisions change {changes.size} times across the sweep; one change from "
                                       "crossed to not crossed is needed")
    return float((offsets[changes[0]] + offsets[changes[0] + 1]) / 2)


# TESTBENCH

def pad_source(delay, rising):
    """One pad edge a clock period, about delay after each clock edge at the pad, and back half a period later."""
    low, high = ("0", "{vddq}") if rising else ("{vddq}", "0")
    points = [f"0 {low}"]
    for index in range(CYCLES):
        edge = CLOCK_START + index * PERIOD + delay - PAD_DELAY
        back = CLOCK_START + index * PERIOD + PERIOD / 2
        points += [f"{edge:.6g} {low}", f"{edge + SOURCE_EDGE:.6g} {high}", f"{back:.6g} {high}",
                   f"{back + SOURCE_EDGE:.6g} {low}"]
    return "pwl(" + " ".join(points) + ")"


def bench_deck(corner, delay, rising):
    stop = CLOCK_START + (CYCLES - 0.05) * PERIOD
    body = f"""
{slicer.kit_cells()}

* SUPPLIES
vvss vss 0 0
vvdd vdd vss {{vdd}}
vvddq vddq vss {{vddq}}
xref vddq vref vss vrefgen

* PAD
* Far end of the line as in bench slicer_search, the two cells on the one pad.
vpad drive vss {pad_source(delay, rising)}
rdriver drive line 80
cline line vss 1.05p
rline line pad 18
cpad pad vss 150f

* CLOCK
vclock clock_in vss pulse(0 {{vdd}} {CLOCK_START - 40e-12:.6g} 30p 30p {PERIOD / 2 - 30e-12:.6g} {PERIOD:.6g})
xclock clk clock_in vdd vss sg13g2_buf_4

* CELLS
xtielow low vdd vss sg13g2_tielo
xslicer pad vref low clk low low low low low low q_slicer vdd vss slicer
xsampler pad vref low clk low low low low low low q_clksampler vdd vss clksampler
xload0 load0 q_slicer vdd vss sg13g2_inv_1
xload1 load1 q_clksampler vdd vss sg13g2_inv_1

.tran 1p {stop:.6g} 0 2p
.control
set num_threads=1
run
wrdata waves v(clk) v(pad) v(vref) v(q_slicer) v(q_clksampler)
.endc
"""
    return spice.deck("clock sampler and slicer on one pad and clock", corner, [], body)


class Bench:
    """Runs numbered in their own folders, each giving the pad crossing less the clock edge and both decisions."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = folder
        self.count = 0

    def run(self, delay, rising):
        self.count += 1
        folder = self.folder / f"run{self.count:03d}"
        spice.run("sampler_match", bench_deck(self.corner, delay, rising), folder)
        time, (clock, pad, vref, *outputs) = spice.read_wrdata(folder / "waves", 5)
        level = self.corner.vdd / 2
        edges = measure.crossings(time, clock, level, rising=True)[1:]  # the first decision starts from rest
        reference = float(np.mean(vref[time >= CLOCK_START]))
        crossings = measure.crossings(time, pad, reference, rising=rising)
        if edges.size < 2 or crossings.size < edges.size:
            raise measure.MeasurementError(f"run {folder.name}: {edges.size} clock edges and {crossings.size} pad "
                                           "crossings")
        offsets = [float(crossings[np.argmin(np.abs(crossings - edge))] - edge) for edge in edges]
        if max(offsets) - min(offsets) > 0.5e-12:
            raise measure.MeasurementError(f"run {folder.name}: pad crossings spread over "
                                           f"{(max(offsets) - min(offsets)) * 1e12:.2f} ps")
        decisions = {}
        for name, output in zip(CELLS, outputs):
            read = np.interp(edges + PERIOD - READ_LEAD, time, output) > level
            decisions[name] = slicer.majority(list(read))
        return float(np.mean(offsets)), decisions


def search(bench, cell, rising, steps=STEPS):
    """Bisection of the pad edge's delay for one cell and edge sense; the instant from every run's measured offset."""
    low, high = -WINDOW, WINDOW
    offsets, decisions = [], []
    for _ in range(steps):
        middle = (low + high) / 2
        offset, read = bench.run(middle, rising)
        offsets.append(offset)
        decisions.append(read[cell])
        crossed = read[cell] if rising else not read[cell]
        if crossed:
            low = middle
        else:
            high = middle
    return sampling_instant(offsets, decisions, rising)


def figures_at_corner():
    corner = spice.Corner()
    bench = Bench(corner, corner.folder / "sampler_match")
    figures = {}
    for name in CELLS:
        for rising, label in ((True, "rise"), (False, "fall")):
            figures[f"{name}_{label}_ps"] = search(bench, name, rising) * 1e12
        figures[f"{name}_instant_ps"] = (figures[f"{name}_rise_ps"] + figures[f"{name}_fall_ps"]) / 2
    figures["instant_difference_ps"] = figures["clksampler_instant_ps"] - figures["slicer_instant_ps"]
    return figures


def main():
    return spice.report("sampler_match bench failed", figures_at_corner,
                        (spice.SimulationError, measure.MeasurementError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
