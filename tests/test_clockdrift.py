import numpy as np
import pytest

from bigslope import measure, spice
from bigslope.benches import clockdrift
from waves import square

PERIOD = clockdrift.PERIOD


# TRIM FLIP

TRIMS = clockdrift.SWEEP_TRIMS


def sweep_decisions(flip):
    return [int(trim > flip) for trim in TRIMS]


def test_sweep_spans_the_trim_range_rising():
    assert TRIMS[0] == -31 and TRIMS[-1] == 31 and len(TRIMS) == 16
    assert all(later > earlier for earlier, later in zip(TRIMS, TRIMS[1:]))


def test_trim_flip_on_the_positive_side_keeps_the_last_zero():
    # a flip at 8.5 lies between stepped trims 6 and 10, so it is placed at 8
    assert clockdrift.trim_flip(TRIMS, sweep_decisions(8.5)) == (8, True)


def test_trim_flip_on_the_negative_side_keeps_the_first_one():
    assert clockdrift.trim_flip(TRIMS, sweep_decisions(-12.0)) == (-12, True)


def test_trim_flip_near_zero():
    assert clockdrift.trim_flip(TRIMS, sweep_decisions(0.5)) == (0, True)


def test_trim_flip_counts_a_stray_decision_near_the_flip():
    decisions = sweep_decisions(8.5)
    decisions[TRIMS.index(6)], decisions[TRIMS.index(10)] = 1, 0
    assert clockdrift.trim_flip(TRIMS, decisions) == (8, True)


def test_trim_flip_without_a_flip_is_full_scale_out_of_range():
    assert clockdrift.trim_flip(TRIMS, [0] * len(TRIMS)) == (31, False)
    assert clockdrift.trim_flip(TRIMS, [1] * len(TRIMS)) == (-31, False)
    with pytest.raises(clockdrift.BenchError):
        clockdrift.trim_flip([1, 2, 3], [0, 0, 0])


def test_trim_flip_refuses_codes_that_do_not_rise():
    with pytest.raises(clockdrift.BenchError):
        clockdrift.trim_flip([3, 2, 5], [0, 0, 1])


def test_majority_needs_an_odd_count():
    assert clockdrift.majority([1, 0, 1]) == 1
    assert clockdrift.majority([0, 0, 1]) == 0
    with pytest.raises(clockdrift.BenchError):
        clockdrift.majority([1, 0])


def test_trim_code_sets_the_bank_bit_for_a_positive_trim():
    assert clockdrift.trim_code(5) == 0b100101
    assert clockdrift.trim_code(-5) == 0b000101
    assert clockdrift.trim_code(0) == 0
    with pytest.raises(clockdrift.BenchError):
        clockdrift.trim_code(32)


# VOTES AND POLARITY

def test_late_votes_follow_each_sampler_polarity():
    # even sampler on a rising crossing: its ones are late, and the odd sampler's zeros
    assert clockdrift.late_fraction([1, 1], [0, 0], +1) == 1.0
    assert clockdrift.late_fraction([0, 0], [1, 1], +1) == 0.0
    assert clockdrift.late_fraction([0, 0], [1, 1], -1) == 1.0
    assert clockdrift.late_fraction([1, 0], [0, 0], +1) == 0.75
    with pytest.raises(clockdrift.BenchError):
        clockdrift.late_fraction([1], [0, 0], +1)


def sampler_votes(settings, crossing, step, even_polarity):
    """Late votes of two samplers whose instants move by step a setting, on a pad crossing at crossing (s from
    setting 0's instant): the even one on a crossing of even_polarity, the odd one on the other."""
    late = []
    for setting in settings:
        after = setting * step > crossing
        even = [int(after) if even_polarity > 0 else int(not after)] * 8
        odd = [int(not after) if even_polarity > 0 else int(after)] * 8
        late.append(clockdrift.late_fraction(even, odd, even_polarity))
    return late


@pytest.mark.parametrize("even_polarity", [+1, -1])
def test_tracked_pair_straddles_the_crossing_for_both_polarities(even_polarity):
    settings = [40, 41, 42, 43, 44]
    late = sampler_votes(settings, 42.4 * 17e-12, 17e-12, even_polarity)
    assert clockdrift.tracked_pair(settings, late) == [42, 43]
    assert clockdrift.tracked_pair(list(reversed(settings)), list(reversed(late))) == [42, 43]


def test_tracked_pair_takes_a_hold_setting_between():
    assert clockdrift.tracked_pair([20, 21, 22, 23], [0.0, 0.0, 0.5, 1.0]) == [21, 22, 23]


def test_tracked_pair_ignores_the_unstable_crossing():
    # late to early going up is where the loop runs away from, half a period off
    assert clockdrift.tracked_pair([10, 11, 12, 13], [1.0, 0.0, 0.0, 1.0]) == [12, 13]


def test_tracked_pair_fails_without_a_flip_inside_the_settings():
    with pytest.raises(clockdrift.OutsideWindow) as above:
        clockdrift.tracked_pair([30, 31, 32], [0.0, 0.0, 0.25])
    assert above.value.direction == +1
    with pytest.raises(clockdrift.OutsideWindow) as below:
        clockdrift.tracked_pair([30, 31, 32], [1.0, 0.75, 1.0])
    assert below.value.direction == -1
    with pytest.raises(clockdrift.BenchError):
        clockdrift.tracked_pair([30, 32, 33], [0.0, 1.0, 1.0])


def test_tracked_pair_stops_at_the_ends_of_the_range():
    assert clockdrift.tracked_pair([93, 94, 95], [0.0, 0.0, 0.0]) == [95]
    assert clockdrift.tracked_pair([0, 1, 2], [1.0, 1.0, 1.0]) == [0]


def test_window_decisions_need_one_for_every_edge():
    decisions = (np.array([1e-9, 2e-9, 3e-9]), np.array([0, 1, 1]))
    assert clockdrift.window_decisions(decisions, np.array([2e-9, 3e-9])) == [1, 1]
    with pytest.raises(clockdrift.BenchError):
        clockdrift.window_decisions(decisions, np.array([4e-9]))


def test_polarity_reads_the_pad_slope_at_the_sampling_instants():
    time = np.arange(0, 4e-9, 1e-12)
    pad = 0.2 + 0.2 * np.sin(2 * np.pi * time / PERIOD)
    assert clockdrift.polarity(time, pad, np.array([1e-9, 2e-9])) == +1
    assert clockdrift.polarity(time, pad, np.array([1.5e-9, 2.5e-9])) == -1
    assert clockdrift.polarity(time, pad, np.array([1e-9, 2.5e-9])) == 0
    with pytest.raises(clockdrift.BenchError):
        clockdrift.polarity(time, pad, np.array([]))


# CALIBRATION

BOTH = {"even": True, "odd": True}
OPPOSITE = {"even": +1, "odd": -1}


def test_spare_codes_of_a_trim_in_range_and_without_a_flip():
    assert clockdrift.spare_codes(20, True) == 11
    assert clockdrift.spare_codes(-20, True) == 11
    assert clockdrift.spare_codes(0, True) == 31
    assert clockdrift.spare_codes(31, False) == 0
    assert clockdrift.spare_codes(-31, False) == 0


def test_spare_codes_refuse_garbled_trims():
    for trim, in_range in ((32, True), (-32, True), (20.0, True), (True, True), ("20", True), (20, 1), (20, None)):
        with pytest.raises(clockdrift.BenchError):
            clockdrift.spare_codes(trim, in_range)


def test_calibration_with_flips_room_and_opposite_crossings():
    assert clockdrift.calibration_fault(47, BOTH, OPPOSITE) is None
    assert clockdrift.calibration_fault(47, BOTH, {"even": -1, "odd": +1}) is None
    assert clockdrift.calibration_fault(93, BOTH, OPPOSITE) is None


def test_calibration_faults():
    assert clockdrift.calibration_fault(47, {"even": False, "odd": True}, OPPOSITE) == \
        "no flip in range on the even sampler"
    assert clockdrift.calibration_fault(47, {"even": True, "odd": False}, OPPOSITE) == \
        "no flip in range on the odd sampler"
    assert clockdrift.calibration_fault(47, {"even": False, "odd": False}, {"even": 0, "odd": 0}) == \
        "no flip in range on the even and odd samplers"
    assert clockdrift.calibration_fault(94, BOTH, OPPOSITE) == "no room for the probe above setting 94"
    assert clockdrift.calibration_fault(47, BOTH, {"even": +1, "odd": +1}) == "both samplers on rising crossings"
    assert clockdrift.calibration_fault(47, BOTH, {"even": -1, "odd": -1}) == "both samplers on falling crossings"


def test_calibration_cannot_judge_a_flat_pad_at_a_sampler_in_range():
    with pytest.raises(clockdrift.BenchError):
        clockdrift.calibration_fault(47, BOTH, {"even": 0, "odd": -1})


def test_calibration_refuses_garbled_input():
    garbled = [
        (47.0, BOTH, OPPOSITE), (96, BOTH, OPPOSITE), (-1, BOTH, OPPOSITE), (None, BOTH, OPPOSITE),
        (47, {"even": True}, OPPOSITE), (47, BOTH, {"odd": -1}), (47, {"even": 1, "odd": 1}, OPPOSITE),
        (47, BOTH, {"even": 1.0, "odd": -1.0}), (47, BOTH, {"even": 2, "odd": -1}), (47, [True, True], OPPOSITE),
    ]
    for s0, in_range, polarities in garbled:
        with pytest.raises(clockdrift.BenchError):
            clockdrift.calibration_fault(s0, in_range, polarities)


def training(even, odd, fault=None):
    return {"spare": {"even": even, "odd": odd}, "fault": fault}


def test_training_figures_take_the_smallest_spare_in_both_orders():
    first = training(11, 25)
    second = training(18, 4, "both samplers on rising crossings")
    assert clockdrift.training_figures([first, second]) == (4, 1)
    assert clockdrift.training_figures([second, first]) == (4, 1)
    assert clockdrift.training_figures([training(9, 3), training(7, 30)]) == (3, 0)
    assert clockdrift.training_figures([training(7, 30), training(9, 3)]) == (3, 0)


def test_training_figures_refuse_garbled_input():
    garbled = ([], [{"fault": None}], [{"spare": {"even": 3}, "fault": None}], [{"spare": {"even": 3, "odd": 4}}],
               [training(3.0, 4)], [training(-1, 4)], [training(32, 4)], [training(3, 4, fault=True)])
    for trainings in garbled:
        with pytest.raises(clockdrift.BenchError):
            clockdrift.training_figures(trainings)


# SCAN SETTING

STEP_UI = 27e-12 / clockdrift.UI
SETTINGS = [45, 46, 47, 48, 49]


def edge_offsets(centred):
    """Clock edge offsets a setting apart, the mean of both slicers a fifth of a step before the eye centre at
    setting centred."""
    return [{"even": (setting - centred - 0.2) * STEP_UI + 0.01, "odd": (setting - centred - 0.2) * STEP_UI - 0.01}
            for setting in SETTINGS]


def scan_setting(entries, delay):
    return clockdrift.nearest_centre(SETTINGS, [list(clockdrift.sampling_offsets(entry, delay).values())
                                                for entry in entries])


def test_a_sampling_delay_of_one_step_moves_the_setting_down_by_one():
    entries = edge_offsets(47)
    assert scan_setting(entries, 0.0) == (47, 0)
    assert scan_setting(entries, 27e-12) == (46, 0)
    assert scan_setting(entries, -27e-12) == (48, 0)
    assert scan_setting(entries, 54e-12) == (45, 0)


def test_sampling_offsets_shift_and_wrap():
    shifted = clockdrift.sampling_offsets({"even": -0.074, "odd": 0.45}, 37e-12)
    assert shifted["even"] == pytest.approx(0.0)
    assert shifted["odd"] == pytest.approx(-0.476)


def test_sampling_offsets_refuse_garbled_input():
    for offsets, delay in (({"even": 0.1, "odd": 0.1}, None), ({"even": 0.1, "odd": 0.1}, float("nan")),
                           ({"even": 0.1, "odd": 0.1}, "37e-12"), ({"even": 0.1, "odd": 0.1}, True),
                           ({"even": 0.1}, 37e-12), ([0.1, 0.1], 37e-12)):
        with pytest.raises(clockdrift.BenchError):
            clockdrift.sampling_offsets(offsets, delay)


# OFFSETS

def test_unwrap_offset_moves_by_whole_ui_towards_the_guess():
    assert clockdrift.unwrap_offset(0.07, -0.93) == pytest.approx(-0.93)
    assert clockdrift.unwrap_offset(-0.30, 0.68) == pytest.approx(0.70)
    assert clockdrift.unwrap_offset(0.02, 0.05) == pytest.approx(0.02)


def test_circular_mean_across_half_a_ui():
    assert clockdrift.circular_mean([0.49, -0.49]) == pytest.approx(-0.5, abs=1e-9)
    assert clockdrift.circular_mean([0.10, 0.20]) == pytest.approx(0.15)


def test_nearest_centre_and_a_zero_beyond_the_settings():
    assert clockdrift.nearest_centre([29, 31, 30], [[0.05, 0.07], [-0.02, -0.04], [0.01, 0.02]]) == (30, 0)
    assert clockdrift.nearest_centre([29, 31, 30], [[0.15, 0.17], [0.05, 0.06], [0.10, 0.11]]) == (31, 1)
    assert clockdrift.nearest_centre([29, 31, 30], [[-0.05, -0.06], [-0.15, -0.16], [-0.10, -0.11]]) == (29, -1)


def test_worst_offset_keeps_its_sign_in_both_orders():
    assert measure.worst([0.05, -0.40, 0.30]) == -0.40
    assert measure.worst([0.30, -0.40, 0.05]) == -0.40
    assert measure.worst([-0.20, 0.35]) == 0.35
    assert measure.worst([0.35, -0.20]) == 0.35


# CLOCK EDGES IN A WINDOW

def clock_run(delays, windows, width=0.5e-9):
    """Pad rising at 2 ns + k periods, clk one delay later for the window its pad edge entered."""
    time = np.arange(0, windows[-1].end + 3e-9, 1e-12)
    pads = 2e-9 + PERIOD * np.arange(int((windows[-1].end - 2e-9) / PERIOD) + 1)
    rises = []
    for pad in pads:
        inside = [index for index, window in enumerate(windows) if window.start <= pad < window.end]
        rises.append(pad + delays[inside[0]])
    return time, square(time, pads, width, high=0.4), square(time, rises, width)


def test_settled_edges_of_each_window():
    windows = clockdrift.stepped([30, 31], 2.0e-9)
    time, pad, clk = clock_run([2.30e-9, 2.32e-9], windows)
    pads = measure.crossings(time, pad, 0.2)
    edges = measure.crossings(time, clk, 0.6)
    for window, delay in zip(windows, [2.30e-9, 2.32e-9]):
        found, mean = clockdrift.settled(pads, edges, window)
        assert mean == pytest.approx(delay, abs=0.5e-12)
        assert found.size == clockdrift.READ_EDGES
        assert np.all(found <= window.end)


def test_settled_refuses_a_window_too_short_for_its_delay():
    windows = clockdrift.stepped([30, 31], 1.0e-9)
    time, pad, clk = clock_run([4.30e-9, 4.32e-9], windows)
    with pytest.raises(clockdrift.BenchError):
        clockdrift.settled(measure.crossings(time, pad, 0.2), measure.crossings(time, clk, 0.6), windows[1])


def test_clock_pairs_refuse_a_clock_before_its_pad():
    with pytest.raises(clockdrift.BenchError):
        clockdrift.clock_pairs([2e-9, 3e-9], [1.5e-9, 2.5e-9])


# SCHEDULES

def test_line_drive_ties_held_lines_and_shares_moving_ones():
    windows = clockdrift.stepped([31, 32], 2.0e-9, trims=(3, -3))
    skew_nets, even_nets, odd_nets, drivers = clockdrift.line_drive(windows, "1.2")
    assert len(skew_nets) == 25 and len(even_nets) == 6 and len(odd_nets) == 6
    assert even_nets == ["rxhi", "rxhi", "rxlo", "rxlo", "rxlo", "rxhi"]
    assert odd_nets == ["rxhi", "rxhi", "rxlo", "rxlo", "rxlo", "rxlo"]
    # 31 to 32 switches skew0, skew1 and raises segment 8
    moving = [net for net in skew_nets if net.startswith("line")]
    assert len(moving) == 3 and len(set(moving)) == 2
    assert sum(line.startswith("vline") for line in drivers) == 2


# INPUTS

def test_read_probes_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        clockdrift.read_probes(tmp_path / "probes.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(far1)\n0 0.1\n1e-12 0.1 0.2\n")
    with pytest.raises(spice.SimulationError):
        clockdrift.read_probes(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" ".join(["time"] + clockdrift.PROBES) + "\n0 " + " ".join(["0"] * 7) + "\n1e-12 "
                     + " ".join(["0"] * 6) + "\n")
    with pytest.raises(spice.SimulationError):
        clockdrift.read_probes(short)


def test_recount_puts_a_lost_first_pulse_back():
    entry = {"even": {"delay": 4.43e-9, "edges": None}, "odd": {"delay": 3.43e-9, "edges": None}}
    moved = clockdrift.recount(entry, {"even": 3.45e-9, "odd": 3.40e-9})
    assert moved["even"]["delay"] == pytest.approx(3.43e-9)
    assert moved["odd"]["delay"] == pytest.approx(3.43e-9)


# MOVES

class HeldOnly(clockdrift.Bench):
    """The held run's figures at a moved point, and no other run."""

    def __init__(self, figures, eye):
        self.figures, self.eye = figures, eye

    def held(self, training, point, eye=False):
        assert eye
        return {"loads": None, "figures": self.figures, "step": training["step"], "eye": self.eye}

    def run(self, *arguments, **keywords):
        raise AssertionError("a move from a faulty calibration runs no tracking search")


def test_a_faulty_calibration_holds_the_setting_untracked():
    training = {"s0": 48, "trims": {"even": 31, "odd": 25}, "step": 27e-12,
                "fault": "no flip in range on the even sampler",
                "offsets": {"even": -0.008, "odd": -0.013}, "delays": {"even": 4.0e-9, "odd": 4.0e-9}}
    # clk 0.6 ns later than at training, with its edges 0.1 and 0.095 ns after the eye centre
    figures = {"even": {"delay": 4.6e-9, "edges": np.array([20.1e-9, 21.1e-9])},
               "odd": {"delay": 4.6e-9, "edges": np.array([20.095e-9, 21.095e-9])}}
    found = HeldOnly(figures, {"centre": 0.0}).move(training, None)
    assert found["untracked"] and found["pair"] == [48] and not found["at_limit"]
    assert found["held"]["even"] == pytest.approx(1.2)
    assert found["held"]["odd"] == pytest.approx(1.19)
    assert found["tracked"] == found["held"]
