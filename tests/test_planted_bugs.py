# ---------------------------------------------------------------------------
# test_planted_bugs.py   planted measurement bugs must fail the tests
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
HEADER = "Deliberate test bug"

# Each bug must be caught by the tests aimed at it, not only by some failure
# elsewhere. An entry is a test function, or one node id with its brackets.
CATCHERS = {
    #  patch                  tests that must fail
    "swapped_thresholds":  ["test_hysteresis_known[a-up_first]",
                            "test_hysteresis_known[b-down_first]"],
    "edge_inverted":       ["test_hysteresis_known", "test_wrong_edge"],
    "edge_unchecked":      ["test_wrong_edge[falling_up-up_first]",
                            "test_wrong_edge[rising_down-down_first]"],
    "factor_two":          ["test_hysteresis_known", "test_upward_threshold_known"],
    "cut_accepted":        ["test_bad_file[cut_mid_number.dat]",
                            "test_bad_file[cut_mid_row.dat]"],
    "garbled_skipped":     ["test_bad_file[garbled_token.dat]",
                            "test_bad_file[garbled_columns.dat]"],
    "nan_accepted":        ["test_bad_file[nan.dat]"],
    "order_assumed":       ["test_hysteresis_known[a-down_first]", "test_orders_agree"],
    "fixed_level":         ["test_hysteresis_known[b-up_first]",
                            "test_upward_threshold_known[b]"],
}

FOLD_CATCHERS = {
    #  patch                  tests that must fail
    "gap_unchecked":       ["test_bad_record[fold_gap.dat]",
                            "test_bad_record_in_pair[fold_gap.dat-down_first]"],
    "approach_unchecked":  ["test_bad_record[fold_coarse.dat]", "test_fine_approach_short"],
    "count_unchecked":     ["test_bad_record[fold_two_folds.dat]"],
    "read_late":           ["test_fold_known", "test_folds_known"],
    "direction_unchecked": ["test_bad_record[fold_wrong_direction.dat]", "test_wrong_direction"],
    "factor_two":          ["test_fold_known", "test_folds_known"],
    "band_unchecked":      ["test_bad_record[fold_in_band.dat]"],
    "start_unchecked":     ["test_bad_record[fold_wrong_start.dat]",
                            "test_wrong_direction_in_pair"],
    "swapped_thresholds":  ["test_folds_known[a-up_first]",
                            "test_folds_known[b-down_first]"],
    "order_assumed":       ["test_folds_known[a-down_first]", "test_orders_agree"],
    "fixed_level":         ["test_fold_known[b-up]", "test_fold_known[b-down]"],
}

# Fold bugs that the tests do not catch yet, each with the reason. These run
# as expected failures, so that one caught later must move to FOLD_CATCHERS.
FOLD_MISSED = {
    #  patch                  reason
}


def patch_files(prefix="measure_"):
    return sorted(FAULTS.glob(f"{prefix}*.patch"))


def fault_name(path):
    return path.stem.split("_", 1)[1]


def fold_cases():
    cases = []
    for path in patch_files("fold_"):
        reason = FOLD_MISSED.get(fault_name(path))
        marks = pytest.mark.xfail(reason=reason, strict=True) if reason else ()
        cases.append(pytest.param(path, id=fault_name(path), marks=marks))
    return cases


# ---------------------------------------------------------------------------
# Copy and run
# ---------------------------------------------------------------------------

def make_copy(folder, tests="test_thresholds.py"):
    skip = shutil.ignore_patterns("__pycache__", "*.pyc")
    shutil.copytree(ROOT / "measure", folder / "measure", ignore=skip)
    shutil.copytree(ROOT / "tests" / "cases", folder / "tests" / "cases", ignore=skip)
    shutil.copy2(ROOT / "tests" / tests, folder / "tests")
    return folder


# The copy is run from its own folder with only itself on PYTHONPATH, so the
# product package cannot be imported by mistake. PYTEST_ variables of this
# session are dropped because they would change the inner run.
def run_tests(folder, tests="test_thresholds.py"):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("PYTEST_")}
    environment.update(PYTHONPATH=str(folder), PYTHONDONTWRITEBYTECODE="1",
                       OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    result = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-rf", "-p", "no:cacheprovider",
         "--rootdir", str(folder), f"tests/{tests}"],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    failed = re.findall(rf"^FAILED tests/{re.escape(tests)}::(\S+)", result.stdout, re.M)
    return result, failed


def caught_by(catcher, failed):
    if "[" in catcher:
        return catcher in failed
    return any(test.split("[")[0] == catcher for test in failed)


def check_caught(path, folder, module, tests, catchers):
    target = folder / "measure" / module
    original = target.read_bytes()

    applied = subprocess.run(
        ["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
         "-i", str(path)],
        cwd=folder, capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, f"{path.name} does not apply:\n{applied.stdout}{applied.stderr}"
    assert target.read_bytes() != original, f"{path.name} left {module} unchanged"

    # Exit code 1 means tests ran and failed. Any other code (usage error,
    # collection error, crash) does not show that the bug was caught.
    result, failed = run_tests(folder, tests)
    assert result.returncode == 1, result.stdout + result.stderr
    assert failed, result.stdout
    missed = [catcher for catcher in catchers if not caught_by(catcher, failed)]
    assert not missed, f"{path.name} passed {missed}"


# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

def test_faults_listed():
    assert patch_files(), f"no measure_*.patch in {FAULTS}"
    assert sorted(fault_name(path) for path in patch_files()) == sorted(CATCHERS)


@pytest.mark.parametrize("path", patch_files(), ids=fault_name)
def test_fault_header(path):
    first = path.read_text().splitlines()[0]
    assert first.startswith(HEADER), f"{path.name} begins {first!r}"


def test_clean_copy_passes(tmp_path):
    result, failed = run_tests(make_copy(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^\d+ passed in ", result.stdout.splitlines()[-1])
    assert not failed


@pytest.mark.parametrize("path", patch_files(), ids=fault_name)
def test_fault_caught(path, tmp_path):
    check_caught(path, make_copy(tmp_path), "thresholds.py", "test_thresholds.py",
                 CATCHERS[fault_name(path)])


# ---------------------------------------------------------------------------
# Fold tests
# ---------------------------------------------------------------------------

def test_fold_faults_listed():
    names = sorted(fault_name(path) for path in patch_files("fold_"))
    assert names, f"no fold_*.patch in {FAULTS}"
    assert not set(FOLD_CATCHERS) & set(FOLD_MISSED)
    assert names == sorted([*FOLD_CATCHERS, *FOLD_MISSED])


@pytest.mark.parametrize("path", patch_files("fold_"), ids=fault_name)
def test_fold_fault_header(path):
    first = path.read_text().splitlines()[0]
    assert first.startswith(HEADER), f"{path.name} begins {first!r}"


def test_fold_clean_copy_passes(tmp_path):
    result, failed = run_tests(make_copy(tmp_path, "test_folds.py"), "test_folds.py")
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^\d+ passed in ", result.stdout.splitlines()[-1])
    assert not failed


@pytest.mark.parametrize("path", fold_cases())
def test_fold_fault_caught(path, tmp_path):
    check_caught(path, make_copy(tmp_path, "test_folds.py"), "folds.py", "test_folds.py",
                 FOLD_CATCHERS.get(fault_name(path), []))

