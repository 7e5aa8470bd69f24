import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from bigslope import logic, margin_scan, model
from bigslope.model import ModelError, parse_output
from bigslope.store import Found

LANES_CLEAN = """lanes die=A ready=1 bit_errors=0 pin_errors=0,0,0,0,0,0,0,0
lanes die=B ready=1 bit_errors=0 pin_errors=0,0,0,0,0,0,0,0
"""

REGISTERS = """registers die=A status=00005205 code=00000d65 skew=00000019 trim=21000101,03010000,00000103,01010022 track=00001919 edge_trim=2,-1
registers die=B status=00005305 code=00002889 skew=00000035 trim=01000021,01010201,01002200,01020101 track=00003511 edge_trim=-4,7
"""

TRAINING = ("scan die=B setting=52 errors=0\nscan die=B setting=53 errors=0\n"
            "chosen die A rx_skew 25 range 13 to 37\nchosen die B rx_skew 53 range 41 to 65\n"
            + REGISTERS + LANES_CLEAN
            + "case from_reset PASS failures=0 bits=51200 : READY at 60.1 us (A) and 60.2 us (B)\n")


def case_log(name, lanes=LANES_CLEAN, verdict="PASS failures=0", bits=1048576):
    return lanes + f"case {name} {verdict} bits={bits} : done\n"


def test_training_figures_are_read():
    readout = parse_output("from_reset", TRAINING, 0)
    assert readout.result.passed
    assert model.train_failures(readout) == 0
    status, code, skew, words = readout.registers["B"]
    assert model.code_fields(code) == {"up_code": 9, "down_code": 8, "stages": 8, "rail_high": 1}
    assert skew == 0x35
    assert model.code_fields(0x0000_0d56) == {"up_code": 6, "down_code": 5, "stages": 13, "rail_high": 0}
    assert readout.result.chosen["B"] == (53, 41, 65, False)


@pytest.mark.parametrize("code", [0x0000_0a07, 0x0000_0a70, 0x0000_4a77, 0x0000_1177])
def test_code_register_without_a_code_pair_fails(code):
    with pytest.raises(ModelError, match="CODE reads"):
        model.code_fields(code)
    with pytest.raises(ModelError, match="CODE reads"):
        parse_output("from_reset", TRAINING.replace("code=00002889", f"code={code:08x}"), 0)


def test_trim_fields_keep_their_slicer_and_sign():
    # TRIM0 of die B is 01000021: slicer 0 pad-side 1, slicer 1 0, slicer 2 0, slicer 3 reference-side 1
    values = model.trims([0x01000021, 0x01010201, 0x01002200, 0x01020101])
    assert values[:4] == [1, 0, 0, -1]
    assert values[4:8] == [-1, -2, -1, -1]
    assert values[9] == 2 and values[10] == 0
    assert model.signed_trim(0x3F) == 31 and model.signed_trim(0x1F) == -31


def test_failed_lanes_are_counted_by_pin_and_by_receiver():
    lanes = ("lanes die=A ready=1 bit_errors=9 pin_errors=0,3,0,0,0,0,1,0\n"
             "lanes die=B ready=0 bit_errors=0 pin_errors=0,0,0,0,0,0,0,0\n")
    readout = parse_output("from_reset", case_log("from_reset", lanes, "FAIL failures=2"), 0)
    assert model.train_failures(readout) == 2 + 8
    lanes = lanes.replace("ready=0", "ready=1").replace("ready=1 bit_errors=9", "ready=0 bit_errors=9")
    readout = parse_output("from_reset", case_log("from_reset", lanes, "FAIL failures=2"), 0)
    assert model.train_failures(readout) == 8 + 0


def test_long_run_counts_bits_and_errors_of_both_ways():
    lanes = ("lanes die=A ready=1 bit_errors=2 pin_errors=0,1,0,0,0,0,0,0\n"
             "lanes die=B ready=1 bit_errors=5 pin_errors=0,0,0,0,0,0,0,2\n")
    readout = parse_output("long_run", case_log("long_run", lanes, "FAIL failures=3", 1048576), 0)
    assert model.long_figures(readout) == (1048576, 7)
    readout = parse_output("long_run", case_log("long_run"), 0)
    assert model.long_figures(readout) == (1048576, 0)


def test_a_crashed_long_run_decides_no_bits():
    readout = parse_output("long_run", LANES_CLEAN, 139)
    assert not readout.result.passed
    assert model.long_figures(readout) == (0, 0)


def fake_training(monkeypatch, text=TRAINING):
    monkeypatch.setattr(model, "write_params", lambda *args, **kwargs: None)
    monkeypatch.setattr(model, "compile_variant", lambda *args, **kwargs: None)
    monkeypatch.setattr(model, "run_case", lambda case, program, folder, extra=(): parse_output("from_reset", text, 0))


def test_training_gives_the_clock_sampler_trims(tmp_path, monkeypatch):
    fake_training(monkeypatch)
    codes = model.train("typical", tmp_path, params={})
    # die B's clock samplers: even -4 (reference-side 4), odd +7 (pad-side 7)
    assert (codes["edge_trim_even"], codes["edge_trim_odd"]) == (-4, 7)
    assert (codes["trim_even"], codes["trim_odd"], codes["rx_skew"]) == (1, 0, 53)
    # die A's CODE 00000d65: count 13, rail bit 0, 5/6
    assert (codes["up_code"], codes["down_code"], codes["stages"], codes["rail_high"]) == (5, 6, 13, False)
    assert "segment_code" not in codes


def test_training_takes_its_set_from_the_store_and_names_it(tmp_path, monkeypatch):
    fake_training(monkeypatch)
    written = {}
    entry = tmp_path / "store" / "k"
    monkeypatch.setattr(model, "write_params", lambda sets, path, sources=(): written.update(sets=sets, sources=sources))
    monkeypatch.setattr(model, "characterised", lambda corner, folder: Found({"temp_c": 25.0}, entry, False))
    codes = model.train("typical", tmp_path)
    assert codes["params"] == {"temp_c": 25.0} and written["sets"] == {0: {"temp_c": 25.0}}
    assert written["sources"] == ["typical train", f"set 0: read from the store, {entry}"]


@pytest.mark.parametrize("old, new, message", [
    ("track=00003511", "track=00003513", "not calibrated"),      # faulty
    ("track=00003511", "track=00003510", "not calibrated"),
    ("skew=00000035", "skew=00000042", "outside the passing range"),
])
def test_training_refuses_uncalibrated_samplers_or_a_setting_outside_the_range(tmp_path, monkeypatch, old, new,
                                                                                message):
    fake_training(monkeypatch, TRAINING.replace(old, new))
    with pytest.raises(ModelError, match=message):
        model.train("typical", tmp_path, params={})


@pytest.mark.parametrize("text", [
    "",
    "case from_reset PASS failures=0 bits=10\n",
    TRAINING.replace(" edge_trim=-4,7", ""),
    TRAINING.replace("edge_trim=-4,7", "edge_trim=-4,37"),
    "lanes die=A ready=1 bit_errors=0 pin_errors=0,0,0\n" + TRAINING,
    "registers die=A status=5205 code=0a07\n" + TRAINING,
])
def test_missing_or_garbled_lines_fail(text):
    try:
        readout = parse_output("from_reset", text, 0)
    except ModelError:
        return
    assert not readout.result.passed
    with pytest.raises(ModelError):
        model.train_failures(readout)


def test_missing_case_line_fails_the_training_row():
    readout = parse_output("from_reset", TRAINING.splitlines(True)[-1].replace("case", "lost") + LANES_CLEAN, 0)
    assert not readout.result.passed
    readout = parse_output("from_reset", TRAINING.rsplit("case ", 1)[0], 0)
    assert not readout.result.passed and "no case line" in readout.result.reason


def test_overrange_flag_follows_the_case():
    passed = parse_output("overrange", case_log("overrange"), 0)
    failed = parse_output("overrange", case_log("overrange", verdict="FAIL failures=1"), 0)
    assert model.overrange_flagged(passed) == 1 and model.overrange_flagged(failed) == 0


def test_error_rate_bound_arithmetic():
    assert model.error_rate_bound(0, 1_000_000) == pytest.approx(2.9957e-6, rel=1e-4)
    assert model.poisson_upper(0) == pytest.approx(-math.log(0.05))
    # Poisson 95 percent upper bounds for 1 and 5 counts
    assert model.poisson_upper(1) == pytest.approx(4.744, abs=2e-3)
    assert model.poisson_upper(5) == pytest.approx(10.513, abs=2e-3)
    assert model.error_rate_bound(5, 2_000_000) == pytest.approx(10.513 / 2e6, rel=1e-3)
    with pytest.raises(ModelError):
        model.error_rate_bound(0, 0)


PARAMS = """package rnm_params;
  localparam real NOISE_MV = 3.0;
  // note
  function automatic real jitter_ps(input int corner);
    case (corner)
      0: jitter_ps = 1.5;
      1: jitter_ps = 2.25;
      default: jitter_ps = 1.5;
    endcase
  endfunction

  function automatic real clock_pad_ps(input int corner, input int code);
    clock_pad_ps = 0.0;
    case (corner * 16 + code)
      7: clock_pad_ps = 150.0;
      23: clock_pad_ps = 180.5;
      default: ;
    endcase
  endfunction
endpackage
"""


def test_parameter_sets_are_read_by_index():
    sets = model.read_sets(PARAMS)
    assert sorted(sets) == [0, 1]
    assert sets[0]["jitter_ps"] == 1.5 and sets[1]["jitter_ps"] == 2.25
    assert sets[1]["per_code"][7]["clock_pad_ps"] == 180.5 and sets[0]["per_code"][7]["clock_pad_ps"] == 150.0
    assert sets[0]["constants"]["NOISE_MV"] == 3.0
    assert model.corner_value(PARAMS, "jitter_ps", 1) == 2.25
    with pytest.raises(ModelError):
        model.corner_value(PARAMS, "jitter_ps", 4)
    with pytest.raises(ModelError):
        model.read_sets("package rnm_params;\nendpackage\n")


def test_unknown_corner_is_refused():
    with pytest.raises(ModelError):
        model.corner_name("nokit")
    assert model.corner_name("slow") == "slow"


def report_bench(readouts):
    bench = model.Bench("slow", 0, sets={0: {"temp_c": 105.0, "decision_delay_ps": 3.0}, 1: {"temp_c": -40.0}},
                        origins={0: "characterised in this run", 1: "read from the store, build/characterised/k"})
    bench.readouts = readouts
    return model.report(bench, PARAMS)


def test_report_prints_each_figure():
    lines, problems = report_bench({
        "from_reset": parse_output("from_reset", TRAINING, 0),
        "overrange": parse_output("overrange", case_log("overrange"), 0),
        "long_run": parse_output("long_run", case_log("long_run"), 0),
        "scan_cold": parse_output("scan_cold", case_log("scan_cold", verdict="FAIL failures=1"), 0),
    })
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert problems == []
    assert lines[0] == ("parameters for slow: sets 0 slow at 105 C (characterised in this run); 1 slow at -40 C "
                        "(read from the store, build/characterised/k)")
    assert figures["train_failures"] == "0" and figures["overrange_flagged"] == "1"
    assert figures["long_bits"] == "1048576" and figures["long_errors"] == "0"
    assert figures["noise_mv"] == "3" and figures["jitter_ps"] == "1.5"
    assert float(figures["error_rate_estimate"]) == pytest.approx(2.857e-6, rel=1e-3)
    assert figures["up_code_b"] == "9" and figures["down_code_b"] == "8" and figures["rx_skew_b"] == "53"
    assert figures["det_count_b"] == "8" and figures["rail_high_b"] == "1"
    assert figures["up_code_a"] == "5" and figures["down_code_a"] == "6" and figures["rail_high_a"] == "0"
    assert figures["range_low_b"] == "41" and figures["range_high_b"] == "65"
    assert figures["case_failures"] == "1"
    assert figures["decision_delay_ps"] == "3"
    assert "failed cases: scan_cold" in lines
    assert "scan die=B setting=53 errors=0" in lines


def test_report_leaves_out_what_it_cannot_read():
    lines, problems = report_bench({
        "from_reset": parse_output("from_reset", "", 0),
        "overrange": parse_output("overrange", case_log("overrange"), 0),
        "long_run": parse_output("long_run", "", 0),
    })
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert "train_failures" not in figures and "long_errors" not in figures
    assert any("train_failures" in problem for problem in problems)
    assert figures["case_failures"] == "2"


def scan_text(skip=None, chosen="rx_skew_a = 24\nrx_skew_b = 30\n"):
    lines = [f"scan die={die} setting={setting} errors={0 if 12 <= setting <= 35 else 100}"
             for die in "AB" for setting in range(96) if (die, setting) != skip]
    return "\n".join(lines) + "\n" + chosen


def test_margin_scan_reads_both_dies():
    errors, chosen = margin_scan.read_scan(scan_text())
    assert chosen == {"A": 24, "B": 30}
    assert errors["B"][11] == 100 and errors["B"][12] == 0 and len(errors["A"]) == 96


@pytest.mark.parametrize("text", [
    scan_text(skip=("B", 40)),
    scan_text(chosen="rx_skew_a = 24\n"),
    scan_text() + "scan die=A setting=3 errors=x\n",
    scan_text() + "scan die=A setting=3 errors=0\n",
])
def test_margin_scan_refuses_an_incomplete_log(text):
    with pytest.raises(margin_scan.ScanError):
        margin_scan.read_scan(text)


def test_margin_scan_draws(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(scan_text())
    assert margin_scan.main([str(log), "--lane-setting", "26", "--out", str(tmp_path / "scan.png")]) == 0
    assert (tmp_path / "scan.png").stat().st_size > 1000
    assert margin_scan.main([str(log), "--lane-setting", "96", "--out", str(tmp_path / "bad.png")]) == 1
    assert margin_scan.main([str(tmp_path / "missing.log")]) == 1


def test_every_set_fits_the_channel_table_store():
    import re
    text = (model.ROOT / "model" / "rnm_steps.svh").read_text()
    stored = int(re.search(r"localparam int\s+CORNERS\s*=\s*(\d+);", text)[1])
    assert max(model.OWN_INDEX, model.COLD_INDEX, model.HOT_INDEX) < stored
    assert len({model.OWN_INDEX, model.COLD_INDEX, model.HOT_INDEX}) == 3


def test_cases_use_the_compiled_variants():
    assert {model.variant_of(case) for case in model.CASES.values()} == {"corner", "cold", "skew"}
    assert model.testbench_case(model.CASES["skew_dies"]) == "from_reset"
    assert "+watch_rx" in model.CASES["skew_dies"].plusargs
    assert "+nominal_slicers" not in model.CASES["skew_dies"].plusargs
    assert "+nominal_slicers" not in model.CASES["from_reset"].plusargs
    assert any(arg.startswith("+long_words=") for arg in model.CASES["long_run"].plusargs)
    assert 2 * model.LONG_WORDS * 128 >= 1_000_000


def test_failed_training_is_a_figure_not_a_lost_run():
    lanes_down = LANES_CLEAN.replace("ready=1", "ready=0")
    lines, problems = report_bench({
        "from_reset": parse_output("from_reset", case_log("from_reset", lanes_down, "FAIL failures=1", 0), 0),
        "overrange": parse_output("overrange", case_log("overrange", lanes_down, "FAIL failures=1", 0), 0),
        "long_run": parse_output("long_run", case_log("long_run", lanes_down, "FAIL failures=1", 0), 0),
    })
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert problems == []
    assert figures["train_failures"] == "16" and figures["overrange_flagged"] == "0"
    assert figures["long_bits"] == "0" and "error_rate_estimate" not in figures and "long_errors" not in figures
    assert "die A: no register line, because from_reset failed" in lines


# DIES ON DIFFERENT SETS

def slicer_lines(die, even, odd):
    """Scan lines of one RX die: each slicer passes inside its own (first, last) runs."""
    lines = []
    for setting in range(96):
        counts = [0 if any(low <= setting <= high for low, high in runs) else 7 for runs in (even, odd)]
        lines.append(f"slicer_scan at=bsl_link_tb.die_{die}.ctrl.rx.watch setting={setting} "
                     f"even={counts[0]} odd={counts[1]}")
    return "\n".join(lines) + "\n"


SKEW_LOG = (slicer_lines("b", [(10, 20), (40, 50)], [(11, 21), (41, 52)])
            + slicer_lines("a", [(3, 30), (70, 95)], [(5, 28), (71, 95)])
            + "align at=bsl_link_tb.die_b.ctrl.rx.watch slips=2,2,2,2,2,2,2,2 word_delays=0,0,0,0,0,0,0,0\n"
            + "align at=bsl_link_tb.die_b.ctrl.rx.watch slips=3,3,3,3,3,3,3,3 word_delays=1,0,0,0,0,0,0,0\n"
            + "align at=bsl_link_tb.die_a.ctrl.rx.watch slips=6,6,7,6,6,6,6,6 word_delays=0,0,0,0,0,0,0,0\n"
            + "chosen die A rx_skew 75 range 71 to 95 at an end\nchosen die B rx_skew 46 range 41 to 50\n"
            + REGISTERS + LANES_CLEAN
            + "case from_reset PASS failures=0 bits=51200 : READY at 60.1 us (A) and 60.2 us (B)\n")

SKEW_SETS = {0: {"corner": "fast", "temp_c": -40.0, "clk_step_ps": 20.0, "decision_delay_ps": 7.0},
             1: {"corner": "slow", "temp_c": 105.0, "clk_step_ps": 30.0}}


def skew_bench():
    return model.Bench("fast", 0, sets=dict(SKEW_SETS), dies={"A": 0, "B": 1})


def test_skew_dies_prints_both_directions():
    readout = parse_output("from_reset", SKEW_LOG, 0)
    lines = model.skew_dies_lines(skew_bench(), readout, {"A": 0, "B": 1})
    text = "\n".join(lines)
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert figures["skew_dies_rx_skew_ab"] == "46" and figures["skew_dies_rx_skew_ba"] == "75"
    assert (figures["skew_dies_range_low_ab"], figures["skew_dies_range_high_ab"]) == ("41", "50")
    assert figures["skew_dies_at_end_ab"] == "0" and figures["skew_dies_at_end_ba"] == "1"
    assert "skew_dies AB: fast TX (die A) into slow RX (die B), rx_skew 46" in text
    assert "skew_dies BA: slow TX (die B) into fast RX (die A), rx_skew 75" in text
    # the run that holds the chosen setting comes first
    assert "skew_dies AB: even slicers pass at 40 to 50, 10 to 20, odd slicers at 41 to 52, 11 to 21" in text
    assert "skew_dies BA: even slicers pass at 70 to 95, 3 to 30, odd slicers at 71 to 95, 5 to 28" in text
    # the last ALIGN counts
    assert "AB: ALIGN slips 3,3,3,3,3,3,3,3, word delays 1,0,0,0,0,0,0,0 (every slip odd" in text
    assert "BA: ALIGN slips 6,6,7,6,6,6,6,6" in text and "odd slips on pins 2," in text
    assert "rx_skew spans 5.70 UI at die B" in text and "rx_skew spans 3.80 UI at die A" in text


def test_passing_runs():
    errors = {setting: 0 if setting in (0, 1, 2, 50, 94, 95) else 3 for setting in range(96)}
    assert model.passing_runs(errors) == [(0, 2), (50, 50), (94, 95)]
    assert model.passing_runs({setting: 1 for setting in range(96)}) == []
    assert model.runs_text([], 5) == "no setting"
    assert model.runs_text([(0, 2), (50, 50)], 7) == "0 to 2, 50 to 50 (none holds 7)"
    del errors[40]
    with pytest.raises(ModelError):
        model.passing_runs(errors)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("align at=bsl_link_tb.die_a", "lost at=bsl_link_tb.die_a"),
    lambda text: text.replace("chosen die B rx_skew 46 range 41 to 50\n", ""),
    lambda text: text.replace("slicer_scan at=bsl_link_tb.die_b.ctrl.rx.watch setting=33 ", "lost "),
])
def test_skew_dies_without_its_prints_fails(change):
    bench = skew_bench()
    bench.readouts = {"skew_dies": parse_output("from_reset", change(SKEW_LOG), 0)}
    bench.readouts["skew_dies"].result.name = "skew_dies"
    lines = []
    model.judge_skew_dies(bench, bench.readouts["skew_dies"], lines)
    result = bench.readouts["skew_dies"].result
    assert not result.passed and result.failures == 1 and result.reason.startswith("not judged")


@pytest.mark.parametrize("line", [
    "slicer_scan at=bsl_link_tb.die_b.ctrl.rx.watch setting=3 even=x odd=0",
    "slicer_scan at=bsl_link_tb.die_c.ctrl.rx.watch setting=3 even=0 odd=0",
    "align at=bsl_link_tb.die_a.ctrl.rx.watch slips=6,6,7 word_delays=0,0,0",
    "align at=bsl_link_tb.die_a.ctrl.rx.watch slips=6,6,7,6,6,6,6,16 word_delays=0,0,0,0,0,0,0,0",
    "align at=bsl_link_tb.die_a.ctrl.rx.watch slips=6,6,7,6,6,6,6,6 word_delays=0,0,0,0,0,0,0,4",
])
def test_a_garbled_watch_line_fails(line):
    with pytest.raises(ModelError):
        parse_output("from_reset", SKEW_LOG + line + "\n", 0)


def test_a_failed_skew_case_counts_at_fast():
    bench = skew_bench()
    failed = SKEW_LOG.replace("PASS failures=0", "FAIL failures=3")
    bench.readouts = {
        "from_reset": parse_output("from_reset", TRAINING, 0),
        "overrange": parse_output("overrange", case_log("overrange"), 0),
        "long_run": parse_output("long_run", case_log("long_run"), 0),
        "skew_dies": parse_output("from_reset", failed, 0),
    }
    bench.readouts["skew_dies"].result.name = "skew_dies"
    lines, problems = model.report(bench, PARAMS)
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert figures["case_failures"] == "1" and "failed cases: skew_dies" in lines
    assert figures["skew_dies_rx_skew_ab"] == "46"
    bench.readouts["skew_dies"] = parse_output("from_reset", SKEW_LOG, 0)
    lines, problems = model.report(bench, PARAMS)
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert figures["case_failures"] == "0"


def test_fast_makes_the_slow_set_beside_its_own(tmp_path, monkeypatch):
    header = tmp_path / "fast.spice"
    header.write_text((Path(__file__).resolve().parent / "cases" / "header_fast.spice").read_text())
    corner = SimpleNamespace(name="fast", header=header, netlist=tmp_path / "cells.spice", seed="1",
                             folder=tmp_path, process="ff", vdd=1.26, vddq=0.42, temp=-40.0)
    made = []

    def fake_characterised(each, folder, temp=None):
        made.append((each.name, each.process, each.vdd, each.temp, temp, Path(folder)))
        return Found({"corner": each.name, "temp_c": each.temp}, Path(folder), True)

    written = {}
    monkeypatch.setattr(model, "characterised", fake_characterised)
    monkeypatch.setattr(model, "write_params", lambda sets, path, **keys: written.update(sets=dict(sets)))
    bench = model.Bench("fast", model.OWN_INDEX)
    model.make_sets(corner, tmp_path, bench)
    assert made[0][:5] == ("fast", "ff", 1.26, -40.0, None)
    assert made[1][:5] == ("slow", "ss", 1.14, 105.0, None)
    assert (made[1][5] / "header.spice").read_text().startswith("* slow\n")
    assert "mos_ss" in (made[1][5] / "header.spice").read_text()
    assert bench.dies == {"A": 0, "B": 1} and sorted(written["sets"]) == [0, 1]
    assert written["sets"][1]["corner"] == "slow" and set(bench.cpu_sets) == {0, 1}
    assert bench.origins == {0: "characterised in this run", 1: "characterised in this run"}


def test_a_set_at_another_temperature_than_the_corner_fails(tmp_path, monkeypatch):
    corner = SimpleNamespace(name="typical", header=tmp_path / "h.spice", netlist=tmp_path / "c.spice", seed="1",
                             folder=tmp_path, process="tt", vdd=1.2, vddq=0.4, temp=25.0)
    monkeypatch.setattr(model, "characterised", lambda each, folder, temp=None:
                        Found({"corner": each.name, "temp_c": 105.0}, Path(folder), False))
    monkeypatch.setattr(model, "write_params", lambda sets, path, **keys: None)
    with pytest.raises(model.ModelError, match="105 C"):
        model.make_sets(corner, tmp_path, model.Bench("typical", model.OWN_INDEX))


def test_typical_makes_one_set(tmp_path, monkeypatch):
    corner = SimpleNamespace(name="typical", header=tmp_path / "h.spice", netlist=tmp_path / "c.spice", seed="1",
                             folder=tmp_path, process="tt", vdd=1.2, vddq=0.4, temp=25.0)
    monkeypatch.setattr(model, "characterised", lambda each, folder, temp=None:
                        Found({"corner": each.name, "temp_c": each.temp}, Path(folder), False))
    monkeypatch.setattr(model, "write_params", lambda sets, path, **keys: None)
    bench = model.Bench("typical", model.OWN_INDEX)
    model.make_sets(corner, tmp_path, bench)
    assert sorted(bench.sets) == [0] and bench.dies == {}
    assert bench.origins[0] == f"read from the store, {tmp_path / 'characterise'}"


def test_slow_makes_its_cold_set_and_reuses_its_own_for_the_hot_end(tmp_path, monkeypatch):
    corner = SimpleNamespace(name="slow", header=tmp_path / "h.spice", netlist=tmp_path / "c.spice", seed="1",
                             folder=tmp_path, process="ss", vdd=1.14, vddq=0.38, temp=105.0)
    asked = []

    def fake_characterised(each, folder, temp=None):
        asked.append(temp)
        return Found({"corner": each.name, "temp_c": each.temp if temp is None else temp}, Path(folder), temp is None)

    monkeypatch.setattr(model, "characterised", fake_characterised)
    monkeypatch.setattr(model, "write_params", lambda sets, path, **keys: None)
    bench = model.Bench("slow", model.OWN_INDEX)
    model.make_sets(corner, tmp_path, bench)
    assert asked == [model.COLD_C, None]
    assert bench.sets[model.HOT_INDEX] is bench.sets[model.OWN_INDEX]
    assert bench.sets[model.COLD_INDEX]["temp_c"] == -40.0
    assert bench.origins[model.HOT_INDEX] == "characterised in this run"
    assert bench.origins[model.COLD_INDEX].startswith("read from the store")
    assert set(bench.cpu_sets) == {model.OWN_INDEX, model.COLD_INDEX}


RAIL_GROUP = ("left_ready=54.03 ready_again=76.75 left_mission=53.79 mission_again=81.24 fails=0 fail_at=none "
              "causes=none left_fail_at=none retries=0 unsure_words=0 retrains=0 far_stops=1 skipped=0 bound=0")
RAIL_LINE = ("RX rails stepped by -20 mV (B) and 20 mV (A) in MISSION, then a pause; "
             "A: before=33 range_before=12..53 kept=37 predicted=4.14 after=37 shift=4 window=1..65 expected_window=1..65 "
             f"rescan_range=16..57 {RAIL_GROUP}; "
             "B: before=32 range_before=12..52 kept=31 predicted=-3.84 after=29 shift=-3 window=1..63 expected_window=1..63 "
             f"rescan_range=9..48 {RAIL_GROUP}")


def test_rail_step_runs_at_the_corner_and_its_figures_are_checked():
    case = model.CASES["rail_step"]
    assert model.variant_of(case) == "corner" and model.testbench_case(case) == "rail_step"
    log = LANES_CLEAN + f"case rail_step PASS failures=0 bits=71680 : {RAIL_LINE}\n"
    assert parse_output("rail_step", log, 0).result.passed
    moved_less = log.replace("after=37 shift=4", "after=35 shift=2")
    cut = log.replace("rescan_range=16..57", "rescan_range=16..65")
    for text, message in ((moved_less, "moved 2 against 4.14"), (cut, "reaches an end of its window")):
        result = parse_output("rail_step", text, 0).result
        assert not result.passed and message in result.reason


def test_drift_runs_at_the_corner_and_gives_its_worst_instant():
    from test_logic import drift_line
    case = model.CASES["drift"]
    assert model.variant_of(case) == "corner" and model.testbench_case(case) == "drift"
    line = drift_line(a={"worst_even_ui": "0.03", "worst_odd_ui": "-0.05"},
                      b={"worst_even_ui": "-0.12", "worst_odd_ui": "0.08"})
    readout = parse_output("drift", LANES_CLEAN + f"case drift PASS failures=0 bits=4096 : {line}\n", 0)
    assert readout.result.passed
    assert model.drift_worst(readout) == pytest.approx(0.12)
    late = line.replace("worst_even_ui=-0.12", "worst_even_ui=-0.17")
    readout = parse_output("drift", LANES_CLEAN + f"case drift PASS failures=0 bits=4096 : {late}\n", 0)
    assert not readout.result.passed and "beyond 0.15" in readout.result.reason
