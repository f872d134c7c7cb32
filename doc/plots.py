#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py   datasheet plots from the sign-off bench runs
# ---------------------------------------------------------------------------
# Generator of doc/hysteresis.png, doc/trim_search.png and
# doc/ith_against_code.png, which are committed with it. It reads the run folder of `signoff run
# signoff/senseamp.toml` (build/signoff/senseamp, or the folder given).

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.thresholds import NA_PER_AMP, read_sweep  # noqa: E402

CORNERS = (("tt", 1.2), ("slow_cold", 1.08), ("fast_hot", 1.32))
BITS    = ("t4", "t3", "t2", "t1", "t0")


def hysteresis(run):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for (corner, vdd), colour in zip(CORNERS, ("C0", "C1", "C2")):
        for name, style in (("hyst_up.dat", "-"), ("hyst_down.dat", "--")):
            sweep = read_sweep(run / "spec/hyst" / corner / name)
            label = f"{corner}, input {'rising' if style == '-' else 'falling'}"
            axes.plot(sweep.current * NA_PER_AMP, sweep.out / vdd, style, color=colour, label=label)
    axes.set_xlabel("input current (nA)")
    axes.set_ylabel("out / vdd")
    axes.set_title("DC folds at mid code, extracted dh_core, before trim", fontsize=9)
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/hysteresis.png")


# wrdata writes a time column ahead of every vector
def trim_search(run, vdd=1.2):
    table = np.loadtxt(run / "spec/function/tt/function.dat")
    time = table[:, 0] * 1e3
    bits = table[:, 1:10:2] > vdd / 2
    code = bits @ np.array([16, 8, 4, 2, 1])
    apply, done, out = (table[:, column] / vdd for column in (11, 13, 15))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 3.6), dpi=100, sharex=True)
    upper.step(time, code, where="post")
    upper.set_ylabel("code")
    upper.set_ylim(-1, 32)
    upper.grid(alpha=0.3)
    lower.plot(time, apply + 2.4, label="apply")
    lower.plot(time, out + 1.2, label="out")
    lower.plot(time, done, label="done")
    lower.set_yticks([])
    lower.set_xlabel("time (ms)")
    lower.set_xlim(0, 42)
    lower.legend(fontsize=7, loc="upper left")
    upper.set_title("Trim search at tt, function bench, extracted dh_core", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/trim_search.png")


def ith_against_code(run):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, _ in CORNERS:
        table = np.loadtxt(run / "spec/model" / corner / "model_curve.dat")
        axes.plot(table[:, 0], table[:, 2], "o-", markersize=3, label=f"{corner}, model")
    axes.axhline(3.5, color="grey", linewidth=0.8)
    axes.set_xlabel("Ithresh code")
    axes.set_ylabel("Ith,high (nA)")
    axes.set_title("Ith,high against code, model from block runs, before trim", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/ith_against_code.png")


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/senseamp"
    hysteresis(folder)
    trim_search(folder)
    ith_against_code(folder)
