import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, prbs, skew, spice
from .benches.clkrx import TOP_SETTING, line_levels
from .benches.drive import tie_nets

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
# The clock samplers, an even and an odd clksampler on the clock pad, with their own rxcap on both clocks. Their pins
# take the slicer's charge within 0.5 percent (bench pins, typical), so they stand in by the slicer's figures.
CLOCK_SAMPLERS = 2

# Pin capacitance of the parts that the fast deck leaves out (typical corner, charge over swing). The RX clock
# pins are gate loads that take less charge below mid-rail than above, so they stand in by the charge of a
# rising edge up to mid-rail, which sets when the sampling edges cross; their full-swing charge put rclk 12 ps
# late against the real slicers (bench lane_real_slicers, typical).
SER_CLK_PIN = 12e-15           # one ser8to1 on clk and on clkb, bench ser8to1
SER_RST_PIN = 17e-15           # one ser8to1 on rst_n, bench ser8to1
SLICER_CLK_PIN = 8.8e-15       # one slicer's clk pin to mid-rail, bench pins (14.5 fF over the full swing)
SLICER_VREF_PIN = 33.8e-15     # one slicer's vref pin with its sampling switch and hold capacitor, bench pins
SLICER_PAD_PIN = 29.9e-15      # one slicer's pad pin with its sampling switch and hold capacitor, bench pins
CAPTURE_CLK_PIN = 9.4e-15      # one pin's rxcap on clk to mid-rail, bench pins (12.7 fF over the full swing)
CAPTURE_CLKB_PIN = 9.7e-15     # one pin's rxcap on clkb to mid-rail, bench pins (13.2 fF over the full swing)

# rx_skew settings probed before the setting is chosen
SETTINGS = TOP_SETTING + 1
PROBE_SETTINGS = (0, 48, TOP_SETTING)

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
        "vm_csmp vdd_rx vdd_csmp 0",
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


def pin_clocks():
    """The clock pin's own split from clk_q, loaded by the dummy of the data split's load."""
    return [
        "xsplitq clk_q clkq clkqb vdd_cpin vss_tx clksplit",
        "xqload clkq clkqb vdd_cpin vss_tx clkdummy",
    ]


def tx_clocks(real_serialisers):
    """Both clock splits, the reset and the pin loads of the serialisers that the deck leaves out."""
    left_out = PINS - (3 if real_serialisers else 1)
    return [
        "",
        "* TX CLOCKS",
        "xsplit clk_i clkd clkdb vdd_lclk vss_tx clksplit",
        "xrsync clkd rst_in rst_n vdd_lclk vss_tx rstsync",
        *pin_clocks(),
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


def probe_body(plan, code, trim, setting, edge_trims=(0, 0)):
    """The victim, the clock pin, the channel and clkrx at one rx_skew setting, with aggressor 0 stepping once
    through a kit buffer and aggressor 2 quiet. It gives the data eye against the clock and the serialiser's
    latency.
    """
    # The receiver stays with the lane's deck, which imports this module.
    from .lane import receiver

    seg_nets = tie_nets(code)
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
    lines += clock_pin_and_channel(seg_nets) + receiver(trim, setting, False, edge_trims)
    return "\n".join(lines)


def clock_body(code, setting, loads):
    """The clock pin, the channel with its three data lines held low, and clkrx at one rx_skew setting, with every
    slicer, capture stage and deserialiser flop by its pin charge, the clock samplers' among them. It gives the
    delay that the trim adds from cfar to rclk and rclkb.
    """
    seg_nets = tie_nets(code)
    lines = rails_and_clocks() + [
        "",
        "* TX CLOCK SPLIT",
        *pin_clocks(),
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
        "* every slicer and capture stage by its pin charge in bench pins, the clock samplers' on cfar",
        *[f"cslpad{pin} {far} vss_rx {2 * SLICER_PAD_PIN:.4g}" for pin, far in enumerate(("far0", "far1", "far2"))],
        f"csmppad cfar vss_rx {CLOCK_SAMPLERS * SLICER_PAD_PIN:.4g}",
        f"cslclk rclk vss_rx {(PINS + 1) * (SLICER_CLK_PIN + CAPTURE_CLK_PIN):.4g}",
        f"cslclkb rclkb vss_rx {(PINS + 1) * (SLICER_CLK_PIN + CAPTURE_CLKB_PIN):.4g}",
        f"cslvref vref_rx vss_rx {(SLICERS + CLOCK_SAMPLERS) * SLICER_VREF_PIN:.4g}",
        "* the deserialiser's first flops of the victim and of the clock samplers, by their clock pin's charge up to",
        "* mid-rail (bench clockpath's flop has the same clock input)",
        f"cflops rclk vss_rx {(2 + CLOCK_SAMPLERS) * loads['flop_farad']:.5g}",
    ]
    return "\n".join(lines)


# RUNS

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

PROBE_RUN_PROBES = ["v(far1)", "v(cfar)", "v(rclk)", "v(rclkb)", "v(vdout)", "v(vref_rx)", "v(a0src)", "v(a0dout)"]
CLOCK_RUN_PROBES = ["v(cfar)", "v(rclk)", "v(rclkb)", "v(vref_rx)"]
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
    carried = carried_rises(edges, TIMING_STOP)
    other = measure.crossings(time_axis, ld_clk2, corner.vdd / 2, rising=True)
    skew = max(float(np.min(np.abs(other - edge))) for edge in edges)
    return len(edges), skew, carried


def carried_rises(edges, stop, count=40):
    """ld_clk's rising edges, carried on at the period of the last three beyond the end of the run."""
    if len(edges) < 4:
        raise spice.SimulationError(f"ld_clk made {len(edges)} rising edges in {stop * 1e9:g} ns")
    period = float(np.diff(edges[-4:]).mean())
    if abs(period - 4e-9) > 0.05e-9:
        raise spice.SimulationError(f"ld_clk period {period * 1e9:.3f} ns, expected 4 ns")
    return [float(edge) for edge in edges] + [float(edges[-1]) + period * (index + 1) for index in range(count)]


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


# CLOCK SEARCH

def quiet_loads(corner, code, folder):
    """The quiet data drivers' and the deserialiser flops' stand-ins, measured as bench clockpath measures them."""
    from .benches import clockpath

    text = clockpath.stdcell_include(corner) + "\n" + clockpath.standin_deck(corner, corner.vdd, corner.vdd, code)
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
