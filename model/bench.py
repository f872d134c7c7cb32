#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bench.py   model from block runs, against the channel at mid code
# ---------------------------------------------------------------------------

import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import folds  # noqa: E402
from measure.thresholds import SweepError  # noqa: E402
from model import blocks, channel  # noqa: E402
from model.channel import MID_CODE, Channel, ModelError  # noqa: E402

NEEDED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
          "PDK_ROOT", "SPICE_USERINIT_DIR")


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

def build(folder, header, netlist):
    fold = blocks.fold(folder, header, netlist)
    mirror = blocks.mirror(folder, header, netlist, fold.voltage)
    model = Channel(array=fold.array, mirror=mirror, scale=fold.scale, leakage=fold.leakage,
                    iwidth=fold.iwidth, feedback=fold.feedback, m3=fold.m3_near)
    return fold, mirror, model


def trim_figures(model):
    curve = model.curve()
    ideal = channel.ideal_code(curve)
    sar = channel.sar_code(curve)
    return {
        "trim_step_na":        channel.step_at(curve, ideal) * 1e9,
        "ideal_code":          ideal,
        "ideal_error_pct":     channel.error_pct(curve[ideal]),
        "sar_code":            sar,
        "sar_error_pct":       channel.error_pct(curve[sar]),
        "ith_high_code0_na":   curve[0] * 1e9,
        "ith_high_code31_na":  curve[-1] * 1e9,
    }


# The array is built from its stacks read one by one, so every code from 0
# to 31 is checked, where a block run would take one code change each.
def monotonic(model):
    return all(model.ithresh(code + 1) > model.ithresh(code) for code in range(channel.CODES - 1))


def write_curve(path, model):
    with open(path, "w") as out:
        out.write("# code  ithresh_na  ith_high_model_na\n")
        for code, value in enumerate(model.curve()):
            out.write(f"{code:2d}  {model.ithresh(code) * 1e9:.5f}  {value * 1e9:.5f}\n")


def noise_figures(folder, header, netlist, fold, sensor):
    run = blocks.noise(folder, header, netlist, fold.voltage, sensor)
    return {
        "noise_pa_rms":  channel.input_noise_rms(run.frequency, run.output, run.gain) * 1e12,
        "noise_pole_hz": channel.pole_frequency(run.frequency, run.gain),
    }


# ---------------------------------------------------------------------------
# Transistors
# ---------------------------------------------------------------------------

# The whole channel at mid code, Ith,high as the DC fold of the cell
def transistors(folder, vdd):
    folder.mkdir(exist_ok=True)
    code, width = MID_CODE, folds.WIDTH_CODE
    lows, high, _ = folds.settle(folder, os.environ, vdd, width, (code,))
    with folds.Channel(folder, os.environ, vdd, width, code, lows[code], high, lows[code]) as channel:
        value, _ = channel.up()
        channel.close()
    return value * 1e-9


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main():
    missing = [name for name in NEEDED if not os.environ.get(name)]
    if missing:
        print(f"bench.py: {', '.join(missing)} not set; run it as a signoff command bench", file=sys.stderr)
        return 1

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    wall = time.monotonic()

    try:
        fold, mirror, model = build(folder, header, netlist)
        ith_high = model.ith_high(MID_CODE)
        ith_low = model.ith_low(MID_CODE)
        ratio, vin = mirror.at_copy(model.ithresh(MID_CODE) - model.leakage)

        figures = {
            "ith_high_model_na":  ith_high * 1e9,
            "ith_low_model_na":   ith_low * 1e9,
            "width_model_na":     (ith_high - ith_low) * 1e9,
            "ithresh_code16_na":  model.ithresh(MID_CODE) * 1e9,
            "ithresh_code15_na":  model.ithresh(MID_CODE - 1) * 1e9,
            "ithresh_lsb_pa":     fold.array.on[0] * 1e12,
            "ithresh_msb_pa":     fold.array.on[-1] * 1e12,
            "bit4_off_pa":        fold.array.off[-1] * 1e12,
            "iwidth_na":          fold.iwidth * 1e9,
            "feedback_ratio":     fold.feedback,
            "mirror_ratio":       ratio,
            "vin_v":              vin,
            "shunt_na":           vin / model.shunt * 1e9,
            "fold_v":             fold.voltage,
            "leakage_fold_pa":    fold.leakage * 1e12,
            "m3_fold_pa":         fold.m3_fold * 1e12,
            "m3_near_pa":         fold.m3_near * 1e12,
            "leakage_near_pa":    fold.leakage_near * 1e12,
            "near_v":             fold.near,
        }
        figures.update(trim_figures(model))
        figures["dac_monotonic"] = int(monotonic(model))
        write_curve(folder / "model_curve.dat", model)
        figures.update(noise_figures(folder, header, netlist, fold, ith_high))

        measured = transistors(folder / "channel", vdd)
        figures["ith_high_transistors_na"] = measured * 1e9
        figures["ith_high_error_pct"] = abs(ith_high - measured) / measured * 100
    except (ModelError, RuntimeError, SweepError, OSError) as error:
        print(f"bench.py: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["temp_c"] = temp
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["wall_s"] = time.monotonic() - wall
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print("note: noise_pa_rms is an estimate from .noise of the input branch at the model's "
          "Ith,high, integrated over the input pole; devices are silent in transient runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
