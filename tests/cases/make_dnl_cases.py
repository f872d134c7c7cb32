#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_dnl_cases.py   generates the synthetic dnl fold record cases
# ---------------------------------------------------------------------------

# Every .dat file under dnl/ is written by this script and committed with it.
# Run it with no argument to rewrite them in place, or with a folder to write
# the set there instead. The records sit in their own folder because
# test_thresholds.py checks that every .dat file here comes from
# make_cases.py.

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent / "dnl"

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

# Currents are whole pA, so that every point prints exactly and every fine
# step reads as exactly 1 pA. Out creeps from the low rail over the fine
# part to the level that puts the crossing of vdd/2 the given fraction of a
# step past the last low point, then jumps to the high rail. The fraction
# must lie between 0.17 and 0.5 to keep that level below the band about
# vdd/2 and above the rail.
COARSE = 50
FINE   = 1
SPAN   = 1000
KNEE   = 30
RAIL   = 0.004

SETS = {
    "a": (1.20, {
        #  code   last   fraction  after   (pA)
        0:   (2331,  0.20,     1),
        15:  (3222,  0.20,     2),
        16:  (3300,  0.33,     1),
        31:  (4194,  0.30,     2),
    }),
    "b": (1.08, {
        0:   (2114,  0.20,     2),
        15:  (3044,  0.30,     1),
        16:  (3090,  0.20,     2),
        31:  (4011,  0.40,     1),
    }),
}


def currents(last, after, fine_step=FINE):
    knee = last - KNEE
    coarse = np.arange(knee - SPAN, knee, COARSE)
    fine = np.arange(knee, last + fine_step * (after + 1), fine_step)
    return np.concatenate([coarse, fine])


def outputs(current, vdd, last, fraction):
    high = vdd - RAIL
    edge = (vdd / 2 - fraction * high) / (1 - fraction)
    creep = np.clip((current - last + KNEE) / KNEE, 0.0, 1.0) ** 4
    return np.where(current <= last, RAIL + (edge - RAIL) * creep, high)


def record(label, code):
    vdd, codes = SETS[label]
    last, fraction, after = codes[code]
    current = currents(last, after)
    return current, outputs(current, vdd, last, fraction)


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

# A faulty record whose edit matched nothing would be a clean one under a
# faulty name, so the edit must change the row.
def edit(line, old, new):
    if old not in line:
        raise SystemExit(f"make_dnl_cases.py: {old!r} not in row {line!r}")
    return line.replace(old, new, 1)


def build():
    files = {}

    # good sets, one folder each
    for label, (_, codes) in SETS.items():
        for code in codes:
            files[f"{label}/dnl_code{code}.dat"] = rows(*record(label, code))

    # lone records, taken from set a
    lines = list(files["a/dnl_code16.dat"])
    lines[25] = edit(lines[25], "e-09", "e-O9")
    files["garbled.dat"] = lines

    current, _ = record("a", 31)
    last = int(np.flatnonzero(current == SETS["a"][1][31][0])[0])
    files["no_fold.dat"] = files["a/dnl_code31.dat"][:last + 1]

    # code 0 of set a in 2 pA steps, which puts its fold at 2331.4 pA
    vdd, codes = SETS["a"]
    last, fraction, after = codes[0]
    current = currents(last, after, 2 * FINE)
    files["wide_steps.dat"] = rows(current, outputs(current, vdd, last, fraction))

    return {name: "".join(lines) for name, lines in files.items()}


def write_all(folder):
    folder = Path(folder)
    for name, text in build().items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else HERE)
