from pathlib import Path

import pytest

import icarus
from icarus import BenchError, judge_clean

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = [RTL / name for name in ("bsl_pkg.sv", "skew_track.sv", "tb/skew_track_tb.sv")]
PASS_LINE = "PASS skew_track_tb"

# Lines the testbench prints for its known answers
EXPECTED = [
    "search +13 -9: calibrated 1 faulty 0, trims +13 -9, rising_odd 0, setting 48 after the probe",
    "search +31 -30: calibrated 1 faulty 0, trims +31 -30, rising_odd 0, setting 48 after the probe",
    "even sampler ones at -31: calibrated 0 faulty 1,",
    "odd sampler zeros at +31: calibrated 0 faulty 1,",
    "odd on the rising crossing: calibrated 1 faulty 0, trims -3 +6, rising_odd 1, setting 48 after the probe",
    "both on the rising crossing: calibrated 0 faulty 1, trims +3 -4, rising_odd 1, setting 48 after the probe",
    "no room for the probe at 94: calibrated 0 faulty 1, trims +3 -4, rising_odd 0, setting 94 after the probe",
    "drift +5 steps: setting 43 to 43, moved -5",
    "drift -5 steps: setting 53 to 53, moved 5, net_moves 5",
    "384 late of 512: 5 down, 0 up",
    "383 late of 512: 0 down, 0 up",
    "128 late of 512: 0 down, 5 up",
    "129 late of 512: 0 down, 0 up",
    "enable low: 0 down, 0 up",
    "limit at 0: setting 0, at_limit 1, net_moves -3, steps 3",
    "limit at 95: setting 95, at_limit 1, net_moves 3, steps 3",
    "closest moves 9 words apart, 40 while tracking",
]


def judge(log):
    """Raise unless the log holds no error line, exactly the pass line, every expected answer and no word
    counted from an old setting."""
    lines = judge_clean(log, PASS_LINE)
    missing = [answer for answer in EXPECTED if not any(line.startswith(answer) for line in lines)]
    if missing:
        raise BenchError("answers missing from the log: " + " | ".join(missing))
    counted = [line for line in lines if line.startswith("counted words ")]
    if len(counted) != 1 or not counted[0].endswith(", from an old setting or trim 0") \
            or counted[0].startswith("counted words 0,"):
        raise BenchError(f"no clean count of the words counted: {counted}")


def run_testbench(folder):
    return icarus.run_testbench(folder, SOURCES, "skew_track_tb", timeout=300)


def test_skew_track_testbench(tmp_path):
    judge(run_testbench(tmp_path))


def clean_log():
    return "\n".join(EXPECTED) + "\ncounted words 4578, from an old setting or trim 0\nPASS skew_track_tb\n"


def test_judge_passes_a_clean_log():
    judge(clean_log())


@pytest.mark.parametrize("log", [
    "",
    clean_log().replace("PASS skew_track_tb", "FAIL skew_track_tb: 1 errors"),
    clean_log() + "PASS skew_track_tb\n",
    "ERROR at 5 ps: step down requested at 0\n" + clean_log(),
    clean_log().replace("trims +13 -9", "trims -13 +9"),
    clean_log().replace("trims -3 +6, rising_odd 1", "trims -3 +6, rising_odd 0"),
    clean_log().replace("both on the rising crossing: calibrated 0 faulty 1",
                        "both on the rising crossing: calibrated 1 faulty 0"),
    clean_log().replace("setting 43 to 43, moved -5", "setting 53 to 53, moved 5"),
    clean_log().replace("383 late of 512: 0 down", "383 late of 512: 5 down"),
    clean_log().replace("129 late of 512: 0 down, 0 up", "129 late of 512: 0 down, 5 up"),
    clean_log().replace("from an old setting or trim 0", "from an old setting or trim 3"),
    clean_log().replace("counted words 4578", "counted words 0"),
    clean_log().replace("40 while tracking", "9 while tracking"),
    "\n".join(EXPECTED[1:]) + "\ncounted words 4578, from an old setting or trim 0\nPASS skew_track_tb\n",
])
def test_judge_rejects_errors_wrong_answers_and_a_missing_pass(log):
    with pytest.raises(BenchError):
        judge(log)
