#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# hyst.py   Ith,high, Ith,low and switch currents from DC folds
# ---------------------------------------------------------------------------

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import folds  # noqa: E402
from measure.thresholds import SweepError  # noqa: E402

NEEDED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT")

# M3 and M6 are read at their devices on outp and on f7, X87 and X96 in the
# extracted dh_core (tests/test_netlists.py holds them to those nets), and
# the Ithresh sink at the shield MSH.
PROBES = {
    "m3":   "@n.xdut.xcore.x87.nsg13_lv_nmos[ids]",
    "m6":   "@n.xdut.xcore.x96.nsg13_lv_nmos[ids]",
    "sink": "@n.xdut.xith.xmsh.nsg13_lv_nmos[ids]",
}
NEAR        = 0.95
DOWN_START  = 0.25


def column(name):
    return 1 + len(folds.COLUMNS) + list(PROBES).index(name)


def main():
    missing = [name for name in NEEDED if not os.environ.get(name)]
    if missing:
        print(f"hyst.py: {', '.join(missing)} not set; run it as a signoff command bench", file=sys.stderr)
        return 1

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    code, width = folds.MID_CODE, folds.WIDTH_CODE
    wall = time.monotonic()

    try:
        lows, high, _ = folds.settle(folder, os.environ, vdd, width, (code,))
        with folds.Channel(folder, os.environ, vdd, width, code, lows[code], high, lows[code],
                           probes=PROBES.values()) as channel:
            ith_high, rising = channel.up(record="hyst_up.dat")
            ith_low, falling = channel.down(ith_high + DOWN_START, record="hyst_down.dat")
            channel.close()
        near = NEAR * ith_high
        figures = {
            "ith_high_na":   ith_high,
            "ith_low_na":    ith_low,
            "width_na":      ith_high - ith_low,
            "m3_fold_pa":    folds.probe_at(rising, column("m3"), near) * 1e12,
            "m6_fold_pa":    folds.probe_at(rising, column("m6"), near) * 1e12,
            "sink_fold_na":  folds.probe_at(rising, column("sink"), near) * 1e9,
            "sink_high_na":  falling.rows[0][column("sink")] * 1e9,
            "cpu_s":         folds.children_cpu(),
            "wall_s":        time.monotonic() - wall,
        }
    except (RuntimeError, SweepError, OSError) as error:
        print(f"hyst.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
