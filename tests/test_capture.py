import numpy as np
import pytest

from bigslope import measure
from bigslope.benches import capture, clocksplit

STEP = 1e-12
TIME = np.arange(0, 12e-9, STEP)
HIGH = 1.2
LEVEL = 0.6


def steps(times, start=0):
    """A logic waveform that toggles at each of times, with 10 ps edges."""
    wave = np.full(TIME.size, float(start))
    level = start
    for when in times:
        level = 1 - level
        ramp = np.clip((TIME - when) / 10e-12 + 0.5, 0, 1)
        wave = np.where(TIME >= when - 5e-12, (1 - level) + (2 * level - 1) * ramp, wave)
    return wave * HIGH


def clock(period, delay, high_fraction=0.5):
    edges = []
    at = delay
    while at < TIME[-1] - period:
        edges += [at, at + high_fraction * period]
        at += period
    return steps(edges)


# BIT INDICES

def test_bit_index_of_edges_in_the_middle_of_bits():
    edges = 1e-9 + (np.arange(6) + 0.5) * 500e-12
    assert capture.bit_indices(edges, 1e-9, 500e-12).tolist() == [0, 1, 2, 3, 4, 5]


def test_bit_index_moves_with_the_first_bit():
    edges = 1e-9 + (np.arange(4) + 0.5) * 500e-12
    assert capture.bit_indices(edges, 0.5e-9, 500e-12).tolist() == [1, 2, 3, 4]


def test_edge_near_a_bit_boundary_fails():
    edges = np.array([1.25e-9, 1.96e-9])
    with pytest.raises(measure.MeasurementError):
        capture.bit_indices(edges, 1e-9, 500e-12)


def test_edge_before_the_first_bit_fails():
    with pytest.raises(measure.MeasurementError):
        capture.bit_indices(np.array([0.75e-9, 1.25e-9]), 1e-9, 500e-12)


@pytest.mark.parametrize("edges", [[], [2e-9, 1e-9], [1e-9, np.nan]])
def test_garbled_edges_fail(edges):
    with pytest.raises(measure.MeasurementError):
        capture.bit_indices(np.array(edges), 0.0, 500e-12)


# READ BITS

def test_read_takes_the_edge_the_given_cycles_on():
    rises = np.arange(1, 11) * 1e-9
    # output holds bit n between rises[n] + 200 ps and rises[n + 1] + 200 ps: 1, 0, 1, 1, 0, 0, 1, 0, 1
    bits = [0, 1, 0, 1, 1, 0, 0, 1, 0, 1]
    toggles = [rises[n] + 200e-12 for n in range(1, len(bits)) if bits[n] != bits[n - 1]]
    output = steps(toggles, start=bits[0])
    decisions = rises[:4]
    two = capture.read_bits(TIME, output, LEVEL, decisions, rises, 2, 100e-12)
    three = capture.read_bits(TIME, output, LEVEL, decisions, rises, 3, 100e-12)
    assert two.tolist() == [bits[n + 1] for n in range(4)]
    assert three.tolist() == [bits[n + 2] for n in range(4)]


def test_read_of_a_decision_between_rising_edges_counts_from_the_edge_before():
    rises = np.arange(1, 11) * 1e-9
    output = steps([3.2e-9], start=0)  # 1 from just after the third rising edge on
    read = capture.read_bits(TIME, output, LEVEL, np.array([1.5e-9]), rises, 2, 100e-12)
    assert read.tolist() == [0]
    read = capture.read_bits(TIME, output, LEVEL, np.array([1.5e-9]), rises, 3, 100e-12)
    assert read.tolist() == [1]


def test_read_past_the_last_edge_fails():
    rises = np.arange(1, 5) * 1e-9
    with pytest.raises(measure.MeasurementError):
        capture.read_bits(TIME, steps([]), LEVEL, np.array([3e-9]), rises, 2, 100e-12)


def test_read_of_a_bad_cycle_count_fails():
    rises = np.arange(1, 5) * 1e-9
    with pytest.raises(measure.MeasurementError):
        capture.read_bits(TIME, steps([]), LEVEL, np.array([1e-9]), rises, 0, 100e-12)


# CAPTURE MARGINS

def test_margins_of_a_flop_on_the_next_rising_edge():
    rises = np.arange(1, 11) * 1e-9
    data = steps(rises[:-1] + 300e-12)
    found = capture.capture_margins(TIME, data, LEVEL, rises, rises, 500e-12)
    assert found["setup"] == pytest.approx(700e-12, abs=2e-12)
    assert found["hold"] == pytest.approx(300e-12, abs=2e-12)
    assert found["delay_max"] == pytest.approx(300e-12, abs=2e-12)
    assert found["count"] == 9


@pytest.mark.parametrize("first, second", [(300e-12, 450e-12), (450e-12, 300e-12)])
def test_margins_take_the_worst_of_unequal_delays(first, second):
    rises = np.arange(1, 11) * 1e-9
    delays = [first if n % 2 == 0 else second for n in range(9)]
    data = steps([rises[n] + delays[n] for n in range(9)])
    found = capture.capture_margins(TIME, data, LEVEL, rises, rises, 500e-12)
    assert found["setup"] == pytest.approx(550e-12, abs=2e-12)
    assert found["hold"] == pytest.approx(300e-12, abs=2e-12)
    assert found["delay_max"] == pytest.approx(450e-12, abs=2e-12)
    assert found["delay_min"] == pytest.approx(300e-12, abs=2e-12)


def test_latch_closing_on_the_falling_edge_a_cycle_after_the_decision():
    rises = np.arange(1, 11) * 1e-9
    falls = rises + 500e-12
    decisions = falls  # the odd slicer fires as clk falls
    data = steps(decisions[:-1] + 600e-12)
    found = capture.capture_margins(TIME, data, LEVEL, decisions, falls, 500e-12)
    assert found["setup"] == pytest.approx(400e-12, abs=2e-12)
    assert found["hold"] == pytest.approx(600e-12, abs=2e-12)
    # a flop on the next rising edge would take the same decision 100 ps too early
    direct = capture.capture_margins(TIME, data, LEVEL, decisions, rises, 0.0)
    assert direct["setup"] == pytest.approx(-100e-12, abs=2e-12)


def test_still_decision_fails():
    rises = np.arange(1, 11) * 1e-9
    with pytest.raises(measure.MeasurementError):
        capture.capture_margins(TIME, steps([]), LEVEL, rises, rises, 500e-12)


def test_margins_need_two_decisions():
    with pytest.raises(measure.MeasurementError):
        capture.capture_margins(TIME, steps([1.3e-9]), LEVEL, np.array([1e-9]), np.array([2e-9]), 500e-12)


# CLOCK SPLIT DELAYS

def test_edge_delay_keeps_rising_and_falling_apart():
    source = clock(1e-9, 1e-9)
    # output rises 60 ps after the source rises and falls 90 ps after it falls
    edges = []
    for at in np.arange(1e-9, TIME[-1] - 1e-9, 1e-9):
        edges += [at + 60e-12, at + 500e-12 + 90e-12]
    output = steps(edges)
    window = (2e-9, 9e-9)
    rise = clocksplit.edge_delay(TIME, source, output, LEVEL, True, True, window, 400e-12)
    fall = clocksplit.edge_delay(TIME, source, output, LEVEL, False, False, window, 400e-12)
    assert rise == pytest.approx(60e-12, abs=2e-12)
    assert fall == pytest.approx(90e-12, abs=2e-12)


def test_split_delays_follow_the_inverted_output():
    source = clock(1e-9, 1e-9)
    true_edges, complement_edges = [], []
    for at in np.arange(1e-9, TIME[-1] - 1e-9, 1e-9):
        true_edges += [at + 100e-12, at + 600e-12]
        complement_edges += [at + 120e-12, at + 630e-12]
    found = clocksplit.split_delays(TIME, source, steps(true_edges), steps(complement_edges, start=1), LEVEL,
                                    (2e-9, 9e-9))
    assert found["clk_rise"] == pytest.approx(100e-12, abs=2e-12)
    assert found["clk_fall"] == pytest.approx(100e-12, abs=2e-12)
    assert found["clkb_rise"] == pytest.approx(120e-12, abs=2e-12)
    assert found["clkb_fall"] == pytest.approx(130e-12, abs=2e-12)


def test_missing_output_edge_fails():
    source = clock(1e-9, 1e-9)
    with pytest.raises(measure.MeasurementError):
        clocksplit.edge_delay(TIME, source, steps([]), LEVEL, True, True, (2e-9, 9e-9), 400e-12)


def test_empty_window_fails():
    source = clock(1e-9, 1e-9)
    with pytest.raises(measure.MeasurementError):
        clocksplit.edge_delay(TIME, source, source, LEVEL, True, True, (9e-9, 2e-9), 400e-12)


@pytest.mark.parametrize("data, pin, worst", [
    ({"clk_rise": 100e-12, "clk_fall": 110e-12}, {"clk_rise": 103e-12, "clk_fall": 105e-12}, -5e-12),
    ({"clk_rise": 110e-12, "clk_fall": 100e-12}, {"clk_rise": 105e-12, "clk_fall": 103e-12}, -5e-12),
    ({"clk_rise": 100e-12, "clk_fall": 100e-12}, {"clk_rise": 96e-12, "clk_fall": 107e-12}, 7e-12),
])
def test_difference_is_the_pin_split_less_the_data_split_and_keeps_its_sign(data, pin, worst):
    found, largest = clocksplit.differences(data, pin)
    assert largest == pytest.approx(worst, abs=1e-15)
    assert found["clk_rise"] == pytest.approx(pin["clk_rise"] - data["clk_rise"], abs=1e-15)


def test_differences_of_unlike_edges_fail():
    with pytest.raises(measure.MeasurementError):
        clocksplit.differences({"clk_rise": 1e-10}, {"clk_fall": 1e-10})
