import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from bigslope import logic
from bigslope.characterise import CharacteriseError, write_params
from bigslope.corners import CornerError, TableCorner
from bigslope.logic import Case, LogicError
from bigslope.spice import Corner, SimulationError, cpu_seconds
from bigslope.store import characterised

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typical", "slow", "fast")
# The run's own params.svh holds the corner's set at 0 and its process at -40 and 105 C at 1 and 2, because the
# channel model's table store (rnm_steps) has room for three sets.
OWN_INDEX = 0
COLD_INDEX = 1
HOT_INDEX = 2
COLD_C = -40.0
HOT_C = 105.0
# The scan-cold, run-hot case needs a second characterisation of the process (about 1500 CPU s), so it runs only
# at the slow corner, whose own set is the hot end.
SCAN_COLD_CORNERS = ("slow",)
# At fast a second set is made at the whole slow corner (process, rails, temperature and the extracted parts), and
# case skew_dies joins a die on each set, because the slow corner already carries the cold set.
SKEW_DIES_CORNERS = ("fast",)
OTHER_DIE_CORNER = "slow"
OTHER_INDEX = 1
SKEW_TOP = 95
UI_PS = 500.0
PINS = 8
LONG_WORDS = 4096                        # words a way; 2 x 4096 x 128 bits is just over 10^6
CONFIDENCE = 0.95
MAX_JOBS = 2

REGISTERS_LINE = re.compile(r"^registers die=([AB]) status=([0-9a-f]{8}) code=([0-9a-f]{8}) skew=([0-9a-f]{8}) "
                            r"trim=([0-9a-f]{8}),([0-9a-f]{8}),([0-9a-f]{8}),([0-9a-f]{8}) track=([0-9a-f]{8}) "
                            r"edge_trim=(-?\d+),(-?\d+)$")
LANES_LINE = re.compile(r"^lanes die=([AB]) ready=([01]) bit_errors=(\d+) pin_errors=(\d+(?:,\d+){7})$")
SLICER_SCAN_LINE = re.compile(r"^slicer_scan at=\S*\bdie_([ab])\.\S* setting=(\d+) even=(\d+) odd=(\d+)$")
ALIGN_LINE = re.compile(r"^align at=\S*\bdie_([ab])\.\S* slips=(\d+(?:,\d+){7}) word_delays=(\d+(?:,\d+){7})$")


class ModelError(RuntimeError):
    """The model bench can't build its parameters, compile or read a case."""


# PARAMETER FILE

SCALAR = re.compile(r"function automatic (?:real|int) (\w+)\(input int corner\);\s*case \(corner\)\s*(.*?)endcase",
                    re.S)
PER_CODE = re.compile(r"function automatic (?:real|int) (\w+)\(input int corner, input int code\);\s*\w+ = [^;]*;\s*"
                      r"case \(corner \* 16 \+ code\)\s*(.*?)endcase", re.S)
ARM = re.compile(r"^\s*(\d+|default): \w+ = ([-+0-9.eE]+);", re.M)
LOCALPARAM = re.compile(r"localparam (?:real|int) (\w+) = ([-+0-9.eE]+);")


def read_sets(text):
    """Every corner set that a params.svh holds, as {index: {name: value}}. Per-code values sit under
    'per_code' as {code: {name: value}}."""
    sets = {}
    for name, body in SCALAR.findall(text):
        for key, value in ARM.findall(body):
            if key != "default":
                sets.setdefault(int(key), {"per_code": {}})[name] = float(value)
    if not sets:
        raise ModelError("no corner set found in the parameter file")
    for name, body in PER_CODE.findall(text):
        for key, value in ARM.findall(body):
            if key != "default":
                index, code = divmod(int(key), 16)
                if index in sets:
                    sets[index]["per_code"].setdefault(code, {})[name] = float(value)
    constants = {name: float(value) for name, value in LOCALPARAM.findall(text)}
    for values in sets.values():
        values["constants"] = dict(constants)
    return sets


def corner_name(corner):
    name = getattr(corner, "name", corner)
    if name not in CORNERS:
        raise ModelError(f"unknown corner {name!r}; the model bench runs at {', '.join(CORNERS)}")
    return name


def corner_value(text, name, index):
    values = read_sets(text).get(index)
    if values is None or name not in values:
        raise ModelError(f"no {name} for set {index} in the parameter file")
    return values[name]


# CASE OUTPUT

@dataclass
class Readout:
    result: logic.Result
    registers: dict = field(default_factory=dict)   # die: (status, code, skew, [trim words])
    tracks: dict = field(default_factory=dict)      # die: (TRACK word, (even, odd) clock sampler trims)
    lanes: dict = field(default_factory=dict)       # die: (ready, bit errors, [word errors a pin])
    slicers: dict = field(default_factory=dict)     # RX die: {setting: (even errors, odd errors)}
    aligns: dict = field(default_factory=dict)      # RX die: [(slips, word delays) at each ALIGN]


def code_fields(code):
    """Register CODE: up code in bits 3:0, down code in 7:4, detector count in 12:8 and the rail bit in 13. Either
    code at 0, a count above 16 or a bit set above 13 is refused."""
    fields = {"up_code": code & 0xF, "down_code": (code >> 4) & 0xF, "stages": (code >> 8) & 0x1F,
              "rail_high": (code >> 13) & 1}
    if code >> 14 or fields["up_code"] == 0 or fields["down_code"] == 0 or fields["stages"] > 16:
        raise ModelError(f"CODE reads {code:08x}, which is no code pair, count and rail bit")
    return fields


def parse_output(name, output, returncode):
    """A case's result with its register and lane lines. A register or lane line that can't be read fails
    the whole case."""
    result = logic.parse_case(name, output, returncode)
    readout = Readout(result)
    for line in output.splitlines():
        if line.startswith("registers "):
            match = REGISTERS_LINE.match(line)
            if match is None:
                raise ModelError(f"case {name}: unparsed register line: {line[:200]}")
            words = [int(match[k], 16) for k in range(2, 10)]
            edges = (int(match[10]), int(match[11]))
            if any(abs(value) > 31 for value in edges):
                raise ModelError(f"case {name}: clock sampler trim out of range: {line[:200]}")
            code_fields(words[1])
            readout.registers[match[1]] = (words[0], words[1], words[2], words[3:7])
            readout.tracks[match[1]] = (words[7], edges)
        elif line.startswith("lanes "):
            match = LANES_LINE.match(line)
            if match is None:
                raise ModelError(f"case {name}: unparsed lanes line: {line[:200]}")
            pins = [int(each) for each in match[4].split(",")]
            readout.lanes[match[1]] = (match[2] == "1", int(match[3]), pins)
        elif line.startswith("slicer_scan "):
            match = SLICER_SCAN_LINE.match(line)
            if match is None:
                raise ModelError(f"case {name}: unparsed slicer_scan line: {line[:200]}")
            readout.slicers.setdefault(match[1].upper(), {})[int(match[2])] = (int(match[3]), int(match[4]))
        elif line.startswith("align "):
            match = ALIGN_LINE.match(line)
            if match is None:
                raise ModelError(f"case {name}: unparsed align line: {line[:200]}")
            slips = [int(each) for each in match[2].split(",")]
            delays = [int(each) for each in match[3].split(",")]
            if max(slips) > 15 or max(delays) > 3:
                raise ModelError(f"case {name}: slip or word delay out of range: {line[:200]}")
            readout.aligns.setdefault(match[1].upper(), []).append((slips, delays))
    return readout


def signed_trim(field_value):
    """A trim field as the testbench traces it: bit 5 high (pad-side bank, threshold lowered) is positive."""
    size = field_value & 0x1F
    return size if field_value & 0x20 else -size


def trims(words):
    return [signed_trim((words[slicer // 4] >> (8 * (slicer % 4))) & 0x3F) for slicer in range(16)]


def train_failures(readout):
    """Lanes of both directions that did not calibrate, lock or align: all eight pins of a receiver that is
    not READY at the end of the case, and each pin of a READY one with a wrong word."""
    failures = 0
    for die in "AB":
        if die not in readout.lanes:
            raise ModelError(f"case {readout.result.name}: no lanes line for die {die}")
        ready, _, pins = readout.lanes[die]
        failures += sum(1 for count in pins if count > 0) if ready else PINS
    return failures


def long_figures(readout):
    """Bits decided and bit errors of the long run, both directions."""
    if set(readout.lanes) != {"A", "B"}:
        raise ModelError(f"case {readout.result.name}: lanes lines missing")
    errors = sum(readout.lanes[die][1] for die in "AB")
    bits = readout.result.bits if readout.result.passed or errors else 0
    return bits, errors


def poisson_upper(errors, confidence=CONFIDENCE):
    """Upper bound on the mean of a Poisson count at the given confidence, for the count seen."""
    if errors < 0:
        raise ValueError("negative error count")
    if errors == 0:
        return -math.log(1.0 - confidence)

    def below(mean):
        term = math.exp(-mean)
        total = term
        for k in range(1, errors + 1):
            term *= mean / k
            total += term
        return total

    low, high = float(errors), float(errors) + 10.0 * math.sqrt(errors) + 10.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if below(middle) > 1.0 - confidence:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def error_rate_bound(errors, bits, confidence=CONFIDENCE):
    if bits <= 0:
        raise ModelError("no bits decided, so no error rate")
    return poisson_upper(errors, confidence) / bits


def overrange_flagged(readout):
    """The overrange case passes only when die B's STATUS reads FAIL(CAL_RANGE)."""
    return 1 if readout.result.passed else 0


# DIES ON DIFFERENT SETS

DIRECTIONS = (("AB", "A", "B"), ("BA", "B", "A"))   # link, TX die, RX die


def passing_runs(errors):
    """Runs of settings without error, as (first, last), from the even or the odd slicers' count, summed over
    the pins, at every setting."""
    if sorted(errors) != list(range(SKEW_TOP + 1)):
        raise ModelError(f"the scan covers {len(errors)} of the {SKEW_TOP + 1} settings")
    runs = []
    for setting in range(SKEW_TOP + 1):
        if errors[setting] == 0:
            if runs and runs[-1][1] == setting - 1:
                runs[-1] = (runs[-1][0], setting)
            else:
                runs.append((setting, setting))
    return runs


def runs_text(runs, setting):
    """The run that holds the setting first, then the others."""
    if not runs:
        return "no setting"
    holding = [run for run in runs if run[0] <= setting <= run[1]]
    others = [run for run in runs if run not in holding]
    text = ", ".join(f"{low} to {high}" for low, high in holding + others)
    return text if holding else f"{text} (none holds {setting})"


def alignment_text(slips, delays):
    odd = [pin for pin, slip in enumerate(slips) if slip % 2]
    if not odd:
        swap = "every slip even, so no even/odd swap"
    elif len(odd) == len(slips):
        swap = "every slip odd, so the even and odd slicers swap places in the word"
    else:
        swap = f"odd slips on pins {','.join(map(str, odd))}, whose even and odd slicers swap places in the word"
    return (f"slips {','.join(map(str, slips))}, word delays {','.join(map(str, delays))} ({swap})")


def skew_dies_lines(bench, readout, indices):
    """The chosen setting, each slicer's passing settings and ALIGN's slips of both directions. A missing
    print raises, because the case is then not judged."""
    lines = [f"skew_dies: die A on set {indices['A']} ({bench.sets[indices['A']]['corner']}), die B on set "
             f"{indices['B']} ({bench.sets[indices['B']]['corner']})",
             "skew_dies: the model takes the serialiser, the data and clock drivers and the channel from the TX "
             "die's set, and clkrx (delay at setting 0, step, rail slope, temperature, even/odd spread, jitter), "
             "vref and the slicers from the RX die's set. The RX set's clkrx delay was found against its own TX, "
             "so the skew between data and clock inside the TX die before the pads travels with the RX set."]
    result = readout.result
    for link, tx, rx in DIRECTIONS:
        lower = link.lower()
        if rx not in result.chosen:
            raise ModelError(f"no chosen setting for die {rx}")
        if not readout.aligns.get(rx):
            raise ModelError(f"no ALIGN line for die {rx}")
        setting, low, high, at_end = result.chosen[rx]
        slicers = readout.slicers.get(rx, {})
        even = passing_runs({key: value[0] for key, value in slicers.items()})
        odd = passing_runs({key: value[1] for key, value in slicers.items()})
        step = float(bench.sets[indices[rx]]["clk_step_ps"])
        span = SKEW_TOP * step / UI_PS
        where = "reaches an end of rx_skew" if at_end else "lies inside rx_skew"
        lines += [
            f"skew_dies {link}: {bench.sets[indices[tx]]['corner']} TX (die {tx}) into "
            f"{bench.sets[indices[rx]]['corner']} RX (die {rx}), rx_skew {setting}, passing range {low} to {high}, "
            f"which {where}",
            f"skew_dies {link}: even slicers pass at {runs_text(even, setting)}, odd slicers at "
            f"{runs_text(odd, setting)}",
            f"skew_dies {link}: ALIGN {alignment_text(*readout.aligns[rx][-1])}",
            f"skew_dies {link}: rx_skew spans {span:.2f} UI at die {rx} ({SKEW_TOP} steps of {step:.2f} ps)",
            f"skew_dies_rx_skew_{lower} = {setting}",
            f"skew_dies_range_low_{lower} = {low}",
            f"skew_dies_range_high_{lower} = {high}",
            f"skew_dies_at_end_{lower} = {1 if at_end else 0}",
        ]
    return lines


# RUNS

CASES = {
    "from_reset": Case("from_reset", plusargs=("+case=from_reset", "+trace=trace.csv")),
    "overrange": Case("overrange", plusargs=("+case=overrange",)),
    "long_run": Case("long_run", long=True, plusargs=("+case=long_run", f"+long_words={LONG_WORDS}")),
    "rail_step": Case("rail_step", plusargs=("+case=rail_step",)),
    "scan_cold": Case("scan_cold", variant="cold", plusargs=("+case=scan_cold",)),
    "skew_dies": Case("skew_dies", variant="skew", plusargs=("+case=from_reset", "+watch_rx")),
    "drift": Case("drift", long=True, plusargs=("+case=drift",)),
}


def uniform(index):
    return {"AB_TX_CORNER": index, "AB_RX_CORNER": index, "BA_TX_CORNER": index, "BA_RX_CORNER": index}


def testbench_case(case):
    """The testbench's own name of the case, which a bench case may share with another."""
    names = [each.split("=", 1)[1] for each in case.plusargs if each.startswith("+case=")]
    if len(names) != 1:
        raise ModelError(f"case {case.name} names {len(names)} testbench cases")
    return names[0]


def run_case(case, program, folder, extra=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    returncode, output, cpu, wall = logic.run_measured(program.command([*case.plusargs, *extra]), folder)
    readout = parse_output(testbench_case(case), output, returncode)
    readout.result.name = case.name
    readout.result.cpu_seconds = cpu
    readout.result.wall_seconds = wall
    return readout


def compile_variant(folder, name, parameters, jobs=1):
    return logic.compile_bench(folder / "compile", logic.BENCH_TOP, parameters, name, "verilator", jobs,
                               includes=[folder])


def train(corner, folder, params=None):
    """The training case at the corner with every slicer at its nominal offset. The figures are those of pin 0
    of link AB: the driver codes, detector count and rail bit of die A's TX, and the trims, rx_skew and passing
    range of die B's RX. A trim is signed in LSB, positive on the pad-side bank, which lowers the threshold."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    index = OWN_INDEX
    sources = [f"{corner_name(corner)} train"]
    if params is None:
        found = characterised(corner, folder / "characterise")
        params = found.params
        sources.append(f"set {index}: {found.origin}")
    write_params({index: params}, folder / "params.svh", sources=sources)
    program = compile_variant(folder, "train", uniform(index))
    readout = run_case(CASES["from_reset"], program, folder / "from_reset", ("+nominal_slicers",))
    result = readout.result
    if not result.passed:
        raise ModelError(f"training at {corner_name(corner)} failed: {result.reason} (see {folder / 'from_reset'})")
    if "A" not in readout.registers or "B" not in readout.registers or "B" not in result.chosen:
        raise ModelError(f"training at {corner_name(corner)}: registers or chosen setting not printed")
    _, code, _, _ = readout.registers["A"]
    _, _, skew, words = readout.registers["B"]
    setting, low, high, _ = result.chosen["B"]
    # The tracking may have stepped from the chosen setting by the time the registers are read.
    if not low <= skew & 0x7F <= high:
        raise ModelError(f"SKEW reads {skew & 0x7F}, outside the passing range {low} to {high} of setting {setting}")
    track, (edge_even, edge_odd) = readout.tracks["B"]
    if not track & 1 or track & 2:
        raise ModelError(f"die B's clock samplers are not calibrated (TRACK reads {track:08x})")
    slicer_trims = trims(words)
    fields = code_fields(code)
    return {"up_code": fields["up_code"], "down_code": fields["down_code"], "stages": fields["stages"],
            "rail_high": bool(fields["rail_high"]), "trim_even": slicer_trims[0],
            "trim_odd": slicer_trims[1], "edge_trim_even": edge_even, "edge_trim_odd": edge_odd,
            "rx_skew": setting, "range_low": low, "range_high": high, "params": params}


@dataclass
class Bench:
    corner: str
    index: int
    sets: dict = field(default_factory=dict)
    readouts: dict = field(default_factory=dict)
    programs: dict = field(default_factory=dict)
    cpu_characterise: float = 0.0
    cpu_sets: dict = field(default_factory=dict)    # index: CPU s of its characterisation in this process
    origins: dict = field(default_factory=dict)     # index: made in this run or read from the store
    dies: dict = field(default_factory=dict)        # die: set index, where the dies sit on different sets


def measured(bench, index, corner, folder, temp=None):
    start = cpu_seconds()
    found = characterised(corner, folder, temp=temp)
    bench.sets[index] = found.params
    bench.origins[index] = found.origin
    bench.cpu_sets[index] = cpu_seconds() - start


def make_sets(corner, folder, bench):
    """The corner's own set, with the cold and hot sets of the same process at the scan-cold corners and the
    other die's corner at the skew-dies corners. A corner that sits at -40 or 105 C reuses its own set for that
    end."""
    # The lane makes the corner's own set at the same time, so a second temperature goes first and the own set is
    # then read from the store rather than waited for.
    ends = ((COLD_INDEX, COLD_C), (HOT_INDEX, HOT_C)) if bench.corner in SCAN_COLD_CORNERS else ()
    for index, temp in ends:
        if abs(corner.temp - temp) >= 0.5:
            measured(bench, index, corner, folder / f"characterise_{temp:+.0f}C", temp)
    measured(bench, bench.index, corner, folder / "characterise")
    own = bench.sets[bench.index]
    if abs(own["temp_c"] - corner.temp) >= 0.5:
        raise ModelError(f"the {bench.corner} set is at {own['temp_c']:g} C, not the corner's {corner.temp:g} C")
    if bench.corner in SKEW_DIES_CORNERS:
        other = TableCorner(corner, OTHER_DIE_CORNER, folder / f"characterise_{OTHER_DIE_CORNER}")
        measured(bench, OTHER_INDEX, other, other.folder)
        bench.dies = {"A": bench.index, "B": OTHER_INDEX}
    if bench.corner not in SCAN_COLD_CORNERS:
        sources = [f"set {index}: {values['corner']} at {values['temp_c']:g} C, {bench.origins[index]}"
                   for index, values in sorted(bench.sets.items())]
        write_params(bench.sets, folder / "params.svh", sources=sources,
                     command=f"python3 -m bigslope.model at {bench.corner}")
        return
    for index, temp in ends:
        if abs(corner.temp - temp) < 0.5:
            bench.sets[index] = own
            bench.origins[index] = bench.origins[bench.index]
    sources = [f"set {index}: {bench.corner} at {values['temp_c']:g} C, {bench.origins[index]}"
               for index, values in sorted(bench.sets.items())]
    write_params(bench.sets, folder / "params.svh", sources=sources,
                 command=f"python3 -m bigslope.model at {bench.corner}")


def run_bench(corner, folder, jobs=MAX_JOBS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = Bench(corner_name(corner), OWN_INDEX)

    # PARAMETERS
    start = cpu_seconds()
    make_sets(corner, folder, bench)
    bench.cpu_characterise = cpu_seconds() - start

    # COMPILE
    variants = {"corner": uniform(bench.index)}
    if bench.corner in SCAN_COLD_CORNERS:
        variants["cold"] = dict(uniform(COLD_INDEX), SWAP_CORNER=HOT_INDEX)
    if bench.dies:
        variants["skew"] = {"AB_TX_CORNER": bench.dies["A"], "AB_RX_CORNER": bench.dies["B"],
                            "BA_TX_CORNER": bench.dies["B"], "BA_RX_CORNER": bench.dies["A"]}
    with ThreadPoolExecutor(max_workers=min(jobs, len(variants))) as pool:
        futures = {name: pool.submit(compile_variant, folder, f"bench_{name}", parameters)
                   for name, parameters in variants.items()}
        bench.programs = {name: future.result() for name, future in futures.items()}

    # CASES
    cases = [case for case in CASES.values() if variant_of(case) in variants]
    order = sorted(cases, key=lambda case: not case.long)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {case.name: pool.submit(run_or_fail, case, bench.programs[variant_of(case)],
                                          folder / case.name) for case in order}
        for case in cases:
            bench.readouts[case.name] = futures[case.name].result()
    return bench


def variant_of(case):
    return "corner" if case.variant == "typical" else case.variant


def run_or_fail(case, program, folder):
    """A case whose output can't be read is a failed case, with the reason."""
    try:
        return run_case(case, program, folder)
    except ModelError as error:
        return Readout(logic.Result(case.name, False, 1, 0, str(error)))


# REPORT

def judge_skew_dies(bench, readout, lines):
    """The case's lines. A print that is missing fails the case, which passed only on the testbench's word."""
    try:
        lines += skew_dies_lines(bench, readout, bench.dies)
    except (ModelError, KeyError) as error:
        lines.append(f"skew_dies: {error}")
        if readout.result.passed:
            readout.result.passed = False
            readout.result.failures = 1
            readout.result.reason = f"not judged: {error}"


def drift_worst(readout):
    """The drift case's worst sampling instant of either die, in UI from the eye centre (the model's watch)."""
    try:
        worst = logic.check_drift(readout.result.reason)
    except logic.FieldError as error:
        raise ModelError(f"drift: {error}") from None
    return max(abs(value) for value in worst.values())


def figure(lines, name, value, problems):
    try:
        number = value()
    except (ModelError, KeyError, ValueError) as error:
        problems.append(f"{name}: {error}")
        return None
    lines.append(f"{name} = {number:.6g}" if isinstance(number, float) else f"{name} = {number}")
    return number


def report(bench, params_text, lines=None):
    """The bench's lines. Returns them and the problems that left a figure out."""
    lines = [] if lines is None else lines
    problems = []
    readouts = bench.readouts
    temps = "; ".join(f"{index} {values.get('corner', bench.corner)} at {values['temp_c']:g} C "
                      f"({bench.origins.get(index, 'characterised in this run')})"
                      for index, values in sorted(bench.sets.items()))
    lines.append(f"parameters for {bench.corner}: sets {temps}")
    if "skew_dies" in readouts:
        judge_skew_dies(bench, readouts["skew_dies"], lines)

    training = readouts["from_reset"]
    for die in sorted(training.result.scan):
        for setting, errors in sorted(training.result.scan[die].items()):
            lines.append(f"scan die={die} setting={setting} errors={errors}")
    for name, readout in readouts.items():
        verdict = "PASS" if readout.result.passed else "FAIL"
        lines.append(f"case {name}: {verdict}, {readout.result.reason}")
    if bench.corner not in SCAN_COLD_CORNERS:
        lines.append(f"case scan_cold: not run at {bench.corner}, only at {', '.join(SCAN_COLD_CORNERS)}")
    if bench.corner not in SKEW_DIES_CORNERS:
        lines.append(f"case skew_dies: not run at {bench.corner}, only at {', '.join(SKEW_DIES_CORNERS)}")
    failed = [name for name, readout in readouts.items() if not readout.result.passed]
    lines.append(f"failed cases: {', '.join(failed) if failed else 'none'}")
    if "drift" in readouts and readouts["drift"].result.passed:
        figure(lines, "drift_sampling_worst_ui", lambda: drift_worst(readouts["drift"]), problems)

    # PER DIE
    for die in "AB":
        lower = die.lower()
        if die in training.registers:
            _, code, skew, words = training.registers[die]
            fields = code_fields(code)
            lines.append(f"up_code_{lower} = {fields['up_code']}")
            lines.append(f"down_code_{lower} = {fields['down_code']}")
            lines.append(f"det_count_{lower} = {fields['stages']}")
            lines.append(f"rail_high_{lower} = {fields['rail_high']}")
            lines.append(f"rx_skew_{lower} = {skew & 0x7F}")
            lines.append(f"trims die {die}, slicers 0 to 15 (positive lowers the threshold): "
                         + " ".join(str(value) for value in trims(words)))
        elif training.result.passed:
            problems.append(f"die {die}: no register line in from_reset")
        else:
            lines.append(f"die {die}: no register line, because from_reset failed")
        if die in training.result.chosen:
            _, low, high, at_end = training.result.chosen[die]
            lines.append(f"range_low_{lower} = {low}")
            lines.append(f"range_high_{lower} = {high}")
            if at_end:
                lines.append(f"die {die}'s passing range reaches an end of rx_skew")

    # ROWS
    figure(lines, "decision_delay_ps", lambda: float(bench.sets[bench.index]["decision_delay_ps"]), problems)
    figure(lines, "train_failures", lambda: train_failures(training), problems)
    figure(lines, "overrange_flagged", lambda: overrange_flagged(readouts["overrange"]), problems)
    long_run = None
    try:
        long_run = long_figures(readouts["long_run"])
    except ModelError as error:
        problems.append(f"long run: {error}")
    if long_run is not None:
        bits, errors = long_run
        lines.append(f"long_bits = {bits}")
        if bits > 0:
            lines.append(f"long_errors = {errors}")
        else:
            lines.append("long_errors: none counted, because the long run decided no bits")
    noise = figure(lines, "noise_mv", lambda: read_sets(params_text)[bench.index]["constants"]["NOISE_MV"],
                   problems)
    jitter = figure(lines, "jitter_ps", lambda: corner_value(params_text, "jitter_ps", bench.index), problems)
    if long_run is not None and long_run[0] == 0 and not readouts["long_run"].result.passed:
        lines.append("error_rate_estimate: none, because the long run decided no bits")
    elif long_run is not None and noise is not None and jitter is not None:
        rate = figure(lines, "error_rate_estimate", lambda: error_rate_bound(long_run[1], long_run[0]), problems)
        if rate is not None:
            lines.append(f"error_rate_estimate is the {CONFIDENCE * 100:.0f} percent upper bound from {long_run[1]} "
                         f"errors in {long_run[0]} decisions on the model, with {noise:g} mV rms of slicer noise and "
                         f"{jitter:.3g} ps rms of clock jitter assumed")
    lines.append(f"case_failures = {len(failed)}")
    return lines, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bigslope.model",
                                     description="The logic on real-number models made fresh at the corner")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help="simulations at once, at most 2")
    args = parser.parse_args(argv)

    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model bench: no run folder (--out or $SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        corner = Corner()
        bench = run_bench(corner, folder, max(1, min(args.jobs, MAX_JOBS)))
        params_text = (Path(folder) / "params.svh").read_text()
    except (ModelError, LogicError, CharacteriseError, CornerError, SimulationError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    lines, problems = report(bench, params_text)
    for line in lines:
        print(line)
    for name, program in sorted(bench.programs.items()):
        print(f"time compile {name}: {program.cpu_seconds:.1f} CPU s")
    for name, readout in bench.readouts.items():
        if readout.result.wall_seconds > 0.0:
            print(f"time case {name}: {readout.result.cpu_seconds:.1f} CPU s")
    print(f"cpu_characterise = {bench.cpu_characterise:.1f}")
    for index, seconds in sorted(bench.cpu_sets.items()):
        values = bench.sets[index]
        origin = bench.origins.get(index, "characterised in this run")
        print(f"time set {index} ({values['corner']} at {values['temp_c']:g} C, {origin}): {seconds:.1f} CPU s")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    for problem in problems:
        print(f"model bench: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
