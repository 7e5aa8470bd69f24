import re

import pytest

from bigslope import lane, prbs, spice


def edges(count=40, first=9.4e-9):
    return [first + 4e-9 * index for index in range(count)]


def test_segment_bits_lsb_first():
    assert lane.bits_of(9, 4) == [1, 0, 0, 1]
    assert lane.bits_of(6, 4) == [0, 1, 1, 0]


def test_pwl_steps_only_on_change():
    line = lane.pwl("x", "n", [1e-9, 2e-9, 3e-9], [0, 1, 1, 0], edge=40e-12)
    points = re.findall(r"(\S+) (0|\{vdd\})", line[line.index("(") + 1:-1])
    assert [float(time) for time, _ in points] == pytest.approx([0, 1e-9, 1.04e-9, 3e-9, 3.04e-9])
    assert [level for _, level in points] == ["0", "0", "{vdd}", "{vdd}", "0"]


def test_plan_covers_preamble_and_one_period():
    plan = lane.Plan(64, edges(), 0)
    assert len(plan.victim) >= lane.PREAMBLE + lane.PERIOD
    assert plan.victim[:20] == prbs.phase(0x7F, 64, 20)
    assert plan.aggressors[0] != plan.victim and plan.aggressors[1] != plan.victim
    # the last needed word is launched on edge 17 and has left the serialiser before the stop
    assert plan.stop == pytest.approx(edges()[17] + 10e-9)


def test_plan_needs_enough_edges():
    with pytest.raises(spice.SimulationError, match="ld_clk edges"):
        lane.Plan(0, edges(10), 0)


def test_data_sources_launch_after_each_edge():
    plan = lane.Plan(0, edges(), 0)
    lines = lane.data_sources("v", plan.victim, plan)
    assert len(lines) == 2 * lane.WORD_BITS
    # bit 6 of the first word of PRBS7 from 0x7F is the first one; it rises 150 ps after the first edge
    source = next(line for line in lines if line.startswith("vvd6 "))
    first_rise = re.search(r"(\S+) \{vdd\}", source)
    assert float(first_rise[1]) == pytest.approx(edges()[0] + 150e-12 + 40e-12)


def test_deck_holds_every_block_of_the_lane():
    plan = lane.Plan(0, edges(), 0)
    body = lane.lane_body(plan, 9, 0)
    for block, count in (("ser8to1", 3), ("txout", 4), ("slicer", 16), ("clkrx", 1), ("clkrep", 1),
                         ("vrefgen", 2), ("channel", 1), ("supply", 2), ("ser_mux", 1)):
        assert len(re.findall(rf"(?m)^x\S+ .* {block}$", body)) == count, block
    # code 9 ties segments 0 and 3 high on every driver and the replica
    assert body.count("txhi txlo txlo txhi") == 5
