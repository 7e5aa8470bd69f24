import numpy as np
import pytest

from bigslope import skew

UI = 500e-12


# EYE

def test_eye_centre_is_half_a_ui_after_the_crossings():
    crossings = np.array([1.10e-9, 1.62e-9, 2.08e-9, 3.12e-9]) + 0.0
    found = skew.eye(crossings, UI)
    # crossings fold to 100, 120, 80 and 120 ps: mean 105 ps, spread 40 ps
    assert found["centre"] == pytest.approx(355e-12, abs=0.1e-12)
    assert found["width"] == pytest.approx(460e-12, abs=0.1e-12)


def test_eye_crossings_that_straddle_the_fold():
    crossings = [1.49e-9, 2.01e-9, 2.995e-9, 3.505e-9]
    found = skew.eye(crossings, UI)
    # crossings fold to -10, 10, -5 and 5 ps around 0
    assert found["centre"] == pytest.approx(250e-12, abs=0.1e-12)
    assert found["width"] == pytest.approx(480e-12, abs=0.1e-12)


def test_eye_shut_or_missing_fails():
    with pytest.raises(skew.SkewError):
        skew.eye([0.0, 125e-12, 250e-12, 375e-12], UI)
    with pytest.raises(skew.SkewError):
        skew.eye([1e-9], UI)
    with pytest.raises(skew.SkewError):
        skew.eye(None, UI)
    with pytest.raises(skew.SkewError):
        skew.eye([1e-9, float("nan")], UI)
    with pytest.raises(skew.SkewError):
        skew.eye([1e-9, 2e-9], 0)


# EDGES

def test_unwrap_lifts_edges_past_the_period():
    period = 1e-9
    measured = [0.60e-9, 0.85e-9, 0.10e-9, 0.35e-9, 0.62e-9]
    assert skew.unwrap(measured, period) == pytest.approx([0.60e-9, 0.85e-9, 1.10e-9, 1.35e-9, 1.62e-9])
    with pytest.raises(skew.SkewError):
        skew.unwrap([], period)
    with pytest.raises(skew.SkewError):
        skew.unwrap([0.1e-9, "x"], period)


def test_interpolate_between_settings():
    delays = skew.interpolate([0, 2, 4], [100e-12, 140e-12, 200e-12], 5)
    assert delays == pytest.approx([100e-12, 120e-12, 140e-12, 170e-12, 200e-12])


def test_interpolate_refuses_gaps_and_backward_steps():
    with pytest.raises(skew.SkewError):
        skew.interpolate([0, 2], [100e-12, 140e-12], 5)
    with pytest.raises(skew.SkewError):
        skew.interpolate([0, 2, 4], [100e-12, 90e-12, 200e-12], 5)
    with pytest.raises(skew.SkewError):
        skew.interpolate([0, 4, 2], [100e-12, 140e-12, 200e-12], 5)
    with pytest.raises(skew.SkewError):
        skew.interpolate([0, 4], [100e-12], 5)


# CHOICE

def ramp(count, first, step):
    return first + step * np.arange(count)


def test_choose_middle_of_the_passing_range():
    # edges every 20 ps from 0; eye centre at 255 ps, 300 ps wide: edges from 105 to 405 ps pass
    found = skew.choose(ramp(25, 0.0, 20e-12), 255e-12, 300e-12, UI)
    assert (found["first"], found["last"]) == (6, 20)
    assert found["setting"] == 13
    assert found["range_settings"] == 15
    assert found["range_ui"] == pytest.approx(280e-12 / UI)
    assert found["offset_ui"] == pytest.approx(5e-12 / UI)
    assert not found["at_end"]


def test_choose_sign_of_the_offset():
    early = skew.choose([200e-12], 250e-12, 300e-12, UI)
    late = skew.choose([300e-12], 250e-12, 300e-12, UI)
    assert early["offset_ui"] == pytest.approx(-0.1)
    assert late["offset_ui"] == pytest.approx(0.1)


def test_choose_takes_the_widest_range_in_either_order():
    # a narrow range then a wide one, and the reverse; each range is one eye
    narrow = [240e-12, 260e-12]
    wide = [1.15e-9, 1.20e-9, 1.25e-9, 1.30e-9, 1.35e-9]
    gap = [0.5e-9, 0.7e-9, 0.9e-9]
    found = skew.choose(narrow + gap + wide, 250e-12, 300e-12, UI)
    assert (found["first"], found["last"], found["setting"]) == (5, 9, 7)
    found = skew.choose(wide + gap + narrow, 250e-12, 300e-12, UI)
    assert (found["first"], found["last"], found["setting"]) == (0, 4, 2)
    assert found["at_end"]


def test_choose_splits_a_range_that_wraps_into_the_next_eye():
    # a wide eye and a coarse step: 380 ps and 620 ps both pass but sit in different eyes
    edges = [140e-12, 260e-12, 380e-12, 620e-12, 740e-12]
    found = skew.choose(edges, 250e-12, 480e-12, UI)
    assert (found["first"], found["last"]) == (0, 2)


def test_choose_needs_every_slicer_inside_the_eye():
    # the second slicer runs 60 ps ahead of the first, so the common range is narrower and the middle moves
    first = ramp(25, 0.0, 20e-12)
    table = np.column_stack([first, first - 60e-12])
    found = skew.choose(table, 255e-12, 300e-12, UI)
    assert (found["first"], found["last"]) == (9, 20)
    assert found["setting"] == 14
    assert found["offsets_ui"] == pytest.approx([25e-12 / UI, -35e-12 / UI])
    assert found["offset_ui"] == pytest.approx(-35e-12 / UI)
    swapped = skew.choose(table[:, ::-1], 255e-12, 300e-12, UI)
    assert swapped["setting"] == 14
    assert swapped["offset_ui"] == pytest.approx(-35e-12 / UI)


def test_choose_from_a_delay_function():
    found = skew.choose((lambda setting: setting * 20e-12, 25), 255e-12, 300e-12, UI)
    assert found["setting"] == 13


def test_choose_fails_when_nothing_passes_or_inputs_are_bad():
    with pytest.raises(skew.SkewError):
        skew.choose([0.0, 10e-12, 20e-12], 250e-12, 300e-12, UI)
    with pytest.raises(skew.SkewError):
        skew.choose([], 250e-12, 300e-12, UI)
    with pytest.raises(skew.SkewError):
        skew.choose([250e-12], 250e-12, 0, UI)
    with pytest.raises(skew.SkewError):
        skew.choose([250e-12], 250e-12, 600e-12, UI)
    with pytest.raises(skew.SkewError):
        skew.choose([250e-12], None, 300e-12, UI)
    with pytest.raises(skew.SkewError):
        skew.choose(None, 250e-12, 300e-12, UI)
    with pytest.raises(skew.SkewError):
        skew.choose([[250e-12, "x"]], 250e-12, 300e-12, UI)
