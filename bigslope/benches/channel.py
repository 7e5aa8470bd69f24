import sys

from bigslope import channel, spice

PARENTS = ["channel/channel.sp", "channel/supply.sp"]


def measure(corner):
    folder = corner.folder / "channel"

    def make(title, body):
        return spice.deck(title, corner, PARENTS, body)

    figures = {}

    # LOSS AND COUPLING, PADS EXCLUDED
    freq, spans = channel.s_parameters(make, folder)
    coupling = {key: float(channel.db(channel.at_frequency(freq, spans[key]))) for key in spans}
    figures["loss_1ghz_db"] = channel.loss_db(freq, spans["thru"])
    figures["next_1ghz_db"] = channel.worst_coupling_db(coupling["next0"], coupling["next2"])
    figures["fext_1ghz_db"] = channel.worst_coupling_db(coupling["fext0"], coupling["fext2"])
    figures["clock_loss_1ghz_db"] = channel.loss_db(freq, spans["clock"])

    # PADS INCLUDED
    freq, spans = channel.s_parameters(make, folder, pads=True, name="sparams_pads")
    figures["loss_pads_1ghz_db"] = channel.loss_db(freq, spans["thru"])
    figures["pad_cap_ff"] = min(channel.pad_capacitance(make, folder).values()) * 1e15

    # PULSE RESPONSE AGAINST FFT OF S21
    error, _, _ = channel.pulse_check(make, folder)
    figures["pulse_fft_error_pct"] = 100 * error

    # SUPPLY NETWORK
    freq, impedance = channel.supply_impedance(make, folder)
    for rail in ("vdd", "vddq"):
        peak_hz, peak_ohm = channel.resonance(freq, impedance[rail])
        figures[f"{rail}_resonance_mhz"] = peak_hz / 1e6
        figures[f"{rail}_peak_ohm"] = peak_ohm
        figures[f"{rail}_z_1ghz_ohm"] = float(abs(channel.at_frequency(freq, impedance[rail])))
    return figures


def main():
    try:
        figures = measure(spice.Corner())
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        return 1
    # pad capacitance to 0.1 fF, the resolution of the admittance difference
    figures["pad_cap_ff"] = round(figures["pad_cap_ff"], 1)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
