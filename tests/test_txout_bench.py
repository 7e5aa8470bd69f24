import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bigslope import measure, spice
from bigslope.benches import clockpath, railcmp, txout
from bigslope.benches.drive import DriveCode, DriveCodeError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
VDDQ = 0.4
STEP = 1e-12


def corner(name="typical"):
    return SimpleNamespace(name=name, vdd=VDD, vddq=VDDQ)


def ramp_wave(time, edges, rise, fall, low, high):
    """Linear ramps from low to high: edges holds (start, rising) pairs, each ramp lasting rise or fall."""
    wave = np.full(time.size, low)
    for start, rising in edges:
        length = rise if rising else fall
        share = np.clip((time - start) / length, 0, 1)
        after = time >= start
        wave[after] = (low + (high - low) * share[after]) if rising else (high - (high - low) * share[after])
    return wave


def square_pair(rise_delay, fall_delay, far_rise=200e-12, far_fall=100e-12):
    bits = ([0, 1, 1, 0, 1, 0, 0, 1] * txout.BITS)[:txout.BITS]
    time = np.arange(0, txout.START + (len(bits) + 1) * txout.UI, STEP)
    din_edges, far_edges = [], []
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = txout.START + index * txout.UI
            rising = bool(bits[index])
            din_edges.append((start, rising))
            # far ramps start so that their midpoints land rise_delay or fall_delay after din's midpoint
            length = far_rise if rising else far_fall
            delay = rise_delay if rising else fall_delay
            far_edges.append((start + 10e-12 + delay - length / 2, rising))
    din = ramp_wave(time, din_edges, 20e-12, 20e-12, 0.0, VDD)
    far = ramp_wave(time, far_edges, far_rise, far_fall, 0.0, VDDQ)
    return time, din, far


# DELAYS

def test_delays_of_rise_and_fall_are_kept_apart():
    time, din, far = square_pair(250e-12, 180e-12)
    found = txout.delays(time, din, far, VDD, VDDQ)
    assert found["delay_rise_ps"] == pytest.approx(250, abs=1)
    assert found["delay_fall_ps"] == pytest.approx(180, abs=1)

    time, din, far = square_pair(180e-12, 250e-12)
    found = txout.delays(time, din, far, VDD, VDDQ)
    assert found["delay_rise_ps"] == pytest.approx(180, abs=1)
    assert found["delay_fall_ps"] == pytest.approx(250, abs=1)


def test_delays_without_far_edges_fail():
    time, din, _ = square_pair(250e-12, 180e-12)
    with pytest.raises(measure.MeasurementError):
        txout.delays(time, din, np.zeros(time.size), VDD, VDDQ)


def test_delays_with_a_garbled_waveform_fail():
    time, din, far = square_pair(250e-12, 180e-12)
    far[100] = np.nan
    with pytest.raises(measure.MeasurementError, match="NaN"):
        txout.delays(time, din, far, VDD, VDDQ)


# FIGURES OF ONE CODE

def test_figures_read_20_to_80_percent_edges_and_energy():
    time, din, far = square_pair(250e-12, 250e-12, far_rise=200e-12, far_fall=100e-12)
    i_vdd = np.full(time.size, -1e-3)        # the source delivers 1 mA
    i_vddq = np.full(time.size, -0.5e-3)
    found = txout.figures(time, far, din, i_vdd, i_vddq, corner())
    assert found["rise_ps"] == pytest.approx(120, abs=1)
    assert found["fall_ps"] == pytest.approx(60, abs=1)
    # 1 mA at 1.2 V is 0.6 pJ a 500 ps bit, 0.5 mA at 0.4 V is 0.1 pJ
    assert found["predriver_energy"] == pytest.approx(0.6, rel=1e-3)
    assert found["driver_energy"] == pytest.approx(0.1, rel=1e-3)


def test_figures_with_rise_and_fall_swapped():
    time, din, far = square_pair(250e-12, 250e-12, far_rise=100e-12, far_fall=200e-12)
    current = np.full(time.size, -1e-3)
    found = txout.figures(time, far, din, current, current, corner())
    assert found["rise_ps"] == pytest.approx(60, abs=1)
    assert found["fall_ps"] == pytest.approx(120, abs=1)


def test_figures_with_a_flat_far_end_fail():
    time, din, _ = square_pair(250e-12, 250e-12)
    current = np.full(time.size, -1e-3)
    with pytest.raises(measure.MeasurementError):
        txout.figures(time, np.full(time.size, 0.1), din, current, current, corner())


def test_figures_with_a_reversed_supply_fail():
    time, din, far = square_pair(250e-12, 250e-12)
    current = np.full(time.size, 1e-3)
    with pytest.raises(measure.MeasurementError, match="negative"):
        txout.figures(time, far, din, current, current, corner())


# CORNERS AND CODES

def fake_read(monkeypatch, stages, rail_high, codes):
    """The detector, the rail comparator and pvt_map stood in by known answers; codes maps (stages, rail_high)
    to the pair that the map gives."""
    monkeypatch.setattr(txout.detector, "count",
                        lambda *args: {"stages": stages, "therm_bits": [1] * stages + [0] * (16 - stages)})
    monkeypatch.setattr(railcmp, "rail_high", lambda corner, folder: rail_high)
    monkeypatch.setattr(txout.pvtmap, "codes_from_read",
                        lambda bits, high, folder: codes(sum(bits), high), raising=False)


@pytest.mark.parametrize("pair", [(0, 6), (5, 16), (5,), None])
def test_detector_code_out_of_range_fails(pair, monkeypatch, tmp_path):
    fake_read(monkeypatch, 10, False, lambda count, high: pair)
    with pytest.raises(txout.BenchError, match="pvt_map gave codes"):
        txout.detector_code(corner(), tmp_path)


@pytest.mark.parametrize("high, expected", [(True, DriveCode(9, 8)), (False, DriveCode(8, 8))])
def test_detector_code_passes_the_rail_decision_and_the_map_through(high, expected, monkeypatch, tmp_path):
    fake_read(monkeypatch, 8, high, lambda count, rail: (9, 8) if count == 8 and rail else (8, 8))
    assert txout.detector_code(corner("slow"), tmp_path) == (8, expected, high)


def test_detector_code_refuses_a_rail_decision_that_is_not_one(monkeypatch, tmp_path):
    fake_read(monkeypatch, 8, 1, lambda count, rail: (8, 8))
    with pytest.raises(txout.BenchError, match="rail comparator"):
        txout.detector_code(corner(), tmp_path)


def test_code_levels_lsb_first_up_then_down():
    levels = txout.code_levels(corner(), DriveCode(0b0101, 0b0110))
    assert levels == [VDD, 0.0, VDD, 0.0, 0.0, VDD, VDD, 0.0]
    with pytest.raises(txout.BenchError):
        txout.code_levels(corner(), 5)


def test_sources_and_alters_name_every_up_and_dn_pin():
    sources = txout.segment_sources(corner(), DriveCode(1, 8))
    assert sources[0] == f"vup0 up0 0 dc {VDD}" and sources[3] == "vup3 up3 0 dc 0.0"
    assert sources[4] == "vdn0 dn0 0 dc 0.0" and sources[7] == f"vdn3 dn3 0 dc {VDD}"
    assert txout.alter_code(corner(), DriveCode(1, 8))[7] == f"alter vdn3 dc={VDD}"
    assert txout.segment_nets() == "up0 up1 up2 up3 dn0 dn1 dn2 dn3"


# NETLIST

def netlist_devices():
    text = (ROOT / "circuits" / "txout.sp").read_text()
    body = re.search(r"(?ms)^\.subckt txout (.*?)$(.*?)^\.ends", text)
    devices = {}
    for line in body[2].splitlines():
        if line.startswith("x"):
            words = line.split()
            devices[words[0]] = words[1:]
    return body[1].split(), devices


def test_netlist_ports_are_the_pair_of_codes():
    ports, _ = netlist_devices()
    assert ports == ["din", "en", "up0", "up1", "up2", "up3", "dn0", "dn1", "dn2", "dn3", "pad", "vdd", "vddq", "vss"]
    assert clockpath.segment_lines() == 4


@pytest.mark.parametrize("segment", range(4))
def test_each_half_takes_its_own_enable(segment):
    _, devices = netlist_devices()
    for half, pin, nand in (("u", f"up{segment}", "pu"), ("d", f"dn{segment}", "pd")):
        enable = f"ens{half}{segment}"
        # a static NAND of the pin and en, then an inverter, at the old minimum sizes
        assert devices[f"xnen{half}{segment}a"][:2] == [f"enb{half}{segment}", pin]
        assert devices[f"xnen{half}{segment}b"][1] == "en"
        assert devices[f"xnens{half}{segment}"][:2] == [enable, f"enb{half}{segment}"]
        assert "w=0.3u" in devices[f"xnen{half}{segment}a"] and "w=0.45u" in devices[f"xpens{half}{segment}"]
        users = sorted(name for name, words in devices.items() if enable in words[:4] and words[0] != enable)
        assert users == [f"xn{nand}{segment}b", f"xp{nand}{segment}b"]
    assert not any(f"seg{segment}" in words for words in devices.values())


# DRIVER CODE PAIRS

def test_drive_code_parses_and_prints_up_then_down():
    code = DriveCode.parse("5/6")
    assert code == DriveCode(5, 6) and (code.up, code.down) == (5, 6)
    assert str(code) == "5/6" and DriveCode.parse(str(DriveCode(10, 9))) == DriveCode(10, 9)
    assert DriveCode.parse("6/5") != code


@pytest.mark.parametrize("text", ["5/x", "16/3", "3/16", "5", "0/5", "5/6/7", "", "-1/5", "5 /6"])
def test_drive_code_refuses_garbled_or_out_of_range_text(text):
    with pytest.raises(DriveCodeError):
        DriveCode.parse(text)


@pytest.mark.parametrize("up, down", [(0, 5), (5, 16), (True, 5), (5.0, 5), ("5", 6)])
def test_drive_code_refuses_values_that_are_not_codes(up, down):
    with pytest.raises(DriveCodeError):
        DriveCode(up, down)


def test_tie_nets_of_five_six():
    nets = DriveCode(5, 6).nets().split()
    assert nets == ["txhi", "txlo", "txhi", "txlo", "txlo", "txhi", "txhi", "txlo"]


def test_pwl_steps_only_on_change():
    line = txout.pwl("src", "src", [0, 1, 1, 0], VDD)
    points = [float(word) for word in re.search(r"pwl\((.*)\)", line)[1].split()]
    times, levels = points[0::2], points[1::2]
    first, second = txout.START + txout.UI, txout.START + 3 * txout.UI
    assert times == pytest.approx([0, first, first + txout.DATA_EDGE, second, second + txout.DATA_EDGE])
    assert levels == [0, 0, VDD, VDD, 0]


# LANE-HELD RUN

def test_mux_inputs_send_even_bits_on_a_and_odd_bits_on_b():
    lines = txout.mux_inputs("v", [1, 0, 1, 1, 0], "vdd_ser", "vss_tx")
    points = {}
    for line in lines[:2]:
        words = re.search(r"pwl\((.*)\)", line)[1].split()
        points[line.split()[0]] = (words[0::2], words[1::2])
    first = txout.clock_rise(txout.LANE_FIRST_PERIOD)
    a_times, a_levels = points["vva"]
    b_times, b_levels = points["vvb"]
    # a carries bits 0, 2 and 4 (1, 1, 0), b bits 1, 3 and the padding (0, 1, 0)
    assert a_levels == ["0", "0", "{vdd}", "{vdd}", "0"]
    assert float(a_times[1]) == pytest.approx(first - 250e-12)
    assert float(a_times[3]) == pytest.approx(first + 2e-9 - 250e-12)
    assert b_levels == ["0", "0", "{vdd}", "{vdd}", "0"]
    assert float(b_times[1]) == pytest.approx(first + 1e-9 + 250e-12)
    assert float(b_times[3]) == pytest.approx(first + 2e-9 + 250e-12)
    assert lines[2].endswith("vdd_ser vss_tx sg13g2_buf_1")


def lane_run(rise, fall, preamble_edge=40e-12, delay=300e-12, stop_bits=None):
    """Probe columns of a lane-held run: dout follows the victim's bits, far1 the same bits delay later, with
    preamble edges of preamble_edge and the rest of rise and fall."""
    victim, _ = txout.lane_patterns()
    first = txout.clock_rise(txout.LANE_FIRST_PERIOD)
    bits = len(victim) if stop_bits is None else stop_bits
    time = np.arange(0, first + bits * txout.UI + txout.LANE_TAIL, 2 * STEP)
    dout_edges, far_edges, slow_edges = [], [], []
    for index in range(1, bits):
        if victim[index] != victim[index - 1]:
            start = first + index * txout.UI
            rising = bool(victim[index])
            dout_edges.append((start - 10e-12, rising))
            early = index < 16
            length = preamble_edge if early else (rise if rising else fall)
            (slow_edges if not early else far_edges).append((start + delay - length / 2, rising))
    dout = ramp_wave(time, dout_edges, 20e-12, 20e-12, 0.0, VDD)
    far = ramp_wave(time, far_edges, preamble_edge, preamble_edge, 0.0, VDDQ)
    for start, rising in slow_edges:
        length = rise if rising else fall
        share = np.clip((time - start) / length, 0, 1)
        after = time >= start
        far[after] = VDDQ * share[after] if rising else VDDQ * (1 - share[after])
    columns = {"v(far1)": far, "v(vdout)": dout, "i(vm_pre)": np.full(time.size, 1e-3),
               "i(vm_drv)": np.full(time.size, 0.5e-3), "v(vdd_tx)": np.full(time.size, VDD),
               "v(vddq_tx)": np.full(time.size, VDDQ)}
    return time, [columns[name] for name in txout.LANE_PROBES]


def test_lane_figures_read_the_period_after_the_preamble():
    time, waves = lane_run(150e-12, 100e-12)
    found = txout.lane_figures(time, waves, corner())
    assert found["rise_ps"] == pytest.approx(90, abs=1)
    assert found["fall_ps"] == pytest.approx(60, abs=1)
    assert found["delay_rise_ps"] == pytest.approx(300, abs=2)
    # the meters read current into the block: 1 mA at 1.2 V and 0.5 mA at 0.4 V over a 500 ps bit
    assert found["predriver_energy"] == pytest.approx(0.6, rel=1e-3)
    assert found["driver_energy"] == pytest.approx(0.1, rel=1e-3)


def test_lane_figures_with_rise_and_fall_swapped():
    time, waves = lane_run(100e-12, 150e-12)
    found = txout.lane_figures(time, waves, corner())
    assert found["rise_ps"] == pytest.approx(60, abs=1)
    assert found["fall_ps"] == pytest.approx(90, abs=1)


def test_lane_figures_of_a_short_run_fail():
    time, waves = lane_run(150e-12, 100e-12, stop_bits=100)
    with pytest.raises(txout.BenchError, match="before the window"):
        txout.lane_figures(time, waves, corner())


def test_lane_figures_with_a_garbled_waveform_fail():
    time, waves = lane_run(150e-12, 100e-12)
    waves[0][5000] = np.nan
    with pytest.raises(measure.MeasurementError, match="NaN"):
        txout.lane_figures(time, waves, corner())


def test_lane_held_deck_uses_the_lane_rails_and_both_neighbours():
    text = txout.lane_held_body(DriveCode(5, 6))
    ties = "txhi txlo txhi txlo txlo txhi txhi txlo"
    assert f"xdrv vdout txhi {ties} near1 vdd_pre vddq_drv vss_tx txout" in text
    assert "xsuptx txvdd_pkg txvddq_pkg 0 vdd_tx vddq_tx vss_tx supply" in text
    for index, near in enumerate(("near0", "near2")):
        assert f"xdrva{index} a{index}dout txhi {ties} {near} vdd_tx vddq_tx vss_tx txout" in text
    # the clock pin's twin takes the data pins' pair
    assert f"xcdrv cdout txhi {ties} cnear vdd_cpin vddq_cpin vss_tx txout" in text
    assert len(re.findall(r"^x\w+ .* txout$", text, re.M)) == 4
    quiet = txout.lane_held_body(DriveCode(5, 6), switching=False)
    assert "va0a a0asrc 0 pwl(0.00000e+00 0)" in quiet
    assert "va0a a0asrc 0 pwl(0.00000e+00 0)" not in text


def test_characterise_runs_the_lane_held_deck_switching_and_quiet(monkeypatch, tmp_path):
    calls = []

    def held(corner, folder, code, switching=True):
        calls.append((folder.name, code, switching))
        return {"rise_ps": 120.0 if switching else 110.0}

    monkeypatch.setattr(txout, "detector_code", lambda corner, folder: (13, DriveCode(5, 6), True))
    monkeypatch.setattr(txout, "lane_held", held)
    monkeypatch.setattr(txout, "slicer_input_cap", lambda corner, folder: 8e-15)
    monkeypatch.setattr(txout, "split_sweep", lambda corner, folder, codes, cap: {})
    monkeypatch.setattr(txout, "drive_resistance", lambda corner, folder, code: {"ron_pd": 60.0})
    monkeypatch.setattr(txout, "capacitances", lambda corner, folder: {})
    monkeypatch.setattr(txout, "high_impedance", lambda corner, folder: {})
    result = txout.characterise(corner(), tmp_path)
    assert sorted(calls) == [("own", DriveCode(5, 6), True), ("quiet", DriveCode(5, 6), False)]
    assert result["own"]["rise_ps"] == 120.0 and result["quiet"]["rise_ps"] == 110.0

    calls.clear()
    result = txout.characterise(corner(), tmp_path, whole=False)
    assert calls == [("own", DriveCode(5, 6), True)] and "quiet" not in result


def test_main_prints_the_own_edge_and_fails_on_a_bench_error(monkeypatch, capsys, tmp_path):
    here = SimpleNamespace(name="fast", vdd=1.26, vddq=0.42, folder=tmp_path)
    monkeypatch.setattr(txout.spice, "Corner", lambda: here)
    monkeypatch.setattr(txout, "characterise", lambda corner, folder, whole: {
        "stages": 13, "code": DriveCode(5, 6), "rail_high": False, "own": {"rise_ps": 134.5, "fall_ps": 151.3}})
    monkeypatch.setattr(txout.sys, "argv", ["txout", "--own"])
    assert txout.main() == 0
    printed = capsys.readouterr().out.split("\n")
    assert "edge_time_ps = 134.5" in printed and "edge_time_ps = 151.3" in printed
    assert "fall_ps = 151.3" in printed and "stages = 13" in printed
    assert "up_code = 5" in printed and "down_code = 6" in printed and "rail_high = 0" in printed

    def broken(*args):
        raise txout.BenchError("no far-end rise follows a din rise")

    monkeypatch.setattr(txout, "characterise", broken)
    assert txout.main() == 1
    assert "no far-end rise" in capsys.readouterr().err


def test_main_with_codes_prints_each_code(monkeypatch, capsys, tmp_path):
    here = SimpleNamespace(name="slow", vdd=1.26, vddq=0.42, folder=tmp_path)
    monkeypatch.setattr(txout.spice, "Corner", lambda: here)
    monkeypatch.setattr(txout, "lane_held", lambda corner, folder, code: {"rise_ps": 100.0 + code.up,
                                                                          "fall_ps": 90.0 + code.down})
    monkeypatch.setattr(txout.sys, "argv", ["txout", "--codes", "7/9", "9/7"])
    assert txout.main() == 0
    printed = capsys.readouterr().out.split("\n")
    assert {"rise_ps_code7_9 = 107", "fall_ps_code7_9 = 99", "rise_ps_code9_7 = 109",
            "fall_ps_code9_7 = 97"} <= set(printed)


def test_main_with_a_garbled_code_fails(monkeypatch):
    monkeypatch.setattr(txout.sys, "argv", ["txout", "--codes", "5/x"])
    with pytest.raises(SystemExit) as stopped:
        txout.main()
    assert stopped.value.code != 0


# VDDQ ABOVE THE RAIL THRESHOLD

HEADER = """* fast_temp_-40_vdd_1.26
.lib /kit/cornerMOSlv.lib mos_ff
.temp -40
.param vdd=1.26
.param vddq=0.42
"""


def comparator(threshold, calls=None):
    """railcmp.decide's shape: high above threshold, with its supply figures."""
    def decide(vddq):
        if calls is not None:
            calls.append(vddq)
        return vddq > threshold, {"charge_fc_per_decision": 100.0}
    return decide


@pytest.mark.parametrize("threshold", [0.38321, 0.40155, 0.41707])
def test_rail_threshold_finds_a_known_threshold(threshold):
    calls = []
    low, high, steps = txout.THRESHOLD_SEARCH
    found = txout.rail_threshold(comparator(threshold, calls), low, high, steps)
    assert found == pytest.approx(threshold, abs=(high - low) / 2 ** steps)
    assert calls[:2] == [low, high] and len(calls) == steps + 2


@pytest.mark.parametrize("threshold", [0.37, 0.43])
def test_rail_threshold_outside_the_bracket_fails(threshold):
    with pytest.raises(txout.BenchError, match="does not turn"):
        txout.rail_threshold(comparator(threshold), *txout.THRESHOLD_SEARCH)


def test_rail_threshold_of_an_inverted_comparator_fails():
    with pytest.raises(txout.BenchError, match="does not turn"):
        txout.rail_threshold(lambda vddq: (vddq < 0.40, {}), *txout.THRESHOLD_SEARCH)


@pytest.mark.parametrize("answer", [None, (1, {}), ("high", {}), (None, {}), (True, {}, 0)])
def test_rail_threshold_with_a_garbled_decision_fails(answer):
    with pytest.raises(txout.BenchError, match="rail comparator"):
        txout.rail_threshold(lambda vddq: answer, *txout.THRESHOLD_SEARCH)


def test_rail_threshold_with_a_missing_run_fails():
    def decide(vddq):
        if 0.38 < vddq < 0.42:
            raise spice.SimulationError("missing waveform file waves")
        return vddq > 0.40, {}

    with pytest.raises(txout.BenchError, match="missing waveform"):
        txout.rail_threshold(decide, *txout.THRESHOLD_SEARCH)


def test_header_at_vddq_moves_only_vddq():
    text = txout.header_at_vddq(HEADER, 0.40255)
    assert text == HEADER.replace(".param vddq=0.42", ".param vddq=0.40255")


@pytest.mark.parametrize("text", [HEADER.replace(".param vddq=0.42\n", ""), HEADER + ".param vddq=0.40\n"])
def test_header_without_one_vddq_fails(text):
    with pytest.raises(txout.BenchError, match="vddq"):
        txout.header_at_vddq(text, 0.40255)


def threshold_corner(folder):
    header = folder / "header.spice"
    header.write_text(HEADER)
    return SimpleNamespace(name="fast", vdd=1.26, vddq=0.42, header=header, folder=folder)


def fake_point(monkeypatch, threshold, high_at_point):
    """railcmp.decide with a known threshold, and the detector, map and lane-held run recording the corner that
    each is given."""
    seen = {}

    def count(corner, folder):
        seen["detector"] = corner
        return {"stages": 14, "therm_bits": [1] * 14 + [0] * 2}

    def rail_high(corner, folder):
        seen["rail_high"] = corner
        return high_at_point

    def held(corner, folder, code):
        seen["lane_held"] = (corner, code)
        return {"rise_ps": 99.2, "fall_ps": 113.5}

    monkeypatch.setattr(railcmp, "decide", lambda corner, vddq, folder: comparator(threshold)(vddq))
    monkeypatch.setattr(txout.detector, "count", count)
    monkeypatch.setattr(railcmp, "rail_high", rail_high)
    monkeypatch.setattr(txout.pvtmap, "codes_from_read",
                        lambda bits, high, folder: (6, 6) if high else (5, 6), raising=False)
    monkeypatch.setattr(txout, "lane_held", held)
    return seen


def test_threshold_edge_runs_the_detector_map_and_edge_above_the_threshold(monkeypatch, tmp_path):
    seen = fake_point(monkeypatch, 0.40155, True)
    result = txout.threshold_edge(threshold_corner(tmp_path), tmp_path, 1e-3)
    assert result["threshold"] == pytest.approx(0.40155, abs=0.04 / 2 ** 7)
    assert result["vddq"] == pytest.approx(result["threshold"] + 1e-3, abs=1e-6)
    assert result["stages"] == 14 and result["code"] == DriveCode(6, 6) and result["rail_high"] is True
    assert result["own"] == {"rise_ps": 99.2, "fall_ps": 113.5}

    point, code = seen["lane_held"]
    assert code == DriveCode(6, 6)
    assert seen["detector"] is point and seen["rail_high"] is point
    assert point.vddq == result["vddq"] and point.vdd == 1.26
    assert f".param vddq={result['vddq']:.6g}\n" in point.header.read_text()
    assert ".param vddq=0.42" in (tmp_path / "header.spice").read_text()


def test_threshold_edge_with_the_comparator_low_at_its_vddq_fails(monkeypatch, tmp_path):
    seen = fake_point(monkeypatch, 0.40155, False)
    with pytest.raises(txout.BenchError, match="reads low"):
        txout.threshold_edge(threshold_corner(tmp_path), tmp_path, 1e-3)
    assert "lane_held" not in seen


def test_main_above_the_threshold_prints_the_point(monkeypatch, capsys, tmp_path):
    here = SimpleNamespace(name="fast", vdd=1.26, vddq=0.42, folder=tmp_path)
    given = []

    def edge(corner, folder, above):
        given.append(above)
        return {"threshold": 0.40155, "vddq": 0.40255, "stages": 14, "code": DriveCode(6, 6), "rail_high": True,
                "own": {"rise_ps": 99.2, "fall_ps": 113.5}}

    monkeypatch.setattr(txout.spice, "Corner", lambda: here)
    monkeypatch.setattr(txout, "threshold_edge", edge)
    monkeypatch.setattr(txout.sys, "argv", ["txout", "--own", "--above-threshold-mv", "1"])
    assert txout.main() == 0
    assert given == [pytest.approx(1e-3)]
    printed = capsys.readouterr().out.split("\n")
    assert {"threshold_ratio = 0.31869", "threshold_vddq_mv = 401.55", "vddq_mv = 402.55", "stages = 14",
            "up_code = 6", "down_code = 6", "rail_high = 1", "edge_time_ps = 99.2", "edge_time_ps = 113.5",
            "rise_ps = 99.2", "fall_ps = 113.5"} <= set(printed)


@pytest.mark.parametrize("arguments", [["--above-threshold-mv", "1"], ["--own", "--above-threshold-mv", "0"],
                                       ["--own", "--above-threshold-mv", "-1"], ["--own", "--above-threshold-mv", "x"],
                                       ["--own", "--above-threshold-mv", "nan"],
                                       ["--own", "--codes", "6/6", "--above-threshold-mv", "1"]])
def test_main_refuses_an_above_threshold_run_it_cannot_make(arguments, monkeypatch):
    monkeypatch.setattr(txout.sys, "argv", ["txout", *arguments])
    with pytest.raises(SystemExit) as stopped:
        txout.main()
    assert stopped.value.code != 0
