# ---------------------------------------------------------------------------
# test_thresholds.py   tests of the hysteresis threshold measurement
# ---------------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import thresholds
from measure.thresholds import NoCrossing, SweepError, hysteresis, read_sweep, upward_threshold

CASES = Path(__file__).resolve().parent / "cases"

# Typed in again rather than imported from make_cases.py, so that a slip in
# the generator cannot move the answer along with the data.
KNOWN = {
    #      vdd     ith_high  ith_low   width     (V, nA)
    "a": (1.20,    3.5123,   1.4871,   2.0252),
    "b": (1.08,    3.6417,   1.8290,   1.8127),
}

# The ramp cases are exact under linear interpolation, so only rounding is
# allowed for.
TOLERANCE_NA = 1e-6

ORDERS = ["up_first", "down_first"]


def case(name):
    return CASES / name


def pair(up, down, order):
    return (case(up), case(down)) if order == "up_first" else (case(down), case(up))


def near(value):
    return pytest.approx(value, abs=TOLERANCE_NA)


# ---------------------------------------------------------------------------
# Known thresholds
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("label", sorted(KNOWN))
def test_hysteresis_known(label, order):
    vdd, high, low, width = KNOWN[label]
    result = hysteresis(*pair(f"{label}_up.dat", f"{label}_down.dat", order), vdd)
    assert result.ith_high_na == near(high)
    assert result.ith_low_na == near(low)
    assert result.width_na == near(width)


@pytest.mark.parametrize("label", sorted(KNOWN))
def test_orders_agree(label):
    vdd = KNOWN[label][0]
    up, down = case(f"{label}_up.dat"), case(f"{label}_down.dat")
    assert hysteresis(up, down, vdd) == hysteresis(down, up, vdd)


@pytest.mark.parametrize("label", sorted(KNOWN))
def test_upward_threshold_known(label):
    vdd, high, _, _ = KNOWN[label]
    assert upward_threshold(case(f"{label}_up.dat"), vdd) == near(high)


def test_sweeps_passed_as_read():
    vdd, high, low, _ = KNOWN["a"]
    down = read_sweep(case("a_down.dat"))
    up = read_sweep(case("a_up.dat"))
    result = hysteresis(down, up, vdd)
    assert result.ith_high_na == near(high)
    assert result.ith_low_na == near(low)


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def test_reader_columns():
    up = read_sweep(case("a_up.dat"))
    assert up.upward
    assert len(up.current) == len(up.out) == 121
    assert up.current[0] == 0.0
    assert up.current[-1] == pytest.approx(6e-9, abs=1e-18)
    assert up.out[0] == pytest.approx(0.004)
    assert up.out[-1] == pytest.approx(1.196)

    down = read_sweep(case("a_down.dat"))
    assert not down.upward
    assert down.current[0] == pytest.approx(6e-9, abs=1e-18)
    assert np.array_equal(down.current, up.current[::-1])


BAD_FILES = [
    # file                   message
    ("garbled_token.dat",    r"line 21 has a non-numeric field: '.*4\.00000O00e-03'"),
    ("garbled_columns.dat",  r"line 21 has 3 columns, expected 4"),
    ("nan.dat",              r"line 91 holds NaN or infinity"),
    ("unsorted.dat",         r"isens is not monotonic"),
    ("empty.dat",            r"empty file"),
    ("cut_mid_row.dat",      r"last row has no line end, file cut short"),
    ("cut_mid_number.dat",   r"last row has no line end, file cut short"),
    ("short.dat",            r"4 points, at least 5 needed"),
    ("missing.dat",          r"missing\.dat: cannot read file"),
]


@pytest.mark.parametrize("name, message", BAD_FILES, ids=[name for name, _ in BAD_FILES])
def test_bad_file(name, message):
    with pytest.raises(SweepError, match=message):
        read_sweep(case(name))


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("name, message", BAD_FILES, ids=[name for name, _ in BAD_FILES])
def test_bad_file_in_pair(name, message, order):
    with pytest.raises(SweepError, match=message):
        hysteresis(*pair(name, "a_down.dat", order), 1.2)


def test_binary_file(tmp_path):
    path = tmp_path / "binary.dat"
    path.write_bytes(b"\x00\xff\xfe\x80 1.0 2.0\n")
    with pytest.raises(SweepError, match=r"binary\.dat: not a text file"):
        read_sweep(path)


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def test_cut_before_edge():
    with pytest.raises(NoCrossing, match=r"out never crosses 0\.6 V, sweep truncated"):
        upward_threshold(case("cut_before_edge.dat"), 1.2)


@pytest.mark.parametrize("order", ORDERS)
def test_cut_before_edge_in_pair(order):
    with pytest.raises(SweepError, match=r"cut_before_edge\.dat: out never crosses 0\.6 V"):
        hysteresis(*pair("cut_before_edge.dat", "a_down.dat", order), 1.2)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("up, down, message", [
    ("falling_up.dat",  "a_down.dat",       r"falling_up\.dat: out falls during the up sweep"),
    ("a_up.dat",        "rising_down.dat",  r"rising_down\.dat: out rises during the down sweep"),
], ids=["falling_up", "rising_down"])
def test_wrong_edge(up, down, message, order):
    with pytest.raises(SweepError, match=message):
        hysteresis(*pair(up, down, order), 1.2)


def test_wrong_edge_single():
    with pytest.raises(SweepError, match=r"out falls during the up sweep"):
        upward_threshold(case("falling_up.dat"), 1.2)


@pytest.mark.parametrize("order", ORDERS)
def test_wiggle_within_flip_is_one_edge(order):
    result = hysteresis(*pair("a_up.dat", "wiggle_down.dat", order), 1.2)
    assert result.ith_low_na == pytest.approx(1.4871, abs=0.05)


def test_double_edge():
    with pytest.raises(SweepError, match=r"out crosses 0\.6 V 2 times") as raised:
        upward_threshold(case("double_edge.dat"), 1.2)
    assert not isinstance(raised.value, NoCrossing)


def test_down_sweep_alone():
    with pytest.raises(SweepError, match=r"a_down\.dat: isens does not sweep up"):
        upward_threshold(case("a_down.dat"), 1.2)


# ---------------------------------------------------------------------------
# Pairing and window
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, count", [
    ("a_up.dat",    "b_up.dat",    2),
    ("a_down.dat",  "b_down.dat",  0),
], ids=["two_up", "two_down"])
def test_one_of_each(first, second, count):
    with pytest.raises(SweepError, match=rf"need one up and one down sweep, got {count} up"):
        hysteresis(case(first), case(second), 1.2)


@pytest.mark.parametrize("order", ORDERS)
def test_crossed_thresholds(order):
    with pytest.raises(SweepError,
                       match=r"Ith,low 1\.4871 nA is not below Ith,high 1\.2000 nA"):
        hysteresis(*pair("crossed_up.dat", "a_down.dat", order), 1.2)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("up, down, message", [
    ("early_up.dat",  "a_down.dat",     r"early_up\.dat: up sweep starts at 2\.0000 nA"),
    ("a_up.dat",      "late_down.dat",  r"late_down\.dat: down sweep starts at 3\.0000 nA"),
], ids=["early_up", "late_down"])
def test_start_inside_window(up, down, message, order):
    with pytest.raises(SweepError, match=message + ", inside the window"):
        hysteresis(*pair(up, down, order), 1.2)


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan"), float("inf")])
def test_bad_vdd(vdd):
    with pytest.raises(ValueError, match=r"vdd must be a positive voltage"):
        hysteresis(case("a_up.dat"), case("a_down.dat"), vdd)
    with pytest.raises(ValueError, match=r"vdd must be a positive voltage"):
        upward_threshold(case("a_up.dat"), vdd)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def expected_output(label):
    _, high, low, width = KNOWN[label]
    return f"ith_high_na = {high:.4f}\nith_low_na = {low:.4f}\nwidth_na = {width:.4f}\n"


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("label", sorted(KNOWN))
def test_main_pair(label, order, capsys):
    vdd = KNOWN[label][0]
    files = [str(path) for path in pair(f"{label}_up.dat", f"{label}_down.dat", order)]
    assert thresholds.main(["--vdd", str(vdd), *files]) == 0
    output = capsys.readouterr()
    assert output.out == expected_output(label)
    assert output.err == ""


def test_main_single(capsys):
    assert thresholds.main(["--vdd", "1.2", str(case("a_up.dat"))]) == 0
    assert capsys.readouterr().out == "ith_high_na = 3.5123\n"


@pytest.mark.parametrize("name, message", BAD_FILES, ids=[name for name, _ in BAD_FILES])
def test_main_bad_file(name, message, capsys):
    assert thresholds.main(["--vdd", "1.2", str(case(name)), str(case("a_down.dat"))]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("thresholds: ")
    assert output.err.endswith("\n")
    assert len(output.err.splitlines()) == 1
    assert re.search(message, output.err)


@pytest.mark.parametrize("argv, message", [
    (["--vdd", "1.2", "a_up.dat", "a_down.dat", "b_up.dat"],  "at most two sweep files"),
    (["a_up.dat", "a_down.dat"],                                "--vdd"),
    (["--vdd", "high", "a_up.dat"],                             "invalid float value"),
], ids=["three_files", "no_vdd", "vdd_not_number"])
def test_main_usage(argv, message, capsys):
    with pytest.raises(SystemExit) as stop:
        thresholds.main(argv)
    assert stop.value.code == 2
    assert message in capsys.readouterr().err


# Runs the module as a shell would, from the package that was imported here.
def run_module(*arguments):
    root = Path(thresholds.__file__).resolve().parent.parent
    environment = dict(os.environ, PYTHONPATH=str(root), PYTHONDONTWRITEBYTECODE="1",
                       OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "measure.thresholds", *arguments],
                          cwd=root, env=environment, capture_output=True, text=True,
                          timeout=60)


def test_module_pair():
    result = run_module("--vdd", "1.2", str(case("a_down.dat")), str(case("a_up.dat")))
    assert (result.returncode, result.stderr) == (0, "")
    assert result.stdout == expected_output("a")


def test_module_bad_file():
    result = run_module("--vdd", "1.2", str(case("a_up.dat")), str(case("cut_mid_row.dat")))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cut_mid_row.dat: last row has no line end, file cut short" in result.stderr


# ---------------------------------------------------------------------------
# Generated cases
# ---------------------------------------------------------------------------

def test_cases_match_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.write_all(tmp_path)

    written = sorted(path.name for path in tmp_path.glob("*.dat"))
    committed = sorted(path.name for path in CASES.glob("*.dat"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name
