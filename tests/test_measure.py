import math

import numpy as np
import pytest

from bigslope import measure
from bigslope.measure import MeasurementError
from bigslope.prbs import prbs7
from bigslope.spice import read_wrdata

PS = 1e-12
UI = 500 * PS


def nrz(bits, rise=100, fall=100, level=None, jitter=None, ui=500, step=1):
    """Piecewise-linear NRZ on a step-ps grid, each ramp (0 to 100 percent, in ps) starting at its bit boundary."""
    level = level or (lambda previous, bit: 0.4 * bit)
    jitter = jitter or (lambda index: 0)
    levels = [level(bits[0], bits[0])] + [level(bits[index - 1], bits[index]) for index in range(1, len(bits))]

    points_t, points_v = [0.0], [levels[0]]
    for index in range(1, len(bits)):
        start = index * ui + jitter(index)
        ramp = rise if levels[index] > levels[index - 1] else fall
        points_t += [start, start + ramp]
        points_v += [levels[index - 1], levels[index]]
    points_t.append(len(bits) * ui)
    points_v.append(levels[-1])

    grid = np.arange(0, len(bits) * ui + step, step, dtype=float)
    return grid * PS, np.interp(grid, points_t, points_v)


def phase_error(time, reference):
    """Distance in UI between two times taken modulo the UI."""
    return abs((time - reference) / UI - round((time - reference) / UI))


def pulses(points):
    """A waveform through (ps, V) corners on a 1 ps grid."""
    corner_t, corner_v = zip(*points)
    grid = np.arange(corner_t[0], corner_t[-1] + 1, 1.0)
    return grid * PS, np.interp(grid, corner_t, corner_v)


# CROSSINGS

def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, v, 0.25) == pytest.approx([0.25])
    assert measure.crossings(time, v, 0.25, rising=False) == pytest.approx([2.75])


def test_crossings_none_raises():
    with pytest.raises(MeasurementError, match="never rises"):
        measure.crossings([0.0, 1.0], [0.0, 0.1], 0.5)


# BIT COMPARISON

def test_compare_finds_latency_and_errors():
    sent = prbs7(0x7F, 127)
    received = [1, 0, 1, 1, 0] + list(sent)
    received[5 + 30] ^= 1
    received[5 + 90] ^= 1
    result = measure.compare_bits(sent, received, 12)
    assert result["latency"] == 5
    assert result["errors"] == 2
    assert result["compared"] == 127
    assert result["error_indices"] == [30, 90]
    assert result["locked"]


def test_compare_skips_preamble():
    sent = prbs7(0x11, 143)
    received = [0, 0, 0] + list(sent) + [1]
    for index in (3, 7, 12):
        received[3 + index] ^= 1
    result = measure.compare_bits(sent, received, 8, first=16)
    assert (result["latency"], result["errors"], result["compared"]) == (3, 0, 127)
    unskipped = measure.compare_bits(sent, received, 8)
    assert (unskipped["latency"], unskipped["errors"]) == (3, 3)


def test_compare_reports_no_lock():
    sent = prbs7(0x7F, 127)
    received = [1 - bit for bit in sent]
    result = measure.compare_bits(sent, received, 0)
    assert result["errors"] == 127
    assert result["compared"] == 127
    assert result["locked"] is False


def test_compare_tie_takes_earliest():
    sent = [0, 1] * 20
    received = [0, 1] * 22
    assert measure.compare_bits(sent, received, 4)["latency"] == 0


@pytest.mark.parametrize("sent, received, message", [
    ([], [0, 1] * 20, "empty"),
    (None, [0, 1] * 20, "missing"),
    ([0, 1] * 20, [0, 1] * 19 + [2, 0], "not a bit"),
    ([0, 1] * 20, [0, 1] * 19 + [float("nan"), 0], "not a bit"),
    ([0, 1] * 20, [0, 1] * 9, "too few bits"),
])
def test_compare_bad_input(sent, received, message):
    with pytest.raises(MeasurementError, match=message):
        measure.compare_bits(sent, received, 4)


def test_merge_slicers_interleaves():
    even = (np.array([1.0, 3.0, 5.0]), [1, 1, 0])
    odd = (np.array([2.0, 4.0, 6.0]), [0, 0, 1])
    times, bits = measure.merge_slicers(even, odd)
    assert list(times) == [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    assert bits == [1, 0, 1, 0, 0, 1]

    times, bits = measure.merge_slicers((np.array([2.0, 4.0]), [1, 1]), (np.array([1.0, 3.0, 5.0]), [0, 0, 0]))
    assert bits == [0, 1, 0, 1, 0]


def test_merge_slicers_rejects_two_in_a_row():
    with pytest.raises(MeasurementError, match="two odd decisions in a row"):
        measure.merge_slicers((np.array([1.0, 4.0]), [1, 1]), (np.array([2.0, 3.0]), [0, 0]))
    with pytest.raises(MeasurementError, match="2 decision times and 3 bits"):
        measure.merge_slicers((np.array([1.0, 3.0]), [1, 1, 0]), (np.array([2.0, 4.0]), [0, 0]))
    with pytest.raises(MeasurementError, match="same time"):
        measure.merge_slicers((np.array([1.0, 3.0]), [1, 1]), (np.array([1.0, 4.0]), [0, 0]))


# SLICER DECISIONS

def clock_and_q(pattern):
    """1 GHz clock rising through 0.6 V at 250 ps + k ns, and q taking pattern[k] from 30 to 50 ps after edge k."""
    clock = [(0, 0.0)]
    q = [(0, 1.2 * (1 - pattern[0]))]
    for index, bit in enumerate(pattern):
        edge = 250 + 1000 * index
        clock += [(edge - 20, 0.0), (edge + 20, 1.2), (edge + 480, 1.2), (edge + 520, 0.0)]
        q += [(edge + 30, q[-1][1]), (edge + 50, 1.2 * bit)]
    clock.append((1000 * len(pattern) + 300, 0.0))
    q.append((1000 * len(pattern) + 300, q[-1][1]))
    time, clock_v = pulses(clock)
    q_time, q_v = pulses(q)
    return time, clock_v, np.interp(time, q_time, q_v)


def test_decisions_read_after_delay():
    pattern = [1, 0, 0, 1, 1, 0, 1, 0]
    time, clock, q = clock_and_q(pattern)
    edges, bits = measure.decisions(time, q, time, clock, 0.6, 100 * PS)
    assert bits == pattern
    assert edges == pytest.approx([(250 + 1000 * index) * PS for index in range(len(pattern))], abs=1e-3 * PS)

    # Read before q settles: each edge returns the previous decision.
    _, early = measure.decisions(time, q, time, clock, 0.6, 10 * PS)
    assert early == [0] + pattern[:-1]


def test_decisions_separate_q_threshold():
    pattern = [0, 1, 1, 0]
    time, clock, q = clock_and_q(pattern)
    _, bits = measure.decisions(time, 0.2 * q, time, clock, 0.6, 100 * PS, q_threshold=0.12)
    assert bits == pattern
    _, bits = measure.decisions(time, 0.2 * q, time, clock, 0.6, 100 * PS)
    assert bits == [0, 0, 0, 0]


def test_decisions_from_wrdata(tmp_path):
    pattern = [1, 1, 0, 1, 0, 0]
    time, clock, q = clock_and_q(pattern)
    path = tmp_path / "probes.txt"
    np.savetxt(path, np.column_stack([time, clock, time, q]))
    time_axis, (clock_v, q_v) = read_wrdata(path, 2)
    assert measure.decisions(time_axis, q_v, time_axis, clock_v, 0.6, 100 * PS)[1] == pattern


def test_decisions_bad_input():
    time, clock, q = clock_and_q([1, 0])
    with pytest.raises(MeasurementError, match="never rises"):
        measure.decisions(time, q, time, np.zeros_like(clock), 0.6, 100 * PS)
    broken = q.copy()
    broken[40] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure.decisions(time, broken, time, clock, 0.6, 100 * PS)
    with pytest.raises(MeasurementError, match="points"):
        measure.decisions(time, q[:-5], time, clock, 0.6, 100 * PS)
    with pytest.raises(MeasurementError, match="negative"):
        measure.decisions(time, q, time, clock, 0.6, -1 * PS)


# EDGE TIME

def test_edge_time_rise_and_fall():
    # A linear 0 to 100 percent ramp of T takes 0.6 T from 20 to 80 percent.
    bits = prbs7(0x7F, 60)
    transitions = sum(1 for index in range(1, 60) if bits[index] != bits[index - 1])

    time, v = nrz(bits, rise=100, fall=150)
    result = measure.edge_time(time, v, 0.4)
    assert result["rise_ps"] == pytest.approx(60, abs=0.01)
    assert result["fall_ps"] == pytest.approx(90, abs=0.01)
    assert result["count_rise"] + result["count_fall"] == transitions

    time, v = nrz(bits, rise=150, fall=100)
    result = measure.edge_time(time, v, 0.4)
    assert result["rise_ps"] == pytest.approx(90, abs=0.01)
    assert result["fall_ps"] == pytest.approx(60, abs=0.01)


def test_edge_time_levels_follow_vddq():
    # Levels 0.08 and 0.32 V on a 0 to 0.38 V ramp of 100 ps: (0.32 - 0.08) / 0.38 * 100 ps.
    time, v = pulses([(0, 0.0), (100, 0.0), (200, 0.38), (600, 0.38), (700, 0.0), (900, 0.0)])
    result = measure.edge_time(time, v, 0.4)
    assert result["rise_ps"] == pytest.approx(0.24 / 0.38 * 100, abs=0.01)
    assert result["fall_ps"] == pytest.approx(0.24 / 0.38 * 100, abs=0.01)


def test_edge_time_leaves_out_runts():
    time, v = pulses([
        (0, 0.0), (100, 0.0),
        (150, 0.25), (200, 0.0),              # runt from 0, never reaches 80 percent
        (400, 0.0), (500, 0.4),               # full rise, 100 ps
        (700, 0.4), (750, 0.15), (800, 0.4),  # dip from 1, never reaches 20 percent
        (1000, 0.4), (1200, 0.0),             # full fall, 200 ps
        (1250, 0.25), (1300, 0.0),            # runt after the fall
        (1400, 0.0),
    ])
    edges = measure.edge_times(time, v, 0.08, 0.32)
    assert edges["rise"] == pytest.approx([60 * PS], abs=1e-3 * PS)
    assert edges["fall"] == pytest.approx([120 * PS], abs=1e-3 * PS)
    assert edges["rise_at"] == pytest.approx([420 * PS], abs=1e-3 * PS)
    assert edges["fall_at"] == pytest.approx([1040 * PS], abs=1e-3 * PS)


def test_edge_time_bad_input():
    time, v = pulses([(0, 0.0), (100, 0.0), (200, 0.4), (400, 0.4)])
    with pytest.raises(MeasurementError, match="no settled fall"):
        measure.edge_time(time, v, 0.4)
    with pytest.raises(MeasurementError, match="below high"):
        measure.edge_times(time, v, 0.32, 0.08)
    with pytest.raises(MeasurementError, match="empty"):
        measure.edge_time([], [], 0.4)
    with pytest.raises(MeasurementError, match="backwards"):
        measure.edge_time(time[::-1], v, 0.4)


# EYE

def test_eye_linear_edges():
    # A ramp of T crosses vref at T * vref / swing rising and T * (1 - vref / swing) falling,
    # so width = 1 - T / UI * |1 - 2 vref / swing| = 1 - 0.2 * 0.5 with vref at a quarter swing.
    time, v = nrz(prbs7(0x7F, 127))
    result = measure.eye(time, v, UI, 0.0, 0.1, 100)
    assert result["width_ui"] == pytest.approx(0.9, abs=1e-6)
    assert result["centre_ui"] == pytest.approx(0.6, abs=1e-6)
    assert result["centre_time"] == pytest.approx(300 * PS, abs=1e-3 * PS)
    assert result["height"] == pytest.approx(0.4, abs=1e-9)
    assert result["count"] == 127


def test_eye_wraps_through_phase_zero():
    # From t0 = 0.1 UI the crossings fold to 0.95 and 0.05 UI.
    time, v = nrz(prbs7(0x7F, 127))
    result = measure.eye(time, v, UI, 50 * PS, 0.1, 100)
    assert result["width_ui"] == pytest.approx(0.9, abs=1e-6)
    assert result["centre_ui"] == pytest.approx(0.5, abs=1e-6)
    assert result["centre_time"] == pytest.approx(300 * PS, abs=1e-3 * PS)

    # From t0 = 0.6 UI the centre falls on phase 0 and may come back as just under 1.
    result = measure.eye(time, v, UI, 300 * PS, 0.1, 100, count=100)
    assert result["width_ui"] == pytest.approx(0.9, abs=1e-6)
    assert phase_error(result["centre_time"], 300 * PS) < 1e-6
    assert result["height"] == pytest.approx(0.4, abs=1e-9)


def test_eye_isi_step():
    # A 1 after a 0 reaches only 0.35 V and a 0 after a 1 only 0.05 V. Edges cross 0.2 V
    # at 50 ps (from 0.05 or 0.35) or 100 * 0.2 / 0.35 ps (from 0 or 0.4).
    def level(previous, bit):
        return {(0, 0): 0.0, (1, 0): 0.05, (0, 1): 0.35, (1, 1): 0.4}[(previous, bit)]

    time, v = nrz(prbs7(0x7F, 127), level=level)
    result = measure.eye(time, v, UI, 0.0, 0.2, 100)
    late = 100 * 0.2 / 0.35
    assert result["height"] == pytest.approx(0.30, abs=1e-9)
    assert result["width_ui"] == pytest.approx(1 - (late - 50) / 500, abs=1e-6)
    assert result["centre_time"] == pytest.approx((late + 550) / 2 * PS, abs=1e-3 * PS)


def test_eye_jittered_edges():
    # Edges moved by -20 to +20 ps close the eye by 40 ps.
    shifts = [-20, 0, 20, 10, -10]
    time, v = nrz(prbs7(0x7F, 127), jitter=lambda index: shifts[index % 5])
    result = measure.eye(time, v, UI, 0.0, 0.2, 100)
    assert result["width_ui"] == pytest.approx(1 - 40 / 500, abs=1e-6)
    assert result["centre_ui"] == pytest.approx(0.6, abs=1e-6)
    assert result["height"] == pytest.approx(0.4, abs=1e-9)
    assert result["opening"][60] == pytest.approx(0.4, abs=1e-9)
    assert result["opening"][10] < 0


def test_eye_bad_input():
    time, v = nrz(prbs7(0x7F, 20))
    with pytest.raises(MeasurementError, match="crossings"):
        measure.eye(time, v, UI, 0.0, 0.5, 100)
    with pytest.raises(MeasurementError, match="after the waveform"):
        measure.eye(time, v, UI, 0.0, 0.2, 100, count=21)
    with pytest.raises(MeasurementError, match="bins"):
        measure.eye(time, v, UI, 0.0, 0.2, 0)
    with pytest.raises(MeasurementError, match="before the waveform"):
        measure.eye(time[10:], v[10:], UI, 0.0, 0.2, 100)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure.eye(time, broken, UI, 0.0, 0.2, 100)


# SAMPLING OFFSET

def edges_at(offset_ui, centre=1300 * PS, count=20):
    wobble = np.tile([0.01, -0.01], count // 2)
    return centre + (offset_ui + wobble + 2 * np.arange(count) - 4) * UI


@pytest.mark.parametrize("offset", [0.1, -0.1, 0.3, -0.3])
def test_sample_offset_sign(offset):
    assert measure.sample_offset(edges_at(offset), 1300 * PS, UI) == pytest.approx(offset, abs=1e-9)


def test_sample_offset_wraps():
    assert measure.sample_offset(edges_at(0.55), 1300 * PS, UI) == pytest.approx(-0.45, abs=1e-9)
    assert measure.sample_offset(edges_at(-0.6), 1300 * PS, UI) == pytest.approx(0.4, abs=1e-9)
    assert measure.sample_offset([2.5, 4.5], 0.0, 1.0) == -0.5


def test_sample_offset_cluster_across_half_ui():
    # Edges at 0.35 and 0.55 UI average to 0.45, not to -0.05.
    edges = 1300 * PS + (np.array([0.35, 0.55] * 5) + 2 * np.arange(10)) * UI
    assert measure.sample_offset(edges, 1300 * PS, UI) == pytest.approx(0.45, abs=1e-9)


def test_sample_offset_bad_input():
    with pytest.raises(MeasurementError, match="empty"):
        measure.sample_offset([], 0.0, UI)
    with pytest.raises(MeasurementError, match="no mean phase"):
        measure.sample_offset([0.0, 0.5, 1.0, 1.5], 0.0, 2.0)
    with pytest.raises(MeasurementError, match="eye centre time"):
        measure.sample_offset([0.0], math.nan, UI)


# ENERGY

def test_energy_constant_current():
    time = np.linspace(0, 20e-9, 201)
    branch = np.full(time.size, -1e-3)
    assert measure.energy(time, branch, 1.2, 5e-9, 15e-9, 20) == pytest.approx(0.6, rel=1e-9)
    assert measure.energy(time, -branch, np.full(time.size, 1.2), 5e-9, 15e-9, 20,
                          source_branch=False) == pytest.approx(0.6, rel=1e-9)


def test_energy_window_between_samples():
    # 1.2 V times a current rising 0.1 mA a ns, from 2.5 to 7.5 ns: 3 pJ over 10 bits.
    time = np.arange(11) * 1e-9
    current = time * 1e5
    assert measure.energy(time, current, 1.2, 2.5e-9, 7.5e-9, 10, source_branch=False) == pytest.approx(0.3, rel=1e-9)


def test_energy_step_at_repeated_time_point():
    # 1 mA then 3 mA at 1 V, stepping at a repeated time point: 4 pJ.
    time = np.array([0.0, 1e-9, 1e-9, 2e-9])
    current = np.array([1e-3, 1e-3, 3e-3, 3e-3])
    assert measure.energy(time, current, 1.0, 0.0, 2e-9, 1, source_branch=False) == pytest.approx(4.0, rel=1e-9)


def test_energy_sign_error_raises():
    time = np.linspace(0, 20e-9, 201)
    with pytest.raises(MeasurementError, match="negative"):
        measure.energy(time, np.full(time.size, 1e-3), 1.2, 5e-9, 15e-9, 20)


def test_energy_bad_input():
    time = np.linspace(0, 20e-9, 201)
    branch = np.full(time.size, -1e-3)
    with pytest.raises(MeasurementError, match="empty energy window"):
        measure.energy(time, branch, 1.2, 5e-9, 5e-9, 20)
    with pytest.raises(MeasurementError, match="outside"):
        measure.energy(time, branch, 1.2, 5e-9, 25e-9, 20)
    with pytest.raises(MeasurementError, match="bits"):
        measure.energy(time, branch, 1.2, 5e-9, 15e-9, 0)
    with pytest.raises(MeasurementError, match="NaN"):
        measure.energy(time, np.where(time > 8e-9, np.nan, branch), 1.2, 5e-9, 15e-9, 20)


# SLICER TIMING

SLIDE = 4.5 * PS


def sliding_slicer(delays, bits=None, start=2000):
    """NRZ about 0.2 V on a 1 ps grid, clock edges sliding SLIDE a period through it, and the decisions of a
    slicer that takes the input's side each delay after its edge (one delay for each edge, or a single one).
    Alternating bits put a transition beside every edge, so the slide samples every SLIDE."""
    bits = bits if bits is not None else [1, 0] * 150
    time, v = nrz(bits)
    edges = start * PS + np.arange(120) * (2 * UI + SLIDE)
    delays = np.broadcast_to(np.asarray(delays, float), edges.shape)
    decisions = (np.interp(edges + delays, time, v) > 0.2).astype(int).tolist()
    return time, v, edges, decisions


def test_transitions_are_timed_at_level_and_ignore_small_glitches():
    time, v = pulses([(0, 0.0), (100, 0.0), (200, 0.4), (600, 0.4), (610, 0.19), (620, 0.4), (700, 0.4)])
    times, states, first = measure.transitions(time, v, 0.2, 0.02)
    assert times == pytest.approx([150 * PS], abs=0.5 * PS)
    assert states.tolist() == [1] and first == 0


@pytest.mark.parametrize("delay", [60 * PS, 120 * PS])
def test_decision_delay_known_answer(delay):
    time, v, edges, decisions = sliding_slicer(delay)
    found = measure.decision_delay(time, v, 0.2, 0.02, edges, decisions, UI)
    assert delay - 5 * PS <= found["delay"] <= delay + 1 * PS
    assert delay - 1 * PS <= found["first_missed"] <= delay + 5 * PS
    assert found["late"] > 0 and found["informative"] > found["late"]


def test_decision_delay_on_prbs_data():
    time, v, edges, decisions = sliding_slicer(80 * PS, bits=prbs7(0x7F, 300))
    found = measure.decision_delay(time, v, 0.2, 0.02, edges, decisions, UI)
    assert 60 * PS <= found["delay"] <= 81 * PS


def test_decision_delay_before_the_edge_is_negative():
    time, v, edges, decisions = sliding_slicer(-40 * PS)
    found = measure.decision_delay(time, v, 0.2, 0.02, edges, decisions, UI)
    assert -45 * PS <= found["delay"] <= -39 * PS
    assert -41 * PS <= found["first_missed"] <= -35 * PS
    assert found["late"] == 0


def test_decision_delay_follows_the_edges_given():
    time, v, edges, decisions = sliding_slicer(100 * PS)
    late_edges = measure.decision_delay(time, v, 0.2, 0.02, edges + 30 * PS, decisions, UI)
    early_edges = measure.decision_delay(time, v, 0.2, 0.02, edges - 30 * PS, decisions, UI)
    assert late_edges["delay"] == pytest.approx(early_edges["delay"] - 60 * PS, abs=1 * PS)


def test_decision_delay_inverted_input_raises():
    time, v, edges, decisions = sliding_slicer(60 * PS)
    with pytest.raises(MeasurementError):
        measure.decision_delay(time, 0.4 - v, 0.2, 0.02, edges, decisions, UI)


def test_decision_delay_takes_the_latest_in_both_orders():
    parity = np.arange(120) % 2
    for delays in (np.where(parity, 110 * PS, 30 * PS), np.where(parity, 30 * PS, 110 * PS)):
        time, v, edges, decisions = sliding_slicer(delays)
        found = measure.decision_delay(time, v, 0.2, 0.02, edges, decisions, UI)
        assert 100 * PS <= found["delay"] <= 111 * PS
        assert 29 * PS <= found["first_missed"] <= 40 * PS


def test_decision_delay_slide_short_of_the_delay_raises():
    time, v, edges, decisions = sliding_slicer(60 * PS)
    next_crossing = (np.floor(edges / UI - 0.1) + 1.1) * UI - edges  # ramps cross 0.2 V 50 ps into their bit
    keep = (next_crossing > 0) & (next_crossing < 55 * PS)
    assert keep.sum() > 3
    with pytest.raises(MeasurementError, match="slide never passed"):
        measure.decision_delay(time, v, 0.2, 0.02, edges[keep], np.array(decisions)[keep], UI)


def test_decision_delay_bad_input():
    time, v, edges, decisions = sliding_slicer(60 * PS)
    with pytest.raises(MeasurementError, match="missing"):
        measure.decision_delay(time, None, 0.2, 0.02, edges, decisions, UI)
    with pytest.raises(MeasurementError, match="NaN"):
        measure.decision_delay(time, np.where(time > 3e-9, np.nan, v), 0.2, 0.02, edges, decisions, UI)
    with pytest.raises(MeasurementError, match="decisions"):
        measure.decision_delay(time, v, 0.2, 0.02, edges, decisions[:-1], UI)
    with pytest.raises(MeasurementError, match="not a bit"):
        measure.decision_delay(time, v, 0.2, 0.02, edges, [2] + decisions[1:], UI)
    with pytest.raises(MeasurementError, match="increasing"):
        measure.decision_delay(time, v, 0.2, 0.02, edges[::-1], decisions[::-1], UI)
    with pytest.raises(MeasurementError, match="inside the input"):
        measure.decision_delay(time, v, 0.2, 0.02, edges + 60e-9, decisions, UI)
    with pytest.raises(MeasurementError, match="never leaves"):
        measure.decision_delay(time, 0.2 + 0.01 * v, 0.2, 0.02, edges, decisions, UI)
    with pytest.raises(MeasurementError, match="band"):
        measure.decision_delay(time, v, 0.2, 0.0, edges, decisions, UI)


# WORST CASE

def test_worst_by_magnitude_both_orders():
    assert measure.worst([0.05, -0.08]) == -0.08
    assert measure.worst([-0.08, 0.05]) == -0.08
    assert measure.worst([0.12, -0.03], key=abs) == 0.12
    assert measure.worst([-0.03, 0.12], key=abs) == 0.12


def test_worst_with_key():
    assert measure.worst([150, 90], key=lambda ps: ps) == 150
    assert measure.worst([90, 150], key=lambda ps: ps) == 150
    assert measure.worst([0.3, 0.2], key=lambda mv: -mv) == 0.2
    assert measure.worst([0.2, 0.3], key=lambda mv: -mv) == 0.2


def test_worst_bad_input():
    with pytest.raises(MeasurementError, match="no values"):
        measure.worst([])
    with pytest.raises(MeasurementError, match="finite"):
        measure.worst([0.1, math.nan])


# EVEN AND ODD CLOCK EDGES

def test_even_odd_spread_known_answer():
    even = 1e-9 + np.arange(8) * 1e-9
    assert measure.even_odd_spread(even, even + 470 * PS, 1e-9) == pytest.approx(-30 * PS, abs=1e-15)
    assert measure.even_odd_spread(even, even + 520 * PS, 1e-9) == pytest.approx(20 * PS, abs=1e-15)


def test_even_odd_spread_swapped_clocks_flip_sign():
    even = 1e-9 + np.arange(8) * 1e-9
    odd = even + 470 * PS
    assert measure.even_odd_spread(odd, even, 1e-9) == pytest.approx(30 * PS, abs=1e-15)


def test_even_odd_spread_averages_and_ignores_unpaired_ends():
    even = 1e-9 + np.arange(6) * 1e-9
    odd = even + np.array([480, 500, 480, 500, 480, 500]) * PS
    # an odd edge before the first even edge and an even edge after the last odd edge have no partner
    assert measure.even_odd_spread(np.append(even, 7.1e-9), np.insert(odd, 0, 0.4e-9), 1e-9) == pytest.approx(
        -10 * PS, abs=1e-15)


def test_even_odd_spread_bad_input():
    even = 1e-9 + np.arange(8) * 1e-9
    with pytest.raises(MeasurementError, match="empty"):
        measure.even_odd_spread([], even, 1e-9)
    with pytest.raises(MeasurementError, match="NaN"):
        measure.even_odd_spread(np.append(even, np.nan), even + 500 * PS, 1e-9)
    with pytest.raises(MeasurementError, match="period"):
        measure.even_odd_spread(even, even + 500 * PS, 0.0)
    with pytest.raises(MeasurementError, match="no odd clock edge"):
        measure.even_odd_spread(even, even[:1] - 100 * PS, 1e-9)
    # a lost odd pulse and a lost even pulse
    with pytest.raises(MeasurementError, match="even clock edge at 3.0000 ns"):
        measure.even_odd_spread(even, np.delete(even + 500 * PS, 2), 1e-9)
    with pytest.raises(MeasurementError, match="odd clock edge at 3.5000 ns"):
        measure.even_odd_spread(np.delete(even, 2), even + 500 * PS, 1e-9)


def test_even_odd_spreads_give_each_pair_and_their_worst_in_either_order():
    even = np.arange(6) * 1e-9 + 2e-9
    odd = even + np.array([500, 488, 503, 470, 497, 501]) * PS
    spreads = measure.even_odd_spreads(even, odd, 1e-9)
    assert spreads == pytest.approx(np.array([0, -12, 3, -30, -3, 1]) * PS, abs=1e-15)
    assert measure.worst(spreads) == pytest.approx(-30 * PS, abs=1e-15)
    assert measure.worst(spreads[::-1]) == pytest.approx(-30 * PS, abs=1e-15)
    with pytest.raises(measure.MeasurementError):
        measure.even_odd_spreads(even, np.delete(odd, 3), 1e-9)
