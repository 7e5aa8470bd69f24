"""The lane bench: block characterisation, a clock search, then the whole transistor deck at one corner."""

import argparse
import json
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, skew, spice
from .benches.clkrx import TOP_SETTING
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


# CHARACTERISATION

def segment_code(corner, folder):
    from .benches import detector
    from . import pvtmap

    found = detector.count(corner, folder)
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

def receiver(trim, setting, real_slicers):
    """The victim's slicers and capture stage, clkrx, and the other pins' slicers and capture stages."""
    trim_nets = " ".join("rxhi" if bit else "rxlo" for bit in bits_of(trim, 6))
    lines = [
        "",
        "* RX",
        "xvrefrx vddq_rx vref_rx vss_rx vrefgen",
        f"xclkrx cfar vref_rx rxhi {skew_lines(setting)} rclk rclkb vdd_crx vss_rx clkrx",
        *CLKRX_START,
        f"xsle far1 vref_rx rxlo rclk {trim_nets} qe vdd_slc vss_rx slicer",
        f"xslo far1 vref_rx rxlo rclkb {trim_nets} qo vdd_slc vss_rx slicer",
        "xcap qe qo rclk rclkb qe_cap qo_cap vdd_cap vss_rx rxcap",
        "* the deserialiser's first flops",
        "xnde nde rclk qe_cap rxhi vdd_rx vss_rx sg13g2_dfrbpq_1",
        "xndo ndo rclk qo_cap rxhi vdd_rx vss_rx sg13g2_dfrbpq_1",
    ]
    if real_slicers:
        for pin, far in ((0, "far0"), (2, "far2")):
            lines += [f"xsl{pin}e {far} vref_rx rxlo rclk {trim_nets} q{pin}e vdd_rx vss_rx slicer",
                      f"xsl{pin}o {far} vref_rx rxlo rclkb {trim_nets} q{pin}o vdd_rx vss_rx slicer",
                      f"xcap{pin} q{pin}e q{pin}o rclk rclkb q{pin}e_cap q{pin}o_cap vdd_rx vss_rx rxcap"]
        # the other pins' pads are quiet lines at mid-rail, held by a divider of their own
        lines.append("xvrefsp vddq_rx vref_sp vss_rx vrefgen")
        for index in range(SLICERS - 6):
            clock = "rclk" if index % 2 == 0 else "rclkb"
            lines += [f"xsp{index} vref_sp vref_rx rxlo {clock} {trim_nets} qs{index} vdd_rx vss_rx slicer"]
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


def lane_body(plan, code, trim, setting, timing, real_serialisers=False, real_slicers=False):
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
    lines += clock_pin_and_channel(seg_nets) + receiver(trim, setting, real_slicers)
    return "\n".join(lines)


PROBES = ["v(far1)", "v(rclk)", "v(rclkb)", "v(qe_cap)", "v(qo_cap)", "v(ld_clk)", "v(near1)", "v(cfar)",
          "v(vref_rx)", "v(vdd_tx)", "v(vddq_tx)", "v(vdd_rx)", "v(clkd)", "v(clkq)"]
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
    offsets = {}
    for name, clock in (("even", "v(rclk)"), ("odd", "v(rclkb)")):
        clock_edges = measure.crossings(time_axis, wave[clock], threshold, rising=True)
        clock_edges = clock_edges[(clock_edges >= window[0]) & (clock_edges <= window[1])]
        offsets[name] = measure.sample_offset(clock_edges, opening["centre_time"], UI)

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
            "energy": energy, "vref": vref, "split_skew_ps": split_skew * 1e12, "window": window,
            "eye_centre_time": opening["centre_time"], "folder": str(folder)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", help="also write the figures to this file (default: lane.json in the run folder)")
    parser.add_argument("--reference", action="store_true",
                        help="the reference deck: real aggressor serialisers, all sixteen slicers, fine time step")
    parser.add_argument("--real-slicers", action="store_true", help="all sixteen slicers and eight capture stages")
    parser.add_argument("--real-serialisers", action="store_true", help="the aggressors' own serialisers")
    parser.add_argument("--phases", type=int, nargs="+", default=list(RUN_PHASES), help="PRBS7 phases, one run each")
    parser.add_argument("--setting", type=int, choices=range(SETTINGS), metavar=f"0..{TOP_SETTING}",
                        help="hold rx_skew at this setting rather than the search's choice, to compare two decks at "
                             "one setting")
    arguments = parser.parse_args()
    settings = REFERENCE_STEP if arguments.reference else FAST_STEP
    real_slicers = arguments.reference or arguments.real_slicers
    real_serialisers = arguments.reference or arguments.real_serialisers
    parents = PARENTS
    try:
        corner = spice.Corner()
        folder = corner.folder
        # the detector, the slicer trim and the TX timing run are independent, so they run side by side
        with ThreadPoolExecutor(3) as pool:
            coded = pool.submit(segment_code, corner, folder)
            trimmed = pool.submit(slicer_trim, corner, folder)
            timed = pool.submit(load_edges, corner, folder / "timing", parents, FAST_STEP)
            stages, code = coded.result()
            trim, _ = trimmed.result()
            bringup_edges, ld_clk_skew, edges = timed.result()
        start_word = next(index for index, edge in enumerate(edges) if edge > 9e-9)
        search, timing = probe_clock(corner, edges, start_word, code, trim, folder / "clock", parents, FAST_STEP)
        setting = search["setting"] if arguments.setting is None else arguments.setting

        plans, jobs = [], []
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        for phase in arguments.phases:
            plan = Plan(phase, edges, start_word)
            run_folder = folder / f"run{phase}"
            body = lane_body(plan, code, trim, setting, timing, real_serialisers, real_slicers)
            text = spice.deck(f"lane from PRBS7 phase {phase}", corner, parents,
                              body + control(plan.stop, "probes.txt", probe_vectors(), settings))
            plans.append((plan, run_folder))
            jobs.append(("lane", text, run_folder))
        run_all(jobs)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        results = [analyse(corner, plan, run_folder) for plan, run_folder in plans]
    except (spice.SimulationError, measure.MeasurementError, skew.SkewError, FileNotFoundError, ValueError) as error:
        fail(str(error))
    except RuntimeError as error:
        fail(f"{type(error).__name__}: {error}")

    simulated = sum(plan.stop for plan, _ in plans) / UI
    figures = {
        "stages": stages, "segment_code": code, "trim_code": trim,
        "skew_setting": setting, "skew_search_setting": search["setting"],
        "skew_passing_settings": search["range_settings"],
        "skew_passing_ui": search["range_ui"], "skew_search_offset_ui": search["offset_ui"],
        "bit_errors": sum(result["errors"] for result in results),
        "bits_compared": sum(result["compared"] for result in results),
        "eye_height_mv": min(result["eye_height_mv"] for result in results),
        "eye_width_ui": min(result["eye_width_ui"] for result in results),
        "energy_pj_per_bit": float(np.mean([sum(result["energy"].values()) for result in results])),
        "seconds_per_bit": cpu / simulated,
        "bringup_ld_clk_edges": bringup_edges,
        "ld_clk_skew_ps": ld_clk_skew * 1e12,
        "split_skew_ps": measure.worst([result["split_skew_ps"] for result in results]),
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
    record = {"corner": corner.name, "vddq": corner.vddq, "figures": figures, "search": search,
              "timing": vars(timing), "runs": results}
    Path(arguments.json or folder / "lane.json").write_text(json.dumps(record, indent=1, default=float))


if __name__ == "__main__":
    main()
