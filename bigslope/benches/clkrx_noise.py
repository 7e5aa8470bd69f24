import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bigslope import spice
from bigslope.benches import clkrx

TONE_V = 0.03
TONE_HZ = 123e6   # not a harmonic or subharmonic of the 1 GHz clock; five tone periods in the run
CYCLES = 45


def edge_jitter(quiet, noisy):
    """Peak-to-peak and rms of the noisy run's edge times less the quiet run's, edge by edge."""
    quiet, noisy = np.asarray(quiet, dtype=float), np.asarray(noisy, dtype=float)
    if quiet.size < 2 or noisy.size < 2:
        raise spice.SimulationError("too few clock edges to compare")
    if abs(quiet.size - noisy.size) > 1:
        raise spice.SimulationError(f"{quiet.size} quiet edges against {noisy.size} with the tone")
    count = min(quiet.size, noisy.size)
    shift = noisy[:count] - quiet[:count]
    if np.any(np.abs(shift) > clkrx.PERIOD_S / 4):
        raise spice.SimulationError("edges of the two runs do not pair")
    return float(np.ptp(shift)), float(np.sqrt(np.mean((shift - np.mean(shift)) ** 2)))


def characterise(corner, folder):
    folder = Path(folder)
    code = clkrx.drive_code(corner, folder / "code")
    lines = clkrx.static_lines(clkrx.MID_SETTING)
    rails = {
        "quiet": f"vddrx vddrx 0 {corner.vdd}",
        "tone": f"vddrx vddrx 0 sin({corner.vdd} {TONE_V} {TONE_HZ:.6g} 0 0 0)",
    }
    with ThreadPoolExecutor(clkrx.WORKERS) as pool:
        jobs = {name: pool.submit(clkrx.run_receiver, corner, folder / name, name,
                                  clkrx.receiver_body(corner, code, lines, cycles=CYCLES, name=name, rail=rail))
                for name, rail in rails.items()}
        results = {name: job.result() for name, job in jobs.items()}

    start = clkrx.SETTLE_CYCLES * clkrx.PERIOD_S
    edges = {}
    for name, (_, time, (_, _, clk, _, _)) in results.items():
        rise = clkrx.crossings(time, clk, corner.vdd / 2, True)
        edges[name] = rise[rise >= start]
    peak, rms = edge_jitter(edges["quiet"], edges["tone"])
    return {
        "up_code": code.up,
        "down_code": code.down,
        "setting": clkrx.MID_SETTING,
        "tone_mv": TONE_V * 1e3,
        "tone_mhz": TONE_HZ / 1e6,
        "edges": min(edges["quiet"].size, edges["tone"].size),
        "jitter_pp_ps": peak * 1e12,
        "jitter_rms_ps": rms * 1e12,
    }


def main():
    def work():
        corner = spice.Corner()
        return characterise(corner, corner.folder / "clkrx_noise")

    return spice.report("clkrx noise", work, (spice.SimulationError,))


if __name__ == "__main__":
    sys.exit(main())
