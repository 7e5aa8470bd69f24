import pytest

from bigslope import lane_standin, model_eye

TEXT = """
package rnm_params;
  localparam real TABLE_GRID_PS = 10.0;
  localparam int TABLE_SAMPLES = 5;
  function automatic int det_stages(input int corner);
    case (corner)
      0: det_stages = 10;
      1: det_stages = 7;
      default: det_stages = 10;
    endcase
  endfunction
  function automatic real vref_mv(input int corner);
    case (corner)
      0: vref_mv = 200.5;
      1: vref_mv = 190.0;
      default: vref_mv = 200.5;
    endcase
  endfunction
  function automatic real clk_delay0_ps(input int corner);
    case (corner)
      default: clk_delay0_ps = 1234.0;
    endcase
  endfunction
  function automatic real clk_step_ps(input int corner);
    case (corner)
      1: clk_step_ps = 27.0;
      default: clk_step_ps = 17.0;
    endcase
  endfunction
  function automatic real clk_spread_ps(input int corner);
    case (corner)
      1: clk_spread_ps = -6.0;
      default: clk_spread_ps = -14.0;
    endcase
  endfunction
  function automatic real swing_mv(input int corner, input int code);
    swing_mv = 0.0;
    case (corner * 16 + code)
      5: swing_mv = 400.0;
      21: swing_mv = 380.0;
      default: ;
    endcase
  endfunction
"""


def table(name, corner_code, values, final):
    arms = "".join(f"        {index}: {name} = {value};\n" for index, value in enumerate(values))
    return (f"  function automatic real {name}(input int corner, input int code, input int index);\n"
            f"    case (corner * 16 + code)\n      {corner_code}: case (index)\n{arms}"
            f"        default: {name} = {final};\n      endcase\n      default: ;\n    endcase\n  endfunction\n")


def text_with_tables():
    parts = [TEXT]
    for kind in ("own_rise", "own_fall", "coupled_rise", "coupled_fall"):
        parts.append(table(f"{kind}_mv", 21, [0.0, 100.0, 300.0], 380.0 if kind.startswith("own") else 0.0))
    return "".join(parts)


def test_one_corner_is_read_back_with_full_tables():
    params = lane_standin.read_set(text_with_tables(), "slow")
    assert params["stages"] == 7 and params["vref_mv"] == 190.0
    assert params["clk_step_ps"] == 27.0 and params["clk_delay0_ps"] == 1234.0
    steps = params["steps"]
    assert steps["codes"] == [5] and steps["samples"] == 5
    assert steps["tables"][5]["own_rise"] == [0.0, 100.0, 300.0, 380.0, 380.0]
    assert steps["per_code"][5]["swing_mv"] == 380.0
    assert model_eye.Tables(params, 9).code == 5


def test_a_corner_without_tables_or_grid_fails():
    with pytest.raises(lane_standin.StandInError, match="step tables"):
        lane_standin.read_set(text_with_tables(), "typical")
    with pytest.raises(lane_standin.StandInError, match="TABLE_SAMPLES"):
        lane_standin.read_set(text_with_tables().replace("TABLE_SAMPLES", "SAMPLES"), "slow")


def test_only_a_set_marked_as_committed_is_read_again():
    fresh = {"steps": {}, "vref_mv": 200.0}
    assert lane_standin.full_set(fresh, "slow") is fresh
    full = lane_standin.full_set({"stand_in": "model/params.svh", "vref_mv": 1.0}, "slow")
    assert full["steps"]["samples"] == len(full["steps"]["tables"][9]["own_rise"])
    assert full["stand_in"] == "model/params.svh" and full["vref_mv"] != 1.0
    with pytest.raises(lane_standin.StandInError):
        lane_standin.full_set({"stand_in": "build/other.svh"}, "slow")
    with pytest.raises(KeyError):
        lane_standin.full_set({"stand_in": "model/params.svh"}, "nokit")
