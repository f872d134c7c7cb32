# ---------------------------------------------------------------------------
# folds.py   DC fold thresholds from continuation records
# ---------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from measure.thresholds import NA_PER_AMP, NoCrossing, Sweep, SweepError, Thresholds, read_sweep

# A record is one continuation sweep in the wrdata layout of read_sweep. The
# up record follows the low state until it ends and closes with the first
# point(s) in the high state, and the down record does the reverse. Every
# point is a DC solution, so out lies near a rail. A point closer to vdd/2
# than 10% of vdd did not settle and voids the record.
BAND           = 0.1
FINE_POINTS    = 3
STEP_TOLERANCE = 1e-6
PA_PER_NA      = 1e3


class WrongDirection(SweepError):
    pass


class UnsettledPoint(SweepError):
    pass


class NoFold(NoCrossing):
    pass


class TwoFolds(SweepError):
    pass


class WrongState(SweepError):
    pass


class FoldGap(SweepError):
    pass


def _load(record):
    return record if isinstance(record, Sweep) else read_sweep(record)


def _check_positive(name, value, unit):
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive {unit}, got {value}")


def _state(high):
    return "high" if high else "low"


# ---------------------------------------------------------------------------
# Fold
# ---------------------------------------------------------------------------

def _fold(sweep, vdd, upward, step_na):
    direction = "up" if upward else "down"
    if sweep.upward != upward:
        raise WrongDirection(f"{sweep.path}: isens does not sweep {direction}")

    # States
    level = vdd / 2
    between = np.flatnonzero(abs(sweep.out - level) <= BAND * vdd)
    if between.size:
        line = between[0] + 1
        raise UnsettledPoint(f"{sweep.path}: line {line} has out at "
                             f"{sweep.out[line - 1]:.4f} V between the states, "
                             f"an unsettled or failed point")

    high = sweep.out > level
    changes = np.flatnonzero(high[1:] != high[:-1])
    if changes.size == 0:
        raise NoFold(f"{sweep.path}: no fold, out stays {_state(high[0])} "
                     f"to the last point")
    if changes.size > 1:
        raise TwoFolds(f"{sweep.path}: two folds, out changes state "
                       f"{changes.size} times")
    if high[0] == upward:
        raise WrongState(f"{sweep.path}: {direction} record starts "
                         f"{_state(high[0])}, expected {_state(not upward)}")

    # Bracket and approach
    index = changes[0]
    step = abs(np.diff(sweep.current)) * NA_PER_AMP
    limit = step_na * (1 + STEP_TOLERANCE)
    if step[index] > limit:
        raise FoldGap(f"{sweep.path}: the points about the fold lie "
                      f"{step[index] * PA_PER_NA:.4g} pA apart, more than the "
                      f"{step_na * PA_PER_NA:.4g} pA step")

    # The last points in the old state must each be one fine step from the
    # point before. A coarse step onto the fold can land in the new state by
    # jumping past it, not by following the old state to its end.
    approach = step[:index][::-1]
    coarse = np.flatnonzero(approach > limit)
    fine = int(coarse[0]) if coarse.size else approach.size
    if fine < FINE_POINTS:
        raise FoldGap(f"{sweep.path}: {fine} points in fine steps before the fold, "
                      f"at least {FINE_POINTS} needed")

    # Crossing of vdd/2
    x0, x1 = sweep.current[index:index + 2]
    y0, y1 = sweep.out[index:index + 2]
    return (x0 + (level - y0) * (x1 - x0) / (y1 - y0)) * NA_PER_AMP


def fold(record, vdd, upward, step_na):
    _check_positive("vdd", vdd, "voltage")
    _check_positive("step", step_na, "current")
    return _fold(_load(record), vdd, upward, step_na)


def folds(up, down, vdd, step_na):
    _check_positive("vdd", vdd, "voltage")
    _check_positive("step", step_na, "current")
    records = [_load(up), _load(down)]
    ups = [record for record in records if record.upward]
    if len(ups) != 1:
        raise SweepError(f"{records[0].path}, {records[1].path}: need one up and "
                         f"one down record, got {len(ups)} up")
    rising = ups[0]
    falling = records[1] if rising is records[0] else records[0]

    high = _fold(rising, vdd, True, step_na)
    low = _fold(falling, vdd, False, step_na)
    if low >= high:
        raise SweepError(f"{rising.path}, {falling.path}: Ith,low {low:.4f} nA "
                         f"is not below Ith,high {high:.4f} nA")
    return Thresholds(high, low)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

class UsageError(Exception):
    pass


# Usage errors are reported as every other error is, on one line with exit
# code 1, so that a bench reads a single failure format.
class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def main(argv=None):
    parser = Parser(
        prog="python3 -m measure.folds",
        description="Ith,high and Ith,low in nA from the DC folds in ngspice "
                    "continuation records. One file gives the threshold of its "
                    "direction, two files (an up and a down record, in either "
                    "order) give all figures.")
    parser.add_argument("files", nargs="+", metavar="FILE")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V")
    parser.add_argument("--step", type=float, required=True,
                        help="largest fine step of the records in nA")

    try:
        args = parser.parse_args(argv)
        if len(args.files) > 2:
            raise UsageError("at most two record files")
        if len(args.files) == 1:
            record = _load(args.files[0])
            name = "ith_high_na" if record.upward else "ith_low_na"
            figures = {name: fold(record, args.vdd, record.upward, args.step)}
        else:
            result = folds(args.files[0], args.files[1], args.vdd, args.step)
            figures = {"ith_high_na": result.ith_high_na,
                       "ith_low_na":  result.ith_low_na,
                       "width_na":    result.width_na}
    except (UsageError, ValueError) as error:
        print(f"folds: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
