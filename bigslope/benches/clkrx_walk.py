import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bigslope import spice
from bigslope.benches import clkrx

LIBERTY = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
FLOP = "sg13g2_dfrbp_1"

# Trim line edges land at these offsets from a clock period, in turn.
PHASES_S = tuple(index * 125e-12 for index in range(8))
SINGLE_FROM = 47   # 47 to 48 crosses a segment boundary
SINGLE_HOLD_CYCLES = 2
WALK_HOLD_CYCLES = 2
FIRST_CYCLES = 8   # the clock has come through at every corner before the first change


def min_pulse_width(path, cell, pin):
    """The smallest high and low min_pulse_width constraints of a cell's pin in a Liberty file, in seconds."""
    path = Path(os.path.expandvars(str(path)))
    if not path.is_file():
        raise spice.SimulationError(f"missing Liberty file {path}")
    text = path.read_text()
    found = re.search(rf'cell\s*\(\s*"?{cell}"?\s*\)', text)
    if not found:
        raise spice.SimulationError(f"{cell} not in {path.name}")
    end = re.search(r'\n\s*cell\s*\(', text[found.end():])
    body = text[found.end(): found.end() + end.start() if end else len(text)]
    pin_at = re.search(rf'pin\s*\(\s*"?{pin}"?\s*\)', body)
    if not pin_at:
        raise spice.SimulationError(f"{cell} has no pin {pin} in {path.name}")
    body = body[pin_at.end():]
    next_pin = re.search(r'\n\s*pin\s*\(', body)
    body = body[: next_pin.start()] if next_pin else body
    block = re.search(r'timing_type\s*:\s*"?min_pulse_width"?\s*;', body)
    if not block:
        raise spice.SimulationError(f"{cell} pin {pin} has no min_pulse_width in {path.name}")
    body = body[block.end():]
    later = re.search(r'timing_type|internal_power', body)
    body = body[: later.start()] if later else body
    widths = {}
    for kind in ("rise_constraint", "fall_constraint"):
        table = re.search(rf'{kind}\s*\([^)]*\)\s*\{{.*?values\s*\(([^;]*)\)\s*;', body, re.S)
        if not table:
            raise spice.SimulationError(f"{cell} pin {pin}: no {kind} table")
        values = [float(word) for word in re.findall(r'[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?', table.group(1))]
        if not values:
            raise spice.SimulationError(f"{cell} pin {pin}: empty {kind} table")
        widths[kind] = min(values) * 1e-9
    return widths["rise_constraint"], widths["fall_constraint"]


def narrowest(time, clk, clkb, vdd, start):
    keep = time >= start
    result = {}
    for name, wave in (("clk", clk), ("clkb", clkb)):
        rise = clkrx.crossings(time[keep], wave[keep], vdd / 2, True)
        fall = clkrx.crossings(time[keep], wave[keep], vdd / 2, False)
        result[name] = clkrx.pulse_widths(rise, fall)
    return result


def delay_jump(time, pad, vref, clk, vdd, start, clkb=None):
    """Largest change of the pad-to-clock delay from one edge to the next, rising and falling edges apart, on clk
    and, when given, on clkb (which falls as the pad rises, each chain from its own amplifier output).

    A walk moves the delay by one step at a time, so a lost or extra pulse shows as a jump of a
    half period or more."""
    level = float(np.mean(vref))
    jumps = []
    clocks = [(clk, False)] + ([(clkb, True)] if clkb is not None else [])
    for wave, inverted in clocks:
        for rising in (True, False):
            pad_edges = clkrx.crossings(time, pad, level, rising)
            clock_edges = clkrx.crossings(time, wave, vdd / 2, rising != inverted)
            delay = clkrx.paired_delays(pad_edges, clock_edges)
            delay = delay[clock_edges >= start]
            if delay.size < 2:
                raise spice.SimulationError("too few clock edges to follow the delay")
            jumps.append(float(np.max(np.abs(np.diff(delay)))))
    return max(jumps)


def characterise(corner, folder):
    folder = Path(folder)
    code = clkrx.drive_code(corner, folder / "code")
    single = [SINGLE_FROM + (index % 2) for index in range(2 * len(PHASES_S) + 1)]
    up = list(range(0, clkrx.TOP_SETTING + 1))
    down = up[::-1]
    with ThreadPoolExecutor(clkrx.WORKERS) as pool:
        jobs = {
            "single": pool.submit(clkrx.walk, corner, folder / "single", code, "single", single,
                                  SINGLE_HOLD_CYCLES, FIRST_CYCLES, phases=PHASES_S),
            "up": pool.submit(clkrx.walk, corner, folder / "up", code, "up", up, WALK_HOLD_CYCLES,
                              FIRST_CYCLES, phases=PHASES_S, step=clkrx.WALK_STEP_S),
            "down": pool.submit(clkrx.walk, corner, folder / "down", code, "down", down, WALK_HOLD_CYCLES,
                                FIRST_CYCLES, phases=PHASES_S, step=clkrx.WALK_STEP_S),
        }
        results = {name: job.result() for name, job in jobs.items()}

    start = FIRST_CYCLES * clkrx.PERIOD_S
    figures = {"up_code": code.up, "down_code": code.down}
    for name in ("single", "up", "down"):
        _, _, time, (pad, vref, clk, clkb, _), _ = results[name]
        widths = narrowest(time, clk, clkb, corner.vdd, start)
        figures[f"{name}_delay_jump_ps"] = delay_jump(time, pad, vref, clk, corner.vdd, start, clkb) * 1e12
        figures[f"{name}_clk_high_min_ps"] = widths["clk"][0] * 1e12
        figures[f"{name}_clk_low_min_ps"] = widths["clk"][1] * 1e12
        figures[f"{name}_clkb_high_min_ps"] = widths["clkb"][0] * 1e12
        figures[f"{name}_clkb_low_min_ps"] = widths["clkb"][1] * 1e12
    high, low = min_pulse_width(LIBERTY, FLOP, "CLK")
    figures["flop_min_high_ps"] = high * 1e12
    figures["flop_min_low_ps"] = low * 1e12
    narrowest_pulse = min(value for name, value in figures.items() if name.endswith("_min_ps") and "flop" not in name)
    figures["delay_jump_ps"] = max(figures[f"{name}_delay_jump_ps"] for name in ("single", "up", "down"))
    figures["pulse_margin_ps"] = narrowest_pulse - max(high, low) * 1e12
    return figures


def main():
    def work():
        corner = spice.Corner()
        return characterise(corner, corner.folder / "clkrx_walk")

    return spice.report("clkrx walk", work, (spice.SimulationError,))


if __name__ == "__main__":
    sys.exit(main())
