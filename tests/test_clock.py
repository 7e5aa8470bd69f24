import re
from pathlib import Path

import numpy as np
import pytest

from bigslope import spice
from bigslope.benches import clkrx, clkrx_noise, clkrx_walk
from bigslope.benches.drive import DriveCode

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


def test_clock_shape_known_figures():
    pad, clk, clkb = pad_and_clock(300 * PS, 340 * PS, clkb_rise_shift=-25 * PS, clkb_fall_shift=10 * PS)
    figures = clkrx.clock_shape(clkrx.clock_edges(TIME, pad, np.full(TIME.shape, 0.2), clk, clkb, 1.2), 0.0)
    assert figures["duty_error"] == pytest.approx(80 * PS, abs=0.5 * PS)
    assert figures["pad_duty_error"] == pytest.approx(0.0, abs=0.5 * PS)
    assert figures["skew"] == pytest.approx(-25 * PS, abs=0.5 * PS)


def chain_waves(first, hop, last, lose_first=False):
    """Pad at 1 GHz, chain nodes first + hop * (k - 1) after it, alternately in phase and inverted, and clk
    rising last after t32 falls; clk may lose the first pulse."""
    rises = np.arange(500, 6000, 1000) * PS
    pad = clock(rises, rises + 500 * PS, high=0.4)
    nodes = {}
    for node in range(1, clkrx.CHAIN_NODES + 1):
        delay = first + hop * (node - 1)
        if node % 2:
            nodes[node] = clock(rises + delay, rises + 500 * PS + delay)
        else:
            nodes[node] = clock(rises + 500 * PS + delay, rises + delay, start_high=True)
    total = first + hop * (clkrx.CHAIN_NODES - 1) + last
    clk_rises = (rises[1:] if lose_first else rises) + total
    clk_rises = clk_rises[clk_rises + 500 * PS < 5900 * PS]
    return pad, nodes, clock(clk_rises, clk_rises + 500 * PS), total


def test_chain_delays_hop_by_hop():
    vref = np.full(TIME.shape, 0.2)
    for first, hop, last in ((400, 50, 380), (380, 40, 400)):
        pad, nodes, clk, total = chain_waves(first * PS, hop * PS, last * PS, lose_first=True)
        node_delay, rise, fall = clkrx.chain_delays(TIME, pad, vref, nodes, clk, 1.2, 0.0)
        assert node_delay[1] == pytest.approx(first * PS, abs=0.5 * PS)
        assert node_delay[-1] - node_delay[1] == pytest.approx(31 * hop * PS, abs=1 * PS)
        assert rise == pytest.approx(total, abs=1 * PS)
        assert fall == pytest.approx(total, abs=1 * PS)
        # counted from rest, the lost first pulse would make the delay a period long
        paired = clkrx.paired_delays(clkrx.crossings(TIME, pad, 0.2, True), clkrx.crossings(TIME, clk, 0.6, True))
        assert paired[0] == pytest.approx(total + 1000 * PS, abs=1 * PS)
    with pytest.raises(spice.SimulationError, match="t2"):
        clkrx.chain_delays(TIME, pad, vref, {**nodes, 2: np.zeros(TIME.shape)}, clk, 1.2, 0.0)
    with pytest.raises(spice.SimulationError):
        clkrx.chain_delays(TIME, pad, vref, nodes, np.zeros(TIME.shape), 1.2, 0.0)


def test_skew_picks_larger_in_either_order():
    for rise_shift, fall_shift, worst in ((-25, 10, -25), (25, -10, 25), (5, -30, -30), (-5, 30, 30)):
        _, clk, clkb = pad_and_clock(300 * PS, 300 * PS, rise_shift * PS, fall_shift * PS)
        clk_edges = clkrx.crossings(TIME, clk, 0.6, True), clkrx.crossings(TIME, clk, 0.6, False)
        clkb_edges = clkrx.crossings(TIME, clkb, 0.6, True), clkrx.crossings(TIME, clkb, 0.6, False)
        assert clkrx.skew(*clk_edges, *clkb_edges) == pytest.approx(worst * PS, abs=0.5 * PS)


def test_skew_leaves_out_an_edge_without_partner():
    _, clk, clkb = pad_and_clock(300 * PS, 300 * PS, -25 * PS, 10 * PS)
    clk_edges = clkrx.crossings(TIME, clk, 0.6, True), clkrx.crossings(TIME, clk, 0.6, False)
    clkb_rise, clkb_fall = clkrx.crossings(TIME, clkb, 0.6, True), clkrx.crossings(TIME, clkb, 0.6, False)
    # the run ends before clkb's last rising edge: the last clk fall has no partner
    assert clkrx.skew(*clk_edges, clkb_rise[:-1], clkb_fall) == pytest.approx(-25 * PS, abs=0.5 * PS)
    with pytest.raises(spice.SimulationError, match="no edge near"):
        clkrx.skew(*clk_edges, clkb_rise + 400 * PS, clkb_fall)


def test_flat_clock_fails():
    pad, _, clkb = pad_and_clock(300 * PS, 300 * PS)
    flat = np.zeros(TIME.shape)
    with pytest.raises(spice.SimulationError, match="does not toggle"):
        clkrx.clock_edges(TIME, pad, np.full(TIME.shape, 0.2), flat, clkb, 1.2)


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


def test_paired_delays_span_periods():
    reference = np.arange(5) * 1000 * PS
    assert clkrx.paired_delays(reference, reference[:3] + 2300 * PS) == pytest.approx([2300 * PS] * 3)
    with pytest.raises(spice.SimulationError, match="before"):
        clkrx.paired_delays(reference, reference - 10 * PS)
    with pytest.raises(spice.SimulationError, match="more output"):
        clkrx.paired_delays(reference[:2], reference)
    with pytest.raises(spice.SimulationError):
        clkrx.paired_delays(np.array([]), reference)


def walk_waves(delays_by_setting, fall_extra=0.0):
    """Pad at 1 GHz and a clk whose delay follows the settings, each held two periods.

    Every chain node is passed halfway through the delay."""
    rises = np.arange(500, 6000, 1000) * PS
    pad = clock(rises, rises + 500 * PS, high=0.4)
    delay = np.array([delays_by_setting[min(index // 2, len(delays_by_setting) - 1)] for index in range(rises.size)])
    clk_rises, clk_falls = rises + delay, rises + 500 * PS + delay + fall_extra
    keep = clk_falls < 5900 * PS
    clk = clock(clk_rises[keep], clk_falls[keep])
    clkb = clock(clk_falls[keep], clk_rises[keep], start_high=True)
    node = clock(rises + delay / 2, rises + 500 * PS + delay / 2)
    schedule = [(0.0, 0)] + [(index * 2000 * PS + 400 * PS, index) for index in range(1, len(delays_by_setting))]
    nodes = {number: node for number in range(1, clkrx.CHAIN_NODES + 1)}
    return pad, clk, clkb, schedule, clkrx.line_changes(schedule), nodes


# every chain node halfway to clk, as walk_waves draws them, for a 300 ps clock delay at setting 0
HOPS = clkrx.expected_hops([0.0] + [150 * PS] * clkrx.CHAIN_NODES, 300 * PS, 300 * PS)


def walk(pad, clk, clkb, schedule, changes, nodes, margin, **keywords):
    return clkrx.walk_figures(TIME, pad, np.full(TIME.shape, 0.2), clk, clkb, 1.2, schedule, changes, nodes, margin,
                              HOPS, **keywords)


def test_walk_figures_and_steps():
    for first, second in ((300, 320), (320, 300)):
        pad, clk, clkb, schedule, changes, nodes = walk_waves([first * PS, second * PS])
        table = walk(pad, clk, clkb, schedule, changes, nodes, 20 * PS, line_delay=0.0)
        assert [row["setting"] for row in table] == [0, 1]
        assert [row["delay"] for row in table] == pytest.approx([first * PS, second * PS], abs=0.5 * PS)
        assert table[0]["duty_error"] == pytest.approx(0.0, abs=0.5 * PS)
        _, _, step = clkrx.steps(table)
        assert step == pytest.approx([(second - first) * PS], abs=0.5 * PS)
    pad, clk, clkb, schedule, changes, nodes = walk_waves([300 * PS, 320 * PS], fall_extra=30 * PS)
    table = walk(pad, clk, clkb, schedule, changes, nodes, 20 * PS, line_delay=0.0)
    assert table[0]["duty_error"] == pytest.approx(60 * PS, abs=1 * PS)
    with pytest.raises(spice.SimulationError, match="do not match"):
        walk(pad, clk, clkb, schedule, [], nodes, 20 * PS)
    with pytest.raises(spice.SimulationError, match="no waveform"):
        walk(pad, clk, clkb, schedule, changes, {1: nodes[1]}, 20 * PS)


def test_walk_figures_drop_edges_near_a_change_and_before_start():
    pad, clk, clkb, schedule, changes, nodes = walk_waves([300 * PS, 320 * PS])
    # The line switches as the first rising edge of setting 1 passes the unit, so that edge is dropped.
    late = [[(line, when + 260 * PS, level) for line, when, level in changes[0]]]
    table = walk(pad, clk, clkb, schedule, late, nodes, 20 * PS, line_delay=0.0)
    assert [row["delay"] for row in table] == pytest.approx([300 * PS, 320 * PS], abs=0.5 * PS)
    kept = walk(pad, clk, clkb, schedule, late, nodes, 20 * PS, line_delay=40 * PS)
    assert kept[0]["delay"] == pytest.approx(920 / 3 * PS, abs=0.5 * PS)
    with pytest.raises(spice.SimulationError, match="alone"):
        walk(pad, clk, clkb, schedule, late, nodes, 2100 * PS, line_delay=0.0)
    with pytest.raises(spice.SimulationError, match="setting 0 alone"):
        walk(pad, clk, clkb, schedule, changes, nodes, 20 * PS, start=2000 * PS, line_delay=0.0)


def test_follow_tracks_each_edge_and_marks_a_lost_one():
    start = np.array([0.0, 1000.0, 2000.0, 3000.0]) * PS
    # the first stage loses the first pulse; the second stage answers 2300 ps late, more than two periods
    first = np.array([1100.0, 2100.0, 3100.0]) * PS
    second = first + 2300 * PS
    table = clkrx.follow(start, [first, second], [100 * PS, 2300 * PS])
    assert np.isnan(table[0]).all()
    assert table[1:, 1] - start[1:] == pytest.approx([2400 * PS] * 3)
    # a wrong expected hop finds nothing inside a quarter period
    assert np.isnan(clkrx.follow(start, [first], [600 * PS])).all()
    with pytest.raises(spice.SimulationError, match="hop delays"):
        clkrx.follow(start, [first, second], [100 * PS])
    with pytest.raises(spice.SimulationError, match="no crossing"):
        clkrx.follow(start, [np.array([])], [100 * PS])


def test_followed_delay_survives_a_lost_start_pulse():
    vref = np.full(TIME.shape, 0.2)
    rises = np.arange(500, 6000, 1000) * PS
    pad = clock(rises, rises + 500 * PS, high=0.4)
    # the first pulse is lost everywhere: counted from rest, every delay would come out one period long
    kept = rises[1:]
    node = clock(kept + 600 * PS, kept + 1100 * PS)
    clk_rises = kept[kept + 1200 * PS < 5900 * PS] + 1200 * PS
    clk = clock(clk_rises, clk_rises + 500 * PS)
    clkb = clock(clk_rises + 500 * PS, clk_rises, start_high=True)
    nodes = {number: node for number in range(1, clkrx.CHAIN_NODES + 1)}
    hops = clkrx.expected_hops([0.0] + [600 * PS] * clkrx.CHAIN_NODES, 1200 * PS, 1200 * PS)
    assert clkrx.followed_delay(TIME, pad, vref, clk, clkb, nodes, 1.2, hops, 0.0) == pytest.approx(1200 * PS,
                                                                                                   abs=0.5 * PS)
    paired = clkrx.paired_delays(clkrx.crossings(TIME, pad, 0.2, True), clkrx.crossings(TIME, clk, 0.6, True))
    assert paired[0] == pytest.approx(2200 * PS, abs=0.5 * PS)
    with pytest.raises(spice.SimulationError, match="t2"):
        clkrx.followed_delay(TIME, pad, vref, clk, clkb, {1: node}, 1.2, hops, 0.0)


def test_steps_keep_sign_and_need_every_setting():
    rows = [{"setting": 1, "delay": 330 * PS}, {"setting": 0, "delay": 300 * PS}, {"setting": 2, "delay": 320 * PS}]
    _, _, step = clkrx.steps(rows)
    assert step == pytest.approx([30 * PS, -10 * PS])
    with pytest.raises(spice.SimulationError, match="gap"):
        clkrx.steps([{"setting": 0, "delay": 0.0}, {"setting": 2, "delay": 1.0}])


def test_pulse_widths_find_the_runt_in_either_order():
    for runt_high, runt_low in ((True, False), (False, True)):
        rises = np.array([100, 1100, 2100, 3100]) * PS
        falls = rises + 500 * PS
        if runt_high:
            falls[1] = rises[1] + 150 * PS
        if runt_low:
            rises[2] = falls[1] + 120 * PS
        high, low = clkrx.pulse_widths(rises, falls)
        assert high == pytest.approx(150 * PS if runt_high else 500 * PS)
        assert low == pytest.approx(120 * PS if runt_low else 500 * PS)
    with pytest.raises(spice.SimulationError):
        clkrx.pulse_widths(np.array([100 * PS]), np.array([50 * PS]))


def test_line_levels_follow_the_code():
    assert clkrx.line_levels(0) == [False] * 25
    assert clkrx.line_levels(95) == [True] * 25
    assert clkrx.line_levels(1)[:3] == [True, False, False]
    assert clkrx.line_levels(2)[:3] == [False, True, False]
    levels = clkrx.line_levels(49)
    assert levels[:2] == [True, False]
    assert levels[2:] == [True] * 12 + [False] * 11
    for bad in (-1, 96, 3.0, True, None):
        with pytest.raises(spice.SimulationError):
            clkrx.line_levels(bad)


def test_every_step_adds_one_unit_and_moves_at_most_four():
    for setting in range(95):
        before, after = clkrx.line_levels(setting), clkrx.line_levels(setting + 1)
        assert clkrx.units_on(setting + 1, 32) - clkrx.units_on(setting, 32) == 1
        moved = sum(len(clkrx.unit_nodes(line)) for line in range(25) if before[line] != after[line])
        assert moved <= 7 and (setting % 4 != 3 or moved == 7)
    assert clkrx.units_on(95, 32) == 95
    assert clkrx.units_on(48, 2) == 4 and clkrx.units_on(95, 2) == 6


def test_unit_nodes_match_the_netlist():
    text = (Path(__file__).parent.parent / "circuits" / "clkrx.sp").read_text()
    gates = dict(re.findall(r"^xsw(\d+) \S+ skew(\d+) ", text, re.M))
    nodes = dict(re.findall(r"^xc(\d+) t(\d+) \S+ cap_cmim", text, re.M))
    assert len(gates) == len(nodes) == 95
    placed = {}
    for unit, line in gates.items():
        placed.setdefault(int(line), []).append(int(nodes[unit]))
    for line in range(25):
        assert sorted(placed[line]) == sorted(clkrx.unit_nodes(line))
    per_node = np.bincount([int(node) for node in nodes.values()], minlength=33)
    assert per_node[1:].max() == 3
    with pytest.raises(spice.SimulationError):
        clkrx.unit_nodes(25)


def test_static_and_stepped_lines():
    assert clkrx.static_lines(7).split()[:4] == ["skewhi", "skewhi", "skewhi", "skewlo"]
    assert clkrx.static_lines(0).split().count("skewhi") == 0
    with pytest.raises(spice.SimulationError):
        clkrx.static_lines(96)

    class Corner:
        vdd = 1.2

    text, nets, changes = clkrx.stepped_lines(Corner(), [(0.0, 3), (2e-9, 4), (4e-9, 3)])
    assert nets.split()[:4] == ["skew0", "skew1", "skew2", "skewlo"]
    assert len(nets.split()) == clkrx.LINES
    assert "vskew3 " not in text
    assert "vskew2 skewsrc2 0 pwl(0 0 2e-09 0 2.03e-09 1.2 4e-09 1.2 4.03e-09 0)" in text
    assert "vskew0 skewsrc0 0 pwl(0 1.2 2e-09 1.2 2.03e-09 0 4e-09 0 4.03e-09 1.2)" in text
    assert [line for line, _, _ in changes[0]] == [0, 1, 2]
    with pytest.raises(spice.SimulationError):
        clkrx.stepped_lines(Corner(), [(1e-9, 0)])


def test_travelling_changes_follow_the_units():
    node_delay = [100e-12 * node for node in range(33)]
    offset = clkrx.travel_offset(node_delay, 20e-12)
    # Segment skew2 sits on t1 to t4; at 3 to 4 it has none on t1 and t2 before and two after.
    assert offset(1.5, 3, 4) == pytest.approx(150e-12 + 1 * 20e-12 - clkrx.LINE_DELAY_S)
    # skew0 on t29: 42 units up to t29 at 47 and 45 at 48
    assert offset(29, 47, 48) == pytest.approx(2900e-12 + 43.5 * 20e-12 - clkrx.LINE_DELAY_S)
    changes = clkrx.line_changes([(0.0, 3), (1e-9, 4)], offset)
    assert {line: when for line, when, _ in changes[0]}[2] == pytest.approx(1e-9 + offset(2.5, 3, 4))
    assert {line: when for line, when, _ in changes[0]}[0] == pytest.approx(1e-9 + offset(29, 3, 4))
    with pytest.raises(spice.SimulationError):
        clkrx.travel_offset(node_delay[:10], 20e-12)
    with pytest.raises(spice.SimulationError):
        clkrx.travel_offset(node_delay, -1e-12)


def test_walk_schedule():
    schedule = clkrx.walk_schedule([0, 1, 2], 5, first_cycles=3, phases=(0.0, 125e-12))
    assert [setting for _, setting in schedule] == [0, 1, 2]
    assert [when for when, _ in schedule] == pytest.approx([0.0, 3e-9, 8.125e-9])
    with pytest.raises(spice.SimulationError, match="one step"):
        clkrx.walk_schedule([0, 2], 2)


def test_edge_jitter_known_shift():
    quiet = np.arange(10) * 1000 * PS
    shift = np.array([0, 4, -4, 4, -4, 0, 2, -2, 0, 0]) * PS
    peak, rms = clkrx_noise.edge_jitter(quiet, quiet + shift)
    assert peak == pytest.approx(8 * PS)
    assert rms == pytest.approx(np.std(shift))
    with pytest.raises(spice.SimulationError):
        clkrx_noise.edge_jitter(quiet, quiet[:5])
    with pytest.raises(spice.SimulationError):
        clkrx_noise.edge_jitter(quiet, quiet + 400 * PS)


LIBERTY = """library (test) {
  cell ("other") {
    pin (CLK) {
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw) {
          index_1 ("0.1, 0.5");
          values ( "0.01, 0.02" );
        }
        fall_constraint (mpw) {
          index_1 ("0.1, 0.5");
          values ( "0.01, 0.02" );
        }
      }
    }
  }
  cell ("sg13g2_dfrbp_1") {
    pin (CLK) {
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw) {
          index_1 ("0.1, 0.5");
          values ( "0.25, 0.9" );
        }
        fall_constraint (mpw) {
          index_1 ("0.1, 0.5");
          values ( "0.3, 0.8" );
        }
      }
    }
  }
}
"""


def test_min_pulse_width_from_liberty(tmp_path):
    path = tmp_path / "cells.lib"
    path.write_text(LIBERTY)
    high, low = clkrx_walk.min_pulse_width(path, "sg13g2_dfrbp_1", "CLK")
    assert high == pytest.approx(0.25e-9)
    assert low == pytest.approx(0.3e-9)
    with pytest.raises(spice.SimulationError):
        clkrx_walk.min_pulse_width(path, "sg13g2_dfrbp_2", "CLK")
    with pytest.raises(spice.SimulationError):
        clkrx_walk.min_pulse_width(tmp_path / "none.lib", "sg13g2_dfrbp_1", "CLK")


def test_delay_jump_finds_a_lost_pulse():
    rises = np.arange(500, 6000, 1000) * PS
    pad = clock(rises, rises + 500 * PS, high=0.4)
    vref = np.full(TIME.shape, 0.2)
    delay = 300 * PS + np.arange(rises.size) * 10 * PS
    clk_rises, clk_falls = rises + delay, rises + 500 * PS + delay
    keep = clk_falls < 5900 * PS
    clk = clock(clk_rises[keep], clk_falls[keep])
    assert clkrx_walk.delay_jump(TIME, pad, vref, clk, 1.2, 0.0) == pytest.approx(10 * PS, abs=0.5 * PS)
    lost = keep.copy()
    lost[2] = False
    clk = clock(clk_rises[lost], clk_falls[lost])
    assert clkrx_walk.delay_jump(TIME, pad, vref, clk, 1.2, 0.0) > 900 * PS
    with pytest.raises(spice.SimulationError):
        clkrx_walk.delay_jump(TIME, pad, vref, np.zeros(TIME.shape), 1.2, 0.0)


def test_delay_jump_follows_clkb():
    rises = np.arange(500, 6000, 1000) * PS
    pad = clock(rises, rises + 500 * PS, high=0.4)
    vref = np.full(TIME.shape, 0.2)
    clk = clock(rises + 300 * PS, rises + 800 * PS)
    falls, lifts = rises + 310 * PS, rises + 810 * PS
    keep = lifts < 5900 * PS
    clkb = clock(lifts[keep], falls[keep], start_high=True)
    assert clkrx_walk.delay_jump(TIME, pad, vref, clk, 1.2, 0.0, clkb) < 1 * PS
    lost = keep.copy()
    lost[2] = False
    clkb = clock(lifts[lost], falls[lost], start_high=True)
    assert clkrx_walk.delay_jump(TIME, pad, vref, clk, 1.2, 0.0, clkb) > 900 * PS


def test_spread_from_clock_edges():
    pad, clk, clkb = pad_and_clock(300 * PS, 260 * PS)
    edges = clkrx.clock_edges(TIME, pad, np.full(TIME.shape, 0.2), clk, clkb, 1.2)
    # clkb rises as clk falls, 40 ps early against half a period
    assert clkrx.spread(edges, 0.0) == pytest.approx(-40 * PS, abs=1 * PS)
    pad, clk, clkb = pad_and_clock(300 * PS, 300 * PS, clkb_rise_shift=25 * PS)
    edges = clkrx.clock_edges(TIME, pad, np.full(TIME.shape, 0.2), clk, clkb, 1.2)
    assert clkrx.spread(edges, 0.0) == pytest.approx(25 * PS, abs=1 * PS)
    with pytest.raises(spice.SimulationError):
        clkrx.spread(edges, 10e-9)


def test_saved_receiver_deck_only_adds_the_save_list():
    class Corner:
        vdd, vddq = 1.2, 0.4

    probes = [clkrx.node_name(node) for node in (1, 2, 32)]
    plain = clkrx.receiver_body(Corner(), DriveCode(7, 7), clkrx.static_lines(48), name="run", probes=probes).split("\n")
    saved = clkrx.receiver_body(Corner(), DriveCode(7, 7), clkrx.static_lines(48), name="run", probes=probes,
                                only_written=True).split("\n")
    added = [line for line in saved if line not in plain]
    assert [line for line in saved if line not in added] == plain
    assert len(added) == 1 and added[0].startswith(".save ")
    written = next(line for line in plain if line.startswith("wrdata")).split()[2:]
    assert set(added[0].split()[1:]) == set(written) | {"i(vddrx)"}
    assert {"v(xdut.t1)", "v(xdut.t32)", "i(vpadsense)"} <= set(written)
    assert saved.index(added[0]) < next(index for index, line in enumerate(saved) if line.startswith(".tran"))


def test_static_runs_save_only_what_they_write_at_their_maxstep(monkeypatch, tmp_path):
    class Corner:
        vdd, vddq = 1.2, 0.4

    bodies = []

    def run_receiver(corner, folder, name, body, probes=0):
        bodies.append(body.split("\n"))
        raise spice.SimulationError("stopped after the deck")

    monkeypatch.setattr(clkrx, "drive_code", lambda corner, folder: DriveCode(7, 7))
    monkeypatch.setattr(clkrx, "run_receiver", run_receiver)
    with pytest.raises(spice.SimulationError, match="stopped"):
        clkrx.static(Corner(), tmp_path)
    assert len(bodies) == 3
    for lines in bodies:
        assert sum(line.startswith(".save ") for line in lines) == 1
        assert f".tran {clkrx.STEP_S:.4g} {clkrx.CYCLES * clkrx.PERIOD_S:.4g} 0 5e-12" in lines


def test_branch_loads_hold_nine_pins_and_the_pad_the_clock_samplers():
    assert clkrx.branch_load("clk", "clk", clkrx.CAPTURE_CLK_F).splitlines() == [
        "cslicers_clk clk 0 1.305e-13", "ccaptures_clk clk 0 1.143e-13", "cwire_clk clk 0 1e-14"]
    assert "ccaptures_clkb clkb 0 1.188e-13" in clkrx.branch_load("clkb", "clkb", clkrx.CAPTURE_CLKB_F)
    assert clkrx.sampler_pads("pad") == "csamplers_pad pad 0 5.98e-14"

    class Corner:
        vdd, vddq = 1.2, 0.4

    body = clkrx.receiver_body(Corner(), DriveCode(7, 7), clkrx.static_lines(48), name="run").splitlines()
    # behind the pad's current sense, so the pad capacitance counts the samplers
    assert "csamplers_pad pad 0 5.98e-14" in body and "vpadsense cfar pad 0" in body


def deck_count(body, block):
    return len(re.findall(rf"(?m)^x\S+ .* {block}$", body))


def test_clock_pin_is_the_lanes_clock_path_at_the_code():
    from bigslope import clockprobe

    body = clkrx.clock_pin(DriveCode(7, 14))
    for block, count in (("clksplit", 1), ("clkdummy", 1), ("ser_mux", 1), ("txout", 1), ("supply", 2),
                         ("channel", 1), ("sg13g2_buf_8", 0)):
        assert deck_count(body, block) == count, block
    idle = ("vclki ", "xbufi ", "vrst ", "xbufr ")
    kept = [line for line in clockprobe.rails_and_clocks() if not line.startswith(idle)]
    assert len(kept) == len(clockprobe.rails_and_clocks()) - 4
    for line in kept + clockprobe.pin_clocks() + clockprobe.clock_pin_and_channel(
            "txhi txhi txhi txlo txlo txhi txhi txhi"):
        assert line in body.splitlines(), line
    assert not re.search(r"(?m)^\S+ .*\b(clk_i|rst_in)\b", body)
    assert "xcdrv cdout txhi txhi txhi txhi txlo txlo txhi txhi txhi cnear vdd_cpin vddq_cpin vss_tx txout" in body
    assert "txhi txhi txhi txhi txlo txlo txhi txhi txhi cnear" not in clkrx.clock_pin(DriveCode(14, 7))
    assert "xcdrv cdout txhi txlo txhi txhi txhi txhi txhi txhi txlo cnear" in clkrx.clock_pin(DriveCode(14, 7))
    # the lane's Q-phase bench clock is the only pulse, and the pad sits behind its current sense on the clock line
    assert [line.split()[0] for line in body.splitlines() if "pulse(" in line] == ["vclkq"]
    assert "vpadsense cfar pad 0" in body.splitlines()
    for near in ("near0", "near1", "near2"):
        assert re.search(rf"(?m)^rquiet\d {near} vss_tx 80$", body)
    with pytest.raises(ValueError):
        clkrx.clock_pin((7, 14))


def test_lane_decks_take_the_same_pin_split():
    from bigslope import clockprobe, lane

    split = clockprobe.pin_clocks()
    assert split == ["xsplitq clk_q clkq clkqb vdd_cpin vss_tx clksplit",
                     "xqload clkq clkqb vdd_cpin vss_tx clkdummy"]
    loads = {"ohm": 61.0, "farad": 52e-15, "flop_farad": 2.6e-15}
    for lines in (clockprobe.tx_clocks(False), clockprobe.tx_clocks(True),
                  lane.clock_body(DriveCode(9, 9), 48, loads).splitlines()):
        assert all(lines.count(line) == 1 for line in split)


def test_receiver_deck_brings_the_package_and_every_kit_cell_of_the_pin():
    assert "channel/supply.sp" in clkrx.PARENTS

    class Corner:
        vdd, vddq = 1.2, 0.4

    body = clkrx.receiver_body(Corner(), DriveCode(9, 9), clkrx.static_lines(0), name="run")
    used = set(re.findall(r"\b(sg13g2_\w+)$", body, re.M))
    assert used <= set(clkrx.KIT_CELLS)
