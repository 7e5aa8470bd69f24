import os
import sys

import numpy as np

from bigslope import measure, spice
from bigslope.prbs import prbs7

PARENTS = ["circuits/ser8to1.sp"]
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CLOCK = 1e-9
UI = 500e-12
WORD = 4e-9
SEED = 0x7F
FLUSH_WORDS = 2        # zero words ahead of the pattern, to clear the pipeline
WORDS = 12             # PRBS7 words compared
TAIL_WORDS = 3         # 0x55 words after the pattern, so that parking is seen against toggling data
PINS = 8               # serialisers on one clksplit and one rstsync
PARK_LIMIT = 2e-9

# Reset is released between clk edges, so the dividers count from the edge at 6 ns and ld_clk rises
# at 6, 10, 14 ns and so on, plus the clock and divider delays. Word j sits on d from
# FIRST_CHANGE + j words, which centres it on its load edge, ld_clk falling near 13 + 4 j ns.
RESET_AT = 3.7e-9
FIRST_CHANGE = 11.3e-9
ENABLE_CHANGE = 12.7e-9
CLOCK_START = 0.2e-9


class BenchError(RuntimeError):
    """A figure can't be taken from the run."""


# STIMULI

def supplies(corner):
    # the stimuli use kit cells that no block brings; ngspice keeps the first copy of a cell
    return "\n".join([
        f'.include "{os.path.expandvars(KIT_CELLS)}"',
        f"vbench vdd 0 {corner.vdd}",
        f"vser vser 0 {corner.vdd}",
        f"vsplit vsplit 0 {corner.vdd}",
        f"vsync vsync 0 {corner.vdd}",
    ])


def clock_and_reset(corner):
    high = CLOCK / 2 - 30e-12
    return "\n".join([
        f"vsrc src 0 pulse(0 {corner.vdd} {CLOCK_START:.4g} 30p 30p {high:.4g} {CLOCK:.4g})",
        "xclkbuf clkin src vdd 0 sg13g2_buf_4",
        "xsplit clkin clk clkb vsplit 0 clksplit",
        f"vrstsrc rstsrc 0 pwl(0 0 {RESET_AT:.4g} 0 {RESET_AT + 30e-12:.4g} {corner.vdd})",
        "xrstbuf rst_in rstsrc vdd 0 sg13g2_buf_1",
        "xsync clk rst_in rst_n vsync 0 rstsync",
    ])


def transient(stop):
    # The operating point of several hundred PSP devices and their latches takes thousands of
    # iterations, so the run starts from zero with uic and lets reset settle the state.
    return f"tran 20p {stop:.4g} uic"


def pwl(levels, corner, first=FIRST_CHANGE, edge=30e-12):
    """A PWL source text holding levels[j] from first + (j - 1) words on."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = first + (index - 1) * WORD
            points += [(at, levels[index - 1]), (at + edge, levels[index])]
    return "pwl(" + " ".join(f"{t:.6g} {v * corner.vdd:.4g}" for t, v in points) + ")"


def pattern():
    """Bits of every word, d0 first: zeros, PRBS7 words and 0x55 words."""
    bits = prbs7(SEED, 8 * WORDS)
    words = [[0] * 8 for _ in range(FLUSH_WORDS)]
    words += [bits[8 * index:8 * index + 8] for index in range(WORDS)]
    words += [[1, 0] * 4 for _ in range(TAIL_WORDS)]
    return words, bits


def logic(corner, words):
    """d0 to d7 through kit buffers, word j from FIRST_CHANGE + j words, and mux_en from a kit flop
    on ld_clk, as the logic would launch it. mux_en falls with the second of the 0x55 words."""
    lines = []
    for pin in range(8):
        levels = [0, 0] + [word[pin] for word in words]
        lines += [f"vd{pin} dsrc{pin} 0 {pwl(levels, corner, FIRST_CHANGE - WORD)}",
                  f"xbd{pin} d{pin} dsrc{pin} vdd 0 sg13g2_buf_1",
                  f"cwd{pin} d{pin} 0 5f $ about 25 um of Metal2 from the logic"]
    enable = [1] * (len(words) + 1)
    enable[-(TAIL_WORDS - 1):] = [0] * (TAIL_WORDS - 1)
    lines += [f"ven ensrc 0 {pwl(enable, corner, ENABLE_CHANGE - WORD)}",
              "xfen mux_en ld_clk ensrc rst_in vdd 0 sg13g2_dfrbpq_1",
              "cwen mux_en 0 5f $ about 25 um of Metal2 from the logic",
              "* the logic's clock tree input and its route",
              "cwld ld_clk 0 10f $ about 50 um of Metal2 and a clock buffer input"]
    return "\n".join(lines)


# PIN CAPACITANCE

def pin_capacitance(corner, folder):
    """Charge over swing at clk, clkb, rst_n and d0 of one ser8to1, in fF."""
    stop = 14e-9
    d_rise = 11.3e-9
    lines = [supplies(corner), clock_and_reset(corner),
             f"vdsrc dsrc 0 pwl(0 0 {d_rise:.4g} 0 {d_rise + 30e-12:.4g} {corner.vdd})",
             "xdbuf dbuf dsrc vdd 0 sg13g2_buf_1",
             "vdpin dbuf dpin dc 0",
             "vclkpin clk clkpin dc 0",
             "vclkbpin clkb clkbpin dc 0",
             "vrstpin rst_n rstpin dc 0",
             f"vmux_en mux_en 0 dc {corner.vdd}",
             "xdut dpin 0 0 0 0 0 0 0 clkpin clkbpin mux_en rstpin ld_clk dout vser 0 ser8to1",
             "cload dout 0 15f",
             "xnext next dout vdd 0 sg13g2_inv_2",
             ".control", "set num_threads=1", transient(stop),
             "wrdata pins.txt v(clkpin) v(clkbpin) v(rstpin) v(dpin) i(vclkpin) i(vclkbpin) i(vrstpin) i(vdpin) v(ld_clk)",
             ".endc"]
    spice.run("pins", spice.deck("ser8to1 pin capacitance", corner, PARENTS, "\n".join(lines)), folder)
    time, (clk, clkb, rst, data, i_clk, i_clkb, i_rst, i_data, ld_clk) = spice.read_wrdata(folder / "pins.txt", 9)

    def charge(voltage, current, start, count):
        half = corner.vdd / 2
        edges = [t for t in measure.crossings(time, voltage, half) if t > start][:count]
        if len(edges) < count:
            raise BenchError(f"pin capacitance: {len(edges)} rising edges after {start:.3g} s, {count} needed")
        charges = []
        for edge in edges:
            inside = (time >= edge - 200e-12) & (time <= edge + 300e-12)
            charges.append(np.trapezoid(current[inside], time[inside]))
        return abs(float(np.mean(charges))) / corner.vdd * 1e15

    loads = measure.crossings(time, ld_clk, corner.vdd / 2, rising=False)
    return {
        "load_edge_s": float(loads[-1]),
        "clk_input_ff": charge(clk, i_clk, 8e-9, 4),
        "clkb_input_ff": charge(clkb, i_clkb, 8e-9, 4),
        "rst_input_ff": charge(rst, i_rst, 4e-9, 1),
        "d_input_ff": charge(data, i_data, 10e-9, 1),
    }


# SERIALISER RUN

def edge_after(edges, at):
    later = edges[edges > at]
    if later.size == 0:
        raise BenchError(f"no edge after {at:.4g} s")
    return float(later[0])


def ui_widths(time, v, level, t_first, bits, ui=UI):
    """Mean width of even and odd UIs of an NRZ waveform whose bit n starts near t_first + n ui.

    A UI counts where the bit differs from both neighbours, so that it has a crossing at each
    end; each crossing is the one nearest its slot boundary, within a quarter UI. Also returns
    the spread of every crossing about the slot grid, in the same unit as time.
    """
    bits = list(bits)
    if len(bits) < 3:
        raise measure.MeasurementError("ui_widths needs three bits at least")
    found = []
    for rising in (True, False):
        try:
            found.extend(measure.crossings(time, v, level, rising))
        except measure.MeasurementError:
            pass
    found = np.sort(np.array(found))
    if found.size == 0:
        raise measure.MeasurementError("waveform never crosses the level")

    def nearest(boundary):
        at = t_first + boundary * ui
        index = int(np.argmin(np.abs(found - at)))
        if abs(found[index] - at) > ui / 4:
            raise measure.MeasurementError(f"no crossing within a quarter UI of bit boundary {boundary}")
        return found[index]

    widths = {0: [], 1: []}
    deviations = []
    for index in range(len(bits)):
        if index > 0 and bits[index] != bits[index - 1]:
            deviations.append(nearest(index) - (t_first + index * ui))
        if 0 < index < len(bits) - 1 and bits[index - 1] != bits[index] != bits[index + 1]:
            widths[index % 2].append(nearest(index + 1) - nearest(index))
    if not widths[0] or not widths[1]:
        raise measure.MeasurementError("the pattern has no isolated even or odd bit")
    return {"even": float(np.mean(widths[0])), "odd": float(np.mean(widths[1])),
            "spread": float(max(deviations) - min(deviations)), "count": len(widths[0]) + len(widths[1])}


def serialise(corner, folder, pins):
    """PRBS7 words through ser8to1 with its clksplit and rstsync, parking at the end."""
    words, bits = pattern()
    first_word = FLUSH_WORDS
    stop = 6e-9 + (len(words) + 1) * WORD
    others = PINS - 1
    lines = [supplies(corner), clock_and_reset(corner), logic(corner, words),
             "vclkpin clk clkpin dc 0",
             "vclkbpin clkb clkbpin dc 0",
             "* the other seven serialisers, as their measured pin capacitance",
             f"cothers_clk clk 0 {others * pins['clk_input_ff']:.4g}f",
             f"cothers_clkb clkb 0 {others * pins['clkb_input_ff']:.4g}f",
             f"cothers_rst rst_n 0 {others * pins['rst_input_ff']:.4g}f",
             "xdut d0 d1 d2 d3 d4 d5 d6 d7 clkpin clkbpin mux_en rst_n ld_clk dout vser 0 ser8to1",
             "* txout pre-driver stand-in",
             "cload dout 0 15f",
             "xnext next dout vdd 0 sg13g2_inv_2",
             ".control", "set num_threads=1", transient(stop),
             "wrdata serial.txt v(dout) v(ld_clk) v(mux_en) i(vser) i(vsplit) v(clkin)",
             ".endc"]
    spice.run("serial", spice.deck("ser8to1 PRBS7", corner, PARENTS, "\n".join(lines)), folder)
    time, (dout, ld_clk, mux_en, i_ser, i_split, clock_in) = spice.read_wrdata(folder / "serial.txt", 6)
    half = corner.vdd / 2

    # load edges
    loads = measure.crossings(time, ld_clk, half, rising=False)

    load = edge_after(loads, FIRST_CHANGE + first_word * WORD)

    # latency, from the first 1 after the zero words
    first_one = bits.index(1)
    rises = measure.crossings(time, dout, half, rising=True)
    t_one = edge_after(rises, load)
    t_first = t_one - first_one * UI
    latency = t_first - load

    received = [int(np.interp(t_first + (index + 0.5) * UI, time, dout) > half) for index in range(len(bits))]
    errors = sum(sent != got for sent, got in zip(bits, received))
    widths = ui_widths(time, dout, half, t_first, bits)

    # energy over whole words in the middle of the pattern
    start = load + 2 * WORD
    end = start + (WORDS - 4) * WORD
    count = 8 * (WORDS - 4)
    energy = measure.energy(time, i_ser, corner.vdd, start, end, count)
    clock_energy = measure.energy(time, i_split, corner.vdd, start, end, PINS * count)

    # edges into the stand-in load
    window = (time > t_first) & (time < t_first + len(bits) * UI)
    edges = measure.edge_times(time[window], dout[window], 0.2 * corner.vdd, 0.8 * corner.vdd)

    # parking
    enable_falls = measure.crossings(time, mux_en, half, rising=False)
    park_from = edge_after(enable_falls, load) + PARK_LIMIT
    after = time >= park_from
    parked = int(np.max(dout[after]) < 0.1 * corner.vdd) if np.any(after) else 0

    # duty error of the incoming clock, which reaches the UIs through clksplit
    rises = measure.crossings(time, clock_in, half, rising=True)
    falls = measure.crossings(time, clock_in, half, rising=False)
    rises = rises[(rises > start) & (rises < end)]
    high = float(np.mean([falls[falls > at][0] - at for at in rises]))

    return {
        "bit_errors": errors,
        "bits_compared": len(bits),
        "latency_ps": latency * 1e12,
        "ui_even_ps": widths["even"] * 1e12,
        "ui_odd_ps": widths["odd"] * 1e12,
        "crossing_spread_ps": widths["spread"] * 1e12,
        "energy_pj_per_bit": energy,
        "clock_energy_pj_per_bit": clock_energy,
        "dout_rise_ps": float(np.median(edges["rise"])) * 1e12,
        "dout_fall_ps": float(np.median(edges["fall"])) * 1e12,
        "mux_en_parked": parked,
        "clock_in_high_ps": high * 1e12,
    }


# LOAD WINDOW

SETUP_STEPS = [500e-12, 400e-12, 330e-12, 280e-12, 240e-12, 200e-12, 160e-12, 100e-12]
HOLD_STEPS = [-450e-12, -380e-12, -320e-12, -270e-12, -220e-12, -170e-12, -100e-12, 0.0]


def load_window(corner, folder, load_edge, latency):
    """How close to ld_clk falling d may change, found with each d pin stepping at its own offset.

    Pin p's source rises SETUP_STEPS[p] before the load edge two words after load_edge and falls
    HOLD_STEPS[p] after the load edge two words later still (a negative step is before it). A rise that is loaded in time
    shows as a 1 in its slot of the first word; a fall that keeps clear of the edge leaves
    a 1 in its slot of the third word. Returns the setup and hold needed at the d pins
    (ps, against ld_clk falling, between the last offset passed and the first failed) and
    how long after ld_clk rising d may still change.
    """
    first = load_edge + 2 * WORD
    third = first + 2 * WORD
    stop = third + latency + 2 * WORD
    lines = [supplies(corner), clock_and_reset(corner),
             f"vmux_en mux_en 0 dc {corner.vdd}",
             "cwld ld_clk 0 10f $ about 50 um of Metal2 and a clock buffer input"]
    for pin in range(8):
        up = first - SETUP_STEPS[pin]
        down = third + HOLD_STEPS[pin]
        lines += [f"vd{pin} dsrc{pin} 0 pwl(0 0 {up:.6g} 0 {up + 30e-12:.6g} {corner.vdd} "
                  f"{down:.6g} {corner.vdd} {down + 30e-12:.6g} 0)",
                  f"xbd{pin} d{pin} dsrc{pin} vdd 0 sg13g2_buf_1",
                  f"cwd{pin} d{pin} 0 5f $ about 25 um of Metal2 from the logic"]
    lines += ["xdut d0 d1 d2 d3 d4 d5 d6 d7 clk clkb mux_en rst_n ld_clk dout vser 0 ser8to1",
              "cload dout 0 15f",
              "xnext next dout vdd 0 sg13g2_inv_2",
              ".control", "set num_threads=1", transient(stop),
              "wrdata window.txt v(dout) v(ld_clk) v(d0)",
              ".endc"]
    spice.run("window", spice.deck("ser8to1 load window", corner, PARENTS, "\n".join(lines)), folder)
    time, (dout, ld_clk, d0) = spice.read_wrdata(folder / "window.txt", 3)
    half = corner.vdd / 2

    # the offsets are set at the sources, so add the buffer's delay to refer them to the pins
    source = first - SETUP_STEPS[0] + 15e-12
    buffer = edge_after(measure.crossings(time, d0, half, rising=True), source - UI) - source
    falls = measure.crossings(time, ld_clk, half, rising=False)
    rises = measure.crossings(time, ld_clk, half, rising=True)

    def nearest(edges, at):
        index = int(np.argmin(np.abs(edges - at)))
        if abs(edges[index] - at) > WORD / 4:
            raise BenchError(f"load window: no ld_clk edge near {at:.4g} s")
        return float(edges[index])

    def slots(load):
        return [int(np.interp(load + latency + (pin + 0.5) * UI, time, dout) > half) for pin in range(8)]

    first_load = nearest(falls, first)
    setup_ok = slots(first_load)
    hold_ok = slots(nearest(falls, third))

    def boundary(steps, passed, name):
        # steps run from generous to tight, so the passes must come first
        count = sum(passed)
        if count == 0 or not all(passed[:count]):
            raise BenchError(f"load window: {name} passes {passed} are not a clean pass-then-fail run")
        return steps[-1] if count == len(steps) else (steps[count - 1] + steps[count]) / 2

    setup = boundary(SETUP_STEPS, setup_ok, "setup") - buffer
    hold = boundary(HOLD_STEPS[::-1], hold_ok[::-1], "hold") + buffer
    launch = float(rises[rises < first_load][-1])
    return {
        "d_setup_ps": setup * 1e12,
        "d_hold_ps": hold * 1e12,
        "d_change_by_ps": (first_load - setup - launch) * 1e12,
    }


def main():
    try:
        corner = spice.Corner()
        folder = corner.folder
        pins = pin_capacitance(corner, folder)
        figures = serialise(corner, folder, pins)
        figures.update(load_window(corner, folder, pins.pop("load_edge_s"), figures["latency_ps"] * 1e-12))
    except (spice.SimulationError, measure.MeasurementError, BenchError) as error:
        print(f"ser8to1: {error}", file=sys.stderr)
        return 1
    figures.update(pins)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
