from types import SimpleNamespace

import numpy as np
import pytest

from bigslope import spice
from bigslope.benches import detector

VDD = 1.2
STEP = 5e-12
EDGE = 30e-12


def ramp(time, start, rising):
    share = np.clip((time - start) / EDGE, 0, 1)
    return share if rising else 1 - share


def tx_clock(time, edges=3):
    wave = np.zeros(time.size)
    for index in range(edges):
        rise = detector.TX_CLOCK_START + index * detector.TX_PERIOD
        wave += ramp(time, rise, True) - ramp(time, rise + detector.TX_PERIOD / 2, True)
    return wave * VDD


def therm_waves(time, before, held, after, settle=7e-9, cleared=9.11e-9):
    """Stage k reads 1 while k is below before, held or after, in the three windows split at settle and at
    cleared (just after the capture edge)."""
    waves = []
    for stage in range(detector.STAGES):
        wave = np.where(time < settle, stage < before, np.where(time < cleared, stage < held, stage < after))
        waves.append(wave.astype(float) * VDD)
    return waves


def case(stop=9.5e-9, start_at=5.4e-9, edges=3):
    time = np.arange(0, stop, STEP)
    start = ramp(time, start_at, True) * VDD
    return time, start, tx_clock(time, edges)


# FIRST COUNT

def test_first_count_reads_just_before_the_capture_edge():
    time, start, tx_clk = case()
    found = detector.first_count(time, start, tx_clk, therm_waves(time, 0, 10, 4), VDD)
    assert found["stages"] == 10
    assert found["therm_bits"] == [1] * 10 + [0] * 6
    assert found["therm"][9] == pytest.approx(VDD) and found["therm"][10] == pytest.approx(0.0)


def test_first_count_changes_with_the_held_levels():
    time, start, tx_clk = case()
    assert detector.first_count(time, start, tx_clk, therm_waves(time, 12, 3, 15), VDD)["stages"] == 3


def test_first_count_needs_the_capture_edge():
    time, start, tx_clk = case(stop=8e-9, edges=2)
    with pytest.raises(detector.BenchError, match="tx_clk rose 2 times"):
        detector.first_count(time, start, tx_clk, therm_waves(time, 0, 10, 4), VDD)


@pytest.mark.parametrize("start_at", [4.0e-9, 9.3e-9])
def test_first_count_fails_when_start_misses_the_window(start_at):
    time, start, tx_clk = case(start_at=start_at)
    with pytest.raises(detector.BenchError, match="start"):
        detector.first_count(time, start, tx_clk, therm_waves(time, 0, 10, 4), VDD)


def test_first_count_fails_when_start_never_rises():
    time, _, tx_clk = case()
    with pytest.raises(detector.BenchError, match="first measurement"):
        detector.first_count(time, np.zeros(time.size), tx_clk, therm_waves(time, 0, 10, 4), VDD)


def test_first_count_fails_on_an_unresolved_stage():
    time, start, tx_clk = case()
    waves = therm_waves(time, 0, 10, 4)
    waves[10] = np.full(time.size, 0.5 * VDD)
    with pytest.raises(detector.BenchError, match="therm10 unresolved"):
        detector.first_count(time, start, tx_clk, waves, VDD)


def test_first_count_fails_on_a_missing_or_garbled_stage():
    time, start, tx_clk = case()
    waves = therm_waves(time, 0, 10, 4)
    with pytest.raises(detector.BenchError, match="expected 16 levels"):
        detector.first_count(time, start, tx_clk, waves[:-1], VDD)
    waves[3] = np.full(time.size, np.nan)
    with pytest.raises(detector.BenchError, match="therm3"):
        detector.first_count(time, start, tx_clk, waves, VDD)


# SHORT RUN

def test_short_deck_keeps_the_circuit_and_stimulus():
    corner = SimpleNamespace(vdd=VDD)
    full = detector.deck_body(corner).split("\n")
    short = detector.deck_body(corner, detector.COUNT_STOP, detector.COUNT_WAVES).split("\n")
    changed = [(a, b) for a, b in zip(full, short) if a != b]
    assert len(full) == len(short)
    assert [b for _, b in changed] == ["tran 1p 9.4e-09 0 5p",
                                       "wrdata detector.txt v(start) v(tx_clk) "
                                       + " ".join(f"v(therm{k})" for k in range(16))]


def test_count_stops_after_the_first_capture_edge():
    capture = detector.TX_CLOCK_START + 2 * detector.TX_PERIOD
    assert capture < detector.COUNT_STOP < capture + detector.TX_PERIOD / 2


@pytest.mark.parametrize("text", [None, "time v(start)\n0 0\n1e-9 0\n"])
def test_count_fails_without_its_waveforms(text, monkeypatch, tmp_path):
    def run(name, deck, folder):
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "detector.txt").write_text(text)
        return ""

    monkeypatch.setattr(detector.spice, "deck", lambda *args: "* deck\n")
    monkeypatch.setattr(detector.spice, "run", run)
    with pytest.raises(spice.SimulationError):
        detector.count(SimpleNamespace(vdd=VDD), tmp_path)
