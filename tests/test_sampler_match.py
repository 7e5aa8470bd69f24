import numpy as np
import pytest

from bigslope import measure
from bigslope.benches import sampler_match

OFFSETS = np.arange(-20e-12, 20e-12, 0.5e-12)


def decisions_for(instant, rising):
    crossed = OFFSETS < instant
    return crossed if rising else ~crossed


@pytest.mark.parametrize("instant", [-7.3e-12, 4.1e-12])
def test_rising_and_falling_sweeps_give_the_instant(instant):
    for rising in (True, False):
        found = sampler_match.sampling_instant(OFFSETS, decisions_for(instant, rising), rising)
        assert found == pytest.approx(instant, abs=0.26e-12)


def test_order_of_the_sweep_does_not_matter():
    order = np.random.default_rng(3).permutation(OFFSETS.size)
    found = sampler_match.sampling_instant(OFFSETS[order], decisions_for(2e-12, True)[order], True)
    assert found == pytest.approx(2e-12, abs=0.26e-12)


def test_swapped_edge_sense_fails():
    with pytest.raises(measure.MeasurementError, match="one change"):
        sampler_match.sampling_instant(OFFSETS, decisions_for(2e-12, True), False)


def test_noisy_or_unchanging_decisions_fail():
    noisy = decisions_for(2e-12, True)
    noisy[5] = not noisy[5]
    with pytest.raises(measure.MeasurementError):
        sampler_match.sampling_instant(OFFSETS, noisy, True)
    with pytest.raises(measure.MeasurementError):
        sampler_match.sampling_instant(OFFSETS, np.ones(OFFSETS.size, bool), True)
    with pytest.raises(measure.MeasurementError):
        sampler_match.sampling_instant(OFFSETS[:3], decisions_for(2e-12, True)[:3], True)


class FakeBench:
    """Decisions of two cells with known sampling instants; the measured offset trails the delay by 3 ps."""

    def __init__(self, instants):
        self.instants = instants
        self.runs = 0

    def run(self, delay, rising):
        self.runs += 1
        offset = delay - 3e-12
        return offset, {name: (offset < instant) == rising for name, instant in self.instants.items()}


@pytest.mark.parametrize("instants", [{"slicer": 11.8e-12, "clksampler": 8.3e-12},
                                      {"slicer": 8.3e-12, "clksampler": 11.8e-12}])
def test_search_finds_each_cell_on_both_edges(instants):
    bench = FakeBench(instants)
    for name, instant in instants.items():
        for rising in (True, False):
            found = sampler_match.search(bench, name, rising)
            assert found == pytest.approx(instant, abs=2 * sampler_match.WINDOW / 2 ** sampler_match.STEPS)
    assert bench.runs == 4 * sampler_match.STEPS


def test_search_outside_its_window_fails():
    with pytest.raises(measure.MeasurementError):
        sampler_match.search(FakeBench({"slicer": 200e-12}), "slicer", True)
