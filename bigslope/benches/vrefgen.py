"""vrefgen level, current, settling from power-up and ripple under 18 slicers at 1 GHz."""

import sys

import numpy as np

from bigslope import spice
from bigslope.benches.slicer import kit_cells

RAMP = 10e-9  # vddq rise at power-up
SETTLE_STOP = 3e-6
TOLERANCE = 0.5e-3
PAIRS = 9  # one pad and two slicers a pin, the clock pad and its samplers the ninth
RIPPLE_STOP = 8e-9
RIPPLE_FROM = 3e-9


# MEASUREMENTS

def settling_time(time, signal, final, tolerance, start):
    """Time after start at which signal last leaves final +- tolerance."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise ValueError("settling_time needs equal time and signal arrays of two points or more")
    if abs(signal[-1] - final) > tolerance:
        raise ValueError(f"signal ends at {signal[-1]:.6g}, not within {tolerance:.3g} of {final:.6g}")
    outside = np.nonzero(np.abs(signal - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    return max(0.0, float(time[last + 1]) - start)


def ripple(time, signal, start, stop):
    """Peak-to-peak and mean of signal between start and stop."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise ValueError(f"no samples between {start:.3g} and {stop:.3g} s")
    part = signal[window]
    return float(part.max() - part.min()), float(part.mean())


# TESTBENCHES

def power_up(corner, folder):
    body = f"""
vvss vss 0 0
vvddq vddq vss pwl(0 0 {RAMP:.4g} {{vddq}})
xref vddq vref vss vrefgen
cload vref vss 180f $ gate and switch load of 18 slicers and clkrx, estimate
.tran 1n {SETTLE_STOP:.4g}
.meas tran current_ua avg i(vvddq) from={SETTLE_STOP - 0.2e-6:.4g} to={SETTLE_STOP:.4g}
.meas tran vref_final avg v(vref) from={SETTLE_STOP - 0.2e-6:.4g} to={SETTLE_STOP:.4g}
.control
set num_threads=1
run
wrdata power_up v(vref)
.endc
"""
    log = spice.run("power_up", spice.deck("vrefgen power-up", corner, [], body), folder)
    values = spice.measures(log)
    time, (vref,) = spice.read_wrdata(folder / "power_up", 1)
    final = values["vref_final"]
    return {"vref_v": final, "vref_error_mv": (final - corner.vddq / 2) * 1e3,
            "current_ua": abs(values["current_ua"]) * 1e6,
            "settle_ns": settling_time(time, vref, final, TOLERANCE, RAMP) * 1e9}


def pin(index, phase_offset):
    """One data pin: far-end network and the even and odd slicers."""
    return f"""
vdata{index} drive{index} vss pulse({{vddq/2-0.15}} {{vddq/2+0.15}} {0.25e-9 + phase_offset:.4g} 50p 50p 450p 1n)
rdriver{index} drive{index} line{index} 80
cline{index} line{index} vss 1.05p
rline{index} line{index} pad{index} 18
cpad{index} pad{index} vss 150f
xeven{index} pad{index} vref low clk low low low low low low qeven{index} vdd vss slicer
xodd{index} pad{index} vref low clkb low low low low low low qodd{index} vdd vss slicer
xloade{index} loade{index} qeven{index} vdd vss sg13g2_inv_1
xloado{index} loado{index} qodd{index} vdd vss sg13g2_inv_1
"""


def kickback(corner, folder):
    pins = "".join(pin(index, 0.0 if index % 2 else 0.5e-9) for index in range(PAIRS))
    body = f"""
{kit_cells()}
vvss vss 0 0
vvdd vdd vss {{vdd}}
vvddq vddq vss {{vddq}}
vlow low vss 0
xref vddq vref vss vrefgen

* CLOCKS
vclock clock_in vss pulse(0 {{vdd}} 0.46n 30p 30p 470p 1n)
xclock clk clock_in vdd vss sg13g2_buf_8
xclockb clkb clock_in vdd vss sg13g2_inv_8
cwclk clk vss 45f $ clock route along nine pins, estimate
cwclkb clkb vss 45f $ clock route along nine pins, estimate
{pins}
.tran 10p {RIPPLE_STOP:.4g} 0 50p
.control
set num_threads=1
run
wrdata kickback v(vref)
.endc
"""
    spice.run("kickback", spice.deck("vrefgen under 18 slicers", corner, [], body), folder)
    time, (vref,) = spice.read_wrdata(folder / "kickback", 1)
    swing, mean = ripple(time, vref, RIPPLE_FROM, RIPPLE_STOP)
    still = float(vref[0])
    return {"ripple_mv": swing * 1e3, "kick_shift_mv": (mean - still) * 1e3}


def main():
    def work():
        corner = spice.Corner()
        folder = corner.folder / "vrefgen"
        return power_up(corner, folder / "power_up") | kickback(corner, folder / "kickback")

    return spice.report("vrefgen bench failed", work)


if __name__ == "__main__":
    sys.exit(main())
