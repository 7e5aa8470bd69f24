"""The lane bench: the logic's training run on the model, then the whole transistor deck at one corner on its codes."""

import argparse
import json
import resource
import sys
from pathlib import Path

import numpy as np

from . import measure, model_eye, prbs, spice
from .benches.clkrx import TOP_SETTING
from .benches.drive import DriveCode, tie_nets
from .clockprobe import (
    AGGRESSOR_SHIFTS, CAPTURE_CLKB_PIN, CAPTURE_CLK_PIN, CLKRX_START, CLOCK_PROBE_STOP, CLOCK_RUN_PROBES,
    FAST_STEP, PAD_EDGE_TOLERANCE, PARENTS, PERIOD, PINS, PREAMBLE, PROBE_BITS, PROBE_RUN_PROBES,
    PROBE_SETTINGS, PROBE_TAIL, PROBE_WORKERS, REFERENCE_STEP, RUN_PHASES, SER_CLK_PIN, SER_RST_PIN, SETTINGS,
    SLICERS, SLICER_CLK_PIN, SLICER_PAD_PIN, SLICER_VREF_PIN, TIMING_STOP, UI, WORD_BITS, Plan, Timing,
    analyse_probes, bits_of, clock_body, clock_delay, clock_pin_and_channel, control, data_sources, finish,
    load_edges, probe_body, probe_clock, pwl, quiet_loads, rails_and_clocks, run_pool, serial_latency,
    serial_source, skew_lines, start, timing_body, tx_clocks, unwrap_lost,
)

# A captured decision is read this long after the rx_clk edge that loaded it, well inside the flop's stable cycle
CAPTURE_READ = 700e-12
MAX_LATENCY = 24


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(1)


# CODES FROM THE LOGIC

CODE_KEYS = ("up_code", "down_code", "stages", "trim_even", "trim_odd", "edge_trim_even", "edge_trim_odd", "rx_skew",
             "range_low", "range_high", "params")
EDGE_TRIM_KEYS = ("edge_trim_even", "edge_trim_odd")


def logic_codes(corner, folder, edge_trims=None):
    """The driver codes, both victim slicers' and both clock samplers' trims and rx_skew that the logic found in
    its training run on the model at this corner, with the parameter set of that run. edge_trims stands in for
    the clock samplers' trims of a logic that gives none."""
    from . import model

    return check_codes(given_edge_trims(model.train(corner, folder), edge_trims))


def given_edge_trims(codes, edge_trims):
    """The logic's codes with the clock samplers' trims from edge_trims (even, odd) added. They are refused where
    the logic gives its own, so they never hide the logic's result."""
    if edge_trims is None or not isinstance(codes, dict):
        return codes
    found = [key for key in EDGE_TRIM_KEYS if key in codes]
    if found:
        raise spice.SimulationError(f"the logic gives {', '.join(found)} itself, so no clock sampler trims may be "
                                    "given")
    if len(edge_trims) != 2:
        raise spice.SimulationError(f"two clock sampler trims are needed, got {edge_trims!r}")
    return {**codes, **dict(zip(EDGE_TRIM_KEYS, edge_trims))}


def check_model(codes, setting):
    """The model figures that the comparison needs, taken before any transistor deck runs."""
    model_eye.Tables(codes["params"], drive_code(codes))
    model_eye.clock_edges(codes["params"], drive_code(codes), setting)
    for key in ("vref_mv", "stages", "clk_spread_ps"):
        if key not in codes["params"]:
            raise model_eye.ModelEyeError(f"parameter set has no {key}")


def check_codes(codes):
    if not isinstance(codes, dict):
        raise spice.SimulationError(f"training returned {type(codes).__name__}, not a dict")
    missing = [key for key in CODE_KEYS if key not in codes]
    if missing:
        raise spice.SimulationError(f"training returned no {', '.join(missing)}")
    for key, low, top in (("up_code", 1, 15), ("down_code", 1, 15), ("stages", 0, 16), ("trim_even", -31, 31), ("trim_odd", -31, 31),
                          ("edge_trim_even", -31, 31), ("edge_trim_odd", -31, 31), ("rx_skew", 0, TOP_SETTING)):
        value = codes[key]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= top:
            raise spice.SimulationError(f"training returned {key} = {value!r}, not a whole number {low} to {top}")
    if not isinstance(codes["params"], dict):
        raise spice.SimulationError("training returned no parameter set")
    return codes


def drive_code(codes):
    return DriveCode(codes["up_code"], codes["down_code"])


# DECK

def trim_code(size):
    """The slicer's six trim bits for a signed trim as the logic reports it: a positive size on the pad-side bank
    (trim5 high, threshold lowered), a negative one on the reference side."""
    return 32 | size if size > 0 else -size


def trim_lines(trims):
    """Tie nets of the even and the odd slicers' trim codes, from a (even, odd) pair or one code for both."""
    pair = (trims, trims) if isinstance(trims, (int, np.integer)) and not isinstance(trims, bool) else tuple(trims)
    if len(pair) != 2:
        raise spice.SimulationError(f"two trim codes are needed, got {trims!r}")
    return [" ".join("rxhi" if bit else "rxlo" for bit in bits_of(int(code), 6)) for code in pair]


def receiver(trims, setting, real_slicers, edge_trims=(0, 0)):
    """The victim's slicers and capture stage, the clock samplers and theirs, clkrx, and the other pins' slicers
    and capture stages. Every even data slicer takes the first trim code and every odd one the second, and the
    clock samplers take the codes of edge_trims in the same order."""
    even_nets, odd_nets = trim_lines(trims)
    edge_even_nets, edge_odd_nets = trim_lines(edge_trims)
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
        "",
        "* CLOCK SAMPLERS",
        f"xsce cfar vref_rx rxlo rclk {edge_even_nets} qce vdd_csmp vss_rx clksampler",
        f"xsco cfar vref_rx rxlo rclkb {edge_odd_nets} qco vdd_csmp vss_rx clksampler",
        "xcapc qce qco rclk rclkb qce_cap qco_cap vdd_csmp vss_rx rxcap",
        "xnce nce rclk qce_cap rxhi vdd_rx vss_rx sg13g2_dfrbpq_1",
        "xnco nco rclk qco_cap rxhi vdd_rx vss_rx sg13g2_dfrbpq_1",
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


def lane_body(plan, code, trims, setting, timing, real_serialisers=False, real_slicers=False, edge_trims=(0, 0)):
    seg_nets = tie_nets(code)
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
    lines += clock_pin_and_channel(seg_nets) + receiver(trims, setting, real_slicers, edge_trims)
    return "\n".join(lines)


PROBES = ["v(far1)", "v(rclk)", "v(rclkb)", "v(qe_cap)", "v(qo_cap)", "v(ld_clk)", "v(near1)", "v(cfar)",
          "v(vref_rx)", "v(vdd_tx)", "v(vddq_tx)", "v(vdd_rx)", "v(clkd)", "v(clkq)", "v(qce_cap)", "v(qco_cap)"]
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
    "clock_samplers": (["vm_csmp"], "vdd_rx"),
}
# Share of each group in one data bit: blocks that serve the eight pins count an eighth
SHARE = {"serialiser": 1, "predriver": 1, "driver": 1, "slicers": 1, "capture": 1, "local_clocks": 1 / 8,
         "clock_pin": 1 / 8, "clock_pin_q": 1 / 8, "clkrx": 1 / 8, "clock_samplers": 1 / 8}


def probe_vectors():
    return PROBES + [f"i({name})" for group in GROUPS.values() for name in group[0]]


# RUNS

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


# STAND-IN TIMING AND NEIGHBOURS

def stand_in_timing(corner, edges, start_word, code, trims, folder, parents, settings, edge_trims=(0, 0)):
    """The serialiser's latency and a kit buffer's delay, which time the aggressors' serial streams, from the
    probe deck of the victim at setting 0."""
    plan = Plan(RUN_PHASES[0], edges, start_word, bits=PROBE_BITS, tail=PROBE_TAIL)
    text = spice.deck("lane serialiser timing at rx_skew 0", corner, parents,
                      probe_body(plan, code, trims, 0, edge_trims)
                      + control(plan.stop, "probe.txt", PROBE_RUN_PROBES, settings))
    run_pool([("probe", text, folder)], 1)
    time_axis, columns = spice.read_wrdata(folder / "probe.txt", len(PROBE_RUN_PROBES))
    return probe_timing(corner.vdd, plan, time_axis, dict(zip(PROBE_RUN_PROBES, columns)))


def training_probe(params, code):
    """ld_clk edges, the start word and the stand-ins' Timing from the probe that the training's characterisation
    ran (in this run or in the store entry that it was read from, at the same corner), or None when it ran at
    another driver code or the set holds no probe."""
    probe = params.get("probe")
    if not isinstance(probe, dict) or (probe.get("up_code"), probe.get("down_code")) != tuple(code):
        return None
    try:
        edges = [float(edge) for edge in probe["ld_clk_edges"]]
        start_word = probe["start_word"]
        latency, buffer_delay = float(probe["latency_s"]), float(probe["buffer_delay_s"])
    except (KeyError, TypeError, ValueError):
        raise spice.SimulationError("the training's probe record is incomplete") from None
    if isinstance(start_word, bool) or not isinstance(start_word, int) or not 0 <= start_word < len(edges):
        raise spice.SimulationError(f"the training's probe gives start word {start_word!r} of {len(edges)} edges")
    if not (np.all(np.isfinite(edges)) and np.all(np.diff(edges) > 0) and 0 < latency < 4e-9
            and 0 < buffer_delay < 1e-9):
        raise spice.SimulationError("the training's probe gives edges or delays out of range")
    return edges, start_word, Timing(latency, buffer_delay)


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

def captured_pair(time_axis, wave, threshold, even="v(qe_cap)", odd="v(qo_cap)"):
    """The (times, bits) decisions of a slicer pair's even and odd slicers as their capture stage holds them, each
    placed at the time its slicer fired."""
    even_edges, even_bits = measure.decisions(time_axis, wave[even], time_axis, wave["v(rclk)"], threshold,
                                              CAPTURE_READ)
    odd_edges, odd_bits = measure.decisions(time_axis, wave[odd], time_axis, wave["v(rclk)"], threshold,
                                            CAPTURE_READ)
    # the even flop holds the decision of the rclk edge before; the odd decision waits a latch phase more
    return (even_edges - 2 * UI, even_bits), (odd_edges - 3 * UI, odd_bits)


def captured(time_axis, wave, threshold):
    """The victim's decisions in time order."""
    return measure.merge_slicers(*captured_pair(time_axis, wave, threshold))


def late_votes(time_axis, wave, threshold, vref, window):
    """Each clock sampler's decisions in the window, counted as the logic's tracking counts them. A decision is
    late when it equals the level that follows the clock pad's crossing of vref nearest its sampling edge.
    Returns, for the even and the odd sampler, the decisions, the late ones and those taken on a rising
    crossing."""
    rising = measure.crossings(time_axis, wave["v(cfar)"], vref, rising=True)
    falling = measure.crossings(time_axis, wave["v(cfar)"], vref, rising=False)
    pairs = captured_pair(time_axis, wave, threshold, "v(qce_cap)", "v(qco_cap)")
    votes = {}
    for name, clock, (times, bits) in zip(("even", "odd"), ("v(rclk)", "v(rclkb)"), pairs):
        edges = measure.crossings(time_axis, wave[clock], threshold, rising=True)
        keep = (times >= window[0]) & (times <= window[1])
        if not keep.any():
            raise measure.MeasurementError(f"the {name} clock sampler made no decision in the window")
        late = on_rising = 0
        for fired, bit in zip(times[keep], np.array(bits)[keep]):
            edge = edges[np.argmin(np.abs(edges - fired))]
            if abs(edge - fired) > UI / 2:
                raise measure.MeasurementError(f"no {clock} edge near the {name} clock sampler's decision at "
                                               f"{fired * 1e9:.3f} ns")
            after_rise = np.min(np.abs(rising - edge)) < np.min(np.abs(falling - edge))
            late += int(bit == int(after_rise))
            on_rising += int(after_rise)
        votes[name] = {"decisions": int(keep.sum()), "late": late, "on_rising": on_rising}
    return votes


def group_energy(time_axis, wave, window):
    """Energy of each supply group in pJ a data bit over the window of PERIOD bits, at its share."""
    energy = {}
    for group, (sources, rail) in GROUPS.items():
        picojoules = sum(measure.energy(time_axis, wave[f"i({source})"], wave[f"v({rail})"], window[0], window[1],
                                        PERIOD, source_branch=False) for source in sources)
        energy[group] = picojoules * SHARE[group]
    return energy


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

    energy = group_energy(time_axis, wave, window)
    votes = late_votes(time_axis, wave, threshold, vref, window)
    return {"errors": result["errors"], "compared": result["compared"], "latency": result["latency"],
            "rise_ps": edges["rise_ps"], "fall_ps": edges["fall_ps"], "eye_height_mv": opening["height"] * 1e3,
            "eye_width_ui": opening["width_ui"], "offset_even_ui": offsets["even"], "offset_odd_ui": offsets["odd"],
            "even_odd_spread_ps": measure.worst(spreads) * 1e12, "energy": energy, "vref": vref,
            "split_skew_ps": split_skew * 1e12, "window": window, "late_votes": votes,
            "eye_centre_time": opening["centre_time"], "folder": str(folder)}


def late_shares(votes):
    """Each clock sampler's share of late votes and of decisions on a rising crossing over the runs' late_votes."""
    figures = {}
    for name in ("even", "odd"):
        decisions = sum(run[name]["decisions"] for run in votes)
        if decisions == 0:
            raise measure.MeasurementError(f"the {name} clock sampler made no decision in any run")
        figures[f"edge_late_share_{name}"] = sum(run[name]["late"] for run in votes) / decisions
        figures[f"edge_on_rising_share_{name}"] = sum(run[name]["on_rising"] for run in votes) / decisions
    return figures


# MODEL AGAINST THE TRANSISTORS

def model_comparison(codes, setting, plans, results, vddq):
    """The model's far end, sampling offsets, even/odd spread and detector count against the transistor lane's,
    on each run's own pattern, at the logic's codes and the lane's rx_skew setting."""
    params = codes["params"]
    code = drive_code(codes)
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
    parser.add_argument("--edge-trims", type=int, nargs=2, metavar=("EVEN", "ODD"),
                        help="the clock samplers' signed trims, only for a logic that gives none")
    arguments = parser.parse_args()
    settings = REFERENCE_STEP if arguments.reference else FAST_STEP
    real_slicers = arguments.reference or arguments.real_slicers
    real_serialisers = arguments.reference or arguments.real_serialisers
    parents = PARENTS
    try:
        corner = spice.Corner()
        folder = corner.folder
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        codes = logic_codes(corner, folder / "training", arguments.edge_trims)
        code = drive_code(codes)
        trims = (trim_code(codes["trim_even"]), trim_code(codes["trim_odd"]))
        edge_trims = (trim_code(codes["edge_trim_even"]), trim_code(codes["edge_trim_odd"]))
        setting = codes["rx_skew"] if arguments.setting is None else arguments.setting
        check_model(codes, setting)
        training_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

        # The training's characterisation has just run the same probe deck at the same corner, with its own trim
        # on both slicers, so its edges and Timing are taken whenever it ran at the lane's driver code. Its ld_clk
        # edges come from a deck with one serialiser, which the lane's own ld_clk follows more closely than the
        # edges of the two-serialiser run.
        bringup_edges, ld_clk_skew, own_edges = load_edges(corner, folder / "timing", parents, FAST_STEP)
        shared = training_probe(codes["params"], code)
        if shared is None:
            edges = own_edges
            start_word = next(index for index, edge in enumerate(edges) if edge > 9e-9)
            timing = stand_in_timing(corner, edges, start_word, code, trims, folder / "probe", parents, FAST_STEP,
                                     edge_trims)
        else:
            edges, start_word, timing = shared
        print(f"stand-in timing: {'own probe' if shared is None else 'the training probe'} at driver code {code}")

        plans, jobs = [], []
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        for phase in arguments.phases:
            plan = Plan(phase, edges, start_word)
            plan.aggressors = neighbour_bits(plan, arguments.neighbours)
            run_folder = folder / f"run{phase}"
            body = lane_body(plan, code, trims, setting, timing, real_serialisers, real_slicers, edge_trims)
            text = spice.deck(f"lane from PRBS7 phase {phase}", corner, parents,
                              body + control(plan.stop, "probes.txt", probe_vectors(), settings))
            plans.append((plan, run_folder))
            jobs.append(("lane", text, run_folder))
        run_all(jobs)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        results = [analyse(corner, plan, run_folder) for plan, run_folder in plans]
        model = model_comparison(codes, setting, plans, results, corner.vddq)
        shares = late_shares([result["late_votes"] for result in results])
    except (spice.SimulationError, measure.MeasurementError, model_eye.ModelEyeError, FileNotFoundError,
            ValueError, KeyError) as error:
        fail(str(error))
    except RuntimeError as error:
        fail(f"{type(error).__name__}: {error}")

    simulated = sum(plan.stop for plan, _ in plans) / UI
    figures = {
        "up_code": code.up, "down_code": code.down, "trim_even": codes["trim_even"], "trim_odd": codes["trim_odd"],
        "edge_trim_even": codes["edge_trim_even"], "edge_trim_odd": codes["edge_trim_odd"], "skew_setting": setting,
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
    figures.update(shares)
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
