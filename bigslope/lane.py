"""The lane bench: the logic's training run on the model, then the whole transistor deck at one corner on its codes."""

import argparse
import json
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, model_eye, prbs, skew, spice
from .benches.clkrx import TOP_SETTING, line_levels

UI = 500e-12
PERIOD = 127
PREAMBLE = 16
WORD_BITS = 8

# PRBS7 phases of the two runs and of the aggressors, a different seed on each pin
RUN_PHASES = (0, 64)
AGGRESSOR_SHIFTS = (41, 87)

PARENTS = ["channel/channel.sp", "channel/supply.sp", "circuits/ser8to1.sp", "circuits/clkrx.sp"]

# Pins beside the simulated victim, and slicers on the simulated pins
PINS = 8
SLICERS = 2 * PINS

# Pin capacitance of the parts that the fast deck leaves out (typical corner, charge over swing). The RX clock
# pins are gate loads that take less charge below mid-rail than above, so they stand in by the charge of a
# rising edge up to mid-rail, which sets when the sampling edges cross; their full-swing charge put rclk 12 ps
# late against the real slicers (bench lane_real_slicers, typical).
SER_CLK_PIN = 12e-15           # one ser8to1 on clk and on clkb, bench ser8to1
SER_RST_PIN = 17e-15           # one ser8to1 on rst_n, bench ser8to1
SLICER_CLK_PIN = 8.7e-15       # one slicer's clk pin to mid-rail, bench pins (14.5 fF over the full swing)
SLICER_VREF_PIN = 9.5e-15      # one slicer's vref pin, bench pins
SLICER_PAD_PIN = 7.6e-15       # one slicer's pad pin, bench pins
CAPTURE_CLK_PIN = 9.4e-15      # one pin's rxcap on clk to mid-rail, bench pins (12.7 fF over the full swing)
CAPTURE_CLKB_PIN = 9.7e-15     # one pin's rxcap on clkb to mid-rail, bench pins (13.2 fF over the full swing)

# rx_skew settings probed before the setting is chosen
SETTINGS = TOP_SETTING + 1
PROBE_SETTINGS = (0, 48, TOP_SETTING)

# A captured decision is read this long after the rx_clk edge that loaded it, well inside the flop's stable cycle
CAPTURE_READ = 700e-12
MAX_LATENCY = 24
TIMING_STOP = 40e-9
# Bits of the probe at setting 0, whose eye and latency the search uses. Cut from 40 to 24 bits, the probe
# waveforms of the CI run of commit 7f7ce11 gave the same eye width within 0.001 UI and latency within 0.4 ps at
# each corner (design notes, Lane).
PROBE_BITS = 24
# The clock decks give only clock edges: the first data bit reaches far1 about 4 ns after its launch edge, and six
# more clock periods settle and pair the pad and rclk edges there.
CLOCK_PROBE_STOP = 10e-9
# The probe and the clock decks that the search runs side by side
PROBE_WORKERS = 3
# A clock deck's pad edge may differ this much from the probe's, which carries aggressors and crosstalk
PAD_EDGE_TOLERANCE = 50e-12
# The probes read far1 and the clocks but no captured decision, so they stop 1.5 ns after the last word leaves
# dout rather than 12 ns after its launch
PROBE_TAIL = 9e-9

# Time steps and tolerances: the reference deck keeps the first lane's settings for its measured runs. The
# timing run and the clock search use the fast settings in every deck, so that each deck measures at the same
# rx_skew setting and with the same stand-in timing.
# abstol and vntol at 1e-10 A and 10 uV cut 7 percent of the fast deck's CPU, and moved its crossings by at most
# 1 ps and its supply charge by 0.01 percent (30 ns of the fast corner's deck against reltol alone; design
# notes, Lane).
# The fast decks solve with KLU. The reference deck keeps Sparse 1.3, so that it also checks the solver.
FAST_STEP = dict(step="2p", maxstep="20p", options="reltol=2e-3 abstol=1e-10 vntol=1e-5", klu=True)
REFERENCE_STEP = dict(step="2p", maxstep="5p", options="", klu=False)


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(1)


# CODES FROM THE LOGIC

CODE_KEYS = ("segment_code", "stages", "trim_even", "trim_odd", "rx_skew", "range_low", "range_high", "params")


def logic_codes(corner, folder, stand_in=False):
    """The segment code, both victim slicers' trims and rx_skew that the logic found in its training run on the
    model at this corner, with the parameter set made for that run."""
    if stand_in:
        from . import lane_standin as source
    else:
        from . import model as source
    return check_codes(source.train(corner, folder))


def check_codes(codes):
    if not isinstance(codes, dict):
        raise spice.SimulationError(f"training returned {type(codes).__name__}, not a dict")
    missing = [key for key in CODE_KEYS if key not in codes]
    if missing:
        raise spice.SimulationError(f"training returned no {', '.join(missing)}")
    for key, top in (("segment_code", 15), ("stages", 16), ("trim_even", 63), ("trim_odd", 63), ("rx_skew", TOP_SETTING)):
        value = codes[key]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise spice.SimulationError(f"training returned {key} = {value!r}, not a whole number 0 to {top}")
    if codes["segment_code"] == 0:
        raise spice.SimulationError("training returned segment code 0, which drives nothing")
    if not isinstance(codes["params"], dict):
        raise spice.SimulationError("training returned no parameter set")
    return codes


# DECK

def bits_of(code, width):
    return [(code >> index) & 1 for index in range(width)]


def skew_lines(setting):
    return " ".join("rxhi" if level else "rxlo" for level in line_levels(setting))


def pwl(name, node, times, levels, edge=40e-12):
    """A PWL source on the bench rail that steps between logic levels at the given times."""
    points = [(0.0, levels[0])]
    for when, level in zip(times, levels[1:]):
        if level != points[-1][1]:
            points += [(when, points[-1][1]), (when + edge, level)]
    text = " ".join(f"{when:.5e} {'{vdd}' if level else 0}" for when, level in points)
    return f"v{name} {node} 0 pwl({text})"


class Plan:
    """Times and bits of one lane run."""

    def __init__(self, phase, load_edges, start_word, bits=PREAMBLE + PERIOD, tail=12e-9):
        self.phase = phase
        self.load_edges = load_edges
        self.start_word = start_word
        self.bits = bits
        needed = -(-bits // WORD_BITS)
        self.words = needed + 1
        if start_word + self.words > len(load_edges):
            raise spice.SimulationError(f"only {len(load_edges)} ld_clk edges found, {start_word + self.words} needed")
        count = self.words * WORD_BITS
        self.victim = prbs.phase(0x7F, phase, count)
        self.aggressors = [prbs.phase(0x7F, phase + shift, count) for shift in AGGRESSOR_SHIFTS]
        # the last needed word leaves dout about 3.5 ns after its launch edge and takes 4 ns, and its decisions
        # reach the capture flops up to about 4 ns after that at slow
        self.stop = load_edges[start_word + needed - 1] + tail


class Timing:
    """Where the victim's first bit leaves the serialiser, and how late a kit buffer repeats a bit."""

    def __init__(self, latency, buffer_delay):
        self.latency = latency
        self.buffer_delay = buffer_delay


def data_sources(prefix, bits, plan, supply="vdd_bench"):
    """Eight PWL sources on the words' bits, stepping just after each launch edge of ld_clk, through kit buffers."""
    lines = []
    launches = [plan.load_edges[plan.start_word + word] + 150e-12 for word in range(plan.words)]
    for index in range(WORD_BITS):
        levels = [0] + [bits[word * WORD_BITS + index] for word in range(plan.words)]
        lines.append(pwl(f"{prefix}d{index}", f"{prefix}dsrc{index}", launches, levels))
        lines.append(f"x{prefix}db{index} {prefix}d{index} {prefix}dsrc{index} {supply} 0 sg13g2_buf_1")
    return lines


def serial_source(prefix, bits, plan, timing):
    """One aggressor's serial stream through a kit buffer, timed like the victim serialiser's output."""
    # a PWL step crosses mid-rail half its 40 ps edge after it starts
    first = plan.load_edges[plan.start_word] + timing.latency - timing.buffer_delay - 20e-12
    times = [first + index * UI for index in range(len(bits))]
    return [pwl(f"{prefix}ser", f"{prefix}sersrc", times, [0] + list(bits)),
            f"x{prefix}serbuf {prefix}dout {prefix}sersrc vdd_tx vss_tx sg13g2_buf_2"]


def rails_and_clocks():
    return [
        "* EXTERNAL RAILS",
        "vbench vdd_bench 0 {vdd}",
        "vtxdd txvdd_pkg 0 {vdd}",
        "vtxq txvddq_pkg 0 {vddq}",
        "vrxdd rxvdd_pkg 0 {vdd}",
        "vrxq rxvddq_pkg 0 {vddq}",
        "xsuptx txvdd_pkg txvddq_pkg 0 vdd_tx vddq_tx vss_tx supply",
        "xsuprx rxvdd_pkg rxvddq_pkg 0 vdd_rx vddq_rx vss_rx supply",
        "",
        "* SUPPLY GROUPS",
        "vm_ser vdd_tx vdd_ser 0",
        "vm_pre vdd_tx vdd_pre 0",
        "vm_drv vddq_tx vddq_drv 0",
        "vm_lclk vdd_tx vdd_lclk 0",
        "vm_cpin vdd_tx vdd_cpin 0",
        "vm_cpinq vddq_tx vddq_cpin 0",
        "vm_slc vdd_rx vdd_slc 0",
        "vm_cap vdd_rx vdd_cap 0",
        "vm_crx vdd_rx vdd_crx 0",
        "",
        "* BENCH CLOCKS AND RESET",
        "vclki clki_src 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)",
        "vclkq clkq_src 0 pulse(0 {vdd} 1.25n 40p 40p 460p 1n)",
        "xbufi clk_i clki_src vdd_bench 0 sg13g2_buf_4",
        "xbufq clk_q clkq_src vdd_bench 0 sg13g2_buf_4",
        "vrst rst_src 0 pwl(0 0 6n 0 6.04n {vdd})",
        "xbufr rst_in rst_src vdd_bench 0 sg13g2_buf_1",
        "",
        "* STATIC CONTROLS",
        "xtxhi txhi vdd_tx vss_tx sg13g2_tiehi",
        "xtxlo txlo vdd_tx vss_tx sg13g2_tielo",
        "xrxhi rxhi vdd_rx vss_rx sg13g2_tiehi",
        "xrxlo rxlo vdd_rx vss_rx sg13g2_tielo",
    ]


def tx_clocks(real_serialisers):
    """Both clock splits, the reset and the pin loads of the serialisers that the deck leaves out."""
    left_out = PINS - (3 if real_serialisers else 1)
    return [
        "",
        "* TX CLOCKS",
        "xsplit clk_i clkd clkdb vdd_lclk vss_tx clksplit",
        "xrsync clkd rst_in rst_n vdd_lclk vss_tx rstsync",
        "xsplitq clk_q clkq clkqb vdd_cpin vss_tx clksplit",
        "xqload clkq clkqb vdd_cpin vss_tx clkdummy",
        f"* the {left_out} serialisers that the deck leaves out, by their pin capacitance in bench ser8to1",
        f"cpinclk clkd vss_tx {left_out * SER_CLK_PIN:.4g}",
        f"cpinclkb clkdb vss_tx {left_out * SER_CLK_PIN:.4g}",
        f"cpinrst rst_n vss_tx {left_out * SER_RST_PIN:.4g}",
    ]


# Every deck that holds clkrx gets these two lines. At ss, 1.14 V and -40 C the kit tie cells' inner gate nodes are
# held only by a diode-connected device at zero current, far below the 1e-12 S floor that SPICE assumes, so the
# matrix is nearly singular: the operating point failed and the transient crawled with sparse pivoting. rshunt puts
# 1 Tohm on every node (1 pA at the rail), and the nodeset holds the enable at its level while gmin stepping starts
# (design notes, clkrx).
CLKRX_START = [".options rshunt=1e12", ".nodeset v(rxhi)={vdd}"]


def trim_lines(trims):
    """Tie nets of the even and the odd slicers' trim codes, from a (even, odd) pair or one code for both."""
    pair = (trims, trims) if isinstance(trims, (int, np.integer)) and not isinstance(trims, bool) else tuple(trims)
    if len(pair) != 2:
        raise spice.SimulationError(f"two trim codes are needed, got {trims!r}")
    return [" ".join("rxhi" if bit else "rxlo" for bit in bits_of(int(code), 6)) for code in pair]


def receiver(trims, setting, real_slicers):
    """The victim's slicers and capture stage, clkrx, and the other pins' slicers and capture stages. Every even
    slicer takes the first trim code and every odd one the second."""
    even_nets, odd_nets = trim_lines(trims)
    lines = [
        "",
        "* RX",
        "xvrefrx vddq_rx vref_rx vss_rx vrefgen",
        f"xclkrx cfar vref_rx rxhi {skew_lines(setting)} rclk rclkb vdd_crx vss_rx clkrx",
        *CLKRX_START,
        f"xsle far1 vref_rx rxlo rclk {even_nets} qe vdd_slc vss_rx slicer",
        f"xslo far1 vref_rx rxlo rclkb {odd_nets} qo vdd_slc vss_rx slicer",
        "xcap qe qo rclk rclkb qe_cap qo_cap vdd_cap vss_rx rxcap",
        "* the deserialiser's first flops",
        "xnde nde rclk qe_cap rxhi vdd_rx vss_rx sg13g2_dfrbpq_1",
        "xndo ndo rclk qo_cap rxhi vdd_rx vss_rx sg13g2_dfrbpq_1",
    ]
    if real_slicers:
        for pin, far in ((0, "far0"), (2, "far2")):
            lines += [f"xsl{pin}e {far} vref_rx rxlo rclk {even_nets} q{pin}e vdd_rx vss_rx slicer",
                      f"xsl{pin}o {far} vref_rx rxlo rclkb {odd_nets} q{pin}o vdd_rx vss_rx slicer",
                      f"xcap{pin} q{pin}e q{pin}o rclk rclkb q{pin}e_cap q{pin}o_cap vdd_rx vss_rx rxcap"]
        # the other pins' pads are quiet lines at mid-rail, held by a divider of their own
        lines.append("xvrefsp vddq_rx vref_sp vss_rx vrefgen")
        for index in range(SLICERS - 6):
            clock, nets = ("rclk", even_nets) if index % 2 == 0 else ("rclkb", odd_nets)
            lines += [f"xsp{index} vref_sp vref_rx rxlo {clock} {nets} qs{index} vdd_rx vss_rx slicer"]
        for index in range(PINS - 3):
            lines += [f"xcapsp{index} qs{2 * index} qs{2 * index + 1} rclk rclkb qsc{index}e qsc{index}o vdd_rx vss_rx rxcap"]
        return lines

    others = SLICERS - 2
    lines += [
        "* the other pins' slicers and capture stages, by their pin capacitance in bench pins",
        f"cslpad0 far0 vss_rx {2 * SLICER_PAD_PIN:.4g}",
        f"cslpad2 far2 vss_rx {2 * SLICER_PAD_PIN:.4g}",
        f"cslclk rclk vss_rx {others // 2 * SLICER_CLK_PIN + (PINS - 1) * CAPTURE_CLK_PIN:.4g}",
        f"cslclkb rclkb vss_rx {others // 2 * SLICER_CLK_PIN + (PINS - 1) * CAPTURE_CLKB_PIN:.4g}",
        f"cslvref vref_rx vss_rx {others * SLICER_VREF_PIN:.4g}",
    ]
    return lines


def clock_pin_and_channel(seg_nets):
    return [
        "",
        "* CLOCK PIN",
        "xcmux txhi txlo clkq clkqb txhi cdout vdd_cpin vss_tx ser_mux",
        f"xcdrv cdout txhi {seg_nets} cnear vdd_cpin vddq_cpin vss_tx txout",
        "",
        "* CHANNEL",
        "xch near0 near1 near2 far0 far1 far2 cnear cfar 0 channel",
    ]


def lane_body(plan, code, trims, setting, timing, real_serialisers=False, real_slicers=False):
    seg_nets = " ".join("txhi" if bit else "txlo" for bit in bits_of(code, 4))
    d = lambda prefix: " ".join(f"{prefix}d{index}" for index in range(WORD_BITS))
    lines = rails_and_clocks() + tx_clocks(real_serialisers)
    lines += data_sources("v", plan.victim, plan)
    lines += ["", "* VICTIM",
              f"xser {d('v')} clkd clkdb txhi rst_n ld_clk vdout vdd_ser vss_tx ser8to1",
              f"xdrv vdout txhi {seg_nets} near1 vdd_pre vddq_drv vss_tx txout",
              "", "* AGGRESSORS"]
    for index, (bits, near) in enumerate(zip(plan.aggressors, ("near0", "near2"))):
        prefix = f"a{index}"
        if real_serialisers:
            lines += data_sources(prefix, bits, plan)
            lines.append(f"xser{prefix} {d(prefix)} clkd clkdb txhi rst_n ld{prefix} {prefix}dout vdd_tx vss_tx ser8to1")
        else:
            lines += serial_source(prefix, bits[:plan.bits + WORD_BITS], plan, timing)
        lines.append(f"xdrv{prefix} {prefix}dout txhi {seg_nets} {near} vdd_tx vddq_tx vss_tx txout")
    lines += clock_pin_and_channel(seg_nets) + receiver(trims, setting, real_slicers)
    return "\n".join(lines)


def timing_body():
    """TX clocks and two serialisers released by the one retimed reset, for the ld_clk edges and their skew."""
    zeros = " ".join(["txlo"] * WORD_BITS)
    lines = rails_and_clocks() + tx_clocks(False) + [
        "* The tie cells' inner nodes float at -40 C as in CLKRX_START, and this run crawled without the shunt.",
        CLKRX_START[0],
        "",
        "* SERIALISERS",
        f"xser {zeros} clkd clkdb txhi rst_n ld_clk dout vdd_ser vss_tx ser8to1",
        f"xser2 {zeros} clkd clkdb txhi rst_n ld_clk2 dout2 vdd_tx vss_tx ser8to1",
        "cdout dout vss_tx 15f",
        "cdout2 dout2 vss_tx 15f",
    ]
    return "\n".join(lines)


def probe_body(plan, code, trim, setting):
    """The victim, the clock pin, the channel and clkrx at one rx_skew setting, with aggressor 0 stepping once
    through a kit buffer and aggressor 2 quiet. It gives the data eye against the clock and the serialiser's
    latency.
    """
    seg_nets = " ".join("txhi" if bit else "txlo" for bit in bits_of(code, 4))
    d = " ".join(f"vd{index}" for index in range(WORD_BITS))
    step = plan.load_edges[plan.start_word] + 2e-9
    lines = rails_and_clocks() + tx_clocks(False)
    lines += data_sources("v", plan.victim, plan)
    lines += [
        "",
        "* VICTIM",
        f"xser {d} clkd clkdb txhi rst_n ld_clk vdout vdd_ser vss_tx ser8to1",
        f"xdrv vdout txhi {seg_nets} near1 vdd_pre vddq_drv vss_tx txout",
        "",
        "* AGGRESSORS",
        f"va0src a0src 0 pwl(0 0 {step:.5e} 0 {step + 40e-12:.5e} {{vdd}})",
        "xa0buf a0dout a0src vdd_tx vss_tx sg13g2_buf_2",
        f"xdrva0 a0dout txhi {seg_nets} near0 vdd_tx vddq_tx vss_tx txout",
        f"xdrva1 txlo txhi {seg_nets} near2 vdd_tx vddq_tx vss_tx txout",
    ]
    lines += clock_pin_and_channel(seg_nets) + receiver(trim, setting, False)
    return "\n".join(lines)


def clock_body(code, setting, loads):
    """The clock pin, the channel with its three data lines held low, and clkrx at one rx_skew setting, with every
    slicer, capture stage and deserialiser flop by its pin charge. It gives the delay that the trim adds from cfar
    to rclk and rclkb.
    """
    seg_nets = " ".join("txhi" if bit else "txlo" for bit in bits_of(code, 4))
    lines = rails_and_clocks() + [
        "",
        "* TX CLOCK SPLIT",
        "xsplitq clk_q clkq clkqb vdd_cpin vss_tx clksplit",
        "xqload clkq clkqb vdd_cpin vss_tx clkdummy",
        "",
        "* QUIET DATA LINES",
        "* each driver by its pull-down and pad capacitance held low at this corner, as bench clockpath measures them",
    ]
    for index, near in enumerate(("near0", "near1", "near2")):
        lines += [f"rquiet{index} {near} vss_tx {loads['ohm']:.5g}",
                  f"cquiet{index} {near} vss_tx {loads['farad']:.5g}"]
    lines += clock_pin_and_channel(seg_nets) + [
        "",
        "* RX",
        "xvrefrx vddq_rx vref_rx vss_rx vrefgen",
        f"xclkrx cfar vref_rx rxhi {skew_lines(setting)} rclk rclkb vdd_crx vss_rx clkrx",
        *CLKRX_START,
        "* every slicer and capture stage by its pin charge in bench pins",
        *[f"cslpad{pin} {far} vss_rx {2 * SLICER_PAD_PIN:.4g}" for pin, far in enumerate(("far0", "far1", "far2"))],
        f"cslclk rclk vss_rx {PINS * (SLICER_CLK_PIN + CAPTURE_CLK_PIN):.4g}",
        f"cslclkb rclkb vss_rx {PINS * (SLICER_CLK_PIN + CAPTURE_CLKB_PIN):.4g}",
        f"cslvref vref_rx vss_rx {SLICERS * SLICER_VREF_PIN:.4g}",
        "* the deserialiser's two first flops by their clock pin's charge up to mid-rail (bench clockpath's flop has",
        "* the same clock input)",
        f"cflops rclk vss_rx {2 * loads['flop_farad']:.5g}",
    ]
    return "\n".join(lines)


# Only the probed vectors are kept: a whole lane run keeps over 2 GB of node voltages otherwise.
CONTROL = """
.options {options}
{solver}
.save {vectors}
.tran {step} {stop} 0 {maxstep}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {probes} {vectors}
.endc
"""

PROBES = ["v(far1)", "v(rclk)", "v(rclkb)", "v(qe_cap)", "v(qo_cap)", "v(ld_clk)", "v(near1)", "v(cfar)",
          "v(vref_rx)", "v(vdd_tx)", "v(vddq_tx)", "v(vdd_rx)", "v(clkd)", "v(clkq)"]
PROBE_RUN_PROBES = ["v(far1)", "v(cfar)", "v(rclk)", "v(rclkb)", "v(vdout)", "v(vref_rx)", "v(a0src)", "v(a0dout)"]
CLOCK_RUN_PROBES = ["v(cfar)", "v(rclk)", "v(rclkb)", "v(vref_rx)"]
GROUPS = {
    "serialiser": (["vm_ser"], "vdd_tx"),
    "predriver": (["vm_pre"], "vdd_tx"),
    "driver": (["vm_drv"], "vddq_tx"),
    "slicers": (["vm_slc"], "vdd_rx"),
    "capture": (["vm_cap"], "vdd_rx"),
    "local_clocks": (["vm_lclk"], "vdd_tx"),
    "clock_pin": (["vm_cpin"], "vdd_tx"),
    "clock_pin_q": (["vm_cpinq"], "vddq_tx"),
    "clkrx": (["vm_crx"], "vdd_rx"),
}
# Share of each group in one data bit: blocks that serve the eight pins count an eighth
SHARE = {"serialiser": 1, "predriver": 1, "driver": 1, "slicers": 1, "capture": 1, "local_clocks": 1 / 8,
         "clock_pin": 1 / 8, "clock_pin_q": 1 / 8, "clkrx": 1 / 8}


def probe_vectors():
    return PROBES + [f"i({name})" for group in GROUPS.values() for name in group[0]]


# RUNS

def control(stop, probes, vectors, settings):
    return CONTROL.format(stop=f"{stop:.4e}", probes=probes, vectors=" ".join(vectors), step=settings["step"],
                          maxstep=settings["maxstep"], options=settings["options"] or "reltol=1e-3",
                          solver=".options klu" if settings["klu"] else "")


def load_edges(corner, folder, parents, settings):
    """Rising edges of ld_clk from a short run of the TX clocks and two serialisers, and the largest skew
    between the two serialisers' ld_clk. Every TX clock runs from reset whatever the segment code, so this run
    is also the bring-up case.
    """
    text = spice.deck("lane timing", corner, parents,
                      timing_body() + control(TIMING_STOP, "timing.txt", ["v(ld_clk)", "v(ld_clk2)"], settings))
    spice.run("timing", text, folder)
    time_axis, (ld_clk, ld_clk2) = spice.read_wrdata(folder / "timing.txt", 2)
    edges = measure.crossings(time_axis, ld_clk, corner.vdd / 2, rising=True)
    if len(edges) < 4:
        raise spice.SimulationError(f"ld_clk made {len(edges)} rising edges in {TIMING_STOP * 1e9:g} ns")
    period = np.diff(edges[-4:]).mean()
    if abs(period - 4e-9) > 0.05e-9:
        raise spice.SimulationError(f"ld_clk period {period * 1e9:.3f} ns, expected 4 ns")
    other = measure.crossings(time_axis, ld_clk2, corner.vdd / 2, rising=True)
    skew = max(float(np.min(np.abs(other - edge))) for edge in edges)
    last = edges[-1]
    return (len(edges), skew, [float(edge) for edge in edges] + [last + period * (index + 1) for index in range(40)])


def start(name, text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish(name, folder, running):
    process, log = running
    code = process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text()
    found = [line.strip() for line in text.split("\n") if spice.ERROR.search(line)]
    if code != 0 or found:
        raise spice.SimulationError(f"ngspice {name} failed: {found[0] if found else f'exit code {code}'}")


def run_pool(jobs, workers):
    """Run (name, text, folder) decks with at most workers ngspice processes, in the order given."""

    def one(job):
        name, text, folder = job
        try:
            finish(name, folder, start(name, text, folder))
        except spice.SimulationError as error:
            return str(error)
        return None

    with ThreadPoolExecutor(workers) as pool:
        failures = [failure for failure in pool.map(one, jobs) if failure]
    if failures:
        raise spice.SimulationError("; ".join(failures))


def run_all(jobs):
    """Run (name, text, folder) decks side by side, one ngspice process each, and wait for all."""
    running = [(name, folder, start(name, text, folder)) for name, text, folder in jobs]
    failures = []
    for name, folder, process in running:
        try:
            finish(name, folder, process)
        except spice.SimulationError as error:
            failures.append(str(error))
    if failures:
        raise spice.SimulationError("; ".join(failures))


# CLOCK SEARCH

def quiet_loads(corner, code, folder):
    """The quiet data drivers' and the deserialiser flops' stand-ins, measured as bench clockpath measures them."""
    from .benches import clockpath

    text = clockpath.stdcell_include(corner) + "\n" + clockpath.standin_deck(corner, corner.vdd, corner.vdd, code, 4)
    log = spice.run("standins", spice.deck("lane clock deck stand-ins", corner, (), text), folder)
    try:
        return clockpath.standin_loads(spice.measures(log), corner.vdd)
    except clockpath.BenchError as error:
        raise spice.SimulationError(str(error)) from None


def probe_clock(corner, edges, start_word, code, trim, folder, parents, settings):
    """The clock search: one probe of the whole victim at setting 0 for the data eye, the serialiser's latency
    and the clock delay, and a clock deck at each probed setting for the delay that the trim adds. Returns the
    search record and the Timing.
    """
    plan = Plan(RUN_PHASES[0], edges, start_word, bits=PROBE_BITS, tail=PROBE_TAIL)
    text = spice.deck(f"lane clock search at rx_skew {PROBE_SETTINGS[0]}", corner, parents,
                      probe_body(plan, code, trim, PROBE_SETTINGS[0])
                      + control(plan.stop, "probe.txt", PROBE_RUN_PROBES, settings))
    with ThreadPoolExecutor(2) as pool:
        probe = pool.submit(run_pool, [("probe", text, folder / f"skew{PROBE_SETTINGS[0]}")], 1)
        loads = quiet_loads(corner, code, folder / "standins")
        jobs = []
        for setting in PROBE_SETTINGS:
            text = spice.deck(f"lane clock deck at rx_skew {setting}", corner, parents,
                              clock_body(code, setting, loads)
                              + control(edges[start_word] + CLOCK_PROBE_STOP, "clock.txt", CLOCK_RUN_PROBES,
                                        settings))
            jobs.append(("clock", text, folder / f"clock{setting}"))
        run_pool(jobs, PROBE_WORKERS - 1)
        probe.result()
    return analyse_probes(corner.vdd, plan, folder)


def analyse_probes(vdd, plan, folder):
    """The setting search and the stand-ins' Timing from the probe runs in folder."""
    threshold = vdd / 2
    time_axis, columns = spice.read_wrdata(folder / f"skew{PROBE_SETTINGS[0]}" / "probe.txt", len(PROBE_RUN_PROBES))
    wave = dict(zip(PROBE_RUN_PROBES, columns))
    clocks = {}
    for setting in PROBE_SETTINGS:
        clock_axis, columns = spice.read_wrdata(folder / f"clock{setting}" / "clock.txt", len(CLOCK_RUN_PROBES))
        clocks[setting] = (clock_axis, dict(zip(CLOCK_RUN_PROBES, columns)))
    launch = plan.load_edges[plan.start_word]

    # serialiser latency and the kit buffer's delay, for the aggressor stand-ins
    dout = np.concatenate([measure.crossings(time_axis, wave["v(vdout)"], threshold, rising=True),
                           measure.crossings(time_axis, wave["v(vdout)"], threshold, rising=False)])
    latency = serial_latency(plan.victim, dout, launch)
    source = measure.crossings(time_axis, wave["v(a0src)"], threshold, rising=True)[0]
    buffered = measure.crossings(time_axis, wave["v(a0dout)"], threshold, rising=True)[0]
    timing = Timing(latency, buffered - source)

    # the data eye over the bits the victim sent after the serialiser filled
    t0 = launch + latency + UI
    vref = float(np.mean(wave["v(vref_rx)"][time_axis >= t0]))
    opening = measure.eye(time_axis, wave["v(far1)"], UI, t0, vref, count=plan.bits - 2)

    # slicer clock delays from one clock pad edge: the probe's own at setting 0, and the clock decks' added delay
    # at each probed setting, then every setting between; clkb rises on the pad's falling edge
    edges, pad_shift = [], []
    for clock, rising in (("v(rclk)", True), ("v(rclkb)", False)):
        pad = measure.crossings(time_axis, wave["v(cfar)"], vref, rising=rising)
        index = int(np.searchsorted(pad, t0))
        delay = clock_delay(pad, measure.crossings(time_axis, wave[clock], threshold, rising=True), index)
        pads, found = [], []
        for setting in PROBE_SETTINGS:
            clock_axis, clock_wave = clocks[setting]
            clock_vref = float(np.mean(clock_wave["v(vref_rx)"][clock_axis >= t0]))
            clock_pad = measure.crossings(clock_axis, clock_wave["v(cfar)"], clock_vref, rising=rising)
            found.append(clock_delay(clock_pad, measure.crossings(clock_axis, clock_wave[clock], threshold,
                                                                  rising=True), index))
            pads.append(clock_pad[index])
        pad_shift += [(when - pad[index]) * 1e12 for when in pads]
        delays = measure.carried_delays(pad[index], delay, pads, unwrap_lost(PROBE_SETTINGS, found),
                                        PAD_EDGE_TOLERANCE)
        edges.append(float(pad[index]) + skew.interpolate(PROBE_SETTINGS, delays, SETTINGS))
    chosen = skew.choose(np.column_stack(edges), opening["centre_time"], opening["width_ui"] * UI, UI)
    chosen.update(probe_eye_width_ui=opening["width_ui"],
                  trim_added_ps=[float(edges[0][setting] - edges[0][0]) * 1e12 for setting in PROBE_SETTINGS],
                  clock_deck_pad_ps=[float(shift) for shift in pad_shift])
    return chosen, timing


def clock_delay(pad, clock, index):
    """Delay from the pad's rising crossing index to the rclk edge paired with it when both are counted from
    rest. The delays of the settled pairs must agree within 10 ps. A pulse lost at start-up makes every pair
    one period short, which unwrap_lost puts right.
    """
    pad = np.asarray(pad, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if clock.size <= index or pad.size <= index:
        raise spice.SimulationError(f"rclk made {clock.size} edges, pad {pad.size}; edge {index} is needed")
    count = min(pad.size, clock.size)
    pairs = clock[:count] - pad[:count]
    settled = pairs[count // 2:]
    if np.ptp(settled) > 10e-12 or np.any(pairs <= 0):
        raise spice.SimulationError(f"rclk edges do not follow the pad one for one (delays {pairs.min() * 1e12:.0f} "
                                    f"to {pairs.max() * 1e12:.0f} ps)")
    return float(pairs[index])


def unwrap_lost(settings, delays, period=2 * UI, steps=(5e-12, 40e-12), most=2):
    """Delays at the probed settings with the periods that start-up lost put back.

    A high setting can swallow the narrow first pulse after start-up, so its edges, counted from rest, come out
    one period short. Setting 0 carries no unit and keeps its count. Each later delay may gain up to most
    periods; the choice keeps every step per setting between the bounds of steps and makes the steps most alike,
    because every setting adds one equal unit. Of equally good choices the one that adds fewest periods wins.
    """
    settings = [int(setting) for setting in settings]
    if len(settings) != len(delays) or len(settings) < 2 or settings[0] != 0:
        raise spice.SimulationError("probed settings and delays must match and start at setting 0")
    best = None
    for turns in np.ndindex(*([most + 1] * (len(settings) - 1))):
        trial = [delays[0]] + [delay + turn * period for delay, turn in zip(delays[1:], turns)]
        slopes = np.diff(trial) / np.diff(settings)
        if np.any(slopes < steps[0]) or np.any(slopes > steps[1]):
            continue
        score = (round(float(np.ptp(slopes)) * 1e12, 1), sum(turns))
        if best is None or score < best[0]:
            best = (score, trial)
    if best is None:
        raise spice.SimulationError(f"no count of lost periods gives a step between {steps[0] * 1e12:g} and "
                                    f"{steps[1] * 1e12:g} ps at every probed setting")
    return [float(delay) for delay in best[1]]


def serial_latency(bits, crossings, launch):
    """Time from the launch edge to the start of the victim's first bit at dout, from the crossings that its
    transitions make. The serialiser flushes its power-up state first, so crossings before the first sent
    transition are passed over. Each candidate start puts the first sent transition on one crossing; the
    earliest candidate for which every later transition has a crossing within a quarter UI, and no crossing
    is left over, is the latency.
    """
    crossings = np.sort(np.asarray(crossings, dtype=float))
    changes = np.array([index for index in range(1, len(bits)) if bits[index] != bits[index - 1]])
    if changes.size < 4:
        raise spice.SimulationError(f"{changes.size} transitions sent, at least 4 needed")
    after = crossings[crossings > launch]
    for candidate in after:
        expected = candidate + (changes - changes[0]) * UI
        expected = expected[expected <= crossings[-1] + UI / 4]
        if expected.size < 4:
            break
        later = after[(after >= candidate - UI / 4) & (after <= expected[-1] + UI / 4)]
        matched = np.array([later[np.argmin(np.abs(later - when))] for when in expected])
        if np.any(np.abs(matched - expected) > UI / 4):
            continue
        if any(np.min(np.abs(expected - when)) > UI / 4 for when in later):
            continue
        starts = matched - changes[:expected.size] * UI
        return float(np.mean(starts) - launch)
    raise spice.SimulationError(f"dout transitions do not follow the bits sent ({after.size} crossings after launch "
                                f"for {changes.size} transitions)")


# STAND-IN TIMING AND NEIGHBOURS

def stand_in_timing(corner, edges, start_word, code, trims, folder, parents, settings):
    """The serialiser's latency and a kit buffer's delay, which time the aggressors' serial streams, from the
    probe deck of the victim at setting 0."""
    plan = Plan(RUN_PHASES[0], edges, start_word, bits=PROBE_BITS, tail=PROBE_TAIL)
    text = spice.deck("lane serialiser timing at rx_skew 0", corner, parents,
                      probe_body(plan, code, trims, 0) + control(plan.stop, "probe.txt", PROBE_RUN_PROBES, settings))
    run_pool([("probe", text, folder)], 1)
    time_axis, columns = spice.read_wrdata(folder / "probe.txt", len(PROBE_RUN_PROBES))
    return probe_timing(corner.vdd, plan, time_axis, dict(zip(PROBE_RUN_PROBES, columns)))


def probe_timing(vdd, plan, time_axis, wave):
    threshold = vdd / 2
    launch = plan.load_edges[plan.start_word]
    dout = np.concatenate([measure.crossings(time_axis, wave["v(vdout)"], threshold, rising=True),
                           measure.crossings(time_axis, wave["v(vdout)"], threshold, rising=False)])
    source = measure.crossings(time_axis, wave["v(a0src)"], threshold, rising=True)[0]
    buffered = measure.crossings(time_axis, wave["v(a0dout)"], threshold, rising=True)[0]
    return Timing(serial_latency(plan.victim, dout, launch), buffered - source)


NEIGHBOURS = ("random", "quiet", "complement")


def neighbour_bits(plan, kind):
    """Both aggressors' bits: their own PRBS7 phases, held low, or the victim's complement."""
    if kind == "random":
        return [prbs.phase(0x7F, plan.phase + shift, len(plan.victim)) for shift in AGGRESSOR_SHIFTS]
    if kind == "quiet":
        return [[0] * len(plan.victim) for _ in AGGRESSOR_SHIFTS]
    if kind == "complement":
        return [[1 - bit for bit in plan.victim] for _ in AGGRESSOR_SHIFTS]
    raise spice.SimulationError(f"neighbours must be one of {', '.join(NEIGHBOURS)}, got {kind!r}")


# ANALYSIS

def captured(time_axis, wave, threshold):
    """Decisions as the capture stage holds them, each placed at the time its slicer fired."""
    even_edges, even_bits = measure.decisions(time_axis, wave["v(qe_cap)"], time_axis, wave["v(rclk)"], threshold,
                                              CAPTURE_READ)
    odd_edges, odd_bits = measure.decisions(time_axis, wave["v(qo_cap)"], time_axis, wave["v(rclk)"], threshold,
                                            CAPTURE_READ)
    # the even flop holds the decision of the rclk edge before; the odd decision waits a latch phase more
    return measure.merge_slicers((even_edges - 2 * UI, even_bits), (odd_edges - 3 * UI, odd_bits))


def analyse(corner, plan, folder):
    vectors = probe_vectors()
    time_axis, columns = spice.read_wrdata(folder / "probes.txt", len(vectors))
    wave = dict(zip(vectors, columns))
    threshold = corner.vdd / 2

    times, received = captured(time_axis, wave, threshold)
    keep = times >= plan.load_edges[plan.start_word]
    times, received = times[keep], [bit for bit, kept in zip(received, keep) if kept]
    result = measure.compare_bits(plan.victim[:PREAMBLE + PERIOD], received, MAX_LATENCY, first=PREAMBLE)
    if not result["locked"]:
        raise spice.SimulationError(f"no latency gives a match: {result['errors']} errors of {result['compared']}")

    # window of the compared bits at the slicer input
    first = times[result["latency"] + PREAMBLE]
    window = (first - UI, first - UI + PERIOD * UI)
    inside = (time_axis >= window[0]) & (time_axis <= window[1])
    pad = wave["v(far1)"]
    vref = float(np.mean(wave["v(vref_rx)"][inside]))
    edges = measure.edge_time(time_axis[inside], pad[inside], corner.vddq)
    opening = measure.eye(time_axis, pad, UI, window[0], vref, count=PERIOD)
    offsets, sampling = {}, {}
    for name, clock in (("even", "v(rclk)"), ("odd", "v(rclkb)")):
        clock_edges = measure.crossings(time_axis, wave[clock], threshold, rising=True)
        sampling[name] = clock_edges[(clock_edges >= window[0]) & (clock_edges <= window[1])]
        offsets[name] = measure.sample_offset(sampling[name], opening["centre_time"], UI)
    spreads = measure.even_odd_spreads(sampling["even"], sampling["odd"], 2 * UI)

    # the data and clock pin splits, rising edges paired
    data_clock = measure.crossings(time_axis, wave["v(clkd)"], threshold)
    pin_clock = measure.crossings(time_axis, wave["v(clkq)"], threshold)
    data_clock = data_clock[(data_clock >= window[0]) & (data_clock <= window[1])]
    split_skew = float(np.mean([pin_clock[np.argmin(np.abs(pin_clock - edge - UI / 2))] - edge - UI / 2
                                for edge in data_clock]))

    energy = {}
    for group, (sources, rail) in GROUPS.items():
        joules = sum(measure.energy(time_axis, wave[f"i({source})"], wave[f"v({rail})"], window[0], window[1],
                                    PERIOD, source_branch=False) for source in sources)
        energy[group] = joules * SHARE[group]
    return {"errors": result["errors"], "compared": result["compared"], "latency": result["latency"],
            "rise_ps": edges["rise_ps"], "fall_ps": edges["fall_ps"], "eye_height_mv": opening["height"] * 1e3,
            "eye_width_ui": opening["width_ui"], "offset_even_ui": offsets["even"], "offset_odd_ui": offsets["odd"],
            "even_odd_spread_ps": measure.worst(spreads) * 1e12, "energy": energy, "vref": vref, "split_skew_ps": split_skew * 1e12, "window": window,
            "eye_centre_time": opening["centre_time"], "folder": str(folder)}


# MODEL AGAINST THE TRANSISTORS

def model_comparison(codes, setting, plans, results, vddq):
    """The model's far end, sampling offsets, even/odd spread and detector count against the transistor lane's,
    on each run's own pattern, at the logic's codes and the lane's rx_skew setting."""
    params = codes["params"]
    code = codes["segment_code"]
    eyes = [model_eye.eye(params, code, plan.victim, plan.aggressors, PREAMBLE, PERIOD, vddq) for plan, _ in plans]
    height = min(each["height_mv"] for each in eyes)
    rise = float(np.median([each["rise_ps"] for each in eyes]))
    fall = float(np.median([each["fall_ps"] for each in eyes]))
    lane_height = min(result["eye_height_mv"] for result in results)
    lane_rise = float(np.median([result["rise_ps"] for result in results]))
    lane_fall = float(np.median([result["fall_ps"] for result in results]))
    rise_error = model_eye.error_pct(rise, lane_rise)
    fall_error = model_eye.error_pct(fall, lane_fall)

    offsets = [model_eye.sample_offsets(params, code, setting, each["centre_ps"]) for each in eyes]
    figures = {
        "model_eye_height_mv": height, "model_rise_ps": rise, "model_fall_ps": fall,
        "rnm_eye_error_pct": model_eye.error_pct(height, lane_height),
        "rnm_rise_error_pct": rise_error, "rnm_fall_error_pct": fall_error,
        "rnm_edge_error_pct": max(rise_error, fall_error),
    }
    for index, slicer in enumerate(("even", "odd")):
        figures[f"model_offset_{slicer}_ui"] = measure.worst([each[index] for each in offsets])
        figures[f"rnm_offset_{slicer}_error_ui"] = measure.worst(
            [model_eye.offset_difference(each[index], result[f"offset_{slicer}_ui"])
             for each, result in zip(offsets, results)])
    spread = measure.worst([result["even_odd_spread_ps"] for result in results])
    model_spread = float(params["clk_spread_ps"])
    figures.update(model_spread_ps=model_spread, even_odd_spread_ps=spread,
                   rnm_spread_error_ps=model_spread - spread, model_stages=codes["stages"],
                   stages=int(params["stages"]), rnm_stages_error=codes["stages"] - int(params["stages"]))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", help="also write the figures to this file (default: lane.json in the run folder)")
    parser.add_argument("--reference", action="store_true",
                        help="the reference deck: real aggressor serialisers, all sixteen slicers, fine time step")
    parser.add_argument("--real-slicers", action="store_true", help="all sixteen slicers and eight capture stages")
    parser.add_argument("--real-serialisers", action="store_true", help="the aggressors' own serialisers")
    parser.add_argument("--phases", type=int, nargs="+", default=list(RUN_PHASES), help="PRBS7 phases, one run each")
    parser.add_argument("--neighbours", choices=NEIGHBOURS, default="random",
                        help="both aggressors on their own PRBS7 phases, held low, or on the victim's complement")
    parser.add_argument("--setting", type=int, choices=range(SETTINGS), metavar=f"0..{TOP_SETTING}",
                        help="hold rx_skew at this setting rather than the logic's, to compare two decks at one "
                             "setting")
    parser.add_argument("--stand-in", action="store_true",
                        help="recorded codes and the committed model parameters in place of the logic's training "
                             "run (bigslope/lane_standin.py)")
    arguments = parser.parse_args()
    settings = REFERENCE_STEP if arguments.reference else FAST_STEP
    real_slicers = arguments.reference or arguments.real_slicers
    real_serialisers = arguments.reference or arguments.real_serialisers
    parents = PARENTS
    try:
        corner = spice.Corner()
        folder = corner.folder
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        codes = logic_codes(corner, folder / "training", arguments.stand_in)
        code = codes["segment_code"]
        trims = (codes["trim_even"], codes["trim_odd"])
        setting = codes["rx_skew"] if arguments.setting is None else arguments.setting
        training_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

        bringup_edges, ld_clk_skew, edges = load_edges(corner, folder / "timing", parents, FAST_STEP)
        start_word = next(index for index, edge in enumerate(edges) if edge > 9e-9)
        timing = stand_in_timing(corner, edges, start_word, code, trims, folder / "probe", parents, FAST_STEP)

        plans, jobs = [], []
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        for phase in arguments.phases:
            plan = Plan(phase, edges, start_word)
            plan.aggressors = neighbour_bits(plan, arguments.neighbours)
            run_folder = folder / f"run{phase}"
            body = lane_body(plan, code, trims, setting, timing, real_serialisers, real_slicers)
            text = spice.deck(f"lane from PRBS7 phase {phase}", corner, parents,
                              body + control(plan.stop, "probes.txt", probe_vectors(), settings))
            plans.append((plan, run_folder))
            jobs.append(("lane", text, run_folder))
        run_all(jobs)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        results = [analyse(corner, plan, run_folder) for plan, run_folder in plans]
        model = model_comparison(codes, setting, plans, results, corner.vddq)
    except (spice.SimulationError, measure.MeasurementError, model_eye.ModelEyeError, FileNotFoundError,
            ValueError, KeyError) as error:
        fail(str(error))
    except (RuntimeError, ImportError) as error:
        fail(f"{type(error).__name__}: {error}")

    simulated = sum(plan.stop for plan, _ in plans) / UI
    figures = {
        "segment_code": code, "trim_even_code": trims[0], "trim_odd_code": trims[1], "skew_setting": setting,
        "skew_logic_setting": codes["rx_skew"],
        "bit_errors": sum(result["errors"] for result in results),
        "bits_compared": sum(result["compared"] for result in results),
        "eye_height_mv": min(result["eye_height_mv"] for result in results),
        "eye_width_ui": min(result["eye_width_ui"] for result in results),
        "energy_pj_per_bit": float(np.mean([sum(result["energy"].values()) for result in results])),
        "seconds_per_bit": cpu / simulated,
        "training_cpu_s": training_cpu,
        "bench_cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        + resource.getrusage(resource.RUSAGE_SELF).ru_utime,
        "bringup_ld_clk_edges": bringup_edges,
        "ld_clk_skew_ps": ld_clk_skew * 1e12,
        "split_skew_ps": measure.worst([result["split_skew_ps"] for result in results]),
    }
    for key in ("range_low", "range_high"):
        if codes[key] is not None:
            figures[f"skew_{key}"] = codes[key]
    figures.update(model)
    rise = float(np.median([result["rise_ps"] for result in results]))
    fall = float(np.median([result["fall_ps"] for result in results]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"edge_time_ps = {rise:.4g}")
    print(f"edge_time_ps = {fall:.4g}")
    print(f"rise_time_ps = {rise:.4g}")
    print(f"fall_time_ps = {fall:.4g}")
    for slicer in ("even", "odd"):
        worst = measure.worst([result[f"offset_{slicer}_ui"] for result in results], key=abs)
        print(f"sample_offset_ui = {worst:.4g}")
        print(f"sample_offset_{slicer}_ui = {worst:.4g}")
    for group in GROUPS:
        share = float(np.mean([result["energy"][group] for result in results]))
        print(f"energy_{group}_pj_per_bit = {share:.4g}")
    kept = {key: value for key, value in codes["params"].items() if key != "steps"}
    record = {"corner": corner.name, "vddq": corner.vddq, "neighbours": arguments.neighbours, "figures": figures,
              "codes": {key: value for key, value in codes.items() if key != "params"}, "params": kept,
              "timing": vars(timing), "runs": results}
    Path(arguments.json or folder / "lane.json").write_text(json.dumps(record, indent=1, default=float))


if __name__ == "__main__":
    main()
