import os
import re
import sys
from pathlib import Path

from bigslope import spice

PDK_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Code that round(90 / n) gives for the detector's count at each corner
EXPECTED_CODE = {"slow": 13, "typical": 9, "fast": 6}

# Median victim: 150 fF of near pad, then the line resistance, then line, neighbours, far pad and slicers
NEAR_PAD_F = 150e-15
FAR_END_F = 1.05e-12
LINE_OHM_25C = 18.0
LINE_TC1 = 3.9e-3

BIT_S = 500e-12
RUN_BITS = 8          # settled edges at code 1 too
START_S = 0.5e-9
STOP_S = START_S + 2 * RUN_BITS * BIT_S - 0.1e-9
REPLICA_SCALE = 8


def expected_code(corner):
    if corner.name not in EXPECTED_CODE:
        raise spice.SimulationError(f"no expected segment code for corner {corner.name}")
    return EXPECTED_CODE[corner.name]


def line_ohm(corner):
    return LINE_OHM_25C * (1 + LINE_TC1 * (corner.temp - 25))


def stdcell_include(corner):
    """The kit's cell library, unless the netlist already brings it."""
    text = corner.netlist.read_text()
    if re.search(r"^\s*\.subckt\s+sg13g2_buf_2\b", text, re.I | re.M):
        return ""
    return f'.include "{os.path.expandvars(PDK_CELLS)}"'


def load(corner, pad, far, scale=1):
    # The line is the channel model's job, not part of the IP, so plain R and C stand in for it here.
    return "\n".join([
        f"cnear_{pad} {pad} 0 {NEAR_PAD_F / scale:.4g}",
        f"rline_{pad} {pad} {far} {line_ohm(corner) * scale:.4g}",
        f"cfar_{pad} {far} 0 {FAR_END_F / scale:.4g}",
    ])


def code_levels(corner, code):
    return [corner.vdd if code >> k & 1 else 0.0 for k in range(4)]


def segment_sources(corner, code, prefix="vseg", net="seg"):
    return "\n".join(f"{prefix}{k} {net}{k} 0 dc {level}" for k, level in enumerate(code_levels(corner, code)))


def data_source(corner, name="din"):
    """A pattern of RUN_BITS ones and RUN_BITS zeros through a kit buffer."""
    period = 2 * RUN_BITS * BIT_S
    high = RUN_BITS * BIT_S - 40e-12
    return "\n".join([
        f"vstim stim 0 pulse(0 {corner.vdd} {START_S:.4g} 40p 40p {high:.4g} {period:.4g})",
        f"xbuf {name} stim vdds 0 sg13g2_buf_2",
        "cwdin_route din 0 5f $ about 25 um of Metal2 from the last mux",
    ])


def supplies(corner):
    return "\n".join([
        f"vdds vdds 0 {corner.vdd}",
        f"vdd vdd 0 {corner.vdd}",
        f"vddq vddq 0 {corner.vddq}",
    ])


def run_deck(corner, folder, name, body, expect):
    text = spice.deck(name, corner, (), stdcell_include(corner) + "\n" + body)
    log = spice.run(name, text, Path(folder))
    found = spice.measures(log)
    missing = [key for key in expect if key not in found]
    if missing:
        raise spice.SimulationError(f"{name}: no {', '.join(missing)} in the log")
    return found


# EDGE SWEEP

def edge_times(corner, folder, cell="txout", codes=range(1, 16), scale=1):
    """Far-end 20 to 80 percent rise and fall times in ps, and din-to-far delays, for each code."""
    codes = list(codes)
    low, high, mid, half = 0.2 * corner.vddq, 0.8 * corner.vddq, 0.5 * corner.vddq, 0.5 * corner.vdd
    enable = "en " if cell == "txout" else ""

    # The first rise leaves a settled low from the operating point, and the first fall follows RUN_BITS high bits.
    lines = [supplies(corner), data_source(corner),
             segment_sources(corner, codes[0])]
    if cell == "txout":
        lines.append(f"ven en 0 dc {corner.vdd}")
    lines += [f"xdut din {enable}seg0 seg1 seg2 seg3 pad vdd vddq 0 {cell}",
              load(corner, "pad", "far", scale), ".control", "set num_threads=1"]
    for code in codes:
        for k, level in enumerate(code_levels(corner, code)):
            lines.append(f"alter vseg{k} dc={level}")
        lines += [
            f"tran 5p {STOP_S:.4g}",
            f"meas tran rise_{code} trig v(far) val={low} rise=1 targ v(far) val={high} rise=1",
            f"meas tran fall_{code} trig v(far) val={high} fall=1 targ v(far) val={low} fall=1",
            f"meas tran drise_{code} trig v(din) val={half} rise=1 targ v(far) val={mid} rise=1",
            f"meas tran dfall_{code} trig v(din) val={half} fall=1 targ v(far) val={mid} fall=1",
        ]
    lines += [".endc"]
    keys = [f"{key}_{code}" for code in codes for key in ("rise", "fall", "drise", "dfall")]
    found = run_deck(corner, folder, f"{cell}_edges", "\n".join(lines), keys)
    return {key: found[key] * 1e12 for key in keys}


# DRIVE STRENGTH

def drive_resistance(corner, folder, code=9):
    """Chord resistance at half of vddq, pull-down and pull-up, in ohm."""
    half = corner.vddq / 2
    lines = [supplies(corner), segment_sources(corner, code), f"ven en 0 dc {corner.vdd}",
             f"vhigh one 0 dc {corner.vdd}",
             "xlow 0 en seg0 seg1 seg2 seg3 padl vdd vddq 0 txout",
             "xhigh one en seg0 seg1 seg2 seg3 padh vdd vddq 0 txout",
             f"vpadl padl 0 dc {half}", f"vpadh padh 0 dc {half}",
             ".control", "set num_threads=1", "op",
             f"let ron_pd = {half}/abs(i(vpadl))",
             f"let ron_pu = {corner.vddq - half}/abs(i(vpadh))",
             "print ron_pd ron_pu", ".endc"]
    found = run_deck(corner, folder, "txout_ron", "\n".join(lines), ["ron_pd", "ron_pu"])
    return {"ron_pd": found["ron_pd"], "ron_pu": found["ron_pu"]}


# PIN AND PAD CAPACITANCE

def capacitances(corner, folder):
    """Charge over swing at din, en and seg pins, and the pad's small-signal capacitance with en low, in fF."""
    edge = 40e-12
    pins = {"en": 1e-9, "seg0": 2e-9, "seg1": 3e-9, "seg2": 4e-9, "seg3": 5e-9, "din": 6e-9}
    lines = [supplies(corner)]
    for pin, at in pins.items():
        lines.append(f"vp{pin} {pin} 0 pwl(0 0 {at:.4g} 0 {at + edge:.4g} {corner.vdd})")
    lines += ["xdut din en seg0 seg1 seg2 seg3 pad vdd vddq 0 txout",
              load(corner, "pad", "far"),
              ".control", "set num_threads=1", "tran 2p 7n"]
    for pin, at in pins.items():
        lines.append(f"meas tran q_{pin} integ i(vp{pin}) from={at - 50e-12:.4g} to={at + 0.5e-9:.4g}")
    lines.append(".endc")
    found = run_deck(corner, folder, "txout_pins", "\n".join(lines), [f"q_{pin}" for pin in pins])
    result = {f"{pin}_cap": abs(found[f"q_{pin}"]) / corner.vdd * 1e15 for pin in pins}

    frequency = 100e6
    lines = [supplies(corner), segment_sources(corner, 15), "ven en 0 dc 0", "vdin din 0 dc 0",
             "xdut din en seg0 seg1 seg2 seg3 pad vdd vddq 0 txout",
             f"vpad pad 0 dc {corner.vddq / 2} ac 1",
             ".control", "set num_threads=1", f"ac lin 1 {frequency:g} {frequency:g}",
             f"let pad_cap = abs(imag(i(vpad)))/(2*pi*{frequency:g})", "print pad_cap", ".endc"]
    found = run_deck(corner, folder, "txout_padcap", "\n".join(lines), ["pad_cap"])
    result["pad_cap"] = found["pad_cap"] * 1e15
    return result


# ENERGY

def energy(corner, folder, code=None):
    """Pre-driver (vdd) and driver (vddq) energy a bit in pJ, for random data with half the bits toggling."""
    code = expected_code(corner) if code is None else code
    start = START_S - 0.2e-9
    lines = [supplies(corner), data_source(corner), segment_sources(corner, code),
             f"ven en 0 dc {corner.vdd}",
             "xdut din en seg0 seg1 seg2 seg3 pad vdd vddq 0 txout",
             load(corner, "pad", "far"),
             ".control", "set num_threads=1", f"tran 5p {STOP_S:.4g}",
             f"meas tran e_vdd integ i(vdd) from={start:.4g} to={STOP_S:.4g}",
             f"meas tran e_vddq integ i(vddq) from={start:.4g} to={STOP_S:.4g}",
             ".endc"]
    found = run_deck(corner, folder, "txout_energy", "\n".join(lines), ["e_vdd", "e_vddq"])
    # the window holds one rise and one fall, and random data toggles every other bit
    per_bit = 0.5 / 2
    return {"predriver_energy": abs(found["e_vdd"]) * corner.vdd * per_bit * 1e12,
            "driver_energy": abs(found["e_vddq"]) * corner.vddq * per_bit * 1e12,
            "energy_code": code}


# HIGH IMPEDANCE

def high_impedance(corner, folder):
    """Pad leakage at 0.2 V with en low, and how far a weakly held pad moves while din toggles."""
    lines = [supplies(corner), segment_sources(corner, 15), "ven en 0 dc 0",
             f"vone one 0 dc {corner.vdd}",
             "xlow 0 en seg0 seg1 seg2 seg3 padl vdd vddq 0 txout",
             "xhigh one en seg0 seg1 seg2 seg3 padh vdd vddq 0 txout",
             "vpadl padl 0 dc 0.2", "vpadh padh 0 dc 0.2",
             ".control", "set num_threads=1", "op",
             "let leak_low = abs(i(vpadl))", "let leak_high = abs(i(vpadh))",
             "print leak_low leak_high", ".endc"]
    found = run_deck(corner, folder, "txout_leak", "\n".join(lines), ["leak_low", "leak_high"])
    leak = max(found["leak_low"], found["leak_high"])

    # two ways to high impedance: en low at code 15, and en high at code 0
    lines = [supplies(corner), data_source(corner), segment_sources(corner, 15),
             "vzero zero 0 dc 0", "ven en 0 dc 0", f"vone one 0 dc {corner.vdd}",
             "xoff din en seg0 seg1 seg2 seg3 pada vdd vddq 0 txout",
             "xnone din one zero zero zero zero padb vdd vddq 0 txout",
             load(corner, "pada", "fara"), load(corner, "padb", "farb"),
             "vhold hold 0 dc 0.2", "rholda hold pada 10k", "rholdb hold padb 10k",
             ".control", "set num_threads=1", f"tran 5p {STOP_S:.4g}",
             "meas tran a_max max v(pada) from=1n", "meas tran a_min min v(pada) from=1n",
             "meas tran b_max max v(padb) from=1n", "meas tran b_min min v(padb) from=1n",
             ".endc"]
    found = run_deck(corner, folder, "txout_hiz", "\n".join(lines), ["a_max", "a_min", "b_max", "b_min"])
    move = max(found["a_max"] - found["a_min"], found["b_max"] - found["b_min"])
    return {"hiz_leak": leak * 1e6, "hiz_move": move * 1e3}


# REPLICA

def replica(corner, folder, codes=(9,)):
    """txrep into the load scaled by 8 (R x 8, C / 8)."""
    return edge_times(corner, folder, cell="txrep", codes=codes, scale=REPLICA_SCALE)


def characterise(corner, folder):
    """Every txout figure at one corner, for the lane script."""
    folder = Path(folder)
    result = {"edges": edge_times(corner, folder)}
    result.update(drive_resistance(corner, folder))
    result.update(capacitances(corner, folder))
    result.update(energy(corner, folder))
    result.update(high_impedance(corner, folder))
    return result


def main():
    try:
        corner = spice.Corner()
        folder = corner.folder
        if len(sys.argv) > 1 and sys.argv[1] == "replica":
            code = expected_code(corner)
            rep = replica(corner, folder, sorted({9, code}))
            print(f"rep_rise_ps = {rep['rise_9']:.2f}")
            print(f"rep_fall_ps = {rep['fall_9']:.2f}")
            print(f"rep_delay_rise_ps = {rep['drise_9']:.2f}")
            print(f"rep_delay_fall_ps = {rep['dfall_9']:.2f}")
            if code != 9:
                print(f"rep_rise_ps_code{code} = {rep[f'rise_{code}']:.2f}")
                print(f"rep_fall_ps_code{code} = {rep[f'fall_{code}']:.2f}")
                print(f"rep_delay_rise_ps_code{code} = {rep[f'drise_{code}']:.2f}")
                print(f"rep_delay_fall_ps_code{code} = {rep[f'dfall_{code}']:.2f}")
            return
        figures = characterise(corner, folder)
    except spice.SimulationError as error:
        sys.exit(f"txout bench: {error}")

    edges = figures["edges"]
    for code in range(1, 16):
        print(f"rise_ps_code{code} = {edges[f'rise_{code}']:.2f}")
        print(f"fall_ps_code{code} = {edges[f'fall_{code}']:.2f}")
    code = expected_code(corner)
    print(f"code = {code}")
    print(f"rise_ps = {edges[f'rise_{code}']:.2f}")
    print(f"fall_ps = {edges[f'fall_{code}']:.2f}")
    print(f"delay_rise_ps = {edges[f'drise_{code}']:.2f}")
    print(f"delay_fall_ps = {edges[f'dfall_{code}']:.2f}")
    print(f"ron_pd_ohm_code9 = {figures['ron_pd']:.2f}")
    print(f"ron_pu_ohm_code9 = {figures['ron_pu']:.2f}")
    print(f"pad_cap_ff = {figures['pad_cap']:.2f}")
    print(f"din_cap_ff = {figures['din_cap']:.2f}")
    print(f"en_cap_ff = {figures['en_cap']:.2f}")
    for k in range(4):
        print(f"seg{k}_cap_ff = {figures[f'seg{k}_cap']:.2f}")
    print(f"predriver_energy_pj_per_bit = {figures['predriver_energy']:.4f}")
    print(f"driver_energy_pj_per_bit = {figures['driver_energy']:.4f}")
    print(f"hiz_leak_ua = {figures['hiz_leak']:.3g}")
    print(f"hiz_move_mv = {figures['hiz_move']:.3f}")


if __name__ == "__main__":
    main()
