"""Pin capacitance of the parts that the fast lane deck stands in for, by charge over swing."""

import os
import sys
from pathlib import Path

from bigslope import spice

KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EDGE = 40e-12
SETTLE = 1e-9


def step_source(name, node, low, high, at):
    """A PWL source on the pin that steps up at at and back down 2 ns later."""
    back = at + 2e-9
    return (f"v{name} {node} 0 pwl(0 {low:.4g} {at:.4g} {low:.4g} {at + EDGE:.4g} {high:.4g} "
            f"{back:.4g} {high:.4g} {back + EDGE:.4g} {low:.4g})")


def charge_measures(name, at):
    """Charge into the pin over its up step and over its down step, and over the up step's first half, which
    sets when a rising clock crosses mid-rail."""
    back = at + 2e-9
    return [f"meas tran q_{name}_up integ i(v{name}) from={at - 50e-12:.4g} to={at + SETTLE:.4g}",
            f"meas tran q_{name}_down integ i(v{name}) from={back - 50e-12:.4g} to={back + SETTLE:.4g}",
            f"meas tran q_{name}_rise integ i(v{name}) from={at - 50e-12:.4g} to={at + EDGE / 2:.4g}"]


def rising_capacitance(found, name, swing):
    """Charge into the pin until its up step reaches mid-swing, over half the swing, in F."""
    return abs(found[f"q_{name}_rise"]) / (swing / 2)


def capacitance(found, name, swing):
    """Mean of the up and down charges over the swing, in F; the two must have opposite signs."""
    up, down = found[f"q_{name}_up"], found[f"q_{name}_down"]
    if up * down >= 0:
        raise spice.SimulationError(f"{name}: up and down charges {up:.3g} and {down:.3g} do not have opposite signs")
    return (abs(up) + abs(down)) / 2 / swing


def slicer_pins(corner, folder, cell="slicer"):
    """A slicer's or clock sampler's clk pin (full swing), pad pin (0 to vddq, clock low) and vref pin (50 mV about
    vddq / 2), under the cell's name."""
    if cell not in ("slicer", "clksampler"):
        raise spice.SimulationError(f"no pin run for cell {cell!r}")
    half = corner.vddq / 2
    trims = " ".join(["0"] * 6)
    lines = [
        f'.include "{os.path.expandvars(KIT_CELLS)}"',
        f"vdd vdd 0 {corner.vdd}",
        "vzero zero 0 0",
        "* clk pin, pad and vref held",
        step_source("clk", "clka", 0, corner.vdd, 1e-9),
        f"vpada pada 0 {half:.4g}",
        f"vrefa refa 0 {half:.4g}",
        f"xa pada refa zero clka {trims.replace('0', 'zero')} qa vdd 0 {cell}",
        "* pad pin, clock low",
        step_source("pad", "padb", 0, corner.vddq, 1e-9),
        f"vrefb refb 0 {half:.4g}",
        f"xb padb refb zero zero {trims.replace('0', 'zero')} qb vdd 0 {cell}",
        "* vref pin, clock low",
        f"vpadc padc 0 {half:.4g}",
        step_source("ref", "refc", half - 0.025, half + 0.025, 1e-9),
        f"xc padc refc zero zero {trims.replace('0', 'zero')} qc vdd 0 {cell}",
        ".control", "set num_threads=1", "tran 2p 5n",
    ]
    for name in ("clk", "pad", "ref"):
        lines += charge_measures(name, 1e-9)
    lines.append(".endc")
    text = spice.deck(f"{cell} pin capacitance", corner, (), "\n".join(lines))
    found = spice.measures(spice.run(f"{cell}_pins", text, folder))
    missing = [key for key in ("q_clk_up", "q_clk_down", "q_clk_rise", "q_pad_up", "q_pad_down", "q_ref_up",
                               "q_ref_down") if key not in found]
    if missing:
        raise spice.SimulationError(f"no {', '.join(missing)} in the log")
    return {f"{cell}_clk_pin_ff": capacitance(found, "clk", corner.vdd) * 1e15,
            f"{cell}_clk_rise_ff": rising_capacitance(found, "clk", corner.vdd) * 1e15,
            f"{cell}_pad_pin_ff": capacitance(found, "pad", corner.vddq) * 1e15,
            f"{cell}_vref_pin_ff": capacitance(found, "ref", 0.05) * 1e15}


def capture_pin(corner, folder):
    """The capture stage's clk and clkb pins (full swing, one at a time), its inputs held."""
    lines = [
        f'.include "{os.path.expandvars(KIT_CELLS)}"',
        f"vdd vdd 0 {corner.vdd}",
        "vzero zero 0 0",
        step_source("clk", "clk", 0, corner.vdd, 1e-9),
        "xcapa zero zero clk zero qea qoa vdd 0 rxcap",
        step_source("clkb", "clkb", 0, corner.vdd, 1e-9),
        "xcapb zero zero zero clkb qeb qob vdd 0 rxcap",
        ".control", "set num_threads=1", "tran 2p 5n",
        *charge_measures("clk", 1e-9),
        *charge_measures("clkb", 1e-9),
        ".endc",
    ]
    text = spice.deck("capture pin capacitance", corner, (), "\n".join(lines))
    found = spice.measures(spice.run("capture_pins", text, folder))
    missing = [key for key in ("q_clk_up", "q_clk_down", "q_clk_rise", "q_clkb_up", "q_clkb_down", "q_clkb_rise")
               if key not in found]
    if missing:
        raise spice.SimulationError(f"no {', '.join(missing)} in the log")
    return {"capture_clk_pin_ff": capacitance(found, "clk", corner.vdd) * 1e15,
            "capture_clk_rise_ff": rising_capacitance(found, "clk", corner.vdd) * 1e15,
            "capture_clkb_pin_ff": capacitance(found, "clkb", corner.vdd) * 1e15,
            "capture_clkb_rise_ff": rising_capacitance(found, "clkb", corner.vdd) * 1e15}


def main():
    def work():
        corner = spice.Corner()
        folder = Path(corner.folder) / "pins"
        figures = slicer_pins(corner, folder)
        figures.update(slicer_pins(corner, folder, "clksampler"))
        figures.update(capture_pin(corner, folder))
        return figures

    return spice.report("pins bench", work, (spice.SimulationError,))


if __name__ == "__main__":
    sys.exit(main())
