import numpy as np
import pytest

from bigslope import channel
from bigslope.spice import SimulationError

CASES = channel.spice.ROOT / "tests" / "cases"
TAU = 100e-12


def rc_pulse(time, tau=TAU, width=channel.UI, rise=channel.PULSE_RISE, delay=channel.PULSE_DELAY):
    """RC low-pass response to the unit trapezoid, from its ramp response."""
    def ramp(t):
        t = np.maximum(t, 0.0)
        return t - tau * (1 - np.exp(-t / tau))

    flat = width - rise
    return (ramp(time - delay) - ramp(time - delay - rise) - ramp(time - delay - rise - flat)
            + ramp(time - delay - 2 * rise - flat)) / rise


def rc_s21(freq, tau=TAU):
    return 1 / (1 + 2j * np.pi * freq * tau)


# MEASUREMENTS ON KNOWN ANSWERS

def test_loss_of_rc_low_pass():
    corner = 1 / (2 * np.pi * TAU)
    freq = np.logspace(8, 11, 301)
    assert channel.loss_db(freq, rc_s21(freq), corner) == pytest.approx(3.0103, abs=0.01)
    assert channel.loss_db(freq, rc_s21(freq), 10 * corner) == pytest.approx(20.043, abs=0.02)
    assert channel.loss_db(freq, 0.5 * np.ones_like(freq), 1e9) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(SimulationError, match="outside the sweep"):
        channel.loss_db(freq, rc_s21(freq), 1e7)


def test_pulse_of_rc_low_pass():
    freq = np.arange(0, 100e9 + 1, 20e6)
    time, wave = channel.pulse_from_s21(freq, rc_s21(freq))
    expected = 0.5 * rc_pulse(time)
    peak = np.max(expected)
    assert np.max(np.abs(wave - expected)) < 0.005 * peak
    # the peak falls at the end of the flat top, not at its start or mirrored in time
    top = channel.PULSE_DELAY + channel.UI
    assert abs(time[np.argmax(wave)] - top) < 30e-12
    assert channel.pulse_error(time, wave, time, expected) < 0.005
    assert channel.pulse_error(time, 2 * wave, time, expected) > 0.9


def test_pulse_needs_a_uniform_grid_from_zero():
    freq = np.arange(1, 11) * 1e9
    with pytest.raises(ValueError, match="0 Hz"):
        channel.pulse_from_s21(freq, rc_s21(freq))
    freq = np.array([0, 1e9, 3e9, 4e9])
    with pytest.raises(ValueError, match="equal"):
        channel.pulse_from_s21(freq, rc_s21(freq))


def test_worst_coupling_either_order():
    assert channel.worst_coupling_db(-31.0, -29.0) == -29.0
    assert channel.worst_coupling_db(-29.0, -31.0) == -29.0


def test_missing_and_garbled_ac_files(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        channel.read_ac(tmp_path / "none.txt", ["thru"])
    with pytest.raises(SimulationError, match="not a table"):
        channel.read_ac(CASES / "channel_garbled_ac.txt", ["thru"])
    short = tmp_path / "short.txt"
    short.write_text("1e7 0.9 1e7 0.1\n2e7 0.8 2e7 0.2\n")
    with pytest.raises(SimulationError, match="columns"):
        channel.read_ac(short, ["thru", "next0"])


# NGSPICE

def test_rc_through_ngspice(tmp_path):
    body = "\n".join(["vin in 0 dc 0 ac 1", "r1 in out 50", f"c1 out 0 {TAU / 50:g}",
                      ".control", "set num_threads=1", "ac dec 20 1e8 1e11",
                      "wrdata rc.txt re(v(out)) im(v(out))", ".endc", ".end"])
    channel.spice.run("rc", f"* rc\n{body}\n", tmp_path)
    freq, values = channel.read_ac(tmp_path / "rc.txt", ["out"])
    assert np.allclose(values["out"], rc_s21(freq), rtol=1e-5, atol=1e-7)
    assert channel.loss_db(freq, values["out"], 1 / (2 * np.pi * TAU)) == pytest.approx(3.0103, abs=0.01)


def test_netlist_is_current():
    assert channel.NETLIST.read_text() == channel.netlist()


def test_channel_loss_pads_and_pulse(tmp_path):
    freq, spans = channel.s_parameters(channel.plain_deck, tmp_path)
    assert 2.0 <= channel.loss_db(freq, spans["thru"]) <= 2.2
    assert channel.db(channel.at_frequency(freq, spans["next0"])) < -28

    capacitance = channel.pad_capacitance(channel.plain_deck, tmp_path)
    assert all(value == pytest.approx(channel.C_PAD, rel=0.01) for value in capacitance.values())

    error, _, _ = channel.pulse_check(channel.plain_deck, tmp_path)
    assert error < 0.03


def test_line_resistance_follows_temperature(tmp_path):
    body = "\n".join([f"xchannel {' '.join(channel.PORTS)} 0 channel",
                      "vin near1 0 dc 1", "vout far1 0 dc 0"] +
                     [f"r{port} {port} 0 1meg" for port in channel.PORTS if port not in ("near1", "far1")] +
                     [".control", "set num_threads=1", "op", "print 1/i(vout)", ".endc"])
    for temp in (25, 105, -40):
        log = channel.spice.run(f"dc{temp}", channel.plain_deck("dc", body, temp), tmp_path)
        ohm = float(log.split("1/i(vout) =")[1].split()[0])
        expected = channel.R_DC * channel.LENGTH_MM * (1 + channel.TC1 * (temp - 25))
        assert ohm == pytest.approx(expected, rel=0.002)
