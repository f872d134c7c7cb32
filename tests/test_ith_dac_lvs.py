# ---------------------------------------------------------------------------
# test_ith_dac_lvs.py   the reduced LVS of ith_dac, and its planted slip
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
RC     = "/opt/pdk/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
DRAWN  = ROOT / "build" / "netlist" / "ith_dac_drawn.spice"
SLIP   = ROOT / "tests" / "faults" / "ith_dac_layout.patch"

sys.path.insert(0, str(ROOT / "layout"))

from ith_dac_lvs import Mos, reduce  # noqa: E402

PORTS = ["d", "g", "s", "b"]


def nmos(d, g, s, w=1600, l=130, b="b"):
    return Mos(d, g, s, b, "sg13_lv_nmos", w, l)


def canon(devices):
    """Devices as a sorted list, drain and source in either order."""
    return sorted((one.model, *sorted((one.d, one.s)), one.g, one.b, one.w_nm, one.l_nm) for one in devices)


# ---------------------------------------------------------------------------
# Reduction, hand-worked cases
# ---------------------------------------------------------------------------

def test_series_chain_becomes_one_device():
    chain = [nmos("d", "g", "x1"), nmos("x1", "g", "x2"), nmos("s", "g", "x2")]
    assert canon(reduce(chain, PORTS)) == canon([nmos("d", "g", "s", l=390)])


def test_node_with_a_gate_on_it_is_kept():
    devices = [nmos("d", "g", "x1"), nmos("x1", "g", "s"), nmos("s", "x1", "d")]
    assert canon(reduce(devices, PORTS)) == canon(devices)


def test_node_that_is_a_port_is_kept():
    devices = [nmos("d", "g", "s"), nmos("s", "g", "b")]
    assert canon(reduce(devices, PORTS)) == canon(devices)


def test_series_needs_one_width_and_gate():
    widths = [nmos("d", "g", "x1", w=1600), nmos("x1", "g", "s", w=800)]
    gates = [nmos("d", "g", "x1"), nmos("x1", "d", "s")]
    assert canon(reduce(widths, PORTS)) == canon(widths)
    assert canon(reduce(gates, PORTS)) == canon(gates)


def test_parallel_strips_add_width():
    strips = [nmos("d", "g", "a1"), nmos("a1", "g", "s"), nmos("s", "g", "b1"), nmos("b1", "g", "d")]
    assert canon(reduce(strips, PORTS)) == canon([nmos("d", "g", "s", w=3200, l=260)])


def test_strips_of_other_length_stay_apart():
    strips = [nmos("d", "g", "a1"), nmos("a1", "g", "s"), nmos("d", "g", "s")]
    assert canon(reduce(strips, PORTS)) == canon([nmos("d", "g", "s", l=260), nmos("d", "g", "s")])


# ---------------------------------------------------------------------------
# The drawn array and the planted slip
# ---------------------------------------------------------------------------

def magic(folder, script, **env):
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", RC, script], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
                          env={**os.environ, **env})


def draw_and_compare(folder):
    """Draw ith_dac in folder, extract it and run the reduced LVS; returns the run."""
    (folder / "build" / "layout").mkdir(parents=True)
    draw = magic(folder, "layout/ith_dac.tcl")
    assert (folder / "build" / "layout" / "ith_dac.gds").is_file(), draw.stdout + draw.stderr
    out = folder / "lvs"
    out.mkdir()
    extract = magic(folder, "layout/extract_flat.tcl", CELL="ith_dac", FOLDER=str(out))
    assert (out / "ith_dac.spice").is_file(), extract.stdout + extract.stderr
    return subprocess.run([sys.executable, "layout/ith_dac_lvs.py", str(out / "ith_dac.spice"), str(DRAWN),
                           str(out)], cwd=folder, capture_output=True, text=True, timeout=900)


@pytest.fixture
def copy(tmp_path):
    if not DRAWN.is_file():
        pytest.fail(f"{DRAWN} missing; run make netlists")
    shutil.copytree(ROOT / "layout", tmp_path / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path


def test_drawn_array_matches(copy):
    run = draw_and_compare(copy)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "ith_dac_lvs: MATCH" in run.stdout


def test_planted_slip_is_caught(copy):
    assert SLIP.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch", "-i", str(SLIP)],
                   cwd=copy, check=True, capture_output=True)
    run = draw_and_compare(copy)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "MISMATCH" in run.stdout and "Property errors were found" in run.stdout
