import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bigslope import measure, spice
from bigslope.benches import clkrx, txout
from bigslope.benches.drive import DriveCode

PARENTS = ["channel/channel.sp", "circuits/clkrx.sp"]
PVT_MAP = spice.ROOT / "rtl" / "pvt_map.sv"

SEGMENTS = 4
WORKERS = 2
DATA_EDGE = 40e-12
GRID = 10e-12                  # table spacing
SPAN = 4e-9                    # table length; the 3 mm line settles within about 2 ns
SAMPLES = int(round(SPAN / GRID)) + 1
SETTLED_MV = 5.0
PAIR = re.compile(r"\{\s*4'd(\d+)\s*,\s*4'd(\d+)\s*\}")

# Line 1 steps up and down, then line 0 does, so one run gives the middle line's own response and the
# response that an outer aggressor couples into it. The clock line is uncoupled and steps with line 1.
HOLD = 4.5e-9
MIDDLE_RISE = 1e-9
OUTER_RISE = MIDDLE_RISE + 2 * HOLD
STOP = OUTER_RISE + 2 * HOLD


class BenchError(RuntimeError):
    """A step table can't be taken from the run."""


# CODES

def map_codes(text):
    """Codes that pvt_map can apply to either half, with the union of every two codes of one half, which a
    make-before-break change holds for one tx_clk cycle. Each is tabled with pull-up and pull-down alike."""
    body = re.search(r"function\s+automatic\s+logic\s*\[7:0\]\s*codes\b(.*?)endfunction", text, re.S)
    if body is None:
        raise BenchError("pvt_map holds no codes function")
    pairs = [(int(up), int(down)) for up, down in PAIR.findall(body[1])]
    values = re.findall(r"\b4'd(\d+)", body[1])
    if not pairs or len(values) != 2 * len(pairs):
        raise BenchError(f"pvt_map's codes function holds {len(values)} codes in {len(pairs)} {{up, down}} pairs")
    found = {code for pair in pairs for code in pair}
    if not all(1 <= code < 1 << SEGMENTS for code in found):
        raise BenchError(f"pvt_map's codes function gives codes {sorted(found)}")
    halves = [{up for up, _ in pairs}, {down for _, down in pairs}]
    return sorted({first | second for half in halves for first in half for second in half})


# DECK

def step_pwl(name, node, rise, vdd):
    fall = rise + HOLD
    points = [(0.0, 0.0), (rise, 0.0), (rise + DATA_EDGE, vdd), (fall, vdd), (fall + DATA_EDGE, 0.0)]
    return f"v{name} {node} 0 pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def body(corner, codes, slicer_cap):
    segs = txout.segment_nets()
    skew = " ".join(["skewlo"] * clkrx.LINES)
    lines = [
        txout.kit_cells(),
        f"vvdd vdd 0 {corner.vdd}",
        f"vvddq vddq 0 {corner.vddq}",
        f"ven en 0 dc {corner.vdd}",
        *txout.segment_sources(corner, DriveCode(codes[0], codes[0])),
        "",
        "* DATA AND CLOCK PINS",
        step_pwl("src0", "src0", OUTER_RISE, corner.vdd),
        step_pwl("src1", "src1", MIDDLE_RISE, corner.vdd),
        "vsrc2 src2 0 dc 0",
        step_pwl("srcc", "srcc", MIDDLE_RISE, corner.vdd),
    ]
    for pin in ("0", "1", "2", "c"):
        lines += [f"xbuf{pin} din{pin} src{pin} vdd 0 sg13g2_buf_2",
                  f"cwdin{pin} din{pin} 0 5f $ about 25 um of Metal2 from the last mux"]
    lines += [
        *(f"xdrv{line} din{line} en {segs} near{line} vdd vddq 0 txout" for line in range(3)),
        f"xdrvc dinc en {segs} cnear vdd vddq 0 txout",
        "",
        "* CHANNEL",
        "xch near0 near1 near2 far0 far1 far2 cnear cfar 0 channel",
        "",
        "* RECEIVERS",
        "* two slicers on each data line and the clock samplers on the clock line by their input capacitance, and",
        "* the clock receiver at setting 0",
        *(f"cslicers{line} far{line} 0 {2 * slicer_cap:.4g}" for line in range(3)),
        f"cslicersc cfar 0 {clkrx.CLOCK_SAMPLERS * slicer_cap:.4g}",
        "xvref vddq vref 0 vrefgen",
        "xskewlo skewlo vdd 0 sg13g2_tielo",
        f"xclkrx cfar vref en {skew} clk clkb vdd 0 clkrx",
        clkrx.branch_load("clk", "clk", clkrx.CAPTURE_CLK_F),
        clkrx.branch_load("clkb", "clkb", clkrx.CAPTURE_CLKB_F),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    for code in codes:
        lines += txout.alter_code(corner, DriveCode(code, code))
        lines += [f"tran 1p {STOP:.4g} 0 5p",
                  f"wrdata steps_{code}.txt v(din0) v(din1) v(dinc) v(far1) v(cfar) v(vref) v(near1)", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


# TABLES

def sample(time, wave, start):
    grid = start + GRID * np.arange(SAMPLES)
    if grid[-1] > time[-1]:
        raise BenchError("the run ends inside a step table")
    return np.interp(grid, time, wave)


def din_edges(time, din, vdd, rise_near):
    """din's mid-swing rise near rise_near and the fall after it."""
    rises = measure.crossings(time, din, vdd / 2, True)
    falls = measure.crossings(time, din, vdd / 2, False)
    rise = rises[np.abs(rises - rise_near) < HOLD / 2]
    fall = falls[np.abs(falls - rise_near - HOLD) < HOLD / 2]
    if rise.size != 1 or fall.size != 1:
        raise BenchError(f"din steps near {rise_near:.3g} s: {rise.size} rises and {fall.size} falls")
    return float(rise[0]), float(fall[0])


def tables(time, waves, vdd, vddq):
    """Step tables of one code, each a rising step from zero: the middle line's own rise and fall, the outer
    aggressor's coupled rise and fall, and the clock pad's mid-swing delays."""
    din0, din1, dinc, far1, cfar, vref, near1 = waves
    rise, fall = din_edges(time, din1, vdd, MIDDLE_RISE)
    own_rise = sample(time, far1, rise) - np.interp(rise, time, far1)
    own_fall = np.interp(fall, time, far1) - sample(time, far1, fall)
    for name, table in (("rise", own_rise), ("fall", own_fall)):
        wander = abs(table[-1] - table[-SAMPLES // 8]) * 1e3
        if wander > SETTLED_MV:
            raise BenchError(f"the {name} step still moves by {wander:.1f} mV over the table's last eighth")
        if not 0.5 * vddq < table[-1] < 1.5 * vddq:
            raise BenchError(f"the {name} step settles at {table[-1]:.3g} V against vddq {vddq:.3g} V")
    own = (time > rise - GRID) & (time < rise + 2 * HOLD)
    pad = measure.edge_time(time[own], near1[own], vddq)
    far = measure.edge_time(time[own], far1[own], vddq)

    aggressor_rise, aggressor_fall = din_edges(time, din0, vdd, OUTER_RISE)
    coupled_rise = sample(time, far1, aggressor_rise) - np.interp(aggressor_rise, time, far1)
    coupled_fall = np.interp(aggressor_fall, time, far1) - sample(time, far1, aggressor_fall)

    clock_rise, clock_fall = din_edges(time, dinc, vdd, MIDDLE_RISE)
    level = float(np.mean(vref[time > MIDDLE_RISE]))
    pad_rise = measure.crossings(time, cfar, level, True)
    pad_fall = measure.crossings(time, cfar, level, False)
    pad_rise = pad_rise[pad_rise > clock_rise]
    pad_fall = pad_fall[pad_fall > clock_fall]
    if pad_rise.size == 0 or pad_fall.size == 0:
        raise BenchError("the clock pad never crosses vref after its step")
    return {"own_rise": own_rise, "own_fall": own_fall, "coupled_rise": coupled_rise, "coupled_fall": coupled_fall,
            "clock_rise_ps": (pad_rise[0] - clock_rise) * 1e12, "clock_fall_ps": (pad_fall[0] - clock_fall) * 1e12,
            "pad_rise_ps": pad["rise_ps"], "pad_fall_ps": pad["fall_ps"],
            "far_rise_ps": far["rise_ps"], "far_fall_ps": far["fall_ps"], "vref_mv": level * 1e3}


def run_share(corner, folder, codes, slicer_cap):
    text = spice.deck("txout steps into the channel", corner, PARENTS, body(corner, codes, slicer_cap))
    spice.run("steps", text, folder)


def measure_steps(corner, folder):
    codes = map_codes(PVT_MAP.read_text())
    folder = Path(folder)
    slicer_cap = txout.slicer_input_cap(corner, folder)
    # the codes are shared between WORKERS decks side by side; each code's run starts from its own operating point
    shares = [codes[index::WORKERS] for index in range(WORKERS)]
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = [pool.submit(run_share, corner, folder / f"share{index}", share, slicer_cap)
                for index, share in enumerate(shares) if share]
        for run in runs:
            run.result()
    found = {}
    for index, code in enumerate(codes):
        time, waves = spice.read_wrdata(folder / f"share{index % WORKERS}" / f"steps_{code}.txt", 7)
        found[code] = tables(time, waves, corner.vdd, corner.vddq)
        ron = txout.drive_resistance(corner, folder / f"ron{code}", DriveCode(code, code))
        found[code].update(ron_pd_ohm=ron["ron_pd"], ron_pu_ohm=ron["ron_pu"])
    return codes, slicer_cap, found


def main():
    try:
        corner = spice.Corner()
        codes, slicer_cap, found = measure_steps(corner, corner.folder / "steps")
    except (spice.SimulationError, BenchError, txout.BenchError, measure.MeasurementError, OSError) as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1
    print(f"grid_ps = {GRID * 1e12:.4g}")
    print(f"samples = {SAMPLES}")
    print(f"slicer_cap_ff = {slicer_cap * 1e15:.4g}")
    for code in codes:
        tables_ = found[code]
        for name in ("clock_rise_ps", "clock_fall_ps", "pad_rise_ps", "pad_fall_ps", "far_rise_ps", "far_fall_ps",
                     "ron_pd_ohm", "ron_pu_ohm", "vref_mv"):
            print(f"{name}_code{code} = {tables_[name]:.5g}")
        for name in ("own_rise", "own_fall", "coupled_rise", "coupled_fall"):
            for index, value in enumerate(tables_[name]):
                print(f"{name}_mv_code{code}_{index} = {value * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
