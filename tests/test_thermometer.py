import math

import pytest

from bigslope.thermometer import ThermometerError, count, held_time

VDD = 1.2


def levels(ones, high=1.15, low=0.03):
    return [high if index < ones else low for index in range(16)]


@pytest.mark.parametrize("ones", [0, 1, 7, 10, 14, 16])
def test_known_codes(ones):
    assert count(levels(ones), VDD) == ones


def test_threshold_follows_vdd():
    # 0.8 V is a 1 on a 1.14 V rail and unresolved on a 2.4 V one
    assert count([0.8] * 3 + [0.1] * 13, 1.14) == 3
    with pytest.raises(ThermometerError, match="unresolved"):
        count([0.8] * 3 + [0.1] * 13, 2.4)


def test_single_bubble_counts_the_ones():
    bubble = levels(10)
    bubble[8] = 0.02
    bubble[10] = 1.18
    assert count(bubble, VDD) == 10
    low_bubble = levels(7)
    low_bubble[3] = 0.0
    assert count(low_bubble, VDD) == 6


@pytest.mark.parametrize("garbled, message", [
    (levels(10)[:15], "expected 16 levels, got 15"),
    (levels(10) + [0.0], "expected 16 levels, got 17"),
    (levels(4)[:5] + ["1.2"] + levels(4)[6:], "therm5 is not a number"),
    (levels(4)[:2] + [math.nan] + levels(4)[3:], "therm2 is not a number"),
    (levels(4)[:9] + [None] + levels(4)[10:], "therm9 is not a number"),
    (levels(10)[:10] + [0.6] + levels(10)[11:], "therm10 unresolved"),
    (levels(10)[:9] + [0.4] + levels(10)[10:], "therm9 unresolved"),
])
def test_garbled_input_fails(garbled, message):
    with pytest.raises(ThermometerError, match=message):
        count(garbled, VDD)


def test_bad_vdd_and_missing_levels_fail():
    with pytest.raises(ThermometerError, match="vdd"):
        count(levels(3), 0)
    with pytest.raises(ThermometerError, match="sequence"):
        count(None, VDD)


def ramps(time, at, vdd=VDD, width=0.1):
    return [min(max((t - at) / width, 0.0), 1.0) * vdd for t in time]


def test_held_time_is_the_last_output_to_settle():
    time = [0.01 * step for step in range(401)]
    early, late = ramps(time, 1.0), ramps(time, 2.5)
    # the late ramp leaves the 10-90 band at 2.5 + 0.09
    assert held_time(time, [early, late], VDD, 0.5, 3.5) == pytest.approx(2.58, abs=0.011)
    assert held_time(time, [late, early], VDD, 0.5, 3.5) == pytest.approx(2.58, abs=0.011)
    assert held_time(time, [early], VDD, 0.5, 3.5) == pytest.approx(1.08, abs=0.011)


def test_held_time_of_quiet_outputs_is_the_window_start():
    time = [0.01 * step for step in range(101)]
    assert held_time(time, [[0.0] * 101, [VDD] * 101], VDD, 0.2, 0.9) == 0.2


def test_held_time_rejects_bad_waves():
    time = [0.01 * step for step in range(101)]
    with pytest.raises(ThermometerError, match="does not match"):
        held_time(time, [[0.0] * 100], VDD, 0.2, 0.9)
    with pytest.raises(ThermometerError, match="non-number"):
        held_time(time, [[0.0] * 100 + [math.nan]], VDD, 0.2, 0.9)
    with pytest.raises(ThermometerError, match="outside"):
        held_time(time, [[0.0] * 101], VDD, 0.2, 1.5)
