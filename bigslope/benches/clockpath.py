import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bigslope import lane, measure, prbs, pvtmap, skew, spice
from bigslope.benches.clkrx import (CAPTURE_CLKB_F, CAPTURE_CLK_F, CAPTURES_PER_BRANCH, CLOCK_SAMPLERS, TOP_SETTING,
                                    line_levels)
from bigslope.benches import drive
from bigslope.lane import FAST_STEP

UI = 500e-12
PERIOD = 1e-9
PARENTS = ["channel/channel.sp", "channel/supply.sp", "circuits/clkrx.sp"]
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
WORKERS = 2
# The bench's runs give way to the lane's, which make the longest path of a sign-off run
NICENESS = 10

# Rail cases: TX and RX 1.2 V rails split to the ends of the specification's range. The lane itself runs
# both dies at the corner's own rail.
VDD_LOW = 1.14
VDD_HIGH = 1.26
CASES = {"tx_low": (VDD_LOW, VDD_HIGH), "tx_high": (VDD_HIGH, VDD_LOW)}

# Trim sweep: a few settings stepped in one run, each held HOLD_CYCLES clock cycles and read in the last.
# The receiver takes 1.4 to 5 ns from pad to clk, so an edge read sooner after a step left the pad before it.
# At slow clk starts only near 7 ns, so the sweep starts after the settling time. Seven points keep each jump
# of the delay under half a period at slow, so the delays unwrap.
SWEEP_POINTS = 7
SETTLE = 6e-9
SWEEP_START = SETTLE
HOLD_CYCLES = 8
FINAL_CYCLES = 4
SETTLED_PS = 10.0

# Loads
SER_CLK_PIN = 12e-15           # one ser8to1 clock pin at typical, bench ser8to1
SER_OWN_REST = 7.5e-15         # latches and divider of the data mux's own serialiser: 12 fF less the mux's 4.5 fF
OTHER_SERIALISERS = 7
SLICER_CLK_PIN = 14.5e-15      # charge into one slicer clock pin over 1.2 V, bench pins at typical
SLICERS_PER_BRANCH = 9         # eight data pins and the clock samplers
BRANCH_WIRE = 10e-15           # as in bench clkrx
QUIET_FREQUENCY = 1e9
FLOP_STEP_AT = 0.5e-9
DATA_SEED = 0x5B
DATA_EDGE = 40e-12
MUX_CLOCK_DELAY = (120e-12, 400e-12)  # bench clock to the data mux's clock, fast to slow, with room


class BenchError(RuntimeError):
    """The circuits or the run can't give the bench's figures."""


class ClockStopped(BenchError):
    """clk made fewer than two edges while the trim held one setting."""

    def __init__(self, setting, count):
        super().__init__(f"clk stops at setting {setting} ({count} edges while it was held)")
        self.setting = setting


# PORTS OF THE BLOCKS

def subckt_ports(path, name):
    text = (spice.ROOT / path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\s*\.subckt\s+{name}\s+(.*)$", joined, re.I | re.M)
    if found is None:
        raise BenchError(f"{path} holds no subcircuit {name}")
    return [word for word in found[1].split() if "=" not in word]


def trim_lines():
    ports = subckt_ports("circuits/clkrx.sp", "clkrx")
    lines = [port for port in ports if re.fullmatch(r"skew\d+", port)]
    expected = ["pad", "vref", "en"] + [f"skew{index}" for index in range(len(lines))] + ["clk", "clkb", "vdd", "vss"]
    if not lines:
        raise BenchError("clkrx has no skew ports yet")
    if ports != expected:
        raise BenchError(f"clkrx ports are {' '.join(ports)}, expected pad vref en skew0..skew{len(lines) - 1} "
                         "clk clkb vdd vss")
    return len(lines)


def segment_lines():
    ports = subckt_ports("circuits/txout.sp", "txout")
    expected = ["din", "en"] + drive.pins() + ["pad", "vdd", "vddq", "vss"]
    if ports != expected:
        raise BenchError(f"txout ports are {' '.join(ports)}, expected {' '.join(expected)}")
    return drive.SEGMENTS


def dummy_load():
    """True when clkdummy holds devices; an empty placeholder is not a load."""
    path = spice.ROOT / "circuits/clkdummy.sp"
    if not path.is_file():
        return False
    if subckt_ports("circuits/clkdummy.sp", "clkdummy") != ["clk", "clkb", "vdd", "vss"]:
        raise BenchError("clkdummy ports are not clk clkb vdd vss")
    body = [line.strip() for line in path.read_text().splitlines()]
    return any(line and line[0].lower() in "xcmr" for line in body)


def stdcell_include(corner):
    text = corner.netlist.read_text()
    cells = ("sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_tiehi", "sg13g2_tielo", "sg13g2_inv_1", "sg13g2_dfrbp_1")
    if all(re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.I | re.M) for cell in cells):
        return ""
    return f'.include "{os.path.expandvars(KIT_CELLS)}"'


# STIMULI

def pwl(name, node, times, levels, high):
    points = [(0.0, levels[0])]
    for when, level in zip(times, levels[1:]):
        if level != points[-1][1]:
            points += [(when, points[-1][1]), (when + DATA_EDGE, level)]
    text = " ".join(f"{when:.6e} {high if level else 0}" for when, level in points)
    return f"v{name} {node} 0 pwl({text})"


def mux_inputs(stop, high):
    """PRBS bits on the mux's a and b inputs, a taken while clk is high and b while it is low.

    The mux's clock comes 120 to 400 ps after the bench clock, through the kit buffer and the clock split, so
    each input moves halfway through the phase that sends the other one, where the two ends of that delay
    leave it at least 100 ps from either edge.
    """
    cycles = int(np.ceil(stop / PERIOD)) + 1
    bits = prbs.prbs7(DATA_SEED, 2 * cycles)
    first_rise = PERIOD
    shift = sum(MUX_CLOCK_DELAY) / 2 + PERIOD / 4
    a_times = [first_rise - PERIOD / 2 + k * PERIOD + shift for k in range(cycles)]
    b_times = [first_rise + k * PERIOD + shift for k in range(cycles)]
    return [
        pwl("asrc", "asrc", a_times, [0] + bits[0::2], high),
        pwl("bsrc", "bsrc", b_times, [0] + bits[1::2], high),
        "xbufa a asrc vdd_tx vss_tx sg13g2_buf_1",
        "xbufb b bsrc vdd_tx vss_tx sg13g2_buf_1",
    ]


def rails(corner, case):
    """TX and RX 1.2 V rails of a case."""
    return CASES[case]


def trim_drive(settings, high):
    """Skew lines for a sweep: the lines that move the same way between windows share a PWL and a kit buffer, and
    a line that holds one level through every window is tied off.
    """
    levels = [line_levels(setting) for setting in settings]
    nets, drivers, driven = [], [], {}
    for line in range(len(levels[0])):
        values = tuple(window[line] for window in levels)
        if all(value == values[0] for value in values):
            nets.append("rxhi" if values[0] else "rxlo")
            continue
        if values in driven:
            nets.append(driven[values])
            continue
        points = [f"0 {high if values[0] else 0}"]
        for window in range(1, len(values)):
            if values[window] != values[window - 1]:
                start = SWEEP_START + window * HOLD_CYCLES * PERIOD + 0.3 * PERIOD
                points += [f"{start:.6e} {high if values[window - 1] else 0}",
                           f"{start + DATA_EDGE:.6e} {high if values[window] else 0}"]
        driven[values] = f"trim{line}"
        nets.append(f"trim{line}")
        drivers += [f"vtrimsrc{line} trimsrc{line} 0 pwl({' '.join(points)})",
                    f"xtrimbuf{line} trim{line} trimsrc{line} vdd_rx vss_rx sg13g2_buf_1"]
    return nets, drivers


# DECK

def body(corner, case, code, nets, drivers, stop, dummy, loads):
    vdd_tx, vdd_rx = rails(corner, case)
    seg_nets = drive.tie_nets(code)
    lines = [
        "* RAILS",
        f"vtxdd txvdd_pkg 0 {vdd_tx:.5g}",
        f"vtxq txvddq_pkg 0 {corner.vddq:.5g}",
        f"vrxdd rxvdd_pkg 0 {vdd_rx:.5g}",
        f"vrxq rxvddq_pkg 0 {corner.vddq:.5g}",
        "xsuptx txvdd_pkg txvddq_pkg 0 vdd_tx vddq_tx vss_tx supply",
        "xsuprx rxvdd_pkg rxvddq_pkg 0 vdd_rx vddq_rx vss_rx supply",
        "xtxhi txhi vdd_tx vss_tx sg13g2_tiehi",
        "xtxlo txlo vdd_tx vss_tx sg13g2_tielo",
        "xrxhi rxhi vdd_rx vss_rx sg13g2_tiehi",
        "xrxlo rxlo vdd_rx vss_rx sg13g2_tielo",
        "",
        "* I AND Q CLOCKS",
        "* The quadrature source sits on the TX die, so its buffers share the TX rail.",
        f"vclki clki_src 0 pulse(0 {vdd_tx:.5g} {PERIOD:.4g} 40p 40p 460p {PERIOD:.4g})",
        f"vclkq clkq_src 0 pulse(0 {vdd_tx:.5g} {PERIOD + UI / 2:.4g} 40p 40p 460p {PERIOD:.4g})",
        "xbufi clk_i clki_src vdd_tx vss_tx sg13g2_buf_4",
        "xbufq clk_q clkq_src vdd_tx vss_tx sg13g2_buf_4",
        "",
        "* DATA PATH",
        "xsplit clk_i clkd clkdb vdd_tx vss_tx clksplit",
    ]
    if dummy:
        lines += ["* clkdummy copies the data split's load less one ser_mux, so it completes this side too",
                  "xdummyd clkd clkdb vdd_tx vss_tx clkdummy"]
    else:
        lines += ["* the other seven serialisers and the latches and divider of this one",
                  f"cserd clkd vss_tx {OTHER_SERIALISERS * SER_CLK_PIN + SER_OWN_REST:.4g}",
                  f"cserdb clkdb vss_tx {OTHER_SERIALISERS * SER_CLK_PIN + SER_OWN_REST:.4g}"]
    lines += [
        *mux_inputs(stop, f"{vdd_tx:.5g}"),
        "xmux a b clkd clkdb txhi dout vdd_tx vss_tx ser_mux",
        f"xdrv dout txhi {seg_nets} near1 vdd_tx vddq_tx vss_tx txout",
        "* quiet neighbours held low, each by its driver's pull-down and pad capacitance at this corner and rail",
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
        lines += ["* seven serialisers' clock pins stand in for the dummy load",
                  f"cserq clkq vss_tx {OTHER_SERIALISERS * SER_CLK_PIN:.4g}",
                  f"cserqb clkqb vss_tx {OTHER_SERIALISERS * SER_CLK_PIN:.4g}"]
    lines += [
        "xcmux txhi txlo clkq clkqb txhi cdout vdd_tx vss_tx ser_mux",
        f"xcdrv cdout txhi {seg_nets} cnear vdd_tx vddq_tx vss_tx txout",
        "",
        "* CHANNEL",
        "xch near0 near1 near2 far0 far1 far2 cnear cfar 0 channel",
        "",
        "* RX",
        "xvrefrx vddq_rx vref_rx vss_rx vrefgen",
        f"xclkrx cfar vref_rx rxhi {' '.join(nets)} rclk rclkb vdd_rx vss_rx clkrx",
        "* the start every deck with clkrx needs (lane.CLKRX_START)",
        ".options rshunt=1e12",
        f".nodeset v(rxhi)={vdd_rx:.5g}",
        *drivers,
        "* far1's even and odd slicers by their pin charge in bench pins, as in the lane",
        f"cslepad far1 vss_rx {lane.SLICER_PAD_PIN:.4g}",
        f"cslopad far1 vss_rx {lane.SLICER_PAD_PIN:.4g}",
        f"cslvref vref_rx vss_rx {2 * lane.SLICER_VREF_PIN:.4g}",
        f"csleclk rclk vss_rx {lane.SLICER_CLK_PIN:.4g}",
        f"csloclk rclkb vss_rx {lane.SLICER_CLK_PIN:.4g}",
        "* the clock samplers' pad and vref pins, as in the lane",
        f"csmppad cfar vss_rx {CLOCK_SAMPLERS * lane.SLICER_PAD_PIN:.4g}",
        f"csmpvref vref_rx vss_rx {CLOCK_SAMPLERS * lane.SLICER_VREF_PIN:.4g}",
    ]
    for clock, capture_pin in (("rclk", CAPTURE_CLK_F), ("rclkb", CAPTURE_CLKB_F)):
        lines += [f"* the other slicers and every capture stage on {clock}, by their measured pin charge, and its "
                  "branch wire",
                  f"cpins_{clock} {clock} vss_rx {(SLICERS_PER_BRANCH - 1) * SLICER_CLK_PIN + BRANCH_WIRE:.4g}",
                  f"ccaptures_{clock} {clock} vss_rx {CAPTURES_PER_BRANCH * capture_pin:.4g}",
                  f"* its flop by the clock pin's charge up to mid-rail at this corner and rail",
                  f"cflop_{clock} {clock} vss_rx {loads['flop_farad']:.5g}"]
    return "\n".join(lines)


PROBES = ["v(far1)", "v(vref_rx)", "v(rclk)", "v(rclkb)", "v(cfar)"]

# Time steps: the sweep only chooses the setting, so it runs at the lane's fast settings. The run at the chosen
# setting gives the printed offsets. Its time step is held by maxstep everywhere, so the fast tolerances change
# nothing there, and a 7 ps step moves its clock edges by about 1 ps against 5 ps (design notes, clockpath).
SWEEP_STEP = dict(step="2p", maxstep="20p", options=f".options {FAST_STEP['options']}")
FINE_STEP = dict(step="2p", maxstep="7p", options=f".options {FAST_STEP['options']}")
CONTROL = """
{options}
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


# MEASUREMENT

def eye_of(time, far, vref, start):
    keep = time >= start
    level = float(np.mean(vref[keep]))
    rising = measure.crossings(time[keep], far[keep], level, rising=True)
    falling = measure.crossings(time[keep], far[keep], level, rising=False)
    found = skew.eye(np.concatenate([rising, falling]), UI)
    found["vref"] = level
    return found


def sweep_delays(time, clock, vdd, settings):
    """Last clk edge of each setting's window, as a delay modulo the clock period from the window's start.

    The edge before it must lie one period earlier, so the trim has settled.
    """
    edges = measure.crossings(time, clock, vdd / 2, rising=True)
    delays = []
    for window, setting in enumerate(settings):
        start = SWEEP_START + window * HOLD_CYCLES * PERIOD
        inside = edges[(edges >= start) & (edges < start + HOLD_CYCLES * PERIOD)]
        if inside.size < 2:
            raise ClockStopped(setting, inside.size)
        drift = (inside[-1] - inside[-2] - PERIOD) * 1e12
        if abs(drift) > SETTLED_PS:
            raise BenchError(f"setting {setting}: clk still moves by {drift:.1f} ps a cycle at the end of its window")
        delays.append((inside[-1] - start) % PERIOD)
    return np.array(delays)


def final_figures(time, wave, vdd, eye):
    offsets = {}
    for name, clock in (("even", "v(rclk)"), ("odd", "v(rclkb)")):
        edges = measure.crossings(time, wave[clock], vdd / 2, rising=True)
        offsets[name] = measure.sample_offset(edges[edges >= SETTLE], eye["centre"], UI)
    pad = measure.crossings(time, wave["v(cfar)"], eye["vref"], rising=True)
    offsets["pad"] = measure.sample_offset(pad[pad >= SETTLE], eye["centre"], UI)
    return offsets


def step_bias(choice, offsets):
    """Fine-step offsets less the sweep's predicted offsets at the same setting, in seconds, for the even and the
    odd slicer: what to add to the sweep's clock edges."""
    measured = [offsets.get(name) for name in ("even", "odd")]
    predicted = choice.get("offsets_ui") if isinstance(choice, dict) else None
    if predicted is None or len(predicted) != 2 or any(value is None for value in measured):
        raise BenchError("the step bias needs the even and odd offsets, measured and predicted")
    bias = np.array([(value - guess) * UI for value, guess in zip(measured, predicted)], dtype=float)
    if not np.all(np.isfinite(bias)):
        raise BenchError("the step bias is not a number")
    return bias


def standin_deck(corner, vdd_tx, vdd_rx, code):
    """One txout held low at the DriveCode, its pad at 0 V under a small-signal source at QUIET_FREQUENCY, and one
    kit flop toggling on a stepped clock pin."""
    seg_nets = drive.tie_nets(code, "hi", "lo")
    rise, fall = FLOP_STEP_AT, FLOP_STEP_AT + PERIOD
    return "\n".join([
        "* QUIET DRIVER",
        f"vtxdd vdd_tx 0 {vdd_tx:.5g}",
        f"vtxq vddq_tx 0 {corner.vddq:.5g}",
        "xhi hi vdd_tx 0 sg13g2_tiehi",
        "xlo lo vdd_tx 0 sg13g2_tielo",
        f"xdrv lo hi {seg_nets} pad vdd_tx vddq_tx 0 txout",
        "vpad pad 0 dc 0 ac 1",
        "",
        "* BRANCH FLOP",
        f"vrxdd vdd_rx 0 {vdd_rx:.5g}",
        f"vflopclk flopclk 0 pwl(0 0 {rise:.4g} 0 {rise + DATA_EDGE:.4g} {vdd_rx:.5g} {fall:.4g} {vdd_rx:.5g} "
        f"{fall + DATA_EDGE:.4g} 0)",
        "xflop fq fqn flopclk fqn vdd_rx vdd_rx 0 sg13g2_dfrbp_1",
        "",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {QUIET_FREQUENCY:.4g} {QUIET_FREQUENCY:.4g}",
        "let quiet_conductance = -real(i(vpad))",
        "let quiet_susceptance = -imag(i(vpad))",
        "print quiet_conductance",
        "print quiet_susceptance",
        f"tran 1p {fall + 2 * DATA_EDGE:.4g} 0 2p",
        f"meas tran flop_rise_charge integ i(vflopclk) from={rise - 50e-12:.4g} to={rise + DATA_EDGE / 2:.4g}",
        ".endc",
    ])


def standin_loads(found, vdd_rx):
    """The quiet driver's pull-down resistance and pad capacitance from its pad admittance, and the flop's clock
    pin by its charge up to mid-rail on a rising edge, as bench pins takes the slicer's."""
    try:
        conductance, susceptance = found["quiet_conductance"], found["quiet_susceptance"]
        charge = found["flop_rise_charge"]
    except (KeyError, TypeError):
        raise BenchError("the stand-in run gave no pad admittance or clock pin charge") from None
    numbers = (conductance, susceptance, charge)
    if not all(np.isfinite(value) for value in numbers) or conductance <= 0 or susceptance <= 0:
        raise BenchError(f"quiet driver: pad admittance {conductance!r} S and {susceptance!r} S is not a pull-down "
                         "with capacitance")
    if charge >= 0:
        raise BenchError(f"flop clock pin: the rising edge drew {charge!r} C out of the source, not into the pin")
    return {"ohm": 1 / conductance, "farad": susceptance / (2 * np.pi * QUIET_FREQUENCY),
            "flop_farad": -charge / (vdd_rx / 2)}


# RUNS

class Runner:
    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.slots = threading.Semaphore(WORKERS)
        if trim_lines() != len(line_levels(0)):
            raise BenchError(f"clkrx has {trim_lines()} skew ports, the setting map drives {len(line_levels(0))}")
        segment_lines()
        self.dummy = dummy_load()
        self.cells = stdcell_include(corner)
        self.loads = {}

    def code(self):
        from bigslope.benches import txout

        return txout.detector_code(self.corner, self.folder)

    def standins(self, case, code):
        """The quiet neighbours' and branch flops' stand-ins at this corner and the case's rails."""
        vdd_tx, vdd_rx = rails(self.corner, case)
        text = self.cells + "\n" + standin_deck(self.corner, vdd_tx, vdd_rx, code)
        folder = self.folder / case / "standins"
        with self.slots:
            log = spice.run("standins", spice.deck(f"stand-in loads, {case} rails", self.corner, (), text), folder,
                            niceness=NICENESS)
        return standin_loads(spice.measures(log), vdd_rx)

    def simulate(self, case, name, code, settings, stop, step):
        nets, drivers = trim_drive(settings, f"{rails(self.corner, case)[1]:.5g}")
        if case not in self.loads:
            self.loads[case] = self.standins(case, code)
        text = (self.cells + "\n" + body(self.corner, case, code, nets, drivers, stop, self.dummy, self.loads[case])
                + CONTROL.format(stop=stop, vectors=" ".join(PROBES), **step))
        folder = self.folder / case / name
        with self.slots:
            spice.run("clockpath", spice.deck(f"clock path, {case} rails, {name}", self.corner, PARENTS, text),
                      folder, niceness=NICENESS)
        time, columns = spice.read_wrdata(folder / "probes.txt", len(PROBES))
        return time, dict(zip(PROBES, columns))

    def fine(self, case, code, setting, vdd_rx, eye):
        """Offsets at one setting from a run at the fine step; the sweep's eye holds many more bits, and the data
        path is the same in both runs."""
        time, wave = self.simulate(case, f"setting{setting}", code, [setting], SETTLE + FINAL_CYCLES * PERIOD,
                                   FINE_STEP)
        return final_figures(time, wave, vdd_rx, eye)

    def case(self, case, code):
        settings = [int(round(value)) for value in np.linspace(0, TOP_SETTING, SWEEP_POINTS)]
        stop = SWEEP_START + len(settings) * HOLD_CYCLES * PERIOD
        time, wave = self.simulate(case, "sweep", code, settings, stop, SWEEP_STEP)
        vdd_rx = rails(self.corner, case)[1]
        eye = eye_of(time, wave["v(far1)"], wave["v(vref_rx)"], SETTLE)
        # A setting at which clk stops is a failure of clkrx. Settings from the last live one up are then left
        # out of the choice and the first dead one is printed, so the figures below it are still seen.
        live = len(settings)
        while True:
            try:
                delays = [skew.unwrap(sweep_delays(time, wave[clock], vdd_rx, settings[:live]), PERIOD)
                          for clock in ("v(rclk)", "v(rclkb)")]
                break
            except ClockStopped as stopped:
                live = settings.index(stopped.setting)
                if live < 2:
                    raise
        stops_at = settings[live] if live < len(settings) else TOP_SETTING + 1
        edges = np.column_stack([skew.interpolate(settings[:live], delay, settings[live - 1] + 1) for delay in delays])
        delays = delays[0]

        # The sweep's coarser step puts clk a few ps late (5 to 13 ps at slow against the fine step), so the
        # setting is chosen again on edges moved by the offset error that the fine run at the sweep's choice
        # shows, and run once more when that choice differs.
        sweep = skew.choose(edges, eye["centre"], eye["width"], UI)
        offsets = self.fine(case, code, sweep["setting"], vdd_rx, eye)
        bias = step_bias(sweep, offsets)
        choice = skew.choose(edges + bias, eye["centre"], eye["width"], UI)
        runs = 1
        if choice["setting"] != sweep["setting"]:
            offsets = self.fine(case, code, choice["setting"], vdd_rx, eye)
            runs = 2
        return {
            "setting": choice["setting"],
            "range_settings": choice["range_settings"], "range_ui": choice["range_ui"],
            "range_at_end": int(choice["at_end"]),
            "clk_stops_at_setting": stops_at,
            "sample_offset_ui": offsets["even"], "sample_offset_odd_ui": offsets["odd"],
            "sweep_setting": sweep["setting"],
            "sweep_offset_ui": sweep["offsets_ui"][0], "sweep_offset_odd_ui": sweep["offsets_ui"][1],
            "sweep_clock_bias_ps": float(np.mean(bias)) * 1e12,
            "fine_runs": runs,
            "pad_clock_offset_ui": offsets["pad"],
            "eye_width_ui": eye["width"] / UI,
            # the sweep's own delays, at its coarser step
            "trim_range_ps": (delays[-1] - delays[0]) * 1e12,
            "clk_delay_setting0_ps": delays[0] * 1e12,
        }


def measure_cases(corner, folder):
    runner = Runner(corner, folder)
    stages, code, rail_high = runner.code()
    with ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        futures = {case: pool.submit(runner.case, case, code) for case in CASES}
        results = {case: future.result() for case, future in futures.items()}
    return results, {"stages": stages, "up_code": code.up, "down_code": code.down, "rail_high": int(rail_high),
                     "q_split_dummy": int(runner.dummy)}


def main():
    try:
        corner = spice.Corner()
        results, common = measure_cases(corner, corner.folder / "clockpath")
    except (spice.SimulationError, BenchError, skew.SkewError, measure.MeasurementError, pvtmap.PvtMapError,
            RuntimeError, ValueError) as error:
        print(f"clockpath: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name, value in common.items():
        print(f"{name} = {value}")
    for case, found in results.items():
        for name, value in found.items():
            print(f"{name}_{case} = {value}" if isinstance(value, int) else f"{name}_{case} = {value:.4g}")
    worst = measure.worst([found[key] for found in results.values()
                           for key in ("sample_offset_ui", "sample_offset_odd_ui")])
    print(f"sample_offset_ui = {worst:.4g}")
    print(f"cpu_seconds = {spice.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
