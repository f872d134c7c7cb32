#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_fold_cases.py   generates the synthetic fold record cases
# ---------------------------------------------------------------------------

# Every .dat file in folds/ is written by this script and committed with it.
# Run it with no argument to rewrite them in place, or with a folder to write
# the set there instead. The fold records sit in their own folder because
# test_thresholds.py checks that every .dat file here comes from
# make_cases.py.

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent / "folds"

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

# Currents are whole pA, so that every point prints exactly and every fine
# step reads as exactly 5 pA. Out starts at a rail, creeps away from it over
# the fine part, and jumps to the other rail after the last point in the old
# state. The creep ends at the level that puts the crossing of vdd/2 the
# given fraction of a step past that point, so the answer is exact.
COARSE = 50
FINE   = 5
RAIL   = 0.004

RECORDS = {
    #  record     vdd    start  knee   last   after  fraction   (V, pA)
    "a_up":     (1.20,  2000,  3450,  3510,  2,     0.40),
    "a_down":   (1.20,  3000,  1550,  1490,  1,     0.30),
    "b_up":     (1.08,  2500,  3600,  3640,  1,     0.20),
    "b_down":   (1.08,  3200,  1900,  1830,  2,     0.36),
}


def currents(start, knee, last, after):
    sign = 1 if knee > start else -1
    coarse = np.arange(start, knee, sign * COARSE)
    fine = np.arange(knee, last + sign * FINE * (after + 1), sign * FINE)
    return np.concatenate([coarse, fine])


def outputs(current, vdd, knee, last, fraction, rises=True):
    old = RAIL if rises else vdd - RAIL
    new = vdd - RAIL if rises else RAIL
    edge = (vdd / 2 - fraction * new) / (1 - fraction)

    before = (current - last) * (last - knee) <= 0
    creep = np.clip((current - knee) / (last - knee), 0.0, 1.0) ** 4
    return np.where(before, old + (edge - old) * creep, new)


def record(name, rises=None):
    vdd, start, knee, last, after, fraction = RECORDS[name]
    current = currents(start, knee, last, after)
    if rises is None:
        rises = knee > start
    return current, outputs(current, vdd, knee, last, fraction, rises)


# ---------------------------------------------------------------------------
# wrdata format
# ---------------------------------------------------------------------------

# ngspice prints every value as "% .8e" followed by one space, and the scale
# is repeated before each vector: scale, isens, scale, v(out).
def row(current_pa, out):
    current = current_pa * 1e-12
    return "".join(f"{value: .8e} " for value in (current, current, current, out)) + "\n"


def rows(current_pa, out):
    return [row(current, value) for current, value in zip(current_pa, out)]


# ---------------------------------------------------------------------------
# Case set
# ---------------------------------------------------------------------------

# A derived case whose edit matched nothing would be a clean record under a
# faulty name, so the edit must change the row.
def edit(line, old, new):
    if old not in line:
        raise SystemExit(f"make_fold_cases.py: {old!r} not in row {line!r}")
    return line.replace(old, new, 1)


def build():
    files = {}

    # good records
    for name in RECORDS:
        files[f"fold_{name}.dat"] = rows(*record(name))

    # faulty records, all at 1.2 V with a 5 pA step
    vdd = RECORDS["a_up"][0]
    current, out = record("a_up")
    good = rows(current, out)
    last = int(np.flatnonzero(current == RECORDS["a_up"][3])[0])

    # fold
    files["fold_no_fold.dat"] = good[:last + 1]

    back = current[-1] + FINE * np.arange(1, 3)
    files["fold_two_folds.dat"] = good + rows(back, np.full(back.size, RAIL))

    gap = current.copy()
    gap[last + 1:] += 15
    files["fold_gap.dat"] = rows(gap, out)

    coarse = np.append(np.arange(2000, 3550, COARSE), [3505, 3510])
    files["fold_coarse.dat"] = rows(coarse, np.where(coarse < 3505, RAIL, vdd - RAIL))

    # states
    lines = list(good)
    lines[last + 1] = row(current[last + 1], 0.65)
    files["fold_in_band.dat"] = lines

    files["fold_wrong_start.dat"] = rows(current, vdd - out)
    files["fold_wrong_direction.dat"] = rows(*record("a_down", rises=True))

    # garbled
    lines = list(good)
    lines[20] = edit(lines[20], "4.00000000e-03", "4.00000O00e-03")
    files["fold_garbled_token.dat"] = lines

    lines = list(good)
    lines[last - 2] = row(current[last - 2], np.nan)
    files["fold_nan.dat"] = lines

    files["fold_cut_mid_row.dat"] = good[:-1] + [good[-1][:40]]
    files["fold_empty.dat"] = []

    # down fold above Ith,high of the a_up record
    crossed = currents(4500, 3650, 3600, 1)
    files["fold_crossed_down.dat"] = rows(crossed, outputs(crossed, vdd, 3650, 3600, 0.3, rises=False))

    return {name: "".join(lines) for name, lines in files.items()}


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in build().items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else HERE)
