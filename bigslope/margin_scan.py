import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "margin_scan.png"
SETTINGS = 96

SCAN_LINE = re.compile(r"^scan die=([AB]) setting=(\d+) errors=(\d+)$")
CHOSEN_LINE = re.compile(r"^rx_skew_([ab]) = (\d+)$")


class ScanError(RuntimeError):
    """The bench log holds no complete scan or no chosen setting."""


def read_scan(text):
    """Errors by setting for each die, and each die's chosen setting, from the model bench's output."""
    errors = {}
    chosen = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("scan die="):
            match = SCAN_LINE.match(line)
            if match is None:
                raise ScanError(f"unparsed scan line: {line[:200]}")
            die, setting = match[1], int(match[2])
            if setting in errors.get(die, {}):
                raise ScanError(f"die {die} setting {setting} printed twice")
            errors.setdefault(die, {})[setting] = int(match[3])
        elif line.startswith("rx_skew_"):
            match = CHOSEN_LINE.match(line)
            if match is None:
                raise ScanError(f"unparsed setting line: {line[:200]}")
            chosen[match[1].upper()] = int(match[2])
    for die in "AB":
        if sorted(errors.get(die, {})) != list(range(SETTINGS)):
            raise ScanError(f"the scan of die {die} is incomplete")
        if die not in chosen:
            raise ScanError(f"no chosen setting for die {die}")
    return errors, chosen


def draw(errors, chosen, lane_setting, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    figure, axes = plot.subplots(figsize=(6.4, 3.6), dpi=90)
    for die, colour, style in (("A", "tab:blue", "--"), ("B", "tab:orange", "-.")):
        settings = sorted(errors[die])
        axes.step(settings, [errors[die][setting] for setting in settings], where="mid", color=colour,
                  label=f"die {die} RX")
        axes.axvline(chosen[die], color=colour, linestyle=style, linewidth=1.0,
                     label=f"die {die} chosen ({chosen[die]})")
    if lane_setting is not None:
        axes.axvline(lane_setting, color="black", linestyle=":", linewidth=1.2, label=f"lane ({lane_setting})")
    axes.set_yscale("symlog", linthresh=1.0)
    axes.set_xlim(0, SETTINGS - 1)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("rx_skew setting")
    axes.set_ylabel("errors in the scan")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)
    plot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bigslope.margin_scan",
                                     description="Scan errors against rx_skew from a model bench log")
    parser.add_argument("log", help="output of bench model")
    parser.add_argument("--lane-setting", type=int, help="setting that the lane bench chose")
    parser.add_argument("--title", default="Model bench at typical, scan from reset (model)")
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args(argv)
    try:
        path = Path(args.log)
        if not path.is_file():
            raise ScanError(f"no log {path}")
        errors, chosen = read_scan(path.read_text(errors="replace"))
    except ScanError as error:
        print(f"margin_scan: {error}", file=sys.stderr)
        return 1
    if args.lane_setting is not None and not 0 <= args.lane_setting < SETTINGS:
        print(f"margin_scan: lane setting {args.lane_setting} is outside 0 to {SETTINGS - 1}", file=sys.stderr)
        return 1
    draw(errors, chosen, args.lane_setting, args.out, args.title)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
