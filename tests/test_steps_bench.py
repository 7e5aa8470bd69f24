from pathlib import Path

import numpy as np
import pytest

from bigslope import measure
from bigslope.benches import steps

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
VDDQ = 0.4
STEP = 1e-12


# CODES

MAP_CODES = [5, 6, 7, 8, 9, 11, 13, 14, 15]


def test_codes_of_the_map_with_make_before_break_unions_of_each_half():
    # ups 15 11 9 8 7 6 5 and downs 15 11 9 8 7 6; 13 is 9 | 5 (ups) and 14 is 6 | 8 (either half), while
    # 12 would need 4 | 8 and 4 is no code of either half, and 10 would need 10 or 2 | 8
    assert steps.map_codes((ROOT / "tests" / "cases" / "pvt_map_codes.sv").read_text()) == MAP_CODES


def test_unions_stay_within_each_half():
    # 3 | 12 = 15 would appear only if an up and a down were joined
    text = "function automatic logic [7:0] codes(input logic [4:0] s, input logic r); " \
           "case (s) 5'd0: codes = {4'd3, 4'd12}; default: codes = {4'd1, 4'd12}; endcase endfunction"
    assert steps.map_codes(text) == [1, 3, 12]


def test_codes_of_the_committed_map():
    assert steps.map_codes((ROOT / "rtl" / "pvt_map.sv").read_text()) == MAP_CODES


def test_map_without_codes_function_fails():
    with pytest.raises(steps.BenchError, match="codes function"):
        steps.map_codes("module pvt_map; endmodule")
    old = "function automatic logic [3:0] units(input logic [4:0] s); units = 4'd6; endfunction"
    with pytest.raises(steps.BenchError, match="codes function"):
        steps.map_codes(old)


@pytest.mark.parametrize("case", ["codes = {4'd0, 4'd6};", "codes = {4'd5, 4'd16};"])
def test_map_with_a_code_out_of_range_fails(case):
    text = f"function automatic logic [7:0] codes(input logic [4:0] s, input logic r); {case} endfunction"
    with pytest.raises(steps.BenchError, match="gives codes"):
        steps.map_codes(text)


@pytest.mark.parametrize("case", ["codes = {4'd5, 6};", "codes = 4'd5;", "codes = {4'd5, 4'd6, 4'd7};", ""])
def test_map_with_a_code_outside_a_pair_fails(case):
    text = f"function automatic logic [7:0] codes(input logic [4:0] s, input logic r); {case} endfunction"
    with pytest.raises(steps.BenchError, match="pairs"):
        steps.map_codes(text)


# TABLES

def ramp(time, start, length, low, high):
    return low + (high - low) * np.clip((time - start) / length, 0, 1)


def waves(far_delay=300e-12, clock_delay=330e-12, coupled_mv=12.0):
    """din steps as the bench drives them, far ends as delayed ramps of known size."""
    time = np.arange(0, steps.STOP, STEP)
    middle_fall = steps.MIDDLE_RISE + steps.HOLD
    outer_fall = steps.OUTER_RISE + steps.HOLD

    def din(rise, fall):
        return ramp(time, rise, 40e-12, 0, VDD) - ramp(time, fall, 40e-12, 0, VDD)

    din0 = din(steps.OUTER_RISE, outer_fall)
    din1 = din(steps.MIDDLE_RISE, middle_fall)
    dinc = din(steps.MIDDLE_RISE, middle_fall)
    # din crosses mid-swing 20 ps after its PWL corner
    far1 = (ramp(time, steps.MIDDLE_RISE + 20e-12 + far_delay, 100e-12, 0, VDDQ)
            - ramp(time, middle_fall + 20e-12 + far_delay, 100e-12, 0, VDDQ))
    bump = coupled_mv * 1e-3 * (ramp(time, steps.OUTER_RISE + 20e-12 + far_delay, 100e-12, 0, 1)
                                - ramp(time, steps.OUTER_RISE + 20e-12 + far_delay + 200e-12, 100e-12, 0, 1))
    far1 = far1 + bump
    cfar = (ramp(time, steps.MIDDLE_RISE + 20e-12 + clock_delay - 50e-12, 100e-12, 0, VDDQ)
            - ramp(time, middle_fall + 20e-12 + clock_delay - 50e-12, 100e-12, 0, VDDQ))
    vref = np.full(time.size, VDDQ / 2)
    return time, [din0, din1, dinc, far1, cfar, vref, far1]


def test_tables_of_known_ramps():
    time, found = waves()
    result = steps.tables(time, found, VDD, VDDQ)
    # the own rise starts 300 ps after din and takes 100 ps
    index = int(round(350e-12 / steps.GRID))
    assert result["own_rise"][index] == pytest.approx(VDDQ / 2, abs=1e-4)
    assert result["own_rise"][0] == pytest.approx(0, abs=1e-6)
    assert result["own_rise"][-1] == pytest.approx(VDDQ, abs=1e-6)
    assert result["own_fall"][index] == pytest.approx(VDDQ / 2, abs=1e-4)
    assert result["coupled_rise"][index] == pytest.approx(0.006, abs=1e-4)
    assert max(result["coupled_rise"]) == pytest.approx(0.012, abs=1e-4)
    assert result["clock_rise_ps"] == pytest.approx(330, abs=0.5)
    assert result["clock_fall_ps"] == pytest.approx(330, abs=0.5)
    assert result["far_rise_ps"] == pytest.approx(60, abs=0.5)


def test_clock_later_than_data_is_seen():
    time, found = waves(far_delay=300e-12, clock_delay=420e-12)
    result = steps.tables(time, found, VDD, VDDQ)
    assert result["clock_rise_ps"] == pytest.approx(420, abs=0.5)


def test_unsettled_step_fails():
    time, found = waves()
    found[3] = found[3] + 0.1 * np.clip((time - steps.MIDDLE_RISE) / steps.HOLD, 0, 1)
    with pytest.raises(steps.BenchError, match="still moves"):
        steps.tables(time, found, VDD, VDDQ)


def test_missing_din_step_fails():
    time, found = waves()
    found[1] = np.zeros(time.size)
    with pytest.raises((steps.BenchError, measure.MeasurementError)):
        steps.tables(time, found, VDD, VDDQ)


def test_deck_loads_the_clock_line_with_the_clock_samplers():
    class Corner:
        vdd, vddq = 1.2, 0.4

    text = steps.body(Corner(), [7], 30e-15)
    assert "cslicers1 far1 0 6e-14" in text and "cslicersc cfar 0 6e-14" in text
    assert "cslicers_clk clk 0 1.305e-13" in text and "ccaptures_clkb clkb 0 1.188e-13" in text
