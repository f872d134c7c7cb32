# ---------------------------------------------------------------------------
# dnl.py   Ithresh MSB step error from the dnl bench ramps
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure.thresholds import NA_PER_AMP, SweepError, read_sweep, upward_threshold

# The bench writes the slow part of one up ramp for each code, named as
# below, from its knee to its top. An edge less than 0.8 nA above the knee
# still carries lag from the fast part, and one between saved points far
# apart still interpolates to a plausible value, so both are refused. The
# time step shrinks toward a flip, so at 0.25 nA/ms the saved points lie
# under 1.2 pA apart over the last 10 pA below the edge at tt, slow_cold and
# fast_hot, and 3.4 pA apart over the last 25 pA.
CODES       = (0, 15, 16, 31)
FILE        = "dnl_code{code}.dat"
APPROACH_PA = 800.0
NEAR_PA     = 10.0
MAX_STEP_PA = 2.5
PA_PER_AMP  = 1e12


class Linearity(NamedTuple):
    ith_code0_na: float
    ith_code15_na: float
    ith_code16_na: float
    ith_code31_na: float

    @property
    def step_lsb_na(self):
        return (self.ith_code31_na - self.ith_code0_na) / (CODES[-1] - CODES[0])

    @property
    def msb_step_lsb(self):
        return (self.ith_code16_na - self.ith_code15_na - self.step_lsb_na) / self.step_lsb_na

    def figures(self):
        return {"ith_code0_na":  self.ith_code0_na,
                "ith_code15_na": self.ith_code15_na,
                "ith_code16_na": self.ith_code16_na,
                "ith_code31_na": self.ith_code31_na,
                "step_lsb_na":   self.step_lsb_na,
                "msb_step_lsb":  self.msb_step_lsb}


# ---------------------------------------------------------------------------
# Sweeps
# ---------------------------------------------------------------------------

def sweep_path(folder, code):
    return Path(folder) / FILE.format(code=code)


def edge(path, vdd):
    sweep = read_sweep(path)
    ith_na = upward_threshold(sweep, vdd)

    current_pa = sweep.current * PA_PER_AMP
    edge_pa = ith_na * PA_PER_AMP / NA_PER_AMP
    approach_pa = edge_pa - current_pa[0]
    if approach_pa < APPROACH_PA:
        raise SweepError(f"{path}: the sweep starts {approach_pa:.1f} pA below the edge, "
                         f"less than {APPROACH_PA:g} pA")

    near = int(np.flatnonzero(current_pa <= edge_pa - NEAR_PA)[-1])
    first_high = int(np.argmax(sweep.out > vdd / 2))
    step_pa = np.diff(current_pa[near:first_high + 1]).max()
    if step_pa > MAX_STEP_PA:
        raise SweepError(f"{path}: the sweep steps by {step_pa:.1f} pA at the edge, "
                         f"more than {MAX_STEP_PA:g} pA")
    return ith_na


def linearity(folder, vdd):
    if not Path(folder).is_dir():
        raise SweepError(f"{folder}: no such folder")

    result = Linearity(*(edge(sweep_path(folder, code), vdd) for code in CODES))
    if result.step_lsb_na <= 0:
        raise SweepError(f"{folder}: Ith,high at code 31 ({result.ith_code31_na:.4f} nA) "
                         f"is not above code 0 ({result.ith_code0_na:.4f} nA)")
    return result


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

DIGITS = {"step_lsb_na": 5}


def supply(text):
    if text is None:
        text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise ValueError("no supply given: pass --vdd or set SIGNOFF_VDD")
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"supply {text!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.dnl",
        description="Ith,high in nA at Ithresh codes 0, 15, 16 and 31, the average "
                    "step and the MSB step error in average steps, from the "
                    "dnl_code*.dat ramps in FOLDER.")
    parser.add_argument("folder", metavar="FOLDER")
    parser.add_argument("--vdd", help="supply in V, by default $SIGNOFF_VDD")
    args = parser.parse_args(argv)

    try:
        result = linearity(args.folder, supply(args.vdd))
    except ValueError as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1

    for name, value in result.figures().items():
        print(f"{name} = {value:.{DIGITS.get(name, 4)}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
