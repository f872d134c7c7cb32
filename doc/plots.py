#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py   datasheet plots from the sign-off bench runs
# ---------------------------------------------------------------------------
# Writes doc/hysteresis.png from the hyst runs of `signoff run
# signoff/senseamp.toml` at tt and fast_hot. The PNG file is generated and
# committed with this script.

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.thresholds import NA_PER_AMP, read_sweep  # noqa: E402

HYST    = ROOT / "build/signoff/senseamp/spec/hyst"
CORNERS = (("tt", 1.2), ("fast_hot", 1.32))


def hysteresis():
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, vdd in CORNERS:
        for name, style in (("hyst_up.dat", "-"), ("hyst_down.dat", "--")):
            sweep = read_sweep(HYST / corner / name)
            label = f"{corner}, input {'rising' if style == '-' else 'falling'}"
            axes.plot(sweep.current * NA_PER_AMP, sweep.out / vdd, style, label=label)
    axes.set_xlabel("input current (nA)")
    axes.set_ylabel("out / vdd")
    axes.set_title("Hysteresis at mid code, schematic, before trim", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/hysteresis.png")


if __name__ == "__main__":
    hysteresis()
