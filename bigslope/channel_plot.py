import sys
from pathlib import Path

from bigslope import channel, spice

OUTPUT = spice.ROOT / "doc" / "channel_loss.png"
FOLDER = spice.ROOT / "build" / "channel_plot"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    output = Path(argv[0]) if argv else OUTPUT

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        freq, spans = channel.s_parameters(channel.plain_deck, FOLDER, "dec 50 1e7 1e10")
    except spice.SimulationError as error:
        print(f"channel plot failed: {error}", file=sys.stderr)
        return 1

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(freq, channel.db(spans["thru"]), label="|S21| victim")
    axes.semilogx(freq, channel.db(spans["next0"]), label="NEXT to a neighbour")
    axes.semilogx(freq, channel.db(spans["fext0"]), label="FEXT to a neighbour", linestyle="--")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("dB")
    axes.set_ylim(-80, 0)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    axes.set_title("Channel model, 3 mm line at 25 C, 50 ohm ports, pads excluded", fontsize=9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
