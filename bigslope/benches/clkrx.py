import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bigslope import measure, spice
from bigslope.benches.drive import tie_nets

PARENTS = ["channel/channel.sp", "channel/supply.sp", "circuits/clkrx.sp"]
PDK_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_tiehi", "sg13g2_tielo")
WORKERS = 2

PERIOD_S = 1e-9
CYCLES = 12
SETTLE_CYCLES = 4
STEP_S = 2e-12
STATIC_MAXSTEP_S = 5e-12  # edges lag by up to 2 ps against a 2 ps step, the even-odd spread by under 0.05 ps

# TRIM CODE
LINES = 25
FINE_LINES = 2
SEGMENTS = 23
SEGMENT_UNITS = 4
TOP_SETTING = 95
MID_SETTING = 48
CHAIN_NODES = 32
GROUPS = 8

# A step walk holds each setting two cycles. Each changed line switches when the edges are
# estimated to be half a period either side of its units, so the change travels with the clock,
# and an edge counts for a setting only if it passed every changed unit clear of the switching.
WALK_HOLD_CYCLES = 3
WALK_MARGIN_S = 100e-12
WALK_STEP_S = 5e-12
WALK_SPLIT = 48
WALK_FIRST_CYCLES = 5
WALK_START_S = 2e-9   # clkamp and the chain start up from a quiet pad
LINE_DELAY_S = 50e-12   # kit buffer and ramp from the PWL corner to the switch's gate

# Clock loads of each branch at typical: eight data pins and the clock samplers
SLICERS_PER_BRANCH = 9
SLICER_PIN_F = 14.5e-15  # charge into one slicer clock pin over the full swing, bench pins at typical
CAPTURES_PER_BRANCH = 9
CAPTURE_CLK_F = 12.7e-15
CAPTURE_CLKB_F = 13.2e-15
BRANCH_WIRE_F = 10e-15
# Pad load of the clock samplers
CLOCK_SAMPLERS = 2
SLICER_PAD_F = 29.9e-15  # one slicer's pad pin with its sampling switch and hold capacitor, bench pins at typical


def stdcell_include(corner, cells=KIT_CELLS):
    """The kit's cell library, unless the netlist already brings every cell used here."""
    text = corner.netlist.read_text()
    if all(re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.I | re.M) for cell in cells):
        return ""
    return f'.include "{os.path.expandvars(PDK_CELLS)}"'


def drive_code(corner, folder):
    """The clock pin's DriveCode from the detector, the rail comparator and pvt_map at this corner."""
    from bigslope.benches import txout

    try:
        return txout.detector_code(corner, folder)[1]
    except RuntimeError as error:
        raise spice.SimulationError(f"driver code: {error}") from None


# DECK PARTS

# The lane's data clock and reset run from the ideal bench rail and drive nothing in these decks. They are left
# out, because the data clock's breakpoints alone add 5 percent to a static deck's time points.
IDLE_BENCH_SOURCES = ("vclki", "xbufi", "vrst", "xbufr")


def clock_pin(code):
    """The lane's clock pin: its TX rails and package, clk_q through the pin's split and dummy load, ser_mux and
    txout at the DriveCode, then the channel's clock line to the pad."""
    from bigslope import clockprobe

    rails = [line for line in clockprobe.rails_and_clocks() if line.split(" ", 1)[0] not in IDLE_BENCH_SOURCES]
    pin = clockprobe.clock_pin_and_channel(tie_nets(code))
    return "\n".join(rails + ["", "* TX CLOCK SPLIT"] + clockprobe.pin_clocks() + pin + [
        "* The lane's RX package and tie cells drive nothing here, since clkrx keeps the bench's quiet rails.",
        "* data lines held low by their idle drivers",
        "rquiet0 near0 vss_tx 80",
        "rquiet1 near1 vss_tx 80",
        "rquiet2 near2 vss_tx 80",
        "vpadsense cfar pad 0",
    ])


def branch_load(net, tag, capture_pin):
    """The slicer clock pins and capture stages of one clock, and its branch wire."""
    return "\n".join([
        f"cslicers_{tag} {net} 0 {SLICERS_PER_BRANCH * SLICER_PIN_F:.4g}",
        f"ccaptures_{tag} {net} 0 {CAPTURES_PER_BRANCH * capture_pin:.4g}",
        f"cwire_{tag} {net} 0 {BRANCH_WIRE_F:.4g}",
    ])


def sampler_pads(net):
    """The clock samplers' pad pins on the clock pad."""
    return f"csamplers_pad {net} 0 {CLOCK_SAMPLERS * SLICER_PAD_F:.4g}"


def line_levels(setting):
    """Trim line levels for a setting: skew0 and skew1 carry its two low bits, then one segment a four."""
    if isinstance(setting, bool) or not isinstance(setting, (int, np.integer)) or not 0 <= setting <= TOP_SETTING:
        raise spice.SimulationError(f"trim setting {setting!r} outside 0 to {TOP_SETTING}")
    fine = [bool(setting >> bit & 1) for bit in range(FINE_LINES)]
    return fine + [segment < setting // SEGMENT_UNITS for segment in range(SEGMENTS)]


def unit_nodes(line):
    """Chain nodes (1 to 32) of the units that a line switches, one entry a unit, as placed in clkrx."""
    if line == 0:
        return [CHAIN_NODES - 3]
    if line == 1:
        return [CHAIN_NODES - 2, CHAIN_NODES - 1]
    if not FINE_LINES <= line < LINES:
        raise spice.SimulationError(f"no trim line {line}")
    group = (line - FINE_LINES) % GROUPS
    return [4 * group + 1 + k for k in range(4)]


def units_on(setting, last_node):
    """Units switched on at a setting on chain nodes 1 to last_node."""
    levels = line_levels(setting)
    return sum(1 for line in range(LINES) if levels[line] for node in unit_nodes(line) if node <= last_node)


def static_lines(setting):
    return " ".join("skewhi" if level else "skewlo" for level in line_levels(setting))


def line_changes(schedule, offset=None):
    """For each change of a schedule [(time, setting)], the lines it switches and when.

    offset(node, before, after) gives the time after the change at which a line whose units sit on
    that node should switch; without it every line switches at the change."""
    if not schedule or schedule[0][0] != 0:
        raise spice.SimulationError("a trim schedule starts at time 0")
    changes = []
    for (_, before), (when, after) in zip(schedule, schedule[1:]):
        old, new = line_levels(before), line_levels(after)
        switched = []
        for line in range(LINES):
            if old[line] != new[line]:
                nodes = sorted(set(unit_nodes(line)))
                shift = offset((nodes[0] + nodes[-1]) / 2, before, after) if offset else 0.0
                switched.append((line, when + shift, new[line]))
        changes.append(switched)
    return changes


def stepped_lines(corner, schedule, offset=None, vdd_net="vdds"):
    """Kit buffers from PWL sources on the trim lines that the schedule changes; the others take tie cells."""
    changes = line_changes(schedule, offset)
    start = line_levels(schedule[0][1])
    points = {line: [(0.0, corner.vdd if start[line] else 0.0)] for line in range(LINES)}
    for switched in changes:
        for line, when, level in switched:
            if when <= points[line][-1][0]:
                raise spice.SimulationError(f"trim line {line} switches again before its last change")
            was = points[line][-1][1]
            points[line] += [(when, was), (when + 30e-12, corner.vdd if level else 0.0)]
    lines, nets = [], []
    for line in range(LINES):
        if len(points[line]) == 1:
            nets.append("skewhi" if start[line] else "skewlo")
            continue
        pwl = " ".join(f"{t:.6g} {v:.4g}" for t, v in points[line])
        lines += [f"vskew{line} skewsrc{line} 0 pwl({pwl})",
                  f"xbufskew{line} skew{line} skewsrc{line} {vdd_net} 0 sg13g2_buf_1",
                  f"cwskew{line} skew{line} 0 5f $ about 25 um of Metal2 from the logic"]
        nets.append(f"skew{line}")
    return "\n".join(lines), " ".join(nets), changes


def node_name(node):
    return f"xdut.t{node}"


def receiver_body(corner, code, skew_nets, extra="", enable=True, cycles=CYCLES, name="clkrx",
                  rail=None, step=STEP_S, probes=(), only_written=False, maxstep=None):
    stop = cycles * PERIOD_S
    start = SETTLE_CYCLES * PERIOD_S
    en_level = corner.vdd if enable else 0.0
    written = ["v(pad)", "v(vref)", "v(clk)", "v(clkb)", "i(vpadsense)"] + [f"v({net})" for net in probes]
    saved = [".save " + " ".join(written + ["i(vddrx)"])] if only_written else []
    return "\n".join([
        f"vdds vdds 0 {corner.vdd}",
        rail or f"vddrx vddrx 0 {corner.vdd}",
        f"vddq vddq 0 {corner.vddq}",
        "xvref vddq vref 0 vrefgen",
        f"venin enin 0 {en_level}",
        "xbufen en enin vdds 0 sg13g2_buf_8",
        # the start every deck with clkrx needs (lane.CLKRX_START)
        ".options rshunt=1e12",
        f".nodeset v(en)={en_level}",
        "xskewhi skewhi vdds 0 sg13g2_tiehi",
        "xskewlo skewlo vdds 0 sg13g2_tielo",
        extra,
        clock_pin(code),
        f"xdut pad vref en {skew_nets} clk clkb vddrx 0 clkrx",
        sampler_pads("pad"),
        branch_load("clk", "clk", CAPTURE_CLK_F),
        branch_load("clkb", "clkb", CAPTURE_CLKB_F),
        *saved,
        f".tran {step:.4g} {stop:.4g} 0 {maxstep or step:.4g}",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran charge_vdd integ i(vddrx) from={start:.4g} to={stop:.4g}",
        f"wrdata {name}.txt " + " ".join(written),
        ".endc",
    ])


def run_receiver(corner, folder, name, body, probes=0):
    text = spice.deck(f"clkrx {name}", corner, PARENTS, stdcell_include(corner) + "\n" + body)
    found = spice.measures(spice.run(name, text, folder))
    if "charge_vdd" not in found:
        raise spice.SimulationError(f"clkrx {name}: supply charge not measured")
    time, waves = spice.read_wrdata(Path(folder) / f"{name}.txt", 5 + probes)
    return found, time, waves


# MEASUREMENTS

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


def paired_delays(reference, edges):
    """Delay of the n-th output edge after the n-th input edge, for delays longer than a period.

    Both edge lists must count from a quiet start, so that the first output edge answers the first
    input edge."""
    reference, edges = np.asarray(reference, dtype=float), np.asarray(edges, dtype=float)
    if reference.size == 0 or edges.size == 0:
        raise spice.SimulationError("no edges to pair")
    if edges.size > reference.size:
        raise spice.SimulationError("more output edges than input edges")
    found = edges - reference[:edges.size]
    if np.any(found <= 0):
        raise spice.SimulationError("an output edge comes before its input edge")
    return found


def duty(rise, fall):
    """Mean high time less mean low time of a clock, from its crossings."""
    high = delays(rise, fall, PERIOD_S)
    low = delays(fall, rise, PERIOD_S)
    return float(np.mean(high) - np.mean(low))


def skew(clk_rise, clk_fall, clkb_rise, clkb_fall):
    """clkb crossing less clk crossing on each edge; the larger in size, with its sign. A clk edge pairs with the
    nearest clkb edge within a quarter period, so an edge whose partner falls past the end of a run is left out."""
    terms = []
    for clk_edges, clkb_edges in ((clk_rise, clkb_fall), (clk_fall, clkb_rise)):
        pairs = [clkb_edges[np.argmin(np.abs(clkb_edges - when))] - when for when in clk_edges] if clkb_edges.size else []
        pairs = [pair for pair in pairs if abs(pair) < PERIOD_S / 4]
        if not pairs:
            raise spice.SimulationError("clkb has no edge near clk")
        terms.append(float(np.mean(pairs)))
    return max(terms, key=abs)


def clock_edges(time, pad, vref, clk, clkb, vdd):
    level = float(np.mean(vref))
    edges = {
        "pad_rise": crossings(time, pad, level, True), "pad_fall": crossings(time, pad, level, False),
        "clk_rise": crossings(time, clk, vdd / 2, True), "clk_fall": crossings(time, clk, vdd / 2, False),
        "clkb_rise": crossings(time, clkb, vdd / 2, True), "clkb_fall": crossings(time, clkb, vdd / 2, False),
    }
    for name in ("pad_rise", "clk_rise", "clkb_rise"):
        if edges[name].size < 2:
            raise spice.SimulationError(f"{name.split('_')[0]} does not toggle")
    return edges


def clock_shape(edges, start):
    """The pad's and clk's duty errors and the clk-to-clkb skew from the edges after start, in seconds."""
    late = {name: value[value >= start] for name, value in edges.items()}
    return {
        "pad_duty_error": duty(late["pad_rise"], late["pad_fall"]),
        "duty_error": duty(late["clk_rise"], late["clk_fall"]),
        "skew": skew(late["clk_rise"], late["clk_fall"], late["clkb_rise"], late["clkb_fall"]),
    }


def spread(edges, start):
    """Odd sampling edge (clkb rising) less half a period after the even one (clk rising), from start on."""
    late = {name: value[value >= start] for name, value in edges.items()}
    try:
        return measure.even_odd_spread(late["clk_rise"], late["clkb_rise"], PERIOD_S)
    except measure.MeasurementError as error:
        raise spice.SimulationError(f"even and odd clocks: {error}") from None


def all_crossings(time, value, level):
    """Crossings of level in both directions, in time order."""
    return np.sort(np.concatenate([crossings(time, value, level, True), crossings(time, value, level, False)]))


def follow(start, stages, hops, tolerance=PERIOD_S / 4):
    """Each start edge's crossing at every stage in turn: the crossing nearest to the time at the stage before
    plus that hop's expected delay. Where none lies within tolerance the edge was lost, and it and its later
    stages are nan. Returns one row an edge and one column a stage."""
    start = np.asarray(start, dtype=float)
    if len(stages) != len(hops):
        raise spice.SimulationError(f"{len(stages)} stages but {len(hops)} hop delays")
    table = np.full((start.size, len(stages)), np.nan)
    current = start
    for column, (edges, hop) in enumerate(zip(stages, hops)):
        edges = np.asarray(edges, dtype=float)
        if edges.size == 0:
            raise spice.SimulationError(f"stage {column + 1} has no crossing")
        distance = np.abs(edges[None, :] - (current + hop)[:, None])
        distance = np.where(np.isnan(distance), np.inf, distance)
        nearest = np.argmin(distance, axis=1)
        found = edges[nearest]
        current = np.where(distance[np.arange(start.size), nearest] <= tolerance, found, np.nan)
        table[:, column] = current
    return table


def expected_hops(node_delay, rise_delay, fall_delay):
    """Hop delays pad to node 1, node to node, and node 32 to clk, from a run at setting 0, for rising and
    for falling pad edges."""
    if len(node_delay) != CHAIN_NODES + 1:
        raise spice.SimulationError("hops need every chain node's delay")
    chain = list(np.diff(node_delay))
    return chain + [rise_delay - node_delay[-1]], chain + [fall_delay - node_delay[-1]]


def followed(time, pad, vref, clk, clkb, nodes, vdd, hops):
    """Clock edges and each pad edge's passing times at every chain node and at clk, rising and falling."""
    edges = clock_edges(time, pad, vref, clk, clkb, vdd)
    missing = [node for node in range(1, CHAIN_NODES + 1) if node not in nodes]
    if missing:
        raise spice.SimulationError(f"no waveform of chain node t{missing[0]}")
    chain = [all_crossings(time, nodes[node], vdd / 2) for node in range(1, CHAIN_NODES + 1)]
    rise = follow(edges["pad_rise"], chain + [edges["clk_rise"]], hops[0])
    fall = follow(edges["pad_fall"], chain + [edges["clk_fall"]], hops[1])
    return edges, rise, fall


def followed_delay(time, pad, vref, clk, clkb, nodes, vdd, hops, start):
    """Mean delay from the pad's rising crossings after start to clk, each edge followed through the chain, so
    that a pulse lost at start-up shifts no pairing."""
    edges, rise, _ = followed(time, pad, vref, clk, clkb, nodes, vdd, hops)
    delay = rise[:, -1] - edges["pad_rise"]
    keep = (edges["pad_rise"] >= start) & np.isfinite(delay)
    if not keep.any():
        raise spice.SimulationError("no pad edge reaches clk after the start")
    return float(np.mean(delay[keep]))


def walk_figures(time, pad, vref, clk, clkb, vdd, schedule, changes, nodes, margin, hops, start=0.0,
                 line_delay=LINE_DELAY_S):
    """Delay, duty error and skew at each setting of a trim walk.

    changes holds, for each change after the first entry, the lines switched as (line, time, level),
    nodes the waveform of every chain node, and hops the expected hop delays (expected_hops). Each pad edge is
    followed through the chain, so its passing time at every unit is known and a lost pulse drops only its own
    edges. A line takes effect line_delay after its PWL corner. Edges that leave the pad before start are not
    counted."""
    if len(changes) != len(schedule) - 1:
        raise spice.SimulationError("the line changes do not match the schedule")
    edges, rise_table, fall_table = followed(time, pad, vref, clk, clkb, nodes, vdd, hops)
    rise = rise_table[:, -1] - edges["pad_rise"]
    fall = fall_table[:, -1] - edges["pad_fall"]

    def clear(switched, after):
        """Edges that passed every unit of the switched lines after (or before) the switching."""
        keep_rise, keep_fall = np.isfinite(rise), np.isfinite(fall)
        for line, when, _ in switched:
            effect = when + line_delay
            for node in set(unit_nodes(line)):
                rises, falls = rise_table[:, node - 1], fall_table[:, node - 1]
                with np.errstate(invalid="ignore"):
                    if after:
                        keep_rise &= rises >= effect + margin
                        keep_fall &= falls >= effect + margin
                    else:
                        keep_rise &= rises < effect - margin
                        keep_fall &= falls < effect - margin
        return keep_rise, keep_fall

    pad_duty = duty(edges["pad_rise"], edges["pad_fall"])
    result = []
    for index, (_, setting) in enumerate(schedule):
        keep_rise = (edges["pad_rise"] >= start) & np.isfinite(rise)
        keep_fall = (edges["pad_fall"] >= start) & np.isfinite(fall)
        if index > 0:
            rises, falls = clear(changes[index - 1], True)
            keep_rise &= rises
            keep_fall &= falls
        if index + 1 < len(schedule):
            rises, falls = clear(changes[index], False)
            keep_rise &= rises
            keep_fall &= falls
        if not keep_rise.any() or not keep_fall.any():
            counted = (edges["pad_rise"] >= start) & (edges["pad_rise"] >= schedule[index][0])
            if index + 1 < len(schedule):
                counted &= edges["pad_rise"] < schedule[index + 1][0]
            raise spice.SimulationError(f"no clk edge sees setting {setting} alone ({int(counted.sum())} rising "
                                        f"pad edges in its time, delays {np.round(rise[counted] * 1e12).tolist()} ps)")
        rise_delay, fall_delay = float(np.mean(rise[keep_rise])), float(np.mean(fall[keep_fall]))
        clk_rise = rise_table[keep_rise, -1]
        clk_fall = fall_table[keep_fall, -1]
        result.append({
            "setting": setting,
            "delay": rise_delay,
            "delay_fall": fall_delay,
            "duty_error": pad_duty + 2 * (fall_delay - rise_delay),
            "skew": skew(clk_rise, clk_fall, edges["clkb_rise"], edges["clkb_fall"]),
        })
    return result


def steps(table):
    """Delay steps between consecutive settings of one or more walks; needs every pair once."""
    by_setting = {}
    for row in table:
        by_setting.setdefault(row["setting"], []).append(row["delay"])
    settings = sorted(by_setting)
    if settings != list(range(settings[0], settings[-1] + 1)) or len(settings) < 2:
        raise spice.SimulationError("the walks leave a gap in the settings")
    delay = np.array([np.mean(by_setting[setting]) for setting in settings])
    return settings, delay, np.diff(delay)


def pulse_widths(rise, fall):
    """Narrowest high pulse and narrowest low pulse of a clock, from its crossings."""
    high = [later[0] - when for when in rise if (later := fall[fall > when]).size]
    low = [later[0] - when for when in fall if (later := rise[rise > when]).size]
    if not high or not low:
        raise spice.SimulationError("clock has no whole pulse")
    return float(min(high)), float(min(low))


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


def edge_time(time, value, low, high, start):
    """Mean 20-80 percent rise time of a waveform between low and high."""
    keep = time >= start
    time, value = time[keep], value[keep]
    span = high - low
    rise20 = crossings(time, value, low + 0.2 * span, True)
    rise80 = crossings(time, value, low + 0.8 * span, True)
    return float(np.mean(delays(rise20, rise80, PERIOD_S / 2)))


# RUNS

def walk_schedule(settings, hold_cycles, first_cycles=SETTLE_CYCLES, phases=(0.0,)):
    """The first setting until first_cycles, then one setting every hold_cycles; the changes at phases in turn."""
    schedule = [(0.0, settings[0])]
    for index, (before, setting) in enumerate(zip(settings, settings[1:])):
        if abs(setting - before) != 1:
            raise spice.SimulationError(f"a walk moves one step at a time, not {before} to {setting}")
        phase = phases[index % len(phases)]
        schedule.append(((first_cycles + index * hold_cycles) * PERIOD_S + phase, setting))
    return schedule


def travel_offset(node_delay, unit_delay):
    """Line timing for a walk whose changes travel with the clock.

    node_delay[k] is the delay from the pad to chain node k at setting 0, and unit_delay what one unit
    adds. A line on node k then switches that long after the change, plus the units already on up to
    that node, so that it lands between the pad edges either side of the change."""
    if len(node_delay) != CHAIN_NODES + 1 or unit_delay <= 0:
        raise spice.SimulationError("travelling changes need every chain node's delay and a positive unit")

    def offset(node, before, after):
        low, high = int(np.floor(node)), int(np.ceil(node))
        base = (node_delay[low] + node_delay[high]) / 2
        units = (units_on(before, high) + units_on(after, high)) / 2
        return base + units * unit_delay - LINE_DELAY_S

    return offset


def walk(corner, folder, code, name, settings, hold=WALK_HOLD_CYCLES, first=SETTLE_CYCLES, phases=(0.0,),
         step=STEP_S, offset=None, probe=False):
    """A trim walk through settings with the changing lines driven by kit buffers."""
    schedule = walk_schedule(settings, hold, first, phases)
    cycles = first + (len(settings) - 1) * hold + hold
    if offset:
        cycles += int(np.ceil(offset(CHAIN_NODES, settings[-1], settings[-1]) / PERIOD_S))
    drivers, nets, changes = stepped_lines(corner, schedule, offset)
    probes = [node_name(node) for node in range(1, CHAIN_NODES + 1)] if probe else []
    body = receiver_body(corner, code, nets, drivers, cycles=cycles, name=name, step=step, probes=probes)
    _, time, waves = run_receiver(corner, folder, name, body, len(probes))
    nodes = {node: waves[4 + node] for node in range(1, CHAIN_NODES + 1)} if probe else {}
    return schedule, changes, time, waves[:5], nodes


def chain_delays(time, pad, vref, nodes, clk, vdd, start):
    """Delays from the pad to each chain node and to clk, hop by hop: each edge after start to the first later
    crossing of the next stage. Counting from rest would miscount, because the output stage can swallow the
    narrow first pulse after start-up even at setting 0. t1 follows the pad in phase and clk rises as t32
    falls. Returns the node delays (0 for the pad, then nodes 1 to 32) and clk's rising and falling delays."""
    level = float(np.mean(vref))
    pad_rise = crossings(time, pad, level, True)
    first = crossings(time, nodes[1], vdd / 2, True)
    found = [0.0, float(np.mean(delays(pad_rise[pad_rise >= start], first, PERIOD_S)))]
    for node in range(2, CHAIN_NODES + 1):
        before = all_crossings(time, nodes[node - 1], vdd / 2)
        after = all_crossings(time, nodes[node], vdd / 2)
        if after.size == 0 or before.size == 0:
            raise spice.SimulationError(f"chain node t{node} does not toggle")
        found.append(found[-1] + float(np.mean(delays(before[before >= start], after, PERIOD_S / 2))))
    last_fall = crossings(time, nodes[CHAIN_NODES], vdd / 2, False)
    last_rise = crossings(time, nodes[CHAIN_NODES], vdd / 2, True)
    clk_rise = found[-1] + float(np.mean(delays(last_fall[last_fall >= start], crossings(time, clk, vdd / 2, True),
                                                PERIOD_S)))
    clk_fall = found[-1] + float(np.mean(delays(last_rise[last_rise >= start], crossings(time, clk, vdd / 2, False),
                                                PERIOD_S)))
    return found, clk_rise, clk_fall


def characterise(corner, folder):
    """clkrx driven through the clock pin and channel at the corner's code; figures in ps, pJ and fF."""
    folder = Path(folder)
    code = drive_code(corner, folder / "code")
    probes = [node_name(node) for node in range(1, CHAIN_NODES + 1)]

    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {
            "zero": pool.submit(run_receiver, corner, folder / "zero", "zero",
                                receiver_body(corner, code, static_lines(0), name="zero", probes=probes),
                                len(probes)),
            "mid": pool.submit(run_receiver, corner, folder / "mid", "mid",
                               receiver_body(corner, code, static_lines(MID_SETTING), name="mid", probes=probes),
                               len(probes)),
        }
        results = {name: job.result() for name, job in jobs.items()}

    start = SETTLE_CYCLES * PERIOD_S
    _, time, (pad, vref, clk, clkb, current, *chain) = results["zero"]
    pad_cap = pad_capacitance(time, pad, current, corner.vddq, start)
    pad_edge = edge_time(time, pad, 0.0, corner.vddq, start)
    node_delay, rise_delay, fall_delay = chain_delays(time, pad, vref, dict(zip(range(1, CHAIN_NODES + 1), chain)),
                                                      clk, corner.vdd, start)
    # clk's own edges once the chain has filled behind the first pulses
    zero_edges = clock_edges(time, pad, vref, clk, clkb, corner.vdd)
    zero = clock_shape(zero_edges, start + rise_delay)
    zero.update(delay=rise_delay, delay_fall=fall_delay, spread=spread(zero_edges, start + rise_delay))

    # Changes fall midway between pad crossings.
    pad_rise = crossings(time, pad, float(np.mean(vref)), True)
    phase = float(pad_rise[0] % PERIOD_S) + PERIOD_S / 4

    # At slow a high setting can swallow the narrow first pulse after start-up, so the mid run's edges are
    # followed through the chain from the pad instead of being counted from rest.
    hops = expected_hops(node_delay, zero["delay"], zero["delay_fall"])
    found, time, (pad, vref, clk, clkb, _, *chain) = results["mid"]
    mid_nodes = dict(zip(range(1, CHAIN_NODES + 1), chain))
    mid_delay = followed_delay(time, pad, vref, clk, clkb, mid_nodes, corner.vdd, hops, start)
    mid_edges = clock_edges(time, pad, vref, clk, clkb, corner.vdd)
    mid = clock_shape(mid_edges, start + mid_delay)
    mid.update(delay=mid_delay, spread=spread(mid_edges, start + mid_delay))
    energy = -found["charge_vdd"] * corner.vdd / (CYCLES - SETTLE_CYCLES)
    offset = travel_offset(node_delay, (mid["delay"] - zero["delay"]) / MID_SETTING)

    lower = list(range(0, WALK_SPLIT + 1))
    upper = list(range(WALK_SPLIT, TOP_SETTING + 1))
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {
            "lower": pool.submit(walk, corner, folder / "lower", code, "lower", lower, first=WALK_FIRST_CYCLES,
                                 phases=(phase,), step=WALK_STEP_S, offset=offset, probe=True),
            "upper": pool.submit(walk, corner, folder / "upper", code, "upper", upper, first=WALK_FIRST_CYCLES,
                                 phases=(phase,), step=WALK_STEP_S, offset=offset, probe=True),
            "parked": pool.submit(disabled, corner, folder / "parked", code),
            "top": pool.submit(run_receiver, corner, folder / "top", "top",
                               receiver_body(corner, code, static_lines(TOP_SETTING), name="top", probes=probes),
                               len(probes)),
        }
        results.update({name: job.result() for name, job in jobs.items()})

    _, time, (pad, vref, clk, clkb, _, *chain) = results["top"]
    top_delay = followed_delay(time, pad, vref, clk, clkb, dict(zip(range(1, CHAIN_NODES + 1), chain)), corner.vdd,
                               hops, start)
    top_edges = clock_edges(time, pad, vref, clk, clkb, corner.vdd)
    top = clock_shape(top_edges, start + top_delay)
    top["spread"] = spread(top_edges, start + top_delay)

    table = []
    for name in ("lower", "upper"):
        schedule, changes, time, (pad, vref, clk, clkb, _), nodes = results[name]
        table += walk_figures(time, pad, vref, clk, clkb, corner.vdd, schedule, changes, nodes, WALK_MARGIN_S,
                              hops, start=WALK_START_S)
    settings, delay, step = steps(table)
    if settings[0] != 0 or settings[-1] != TOP_SETTING:
        raise spice.SimulationError("the walks do not cover every setting")
    duty_errors = [row["duty_error"] for row in table] + [zero["duty_error"], mid["duty_error"], top["duty_error"]]
    skews = [row["skew"] for row in table] + [zero["skew"], mid["skew"], top["skew"]]

    return {
        "up_code": code.up,
        "down_code": code.down,
        "delay_ps": zero["delay"] * 1e12,
        "delay_fall_ps": zero["delay_fall"] * 1e12,
        "range_ps": (delay[-1] - delay[0]) * 1e12,
        "step_max_ps": float(np.max(step)) * 1e12,
        "step_min_ps": float(np.min(step)) * 1e12,
        "step_max_setting": int(settings[int(np.argmax(step)) + 1]),
        "step_min_setting": int(settings[int(np.argmin(step)) + 1]),
        "duty_error_ps": zero["duty_error"] * 1e12,
        "duty_error_worst_ps": max(duty_errors, key=abs) * 1e12,
        "skew_ps": zero["skew"] * 1e12,
        "skew_worst_ps": max(skews, key=abs) * 1e12,
        "even_odd_spread_ps": measure.worst([zero["spread"], mid["spread"], top["spread"]]) * 1e12,
        "mid_delay_ps": mid["delay"] * 1e12,
        "energy_pj_per_cycle": energy * 1e12,
        "pad_duty_error_ps": zero["pad_duty_error"] * 1e12,
        "pad_cap_ff": pad_cap * 1e15,
        "pad_edge_ps": pad_edge * 1e12,
        "clk_load_ff": (SLICERS_PER_BRANCH * SLICER_PIN_F + CAPTURES_PER_BRANCH * CAPTURE_CLK_F + BRANCH_WIRE_F) * 1e15,
        "clkb_load_ff": (SLICERS_PER_BRANCH * SLICER_PIN_F + CAPTURES_PER_BRANCH * CAPTURE_CLKB_F + BRANCH_WIRE_F) * 1e15,
        **results["parked"],
    }


def disabled(corner, folder, code):
    """Supply current and clock levels with en low while the pad keeps toggling."""
    cycles = SETTLE_CYCLES + 2
    body = receiver_body(corner, code, static_lines(MID_SETTING), enable=False, cycles=cycles, name="parked")
    found, time, (_, _, clk, clkb, _) = run_receiver(corner, folder, "parked", body)
    settled = time >= SETTLE_CYCLES * PERIOD_S
    return {
        "disabled_current_ua": -found["charge_vdd"] / (2 * PERIOD_S) * 1e6,
        "disabled_clk_max_v": float(np.max(clk[settled])),
        "disabled_clkb_max_v": float(np.max(clkb[settled])),
    }


def static(corner, folder):
    """The shortest clkrx run for crossed corners: static runs at settings 0, 48 and 95, each edge followed
    through the chain from the pad. Figures in ps."""
    folder = Path(folder)
    code = drive_code(corner, folder / "code")
    probes = [node_name(node) for node in range(1, CHAIN_NODES + 1)]
    settings = (0, MID_SETTING, TOP_SETTING)
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_receiver, corner, folder / f"static{setting}", f"static{setting}",
                            receiver_body(corner, code, static_lines(setting), name=f"static{setting}",
                                          probes=probes, only_written=True, maxstep=STATIC_MAXSTEP_S), len(probes))
                for setting in settings]
        results = [job.result() for job in jobs]

    start = SETTLE_CYCLES * PERIOD_S
    _, time, (pad, vref, clk, clkb, _, *chain) = results[0]
    node_delay, rise_delay, fall_delay = chain_delays(time, pad, vref, dict(zip(range(1, CHAIN_NODES + 1), chain)),
                                                      clk, corner.vdd, start)
    hops = expected_hops(node_delay, rise_delay, fall_delay)
    figures = {"up_code": code.up, "down_code": code.down}
    shapes, narrowest, spreads = [], [], []
    for setting, (_, time, (pad, vref, clk, clkb, _, *chain)) in zip(settings, results):
        nodes = dict(zip(range(1, CHAIN_NODES + 1), chain))
        delay = followed_delay(time, pad, vref, clk, clkb, nodes, corner.vdd, hops, start)
        figures[f"delay_{setting}_ps"] = delay * 1e12
        # clk's own edges from the settle time on, once the chain has filled behind the first pulses
        edges = clock_edges(time, pad, vref, clk, clkb, corner.vdd)
        shapes.append(clock_shape(edges, start + delay))
        late_rise, late_fall = edges["clk_rise"], edges["clk_fall"]
        filled = start + delay
        spreads.append(spread(edges, filled))
        narrowest.append(min(pulse_widths(late_rise[late_rise >= filled], late_fall[late_fall >= filled])))
        late_rise, late_fall = edges["clkb_rise"], edges["clkb_fall"]
        narrowest.append(min(pulse_widths(late_rise[late_rise >= filled], late_fall[late_fall >= filled])))
    figures["range_ps"] = figures[f"delay_{TOP_SETTING}_ps"] - figures["delay_0_ps"]
    figures["mean_step_ps"] = figures["range_ps"] / TOP_SETTING
    figures["duty_error_worst_ps"] = max((shape["duty_error"] for shape in shapes), key=abs) * 1e12
    figures["skew_worst_ps"] = max((shape["skew"] for shape in shapes), key=abs) * 1e12
    figures["narrowest_pulse_ps"] = min(narrowest) * 1e12
    figures["even_odd_spread_ps"] = measure.worst(spreads) * 1e12
    return figures


def main():
    def work():
        corner = spice.Corner()
        if "--static" in sys.argv[1:]:
            return static(corner, corner.folder / "clkrx")
        return characterise(corner, corner.folder / "clkrx")

    return spice.report("clkrx bench", work, (spice.SimulationError,))


if __name__ == "__main__":
    sys.exit(main())
