"""Slicer decision delay and clock to q from a clock that slides through PRBS7 data at the far end of the line."""

import sys

import numpy as np

from bigslope import measure, spice
from bigslope.benches import slicer
from bigslope.lane import SLICER_PAD_PIN
from bigslope.prbs import prbs7

UI = 500e-12
SLIDE = 4.5e-12  # the clock edge moves this far through the data each clock period
PERIOD = 2 * UI + SLIDE
CLOCK_START = 2.0e-9
DATA_START = 1.0e-9
PREAMBLE = 6  # clock periods before the first decision compared
CYCLES = int(np.ceil(UI / SLIDE)) + 4  # compared periods, each slicer passing once through the whole bit
SEED = 0x7F
SOURCE_OHMS = 80  # the driver's aim at every corner
SOURCE_EDGE = 60e-12  # the pre-driver's own edge
BAND = 0.02  # input hysteresis about vref, above the kickback on the pad
READ_LEAD = 60e-12  # a decision is read this long before the slicer's next clock edge
PARENTS = ["channel/channel.sp"]


# TESTBENCH

def data_source(bits):
    """Thevenin source of the driver between 0 and vddq, one bit a UI from DATA_START."""
    points = ["0 0"]
    level = 0
    for index, bit in enumerate(bits):
        if bit != level:
            start = DATA_START + index * UI
            points += [f"{start:.6g} {{vddq*{level}}}", f"{start + SOURCE_EDGE:.6g} {{vddq*{bit}}}"]
            level = bit
    return "pwl(" + " ".join(points) + ")"


def bench_deck(corner, bits, stop):
    body = f"""
{slicer.kit_cells()}

* SUPPLIES
vvss vss 0 0
vvdd vdd vss {{vdd}}
vvddq vddq vss {{vddq}}
xref vddq vref vss vrefgen

* DRIVER AND LINE
* The neighbours are held low through the same source resistance.
vdrive drive vss {data_source(bits)}
rdrive drive near1 {SOURCE_OHMS}
rquiet0 near0 vss {SOURCE_OHMS}
rquiet2 near2 vss {SOURCE_OHMS}
xch near0 near1 near2 far0 far1 far2 cnear cfar vss channel
rcnear cnear vss 1k
rcfar cfar vss 1k
cslicers0 far0 vss {2 * SLICER_PAD_PIN:.4g}
cslicers2 far2 vss {2 * SLICER_PAD_PIN:.4g}

* CLOCKS
vclock clock_src vss pulse(0 {{vdd}} {CLOCK_START:.4g} 30p 30p {PERIOD / 2 - 30e-12:.5g} {PERIOD:.6g})
xclock clock_in clock_src vdd vss sg13g2_buf_4
xsplit clock_in clk clkb vdd vss clksplit

* SLICERS AND CAPTURE
xtielow low vdd vss sg13g2_tielo
xeven far1 vref low clk low low low low low low d_even vdd vss slicer
xodd far1 vref low clkb low low low low low low d_odd vdd vss slicer
xcap d_even d_odd clk clkb q_even q_odd vdd vss rxcap

.tran 2p {stop:.6g} 0 5p
.control
set num_threads=1
run
wrdata waves v(clk) v(clkb) v(far1) v(vref) v(d_even) v(d_odd)
.endc
"""
    return spice.deck("slicer decisions on a sliding clock", corner, PARENTS, body)


def slicer_timing(time, clock, decision, pad, vref, level, first, last):
    """Decision delay and clock-to-q delays of one slicer over its clock edges from first to last."""
    edges, bits = measure.decisions(time, decision, time, clock, level, PERIOD - READ_LEAD)
    inside = (edges >= first) & (edges <= last)
    found = measure.decision_delay(time, pad - vref, 0.0, BAND, edges[inside], np.array(bits)[inside], UI)
    keep = (time >= first - 0.1e-9) & (time <= last + PERIOD)
    to_q = slicer.delays(time[keep], clock[keep], decision[keep], level)
    if to_q.size == 0:
        raise measure.MeasurementError("the decision never moved after a clock edge")
    return found, to_q


def figures_at_corner():
    corner = spice.Corner()
    folder = corner.folder / "slicer_timing"
    bits = prbs7(SEED, int(np.ceil((CLOCK_START + (PREAMBLE + CYCLES + 2) * PERIOD - DATA_START) / UI)))
    stop = CLOCK_START + (PREAMBLE + CYCLES + 1.5) * PERIOD
    spice.run("slicer_timing", bench_deck(corner, bits, stop), folder)
    time, (clk, clkb, pad, vref, d_even, d_odd) = spice.read_wrdata(folder / "waves", 6)
    level = corner.vdd / 2
    first = CLOCK_START + PREAMBLE * PERIOD
    last = first + CYCLES * PERIOD

    even, even_to_q = slicer_timing(time, clk, d_even, pad, vref, level, first, last)
    odd, odd_to_q = slicer_timing(time, clkb, d_odd, pad, vref, level, first, last)
    to_q = np.concatenate([even_to_q, odd_to_q])
    edges = measure.edge_time(time[time >= first], pad[time >= first], corner.vddq)
    return {
        "decision_delay_ps": max(even["delay"], odd["delay"]) * 1e12,
        "decision_delay_even_ps": even["delay"] * 1e12,
        "decision_delay_odd_ps": odd["delay"] * 1e12,
        "first_missed_ps": min(even["first_missed"], odd["first_missed"]) * 1e12,
        "late_decisions": even["late"] + odd["late"],
        "informative_edges": even["informative"] + odd["informative"],
        "clk_to_q_ps": float(np.median(to_q)) * 1e12,
        "clk_to_q_max_ps": float(to_q.max()) * 1e12,
        "pad_rise_ps": edges["rise_ps"],
        "pad_fall_ps": edges["fall_ps"],
    }


def main():
    return spice.report("slicer_timing bench failed", figures_at_corner,
                        errors=(spice.SimulationError, measure.MeasurementError, ValueError, KeyError))


if __name__ == "__main__":
    sys.exit(main())
