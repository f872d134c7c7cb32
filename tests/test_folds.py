# ---------------------------------------------------------------------------
# test_folds.py   tests of the DC fold threshold measurement
# ---------------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import folds as folds_module
from measure.folds import (FoldGap, NoFold, TwoFolds, UnsettledPoint, WrongDirection,
                           WrongState, fold, folds)
from measure.thresholds import NoCrossing, Sweep, SweepError, read_sweep

CASES = Path(__file__).resolve().parent / "cases"
FOLDS = CASES / "folds"

# Typed in again rather than imported from make_fold_cases.py, so that a slip
# in the generator cannot move the answer along with the data.
KNOWN = {
    #      vdd     ith_high  ith_low   width     (V, nA)
    "a": (1.20,    3.5120,   1.4885,   2.0235),
    "b": (1.08,    3.6410,   1.8282,   1.8128),
}
STEP_NA = 0.005

# The fold cases are exact under linear interpolation, so only rounding is
# allowed for. One step late is 5 pA off.
TOLERANCE_NA = 1e-6

ORDERS = ["up_first", "down_first"]


def case(name):
    return FOLDS / name


def pair(up, down, order):
    return (case(up), case(down)) if order == "up_first" else (case(down), case(up))


def near(value):
    return pytest.approx(value, abs=TOLERANCE_NA)


# ---------------------------------------------------------------------------
# Known folds
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("direction", ["up", "down"])
@pytest.mark.parametrize("label", sorted(KNOWN))
def test_fold_known(label, direction):
    vdd, high, low, _ = KNOWN[label]
    upward = direction == "up"
    result = fold(case(f"fold_{label}_{direction}.dat"), vdd, upward, STEP_NA)
    assert result == near(high if upward else low)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("label", sorted(KNOWN))
def test_folds_known(label, order):
    vdd, high, low, width = KNOWN[label]
    result = folds(*pair(f"fold_{label}_up.dat", f"fold_{label}_down.dat", order), vdd, STEP_NA)
    assert result.ith_high_na == near(high)
    assert result.ith_low_na == near(low)
    assert result.width_na == near(width)


@pytest.mark.parametrize("label", sorted(KNOWN))
def test_orders_agree(label):
    vdd = KNOWN[label][0]
    up, down = case(f"fold_{label}_up.dat"), case(f"fold_{label}_down.dat")
    assert folds(up, down, vdd, STEP_NA) == folds(down, up, vdd, STEP_NA)


def test_records_passed_as_read():
    vdd, high, low, _ = KNOWN["a"]
    up = read_sweep(case("fold_a_up.dat"))
    down = read_sweep(case("fold_a_down.dat"))
    assert fold(up, vdd, True, STEP_NA) == near(high)
    result = folds(down, up, vdd, STEP_NA)
    assert result.ith_high_na == near(high)
    assert result.ith_low_na == near(low)


# ---------------------------------------------------------------------------
# Refused records
# ---------------------------------------------------------------------------

BAD_RECORDS = [
    # file                          error            message
    ("fold_no_fold.dat",            NoFold,          r"no fold, out stays low to the last point"),
    ("fold_two_folds.dat",          TwoFolds,        r"two folds, out changes state 2 times"),
    ("fold_gap.dat",                FoldGap,         r"lie 20 pA apart, more than the 5 pA step"),
    ("fold_coarse.dat",             FoldGap,         r"0 points in fine steps before the fold"),
    ("fold_in_band.dat",            UnsettledPoint,  r"line 43 has out at 0\.6500 V between the states"),
    ("fold_wrong_start.dat",        WrongState,      r"up record starts high, expected low"),
    ("fold_wrong_direction.dat",    WrongDirection,  r"isens does not sweep up"),
    ("fold_cut_mid_row.dat",        SweepError,      r"last row has no line end, file cut short"),
    ("fold_garbled_token.dat",      SweepError,      r"line 21 has a non-numeric field: '.*4\.00000O00e-03'"),
    ("fold_nan.dat",                SweepError,      r"line 40 holds NaN or infinity"),
    ("fold_empty.dat",              SweepError,      r"empty file"),
    ("fold_missing.dat",            SweepError,      r"cannot read file"),
]

# The wrong-direction record runs down, so a pair or the command line reads
# it as a down record.
BAD_UP_RECORDS = [entry for entry in BAD_RECORDS if entry[0] != "fold_wrong_direction.dat"]


def ids(entries):
    return [entry[0] for entry in entries]


@pytest.mark.parametrize("name, error, message", BAD_RECORDS, ids=ids(BAD_RECORDS))
def test_bad_record(name, error, message):
    with pytest.raises(error, match=message):
        fold(case(name), 1.2, True, STEP_NA)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("name, error, message", BAD_UP_RECORDS, ids=ids(BAD_UP_RECORDS))
def test_bad_record_in_pair(name, error, message, order):
    with pytest.raises(error, match=rf"{re.escape(name)}: .*{message}"):
        folds(*pair(name, "fold_a_down.dat", order), 1.2, STEP_NA)


def test_error_classes():
    assert issubclass(NoFold, NoCrossing)
    for error in (FoldGap, TwoFolds, UnsettledPoint, WrongDirection, WrongState):
        assert issubclass(error, SweepError)
        assert not issubclass(error, NoCrossing)


@pytest.mark.parametrize("name, upward", [
    ("fold_a_down.dat",  True),
    ("fold_a_up.dat",    False),
], ids=["down_as_up", "up_as_down"])
def test_wrong_direction(name, upward):
    with pytest.raises(WrongDirection, match=re.escape(name) + r": isens does not sweep"):
        fold(case(name), 1.2, upward, STEP_NA)


def test_wrong_direction_in_pair():
    with pytest.raises(WrongState, match=r"down record starts low, expected high"):
        folds(case("fold_a_up.dat"), case("fold_wrong_direction.dat"), 1.2, STEP_NA)


# A coarse step onto the last point in the old state counts that point out,
# so each record below has exactly the given number of fine points.
def approach(fine_points):
    current_pa = np.concatenate([[3300, 3350, 3400], 3400 + 5 * np.arange(1, fine_points + 3)])
    out = np.where(current_pa <= 3400 + 5 * fine_points, 0.004, 1.196)
    return Sweep(f"approach_{fine_points}", current_pa * 1e-12, out)


def test_fine_approach_accepted():
    assert fold(approach(3), 1.2, True, STEP_NA) == near(3.4175)


def test_fine_approach_short():
    with pytest.raises(FoldGap, match=r"2 points in fine steps before the fold, at least 3"):
        fold(approach(2), 1.2, True, STEP_NA)


# Every step of the known records is 5 pA to within rounding.
@pytest.mark.parametrize("scale, accepted", [(1 - 1e-7, True), (1 - 1e-5, False)],
                         ids=["within", "beyond"])
def test_step_tolerance(scale, accepted):
    record = case("fold_a_up.dat")
    if accepted:
        assert fold(record, 1.2, True, STEP_NA * scale) == near(KNOWN["a"][1])
    else:
        with pytest.raises(FoldGap, match=r"lie 5 pA apart"):
            fold(record, 1.2, True, STEP_NA * scale)


# ---------------------------------------------------------------------------
# Pairing
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, count", [
    ("fold_a_up.dat",    "fold_b_up.dat",    2),
    ("fold_a_down.dat",  "fold_b_down.dat",  0),
], ids=["two_up", "two_down"])
def test_one_of_each(first, second, count):
    with pytest.raises(SweepError, match=rf"need one up and one down record, got {count} up"):
        folds(case(first), case(second), 1.2, STEP_NA)


@pytest.mark.parametrize("order", ORDERS)
def test_crossed_folds(order):
    with pytest.raises(SweepError, match=r"Ith,low 3\.5985 nA is not below Ith,high 3\.5120 nA"):
        folds(*pair("fold_a_up.dat", "fold_crossed_down.dat", order), 1.2, STEP_NA)


@pytest.mark.parametrize("vdd, step_na, message", [
    (0.0,           STEP_NA,        r"vdd must be a positive voltage"),
    (float("nan"),  STEP_NA,        r"vdd must be a positive voltage"),
    (1.2,           0.0,            r"step must be a positive current"),
    (1.2,           float("inf"),   r"step must be a positive current"),
], ids=["vdd_zero", "vdd_nan", "step_zero", "step_inf"])
def test_bad_arguments(vdd, step_na, message):
    with pytest.raises(ValueError, match=message):
        fold(case("fold_a_up.dat"), vdd, True, step_na)
    with pytest.raises(ValueError, match=message):
        folds(case("fold_a_up.dat"), case("fold_a_down.dat"), vdd, step_na)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def arguments(label, *names):
    vdd = KNOWN[label][0]
    return ["--vdd", str(vdd), "--step", str(STEP_NA), *(str(case(name)) for name in names)]


def expected_output(label):
    _, high, low, width = KNOWN[label]
    return f"ith_high_na = {high:.4f}\nith_low_na = {low:.4f}\nwidth_na = {width:.4f}\n"


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("label", sorted(KNOWN))
def test_main_pair(label, order, capsys):
    names = [path.name for path in pair(f"fold_{label}_up.dat", f"fold_{label}_down.dat", order)]
    assert folds_module.main(arguments(label, *names)) == 0
    output = capsys.readouterr()
    assert output.out == expected_output(label)
    assert output.err == ""


@pytest.mark.parametrize("direction, line", [
    ("up",    "ith_high_na = 3.5120\n"),
    ("down",  "ith_low_na = 1.4885\n"),
])
def test_main_single(direction, line, capsys):
    assert folds_module.main(arguments("a", f"fold_a_{direction}.dat")) == 0
    output = capsys.readouterr()
    assert (output.out, output.err) == (line, "")


def check_error(code, output, message):
    assert code == 1
    assert output.out == ""
    assert output.err.startswith("folds: ")
    assert output.err.endswith("\n")
    assert len(output.err.splitlines()) == 1
    assert re.search(message, output.err)


@pytest.mark.parametrize("name, error, message", BAD_UP_RECORDS, ids=ids(BAD_UP_RECORDS))
def test_main_bad_record(name, error, message, capsys):
    code = folds_module.main(arguments("a", name))
    check_error(code, capsys.readouterr(), message)


def test_main_wrong_direction(capsys):
    code = folds_module.main(arguments("a", "fold_wrong_direction.dat"))
    check_error(code, capsys.readouterr(), r"down record starts low, expected high")


@pytest.mark.parametrize("argv, message", [
    (["--vdd", "1.2", "--step", "0.005", "UP", "UP", "UP"],  r"at most two record files"),
    (["--vdd", "1.2", "UP"],                                  r"required: --step"),
    (["--vdd", "high", "--step", "0.005", "UP"],              r"invalid float value"),
    (["--vdd", "1.2", "--step", "-0.005", "UP"],              r"step must be a positive current"),
], ids=["three_files", "no_step", "vdd_not_number", "negative_step"])
def test_main_usage(argv, message, capsys):
    argv = [str(case("fold_a_up.dat")) if word == "UP" else word for word in argv]
    check_error(folds_module.main(argv), capsys.readouterr(), message)


# Runs the module as a shell would, from the package that was imported here.
def run_module(*arguments):
    root = Path(folds_module.__file__).resolve().parent.parent
    environment = dict(os.environ, PYTHONPATH=str(root), PYTHONDONTWRITEBYTECODE="1",
                       OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "measure.folds", *arguments],
                          cwd=root, env=environment, capture_output=True, text=True,
                          timeout=60)


def test_module_pair():
    result = run_module(*arguments("b", "fold_b_down.dat", "fold_b_up.dat"))
    assert (result.returncode, result.stderr) == (0, "")
    assert result.stdout == expected_output("b")


def test_module_bad_record():
    result = run_module(*arguments("a", "fold_gap.dat", "fold_a_down.dat"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("folds: ")
    assert "fold_gap.dat: the points about the fold lie 20 pA apart" in result.stderr


# ---------------------------------------------------------------------------
# Generated cases
# ---------------------------------------------------------------------------

def test_cases_match_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("make_fold_cases", CASES / "make_fold_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.write_all(tmp_path)

    written = sorted(path.name for path in tmp_path.glob("*.dat"))
    committed = sorted(path.name for path in FOLDS.glob("*.dat"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_bytes() == (FOLDS / name).read_bytes(), name
