from pathlib import Path

import numpy as np
import pytest

from bigslope import spice
from bigslope.benches import clkrep, clkrx

CASES = Path(__file__).parent / "cases"
PS = 1e-12
TIME = np.arange(0, 6000) * PS
EDGE = 20 * PS


def clock(rises, falls, low=0.0, high=1.2, start_high=False):
    """A trapezoid clock with its 50 percent crossings at the given times."""
    level = np.full(TIME.shape, high if start_high else low)
    for when, (begin, end) in sorted([(t, (low, high)) for t in rises] + [(t, (high, low)) for t in falls]):
        ramp = np.clip((TIME - (when - EDGE / 2)) / EDGE, 0, 1)
        after = TIME >= when - EDGE / 2
        level[after] = begin + (end - begin) * ramp[after]
    return level


def pad_and_clock(rise_delay, fall_delay, clkb_rise_shift=0.0, clkb_fall_shift=0.0):
    rises = np.arange(500, 6000, 1000) * PS
    falls = rises + 500 * PS
    pad = clock(rises, falls, high=0.4)
    clk_rises, clk_falls = rises + rise_delay, falls + fall_delay
    clk = clock(clk_rises[clk_rises < 5900 * PS], clk_falls[clk_falls < 5900 * PS])
    clkb_falls, clkb_rises = clk_rises + clkb_fall_shift, clk_falls + clkb_rise_shift
    clkb = clock(clkb_rises[clkb_rises < 5900 * PS], clkb_falls[clkb_falls < 5900 * PS], start_high=True)
    return pad, clk, clkb


def test_crossings_interpolate_and_keep_direction():
    ramp = np.linspace(0, 1, 11)
    time = np.linspace(0, 10, 11)
    assert clkrx.crossings(time, ramp, 0.25, True) == pytest.approx([2.5])
    assert clkrx.crossings(time, ramp, 0.25, False).size == 0
    assert clkrx.crossings(time, ramp[::-1], 0.25, False) == pytest.approx([7.5])


def test_duty_sign():
    rises = np.arange(0, 5000, 1000) * PS + 100 * PS
    long_high = clock(rises, rises + 600 * PS)
    edges = clkrx.crossings(TIME, long_high, 0.6, True), clkrx.crossings(TIME, long_high, 0.6, False)
    assert clkrx.duty(*edges) == pytest.approx(200 * PS, abs=0.5 * PS)
    assert clkrx.duty(edges[1], edges[0]) == pytest.approx(-200 * PS, abs=0.5 * PS)


def test_clock_figures_known_delays():
    pad, clk, clkb = pad_and_clock(300 * PS, 340 * PS, clkb_rise_shift=-25 * PS, clkb_fall_shift=10 * PS)
    vref = np.full(TIME.shape, 0.2)
    figures = clkrx.clock_figures(TIME, pad, vref, clk, clkb, 1.2, 0.0)
    assert figures["delay"] == pytest.approx(300 * PS, abs=0.5 * PS)
    assert figures["delay_fall"] == pytest.approx(340 * PS, abs=0.5 * PS)
    assert figures["duty_error"] == pytest.approx(80 * PS, abs=0.5 * PS)
    assert figures["pad_duty_error"] == pytest.approx(0.0, abs=0.5 * PS)
    assert figures["skew"] == pytest.approx(-25 * PS, abs=0.5 * PS)


def test_skew_picks_larger_in_either_order():
    for rise_shift, fall_shift, worst in ((-25, 10, -25), (25, -10, 25), (5, -30, -30), (-5, 30, 30)):
        _, clk, clkb = pad_and_clock(300 * PS, 300 * PS, rise_shift * PS, fall_shift * PS)
        clk_edges = clkrx.crossings(TIME, clk, 0.6, True), clkrx.crossings(TIME, clk, 0.6, False)
        clkb_edges = clkrx.crossings(TIME, clkb, 0.6, True), clkrx.crossings(TIME, clkb, 0.6, False)
        assert clkrx.skew(*clk_edges, *clkb_edges) == pytest.approx(worst * PS, abs=0.5 * PS)


def test_flat_clock_fails():
    pad, _, clkb = pad_and_clock(300 * PS, 300 * PS)
    flat = np.zeros(TIME.shape)
    with pytest.raises(spice.SimulationError, match="does not toggle"):
        clkrx.clock_figures(TIME, pad, np.full(TIME.shape, 0.2), flat, clkb, 1.2, 0.0)


def test_garbled_waveform_fails():
    with pytest.raises(spice.SimulationError):
        clkrx.crossings(TIME[:10], np.zeros(20), 0.5, True)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "clock_truncated.txt", 5)
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.read_wrdata(CASES / "no_such_clock.txt", 5)


def test_pad_capacitance_from_charge():
    rises = np.arange(500, 6000, 1000) * PS
    pad = clock(rises, rises + 500 * PS, high=0.4)
    current = 20e-15 * np.gradient(pad, TIME)
    assert clkrx.pad_capacitance(TIME, pad, current, 0.4, 0.0) == pytest.approx(20e-15, rel=0.02)


def test_replica_figures_known_delays():
    rises = np.arange(300, 6000, 1000) * PS
    falls = rises + 500 * PS
    clk_in = clock(rises, falls)
    clk_out = clock(rises + 420 * PS, falls + 400 * PS)
    far = clock(rises + 150 * PS, falls + 150 * PS, high=0.4)
    clk_pin = clock(rises, falls)
    pad = clock(rises + 120 * PS, falls + 120 * PS, high=0.4)
    clk = clock(rises + 120 * PS + 390 * PS, falls + 120 * PS + 430 * PS)
    vref = np.full(TIME.shape, 0.2)
    waves = [clk_in, far, vref, clk_out, clk_pin, pad, vref, clk, 1.2 - clk]
    figures = clkrep.replica_figures(TIME, waves, 1.2, 0.0)
    assert figures["delay"] == pytest.approx(420 * PS, abs=0.5 * PS)
    assert figures["delay_fall"] == pytest.approx(400 * PS, abs=0.5 * PS)
    assert figures["low_swing"] == pytest.approx(150 * PS, abs=0.5 * PS)
    assert figures["receiver"] == pytest.approx(390 * PS, abs=0.5 * PS)
    assert figures["replica_error"] == pytest.approx(30 * PS, abs=0.5 * PS)
    assert figures["replica_error_fall"] == pytest.approx(-30 * PS, abs=0.5 * PS)
    assert figures["duty_error"] == pytest.approx(-40 * PS, abs=0.5 * PS)
