# ---------------------------------------------------------------------------
# test_dnl.py   tests of the Ithresh MSB step measurement
# ---------------------------------------------------------------------------

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import dnl
from measure.dnl import linearity
from measure.folds import FoldGap, NoFold
from measure.thresholds import SweepError

CASES = Path(__file__).resolve().parent / "cases"
DNL = CASES / "dnl"
CODES = (0, 15, 16, 31)

# Typed in again rather than imported from make_dnl_cases.py, so that a slip
# in the generator cannot move the answer along with the data. Set a has an
# MSB step of 1.3 average steps, set b one of 0.75.
KNOWN = {
    #      vdd     code 0   code 15  code 16   code 31   step     msb      (V, nA, LSB)
    "a": (1.20,    2.3312,  3.2222,  3.30033,  4.1943,   0.0601,  0.30),
    "b": (1.08,    2.1142,  3.0443,  3.0902,   4.0114,   0.0612, -0.25),
}

# The records are exact under linear interpolation, so only rounding is
# allowed for. Codes 15 and 16 swapped in set a read -2.3 LSB, and a factor
# of 2 in the average step reads -0.35 LSB.
TOLERANCE = 1e-6


def near(value):
    return pytest.approx(value, abs=TOLERANCE)


# Copies a set into a fresh folder. Sources maps a code to the code whose
# record it takes, and replace maps a code to a lone record in dnl/.
def folder_of(tmp_path, label, sources=None, replace=None):
    folder = tmp_path / label
    folder.mkdir()
    for code in CODES:
        source = DNL / label / f"dnl_code{(sources or {}).get(code, code)}.dat"
        shutil.copy(source, folder / f"dnl_code{code}.dat")
    for code, name in (replace or {}).items():
        shutil.copy(DNL / name, folder / f"dnl_code{code}.dat")
    return folder


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("label", sorted(KNOWN))
def test_known_thresholds(label):
    vdd, *thresholds = KNOWN[label][:5]
    result = linearity(DNL / label, vdd)
    assert tuple(result) == tuple(near(value) for value in thresholds)


@pytest.mark.parametrize("label", sorted(KNOWN))
def test_known_step_and_msb(label):
    vdd, step, msb = KNOWN[label][0], *KNOWN[label][5:]
    result = linearity(DNL / label, vdd, 0.001)
    assert result.step_lsb_na == near(step)
    assert result.msb_step_lsb == near(msb)


def test_known_figures():
    vdd, *values = KNOWN["b"]
    figures = linearity(DNL / "b", vdd).figures()
    assert list(figures) == ["ith_code0_na", "ith_code15_na", "ith_code16_na",
                             "ith_code31_na", "step_lsb_na", "msb_step_lsb"]
    assert list(figures.values()) == [near(value) for value in values]


# ---------------------------------------------------------------------------
# Records swapped between codes
# ---------------------------------------------------------------------------

def test_swapped_msb_pair(tmp_path):
    folder = folder_of(tmp_path, "a", sources={15: 16, 16: 15})
    result = linearity(folder, KNOWN["a"][0])
    assert result.ith_code15_na == near(3.30033)
    assert result.ith_code16_na == near(3.2222)
    assert result.step_lsb_na == near(0.0601)
    assert result.msb_step_lsb == near(-2.3)


# A step of zero or less has no meaning as an LSB and would divide by zero.
@pytest.mark.parametrize("sources, message", [
    ({0: 31, 31: 0},  r"Ith,high at code 31 \(2\.3312 nA\) is not above code 0 \(4\.1943 nA\)"),
    ({31: 0},         r"Ith,high at code 31 \(2\.3312 nA\) is not above code 0 \(2\.3312 nA\)"),
], ids=["ends_swapped", "ends_equal"])
def test_step_not_positive(sources, message, tmp_path):
    folder = folder_of(tmp_path, "a", sources=sources)
    with pytest.raises(SweepError, match=message):
        linearity(folder, KNOWN["a"][0])


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("code", CODES)
def test_missing_record(code, tmp_path):
    folder = folder_of(tmp_path, "a")
    (folder / f"dnl_code{code}.dat").unlink()
    with pytest.raises(SweepError, match=rf"dnl_code{code}\.dat: cannot read file"):
        linearity(folder, KNOWN["a"][0])


def test_missing_folder(tmp_path):
    with pytest.raises(SweepError, match=r"absent: no such folder"):
        linearity(tmp_path / "absent", 1.2)


def test_garbled_record(tmp_path):
    folder = folder_of(tmp_path, "a", replace={16: "garbled.dat"})
    with pytest.raises(SweepError, match=r"dnl_code16\.dat: line 26 has a non-numeric field: "
                                         r"'3\.27500000e-O9 "):
        linearity(folder, KNOWN["a"][0])


def test_record_without_fold(tmp_path):
    folder = folder_of(tmp_path, "a", replace={31: "no_fold.dat"})
    with pytest.raises(NoFold, match=r"dnl_code31\.dat: no fold, out stays low to the last point"):
        linearity(folder, KNOWN["a"][0])


# The records step by 1 pA at the fold, so a smaller step refuses them.
def test_step_larger_than_given():
    with pytest.raises(FoldGap, match=r"dnl_code0\.dat: the points about the fold lie 1 pA "
                                      r"apart, more than the 0\.5 pA step"):
        linearity(DNL / "a", KNOWN["a"][0], 0.0005)


# A record in 2 pA steps is refused at the default step and read at 2 pA.
def test_default_step(tmp_path):
    folder = folder_of(tmp_path, "a", replace={0: "wide_steps.dat"})
    with pytest.raises(FoldGap, match=r"dnl_code0\.dat: the points about the fold lie 2 pA "
                                      r"apart, more than the 1 pA step"):
        linearity(folder, KNOWN["a"][0])
    assert linearity(folder, KNOWN["a"][0], 0.002).ith_code0_na == near(2.3314)


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_bad_vdd(vdd):
    with pytest.raises(ValueError, match=r"vdd must be a positive voltage"):
        linearity(DNL / "a", vdd)


@pytest.mark.parametrize("step_na", [0.0, -0.001, float("inf")])
def test_bad_step(step_na):
    with pytest.raises(ValueError, match=r"step must be a positive current"):
        linearity(DNL / "a", KNOWN["a"][0], step_na)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def expected_output(label):
    _, code0, code15, code16, code31, step, msb = KNOWN[label]
    return (f"ith_code0_na = {code0:.4f}\nith_code15_na = {code15:.4f}\n"
            f"ith_code16_na = {code16:.4f}\nith_code31_na = {code31:.4f}\n"
            f"step_lsb_na = {step:.5f}\nmsb_step_lsb = {msb:.4f}\n")


def check_error(code, output, message):
    assert code == 1
    assert output.out == ""
    assert output.err.startswith("dnl: ")
    assert len(output.err.splitlines()) == 1
    assert re.search(message, output.err)


@pytest.mark.parametrize("step", [[], ["--step", "0.001"]], ids=["default_step", "step_given"])
@pytest.mark.parametrize("label", sorted(KNOWN))
def test_main(label, step, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert dnl.main([str(DNL / label), "--vdd", str(KNOWN[label][0]), *step]) == 0
    output = capsys.readouterr()
    assert output.out == expected_output(label)
    assert output.err == ""


def test_main_supply_from_environment(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(KNOWN["b"][0]))
    assert dnl.main([str(DNL / "b")]) == 0
    assert capsys.readouterr().out == expected_output("b")


@pytest.mark.parametrize("argv, environment, message", [
    ([],                     None,   r"dnl: no supply given: pass --vdd or set SIGNOFF_VDD"),
    (["--vdd", "high"],      None,   r"dnl: supply 'high' is not a number"),
    ([],                     "1,2",  r"dnl: supply '1,2' is not a number"),
    (["--step", "fine"],     "1.2",  r"dnl: argument --step: invalid float value: 'fine'"),
    (["--step", "0"],        "1.2",  r"dnl: step must be a positive current, got 0\.0"),
    (["--step", "0.0005"],   "1.2",  r"dnl: \S+dnl_code0\.dat: the points about the fold lie 1 pA "
                                     r"apart, more than the 0\.5 pA step"),
    (["--depth", "2"],       "1.2",  r"dnl: unrecognized arguments: --depth 2"),
], ids=["no_supply", "vdd_not_number", "environment_not_number", "step_not_number",
        "step_zero", "step_too_small", "unknown_option"])
def test_main_bad_arguments(argv, environment, message, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    if environment is not None:
        monkeypatch.setenv("SIGNOFF_VDD", environment)
    assert dnl.main([str(DNL / "a"), *argv]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert re.fullmatch(message + "\n", output.err)


@pytest.mark.parametrize("replace, message", [
    ({15: "garbled.dat"},     r"dnl_code15\.dat: line 26 has a non-numeric field"),
    ({31: "no_fold.dat"},     r"dnl_code31\.dat: no fold, out stays low"),
    ({0: "wide_steps.dat"},   r"dnl_code0\.dat: the points about the fold lie 2 pA apart, "
                              r"more than the 1 pA step"),
], ids=["garbled", "no_fold", "wide_steps"])
def test_main_bad_record(replace, message, tmp_path, capsys):
    folder = folder_of(tmp_path, "a", replace=replace)
    code = dnl.main([str(folder), "--vdd", "1.2"])
    check_error(code, capsys.readouterr(), message)


def test_main_missing_record(tmp_path, capsys):
    folder = folder_of(tmp_path, "a")
    (folder / "dnl_code15.dat").unlink()
    code = dnl.main([str(folder), "--vdd", "1.2"])
    check_error(code, capsys.readouterr(), r"dnl_code15\.dat: cannot read file")


# Runs the module as the sign-off post does, from the package imported here.
def run_module(folder, vdd, *arguments):
    root = Path(dnl.__file__).resolve().parent.parent
    environment = dict(os.environ, PYTHONPATH=str(root), PYTHONDONTWRITEBYTECODE="1",
                       OPENBLAS_NUM_THREADS="1", SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, "-m", "measure.dnl", str(folder), *arguments],
                          cwd=root, env=environment, capture_output=True, text=True,
                          timeout=60)


def test_module():
    result = run_module(DNL / "a", KNOWN["a"][0])
    assert (result.returncode, result.stderr) == (0, "")
    assert result.stdout == expected_output("a")


def test_module_step():
    result = run_module(DNL / "b", KNOWN["b"][0], "--step", "0.001")
    assert (result.returncode, result.stderr) == (0, "")
    assert result.stdout == expected_output("b")


def test_module_missing_record(tmp_path):
    folder = folder_of(tmp_path, "a")
    (folder / "dnl_code31.dat").unlink()
    result = run_module(folder, KNOWN["a"][0])
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("dnl: ")
    assert "dnl_code31.dat: cannot read file" in result.stderr


# ---------------------------------------------------------------------------
# Generated cases
# ---------------------------------------------------------------------------

def test_cases_match_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("make_dnl_cases", CASES / "make_dnl_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.write_all(tmp_path)

    written = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*.dat"))
    committed = sorted(str(path.relative_to(DNL)) for path in DNL.rglob("*.dat"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_bytes() == (DNL / name).read_bytes(), name
