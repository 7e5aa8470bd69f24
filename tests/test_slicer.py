import math

import numpy as np
import pytest

from bigslope import spice
from bigslope.benches import slicer, vrefgen

TIME = np.linspace(0, 4e-9, 4001)


def square(period, delay, high=1.2):
    return np.where(((TIME - delay) % period) < period / 2, high, 0.0) * (TIME >= delay)


def ramp_edge(start, width, high=1.2, falling=False):
    edge = np.clip((TIME - start) / width, 0, 1) * high
    return high - edge if falling else edge


# CROSSINGS AND DELAYS

def test_crossing_of_ramp_is_at_its_middle():
    found = slicer.crossings(TIME, ramp_edge(1e-9, 100e-12), 0.6)
    assert found == pytest.approx([1.05e-9], abs=1e-13)


def test_crossing_sense_is_kept():
    falling = ramp_edge(2e-9, 100e-12, falling=True)
    assert slicer.crossings(TIME, falling, 0.6, rising=True).size == 0
    assert slicer.crossings(TIME, falling, 0.6, rising=False) == pytest.approx([2.05e-9], abs=1e-13)


def test_delays_follow_each_rising_clock_edge():
    clock = square(1e-9, 0.5e-9)
    output = square(2e-9, 0.5e-9 + 300e-12)  # toggles 300 ps after every rising clock edge
    found = slicer.delays(TIME, clock, output, 0.6)
    assert found == pytest.approx([300e-12] * 4, abs=2e-12)


def test_delays_ignore_falling_clock_edges():
    clock = square(1e-9, 0.5e-9)
    output = square(2e-9, 1.0e-9 + 100e-12)  # moves 100 ps after falling edges, 600 ps after rising ones
    found = slicer.delays(TIME, clock, output, 0.6)
    assert found == pytest.approx([600e-12] * found.size, abs=2e-12)


def test_crossings_reject_unequal_arrays():
    with pytest.raises(ValueError):
        slicer.crossings(TIME, TIME[:-1], 0.5)


# CHARGE AND MAJORITY

def test_charge_per_cycle_counts_only_delivered_charge():
    period = 1e-9
    current = np.where((TIME % period) < 0.1e-9, 1e-3, -0.5e-3)  # 100 fC out, then sunk current
    charge = slicer.charge_per_cycle(TIME, current, 0.0, 3e-9, 3)
    assert charge == pytest.approx(100e-15, rel=0.02)


def test_charge_per_cycle_needs_the_window_inside_the_waveform():
    with pytest.raises(ValueError):
        slicer.charge_per_cycle(TIME, np.zeros_like(TIME), 1e-9, 5e-9, 4)


def test_majority_in_both_orders():
    assert slicer.majority([True] * 8 + [False] * 7)
    assert slicer.majority([False] * 7 + [True] * 8)
    assert not slicer.majority([True] * 7 + [False] * 8)
    with pytest.raises(ValueError):
        slicer.majority([True, False])


def test_trim_bits_are_bit0_first_with_sign_last():
    assert slicer.trim_bits(1) == [1, 0, 0, 0, 0, 0]
    assert slicer.trim_bits(32 | 16) == [0, 0, 0, 0, 1, 1]
    with pytest.raises(ValueError):
        slicer.trim_bits(64)


# SEARCH ON A MODEL SLICER

class ModelBench:
    """A slicer of known offset and a linear trim, standing in for ngspice."""

    def __init__(self, offset, lsb=0.0025):
        self.offset = offset
        self.lsb = lsb
        self.shift = 0.0
        self.calls = 0

    def threshold_for(self, code):
        magnitude = code & slicer.FULL_SCALE
        sign = -1 if code & slicer.SIGN else 1
        return self.offset + sign * magnitude * self.lsb

    def decide(self, delta, code, cal=0, cycles=3):
        self.calls += 1
        level = 0.0 if cal else delta
        return level > self.threshold_for(code), 0.2


@pytest.mark.parametrize("offset", [0.0123, -0.0123, 0.0741, -0.0006])
def test_search_trim_leaves_less_than_one_step(offset):
    bench = ModelBench(offset)
    code, in_range = slicer.search_trim(bench, 15)
    assert in_range
    assert bench.calls == 6
    assert -bench.lsb < bench.threshold_for(code) <= bench.lsb
    assert (code & slicer.SIGN) == (slicer.SIGN if offset > 0 else 0) or code == 0


@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_search_trim_flags_offsets_beyond_the_range(offset):
    code, in_range = slicer.search_trim(ModelBench(offset), 15)
    assert not in_range
    assert code & slicer.FULL_SCALE == slicer.FULL_SCALE


def test_threshold_bisection_finds_known_offset():
    found = bench_on(ModelBench(0.0173)).threshold(0, -0.128, 0.128, 9)
    assert found == pytest.approx(0.0173, abs=0.256 / 2 ** 9)



def bench_on(model):
    bench = object.__new__(REAL_BENCH)
    bench.corner = type("Corner", (), {"vddq": 0.4})()
    bench.shift = 0.0
    bench.decide = model.decide
    return bench


REAL_BENCH = slicer.Bench


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_threshold_outside_its_window_fails(offset):
    with pytest.raises(spice.SimulationError, match="edge of its window"):
        slicer.inside_threshold(bench_on(ModelBench(offset)), 0, -0.016, 0.016, 7)


def test_trim_steps_are_positive_moves_each_way(monkeypatch):
    model = ModelBench(0.003, lsb=0.002)
    monkeypatch.setattr(slicer, "Bench", lambda corner, folder, cell="slicer": bench_on(model))
    moves = slicer.trim_steps(None, None, 3.0)
    assert moves["lsb_lower"] == pytest.approx(2.0, abs=0.1)
    assert moves["lsb_raise"] == pytest.approx(2.0, abs=0.1)
    assert moves["range_lower"] == pytest.approx(62.0, abs=1.5)
    assert moves["range_raise"] == pytest.approx(62.0, abs=1.5)


def test_clock_sampler_steps_reach_past_the_data_slicer_window(monkeypatch):
    model = ModelBench(0.003, lsb=0.006)
    monkeypatch.setattr(slicer, "Bench", lambda corner, folder, cell="slicer": bench_on(model))
    moves = slicer.trim_steps(None, None, 3.0, "clksampler")
    assert moves["lsb_raise"] == pytest.approx(6.0, abs=0.2)
    assert moves["range_lower"] == pytest.approx(186.0, abs=1.5)
    with pytest.raises(spice.SimulationError, match="edge of its window"):
        slicer.trim_steps(None, None, 3.0)


def test_unknown_cell_is_refused():
    with pytest.raises(ValueError, match="nokit_slicer"):
        slicer.Bench(None, None, "nokit_slicer")


def test_trim_step_the_wrong_way_fails(monkeypatch):
    model = ModelBench(0.003, lsb=-0.002)
    monkeypatch.setattr(slicer, "Bench", lambda corner, folder, cell="slicer": bench_on(model))
    with pytest.raises(spice.SimulationError, match="wrong way|edge of its window"):
        slicer.trim_steps(None, None, 3.0)

# VREF MEASUREMENTS

def test_settling_time_of_exponential():
    time = np.linspace(0, 2e-6, 20001)
    signal = 0.2 * (1 - np.exp(-time / 100e-9))
    found = vrefgen.settling_time(time, signal, 0.2, 0.5e-3, 0.0)
    assert found == pytest.approx(100e-9 * math.log(0.2 / 0.5e-3), rel=0.01)


def test_settling_time_fails_when_signal_never_settles():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        vrefgen.settling_time(time, 0.1 * time / time[-1], 0.2, 0.5e-3, 0.0)


def test_ripple_peak_to_peak_and_mean():
    time = np.linspace(0, 10e-9, 10001)
    signal = 0.2 + 0.002 * np.sin(2 * np.pi * 1e9 * time) + np.where(time < 1e-9, 0.05, 0.0)
    swing, mean = vrefgen.ripple(time, signal, 2e-9, 10e-9)
    assert swing == pytest.approx(0.004, rel=0.01)
    assert mean == pytest.approx(0.2, abs=1e-5)


def test_ripple_needs_samples_in_window():
    with pytest.raises(ValueError):
        vrefgen.ripple(np.array([0.0, 1e-9]), np.array([0.2, 0.2]), 5e-9, 6e-9)


# FILES

def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "absent", 2)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "waves"
    path.write_text("0 1 0 2\n1e-9 1\n")
    with pytest.raises(Exception):
        spice.read_wrdata(path, 2)


def test_bench_outside_signoff_fails():
    with pytest.raises(spice.SimulationError):
        spice.Corner({})
