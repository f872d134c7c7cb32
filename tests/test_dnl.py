# ---------------------------------------------------------------------------
# test_dnl.py   tests of the Ithresh MSB step measurement
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import dnl
from measure.dnl import linearity
from measure.thresholds import SweepError

CODES = (0, 15, 16, 31)

# Edges in nA for codes 0, 15, 16 and 31, and the answers typed in by hand.
# Case a has a small negative MSB error, case b a large positive one.
EDGES = {
    #      vdd     code 0   code 15  code 16  code 31   (V, nA)
    "a": (1.20,    2.3312,  3.1868,  3.2391,  4.0977),
    "b": (1.08,    2.1143,  3.0126,  3.1517,  4.0088),
}
KNOWN = {
    #      step_lsb_na   msb_step_lsb
    "a": (0.0569839,     -0.0821964),
    "b": (0.0611129,      1.2761151),
}
TOLERANCE = 1e-6

# ---------------------------------------------------------------------------
# Synthetic sweeps
# ---------------------------------------------------------------------------

# As the bench writes them: the slow part of the ramp from 1 nA below the
# edge, in steps of 12.5 pA (50 us at 0.25 nA/ms) up to 50.3 pA below the
# edge, then in fine steps, as the time step shrinks toward the flip. Out is
# a linear ramp centred on the edge, three fine steps wide, with rails
# symmetric about vdd/2, so linear interpolation at vdd/2 returns the edge
# exactly.
START  = 1.0
COARSE = 0.0125
FINE   = 0.002
BELOW  = 0.0503
ABOVE  = 0.0801
RAMP   = 0.006
RAIL   = 0.004


def grid(edge, below=BELOW, above=ABOVE, start=START):
    knee = edge - below
    steps = int(np.ceil((start - below) / COARSE))
    points = int(np.ceil((below + above) / FINE))
    approach = np.linspace(edge - start, knee, steps + 1)
    window = knee + FINE * np.arange(1, points + 1)
    return np.concatenate([approach, window])


def ramp(current, edge, vdd):
    fraction = np.clip((current - edge) / RAMP + 0.5, 0.0, 1.0)
    return RAIL + (vdd - 2 * RAIL) * fraction


# ngspice prints every value as "% .8e" followed by one space, and the scale
# (the sweep index here) is repeated before each vector.
def sweep_text(current_na, out):
    lines = []
    for index, (current, value) in enumerate(zip(current_na * 1e-9, out)):
        lines.append("".join(f"{field: .8e} " for field in (index, current, index, value)) + "\n")
    return "".join(lines)


def write_sweep(folder, code, edge, vdd, **window):
    current = grid(edge, **window)
    path = folder / f"dnl_code{code}.dat"
    path.write_text(sweep_text(current, ramp(current, edge, vdd)))
    return path


def write_case(folder, label, order=CODES):
    vdd, *edges = EDGES[label]
    for code, edge in zip(order, edges):
        write_sweep(folder, code, edge, vdd)
    return vdd


def near(value):
    return pytest.approx(value, abs=TOLERANCE)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("label", sorted(EDGES))
def test_known_edges(label, tmp_path):
    vdd = write_case(tmp_path, label)
    result = linearity(tmp_path, vdd)
    assert tuple(result) == tuple(near(edge) for edge in EDGES[label][1:])


@pytest.mark.parametrize("label", sorted(EDGES))
def test_known_step_and_msb(label, tmp_path):
    vdd = write_case(tmp_path, label)
    result = linearity(tmp_path, vdd)
    step, msb = KNOWN[label]
    assert result.step_lsb_na == near(step)
    assert result.msb_step_lsb == near(msb)


# A straight line has no MSB error, and an MSB step of twice the average
# step is an error of exactly one step. A factor of 2 in the average step
# moves both answers.
@pytest.mark.parametrize("msb_na, expected", [(0.06, 0.0), (0.12, 1.0)],
                         ids=["straight", "double_step"])
def test_msb_scale(msb_na, expected, tmp_path):
    edges = {0: 2.0, 15: 2.9, 16: 2.9 + msb_na, 31: 3.86}
    for code, edge in edges.items():
        write_sweep(tmp_path, code, edge, 1.2)
    result = linearity(tmp_path, 1.2)
    assert result.step_lsb_na == near(0.06)
    assert result.msb_step_lsb == near(expected)


# ---------------------------------------------------------------------------
# Files swapped between codes
# ---------------------------------------------------------------------------

def test_swapped_msb_pair(tmp_path):
    vdd = write_case(tmp_path, "a", order=(0, 16, 15, 31))
    result = linearity(tmp_path, vdd)
    assert result.ith_code15_na == near(3.2391)
    assert result.ith_code16_na == near(3.1868)
    assert result.step_lsb_na == near(0.0569839)
    assert result.msb_step_lsb == near(-1.9178036)


def test_swapped_ends(tmp_path):
    vdd = write_case(tmp_path, "b", order=(31, 15, 16, 0))
    with pytest.raises(SweepError, match=r"Ith,high at code 31 \(2\.1143 nA\) "
                                         r"is not above code 0 \(4\.0088 nA\)"):
        linearity(tmp_path, vdd)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("code", CODES)
def test_missing_file(code, tmp_path):
    vdd = write_case(tmp_path, "a")
    (tmp_path / f"dnl_code{code}.dat").unlink()
    with pytest.raises(SweepError, match=rf"dnl_code{code}\.dat: cannot read file"):
        linearity(tmp_path, vdd)


def test_missing_folder(tmp_path):
    with pytest.raises(SweepError, match=r"absent: no such folder"):
        linearity(tmp_path / "absent", 1.2)


def test_garbled_file(tmp_path):
    vdd = write_case(tmp_path, "a")
    path = tmp_path / "dnl_code16.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[40] = lines[40].replace("e-09", "e-O9", 1)
    path.write_text("".join(lines))
    with pytest.raises(SweepError, match=r"dnl_code16\.dat: line 41 has a non-numeric field"):
        linearity(tmp_path, vdd)


def test_cut_file(tmp_path):
    vdd = write_case(tmp_path, "a")
    path = tmp_path / "dnl_code15.dat"
    path.write_text(path.read_text()[:-7])
    with pytest.raises(SweepError, match=r"dnl_code15\.dat: last row has no line end"):
        linearity(tmp_path, vdd)


def test_window_above_edge(tmp_path):
    vdd = write_case(tmp_path, "a")
    write_sweep(tmp_path, 31, 4.0977, vdd, below=-0.02, above=0.1)
    with pytest.raises(SweepError, match=r"dnl_code31\.dat: the sweep steps by [0-9.]+ pA "
                                         r"at the edge, more than 2\.5 pA"):
        linearity(tmp_path, vdd)


# The fine steps must reach 10 pA below the edge.
@pytest.mark.parametrize("below, refused", [(0.0113, False), (0.0087, True)],
                         ids=["fine_from_11pA", "fine_from_9pA"])
def test_fine_steps_near_edge(below, refused, tmp_path):
    vdd = write_case(tmp_path, "a")
    write_sweep(tmp_path, 15, 3.1868, vdd, below=below)
    if refused:
        with pytest.raises(SweepError, match=r"dnl_code15\.dat: the sweep steps by 1[0-9.]+ pA "
                                             r"at the edge, more than 2\.5 pA"):
            linearity(tmp_path, vdd)
    else:
        assert linearity(tmp_path, vdd).ith_code15_na == near(3.1868)


def test_edge_near_start(tmp_path):
    vdd = write_case(tmp_path, "a")
    write_sweep(tmp_path, 16, 3.2391, vdd, start=0.7)
    with pytest.raises(SweepError, match=r"dnl_code16\.dat: the sweep starts 700\.0 pA below "
                                         r"the edge, less than 800 pA"):
        linearity(tmp_path, vdd)


def test_window_below_edge(tmp_path):
    vdd = write_case(tmp_path, "a")
    write_sweep(tmp_path, 0, 2.3312, vdd, below=0.2, above=-0.1)
    with pytest.raises(SweepError, match=r"dnl_code0\.dat: out never crosses 0\.6 V"):
        linearity(tmp_path, vdd)


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_bad_vdd(vdd, tmp_path):
    write_case(tmp_path, "a")
    with pytest.raises(ValueError, match=r"vdd must be a positive voltage"):
        linearity(tmp_path, vdd)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def expected_output(label):
    _, low, below, above, high = EDGES[label]
    step, msb = KNOWN[label]
    return (f"ith_code0_na = {low:.4f}\nith_code15_na = {below:.4f}\n"
            f"ith_code16_na = {above:.4f}\nith_code31_na = {high:.4f}\n"
            f"step_lsb_na = {step:.5f}\nmsb_step_lsb = {msb:.4f}\n")


@pytest.mark.parametrize("label", sorted(EDGES))
def test_main(label, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    vdd = write_case(tmp_path, label)
    assert dnl.main([str(tmp_path), "--vdd", str(vdd)]) == 0
    output = capsys.readouterr()
    assert output.out == expected_output(label)
    assert output.err == ""


def test_main_supply_from_environment(tmp_path, capsys, monkeypatch):
    vdd = write_case(tmp_path, "b")
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    assert dnl.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out == expected_output("b")


@pytest.mark.parametrize("argv, environment, message", [
    ([],                    None,    r"dnl: no supply given: pass --vdd or set SIGNOFF_VDD"),
    (["--vdd", "high"],     None,    r"dnl: supply 'high' is not a number"),
    ([],                    "1,2",   r"dnl: supply '1,2' is not a number"),
], ids=["no_supply", "vdd_not_number", "environment_not_number"])
def test_main_bad_supply(argv, environment, message, tmp_path, capsys, monkeypatch):
    write_case(tmp_path, "a")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    if environment is not None:
        monkeypatch.setenv("SIGNOFF_VDD", environment)
    assert dnl.main([str(tmp_path), *argv]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert re.fullmatch(message + "\n", output.err)


def test_main_missing_file(tmp_path, capsys):
    vdd = write_case(tmp_path, "a")
    (tmp_path / "dnl_code15.dat").unlink()
    assert dnl.main([str(tmp_path), "--vdd", str(vdd)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("dnl: ")
    assert "dnl_code15.dat: cannot read file" in output.err
    assert len(output.err.splitlines()) == 1


# Runs the module as the sign-off post does, from the package imported here.
def run_module(folder, vdd):
    root = Path(dnl.__file__).resolve().parent.parent
    environment = dict(os.environ, PYTHONPATH=str(root), PYTHONDONTWRITEBYTECODE="1",
                       OPENBLAS_NUM_THREADS="1", SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, "-m", "measure.dnl", str(folder)],
                          cwd=root, env=environment, capture_output=True, text=True,
                          timeout=60)


def test_module(tmp_path):
    vdd = write_case(tmp_path, "a")
    result = run_module(tmp_path, vdd)
    assert (result.returncode, result.stderr) == (0, "")
    assert result.stdout == expected_output("a")


def test_module_missing_file(tmp_path):
    vdd = write_case(tmp_path, "a")
    (tmp_path / "dnl_code31.dat").unlink()
    result = run_module(tmp_path, vdd)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "dnl_code31.dat: cannot read file" in result.stderr
