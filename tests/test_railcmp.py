from types import SimpleNamespace

import numpy as np
import pytest

from bigslope import spice
from bigslope.benches import railcmp

VDD = 1.2
STEP = 10e-12
EDGE = 30e-12
TIME = np.arange(0, railcmp.STOP, STEP)


def ramp(start, rising=True):
    share = np.clip((TIME - start) / EDGE, 0, 1)
    return share if rising else 1 - share


def clock(edges=railcmp.CYCLES):
    wave = np.zeros(TIME.size)
    for index in range(edges):
        rise = railcmp.FIRST_EDGE + index * railcmp.PERIOD
        wave += ramp(rise) - ramp(rise + railcmp.HIGH_TIME)
    return wave * VDD


def output(levels, delay=1e-9):
    """high moves to each cycle's level delay after that cycle's rising clock edge, starting from mid-rail."""
    wave = np.full(TIME.size, VDD / 2)
    for index, level in enumerate(levels):
        after = TIME >= railcmp.FIRST_EDGE + index * railcmp.PERIOD + delay
        wave[after] = level * VDD
    return wave


# DECISION READER

def test_clean_high_reads_true():
    assert railcmp.read_decision(TIME, clock(), output([0, 0, 1]), VDD) is True


def test_clean_low_reads_false():
    assert railcmp.read_decision(TIME, clock(), output([1, 1, 0]), VDD) is False


def test_decision_is_the_last_cycle_in_both_orders():
    assert railcmp.read_decision(TIME, clock(), output([1, 0, 1]), VDD) is True
    assert railcmp.read_decision(TIME, clock(), output([0, 1, 0]), VDD) is False


def test_decision_after_the_settle_time_fails():
    late = output([0, 0, 1], delay=railcmp.SETTLE + 0.5e-9)
    with pytest.raises(railcmp.BenchError, match="not a clean level"):
        railcmp.read_decision(TIME, clock(), late, VDD)


def test_output_left_mid_rail_fails():
    with pytest.raises(railcmp.BenchError, match="not a clean level"):
        railcmp.read_decision(TIME, clock(), output([0, 0, 0.5]), VDD)


def test_output_that_drops_in_the_reset_half_fails():
    wave = output([0, 0, 1])
    wave[TIME > railcmp.FIRST_EDGE + 2 * railcmp.PERIOD + railcmp.HIGH_TIME + 0.2e-9] = 0.0
    with pytest.raises(railcmp.BenchError, match="not a clean level"):
        railcmp.read_decision(TIME, clock(), wave, VDD)


def test_output_ringing_inside_the_window_fails():
    wave = output([1, 1, 1])
    wave[(TIME > railcmp.STOP - 1e-9) & (TIME < railcmp.STOP - 0.9e-9)] = 0.8 * VDD
    with pytest.raises(railcmp.BenchError, match="not a clean level"):
        railcmp.read_decision(TIME, clock(), wave, VDD)


def test_missing_clock_edge_fails():
    with pytest.raises(railcmp.BenchError, match="clk rose 2 times"):
        railcmp.read_decision(TIME, clock(edges=2), output([0, 0, 1]), VDD)


def test_run_too_short_to_settle_fails():
    keep = TIME < railcmp.FIRST_EDGE + 2 * railcmp.PERIOD + 1e-9
    with pytest.raises(railcmp.BenchError, match="ends too soon"):
        railcmp.read_decision(TIME[keep], clock()[keep], output([0, 0, 1])[keep], VDD)


def test_unequal_or_unreadable_arrays_fail():
    with pytest.raises(railcmp.BenchError):
        railcmp.read_decision(TIME, clock()[:-1], output([0, 0, 1]), VDD)
    wave = output([0, 0, 1])
    wave[-5] = np.nan
    with pytest.raises(railcmp.BenchError, match="not numbers"):
        railcmp.read_decision(TIME, clock(), wave, VDD)


# BISECTION

@pytest.mark.parametrize("threshold", [0.3811, 0.4567])
def test_bisection_finds_a_known_threshold(threshold):
    calls = []

    def decide(vddq):
        calls.append(vddq)
        return vddq > threshold

    found = railcmp.bisect(decide, 0.30, 0.50, 10)
    assert found == pytest.approx(threshold, abs=0.2 / 2 ** 10)
    assert len(calls) == 10


def test_bisection_takes_the_step_count_it_is_given():
    calls = []
    railcmp.bisect(lambda vddq: calls.append(vddq) or vddq > 0.41, 0.30, 0.50, 4)
    assert calls == pytest.approx([0.40, 0.45, 0.425, 0.4125])


@pytest.mark.parametrize("threshold", [0.29, 0.51])
def test_threshold_outside_the_window_fails(threshold):
    with pytest.raises(railcmp.BenchError, match="edge of its window"):
        railcmp.bisect(lambda vddq: vddq > threshold, 0.30, 0.50, 10)


def test_inverted_decision_fails():
    with pytest.raises(railcmp.BenchError):
        railcmp.bisect(lambda vddq: vddq < 0.38, 0.30, 0.50, 10)


def test_bisection_needs_a_window_and_steps():
    with pytest.raises(ValueError):
        railcmp.bisect(lambda vddq: True, 0.50, 0.30, 10)
    with pytest.raises(ValueError):
        railcmp.bisect(lambda vddq: True, 0.30, 0.50, 0)


# RUNS

def corner(tmp_path, vdd=VDD, vddq=0.40):
    return SimpleNamespace(vdd=vdd, vddq=vddq, temp=25.0, folder=tmp_path, seed="")


def fake_run(levels, log="supply_charge = -1.2e-13\n", text=None):
    """spice.run that writes a waveform file with the given cycle levels, or the text given."""
    def run(name, deck, folder):
        folder.mkdir(parents=True, exist_ok=True)
        if text is None:
            table = np.column_stack([TIME, clock(), TIME, output(levels)])
            np.savetxt(folder / "waves", table)
        elif text:
            (folder / "waves").write_text(text)
        return log
    return run


@pytest.mark.parametrize("levels, expected", [([0, 0, 1], True), ([1, 1, 0], False)])
def test_rail_high_reads_its_run(levels, expected, monkeypatch, tmp_path):
    monkeypatch.setattr(railcmp.spice, "deck", lambda *args: "* deck\n")
    monkeypatch.setattr(railcmp.spice, "run", fake_run(levels))
    assert railcmp.rail_high(corner(tmp_path), tmp_path) is expected
    assert (tmp_path / "railcmp" / "rail_high" / "waves").is_file()


@pytest.mark.parametrize("text", ["", "time v(clk) time v(high)\n0 0 0 0\n1e-9 ??? 1e-9 1.2\n", "0 0\n1e-9 0\n"])
def test_rail_high_fails_on_a_missing_or_garbled_output(text, monkeypatch, tmp_path):
    monkeypatch.setattr(railcmp.spice, "deck", lambda *args: "* deck\n")
    monkeypatch.setattr(railcmp.spice, "run", fake_run([0, 0, 1], text=text))
    with pytest.raises(spice.SimulationError):
        railcmp.rail_high(corner(tmp_path), tmp_path)


def test_run_without_its_supply_measure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(railcmp.spice, "deck", lambda *args: "* deck\n")
    monkeypatch.setattr(railcmp.spice, "run", fake_run([0, 0, 1], log="nothing measured\n"))
    with pytest.raises(railcmp.BenchError, match="supply_charge"):
        railcmp.rail_high(corner(tmp_path), tmp_path)


def test_decide_returns_charge_and_current(monkeypatch, tmp_path):
    monkeypatch.setattr(railcmp.spice, "deck", lambda *args: "* deck\n")
    monkeypatch.setattr(railcmp.spice, "run", fake_run([0, 0, 1]))
    decision, supply = railcmp.decide(corner(tmp_path), 0.40, tmp_path / "run")
    assert decision is True
    assert supply["charge_fc_per_decision"] == pytest.approx(120.0)
    assert supply["supply_current_ua"] == pytest.approx(120e-15 / railcmp.PERIOD * 1e6)


@pytest.mark.parametrize("vdd, threshold", [(1.2, 0.3900), (1.14, 0.3500)])
def test_figures_refer_the_threshold_to_vdd(vdd, threshold, monkeypatch, tmp_path):
    seen = []

    def decide(where, vddq, folder):
        seen.append(vddq)
        return vddq > threshold, {"charge_fc_per_decision": 100.0, "supply_current_ua": 12.5}

    monkeypatch.setattr(railcmp, "decide", decide)
    found = railcmp.figures(corner(tmp_path, vdd=vdd, vddq=0.38))
    assert found["threshold_ratio"] == pytest.approx(threshold / vdd, abs=2e-4)
    assert found["threshold_vddq_mv"] == pytest.approx(threshold * 1e3, abs=0.2)
    assert found["threshold_offset_mv"] == pytest.approx((threshold - railcmp.RAIL_RATIO * vdd) * 1e3, abs=0.2)
    assert found["decision_at_corner"] == int(0.38 > threshold)
    assert len(seen) == railcmp.SEARCH[2] + 1 and seen[-1] == 0.38


def test_deck_sets_vddq_and_reads_clk_and_high(monkeypatch, tmp_path):
    monkeypatch.setattr(railcmp, "kit_cells", lambda: "* kit cells")
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    where = SimpleNamespace(header=header, netlist=netlist)
    text = railcmp.deck(where, 0.3815)
    assert "vvddq vddq vss 0.3815" in text
    assert "xdut clk high vddc vddq vss railcmp" in text
    assert "wrdata waves v(clk) v(high)" in text
    assert text.startswith("* railcmp decisions")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(key, raising=False)
    assert railcmp.main() == 1
    assert "not started by signoff" in capsys.readouterr().err
