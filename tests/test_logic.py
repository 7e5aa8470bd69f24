import subprocess
import sys
from pathlib import Path

import pytest

from bigslope import logic, training_trace
from bigslope.logic import Case, LogicError, inside_eye, parse_case
from bigslope.training_trace import TraceError, read_trace

PASS_LOG = """scan die=B setting=0 errors=12
scan die=B setting=1 errors=0
chosen die A rx_skew 40 range 30 to 50
chosen die B rx_skew 0 range 0 to 3 at an end
words die=A checked=200 skipped=0 die=B checked=200 skipped=0
case from_reset PASS failures=0 bits=51200 : both dies READY
"""


def test_passing_case_is_read():
    result = parse_case("from_reset", PASS_LOG, 0)
    assert result.passed and result.failures == 0 and result.bits == 51200
    assert result.reason == "both dies READY"
    assert result.scan == {"B": {0: 12, 1: 0}}
    assert result.chosen == {"A": (40, 30, 50, False), "B": (0, 0, 3, True)}


def test_failing_case_counts_its_failures():
    result = parse_case("overrange", "case overrange FAIL failures=3 bits=0 : die B failed with cause 4\n", 0)
    assert not result.passed and result.failures == 3 and result.reason.startswith("die B")


@pytest.mark.parametrize("log, returncode, reason", [
    ("", 0, "no case line"),
    ("case from_reset PASS failures=0 bits=10\n", 0, "unparsed case line"),
    (PASS_LOG + PASS_LOG, 0, "2 case lines"),
    (PASS_LOG, 139, "exited with code 139"),
    (PASS_LOG.replace("case from_reset", "case word_order"), 0, "names word_order"),
    ("case from_reset PASS failures=2 bits=0 : x\n", 0, "PASS with failures"),
    ("scan die=C setting=1 errors=0\n" + PASS_LOG, 0, "unparsed scan line"),
])
def test_garbled_or_missing_result_fails(log, returncode, reason):
    result = parse_case("from_reset", log, returncode)
    assert not result.passed and result.failures >= 1 and reason in result.reason


def test_fail_line_without_count_still_fails():
    result = parse_case("no_clock", "case no_clock FAIL failures=0 bits=0 : simulated time limit\n", 0)
    assert not result.passed and result.failures == 1


def scan_log(errors):
    lines = [f"scan die={die} setting={setting} errors={errors(setting)}" for die in "AB" for setting in range(96)]
    return "\n".join(lines) + "\n" + PASS_LOG


def test_fast_choice_inside_the_default_eye():
    reference = parse_case("from_reset", scan_log(lambda setting: 0 if 20 <= setting <= 39 else 5), 0)
    fast = parse_case("word_order", PASS_LOG.replace("from_reset", "word_order").replace("rx_skew 0", "rx_skew 30"), 0)
    assert reference.passed and fast.passed
    assert not inside_eye(reference, fast).passed            # die A at 40 fails the default scan
    good = parse_case("word_order", PASS_LOG.replace("from_reset", "word_order").replace("rx_skew 40", "rx_skew 29")
                      .replace("rx_skew 0", "rx_skew 30"), 0)
    assert inside_eye(reference, good).passed
    edge = parse_case("word_order", PASS_LOG.replace("from_reset", "word_order").replace("rx_skew 40", "rx_skew 21")
                      .replace("rx_skew 0", "rx_skew 30"), 0)
    assert not inside_eye(reference, edge).passed            # 1 from the low end of a 20-wide run
    high_edge = parse_case("word_order", PASS_LOG.replace("from_reset", "word_order").replace("rx_skew 40", "rx_skew 38")
                           .replace("rx_skew 0", "rx_skew 30"), 0)
    assert not inside_eye(reference, high_edge).passed
    assert not inside_eye(None, good).passed
    assert not inside_eye(parse_case("from_reset", PASS_LOG, 0), good).passed


def test_unknown_case_is_refused(tmp_path):
    with pytest.raises(LogicError, match="no such case"):
        logic.run_bench(tmp_path, ["no_such_case"])


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(LogicError, match="iverilog not found"):
        logic.compile_bench(tmp_path, logic.RESET_TOP)


def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "MODEL", tmp_path / "nothing")
    with pytest.raises(LogicError, match="no real-number model"):
        logic.sources(logic.BENCH_TOP)


def test_every_case_has_a_unique_name():
    names = [case.name for case in logic.CASES]
    assert len(names) == len(set(names))
    assert all(isinstance(case, Case) and case.variant in logic.VARIANTS for case in logic.CASES)


def test_recovery_cases_are_listed():
    cases = {case.name: case for case in logic.CASES}
    assert set(logic.RECOVERY_CASES) <= set(cases)
    for name in logic.RECOVERY_CASES:
        assert cases[name].plusargs == (f"+case={name}",)
    assert cases["rail_step"].variant == "fast"
    assert logic.VARIANTS["fast"] == {f"{link}_{end}_CORNER": 2 for link in ("AB", "BA") for end in ("TX", "RX")}
    assert all(cases[name].variant == "typical" for name in logic.RECOVERY_CASES if name != "rail_step")


# RECOVERY FIGURES
def die_group(die, **changes):
    fields = {"left_ready": "36.33", "ready_again": "48.10", "left_mission": "36.40", "mission_again": "57.00",
              "fails": "0", "fail_at": "none", "causes": "none", "left_fail_at": "none", "retries": "0",
              "unsure_words": "63", "retrains": "1", "far_stops": "1", "skipped": "5", "bound": "64",
              "checked": "300"}
    fields.update(changes)
    return f"{die}: " + " ".join(f"{name}={value}" for name, value in fields.items() if value is not None)


def stall_line(a=None, b=None, head="die B's PLL stopped at=36.20 us for length=2.00 us"):
    # A finds 5 of B's words missing against B's 40 unsure words, B none of A's 63
    a = {"unsure_words": "63", "bound": "40", "skipped": "5", **(a or {})}
    b = {"unsure_words": "40", "bound": "63", "skipped": "0", **(b or {})}
    return f"{head}; {die_group('A', **a)}; {die_group('B', **b)}"


def reset_line(a=None, b=None):
    a = {"unsure_words": "25", "bound": "10", "skipped": "7", **(a or {})}
    b = {"unsure_words": "0", "retrains": "0", "bound": "25", "skipped": "20", "fails": "1", "fail_at": "48.81",
         "causes": "3", "left_fail_at": "68.81", "retries": "1", **(b or {})}
    return f"die B's rst_n low at=35.90 us for length=1.00 us; {die_group('A', **a)}; {die_group('B', **b)}"


def asleep_line(a=None, b=None):
    # B counts 2698 words taken while blind, A finds 2577 of them missing, B none of A's words
    a = {"unsure_words": "0", "retrains": "0", "bound": "2698", "skipped": "2577", "fails": "1",
         "fail_at": "44.79", "causes": "3", "left_fail_at": "64.79", "retries": "1", **(a or {})}
    b = {"unsure_words": "2698", "retrains": "1", "bound": "0", "skipped": "0", **(b or {})}
    return (f"die A asleep, die B's PLL stopped at=37.22 us for length=2.00 us, die A woke 3 us later; "
            f"{die_group('A', **a)}; {die_group('B', **b)}")


PLANNED = {"unsure_words": "0", "retrains": "0", "skipped": "0", "bound": "0"}


def sleep_line(a=None, b=None, name="sleep_wake"):
    a = {**PLANNED, "far_stops": "0" if name == "one_asleep" else "1", **(a or {})}
    b = {**PLANNED, "far_stops": "1", **(b or {})}
    return f"both asleep 3 us with tx_clk running, awake again; {die_group('A', **a)}; {die_group('B', **b)}"


def rescan_text(before=36, after=40, predicted="4.14", window="5..67", expected="5..67", found="19..61", shift=None,
                kept=36):
    shift = after - before if shift is None else shift
    return (f"before={before} range_before=16..56 kept={kept} predicted={predicted} after={after} shift={shift} "
            f"window={window} expected_window={expected} rescan_range={found}")


def rail_line(a_rescan=None, b_rescan=None, a=None):
    a_rescan = a_rescan or rescan_text()
    b_rescan = b_rescan or rescan_text(after=32, predicted="-3.84", found="12..52")
    a_group = die_group("A", **{**PLANNED, **(a or {})})
    b_group = die_group("B", **PLANNED)
    return (f"RX rails stepped by -20 mV (B) and 20 mV (A) in MISSION, then a pause; A: {a_rescan} {a_group[3:]}; "
            f"B: {b_rescan} {b_group[3:]}")


def narrow_line(b=None, gaps="20.00,20.00"):
    b = {"fails": "2", "fail_at": "12.80,41.90", "causes": "3,3", "left_fail_at": "32.80,61.90", "retries": "2",
         "unsure_words": "0", "retrains": "0", "skipped": "0", "bound": "0", "left_ready": "none",
         "ready_again": "75.10", "mission_again": "80.20", **(b or {})}
    a = {**PLANNED, "far_stops": "0"}
    return (f"link AB jitter 60.0 ps rms until restored=41.95 us, then 11.7; min_width=32; {die_group('A', **a)}; "
            f"{die_group('B', **b)} retry_gaps={gaps}")


def drift_group(die, **changes):
    fields = {"calibrated": "1", "faulty": "0", "limit": "0", "rising_odd": "1", "active": "1", "origin": "40",
              "moves": "-12", "steps": "140", "worst_even_ui": "0.0612", "worst_odd_ui": "-0.0480",
              "samples": "120000", "fails": "0", "fail_at": "none", "causes": "none", "left_fail_at": "none",
              "retries": "0", "unsure_words": "0", "retrains": "0", "far_stops": "0", "skipped": "0",
              "checked": "9000", **changes}
    return f"{die}: " + " ".join(f"{name}={value}" for name, value in fields.items() if value is not None)


def drift_line(a=None, b=None):
    return (f"die B RX rail 0 to -60 to 60 to 0 mV legs=20 us limit_ui=0.15; {drift_group('A', **(a or {}))}; "
            f"{drift_group('B', **(b or {}))}")


GOOD_LINES = {
    "rail_drift": drift_line(),
    "temp_drift": drift_line(),
    "drift_worst": drift_line(b={"moves": "-33"}),
    "clock_stall": stall_line(),
    "die_reset": reset_line(),
    "stall_asleep": asleep_line(),
    "sleep_wake": sleep_line(),
    "one_asleep": sleep_line(name="one_asleep"),
    "rail_step": rail_line(),
    "narrow_eye": narrow_line(),
}


def case_log(name, reason):
    return f"case {name} PASS failures=0 bits=1280 : {reason}\n"


@pytest.mark.parametrize("name", sorted(GOOD_LINES))
def test_recovery_line_with_every_figure_passes(name):
    result = parse_case(name, case_log(name, GOOD_LINES[name]), 0)
    assert result.passed, result.reason
    assert result.reason == GOOD_LINES[name]


@pytest.mark.parametrize("name, line, message", [
    ("clock_stall", stall_line(a={"skipped": "41"}), "skipped=41 beyond bound=40"),
    ("clock_stall", stall_line(b={"skipped": "64"}), "skipped=64 beyond bound=63"),
    ("clock_stall", stall_line(a={"bound": "63"}), "is not die B's unsure_words"),        # own count as the bound
    ("clock_stall", stall_line(b={"bound": "40"}), "is not die A's unsure_words"),
    ("clock_stall", stall_line(a={"retrains": "0", "unsure_words": "0", "bound": "40"}, b={"bound": "0"}),
     "die A's TX did not retrain"),
    ("clock_stall", stall_line(b={"retrains": "0", "unsure_words": "0"}, a={"bound": "0", "skipped": "0"}),
     "die B's TX did not retrain"),
    ("clock_stall", stall_line(a={"unsure_words": "65"}, b={"bound": "65"}), "beyond 64 a retrain"),
    ("clock_stall", stall_line(a={"skipped": "x"}), "skipped=x is not a count"),
    ("clock_stall", stall_line(a={"skipped": "-1"}), "is not a count"),
    ("clock_stall", stall_line(b={"unsure_words": None}), "die B has no unsure_words"),
    ("clock_stall", stall_line(a={"far_stops": None}), "die A has no far_stops"),
    ("clock_stall", stall_line(b={"retries": None}), "die B has no retries"),
    ("clock_stall", stall_line(a={"mission_again": "none"}), "die A mission_again is not after"),
    ("clock_stall", stall_line(b={"ready_again": "30.00"}), "die B ready_again is not after"),
    ("clock_stall", stall_line(head="die B's PLL stopped for length=2.00 us"), "the case has no at"),
    ("clock_stall", stall_line(a={"fails": "1", "fail_at": "42.38", "causes": "2", "left_fail_at": "62.38",
                                  "retries": "1"}), "are not all retried"),
    ("clock_stall", stall_line(a={"fails": "1", "fail_at": "42.38", "causes": "3", "left_fail_at": "62.38",
                                  "retries": "0"}), "retries=0 against 1 exits"),
    ("clock_stall", stall_line(a={"fails": "1", "fail_at": "42.38", "causes": "3", "left_fail_at": "none",
                                  "retries": "2"}), "retries=2 beyond fails=1"),
    ("clock_stall", stall_line(a={"fails": "2", "fail_at": "42.38", "causes": "3"}), "lists 1 FAIL times"),
    ("clock_stall", stall_line().split("; B: ")[0], "no group for die B"),
    ("die_reset", reset_line(a={"bound": "64", "skipped": "7"}), "is not the reset's 10 words"),
    ("die_reset", reset_line(a={"skipped": "11"}), "skipped=11 beyond bound=10"),
    ("stall_asleep", asleep_line(a={"skipped": "2699"}), "skipped=2699 beyond bound=2698"),
    ("stall_asleep", asleep_line(b={"unsure_words": "64"}, a={"bound": "64", "skipped": "60"}), "within its window"),
    ("stall_asleep", asleep_line(b={"retrains": "0"}), "die B's TX did not retrain"),
    ("stall_asleep", asleep_line(a={"bound": "2697", "skipped": "2577"}), "is not the far die's unsure_words"),
    ("stall_asleep", asleep_line(b={"unsure_words": "many"}), "unsure_words=many is not a count"),
    ("die_reset", reset_line(b={"skipped": "26"}), "skipped=26 beyond bound=25"),
    ("die_reset", reset_line(b={"bound": "10", "skipped": "5"}), "is not die A's unsure_words"),
    ("sleep_wake", sleep_line(a={"skipped": "2", "bound": "2"}), "die A skipped=2 after a planned pause"),
    ("sleep_wake", sleep_line(b={"skipped": "3"}), "skipped=3 beyond bound=0"),
    ("sleep_wake", sleep_line(b={"far_stops": "0"}), "die B far_stops=0 after a planned pause, not 1"),
    ("sleep_wake", sleep_line(a={"far_stops": "8"}), "die A far_stops=8"),
    ("sleep_wake", sleep_line(a={"retrains": "1", "unsure_words": "64"}), "die A unsure_words=64"),
    ("one_asleep", sleep_line(name="one_asleep", a={"far_stops": "1"}), "die A far_stops=1"),
    ("rail_step", rail_line(a_rescan=rescan_text(after=37)), "moved 1 against 4.14 predicted"),
    ("rail_step", rail_line(b_rescan=rescan_text(after=34, predicted="-3.84")), "moved -2 against -3.84"),
    ("rail_step", rail_line(a_rescan=rescan_text(shift=3)), "shift=3 is not after less before"),
    ("rail_step", rail_line(a_rescan=rescan_text(window="16..56", expected="5..67", found="19..56")),
     "is not the expected"),
    ("rail_step", rail_line(a_rescan=rescan_text(window="16..56", expected="16..56", found="19..56")),
     "reaches an end of its window"),
    ("rail_step", rail_line(a_rescan=rescan_text(found="5..40")), "reaches an end of its window"),
    ("rail_step", rail_line(a_rescan=rescan_text(window="5..96", expected="5..96")), "not a span of settings"),
    ("rail_step", rail_line(a_rescan=rescan_text().replace(" predicted=4.14", "")), "die A has no predicted"),
    ("rail_step", rail_line(a={"skipped": "2", "bound": "2"}), "die A skipped=2"),
    ("rail_step", rail_line(a_rescan=rescan_text(kept=70)), "kept setting 70 outside its window"),
    ("rail_step", rail_line(a_rescan=rescan_text().replace(" kept=36", "")), "die A has no kept"),
    ("narrow_eye", narrow_line(gaps="20.00,5.00"), "not 20.0 us each"),
    ("narrow_eye", narrow_line(gaps="20.00"), "not 20.0 us each"),
    ("narrow_eye", narrow_line(b={"retries": "0", "left_fail_at": "none"}, gaps="none"), "not each FAIL(SKEW)"),
    ("narrow_eye", narrow_line(b={"causes": "3,2"}), "not each FAIL(SKEW)"),
    ("narrow_eye", narrow_line(b={"fails": "0", "fail_at": "none", "causes": "none", "left_fail_at": "none",
                                  "retries": "0"}, gaps="none"), "not each FAIL(SKEW)"),
    ("narrow_eye", narrow_line(b={"ready_again": "40.00"}), "ready_again is not after"),
    ("narrow_eye", narrow_line().replace(" min_width=32;", ";"), "the case has no min_width"),
    ("rail_drift", drift_line(b={"worst_even_ui": "0.1510"}), "die B worst_even_ui=+0.151 beyond 0.15"),
    ("rail_drift", drift_line(a={"worst_odd_ui": "-0.1600"}), "die A worst_odd_ui=-0.160 beyond 0.15"),
    ("temp_drift", drift_line(b={"worst_odd_ui": None}), "die B has no worst_odd_ui"),
    ("temp_drift", drift_line(b={"samples": "0"}), "die B watched no sampling instant"),
    ("rail_drift", drift_line(b={"steps": "0"}), "die B's tracking took no step"),
    ("rail_drift", drift_line(b={"limit": "1"}), "reached an end of rx_skew"),
    ("drift_worst", drift_line(b={"skipped": "3"}), "die B skipped=3 in a drift"),
    ("drift_worst", drift_line(a={"retrains": "1", "unsure_words": "12"}), "die A retrains=1 in a drift"),
    ("drift_worst", drift_line(b={"calibrated": "0"}), "die B calibrated=0 in a drift"),
    ("drift_worst", drift_line(b={"faulty": "1"}), "die B faulty=1 in a drift"),
    ("rail_drift", drift_line(b={"worst_even_ui": "late"}), "worst_even_ui=late is not a number"),
])
def test_recovery_line_with_a_bad_count_or_missing_field_fails(name, line, message):
    result = parse_case(name, case_log(name, line), 0)
    assert not result.passed and result.failures == 1
    assert result.reason.startswith("reason line:") and message in result.reason, result.reason


def test_other_cases_keep_their_prose():
    assert parse_case("word_order", case_log("word_order", "1276 and 200 words in order on all eight pins"), 0).passed


def test_failed_recovery_case_keeps_its_own_reason():
    result = parse_case("clock_stall", "case clock_stall FAIL failures=3 bits=0 : die A at 42.4 us: x\n", 0)
    assert not result.passed and result.failures == 3 and result.reason == "die A at 42.4 us: x"


FAKE_CTRL = """module bsl_ctrl (
  input logic rst_n, input logic tx_clk, output logic tx_wclk, input logic tx_enable,
  input logic [7:0][15:0] tx_data, output logic tx_ready, input logic tx_go, output logic [7:0][7:0] ser_d,
  output logic det_start, input logic [15:0] det_therm, input logic det_rail_high, output logic [3:0] up_code,
  output logic [3:0] down_code, output logic tx_en,
  output logic mux_en, input logic rx_clk, input logic [7:0][1:0] rx_q, input logic [1:0] rx_edge_q,
  output logic rx_wclk, output logic [7:0][15:0] rx_data, output logic rx_valid, output logic [15:0] cal,
  output logic [15:0][5:0] trim, output logic [1:0][5:0] edge_trim, output logic [6:0] rx_skew,
  output logic [24:0] rx_skew_lines,
  output logic rx_ready, output logic link_fail, input logic pclk, input logic preset_n,
  input logic [7:0] paddr, input logic psel, input logic penable, input logic pwrite,
  input logic [31:0] pwdata, output logic [31:0] prdata, output logic pready, output logic pslverr);
  assign {tx_wclk, ser_d, det_start, tx_en, mux_en, rx_wclk, rx_data, rx_valid, cal, trim, edge_trim,
          rx_skew_lines, rx_ready, link_fail, pready, pslverr} = '0;
  assign rx_skew = 7'd9;
  assign tx_ready = 1'bz;
  assign up_code = {2'bxx, 2'b00};
  assign down_code = {1'b0, 1'bz, 2'b00};
  assign prdata = psel ? 32'h0000_00x0 : 32'd0;
endmodule
"""


def test_reset_test_counts_unknown_bits(tmp_path, monkeypatch):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "bsl_ctrl.sv").write_text(FAKE_CTRL)
    monkeypatch.setattr(logic, "RTL", rtl)
    unknown, checked, moves = logic.run_reset(tmp_path / "run")
    assert (unknown, checked, moves) == (8, 399, 0)   # tx_ready, two up_code bits, one down_code bit, four prdata bits


def fake_skew(tmp_path, monkeypatch, skew):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "bsl_ctrl.sv").write_text(FAKE_CTRL.replace("assign rx_skew = 7'd9;", f"assign rx_skew = {skew};"))
    monkeypatch.setattr(logic, "RTL", rtl)


def test_reset_test_counts_skew_moves_in_a_lane_reset(tmp_path, monkeypatch):
    fake_skew(tmp_path, monkeypatch, "rst_n ? 7'd9 : 7'd0")
    assert logic.run_reset(tmp_path / "run") == (8, 399, 2)   # down as rst_n falls, up as it rises


def test_lane_reset_at_setting_zero_fails(tmp_path, monkeypatch):
    fake_skew(tmp_path, monkeypatch, "7'd0")
    with pytest.raises(LogicError, match="rx_skew 0"):
        logic.run_reset(tmp_path / "run")


def test_lane_reset_result_must_be_read(tmp_path, monkeypatch):
    tb = tmp_path / "tb"
    tb.mkdir()
    source = (logic.TB / "bsl_reset_tb.sv").read_text()
    assert "reset skew_moves=" in source
    (tb / "bsl_reset_tb.sv").write_text(source.replace("reset skew_moves=", "reset moves="))
    monkeypatch.setattr(logic, "TB", tb)
    with pytest.raises(LogicError, match="lane reset result"):
        logic.run_reset(tmp_path / "run")


def test_reset_result_must_be_read(tmp_path, monkeypatch):
    silent = tmp_path / "silent_tb.sv"
    silent.write_text("module bsl_reset_tb; initial $finish; endmodule\n")
    monkeypatch.setattr(logic, "TB", tmp_path)
    silent.rename(tmp_path / "bsl_reset_tb.sv")
    with pytest.raises(LogicError, match="can't be read"):
        logic.run_reset(tmp_path / "run")


TRACE = """time_ns,die,signal,value,extra
0.000,A,rx_state,0
0.000,B,rx_state,0
0.000,A,up_code,15
0.000,A,down_code,15
0.000,B,rx_skew,0
500.000,A,rx_state,1
600.000,B,rx_state,1
500.000,A,up_code,5
500.000,A,down_code,6
900.000,B,rx_skew,1
1000.000,B,scan_errors,0,12
"""


def test_trace_is_read(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text(TRACE)
    series = read_trace(path)
    assert series[("A", "rx_state")] == [(0.0, 0), (0.5, 1)]
    assert series[("B", "rx_skew")][-1] == (0.9, 1)
    assert series[("A", "up_code")][-1] == (0.5, 5) and series[("A", "down_code")][-1] == (0.5, 6)


@pytest.mark.parametrize("text, message", [
    ("", "no trace header"),
    (TRACE.replace("500.000,A,up_code,5", "500.000,A,up_code,five"), "can't be read"),
    (TRACE.replace("500.000,A,down_code,6\n", ""), "too few steps"),
    (TRACE.replace("up_code", "seg_code"), "can't be read"),
    (TRACE.replace("900.000,B,rx_skew,1\n", ""), "too few steps"),
    (TRACE.replace("A,rx_state,1", "C,rx_state,1"), "can't be read"),
])
def test_garbled_trace_fails(tmp_path, text, message):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(TraceError, match=message):
        read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(TraceError, match="no trace file"):
        read_trace(tmp_path / "none.csv")
    assert training_trace.main([str(tmp_path / "none.csv"), str(tmp_path / "out.png")]) == 1


def test_each_run_is_timed_on_its_own(tmp_path):
    code, output, cpu, wall = logic.run_measured(
        [sys.executable, "-c", "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass\nprint('done')"],
        tmp_path)
    assert code == 0 and output.strip() == "done" and (tmp_path / "bench.log").read_text().strip() == "done"
    assert 0.38 < cpu < 0.75 and wall >= cpu * 0.5


def test_a_failing_run_keeps_its_exit_code(tmp_path):
    code, output, cpu, wall = logic.run_measured([sys.executable, "-c", "import sys; print('x'); sys.exit(3)"],
                                                 tmp_path)
    assert code == 3 and output.strip() == "x"
    result = parse_case("from_reset", output, code)
    assert not result.passed


def test_missing_verilator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "verilator" else "/usr/bin/" + tool)
    with pytest.raises(LogicError, match="verilator not found"):
        logic.compile_bench(tmp_path, logic.BENCH_TOP, simulator="verilator")


def test_unknown_simulator_is_refused(tmp_path):
    with pytest.raises(LogicError, match="no such simulator"):
        logic.compile_bench(tmp_path, logic.BENCH_TOP, simulator="nokit")


def test_each_simulator_runs_its_own_program(tmp_path):
    assert logic.Program("icarus", tmp_path / "b.vvp").command(["+case=x"]) == ["vvp", "-n", str(tmp_path / "b.vvp"),
                                                                               "+case=x"]
    assert logic.Program("verilator", tmp_path / "b").command(["+case=x"]) == [str(tmp_path / "b"), "+case=x"]


def test_verilator_options_stay_portable():
    assert not any("march" in option for option in logic.VERILATOR_OPTIONS)
    assert "--timing" in logic.VERILATOR_OPTIONS


def test_failed_compile_is_reported(tmp_path, monkeypatch):
    tb = tmp_path / "tb"
    tb.mkdir()
    (tb / "bsl_reset_tb.sv").write_text("module bsl_reset_tb; initial begin x = 1; end endmodule\n")
    monkeypatch.setattr(logic, "TB", tb)
    with pytest.raises(LogicError, match="iverilog failed"):
        logic.compile_bench(tmp_path / "run", logic.RESET_TOP)


# SIMULATORS AGREE
# The serialiser and clock path alone, in both simulators: every forwarded clock edge at the same time.
EDGES_TB = Path(__file__).resolve().parent / "cases" / "model_edges_tb.sv"
EDGE_SOURCES = [logic.MODEL / "rnm_serialiser.sv", logic.MODEL / "rnm_clockpath.sv", EDGES_TB]


def edges_log(tmp_path, simulator):
    folder = tmp_path / simulator
    folder.mkdir()
    if simulator == "icarus":
        build = ["iverilog", "-g2012", f"-I{logic.MODEL}", "-o", str(folder / "edges.vvp"), *map(str, EDGE_SOURCES)]
        run = ["vvp", "-n", str(folder / "edges.vvp")]
    else:
        build = ["verilator", *logic.VERILATOR_OPTIONS, "-j", "1", "--Mdir", str(folder), "-o", "edges",
                 "--top-module", "model_edges_tb", f"-I{logic.MODEL}", *map(str, EDGE_SOURCES)]
        run = [str(folder / "edges")]
    built = subprocess.run(build, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout[-2000:] + built.stderr[-2000:]
    ran = subprocess.run(run, capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stderr
    return [line for line in ran.stdout.splitlines() if line.split(" ")[0] in ("din", "rx_clk", "edges")]


def read_edges(lines):
    edges = {"din": [], "rx_clk": []}
    for line in lines:
        kind, *rest = line.split()
        if kind in edges:
            edges[kind].append((float(rest[0]), int(rest[1])))
    return edges


def test_simulators_agree_on_forwarded_clock(tmp_path):
    icarus = edges_log(tmp_path, "icarus")
    verilator = edges_log(tmp_path, "verilator")
    assert icarus[-1] == "edges din=86 rx_clk=80 pin0=45", icarus[-1]
    assert verilator == icarus

    edges = read_edges(icarus)
    din = edges["din"]
    assert [level for _, level in din] == [1, 0] * 43
    assert all(abs(later - earlier - 500.0) < 1e-6 for (earlier, _), (later, _) in zip(din, din[1:]))

    # Each rx_clk edge follows its own clock_din edge by the path delay, with jitter.
    delays = [clock - start for (start, _), (clock, _) in zip(din, edges["rx_clk"])]
    assert all(2400.0 < delay < 2900.0 for delay in delays)
    assert max(delays) - min(delays) > 10.0
    assert [level for _, level in edges["rx_clk"]] == [level for _, level in din[:80]]


def test_edge_log_read_in_order():
    edges = read_edges(["din 10.0 1", "rx_clk 1510.5 1", "din 510.0 0", "edges din=2 rx_clk=1 pin0=0"])
    assert edges == {"din": [(10.0, 1), (510.0, 0)], "rx_clk": [(1510.5, 1)]}


def test_report_prints_numbers_under_names(capsys):
    results = [parse_case("from_reset", PASS_LOG, 0),
               parse_case("overrange", "case overrange PASS failures=0 bits=0 : x\n", 0)]
    programs = {"typical": logic.Program("verilator", Path("bench_typical"), 61.2, 61.3)}
    logic.report_bench(results, True, programs, "verilator")
    printed = capsys.readouterr().out.splitlines()
    named = [line.split(" = ") for line in printed if " = " in line]
    assert {name for name, _ in named} >= {"cpu_seconds", "bits_checked", "failures", "overrange_flagged"}
    for name, value in named:
        float(value)
    assert "time compile typical: 61.2 CPU s, 61.3 s wall" in printed
    assert dict(named)["bits_checked"] == "51200" and dict(named)["failures"] == "0"


def test_drift_worst_is_the_larger_either_way():
    # unequal values in both orders and signs: the larger magnitude wins, sign kept
    worst = logic.check_drift(drift_line(a={"worst_even_ui": "0.02", "worst_odd_ui": "-0.09"},
                                         b={"worst_even_ui": "0.11", "worst_odd_ui": "-0.03"}))
    assert worst == {"A": -0.09, "B": 0.11}
    worst = logic.check_drift(drift_line(a={"worst_even_ui": "-0.09", "worst_odd_ui": "0.02"},
                                         b={"worst_even_ui": "-0.03", "worst_odd_ui": "0.11"}))
    assert worst == {"A": -0.09, "B": 0.11}


def test_drift_cases_are_in_the_bench():
    names = {case.name for case in logic.CASES}
    assert {"rail_drift", "temp_drift", "drift_worst"} <= names
    assert "drift" not in names
