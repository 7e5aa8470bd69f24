import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = RTL / "tb"
MODEL = ROOT / "model"
BENCH_TOP = "bsl_link_tb"
RESET_TOP = "bsl_reset_tb"
BENCH_FILES = ["apb_master.sv", "bsl_core.sv", "bsl_die.sv", "bsl_link_tb.sv"]
MAX_JOBS = 4
SIMULATORS = ("verilator", "icarus")

# Variables start at 0 whatever the run's plusargs, and modules without a timescale take the bench's.
VERILATOR_OPTIONS = ["--binary", "--timing", "--timescale", "1ps/1fs", "--x-assign", "0", "--x-initial", "0"]

# Link AB runs a slow TX into a fast RX, link BA a fast TX into a slow RX (corner 0 typical, 1 slow, 2 fast).
VARIANTS = {
    "typical": {},
    "crossed": {"AB_TX_CORNER": 1, "AB_RX_CORNER": 2, "BA_TX_CORNER": 2, "BA_RX_CORNER": 1},
    "fast": {"AB_TX_CORNER": 2, "AB_RX_CORNER": 2, "BA_TX_CORNER": 2, "BA_RX_CORNER": 2},
}


@dataclass(frozen=True)
class Case:
    name: str
    variant: str = "typical"
    plusargs: tuple = ()
    long: bool = False          # started first, so the pool does not end on it


CASES = [
    Case("from_reset", long=True, plusargs=("+case=from_reset", "+trace=trace.csv")),
    Case("word_order", plusargs=("+case=word_order",)),
    Case("start_word", plusargs=("+case=start_word",)),
    Case("ready_in_frame", plusargs=("+case=ready_in_frame",)),
    Case("clock_late", long=True, plusargs=("+case=clock_late",)),
    Case("reset_rx_late", plusargs=("+case=reset_rx_late",)),
    Case("reset_rx_early", long=True, plusargs=("+case=reset_rx_early",)),
    Case("late_ready", long=True, plusargs=("+case=late_ready",)),
    Case("no_clock", plusargs=("+case=no_clock",)),
    Case("sleep_wake", long=True, plusargs=("+case=sleep_wake",)),
    Case("one_asleep", long=True, plusargs=("+case=one_asleep",)),
    Case("detector_sweep", long=True, plusargs=("+case=detector_sweep",)),
    Case("random_reads", long=True, plusargs=("+case=random_reads",)),
    Case("rails_apart", plusargs=("+case=rails_apart",)),
    Case("rail_cross", plusargs=("+case=rail_cross",)),
    *[Case(f"clock_offset_{k}_{k + 4}", plusargs=("+case=clock_offset", f"+offset={k}")) for k in range(4)],
    Case("corners", variant="crossed", plusargs=("+case=corners",)),
    Case("temp_swing", plusargs=("+case=temp_swing",)),
    Case("rail_step", variant="fast", long=True, plusargs=("+case=rail_step",)),
    Case("overrange", plusargs=("+case=overrange",)),
    Case("clock_stall", long=True, plusargs=("+case=clock_stall",)),
    Case("die_reset", long=True, plusargs=("+case=die_reset",)),
    Case("stall_asleep", long=True, plusargs=("+case=stall_asleep",)),
    Case("narrow_eye", long=True, plusargs=("+case=narrow_eye",)),
    Case("rail_drift", long=True, plusargs=("+case=rail_drift",)),
    Case("temp_drift", long=True, plusargs=("+case=temp_drift",)),
    Case("drift_worst", long=True, plusargs=("+case=drift_worst",)),
]

CASE_LINE = re.compile(r"^case (\S+) (PASS|FAIL) failures=(\d+) bits=(\d+) : (.*)$")
SCAN_LINE = re.compile(r"^scan die=([AB]) setting=(\d+) errors=(\d+)$")
CHOSEN_LINE = re.compile(r"^chosen die ([AB]) rx_skew (\d+) range (-?\d+) to (-?\d+)( at an end)?$")
RESET_LINE = re.compile(r"^reset unknown=(\d+) checked=(\d+)$", re.M)
SKEW_HOLD_LINE = re.compile(r"^reset skew_moves=(\d+) setting=(\d+)$", re.M)


class LogicError(RuntimeError):
    """The logic bench can't be compiled or started."""


# RECOVERY FIGURES
# The recovery cases print their figures in the reason line as name=value pairs: the case's own first, then
# one group a die, "A: ..." and "B: ...". A passing case whose line lacks a field, or whose counts break the
# protocol, fails here too, so a case line can't pass on figures that it did not print.
FIELD = re.compile(r"(\w+)=(\S+)")
DIE_COUNTS = ("fails", "retries", "unsure_words", "retrains", "far_stops", "skipped", "bound")
DIE_TIMES = ("left_ready", "ready_again", "left_mission", "mission_again")
DIE_LISTS = ("fail_at", "causes", "left_fail_at")
RESCAN_FIELDS = ("before", "range_before", "predicted", "after", "shift", "window", "expected_window",
                 "rescan_range")
EVENTS_KEPT = 8                  # FAIL entries that a die lists
LOSS_WINDOW = 64                 # word edges that a TX counts back on a retrain
RESET_LOSS_WORDS = 10            # words that a die reset loses in its own pipelines
RETRY_CAUSES = {3, 4, 5}         # SKEW, ALIGN and LOCK
SHIFT_SLACK = 1.5                # settings between the rescan's move and the rail step's shift
RETRY_US = 20.0
RETRY_SLACK_US = 0.1
SKEW_TOP = 95
RECOVERY_CASES = ("clock_stall", "die_reset", "stall_asleep", "narrow_eye", "sleep_wake", "one_asleep", "rail_step")
DRIFT_CASES = ("rail_drift", "temp_drift", "drift_worst", "drift")   # drift runs in bench model
SAMPLING_LIMIT_UI = 0.15          # the specification's sampling offset from the eye centre


class FieldError(ValueError):
    """A recovery case's line lacks a field or carries a bad count."""


def split_fields(reason):
    """The case's own pairs and each die's, from a reason line."""
    head = {}
    dies = {}
    for group in reason.split("; "):
        label = group[:3]
        pairs = dict(FIELD.findall(group))
        if label in ("A: ", "B: "):
            if label[0] in dies:
                raise FieldError(f"two groups for die {label[0]}")
            dies[label[0]] = pairs
        else:
            head.update(pairs)
    for die in "AB":
        if die not in dies:
            raise FieldError(f"no group for die {die}")
    return head, dies


def _field(pairs, name, where):
    if name not in pairs:
        raise FieldError(f"{where} has no {name}")
    return pairs[name]


def _count(pairs, name, where):
    text = _field(pairs, name, where)
    if not text.isdigit():
        raise FieldError(f"{where} {name}={text} is not a count")
    return int(text)


def _number(pairs, name, where):
    text = _field(pairs, name, where)
    try:
        return float(text)
    except ValueError:
        raise FieldError(f"{where} {name}={text} is not a number") from None


def _time(pairs, name, where):
    """A time in us, or None where the line says none."""
    text = _field(pairs, name, where)
    return None if text == "none" else _number(pairs, name, where)


def _list(pairs, name, where, kind=float):
    text = _field(pairs, name, where)
    if text == "none":
        return []
    try:
        return [kind(each) for each in text.split(",")]
    except ValueError:
        raise FieldError(f"{where} {name}={text} is not a list of numbers") from None


def _span(pairs, name, where):
    match = re.fullmatch(r"(\d+)\.\.(\d+)", _field(pairs, name, where))
    if match is None:
        raise FieldError(f"{where} {name}={pairs[name]} is not a span of settings")
    low, high = int(match[1]), int(match[2])
    if low > high or high > SKEW_TOP:
        raise FieldError(f"{where} {name}={pairs[name]} is not a span of settings")
    return low, high


def die_figures(pairs, die, blind=False):
    """One die's figures, checked against each other. A die whose RX was blind may count more than its
    window a retrain."""
    where = f"die {die}"
    figures = {name: _count(pairs, name, where) for name in DIE_COUNTS}
    figures.update({name: _time(pairs, name, where) for name in DIE_TIMES})
    fail_at = _list(pairs, "fail_at", where)
    causes = _list(pairs, "causes", where, int)
    left_fail_at = _list(pairs, "left_fail_at", where)
    kept = min(figures["fails"], EVENTS_KEPT)
    if len(fail_at) != kept or len(causes) != kept:
        raise FieldError(f"{where} lists {len(fail_at)} FAIL times and {len(causes)} causes for "
                         f"fails={figures['fails']}")
    if len(left_fail_at) > kept:
        raise FieldError(f"{where} left FAIL {len(left_fail_at)} times after {kept} entries")
    if figures["skipped"] > figures["bound"]:
        raise FieldError(f"{where} skipped={figures['skipped']} beyond bound={figures['bound']}")
    if figures["retries"] > figures["fails"]:
        raise FieldError(f"{where} retries={figures['retries']} beyond fails={figures['fails']}")
    if not blind and figures["unsure_words"] > LOSS_WINDOW * figures["retrains"]:
        raise FieldError(f"{where} unsure_words={figures['unsure_words']} beyond {LOSS_WINDOW} a retrain "
                         f"(retrains={figures['retrains']})")
    figures.update(fail_at=fail_at, causes=causes, left_fail_at=left_fail_at)
    return figures


def _recovered(figures, die, since):
    for name in ("ready_again", "mission_again"):
        if figures[name] is None or figures[name] <= since:
            raise FieldError(f"die {die} {name} is not after the event at {since} us")


def _retried(figures, die):
    if not set(figures["causes"]) <= RETRY_CAUSES:
        raise FieldError(f"die {die} FAIL causes {figures['causes']} are not all retried")
    if figures["retries"] != len(figures["left_fail_at"]):
        raise FieldError(f"die {die} retries={figures['retries']} against {len(figures['left_fail_at'])} "
                         f"exits from FAIL")


def _planned(figures, die, stops):
    for name, value in (("skipped", 0), ("bound", 0), ("unsure_words", 0), ("retrains", 0), ("far_stops", stops),
                        ("fails", 0)):
        if figures[name] != value:
            raise FieldError(f"die {die} {name}={figures[name]} after a planned pause, not {value}")


def _rescan(pairs, die):
    where = f"die {die}"
    before = _count(pairs, "before", where)
    after = _count(pairs, "after", where)
    shift = int(_number(pairs, "shift", where))
    predicted = _number(pairs, "predicted", where)
    window = _span(pairs, "window", where)
    expected = _span(pairs, "expected_window", where)
    found = _span(pairs, "rescan_range", where)
    _span(pairs, "range_before", where)
    if shift != after - before:
        raise FieldError(f"{where} shift={shift} is not after less before ({after - before})")
    if abs(shift - predicted) > SHIFT_SLACK:
        raise FieldError(f"{where} moved {shift} against {predicted:.2f} predicted")
    if window != expected:
        raise FieldError(f"{where} rescan window {window} is not the expected {expected}")
    kept = _count(pairs, "kept", where)
    if not expected[0] <= kept <= expected[1]:
        raise FieldError(f"{where} kept setting {kept} outside its window {expected}")
    if (found[0] <= window[0] and window[0] != 0) or (found[1] >= window[1] and window[1] != SKEW_TOP):
        raise FieldError(f"{where} rescan range {found} reaches an end of its window {window}")


def sampling_worst(pairs, die):
    """The worst sampling instant of either slicer phase of a die, in UI from the eye centre, checked against
    the specification's limit."""
    where = f"die {die}"
    if _count(pairs, "samples", where) == 0:
        raise FieldError(f"{where} watched no sampling instant")
    worst = 0.0
    for name in ("worst_even_ui", "worst_odd_ui"):
        value = _number(pairs, name, where)
        if abs(value) > SAMPLING_LIMIT_UI:
            raise FieldError(f"{where} {name}={value:+.3f} beyond {SAMPLING_LIMIT_UI} UI")
        if abs(value) > abs(worst):
            worst = value
    return worst


def check_drift(reason):
    """A drift case's line: no word lost, no retrain, die B's tracking calibrated and stepping, and both dies'
    sampling instants within the limit. Returns the worst instant of each die."""
    _, pairs = split_fields(reason)
    worst = {}
    for die in "AB":
        figures = pairs[die]
        where = f"die {die}"
        for name, value in (("skipped", 0), ("retrains", 0), ("unsure_words", 0), ("fails", 0), ("faulty", 0),
                            ("calibrated", 1)):
            if _count(figures, name, where) != value:
                raise FieldError(f"{where} {name}={figures[name]} in a drift, not {value}")
        _count(figures, "steps", where)
        worst[die] = sampling_worst(figures, die)
    if _count(pairs["B"], "steps", "die B") == 0:
        raise FieldError("die B's tracking took no step")
    if _count(pairs["B"], "limit", "die B") != 0:
        raise FieldError("die B's tracking reached an end of rx_skew")
    return worst


def check_fields(name, reason):
    """Raises FieldError where a recovery or drift case's line lacks a figure or breaks a rule."""
    if name in DRIFT_CASES:
        check_drift(reason)
        return
    if name not in RECOVERY_CASES:
        return
    head, pairs = split_fields(reason)
    dies = {die: die_figures(pairs[die], die, blind=(name == "stall_asleep")) for die in "AB"}
    a, b = dies["A"], dies["B"]
    if name in ("clock_stall", "die_reset"):
        since = _number(head, "at", "the case")
        _number(head, "length", "the case")
        for die in "AB":
            _recovered(dies[die], die, since)
            _retried(dies[die], die)
        if a["retrains"] < 1:
            raise FieldError("die A's TX did not retrain")
        if b["bound"] != a["unsure_words"]:
            raise FieldError(f"die B's bound {b['bound']} is not die A's unsure_words {a['unsure_words']}")
        if name == "clock_stall":
            if b["retrains"] < 1:
                raise FieldError("die B's TX did not retrain")
            if a["bound"] != b["unsure_words"]:
                raise FieldError(f"die A's bound {a['bound']} is not die B's unsure_words {b['unsure_words']}")
        elif a["bound"] != RESET_LOSS_WORDS:
            raise FieldError(f"die A's bound {a['bound']} is not the reset's {RESET_LOSS_WORDS} words")
    elif name == "stall_asleep":
        since = _number(head, "at", "the case")
        for die in "AB":
            _recovered(dies[die], die, since)
            _retried(dies[die], die)
        if b["retrains"] < 1:
            raise FieldError("die B's TX did not retrain")
        if b["unsure_words"] <= LOSS_WINDOW:
            raise FieldError(f"die B's unsure_words {b['unsure_words']} after a blind spell is within its window")
        if a["bound"] != b["unsure_words"] or b["bound"] != a["unsure_words"]:
            raise FieldError("a die's bound is not the far die's unsure_words")
    elif name in ("sleep_wake", "one_asleep", "rail_step"):
        _planned(a, "A", 0 if name == "one_asleep" else 1)
        _planned(b, "B", 1)
        if name == "rail_step":
            for die in "AB":
                _rescan(pairs[die], die)
    else:
        restored = _number(head, "restored", "the case")
        if _count(head, "min_width", "the case") < 1:
            raise FieldError("min_width is 0")
        if b["fails"] < 1 or b["retries"] != b["fails"] or set(b["causes"]) != {3}:
            raise FieldError(f"die B fails={b['fails']} causes={b['causes']} retries={b['retries']}, not each "
                             f"FAIL(SKEW) retried")
        gaps = _list(pairs["B"], "retry_gaps", "die B")
        if len(gaps) != b["retries"] or any(abs(gap - RETRY_US) > RETRY_SLACK_US for gap in gaps):
            raise FieldError(f"die B retry gaps {gaps} us, not {RETRY_US} us each")
        _recovered(b, "B", restored)
        for die in "AB":
            if dies[die]["skipped"] != 0:
                raise FieldError(f"die {die} skipped words in a first bring-up")
        if a["fails"] != 0:
            raise FieldError(f"die A fails={a['fails']} with a healthy eye")


@dataclass
class Result:
    name: str
    passed: bool
    failures: int
    bits: int
    reason: str
    scan: dict = field(default_factory=dict)
    chosen: dict = field(default_factory=dict)
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0


def _package_first(paths):
    """Files that declare a package go first, because Icarus needs a package before its use."""
    def is_package(path):
        return re.search(r"^\s*package\s+\w+\s*;", path.read_text(errors="replace"), re.M) is not None
    return sorted(paths, key=lambda path: (not is_package(path), path.name))


def sources(top):
    rtl = sorted(RTL.glob("*.sv"))
    if not rtl:
        raise LogicError(f"no RTL found in {RTL}")
    if top == RESET_TOP:
        tb = [TB / "bsl_reset_tb.sv"]
        models = []
    else:
        tb = [TB / name for name in BENCH_FILES]
        models = sorted(MODEL.glob("*.sv"))
        if not models:
            raise LogicError(f"no real-number model found in {MODEL}")
    for path in tb:
        if not path.is_file():
            raise LogicError(f"missing testbench file {path}")
    return _package_first(rtl) + _package_first(models) + tb


@dataclass
class Program:
    simulator: str
    path: Path
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0

    def command(self, plusargs):
        if self.simulator == "icarus":
            return ["vvp", "-n", str(self.path), *plusargs]
        return [str(self.path), *plusargs]


def compile_bench(folder, top, parameters=None, name=None, simulator="icarus", jobs=1, includes=()):
    """Compiles one bench top. Folders in includes are searched for include files before the testbench's
    and the model's own, so a params.svh there replaces the committed one."""
    if simulator not in SIMULATORS:
        raise LogicError(f"no such simulator: {simulator}")
    tools = ("iverilog", "vvp") if simulator == "icarus" else ("verilator",)
    for tool in tools:
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} not found on PATH; the logic bench was asked to run on {simulator}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = name or top
    files = [str(path) for path in sources(top)]
    extra = [Path(each).resolve() for each in includes]
    for each in extra:
        if not each.is_dir():
            raise LogicError(f"missing include folder {each}")
    if simulator == "icarus":
        output = folder / f"{name}.vvp"
        command = ["iverilog", "-g2012", "-o", str(output), "-s", top]
        for each in extra:
            command += ["-I", str(each)]
        command += ["-I", str(TB), "-I", str(MODEL)]
        command += [f"-P{top}.{key}={value}" for key, value in (parameters or {}).items()]
    else:
        build = folder / name
        output = build / name
        command = ["verilator", *VERILATOR_OPTIONS, "-j", str(max(1, jobs)), "--Mdir", str(build), "-o", name,
                   "--top-module", top, *(f"-I{each}" for each in extra), f"-I{TB}", f"-I{MODEL}"]
        command += [f"-G{key}={value}" for key, value in (parameters or {}).items()]
    command += files

    # Compiler output goes to the log; the compile's CPU time is the bench's too.
    returncode, text, cpu, wall = run_measured(command, folder, f"{name}.compile.log")
    if returncode != 0 or not output.is_file():
        raise LogicError(f"{command[0]} failed on {top}: {text.strip()[-2000:]}")
    return Program(simulator, output, cpu, wall)


def parse_case(name, output, returncode):
    """One case's result from its log. Anything but exactly one well-formed case line is a failure."""
    scan = {}
    chosen = {}
    found = []
    for line in output.splitlines():
        if line.startswith("case "):
            match = CASE_LINE.match(line)
            if match is None:
                return Result(name, False, 1, 0, f"unparsed case line: {line[:200]}")
            found.append(match)
        elif line.startswith("scan "):
            match = SCAN_LINE.match(line)
            if match is None:
                return Result(name, False, 1, 0, f"unparsed scan line: {line[:200]}")
            scan.setdefault(match[1], {})[int(match[2])] = int(match[3])
        elif line.startswith("chosen "):
            match = CHOSEN_LINE.match(line)
            if match is None:
                return Result(name, False, 1, 0, f"unparsed chosen line: {line[:200]}")
            chosen[match[1]] = (int(match[2]), int(match[3]), int(match[4]), bool(match[5]))

    if returncode != 0:
        return Result(name, False, 1, 0, f"the simulation exited with code {returncode}", scan, chosen)
    if not found:
        return Result(name, False, 1, 0, "no case line (crash or early end)", scan, chosen)
    if len(found) > 1:
        return Result(name, False, 1, 0, f"{len(found)} case lines", scan, chosen)
    match = found[0]
    if match[1] != name:
        return Result(name, False, 1, 0, f"case line names {match[1]}", scan, chosen)
    failures = int(match[3])
    passed = match[2] == "PASS"
    if passed and failures != 0:
        return Result(name, False, failures, int(match[4]), "PASS with failures counted", scan, chosen)
    if not passed and failures == 0:
        failures = 1
    reason = match[5].strip()
    if passed:
        try:
            check_fields(name, reason)
        except FieldError as error:
            return Result(name, False, 1, int(match[4]), f"reason line: {error}: {reason}", scan, chosen)
    return Result(name, passed, failures, int(match[4]), reason, scan, chosen)


def run_measured(command, folder, log_name="bench.log"):
    """Runs one command with its output in folder/log_name, and returns its exit code, its output, and
    the CPU and wall seconds that it and its children took."""
    log = Path(folder) / log_name
    start = time.monotonic()
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    wall = time.monotonic() - start
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, log.read_text(errors="replace"), usage.ru_utime + usage.ru_stime, wall


def run_case(case, program, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    returncode, output, cpu, wall = run_measured(program.command(case.plusargs), folder)
    result = parse_case(case.name, output, returncode)
    result.cpu_seconds = cpu
    result.wall_seconds = wall
    return result


def scan_summary(result):
    lines = []
    for die in sorted(result.scan):
        errors = result.scan[die]
        cells = " ".join(f"{setting}:{errors[setting]}" for setting in sorted(errors))
        lines.append(f"scan die {die} errors by setting  {cells}")
    return lines


def inside_eye(reference, fast):
    """A pseudo-case: each die's setting chosen with fewer scan words lies in a passing run of the
    default scan (64 words a setting), at least a quarter of that run's width from both its ends."""
    name = "scan_words"
    if reference is None or fast is None or set(fast.chosen) != {"A", "B"}:
        return Result(name, False, 1, 0, "a chosen setting is missing")
    notes = []
    for die in "AB":
        errors = reference.scan.get(die, {})
        if sorted(errors) != list(range(96)):
            return Result(name, False, 1, 0, f"the default scan of die {die} is incomplete")
        chosen = fast.chosen[die][0]
        if errors[chosen] != 0:
            return Result(name, False, 1, 0, f"die {die} chose {chosen}, which fails the default scan")
        low = chosen
        while low > 0 and errors[low - 1] == 0:
            low -= 1
        high = chosen
        while high < 95 and errors[high + 1] == 0:
            high += 1
        margin = (high - low + 1) / 4
        if chosen - low < margin or high - chosen < margin:
            return Result(name, False, 1, 0, f"die {die} chose {chosen}, near an end of the passing run "
                                             f"{low} to {high} of the default scan")
        notes.append(f"die {die} {chosen} in {low} to {high}")
    return Result(name, True, 0, 0, "settings chosen with fewer words lie inside the default scan's eye: "
                                    + ", ".join(notes))


def run_bench(folder, names=None, jobs=MAX_JOBS, simulator="verilator"):
    """Compiles the bench once for each variant the cases need, then runs the cases. Returns the results
    and the compiled programs."""
    cases = [case for case in CASES if names is None or case.name in names]
    if names is not None and len(cases) != len(set(names)):
        unknown = sorted(set(names) - {case.name for case in CASES})
        raise LogicError(f"no such case: {', '.join(unknown)}")
    folder = Path(folder)
    jobs = max(1, min(jobs, MAX_JOBS))
    variants = sorted({case.variant for case in cases})

    # COMPILE
    # Each variant compiles with an equal share of the jobs, all at once.
    share = max(1, jobs // len(variants))
    with ThreadPoolExecutor(max_workers=min(jobs, len(variants))) as pool:
        futures = {variant: pool.submit(compile_bench, folder / "compile", BENCH_TOP, VARIANTS[variant],
                                        f"bench_{variant}", simulator, share)
                   for variant in variants}
        programs = {variant: future.result() for variant, future in futures.items()}

    # CASES
    order = sorted(cases, key=lambda case: not case.long)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {case.name: pool.submit(run_case, case, programs[case.variant], folder / case.name)
                   for case in order}
        results = [futures[case.name].result() for case in cases]
    by_name = {result.name: result for result in results}
    if "from_reset" in by_name and "word_order" in by_name:
        results.append(inside_eye(by_name["from_reset"], by_name["word_order"]))
    return results, programs


def report_bench(results, full, programs=None, simulator="verilator"):
    for result in results:
        if result.name == "from_reset":
            for line in scan_summary(result):
                print(line)
    for result in results:
        verdict = "PASS" if result.passed else "FAIL"
        print(f"case {result.name}: {verdict}, {result.reason}")
    drift_worst = 0.0
    for result in results:
        if result.name in DRIFT_CASES and result.passed:
            worst = check_drift(result.reason)
            print(f"sampling {result.name}: worst {worst['B']:+.4f} UI (die B), {worst['A']:+.4f} UI (die A)")
            drift_worst = max(drift_worst, *(abs(value) for value in worst.values()))
    for variant, program in sorted((programs or {}).items()):
        print(f"time compile {variant}: {program.cpu_seconds:.1f} CPU s, {program.wall_seconds:.1f} s wall")
    for result in results:
        if result.wall_seconds > 0.0:
            print(f"time case {result.name}: {result.cpu_seconds:.1f} CPU s, {result.wall_seconds:.1f} s wall")
    print(f"simulator: {simulator}")
    failures = sum(result.failures if not result.passed else 0 for result in results)
    bits = sum(result.bits for result in results)
    overrange = next((result for result in results if result.name == "overrange"), None)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cases_run = {len(results)}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    if full or overrange is not None:
        print(f"overrange_flagged = {1 if overrange is not None and overrange.passed else 0}")
    if any(result.name in DRIFT_CASES and result.passed for result in results):
        print(f"drift_sampling_worst_ui = {drift_worst:.4f}")
    print(f"bits_checked = {bits}")
    print(f"failures = {failures}")


def run_reset(folder):
    """The reset test runs on Icarus only, because it looks for unknown bits. Returns the unknown and
    checked output bits and the moves of rx_skew or its lines through a lane reset."""
    folder = Path(folder)
    program = compile_bench(folder / "compile", RESET_TOP)
    ran = subprocess.run(program.command([]), cwd=folder, capture_output=True, text=True)
    output = ran.stdout + ran.stderr
    (folder / "reset.log").write_text(output)
    if ran.returncode != 0:
        raise LogicError(f"the reset test exited with code {ran.returncode}: {output.strip()[-500:]}")
    found = RESET_LINE.findall(output)
    if len(found) != 1:
        raise LogicError(f"the reset test's result can't be read ({len(found)} result lines, see {folder})")
    unknown, checked = (int(value) for value in found[0])

    # A lane reset at setting 0 would show no move whatever the logic does.
    held = SKEW_HOLD_LINE.findall(output)
    if len(held) != 1:
        raise LogicError(f"the reset test's lane reset result can't be read ({len(held)} lines, see {folder})")
    moves, setting = (int(value) for value in held[0])
    if setting == 0:
        raise LogicError("the lane reset came at rx_skew 0, so it can't show that the setting is held")
    return unknown, checked, moves


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bigslope.logic",
                                     description="Logic bench of bsl_ctrl on the real-number model, or its reset test")
    parser.add_argument("--reset", action="store_true", help="run the reset test instead of the bench")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help="simulations at once, at most 4")
    parser.add_argument("--simulator", choices=SIMULATORS, default="verilator",
                        help="simulator of the bench (the reset test always runs on Icarus)")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        if args.reset:
            unknown, checked, moves = run_reset(folder / "reset")
            print(f"unknown_outputs = {unknown}")
            print(f"outputs_checked = {checked}")
            print(f"rx_skew_moves = {moves}")
            return 0
        results, programs = run_bench(folder, args.case, args.jobs, args.simulator)
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    report_bench(results, args.case is None, programs, args.simulator)
    return 0


if __name__ == "__main__":
    sys.exit(main())
