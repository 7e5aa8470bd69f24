import os
import re
import sys
from pathlib import Path

import numpy as np

from bigslope import spice

PDK_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_CELLS = ("sg13g2_buf_8", "sg13g2_dfrbp_1")

PERIOD_S = 1e-9
CYCLES = 12
SETTLE_CYCLES = 4
STEP_S = 1e-12

# Code that round(90 / n) gives for the detector's count at each corner
EXPECTED_CODE = {"slow": 13, "typical": 9, "fast": 6}
EXPECTED_CODE_BY_PROCESS = {"ss": 13, "tt": 9, "ff": 6}

# Line stand-in: near pad, line resistance, far-end load of the median victim
NEAR_PAD_F = 150e-15
FAR_END_F = 1.05e-12
LINE_OHM_25C = 18.0
LINE_TC1 = 3.9e-3

# Driver unit of the bench's low-swing stage, as a txout unit (about 750 ohm at typical)
UNIT_PULL_UP_UM = 2.4
UNIT_PULL_DOWN_UM = 1.4

# Slicer clock pins and wire on each branch, before the slicers exist
SLICERS_PER_BRANCH = 8
SLICER_PIN_F = 5e-15
BRANCH_WIRE_F = 10e-15


def expected_code(corner):
    if corner.name in EXPECTED_CODE:
        return EXPECTED_CODE[corner.name]
    return EXPECTED_CODE_BY_PROCESS.get(corner.process, 9)


def line_ohm(corner):
    return LINE_OHM_25C * (1 + LINE_TC1 * (corner.temp - 25))


def stdcell_include(corner, cells=KIT_CELLS):
    """The kit's cell library, unless the netlist already brings every cell used here."""
    text = corner.netlist.read_text()
    if all(re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.I | re.M) for cell in cells):
        return ""
    return f'.include "{os.path.expandvars(PDK_CELLS)}"'


def junctions(width_um):
    return (f"ad={width_um * 0.34:.4g}p as={width_um * 0.34:.4g}p "
            f"pd={2 * (width_um + 0.34):.4g}u ps={2 * (width_um + 0.34):.4g}u")


def clock_source(corner, net="clkin", delay_s=0.2e-9, inverted=False):
    """A 1 GHz clock through a kit buffer."""
    high = PERIOD_S / 2 - 30e-12
    low, top = (corner.vdd, 0) if inverted else (0, corner.vdd)
    return "\n".join([
        f"vstim_{net} stim_{net} 0 pulse({low} {top} {delay_s:.4g} 30p 30p {high:.4g} {PERIOD_S:.4g})",
        f"xbuf_{net} {net} stim_{net} vdds 0 sg13g2_buf_8",
    ])


def line_driver(corner, code, pad):
    """The bench's low-swing stage: NMOS pull-up and pull-down on vddq at the corner's code."""
    # Each gate gets its own buffered source, so the pull-up and pull-down switch together.
    pull_up = UNIT_PULL_UP_UM * code
    pull_down = UNIT_PULL_DOWN_UM * code
    return "\n".join([
        clock_source(corner, "gup"),
        clock_source(corner, "gdn", inverted=True),
        f"xmdrvup vddq gup {pad} 0 sg13_lv_nmos w={pull_up:.4g}u l=0.13u ng=1 {junctions(pull_up)}",
        f"xmdrvdn {pad} gdn 0 0 sg13_lv_nmos w={pull_down:.4g}u l=0.13u ng=1 {junctions(pull_down)}",
    ])


def line(corner, near, far, scale=1):
    # The line is the channel model's part, not the IP's, so plain R and C stand in for it.
    return "\n".join([
        f"cnear_{near} {near} 0 {NEAR_PAD_F / scale:.4g}",
        f"rline_{near} {near} {far} {line_ohm(corner) * scale:.4g}",
        f"cfar_{near} {far} 0 {FAR_END_F / scale:.4g}",
    ])


def vref_source(corner):
    # Stand-in for vrefgen: vddq / 2 through 10 kohm with a reservoir capacitor.
    return "\n".join([
        f"vrefsrc vref_ideal 0 {corner.vddq / 2:.4g}",
        "rvref vref_ideal vref 10k",
        "cvref vref 0 2p",
    ])


def branch_load(net, tag):
    """Eight slicer clock pins, the branch wire and one kit flop's clock pin."""
    return "\n".join([
        f"cslicers_{tag} {net} 0 {SLICERS_PER_BRANCH * SLICER_PIN_F:.4g}",
        f"cwire_{tag} {net} 0 {BRANCH_WIRE_F:.4g}",
        f"xflop_{tag} q_{tag} qn_{tag} {net} qn_{tag} vdds vdds 0 sg13g2_dfrbp_1",
    ])


def load_femtofarads():
    return SLICERS_PER_BRANCH * SLICER_PIN_F * 1e15 + BRANCH_WIRE_F * 1e15


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.size < 2 or time.shape != value.shape:
        raise spice.SimulationError("waveform too short or garbled")
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    start, end = value[index], value[index + 1]
    return time[index] + (time[index + 1] - time[index]) * start / (start - end)


def delays(reference, edges, limit):
    """For each reference crossing, the time to the first later edge within limit."""
    found = []
    for when in reference:
        later = edges[edges > when]
        if later.size and later[0] - when < limit:
            found.append(later[0] - when)
    if not found:
        raise spice.SimulationError("no output edge follows the input edge")
    return np.array(found)


def duty(rise, fall):
    """Mean high time less mean low time of a clock, from its crossings."""
    high = delays(rise, fall, PERIOD_S)
    low = delays(fall, rise, PERIOD_S)
    return float(np.mean(high) - np.mean(low))


def skew(clk_rise, clk_fall, clkb_rise, clkb_fall):
    """clkb crossing less clk crossing on each edge; the larger in size, with its sign."""
    terms = []
    for clk_edges, clkb_edges in ((clk_rise, clkb_fall), (clk_fall, clkb_rise)):
        pairs = [clkb_edges[np.argmin(np.abs(clkb_edges - when))] - when for when in clk_edges] if clkb_edges.size else []
        if not pairs:
            raise spice.SimulationError("clkb has no edge near clk")
        terms.append(float(np.mean(pairs)))
    return max(terms, key=abs)


def clock_figures(time, pad, vref, clk, clkb, vdd, start):
    """Delays from the pad crossing vref to clk, clk's duty error and clk-to-clkb skew, in seconds."""
    keep = time >= start
    time, pad, vref, clk, clkb = time[keep], pad[keep], vref[keep], clk[keep], clkb[keep]
    level = float(np.mean(vref))
    pad_rise, pad_fall = crossings(time, pad, level, True), crossings(time, pad, level, False)
    clk_rise, clk_fall = crossings(time, clk, vdd / 2, True), crossings(time, clk, vdd / 2, False)
    clkb_rise, clkb_fall = crossings(time, clkb, vdd / 2, True), crossings(time, clkb, vdd / 2, False)
    for name, edges in (("pad", pad_rise), ("clk", clk_rise), ("clkb", clkb_rise)):
        if edges.size < 2:
            raise spice.SimulationError(f"{name} does not toggle")
    return {
        "delay": float(np.mean(delays(pad_rise, clk_rise, PERIOD_S))),
        "pad_duty_error": duty(pad_rise, pad_fall),
        "delay_fall": float(np.mean(delays(pad_fall, clk_fall, PERIOD_S))),
        "duty_error": duty(clk_rise, clk_fall),
        "skew": skew(clk_rise, clk_fall, clkb_rise, clkb_fall),
    }


def edge_time(time, value, low, high, start):
    """Mean 20-80 percent rise time of a waveform between low and high."""
    keep = time >= start
    time, value = time[keep], value[keep]
    span = high - low
    rise20 = crossings(time, value, low + 0.2 * span, True)
    rise80 = crossings(time, value, low + 0.8 * span, True)
    return float(np.mean(delays(rise20, rise80, PERIOD_S / 2)))


def receiver_body(corner, code, enable=True, cycles=CYCLES):
    stop = cycles * PERIOD_S
    start = SETTLE_CYCLES * PERIOD_S
    en_level = corner.vdd if enable else 0.0
    return "\n".join([
        f"vdds vdds 0 {corner.vdd}",
        f"vddrx vddrx 0 {corner.vdd}",
        f"vddq vddq 0 {corner.vddq}",
        vref_source(corner),
        f"venin enin 0 {en_level}",
        "xbufen en enin vdds 0 sg13g2_buf_8",
        line_driver(corner, code, "near"),
        line(corner, "near", "far"),
        "vpadsense far pad 0",
        "xdut pad vref en clk clkb vddrx 0 clkrx",
        branch_load("clk", "clk"),
        branch_load("clkb", "clkb"),
        f".tran {STEP_S:.4g} {stop:.4g} 0 {2 * STEP_S:.4g}",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran charge_vdd integ i(vddrx) from={start:.4g} to={stop:.4g}",
        "wrdata clkrx.txt v(pad) v(vref) v(clk) v(clkb) i(vpadsense)",
        ".endc",
    ])


def pad_capacitance(time, pad, current, vddq, start):
    """Charge into the pad over its rising half cycles, over vddq."""
    rise = crossings(time, pad, vddq / 2, True)
    rise = rise[rise >= start]
    charges = []
    for when in rise[:-1]:
        window = (time >= when - PERIOD_S / 4) & (time <= when + PERIOD_S / 4)
        charges.append(np.trapezoid(current[window], time[window]))
    if not charges:
        raise spice.SimulationError("pad does not toggle")
    return abs(float(np.mean(charges))) / vddq


def characterise(corner, folder):
    """clkrx driven from the bench's low-swing stage at the corner's code; figures in ps, pJ and fF."""
    folder = Path(folder)
    code = expected_code(corner)
    text = spice.deck("clkrx bench", corner, ["circuits/clkrx.sp"],
                      stdcell_include(corner) + "\n" + receiver_body(corner, code))
    log = spice.run("clkrx", text, folder)
    found = spice.measures(log)
    if "charge_vdd" not in found:
        raise spice.SimulationError("clkrx supply charge not measured")
    time, (pad, vref, clk, clkb, current) = spice.read_wrdata(folder / "clkrx.txt", 5)
    start = SETTLE_CYCLES * PERIOD_S
    figures = clock_figures(time, pad, vref, clk, clkb, corner.vdd, start)
    cycles = CYCLES - SETTLE_CYCLES
    parked = disabled(corner, folder, code)
    return {
        "code": code,
        "delay_ps": figures["delay"] * 1e12,
        "delay_fall_ps": figures["delay_fall"] * 1e12,
        "duty_error_ps": figures["duty_error"] * 1e12,
        "skew_ps": figures["skew"] * 1e12,
        "pad_duty_error_ps": figures["pad_duty_error"] * 1e12,
        "energy_pj_per_cycle": -found["charge_vdd"] * corner.vdd / cycles * 1e12,
        "pad_cap_ff": pad_capacitance(time, pad, current, corner.vddq, start) * 1e15,
        "pad_edge_ps": edge_time(time, pad, 0.0, corner.vddq, start) * 1e12,
        "load_ff": load_femtofarads(),
        **parked,
    }


def disabled(corner, folder, code):
    """Supply current and clock levels with en low while the pad keeps toggling."""
    cycles = SETTLE_CYCLES + 2
    body = receiver_body(corner, code, enable=False, cycles=cycles).replace("wrdata clkrx.txt", "wrdata parked.txt")
    text = spice.deck("clkrx disabled", corner, ["circuits/clkrx.sp"], stdcell_include(corner) + "\n" + body)
    found = spice.measures(spice.run("parked", text, folder))
    if "charge_vdd" not in found:
        raise spice.SimulationError("disabled clkrx supply charge not measured")
    time, (_, _, clk, clkb, _) = spice.read_wrdata(Path(folder) / "parked.txt", 5)
    settled = time >= SETTLE_CYCLES * PERIOD_S
    return {
        "disabled_current_ua": -found["charge_vdd"] / (2 * PERIOD_S) * 1e6,
        "disabled_clk_max_v": float(np.max(clk[settled])),
        "disabled_clkb_max_v": float(np.max(clkb[settled])),
    }


def main():
    def work():
        corner = spice.Corner()
        return characterise(corner, corner.folder / "clkrx")

    return spice.report("clkrx bench", work, (spice.SimulationError,))


if __name__ == "__main__":
    sys.exit(main())
