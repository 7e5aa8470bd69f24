"""railcmp decision at the corner's rails, its VDDQ threshold and its supply charge."""

import sys
from pathlib import Path

import numpy as np

from bigslope import spice
from bigslope.benches.slicer import crossings, kit_cells

RAIL_RATIO = 0.3175
PERIOD = 8e-9  # one read a word clock
HIGH_TIME = 4e-9  # det_start is high for one tx_clk period
FIRST_EDGE = 1e-9
CYCLES = 3
STOP = FIRST_EDGE + (CYCLES - 1) * PERIOD + PERIOD - 1e-9  # through the last reset half, to see the hold
SETTLE = 3.5e-9  # a decision 0.2 mV from the threshold took up to 2.4 ns at slow
CLEAN = 0.1  # a clean level lies within this share of vdd of a rail
SEARCH = (0.30, 0.50, 10)  # VDDQ window and bisection steps, 0.2 mV resolution


class BenchError(RuntimeError):
    """The comparator gave no clean decision, or a threshold can't be taken."""


# MEASUREMENTS

def read_decision(time, clock, high, vdd, cycles=CYCLES):
    """Level of high from SETTLE after the last rising clock edge to the end of the run, which must sit within
    CLEAN of one rail throughout."""
    time = np.asarray(time, float)
    clock = np.asarray(clock, float)
    high = np.asarray(high, float)
    if not time.shape == clock.shape == high.shape or time.size < 2:
        raise BenchError("read_decision needs equal time, clock and output arrays of two points or more")
    if not np.all(np.isfinite(high)):
        raise BenchError("the output waveform holds values that are not numbers")
    edges = crossings(time, clock, vdd / 2, rising=True)
    if edges.size != cycles:
        raise BenchError(f"clk rose {edges.size} times, {cycles} expected")
    window = time >= edges[-1] + SETTLE
    if window.sum() < 2 or time[-1] - edges[-1] < SETTLE + 1e-9:
        raise BenchError("the run ends too soon after the last clock edge to read a settled decision")
    part = high[window]
    if np.all(part > (1 - CLEAN) * vdd):
        return True
    if np.all(part < CLEAN * vdd):
        return False
    raise BenchError(f"high is not a clean level after the last clock edge "
                     f"({part.min():.3g} to {part.max():.3g} V at vdd {vdd:.3g} V)")


def bisect(decide, low, high, steps):
    """VDDQ at which decide turns from False to True, by a fixed count of halvings. A threshold that the window
    does not bracket comes out at an edge of it, and fails."""
    if steps < 1 or not low < high:
        raise ValueError(f"bisection needs low < high and one step or more, got {low}, {high}, {steps}")
    bottom, top = low, high
    for _ in range(steps):
        middle = (bottom + top) / 2
        if decide(middle):
            top = middle
        else:
            bottom = middle
    found = (bottom + top) / 2
    if min(found - low, high - found) <= (high - low) / 2 ** steps:
        raise BenchError(f"threshold lies at the edge of its window {low:.4g} to {high:.4g} V")
    return found


# TESTBENCH

def deck(corner, vddq):
    body = f"""
{kit_cells()}

* SUPPLIES
vvss vss 0 0
vvdd vdd vss {{vdd}}
vvddc vddc vss {{vdd}}
vvddq vddq vss {vddq:.6g}

* CLOCK
* det_start as a kit buffer drives it from the logic.
vclock clock_in vss pulse(0 {{vdd}} {FIRST_EDGE - 40e-12:.4g} 30p 30p {HIGH_TIME - 30e-12:.4g} {PERIOD:.4g})
xclock clock_out clock_in vdd vss sg13g2_buf_2
cwclk clock_out vss 10f $ about 50 um of Metal2 from the logic
vclk clock_out clk 0

* COMPARATOR AND LOAD
xdut clk high vddc vddq vss railcmp
xload load high vdd vss sg13g2_inv_1 $ about one flop D input
cwhigh high vss 10f $ about 50 um of Metal2 to the logic

.tran 10p {STOP:.4g} 0 50p
.meas tran supply_charge integ i(vvddc) from={FIRST_EDGE + (CYCLES - 2) * PERIOD - 0.5e-9:.4g} to={FIRST_EDGE + (CYCLES - 1) * PERIOD - 0.5e-9:.4g}
.control
set num_threads=1
run
wrdata waves v(clk) v(high)
.endc
"""
    return spice.deck("railcmp decisions", corner, [], body)


def decide(corner, vddq, folder):
    """Decision of one run at VDDQ vddq, with the supply figures of its last full cycle."""
    folder = Path(folder)
    log = spice.run("railcmp", deck(corner, vddq), folder)
    values = spice.measures(log)
    if "supply_charge" not in values:
        raise BenchError(f"no supply_charge in the log of {folder}")
    time, (clock, high) = spice.read_wrdata(folder / "waves", 2)
    decision = read_decision(time, clock, high, corner.vdd)
    charge = -values["supply_charge"]
    supply = {"charge_fc_per_decision": charge * 1e15, "supply_current_ua": charge / PERIOD * 1e6}
    return decision, supply


def rail_high(corner, folder):
    """The comparator's decision at the corner's own vdd, vddq and temperature."""
    decision, _ = decide(corner, corner.vddq, Path(folder) / "railcmp" / "rail_high")
    return decision


def figures(corner):
    folder = corner.folder / "railcmp"
    runs = iter(range(1, SEARCH[2] + 1))
    threshold = bisect(lambda vddq: decide(corner, vddq, folder / f"search{next(runs):02d}")[0], *SEARCH)
    decision, supply = decide(corner, corner.vddq, folder / "rail_high")
    return {"threshold_ratio": threshold / corner.vdd,
            "threshold_vddq_mv": threshold * 1e3,
            "threshold_offset_mv": (threshold - RAIL_RATIO * corner.vdd) * 1e3,
            "decision_at_corner": int(decision)} | supply


def main():
    return spice.report("railcmp bench failed", lambda: figures(spice.Corner()),
                        errors=(spice.SimulationError, BenchError, ValueError, KeyError))


if __name__ == "__main__":
    sys.exit(main())
