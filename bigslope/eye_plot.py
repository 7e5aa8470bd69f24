"""Eye and far-end waveform plot of one lane run, from the waveforms that the lane bench leaves."""

import json
import sys
from pathlib import Path

import numpy as np

from . import lane, spice

OUTPUT = Path(__file__).resolve().parent.parent / "doc" / "lane_eye_typical.png"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m bigslope.eye_plot LANE_RUN_FOLDER")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    folder = Path(sys.argv[1])
    record = json.loads((folder / "lane.json").read_text())
    figure, axes = plot.subplots(figsize=(6.4, 4.0), dpi=90)
    for run in record["runs"]:
        time_axis, columns = spice.read_wrdata(Path(run["folder"]) / "probes.txt", len(lane.probe_vectors()))
        pad = columns[lane.PROBES.index("v(far1)")]
        start, stop = run["window"]
        centre = run["eye_centre_time"]
        for index in range(lane.PERIOD):
            middle = centre + (index - lane.PERIOD // 2) * lane.UI
            if middle - lane.UI < start or middle + lane.UI > stop:
                continue
            inside = (time_axis >= middle - lane.UI) & (time_axis <= middle + lane.UI)
            axes.plot((time_axis[inside] - middle) * 1e12, pad[inside] * 1e3, color="tab:blue", linewidth=0.4,
                      alpha=0.5)
    figures = record["figures"]
    axes.axhline(record["runs"][0]["vref"] * 1e3, color="gray", linewidth=0.6)
    axes.set_xlim(-500, 500)
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(f"Lane at {record['corner']}, schematic: {figures['bits_compared']:.0f} bits, "
                   f"{figures['bit_errors']:.0f} errors, eye {figures['eye_height_mv']:.0f} mV by "
                   f"{figures['eye_width_ui']:.2f} UI", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
