# ---------------------------------------------------------------------------
# dnl.py   Ithresh MSB step error from DC folds
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path
from typing import NamedTuple

from measure.folds import Parser, UsageError, fold
from measure.thresholds import SweepError

# The bench writes one up record a code, named as below, in the layout that
# measure.folds reads. Every record closes on the fold in fine steps of at
# most STEP_NA.
CODES   = (0, 15, 16, 31)
FILE    = "dnl_code{code}.dat"
STEP_NA = 0.001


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
# Records
# ---------------------------------------------------------------------------

def record_path(folder, code):
    return Path(folder) / FILE.format(code=code)


def linearity(folder, vdd, step_na=STEP_NA):
    if not Path(folder).is_dir():
        raise SweepError(f"{folder}: no such folder")

    result = Linearity(*(fold(record_path(folder, code), vdd, True, step_na)
                         for code in CODES))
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
    parser = Parser(
        prog="python3 -m measure.dnl",
        description="Ith,high in nA at Ithresh codes 0, 15, 16 and 31, the average "
                    "step and the MSB step error in average steps, from the "
                    "dnl_code*.dat fold records in FOLDER.")
    parser.add_argument("folder", metavar="FOLDER")
    parser.add_argument("--vdd", help="supply in V, by default $SIGNOFF_VDD")
    parser.add_argument("--step", type=float, default=STEP_NA,
                        help=f"largest fine step of the records in nA, by default {STEP_NA:g}")

    try:
        args = parser.parse_args(argv)
        result = linearity(args.folder, supply(args.vdd), args.step)
    except (UsageError, ValueError) as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1

    for name, value in result.figures().items():
        print(f"{name} = {value:.{DIGITS.get(name, 4)}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
