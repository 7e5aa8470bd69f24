"""Delays of the data clock split under eight serialisers against the clock pin's split under its mux and clkdummy."""

import os
import sys

import numpy as np

from bigslope import measure, spice
from bigslope.prbs import prbs7

PARENTS = ["circuits/ser8to1.sp"]
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CLOCK = 1e-9
QUARTER = 250e-12  # Q phase after I
WORD = 4e-9
PINS = 8
SEED = 0x7F

# Reset is released between clk edges, so the dividers count from the edge at 6 ns and each word is
# centred on its load edge, ld_clk falling near 13 + 4 j ns. The 1 GHz stages carry data from about 15 ns.
CLOCK_START = 0.2e-9
RESET_AT = 3.7e-9
FIRST_CHANGE = 11.3e-9
WORDS = 4
WINDOW = (16e-9, 24e-9)
LIMIT = 400e-12  # an output edge later than this after its input edge is not its own


# MEASUREMENTS

def edge_delay(time, source, output, level, source_rising, output_rising, window, limit):
    """Mean delay from each source crossing inside window to the first output crossing of the given
    sense after it. Every source edge must find its output edge within limit."""
    low, high = window
    if not (np.isfinite(low) and np.isfinite(high) and high > low):
        raise measure.MeasurementError(f"window {window} is empty")
    if not limit > 0:
        raise measure.MeasurementError(f"limit must be positive, got {limit!r}")
    starts = measure.crossings(time, source, level, source_rising)
    starts = starts[(starts >= low) & (starts <= high)]
    if starts.size < 2:
        raise measure.MeasurementError(f"{starts.size} source edges inside the window, two needed")
    ends = measure.crossings(time, output, level, output_rising)
    delays = []
    for start in starts:
        later = ends[ends > start]
        if later.size == 0 or later[0] - start > limit:
            raise measure.MeasurementError(f"no output edge within {limit * 1e12:.0f} ps of the source edge at "
                                           f"{start * 1e9:.4g} ns")
        delays.append(later[0] - start)
    return float(np.mean(delays))


def split_delays(time, source, clk, clkb, level, window, limit=LIMIT):
    """clk and clkb delays of one split, for the source's rising and falling edges."""
    return {
        "clk_rise": edge_delay(time, source, clk, level, True, True, window, limit),
        "clk_fall": edge_delay(time, source, clk, level, False, False, window, limit),
        "clkb_rise": edge_delay(time, source, clkb, level, True, False, window, limit),
        "clkb_fall": edge_delay(time, source, clkb, level, False, True, window, limit),
    }


def differences(data, pin):
    """Clock pin split less data split, for each edge, and the largest in magnitude."""
    if set(data) != set(pin):
        raise measure.MeasurementError(f"splits measured on different edges: {sorted(data)} and {sorted(pin)}")
    found = {name: pin[name] - data[name] for name in data}
    return found, measure.worst(list(found.values()), key=abs)


# TESTBENCH

def pwl(times, levels, high, edge=30e-12):
    points = [(0.0, levels[0])]
    for when, level in zip(times, levels[1:]):
        if level != points[-1][1]:
            points += [(when, points[-1][1]), (when + edge, level)]
    return "pwl(" + " ".join(f"{when:.6g} {level * high:.4g}" for when, level in points) + ")"


def deck_body(corner, stop):
    bits = prbs7(SEED, 8 * (WORDS + 2))
    changes = [FIRST_CHANGE + index * WORD for index in range(WORDS + 1)]
    lines = [
        f'.include "{os.path.expandvars(KIT_CELLS)}"',
        "* SUPPLIES",
        f"vbench vdd 0 {corner.vdd}",
        f"vsplit vsplit 0 {corner.vdd}",
        f"vsplitq vsplitq 0 {corner.vdd}",
        f"vser vser 0 {corner.vdd}",
        f"vpin vpin 0 {corner.vdd}",
        "",
        "* CLOCK PHASES",
        f"vsrci srci 0 pulse(0 {corner.vdd} {CLOCK_START:.4g} 30p 30p {CLOCK / 2 - 30e-12:.4g} {CLOCK:.4g})",
        f"vsrcq srcq 0 pulse(0 {corner.vdd} {CLOCK_START + QUARTER:.4g} 30p 30p {CLOCK / 2 - 30e-12:.4g} {CLOCK:.4g})",
        "xbufi clkin srci vdd 0 sg13g2_buf_4",
        "xbufq clkinq srcq vdd 0 sg13g2_buf_4",
        "",
        "* DATA SPLIT",
        "xsplit clkin clk clkb vsplit 0 clksplit",
        f"vrstsrc rstsrc 0 pwl(0 0 {RESET_AT:.4g} 0 {RESET_AT + 30e-12:.4g} {corner.vdd})",
        "xrstbuf rst_in rstsrc vdd 0 sg13g2_buf_1",
        "xsync clk rst_in rst_n vser 0 rstsync",
        f"vmux_en mux_en 0 dc {corner.vdd}",
    ]
    # each serialiser takes the eight data nets rotated, so that no two send the same stream
    for pin in range(8):
        levels = [0] + [bits[8 * word + pin] for word in range(WORDS + 1)]
        lines += [f"vd{pin} dsrc{pin} 0 {pwl(changes, levels, corner.vdd)}",
                  f"xbd{pin} d{pin} dsrc{pin} vdd 0 sg13g2_buf_2",
                  f"cwd{pin} d{pin} 0 10f $ about 50 um of Metal2 from the logic"]
    for index in range(PINS):
        data = " ".join(f"d{(pin + index) % 8}" for pin in range(8))
        lines += [f"xser{index} {data} clk clkb mux_en rst_n ld{index} dout{index} vser 0 ser8to1",
                  f"cload{index} dout{index} 0 15f $ pre-driver input and route",
                  f"xnext{index} next{index} dout{index} vdd 0 sg13g2_inv_2",
                  f"cwld{index} ld{index} 0 10f $ about 50 um of Metal2 and a clock buffer input"]
    lines += [
        "",
        "* CLOCK PIN SPLIT",
        "xsplitq clkinq clkq clkqb vsplitq 0 clksplit",
        "xtiehi pinhi vpin 0 sg13g2_tiehi",
        "xtielo pinlo vpin 0 sg13g2_tielo",
        "xcmux pinhi pinlo clkq clkqb pinhi cdout vpin 0 ser_mux",
        "ccload cdout 0 15f $ pre-driver input and route",
        "xcnext cnext cdout vdd 0 sg13g2_inv_2",
        "xdummy clkq clkqb vpin 0 clkdummy",
        "",
        ".control",
        "set num_threads=1",
        # The operating point of the serialisers' latches takes thousands of iterations, so the run starts
        # from zero with uic and lets reset settle the state.
        f"tran 5p {stop:.4g} 0 10p uic",
        "wrdata waves.txt v(clkin) v(clk) v(clkb) v(clkinq) v(clkq) v(clkqb)",
        ".endc",
    ]
    return "\n".join(lines)


def run(corner, folder):
    stop = WINDOW[1] + 0.5e-9
    text = spice.deck("clock splits under their loads", corner, PARENTS, deck_body(corner, stop))
    spice.run("splits", text, folder)
    time, (clkin, clk, clkb, clkinq, clkq, clkqb) = spice.read_wrdata(folder / "waves.txt", 6)
    level = corner.vdd / 2
    data = split_delays(time, clkin, clk, clkb, level, WINDOW)
    pin = split_delays(time, clkinq, clkq, clkqb, level, WINDOW)
    found, worst = differences(data, pin)
    figures = {}
    for name in data:
        figures[f"data_{name}_ps"] = data[name] * 1e12
        figures[f"pin_{name}_ps"] = pin[name] * 1e12
        figures[f"difference_{name}_ps"] = found[name] * 1e12
    figures["split_difference_ps"] = worst * 1e12
    return figures


def main():
    def work():
        corner = spice.Corner()
        return run(corner, corner.folder / "clocksplit")

    return spice.report("clocksplit bench failed", work,
                        errors=(spice.SimulationError, measure.MeasurementError, ValueError, KeyError))


if __name__ == "__main__":
    sys.exit(main())
