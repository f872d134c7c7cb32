# ---------------------------------------------------------------------------
# test_sar_cosim.py   sar_trim search through d_cosim in ngspice
# ---------------------------------------------------------------------------

import functools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
DECK    = ROOT / "tests" / "cosim" / "sar_cosim.cir"
LIBRARY = ROOT / "build" / "cosim" / "sar_trim_cosim.so"

CLOCK_PERIOD  = 1 / 4096
RESET_CYCLES  = 4
APPLY_CYCLES  = 24
TRIALS        = 5
TRIAL_CYCLES  = RESET_CYCLES + APPLY_CYCLES
EDGE_SLACK    = 5e-6
RUN_LIMIT     = 60

THRESHOLDS    = list(range(33))
TIMED         = [0, 19, 31]

RESULTS = ["code", "done", "apply_end", "first_edge", "apply_rise1", "apply_fall1",
           "apply_rise5", "apply_fall5", "done_rise", "code_spread"]

# ngspice exits with status 0 when d_cosim cannot load its library or a
# measurement fails, so the log is searched for both.
FAILURE = re.compile(r"Error|failed|Cannot open shared library")
RESULT  = re.compile(r"^(\w+) = (\S*)$")


def cycles(count):
    return pytest.approx(count * CLOCK_PERIOD, abs=EDGE_SLACK)


@functools.cache
def run_deck(threshold):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY.relative_to(ROOT)} is missing, run make cosim")

    run = subprocess.run(
        ["ngspice", "-b", "-D", f"threshold={threshold}", str(DECK.relative_to(ROOT))],
        cwd=ROOT, capture_output=True, text=True, timeout=RUN_LIMIT,
    )
    log = run.stdout + run.stderr
    if run.returncode != 0:
        pytest.fail(f"ngspice exited with {run.returncode}\n{log}")
    problems = [line for line in log.splitlines() if FAILURE.search(line)]
    if problems:
        pytest.fail("ngspice reported:\n" + "\n".join(problems))

    values = {}
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if match and match.group(1) in RESULTS:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pytest.fail(f"unparsed result line: {line!r}")
    missing = [name for name in RESULTS if name not in values]
    if missing:
        pytest.fail(f"results missing from the ngspice log: {missing}\n{log}")
    return values


# ---------------------------------------------------------------------------
# Landed code
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", THRESHOLDS)
def test_landed_code(threshold):
    result = run_deck(threshold)
    assert result["code"] == max(threshold - 1, 0)
    assert result["done"] == 1


@pytest.mark.parametrize("threshold", THRESHOLDS)
def test_code_held_while_applied(threshold):
    assert run_deck(threshold)["code_spread"] == 0


# ---------------------------------------------------------------------------
# Search timing
# ---------------------------------------------------------------------------

# first_edge is the clock edge that sees start, so every later edge of the
# search sits a whole number of cycles after it.
@pytest.mark.parametrize("threshold", TIMED)
def test_search_timing(threshold):
    result = run_deck(threshold)
    start = result["first_edge"]

    assert result["apply_rise1"] - start == cycles(RESET_CYCLES)
    assert result["apply_fall1"] - result["apply_rise1"] == cycles(APPLY_CYCLES)
    assert result["apply_rise5"] - start == cycles((TRIALS - 1) * TRIAL_CYCLES + RESET_CYCLES)
    assert result["apply_fall5"] - start == cycles(TRIALS * TRIAL_CYCLES)
    assert result["apply_fall5"] - start == pytest.approx(34e-3, abs=0.5e-3)


@pytest.mark.parametrize("threshold", TIMED)
def test_done_after_last_trial(threshold):
    result = run_deck(threshold)
    assert result["done_rise"] == pytest.approx(result["apply_fall5"], abs=EDGE_SLACK)
    assert result["apply_end"] == 0
