"""Parameters of the real-number models, from block benches, written as model/params.svh."""

import argparse
import json
import math
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bigslope import prbs, skew

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bigslope.toml"
LIMITS = ROOT / "signoff" / "bigslope.limits.toml"
CORNERS = ("typical", "slow", "fast")
SLOTS = 2
# ngspice processes that a bench runs side by side
WEIGHT = {"clockpath": 2, "channel_steps": 2}

UI_PS = 500.0
DETECTOR_WINDOW_PS = 500.0
TRIM_FULL_SCALE = 31
SKEW_TOP = 95
SKEW_MIDDLE = 48
TABLE_TOLERANCE_MV = 0.5
EYE_SEED = 0x5B                # clockpath's data pattern
EYE_BITS = 254

# Start rises about 0.3 ns after a clk rising edge in bench detector (tx_clk 0.1 ns after clk, then the start
# flop and its buffer), so the strobe follows start by 0.7 + 1.0 + 0.5 ns.
DETECTOR_START_TO_STROBE_PS = 2200.0

# ASSUMPTIONS
NOISE_MV = 3.0                 # rms at the slicer input
RX_RAIL_NOISE_MV = 3.0         # rms on the RX 1.2 V rail, turned into clock jitter by the rail sensitivity
# Clock path delay against temperature where no clock deck ran at a second temperature (bench clockpath's
# route), from the crossing table of review E2
CLOCK_TEMP_PCT_PER_C = 2.0 / 145
# The larger of the two recorded mismatch runs of slicer_search: 9.6 mV from 10 samples at typical. The 20
# samples at slow gave 5.9 mV, and no run exists at fast.
SLICER_SIGMA_MV = 9.6

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class ParamsError(RuntimeError):
    """A bench did not run, or a figure the models need is missing or unreadable."""


# BENCH OUTPUT

def parse_figures(text, source="output"):
    """name = number lines of a bench's output. A name printed twice must carry one value; a line of the form
    name = something that is not a number is kept as garbled, and fails when it is asked for."""
    figures, garbled = {}, {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        name, value = found[1], found[2]
        if not NUMBER.match(value):
            garbled[name] = value
            continue
        number = float(value)
        if name in figures and figures[name] != number:
            raise ParamsError(f"{source}: {name} printed as {figures[name]:g} and {number:g}")
        figures[name] = number
    return Figures(figures, garbled, source)


class Figures:
    def __init__(self, values, garbled, source):
        self.values = values
        self.garbled = garbled
        self.source = source

    def __getitem__(self, name):
        if name in self.garbled:
            raise ParamsError(f"{self.source}: {name} = {self.garbled[name]!r} is not a number")
        if name not in self.values:
            raise ParamsError(f"{self.source}: no figure {name}")
        value = self.values[name]
        if not math.isfinite(value):
            raise ParamsError(f"{self.source}: {name} is {value}")
        return value

    def integer(self, name):
        value = self[name]
        if value != int(value):
            raise ParamsError(f"{self.source}: {name} = {value:g} is not a whole number")
        return int(value)

    def names(self, pattern):
        return [name for name in self.values if re.fullmatch(pattern, name)]


def read_run(folder, bench, corner):
    """The figures that one signoff sim run of a bench printed."""
    log = Path(folder) / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise ParamsError(f"{bench} at {corner}: no output at {log}")
    return parse_figures(log.read_text(), f"{bench} at {corner}")


def run_bench(bench, corner, folder, root=ROOT):
    folder = Path(folder)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    return read_run(folder, bench, corner)


class Runner:
    """Runs every bench at every corner that is not given an existing output folder, SLOTS ngspice at a time."""

    def __init__(self, folder, given=None, root=ROOT):
        self.folder = Path(folder)
        self.given = dict(given or {})
        self.root = root
        self.free = SLOTS
        self.lock = threading.Condition()

    def one(self, bench, corner):
        if (bench, corner) in self.given:
            return read_run(self.given[(bench, corner)], bench, corner)
        weight = min(WEIGHT.get(bench, 1), SLOTS)
        with self.lock:
            self.lock.wait_for(lambda: self.free >= weight)
            self.free -= weight
        try:
            return run_bench(bench, corner, self.folder / f"{bench}_{corner}", self.root)
        finally:
            with self.lock:
                self.free += weight
                self.lock.notify_all()

    def all(self, benches, corners):
        jobs = sorted(((bench, corner) for corner in corners for bench in benches),
                      key=lambda job: -WEIGHT.get(job[0], 1))
        with ThreadPoolExecutor(SLOTS) as pool:
            futures = {job: pool.submit(self.one, *job) for job in jobs}
            return {job: future.result() for job, future in futures.items()}


# DERIVED PARAMETERS

def corner_rails():
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table.get("corner", [])}


def detector(found):
    stages = found.integer("stages")
    if not 0 <= stages <= 16:
        raise ParamsError(f"{found.source}: {stages} stages")
    hold = found["start_to_held_ns"] * 1e3 - DETECTOR_START_TO_STROBE_PS
    if hold < 0:
        raise ParamsError(f"{found.source}: therm held {found['start_to_held_ns']} ns after start, before the strobe")
    # The middle of the interval in which floor(window / t) gives the bench's count
    return {"det_stages": stages, "det_stage_ps": DETECTOR_WINDOW_PS / (stages + 0.5), "det_hold_ps": hold}


def serialiser(found):
    latency = found["latency_ps"]
    if not 0 < latency < 4000:
        raise ParamsError(f"{found.source}: latency {latency} ps")
    return {"ser_latency_ps": latency}


def slicer(search, timing):
    lsb = search["lsb_mv"]
    lower, raise_ = search["range_lower_mv"], search["range_raise_mv"]
    if not 0 < lsb < lower / 4 or not 0 < lsb < raise_ / 4:
        raise ParamsError(f"{search.source}: trim LSB {lsb} mV against ranges {lower} and {raise_} mV")
    decision, to_q = timing["decision_delay_ps"], timing["clk_to_q_ps"]
    if not 0 <= decision < to_q < 1000:
        raise ParamsError(f"{timing.source}: decision delay {decision} ps and clock-to-q {to_q} ps")
    return {"slicer_offset_mv": search["offset_mv"], "trim_lsb_mv": lsb, "trim_lower_mv": lower,
            "trim_raise_mv": raise_, "decision_ps": decision, "clk_to_q_ps": to_q}


def crossing_time(table, grid_ps, level):
    """First time at which a rising step table reaches level, linearly interpolated."""
    for index in range(1, len(table)):
        if table[index - 1] < level <= table[index]:
            share = (level - table[index - 1]) / (table[index] - table[index - 1])
            return (index - 1 + share) * grid_ps
    raise ParamsError(f"a step table never reaches {level:.4g} mV")


def eye_delay(tables, grid_ps, vref_mv, bits):
    """Far-end eye centre less half a UI, after the bit boundaries at din, for a bit pattern summed from the own
    step tables as the channel model sums it. The isolated step's crossings miss the pattern's ISI."""
    per_bit = UI_PS / grid_ps
    if per_bit != int(per_bit):
        raise ParamsError(f"a UI of {UI_PS:g} ps is not a whole number of {grid_ps:g} ps samples")
    per_bit = int(per_bit)
    rises = np.zeros(len(bits) * per_bit)
    falls = np.zeros(len(bits) * per_bit)
    for index in range(1, len(bits)):
        if bits[index] > bits[index - 1]:
            rises[index * per_bit] = 1
        elif bits[index] < bits[index - 1]:
            falls[index * per_bit] = 1
    rise = np.array(tables["own_rise"])
    fall = np.array(tables["own_fall"])

    def response(impulses, table):
        # past the table each step holds its final value
        held = np.concatenate([np.zeros(len(table)), np.cumsum(impulses)[:len(impulses) - len(table)]])
        return np.convolve(impulses, table)[:len(impulses)] + table[-1] * held[:len(impulses)]

    level = bits[0] * rise[-1] + response(rises, rise) - response(falls, fall)
    time = np.arange(len(level)) * grid_ps
    above = level >= vref_mv
    found = np.nonzero(above[1:] != above[:-1])[0]
    share = (vref_mv - level[found]) / (level[found + 1] - level[found])
    crossings = time[found] + share * grid_ps
    crossings = crossings[crossings > 4 * UI_PS]
    try:
        centre = skew.eye(crossings * 1e-12, UI_PS * 1e-12)["centre"] * 1e12
    except skew.SkewError as error:
        raise ParamsError(f"model eye: {error}") from None
    return (centre - UI_PS / 2) % UI_PS


def data_delays(rise, fall, grid_ps, vref_mv):
    """Isolated step delay and PRBS7 eye delay of a line whose rises follow one own table and falls another. The
    eye's delay is known modulo a UI, so it is taken nearest the isolated step's."""
    isolated = (crossing_time(rise, grid_ps, vref_mv) + crossing_time(fall, grid_ps, fall[-1] - vref_mv)) / 2
    eye = eye_delay({"own_rise": rise, "own_fall": fall}, grid_ps, vref_mv, prbs.prbs7(EYE_SEED, EYE_BITS))
    return isolated, eye + UI_PS * round((isolated - eye) / UI_PS)


def pair_delays(step_result, up, down):
    """Data and clock pad delays of a driver code pair on the per-code tables: rises from the up code's, falls
    from the down code's, and the clock pad the mean of both codes' figures."""
    tables, per_code = step_result["tables"], step_result["per_code"]
    for code in (up, down):
        if code not in tables or code not in per_code:
            raise ParamsError(f"code {code} has no step table")
    vref = (per_code[up]["vref_mv"] + per_code[down]["vref_mv"]) / 2
    isolated, eye = data_delays(tables[up]["own_rise"], tables[down]["own_fall"], step_result["grid_ps"], vref)
    return {"step_pad_ps": isolated, "data_pad_ps": eye,
            "clock_pad_ps": (per_code[up]["clock_pad_ps"] + per_code[down]["clock_pad_ps"]) / 2}


def steps(found):
    grid = found["grid_ps"]
    samples = found.integer("samples")
    codes = sorted({int(name.split("code")[1].split("_")[0]) for name in found.names(r"own_rise_mv_code\d+_\d+")})
    if not codes or samples < 2 or grid <= 0:
        raise ParamsError(f"{found.source}: no step tables")
    result = {"grid_ps": grid, "samples": samples, "codes": codes, "tables": {}, "per_code": {}}
    for code in codes:
        tables = {}
        for kind in ("own_rise", "own_fall", "coupled_rise", "coupled_fall"):
            tables[kind] = [found[f"{kind}_mv_code{code}_{index}"] for index in range(samples)]
        result["tables"][code] = tables
        vref = found[f"vref_mv_code{code}"]
        isolated, eye = data_delays(tables["own_rise"], tables["own_fall"], grid, vref)
        result["per_code"][code] = {
            "ron_ohm": (found[f"ron_pd_ohm_code{code}"] + found[f"ron_pu_ohm_code{code}"]) / 2,
            "edge_ps": (found[f"pad_rise_ps_code{code}"] + found[f"pad_fall_ps_code{code}"]) / 2,
            "far_edge_ps": (found[f"far_rise_ps_code{code}"] + found[f"far_fall_ps_code{code}"]) / 2,
            "clock_pad_ps": (found[f"clock_rise_ps_code{code}"] + found[f"clock_fall_ps_code{code}"]) / 2,
            "step_pad_ps": isolated,
            "data_pad_ps": eye,
            "vref_mv": vref,
            "swing_mv": (tables["own_rise"][-1] + tables["own_fall"][-1]) / 2,
        }
    return result


def wrap(value, period):
    return (value + period / 2) % period - period / 2


def clock_path(found, step_result, corner_vdd):
    """Delay of rclk after the clock pad at setting 0, step a setting, odd-edge spread and RX rail sensitivity.

    clockpath gives, for each split-rail case, the setting chosen and where the slicer clocks sit in the eye at
    it. The model's own far-end delays of data and clock are taken out, so that at the same setting the model's
    clocks sit where the transistors' do. The offsets are known modulo a UI."""
    from bigslope.benches.clockpath import CASES

    up, down = found.integer("up_code"), found.integer("down_code")
    try:
        own = pair_delays(step_result, up, down)
    except ParamsError as error:
        raise ParamsError(f"{found.source}: {error}") from None
    points = []
    for case, (_, vdd_rx) in CASES.items():
        setting = found.integer(f"setting_{case}")
        step = found[f"trim_range_ps_{case}"] / SKEW_TOP
        offset = found[f"sample_offset_ui_{case}"] * UI_PS
        spread = wrap((found[f"sample_offset_odd_ui_{case}"] - found[f"sample_offset_ui_{case}"]) * UI_PS, UI_PS)
        delay = offset + own["data_pad_ps"] - own["clock_pad_ps"] - step * setting
        points.append(((vdd_rx - corner_vdd) * 1e3, delay, step, spread))
    (rail_a, delay_a, step_a, spread_a), (rail_b, delay_b, step_b, spread_b) = points
    if rail_a == rail_b:
        raise ParamsError("the clockpath cases hold the RX rail at one level")
    # The cases may sample bits a UI apart. A higher rail always shortens the CMOS delay, so the change between
    # them is taken as the smallest one of that sign.
    toward = 1.0 if rail_a > rail_b else -1.0
    delay_b = delay_a + toward * ((toward * (delay_b - delay_a)) % UI_PS)
    slope = (delay_b - delay_a) / (rail_b - rail_a)

    def at_nominal(value_a, value_b):
        return value_a + (value_b - value_a) * (0 - rail_a) / (rail_b - rail_a)

    delay0 = at_nominal(delay_a, delay_b) % UI_PS + 2 * UI_PS
    step = at_nominal(step_a, step_b)
    if step <= 0:
        raise ParamsError(f"{found.source}: trim step {step:.3g} ps")
    return {"clk_delay0_ps": delay0, "clk_step_ps": step, "clk_spread_ps": at_nominal(spread_a, spread_b),
            "rail_ps_per_mv": -slope, "step_ps_per_mv": (step_b - step_a) / (rail_b - rail_a), "clock_up_code": up,
            "clock_down_code": down}


BENCHES = ("detector", "ser8to1", "slicer_search", "clksampler_search", "slicer_timing", "channel_steps", "clockpath")


def derive(figures, corners):
    rails = corner_rails()
    result = {}
    for corner in corners:
        if corner not in rails:
            raise ParamsError(f"no corner {corner} in {LIMITS.name}")
        table = steps(figures[("channel_steps", corner)])
        params = {"temp_c": float(rails[corner]["temp"]), "vdd": float(rails[corner]["vdd"])}
        params.update(detector(figures[("detector", corner)]))
        params.update(serialiser(figures[("ser8to1", corner)]))
        params.update(slicer(figures[("slicer_search", corner)], figures[("slicer_timing", corner)]))
        params.update(clock_path(figures[("clockpath", corner)], table, params["vdd"]))
        params["steps"] = table
        params["clock_temp_pct_per_c"] = CLOCK_TEMP_PCT_PER_C
        params["clk_path0_ps"] = params["clk_delay0_ps"]
        params["clock_temp_assumed"] = True
        params["vref_mv"] = sum(each["vref_mv"] for each in table["per_code"].values()) / len(table["per_code"])
        middle = params["rail_ps_per_mv"] - params["step_ps_per_mv"] * SKEW_MIDDLE
        params["jitter_ps"] = abs(middle) * RX_RAIL_NOISE_MV
        params["trim_table"] = straight_trim(params)
        params.update(clock_sampler(figures[("clksampler_search", corner)]))
        result[corner] = params
    return result


def straight_trim(params):
    """Trim tables of a bench run that gives only the LSB and the ranges: a straight line held at each range."""
    lsb = params["trim_lsb_mv"]
    return {"lower": [min(code * lsb, params["trim_lower_mv"]) for code in range(TRIM_FULL_SCALE + 1)],
            "raise": [min(code * lsb, params["trim_raise_mv"]) for code in range(TRIM_FULL_SCALE + 1)]}


def clock_sampler(search):
    """The clock sampler's offset and a straight trim table from bench clksampler_search's first step and ranges."""
    lsb = search["lsb_mv"]
    lower, raise_ = search["range_lower_mv"], search["range_raise_mv"]
    if not 0 < lsb < lower / 4 or not 0 < lsb < raise_ / 4:
        raise ParamsError(f"{search.source}: trim LSB {lsb} mV against ranges {lower} and {raise_} mV")
    table = straight_trim({"trim_lsb_mv": lsb, "trim_lower_mv": lower, "trim_raise_mv": raise_})
    return {"edge_offset_mv": search["offset_mv"], "edge_trim_table": table}


# WRITING

def number(value):
    return f"{value:.6g}" if "e" in f"{value:.6g}" or "." in f"{value:.6g}" else f"{value:.6g}.0"


def corner_function(name, sets, key, source, kind="real"):
    def text(value):
        return str(int(value)) if kind == "int" else number(value)

    first = min(sets)
    lines = [f"  // {source}", f"  function automatic {kind} {name}(input int corner);", "    case (corner)"]
    lines += [f"      {index}: {name} = {text(sets[index][key])};" for index in sorted(sets)]
    lines += [f"      default: {name} = {text(sets[first][key])};", "    endcase", "  endfunction", ""]
    return lines


CORNER_INDEX = {"typical": 0, "slow": 1, "fast": 2}
INDEX_CORNER = {index: name for name, index in CORNER_INDEX.items()}


def trimmed(table):
    """The table up to the last sample that differs from its final value by more than the tolerance."""
    final = table[-1]
    last = 0
    for index, value in enumerate(table):
        if abs(value - final) > TABLE_TOLERANCE_MV:
            last = index
    return table[:last + 2]


def table_function(name, sets, kind):
    lines = [f"  function automatic real {name}(input int corner, input int code, input int index);",
             f"    {name} = 0.0;", "    case (corner * 16 + code)"]
    for corner in sorted(sets):
        for code, tables in sets[corner]["steps"]["tables"].items():
            values = trimmed(tables[kind])
            lines.append(f"      {corner * 16 + code}: case (index)")
            lines += [f"        {index}: {name} = {number(value)};" for index, value in enumerate(values)]
            lines.append(f"        default: {name} = {number(tables[kind][-1])};")
            lines.append("      endcase")
    lines += ["      default: ;", "    endcase", "  endfunction", ""]
    return lines


TABLE_KINDS = ("own_rise", "own_fall", "coupled_rise", "coupled_fall")


def length_function(sets):
    """Samples stored for each table; later samples hold the final value."""
    lines = ["  // kind 0 to 3: own rise, own fall, coupled rise, coupled fall",
             "  function automatic int table_length(input int corner, input int kind, input int code);",
             "    table_length = TABLE_SAMPLES;", "    case ((corner * 4 + kind) * 16 + code)"]
    for corner in sorted(sets):
        for code, tables in sets[corner]["steps"]["tables"].items():
            for kind_index, kind in enumerate(TABLE_KINDS):
                key = (corner * 4 + kind_index) * 16 + code
                lines.append(f"      {key}: table_length = {len(trimmed(tables[kind]))};")
    lines += ["      default: ;", "    endcase", "  endfunction", ""]
    return lines


def code_function(name, sets, key, source):
    lines = [f"  // {source}", f"  function automatic real {name}(input int corner, input int code);",
             f"    {name} = 0.0;", "    case (corner * 16 + code)"]
    for corner in sorted(sets):
        for code, values in sets[corner]["steps"]["per_code"].items():
            lines.append(f"      {corner * 16 + code}: {name} = {number(values[key])};")
    lines += ["      default: ;", "    endcase", "  endfunction", ""]
    return lines


def nearest_code_function(sets):
    """Every code 1 to 15 onto the nearest code with a step table, the stronger one on a tie."""
    lines = ["  // codes without a step table take the nearest one that has it",
             "  function automatic int table_code(input int corner, input int code);",
             "    table_code = code;", "    case (corner * 16 + code)"]
    for corner in sorted(sets):
        measured = sorted(sets[corner]["steps"]["tables"])
        for code in range(1, 16):
            nearest = min(measured, key=lambda each: (abs(each - code), -each))
            if nearest != code:
                lines.append(f"      {corner * 16 + code}: table_code = {nearest};")
    lines += ["      default: ;", "    endcase", "  endfunction", ""]
    return lines


def trim_function(sets, function="trim_mv", key="trim_table"):
    """Threshold move of each bank and code, in mV and positive: bank 1 is the pad-side bank (trim5 high), which
    lowers the threshold, and bank 0 the reference-side bank, which raises it."""
    lines = [f"  function automatic real {function}(input int corner, input int bank, input int code);",
             f"    {function} = 0.0;", "    case ((corner * 2 + bank) * 32 + code)"]
    for corner in sorted(sets):
        tables = sets[corner].get(key)
        if not isinstance(tables, dict):
            raise ParamsError(f"set {corner}: no {key}")
        for bank, name in ((0, "raise"), (1, "lower")):
            table = tables.get(name)
            if not isinstance(table, list) or len(table) != TRIM_FULL_SCALE + 1 or table[0] != 0:
                raise ParamsError(f"set {corner}: the {name} bank of {key} must hold codes 0 to {TRIM_FULL_SCALE} "
                                  "from 0 mV")
            if not all(isinstance(value, (int, float)) and math.isfinite(value) and value >= 0 for value in table):
                raise ParamsError(f"set {corner}: the {name} bank of {key} holds a value that is not a move in mV")
            lines += [f"      {(corner * 2 + bank) * 32 + code}: {function} = {number(value)};"
                      for code, value in enumerate(table) if code]
    lines += ["      default: ;", "    endcase", "  endfunction", ""]
    return lines


def check_clock_temp(params, where):
    """A set must carry the clock path's whole delay and its temperature coefficient."""
    for key in ("clk_path0_ps", "clock_temp_pct_per_c"):
        value = params.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParamsError(f"{where}: no {key}; its characterisation ran no clock deck at a second temperature")
    if params["clk_path0_ps"] <= 0:
        raise ParamsError(f"{where}: clock path delay {params['clk_path0_ps']:g} ps")


def generator(command):
    found = re.match(r"python3 -m [\w.]+", command)
    if not found:
        raise ParamsError(f"command {command!r} does not name its module")
    return found[0]


def render(sets, command, sources):
    """params.svh text with each set at its index: 0 typical, 1 slow, 2 fast, and further indices for other
    temperatures. An index without a set takes the lowest one's."""
    if not sets or any(not isinstance(index, int) or index < 0 for index in sets):
        raise ParamsError(f"sets must be keyed by indices 0 and up, got {sorted(sets)!r}")
    first = min(sets)
    grid = sets[first]["steps"]["grid_ps"]
    samples = sets[first]["steps"]["samples"]
    for index, params in sets.items():
        if params["steps"]["grid_ps"] != grid or params["steps"]["samples"] != samples:
            raise ParamsError(f"step tables of set {index} are on another grid")
    for index, params in sets.items():
        check_clock_temp(params, f"set {index}")
    missing = [name for name, index in CORNER_INDEX.items() if index not in sets]
    lines = [
        f"// Generated by {generator(command)}; do not edit.",
        f"// Command: {command}",
        *(f"// Set {index}: {params.get('corner', INDEX_CORNER.get(index, '?'))} at {params['temp_c']:g} C, "
          f"{params['vdd']:g} V" for index, params in sorted(sets.items())),
        *(f"// Run: {source}" for source in sources),
        "// Assumptions, not measured:",
        f"//   noise_mv {NOISE_MV:g} mV rms at the slicer input",
        f"//   jitter_ps from {RX_RAIL_NOISE_MV:g} mV rms of RX rail noise times the rail sensitivity at setting {SKEW_MIDDLE}",
        *(f"//   clock path delay {CLOCK_TEMP_PCT_PER_C:.4g} percent a degree C in set {index} (the crossing table of "
          "review E2), scaling the placed delay" for index, params in sorted(sets.items())
          if params.get("clock_temp_assumed")),
        f"//   slicer offset sigma {SLICER_SIGMA_MV:g} mV (10-sample mismatch run of slicer_search at typical, "
        "sixth review; 5.9 mV from 20 samples at slow)",
    ]
    if missing:
        lines.append(f"// Corners not generated ({', '.join(missing)}) take set {first}.")
    lines += ["", "`ifndef RNM_PARAMS_SVH", "`define RNM_PARAMS_SVH", "", "package rnm_params;", ""]

    lines += ["  // GRID AND CORNERS", f"  localparam real UI_PS = {number(UI_PS)};",
              f"  localparam real TABLE_GRID_PS = {number(grid)};",
              f"  localparam int TABLE_SAMPLES = {samples};"]
    for name, kinds in (("OWN_SPAN_PS", ("own_rise", "own_fall")), ("COUPLED_SPAN_PS", ("coupled_rise", "coupled_fall"))):
        length = max(len(trimmed(tables[kind])) for params in sets.values()
                     for tables in params["steps"]["tables"].values() for kind in kinds)
        lines.append(f"  localparam real {name} = {number(length * grid)};  // tables within "
                     f"{TABLE_TOLERANCE_MV:g} mV of their final value after this")
    lines.append("")
    lines += corner_function("temp_c", sets, "temp_c", "temperature of the set")

    lines += ["  // DETECTOR"]
    lines += corner_function("det_stages", sets, "det_stages", "detector count", "int")
    lines += corner_function("det_stage_ps", sets, "det_stage_ps",
                             "500 ps / (count + 0.5), so floor(500 / t) gives the count")
    lines += corner_function("det_hold_ps", sets, "det_hold_ps",
                             "start to the last therm move, less 2.2 ns from start to the strobe in bench detector")

    lines += ["  // SERIALISER"]
    lines += corner_function("ser_latency_ps", sets, "ser_latency_ps", "ld_clk falling to the first bit at dout")

    lines += ["  // DRIVER"]
    lines += code_function("ron_ohm", sets, "ron_ohm", "pull-down and pull-up resistance at vddq/2, mean")
    lines += code_function("edge_ps", sets, "edge_ps", "pad rise and fall, 20 to 80 percent, mean")
    lines += nearest_code_function(sets)

    lines += ["  // CHANNEL", "  // step tables in mV from the din crossing, each a rising step:",
              "  // own rise and fall of the middle line, and an outer aggressor's rise and fall coupled into it"]
    for kind in TABLE_KINDS:
        lines += table_function(f"{kind}_mv", sets, kind)
    lines += length_function(sets)
    lines += code_function("swing_mv", sets, "swing_mv", "final values of the own tables, mean")
    lines += corner_function("vref_mv", sets, "vref_mv", "vrefgen's output, mean over codes")
    lines += code_function("clock_pad_ps", sets, "clock_pad_ps",
                           "din to the far clock pad at vref, rise and fall, mean")

    lines += ["  // SLICER"]
    lines += corner_function("slicer_offset_mv", sets, "slicer_offset_mv", "untrimmed offset")
    lines += ["  // assumption", f"  localparam real SLICER_SIGMA_MV = {number(SLICER_SIGMA_MV)};", ""]
    lines += corner_function("trim_lsb_mv", sets, "trim_lsb_mv", "larger move of code 1 of either bank")
    lines += corner_function("trim_lower_mv", sets, "trim_lower_mv", "pad-side bank at full scale")
    lines += corner_function("trim_raise_mv", sets, "trim_raise_mv", "reference-side bank at full scale")
    lines += trim_function(sets)
    lines += corner_function("decision_ps", sets, "decision_ps", "decision delay on the sliding clock")
    lines += corner_function("clk_to_q_ps", sets, "clk_to_q_ps", "clock to q, median")

    lines += ["  // CLOCK SAMPLER"]
    for index, params in sets.items():
        if not isinstance(params.get("edge_offset_mv"), (int, float)) or not math.isfinite(params["edge_offset_mv"]):
            raise ParamsError(f"set {index}: no edge_offset_mv")
    lines += corner_function("edge_offset_mv", sets, "edge_offset_mv", "untrimmed offset")
    lines += trim_function(sets, "edge_trim_mv", "edge_trim_table")

    lines += ["  // CLOCK PATH"]
    lines += corner_function("clk_delay0_ps", sets, "clk_delay0_ps",
                             "far clock pad to rx_clk at setting 0, modulo a UI, placed in the third UI")
    lines += corner_function("clk_step_ps", sets, "clk_step_ps", "trim step a setting")
    lines += corner_function("clk_spread_ps", sets, "clk_spread_ps", "odd sample offset less the even one, in ps")
    lines += corner_function("rail_ps_per_mv", sets, "rail_ps_per_mv",
                             "delay at setting 0 against the RX rail (less delay for a higher rail)")
    lines += corner_function("step_ps_per_mv", sets, "step_ps_per_mv", "trim step against the RX rail")
    lines += corner_function("clk_path0_ps", sets, "clk_path0_ps", "far clock pad to rx_clk at setting 0, whole")
    lines += corner_function("clock_temp_pct", sets, "clock_temp_pct_per_c",
                             "clock path delay against temperature, percent a degree")

    lines += ["  // NOISE AND JITTER (assumptions)", f"  localparam real NOISE_MV = {number(NOISE_MV)};"]
    lines += corner_function("jitter_ps", sets, "jitter_ps",
                             f"rail sensitivity at setting {SKEW_MIDDLE} times {RX_RAIL_NOISE_MV:g} mV rms of "
                             "assumed RX rail noise")
    lines += ["endpackage", "", "`endif", ""]
    return "\n".join(lines)


def parse_given(items):
    given = {}
    for item in items or []:
        found = re.fullmatch(r"([a-z_0-9]+):([a-z]+)=(.+)", item)
        if not found:
            raise ParamsError(f"--given takes BENCH:CORNER=FOLDER, got {item!r}")
        given[(found[1], found[2])] = Path(found[3])
    return given


def load_set(path, index):
    """One set written by the characterise bench (sets.json in its run folder), with its codes as numbers."""
    try:
        written = json.loads(Path(path).read_text())
        params = written[str(index)]
        for key in ("tables", "per_code"):
            params["steps"][key] = {int(code): value for code, value in params["steps"][key].items()}
        params["steps"]["codes"] = [int(code) for code in params["steps"]["codes"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ParamsError(f"{path}: no set {index} ({type(error).__name__}: {error})") from None
    check_clock_temp(params, f"{path} set {index}")
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bigslope.model_params")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default="model/params.svh")
    parser.add_argument("--runs", default="build/model_params", help="folder for the bench runs")
    parser.add_argument("--given", action="append", metavar="BENCH:CORNER=FOLDER",
                        help="read an existing signoff sim output folder instead of running that bench")
    parser.add_argument("--sets", action="append", metavar="CORNER=FILE",
                        help="take every corner's set from the sets.json of a characterise run instead")
    args = parser.parse_args(argv)
    command = "python3 -m bigslope.model_params " + " ".join(argv if argv is not None else sys.argv[1:])
    if args.sets:
        return write_sets(args.sets, ROOT / args.out, command.strip())
    corners = [corner.strip() for corner in args.corners.split(",") if corner.strip()]
    try:
        unknown = [corner for corner in corners if corner not in CORNERS]
        if unknown or not corners:
            raise ParamsError(f"corners must be among {', '.join(CORNERS)}, got {args.corners!r}")
        given = parse_given(args.given)
        runner = Runner(ROOT / args.runs, given)
        figures = runner.all(BENCHES, corners)
        params = derive(figures, corners)
        sources = [f"{bench} {corner} {given.get((bench, corner), Path(args.runs) / f'{bench}_{corner}')}"
                   for corner in corners for bench in BENCHES]
        text = render({CORNER_INDEX[corner]: params[corner] for corner in corners}, command.strip(), sources)
    except (ParamsError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {args.out}")
    return 0


def write_sets(items, out, command):
    sets, sources = {}, []
    try:
        for item in items:
            corner, _, path = item.partition("=")
            if corner not in CORNER_INDEX or not path:
                raise ParamsError(f"--sets takes CORNER=FILE with a corner among {', '.join(CORNERS)}, got {item!r}")
            sets[CORNER_INDEX[corner]] = load_set(path, CORNER_INDEX[corner])
            sources.append(f"characterise {corner} {path}")
        text = render(sets, command, sources)
    except (ParamsError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
