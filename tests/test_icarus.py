import shutil
from pathlib import Path

import pytest

import icarus
from icarus import BenchError

RTL = Path(__file__).resolve().parent.parent / "rtl"


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda tool: None)
    with pytest.raises(BenchError, match="iverilog not found"):
        icarus.run_testbench(tmp_path, [RTL / "bsl_pkg.sv"], "bench", timeout=10)


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="missing source"):
        icarus.run_testbench(tmp_path, [RTL / "bsl_pkg.sv", tmp_path / "nowhere.sv"], "bench", timeout=10)


def test_failed_compile_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; wire w = ; endmodule\n")
    with pytest.raises(BenchError, match="iverilog failed"):
        icarus.run_testbench(tmp_path / "run", [source], "broken", timeout=10)


def test_failing_run_fails(tmp_path):
    source = tmp_path / "stops.sv"
    source.write_text("module stops; initial $fatal(1, \"stopped\"); endmodule\n")
    with pytest.raises(BenchError, match="vvp exited"):
        icarus.run_testbench(tmp_path / "run", [source], "stops", timeout=10)


def test_judge_needs_one_pass_line_and_no_error():
    assert icarus.judge_clean("step 1\nPASS bench\n", "PASS bench") == ["step 1", "PASS bench"]
    for log in ("", "PASS bench\nPASS bench\n", "ERROR: x\nPASS bench\n", "FAIL bench\n"):
        with pytest.raises(BenchError):
            icarus.judge_clean(log, "PASS bench")
