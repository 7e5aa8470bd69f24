import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ["bsl_pkg.sv", "prbs7_gen.sv", "tx_gear.sv", "tx_seq.sv", "tx_frame.sv", "pvt_map.sv", "bsl_tx.sv"]
SOURCES = [ROOT / "rtl" / name for name in RTL] + [ROOT / "rtl" / "tb" / "bsl_tx_tb.sv"]
PASS_LINE = re.compile(r"PASS bsl_tx_tb: (\d+) checks")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


def judge(output):
    """Number of checks from the testbench's log; any error, unknown line or missing pass line fails."""
    passed = None
    for line in output.splitlines():
        line = line.strip()
        if not line or FINISH_LINE.fullmatch(line):
            continue
        match = PASS_LINE.fullmatch(line)
        if match is None or passed is not None:
            raise AssertionError(f"bsl_tx_tb: {line}")
        passed = int(match[1])
    if passed is None:
        raise AssertionError("bsl_tx_tb printed no pass line")
    return passed


def run_testbench(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found on PATH; Icarus Verilog is needed to run bsl_tx_tb")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "bsl_tx_tb.vvp", *map(str, SOURCES)],
                              cwd=folder, capture_output=True, text=True)
    assert compiled.returncode == 0, f"iverilog failed: {(compiled.stderr or compiled.stdout).strip()}"
    ran = subprocess.run(["vvp", "-n", "bsl_tx_tb.vvp"], cwd=folder, capture_output=True, text=True, timeout=600)
    output = ran.stdout + ran.stderr
    (folder / "bsl_tx_tb.log").write_text(output)
    assert ran.returncode == 0, f"vvp exited with {ran.returncode}: {output.strip()[-300:]}"
    return output


def test_bsl_tx_testbench(tmp_path):
    assert judge(run_testbench(tmp_path)) > 1000


@pytest.mark.parametrize("output", [
    "",
    "ERROR: 148000 ps: frame word 0 is not the PRBS7 expected\nPASS bsl_tx_tb: 10 checks\n",
    "FAIL bsl_tx_tb: 1 errors in 10 checks\n",
    "PASS bsl_tx_tb: 10 checks\nPASS bsl_tx_tb: 10 checks\n",
    "PASS bsl_tx_tb: ten checks\n",
    "VCD warning: something unexpected\nPASS bsl_tx_tb: 10 checks\n",
])
def test_judge_fails_on_errors_and_missing_pass(output):
    with pytest.raises(AssertionError):
        judge(output)


def test_judge_reads_a_passing_log():
    assert judge("PASS bsl_tx_tb: 12 checks\nrtl/tb/bsl_tx_tb.sv:389: $finish called at 1000 (1fs)\n") == 12


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda tool: None)
    with pytest.raises(pytest.fail.Exception, match="iverilog not found"):
        run_testbench(tmp_path)
