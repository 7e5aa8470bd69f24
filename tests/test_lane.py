import re
from functools import partial

import numpy as np
import pytest

import waves
from bigslope import lane, measure, model_eye, prbs, spice
from bigslope.benches.drive import DriveCode

square = partial(waves.square, edge=40e-12)


def edges(count=40, first=9.4e-9):
    return [first + 4e-9 * index for index in range(count)]


def test_segment_bits_lsb_first():
    assert lane.bits_of(9, 4) == [1, 0, 0, 1]
    assert lane.bits_of(6, 4) == [0, 1, 1, 0]


def test_skew_lines_hold_two_bits_and_a_thermometer():
    assert lane.SETTINGS == 96
    assert lane.skew_lines(0).split() == ["rxlo"] * 25
    # 13 = 3 segments of 4 and a 1
    assert lane.skew_lines(13).split() == ["rxhi", "rxlo"] + ["rxhi"] * 3 + ["rxlo"] * 20
    assert lane.skew_lines(14).split() == ["rxlo", "rxhi"] + ["rxhi"] * 3 + ["rxlo"] * 20
    assert lane.skew_lines(95).split() == ["rxhi"] * 25
    for setting in (-1, 96, 2.0, True):
        with pytest.raises(spice.SimulationError, match="setting"):
            lane.skew_lines(setting)


def test_pwl_steps_only_on_change():
    line = lane.pwl("x", "n", [1e-9, 2e-9, 3e-9], [0, 1, 1, 0])
    points = re.findall(r"(\S+) (0|\{vdd\})", line[line.index("(") + 1:-1])
    assert [float(time) for time, _ in points] == pytest.approx([0, 1e-9, 1.04e-9, 3e-9, 3.04e-9])
    assert [level for _, level in points] == ["0", "0", "{vdd}", "{vdd}", "0"]


def test_plan_covers_preamble_and_one_period():
    plan = lane.Plan(64, edges(), 0)
    assert len(plan.victim) >= lane.PREAMBLE + lane.PERIOD
    assert plan.victim[:20] == prbs.phase(0x7F, 64, 20)
    assert plan.aggressors[0] != plan.victim and plan.aggressors[1] != plan.victim
    # the last needed word is launched on edge 17 and has left the serialiser before the stop
    assert plan.stop == pytest.approx(edges()[17] + 12e-9)


def test_short_plan_for_the_clock_search():
    plan = lane.Plan(0, edges(), 0, bits=40)
    assert plan.words == 6
    assert plan.stop == pytest.approx(edges()[4] + 12e-9)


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


def test_serial_source_lands_on_the_victims_bit_times():
    plan = lane.Plan(0, edges(), 0)
    timing = lane.Timing(latency=3.2e-9, buffer_delay=45e-12)
    bits = [0, 0, 1, 1, 0, 1]
    line = lane.serial_source("a0", bits, plan, timing)[0]
    times = [float(value) for value in re.findall(r"(\S+) \{vdd\}", line)]
    # the first one is bit 2; its PWL step starts so that the buffer output crosses at the bit boundary
    assert times[0] == pytest.approx(edges()[0] + 3.2e-9 - 45e-12 - 20e-12 + 2 * lane.UI + 40e-12)


def deck_count(body, block):
    return len(re.findall(rf"(?m)^x\S+ .* {block}$", body))


def test_fast_deck_holds_the_victim_and_stand_ins():
    plan = lane.Plan(0, edges(), 0)
    body = lane.lane_body(plan, DriveCode(9, 6), 0, 20, lane.Timing(3e-9, 40e-12))
    for block, count in (("ser8to1", 1), ("txout", 4), ("slicer", 2), ("clksampler", 2), ("rxcap", 2), ("clkrx", 1),
                         ("clksplit", 2),
                         ("clkdummy", 1), ("vrefgen", 1), ("channel", 1), ("supply", 2), ("ser_mux", 1),
                         ("sg13g2_dfrbpq_1", 4), ("clkrep", 0)):
        assert deck_count(body, block) == count, block
    # up code 9 ties pull-up segments 0 and 3 high and down code 6 pull-down segments 1 and 2, on every driver
    assert body.count("txhi txhi txlo txlo txhi txlo txhi txhi txlo ") == 4
    # seven serialisers' clock pins stand in on each split output
    assert re.search(r"(?m)^cpinclk clkd vss_tx 8\.4e-14$", body)
    assert "vref_rx rxhi rxlo rxlo " + "rxhi " * 5 + "rxlo" in body


def test_reference_deck_holds_every_real_part():
    plan = lane.Plan(0, edges(), 0)
    body = lane.lane_body(plan, DriveCode(9, 9), 0, 20, None, real_serialisers=True, real_slicers=True)
    for block, count in (("ser8to1", 3), ("slicer", 16), ("clksampler", 2), ("rxcap", 9), ("txout", 4)):
        assert deck_count(body, block) == count, block
    assert "cslclk" not in body and re.search(r"(?m)^cpinclk clkd vss_tx 6e-14$", body)


def bit_crossings(bits, start):
    return [start + index * lane.UI for index in range(1, len(bits)) if bits[index] != bits[index - 1]]


def test_serial_latency_known_answer():
    bits = prbs.prbs7(0x7F, 40)
    launch = 10e-9
    crossings = bit_crossings(bits, launch + 3.35e-9)
    assert lane.serial_latency(bits, crossings, launch) == pytest.approx(3.35e-9, abs=1e-15)
    # one UI later is a different latency, not the same one
    later = bit_crossings(bits, launch + 3.85e-9)
    assert lane.serial_latency(bits, later, launch) == pytest.approx(3.85e-9, abs=1e-15)


def test_serial_latency_rejects_garbled_and_missing_crossings():
    bits = prbs.prbs7(0x7F, 40)
    launch = 10e-9
    crossings = bit_crossings(bits, launch + 3.35e-9)
    with pytest.raises(spice.SimulationError):
        lane.serial_latency(bits, crossings[:3], launch)
    shifted = list(crossings)
    shifted[5] += 2 * lane.UI
    with pytest.raises(spice.SimulationError, match="do not follow"):
        lane.serial_latency(bits, sorted(shifted), launch)


def clock_wave(time, first, period=1e-9, vdd=1.2):
    phase = np.mod(time - first, period)
    return np.where(phase < period / 2, vdd, 0.0)


def test_captured_decisions_come_back_in_sent_order():
    # rclk rises at 1, 2, 3 ... ns; the even flop shows the decision of the edge before, the odd one the decision
    # of the falling edge a cycle and a half before
    sent = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0]
    time = np.arange(0, 9e-9, 5e-12)
    rclk = clock_wave(time, 1e-9)
    even = np.zeros_like(time)
    odd = np.zeros_like(time)
    for index, bit in enumerate(sent):
        fired = 1e-9 + index * lane.UI
        if index % 2 == 0:
            loaded = fired + 1e-9 + 200e-12
            even[time >= loaded] = bit
        else:
            loaded = fired + 1.5e-9 + 200e-12
            odd[time >= loaded] = bit
        # each flop holds its bit until the next one loads
    wave = {"v(qe_cap)": 1.2 * even, "v(qo_cap)": 1.2 * odd, "v(rclk)": rclk}
    times, bits = lane.captured(time, wave, 0.6)
    fired = times[(times >= 1e-9 - 1e-12)]
    got = bits[len(times) - len(fired):]
    assert got[:len(sent) - 2] == sent[:len(sent) - 2]
    assert np.diff(fired[:6]) == pytest.approx([lane.UI] * 5, abs=10e-12)


def test_captured_needs_every_probe():
    time = np.arange(0, 4e-9, 5e-12)
    with pytest.raises(KeyError):
        lane.captured(time, {"v(rclk)": clock_wave(time, 1e-9)}, 0.6)
    wave = {"v(qe_cap)": np.zeros(time.size), "v(qo_cap)": np.zeros(time.size), "v(rclk)": np.zeros(time.size)}
    with pytest.raises(measure.MeasurementError):
        lane.captured(time, wave, 0.6)


def test_serial_latency_passes_over_the_power_up_flush():
    bits = prbs.prbs7(0x7F, 40)
    launch = 10e-9
    crossings = [launch + 0.4e-9, launch + 1.9e-9] + bit_crossings(bits, launch + 3.35e-9)
    assert lane.serial_latency(bits, crossings, launch) == pytest.approx(3.35e-9, abs=1e-15)


def test_clock_delay_pairs_edges_in_order():
    pad = 1e-9 + 1e-9 * np.arange(20)
    clock = pad + 2.37e-9
    assert lane.clock_delay(pad, clock, 12) == pytest.approx(2.37e-9)
    # a pulse lost at start-up leaves every pair one period short
    assert lane.clock_delay(pad, clock[1:], 12) == pytest.approx(3.37e-9)
    wobbly = clock + np.where(np.arange(20) % 2, 20e-12, 0)
    with pytest.raises(spice.SimulationError, match="one for one"):
        lane.clock_delay(pad, wobbly, 12)
    with pytest.raises(spice.SimulationError):
        lane.clock_delay(pad, clock[:5], 12)


def test_unwrap_lost_puts_back_a_lost_period():
    # 27 ps a step from 3262 ps; the run at setting 95 lost its first pulse
    truth = [3262e-12 + 27e-12 * setting for setting in (0, 48, 95)]
    counted = [truth[0], truth[1], truth[2] - 1e-9]
    assert lane.unwrap_lost((0, 48, 95), counted) == pytest.approx(truth)
    # the same at 48 and 95 at once, and nothing to put back at 17 ps a step
    assert lane.unwrap_lost((0, 48, 95), [truth[0], truth[1] - 1e-9, truth[2] - 1e-9]) == pytest.approx(truth)
    plain = [1364e-12 + 17e-12 * setting for setting in (0, 48, 95)]
    assert lane.unwrap_lost((0, 48, 95), plain) == pytest.approx(plain)
    # 11 ps a step at fast, where one period over 48 settings is still inside the step bounds
    fast = [1001e-12 + 11e-12 * setting for setting in (0, 48, 95)]
    assert lane.unwrap_lost((0, 48, 95), [fast[0], fast[1] - 1e-9, fast[2]]) == pytest.approx(fast)


def test_unwrap_lost_refuses_impossible_steps():
    with pytest.raises(spice.SimulationError, match="lost periods"):
        lane.unwrap_lost((0, 48, 95), [3e-9, 3e-9, 3e-9], steps=(30e-12, 31e-12))
    with pytest.raises(spice.SimulationError):
        lane.unwrap_lost((48, 95), [3e-9, 4e-9])


def test_carried_delays_keep_each_difference_to_setting_zero():
    pads = [15.0e-9 + 3e-12, 15.0e-9 - 2e-12, 15.0e-9 + 1e-12]
    found = [2.30e-9, 2.83e-9, 3.30e-9]
    carried = measure.carried_delays(15.0e-9, 2.37e-9, pads, found, 50e-12)
    assert carried == pytest.approx([2.37e-9, 2.90e-9, 3.37e-9], abs=1e-15)
    # a delay that falls with the setting keeps its sign, and the first setting is the one moved onto the reference
    assert measure.carried_delays(15.0e-9, 2.37e-9, pads, found[::-1], 50e-12) == pytest.approx(
        [2.37e-9, 1.90e-9, 1.37e-9], abs=1e-15)


def test_carried_delays_need_the_same_pad_edge_and_numbers():
    pads = [15.0e-9, 15.0e-9 + 60e-12, 15.0e-9]
    with pytest.raises(measure.MeasurementError, match="60.0 ps"):
        measure.carried_delays(15.0e-9, 2.37e-9, pads, [2.3e-9, 2.8e-9, 3.3e-9], 50e-12)
    # an edge a whole period away is another pulse
    with pytest.raises(measure.MeasurementError):
        measure.carried_delays(15.0e-9, 2.37e-9, [15e-9, 16e-9, 15e-9], [2.3e-9, 2.8e-9, 3.3e-9], 50e-12)
    for pads, found in (([15e-9] * 3, [2.3e-9, float("nan"), 3.3e-9]), ([15e-9] * 3, [2.3e-9, 2.8e-9]),
                        ([15e-9] * 3, None), ([15e-9] * 3, ["2.3n", "2.8n", "3.3n"]), ([], [])):
        with pytest.raises(measure.MeasurementError):
            measure.carried_delays(15.0e-9, 2.37e-9, pads, found, 50e-12)
    with pytest.raises(measure.MeasurementError):
        measure.carried_delays(None, 2.37e-9, [15e-9] * 3, [2.3e-9, 2.8e-9, 3.3e-9], 50e-12)
    with pytest.raises(measure.MeasurementError):
        measure.carried_delays(15e-9, 2.37e-9, [15e-9] * 3, [2.3e-9, 2.8e-9, 3.3e-9], 0)


def test_clock_deck_holds_the_clock_path_and_stand_ins():
    loads = {"ohm": 61.0, "farad": 52e-15, "flop_farad": 2.6e-15}
    body = lane.clock_body(DriveCode(9, 9), 48, loads)
    for block, count in (("clkrx", 1), ("txout", 1), ("ser_mux", 1), ("clksplit", 1), ("clkdummy", 1),
                         ("channel", 1), ("vrefgen", 1), ("supply", 2), ("slicer", 0), ("rxcap", 0), ("ser8to1", 0),
                         ("sg13g2_dfrbpq_1", 0)):
        assert deck_count(body, block) == count, block
    for near in ("near0", "near1", "near2"):
        assert re.search(rf"(?m)^rquiet\d {near} vss_tx 61$", body)
        assert re.search(rf"(?m)^cquiet\d {near} vss_tx 5\.2e-14$", body)
    # eight pins and the clock samplers: nine slicer and capture clock pins a clock, four flops on rclk, and two
    # slicer inputs on the clock pad
    assert re.search(r"(?m)^cslclk rclk vss_rx 1\.638e-13$", body)
    assert re.search(r"(?m)^cslclkb rclkb vss_rx 1\.665e-13$", body)
    assert re.search(r"(?m)^cflops rclk vss_rx 1\.04e-14$", body)
    assert re.search(r"(?m)^csmppad cfar vss_rx 5\.98e-14$", body)
    assert re.search(r"(?m)^cslvref vref_rx vss_rx 6\.084e-13$", body)
    for line in lane.CLKRX_START:
        assert line in body
    assert lane.skew_lines(48) in body


def test_fast_decks_solve_with_klu_and_the_reference_does_not():
    fast = lane.control(20e-9, "probes.txt", ["v(far1)"], lane.FAST_STEP)
    reference = lane.control(20e-9, "probes.txt", ["v(far1)"], lane.REFERENCE_STEP)
    assert re.search(r"(?m)^\.options klu$", fast) and "klu" not in reference
    assert ".tran 2p 2.0000e-08 0 20p" in fast and ".tran 2p 2.0000e-08 0 5p" in reference
    assert ".options reltol=2e-3 abstol=1e-10 vntol=1e-5" in fast and ".options reltol=1e-3" in reference


def nrz(time, bits, first, high, edge=60e-12):
    levels = np.zeros_like(time)
    for index, bit in enumerate(bits):
        previous = bits[index - 1] if index else 0
        if bit != previous:
            step = np.clip((time - first - index * lane.UI) / edge + 0.5, 0, 1)
            levels += (bit - previous) * high * step
    return levels


def write_columns(path, time, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([time] + columns))


def write_search(folder, clock_delays, pad_shift=0.0, step=16.9e-12, deck_delay=1.525e-9):
    """A probe at setting 0 and three clock decks whose clocks follow the pad by known delays."""
    plan = lane.Plan(0, edges(), 0, bits=lane.PROBE_BITS, tail=lane.PROBE_TAIL)
    time = np.arange(0, plan.stop, 2e-12)
    launch = plan.load_edges[0]
    start = launch + 3.3e-9
    pad_rise = 1.57e-9 + 1e-9 * np.arange(int(plan.stop / 1e-9))
    probe = {"v(far1)": nrz(time, plan.victim, start + 0.3e-9, 0.4), "v(cfar)": square(time, pad_rise, lane.UI, 0.4),
             "v(rclk)": square(time, pad_rise + clock_delays[0], lane.UI, 1.2),
             "v(rclkb)": square(time, pad_rise + lane.UI + clock_delays[1], lane.UI, 1.2),
             "v(vdout)": nrz(time, plan.victim, start, 1.2), "v(vref_rx)": np.full(time.size, 0.2),
             "v(a0src)": square(time, [launch + 2e-9], 1, 1.2), "v(a0dout)": square(time, [launch + 2.04e-9], 1, 1.2)}
    write_columns(folder / "skew0" / "probe.txt", time, [probe[name] for name in lane.PROBE_RUN_PROBES])
    for setting in lane.PROBE_SETTINGS:
        pad = pad_rise + (pad_shift if setting == 48 else 0.5e-12)
        clock = {"v(cfar)": square(time, pad, lane.UI, 0.4),
                 "v(rclk)": square(time, pad + deck_delay + step * setting, lane.UI, 1.2),
                 "v(rclkb)": square(time, pad + lane.UI + deck_delay + 3e-12 + step * setting, lane.UI, 1.2),
                 "v(vref_rx)": np.full(time.size, 0.2)}
        write_columns(folder / f"clock{setting}" / "clock.txt", time,
                      [clock[name] for name in lane.CLOCK_RUN_PROBES])
    return plan


def test_clock_search_adds_the_clock_decks_trim_to_the_probes_delay(tmp_path):
    plan = write_search(tmp_path, (1.531e-9, 1.533e-9))
    chosen, timing = lane.analyse_probes(1.2, plan, tmp_path)
    assert timing.latency == pytest.approx(3.3e-9, abs=1e-12)
    assert chosen["trim_added_ps"] == pytest.approx([0, 48 * 16.9, 95 * 16.9], abs=0.05)
    assert max(abs(shift) for shift in chosen["clock_deck_pad_ps"]) == pytest.approx(0.5, abs=0.05)

    # the clock decks' own delay at setting 0 drops out
    other, _ = lane.analyse_probes(1.2, write_search(tmp_path / "deck", (1.531e-9, 1.533e-9), deck_delay=1.4e-9),
                                   tmp_path / "deck")
    assert other["setting"] == chosen["setting"]
    assert other["offsets_ui"] == pytest.approx(chosen["offsets_ui"], abs=1e-4)

    # the probe's own delay at setting 0 is the base: 4 ps more on clkb moves only the odd edge, by 0.008 UI
    other, _ = lane.analyse_probes(1.2, write_search(tmp_path / "late", (1.531e-9, 1.537e-9)), tmp_path / "late")
    assert other["setting"] == chosen["setting"]
    assert other["offsets_ui"][1] - chosen["offsets_ui"][1] == pytest.approx(4e-12 / lane.UI, abs=2e-4)
    assert other["offsets_ui"][0] == pytest.approx(chosen["offsets_ui"][0], abs=1e-4)


def test_clock_search_refuses_a_clock_deck_on_another_pulse_or_missing(tmp_path):
    plan = write_search(tmp_path, (1.531e-9, 1.533e-9), pad_shift=1e-9)
    with pytest.raises((measure.MeasurementError, spice.SimulationError)):
        lane.analyse_probes(1.2, plan, tmp_path)
    plan = write_search(tmp_path / "missing", (1.531e-9, 1.533e-9))
    (tmp_path / "missing" / "clock95" / "clock.txt").unlink()
    with pytest.raises(spice.SimulationError, match="missing waveform"):
        lane.analyse_probes(1.2, plan, tmp_path / "missing")
    plan = write_search(tmp_path / "garbled", (1.531e-9, 1.533e-9))
    (tmp_path / "garbled" / "clock48" / "clock.txt").write_text("time v(cfar)\n1e-9 0.2 oops\n")
    with pytest.raises(spice.SimulationError):
        lane.analyse_probes(1.2, plan, tmp_path / "garbled")


# CODES FROM THE LOGIC

def training(**changes):
    from test_model_eye import parameter_set

    codes = {"up_code": 9, "down_code": 9, "stages": 10, "trim_even": -3, "trim_odd": 5, "edge_trim_even": 7,
             "edge_trim_odd": -2, "rx_skew": 29, "range_low": 12, "range_high": 41, "params": parameter_set()}
    codes.update(changes)
    return codes


def test_codes_from_training_are_checked():
    assert lane.check_codes(training())["trim_odd"] == 5
    assert lane.check_codes(training())["edge_trim_odd"] == -2
    assert lane.drive_code(lane.check_codes(training(up_code=5))) == DriveCode(5, 9)
    for key in ("up_code", "down_code", "trim_odd", "edge_trim_even", "edge_trim_odd", "params"):
        codes = training()
        del codes[key]
        with pytest.raises(spice.SimulationError, match=key):
            lane.check_codes(codes)
    for key, bad in (("up_code", 16), ("up_code", 0), ("down_code", 16), ("down_code", 0), ("down_code", 9.0),
                     ("trim_even", 32), ("trim_odd", -32),
                     ("rx_skew", 96), ("rx_skew", 12.0), ("stages", "10"), ("trim_even", True), ("params", None),
                     ("edge_trim_even", 32), ("edge_trim_odd", -32), ("edge_trim_odd", 1.0), ("edge_trim_even", None)):
        with pytest.raises(spice.SimulationError):
            lane.check_codes(training(**{key: bad}))
    with pytest.raises(spice.SimulationError):
        lane.check_codes([9, 10])


def test_clock_sampler_trims_are_given_only_where_the_logic_has_none():
    codes = training()
    del codes["edge_trim_even"], codes["edge_trim_odd"]
    with pytest.raises(spice.SimulationError, match="edge_trim_even, edge_trim_odd"):
        lane.check_codes(lane.given_edge_trims(dict(codes), None))
    given = lane.check_codes(lane.given_edge_trims(dict(codes), [4, -6]))
    assert (given["edge_trim_even"], given["edge_trim_odd"]) == (4, -6)
    with pytest.raises(spice.SimulationError, match="itself"):
        lane.given_edge_trims(training(), [4, -6])
    with pytest.raises(spice.SimulationError, match="two"):
        lane.given_edge_trims(dict(codes), [4])
    with pytest.raises(spice.SimulationError):
        lane.check_codes(lane.given_edge_trims(dict(codes), [40, 0]))


def test_signed_trims_become_the_slicers_trim_bits():
    assert lane.trim_code(5) == 37
    assert lane.trim_code(-5) == 5
    assert lane.trim_code(0) == 0
    assert lane.trim_code(31) == 63 and lane.trim_code(-31) == 31


def test_each_slicer_takes_its_own_trim():
    body = "\n".join(lane.receiver((3, 37), 20, False))
    even = re.search(r"(?m)^xsle far1 vref_rx rxlo rclk (.*) qe ", body)[1].split()
    odd = re.search(r"(?m)^xslo far1 vref_rx rxlo rclkb (.*) qo ", body)[1].split()
    assert even == ["rxhi", "rxhi", "rxlo", "rxlo", "rxlo", "rxlo"]
    assert odd == ["rxhi", "rxlo", "rxhi", "rxlo", "rxlo", "rxhi"]
    # every other pin's slicer on rclkb carries the odd code
    body = "\n".join(lane.receiver((3, 37), 20, True))
    for line in body.splitlines():
        if re.match(r"x(sl\d|sp\d)", line):
            assert (" rclkb " + " ".join(odd)) in line or (" rclk " + " ".join(even)) in line, line
    # a clock deck's single code trims both
    single = "\n".join(lane.receiver(3, 20, False))
    assert f"rclk {' '.join(even)} qe " in single and f"rclkb {' '.join(even)} qo " in single
    with pytest.raises(spice.SimulationError):
        lane.receiver((3, 4, 5), 20, False)


def test_clock_samplers_sit_on_the_clock_pad_with_their_own_trims_and_rail():
    for real in (False, True):
        body = "\n".join(lane.receiver((3, 37), 20, real, (33, 2)))
        even = re.search(r"(?m)^xsce cfar vref_rx rxlo rclk (.*) qce vdd_csmp vss_rx clksampler$", body)[1].split()
        odd = re.search(r"(?m)^xsco cfar vref_rx rxlo rclkb (.*) qco vdd_csmp vss_rx clksampler$", body)[1].split()
        assert even == ["rxhi", "rxlo", "rxlo", "rxlo", "rxlo", "rxhi"]
        assert odd == ["rxlo", "rxhi", "rxlo", "rxlo", "rxlo", "rxlo"]
        assert re.search(r"(?m)^xcapc qce qco rclk rclkb qce_cap qco_cap vdd_csmp vss_rx rxcap$", body)
        for flop in ("xnce nce rclk qce_cap", "xnco nco rclk qco_cap"):
            assert f"{flop} rxhi vdd_rx vss_rx sg13g2_dfrbpq_1" in body
        assert len(re.findall(r"(?m)^\S+ cfar ", body)) == 3
    # the stand-ins for the other pins are those of seven pins, as before
    body = "\n".join(lane.receiver((3, 37), 20, False, (33, 2)))
    assert re.search(r"(?m)^cslclk rclk vss_rx 1\.274e-13$", body)
    assert re.search(r"(?m)^cslvref vref_rx vss_rx 4\.732e-13$", body)
    # no logic result: both samplers untrimmed
    plain = "\n".join(lane.receiver((3, 37), 20, False))
    assert "rclk rxlo rxlo rxlo rxlo rxlo rxlo qce " in plain and "rclkb rxlo rxlo rxlo rxlo rxlo rxlo qco " in plain


def test_clock_sampler_supply_is_its_own_energy_group():
    text = "\n".join(lane.rails_and_clocks())
    assert re.search(r"(?m)^vm_csmp vdd_rx vdd_csmp 0$", text)
    assert lane.GROUPS["clock_samplers"] == (["vm_csmp"], "vdd_rx")
    assert lane.SHARE["clock_samplers"] == pytest.approx(1 / 8)
    assert "i(vm_csmp)" in lane.probe_vectors()


def energy_wave(time, currents, vdd=1.2):
    wave = {f"v({rail})": np.full(time.size, vdd) for rail in ("vdd_tx", "vddq_tx", "vdd_rx")}
    wave["v(vddq_tx)"] = np.full(time.size, 0.4)
    for group, (sources, _) in lane.GROUPS.items():
        for source in sources:
            wave[f"i({source})"] = np.full(time.size, currents.get(group, 0.0))
    return wave


def test_group_energy_of_known_currents():
    # 1 mA from 1.2 V over 127 bits of 500 ps is 0.6 pJ a bit, an eighth of it for the clock lane's groups
    time = np.linspace(0, 80e-9, 8001)
    window = (10e-9, 10e-9 + lane.PERIOD * lane.UI)
    found = lane.group_energy(time, energy_wave(time, {"clock_samplers": 1e-3, "slicers": 2e-3}), window)
    assert found["clock_samplers"] == pytest.approx(0.6 / 8, rel=1e-6)
    assert found["slicers"] == pytest.approx(1.2, rel=1e-6)
    assert found["clkrx"] == 0.0
    assert sum(found.values()) == pytest.approx(1.275, rel=1e-6)
    wave = energy_wave(time, {"clock_samplers": 1e-3})
    del wave["i(vm_csmp)"]
    with pytest.raises(KeyError):
        lane.group_energy(time, wave, window)
    with pytest.raises(measure.MeasurementError):
        lane.group_energy(time, energy_wave(time, {"clock_samplers": -1e-3}), window)


# CLOCK SAMPLERS' LATE VOTES

def sampler_run(even_bits, odd_bits, pad_shift=0.0, vdd=1.2, vddq=0.4):
    """rclk rising at 1, 2, 3 ... ns and rclkb half a period later, the clock pad rising at each rclk edge plus
    pad_shift and falling at each rclkb edge plus pad_shift, and the samplers' captured decisions laid out as
    the capture stage holds them."""
    time = np.arange(0, 14e-9, 5e-12)
    rclk = clock_wave(time, 1e-9, vdd=vdd)
    rclkb = clock_wave(time, 1.5e-9, vdd=vdd)
    pad = vddq * (clock_wave(time, 1e-9 + pad_shift, vdd=1.0))
    even = np.zeros_like(time)
    odd = np.zeros_like(time)
    for index, bit in enumerate(even_bits):
        even[time >= 1e-9 + index * 1e-9 + 1e-9 + 200e-12] = bit
    for index, bit in enumerate(odd_bits):
        odd[time >= 1.5e-9 + index * 1e-9 + 1.5e-9 + 200e-12] = bit
    return time, {"v(rclk)": rclk, "v(rclkb)": rclkb, "v(cfar)": pad, "v(qce_cap)": vdd * even,
                  "v(qco_cap)": vdd * odd}


def test_late_votes_follow_the_direction_of_the_crossing():
    # even sampler on the rising crossings, odd one on the falling: ones are late for the even, zeros for the odd
    even_bits = [1, 1, 0, 1, 1, 1, 0, 1, 1, 1]
    odd_bits = [0, 0, 0, 1, 0, 1, 1, 0, 1, 1]
    time, wave = sampler_run(even_bits, odd_bits)
    votes = lane.late_votes(time, wave, 0.6, 0.2, (1.5e-9, 9.2e-9))
    assert votes["even"] == {"decisions": 8, "late": 6, "on_rising": 8}
    assert votes["odd"] == {"decisions": 8, "late": 5, "on_rising": 0}
    # the pad half a period later: the even sampler now sits on falling crossings and the odd one on rising
    time, wave = sampler_run(even_bits, odd_bits, pad_shift=0.5e-9)
    votes = lane.late_votes(time, wave, 0.6, 0.2, (1.5e-9, 9.2e-9))
    assert votes["even"] == {"decisions": 8, "late": 2, "on_rising": 0}
    assert votes["odd"] == {"decisions": 8, "late": 3, "on_rising": 8}
    shares = lane.late_shares([votes, {"even": {"decisions": 8, "late": 8, "on_rising": 0},
                                       "odd": {"decisions": 8, "late": 1, "on_rising": 8}}])
    assert shares == pytest.approx({"edge_late_share_even": 10 / 16, "edge_late_share_odd": 4 / 16,
                                    "edge_on_rising_share_even": 0.0, "edge_on_rising_share_odd": 1.0})


def test_late_votes_need_every_column_and_a_decision():
    time, wave = sampler_run([1] * 10, [0] * 10)
    for column in ("v(cfar)", "v(qce_cap)", "v(qco_cap)", "v(rclkb)"):
        partial_wave = {key: value for key, value in wave.items() if key != column}
        with pytest.raises(KeyError):
            lane.late_votes(time, partial_wave, 0.6, 0.2, (1.5e-9, 9.2e-9))
    flat = dict(wave, **{"v(cfar)": np.zeros(time.size)})
    with pytest.raises(measure.MeasurementError):
        lane.late_votes(time, flat, 0.6, 0.2, (1.5e-9, 9.2e-9))
    with pytest.raises(measure.MeasurementError):
        lane.late_votes(time, wave, 0.6, 0.2, (20e-9, 30e-9))
    with pytest.raises(measure.MeasurementError):
        lane.late_shares([{"even": {"decisions": 0, "late": 0, "on_rising": 0},
                           "odd": {"decisions": 0, "late": 0, "on_rising": 0}}])


def test_neighbour_patterns():
    plan = lane.Plan(64, edges(), 0)
    assert lane.neighbour_bits(plan, "random") == plan.aggressors
    assert lane.neighbour_bits(plan, "quiet") == [[0] * len(plan.victim)] * 2
    complement = lane.neighbour_bits(plan, "complement")
    assert all(a + b == 1 for a, b in zip(complement[0], plan.victim)) and complement[0] == complement[1]
    with pytest.raises(spice.SimulationError):
        lane.neighbour_bits(plan, "loud")


def test_probe_timing_known_answer():
    plan = lane.Plan(0, edges(), 0, bits=lane.PROBE_BITS, tail=lane.PROBE_TAIL)
    time_axis = np.arange(0, plan.stop, 2e-12)
    launch = plan.load_edges[0]
    dout = np.zeros_like(time_axis)
    for index, bit in enumerate(plan.victim):
        dout[time_axis >= launch + 3.35e-9 + index * lane.UI] = 1.2 * bit
    wave = {"v(vdout)": dout, "v(a0src)": square(time_axis, [12e-9], 1),
            "v(a0dout)": square(time_axis, [12.045e-9], 1)}
    timing = lane.probe_timing(1.2, plan, time_axis, wave)
    assert timing.latency == pytest.approx(3.35e-9, abs=2e-12)
    assert timing.buffer_delay == pytest.approx(45e-12, abs=1e-15)
    wave["v(a0dout)"] = np.zeros_like(time_axis)
    with pytest.raises(measure.MeasurementError):
        lane.probe_timing(1.2, plan, time_axis, wave)


def training_set(**changes):
    probe = {"up_code": 7, "down_code": 8, "ld_clk_edges": [6e-9 + 4e-9 * index for index in range(12)], "start_word": 1,
             "latency_s": 1.53e-9, "buffer_delay_s": 45e-12}
    probe.update(changes)
    return {"probe": probe}


def test_training_probe_is_taken_at_the_same_code():
    edges, start_word, timing = lane.training_probe(training_set(), DriveCode(7, 8))
    assert edges[1] == pytest.approx(10e-9) and len(edges) == 12 and start_word == 1
    assert timing.latency == pytest.approx(1.53e-9) and timing.buffer_delay == pytest.approx(45e-12)
    for other in (DriveCode(8, 7), DriveCode(7, 7), DriveCode(8, 8)):
        assert lane.training_probe(training_set(), other) is None
    assert lane.training_probe({}, DriveCode(7, 8)) is None


@pytest.mark.parametrize("changes", [
    {"latency_s": None}, {"latency_s": 5e-9}, {"buffer_delay_s": -1e-12}, {"start_word": 12},
    {"start_word": True}, {"ld_clk_edges": [10e-9, 6e-9]}, {"ld_clk_edges": "edges"}])
def test_training_probe_refuses_a_garbled_record(changes):
    with pytest.raises(spice.SimulationError):
        lane.training_probe(training_set(**changes), DriveCode(7, 8))
    garbled = training_set()
    del garbled["probe"]["latency_s"]
    with pytest.raises(spice.SimulationError):
        lane.training_probe(garbled, DriveCode(7, 8))


# MODEL AGAINST THE TRANSISTORS

def lane_result(height=380.0, rise=70.0, fall=65.0, even=0.1, odd=0.06, spread=-18.0):
    return {"eye_height_mv": height, "rise_ps": rise, "fall_ps": fall, "offset_even_ui": even,
            "offset_odd_ui": odd, "even_odd_spread_ps": spread}


def comparison(results, **changes):
    plans = [(lane.Plan(phase, edges(), 0), None) for phase in (0, 64)]
    for plan, _ in plans:
        plan.aggressors = lane.neighbour_bits(plan, "quiet")
    return lane.model_comparison(training(**changes), 5, plans, results, 0.4)


def test_model_comparison_known_answers():
    # the ramp tables give 400 mV, 60 ps edges, offsets 0.1 and 0.06 UI at setting 5 and a -20 ps spread
    found = comparison([lane_result(), lane_result()], up_code=5, down_code=5)
    assert found["model_eye_height_mv"] == pytest.approx(400.0)
    assert found["rnm_eye_error_pct"] == pytest.approx(100 * 20 / 380)
    assert found["rnm_rise_error_pct"] == pytest.approx(100 * 10 / 70)
    assert found["rnm_fall_error_pct"] == pytest.approx(100 * 5 / 65)
    assert found["rnm_edge_error_pct"] == pytest.approx(100 * 10 / 70)
    assert found["model_offset_even_ui"] == pytest.approx(0.1)
    assert found["model_offset_odd_ui"] == pytest.approx(0.06)
    assert found["rnm_offset_even_error_ui"] == pytest.approx(0.0, abs=1e-12)
    assert found["rnm_spread_error_ps"] == pytest.approx(-2.0)
    assert found["rnm_stages_error"] == 0 and found["stages"] == 10


def test_model_comparison_takes_the_worst_run_in_either_order():
    runs = [lane_result(height=380.0, even=0.13, odd=0.02, spread=-25.0),
            lane_result(height=350.0, even=0.09, odd=0.05, spread=-18.0)]
    for ordered in (runs, runs[::-1]):
        found = comparison(ordered, up_code=5, down_code=5)
        assert found["rnm_eye_error_pct"] == pytest.approx(100 * 50 / 350)
        assert found["rnm_offset_even_error_ui"] == pytest.approx(-0.03)
        assert found["rnm_offset_odd_error_ui"] == pytest.approx(0.04)
        assert found["even_odd_spread_ps"] == pytest.approx(-25.0)
        assert found["rnm_spread_error_ps"] == pytest.approx(5.0)


def test_model_comparison_counts_stages_and_fails_on_a_garbled_set():
    found = comparison([lane_result()], up_code=5, down_code=5, stages=11)
    assert found["rnm_stages_error"] == 1 and found["model_stages"] == 11
    with pytest.raises(model_eye.ModelEyeError):
        comparison([lane_result()], up_code=5, down_code=5, params={"vref_mv": 200.0})


def test_the_model_set_is_checked_before_any_deck():
    lane.check_model(training(up_code=5, down_code=5), 29)
    codes = training()
    del codes["params"]["steps"]
    with pytest.raises(model_eye.ModelEyeError, match="steps"):
        lane.check_model(codes, 29)
    codes = training()
    del codes["params"]["stages"]
    with pytest.raises(model_eye.ModelEyeError, match="stages"):
        lane.check_model(codes, 29)
