#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py   generates the synthetic threshold sweep cases
# ---------------------------------------------------------------------------

# Every .dat file in this folder is written by this script and committed
# with it. Run it with no argument to rewrite them in place, or with a folder
# to write the set there instead.

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

# Out is a linear ramp centred on the edge, wider than two sweep steps, and
# its rails sit symmetrically about vdd/2. Linear interpolation at vdd/2 then
# returns the edge current exactly.
CASES = {
    #      vdd     ith_high  ith_low   start  stop  step     (nA, V)
    "a": (1.20,    3.5123,   1.4871,   0.0,   6.0,  0.05),
    "b": (1.08,    3.6417,   1.8290,   0.5,   5.5,  0.04),
}
RAMP = 0.3
RAIL = 0.004


def ramp(current, edge, vdd, rises=True):
    fraction = np.clip((current - edge) / RAMP + 0.5, 0.0, 1.0)
    if not rises:
        fraction = 1.0 - fraction
    return RAIL + (vdd - 2 * RAIL) * fraction


def grid(start, stop, step):
    count = int(round(abs(stop - start) / step)) + 1
    return np.linspace(start, stop, count)


# ---------------------------------------------------------------------------
# wrdata format
# ---------------------------------------------------------------------------

# ngspice prints every value as "% .8e" followed by one space, and the scale
# is repeated before each vector: scale, isens, scale, v(out).
def row(current_na, out):
    current = current_na * 1e-9
    return "".join(f"{value: .8e} " for value in (current, current, current, out)) + "\n"


def rows(current_na, out):
    return [row(current, value) for current, value in zip(current_na, out)]


# ---------------------------------------------------------------------------
# Case set
# ---------------------------------------------------------------------------

# A derived case whose edit matched nothing would be a clean sweep under a
# faulty name, so the edit must change the row.
def edit(line, old, new):
    if old not in line:
        raise SystemExit(f"make_cases.py: {old!r} not in row {line!r}")
    return line.replace(old, new, 1)


def build():
    files = {}

    # good sweeps
    sweeps = {}
    for label, (vdd, high, low, start, stop, step) in CASES.items():
        up = grid(start, stop, step)
        down = up[::-1]
        sweeps[label + "_up"] = rows(up, ramp(up, high, vdd))
        sweeps[label + "_down"] = rows(down, ramp(down, low, vdd))
        files[f"{label}_up.dat"] = sweeps[label + "_up"]
        files[f"{label}_down.dat"] = sweeps[label + "_down"]

    # faulty sweeps, all from case a
    vdd, high, low, start, stop, step = CASES["a"]
    up = grid(start, stop, step)
    good = sweeps["a_up"]
    edge_row = int(np.searchsorted(up, high))

    # garbled
    lines = list(good)
    lines[20] = edit(lines[20], "4.00000000e-03", "4.00000O00e-03")
    files["garbled_token.dat"] = lines

    lines = list(good)
    lines[20] = " ".join(lines[20].split()[:3]) + "\n"
    files["garbled_columns.dat"] = lines

    lines = list(good)
    lines[90] = edit(lines[90], "1.19600000e+00", "nan")
    files["nan.dat"] = lines

    lines = list(good)
    lines[10], lines[11] = lines[11], lines[10]
    files["unsorted.dat"] = lines

    files["empty.dat"] = []

    # truncated
    files["cut_before_edge.dat"] = good[:edge_row - 10]
    files["cut_mid_row.dat"] = good[:edge_row + 8] + [good[edge_row + 8][:40]]
    files["cut_mid_number.dat"] = good[:edge_row + 8] + [good[edge_row + 8][:-6]]

    short = np.array([3.0, 3.4, 3.6, 4.0])
    files["short.dat"] = rows(short, ramp(short, high, vdd))

    # sweeps that start inside the window
    late = grid(3.0, 0.0, step)
    files["late_down.dat"] = rows(late, ramp(late, low, vdd))
    early = grid(2.0, 6.0, step)
    files["early_up.dat"] = rows(early, ramp(early, high, vdd))

    # wrong edges
    files["falling_up.dat"] = rows(up, ramp(up, high, vdd, rises=False))
    down = up[::-1]
    files["rising_down.dat"] = rows(down, ramp(down, low, vdd, rises=False))

    glitch = ramp(up, 2.5, vdd) - ramp(up, 3.0, vdd) + ramp(up, high, vdd)
    files["double_edge.dat"] = rows(up, glitch - np.where(up > high, vdd - 2 * RAIL, 0))

    # up edge below the down edge of case a
    files["crossed_up.dat"] = rows(up, ramp(up, 1.2, vdd))

    # out wiggles by a fraction of a millivolt about vdd/2 within the down flip
    out = ramp(down, low, vdd)
    middle = int(np.argmin(abs(out - vdd / 2)))
    out[middle - 1:middle + 3] = vdd / 2 + np.array([2e-4, -1e-4, 1e-4, -3e-4])
    files["wiggle_down.dat"] = rows(down, out)

    return {name: "".join(lines) for name, lines in files.items()}


def write_all(folder):
    folder = Path(folder)
    for name, text in build().items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else HERE)
