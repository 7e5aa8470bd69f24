"""Real-number model parameters from the blocks simulated at one corner, written as params.svh."""

import argparse
import json
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bigslope import clockprobe, measure, model_params, pvtmap, skew, spice, thermometer
from bigslope.benches import clockpath, detector, slicer, slicer_timing, steps, txout
from bigslope.model_params import Figures, ParamsError
from bigslope.prbs import prbs7

UI = 500e-12
UI_PS = 500.0

# Slicer trim: each bank's binary bits and four codes that combine them, every threshold found to RESOLUTION_MV
TRIM_CODES = (1, 2, 3, 4, 8, 12, 16, 24, 31)
RESOLUTION_MV = 0.25
OFFSET_WINDOW_MV = 64.0
MOVE_PER_CODE_MV = 12.0        # widest move a code seen at any corner, with room
MOVE_WINDOW_MV = {"slicer": 200.0, "clksampler": 400.0}
PAD_SIDE, REFERENCE_SIDE = "lower", "raise"

# RX rail cases for the slopes, each a trim sweep of two windows in one deck
RAIL_SHARE = 0.05
RAIL_SETTINGS = (0, model_params.SKEW_MIDDLE)
RAIL_STOP = clockpath.SWEEP_START + len(RAIL_SETTINGS) * clockpath.HOLD_CYCLES * clockpath.PERIOD

# Clock path against temperature: one clock deck at the middle setting at the other end of the range
TEMP_SETTING = model_params.SKEW_MIDDLE
COLD_C, HOT_C = -40.0, 105.0
TEMP_SPLIT_C = 65.0

# ASSUMPTIONS
NOISE_MV = model_params.NOISE_MV
RX_RAIL_NOISE_MV = model_params.RX_RAIL_NOISE_MV
SLICER_SIGMA_MV = model_params.SLICER_SIGMA_MV


class CharacteriseError(RuntimeError):
    """A block run failed or gave a figure that the model can't take."""


# CORNER AT ANOTHER TEMPERATURE

class Shifted:
    """The same process and rails as a corner at another temperature. The header is copied with a second .temp
    line at its end, because ngspice takes the last .temp of a deck and ignores .options temp beside one."""

    def __init__(self, corner, temp, folder):
        if not -60 <= temp <= 175:
            raise CharacteriseError(f"temperature {temp} C is out of reach")
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        self.header = folder / "header.spice"
        self.header.write_text(corner.header.read_text().rstrip("\n") + f"\n.temp {temp:g}\n")
        self.netlist = corner.netlist
        self.folder = folder
        self.name = f"{corner.name}_{temp:g}c"
        self.process = corner.process
        self.vdd = corner.vdd
        self.vddq = corner.vddq
        self.temp = float(temp)
        self.seed = corner.seed


# TX TIMING

# ld_clk rises near 6, 10, 14, 18 and 22 ns after the retimed reset, enough for the launch edge after 9 ns and the
# period check on the last four edges
LAUNCH_STOP = 24e-9


def launch_body():
    """TX clocks and one serialiser from reset, for the ld_clk edges that time the probe's data."""
    zeros = " ".join(["txlo"] * clockprobe.WORD_BITS)
    return "\n".join(clockprobe.rails_and_clocks() + clockprobe.tx_clocks(False) + [
        clockprobe.CLKRX_START[0],
        "",
        "* SERIALISER",
        f"xser {zeros} clkd clkdb txhi rst_n ld_clk dout vdd_ser vss_tx ser8to1",
        "cdout dout vss_tx 15f",
    ])


def ld_clk_edges(time, ld_clk, vdd, stop):
    """Rising and falling ld_clk edges, the rising ones carried on at the measured period past the run."""
    rises = measure.crossings(time, ld_clk, vdd / 2)
    falls = measure.crossings(time, ld_clk, vdd / 2, rising=False)
    try:
        carried = clockprobe.carried_rises(rises, stop)
    except spice.SimulationError as error:
        raise CharacteriseError(str(error)) from None
    return carried, [float(edge) for edge in falls]


def launch_edges(corner, folder):
    folder = Path(folder)
    text = spice.deck("ld_clk edges", corner, clockprobe.PARENTS,
                      launch_body() + clockprobe.control(LAUNCH_STOP, "timing.txt", ["v(ld_clk)"],
                                                         clockprobe.FAST_STEP))
    run_deck("timing", text, folder)
    time, (ld_clk,) = spice.read_wrdata(folder / "timing.txt", 1)
    return ld_clk_edges(time, ld_clk, corner.vdd, LAUNCH_STOP)


# DETECTOR

def detector_hold(time, start, tx_clk, therm, vdd):
    """Start rising to the last move of the thermometer before the first capture edge, in s."""
    half = vdd / 2
    tx_edges = measure.crossings(time, tx_clk, half)
    rises = measure.crossings(time, start, half)
    capture = detector.ENABLE_EDGES[0] + 1
    if len(tx_edges) <= capture or rises.size == 0:
        raise CharacteriseError(f"detector: tx_clk rose {len(tx_edges)} times and start {rises.size} times")
    sample = tx_edges[capture] - detector.CAPTURE_LEAD
    return thermometer.held_time(time, therm, vdd, float(rises[0]), sample) - float(rises[0])


def detector_figures(corner, folder):
    found = detector.count(corner, folder)
    time, waves = spice.read_wrdata(Path(folder) / "detector_count" / "detector.txt", len(detector.COUNT_WAVES))
    hold = detector_hold(time, waves[0], waves[1], waves[2:], corner.vdd)
    code, rail_high = txout.mapped_code(corner, folder, found)
    return {"stages": found["stages"], "therm_bits": found["therm_bits"], "start_to_held_ns": hold * 1e9,
            "code": code, "rail_high": rail_high}


# SLICER TRIM

def bisection_steps(window_mv):
    return max(1, math.ceil(math.log2(window_mv / RESOLUTION_MV)))


def slicer_offset(corner, folder, cell="slicer"):
    bench = slicer.Bench(corner, Path(folder), cell)
    window = OFFSET_WINDOW_MV / 1e3
    offset = bench.threshold(0, -window, window, bisection_steps(2 * OFFSET_WINDOW_MV))
    if abs(offset) > window - 2 * RESOLUTION_MV / 1e3:
        raise CharacteriseError(f"untrimmed slicer offset at the edge of its {OFFSET_WINDOW_MV:g} mV window")
    return offset * 1e3, bench.shift


def trim_moves(corner, folder, bank, offset_mv, shift, codes=TRIM_CODES, cell="slicer"):
    """Threshold move from the untrimmed offset for each code of one bank of a slicer or clock sampler, in mV, as a
    positive number."""
    bench = slicer.Bench(corner, Path(folder), cell)
    bench.shift = shift
    moves = {}
    for code in codes:
        reach = min(code * MOVE_PER_CODE_MV + 4.0, MOVE_WINDOW_MV[cell])
        margin = 1.0
        if bank == PAD_SIDE:
            low, high, trim = offset_mv - reach, offset_mv + margin, slicer.SIGN | code
        else:
            low, high, trim = offset_mv - margin, offset_mv + reach, code
        found = bench.threshold(trim, low / 1e3, high / 1e3, bisection_steps(reach + margin)) * 1e3
        if min(found - low, high - found) < 2 * RESOLUTION_MV:
            raise CharacteriseError(f"{cell} trim {bank} code {code}: threshold at the edge of its window")
        move = offset_mv - found if bank == PAD_SIDE else found - offset_mv
        if move <= 0:
            raise CharacteriseError(f"{cell} trim {bank} code {code} moves the threshold {move:.2f} mV the wrong way")
        moves[code] = move
    return moves


def bit_sum(moves, code):
    return sum(moves[1 << bit] for bit in range(slicer.TRIM_BITS) if code >> bit & 1)


def trim_table(moves):
    """Move of every code 0 to 31 of one bank. A measured code keeps its own move. The bits do not add (a bank's
    move falls short of its bits' sum as the code grows), so any other code takes the sum of its bits' moves
    mapped through the measured codes that combine bits: linear between those codes' sums and moves."""
    bits = [1 << bit for bit in range(slicer.TRIM_BITS)]
    missing = [code for code in bits + [slicer.FULL_SCALE] if code not in moves]
    if missing:
        raise CharacteriseError(f"trim table needs codes {bits} and {slicer.FULL_SCALE}, missing {missing}")
    if any(not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0 for value in moves.values()):
        raise CharacteriseError(f"trim moves must be positive numbers, got {moves}")
    knots = sorted([(0.0, 0.0)] + [(bit_sum(moves, code), moves[code]) for code in moves if code not in bits])
    sums, values = zip(*knots)
    table = [0.0]
    for code in range(1, slicer.FULL_SCALE + 1):
        if code in moves:
            table.append(float(moves[code]))
        else:
            table.append(float(np.interp(bit_sum(moves, code), sums, values)))
    return table


def trim_code(table, offset_mv):
    """The code that brings the threshold nearest zero: the pad-side bank lowers a positive offset."""
    bank = PAD_SIDE if offset_mv > 0 else REFERENCE_SIDE
    magnitude = min(range(len(table[bank])), key=lambda code: abs(abs(offset_mv) - table[bank][code]))
    if magnitude == 0:
        return 0
    return (slicer.SIGN if bank == PAD_SIDE else 0) | magnitude


# SLICER TIMING

def slicer_decisions(corner, folder):
    """Decision delay and clock-to-q from bench slicer_timing's sliding clock."""
    folder = Path(folder)
    period = slicer_timing.PERIOD
    start = slicer_timing.CLOCK_START
    stop = start + (slicer_timing.PREAMBLE + slicer_timing.CYCLES + 1.5) * period
    bits = prbs7(slicer_timing.SEED, int(np.ceil((start + (slicer_timing.PREAMBLE + slicer_timing.CYCLES + 2) * period
                                                  - slicer_timing.DATA_START) / UI)))
    spice.run("slicer_timing", slicer_timing.bench_deck(corner, bits, stop), folder)
    time, (clk, clkb, pad, vref, d_even, d_odd) = spice.read_wrdata(folder / "waves", 6)
    level = corner.vdd / 2
    first = start + slicer_timing.PREAMBLE * period
    last = first + slicer_timing.CYCLES * period
    even, even_to_q = slicer_timing.slicer_timing(time, clk, d_even, pad, vref, level, first, last)
    odd, odd_to_q = slicer_timing.slicer_timing(time, clkb, d_odd, pad, vref, level, first, last)
    return {"decision_delay_ps": max(even["delay"], odd["delay"]) * 1e12,
            "clk_to_q_ps": float(np.median(np.concatenate([even_to_q, odd_to_q]))) * 1e12}


# STEP TABLES

def step_codes(code, mapped):
    """The up and down codes of the corner's own DriveCode, the only ones that a case on this set applies for
    longer than a code change. The model gives a code without a table the nearest code's."""
    for half, value in zip(("up", "down"), code):
        if value not in mapped:
            raise CharacteriseError(f"{half} code {value} is not among the map's codes {mapped}")
    return sorted(set(code))


def step_figures(found, grid_ps, samples):
    """The step bench's printed figures, from its tables, under the names that it prints."""
    figures = {"grid_ps": grid_ps, "samples": samples}
    for code, tables in found.items():
        for name in ("clock_rise_ps", "clock_fall_ps", "pad_rise_ps", "pad_fall_ps", "far_rise_ps", "far_fall_ps",
                     "ron_pd_ohm", "ron_pu_ohm", "vref_mv"):
            figures[f"{name}_code{code}"] = float(tables[name])
        for name in ("own_rise", "own_fall", "coupled_rise", "coupled_fall"):
            for index, value in enumerate(tables[name]):
                figures[f"{name}_mv_code{code}_{index}"] = float(value) * 1e3
    return figures


# CLOCK PATH

def rx_rail_deck(text, rail):
    """A clock deck with only the RX package rail moved, and the trim swept through RAIL_SETTINGS."""
    high = f"{rail:.5g}"
    nets, drivers = clockpath.trim_drive(RAIL_SETTINGS, high)
    held = f"xclkrx cfar vref_rx rxhi {clockprobe.skew_lines(RAIL_SETTINGS[0])} rclk"
    for old, new in (("vrxdd rxvdd_pkg 0 {vdd}", f"vrxdd rxvdd_pkg 0 {high}"),
                     (".nodeset v(rxhi)={vdd}", f".nodeset v(rxhi)={high}"),
                     (held, f"xclkrx cfar vref_rx rxhi {' '.join(nets)} rclk")):
        if text.count(old) != 1:
            raise CharacteriseError(f"clock deck: {old!r} found {text.count(old)} times, once expected")
        text = text.replace(old, new)
    return text + "\n* TRIM SWEEP\n" + "\n".join(drivers)


def pad_delays(time, pad, clock, vref, vdd, windows):
    """Delay from the clock pad's rising crossing of vref to the last rclk edge of each sweep window, modulo the
    clock period. The edge before it must lie one period earlier, so that the trim has settled."""
    pads = measure.crossings(time, pad, vref)
    edges = measure.crossings(time, clock, vdd / 2)
    period = clockpath.PERIOD
    delays = []
    for start in windows:
        inside = edges[(edges >= start) & (edges < start + clockpath.HOLD_CYCLES * period)]
        if inside.size < 2:
            raise CharacteriseError(f"rclk made {inside.size} edges in the sweep window from {start * 1e9:.1f} ns")
        drift = (inside[-1] - inside[-2] - period) * 1e12
        if abs(drift) > clockpath.SETTLED_PS:
            raise CharacteriseError(f"rclk still moves by {drift:.1f} ps a cycle at the end of its window")
        before = pads[pads < inside[-1]]
        if before.size == 0:
            raise CharacteriseError("no clock pad edge before rclk")
        delays.append(float((inside[-1] - before[-1]) % period))
    return delays


def near(value, target, period):
    """value moved by whole periods to lie nearest target."""
    return value + period * round((target - value) / period)


def rail_slopes(delays, nominal, rails, settings=RAIL_SETTINGS, period=1e-9):
    """Delay and trim step slopes against the RX rail, in ps per mV, from each rail's delays at the two settings
    (known modulo the period) and the corner rail's at the same settings. rails are the two RX rails in V."""
    if len(delays) != 2 or len(rails) != 2 or rails[0] == rails[1]:
        raise CharacteriseError("the rail slopes need two different rails")
    span = settings[1] - settings[0]
    zero, steps_ = [], []
    for pair in delays:
        if len(pair) != 2 or not all(math.isfinite(value) for value in pair):
            raise CharacteriseError(f"rail case delays {pair} are not two numbers")
        first = near(pair[0], nominal[0], period)
        added = near(pair[1] - pair[0], nominal[1] - nominal[0], period)
        zero.append(first)
        steps_.append(added / span)
    millivolts = (rails[1] - rails[0]) * 1e3
    return {"rail_ps_per_mv": -(zero[1] - zero[0]) * 1e12 / millivolts,
            "step_ps_per_mv": (steps_[1] - steps_[0]) * 1e12 / millivolts}


def clock_figures(vdd, plan, folder):
    """Clock pad to rclk at setting 0, its step a setting and the even/odd spread from the probe and the clock
    decks, as sample offsets against the probe's data eye."""
    search, timing = clockprobe.analyse_probes(vdd, plan, folder)
    time, columns = spice.read_wrdata(folder / f"skew{clockprobe.PROBE_SETTINGS[0]}" / "probe.txt",
                                      len(clockprobe.PROBE_RUN_PROBES))
    wave = dict(zip(clockprobe.PROBE_RUN_PROBES, columns))
    t0 = plan.load_edges[plan.start_word] + timing.latency + UI
    vref = float(np.mean(wave["v(vref_rx)"][time >= t0]))
    opening = measure.eye(time, wave["v(far1)"], UI, t0, vref, count=plan.bits - 2)
    offsets = {}
    for name, clock in (("even", "v(rclk)"), ("odd", "v(rclkb)")):
        edges = measure.crossings(time, wave[clock], vdd / 2)
        offsets[name] = measure.sample_offset(edges[edges >= t0], opening["centre_time"], UI)
    added = search["trim_added_ps"]
    return {"offset_even_ui": offsets["even"], "offset_odd_ui": offsets["odd"],
            "clk_step_ps": (added[-1] - added[0]) / (clockprobe.PROBE_SETTINGS[-1] - clockprobe.PROBE_SETTINGS[0]),
            "latency_s": timing.latency, "buffer_delay_s": timing.buffer_delay, "trim_added_ps": added}


def nominal_delays(folder, settings=RAIL_SETTINGS):
    """rclk after the clock pad at each setting from the corner rail's clock decks, counted from rest, with the
    lost start-up periods put back, interpolated to the rail cases' settings."""
    found = []
    for setting in clockprobe.PROBE_SETTINGS:
        time, columns = spice.read_wrdata(folder / f"clock{setting}" / "clock.txt", len(clockprobe.CLOCK_RUN_PROBES))
        wave = dict(zip(clockprobe.CLOCK_RUN_PROBES, columns))
        vref = float(np.mean(wave["v(vref_rx)"][time >= time[-1] / 2]))
        pad = measure.crossings(time, wave["v(cfar)"], vref)
        clock = measure.crossings(time, wave["v(rclk)"], float(np.max(wave["v(rclk)"])) / 2)
        found.append(clockprobe.clock_delay(pad, clock, min(pad.size, clock.size) - 1))
    delays = clockprobe.unwrap_lost(clockprobe.PROBE_SETTINGS, found)
    return [float(np.interp(setting, clockprobe.PROBE_SETTINGS, delays)) for setting in settings]


def other_temp(temp):
    """The far end of the temperature range from a corner's own temperature."""
    return HOT_C if temp < TEMP_SPLIT_C else COLD_C


def clock_deck_delay(path):
    """rclk after the clock pad's rising crossing of vref, counted from rest, from one clock deck's waves."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no clock deck output at {path}")
    time, columns = spice.read_wrdata(path, len(clockprobe.CLOCK_RUN_PROBES))
    wave = dict(zip(clockprobe.CLOCK_RUN_PROBES, columns))
    vref = float(np.mean(wave["v(vref_rx)"][time >= time[-1] / 2]))
    pad = measure.crossings(time, wave["v(cfar)"], vref)
    clock = measure.crossings(time, wave["v(rclk)"], float(np.max(wave["v(rclk)"])) / 2)
    return clockprobe.clock_delay(pad, clock, min(pad.size, clock.size) - 1)


def temp_coefficient(own_ps, own_c, other_ps, other_c, period_ps=2 * UI_PS):
    """Clock path delay change in percent a degree, from the delay at the corner's own temperature and at
    another. The other delay is known modulo the clock period (a start-up pulse may be lost), so it is taken
    as the one nearest the own delay."""
    values = (own_ps, own_c, other_ps, other_c)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise CharacteriseError(f"clock delays and temperatures {values} are not all numbers")
    if own_ps <= 0 or other_ps <= 0:
        raise CharacteriseError(f"clock delays {own_ps:g} and {other_ps:g} ps are not both positive")
    if abs(other_c - own_c) < 1.0:
        raise CharacteriseError(f"clock decks at {own_c:g} and {other_c:g} C are one temperature")
    other_ps = near(other_ps, own_ps, period_ps)
    return (other_ps / own_ps - 1.0) / (other_c - own_c) * 100.0


def ser_latency(latency, launch, ld_clk_falls):
    """ld_clk falling after the launch edge to the first bit at dout, as bench ser8to1 counts it, in s."""
    falls = np.sort(np.asarray(ld_clk_falls, dtype=float))
    after = falls[falls > launch]
    if after.size == 0:
        raise CharacteriseError("no ld_clk falling edge after the launch edge")
    value = latency - (float(after[0]) - launch)
    if not 0 < value < 4e-9:
        raise CharacteriseError(f"serialiser latency {value * 1e12:.0f} ps from ld_clk falling")
    return value


# RUNS

class Jobs:
    """Tasks run side by side, each of them running its decks one after another, so that no more than workers
    ngspice processes run at once."""

    def __init__(self, workers):
        if not isinstance(workers, int) or workers < 1:
            raise CharacteriseError(f"workers must be a positive whole number, got {workers!r}")
        self.workers = workers

    def run(self, tasks):
        with ThreadPoolExecutor(self.workers) as pool:
            futures = {name: pool.submit(task) for name, task in tasks.items()}
            return {name: future.result() for name, future in futures.items()}


def run_deck(name, text, folder):
    clockprobe.run_pool([(name, text, folder)], 1)


def characterise(corner, folder, workers=2, temp=None, trim_codes=TRIM_CODES):
    """One parameter set of the real-number models at the corner, or at the corner's process and rails at temp."""
    folder = Path(folder)
    if temp is not None:
        corner = Shifted(corner, temp, folder / f"temp{temp:g}")
        folder = corner.folder
    jobs = Jobs(workers)
    parents = clockprobe.PARENTS
    settings = clockprobe.FAST_STEP

    # DETECTOR, TX TIMING, SLICER OFFSET AND TIMING
    first = jobs.run({
        "timing": lambda: slicer_decisions(corner, folder / "slicer_timing"),
        "edges": lambda: launch_edges(corner, folder / "timing"),
        "detector": lambda: detector_figures(corner, folder / "detector"),
        "offset": lambda: slicer_offset(corner, folder / "slicer" / "offset"),
        "edge_offset": lambda: slicer_offset(corner, folder / "clksampler" / "offset", "clksampler"),
        "slicer_cap": lambda: txout.slicer_input_cap(corner, folder / "steps"),
    })
    found = first["detector"]
    code = found["code"]
    edges, falls = first["edges"]
    offset_mv, shift = first["offset"]
    edge_offset_mv, edge_shift = first["edge_offset"]
    slicer_cap = first["slicer_cap"]
    start_word = next(index for index, edge in enumerate(edges) if edge > 9e-9)

    # TRIM TABLE, STEP TABLES AND STAND-IN LOADS
    codes = step_codes(code, steps.map_codes(steps.PVT_MAP.read_text()))
    shares = [share for share in (codes[index::workers] for index in range(workers)) if share]
    tasks = {f"trim_{bank}": (lambda bank=bank: trim_moves(corner, folder / "slicer" / bank, bank, offset_mv, shift,
                                                            trim_codes))
             for bank in (PAD_SIDE, REFERENCE_SIDE)}
    tasks |= {f"edge_trim_{bank}": (lambda bank=bank: trim_moves(corner, folder / "clksampler" / bank, bank,
                                                                  edge_offset_mv, edge_shift, trim_codes, "clksampler"))
              for bank in (PAD_SIDE, REFERENCE_SIDE)}
    for index, share in enumerate(shares):
        tasks[f"steps{index}"] = (lambda index=index, share=share:
                                  steps.run_share(corner, folder / "steps" / f"share{index}", share, slicer_cap))
    tasks["ron"] = lambda: {each: txout.drive_resistance(corner, folder / "steps" / f"ron{each}",
                                                         txout.DriveCode(each, each))
                            for each in codes}
    tasks["loads"] = lambda: clockprobe.quiet_loads(corner, code, folder / "clock" / "standins")
    second = jobs.run(tasks)
    moves = {bank: second[f"trim_{bank}"] for bank in (PAD_SIDE, REFERENCE_SIDE)}
    table = {bank: trim_table(moves[bank]) for bank in moves}
    edge_moves = {bank: second[f"edge_trim_{bank}"] for bank in (PAD_SIDE, REFERENCE_SIDE)}
    edge_table = {bank: trim_table(edge_moves[bank]) for bank in edge_moves}
    trim = trim_code(table, offset_mv)
    loads = second["loads"]

    # CLOCK PROBE, CLOCK DECKS AND RX RAIL CASES
    plan = clockprobe.Plan(clockprobe.RUN_PHASES[0], edges, start_word, bits=clockprobe.PROBE_BITS,
                           tail=clockprobe.PROBE_TAIL)
    clock_folder = folder / "clock"
    decks = {"probe": ("probe", spice.deck("clock probe at rx_skew 0", corner, parents,
                                           clockprobe.probe_body(plan, code, trim, 0)
                                           + clockprobe.control(plan.stop, "probe.txt", clockprobe.PROBE_RUN_PROBES,
                                                                settings)), clock_folder / "skew0")}
    for setting in clockprobe.PROBE_SETTINGS:
        text = spice.deck(f"clock deck at rx_skew {setting}", corner, parents,
                          clockprobe.clock_body(code, setting, loads)
                          + clockprobe.control(edges[start_word] + clockprobe.CLOCK_PROBE_STOP, "clock.txt",
                                               clockprobe.CLOCK_RUN_PROBES, settings))
        decks[f"clock{setting}"] = ("clock", text, clock_folder / f"clock{setting}")
    hot_or_cold = other_temp(corner.temp)
    shifted = Shifted(corner, hot_or_cold, clock_folder / f"temp{hot_or_cold:g}")
    text = spice.deck(f"clock deck at rx_skew {TEMP_SETTING}, {hot_or_cold:g} C", shifted, parents,
                      clockprobe.clock_body(code, TEMP_SETTING, loads)
                      + clockprobe.control(edges[start_word] + clockprobe.CLOCK_PROBE_STOP, "clock.txt",
                                           clockprobe.CLOCK_RUN_PROBES, settings))
    temp_folder = clock_folder / f"clock{TEMP_SETTING}_{hot_or_cold:g}c"
    decks["clock_temp"] = ("clock", text, temp_folder)
    rails = (corner.vdd * (1 - RAIL_SHARE), corner.vdd * (1 + RAIL_SHARE))
    for rail in rails:
        body = rx_rail_deck(clockprobe.clock_body(code, RAIL_SETTINGS[0], loads), rail)
        text = spice.deck(f"clock deck, RX rail at {rail:.4g} V", corner, parents,
                          body + clockprobe.control(RAIL_STOP, "clock.txt", clockprobe.CLOCK_RUN_PROBES, settings))
        decks[f"rail{rail:.4g}"] = ("clock", text, clock_folder / f"rail{rail:.4g}")
    jobs.run({name: (lambda deck=deck: run_deck(*deck)) for name, deck in decks.items()})

    clock = clock_figures(corner.vdd, plan, clock_folder)
    nominal = nominal_delays(clock_folder)
    temp_ps = clock_deck_delay(temp_folder / "clock.txt") * 1e12
    temp_pct = temp_coefficient(nominal[1] * 1e12, corner.temp, temp_ps, hot_or_cold)
    windows = [clockpath.SWEEP_START + index * clockpath.HOLD_CYCLES * clockpath.PERIOD
               for index in range(len(RAIL_SETTINGS))]
    rail_delays = []
    for rail in rails:
        time, columns = spice.read_wrdata(clock_folder / f"rail{rail:.4g}" / "clock.txt",
                                          len(clockprobe.CLOCK_RUN_PROBES))
        wave = dict(zip(clockprobe.CLOCK_RUN_PROBES, columns))
        vref = float(np.mean(wave["v(vref_rx)"][time >= clockpath.SWEEP_START]))
        rail_delays.append(pad_delays(time, wave["v(cfar)"], wave["v(rclk)"], vref, rail, windows))
    slopes = rail_slopes(rail_delays, nominal, rails)

    latency = ser_latency(clock["latency_s"], edges[start_word], falls)

    # SET
    ron = second["ron"]
    per_code = {}
    for each in codes:
        time, waves = spice.read_wrdata(folder / "steps" / f"share{shares_index(shares, each)}" / f"steps_{each}.txt",
                                        7)
        per_code[each] = steps.tables(time, waves, corner.vdd, corner.vddq)
        per_code[each].update(ron_pd_ohm=ron[each]["ron_pd"], ron_pu_ohm=ron[each]["ron_pu"])
    source = f"characterise at {corner.name}"
    step_result = model_params.steps(Figures(step_figures(per_code, steps.GRID * 1e12, steps.SAMPLES), {}, source))
    timing = first["timing"]
    search = {"offset_mv": offset_mv, "lsb_mv": max(table[PAD_SIDE][1], table[REFERENCE_SIDE][1]),
              "range_lower_mv": table[PAD_SIDE][-1], "range_raise_mv": table[REFERENCE_SIDE][-1]}
    figures = {"decision_delay_ps": timing["decision_delay_ps"], "clk_to_q_ps": timing["clk_to_q_ps"]}

    result = {"corner": corner.name, "temp_c": corner.temp, "vdd": corner.vdd}
    result.update(model_params.detector(Figures({"stages": found["stages"],
                                                 "start_to_held_ns": found["start_to_held_ns"]}, {}, source)))
    result.update(model_params.serialiser(Figures({"latency_ps": latency * 1e12}, {}, source)))
    result.update(model_params.slicer(Figures(search, {}, source), Figures(figures, {}, source)))
    result.update(clock_path(clock, slopes, model_params.pair_delays(step_result, code.up, code.down),
                             nominal[0] * 1e12))
    middle = result["rail_ps_per_mv"] - result["step_ps_per_mv"] * model_params.SKEW_MIDDLE
    result.update({
        "stages": found["stages"], "therm_bits": list(found["therm_bits"]), "up_code": code.up,
        "down_code": code.down, "rail_high": found["rail_high"],
        "trim_code": trim, "trim_table": table, "trim_measured": {bank: sorted(moves[bank]) for bank in moves},
        "edge_offset_mv": edge_offset_mv, "edge_trim_table": edge_table,
        "edge_trim_measured": {bank: sorted(edge_moves[bank]) for bank in edge_moves},
        "decision_delay_ps": timing["decision_delay_ps"], "steps": step_result, "step_codes": codes,
        "vref_mv": float(np.mean([each["vref_mv"] for each in step_result["per_code"].values()])),
        "jitter_ps": abs(middle) * RX_RAIL_NOISE_MV, "noise_mv": NOISE_MV, "offset_sigma_mv": SLICER_SIGMA_MV,
        "clk_path0_ps": nominal[0] * 1e12, "clock_temp_pct_per_c": temp_pct,
        "clock_temp_run": {"setting": TEMP_SETTING, "own_c": corner.temp, "own_ps": nominal[1] * 1e12,
                           "other_c": hot_or_cold, "other_ps": temp_ps},
        "clock_up_code": code.up, "clock_down_code": code.down, "rails_v": list(rails),
        "trim_added_ps": clock["trim_added_ps"],
        "probe": {"up_code": code.up, "down_code": code.down, "ld_clk_edges": [float(edge) for edge in edges], "start_word": start_word,
                  "latency_s": clock["latency_s"], "buffer_delay_s": clock["buffer_delay_s"]},
    })
    return result


def shares_index(shares, code):
    return next(index for index, share in enumerate(shares) if code in share)


def clock_path(clock, slopes, own, path0_ps=None):
    """The model's clock figures: rclk placed against the data eye as in the transistors, at setting 0. The
    placement is known modulo a UI from the eye, and goes in the third or fourth UI, whichever puts rclk in
    the same half of the clock period after the clock pad's crossing as the whole delay path0_ps does, so a
    clock sampler on the pad sees a crossing of the same direction as in the transistors."""
    delay = clock["offset_even_ui"] * UI_PS + own["data_pad_ps"] - own["clock_pad_ps"]
    spread = model_params.wrap((clock["offset_odd_ui"] - clock["offset_even_ui"]) * UI_PS, UI_PS)
    if not 0 < clock["clk_step_ps"] < 100:
        raise CharacteriseError(f"trim step {clock['clk_step_ps']:.3g} ps a setting")
    placed = delay % UI_PS + 2 * UI_PS
    if path0_ps is not None and abs(model_params.wrap(placed - path0_ps, 2 * UI_PS)) > UI_PS / 2:
        placed += UI_PS
    return {"clk_delay0_ps": placed, "clk_step_ps": clock["clk_step_ps"], "clk_spread_ps": spread, **slopes}


# WRITING

def write_params(sets, path, sources=(), command="python3 -m bigslope.characterise"):
    """params.svh with each set at its corner index."""
    text = model_params.render(sets, command, list(sources))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


PRINTED = ("stages", "up_code", "down_code", "rail_high", "det_stage_ps", "det_hold_ps", "ser_latency_ps", "slicer_offset_mv",
           "trim_code", "trim_lsb_mv", "trim_lower_mv", "trim_raise_mv", "decision_delay_ps", "clk_to_q_ps",
           "vref_mv", "edge_offset_mv", "clk_delay0_ps", "clk_step_ps", "clk_spread_ps", "rail_ps_per_mv", "step_ps_per_mv",
           "clk_path0_ps", "clock_temp_pct_per_c", "jitter_ps")


def printed(params):
    lines = [f"{name} = {params[name]:.6g}" for name in PRINTED]
    run = params["clock_temp_run"]
    for end in ("own", "other"):
        label = f"{run[end + '_c']:g}".replace("-", "m")
        lines.append(f"clock_delay{run['setting']}_ps_{label}c = {run[end + '_ps']:.6g}")
    for bank in (PAD_SIDE, REFERENCE_SIDE):
        for code in params["trim_measured"][bank]:
            lines.append(f"trim_{bank}_mv_code{code} = {params['trim_table'][bank][code]:.4g}")
    for bank in (PAD_SIDE, REFERENCE_SIDE):
        for code in params["edge_trim_measured"][bank]:
            lines.append(f"edge_trim_{bank}_mv_code{code} = {params['edge_trim_table'][bank][code]:.4g}")
    lines += [f"step_code{index} = {code}" for index, code in enumerate(params["step_codes"])]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bigslope.characterise", description=__doc__)
    parser.add_argument("--temp", type=float, help="also a set at this temperature, written at index 3")
    parser.add_argument("--trim-codes", help="trim codes measured in each bank, comma separated")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        corner = spice.Corner()
        codes = TRIM_CODES
        if args.trim_codes:
            codes = tuple(sorted({int(word) for word in args.trim_codes.split(",")}))
        index = model_params.CORNER_INDEX.get(corner.name)
        if index is None:
            raise CharacteriseError(f"corner {corner.name} has no index in params.svh")
        cpu = {}
        before = child_cpu()
        sets = {index: characterise(corner, corner.folder / "characterise", args.workers, trim_codes=codes)}
        cpu[index] = child_cpu() - before
        if args.temp is not None:
            before = child_cpu()
            sets[3] = characterise(corner, corner.folder / "characterise", args.workers, args.temp, codes)
            cpu[3] = child_cpu() - before
        write_params(sets, corner.folder / "params.svh", [f"characterise {corner.name} {corner.folder}"])
        (corner.folder / "sets.json").write_text(json.dumps(sets, indent=1, default=float))
    except (CharacteriseError, ParamsError, spice.SimulationError, measure.MeasurementError, skew.SkewError,
            thermometer.ThermometerError, pvtmap.PvtMapError, clockpath.BenchError, steps.BenchError,
            txout.BenchError, detector.BenchError, OSError, ValueError) as error:
        print(f"characterise: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for key, params in sets.items():
        prefix = "" if key == index else "hot_" if params["temp_c"] > corner.temp else "cold_"
        for line in printed(params) + [f"cpu_seconds = {cpu[key]:.0f}"]:
            print(prefix + line)
    return 0


def child_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


if __name__ == "__main__":
    sys.exit(main())
