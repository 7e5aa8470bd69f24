import argparse
import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bigslope import corners, measure, pvtmap, skew, spice
from bigslope.benches import clockpath, sampler_match
from bigslope.benches.clkrx import MID_SETTING, TOP_SETTING, line_levels
from bigslope.benches.drive import tie_nets
from bigslope.clockprobe import (
    CAPTURE_CLKB_PIN, CAPTURE_CLK_PIN, FAST_STEP, PINS, SLICERS, SLICER_CLK_PIN, SLICER_PAD_PIN, SLICER_VREF_PIN,
)

UI = 500e-12
PERIOD = 1e-9
PARENTS = ["channel/channel.sp", "channel/supply.sp", "circuits/clkrx.sp"]
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELLS_USED = ("sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_tiehi", "sg13g2_tielo", "sg13g2_inv_1", "sg13g2_nor2_1",
              "sg13g2_nand2_1", "sg13g2_nand2b_1", "sg13g2_dfrbpq_1", "sg13g2_dlhq_1", "sg13g2_dfrbp_1")
WORKERS = 3

# MOVES
# Each training point lists the points that its RX die moves to. The RX rail carries VDDQ with it, the TX 1.2 V
# rail stays at the training value, and one temperature holds for both dies.
MOVES = {
    "typical": [((1.2, 25), [(1.14, 25), (1.26, 25)]), ((1.2, -40), [(1.2, 105)])],
    "slow": [((1.14, 105), [(1.26, 105)]), ((1.14, -40), [(1.14, 105)])],
    "fast": [((1.26, -40), [(1.14, -40), (1.26, 105)])],
}
EXTREME_MOVES = {
    "typical": [((1.14, 105), [(1.26, -40)]), ((1.26, -40), [(1.14, 105)])],
    "slow": [((1.14, 105), [(1.26, -40)])],
    "fast": [((1.26, -40), [(1.14, 105)])],
}
VDDQ_PER_VDD = 0.4 / 1.2

# TRACKING
# The loop counts late votes of both samplers: at least LATE_DOWN late steps rx_skew down, at most LATE_UP up.
LATE_DOWN = 0.75
LATE_UP = 0.25
TRACK_TRIES = 3
STEP_SPAN = 8                  # settings between the held run's two windows, which give the step there

# First guesses, refined by the runs: the step of one setting (model/params.svh, clk_step_ps) and the delay from
# the clock pad to clk at setting 48, with room.
STEP_GUESS = {"tt": 17.0e-12, "ss": 27.1e-12, "ff": 10.6e-12}
DELAY_GUESS = {"tt": 3.0e-9, "ss": 4.5e-9, "ff": 2.5e-9}

# Run timing
PAD_START = 2.2e-9             # first clock pad edge at the far end, with room
LINE_MARGIN = 100e-12          # kit buffer and ramp from a PWL corner to the line
READ_EDGES = 2                 # settled clock edges read at each setting
SETTLED_PS = 10.0
CODE_CYCLES = 1                # decisions at each trim code, the change placed a quarter period from both samplers
# The trim sweep spans the whole range in steps of about four codes. The clock pad's level at the sampling
# instant wanders by several mV from cycle to cycle, which is about three codes at typical, so finer steps read
# no better.
SWEEP_TRIMS = [int(round(value)) for value in np.linspace(-31, 31, 16)]
SWEEP_PAIRS = [(trim, trim) for trim in SWEEP_TRIMS]
DECISION_READ = 600e-12        # a sampler's output is read this long after its clock edge, as rxcap takes it
EYE_START = 3e-9
EYE_STOP = 9e-9                # the eye of every run at a point holds the same bits
TRIM_BITS = 5
TRIM_FULL = (1 << TRIM_BITS) - 1
LINE_EDGE = 40e-12
CONTROL = """
.options {options}
.options klu
.save {vectors}
.tran {step} {stop:.6e} 0 {maxstep}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata probes.txt {vectors}
.endc
"""
PROBES = ["v(far1)", "v(vref_rx)", "v(rclk)", "v(rclkb)", "v(cfar)", "v(ce)", "v(co)"]


class BenchError(RuntimeError):
    """The circuits or the runs can't give the bench's figures."""


class OutsideWindow(BenchError):
    """The flip lies outside the stepped settings or codes; direction is +1 above them and -1 below."""

    def __init__(self, message, direction):
        super().__init__(message)
        self.direction = direction


# POINTS

class Point:
    """One process, RX rail and temperature, with its own signoff header."""

    def __init__(self, base, vdd, temp, folder):
        row = corners.corner_row(base.name)
        vddq = round(VDDQ_PER_VDD * vdd, 4)
        self.name = f"{row['process']}_{vdd:.2f}v_{temp:g}c".replace("-", "m")
        row.update(name=self.name, vdd=vdd, temp=temp, params={**row.get("params", {}), "vddq": vddq})
        self.folder = Path(folder) / self.name
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "header.spice"
        self.header.write_text(corners.rewrite_header(Path(base.header).read_text(), row))
        self.netlist = base.netlist
        self.process = row["process"]
        self.vdd = float(vdd)
        self.vddq = vddq
        self.temp = float(temp)
        self.seed = base.seed

    def label(self):
        return f"{self.process} {self.vdd:.2f} V {self.temp:g} C"


def trim_code(trim):
    """Six trim bits of a signed trim: bit 5 high and the magnitude for a positive one (threshold lowered)."""
    if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not -TRIM_FULL <= trim <= TRIM_FULL:
        raise BenchError(f"trim {trim!r} outside -{TRIM_FULL} to {TRIM_FULL}")
    return (1 << TRIM_BITS) | int(trim) if trim > 0 else -int(trim)


def kit_include(point):
    text = point.netlist.read_text()
    if all(re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.I | re.M) for cell in CELLS_USED):
        return ""
    return f'.include "{os.path.expandvars(KIT_CELLS)}"'


# SCHEDULES

class Window:
    def __init__(self, start, end, setting, even_trim=0, odd_trim=0):
        self.start, self.end = start, end
        self.setting, self.even_trim, self.odd_trim = setting, even_trim, odd_trim


def first_end(delay):
    """clkrx's delay wanders by up to 40 ps over the first three pad edges from rest at slow, so the window from
    rest reads READ_EDGES after those."""
    return PAD_START + delay + (READ_EDGES + 2) * PERIOD + LINE_MARGIN


def hold_cycles(delay):
    return math.ceil((delay + LINE_MARGIN) / PERIOD) + READ_EDGES


def stepped(settings, delay, phase=0.3 * PERIOD, trims=(0, 0)):
    """Windows at each setting in turn, the first from rest; changes land at phase in a clock period."""
    end = math.ceil((first_end(delay) - phase) / PERIOD) * PERIOD + phase
    windows = [Window(0.0, end, settings[0], *trims)]
    for setting in settings[1:]:
        start = windows[-1].end
        windows.append(Window(start, start + hold_cycles(delay) * PERIOD, setting, *trims))
    return windows


def code_windows(after, setting, codes):
    """One window of CODE_CYCLES periods for each (even, odd) trim pair."""
    windows = []
    for even, odd in codes:
        start = windows[-1].end if windows else after
        windows.append(Window(start, start + CODE_CYCLES * PERIOD, setting, even, odd))
    return windows


def line_drive(windows, high):
    """Nets of the 25 skew lines and both samplers' six trim lines. A line that holds one level is tied off, and
    lines that switch together share one PWL and kit buffer."""
    levels = []
    for window in windows:
        levels.append(list(line_levels(window.setting))
                      + [bool(trim_code(window.even_trim) >> bit & 1) for bit in range(TRIM_BITS + 1)]
                      + [bool(trim_code(window.odd_trim) >> bit & 1) for bit in range(TRIM_BITS + 1)])
    nets, drivers, shared = [], [], {}
    for line in range(len(levels[0])):
        values = tuple(row[line] for row in levels)
        if all(value == values[0] for value in values):
            nets.append("rxhi" if values[0] else "rxlo")
            continue
        if values not in shared:
            name = f"line{len(shared)}"
            points = [f"0 {high if values[0] else 0}"]
            for index in range(1, len(values)):
                if values[index] != values[index - 1]:
                    when = windows[index].start
                    points += [f"{when:.6e} {high if values[index - 1] else 0}",
                               f"{when + LINE_EDGE:.6e} {high if values[index] else 0}"]
            drivers += [f"v{name} {name}src 0 pwl({' '.join(points)})",
                        f"x{name} {name} {name}src vdd_rx vss_rx sg13g2_buf_1"]
            shared[values] = name
        nets.append(shared[values])
    skew_count = len(line_levels(0))
    return (nets[:skew_count], nets[skew_count:skew_count + TRIM_BITS + 1], nets[skew_count + TRIM_BITS + 1:],
            drivers)


# DECK

def body(point, tx_vdd, code, windows, stop, dummy, loads):
    vdd_rx = point.vdd
    skew_nets, even_nets, odd_nets, drivers = line_drive(windows, f"{vdd_rx:.5g}")
    seg_nets = tie_nets(code)
    zeros = " ".join(["rxlo"] * (TRIM_BITS + 1))
    lines = [
        "* RAILS",
        "* VDDQ is shared by both dies and moves with the RX rail; the TX 1.2 V rail keeps its training value.",
        f"vtxdd txvdd_pkg 0 {tx_vdd:.5g}",
        f"vtxq txvddq_pkg 0 {point.vddq:.5g}",
        f"vrxdd rxvdd_pkg 0 {vdd_rx:.5g}",
        f"vrxq rxvddq_pkg 0 {point.vddq:.5g}",
        "xsuptx txvdd_pkg txvddq_pkg 0 vdd_tx vddq_tx vss_tx supply",
        "xsuprx rxvdd_pkg rxvddq_pkg 0 vdd_rx vddq_rx vss_rx supply",
        "xtxhi txhi vdd_tx vss_tx sg13g2_tiehi",
        "xtxlo txlo vdd_tx vss_tx sg13g2_tielo",
        "xrxhi rxhi vdd_rx vss_rx sg13g2_tiehi",
        "xrxlo rxlo vdd_rx vss_rx sg13g2_tielo",
        "",
        "* I AND Q CLOCKS",
        f"vclki clki_src 0 pulse(0 {tx_vdd:.5g} {PERIOD:.4g} 40p 40p 460p {PERIOD:.4g})",
        f"vclkq clkq_src 0 pulse(0 {tx_vdd:.5g} {PERIOD + UI / 2:.4g} 40p 40p 460p {PERIOD:.4g})",
        "xbufi clk_i clki_src vdd_tx vss_tx sg13g2_buf_4",
        "xbufq clk_q clkq_src vdd_tx vss_tx sg13g2_buf_4",
        "",
        "* DATA PIN",
        "xsplit clk_i clkd clkdb vdd_tx vss_tx clksplit",
    ]
    if dummy:
        lines.append("xdummyd clkd clkdb vdd_tx vss_tx clkdummy")
    else:
        load = clockpath.OTHER_SERIALISERS * clockpath.SER_CLK_PIN + clockpath.SER_OWN_REST
        lines += [f"cserd clkd vss_tx {load:.4g}", f"cserdb clkdb vss_tx {load:.4g}"]
    lines += [
        *clockpath.mux_inputs(stop, f"{tx_vdd:.5g}"),
        "xmux a b clkd clkdb txhi dout vdd_tx vss_tx ser_mux",
        f"xdrv dout txhi {seg_nets} near1 vdd_tx vddq_tx vss_tx txout",
        "* quiet neighbours, each by its driver's pull-down and pad capacitance held low",
        f"rquiet0 near0 vss_tx {loads['ohm']:.5g}",
        f"cquiet0 near0 vss_tx {loads['farad']:.5g}",
        f"rquiet2 near2 vss_tx {loads['ohm']:.5g}",
        f"cquiet2 near2 vss_tx {loads['farad']:.5g}",
        "",
        "* CLOCK PIN",
        "xsplitq clk_q clkq clkqb vdd_tx vss_tx clksplit",
    ]
    if dummy:
        lines.append("xdummyq clkq clkqb vdd_tx vss_tx clkdummy")
    else:
        load = clockpath.OTHER_SERIALISERS * clockpath.SER_CLK_PIN
        lines += [f"cserq clkq vss_tx {load:.4g}", f"cserqb clkqb vss_tx {load:.4g}"]
    lines += [
        "xcmux txhi txlo clkq clkqb txhi cdout vdd_tx vss_tx ser_mux",
        f"xcdrv cdout txhi {seg_nets} cnear vdd_tx vddq_tx vss_tx txout",
        "",
        "* CHANNEL",
        "xch near0 near1 near2 far0 far1 far2 cnear cfar 0 channel",
        "",
        "* RX",
        "xvrefrx vddq_rx vref_rx vss_rx vrefgen",
        f"xclkrx cfar vref_rx rxhi {' '.join(skew_nets)} rclk rclkb vdd_rx vss_rx clkrx",
        ".options rshunt=1e12",
        f".nodeset v(rxhi)={vdd_rx:.5g}",
        *drivers,
        f"xsle far1 vref_rx rxlo rclk {zeros} qe vdd_rx vss_rx slicer",
        f"xslo far1 vref_rx rxlo rclkb {zeros} qo vdd_rx vss_rx slicer",
        "cqe qe vss_rx 4f",
        "cqo qo vss_rx 4f",
        "",
        "* CLOCK SAMPLERS",
        f"xsce cfar vref_rx rxlo rclk {' '.join(even_nets)} ce vdd_rx vss_rx clksampler",
        f"xsco cfar vref_rx rxlo rclkb {' '.join(odd_nets)} co vdd_rx vss_rx clksampler",
        "xcapedge ce co rclk rclkb ce_cap co_cap vdd_rx vss_rx rxcap",
        "",
        "* STAND-INS",
        "* the other slicers and capture stages by their pin charge in bench pins, nine of each a phase in all",
        f"cslpad0 far0 vss_rx {2 * SLICER_PAD_PIN:.4g}",
        f"cslpad2 far2 vss_rx {2 * SLICER_PAD_PIN:.4g}",
        f"cslclk rclk vss_rx {(PINS - 1) * SLICER_CLK_PIN + PINS * CAPTURE_CLK_PIN:.4g}",
        f"cslclkb rclkb vss_rx {(PINS - 1) * SLICER_CLK_PIN + PINS * CAPTURE_CLKB_PIN:.4g}",
        f"cslvref vref_rx vss_rx {(SLICERS - 2) * SLICER_VREF_PIN:.4g}",
        "* the deserialiser's two first flops by their clock pin's charge up to mid-rail",
        f"cflops rclk vss_rx {2 * loads['flop_farad']:.5g}",
    ]
    return "\n".join(lines)


# MEASUREMENT

def read_probes(path):
    time, columns = spice.read_wrdata(path, len(PROBES))
    return time, dict(zip(PROBES, columns))


def data_eye(time, wave):
    """Eye centre (s) and vref from far1 over the bits that every run holds."""
    keep = (time >= EYE_START) & (time <= EYE_STOP)
    if not keep.any() or time[-1] < EYE_STOP:
        raise BenchError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the eye window's end")
    vref = float(np.mean(wave["v(vref_rx)"][keep]))
    found = []
    for rising in (True, False):
        found.append(measure.crossings(time[keep], wave["v(far1)"][keep], vref, rising=rising))
    return {**skew.eye(np.concatenate(found), UI), "vref": vref}


def clock_pairs(pad, clock):
    """Each clock edge with the pad edge of the same count from rest, and their delays."""
    pad, clock = np.asarray(pad, dtype=float), np.asarray(clock, dtype=float)
    count = min(pad.size, clock.size)
    if count < READ_EDGES:
        raise BenchError(f"{clock.size} clock edges and {pad.size} pad edges")
    delays = clock[:count] - pad[:count]
    if np.any(delays <= 0):
        raise BenchError("a clock edge comes before the pad edge of its count")
    return pad[:count], clock[:count], delays


def settled(pad, clock, window):
    """Clock edges and delays of the last READ_EDGES pad edges that left the pad after the window's change and
    reached clk before its end."""
    pads, edges, delays = clock_pairs(pad, clock)
    inside = np.flatnonzero((pads >= window.start + LINE_MARGIN) & (edges <= window.end))
    if inside.size < READ_EDGES:
        raise BenchError(f"setting {window.setting}: {inside.size} settled clock edges in the window "
                         f"{window.start * 1e9:.2f} to {window.end * 1e9:.2f} ns, {READ_EDGES} needed")
    chosen = inside[-READ_EDGES:]
    spread = float(np.ptp(delays[chosen])) * 1e12
    if spread > SETTLED_PS:
        raise BenchError(f"setting {window.setting}: clk still moves by {spread:.1f} ps in the window")
    return edges[chosen], float(np.mean(delays[chosen]))


def clock_edges(time, wave, vdd, vref):
    """Pad and slicer clock edges from rest: the even slicer's clock follows the pad's rising crossings and the
    odd one's its falling ones."""
    return {
        "even": (measure.crossings(time, wave["v(cfar)"], vref, rising=True),
                 measure.crossings(time, wave["v(rclk)"], vdd / 2, rising=True)),
        "odd": (measure.crossings(time, wave["v(cfar)"], vref, rising=False),
                measure.crossings(time, wave["v(rclkb)"], vdd / 2, rising=True)),
    }


def window_figures(time, wave, vdd, windows, vref):
    """Each window's settled clock edges and pad-to-clk delay, for both slicers."""
    pairs = clock_edges(time, wave, vdd, vref)
    found = []
    for window in windows:
        entry = {}
        for name, (pad, clock) in pairs.items():
            edges, delay = settled(pad, clock, window)
            entry[name] = {"edges": edges, "delay": delay}
        found.append(entry)
    return found


def offsets(entry, eye):
    """Sampling offsets (UI, wrapped) of both slicers' edges in one window's figures."""
    return {name: measure.sample_offset(entry[name]["edges"], eye["centre"], UI) for name in ("even", "odd")}


def recount(entry, expected):
    """A window's figures with each pad-to-clk delay moved by whole periods to lie nearest the expected one.

    Edges are paired by their count from rest, and clkrx can swallow the narrow first pulse after start-up,
    which puts every pair of that run one period off."""
    moved = {}
    for name in ("even", "odd"):
        delay = entry[name]["delay"]
        moved[name] = {**entry[name], "delay": delay + PERIOD * round((expected[name] - delay) / PERIOD)}
    return moved


def unwrap_offset(offset, guess):
    """A wrapped offset (UI) moved by whole UIs to lie nearest the guess."""
    return float(offset + round(guess - offset))


def sampler_decisions(time, wave, vdd):
    """Each clock sampler's decisions at its output with the time of the clock edge that took them."""
    found = {}
    for name, probe, clock in (("even", "v(ce)", "v(rclk)"), ("odd", "v(co)", "v(rclkb)")):
        edges, bits = measure.decisions(time, wave[probe], time, wave[clock], vdd / 2, DECISION_READ)
        found[name] = (np.asarray(edges), np.array(bits, dtype=int))
    return found


def code_decisions(decisions, window):
    """Decisions taken inside a trim window, after the change has reached the trim lines."""
    taken, bits = decisions
    inside = (taken >= window.start + LINE_MARGIN) & (taken < window.end)
    return [int(bit) for bit in bits[inside]]


def majority(bits):
    if len(bits) % 2 == 0 or not bits:
        raise BenchError(f"majority of {len(bits)} decisions is undefined")
    return int(2 * sum(bits) > len(bits))


def window_decisions(decisions, edges):
    """The decisions taken on the given clock edges; every edge must have one."""
    taken, bits = decisions
    chosen = []
    for edge in edges:
        match = np.flatnonzero(np.abs(taken - edge) < 1e-12)
        if match.size != 1:
            raise BenchError(f"no decision for the clock edge at {edge * 1e9:.4f} ns")
        chosen.append(int(bits[match[0]]))
    return chosen


def trim_flip(codes, decisions):
    """The trim that the logic's successive approximation finds from one sampler's decision at each stepped signed
    trim.

    A higher trim lowers the threshold, so the decisions rise from zeros to ones, but the pad's level at the
    sampling instant wanders from cycle to cycle, so a decision near the flip may read the other way. The flip is
    placed after as many trims as read zeros, halfway between two stepped trims. The search keeps the sign of the
    untrimmed decision and the largest magnitude that still reads it, so it ends on the last trim before the flip
    seen from zero. Decisions that never flip put the search at full scale, out of range."""
    codes = [int(code) for code in codes]
    decisions = [int(bit) for bit in decisions]
    if len(codes) != len(decisions) or len(codes) < 2:
        raise BenchError("trim codes and decisions must match, two at least")
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise BenchError(f"trim codes {codes} do not rise")
    if any(bit not in (0, 1) for bit in decisions):
        raise BenchError(f"decisions {decisions} are not bits")
    zeros = decisions.count(0)
    if zeros == 0:
        if codes[0] != -TRIM_FULL:
            raise BenchError(f"decisions are ones from trim {codes[0]}, inside the range")
        return -TRIM_FULL, False
    if zeros == len(codes):
        if codes[-1] != TRIM_FULL:
            raise BenchError(f"decisions are zeros up to trim {codes[-1]}, inside the range")
        return TRIM_FULL, False
    return int(np.trunc((codes[zeros - 1] + codes[zeros]) / 2)), True


def polarity(time, pad, edges):
    """+1 when the pad rises through the sampling instants, -1 when it falls, and 0 when the instants disagree
    or sit on a flat pad, as they do at the pad's top or bottom."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise BenchError("no sampling instants to read the clock pad's slope at")
    slope = np.gradient(pad, time)
    signs = np.sign(np.interp(edges, time, slope))
    if np.any(signs != signs[0]) or signs[0] == 0:
        return 0
    return int(signs[0])


def is_integer(value):
    return isinstance(value, (int, np.integer)) and not isinstance(value, (bool, np.bool_))


def spare_codes(trim, in_range):
    """Trim codes left between a sampler's trim and the end of its range, none when it has no flip in range."""
    if not is_integer(trim) or not -TRIM_FULL <= trim <= TRIM_FULL:
        raise BenchError(f"trim {trim!r} outside -{TRIM_FULL} to {TRIM_FULL}")
    if not isinstance(in_range, (bool, np.bool_)):
        raise BenchError(f"in_range {in_range!r} is not a bool")
    return TRIM_FULL - abs(int(trim)) if in_range else 0


def calibration_fault(s0, in_range, polarities):
    """Why skew_track marks its calibration at s0 faulty, or None when it calibrates.

    Both samplers need a flip in range, the probe needs two settings above s0, and the probe must find the
    samplers on crossings of opposite sense. The sense comes from the pad's slope, so a sampler with a flip in
    range but no single slope can't be judged and raises."""
    if not is_integer(s0) or not 0 <= s0 <= TOP_SETTING:
        raise BenchError(f"setting {s0!r} outside 0 to {TOP_SETTING}")
    names = ("even", "odd")
    for table in (in_range, polarities):
        if not isinstance(table, dict) or set(table) != set(names):
            raise BenchError(f"{table!r} must name the even and odd samplers")
    if not all(isinstance(in_range[name], (bool, np.bool_)) for name in names):
        raise BenchError(f"flips in range {in_range!r} are not bools")
    if not all(is_integer(polarities[name]) and polarities[name] in (-1, 0, 1) for name in names):
        raise BenchError(f"polarities {polarities!r} are not -1, 0 or +1")
    missing = [name for name in names if not in_range[name]]
    if missing:
        return f"no flip in range on the {' and '.join(missing)} sampler{'s' if len(missing) > 1 else ''}"
    if s0 > TOP_SETTING - 2:
        return f"no room for the probe above setting {s0}"
    flat = [name for name in names if polarities[name] == 0]
    if flat:
        raise BenchError(f"the clock pad's slope at the {' and '.join(flat)} sampler's instants has no single sign")
    if polarities["even"] == polarities["odd"]:
        return f"both samplers on {'rising' if polarities['even'] > 0 else 'falling'} crossings"
    return None


def sampling_offsets(edge_offsets, delay):
    """Both slicers' sampling instants (UI, wrapped) from their clock edges' offsets and the slicer's sampling
    delay (s) after its clock edge."""
    if not isinstance(edge_offsets, dict) or set(edge_offsets) != {"even", "odd"}:
        raise BenchError(f"{edge_offsets!r} must hold the even and odd offsets")
    if isinstance(delay, bool) or not isinstance(delay, (int, float, np.floating)) or not math.isfinite(delay):
        raise BenchError(f"sampling delay {delay!r} is not a number")
    shifted = {}
    for name in ("even", "odd"):
        value = float(edge_offsets[name]) + delay / UI
        shifted[name] = (value + 0.5) % 1.0 - 0.5
    return shifted


def training_figures(trainings):
    """The smallest spare trim over every training point and sampler, and the count of faulty calibrations."""
    if not trainings:
        raise BenchError("no training points")
    spares, faulty = [], 0
    for training in trainings:
        if set(training.get("spare", {})) != {"even", "odd"} or "fault" not in training:
            raise BenchError("a training point lacks its spare codes or calibration outcome")
        for name in ("even", "odd"):
            spare = training["spare"][name]
            if not is_integer(spare) or not 0 <= spare <= TRIM_FULL:
                raise BenchError(f"spare codes {spare!r} outside 0 to {TRIM_FULL}")
            spares.append(int(spare))
        if training["fault"] is not None and not isinstance(training["fault"], str):
            raise BenchError(f"calibration outcome {training['fault']!r} is neither None nor a reason")
        faulty += training["fault"] is not None
    return min(spares), faulty


def late_fraction(even_bits, odd_bits, even_polarity):
    """Share of late votes: a decision is late when it equals the level after its sampler's crossing."""
    if not even_bits or len(even_bits) != len(odd_bits):
        raise BenchError("the samplers need equal, non-zero counts of decisions")
    even_late = 1 if even_polarity > 0 else 0
    late = sum(bit == even_late for bit in even_bits) + sum(bit == 1 - even_late for bit in odd_bits)
    return late / (2 * len(even_bits))


def tracked_pair(settings, late):
    """Settings between which the loop alternates: from the last at most LATE_UP late (it steps up) to the first
    at least LATE_DOWN late above it (it steps down), with any hold settings between.

    settings must be consecutive. A loop that reaches the end of the trim range stops there, so a range end with
    the votes still pushing towards it is returned alone. Otherwise a flip outside the settings raises
    OutsideWindow."""
    order = np.argsort(settings)
    settings = [int(settings[index]) for index in order]
    late = [float(late[index]) for index in order]
    if any(later - earlier != 1 for earlier, later in zip(settings, settings[1:])):
        raise BenchError(f"settings {settings} are not consecutive")
    for index, value in enumerate(late):
        if value <= LATE_UP:
            for upper in range(index + 1, len(late)):
                if late[upper] >= LATE_DOWN:
                    return settings[index:upper + 1]
                if late[upper] <= LATE_UP:
                    break
    if late[-1] <= LATE_UP and settings[-1] == TOP_SETTING:
        return [TOP_SETTING]
    if late[0] >= LATE_DOWN and settings[0] == 0:
        return [0]
    if late[0] > LATE_UP and late[-1] >= LATE_DOWN:
        raise OutsideWindow(f"no early votes down to setting {settings[0]}", -1)
    if late[0] <= LATE_UP and late[-1] < LATE_DOWN:
        raise OutsideWindow(f"no late votes up to setting {settings[-1]}", +1)
    raise BenchError(f"late votes {late} over settings {settings} have no flip")


def nearest_centre(settings, offsets):
    """Setting whose mean offset of both slicers lies nearest zero, and +1 or -1 when that is the highest or the
    lowest setting with the zero beyond it (0 otherwise)."""
    order = np.argsort(settings)
    settings = [int(settings[index]) for index in order]
    means = [float(np.mean(offsets[index])) for index in order]
    best = int(np.argmin(np.abs(means)))
    beyond = 0
    if len(means) > 1:
        for end, inner, direction in ((0, 1, -1), (len(means) - 1, len(means) - 2, +1)):
            if best == end and np.sign(means[end]) == np.sign(means[inner]) and abs(means[end]) < abs(means[inner]):
                beyond = direction
    return settings[best], beyond


# RUNS

class DelaySearch(sampler_match.Bench):
    """Bench sampler_match's runs at a training point, each in one of the bench's ngspice slots."""

    def __init__(self, point, folder, slots):
        super().__init__(point, folder)
        self.slots = slots

    def run(self, delay, rising):
        with self.slots:
            return super().run(delay, rising)


class Bench:
    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.slots = threading.Semaphore(WORKERS)
        if clockpath.trim_lines() != len(line_levels(0)):
            raise BenchError("clkrx's skew ports do not match the setting map")
        clockpath.segment_lines()
        self.dummy = clockpath.dummy_load()

    def code(self, point):
        from bigslope.benches import txout

        return txout.detector_code(point, point.folder)[1]

    def standins(self, point, tx_vdd, code):
        text = kit_include(point) + "\n" + clockpath.standin_deck(point, tx_vdd, point.vdd, code)
        with self.slots:
            log = spice.run("standins", spice.deck(f"stand-in loads, {point.name}", point, (), text),
                            point.folder / "standins")
        try:
            return clockpath.standin_loads(spice.measures(log), point.vdd)
        except clockpath.BenchError as error:
            raise BenchError(str(error)) from None

    def sampling_delay(self, point):
        """The data slicer's sampling instant after its clock edge, the mean of a rising and a falling pad, by
        bench sampler_match's search."""
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = [pool.submit(sampler_match.search, DelaySearch(point, point.folder / "sampling_delay" / sense,
                                                                     self.slots), "slicer", rising)
                       for rising, sense in ((True, "rise"), (False, "fall"))]
            return float(np.mean([future.result() for future in futures]))

    def simulate(self, point, name, tx_vdd, code, loads, windows, stop):
        text = kit_include(point) + "\n" + body(point, tx_vdd, code, windows, stop, self.dummy, loads)
        text += CONTROL.format(stop=stop, vectors=" ".join(PROBES), **{key: FAST_STEP[key] for key in
                                                                        ("step", "maxstep", "options")})
        folder = point.folder / name
        with self.slots:
            spice.run("clockdrift", spice.deck(f"clock drift, {point.name}, {name}", point, PARENTS, text), folder)
        return read_probes(folder / "probes.txt")

    def run(self, point, name, tx_vdd, code, loads, settings, sweep=(), eye=True, votes=True):
        """One run of setting windows and then trim windows, with each setting window's figures, the data eye and
        the samplers' decisions when asked for."""
        windows = list(settings) + list(sweep)
        stop = windows[-1].end + (DECISION_READ + LINE_MARGIN if votes else 0.0)
        stop = max(stop, EYE_STOP) if eye else stop
        time, wave = self.simulate(point, name, tx_vdd, code, loads, windows, stop)
        found = {"time": time, "wave": wave, "settings": list(settings), "sweep": list(sweep)}
        if eye:
            found["eye"] = data_eye(time, wave)
            vref = found["eye"]["vref"]
        else:
            vref = float(np.mean(wave["v(vref_rx)"][time >= EYE_START]))
        found["figures"] = window_figures(time, wave, point.vdd, settings, vref)
        if votes:
            found["decisions"] = sampler_decisions(time, wave, point.vdd)
        return found

    # TRAINING

    def train(self, point):
        """s0 as the scan picks it, where the mean of both slicers' sampling instants lies nearest the eye centre,
        and the samplers' calibration there, with the delays and clock edge offsets at s0."""
        # the sampling-delay search needs none of the runs below, so it runs beside them
        with ThreadPoolExecutor(max_workers=1) as pool:
            search = pool.submit(self.sampling_delay, point)
            code = self.code(point)
            loads = self.standins(point, point.vdd, code)
            middle = self.run(point, "middle", point.vdd, code, loads,
                              stepped([MID_SETTING], DELAY_GUESS[point.process]), votes=False)
            sampling = search.result()
        step = STEP_GUESS[point.process]
        found = middle["figures"][0]
        offset = circular_mean(list(sampling_offsets(offsets(found, middle["eye"]), sampling).values()))
        centre = int(np.clip(MID_SETTING - round(offset * UI / step), 1, TOP_SETTING - 1))
        delay = found["even"]["delay"]
        phase = found["even"]["edges"][-1] % PERIOD

        def at(setting):
            """Delay and change phase expected at a setting, from the run at setting 48."""
            shift = (setting - MID_SETTING) * step
            return delay + shift, (phase + shift + PERIOD / 4) % PERIOD

        def counted(result):
            result["figures"] = [recount(entry, {name: found[name]["delay"] + (window.setting - MID_SETTING) * step
                                                 for name in ("even", "odd")})
                                 for entry, window in zip(result["figures"], result["settings"])]
            return result

        for _ in range(3):
            settings = [centre - 1, centre + 1, centre]
            expected, boundary = at(centre)
            windows = stepped(settings, expected, boundary)
            result = counted(self.run(point, f"centre{centre}", point.vdd, code, loads, windows,
                                      code_windows(windows[-1].end, centre, SWEEP_PAIRS)))
            each = [list(sampling_offsets(offsets(entry, result["eye"]), sampling).values())
                    for entry in result["figures"]]
            s0, beyond = nearest_centre(settings, each)
            if not beyond:
                break
            means = [float(np.mean(pair)) for pair in each]
            slope = (means[1] - means[0]) / 2
            centre = int(np.clip(round(centre - means[2] / slope), 1, TOP_SETTING - 1))
        else:
            raise BenchError(f"{point.label()}: no setting nearest the eye centre in three runs")
        measured = float(np.mean([result["figures"][1][name]["delay"] - result["figures"][0][name]["delay"]
                                  for name in ("even", "odd")])) / 2
        if not 0.3 * step < measured < 3 * step:
            raise BenchError(f"{point.label()}: one setting moves clk by {measured * 1e12:.1f} ps")
        return {"point": point, "code": code, "loads": loads, "s0": s0, "step": measured, "sampling_delay": sampling,
                **self.trims(point, code, loads, s0, result if s0 == centre else None, at, counted)}

    def trims(self, point, code, loads, s0, result, at, counted):
        """Each sampler's trim at s0 from a trim sweep stepped inside one run, its polarity from the pad's slope at
        its sampling instants, skew_track's outcome, and both slicers' delays and offsets at s0."""
        if result is None:
            expected, boundary = at(s0)
            windows = stepped([s0], expected, boundary)
            result = counted(self.run(point, f"trims{s0}", point.vdd, code, loads, windows,
                                      code_windows(windows[-1].end, s0, SWEEP_PAIRS)))
        found = {}
        for name, trim in (("even", "even_trim"), ("odd", "odd_trim")):
            codes = [getattr(window, trim) for window in result["sweep"]]
            bits = [majority(code_decisions(result["decisions"][name], window)) for window in result["sweep"]]
            found[name] = trim_flip(codes, bits)

        entry = next(entry for entry, window in zip(result["figures"], result["settings"]) if window.setting == s0)
        polarities = {}
        for name in ("even", "odd"):
            taken = result["decisions"][name][0]
            edges = taken[(taken >= result["sweep"][0].start) & (taken < result["sweep"][-1].end)]
            polarities[name] = polarity(result["time"], result["wave"]["v(cfar)"], edges)
        in_range = {name: found[name][1] for name in found}
        try:
            fault = calibration_fault(s0, in_range, polarities)
        except BenchError as error:
            raise BenchError(f"{point.label()}: {error}") from None
        return {"trims": {name: found[name][0] for name in found},
                "trims_in_range": all(in_range.values()),
                "spare": {name: spare_codes(*found[name]) for name in found},
                "fault": fault,
                "even_polarity": polarities["even"],
                "delays": {name: entry[name]["delay"] for name in ("even", "odd")},
                "offsets": offsets(entry, result["eye"])}

    # MOVES

    def held(self, training, point, eye=False):
        """Both slicers' pad-to-clk delays at the moved point with s0 and the trims held, and the step of one
        setting there from a second window STEP_SPAN settings away, with the data eye when asked for.

        The delay is counted from rest, and a pulse lost at start-up can't be told from a drift of a period, so
        it is moved by whole periods to lie nearest the training delay scaled by the change of the step, since
        clkrx's whole path and its trim units run on the same rail."""
        s0 = training["s0"]
        trims = (training["trims"]["even"], training["trims"]["odd"])
        loads = self.standins(point, training["point"].vdd, training["code"])
        other = s0 + STEP_SPAN if s0 + STEP_SPAN <= TOP_SETTING else s0 - STEP_SPAN
        expected = 1.3 * max(training["delays"].values())
        result = self.run(point, f"held{s0}", training["point"].vdd, training["code"], loads,
                          stepped([s0, other], expected, trims=trims), eye=eye, votes=False)
        first, second = result["figures"]
        step = float(np.mean([(second[name]["delay"] - first[name]["delay"]) / (other - s0)
                              for name in ("even", "odd")]))
        if not 0.3 * training["step"] < step < 3 * training["step"]:
            raise BenchError(f"{point.label()}: one setting moves clk by {step * 1e12:.1f} ps")
        scaled = {name: training["delays"][name] * step / training["step"] for name in ("even", "odd")}
        return {"loads": loads, "figures": recount(first, scaled), "step": step, "eye": result.get("eye")}

    def move(self, training, point):
        """The held offsets at s0, and the settings between which the loop alternates at the moved point with the
        offsets there. Every offset is carried over from the training point by the change of its pad-to-clk
        delay, so that a move of more than half a UI reads as such."""
        held = self.held(training, point, eye=training["fault"] is not None)
        s0, trims = training["s0"], (training["trims"]["even"], training["trims"]["odd"])

        def guess(name, delay):
            return training["offsets"][name] + (delay - training["delays"][name]) / UI

        # a faulty calibration leaves the RX untracked at s0
        if training["fault"] is not None:
            wrapped = offsets(held["figures"], held["eye"])
            kept = {name: unwrap_offset(wrapped[name], guess(name, held["figures"][name]["delay"]))
                    for name in ("even", "odd")}
            return {"held": kept, "pair": [s0], "late": {}, "tracked": dict(kept), "at_limit": False,
                    "untracked": True}

        step = held["step"]
        drift = float(np.mean([guess(name, held["figures"][name]["delay"]) for name in ("even", "odd")]))
        centre = int(np.clip(s0 - round(drift * UI / step), 0, TOP_SETTING))
        late, tracked, eye = {}, {}, None
        for attempt in range(TRACK_TRIES):
            settings = [setting for setting in range(centre - 1, centre + 2)
                        if 0 <= setting <= TOP_SETTING and setting not in late]
            if not settings:
                break
            if centre < s0:
                settings.reverse()
            delays = [held["figures"]["even"]["delay"] + (setting - s0) * step for setting in settings]
            result = self.run(point, f"track{centre}", training["point"].vdd, training["code"], held["loads"],
                              stepped(settings, max(delays), trims=trims))
            eye = result["eye"]
            for setting, entry, expected in zip(settings, result["figures"], delays):
                entry = recount(entry, {name: held["figures"][name]["delay"] + (setting - s0) * step
                                        for name in ("even", "odd")})
                bits = {name: window_decisions(result["decisions"][name], entry[name]["edges"])
                        for name in ("even", "odd")}
                late[setting] = late_fraction(bits["even"], bits["odd"], training["even_polarity"])
                tracked[setting] = entry
            # the windows of every run at this point join, so a flip between two runs is found
            try:
                pair = tracked_pair(list(late), list(late.values()))
                break
            except OutsideWindow as error:
                centre = int(np.clip(centre + 3 * error.direction, 0, TOP_SETTING))
        else:
            raise BenchError(f"{point.label()}: the samplers' flip leaves the stepped settings {TRACK_TRIES} times")

        def carried(entry):
            wrapped = offsets(entry, eye)
            return {name: unwrap_offset(wrapped[name], guess(name, entry[name]["delay"])) for name in ("even", "odd")}

        tracked = [carried(tracked[setting]) for setting in pair]
        return {"held": carried(held["figures"]), "pair": pair, "late": late,
                "tracked": {name: measure.worst([each[name] for each in tracked]) for name in ("even", "odd")},
                "at_limit": pair in ([0], [TOP_SETTING]), "untracked": False}


def circular_mean(offsets):
    """Mean of offsets in UI taken on the circle of one UI, wrapped to [-0.5, 0.5)."""
    angle = 2 * np.pi * np.asarray(offsets, dtype=float)
    mean = np.arctan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * np.pi)
    return float((mean + 0.5) % 1.0 - 0.5)


# FIGURES

def training_line(training):
    trims, spare = training["trims"], training["spare"]
    outcome = "calibrated" if training["fault"] is None else f"faulty ({training['fault']})"
    return (f"training {training['point'].label()}: code {training['code']}, "
            f"slicer sampling delay {training['sampling_delay'] * 1e12:.1f} ps, s0 {training['s0']}, "
            f"clock edges {training['offsets']['even']:+.3f} / {training['offsets']['odd']:+.3f} UI from the eye "
            f"centre, trims {trims['even']:+d} / {trims['odd']:+d}, spare codes {spare['even']} / {spare['odd']}, "
            f"{outcome}")


def move_line(training, point, found):
    head = f"move {training['point'].label()} -> {point.label()}: s0 {training['s0']}, "
    if found["untracked"]:
        settings = f"setting held at {training['s0']} (calibration faulty)"
    else:
        pair = "/".join(str(setting) for setting in found["pair"]) + (" (at the end of the range)"
                                                                       if found["at_limit"] else "")
        sense = "rising" if training["even_polarity"] > 0 else "falling"
        settings = f"even sampler on the {sense} crossing, tracked settings {pair}"
    return (head + settings + f", held offsets {found['held']['even']:+.3f} / {found['held']['odd']:+.3f} UI, "
            f"tracked offsets {found['tracked']['even']:+.3f} / {found['tracked']['odd']:+.3f} UI")


def measure_moves(corner, folder, moves):
    bench = Bench(corner, folder)

    def one(training_vdd, training_temp, targets):
        training = bench.train(Point(corner, training_vdd, training_temp, folder))
        with ThreadPoolExecutor(max_workers=len(targets)) as pool:
            moved = Path(folder) / f"from_{training['point'].name}"
            futures = [(point, pool.submit(bench.move, training, point))
                       for point in (Point(corner, vdd, temp, moved) for vdd, temp in targets)]
            return [(training, point, future.result()) for point, future in futures]

    with ThreadPoolExecutor(max_workers=len(moves)) as pool:
        futures = [pool.submit(one, vdd, temp, targets) for (vdd, temp), targets in moves]
        return [entry for future in futures for entry in future.result()]


def main():
    parser = argparse.ArgumentParser(description="slicer clock in the data eye after the RX die's rail or "
                                                 "temperature has moved since training")
    parser.add_argument("--extremes", action="store_true", help="the combined worst moves instead of the corner's")
    arguments = parser.parse_args()
    try:
        corner = spice.Corner()
        table = EXTREME_MOVES if arguments.extremes else MOVES
        if corner.name not in table:
            raise BenchError(f"no moves for corner {corner.name}")
        moves = measure_moves(corner, corner.folder / "clockdrift", table[corner.name])
        held = measure.worst([entry[2]["held"][name] for entry in moves for name in ("even", "odd")])
        tracked = measure.worst([entry[2]["tracked"][name] for entry in moves for name in ("even", "odd")])
        trainings = list({training["point"].name: training for training, _, _ in moves}.values())
        spare, faulty = training_figures(trainings)
    except (spice.SimulationError, BenchError, skew.SkewError, measure.MeasurementError, pvtmap.PvtMapError,
            corners.CornerError, RuntimeError, ValueError) as error:
        print(f"clockdrift: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for training in trainings:
        print(training_line(training))
    for training, point, found in moves:
        print(move_line(training, point, found))
    print(f"moves = {len(moves)}")
    print(f"moves_at_range_end = {sum(found['at_limit'] for _, _, found in moves)}")
    print(f"moves_trim_full_scale = {sum(not training['trims_in_range'] for training, _, _ in moves)}")
    print(f"sample_offset_held_ui = {held:.4g}")
    print(f"sample_offset_ui = {tracked:.4g}")
    print(f"trim_spare_codes = {spare}")
    print(f"uncalibrated_points = {faulty}")
    print(f"cpu_seconds = {spice.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
