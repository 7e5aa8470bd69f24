import numpy as np
import pytest

from bigslope import skew
from bigslope.benches import clockpath
from bigslope.benches.drive import DriveCode
from waves import square

UI = clockpath.UI
PERIOD = clockpath.PERIOD


def sweep_clock(settings, delays, drift=0.0):
    time = np.arange(0, clockpath.SWEEP_START + len(settings) * clockpath.HOLD_CYCLES * PERIOD, 1e-12)
    rises = []
    for window, delay in enumerate(delays):
        start = clockpath.SWEEP_START + window * clockpath.HOLD_CYCLES * PERIOD
        for cycle in range(clockpath.HOLD_CYCLES):
            late = drift * (cycle - clockpath.HOLD_CYCLES + 1)
            rises.append(start + cycle * PERIOD + delay + late)
    return time, square(time, rises, 0.45e-9)


# SWEEP

def test_sweep_delays_read_the_last_cycle_of_each_window():
    settings = [0, 21, 42, 63]
    time, clock = sweep_clock(settings, [0.30e-9, 0.55e-9, 0.80e-9, 0.10e-9])
    found = clockpath.sweep_delays(time, clock, 1.2, settings)
    assert found == pytest.approx([0.30e-9, 0.55e-9, 0.80e-9, 0.10e-9], abs=0.5e-12)
    assert skew.unwrap(found, PERIOD)[-1] == pytest.approx(1.10e-9, abs=0.5e-12)


def test_sweep_delays_with_an_edge_on_the_cycle_boundary():
    settings = [0, 63]
    time, clock = sweep_clock(settings, [0.998e-9, 0.3e-9])
    found = clockpath.sweep_delays(time, clock, 1.2, settings)
    assert found == pytest.approx([0.998e-9, 0.3e-9], abs=0.5e-12)


def test_sweep_delays_refuse_a_clock_still_moving():
    settings = [0, 63]
    time, clock = sweep_clock(settings, [0.3e-9, 0.5e-9], drift=20e-12)
    with pytest.raises(clockpath.BenchError):
        clockpath.sweep_delays(time, clock, 1.2, settings)


def test_sweep_delays_refuse_a_missing_edge():
    settings = [0, 63]
    time, clock = sweep_clock(settings, [0.3e-9, 0.5e-9])
    clock[time > clockpath.SWEEP_START + (clockpath.HOLD_CYCLES + 0.5) * PERIOD] = 0.0
    with pytest.raises(clockpath.BenchError):
        clockpath.sweep_delays(time, clock, 1.2, settings)


# EYE AND OFFSETS

def data_wave(time, bits, first, high=0.4, edge=60e-12):
    level = np.zeros_like(time)
    previous = 0
    for index, bit in enumerate(bits):
        if bit != previous:
            step = np.clip((time - first - index * UI) / edge + 0.5, 0, 1)
            level += (bit - previous) * high * step
            previous = bit
    return level


def test_eye_and_offsets_of_a_known_run():
    time = np.arange(0, 20e-9, 1e-12)
    bits = [int(value) for value in np.random.default_rng(3).integers(0, 2, 40)]
    far = data_wave(time, bits, 0.120e-9)        # crossings at 120 ps modulo the UI
    vref = np.full_like(time, 0.2)
    rclk = square(time, np.arange(1e-9, 20e-9, PERIOD) + 0.40e-9, 0.5e-9)       # 30 ps late
    rclkb = square(time, np.arange(1e-9, 20e-9, PERIOD) + 0.85e-9, 0.5e-9)      # 20 ps early
    cfar = data_wave(time, [index % 2 for index in range(40)], 0.35e-9, edge=100e-12)
    wave = {"v(far1)": far, "v(vref_rx)": vref, "v(rclk)": rclk, "v(rclkb)": rclkb, "v(cfar)": cfar}
    eye = clockpath.eye_of(time, far, vref, clockpath.SETTLE)
    offsets = clockpath.final_figures(time, wave, 1.2, eye)
    assert eye["centre"] == pytest.approx(370e-12, abs=1e-12)
    assert eye["width"] == pytest.approx(UI, abs=2e-12)
    assert offsets["even"] == pytest.approx(0.06, abs=0.005)
    assert offsets["odd"] == pytest.approx(-0.04, abs=0.005)
    assert offsets["pad"] == pytest.approx(-0.04, abs=0.005)


def test_eye_of_a_flat_line_fails():
    time = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(Exception):
        clockpath.eye_of(time, np.zeros_like(time), np.full_like(time, 0.2), clockpath.SETTLE)


# TRIM LINES

def test_trim_drive_steps_only_the_lines_that_move():
    # 0 -> 5 -> 8: skew0 rises then falls, skew1 stays low, segment 0 rises, segment 1 rises later
    nets, drivers = clockpath.trim_drive([0, 5, 8], "1.2")
    assert nets[:4] == ["trim0", "rxlo", "trim2", "trim3"]
    assert nets[4:] == ["rxlo"] * 21
    assert len(drivers) == 6
    falling = next(line for line in drivers if line.startswith("vtrimsrc0 "))
    levels = [float(value) for value in falling[falling.index("(") + 1:-1].split()[1::2]]
    assert levels == [0, 0, 1.2, 1.2, 0]
    nets, drivers = clockpath.trim_drive([7], "1.2")
    assert nets == ["rxhi", "rxhi", "rxhi"] + ["rxlo"] * 22
    assert drivers == []


def test_trim_drive_shares_a_buffer_between_lines_that_move_together():
    # 0 -> 16 -> 63: segments 0 to 3 rise together, the fine lines and segments 4 to 14 rise together later
    nets, drivers = clockpath.trim_drive([0, 16, 63], "1.2")
    assert nets[2:6] == ["trim2"] * 4
    assert nets[0:2] + nets[6:17] == ["trim0"] * 13
    assert nets[17:] == ["rxlo"] * 8
    assert len(drivers) == 4
    # falling the other way, the same two groups
    nets, drivers = clockpath.trim_drive([63, 16, 0], "1.2")
    assert nets[2:6] == ["trim2"] * 4 and nets[6] == "trim0" and len(drivers) == 4
    falling = next(line for line in drivers if line.startswith("vtrimsrc2 "))
    levels = [float(value) for value in falling[falling.index("(") + 1:-1].split()[1::2]]
    assert levels == [1.2, 1.2, 0]


def test_split_rails_sit_at_the_ends_of_the_range():
    class Corner:
        vdd = 1.14
    with pytest.raises(KeyError):
        clockpath.rails(Corner, "equal")
    assert clockpath.rails(Corner, "tx_low") == (1.14, 1.26)
    assert clockpath.rails(Corner, "tx_high") == (1.26, 1.14)


def test_unknown_rail_case_fails():
    with pytest.raises(KeyError):
        clockpath.body(None, "tx_sideways", DriveCode(9, 9), [], [], 1e-9, False, {"ohm": 60.0, "farad": 50e-15, "flop_farad": 2.5e-15})


# STAND-IN LOADS

def standin_run(conductance=1 / 62.5, susceptance=2 * np.pi * 1e9 * 40e-15, charge=-1.8e-15):
    return {"quiet_conductance": conductance, "quiet_susceptance": susceptance, "flop_rise_charge": charge}


def test_standin_loads_of_a_known_run():
    # 62.5 ohm and 40 fF at 1 GHz; 1.8 fC up to mid-rail of 1.2 V is 3 fF
    loads = clockpath.standin_loads(standin_run(), 1.2)
    assert loads["ohm"] == pytest.approx(62.5, rel=1e-6)
    assert loads["farad"] == pytest.approx(40e-15, rel=1e-6)
    assert loads["flop_farad"] == pytest.approx(3e-15, rel=1e-6)


def test_standin_loads_keep_each_figure_apart():
    small = clockpath.standin_loads(standin_run(0.02, 2e-4, -1e-15), 1.2)
    large = clockpath.standin_loads(standin_run(0.01, 4e-4, -1e-15), 0.6)
    assert large["ohm"] == pytest.approx(2 * small["ohm"])
    assert large["farad"] == pytest.approx(2 * small["farad"])
    assert large["flop_farad"] == pytest.approx(2 * small["flop_farad"])


@pytest.mark.parametrize("found", [{}, None, {"quiet_conductance": 0.01, "quiet_susceptance": 2e-4},
                                   standin_run(conductance=-0.01), standin_run(susceptance=-2e-4),
                                   standin_run(conductance=float("nan")), standin_run(charge=1.8e-15),
                                   standin_run(charge=float("inf"))])
def test_standin_loads_fail_on_a_missing_or_garbled_run(found):
    with pytest.raises(clockpath.BenchError):
        clockpath.standin_loads(found, 1.2)


def test_standin_deck_holds_the_driver_low_at_the_code():
    class Corner:
        vddq = 0.4
    text = clockpath.standin_deck(Corner, 1.26, 1.14, DriveCode(0b0101, 0b0110))
    assert "xdrv lo hi hi lo hi lo lo hi hi lo pad vdd_tx vddq_tx 0 txout" in text
    assert "vtxdd vdd_tx 0 1.26" in text and "vtxq vddq_tx 0 0.4" in text and "vrxdd vdd_rx 0 1.14" in text
    assert "ac lin 1 1e+09 1e+09" in text
    assert "xflop fq fqn flopclk fqn vdd_rx vdd_rx 0 sg13g2_dfrbp_1" in text


def test_body_puts_the_standins_on_the_quiet_lines_and_clocks():
    class Corner:
        vddq = 0.4
    loads = {"ohm": 60.0, "farad": 50e-15, "flop_farad": 2.5e-15}
    text = clockpath.body(Corner, "tx_low", DriveCode(5, 6), ["rxlo"] * 25, [], 10e-9, True, loads)
    ties = "txhi txlo txhi txlo txlo txhi txhi txlo"
    assert f"xdrv dout txhi {ties} near1 vdd_tx vddq_tx vss_tx txout" in text
    assert f"xcdrv cdout txhi {ties} cnear vdd_tx vddq_tx vss_tx txout" in text
    assert "rquiet0 near0 vss_tx 60" in text and "cquiet2 near2 vss_tx 5e-14" in text
    assert "cflop_rclk rclk vss_rx 2.5e-15" in text and "cflop_rclkb rclkb vss_rx 2.5e-15" in text
    instances = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    assert "slicer" not in instances and "sg13g2_dfrbp_1" not in instances and instances.count("txout") == 2
    # eight more slicers and nine capture stages on each clock, the clock samplers' inputs on the pad and vref
    assert "cpins_rclk rclk vss_rx 1.26e-13" in text and "cpins_rclkb rclkb vss_rx 1.26e-13" in text
    assert "ccaptures_rclk rclk vss_rx 1.143e-13" in text and "ccaptures_rclkb rclkb vss_rx 1.188e-13" in text
    assert "csmppad cfar vss_rx 5.98e-14" in text and "csmpvref vref_rx vss_rx 6.76e-14" in text


def test_step_bias_is_measured_less_predicted_for_each_slicer():
    choice = {"offsets_ui": [0.02, -0.04]}
    bias = clockpath.step_bias(choice, {"even": -0.01, "odd": -0.09, "pad": 0.1})
    assert bias == pytest.approx([-0.03 * UI, -0.05 * UI])


def test_step_bias_moves_the_choice_towards_the_fine_clock():
    # one slicer, edges 25 ps a setting from 200 ps; the eye centre sits at 500 ps with 300 ps of width
    edges = np.array([[200e-12 + 25e-12 * setting] for setting in range(25)])
    first = clockpath.skew.choose(edges, 500e-12, 300e-12, UI)
    # the fine run finds the clock 50 ps earlier than the sweep predicted: two settings later are chosen
    offsets = {"even": first["offsets_ui"][0] - 0.1, "odd": first["offsets_ui"][0] - 0.1}
    bias = clockpath.step_bias({"offsets_ui": [first["offsets_ui"][0]] * 2}, offsets)
    again = clockpath.skew.choose(edges + bias[0], 500e-12, 300e-12, UI)
    assert (first["setting"], again["setting"]) == (12, 14)


@pytest.mark.parametrize("offsets", [{"even": 0.01}, {"even": 0.01, "odd": None}, {"even": float("nan"), "odd": 0.0}])
def test_step_bias_fails_on_a_missing_or_garbled_offset(offsets):
    with pytest.raises(clockpath.BenchError):
        clockpath.step_bias({"offsets_ui": [0.0, 0.0]}, offsets)


def input_changes(lines, name):
    source = next(line for line in lines if line.startswith(f"v{name}src "))
    points = [float(word) for word in source[source.index("pwl(") + 4:source.rindex(")")].split()]
    times = points[0::2]
    return times[1::2]


@pytest.mark.parametrize("delay", [120e-12, 260e-12, 400e-12])
def test_mux_inputs_move_well_inside_the_other_phase(delay):
    # a is sent while the mux's clock is high, from the bench clock's rise plus delay to its fall plus delay
    lines = clockpath.mux_inputs(6e-9, "1.2")
    for name, sent_from in (("a", 0.0), ("b", clockpath.PERIOD / 2)):
        for change in input_changes(lines, name):
            phase = (change - clockpath.PERIOD - sent_from - delay) % clockpath.PERIOD
            assert clockpath.PERIOD / 2 + 100e-12 <= phase <= clockpath.PERIOD - 100e-12
