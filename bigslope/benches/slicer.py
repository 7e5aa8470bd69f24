"""Slicer offset, trim, timing, input capacitance and energy at one corner or mismatch sample."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from bigslope import spice

PERIOD = 1e-9  # slicer clock, one decision a period
FIRST_EDGE = 0.5e-9
CYCLES = 16  # pad levels in the stimulus; a run simulates a prefix of them
SEARCH_CYCLES = 3
OVERDRIVE = 0.020
TRIM_BITS = 5
FULL_SCALE = (1 << TRIM_BITS) - 1
SIGN = 1 << TRIM_BITS  # trim5 high lowers the threshold
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELLS = ("slicer", "clksampler")  # same ports, the clock sampler with wider trim banks
# Bisection windows of the trim steps: first code, full scale, and steps, for a resolution under 1.3 mV
TRIM_WINDOWS = {"slicer": (0.008, 0.160, 7), "clksampler": (0.032, 0.320, 8)}


# MEASUREMENTS

def crossings(time, signal, level, rising=None):
    """Times at which signal crosses level, linearly interpolated; rising None takes both senses."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float) - level
    if time.shape != signal.shape or time.size < 2:
        raise ValueError("crossings needs equal time and signal arrays of two points or more")
    above = signal >= 0
    found = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        found = found[above[found + 1] == rising]
    share = signal[found] / (signal[found] - signal[found + 1])
    return time[found] + share * (time[found + 1] - time[found])


def delays(time, clock, output, level):
    """Delay from each rising clock crossing to the first output crossing after it, within one period."""
    edges = crossings(time, clock, level, rising=True)
    moves = crossings(time, output, level)
    found = []
    for index, edge in enumerate(edges):
        limit = edges[index + 1] if index + 1 < len(edges) else math.inf
        later = moves[(moves > edge) & (moves < limit)]
        if later.size:
            found.append(later[0] - edge)
    return np.array(found)


def charge_per_cycle(time, current, start, stop, cycles):
    """Charge that a source delivers (positive current only) per cycle between start and stop."""
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    if cycles <= 0 or stop <= start:
        raise ValueError("charge_per_cycle needs a window and a positive cycle count")
    if time[0] > start or time[-1] < stop:
        raise ValueError(f"waveform spans {time[0]:.3g} to {time[-1]:.3g} s, window {start:.3g} to {stop:.3g} s")
    grid = np.linspace(start, stop, 20001)
    delivered = np.clip(np.interp(grid, time, current), 0, None)
    return float(np.sum((delivered[1:] + delivered[:-1]) / 2 * np.diff(grid))) / cycles


def majority(decisions):
    """Majority of an odd count of decisions."""
    if len(decisions) % 2 == 0:
        raise ValueError(f"majority of an even count ({len(decisions)}) is undefined")
    return sum(bool(value) for value in decisions) * 2 > len(decisions)


def check_cell(cell):
    if cell not in CELLS:
        raise ValueError(f"cell {cell!r} is not one of {', '.join(CELLS)}")


def trim_bits(code):
    if not 0 <= code < 2 * SIGN:
        raise ValueError(f"trim code {code} outside 0..{2 * SIGN - 1}")
    return [(code >> bit) & 1 for bit in range(TRIM_BITS + 1)]


# TESTBENCH

def kit_cells():
    """The kit's cell netlists, for the testbench's own buffers; the listed leaves come first."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    if not path.is_file():
        raise spice.SimulationError(f"missing kit cell netlist {path}")
    return f'.include "{path}"'


def stimulus(levels):
    """PWL pad drive: a new level starts half a period before its clock edge."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        if level != levels[index - 1]:
            change = FIRST_EDGE + (index - 1) * PERIOD + PERIOD / 2
            points += [(change, levels[index - 1]), (change + 20e-12, level)]
    return " ".join(f"{time:.4g} {{vddq/2+{level:.6g}}}" for time, level in points)


def bench_deck(corner, levels, code, cal, cycles, cell="slicer"):
    """Every decision run of a sample uses this deck, so that its mismatch draw is the same."""
    check_cell(cell)
    bits = trim_bits(code)
    stop = FIRST_EDGE + cycles * PERIOD
    controls = "\n".join(f"vtrim{bit} trim{bit}_in vss {(1 - value) * corner.vdd}\n"
                         f"xtrim{bit} trim{bit} trim{bit}_in vdd vss sg13g2_inv_1"
                         for bit, value in enumerate(bits))
    samples = "\n".join(f".meas tran q{index} find v(q) at={FIRST_EDGE + index * PERIOD - 50e-12:.4g}"
                        for index in range(1, cycles + 1))
    body = f"""
{kit_cells()}

* SUPPLIES
vvss vss 0 0
vvdd vdd vss {{vdd}}
vvdds vdds vss {{vdd}}
vvddq vddq vss {{vddq}}
xref vddq vref vss vrefgen

* PAD
* Far end of the line: driver, line and neighbour capacitance, line resistance, pad and ESD.
vpad drive vss pwl({stimulus(levels)})
rdriver drive line 80
cline line vss 1.05p
rline line pad 18
cpad pad vss 150f

* CLOCK
vclock clock_in vss pulse(0 {{vdd}} {FIRST_EDGE - 40e-12:.4g} 30p 30p 470p 1n)
xclock clock_out clock_in vdd vss sg13g2_buf_4
cwclk clock_out vss 5f $ about 30 um of Metal2 from the buffer
vclk clock_out clk 0

* CONTROLS
* Static levels from inverters, as the trim and cal flops would drive them.
vcal cal_in vss {(1 - cal) * corner.vdd}
xcal cal cal_in vdd vss sg13g2_inv_1
{controls}

* SLICER AND LOAD
xdut pad vref cal clk trim0 trim1 trim2 trim3 trim4 trim5 q vdds vss {cell}
xload load q vdd vss sg13g2_inv_1 $ about one flop D input

.tran 10p {stop:.4g} 0 50p
.meas tran vref_mean avg v(vref) from={FIRST_EDGE:.4g} to={stop:.4g}
{samples}
.control
set num_threads=1
run
wrdata waves v(clk) v(q) v(xdut.opad) v(xdut.oref) i(vclk) i(vvdds) v(pad) v(vref)
.endc
"""
    return spice.deck("slicer decisions", corner, [], body)


class Bench:
    """One corner or mismatch sample; runs are numbered in their own folders."""

    def __init__(self, corner, folder, cell="slicer"):
        check_cell(cell)
        self.corner = corner
        self.folder = folder
        self.cell = cell
        self.count = 0
        self.shift = 0.0  # vddq/2 less vref

    def run(self, levels, code, cal, cycles):
        self.count += 1
        name = f"run{self.count:03d}"
        folder = self.folder / name
        log = spice.run("slicer", bench_deck(self.corner, levels, code, cal, cycles, self.cell), folder)
        values = spice.measures(log)
        decisions = [values[f"q{index}"] > self.corner.vdd / 2 for index in range(1, cycles + 1)]
        return decisions, values["vref_mean"], folder

    def decide(self, delta, code, cal=0, cycles=SEARCH_CYCLES):
        """Majority decision with the pad held delta above vddq/2; the first cycle is dropped
        because the latch starts from its DC balance."""
        decisions, vref, _ = self.run([delta] * CYCLES, code, cal, cycles + 1)
        return majority(decisions[1:]), vref

    def threshold(self, code, low, high, steps):
        """Bounded bisection for the pad voltage, relative to vref, at which q turns to 1.
        The window is taken relative to vddq/2 until the first run has measured vref."""
        for _ in range(steps):
            middle = (low + high) / 2
            high_read, vref = self.decide(middle - self.shift, code)
            self.shift = self.corner.vddq / 2 - vref
            if high_read:
                high = middle
            else:
                low = middle
        return (low + high) / 2


def search_trim(bench, samples):
    """The calibration logic's algorithm as the testbench models it, ahead of the RTL: sign from
    the untrimmed decision, then successive approximation on the magnitude, each step the
    majority of samples decisions with cal high."""
    first, _ = bench.decide(0.0, 0, cal=1, cycles=samples)
    sign = 0 if first else SIGN  # reading 1 at zero input means a negative threshold
    magnitude = 0
    last = first
    for bit in reversed(range(TRIM_BITS)):
        trial = magnitude | (1 << bit)
        last, _ = bench.decide(0.0, sign | trial, cal=1, cycles=samples)
        if last == first:
            magnitude = trial
    in_range = not (magnitude == FULL_SCALE and last == first)
    return (sign | magnitude if magnitude else 0), in_range


def inside_threshold(bench, code, low, high, steps):
    """The bisection's threshold, which must not lie at an edge of its window, where the window clipped it."""
    found = bench.threshold(code, low, high, steps)
    if min(found - low, high - found) <= (high - low) / 2 ** steps:
        raise spice.SimulationError(f"slicer threshold at code {code} lies at the edge of its window "
                                    f"{low * 1e3:.1f} to {high * 1e3:.1f} mV")
    return found


def calibrate(corner, folder, samples=15, cell="slicer"):
    bench = Bench(corner, folder, cell)
    offset = inside_threshold(bench, 0, -0.128, 0.128, 8)
    code, in_range = search_trim(bench, samples)
    residual = inside_threshold(bench, code, -0.016, 0.016, 7)
    return {"trim": code, "offset_mv": offset * 1e3, "residual_mv": residual * 1e3, "in_range": in_range}


def trim_steps(corner, folder, offset_mv, cell="slicer"):
    """Threshold moves of the first and the full-scale code each way from the untrimmed offset."""
    bench = Bench(corner, folder, cell)
    offset = offset_mv / 1e3
    first, full, steps = TRIM_WINDOWS[cell]
    moves = {}
    for name, code, low, high in (("lsb_lower", SIGN | 1, offset - first, offset + 0.001),
                                  ("lsb_raise", 1, offset - 0.001, offset + first),
                                  ("range_lower", SIGN | FULL_SCALE, offset - full, offset),
                                  ("range_raise", FULL_SCALE, offset, offset + full)):
        move = (inside_threshold(bench, code, low, high, steps) - offset) * 1e3
        if (move < 0) != name.endswith("lower"):
            raise spice.SimulationError(f"slicer trim {name} moves the threshold {move:+.2f} mV, the wrong way")
        moves[name] = abs(move)
    return moves


def timing(corner, folder, code, cell="slicer"):
    """Alternating pad levels of +-OVERDRIVE: clk to q, decision time, clock charge and energy."""
    bench = Bench(corner, folder, cell)
    cycles = 7
    levels = [OVERDRIVE if index % 2 == 0 else -OVERDRIVE for index in range(CYCLES)]
    decisions, _, run_folder = bench.run(levels, code, 0, cycles)
    expected = [level > 0 for level in levels[:cycles]]
    if decisions[1:] != expected[1:]:
        raise spice.SimulationError(f"slicer read {decisions} for pad levels {levels[:cycles]}")
    time, (clock, q, opad, oref, clock_current, supply_current, _, _) = spice.read_wrdata(run_folder / "waves", 8)
    keep = time >= FIRST_EDGE + PERIOD - 0.2e-9
    level = corner.vdd / 2
    to_q = delays(time[keep], clock[keep], q[keep], level)
    decided = delays(time[keep], clock[keep], np.abs(opad - oref)[keep], level)
    if to_q.size < cycles - 2 or decided.size < cycles - 2:
        raise spice.SimulationError("slicer output missed a clock edge in the timing run")
    start, stop = FIRST_EDGE + PERIOD - 0.1e-9, FIRST_EDGE + (cycles - 1) * PERIOD - 0.1e-9
    window = cycles - 2
    clock_charge = charge_per_cycle(time, -clock_current, start, stop, window)
    supply_charge = charge_per_cycle(time, -supply_current, start, stop, window)
    return {"clk_to_q_ps": float(to_q.max()) * 1e12, "decision_ps": float(decided.max()) * 1e12,
            "clk_cap_ff": clock_charge / corner.vdd * 1e15,
            "energy_pj_per_decision": supply_charge * corner.vdd * 1e12}


def capacitances(corner, folder, cell="slicer"):
    """Small-signal input capacitance at 100 MHz of pad, clk, trim0 and cal, clock low and high."""
    check_cell(cell)
    figures = {}
    for clock_level in (0, 1):
        for pin in ("pad", "clk", "trim0", "cal"):
            levels = {"pad": f"{{vddq/2}}", "clk": f"{clock_level * corner.vdd}", "trim0": "0", "cal": "0"}
            sources = "\n".join(f"vin_{name} {name} vss dc {value}" + (" ac 1" if name == pin else "")
                                for name, value in levels.items())
            body = f"""
{kit_cells()}
vvss vss 0 0
vvdd vdd vss {{vdd}}
vvddq vddq vss {{vddq}}
xref vddq vref vss vrefgen
{sources}
vtrim trim_low vss 0
xdut pad vref cal clk trim0 trim_low trim_low trim_low trim_low trim_low q vdd vss {cell}
xload load q vdd vss sg13g2_inv_1
.control
set num_threads=1
ac lin 1 100meg 100meg
let cap = abs(imag(i(vin_{pin}))) / (2 * pi * 100e6)
print cap
.endc
"""
            name = f"cap_{pin}_{clock_level}"
            log = spice.run(name, spice.deck("slicer input capacitance", corner, [], body), folder / name)
            figures[(pin, clock_level)] = spice.measures(log)["cap"] * 1e15
    return {f"{pin}_cap_ff": max(figures[(pin, 0)], figures[(pin, 1)]) for pin in ("pad", "clk", "trim0", "cal")}


def figures_at_corner(cell="slicer"):
    corner = spice.Corner()
    folder = corner.folder / cell
    result = calibrate(corner, folder / "calibrate", cell=cell)
    timed = timing(corner, folder / "timing", result["trim"], cell)
    # The search below stands in for slicer_cal, which is not built, so its residual is printed under a
    # name of its own and the row on the calibration logic stays open.
    figures = {
        "residual_offset_search_mv": abs(result["residual_mv"]),
        "offset_mv": result["offset_mv"],
        "trim_code": result["trim"],
        "trim_in_range": int(result["in_range"]),
        "clk_to_q_ps": timed["clk_to_q_ps"],
        "decision_ps": timed["decision_ps"],
        "clk_cap_ff": timed["clk_cap_ff"],
        "energy_pj_per_decision": timed["energy_pj_per_decision"],
    }
    # Trim steps and input capacitance are taken at the corners only, to keep the mismatch run short.
    if not corner.seed:
        steps = trim_steps(corner, folder / "trim", result["offset_mv"], cell)
        caps = capacitances(corner, folder / "caps", cell)
        figures |= {
            "lsb_mv": max(steps["lsb_lower"], steps["lsb_raise"]),
            "range_mv": min(steps["range_lower"], steps["range_raise"]),
            "range_lower_mv": steps["range_lower"],
            "range_raise_mv": steps["range_raise"],
            "pad_cap_ff": caps["pad_cap_ff"],
            "clk_small_signal_cap_ff": caps["clk_cap_ff"],
            "trim_cap_ff": caps["trim0_cap_ff"],
            "cal_cap_ff": caps["cal_cap_ff"],
        }
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bigslope.benches.slicer", description=__doc__)
    parser.add_argument("--cell", choices=CELLS, default="slicer")
    cell = parser.parse_args(argv).cell
    return spice.report(f"{cell} bench failed", lambda: figures_at_corner(cell))

if __name__ == "__main__":
    sys.exit(main())
