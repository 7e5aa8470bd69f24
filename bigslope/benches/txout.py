import argparse
import copy
import itertools
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bigslope import lane, measure, prbs, pvtmap, spice
from bigslope.benches import detector, railcmp
from bigslope.benches.drive import CODES, SEGMENTS, DriveCode, DriveCodeError, pins, tie_nets

PARENTS = ["channel/channel.sp"]
LANE_PARENTS = ["channel/channel.sp", "channel/supply.sp"]
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

WORKERS = 2

UI = 500e-12
BITS = 28
START = 1e-9
STOP = START + (BITS + 4) * UI
DATA_EDGE = 40e-12
SEED = 0x7F
PHASE = 112                            # two lows, then toggles and the runs of seven ones and six zeros
AGGRESSOR_SHIFTS = (41, 87)            # the lane's aggressor phases
CLOCK_PHASE = 250e-12                  # slicer clocks mid-bit, as clkrx delivers them

# Edges from the third bit on, so the operating point's start is left out. The long runs give the
# weakest codes, whose edges last longer than a bit, settled edges too.
SETTLE = START + 2 * UI


# The lane-held run sends one PRBS7 period after the lane's preamble, from this 1 GHz clock period on, and
# reads the far-end edges of that period alone, as the lane does.
LANE_FIRST_PERIOD = 2
LANE_BITS = lane.PREAMBLE + lane.PERIOD + 2
LANE_TAIL = 1.5e-9
LANE_PROBES = ["v(far1)", "v(vdout)", "i(vm_pre)", "i(vm_drv)", "v(vdd_tx)", "v(vddq_tx)"]

# The rail comparator's threshold is searched over the specification's VDDQ range, 0.31 mV at the last step
THRESHOLD_SEARCH = (0.38, 0.42, 7)
VDDQ_PARAM = re.compile(r"^\.param\s+vddq\s*=.*$", re.I | re.M)


class BenchError(RuntimeError):
    """A txout figure can't be taken from the runs."""


def kit_cells():
    # ngspice keeps the first definition, so cells that the netlist already holds are not replaced
    return f'.include "{os.path.expandvars(KIT_CELLS)}"'


def code_levels(corner, code):
    """Levels of up0..up3 then dn0..dn3 for a DriveCode."""
    if not isinstance(code, DriveCode):
        raise BenchError(f"a driver code pair is needed, got {code!r}")
    return [corner.vdd if bit else 0.0 for bit in code.bits()]


def segment_nets():
    return " ".join(pins())


def segment_sources(corner, code):
    return [f"v{pin} {pin} 0 dc {level}" for pin, level in zip(pins(), code_levels(corner, code))]


def alter_code(corner, code):
    return [f"alter v{pin} dc={level}" for pin, level in zip(pins(), code_levels(corner, code))]


def run_deck(corner, folder, name, body, expect=()):
    text = spice.deck(name, corner, PARENTS, kit_cells() + "\n" + body)
    log = spice.run(name, text, Path(folder))
    found = spice.measures(log)
    missing = [key for key in expect if key not in found]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in the log")
    return found


# DETECTOR CODE

def detector_code(corner, folder):
    """Stage count, the rail comparator's decision and the DriveCode that pvt_map picks from both, at this
    corner."""
    found = detector.count(corner, folder)
    code, rail_high = mapped_code(corner, folder, found)
    return found["stages"], code, rail_high


def mapped_code(corner, folder, found):
    """The rail comparator's decision at this corner and the DriveCode that pvt_map applies for it with the
    detector's read in found, as (code, rail_high)."""
    try:
        rail_high = railcmp.rail_high(corner, folder)
    except RuntimeError as error:
        raise BenchError(f"rail comparator: {error}") from None
    if not isinstance(rail_high, (bool, np.bool_)):
        raise BenchError(f"the rail comparator gave {rail_high!r}, not a decision")
    pair = pvtmap.codes_from_read(found["therm_bits"], bool(rail_high), Path(folder) / "pvtmap")
    try:
        code = DriveCode(*pair)
    except (DriveCodeError, TypeError):
        raise BenchError(f"pvt_map gave codes {pair!r} for {found['stages']} stages") from None
    return code, bool(rail_high)


# STIMULI

def patterns():
    victim = prbs.phase(SEED, PHASE, BITS)
    return victim, [prbs.phase(SEED, PHASE + shift, BITS) for shift in AGGRESSOR_SHIFTS]


def pwl(name, node, bits, vdd):
    """Bits from START on, one a UI, stepping with DATA_EDGE."""
    points = [(0.0, 0.0)]
    for index, bit in enumerate(bits):
        level = vdd if bit else 0.0
        if level != points[-1][1]:
            when = START + index * UI
            points += [(when, points[-1][1]), (when + DATA_EDGE, level)]
    return f"v{name} {node} 0 pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def lane_load(corner, switching, slicer_cap, real_slicers):
    """Victim on line 1 between two aggressors at the same code, each far end loaded by two slicers."""
    victim, aggressors = patterns()
    quiet = [0] * BITS
    segs = segment_nets()
    lines = [
        f"vbench vdd_bench 0 {corner.vdd}",
        f"vvdd vdd 0 {corner.vdd}",
        f"vvddq vddq 0 {corner.vddq}",
        f"vvddv vdd_victim 0 {corner.vdd}",
        f"vvddqv vddq_victim 0 {corner.vddq}",
        f"ven en 0 dc {corner.vdd}",
        "",
        "* DATA",
        pwl("src1", "src1", victim, corner.vdd),
        pwl("src0", "src0", aggressors[0] if switching else quiet, corner.vdd),
        pwl("src2", "src2", aggressors[1] if switching else quiet, corner.vdd),
    ]
    for line in range(3):
        lines += [f"xbuf{line} din{line} src{line} vdd_bench 0 sg13g2_buf_2",
                  f"cwdin{line} din{line} 0 5f $ about 25 um of Metal2 from the last mux"]
    lines += [
        "",
        "* DRIVERS",
        f"xdrv1 din1 en {segs} near1 vdd_victim vddq_victim 0 txout",
        f"xdrv0 din0 en {segs} near0 vdd vddq 0 txout",
        f"xdrv2 din2 en {segs} near2 vdd vddq 0 txout",
        "",
        "* CHANNEL",
        "* The shielded clock line is not coupled to the data lines, so it is only held.",
        "xch near0 near1 near2 far0 far1 far2 cnear cfar 0 channel",
        "rcnear cnear 0 1k",
        "rcfar cfar 0 1k",
    ]

    lines += ["", "* SLICERS", "* two slicers on each far end, by their measured input capacitance where not placed"]
    stand_ins = (0, 2) if real_slicers else (0, 1, 2)
    lines += [f"cslicers{line} far{line} 0 {2 * slicer_cap:.4g}" for line in stand_ins]
    if real_slicers:
        lines += [
            f"vvref vref 0 {corner.vddq / 2}",
            f"vclk clksrc 0 pulse(0 {corner.vdd} {START + CLOCK_PHASE:.4g} 30p 30p 470p 1n)",
            f"vclkb clkbsrc 0 pulse(0 {corner.vdd} {START + CLOCK_PHASE + UI:.4g} 30p 30p 470p 1n)",
            "xclk rclk clksrc vdd_bench 0 sg13g2_buf_4",
            "xclkb rclkb clkbsrc vdd_bench 0 sg13g2_buf_4",
        ]
        for phase, clock in (("e", "rclk"), ("o", "rclkb")):
            lines += [f"xsl{phase} far1 vref 0 {clock} 0 0 0 0 0 0 q{phase} vdd_bench 0 slicer",
                      f"xld{phase} ql{phase} q{phase} vdd_bench 0 sg13g2_inv_1"]
    return lines


def slicer_input_cap(corner, folder):
    """Small-signal capacitance at a slicer's pad input in F, the mean of the clock held low and held high."""
    frequency = 100e6
    lines = [f"vvdd vdd 0 {corner.vdd}", f"vvref vref 0 {corner.vddq / 2}", "vlow low 0 0",
             f"vhigh high 0 {corner.vdd}"]
    for name, clock in (("low", "low"), ("high", "high")):
        lines += [f"vpad{name} pad{name} 0 dc {corner.vddq / 2} ac 1",
                  f"xsl{name} pad{name} vref 0 {clock} 0 0 0 0 0 0 q{name} vdd 0 slicer",
                  f"xld{name} ql{name} q{name} vdd 0 sg13g2_inv_1"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {frequency:g} {frequency:g}",
              f"let slicer_cap = (abs(imag(i(vpadlow))) + abs(imag(i(vpadhigh))))/(4*pi*{frequency:g})",
              "print slicer_cap", ".endc"]
    cap = run_deck(corner, folder, "txout_slicer_cap", "\n".join(lines), ["slicer_cap"])["slicer_cap"]
    if not 0 < cap < 100e-15:
        raise BenchError(f"slicer input capacitance {cap:.3g} F is out of reach")
    return cap


# EDGE SWEEP

def sweep(corner, folder, codes, switching, slicer_cap, real_slicers=False, name="txout_sweep"):
    """Far-end waveforms of the victim at each code, pull-up and pull-down alike; returns {code: (time, far, din,
    i_vdd, i_vddq)}."""
    codes = list(codes)
    if not codes:
        raise BenchError(f"{name}: no codes to run")
    lines = lane_load(corner, switching, slicer_cap, real_slicers) + segment_sources(corner, DriveCode(codes[0], codes[0]))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        lines += alter_code(corner, DriveCode(code, code))
        lines += [f"tran 1p {STOP:.4g} 0 5p",
                  f"wrdata {name}_{code}.txt v(far1) v(din1) i(vvddv) i(vvddqv)", "destroy all"]
    lines.append(".endc")
    run_deck(corner, folder, name, "\n".join(lines))
    waves = {}
    for code in codes:
        time, columns = spice.read_wrdata(Path(folder) / f"{name}_{code}.txt", 4)
        waves[code] = (time, *columns)
    return waves


def split_sweep(corner, folder, codes, slicer_cap):
    """Every code with switching aggressors, in WORKERS decks side by side."""
    codes = list(codes)
    shares = [codes[index::WORKERS] for index in range(WORKERS)]
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = [pool.submit(sweep, corner, Path(folder) / f"sweep{index}", share, True, slicer_cap)
                for index, share in enumerate(shares) if share]
        waves = {}
        for run in runs:
            waves.update(run.result())
    return dict(sorted(waves.items()))


def delays(time, din, far, vdd, vddq, after=0.0):
    """Median din-to-far delay in ps of rises and of falls, each din crossing matched to the next far crossing."""
    result = {}
    for rising, label in ((True, "rise"), (False, "fall")):
        starts = measure.crossings(time, din, vdd / 2, rising)
        ends = measure.crossings(time, far, vddq / 2, rising)
        found = []
        for start in starts[starts >= after]:
            later = ends[ends > start]
            if later.size and (start == starts[-1] or later[0] < starts[starts > start][0]):
                found.append(later[0] - start)
        if not found:
            raise BenchError(f"no far-end {label} follows a din {label}")
        result[f"delay_{label}_ps"] = float(np.median(found)) * 1e12
    return result


def figures(time, far, din, i_vdd, i_vddq, corner):
    """Edge, delay and energy figures of one code's run."""
    inside = time >= SETTLE
    edges = measure.edge_time(time[inside], far[inside], corner.vddq)
    result = {"rise_ps": edges["rise_ps"], "fall_ps": edges["fall_ps"]}
    result.update(delays(time, din, far, corner.vdd, corner.vddq, SETTLE))
    stop = START + BITS * UI
    result["predriver_energy"] = measure.energy(time, i_vdd, corner.vdd, SETTLE, stop, BITS - 2)
    result["driver_energy"] = measure.energy(time, i_vddq, corner.vddq, SETTLE, stop, BITS - 2)
    return result


# LANE-HELD EDGE

def clock_rise(period):
    """Start of the rise of clk_i in a 1 GHz period, as the lane's bench clock makes it."""
    return 1e-9 + period * 1e-9


def mux_inputs(prefix, bits, supply, ground):
    """The last 2:1 stage's two inputs, each through a kit buffer, moving mid-phase while the other is sent.

    The stage sends a while clk is high and b while it is low, so bit 2n goes on a and bit 2n+1 on b.
    """
    pairs = -(-len(bits) // 2)
    padded = list(bits) + [0] * (2 * pairs - len(bits))
    a_times = [clock_rise(LANE_FIRST_PERIOD + n) - 250e-12 for n in range(pairs)]
    b_times = [clock_rise(LANE_FIRST_PERIOD + n) + 250e-12 for n in range(pairs)]
    return [lane.pwl(f"{prefix}a", f"{prefix}asrc", a_times, [0] + padded[0::2]),
            lane.pwl(f"{prefix}b", f"{prefix}bsrc", b_times, [0] + padded[1::2]),
            f"x{prefix}abuf {prefix}a {prefix}asrc {supply} {ground} sg13g2_buf_1",
            f"x{prefix}bbuf {prefix}b {prefix}bsrc {supply} {ground} sg13g2_buf_1"]


def lane_patterns(phase=lane.RUN_PHASES[0]):
    victim = prbs.phase(SEED, phase, LANE_BITS)
    return victim, [prbs.phase(SEED, phase + shift, LANE_BITS) for shift in lane.AGGRESSOR_SHIFTS]


def lane_stop():
    return clock_rise(LANE_FIRST_PERIOD) + LANE_BITS * UI + LANE_TAIL


def lane_held_body(code, switching=True):
    """The lane's TX side around the victim: its rails, package and clock split, the clock pin, both neighbours
    at the same code, and the last serialiser stage driving each txout, with the lane's slicer loads at the far
    ends. With switching False the neighbours hold low.
    """
    victim, aggressors = lane_patterns()
    if not switching:
        aggressors = [[0] * LANE_BITS for _ in aggressors]
    seg_nets = tie_nets(code)
    lines = lane.rails_and_clocks() + lane.tx_clocks(False)
    lines += ["", "* VICTIM"]
    lines += mux_inputs("v", victim, "vdd_ser", "vss_tx")
    lines += ["xvmux va vb clkd clkdb txhi vdout vdd_ser vss_tx ser_mux",
              f"xdrv vdout txhi {seg_nets} near1 vdd_pre vddq_drv vss_tx txout",
              "", "* AGGRESSORS"]
    for index, (bits, near) in enumerate(zip(aggressors, ("near0", "near2"))):
        prefix = f"a{index}"
        lines += mux_inputs(prefix, bits, "vdd_tx", "vss_tx")
        lines += [f"x{prefix}mux {prefix}a {prefix}b clkd clkdb txhi {prefix}dout vdd_tx vss_tx ser_mux",
                  f"xdrv{prefix} {prefix}dout txhi {seg_nets} {near} vdd_tx vddq_tx vss_tx txout"]
    lines += lane.clock_pin_and_channel(seg_nets)

    # the lane's far-end loads, with a bench clock on the victim's slicers
    lines += [
        "",
        "* RX",
        "rcfar cfar vss_rx 100k",
        "xvrefrx vddq_rx vref_rx vss_rx vrefgen",
        f"vrclk rclksrc 0 pulse(0 {{vdd}} {clock_rise(0) + CLOCK_PHASE:.4g} 30p 30p 470p 1n)",
        f"vrclkb rclkbsrc 0 pulse(0 {{vdd}} {clock_rise(0) + CLOCK_PHASE + UI:.4g} 30p 30p 470p 1n)",
        "xrclk rclk rclksrc vdd_bench 0 sg13g2_buf_4",
        "xrclkb rclkb rclkbsrc vdd_bench 0 sg13g2_buf_4",
        "xsle far1 vref_rx rxlo rclk rxlo rxlo rxlo rxlo rxlo rxlo qe vdd_slc vss_rx slicer",
        "xslo far1 vref_rx rxlo rclkb rxlo rxlo rxlo rxlo rxlo rxlo qo vdd_slc vss_rx slicer",
        "xlde qle qe vdd_slc vss_rx sg13g2_inv_1",
        "xldo qlo qo vdd_slc vss_rx sg13g2_inv_1",
        f"cslpad0 far0 vss_rx {2 * lane.SLICER_PAD_PIN:.4g}",
        f"cslpad2 far2 vss_rx {2 * lane.SLICER_PAD_PIN:.4g}",
        *lane.CLKRX_START[:1],
    ]
    return "\n".join(lines)


def lane_window(time, far, dout, corner):
    """The far-end window of the PRBS7 period after the preamble, placed by the victim's own dout-to-far delay."""
    first = clock_rise(LANE_FIRST_PERIOD) + lane.PREAMBLE * UI
    found = delays(time, dout, far, corner.vdd, corner.vddq, first - UI)
    delay = 0.5 * (found["delay_rise_ps"] + found["delay_fall_ps"]) * 1e-12
    start = first + delay - UI / 2
    stop = start + lane.PERIOD * UI
    if stop > time[-1]:
        raise BenchError(f"the run ends at {time[-1] * 1e9:.3g} ns, before the window's end at {stop * 1e9:.3g} ns")
    return start, stop, found


def lane_figures(time, waves, corner):
    """Edge, delay and energy figures of the lane-held run, over one PRBS7 period."""
    wave = dict(zip(LANE_PROBES, waves))
    start, stop, found = lane_window(time, wave["v(far1)"], wave["v(vdout)"], corner)
    inside = (time >= start) & (time <= stop)
    edges = measure.edge_time(time[inside], wave["v(far1)"][inside], corner.vddq)
    result = {"rise_ps": edges["rise_ps"], "fall_ps": edges["fall_ps"], **found}
    result["predriver_energy"] = measure.energy(time, wave["i(vm_pre)"], wave["v(vdd_tx)"], start, stop,
                                                lane.PERIOD, source_branch=False)
    result["driver_energy"] = measure.energy(time, wave["i(vm_drv)"], wave["v(vddq_tx)"], start, stop,
                                             lane.PERIOD, source_branch=False)
    return result


def lane_held(corner, folder, code, switching=True):
    """Figures of the lane-held run at one DriveCode."""
    folder = Path(folder)
    body = lane_held_body(code, switching) + lane.control(lane_stop(), "lane_held.txt", LANE_PROBES, lane.FAST_STEP)
    text = spice.deck(f"txout in the lane's TX side at code {code}", corner, LANE_PARENTS, kit_cells() + "\n" + body)
    spice.run("lane_held", text, folder)
    time, waves = spice.read_wrdata(folder / "lane_held.txt", len(LANE_PROBES))
    return lane_figures(time, waves, corner)


# VDDQ JUST ABOVE THE RAIL COMPARATOR'S THRESHOLD

def header_at_vddq(text, vddq):
    """The signoff header with its one vddq parameter set to vddq and every other line kept."""
    found = VDDQ_PARAM.findall(text)
    if len(found) != 1:
        raise BenchError(f"the header sets vddq {len(found)} times, once expected")
    return VDDQ_PARAM.sub(f".param vddq={vddq:.6g}", text)


def at_vddq(corner, vddq, folder):
    """The corner with VDDQ moved to vddq, through a header of its own in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    point = copy.copy(corner)
    point.vddq = float(f"{vddq:.6g}")
    point.header = folder / "header.spice"
    point.header.write_text(header_at_vddq(Path(corner.header).read_text(), point.vddq))
    return point


def rail_decision(decide, vddq):
    """The rail comparator's decision at VDDQ vddq, from decide(vddq), which returns it with its supply figures
    as railcmp.decide does."""
    try:
        decision, _ = decide(vddq)
    except (RuntimeError, ValueError, TypeError) as error:
        raise BenchError(f"rail comparator at VDDQ {vddq * 1e3:.2f} mV: {error}") from None
    if not isinstance(decision, (bool, np.bool_)):
        raise BenchError(f"the rail comparator gave {decision!r} at VDDQ {vddq * 1e3:.2f} mV, not a decision")
    return bool(decision)


def rail_threshold(decide, low, high, steps):
    """VDDQ at which decide turns high, by bisection between low and high, which must read low and high."""
    if rail_decision(decide, low) or not rail_decision(decide, high):
        raise BenchError(f"the rail comparator does not turn from low to high between VDDQ {low * 1e3:.1f} and "
                         f"{high * 1e3:.1f} mV")
    try:
        return railcmp.bisect(lambda vddq: rail_decision(decide, vddq), low, high, steps)
    except railcmp.BenchError as error:
        raise BenchError(f"rail comparator: {error}") from None


def threshold_edge(corner, folder, above):
    """The edge at the detector's own code with VDDQ above the rail comparator's threshold by above (V), at the
    corner's process, VDD and temperature."""
    folder = Path(folder)
    search = folder / "threshold"
    runs = itertools.count()

    def decide(vddq):
        return railcmp.decide(corner, vddq, search / f"run{next(runs):02d}")

    threshold = rail_threshold(decide, *THRESHOLD_SEARCH)
    point = at_vddq(corner, threshold + above, folder / "point")
    stages, code, rail_high = detector_code(point, folder)
    if not rail_high:
        raise BenchError(f"the rail comparator reads low at VDDQ {point.vddq * 1e3:.2f} mV, "
                         f"{above * 1e3:.3g} mV above its threshold {threshold * 1e3:.2f} mV")
    return {"threshold": threshold, "vddq": point.vddq, "stages": stages, "code": code, "rail_high": rail_high,
            "own": lane_held(point, folder / "own", code)}


# DRIVE STRENGTH

def drive_resistance(corner, folder, code):
    """Chord resistance at half of vddq, pull-down at the down code and pull-up at the up code, in ohm."""
    half = corner.vddq / 2
    lines = [f"vvdd vdd 0 {corner.vdd}", f"vvddq vddq 0 {corner.vddq}", *segment_sources(corner, code),
             f"ven en 0 dc {corner.vdd}", f"vhigh one 0 dc {corner.vdd}",
             f"xlow 0 en {segment_nets()} padl vdd vddq 0 txout",
             f"xhigh one en {segment_nets()} padh vdd vddq 0 txout",
             f"vpadl padl 0 dc {half}", f"vpadh padh 0 dc {half}",
             ".control", "set num_threads=1", "op",
             f"let ron_pd = {half}/abs(i(vpadl))",
             f"let ron_pu = {corner.vddq - half}/abs(i(vpadh))",
             "print ron_pd ron_pu", ".endc"]
    found = run_deck(corner, folder, "txout_ron", "\n".join(lines), ["ron_pd", "ron_pu"])
    return {"ron_pd": found["ron_pd"], "ron_pu": found["ron_pu"]}


# PIN AND PAD CAPACITANCE

def capacitances(corner, folder):
    """Charge over swing at din, en and the up and dn pins, and the pad's small-signal capacitance with en low, in
    fF."""
    full = DriveCode(CODES[-1], CODES[-1])
    edge = 40e-12
    steps = {"en": 1e-9, "din": 2e-9, **{pin: (3 + index) * 1e-9 for index, pin in enumerate(pins())}}
    stop = (3 + len(pins())) * 1e-9
    lines = [f"vvdd vdd 0 {corner.vdd}", f"vvddq vddq 0 {corner.vddq}"]
    lines += [f"vp{pin} {pin} 0 pwl(0 0 {at:.4g} 0 {at + edge:.4g} {corner.vdd})" for pin, at in steps.items()]
    lines += [f"xdut din en {segment_nets()} pad vdd vddq 0 txout", "cpad pad 0 1p",
              ".control", "set num_threads=1", f"tran 2p {stop:.4g}"]
    lines += [f"meas tran q_{pin} integ i(vp{pin}) from={at - 50e-12:.4g} to={at + 0.5e-9:.4g}"
              for pin, at in steps.items()]
    lines.append(".endc")
    found = run_deck(corner, folder, "txout_pins", "\n".join(lines), [f"q_{pin}" for pin in steps])
    result = {f"{pin}_cap_ff": abs(found[f"q_{pin}"]) / corner.vdd * 1e15 for pin in steps}

    frequency = 100e6
    lines = [f"vvdd vdd 0 {corner.vdd}", f"vvddq vddq 0 {corner.vddq}", *segment_sources(corner, full),
             "ven en 0 dc 0", "vdin din 0 dc 0", f"xdut din en {segment_nets()} pad vdd vddq 0 txout",
             f"vpad pad 0 dc {corner.vddq / 2} ac 1",
             ".control", "set num_threads=1", f"ac lin 1 {frequency:g} {frequency:g}",
             f"let pad_cap = abs(imag(i(vpad)))/(2*pi*{frequency:g})", "print pad_cap", ".endc"]
    result["pad_cap_ff"] = run_deck(corner, folder, "txout_padcap", "\n".join(lines), ["pad_cap"])["pad_cap"] * 1e15
    return result


# HIGH IMPEDANCE

def high_impedance(corner, folder):
    """Pad leakage at half of vddq, and how far a weakly held pad moves while din toggles, with en low or code
    0/0."""
    full = DriveCode(CODES[-1], CODES[-1])
    half = corner.vddq / 2
    victim, _ = patterns()
    zeros = " ".join(["zero"] * len(pins()))
    lines = [f"vvdd vdd 0 {corner.vdd}", f"vvddq vddq 0 {corner.vddq}", *segment_sources(corner, full),
             "vzero zero 0 dc 0", f"vone one 0 dc {corner.vdd}",
             f"xlow zero zero {segment_nets()} padl vdd vddq 0 txout",
             f"xhigh one zero {segment_nets()} padh vdd vddq 0 txout",
             f"xnone one one {zeros} padn vdd vddq 0 txout",
             f"vpadl padl 0 dc {half}", f"vpadh padh 0 dc {half}", f"vpadn padn 0 dc {half}",
             ".control", "set num_threads=1", "op",
             "let leak = max(max(abs(i(vpadl)), abs(i(vpadh))), abs(i(vpadn)))", "print leak", ".endc"]
    leak = run_deck(corner, folder, "txout_leak", "\n".join(lines), ["leak"])["leak"]

    lines = [f"vbench vdd_bench 0 {corner.vdd}", f"vvdd vdd 0 {corner.vdd}", f"vvddq vddq 0 {corner.vddq}",
             *segment_sources(corner, full), pwl("src", "src", victim, corner.vdd),
             "xbuf din src vdd_bench 0 sg13g2_buf_2",
             "vzero zero 0 dc 0", f"vone one 0 dc {corner.vdd}",
             f"xoff din zero {segment_nets()} pada vdd vddq 0 txout",
             f"xnone din one {zeros} padb vdd vddq 0 txout",
             "cpada pada 0 1p", "cpadb padb 0 1p",
             f"vhold hold 0 dc {half}", "rholda hold pada 10k", "rholdb hold padb 10k",
             ".control", "set num_threads=1", f"tran 5p {STOP:.4g}",
             f"meas tran a_max max v(pada) from={SETTLE:.4g}", f"meas tran a_min min v(pada) from={SETTLE:.4g}",
             f"meas tran b_max max v(padb) from={SETTLE:.4g}", f"meas tran b_min min v(padb) from={SETTLE:.4g}",
             ".endc"]
    found = run_deck(corner, folder, "txout_hiz", "\n".join(lines), ["a_max", "a_min", "b_max", "b_min"])
    move = max(found["a_max"] - found["a_min"], found["b_max"] - found["b_min"])
    return {"hiz_leak_ua": leak * 1e6, "hiz_move_mv": move * 1e3}


# REPORT

def characterise(corner, folder, whole=True):
    """Every txout figure, or with whole False only the edge at the detector's own code."""
    folder = Path(folder)
    stages, code, rail_high = detector_code(corner, folder)
    result = {"stages": stages, "code": code, "rail_high": rail_high}
    if not whole:
        result["own"] = lane_held(corner, folder / "own", code)
        return result
    with ThreadPoolExecutor(WORKERS) as pool:
        own = pool.submit(lane_held, corner, folder / "own", code)
        quiet = pool.submit(lane_held, corner, folder / "quiet", code, False)
        result["own"], result["quiet"] = own.result(), quiet.result()
    slicer_cap = slicer_input_cap(corner, folder)
    result["slicer_cap_ff"] = slicer_cap * 1e15
    result["codes"] = {each: figures(*wave, corner)
                       for each, wave in split_sweep(corner, folder, CODES, slicer_cap).items()}
    result.update(drive_resistance(corner, folder, code))
    result.update(capacitances(corner, folder))
    result.update(high_impedance(corner, folder))
    return result


def lane_codes(corner, folder, codes):
    """The lane-held edge at each of the given DriveCodes, two runs side by side."""
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = {code: pool.submit(lane_held, corner, Path(folder) / f"code{code.up}_{code.down}", code)
                for code in codes}
        return {code: run.result() for code, run in runs.items()}


def main():
    parser = argparse.ArgumentParser(description="txout into the channel")
    parser.add_argument("--own", action="store_true", help="only the edge at the detector's own code")
    parser.add_argument("--codes", type=DriveCode.parse, nargs="+", metavar="UP/DOWN",
                        help="only the lane-held edge at these driver codes (1 to 15 each), without the detector")
    parser.add_argument("--above-threshold-mv", type=float, metavar="MV",
                        help="with --own, VDDQ this far above the rail comparator's threshold at the corner's VDD")
    arguments = parser.parse_args()
    above = arguments.above_threshold_mv
    if above is not None and not (arguments.own and not arguments.codes and 0 < above <= 10):
        parser.error("--above-threshold-mv takes 0 to 10 mV and needs --own without --codes")
    errors = (spice.SimulationError, BenchError, measure.MeasurementError, pvtmap.PvtMapError, detector.BenchError)
    if arguments.codes:
        try:
            corner = spice.Corner()
            found = lane_codes(corner, corner.folder, arguments.codes)
        except errors as error:
            print(f"txout: {error}", file=sys.stderr)
            return 1
        for code, edges in found.items():
            print(f"rise_ps_code{code.up}_{code.down} = {edges['rise_ps']:.4g}")
            print(f"fall_ps_code{code.up}_{code.down} = {edges['fall_ps']:.4g}")
        return 0

    whole = not arguments.own
    try:
        corner = spice.Corner()
        if above is None:
            result = characterise(corner, corner.folder, whole)
        else:
            result = threshold_edge(corner, corner.folder, above * 1e-3)
    except errors as error:
        print(f"txout: {error}", file=sys.stderr)
        return 1

    code = result["code"]
    own = result["own"]
    if above is not None:
        print(f"threshold_ratio = {result['threshold'] / corner.vdd:.5f}")
        print(f"threshold_vddq_mv = {result['threshold'] * 1e3:.5g}")
        print(f"vddq_mv = {result['vddq'] * 1e3:.5g}")
    print(f"stages = {result['stages']}")
    print(f"up_code = {code.up}")
    print(f"down_code = {code.down}")
    print(f"rail_high = {int(result['rail_high'])}")
    print(f"edge_time_ps = {own['rise_ps']:.4g}")
    print(f"edge_time_ps = {own['fall_ps']:.4g}")
    print(f"rise_ps = {own['rise_ps']:.4g}")
    print(f"fall_ps = {own['fall_ps']:.4g}")
    if not whole:
        return 0
    print(f"rise_quiet_ps = {result['quiet']['rise_ps']:.4g}")
    print(f"fall_quiet_ps = {result['quiet']['fall_ps']:.4g}")
    print(f"delay_rise_ps = {own['delay_rise_ps']:.4g}")
    print(f"delay_fall_ps = {own['delay_fall_ps']:.4g}")
    print(f"ron_pd_ohm = {result['ron_pd']:.4g}")
    print(f"ron_pu_ohm = {result['ron_pu']:.4g}")
    print(f"predriver_energy_pj_per_bit = {own['predriver_energy']:.4g}")
    print(f"driver_energy_pj_per_bit = {own['driver_energy']:.4g}")
    print(f"slicer_cap_ff = {result['slicer_cap_ff']:.3g}")
    for name in ("pad_cap_ff", "din_cap_ff", "en_cap_ff", *(f"{pin}_cap_ff" for pin in pins())):
        print(f"{name} = {result[name]:.3g}")
    print(f"hiz_leak_ua = {result['hiz_leak_ua']:.3g}")
    print(f"hiz_move_mv = {result['hiz_move_mv']:.3g}")
    for code_, found in result["codes"].items():
        print(f"rise_ps_code{code_} = {found['rise_ps']:.4g}")
        print(f"fall_ps_code{code_} = {found['fall_ps']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
