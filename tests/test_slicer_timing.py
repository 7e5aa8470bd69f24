import numpy as np
import pytest

from bigslope import measure
from bigslope.benches import slicer_timing
from bigslope.prbs import prbs7

PS = 1e-12
STEP = 1 * PS
UI = slicer_timing.UI


def bench_waves(delay, bits):
    """Pad, clock and the decision of a slicer that takes the pad's side delay after its clock edge, on the
    bench's own clock period, with q settling 300 ps after the edge."""
    time = np.arange(0, slicer_timing.DATA_START + len(bits) * UI, STEP)
    boundaries = slicer_timing.DATA_START + np.arange(len(bits)) * UI
    index = np.clip(np.searchsorted(boundaries, time - 50 * PS, side="right") - 1, 0, len(bits) - 1)
    pad = 0.4 * np.array(bits, float)[index]
    pad = np.convolve(pad, np.ones(100) / 100, mode="same")  # 100 ps ramps
    edges = slicer_timing.CLOCK_START + np.arange(int((time[-1] - slicer_timing.CLOCK_START) / slicer_timing.PERIOD)) \
        * slicer_timing.PERIOD
    clock = np.where(np.mod(time - slicer_timing.CLOCK_START, slicer_timing.PERIOD) < slicer_timing.PERIOD / 2, 1.2, 0.0)
    clock[time < slicer_timing.CLOCK_START] = 0.0
    taken = (np.interp(edges + delay, time, pad) > 0.2).astype(float)
    moves = np.searchsorted(time, edges + 300 * PS)
    q = np.zeros_like(time)
    for start, value in zip(moves, taken):
        q[start:] = 1.2 * value
    return time, clock, q, pad, np.full_like(time, 0.2)


def test_source_steps_at_each_bit_boundary():
    source = slicer_timing.data_source([0, 1, 1, 0])
    assert source.startswith("pwl(0 0 ")
    first = slicer_timing.DATA_START + UI
    assert f"{first:.6g} {{vddq*0}} {first + slicer_timing.SOURCE_EDGE:.6g} {{vddq*1}}" in source
    last = slicer_timing.DATA_START + 3 * UI
    assert f"{last:.6g} {{vddq*1}} {last + slicer_timing.SOURCE_EDGE:.6g} {{vddq*0}}" in source


def test_the_slide_covers_a_whole_bit():
    assert slicer_timing.PERIOD - 2 * UI == pytest.approx(slicer_timing.SLIDE)
    assert slicer_timing.CYCLES * slicer_timing.SLIDE >= UI


@pytest.mark.parametrize("delay", [-10 * PS, 15 * PS, 40 * PS, 90 * PS])
def test_slicer_timing_known_answer(delay):
    bits = prbs7(0x7F, 280)
    time, clock, q, pad, vref = bench_waves(delay, bits)
    first = slicer_timing.CLOCK_START + slicer_timing.PREAMBLE * slicer_timing.PERIOD
    last = first + slicer_timing.CYCLES * slicer_timing.PERIOD
    found, to_q = slicer_timing.slicer_timing(time, clock, q, pad, vref, 0.6, first, last)
    assert delay - 15 * PS <= found["delay"] <= delay + 2 * PS
    assert np.median(to_q) == pytest.approx(300 * PS, abs=3 * PS)


def test_slicer_timing_swapped_pad_and_vref_raises():
    bits = prbs7(0x7F, 280)
    time, clock, q, pad, vref = bench_waves(60 * PS, bits)
    first = slicer_timing.CLOCK_START + slicer_timing.PREAMBLE * slicer_timing.PERIOD
    last = first + slicer_timing.CYCLES * slicer_timing.PERIOD
    with pytest.raises(measure.MeasurementError):
        slicer_timing.slicer_timing(time, clock, q, vref, pad, 0.6, first, last)
