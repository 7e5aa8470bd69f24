import math
import shutil
import subprocess
from pathlib import Path

import pytest

from bigslope import model_params
from bigslope.model_params import ParamsError, parse_figures

CASES = Path(__file__).parent / "cases" / "model_params"
MODEL = Path(__file__).resolve().parent.parent / "model"


def case_figures(edit=None):
    figures = {}
    for bench in model_params.BENCHES:
        text = (CASES / bench / "spec" / bench / "typical" / "command.log").read_text()
        if edit and bench in edit:
            text = edit[bench](text)
        figures[(bench, "typical")] = parse_figures(text, f"{bench} at typical")
    return figures


# PARSING

def test_known_output():
    params = model_params.derive(case_figures(), ["typical"])["typical"]
    assert params["det_stages"] == 10
    assert params["det_stage_ps"] == pytest.approx(500 / 10.5)
    assert math.floor(500 / params["det_stage_ps"]) == 10
    assert params["det_hold_ps"] == pytest.approx(2829 - 2200)
    assert params["ser_latency_ps"] == pytest.approx(1533.59)
    assert params["trim_lsb_mv"] == 3 and params["trim_lower_mv"] == 93 and params["trim_raise_mv"] == 90
    assert params["decision_ps"] == 60 and params["clk_to_q_ps"] == 380
    assert params["edge_offset_mv"] == -1.5
    assert params["edge_trim_table"]["lower"][:3] == [0, 5, 10] and params["edge_trim_table"]["lower"][31] == 130
    assert params["edge_trim_table"]["raise"][31] == 120

    # code 7 steps after 300 ps with a 100 ps time constant, on a 100 ps grid
    isolated = 300 + 100 * 200 / (400 * (1 - math.exp(-1)))
    assert params["steps"]["per_code"][7]["step_pad_ps"] == pytest.approx(isolated, abs=0.01)
    data = params["steps"]["per_code"][7]["data_pad_ps"]
    assert data == pytest.approx(isolated, abs=2)
    low = 0.02 * 500 + data - 335 - 1710 / 95 * 35      # RX rail 60 mV high
    high = -0.04 * 500 + data - 335 - 1520 / 95 * 14    # RX rail 60 mV low
    assert params["rail_ps_per_mv"] == pytest.approx((high - low) / 120)
    assert params["rail_ps_per_mv"] > 0
    assert params["clk_delay0_ps"] == pytest.approx((low + high) / 2 % 500 + 1000)
    assert params["clk_step_ps"] == pytest.approx((1710 + 1520) / 2 / 95)
    assert params["clk_spread_ps"] == pytest.approx(((-0.06 - 0.02) + (-0.1 + 0.04)) / 2 * 500)
    assert params["step_ps_per_mv"] == pytest.approx((1520 / 95 - 1710 / 95) / -120)
    assert params["jitter_ps"] == pytest.approx(3 * ((high - low) / 120 - params["step_ps_per_mv"] * 48))


def test_nearest_code_prefers_the_stronger_on_a_tie():
    params = model_params.derive(case_figures(), ["typical"])
    text = "\n".join(model_params.nearest_code_function({0: params["typical"]}))
    assert "6: table_code = 7;" in text     # 5 and 7 are measured, 6 lies between them
    assert "10: table_code = 7;" in text
    assert "12: table_code = 15;" in text


@pytest.mark.parametrize("bench, line", [("ser8to1", "latency_ps"), ("detector", "stages"),
                                         ("clksampler_search", "range_raise_mv"),
                                         ("clockpath", "setting_tx_high"), ("clockpath", "up_code"),
                                         ("clockpath", "down_code"), ("channel_steps", "own_rise_mv_code7_12")])
def test_missing_figure_fails(bench, line):
    def drop(text):
        return "\n".join(each for each in text.splitlines() if not each.startswith(line + " "))

    with pytest.raises(ParamsError, match=line):
        model_params.derive(case_figures({bench: drop}), ["typical"])


def test_garbled_figure_fails():
    def garble(text):
        return text.replace("latency_ps = 1533.59", "latency_ps = 15x3.59")

    with pytest.raises(ParamsError, match="not a number"):
        model_params.derive(case_figures({"ser8to1": garble}), ["typical"])


def test_figure_printed_twice_with_two_values_fails():
    with pytest.raises(ParamsError, match="printed as"):
        parse_figures("stages = 10\nstages = 11\n")


def test_stage_count_must_be_whole():
    def half(text):
        return text.replace("stages = 10\n", "stages = 10.5\n")

    with pytest.raises(ParamsError, match="whole number"):
        model_params.derive(case_figures({"detector": half}), ["typical"])


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(ParamsError, match="no output"):
        model_params.read_run(tmp_path, "detector", "typical")


def test_given_folders_are_read_without_running(tmp_path):
    given = {(bench, "typical"): CASES / bench for bench in model_params.BENCHES}
    runner = model_params.Runner(tmp_path, given)
    figures = runner.all(model_params.BENCHES, ["typical"])
    assert figures[("detector", "typical")].integer("stages") == 10
    assert not any(tmp_path.iterdir())


# WRITTEN FILE

def test_written_file_compiles_and_runs_the_model_checks(tmp_path):
    params = model_params.derive(case_figures(), ["typical"])
    text = model_params.render({0: params["typical"]}, "python3 -m bigslope.model_params --corners typical", ["test"])
    assert text.startswith("// Generated by python3 -m bigslope.model_params")
    assert "Corners not generated (slow, fast) take set 0." in text
    # the models are copied beside the written file, so that no other params.svh is found first
    headers = [path for path in MODEL.glob("*.svh") if path.name != "params.svh"]
    for path in [*MODEL.glob("*.sv"), *headers, MODEL / "tb" / "link_model_tb.sv"]:
        shutil.copy(path, tmp_path)
    (tmp_path / "params.svh").write_text(text)
    sources = sorted(path.name for path in tmp_path.glob("*.sv"))
    done = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", *sources], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    ran = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert "PASS" in ran.stdout.splitlines(), ran.stdout


# MODEL EYE

def ramp_table(delay_ps, length_ps, grid_ps=10.0, samples=401, final=400.0):
    time = [index * grid_ps for index in range(samples)]
    return [final * min(max((t - delay_ps) / length_ps, 0.0), 1.0) for t in time]


def test_eye_delay_of_ideal_ramps():
    tables = {"own_rise": ramp_table(290, 20), "own_fall": ramp_table(290, 20)}
    bits = model_params.prbs.prbs7(0x5B, 254)
    assert model_params.eye_delay(tables, 10.0, 200.0, bits) == pytest.approx(300, abs=0.01)


@pytest.mark.parametrize("rise, fall", [(300, 340), (340, 300)])
def test_eye_delay_is_the_mean_of_unequal_rise_and_fall(rise, fall):
    tables = {"own_rise": ramp_table(rise - 10, 20), "own_fall": ramp_table(fall - 10, 20)}
    bits = model_params.prbs.prbs7(0x5B, 254)
    assert model_params.eye_delay(tables, 10.0, 200.0, bits) == pytest.approx(320, abs=0.01)


def test_pattern_without_crossings_fails():
    tables = {"own_rise": ramp_table(290, 20), "own_fall": ramp_table(290, 20)}
    with pytest.raises(ParamsError, match="model eye"):
        model_params.eye_delay(tables, 10.0, 200.0, [0] * 254)


def pair_set(rise, fall, clock_pad):
    """Step tables of codes 5 and 9 (grid 10 ps, vref 200 mV): code 5 rises at rise[0] and falls at fall[0], code 9
    at rise[1] and fall[1]. The tables are ramps of 20 ps, so each crossing lies 10 ps after the ramp's start."""
    tables, per_code = {}, {}
    for index, code in enumerate((5, 9)):
        tables[code] = {"own_rise": ramp_table(rise[index] - 10, 20), "own_fall": ramp_table(fall[index] - 10, 20)}
        per_code[code] = {"vref_mv": 200.0, "clock_pad_ps": clock_pad[index]}
    return {"grid_ps": 10.0, "tables": tables, "per_code": per_code}


def test_pair_delays_take_the_rise_from_up_and_the_fall_from_down():
    steps = pair_set(rise=(300, 340), fall=(420, 380), clock_pad=(150.0, 250.0))
    assert model_params.pair_delays(steps, 5, 9)["data_pad_ps"] == pytest.approx((300 + 380) / 2, abs=0.01)
    assert model_params.pair_delays(steps, 9, 5)["data_pad_ps"] == pytest.approx((340 + 420) / 2, abs=0.01)
    assert model_params.pair_delays(steps, 5, 9)["step_pad_ps"] == pytest.approx((300 + 380) / 2, abs=0.01)
    assert model_params.pair_delays(steps, 5, 5)["data_pad_ps"] == pytest.approx((300 + 420) / 2, abs=0.01)
    assert model_params.pair_delays(steps, 5, 9)["clock_pad_ps"] == pytest.approx(200.0)
    assert model_params.pair_delays(steps, 9, 9)["clock_pad_ps"] == pytest.approx(250.0)


def test_pair_delays_at_one_code_match_the_code_figures():
    params = model_params.derive(case_figures(), ["typical"])["typical"]
    own = params["steps"]["per_code"][7]
    found = model_params.pair_delays(params["steps"], 7, 7)
    assert found["data_pad_ps"] == pytest.approx(own["data_pad_ps"])
    assert found["step_pad_ps"] == pytest.approx(own["step_pad_ps"])
    assert found["clock_pad_ps"] == pytest.approx(own["clock_pad_ps"])


def test_pair_delays_need_both_tables():
    steps = pair_set(rise=(300, 340), fall=(420, 380), clock_pad=(150.0, 250.0))
    for up, down in ((5, 7), (7, 9)):
        with pytest.raises(ParamsError, match="code 7 has no step table"):
            model_params.pair_delays(steps, up, down)


def test_clock_path_places_a_split_pair_by_its_own_delays():
    def split(text):
        return text.replace("down_code = 7", "down_code = 15")

    same = model_params.derive(case_figures(), ["typical"])["typical"]
    params = model_params.derive(case_figures({"clockpath": split}), ["typical"])["typical"]
    own = model_params.pair_delays(params["steps"], 7, 15)
    shift = (own["data_pad_ps"] - own["clock_pad_ps"]) - (same["steps"]["per_code"][7]["data_pad_ps"]
                                                         - same["steps"]["per_code"][7]["clock_pad_ps"])
    assert abs(shift) > 1
    assert params["clk_delay0_ps"] == pytest.approx((same["clk_delay0_ps"] + shift - 1000) % 500 + 1000)
    assert (params["clock_up_code"], params["clock_down_code"]) == (7, 15)
    with pytest.raises(ParamsError, match="code 8 has no step table"):
        model_params.derive(case_figures({"clockpath": lambda text: text.replace("up_code = 7", "up_code = 8")}),
                            ["typical"])


# RUNNING BENCHES

def fake_signoff(tmp_path, monkeypatch, body):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "signoff"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{__import__('os').environ['PATH']}")


def test_bench_is_run_into_its_own_folder(tmp_path, monkeypatch):
    # arguments: sim CONFIG BENCH --corner C --out DIR
    fake_signoff(tmp_path, monkeypatch, 'mkdir -p "$7/spec/$3/$5"; echo "stages = 9" > "$7/spec/$3/$5/command.log"\n')
    runner = model_params.Runner(tmp_path / "runs")
    found = runner.one("detector", "slow")
    assert found.integer("stages") == 9
    assert (tmp_path / "runs" / "detector_slow" / "spec" / "detector" / "slow" / "command.log").is_file()
    assert "--corner slow" in (tmp_path / "runs" / "detector_slow" / "signoff.log").read_text()


def test_bench_that_prints_nothing_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "exit 1\n")
    with pytest.raises(ParamsError, match="no output"):
        model_params.Runner(tmp_path / "runs").one("detector", "slow")


@pytest.mark.parametrize("low_setting, high_setting", [(35, 14), (6, 10)])
def test_rail_cases_a_ui_apart_give_a_positive_sensitivity(low_setting, high_setting):
    def settings(text):
        return (text.replace("setting_tx_low = 35", f"setting_tx_low = {low_setting}")
                    .replace("setting_tx_high = 14", f"setting_tx_high = {high_setting}"))

    params = model_params.derive(case_figures({"clockpath": settings}), ["typical"])["typical"]
    data = params["steps"]["per_code"][7]["data_pad_ps"]
    low = 0.02 * 500 + data - 335 - 1710 / 95 * low_setting
    high = -0.04 * 500 + data - 335 - 1520 / 95 * high_setting
    change = (high - low) % 500
    assert params["rail_ps_per_mv"] == pytest.approx(change / 120)
    assert params["clk_delay0_ps"] == pytest.approx((low + change / 2) % 500 + 1000)
