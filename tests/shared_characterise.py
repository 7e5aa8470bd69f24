"""One call of the shared characterisation outside signoff, on a header and netlist that a sign-off run wrote.
Two of these started together at one corner show one characterisation and one wait."""

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bigslope import corners, spice, store  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", type=Path, required=True)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--out", type=Path, required=True, help="this caller's own folder")
    parser.add_argument("--store", type=Path, help="default: build/characterised")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    row = corners.corner_row(args.corner)
    environ = {"SIGNOFF_HEADER": str(args.header), "SIGNOFF_NETLIST": str(args.netlist), "SIGNOFF_DIR": str(args.out),
               "SIGNOFF_CORNER": args.corner, "SIGNOFF_PROCESS": row["process"], "SIGNOFF_VDD": str(row["vdd"]),
               "SIGNOFF_VDDQ": str(row["params"]["vddq"]), "SIGNOFF_TEMP": str(row["temp"]), "SIGNOFF_SEED": "1"}
    corner = spice.Corner(environ)
    started = time.monotonic()
    found = store.characterised(corner, args.out / "characterise", workers=args.workers, store=args.store)
    print(f"origin: {found.origin}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"clk_delay0_ps = {found.params['clk_delay0_ps']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
