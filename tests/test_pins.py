import pytest

from bigslope import spice
from bigslope.benches import pins


def test_capacitance_is_charge_over_swing_from_both_steps():
    found = {"q_clk_up": -14e-15, "q_clk_down": 10e-15}
    assert pins.capacitance(found, "clk", 1.2) == pytest.approx(10e-15)
    with pytest.raises(spice.SimulationError, match="opposite signs"):
        pins.capacitance({"q_clk_up": 12e-15, "q_clk_down": 12e-15}, "clk", 1.2)


def test_rising_capacitance_is_charge_to_mid_rail_over_half_the_swing():
    # 3 fC up to 0.6 V is 5 fF; dividing by the whole swing would give half that
    assert pins.rising_capacitance({"q_clk_rise": -3e-15}, "clk", 1.2) == pytest.approx(5e-15)
    assert pins.rising_capacitance({"q_clk_rise": 3e-15}, "clk", 1.2) == pytest.approx(5e-15)
    with pytest.raises(KeyError):
        pins.rising_capacitance({"q_clk_up": 3e-15}, "clk", 1.2)


def test_measures_cover_the_rising_half():
    lines = pins.charge_measures("clk", 1e-9)
    rise = [line for line in lines if "q_clk_rise" in line]
    assert len(rise) == 1
    # the step source crosses mid-swing half its edge after it starts
    assert f"to={1e-9 + pins.EDGE / 2:.4g}" in rise[0]
