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
    "period 30, min_width 42: fail 0, period 30, range 5 width 20, setting 15, judged 0 to 95",
    "period 30, min_width 43: fail 1,",
    "period 47, min_width 54: fail 0, period 47, range 16 width 40, setting 36, judged 0 to 95",
    "period 47, min_width 55: fail 1,",
    "single range: fail 1, period 0,",
    "glitch in the first eye: fail 1,",
    "glitch: shortest 6",
    "late edge: fail 0, period 30, range 5 width 20, setting 15, judged 0 to 95",
    "narrower range first: fail 0, period -1, range 35 width 20, setting 45, judged 0 to 95",
    "wider range first: fail 0, period 30, range 5 width 20, setting 15, judged 0 to 95",
    "lone passing setting: fail 0, period 30, range 5 width 20, setting 15, judged 0 to 95",
    "rescan, kept width 21: window 0 to 37",
    "rescan, kept period 30, min_width 45: fail 1,",
    "rescan, kept width 42: window 0 to 79",
    "rescan, eye moved by 3: fail 0, period 0, range 19 width 42, setting 40, judged 0 to 79",
    "rescan, clipped at 95: window 27 to 95",
    "rescan, kept width 4: window 6 to 14",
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
    clean_log().replace("period 30, range 5", "period 60, range 5"),
    clean_log().replace("period 47, range 16", "period 46, range 16"),
    clean_log().replace("window 0 to 79", "window 17 to 57"),
    clean_log().replace("73 after, 0 moves", "0 after, 1 moves"),
    clean_log().replace("73 after, 0 moves", "72 after, 0 moves"),
    clean_log().replace("setting 73 before, 73 after", "setting 0 before, 0 after"),
    "\n".join(EXPECTED[1:]) + "\nPASS skew_scan_tb\n",
])
def test_judge_rejects_errors_wrong_answers_and_a_missing_pass(log):
    with pytest.raises(BenchError):
        judge(log)
