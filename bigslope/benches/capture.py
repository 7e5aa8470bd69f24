"""A slicer pair on one pad feeding rxcap: captured bits against those sent, and the margin of each capture."""

import os
import sys
from pathlib import Path

import numpy as np

from bigslope import measure, spice
from bigslope.benches import slicer
from bigslope.prbs import prbs7

UI = 500e-12
PERIOD = 2 * UI
CLOCK_START = 1.0e-9  # first rising edge of the clock source
PREAMBLE = 8
SEED = 0x7F
WEAK_EVERY = 3  # about every third bit sits just off vref, for the slicer's slowest decisions
WEAK_OVERDRIVE = 0.020
TAIL = 8  # bits after the pattern, so that the last odd decision leaves rxcap
READ_LEAD = 100e-12  # rxcap outputs are read this long before the edge that the logic samples on
PAD_LAG = 52e-12  # source to the pad's mid-swing crossing: half the PWL edge and ln 2 of the RC
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PARENTS = []


# MEASUREMENTS

def _edges(name, values):
    edges = np.asarray(values, float)
    if edges.ndim != 1 or edges.size == 0:
        raise measure.MeasurementError(f"{name} holds no edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasurementError(f"{name} must be finite and strictly increasing")
    return edges


def bit_indices(edges, first, ui, guard=0.2):
    """Index of the bit under each sampling edge, for bits of width ui from first on.

    An edge closer than guard UI to a bit boundary raises, because the bench would then
    compare a decision with the wrong bit.
    """
    edges = _edges("sampling edges", edges)
    position = (edges - first) / ui
    index = np.floor(position).astype(int)
    phase = position - index
    if np.any(index < 0):
        raise measure.MeasurementError("a sampling edge comes before the first bit")
    if np.any((phase < guard) | (phase > 1 - guard)):
        worst = float(phase[np.argmax(np.abs(phase - 0.5))])
        raise measure.MeasurementError(f"a sampling edge sits {worst:.2f} UI into its bit, too close to a boundary")
    return index


def read_bits(time, output, level, decisions, rises, cycles, lead):
    """What the logic samples for each decision: output just before rising edge j + cycles, where
    rises[j] is the last rising edge at or before the decision. Decisions too late to be read raise."""
    time, output = measure._waveform("capture output", time, output)
    decisions = _edges("decision edges", decisions)
    rises = _edges("rising edges", rises)
    if not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise measure.MeasurementError(f"cycles must be a positive integer, got {cycles!r}")
    found = np.searchsorted(rises, decisions + 1e-12, side="right") - 1
    if np.any(found < 0):
        raise measure.MeasurementError("a decision comes before the first rising edge")
    reads = found + cycles
    if np.any(reads >= rises.size):
        raise measure.MeasurementError("a decision has no rising edge left to be read at")
    at = rises[reads] - lead
    if at[-1] > time[-1]:
        raise measure.MeasurementError("the run ends before the last read")
    return (np.interp(at, time, output) > level).astype(int)


def capture_margins(time, data, level, decisions, closing, after):
    """Timing of a capture of data, which moves only after a decision edge.

    Each data crossing belongs to the last decision edge before it. Its capture closes on the first
    closing edge later than that decision plus after. Setup is the time from the crossing to that
    closing edge, negative if the crossing comes later, and hold is the time from each such closing
    edge to the next data crossing. Returns the smallest setup and hold, the largest and smallest
    decision-to-crossing delay, and the count of crossings.
    """
    time, data = measure._waveform("decision", time, data)
    decisions = _edges("decision edges", decisions)
    closing = _edges("closing edges", closing)
    moves = np.sort(np.concatenate(measure._crossings(time, data, level)))
    if decisions.size < 2:
        raise measure.MeasurementError("capture margins need two decision edges or more")
    spacing = float(np.median(np.diff(decisions)))
    moves = moves[(moves > decisions[0]) & (moves < decisions[-1] + spacing)]
    if moves.size == 0:
        raise measure.MeasurementError("the decision never moves after the first decision edge")
    owner = decisions[np.searchsorted(decisions, moves, side="right") - 1]
    where = np.searchsorted(closing, owner + after, side="right")
    keep = where < closing.size
    if not np.any(keep):
        raise measure.MeasurementError("no closing edge follows any decision")
    moves, owner, closes = moves[keep], owner[keep], closing[where[keep]]
    setup = closes - moves
    holds = []
    for edge in np.unique(closes):
        later = moves[moves > edge]
        if later.size:
            holds.append(later[0] - edge)
    if not holds:
        raise measure.MeasurementError("the decision never moves after a closing edge")
    delay = moves - owner
    return {"setup": float(setup.min()), "hold": float(min(holds)), "delay_max": float(delay.max()),
            "delay_min": float(delay.min()), "count": int(moves.size)}


# TESTBENCH

def kit_cells():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    if not path.is_file():
        raise spice.SimulationError(f"missing kit cell netlist {path}")
    return f'.include "{path}"'


def pattern():
    bits = prbs7(SEED, PREAMBLE + 127 + TAIL)
    # A weak bit is placed only ahead of a bit of its own value. Ahead of a full swing the other way, the
    # input turns about 250 ps after the clock edge, while a 20 mV decision is still regenerating, and
    # flips it. The lane's eye is over 300 mV tall, so its decisions never start that small.
    weak = [index % WEAK_EVERY == 0 and index + 1 < len(bits) and bits[index + 1] == bits[index]
            for index in range(len(bits))]
    return bits, weak


def pad_source(bits, weak, data_start):
    """PWL pad drive about vddq/2: full swing, or WEAK_OVERDRIVE off it on weak bits."""
    points = []
    for index in range(len(bits)):
        start = data_start + index * UI
        if weak[index]:
            value = f"{{vddq/2{'+' if bits[index] else '-'}{WEAK_OVERDRIVE}}}"
        else:
            value = "{vddq}" if bits[index] else "0"
        if index == 0:
            points.append(f"0 {value}")
        else:
            points.append(f"{start:.6g} {previous}")
        points.append(f"{start + 20e-12:.6g} {value}")
        previous = value
    return "pwl(" + " ".join(points) + ")"


def bench_deck(corner, bits, weak, data_start, stop):
    body = f"""
{kit_cells()}

* SUPPLIES
vvss vss 0 0
vvdd vdd vss {{vdd}}
vvddq vddq vss {{vddq}}
xref vddq vref vss vrefgen

* PAD
* Thevenin source of the far end, with the pad, ESD and slicer inputs lumped into one RC of about 60 ps.
vdrive drive vss {pad_source(bits, weak, data_start)}
rdriver drive pad 80
cpad pad vss 0.75p

* CLOCKS
vclock clock_src vss pulse(0 {{vdd}} {CLOCK_START - 15e-12:.4g} 30p 30p {UI - 30e-12:.4g} {PERIOD:.4g})
xclock clock_in clock_src vdd vss sg13g2_buf_4
xsplit clock_in clk clkb vdd vss clksplit

* SLICERS
xtielow low vdd vss sg13g2_tielo
xeven pad vref low clk low low low low low low d_even vdd vss slicer
xodd pad vref low clkb low low low low low low d_odd vdd vss slicer

* CAPTURE AND LOGIC
vcapclk clk capclk 0
vcapclkb clkb capclkb 0
xcap d_even d_odd capclk capclkb q_even q_odd vdd vss rxcap
xnext_even next_even clk q_even vdd vdd vss sg13g2_dfrbpq_1
xnext_odd next_odd clk q_odd vdd vdd vss sg13g2_dfrbpq_1

.tran 5p {stop:.4g} 0 10p
.control
set num_threads=1
run
wrdata waves v(clk) v(clkb) v(d_even) v(d_odd) v(xcap.odd_held) v(q_even) v(q_odd) i(vcapclkb) i(vcapclk)
.endc
"""
    return spice.deck("capture of the slicer decisions", corner, PARENTS, body)


def first_rise(corner, folder):
    """The clock's first rising edge at the slicers, from a short run of the same deck with the pad held low."""
    stop = CLOCK_START + 2 * PERIOD
    spice.run("clock", bench_deck(corner, [0] * 8, [False] * 8, 0.0, stop), folder)
    time, (clk, *_) = spice.read_wrdata(folder / "waves", 9)
    rises = measure.crossings(time, clk, corner.vdd / 2, rising=True)
    return float(rises[rises > CLOCK_START][0])


def figures_at_corner():
    corner = spice.Corner()
    folder = corner.folder / "capture"

    # the data is placed so that each clock edge sits in the middle of its bit at the pad, as the trained skew puts it
    first = first_rise(corner, folder / "clock") - UI / 2
    data_start = first - PAD_LAG
    bits, weak = pattern()
    stop = data_start + len(bits) * UI
    spice.run("capture", bench_deck(corner, bits, weak, data_start, stop), folder)
    time, (clk, clkb, d_even, d_odd, held, q_even, q_odd, complement_current, clock_current) = spice.read_wrdata(folder / "waves", 9)
    level = corner.vdd / 2

    rises = measure.crossings(time, clk, level, rising=True)
    falls = measure.crossings(time, clk, level, rising=False)
    odd_edges = measure.crossings(time, clkb, level, rising=True)

    # decisions of the compared bits, preamble left out
    def compared(edges):
        edges = edges[edges > first + PREAMBLE * UI]
        return edges[edges < first + (len(bits) - TAIL) * UI]

    even_edges, odd_decisions = compared(rises), compared(odd_edges)
    even_index = bit_indices(even_edges, first, UI)
    odd_index = bit_indices(odd_decisions, first, UI)
    if np.any(even_index % 2) or not np.all(odd_index % 2):
        raise measure.MeasurementError("the even slicer is not on the even bits")
    even_read = read_bits(time, q_even, level, even_edges, rises, 2, READ_LEAD)
    odd_read = read_bits(time, q_odd, level, odd_decisions, rises, 3, READ_LEAD)
    sent = np.array(bits)
    errors = int(np.sum(even_read != sent[even_index]) + np.sum(odd_read != sent[odd_index]))

    # margins over the compared decisions, so that the latches' start-up is left out
    even = capture_margins(time, d_even, level, even_edges, rises, UI)
    odd = capture_margins(time, d_odd, level, odd_decisions, falls, UI)
    odd_flop = capture_margins(time, held, level, even_edges, rises, UI)
    direct = capture_margins(time, d_odd, level, odd_decisions, rises, 0.0)
    out = capture_margins(time, q_even, level, even_edges, rises, UI)
    out_odd = capture_margins(time, q_odd, level, even_edges, rises, UI)
    cycles = even_edges.size - 1
    start, stop = even_edges[0] - UI / 2, even_edges[-1] - UI / 2
    clock_charge = slicer.charge_per_cycle(time, clock_current, start, stop, cycles)
    complement_charge = slicer.charge_per_cycle(time, complement_current, start, stop, cycles)
    return {
        "bit_errors": errors,
        "bits_compared": int(even_index.size + odd_index.size),
        "weak_bits_compared": int(sum(weak[index] for index in np.concatenate([even_index, odd_index]))),
        "slicer_clk_to_q_ps": max(even["delay_max"], odd["delay_max"]) * 1e12,
        "slicer_clk_to_q_min_ps": min(even["delay_min"], odd["delay_min"]) * 1e12,
        "even_setup_ps": even["setup"] * 1e12,
        "even_hold_ps": even["hold"] * 1e12,
        "odd_latch_setup_ps": odd["setup"] * 1e12,
        "odd_latch_hold_ps": odd["hold"] * 1e12,
        "odd_flop_setup_ps": odd_flop["setup"] * 1e12,
        "odd_flop_hold_ps": odd_flop["hold"] * 1e12,
        "odd_to_next_rise_ps": direct["setup"] * 1e12,
        "capture_clk_to_q_ps": max(out["delay_max"], out_odd["delay_max"]) * 1e12,
        "capture_clk_cap_ff": clock_charge / corner.vdd * 1e15,
        "capture_clkb_cap_ff": complement_charge / corner.vdd * 1e15,
    }


def main():
    return spice.report("capture bench failed", figures_at_corner,
                        errors=(spice.SimulationError, measure.MeasurementError, ValueError, KeyError))


if __name__ == "__main__":
    sys.exit(main())
