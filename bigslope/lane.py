"""The lane bench: block characterisation, then the whole transistor deck at one corner."""

import argparse
import json
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import measure, prbs, spice

UI = 500e-12
PERIOD = 127
PREAMBLE = 16
WORD_BITS = 8

# PRBS7 phases of the two runs and of the aggressors, a different seed on each pin
RUN_PHASES = (0, 64)
AGGRESSOR_SHIFTS = (41, 87)

PARENTS = ["channel/channel.sp", "channel/supply.sp", "circuits/ser8to1.sp", "circuits/clkrx.sp",
           "circuits/clkrep.sp"]

# The bring-up lane swaps every IP block for the behavioural ones; no row reads it
BRINGUP_PARENTS = ["channel/channel.sp", "channel/supply.sp", "benches/bringup/blocks.sp"]


# Slicers that load clkrx beyond the six on the simulated pins
SPARE_SLICERS = 10

# Pin capacitance of one ser8to1 at typical, from bench ser8to1
SER_CLK_PIN = 12e-15
SER_RST_PIN = 17e-15

# q is read this long after its clock edge: the SR latch holds it for the next 1 ns, and clk-to-q is up to 580 ps
DECISION_DELAY = 800e-12
MAX_LATENCY = 24
RESET_CODE = 15
TIMING_STOP = 40e-9
MINUTES = 100


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(1)


# CHARACTERISATION

def segment_code(corner, folder):
    from .benches import detector
    from . import pvtmap

    found = detector.measure(corner, folder)
    code = pvtmap.code_from_therm(found["therm_bits"], folder / "pvtmap")
    if not 1 <= code <= 15:
        raise spice.SimulationError(f"segment code {code} out of range")
    return found["stages"], code


def slicer_trim(corner, folder):
    from .benches import slicer

    found = slicer.calibrate(corner, folder / "slicer" / "calibrate")
    if not found.get("in_range", True):
        raise spice.SimulationError("slicer offset beyond the trim range")
    return found["trim"], found


# DECK

def bits_of(code, width):
    return [(code >> index) & 1 for index in range(width)]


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

    def __init__(self, phase, load_edges, start_word):
        self.phase = phase
        self.load_edges = load_edges
        self.start_word = start_word
        needed = -(-(PREAMBLE + PERIOD) // WORD_BITS)
        self.words = needed + 1
        if start_word + self.words > len(load_edges):
            raise spice.SimulationError(f"only {len(load_edges)} ld_clk edges found, {start_word + self.words} needed")
        count = self.words * WORD_BITS
        self.victim = prbs.phase(0x7F, phase, count)
        self.aggressors = [prbs.phase(0x7F, phase + shift, count) for shift in AGGRESSOR_SHIFTS]
        # the last needed word leaves dout about 3.5 ns after its launch edge and takes 4 ns
        self.stop = load_edges[start_word + needed - 1] + 10e-9


def data_sources(prefix, bits, plan):
    """Eight PWL sources on the words' bits, stepping just after each launch edge of ld_clk, through kit buffers."""
    lines = []
    launches = [plan.load_edges[plan.start_word + word] + 150e-12 for word in range(plan.words)]
    for index in range(WORD_BITS):
        levels = [0] + [bits[word * WORD_BITS + index] for word in range(plan.words)]
        lines.append(pwl(f"{prefix}d{index}", f"{prefix}dsrc{index}", launches, levels))
        lines.append(f"x{prefix}db{index} {prefix}d{index} {prefix}dsrc{index} vdd_bench 0 sg13g2_buf_1")
    return lines


def lane_body(plan, code, trim, timing_only=False):
    d = lambda prefix: " ".join(f"{prefix}d{index}" for index in range(WORD_BITS))
    lines = [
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
        "vm_rep vdd_tx vdd_rep 0",
        "vm_repq vddq_tx vddq_rep 0",
        "vm_slc vdd_rx vdd_slc 0",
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
    seg_nets = " ".join("txhi" if bit else "txlo" for bit in bits_of(code, 4))
    trim_nets = " ".join("rxhi" if bit else "rxlo" for bit in bits_of(trim, 6))

    lines += [
        "",
        "* TX CLOCKS",
        "xvreftx vddq_tx vref_tx vss_tx vrefgen",
        f"xrep clk_i {seg_nets} clk_dat vdd_rep vddq_rep vref_tx vss_tx clkrep",
        "xsplit clk_dat clkd clkdb vdd_lclk vss_tx clksplit",
        "xrsync clkd rst_in rst_n vdd_lclk vss_tx rstsync",
        "xsplitq clk_q clkq clkqb vdd_cpin vss_tx clksplit",
        "* the five serialisers that the lane leaves out, by their pin capacitance in bench ser8to1",
        f"cpinclk clkd vss_tx {5 * SER_CLK_PIN}",
        f"cpinclkb clkdb vss_tx {5 * SER_CLK_PIN}",
        f"cpinrst rst_n vss_tx {5 * SER_RST_PIN}",
    ]
    if timing_only:
        lines += [f"xser {d('v')} clkd clkdb txhi rst_n ld_clk dout vdd_ser vss_tx ser8to1",
                  "cdout dout vss_tx 15f"]
        return "\n".join(lines)

    lines += data_sources("v", plan.victim, plan)
    for index, bits in enumerate(plan.aggressors):
        lines += data_sources(f"a{index}", bits, plan)

    lines += [
        "",
        "* SERIALISERS AND DRIVERS",
        f"xser {d('v')} clkd clkdb txhi rst_n ld_clk vdout vdd_ser vss_tx ser8to1",
        f"xdrv vdout txhi {seg_nets} near1 vdd_pre vddq_drv vss_tx txout",
        f"xsera0 {d('a0')} clkd clkdb txhi rst_n lda0 a0dout vdd_tx vss_tx ser8to1",
        f"xdrva0 a0dout txhi {seg_nets} near0 vdd_tx vddq_tx vss_tx txout",
        f"xsera1 {d('a1')} clkd clkdb txhi rst_n lda1 a1dout vdd_tx vss_tx ser8to1",
        f"xdrva1 a1dout txhi {seg_nets} near2 vdd_tx vddq_tx vss_tx txout",
        "",
        "* CLOCK PIN",
        "xcmux txhi txlo clkq clkqb txhi cdout vdd_cpin vss_tx ser_mux",
        f"xcdrv cdout txhi {seg_nets} cnear vdd_cpin vddq_cpin vss_tx txout",
        "",
        "* CHANNEL",
        "xch near0 near1 near2 far0 far1 far2 cnear cfar 0 channel",
        "",
        "* RX",
        "xvrefrx vddq_rx vref_rx vss_rx vrefgen",
        "xclkrx cfar vref_rx rxhi rclk rclkb vdd_crx vss_rx clkrx",
        f"xsle far1 vref_rx rxlo rclk {trim_nets} qe vdd_slc vss_rx slicer",
        f"xslo far1 vref_rx rxlo rclkb {trim_nets} qo vdd_slc vss_rx slicer",
        "xlde qel qe vdd_rx vss_rx sg13g2_inv_1",
        "xldo qol qo vdd_rx vss_rx sg13g2_inv_1",
    ]
    for pin, far in ((0, "far0"), (2, "far2")):
        for phase, clock in (("e", "rclk"), ("o", "rclkb")):
            lines += [f"xsl{pin}{phase} {far} vref_rx rxlo {clock} {trim_nets} q{pin}{phase} vdd_rx vss_rx slicer",
                      f"xld{pin}{phase} q{pin}{phase}l q{pin}{phase} vdd_rx vss_rx sg13g2_inv_1"]
    for index in range(SPARE_SLICERS):
        clock = "rclk" if index % 2 == 0 else "rclkb"
        lines += [f"xsp{index} vref_rx vref_rx rxhi {clock} {trim_nets} qs{index} vdd_rx vss_rx slicer",
                  f"xspl{index} qsl{index} qs{index} vdd_rx vss_rx sg13g2_inv_1"]
    return "\n".join(lines)


# Only the probed vectors are kept: a whole lane run keeps over 2 GB of node voltages otherwise.
CONTROL = """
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

PROBES = ["v(far1)", "v(rclk)", "v(rclkb)", "v(qe)", "v(qo)", "v(ld_clk)", "v(near1)", "v(clk_dat)",
          "v(cfar)", "v(vref_rx)", "v(vdd_tx)", "v(vddq_tx)", "v(vdd_rx)", "v(lda0)", "v(lda1)"]
GROUPS = {
    "serialiser": (["vm_ser"], "vdd_tx"),
    "predriver": (["vm_pre"], "vdd_tx"),
    "driver": (["vm_drv"], "vddq_tx"),
    "slicers": (["vm_slc"], "vdd_rx"),
    "local_clocks": (["vm_lclk"], "vdd_tx"),
    "clock_pin": (["vm_cpin"], "vdd_tx"),
    "clock_pin_q": (["vm_cpinq"], "vddq_tx"),
    "clkrx": (["vm_crx"], "vdd_rx"),
    "clkrep": (["vm_rep"], "vdd_tx"),
    "clkrep_q": (["vm_repq"], "vddq_tx"),
}
# Share of each group in one data bit: blocks that serve the eight pins count an eighth
SHARE = {"serialiser": 1, "predriver": 1, "driver": 1, "slicers": 1, "local_clocks": 1 / 8, "clock_pin": 1 / 8,
         "clock_pin_q": 1 / 8, "clkrx": 1 / 8, "clkrep": 1 / 8, "clkrep_q": 1 / 8}


def probe_vectors():
    return PROBES + [f"i({name})" for group in GROUPS.values() for name in group[0]]


# RUNS

def control(stop, probes, vectors):
    return CONTROL.format(step="2p", stop=f"{stop:.4e}", maxstep="5p", probes=probes, vectors=" ".join(vectors))


def load_edges(corner, folder, trim, parents):
    """Rising edges of ld_clk from a short run of the TX clocks and one serialiser.

    The replica runs at the reset code, 15, as it does before DETECT, so this run is also the bring-up case in
    which every TX clock comes through clkrep.
    """
    body = lane_body(None, RESET_CODE, trim, timing_only=True)
    text = spice.deck("lane timing", corner, parents, body + control(TIMING_STOP, "timing.txt", ["v(ld_clk)"]))
    spice.run("timing", text, folder)
    time_axis, (ld_clk,) = spice.read_wrdata(folder / "timing.txt", 1)
    edges = measure.crossings(time_axis, ld_clk, corner.vdd / 2, rising=True)
    if len(edges) < 4:
        raise spice.SimulationError(f"ld_clk made {len(edges)} rising edges in {TIMING_STOP * 1e9:g} ns")
    period = np.diff(edges[-4:]).mean()
    if abs(period - 4e-9) > 0.05e-9:
        raise spice.SimulationError(f"ld_clk period {period * 1e9:.3f} ns, expected 4 ns")
    last = edges[-1]
    return len(edges), [float(edge) for edge in edges] + [last + period * (index + 1) for index in range(40)]


def start(name, text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    began = time.monotonic()
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return process, log, began


def finish(name, folder, running, minutes):
    process, log, began = running
    try:
        code = process.wait(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        process.kill()
        raise spice.SimulationError(f"{name} ran past {minutes} min") from None
    log.close()
    text = (folder / f"{name}.log").read_text()
    found = [line.strip() for line in text.split("\n") if spice.ERROR.search(line)]
    if code != 0 or found:
        raise spice.SimulationError(f"ngspice {name} failed: {found[0] if found else f'exit code {code}'}")
    return time.monotonic() - began


# ANALYSIS

def analyse(corner, plan, folder):
    vectors = probe_vectors()
    time_axis, columns = spice.read_wrdata(folder / "probes.txt", len(vectors))
    wave = dict(zip(vectors, columns))
    threshold = corner.vdd / 2

    # decisions of each slicer, sampled well after its clock edge
    even_times, even_bits = measure.decisions(time_axis, wave["v(qe)"], time_axis, wave["v(rclk)"], threshold,
                                              DECISION_DELAY)
    odd_times, odd_bits = measure.decisions(time_axis, wave["v(qo)"], time_axis, wave["v(rclkb)"], threshold,
                                            DECISION_DELAY)
    times, received = measure.merge_slicers((even_times, even_bits), (odd_times, odd_bits))

    # decisions from the load of the first word on, so the latency search stays short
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
    offsets = {}
    for name, clock in (("even", "v(rclk)"), ("odd", "v(rclkb)")):
        clock_edges = measure.crossings(time_axis, wave[clock], threshold, rising=True)
        clock_edges = clock_edges[(clock_edges >= window[0]) & (clock_edges <= window[1])]
        offsets[name] = measure.sample_offset(clock_edges, opening["centre_time"], UI)

    # every serialiser released on the same clk_dat edge
    victim = measure.crossings(time_axis, wave["v(ld_clk)"], threshold)
    victim = victim[(victim >= window[0]) & (victim <= window[1])]
    skew = 0.0
    for name in ("v(lda0)", "v(lda1)"):
        other = measure.crossings(time_axis, wave[name], threshold)
        skew = max(skew, max(float(np.min(np.abs(other - edge))) for edge in victim))

    energy = {}
    for group, (sources, rail) in GROUPS.items():
        joules = sum(measure.energy(time_axis, wave[f"i({source})"], wave[f"v({rail})"], window[0], window[1],
                                    PERIOD, source_branch=False) for source in sources)
        energy[group] = joules * SHARE[group]
    return {"errors": result["errors"], "compared": result["compared"], "latency": result["latency"],
            "rise_ps": edges["rise_ps"], "fall_ps": edges["fall_ps"], "eye_height_mv": opening["height"] * 1e3,
            "eye_width_ui": opening["width_ui"], "offset_even_ui": offsets["even"], "offset_odd_ui": offsets["odd"],
            "energy": energy, "vref": vref, "ld_clk_skew_ps": skew * 1e12, "window": window,
            "eye_centre_time": opening["centre_time"], "folder": str(folder)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", help="also write the figures to this file (default: lane.json in the run folder)")
    parser.add_argument("--bringup", action="store_true", help="behavioural blocks, typical code and no trim")
    arguments = parser.parse_args()
    parents = BRINGUP_PARENTS if arguments.bringup else PARENTS
    try:
        corner = spice.Corner()
        folder = corner.folder
        if arguments.bringup:
            stages, code, trim = 0, 9, 0
        else:
            stages, code = segment_code(corner, folder)
            trim, _ = slicer_trim(corner, folder)
        bringup_edges, edges = load_edges(corner, folder / "timing", trim, parents)
        start_word = next(index for index, edge in enumerate(edges) if edge > 9e-9)

        plans, running = [], []
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        for phase in RUN_PHASES:
            plan = Plan(phase, edges, start_word)
            run_folder = folder / f"run{phase}"
            body = lane_body(plan, code, trim) + control(plan.stop, "probes.txt", probe_vectors())
            text = spice.deck(f"lane from PRBS7 phase {phase}", corner, parents, body)
            plans.append((plan, run_folder))
            running.append(start("lane", text, run_folder))
        for (plan, run_folder), process in zip(plans, running):
            finish("lane", run_folder, process, MINUTES)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        results = [analyse(corner, plan, run_folder) for plan, run_folder in plans]
    except (spice.SimulationError, measure.MeasurementError, FileNotFoundError, ValueError) as error:
        fail(str(error))
    except RuntimeError as error:
        fail(f"{type(error).__name__}: {error}")

    simulated = sum(plan.stop for plan, _ in plans) / UI
    figures = {
        "stages": stages, "segment_code": code, "trim_code": trim,
        "bit_errors": sum(result["errors"] for result in results),
        "bits_compared": sum(result["compared"] for result in results),
        "eye_height_mv": min(result["eye_height_mv"] for result in results),
        "eye_width_ui": min(result["eye_width_ui"] for result in results),
        "energy_pj_per_bit": float(np.mean([sum(result["energy"].values()) for result in results])),
        "seconds_per_bit": cpu / simulated,
        "bringup_ld_clk_edges": bringup_edges,
        "ld_clk_skew_ps": max(result["ld_clk_skew_ps"] for result in results),
    }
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
    record = {"corner": corner.name, "vddq": corner.vddq, "figures": figures, "runs": results}
    Path(arguments.json or folder / "lane.json").write_text(json.dumps(record, indent=1, default=float))


if __name__ == "__main__":
    main()
