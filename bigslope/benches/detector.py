import os
import sys
from pathlib import Path

import numpy as np

from bigslope import spice, thermometer
from bigslope.measure import MeasurementError, crossings, energy as supply_energy

PARENTS = []
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STAGES = 16

CLOCK_START = 1e-9             # clk rises at 1, 2, 3 ns and so on
TX_CLOCK_START = 1.1e-9        # tx_clk rises at 1.1, 5.1, 9.1 ns, just after a clk edge as from the divider
TX_PERIOD = 4e-9
ENABLE_EDGES = (1, 3)          # tx_clk edges that raise start; each is lowered one edge later
STOP = 22e-9
COUNT_STOP = TX_CLOCK_START + (ENABLE_EDGES[0] + 1) * TX_PERIOD + 0.3e-9  # just past the first capture edge
CAPTURE_LEAD = 20e-12          # the logic reads the count this long before its capture edge
THERM_LOAD = 5e-15             # logic input and about 20 um of Metal2
SEG_LOAD = 260e-15             # nine txout segment inputs of about 20 fF and 400 um of Metal3
THERMS = [f"v(therm{k})" for k in range(STAGES)]
WAVES = ["v(clk)", "v(start)", "v(tx_clk)", "v(seg)", "i(vclkpin)", "i(vstartpin)", "i(vdet)"] + THERMS
COUNT_WAVES = ["v(start)", "v(tx_clk)"] + THERMS


class BenchError(RuntimeError):
    """A figure can't be taken from the run."""


# STIMULI

def logic_request(corner):
    """PWL for the logic's det_start register: high across each enable edge, low across the next."""
    points = [(0.0, 0.0)]
    for edge in ENABLE_EDGES:
        rise = TX_CLOCK_START + edge * TX_PERIOD - TX_PERIOD / 2
        fall = rise + TX_PERIOD
        points += [(rise, 0.0), (rise + 30e-12, corner.vdd), (fall, corner.vdd), (fall + 30e-12, 0.0)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def deck_body(corner, stop=STOP, waves=WAVES):
    therms = " ".join(f"therm{k}" for k in range(STAGES))
    lines = [
        f'.include "{os.path.expandvars(KIT_CELLS)}"',
        f"vbench vdd 0 {corner.vdd}",
        f"vdet vdet 0 {corner.vdd}",
        "",
        "* 1 GHz clock",
        f"vclksrc clksrc 0 pulse(0 {corner.vdd} {CLOCK_START:.4g} 30p 30p 470p 1n)",
        "xclkbuf clkdrv clksrc vdd 0 sg13g2_buf_4",
        "vclkpin clkdrv clk dc 0",
        "cwclk clkdrv 0 10f $ about 50 um of Metal3 from the clock spine",
        "",
        "* logic stand-in on tx_clk",
        f"vtxsrc txsrc 0 pulse(0 {corner.vdd} {TX_CLOCK_START:.4g} 30p 30p 1.97n {TX_PERIOD:.4g})",
        "xtxbuf tx_clk txsrc vdd 0 sg13g2_buf_4",
        f"vreq req 0 {logic_request(corner)}",
        "xstartreg start_q start_qn tx_clk req vdd vdd 0 sg13g2_dfrbp_1",
        "xstartbuf startdrv start_q vdd 0 sg13g2_buf_2",
        "vstartpin startdrv start dc 0",
        "cwstart startdrv 0 10f $ about 50 um of Metal2 from the logic",
        "",
        "* detector",
        f"xdet clk start {therms} vdet 0 pvtdet",
    ]
    lines += [f"cload{k} therm{k} 0 {THERM_LOAD:.3g}" for k in range(STAGES)]
    lines += [
        "",
        "* segment register stand-in",
        "* A kit flop captures therm0 on tx_clk and drives the nine txouts, to time the code's arrival.",
        "xsegreg seg_q seg_qn tx_clk therm0 vdd vdd 0 sg13g2_dfrbp_1",
        "xsegbuf seg seg_q vdd 0 sg13g2_buf_4",
        f"cseg seg 0 {SEG_LOAD:.3g}",
        "",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop:.4g} 0 5p",
        "wrdata detector.txt " + " ".join(waves),
        ".endc",
    ]
    return "\n".join(lines)


# FIGURES

def level_at(time, level, when):
    return float(np.interp(when, time, level))


def count_before(time, therm, capture, vdd, label):
    """Stage count and thermometer levels read just before a capture edge of tx_clk."""
    levels = [level_at(time, wave, capture - CAPTURE_LEAD) for wave in therm]
    try:
        return thermometer.count(levels, vdd), levels
    except thermometer.ThermometerError as error:
        raise BenchError(f"{label}: {error}") from None


def first_count(time, start, tx_clk, therm, vdd):
    """Stage count and thermometer levels of the first measurement."""
    half = vdd / 2
    try:
        tx_edges = crossings(time, tx_clk, half)
        start_rises = crossings(time, start, half)
    except MeasurementError as error:
        raise BenchError(f"first measurement: {error}") from None
    capture = ENABLE_EDGES[0] + 1
    if len(tx_edges) <= capture:
        raise BenchError(f"tx_clk rose {len(tx_edges)} times, the first capture needs {capture + 1}")
    if not tx_edges[ENABLE_EDGES[0]] < start_rises[0] < tx_edges[capture]:
        raise BenchError("start did not rise between the first enable edge and its capture edge")
    stages, levels = count_before(time, therm, tx_edges[capture], vdd, "first measurement")
    return {
        "stages": stages,
        "therm": levels,
        "therm_bits": [int(level > half) for level in levels],
    }


def figures(time, waves, vdd):
    """Figures of one run: waves holds clk, start, tx_clk, seg, the three currents and the therm levels."""
    clk, start, tx_clk, seg, i_clk, i_start, i_det = waves[:7]
    therm = waves[7:]
    half = vdd / 2

    tx_edges = crossings(time, tx_clk, half)
    start_rises = crossings(time, start, half)
    if len(start_rises) < 2 or len(tx_edges) < ENABLE_EDGES[-1] + 2:
        raise BenchError(f"start rose {len(start_rises)} times and tx_clk {len(tx_edges)} times in the run")

    counts, held, codes_valid, samples = [], [], [], []
    for order, edge in enumerate(ENABLE_EDGES):
        enable = tx_edges[edge]
        capture = tx_edges[edge + 1]
        rise = start_rises[order]
        sample = capture - CAPTURE_LEAD
        stages, levels = count_before(time, therm, capture, vdd, f"measurement {order + 1}")
        counts.append(stages)
        samples.append(levels)
        held.append(thermometer.held_time(time, therm, vdd, rise, sample) - rise)
        seg_rises = [t for t in crossings(time, seg, half) if t > enable]
        if not seg_rises:
            raise BenchError(f"measurement {order + 1}: the segment stand-in never rose")
        codes_valid.append(seg_rises[0] - enable)

    # one measurement: one word clock from the second enable edge
    first, last = tx_edges[ENABLE_EDGES[1]], tx_edges[ENABLE_EDGES[1]] + 2 * TX_PERIOD
    if last > time[-1]:
        raise BenchError("the run ends before the second measurement's word clock")
    energy = supply_energy(time, i_det, vdd, first, last, 1)

    def input_charge(wave, current, after, count):
        edges = [t for t in crossings(time, wave, half) if t > after][:count]
        if len(edges) < count:
            raise BenchError(f"{len(edges)} rising edges after {after:.3g} s for input capacitance, {count} needed")
        charges = []
        for edge in edges:
            inside = (time >= edge - 150e-12) & (time <= edge + 300e-12)
            charges.append(np.trapezoid(current[inside], time[inside]))
        return abs(float(np.mean(charges))) / vdd

    return {
        "stages": counts[0],
        "stages_second": counts[1],
        "therm": samples[0],
        "therm_bits": [int(level > vdd / 2) for level in samples[0]],
        "start_to_held_ns": max(held) * 1e9,
        "start_to_code_ns": max(codes_valid) * 1e9,
        "capture_margin_ns": min((tx_edges[edge + 1] - start_rises[order]) - held[order]
                                 for order, edge in enumerate(ENABLE_EDGES)) * 1e9,
        "energy_pj_per_measurement": energy,
        "clk_input_ff": input_charge(clk, i_clk, 2e-9, 3) * 1e15,
        "start_input_ff": input_charge(start, i_start, 0, 1) * 1e15,
    }


def measure(corner, folder):
    """Stage count and thermometer levels at the corner, with the timing and energy figures."""
    folder = Path(folder) / "detector"
    text = spice.deck("pvtdet one-shot count", corner, PARENTS, deck_body(corner))
    spice.run("detector", text, folder)
    time, waves = spice.read_wrdata(folder / "detector.txt", len(WAVES))
    return figures(time, waves, corner.vdd)


def count(corner, folder):
    """The first measurement's stage count and levels alone, from the same deck stopped just after the first
    capture, for the benches that need only the driver code."""
    folder = Path(folder) / "detector_count"
    body = deck_body(corner, COUNT_STOP, COUNT_WAVES)
    spice.run("detector", spice.deck("pvtdet first count", corner, PARENTS, body), folder)
    time, waves = spice.read_wrdata(folder / "detector.txt", len(COUNT_WAVES))
    return first_count(time, waves[0], waves[1], waves[2:], corner.vdd)


def main():
    try:
        corner = spice.Corner()
        result = measure(corner, corner.folder)
    except (spice.SimulationError, BenchError, MeasurementError, thermometer.ThermometerError) as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1
    for name in ("stages", "stages_second", "start_to_held_ns", "capture_margin_ns", "start_to_code_ns",
                 "energy_pj_per_measurement", "clk_input_ff", "start_input_ff"):
        value = result[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
