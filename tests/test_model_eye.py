import numpy as np
import pytest

from bigslope import model_eye, prbs

GRID = 10.0
SAMPLES = 101


def ramp(start_ps, length_ps, final):
    """A step table on the grid that rises linearly from start_ps to final over length_ps."""
    time = np.arange(SAMPLES) * GRID
    return list(np.clip((time - start_ps) / length_ps, 0, 1) * final)


def parameter_set(rise=None, fall=None, coupled=None, swing=400.0, codes=(5, 9), clock_pad=100.0):
    rise = ramp(50, 100, 400) if rise is None else rise
    fall = ramp(50, 100, 400) if fall is None else fall
    coupled = [0.0] * SAMPLES if coupled is None else coupled
    tables = {code: {"own_rise": rise, "own_fall": fall, "coupled_rise": coupled, "coupled_fall": coupled}
              for code in codes}
    per_code = {code: {"swing_mv": swing, "clock_pad_ps": clock_pad} for code in codes}
    return {"steps": {"grid_ps": GRID, "samples": SAMPLES, "codes": list(codes), "tables": tables,
                      "per_code": per_code},
            "vref_mv": 200.0, "clk_delay0_ps": 1000.0, "clk_step_ps": 10.0, "clk_spread_ps": -20.0, "stages": 10}


# TABLES

def test_table_code_takes_the_nearest_measured_code_and_the_stronger_on_a_tie():
    steps = parameter_set(codes=(5, 7, 11))["steps"]
    assert model_eye.table_code(steps, 6) == 7
    assert model_eye.table_code(steps, 9) == 11
    assert model_eye.table_code(steps, 1) == 5
    assert model_eye.table_code(steps, 0) == 11
    for bad in (-1, 16, 2.0, True, "5"):
        with pytest.raises(model_eye.ModelEyeError):
            model_eye.table_code(steps, bad)


def test_step_interpolates_on_the_grid_and_holds_past_the_table():
    tables = model_eye.Tables(parameter_set(), (5, 5))
    ages = np.array([-5.0, 0.0, 50.0, 75.0, 100.0, 155.0, 5000.0])
    assert np.allclose(tables.step("own_rise", ages), [0, 0, 0, 100, 200, 400, 400])


def test_step_is_zero_at_age_zero_even_when_the_first_sample_is_not():
    tables = model_eye.Tables(parameter_set(rise=[8.0] * SAMPLES), (5, 5))
    assert tables.step("own_rise", [0.0, 1.0]).tolist() == [0.0, 8.0]


def test_tables_are_cut_where_they_settle_within_the_tolerance():
    rise = ramp(50, 100, 400)
    rise[60] = 400.3  # within 0.5 mV, so it is stored but later samples hold the final value
    rise[30] = 380.0
    tables = model_eye.Tables(parameter_set(rise=rise), (5, 5))
    assert tables.own_span == 32 * GRID
    assert tables.rows["own_rise"][60] == 400.0
    assert tables.rows["own_rise"][31] == 400.0


def test_missing_or_garbled_tables_fail():
    params = parameter_set()
    del params["steps"]["tables"][5]["coupled_fall"]
    with pytest.raises(model_eye.ModelEyeError, match="coupled_fall"):
        model_eye.Tables(params, (5, 5))
    params = parameter_set()
    params["steps"]["tables"][9]["own_rise"] = ["x"] * SAMPLES
    with pytest.raises(model_eye.ModelEyeError):
        model_eye.Tables(params, (9, 9))
    params = parameter_set()
    params["steps"]["tables"][9]["own_rise"] = [0.0] * (SAMPLES - 1)
    with pytest.raises(model_eye.ModelEyeError):
        model_eye.Tables(params, (9, 9))


def split_set():
    """Codes 5 and 9 with tables of their own: code 5 rises and falls late and swings 400 mV, code 9 early and
    420 mV, each coupled table carrying its code in mV."""
    params = parameter_set(clock_pad=100.0)
    for code, start, swing in ((5, 150, 400.0), (9, 50, 420.0)):
        params["steps"]["tables"][code] = {"own_rise": ramp(start, 100, swing), "own_fall": ramp(start, 100, swing),
                                           "coupled_rise": [float(code)] * SAMPLES,
                                           "coupled_fall": [float(-code)] * SAMPLES}
        params["steps"]["per_code"][code] = {"swing_mv": swing, "clock_pad_ps": 100.0 if code == 5 else 160.0}
    return params


def test_split_pair_takes_rises_from_up_and_falls_from_down():
    tables = model_eye.Tables(split_set(), (5, 9))
    assert tables.code == (5, 9)
    assert tables.step("own_rise", 200.0) == pytest.approx(200.0)      # code 5: halfway at 200 ps
    assert tables.step("own_fall", 200.0) == pytest.approx(420.0)      # code 9: settled by 150 ps
    assert tables.step("coupled_rise", 100.0) == pytest.approx(5.0)
    assert tables.step("coupled_fall", 100.0) == pytest.approx(-9.0)
    assert tables.swing == 400.0
    swapped = model_eye.Tables(split_set(), (9, 5))
    assert swapped.step("own_rise", 200.0) == pytest.approx(420.0)
    assert swapped.step("own_fall", 200.0) == pytest.approx(200.0)
    assert swapped.swing == 420.0


def test_split_pair_clock_pad_is_the_mean_of_both_codes():
    params = split_set()
    assert model_eye.clock_edges(params, (5, 9), 0)[0] == pytest.approx(250 + 130 + 1000)
    assert model_eye.clock_edges(params, (9, 9), 0)[0] == pytest.approx(250 + 160 + 1000)


@pytest.mark.parametrize("code", [5, None, (5,), (5, 9, 9), (5, 16), (-1, 5)])
def test_a_code_that_is_not_a_pair_of_codes_fails(code):
    with pytest.raises(model_eye.ModelEyeError):
        model_eye.Tables(split_set(), code)


# FAR-END SUM

def test_one_rising_step_gives_its_table_and_a_neighbour_its_coupled_table():
    coupled = ramp(40, 60, 30)
    tables = model_eye.Tables(parameter_set(coupled=coupled), (5, 5))
    now = np.arange(0, 1000, 5.0)
    alone = model_eye.far_end(tables, [1] * 2, [], now)
    assert np.allclose(alone, tables.step("own_rise", now))
    beside = model_eye.far_end(tables, [0] * 2, [[1, 1], [0, 0]], now)
    assert np.allclose(beside, tables.step("coupled_rise", now))
    both = model_eye.far_end(tables, [0, 0], [[1, 1], [1, 1]], now)
    assert np.allclose(both, 2 * tables.step("coupled_rise", now))


def test_a_fall_subtracts_its_table_from_the_level_before():
    tables = model_eye.Tables(parameter_set(), (5, 5))
    level = model_eye.far_end(tables, [1, 0], [], [500.0 + 100.0, 500.0 + 200.0])
    assert np.allclose(level, [400 - 200, 0])


def test_a_settled_transition_leaves_the_swing_rather_than_its_table_final():
    # the rise settles at 420 mV in its table but the code's swing is 400 mV, as rnm_channel keeps it
    tables = model_eye.Tables(parameter_set(rise=ramp(50, 100, 420), swing=400.0), (5, 5))
    span = tables.own_span
    bits = [1] * 8 + [0] * 8
    fall_at = 8 * 500.0
    assert fall_at >= span
    before = model_eye.far_end(tables, bits, [], [fall_at - 1.0])
    after = model_eye.far_end(tables, bits, [], [fall_at + 125.0])
    assert before[0] == pytest.approx(420.0)
    assert after[0] == pytest.approx(400.0 - 300.0)


def test_spans_are_counted_from_the_newest_transition():
    # with a very long span nothing settles, so the same fall reads the rise's table final
    tables = model_eye.Tables(parameter_set(rise=ramp(50, 100, 420), swing=400.0), (5, 5))
    bits = [1] * 8 + [0] * 8
    level = model_eye.far_end(tables, bits, [], [8 * 500.0 + 125.0], spans=(1e6, 1e6))
    assert level[0] == pytest.approx(420.0 - 300.0)


def test_vector_sum_matches_the_step_by_step_ring():
    rng = np.random.default_rng(7)
    rise = list(np.cumsum(rng.uniform(0, 8, SAMPLES)))
    fall = list(np.cumsum(rng.uniform(0, 8, SAMPLES)))
    coupled = list(rng.normal(0, 5, SAMPLES) * np.exp(-np.arange(SAMPLES) / 20))
    tables = model_eye.Tables(parameter_set(rise=rise, fall=fall, coupled=coupled, swing=rise[-1] - 3), (5, 5))
    victim = prbs.phase(0x7F, 3, 60)
    aggressors = [list(rng.integers(0, 2, 60)), prbs.phase(0x7F, 90, 60)]
    now = np.arange(0, 60 * 500, 3.7)
    for spans in (None, (40 * 500.0, 700.0)):
        vector = model_eye.far_end(tables, victim, aggressors, now, spans=spans)
        by_step = model_eye.far_end_by_step(tables, victim, aggressors, now, spans=spans)
        assert np.max(np.abs(vector - by_step)) < 1e-9


def test_a_ring_holds_at_most_sixteen_transitions():
    tables = model_eye.Tables(parameter_set(rise=ramp(50, 100, 420), fall=ramp(50, 100, 420), swing=400.0), (5, 5))
    bits = [index % 2 for index in range(1, 41)]
    now = np.arange(0, 40 * 500, 50.0)
    long_span = (1e6, 1e6)
    assert np.allclose(model_eye.far_end(tables, bits, [], now, spans=long_span),
                       model_eye.far_end_by_step(tables, bits, [], now, spans=long_span))
    # after 17 transitions the oldest rise has gone to the 400 mV swing, so a high bit reads 20 mV less
    # than the tables' sum would
    high = model_eye.far_end(tables, bits, [], [20 * 500.0 + 400.0], spans=long_span)
    assert high[0] == pytest.approx(400.0)


def test_bits_must_be_bits():
    tables = model_eye.Tables(parameter_set(), (5, 5))
    with pytest.raises(model_eye.ModelEyeError):
        model_eye.far_end(tables, [0, 2, 1], [], [0.0])


# EYE AND EDGES

def test_eye_of_a_clean_ramp_has_full_height_known_edges_and_centre():
    victim = prbs.phase(0x7F, 0, 150)
    found = model_eye.eye(parameter_set(), (5, 5), victim, [[0] * 150] * 2, 16, 127, 0.4)
    assert found["height_mv"] == pytest.approx(400.0)
    assert found["rise_ps"] == pytest.approx(60.0)
    assert found["fall_ps"] == pytest.approx(60.0)
    # every crossing lies 100 ps after its din edge, so the centre is half a UI later
    assert found["centre_ps"] % 500.0 == pytest.approx(350.0)
    assert found["width_ui"] == pytest.approx(1.0)


def test_eye_loses_the_coupled_bump_of_both_neighbours():
    coupled = list(np.where(np.arange(SAMPLES) * GRID >= 100, 25.0, 0.0) * np.exp(-np.arange(SAMPLES) / 200))
    victim = prbs.phase(0x7F, 0, 150)
    quiet = model_eye.eye(parameter_set(coupled=coupled), (5, 5), victim, [[0] * 150] * 2, 16, 127, 0.4)
    against = [[1 - bit for bit in victim]] * 2
    opposed = model_eye.eye(parameter_set(coupled=coupled), (5, 5), victim, against, 16, 127, 0.4)
    assert opposed["height_mv"] < quiet["height_mv"] - 20


def test_eye_needs_settled_bits_and_enough_of_them():
    victim = prbs.phase(0x7F, 0, 150)
    with pytest.raises(model_eye.ModelEyeError, match="own span"):
        model_eye.eye(parameter_set(), (5, 5), victim, [], 0, 127, 0.4)
    with pytest.raises(model_eye.ModelEyeError):
        model_eye.eye(parameter_set(), (5, 5), victim[:100], [], 16, 127, 0.4)
    with pytest.raises(model_eye.ModelEyeError):
        model_eye.eye(parameter_set(), (5, 5), victim, [victim[:50]], 16, 127, 0.4)
    params = parameter_set()
    del params["vref_mv"]
    with pytest.raises(model_eye.ModelEyeError, match="vref_mv"):
        model_eye.eye(params, (5, 5), victim, [], 16, 127, 0.4)


# SAMPLING CLOCKS

def test_clock_edges_follow_the_pad_delay_the_setting_and_the_spread():
    even, odd = model_eye.clock_edges(parameter_set(), (5, 5), 5)
    assert even == pytest.approx(250 + 100 + 1000 + 50)
    assert odd == pytest.approx(even + 500 - 20)


def test_sample_offsets_known_clock_and_eye():
    params = parameter_set()
    # even edge at 1400 ps is 400 ps into its UI, 50 ps after a centre at 350 ps: late by 0.1 UI
    even, odd = model_eye.sample_offsets(params, (5, 5), 5, 350.0)
    assert even == pytest.approx(0.1)
    assert odd == pytest.approx(0.06)
    # one setting is one 10 ps step, not two
    assert model_eye.sample_offsets(params, (5, 5), 6, 350.0)[0] == pytest.approx(0.12)
    # an eye centre later by a whole UI gives the same offsets, and a later centre puts the clock early
    assert model_eye.sample_offsets(params, (5, 5), 5, 350.0 + 3 * 500.0)[0] == pytest.approx(0.1)
    assert model_eye.sample_offsets(params, (5, 5), 5, 480.0)[0] == pytest.approx(-0.16)
    # wrapped to half a UI either side
    assert model_eye.sample_offsets(params, (5, 5), 5, 130.0)[0] == pytest.approx(-0.46)


def test_clock_edges_refuse_bad_settings_and_sets():
    params = parameter_set()
    for bad in (-1, 128, 3.5, None):
        with pytest.raises(model_eye.ModelEyeError):
            model_eye.clock_edges(params, (5, 5), bad)
    params["clk_step_ps"] = "fast"
    with pytest.raises(model_eye.ModelEyeError):
        model_eye.clock_edges(params, (5, 5), 5)
    params = parameter_set()
    del params["clk_spread_ps"]
    with pytest.raises(model_eye.ModelEyeError, match="clk_spread_ps"):
        model_eye.clock_edges(params, (5, 5), 5)


# COMPARISONS

def test_error_pct_is_absolute_and_of_the_transistor_figure():
    assert model_eye.error_pct(330.0, 300.0) == pytest.approx(10.0)
    assert model_eye.error_pct(270.0, 300.0) == pytest.approx(10.0)
    assert model_eye.error_pct(300.0, 330.0) == pytest.approx(100 * 30 / 330)
    with pytest.raises(model_eye.ModelEyeError):
        model_eye.error_pct(1.0, 0.0)
    with pytest.raises(model_eye.ModelEyeError):
        model_eye.error_pct("high", 300.0)
    with pytest.raises(model_eye.ModelEyeError):
        model_eye.error_pct(float("nan"), 300.0)


def test_offset_difference_wraps_modulo_a_ui():
    assert model_eye.offset_difference(-0.17, -0.20) == pytest.approx(0.03)
    assert model_eye.offset_difference(-0.20, -0.17) == pytest.approx(-0.03)
    assert model_eye.offset_difference(0.48, -0.49) == pytest.approx(-0.03)
    assert model_eye.offset_difference(-0.49, 0.48) == pytest.approx(0.03)
    with pytest.raises(model_eye.ModelEyeError):
        model_eye.offset_difference(None, 0.1)
