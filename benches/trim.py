#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim.py   trim search in ngspice, then Ith,high against code
# ---------------------------------------------------------------------------

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.thresholds import SweepError, upward_threshold  # noqa: E402

CODES       = 32
TARGET_NA   = 3.5
SEARCH_END  = 42e-3
WINDOW_NA   = 0.25
COARSE_TOP  = 12.0
DRIFT_TEMPS = (0, 70)
TRIM_TEMP   = 27

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# The sensor current is a function of the swept voltage vx, in three
# segments: from 0 to 1.2 nA below lo in three steps, on to lo in steps of
# 0.1 nA, and from lo to hi finely. Every sweep starts in the low state below
# Ith,low, and no step inside the window is large enough for the solver to
# land on the high state before Ith,high.
CIRCUIT = """\
.param tedge = 10u

* Power-up from 0 V, so the first operating point is trivial. The sweeps
* take the dc values.
vsup    vdd   0  dc {{vdd}} pwl(0 0 1m {{vdd}})
vbench  vdb   0  dc {{vdd}} pwl(0 0 1m {{vdd}})
iref    vdd   iref  dc 5n pwl(0 0 1m 5n)
bhalf   half  0  v={{vdd/2}}

vx      x     0  dc 0
vlo     lo    0  dc 0
vhi     hi    0  dc 0
vmeas   iin   isn   0
bsens   isn   0  i = 1n * (max(v(lo) - 1.2, 0) * min(v(x) / 0.06, 1)
+                        + (v(lo) - max(v(lo) - 1.2, 0)) * min(max(v(x) - 0.06, 0) / 0.24, 1)
+                        + (v(hi) - v(lo)) * max(v(x) - 0.3, 0) / 0.7)
rsens   iin   0  10G
csens   iin   0  10p

* Tester, sinking 3.5 nA from iin while apply is high, off in the sweeps
vsel    sel   0  dc 0
btest   iin   0  i = 3.5n * v(apply_a) / {{vdd}} * (1 - v(sel))

vosc    oscin 0  dc 0
aclk    oscin clk  clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[4096 4096] duty_cycle=0.5
+                  init_phase=0 rise_delay=1n fall_delay=1n)

vrst    rst_n_a  0  pwl(0 0 2m 0 {{2m+tedge}} {{vdd}})
vstart  start_a  0  pwl(0 0 6m 0 {{6m+tedge}} {{vdd}} 7m {{vdd}} {{7m+tedge}} 0)

.model to_digital adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1n fall_delay=1n)
.model to_analog  dac_bridge(out_low=0 out_high={{vdd}} t_rise=1u t_fall=1u)
.model sar_model  d_cosim(simulation="{library}")

ainputs  [rst_n_a start_a outb] [rst_n start outd] to_digital
adut     [clk rst_n start outd] [t4d t3d t2d t1d t0d applyd done] sar_model
aoutputs [t4d t3d t2d t1d t0d applyd done] [t4_a t3_a t2_a t1_a t0_a apply_a done_a] to_analog

{pins}
xw2   w2  vdb 0  sg13g2_tiehi
xw1   w1  vdb 0  sg13g2_tielo
xw0   w0  vdb 0  sg13g2_tielo

xdut   vdd 0 iin iref t0 t1 t2 t3 t4 w0 w1 w2 out  senseamp
xload  outb out vdb 0  sg13g2_buf_1
"""

# Each t pin is driven through a kit buffer, from the logic during the
# search and from a bench source during the sweeps.
PIN = """\
vt{bit}f  t{bit}f  0  dc 0
bt{bit}m  t{bit}m  0  v = v(sel) > 0.5 ? v(t{bit}f) : v(t{bit}_a)
xbt{bit}  t{bit}  t{bit}m  vdb 0  sg13g2_buf_1
"""


def set_code(code):
    return [f"alter vt{bit}f dc = {'$&supply' if code >> bit & 1 else '0'}" for bit in range(5)]


def sweep(name, step):
    return [f"dc vx 0 1 {step}", f"wrdata {name} i(vmeas) v(out)"]


def control(drift, vdd):
    lines = [
        "save v(out) v(half) i(vmeas) v(t4_a) v(t3_a) v(t2_a) v(t1_a) v(t0_a) v(done_a)",
        f"let supply = {vdd}",
        *([f"option temp={TRIM_TEMP}"] if drift else []),
        "",
        "* Search by the logic",
        f"tran 10u {SEARCH_END} 0 50u",
        "",
        "* A transient that stopped early leaves nothing to sweep",
        "let end_time = time[length(time) - 1]",
        f"if end_time lt {SEARCH_END * 0.999:.6g}",
        "  echo \"search_stopped = 1\"",
        "  quit",
        "end",
    ]
    at = SEARCH_END - 0.2e-3
    for bit in range(5):
        lines.append(f"meas tran bit{bit} find v(t{bit}_a) at={at:.6g}")
    lines += [
        f"meas tran done_end find v(done_a) at={at:.6g}",
        "let code = 0",
    ]
    for bit in range(5):
        lines.append(f"let code = code + {1 << bit} * (bit{bit} gt supply / 2)")
    lines += [
        "let done_flag = done_end gt supply / 2",
        "set codev = $&code",
        'echo "search_code = $&code"',
        'echo "search_done = $&done_flag"',
        "",
        "* Sweeps at the bench's codes, with gmin stepping back on",
        "option gminsteps=1",
        "alter vsel dc = 1",
    ]
    if drift:
        lines += drift_sweeps()
    else:
        lines += code_sweeps()
    return "\n".join(lines) + "\n"


def code_sweeps():
    lines = [f"alter vlo dc = 0.001", f"alter vhi dc = {COARSE_TOP}"]
    for code in (0, CODES - 1):
        lines += set_code(code)
        lines += sweep(f"trim_coarse{code}.dat", 0.005)
        lines.append(f"meas dc edge{code} find i(vmeas) when v(out)=v(half) rise=1")
        lines.append(f"set edge{code}v = $&edge{code}")

    # Vectors stay in the plot of their analysis, so results that later
    # sweeps need are carried in control variables.
    lines.append(f"let step = ($edge{CODES - 1}v - $edge0v) / {CODES - 1}")
    lines.append("set stepv = $&step")
    for code in range(CODES):
        lines += [
            f"let lo_na = ($edge0v + {code} * $stepv) * 1e9 - {WINDOW_NA}",
            f"let hi_na = ($edge0v + {code} * $stepv) * 1e9 + {WINDOW_NA}",
            "alter vlo dc = $&lo_na",
            "alter vhi dc = $&hi_na",
            *set_code(code),
            *sweep(f"trim_code{code}.dat", 0.02),
            f"meas dc edge_code{code} find i(vmeas) when v(out)=v(half) rise=1",
            f"if $codev eq {code}",
            f"  set centerv = $&edge_code{code}",
            "end",
        ]
    lines += [
        "* Fine sweep at the searched code, 1 pA a step over its edge",
        "let lo_na = $centerv * 1e9 - 0.04",
        "let hi_na = $centerv * 1e9 + 0.04",
        "alter vlo dc = $&lo_na",
        "alter vhi dc = $&hi_na",
        *code_from_search(),
        *sweep("trim_fine.dat", 0.01),
    ]
    return lines


def code_from_search():
    lines = []
    for bit in range(5):
        lines.append(f"let high{bit} = floor($codev / {1 << bit}) - 2 * floor($codev / {2 << bit})")
        lines.append(f"let level{bit} = high{bit} * supply")
        lines.append(f"alter vt{bit}f dc = $&level{bit}")
    return lines


def fine_sweep(name):
    # Coarse edge at the searched code, then 1 pA a step over +-80 pA
    lines = code_from_search()
    lines += [
        f"alter vlo dc = 0.001",
        f"alter vhi dc = {COARSE_TOP}",
        *sweep(f"{name}.coarse", 0.005),
        "meas dc edge find i(vmeas) when v(out)=v(half) rise=1",
        "let lo_na = edge * 1e9 - 0.15",
        "let hi_na = edge * 1e9 + 0.15",
        "alter vlo dc = $&lo_na",
        "alter vhi dc = $&hi_na",
        *sweep(name, 0.005),
    ]
    return lines


def drift_sweeps():
    lines = fine_sweep(f"drift_{TRIM_TEMP}.dat")
    for temp in DRIFT_TEMPS:
        lines.append(f"option temp={temp}")
        lines += fine_sweep(f"drift_{temp}.dat")
    return lines


def deck(drift):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    stdcells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    title = "drift: trim at 27 C, then Ith,high at 0 and 70 C" if drift else \
            "trim: search by the logic, then Ith,high against every code"
    pins = "".join(PIN.format(bit=bit) for bit in range(4, -1, -1))
    body = CIRCUIT.format(library=ROOT / "build/cosim/sar_trim_cosim.so", pins=pins)
    return (f"{title}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".include {stdcells}\n"
            f".include {ROOT / 'ip/senseamp.spice'}\n"
            f"{body}\n"
            f"* The search runs without gmin stepping, which stalls the transient\n"
            f".option gminsteps=0\n\n"
            f".control\n{control(drift, float(os.environ['SIGNOFF_VDD']))}.endc\n\n.end\n")


# ---------------------------------------------------------------------------
# Run and figures
# ---------------------------------------------------------------------------

# A DC point that fails Newton, gmin and source stepping falls back to a
# transient operating point, which can leave the latch in the wrong state and
# costs minutes at slow_cold. The run stops at the fourth such fallback.
FALLBACKS = 3


def simulate(folder, text):
    path = folder / "trim.sp"
    path.write_text(text)
    log = folder / "trim.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    fallbacks = 0
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            out.write(line)
            if "Transient op started" in line:
                fallbacks += 1
                if fallbacks > FALLBACKS:
                    process.kill()
                    break
        process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if fallbacks > FALLBACKS:
        raise RuntimeError(f"DC points fell back to a transient operating point more than "
                           f"{FALLBACKS} times, so the sweeps cannot be trusted; see {log}")
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if "Timestep too small" in line or "aborted" in line
           or line.lstrip().lower().startswith(("error", "fatal"))]
    if process.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed (exit {process.returncode}): "
                           f"{bad[0] if bad else 'no message'}; see {log}")
    return text, cpu


def printed(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise RuntimeError(f"ngspice printed no value for {name}")


def search_result(text):
    if "search_stopped = 1" in text:
        raise RuntimeError("the transient of the search stopped early")
    code = printed(text, "search_code")
    done = printed(text, "search_done")
    if done != 1:
        raise RuntimeError("the search did not finish (done low at the end)")
    return int(round(code))


def trim_figures(folder, text, vdd):
    code = search_result(text)
    ith = [upward_threshold(folder / f"trim_code{index}.dat", vdd) for index in range(CODES)]
    for index, value in enumerate(ith):
        print(f"code {index:2d}: Ith,high {value:.4f} nA", file=sys.stderr)
    best = min(range(CODES), key=lambda index: abs(ith[index] - TARGET_NA))
    trimmed = upward_threshold(folder / "trim_fine.dat", vdd)
    return {
        "ith_high_na":    trimmed,
        "code":           code,
        "best_code":      best,
        "code_error_lsb": abs(code - best),
        "ith_code0_na":   ith[0],
        "ith_code31_na":  ith[CODES - 1],
    }


def drift_figures(folder, text, vdd):
    code = search_result(text)
    reference = upward_threshold(folder / f"drift_{TRIM_TEMP}.dat", vdd)
    figures = {"code": code, f"ith_high_{TRIM_TEMP}c_na": reference}
    worst = 0.0
    for temp in DRIFT_TEMPS:
        value = upward_threshold(folder / f"drift_{temp}.dat", vdd)
        figures[f"ith_high_{temp}c_na"] = value
        worst = max(worst, abs(value - reference) / reference * 100)
    figures["ith_high_drift_pct"] = worst
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim search and threshold sweeps under signoff.")
    parser.add_argument("--drift", action="store_true", help="trim at 27 C, sweep at 0 and 70 C")
    args = parser.parse_args(argv)

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                 "PDK_ROOT", "SPICE_USERINIT_DIR") if not os.environ.get(name)]
    if missing:
        print(f"trim.py: {', '.join(missing)} not set; run it as a signoff command bench", file=sys.stderr)
        return 1
    library = ROOT / "build/cosim/sar_trim_cosim.so"
    if not library.is_file():
        print(f"trim.py: {library} missing; run make cosim", file=sys.stderr)
        return 1

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        text, cpu = simulate(folder, deck(args.drift))
        figures = drift_figures(folder, text, vdd) if args.drift else trim_figures(folder, text, vdd)
    except (RuntimeError, SweepError) as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1

    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
