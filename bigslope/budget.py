"""Energy by block and eye margin at each corner, from the lane bench's lane.json, as Markdown tables."""

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bigslope.limits.toml"
BLOCKS = ("serialiser", "predriver", "driver", "slicers", "capture", "local_clocks", "clock_pin", "clock_pin_q",
          "clkrx", "clock_samplers")


class BudgetError(ValueError):
    """A lane record or the limits file is missing or unreadable."""


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{name} is {value!r}, not a finite number")
    return float(value)


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"no lane record at {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path}: not JSON ({error})") from None
    try:
        runs = record["runs"]
        figures = record["figures"]
        corner = str(record["corner"])
        if not isinstance(runs, list) or not runs:
            raise BudgetError(f"{path}: no runs")
        energy = {block: sum(_number(f"{path}: {block}", run["energy"][block]) for run in runs) / len(runs)
                  for block in BLOCKS}
        offsets = {slicer: max((_number(f"{path}: offset", run[f"offset_{slicer}_ui"]) for run in runs), key=abs)
                   for slicer in ("even", "odd")}
        return {"corner": corner, "energy": energy, "offsets": offsets,
                "height_mv": _number(f"{path}: eye height", figures["eye_height_mv"]),
                "width_ui": _number(f"{path}: eye width", figures["eye_width_ui"])}
    except (KeyError, TypeError) as error:
        raise BudgetError(f"{path}: no {error} in the lane record") from None


def limits(path=LIMITS):
    """The eye height and width minimums and the sampling offset bound of the locked rows."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
        return {"height_mv": float(rows["eye_height"]["min"]), "width_ui": float(rows["eye_width"]["min"]),
                "offset_ui": float(rows["sample_offset"]["max"])}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise BudgetError(f"{path}: no eye or offset row ({error})") from None


def tables(records, bounds):
    corners = [record["corner"] for record in records]
    head = "| " + " | ".join(["Block (pJ a bit)"] + corners) + " |"
    rule = "|" + "---|" * (len(corners) + 1)
    lines = [head, rule]
    for block in BLOCKS:
        lines.append(f"| {block} | " + " | ".join(f"{record['energy'][block]:.3f}" for record in records) + " |")
    lines.append("| total | " + " | ".join(f"{sum(record['energy'].values()):.3f}" for record in records) + " |")

    lines += ["", "| " + " | ".join(["Margin"] + corners) + " |", rule]
    rows = [
        (f"eye height above {bounds['height_mv']:g} mV (mV)", lambda record: record["height_mv"] - bounds["height_mv"],
         "{:.0f}"),
        (f"eye width above {bounds['width_ui']:g} UI (UI)", lambda record: record["width_ui"] - bounds["width_ui"],
         "{:.3f}"),
        (f"even offset inside {bounds['offset_ui']:g} UI (UI)",
         lambda record: bounds["offset_ui"] - abs(record["offsets"]["even"]), "{:.3f}"),
        (f"odd offset inside {bounds['offset_ui']:g} UI (UI)",
         lambda record: bounds["offset_ui"] - abs(record["offsets"]["odd"]), "{:.3f}"),
    ]
    for label, margin, form in rows:
        lines.append(f"| {label} | " + " | ".join(form.format(margin(record)) for record in records) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bigslope.budget", description=__doc__)
    parser.add_argument("records", nargs="+", help="lane.json of each corner, in the order of the columns")
    arguments = parser.parse_args(argv)
    try:
        text = tables([read_record(path) for path in arguments.records], limits())
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
