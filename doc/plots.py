#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py   datasheet plots from the tt bench runs
# ---------------------------------------------------------------------------

# Writes doc/hysteresis_tt.png from the hyst run and doc/trim_codes_tt.png
# from the trim run, as made by
#   signoff sim signoff/senseamp.toml hyst --corner tt --samples 0 --out build/signoff/h_tt
#   signoff sim signoff/senseamp.toml trim --corner tt --samples 0 --out build/signoff/t_tt
# The PNG files are generated and committed with this script.

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.thresholds import NA_PER_AMP, read_sweep  # noqa: E402

HYST = ROOT / "build/signoff/h_tt/spec/hyst/tt"
TRIM = ROOT / "build/signoff/t_tt/spec/trim/tt/command.log"


def hysteresis():
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for name, label in (("hyst_up.dat", "input rising"), ("hyst_down.dat", "input falling")):
        sweep = read_sweep(HYST / name)
        axes.plot(sweep.current * NA_PER_AMP, sweep.out, label=label)
    axes.set_xlabel("input current (nA)")
    axes.set_ylabel("out (V)")
    axes.set_title("Hysteresis at mid code, tt, schematic, before trim", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/hysteresis_tt.png")


def codes():
    pairs = [(int(code), float(value)) for code, value in
             re.findall(r"^code\s+(\d+): Ith,high ([\d.]+) nA", TRIM.read_text(), re.M)]
    if len(pairs) != 32:
        sys.exit(f"plots.py: {TRIM} holds {len(pairs)} codes, expected 32")
    code, ith = zip(*pairs)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(code, ith, "o-", markersize=3)
    axes.axhline(3.5, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Ithresh code")
    axes.set_ylabel("Ith,high (nA)")
    axes.set_title("Ith,high against code, tt, schematic", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/trim_codes_tt.png")


if __name__ == "__main__":
    hysteresis()
    codes()
