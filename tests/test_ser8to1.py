import numpy as np
import pytest

from bigslope.benches.ser8to1 import ui_widths
from bigslope.measure import MeasurementError

PS = 1e-12
UI = 500 * PS
BITS = [0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 0]


def nrz(bits, shift_even=0.0, shift_odd=0.0, ramp=40 * PS, start=1000 * PS, step=1 * PS):
    """NRZ from 0 to 1.2 V whose even and odd bit boundaries are moved by the given times."""
    times, levels = [0.0], [1.2 * bits[0]]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        at = start + index * UI + (shift_even if index % 2 == 0 else shift_odd)
        times += [at - ramp / 2, at + ramp / 2]
        levels += [1.2 * bits[index - 1], 1.2 * bits[index]]
    end = start + (len(bits) + 1) * UI
    times.append(end)
    levels.append(1.2 * bits[-1])
    grid = np.arange(0.0, end, step)
    return grid, np.interp(grid, times, levels)


def test_equal_bits_give_one_ui():
    time, v = nrz(BITS)
    found = ui_widths(time, v, 0.6, 1000 * PS, BITS)
    assert found["even"] == pytest.approx(UI, abs=0.5 * PS)
    assert found["odd"] == pytest.approx(UI, abs=0.5 * PS)
    assert found["spread"] == pytest.approx(0.0, abs=0.5 * PS)


def test_late_odd_boundary_stretches_even_bits():
    # bit n spans boundaries n and n + 1, so a late odd boundary lengthens even-numbered bits
    time, v = nrz(BITS, shift_odd=20 * PS)
    found = ui_widths(time, v, 0.6, 1000 * PS, BITS)
    assert found["even"] == pytest.approx(UI + 20 * PS, abs=0.5 * PS)
    assert found["odd"] == pytest.approx(UI - 20 * PS, abs=0.5 * PS)
    assert found["spread"] == pytest.approx(20 * PS, abs=0.5 * PS)


def test_late_even_boundary_stretches_odd_bits():
    time, v = nrz(BITS, shift_even=12 * PS)
    found = ui_widths(time, v, 0.6, 1000 * PS, BITS)
    assert found["odd"] == pytest.approx(UI + 12 * PS, abs=0.5 * PS)
    assert found["even"] == pytest.approx(UI - 12 * PS, abs=0.5 * PS)


def test_missing_crossing_fails():
    time, v = nrz(BITS)
    wrong = list(BITS)
    wrong[4] = 1 - wrong[4]
    with pytest.raises(MeasurementError, match="quarter UI"):
        ui_widths(time, v, 0.6, 1000 * PS, wrong)


def test_flat_waveform_fails():
    time = np.arange(0.0, 8e-9, PS)
    with pytest.raises(MeasurementError, match="never crosses"):
        ui_widths(time, np.zeros_like(time), 0.6, 1000 * PS, BITS)


def test_garbled_input_fails():
    time, v = nrz(BITS)
    with pytest.raises(MeasurementError):
        ui_widths(time, v[:-5], 0.6, 1000 * PS, BITS)
    with pytest.raises(MeasurementError, match="three bits"):
        ui_widths(time, v, 0.6, 1000 * PS, [0, 1])
