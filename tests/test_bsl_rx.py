import re
from pathlib import Path

import pytest

import icarus
from icarus import BenchError, judge_clean

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = [RTL / name for name in ("bsl_pkg.sv", "skew_lines.sv", "clock_detect.sv", "prbs7_check.sv",
                                   "slicer_cal.sv", "skew_scan.sv", "skew_track.sv", "rx_deser.sv", "rx_seq.sv",
                                   "bsl_rx.sv", "tb/bsl_rx_tb.sv")]
PASS_LINE = "PASS bsl_rx_tb"


def judge(log):
    """Raise unless the log holds no error line and exactly the pass line."""
    judge_clean(log, PASS_LINE)


def run_testbench(folder):
    return icarus.run_testbench(folder, SOURCES, "bsl_rx_tb", timeout=600)


def test_bsl_rx_testbench(tmp_path):
    log = run_testbench(tmp_path)
    judge(log)
    assert "scan: range_start 20 range_width 31, rx_skew 35" in log
    assert re.search(r"stop run: (\d+) words sent before it, \1 delivered, rx_valid 0", log)
    assert re.search(r"far retrain: (\d+) words sent before the stop run,\s+\1 delivered", log)
    assert "retry: 300 pclk cycles in FAIL with retry_time 300" in log
    assert "retry: 700 pclk cycles in FAIL with retry_time 700, retries 2" in log
    assert "clock samplers at 0: track_calibrated 0, track_faulty 1, edge_trim 000" in log
    assert "tracking: calibrated 1, faulty 0, rising_odd 0, origin 35" in log
    assert re.search(r"tracking: drift of 3 steps, rx_skew 3[123], moves -[234], steps \d+, active 1", log)


def test_judge_passes_a_clean_log():
    judge("1000 ns: WAIT_CLOCK -> SETTLE (cause 0)\nPASS bsl_rx_tb\n")


@pytest.mark.parametrize("log", [
    "ERROR at 5 ns: rx_skew moved from 3 to 5 in one step\nPASS bsl_rx_tb\n",
    "FAIL bsl_rx_tb: 2 errors\n",
    "1000 ns: WAIT_CLOCK -> SETTLE (cause 0)\n",
    "",
    "PASS bsl_rx_tb\nPASS bsl_rx_tb\n",
    "tb.sv:12: error: Unable to bind wire/reg/memory\nPASS bsl_rx_tb\n",
])
def test_judge_rejects_errors_and_a_missing_pass(log):
    with pytest.raises(BenchError):
        judge(log)
