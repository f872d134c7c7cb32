# ---------------------------------------------------------------------------
# test_model.py   model equations against worked cases
# ---------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import blocks, channel
from model.channel import Array, Channel, Mirror, ModelError

ROOT = Path(__file__).resolve().parent.parent
NA = 1e-9


def straight_mirror(ratio=1.0, vin=0.0):
    diode = np.linspace(0.5, 8.0, 31) * NA
    return Mirror(diode=diode, copy=ratio * diode, vin=np.full_like(diode, vin))


# ---------------------------------------------------------------------------
# Thresholds
# ---------------------------------------------------------------------------

def test_ideal_array_follows_nominal():
    array = Array.ideal()
    for code in range(channel.CODES):
        assert array.ithresh(code) == pytest.approx(channel.nominal_ithresh(code), rel=1e-12)
    assert array.ithresh(16) == pytest.approx(3.5 * NA)


def test_unit_ratio_gives_ithresh():
    assert channel.ith_high(3.5 * NA, 1.0, 0.0) == pytest.approx(3.5 * NA)
    model = Channel(array=Array.ideal(), mirror=straight_mirror())
    assert model.ith_high(16) == pytest.approx(3.5 * NA, rel=1e-9)


def test_ratio_two_halves():
    assert channel.ith_high(3.5 * NA, 2.0, 0.0) == pytest.approx(1.75 * NA)
    model = Channel(array=Array.ideal(), mirror=straight_mirror(ratio=2.0))
    assert model.ith_high(16) == pytest.approx(1.75 * NA, rel=1e-9)
    assert model.ith_low(16) == pytest.approx(0.75 * NA, rel=1e-9)


def test_shunt_and_leakage_lower_ith_high():
    # 0.7 V across 10 GOhm takes 70 pA; 20 pA returned into n0 at ratio 1
    assert channel.ith_high(3.5 * NA, 1.0, 0.7) == pytest.approx(3.43 * NA)
    assert channel.ith_high(3.5 * NA, 1.0, 0.0, leakage=20e-12) == pytest.approx(3.48 * NA)
    model = Channel(array=Array.ideal(), mirror=straight_mirror(vin=0.7), leakage=20e-12)
    assert model.ith_high(16) == pytest.approx(3.41 * NA, rel=1e-9)


def test_width():
    assert channel.ith_low(3.5 * NA, 2.0 * NA, 1.0, 0.0) == pytest.approx(1.5 * NA)
    assert channel.ith_low(3.5 * NA, 2.0 * NA, 1.0, 0.0, feedback=0.9) == pytest.approx(1.7 * NA)


def test_off_bits_and_base_halves():
    array = Array(base_low=2.4 * NA, base_high=2.5 * NA, on=(1, 2, 4, 8, 16), off=(0.1,) * 5)
    assert array.ithresh(15) == pytest.approx(2.4 * NA + 15 + 0.1)
    assert array.ithresh(16) == pytest.approx(2.5 * NA + 16 + 0.4)
    with pytest.raises(ModelError):
        array.ithresh(32)


def test_mirror_outside_sweep_fails():
    with pytest.raises(ModelError):
        straight_mirror().at_copy(20 * NA)


def test_m3_at_the_sink_fails():
    model = Channel(array=Array.ideal(), mirror=straight_mirror(), m3=3 * NA)
    with pytest.raises(ModelError):
        model.ith_high(16)


# ---------------------------------------------------------------------------
# Trim
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset", np.linspace(-0.4, 0.4, 9))
def test_ideal_search_within_half_step(offset):
    step = channel.LSB_A
    curve = [channel.nominal_ithresh(code) + offset * step for code in range(channel.CODES)]
    code = channel.ideal_code(curve)
    assert abs(curve[code] - channel.TARGET_A) <= step / 2 * (1 + 1e-9)
    assert channel.step_at(curve, code) == pytest.approx(step)


def test_searches_known_codes():
    curve = [channel.nominal_ithresh(code) for code in range(channel.CODES)]
    assert channel.ideal_code(curve, 3.52 * NA) == 16
    assert channel.sar_code(curve, 3.52 * NA) == 16
    assert channel.ideal_code(curve, 3.55 * NA) == 17
    assert channel.sar_code(curve, 3.55 * NA) == 16
    assert channel.sar_code(curve, 2.4 * NA) == 0
    assert channel.sar_code(curve, 5.0 * NA) == 31


def test_sar_lands_on_last_code_below():
    rng = np.random.default_rng(7)
    for _ in range(50):
        curve = np.cumsum(rng.uniform(0.5, 1.5, channel.CODES)) * channel.LSB_A + 2.0 * NA
        code = channel.sar_code(list(curve))
        below = [c for c in range(channel.CODES) if curve[c] < channel.TARGET_A]
        assert code == (max(below) if below else 0)


def test_error_pct():
    assert channel.error_pct(3.57 * NA) == pytest.approx(2.0)
    assert channel.error_pct(3.43 * NA) == pytest.approx(-2.0)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def one_pole(density, pole, gain):
    frequency = np.logspace(-2, 7, 1801)
    shape = gain / np.sqrt(1 + (frequency / pole) ** 2)
    return frequency, density * shape, shape


def test_white_noise_over_one_pole():
    density, pole = 4.7e-14, 1.6e3
    frequency, output, gain = one_pole(density, pole, gain=1e7)
    expected = density * math.sqrt(math.pi / 2 * pole)
    assert channel.white_noise_rms(density, pole) == pytest.approx(expected)
    assert channel.input_noise_rms(frequency, output, gain) == pytest.approx(expected, rel=2e-3)
    assert channel.pole_frequency(frequency, gain) == pytest.approx(pole, rel=1e-3)


def test_noise_scales_with_density_not_gain():
    first = channel.input_noise_rms(*one_pole(1e-14, 1e3, gain=1e6))
    second = channel.input_noise_rms(*one_pole(2e-14, 1e3, gain=5e7))
    assert second == pytest.approx(2 * first, rel=1e-6)


def test_noise_bad_input_fails():
    frequency, output, gain = one_pole(1e-14, 1e3, gain=1e6)
    output[100] = np.nan
    with pytest.raises(ModelError):
        channel.input_noise_rms(frequency, output, gain)
    with pytest.raises(ModelError):
        channel.pole_frequency(frequency[:10], gain[:10])


# ---------------------------------------------------------------------------
# M3 probe of the fold deck
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("netlist, device", [
    ("build/netlist/dh_core.spice",   "xm3_1"),
    ("build/extracted/dh_core.spice", "x87"),
], ids=["schematic", "extracted"])
def test_m3_probe_by_pins(netlist, device):
    assert blocks.m3_probe(ROOT / netlist) == f"@n.xcore.{device}.nsg13_lv_nmos[ids]"


def test_m3_probe_through_include(tmp_path):
    top = tmp_path / "cells.spice"
    top.write_text(f'* cells\n.include "{ROOT / "build/extracted/dh_core.spice"}"\n')
    assert blocks.m3_probe(top) == "@n.xcore.x87.nsg13_lv_nmos[ids]"


def test_m3_probe_missing_fails(tmp_path):
    top = tmp_path / "cells.spice"
    top.write_text(".subckt dh_core vdd vss core_i n0 nfb outp\n.ends dh_core\n")
    with pytest.raises(ModelError, match="no NMOS from outp"):
        blocks.m3_probe(top)


# ---------------------------------------------------------------------------
# Planted fault: 2:1 copy in in_mirror
# ---------------------------------------------------------------------------

FOLD_V = 0.4
SKIP = shutil.ignore_patterns(".git", "build", "__pycache__", "*.pyc")


def kit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
    models = pdk / "libs.tech/ngspice/models/cornerMOSlv.lib"
    osdi = pdk / "libs.tech/ngspice/osdi"
    assert models.is_file(), f"kit models not found at {models}"
    folder.mkdir()
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi {osdi / 'psp103.osdi'}\n"
        f"osdi {osdi / 'psp103_nqs.osdi'}\n")
    header = folder / "header.spice"
    header.write_text(f".lib {models} mos_tt\n.temp 27\n.param vdd=1.2\n")
    return header


def mirror_ith_high(folder, header, netlist):
    folder.mkdir()
    mirror = blocks.mirror(folder, header, netlist, FOLD_V, timeout=120)
    return Channel(array=Array.ideal(), mirror=mirror).ith_high(channel.MID_CODE)


def test_in_mirror_fault_halves_ith_high(tmp_path, monkeypatch):
    netlist = ROOT / "build/netlist/in_mirror.spice"
    assert netlist.is_file(), f"{netlist} missing; run make netlists"
    header = kit(tmp_path / "kit")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "kit"))

    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=SKIP)
    patch = ROOT / "tests/faults/in_mirror_copy.patch"
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(patch)],
                             cwd=copy, capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    built = subprocess.run(["make", "--no-print-directory", "netlists"], cwd=copy,
                           capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stdout + built.stderr

    clean = mirror_ith_high(tmp_path / "clean", header, netlist)
    faulted = mirror_ith_high(tmp_path / "faulted", header, copy / "build/netlist/in_mirror.spice")
    assert 3.2 * NA < clean < 3.6 * NA
    assert 0.4 < faulted / clean < 0.6
