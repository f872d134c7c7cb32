#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dnl.py   Ith,high folds at the codes about the Ithresh MSB
# ---------------------------------------------------------------------------

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import folds  # noqa: E402
from measure.dnl import linearity  # noqa: E402
from measure.thresholds import SweepError  # noqa: E402

NEEDED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT")

# Each change moves bit 4 alone or the four low bits the same way
CODES       = (16, 0, 15, 31)

# One step of 5 pA is 0.09 LSB, so the folds are read to 1 pA
RESOLUTION  = 0.001


def main():
    missing = [name for name in NEEDED if not os.environ.get(name)]
    if missing:
        print(f"dnl.py: {', '.join(missing)} not set; run it as a signoff command bench", file=sys.stderr)
        return 1

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    wall = time.monotonic()

    try:
        lows, high, _ = folds.settle(folder, os.environ, vdd, folds.WIDTH_CODE, CODES)
        for code in CODES:
            with folds.Channel(folder, os.environ, vdd, folds.WIDTH_CODE, code, lows[code], high,
                               lows[CODES[-1]], resolution=RESOLUTION) as channel:
                channel.up(record=f"dnl_code{code}.dat")
                channel.close()
        figures = linearity(folder, vdd, RESOLUTION).figures()
    except (RuntimeError, SweepError, OSError) as error:
        print(f"dnl.py: {error}", file=sys.stderr)
        return 1

    figures.update(cpu_s=folds.children_cpu(), wall_s=time.monotonic() - wall)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
