import shutil
import subprocess
from pathlib import Path

import pytest

from bigslope import model_params
from test_model_params import case_figures

MODEL = Path(__file__).resolve().parent.parent / "model"
BENCH = Path(__file__).resolve().parent / "cases" / "model_pair_tb.sv"
VERILATOR_OPTIONS = ["--binary", "--timing", "--timescale", "1ps/1fs", "--x-assign", "0", "--x-initial", "0"]
CHECKS = 26


def pair_params():
    """The typical set of the bench fixtures with codes 5 and 7 made unlike. Code 5's tables start one sample
    later, which also moves the own span to 1600 ps, off a whole number of UI, so that the grid form holds.
    Code 7's tables (those of code 6) settle at 380 mV against code 5's 400 mV, so that a level taking the
    wrong table's swing is caught."""
    params = model_params.derive(case_figures(), ["typical"])["typical"]
    steps = params["steps"]
    for kind, table in steps["tables"][5].items():
        steps["tables"][5][kind] = [0.0] + table[:-1]
    for kind, table in steps["tables"][7].items():
        steps["tables"][7][kind] = [0.95 * value for value in table]
    for code, tables in steps["tables"].items():
        steps["per_code"][code]["swing_mv"] = (tables["own_rise"][-1] + tables["own_fall"][-1]) / 2
    return params


def pair_folder(tmp_path):
    text = model_params.render({0: pair_params()}, "python3 -m bigslope.model_params --corners typical", ["test"])
    assert "localparam real OWN_SPAN_PS = 1600.0;" in text
    assert "      6: table_code = 7;" in text
    assert "      7: swing_mv = 380.0;" in text and "      5: swing_mv = 400.0;" in text
    # the models beside the written file, so that no other params.svh is found first
    for name in ("rnm_channel.sv", "rnm_driver.sv", "rnm_steps.svh"):
        shutil.copy(MODEL / name, tmp_path)
    shutil.copy(BENCH, tmp_path)
    (tmp_path / "params.svh").write_text(text)
    return tmp_path


def build(folder, simulator):
    sources = ["rnm_channel.sv", "rnm_driver.sv", BENCH.name]
    if simulator == "icarus":
        command = ["iverilog", "-g2012", "-I", ".", "-s", "model_pair_tb", "-o", "pair.vvp", *sources]
    else:
        command = ["verilator", *VERILATOR_OPTIONS, "-j", "1", "--Mdir", "obj", "-o", "pair",
                   "--top-module", "model_pair_tb", "-I.", *sources]
    built = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout[-2000:] + built.stderr[-2000:]
    return ["vvp", "-n", "pair.vvp"] if simulator == "icarus" else [str(folder / "obj" / "pair")]


@pytest.fixture(scope="module", params=["icarus", "verilator"])
def pair_bench(request, tmp_path_factory):
    folder = pair_folder(tmp_path_factory.mktemp(request.param))
    return folder, build(folder, request.param)


def test_pair_is_read_on_the_grid_and_matches_the_exact_sum(pair_bench):
    folder, run = pair_bench
    ran = subprocess.run(run, cwd=folder, capture_output=True, text=True, timeout=600)
    lines = ran.stdout.splitlines()
    assert ran.returncode == 0, ran.stdout[-2000:] + ran.stderr[-2000:]
    assert not [line for line in lines if line.startswith("FAIL")], ran.stdout
    assert f"checks {CHECKS}" in lines and "PASS" in lines, ran.stdout
    assert len([line for line in lines if line.startswith("ok ")]) == CHECKS
    figures = {line[5:].rsplit(":", 1)[0]: float(line.rsplit(":", 1)[1]) for line in lines if line.startswith("ok ")}
    assert figures["high line at pair (5, 6), swing of the rise table (mV)"] == pytest.approx(400.0, abs=0.01)
    assert figures["high line at pair (6, 5), swing of the rise table (mV)"] == pytest.approx(380.0, abs=0.01)
    assert figures["reads after the span at pair (5, 6)"] == 3 * 250


def test_fifth_pair_of_a_corner_stops_the_run(pair_bench):
    folder, run = pair_bench
    ran = subprocess.run([*run, "+five_pairs"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert "pairs placed 4" in ran.stdout.splitlines(), ran.stdout
    assert "fifth pair placed" not in ran.stdout
    assert ran.returncode != 0
    assert "rise table 15 and fall table 15" in ran.stdout + ran.stderr
