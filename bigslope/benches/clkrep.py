import sys
from pathlib import Path

import numpy as np

from bigslope import spice
from bigslope.benches import clkrx

KIT_CELLS = ("sg13g2_buf_8", "sg13g2_inv_4", "sg13g2_dfrbp_1")
PARENTS = ["circuits/clkrx.sp", "circuits/clkrep.sp"]

# clksplit stand-in on clk_out: its input estimate plus a kit inverter
SPLIT_INPUT_F = 25e-15


def segment_sources(corner, code):
    return "\n".join(f"vseg{bit} seg{bit} 0 {corner.vdd if code >> bit & 1 else 0}" for bit in range(4))


def replica_body(corner, code):
    stop = clkrx.CYCLES * clkrx.PERIOD_S
    start = clkrx.SETTLE_CYCLES * clkrx.PERIOD_S
    return "\n".join([
        "* SUPPLIES",
        f"vdds vdds 0 {corner.vdd}",
        f"vddrep vddrep 0 {corner.vdd}",
        f"vddqrep vddqrep 0 {corner.vddq}",
        f"vddrx vddrx 0 {corner.vdd}",
        f"vddq vddq 0 {corner.vddq}",
        segment_sources(corner, code),
        "",
        "* REPLICA",
        clkrx.clock_source(corner, "clk_in"),
        f"vreftx vref_tx_ideal 0 {corner.vddq / 2:.4g}",
        "rreftx vref_tx_ideal vref_tx 10k",
        "creftx vref_tx 0 2p",
        "xdut clk_in seg0 seg1 seg2 seg3 clk_out vddrep vddqrep vref_tx 0 clkrep",
        f"csplit clk_out 0 {SPLIT_INPUT_F:.4g}",
        "xsplit split_out clk_out vdds 0 sg13g2_inv_4",
        "",
        "* CLOCK PIN AND RECEIVER",
        clkrx.clock_source(corner, "clk_pin"),
        "xpin clk_pin vdds seg0 seg1 seg2 seg3 near vdds vddq 0 txout",
        clkrx.line(corner, "near", "far"),
        "vpadsense far pad 0",
        clkrx.vref_source(corner),
        "xrx pad vref vdds clk clkb vddrx 0 clkrx",
        clkrx.branch_load("clk", "clk"),
        clkrx.branch_load("clkb", "clkb"),
        "",
        f".tran {clkrx.STEP_S:.4g} {stop:.4g} 0 {2 * clkrx.STEP_S:.4g}",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran charge_vdd integ i(vddrep) from={start:.4g} to={stop:.4g}",
        f"meas tran charge_vddq integ i(vddqrep) from={start:.4g} to={stop:.4g}",
        "wrdata clkrep.txt v(clk_in) v(xdut.far) v(vref_tx) v(clk_out) v(clk_pin) v(pad) v(vref) v(clk) v(clkb)",
        ".endc",
    ])


def replica_figures(time, waves, vdd, start):
    """Replica and receiver delays, in seconds, from the bench's nine waveforms."""
    clk_in, far, vref_tx, clk_out, clk_pin, pad, vref, clk, clkb = waves
    keep = time >= start
    time = time[keep]
    clk_in, far, vref_tx, clk_out, clk_pin, pad, vref, clk, clkb = (
        wave[keep] for wave in (clk_in, far, vref_tx, clk_out, clk_pin, pad, vref, clk, clkb))
    half = vdd / 2
    edges = {}
    for name, wave, level in (("in", clk_in, half), ("out", clk_out, half), ("pin", clk_pin, half),
                              ("far", far, float(np.mean(vref_tx))), ("pad", pad, float(np.mean(vref))),
                              ("clk", clk, half)):
        edges[name] = (clkrx.crossings(time, wave, level, True), clkrx.crossings(time, wave, level, False))
        if edges[name][0].size < 2:
            raise spice.SimulationError(f"{name} does not toggle")
    limit = clkrx.PERIOD_S

    def mean_delay(first, second, which):
        return float(np.mean(clkrx.delays(edges[first][which], edges[second][which], limit)))

    replica = [mean_delay("in", "out", which) for which in (0, 1)]
    receiver = [mean_delay("pad", "clk", which) for which in (0, 1)]
    return {
        "delay": replica[0],
        "delay_fall": replica[1],
        "duty_error": clkrx.duty(*edges["out"]),
        "low_swing": mean_delay("in", "far", 0),
        "receiver": receiver[0],
        "receiver_fall": receiver[1],
        "pin": mean_delay("pin", "pad", 0),
        "replica_error": replica[0] - receiver[0],
        "replica_error_fall": replica[1] - receiver[1],
    }


def characterise(corner, folder):
    """clkrep at the corner's code beside the clock pin's own path; figures in ps and pJ."""
    folder = Path(folder)
    code = clkrx.expected_code(corner)
    body = clkrx.stdcell_include(corner, KIT_CELLS) + "\n" + replica_body(corner, code)
    log = spice.run("clkrep", spice.deck("clkrep bench", corner, PARENTS, body), folder)
    found = spice.measures(log)
    for name in ("charge_vdd", "charge_vddq"):
        if name not in found:
            raise spice.SimulationError(f"clkrep {name} not measured")
    time, waves = spice.read_wrdata(folder / "clkrep.txt", 9)
    figures = replica_figures(time, waves, corner.vdd, clkrx.SETTLE_CYCLES * clkrx.PERIOD_S)
    cycles = clkrx.CYCLES - clkrx.SETTLE_CYCLES
    energy = -(found["charge_vdd"] * corner.vdd + found["charge_vddq"] * corner.vddq) / cycles
    return {
        "code": code,
        "delay_ps": figures["delay"] * 1e12,
        "delay_fall_ps": figures["delay_fall"] * 1e12,
        "duty_error_ps": figures["duty_error"] * 1e12,
        "energy_pj_per_cycle": energy * 1e12,
        "replica_error_ps": figures["replica_error"] * 1e12,
        "replica_error_fall_ps": figures["replica_error_fall"] * 1e12,
        "low_swing_ps": figures["low_swing"] * 1e12,
        "receiver_delay_ps": figures["receiver"] * 1e12,
        "receiver_delay_fall_ps": figures["receiver_fall"] * 1e12,
        "pin_to_pad_ps": figures["pin"] * 1e12,
    }


def main():
    def work():
        corner = spice.Corner()
        return characterise(corner, corner.folder / "clkrep")

    return spice.report("clkrep bench", work, (spice.SimulationError,))


if __name__ == "__main__":
    sys.exit(main())
