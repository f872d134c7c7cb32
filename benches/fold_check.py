#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fold_check.py   long transients held either side of the fold
# ---------------------------------------------------------------------------

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import folds  # noqa: E402
from measure.thresholds import SweepError  # noqa: E402

NEEDED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT")

# Continuation can leave the low state before its true fold. Each transient
# starts from an operating point at zero input solved from the nodesets of
# the settled state, with every fallback off, then holds the input two fine
# steps from the fold for LENGTH. The cell must stay low below and flip
# above. Times in s.
STEPS       = 2
STEP_TIME   = 0.1e-3
LENGTH      = 40e-3
LOW_LEVEL   = 0.1
HIGH_LEVEL  = 0.9


class Held(folds.Schedule):
    """Supplies on from the start, the code held, the input stepped once."""

    def __init__(self, code, held):
        super().__init__((code,))
        object.__setattr__(self, "held", held)

    @staticmethod
    def supplies():
        return "", ""

    def base(self):
        return [(0, 0), (STEP_TIME, 0), (STEP_TIME + folds.EDGE, self.held)]

    def pin(self, bit, vdd):
        level = vdd if self.codes[0] >> bit & 1 else 0.0
        return [(0, level)]


def held_run(folder, vdd, code, held, name):
    """Transient from the settled state with the input held; out against time."""
    text = folds.deck(f"fold check: channel held at {held:.4f} nA from its settled state",
                      os.environ, vdd, folds.WIDTH_CODE, code, Held(code, held),
                      extra=f".include code{code}_nodesets.sp\n")
    with folds.Session(folder, name, text) as session:
        session.run("save v(out)", "optran 1 0 0 0 10u 0", f"tran 10u {LENGTH:.9g} 0 50u",
                    f"wrdata {name}.dat v(out)")
        session.close()
    data = np.loadtxt(Path(folder) / f"{name}.dat")
    return data[:, 0], data[:, 1]


def main():
    missing = [name for name in NEEDED if not os.environ.get(name)]
    if missing:
        print(f"fold_check.py: {', '.join(missing)} not set; run it as a signoff command bench",
              file=sys.stderr)
        return 1

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    code, width = folds.MID_CODE, folds.WIDTH_CODE
    wall = time.monotonic()

    try:
        lows, high, _ = folds.settle(folder, os.environ, vdd, width, (code,))
        with folds.Channel(folder, os.environ, vdd, width, code, lows[code], high, lows[code]) as channel:
            ith_high, _ = channel.up()
            channel.close()

        below, above = ith_high - STEPS * folds.FINE, ith_high + STEPS * folds.FINE
        times, out = held_run(folder, vdd, code, below, "below")
        stays_low = int(out.max() < LOW_LEVEL * vdd)
        times_above, out_above = held_run(folder, vdd, code, above, "above")
        flips = out_above > HIGH_LEVEL * vdd
        flips_high = int(flips.any())
        flip_ms = times_above[np.argmax(flips)] * 1e3 if flips_high else LENGTH * 1e3
    except (RuntimeError, SweepError, OSError, ValueError) as error:
        print(f"fold_check.py: {error}", file=sys.stderr)
        return 1

    figures = {
        "ith_high_na":    ith_high,
        "below_na":       below,
        "above_na":       above,
        "below_out_max":  out.max(),
        "stays_low":      stays_low,
        "flips_high":     flips_high,
        "flip_ms":        flip_ms,
        "hold_ms":        LENGTH * 1e3,
        "cpu_s":          folds.children_cpu(),
        "wall_s":         time.monotonic() - wall,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
