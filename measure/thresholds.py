# ---------------------------------------------------------------------------
# thresholds.py   hysteresis thresholds from ngspice sweeps
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

# Every file holds exactly one DC sweep, written by `wrdata FILE isens v(out)`
# with wr_vecnames and wr_singlescale unset. A row then reads: scale, isens,
# scale, v(out). The up and the down sweep may be passed in either order,
# because each is recognised by the direction of isens.
COLUMNS    = 4
CURRENT    = 1
OUTPUT     = 3
MIN_POINTS = 5
NA_PER_AMP = 1e9


class SweepError(ValueError):
    pass


class NoCrossing(SweepError):
    pass


class Sweep(NamedTuple):
    path: str
    current: np.ndarray
    out: np.ndarray

    @property
    def upward(self):
        return bool(self.current[-1] > self.current[0])


class Thresholds(NamedTuple):
    ith_high_na: float
    ith_low_na: float

    @property
    def width_na(self):
        return self.ith_high_na - self.ith_low_na


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def read_sweep(path):
    name = str(path)
    try:
        text = Path(path).read_text(encoding="ascii")
    except OSError as error:
        raise SweepError(f"{name}: cannot read file ({error.strerror})") from None
    except UnicodeDecodeError:
        raise SweepError(f"{name}: not a text file") from None

    if not text.strip():
        raise SweepError(f"{name}: empty file")

    # ngspice ends every row with a line feed. A missing one means the file
    # was cut inside the last row, whose fields may still look valid.
    if not text.endswith("\n"):
        raise SweepError(f"{name}: last row has no line end, file cut short")

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != COLUMNS:
            raise SweepError(f"{name}: line {number} has {len(fields)} columns, "
                             f"expected {COLUMNS}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SweepError(f"{name}: line {number} has a non-numeric field: "
                             f"{line.strip()!r}") from None

    data = np.array(rows)
    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise SweepError(f"{name}: line {bad[0] + 1} holds NaN or infinity")
    if len(data) < MIN_POINTS:
        raise SweepError(f"{name}: {len(data)} points, at least {MIN_POINTS} needed")

    current = data[:, CURRENT]
    step = np.diff(current)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise SweepError(f"{name}: isens is not monotonic")

    return Sweep(name, current, data[:, OUTPUT])


def _load(sweep):
    return sweep if isinstance(sweep, Sweep) else read_sweep(sweep)


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

# Out can wiggle by a fraction of a millivolt about vdd/2 in the middle of a
# flip, so a crossing counts only once out has left a band of 10% of vdd on
# either side of it.
BAND = 0.1


def _sides(out, level, band):
    """+1 above the band, -1 below it, 0 inside."""
    return np.where(out > level + band, 1, np.where(out < level - band, -1, 0))


def _edge(sweep, vdd, upward):
    direction = "up" if upward else "down"
    if sweep.upward != upward:
        raise SweepError(f"{sweep.path}: isens does not sweep {direction}")

    level = vdd / 2
    high = sweep.out > level
    side = _sides(sweep.out, level, BAND * vdd)
    outside = np.flatnonzero(side)
    changes = outside[np.flatnonzero(side[outside][1:] != side[outside][:-1])]
    if changes.size == 0:
        raise NoCrossing(f"{sweep.path}: out never crosses {level:g} V, "
                         f"sweep truncated or out of range")
    if changes.size > 1:
        raise SweepError(f"{sweep.path}: out crosses {level:g} V "
                         f"{changes.size} times")

    # First crossing of vdd/2 after the last sample on the old side
    start = changes[0]
    index = start + np.flatnonzero(high[start + 1:] != high[start:-1])[0]
    if high[index + 1] != upward:
        wrong = "falls" if upward else "rises"
        raise SweepError(f"{sweep.path}: out {wrong} during the {direction} sweep")

    x0, x1 = sweep.current[index:index + 2]
    y0, y1 = sweep.out[index:index + 2]
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def _check_vdd(vdd):
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"vdd must be a positive voltage, got {vdd}")


def upward_threshold(sweep, vdd):
    _check_vdd(vdd)
    return _edge(_load(sweep), vdd, upward=True) * NA_PER_AMP


def hysteresis(first, second, vdd):
    _check_vdd(vdd)
    sweeps = [_load(first), _load(second)]
    ups = [sweep for sweep in sweeps if sweep.upward]
    if len(ups) != 1:
        raise SweepError(f"{sweeps[0].path}, {sweeps[1].path}: need one up and "
                         f"one down sweep, got {len(ups)} up")
    up = ups[0]
    down = sweeps[1] if up is sweeps[0] else sweeps[0]

    high = _edge(up, vdd, upward=True)
    low = _edge(down, vdd, upward=False)
    if low >= high:
        raise SweepError(f"{up.path}, {down.path}: Ith,low "
                         f"{low * NA_PER_AMP:.4f} nA is not below Ith,high "
                         f"{high * NA_PER_AMP:.4f} nA")

    # window check
    if up.current[0] >= low:
        raise SweepError(f"{up.path}: up sweep starts at "
                         f"{up.current[0] * NA_PER_AMP:.4f} nA, inside the window")
    if down.current[0] <= high:
        raise SweepError(f"{down.path}: down sweep starts at "
                         f"{down.current[0] * NA_PER_AMP:.4f} nA, inside the window")

    return Thresholds(high * NA_PER_AMP, low * NA_PER_AMP)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.thresholds",
        description="Ith,high and Ith,low in nA from ngspice wrdata sweeps. "
                    "One file gives Ith,high from an up sweep, two files "
                    "(an up and a down sweep, in either order) give all figures.")
    parser.add_argument("files", nargs="+", metavar="FILE")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V")
    args = parser.parse_args(argv)
    if len(args.files) > 2:
        parser.error("at most two sweep files")

    try:
        if len(args.files) == 1:
            figures = {"ith_high_na": upward_threshold(args.files[0], args.vdd)}
        else:
            result = hysteresis(args.files[0], args.files[1], args.vdd)
            figures = {"ith_high_na": result.ith_high_na,
                       "ith_low_na":  result.ith_low_na,
                       "width_na":    result.width_na}
    except ValueError as error:
        print(f"thresholds: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
