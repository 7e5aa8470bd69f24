import sys

import numpy as np

from bigslope import spice
from bigslope.spice import SimulationError

NETLIST = spice.ROOT / "channel" / "channel.sp"

# LINE, PER MM AT 25 C
LENGTH_MM = 3.0
SECTIONS = 12
R_DC = 6.1
TC1 = 3.9e-3
R_SKIN_1GHZ = 2.5
L_LINE = 0.40e-9
C_GROUND = 0.20e-12
C_MUTUAL = 0.04e-12
K_NEIGHBOUR = 0.35
TAN_DELTA = 0.02
C_PAD = 150e-15

# FITS
FIT_BAND = (1e8, 1e10)
SKIN_CORNERS = (5e7, 5e8, 5e9)
DEBYE_CORNERS = (1e8, 1e9, 1e10)
REFERENCE_HZ = 1e9

# PORTS AND STIMULUS
PORT_OHM = 50.0
PORTS = ("near0", "near1", "near2", "far0", "far1", "far2", "cnear", "cfar")
UI = 500e-12
PULSE_RISE = 30e-12
PULSE_DELAY = 100e-12


# FITTED BRANCHES

def _band(points=200):
    return np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), points)


def _least_squares(basis, target):
    weights, *_ = np.linalg.lstsq(basis / target[:, None], np.ones_like(target), rcond=None)
    if (weights <= 0).any():
        raise ValueError(f"fit gave a non-positive element: {weights}")
    return weights


def fit_skin(corners=SKIN_CORNERS):
    """Parallel R-L branches, in series, whose resistance follows R_SKIN_1GHZ * sqrt(f / 1 GHz) per mm.

    Returns (ohm, henry) pairs per mm and the largest relative error of the resistance over the band.
    """
    freq = _band()
    target = R_SKIN_1GHZ * np.sqrt(freq / 1e9)
    ratio = (freq[:, None] / np.array(corners)[None, :]) ** 2
    resistance = _least_squares(ratio / (1 + ratio), target)
    branches = [(r, r / (2 * np.pi * corner)) for r, corner in zip(resistance, corners)]
    error = np.max(np.abs(skin_impedance(freq, branches).real / target - 1))
    return branches, error


def skin_impedance(freq, branches):
    omega = 2j * np.pi * np.asarray(freq, float)
    return sum(r * omega * l / (r + omega * l) for r, l in branches)


def fit_dielectric(corners=DEBYE_CORNERS):
    """Series R-C (Debye) branches that give a constant TAN_DELTA over the band.

    Returns each branch's capacitance as a fraction of the line's capacitance, the capacitance
    fraction that the branches add at REFERENCE_HZ, and the largest relative error of the loss tangent.
    """
    freq = _band()
    ratio = freq[:, None] / np.array(corners)[None, :]
    fractions = _least_squares(ratio / (1 + ratio ** 2), np.full_like(freq, TAN_DELTA))
    added = debye_admittance(REFERENCE_HZ, 1.0, fractions, corners).imag / (2 * np.pi * REFERENCE_HZ)
    admittance = debye_admittance(freq, 1.0, fractions, corners) + 2j * np.pi * freq * (1 - added)
    error = np.max(np.abs(admittance.real / admittance.imag / TAN_DELTA - 1))
    return fractions, added, error


def debye_admittance(freq, capacitance, fractions, corners):
    omega = 2j * np.pi * np.asarray(freq, float)
    return sum(capacitance * a * omega / (1 + omega / (2 * np.pi * corner)) for a, corner in zip(fractions, corners))


# NETLIST

def _value(number):
    return f"{number:.5g}"


def netlist(sections=SECTIONS):
    """Text of channel/channel.sp."""
    step = LENGTH_MM / sections
    skin, skin_error = fit_skin()
    fractions, added, debye_error = fit_dielectric()
    c_victim = C_GROUND + 2 * C_MUTUAL
    c_outer = C_GROUND + C_MUTUAL

    lines = [
        ".subckt channel near0 near1 near2 far0 far1 far2 cnear cfar vss pads=1",
        "* Written by python3 -m bigslope.channel. Change the figures there and rewrite this file.",
        f"* {LENGTH_MM:g} mm in {sections} sections of {step:g} mm. Twelve sections hold |S21| and NEXT within",
        "* 0.01 dB of 24 sections at 10 GHz. Line 1 is the victim between lines 0 and 2,",
        "* line c is the shielded clock line. Line 1 screens lines 0 and 2 from each other, so their",
        "* coupling is left out. The clock line's shields are grounded and count as ground capacitance.",
        "",
        "* SECTION VALUES",
        f".param rdc={_value(R_DC * step)} $ {R_DC} ohm/mm at 25 C",
        f".param tc={TC1:g} $ copper",
        "* ngspice's nominal temperature is 27 C, so dtemp=2 on every R and L refers tc1 and tc2 to 25 C.",
        "* The expression form r={...temper...} gives the same values but loads about 13 times slower.",
        f".param lsec={_value(L_LINE * step)} $ {L_LINE * 1e9:.2f} nH/mm",
        f".param kn={K_NEIGHBOUR} $ inductive coupling to each neighbour",
        f".param cm={_value(C_MUTUAL * step)} $ {C_MUTUAL * 1e12:.2f} pF/mm to each neighbour, lossless",
        f".param cpad={_value(C_PAD)} $ pad and ESD at each end",
        f"* Skin effect {R_SKIN_1GHZ} ohm/mm at 1 GHz times sqrt(f / 1 GHz), fitted within "
        f"{100 * skin_error:.1f} percent from 100 MHz to 10 GHz.",
        "* Both R and L of the skin branches scale as sqrt(1 + tc * dT), because the skin resistance goes",
        "* as sqrt(rho). tcs1 and tcs2 are that root's Taylor terms.",
        f".param tcs1={TC1 / 2:g} tcs2={-TC1 ** 2 / 8:.4g}",
    ]
    for index, (r, l) in enumerate(skin, 1):
        lines.append(f".param rs{index}={_value(r * step)} ls{index}={_value(l * step)} "
                     f"$ corner {SKIN_CORNERS[index - 1] / 1e9:g} GHz")
    lines.append(f"* Dielectric tan d {TAN_DELTA} by Debye branches, fitted within {100 * debye_error:.0f} percent "
                 "from 100 MHz to 10 GHz.")
    lines.append("* The loss of the mutual capacitance is carried by each line's ground branches.")
    lines.append(f"* The ground capacitor is cut by {100 * added:.1f} percent of the line's total so the total is "
                 "right at 1 GHz.")
    for name, total, mutual, label in (("v", c_victim, 2 * C_MUTUAL, "victim"), ("o", c_outer, C_MUTUAL, "outer lines"),
                                       ("c", c_victim, 0.0, "clock line")):
        ground = total * (1 - added) - mutual
        lines.append(f".param cg{name}={_value(ground * step)} $ {label}, {total * 1e12:.2f} pF/mm in all")
        if name == "c":
            continue
        for index, (a, corner) in enumerate(zip(fractions, DEBYE_CORNERS), 1):
            capacitance = a * total * step
            resistance = 1 / (2 * np.pi * corner * capacitance)
            lines.append(f".param cd{name}{index}={_value(capacitance)} rd{name}{index}={_value(resistance)}")

    skin_temperature = "tc1={tcs1} tc2={tcs2} dtemp=2"
    for tag, kind in (("0", "o"), ("1", "v"), ("2", "o"), ("c", "c")):
        near = "cnear" if tag == "c" else f"near{tag}"
        far = "cfar" if tag == "c" else f"far{tag}"
        nodes = [near] + [f"n{tag}_{s}" for s in range(1, sections)] + [far]
        lines += ["", f"* LINE {tag.upper()}"]
        for s in range(1, sections + 1):
            chain = [nodes[s - 1], f"n{tag}_{s}r"] + [f"n{tag}_{s}{'abcdef'[k]}" for k in range(len(skin))] + [nodes[s]]
            lines.append(f"r{tag}_{s} {chain[0]} {chain[1]} {{rdc}} tc1={{tc}} dtemp=2")
            for index in range(1, len(skin) + 1):
                lines.append(f"rs{tag}_{s}_{index} {chain[index]} {chain[index + 1]} {{rs{index}}} {skin_temperature}")
                lines.append(f"ls{tag}_{s}_{index} {chain[index]} {chain[index + 1]} {{ls{index}}} {skin_temperature}")
            lines.append(f"l{tag}_{s} {chain[-2]} {chain[-1]} {{lsec}}")
        for s, node in enumerate(nodes):
            share = "/2" if s in (0, sections) else ""
            lines.append(f"cg{tag}_{s} {node} vss {{cg{kind}{share}}}")
            debye = "o" if kind == "o" else "v"
            for index in range(1, len(fractions) + 1):
                lines.append(f"rd{tag}_{s}_{index} {node} {node}_d{index} {{rd{debye}{index}{'*2' if share else ''}}}")
                lines.append(f"cd{tag}_{s}_{index} {node}_d{index} vss {{cd{debye}{index}{share}}}")
        lines.append(f"cpad{tag}_near {near} vss {{cpad*pads}}")
        lines.append(f"cpad{tag}_far {far} vss {{cpad*pads}}")

    lines += ["", "* COUPLING"]
    for s in range(1, sections + 1):
        lines.append(f"k01_{s} l0_{s} l1_{s} {{kn}}")
        lines.append(f"k12_{s} l1_{s} l2_{s} {{kn}}")
    for s in range(sections + 1):
        share = "/2" if s in (0, sections) else ""
        first = ["near0", "near1", "near2"] if s == 0 else ["far0", "far1", "far2"] if s == sections else \
            [f"n0_{s}", f"n1_{s}", f"n2_{s}"]
        lines.append(f"cm01_{s} {first[0]} {first[1]} {{cm{share}}}")
        lines.append(f"cm12_{s} {first[1]} {first[2]} {{cm{share}}}")
    lines += [".ends channel", ""]
    return "\n".join(lines)


# DECKS

def plain_deck(title, body, temp=25):
    """A deck for plain ngspice outside signoff: the channel has no kit device."""
    return "\n".join([f"* {title}", f".temp {temp:g}", f'.include "{NETLIST}"', body.strip(), ".end", ""])


def _ports(driven, source, pads):
    lines = [f"xchannel {' '.join(PORTS)} 0 channel pads={int(bool(pads))}"]
    for port in PORTS:
        if port in driven:
            lines.append(f"v{port} s{port} 0 {source}")
            lines.append(f"r{port} s{port} {port} {PORT_OHM:g}")
        else:
            lines.append(f"r{port} {port} 0 {PORT_OHM:g}")
    return lines


def _control(analysis, output, vectors):
    columns = " ".join(vectors)
    return [".control", "set num_threads=1", analysis, f"wrdata {output} {columns}", ".endc"]


# AC RESULTS

def read_columns(path, count):
    """The value columns of a wrdata file of count real vectors, with its scale; clear errors on bad files."""
    if not path.is_file():
        raise SimulationError(f"missing simulation output {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is not a table of numbers: {error}") from None
    if table.size == 0 or table.shape[1] != 2 * count:
        raise SimulationError(f"{path}: {table.shape[1] if table.size else 0} columns, expected {2 * count}")
    scale = table[:, 0]
    if not np.all(np.isfinite(table)) or np.any(np.diff(scale) <= 0):
        raise SimulationError(f"{path}: scale not increasing or values not finite")
    return scale, [table[:, 2 * index + 1] for index in range(count)]


def read_ac(path, names):
    """Complex AC vectors written as re(...) im(...) pairs, by name."""
    freq, columns = read_columns(path, 2 * len(names))
    return freq, {name: columns[2 * k] + 1j * columns[2 * k + 1] for k, name in enumerate(names)}


SPAN = {"thru": "far1", "next0": "near0", "next2": "near2", "fext0": "far0", "fext2": "far2", "clock": "cfar"}


def s_parameters(make_deck, folder, sweep="dec 50 1e7 1e10", pads=False, name="sparams"):
    """S21 of the victim and the clock line, near- and far-end coupling into lines 0 and 2.

    The victim and the clock line are driven at once, because the clock line shares no element
    with the data lines.
    """
    nodes = list(SPAN.values())
    vectors = [f"{part}(v({node}))" for node in nodes for part in ("re", "im")]
    body = _ports({"near1", "cnear"}, "dc 0 ac 1", pads) + _control(f"ac {sweep}", f"{name}.txt", vectors)
    spice.run(name, make_deck(name, "\n".join(body)), folder)
    freq, values = read_ac(folder / f"{name}.txt", nodes)
    # S21 = 2 v(far) / v(source) with equal reference impedances
    return freq, {key: 2 * values[node] for key, node in SPAN.items()}


def db(value):
    return 20 * np.log10(np.abs(value))


def at_frequency(freq, values, target=REFERENCE_HZ):
    """Complex value at target, interpolated on log frequency; target must lie inside the sweep."""
    freq = np.asarray(freq, float)
    if not freq[0] <= target <= freq[-1]:
        raise SimulationError(f"{target:g} Hz outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    axis = np.log(np.maximum(freq, 1e-30))
    point = np.log(target)
    return np.interp(point, axis, np.real(values)) + 1j * np.interp(point, axis, np.imag(values))


def loss_db(freq, s21, target=REFERENCE_HZ):
    """Insertion loss as a positive number of dB."""
    return -float(db(at_frequency(freq, s21, target)))


def worst_coupling_db(*couplings):
    """The larger (less negative) of several couplings in dB."""
    if not couplings:
        raise ValueError("no coupling given")
    return max(float(value) for value in couplings)


# PAD CAPACITANCE

def pad_capacitance(make_deck, folder, freq=1e7, name="padcap"):
    """Pad capacitance at every port, from the admittance with and without pads.

    Each copy of the channel has every port but one grounded, so the far pad of the driven line
    is shorted and the difference of the two admittances is the driven pad alone.
    """
    body = []
    for port in PORTS:
        for pads in (1, 0):
            tag = f"{port}_{pads}"
            nets = [f"x{tag}" if other == port else "0" for other in PORTS]
            body.append(f"xch{tag} {' '.join(nets)} 0 channel pads={pads}")
            body.append(f"v{tag} x{tag} 0 dc 0 ac 1")
    vectors = [f"im(i(v{port}_{pads}))" for port in PORTS for pads in (1, 0)]
    body += _control(f"ac lin 1 {freq:g} {freq:g}", f"{name}.txt", vectors)
    spice.run(name, make_deck(name, "\n".join(body)), folder)
    _, columns = read_columns(folder / f"{name}.txt", len(vectors))
    omega = 2 * np.pi * freq
    # source current flows into the + node, so the admittance is -i
    return {port: float(columns[2 * k + 1][0] - columns[2 * k][0]) / omega for k, port in enumerate(PORTS)}


# PULSE RESPONSE

def pulse_spectrum(freq, width=UI, rise=PULSE_RISE, delay=PULSE_DELAY):
    """Fourier transform of a unit trapezoid pulse as ngspice's PULSE makes it, width at half height."""
    freq = np.asarray(freq, float)
    centre = delay + rise / 2 + width / 2
    return width * np.sinc(freq * width) * np.sinc(freq * rise) * np.exp(-2j * np.pi * freq * centre)


def pulse_from_s21(freq, s21, width=UI, rise=PULSE_RISE, delay=PULSE_DELAY):
    """Far-end voltage for a 1 V open-circuit pulse behind the port resistance, by inverse FFT of S21.

    freq must run from 0 Hz in equal steps. The record is 1 / step long and wraps around.
    """
    freq = np.asarray(freq, float)
    if len(freq) < 3 or freq[0] != 0:
        raise ValueError("S21 must start at 0 Hz")
    step = freq[1] - freq[0]
    if not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise ValueError("S21 must be sampled in equal frequency steps")
    count = 2 * (len(freq) - 1)
    spectrum = 0.5 * np.asarray(s21) * pulse_spectrum(freq, width, rise, delay)
    spectrum[-1] = spectrum[-1].real
    wave = np.fft.irfft(spectrum, count) * count * step
    return np.arange(count) / (count * step), wave


def pulse_transient(make_deck, folder, width=UI, rise=PULSE_RISE, delay=PULSE_DELAY, stop=8e-9, pads=True,
                    name="pulse"):
    """Far-end voltage of the victim for the same pulse, by transient."""
    source = f"pulse(0 1 {delay:g} {rise:g} {rise:g} {width - rise:g} 1)"
    body = _ports({"near1"}, source, pads) + _control(f"tran 1p {stop:g} 0 1p", f"{name}.txt", ["v(far1)"])
    spice.run(name, make_deck(name, "\n".join(body)), folder)
    time, (wave,) = read_columns(folder / f"{name}.txt", 1)
    return time, wave


def pulse_error(time, wave, reference_time, reference):
    """Largest difference of wave from reference over wave's time span, as a fraction of the reference's peak."""
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("reference pulse is zero")
    inside = (reference_time >= time[0]) & (reference_time <= time[-1])
    return float(np.max(np.abs(np.interp(reference_time[inside], time, wave) - reference[inside])) / peak)


def fft_sweep(step=20e6, stop=50e9):
    count = int(round(stop / step))
    return f"lin {count + 1} 0 {count * step:g}"


def pulse_check(make_deck, folder, pads=True):
    """Transient and FFT pulse responses and their largest difference as a fraction of the peak."""
    freq, spans = s_parameters(make_deck, folder, fft_sweep(), pads=pads, name="sparams_fft")
    fft_time, fft_wave = pulse_from_s21(freq, spans["thru"])
    time, wave = pulse_transient(make_deck, folder, pads=pads)
    return pulse_error(time, wave, fft_time, fft_wave), (time, wave), (fft_time, fft_wave)


# SUPPLY NETWORK

def supply_impedance(make_deck, folder, sweep="dec 100 1e7 1e10", name="supply"):
    """Impedance of each on-die rail to vss with the rails ideal at the package side."""
    body = []
    for rail in ("vdd", "vddq"):
        body.append(f"xsupply_{rail} 0 0 0 {rail}_vdd {rail}_vddq {rail}_vss supply")
        body.append(f"i{rail} {rail}_vss {rail}_{rail} dc 0 ac 1")
    vectors = [f"{part}(v({rail}_{rail})-v({rail}_vss))" for rail in ("vdd", "vddq") for part in ("re", "im")]
    body += _control(f"ac {sweep}", f"{name}.txt", vectors)
    spice.run(name, make_deck(name, "\n".join(body)), folder)
    return read_ac(folder / f"{name}.txt", ["vdd", "vddq"])


def resonance(freq, impedance):
    """Frequency and magnitude of the largest |Z|, which must lie inside the sweep."""
    magnitude = np.abs(impedance)
    index = int(np.argmax(magnitude))
    if index in (0, len(magnitude) - 1):
        raise SimulationError("impedance peak at the edge of the sweep")
    return float(freq[index]), float(magnitude[index])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["--write"]:
        print("usage: python3 -m bigslope.channel --write", file=sys.stderr)
        return 2
    NETLIST.parent.mkdir(exist_ok=True)
    NETLIST.write_text(netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main())
