import re
from pathlib import Path

import pytest

import icarus
from icarus import BenchError, judge_clean

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = [RTL / name for name in ("bsl_pkg.sv", "skew_scan.sv", "tb/skew_scan_tb.sv")]
PASS_LINE = "PASS skew_scan_tb"
LANE_RESET = re.compile(r"^lane reset: setting ([1-9]\d*) before, \1 after, 0 moves$", re.M)

# Lines the testbench prints for its known answers
EXPECTED = [
    "period 30, min_width 42: fail 0, period 30, range 35 width 20, setting 45, judged 0 to 95",
    "period 30, min_width 43: fail 1,",
    "period 47, min_width 54: fail 0, period 47, range 16 width 40, setting 36, judged 0 to 95",
    "period 47, min_width 55: fail 1,",
    "single range: fail 1, period 0,",
    "glitch in the first eye: fail 1,",
    "glitch: shortest 6",
    "late edge: fail 0, period 30, range 65 width 20, setting 75, judged 0 to 95",
    "narrower range first: fail 0, period -1, range 35 width 20, setting 45, judged 0 to 95",
    "nearest range narrower: fail 0, period 30, range 35 width 19, setting 44, judged 0 to 95",
    "farther range first: fail 0, period 40, range 52 width 18, setting 61, judged 0 to 95",
    "nearer range first: fail 0, period -1, range 32 width 18, setting 41, judged 0 to 95",
    "range at the low end passed over: fail 0, period 53, range 70 width 23, setting 81, judged 0 to 95",
    "widest range at the low end: fail 0, period 53, range 0 width 40, setting 20, judged 0 to 95",
    "range at the top end passed over: fail 0, period 53, range 3 width 23, setting 14, judged 0 to 95",
    "widest range at the top end: fail 0, period 53, range 56 width 40, setting 76, judged 0 to 95",
    "lone passing setting: fail 0, period 30, range 35 width 20, setting 45, judged 0 to 95",
    "rescan, kept width 21: window 25 to 67",
    "rescan, kept period 30, min_width 45: fail 1,",
    "rescan, kept width 42: window 0 to 79",
    "rescan, eye moved by 3: fail 0, period 0, range 19 width 42, setting 40, judged 0 to 79",
    "rescan, clipped at 95: window 27 to 95",
    "rescan, kept width 4: window 38 to 46",
    "steps requested during the scan: fail 0, period 47, range 16 width 42, setting 37, judged 0 to 95",
    "three steps down: setting 34, kept 34",
    "one step up with run low: setting 35, kept 35",
    "rescan after tracking steps: window 0 to 77",
    "steps down past 0: setting 0",
    "steps up past 95: setting 95, kept 95",
    "steps requested through a lane reset: 0 moves",
    "rescan with no full scan since the lane reset: fail 1,",
]


def judge(log):
    """Raise unless the log holds no error line, exactly the pass line and every expected answer."""
    lines = judge_clean(log, PASS_LINE)
    missing = [answer for answer in EXPECTED if not any(line.startswith(answer) for line in lines)]
    if missing:
        raise BenchError("answers missing from the log: " + " | ".join(missing))
    if LANE_RESET.search(log) is None:
        raise BenchError("no lane reset that held a setting above 0")


def run_testbench(folder):
    return icarus.run_testbench(folder, SOURCES, "skew_scan_tb", timeout=300)


def test_skew_scan_testbench(tmp_path):
    judge(run_testbench(tmp_path))


def clean_log():
    return "\n".join(EXPECTED) + "\nlane reset: setting 73 before, 73 after, 0 moves\nPASS skew_scan_tb\n"


def test_judge_passes_a_clean_log():
    judge(clean_log())


@pytest.mark.parametrize("log", [
    "",
    clean_log().replace("PASS skew_scan_tb", "FAIL skew_scan_tb: 1 errors"),
    clean_log() + "PASS skew_scan_tb\n",
    "ERROR at 5 ps: setting moved from 3 to 5 in one step\n" + clean_log(),
    clean_log().replace("period 30, range 35", "period 60, range 35"),
    clean_log().replace("period 47, range 16", "period 46, range 16"),
    clean_log().replace("window 0 to 79", "window 17 to 57"),
    clean_log().replace("range 52 width 18, setting 61", "range 10 width 20, setting 20"),
    clean_log().replace("range 70 width 23, setting 81", "range 0 width 40, setting 20"),
    clean_log().replace("window 0 to 77", "window 0 to 79"),
    clean_log().replace("three steps down: setting 34, kept 34", "three steps down: setting 34, kept 37"),
    clean_log().replace("through a lane reset: 0 moves", "through a lane reset: 1 moves"),
    clean_log().replace("73 after, 0 moves", "0 after, 1 moves"),
    clean_log().replace("73 after, 0 moves", "72 after, 0 moves"),
    clean_log().replace("setting 73 before, 73 after", "setting 0 before, 0 after"),
    "\n".join(EXPECTED[1:]) + "\nPASS skew_scan_tb\n",
])
def test_judge_rejects_errors_wrong_answers_and_a_missing_pass(log):
    with pytest.raises(BenchError):
        judge(log)
