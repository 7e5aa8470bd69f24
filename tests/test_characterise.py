import json
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bigslope import characterise, clockprobe, measure, model_params
from bigslope.benches.drive import DriveCode
from bigslope.characterise import CharacteriseError
from test_model_params import case_figures

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"


# TRIM TABLE

def moves(scale=1.0, share=1.0):
    """Bit moves, and the combined codes at share of their bits' sum."""
    bits = {1: 6.1, 2: 9.4, 4: 19.2, 8: 31.9, 16: 59.1}
    found = dict(bits)
    for code in (3, 12, 24, 31):
        found[code] = share * sum(value for bit, value in bits.items() if code & bit)
    return {code: value * scale for code, value in found.items()}


def test_trim_table_adds_bits_that_add():
    table = characterise.trim_table(moves())
    assert len(table) == 32 and table[0] == 0.0
    assert table[1] == 6.1 and table[16] == 59.1
    assert table[5] == pytest.approx(25.3)
    assert table[15] == pytest.approx(66.6)
    assert table[31] == pytest.approx(125.7)
    # not monotonic at the top bit, as measured
    assert table[16] < table[15]


def test_trim_table_follows_the_combined_codes_that_fall_short():
    table = characterise.trim_table(moves(share=0.8))
    assert table[12] == pytest.approx(0.8 * 51.1)
    assert table[15] == pytest.approx(0.8 * 66.6)
    assert table[30] == pytest.approx(0.8 * (9.4 + 19.2 + 31.9 + 59.1))
    assert table[2] == 9.4


def test_trim_table_scales_with_the_moves():
    single = characterise.trim_table(moves(share=0.9))
    double = characterise.trim_table(moves(2.0, share=0.9))
    assert np.allclose(np.array(double), 2 * np.array(single))


def test_trim_table_takes_an_extra_measured_code():
    found = moves() | {15: 60.0}
    assert characterise.trim_table(found)[15] == 60.0


@pytest.mark.parametrize("broken", [{16: None}, {31: None}, {8: -2.0}, {1: float("nan")}, {3: "1"}])
def test_trim_table_refuses_missing_or_bad_moves(broken):
    found = moves()
    for code, value in broken.items():
        if value is None:
            del found[code]
        else:
            found[code] = value
    with pytest.raises(CharacteriseError):
        characterise.trim_table(found)


def test_trim_code_cancels_the_offset_in_either_direction():
    table = {"lower": characterise.trim_table(moves()), "raise": characterise.trim_table(moves(0.5))}
    # a positive threshold is lowered by the pad-side bank (trim5 high)
    assert characterise.trim_code(table, 9.0) == 32 | 2
    # a negative one is raised by the reference-side bank, whose table is half as steep here
    assert characterise.trim_code(table, -9.0) == 4
    assert characterise.trim_code(table, 0.5) == 0


def test_bisection_steps_reach_the_resolution():
    for window in (16.0, 52.0, 201.0):
        steps = characterise.bisection_steps(window)
        assert window / 2 ** steps <= characterise.RESOLUTION_MV < window / 2 ** (steps - 1)


# STEP CODES

def test_step_codes_are_the_own_pair_alone():
    mapped = [5, 6, 7, 9, 11, 13, 15]
    assert characterise.step_codes(DriveCode(9, 9), mapped) == [9]
    assert characterise.step_codes(DriveCode(5, 6), mapped) == [5, 6]
    assert characterise.step_codes(DriveCode(6, 5), mapped) == [5, 6]
    assert characterise.step_codes(DriveCode(15, 15), mapped) == [15]
    for code in (DriveCode(8, 9), DriveCode(9, 8)):
        with pytest.raises(CharacteriseError, match="code 8"):
            characterise.step_codes(code, mapped)


def test_step_figures_carry_the_bench_names_in_mv():
    table = {name: 1.0 for name in ("clock_rise_ps", "clock_fall_ps", "pad_rise_ps", "pad_fall_ps", "far_rise_ps",
                                    "far_fall_ps", "ron_pd_ohm", "ron_pu_ohm", "vref_mv")}
    table.update({kind: np.array([0.0, 0.2, 0.4]) for kind in ("own_rise", "own_fall", "coupled_rise",
                                                               "coupled_fall")})
    found = characterise.step_figures({7: table}, 10.0, 3)
    assert found["own_rise_mv_code7_2"] == pytest.approx(400.0)
    assert found["vref_mv_code7"] == 1.0 and found["samples"] == 3


# SERIALISER

def test_serialiser_latency_counts_from_the_next_falling_edge():
    falls = [8e-9, 12e-9, 16e-9]
    # launch at 10 ns, the word loaded at 12 ns and its first bit out 1.5 ns later
    assert characterise.ser_latency(3.5e-9, 10e-9, falls) == pytest.approx(1.5e-9)
    assert characterise.ser_latency(3.5e-9, 10e-9, falls[::-1]) == pytest.approx(1.5e-9)
    with pytest.raises(CharacteriseError):
        characterise.ser_latency(3.5e-9, 17e-9, falls)
    with pytest.raises(CharacteriseError):
        characterise.ser_latency(1.0e-9, 10e-9, falls)


# DETECTOR

def test_detector_hold_is_the_last_therm_move_after_start():
    time = np.linspace(0, 12e-9, 12001)
    vdd = 1.2
    def rise(at):
        return vdd * np.clip((time - at) / 20e-12, 0.0, 1.0)

    tx_clk = rise(2e-9) - rise(4e-9) + rise(6e-9) - rise(8e-9) + rise(10e-9)
    start = rise(5e-9)
    therm = [rise(5.4e-9), rise(5.9e-9), np.zeros_like(time)]
    hold = characterise.detector_hold(time, start, tx_clk, therm, vdd)
    assert hold == pytest.approx(0.9e-9 + 18e-12 - 10e-12, abs=2e-12)
    with pytest.raises((CharacteriseError, measure.MeasurementError)):
        characterise.detector_hold(time, np.zeros_like(time), tx_clk, therm, vdd)


# CLOCK PATH

def test_near_moves_by_whole_periods():
    assert characterise.near(0.2e-9, 2.1e-9, 1e-9) == pytest.approx(2.2e-9)
    assert characterise.near(0.9e-9, 2.1e-9, 1e-9) == pytest.approx(1.9e-9)


def test_rail_slopes_known_answer_in_both_orders():
    # 2 ps/mV less delay and 0.03 ps/mV less step a setting for a higher rail, 60 mV either side of 1.2 V
    nominal = [2.30e-9, 2.30e-9 + 48 * 17e-12]
    rails = (1.14, 1.26)

    def case(rail):
        millivolts = (rail - 1.2) * 1e3
        zero = nominal[0] - 2e-12 * millivolts
        added = 48 * (17e-12 - 0.03e-12 * millivolts)
        return [zero % 1e-9, (zero + added) % 1e-9]

    found = characterise.rail_slopes([case(rail) for rail in rails], nominal, rails)
    assert found["rail_ps_per_mv"] == pytest.approx(2.0, rel=1e-6)
    assert found["step_ps_per_mv"] == pytest.approx(-0.03, rel=1e-6)
    swapped = characterise.rail_slopes([case(rail) for rail in rails[::-1]], nominal, rails[::-1])
    assert swapped == pytest.approx(found)


@pytest.mark.parametrize("delays, rails", [([[1e-10, 2e-10]], (1.14, 1.26)),
                                           ([[1e-10, 2e-10], [1e-10, 2e-10]], (1.2, 1.2)),
                                           ([[1e-10, float("nan")], [1e-10, 2e-10]], (1.14, 1.26)),
                                           ([[1e-10], [1e-10, 2e-10]], (1.14, 1.26))])
def test_rail_slopes_refuse_broken_cases(delays, rails):
    with pytest.raises(CharacteriseError):
        characterise.rail_slopes(delays, [2e-9, 3e-9], rails)


def sweep_waves(delays, period=1e-9):
    """Clock pad rising every period from 1 ns and rclk following it by each window's delay."""
    time = np.arange(0, 30e-9, 1e-12)
    pad = np.where(((time - 1e-9) % period) < period / 2, 0.4, 0.0) * (time >= 1e-9)
    shift = np.full_like(time, delays[0])
    for window, delay in enumerate(delays):
        start = characterise.clockpath.SWEEP_START + window * characterise.clockpath.HOLD_CYCLES * period
        shift[time >= start + 0.3e-9] = delay
    clock = np.where(((time - 1e-9 - shift) % period) < period / 2, 1.2, 0.0) * (time >= 1e-9 + shift)
    return time, pad, clock


def test_pad_delays_read_each_window_modulo_the_period():
    windows = [characterise.clockpath.SWEEP_START + index * characterise.clockpath.HOLD_CYCLES * 1e-9
               for index in range(2)]
    time, pad, clock = sweep_waves([2.3e-9, 3.1e-9])
    found = characterise.pad_delays(time, pad, clock, 0.2, 1.2, windows)
    assert found == pytest.approx([0.3e-9, 0.1e-9], abs=2e-12)
    time, pad, clock = sweep_waves([3.1e-9, 2.3e-9])
    found = characterise.pad_delays(time, pad, clock, 0.2, 1.2, windows)
    assert found == pytest.approx([0.1e-9, 0.3e-9], abs=2e-12)


def test_pad_delays_fail_without_clock_edges():
    windows = [characterise.clockpath.SWEEP_START]
    time, pad, clock = sweep_waves([2.3e-9])
    with pytest.raises((CharacteriseError, measure.MeasurementError)):
        characterise.pad_delays(time, pad, np.zeros_like(clock), 0.2, 1.2, windows)
    with pytest.raises(CharacteriseError):
        characterise.pad_delays(time, pad, np.where(time < 6.5e-9, clock, 0.0), 0.2, 1.2, windows)


def test_rail_deck_moves_only_the_rx_rail_and_sweeps_the_trim():
    loads = {"ohm": 100.0, "farad": 1e-12, "flop_farad": 2e-15}
    text = characterise.rx_rail_deck(clockprobe.clock_body(DriveCode(9, 9), 0, loads), 1.26)
    assert "vrxdd rxvdd_pkg 0 1.26" in text and "vtxdd txvdd_pkg 0 {vdd}" in text
    assert ".nodeset v(rxhi)=1.26" in text
    assert "TRIM SWEEP" in text and "pwl(" in text
    with pytest.raises(CharacteriseError):
        characterise.rx_rail_deck("* no clock receiver here", 1.26)


def test_clock_path_places_the_clock_against_the_eye():
    clock = {"offset_even_ui": 0.1, "offset_odd_ui": 0.06, "clk_step_ps": 17.0}
    own = {"data_pad_ps": 700.0, "clock_pad_ps": 380.0}
    found = characterise.clock_path(clock, {"rail_ps_per_mv": 2.0, "step_ps_per_mv": -0.03}, own)
    assert found["clk_delay0_ps"] == pytest.approx((50.0 + 700.0 - 380.0) % 500.0 + 1000.0)
    assert found["clk_spread_ps"] == pytest.approx(-20.0)
    assert found["rail_ps_per_mv"] == 2.0
    with pytest.raises(CharacteriseError):
        characterise.clock_path(clock | {"clk_step_ps": -1.0}, {}, own)


@pytest.mark.parametrize("path0, placed", [(1370.0, 1370.0), (1870.0, 1870.0), (2360.0, 1370.0), (2880.0, 1870.0)])
def test_clock_path_keeps_the_crossing_direction_of_the_whole_delay(path0, placed):
    clock = {"offset_even_ui": 0.1, "offset_odd_ui": 0.06, "clk_step_ps": 17.0}
    own = {"data_pad_ps": 700.0, "clock_pad_ps": 380.0}
    found = characterise.clock_path(clock, {}, own, path0)
    assert found["clk_delay0_ps"] == pytest.approx(placed)


# TEMPERATURE

def test_shifted_corner_appends_a_temperature_line(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.temp 25\n.param vdd=1.2\n")
    corner = SimpleNamespace(header=header, netlist=tmp_path / "cells.spice", name="typical", process="tt", vdd=1.2,
                             vddq=0.4, temp=25.0, seed="")
    hot = characterise.Shifted(corner, 105, tmp_path / "hot")
    lines = hot.header.read_text().splitlines()
    assert lines[-1] == ".temp 105" and ".temp 25" in lines
    assert hot.temp == 105.0 and hot.vdd == 1.2 and hot.name == "typical_105c"
    assert header.read_text().endswith(".param vdd=1.2\n")
    with pytest.raises(CharacteriseError):
        characterise.Shifted(corner, 400, tmp_path / "oven")


# WRITING

def written_set(corner="typical", temp=25.0):
    params = model_params.derive(case_figures(), ["typical"])["typical"]
    params["trim_table"] = {"lower": characterise.trim_table(moves()), "raise": characterise.trim_table(moves(0.8))}
    params["corner"] = corner
    params["temp_c"] = temp
    return params


def test_written_sets_reach_the_model(tmp_path):
    sets = {0: written_set(), 3: written_set("typical_105c", 105.0)}
    path = characterise.write_params(sets, tmp_path / "params.svh", ["test"])
    text = path.read_text()
    assert text.startswith("// Generated by python3 -m bigslope.characterise; do not edit.")
    assert "// Set 3: typical_105c at 105 C" in text
    assert "      3: temp_c = 105.0;" in text
    # pad-side bank 1 and reference-side bank 0 of set 0, code 16
    assert f"      {(0 * 2 + 1) * 32 + 16}: trim_mv = 59.1;" in text
    assert f"      {(0 * 2 + 0) * 32 + 16}: trim_mv = 47.28;" in text


def test_clock_sampler_table_is_written_apart_from_the_slicer_table(tmp_path):
    params = written_set()
    params["edge_offset_mv"] = -2.25
    params["edge_trim_table"] = {"lower": characterise.trim_table(moves(2.0)),
                                 "raise": characterise.trim_table(moves(1.5))}
    text = characterise.write_params({0: params}, tmp_path / "params.svh", ["test"]).read_text()
    # code 16 of the pad-side bank 1 and the reference-side bank 0
    assert f"      {(0 * 2 + 1) * 32 + 16}: edge_trim_mv = 118.2;" in text
    assert f"      {(0 * 2 + 0) * 32 + 16}: edge_trim_mv = 88.65;" in text
    assert f"      {(0 * 2 + 1) * 32 + 16}: trim_mv = 59.1;" in text
    assert "      0: edge_offset_mv = -2.25;" in text


@pytest.mark.parametrize("key, value", [("edge_trim_table", None), ("edge_trim_table", {"lower": [0.0] * 32}),
                                        ("edge_trim_table", {"lower": [0.0] * 31, "raise": [0.0] * 32}),
                                        ("edge_trim_table", {"lower": [0.0] + [float("nan")] * 31,
                                                             "raise": [0.0] * 32}),
                                        ("edge_offset_mv", None)])
def test_missing_or_broken_clock_sampler_table_fails(tmp_path, key, value):
    params = written_set()
    if value is None:
        del params[key]
    else:
        params[key] = value
    with pytest.raises(model_params.ParamsError, match=key):
        characterise.write_params({0: params}, tmp_path / "params.svh", ["test"])


def test_sets_round_trip_through_json(tmp_path):
    sets = {1: written_set("slow", 105.0)}
    (tmp_path / "sets.json").write_text(json.dumps(sets, default=float))
    loaded = model_params.load_set(tmp_path / "sets.json", 1)
    assert sorted(loaded["steps"]["tables"]) == sorted(sets[1]["steps"]["tables"])
    assert model_params.render({1: loaded}, "python3 -m bigslope.model_params", []) == \
        model_params.render(sets, "python3 -m bigslope.model_params", [])
    with pytest.raises(model_params.ParamsError):
        model_params.load_set(tmp_path / "sets.json", 2)
    (tmp_path / "broken.json").write_text("{not json")
    with pytest.raises(model_params.ParamsError):
        model_params.load_set(tmp_path / "broken.json", 1)


# TX TIMING

def ld_clk_wave(period=4e-9, first=6.2e-9, stop=24e-9):
    time = np.arange(0, stop, 1e-12)
    phase = (time - first) % period
    return time, np.where((time >= first) & (phase < period / 2), 1.2, 0.0)


def test_ld_clk_edges_rising_carried_on_and_falling():
    time, wave = ld_clk_wave()
    rises, falls = characterise.ld_clk_edges(time, wave, 1.2, 24e-9)
    assert rises[:5] == pytest.approx([6.2e-9, 10.2e-9, 14.2e-9, 18.2e-9, 22.2e-9], abs=2e-12)
    assert rises[5] == pytest.approx(26.2e-9, abs=2e-12) and len(rises) == 45
    assert falls[:2] == pytest.approx([8.2e-9, 12.2e-9], abs=2e-12)


@pytest.mark.parametrize("period, stop", [(4.5e-9, 30e-9), (4e-9, 16e-9)])
def test_ld_clk_edges_refuse_a_wrong_period_or_too_few_edges(period, stop):
    time, wave = ld_clk_wave(period, stop=stop)
    with pytest.raises(CharacteriseError):
        characterise.ld_clk_edges(time, wave, 1.2, stop)


def test_launch_deck_holds_one_serialiser():
    text = characterise.launch_body()
    instances = [line for line in text.splitlines() if line.startswith("x") and line.endswith(" ser8to1")]
    assert len(instances) == 1 and "rshunt" in text


# CLOCK PATH AGAINST TEMPERATURE

def test_other_temperature_is_the_far_end():
    assert characterise.other_temp(25.0) == 105.0
    assert characterise.other_temp(-40.0) == 105.0
    assert characterise.other_temp(105.0) == -40.0


def test_temperature_coefficient_in_both_orders():
    # 2000 ps at 25 C and 2080 ps at 105 C: 4 percent over 80 degrees
    assert characterise.temp_coefficient(2000.0, 25.0, 2080.0, 105.0) == pytest.approx(0.05)
    # the same path seen from the hot end, and a cold run that is faster
    assert characterise.temp_coefficient(2080.0, 105.0, 2000.0, 25.0) == pytest.approx(100 * (2000 / 2080 - 1) / -80)
    assert characterise.temp_coefficient(1900.0, -40.0, 2033.0, 105.0) == pytest.approx(100 * 133 / 1900 / 145)


def test_temperature_coefficient_takes_the_nearest_period():
    # a start-up pulse lost in the second deck leaves its delay one 1 ns period short
    assert characterise.temp_coefficient(2000.0, 25.0, 1080.0, 105.0) == pytest.approx(0.05)


@pytest.mark.parametrize("values", [(0.0, 25.0, 2000.0, 105.0), (2000.0, 25.0, float("nan"), 105.0),
                                    (2000.0, 25.0, 2010.0, 25.0), (2000.0, 25.0, None, 105.0)])
def test_temperature_coefficient_refuses_bad_runs(values):
    with pytest.raises(CharacteriseError):
        characterise.temp_coefficient(*values)


def test_missing_temperature_deck_fails(tmp_path):
    with pytest.raises(CharacteriseError):
        characterise.clock_deck_delay(tmp_path / "clock48_105c" / "clock.txt")


def test_clock_deck_delay_pairs_pad_and_clock_edges(tmp_path):
    time = np.arange(0, 20e-9, 1e-12)
    # pad rising through vref at 0.25 ns and every ns on, rclk 2.3 ns after each
    pad = 0.2 - 0.2 * np.cos(2 * np.pi * 1e9 * time)
    clock = np.where(np.sin(2 * np.pi * 1e9 * (time - 2.55e-9)) > 0, 1.2, 0.0) * (time > 2.55e-9)
    columns = [time, pad, time, clock, time, 1.2 - clock, time, np.full_like(time, 0.2)]
    np.savetxt(tmp_path / "clock.txt", np.column_stack(columns))
    assert characterise.clock_deck_delay(tmp_path / "clock.txt") == pytest.approx(2.3e-9, abs=2e-12)


def test_set_without_a_temperature_run_is_refused(tmp_path):
    params = written_set()
    for key in ("clock_temp_pct_per_c", "clk_path0_ps"):
        broken = dict(params)
        del broken[key]
        with pytest.raises(model_params.ParamsError):
            model_params.render({0: broken}, "python3 -m bigslope.model_params", [])
        (tmp_path / "sets.json").write_text(json.dumps({"0": broken}, default=float))
        with pytest.raises(model_params.ParamsError):
            model_params.load_set(tmp_path / "sets.json", 0)


def test_written_coefficient_reaches_params(tmp_path):
    params = dict(written_set(), clock_temp_pct_per_c=0.0345, clk_path0_ps=1812.5)
    params.pop("clock_temp_assumed")
    text = model_params.render({0: params}, "python3 -m bigslope.model_params", [])
    assert "      0: clock_temp_pct = 0.0345;" in text
    assert "      0: clk_path0_ps = 1812.5;" in text
    assert "review E2" not in text
