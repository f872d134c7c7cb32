#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim.py   trim search in ngspice, then Ith,high near the trim
# ---------------------------------------------------------------------------

import argparse
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.thresholds import NoCrossing, SweepError, upward_threshold  # noqa: E402

CODES       = 32
TARGET_NA   = 3.5
TRIM_TEMP   = 27
DRIFT_TEMPS = (0, 70)

# Code choice: nominal step for the first guess, and ramps after the search
LSB_NA      = 0.0625
EXTRA_RAMPS = 4
RETRIES     = 2

# Times in s, currents in A, rates in A/s
SEARCH_END  = 42e-3
HOLD_READ   = 0.5e-3

# After the supply ramp the cell can start high, and at slow_cold it fell
# only at 3.05 ms, so a ramp at a held code starts at 6 ms.
SETTLE      = 6e-3
INPUT_LOW   = 0.1e-9
FAST_RATE   = 0.5e-6
SLOW_RATE   = 0.025e-6

# Ith,high comes from a slow ramp through a window around a guess. At
# 0.25 nA/ms n0 climbs the knee of the Ithresh sink so late that Ith,high
# reads 0.2 nA high at slow_cold; at 0.025 nA/ms it reads within about
# 0.02 nA of DC (doc/failures.rst, item 17). A flip in the first part of the
# window still carries the input node's lag from the fast approach, so it
# counts as below the window.
WINDOW      = 0.25e-9
EARLY       = 0.05e-9

MARKER      = "@@trim"
ARRAY       = "@n.xdut.xith.xmsh.nsg13_lv_nmos[ids]"
SAVED       = f"v(out) v(half) i(vmeas) {ARRAY} v(t4_a) v(t3_a) v(t2_a) v(t1_a) v(t0_a) v(done_a)"
OPTIONS     = "method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18 noopiter itl4=100 trtol=1"

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

CIRCUIT = """\
.param tedge = 10u

* Every transient starts from 0 V, so no operating point of the powered
* channel is ever solved.
vsup    vdd   0  pwl(0 0 1m {{vdd}})
vbench  vdb   0  pwl(0 0 1m {{vdd}})
iref    vdd   iref  pwl(0 0 1m 5n)
* The reference arrives through a pin and wire of about 1 pF.
cref    iref  0     1p
bhalf   half  0  v={{vdd/2}}

vmeas   iin   isn   0
isens   isn   0     pwl(0 0 1 0)
rsens   iin   0     10G
csens   iin   0     10p

* Tester, sinking 3.5 nA from iin while apply is high, off once the bench
* drives the pins
vsel    sel   0  dc 0
btest   iin   0  i = 3.5n * v(apply_a) / {{vdd}} * (1 - v(sel))

* Analog breakpoints at every clock edge, and 1 ns after it, where the
* logic changes its outputs, so that ngspice's steps end on each edge.
* Without them, 5 of 33 runs stopped with 'timestep too small' at a fall of
* apply, where ngspice had fallen behind the logic; with them, three of
* those five were rerun and passed with no such message (doc/failures.rst,
* item 26).
vbrk    brk   0  pulse(0 1 0 1n 1n {{0.5/4096 - 1n}} {{1/4096}})
rbrk    brk   0  1G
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
# search and from a bench source afterwards.
PIN = """\
vt{bit}f  t{bit}f  0  pwl(0 0 1 0)
bt{bit}m  t{bit}m  0  v = v(sel) > 0.5 ? v(t{bit}f) : v(t{bit}_a)
xbt{bit}  t{bit}  t{bit}m  vdb 0  sg13g2_buf_1
"""


def deck(drift):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    stdcells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    title = "drift: trim at 27 C, then Ith,high at 27, 0 and 70 C" if drift else \
            "trim: search by the logic, then Ith,high at the codes around 3.5 nA"
    pins = "".join(PIN.format(bit=bit) for bit in range(4, -1, -1))
    body = CIRCUIT.format(library=ROOT / "build/cosim/sar_trim_cosim.so", pins=pins)
    return (f"{title}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".include {stdcells}\n"
            f".include {ROOT / 'ip/senseamp.spice'}\n"
            f"{body}\n"
            f".option {OPTIONS}\n\n.end\n")


# ---------------------------------------------------------------------------
# Session
# ---------------------------------------------------------------------------

# A fallback to a transient operating point means an operating point of the
# powered channel was attempted, so it stops the run like an error.
FATAL = ("timestep too small", "transient op started", "aborted")


def fatal(line):
    text = line.strip().lower()
    return (any(word in text for word in FATAL) or text.endswith("failed!")
            or text.startswith(("error", "fatal")))


class Session:
    """One ngspice process, so one mismatch sample, fed command by command."""

    def __init__(self, folder, text):
        (folder / "trim.sp").write_text(text)
        self.log = folder / "trim.log"
        self.out = open(self.log, "w")
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.process = subprocess.Popen(["ngspice", "-p", "trim.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        errors="replace", bufsize=1)

    def run(self, *commands):
        self.process.stdin.write("\n".join([*commands, f"echo {MARKER}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.out.write(line)
            if fatal(line):
                self.stop()
                raise RuntimeError(f"ngspice failed: {line.strip()}; see {self.log}")
            if line.strip() == MARKER:
                return lines
            lines.append(line)
        self.stop()
        raise RuntimeError(f"ngspice ended early (exit {self.process.returncode}); see {self.log}")

    def stop(self):
        self.process.kill()
        self.process.wait()
        self.out.close()

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        rest = self.process.stdout.read()
        self.out.write(rest)
        self.process.wait()
        self.out.close()
        bad = [line for line in rest.splitlines() if fatal(line)]
        if self.process.returncode != 0 or bad:
            raise RuntimeError(f"ngspice failed (exit {self.process.returncode}): "
                               f"{bad[0] if bad else 'no message'}; see {self.log}")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        return (after.ru_utime - self.before.ru_utime) + (after.ru_stime - self.before.ru_stime)


def printed(lines, name):
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise RuntimeError(f"ngspice printed no value for {name}")


# ---------------------------------------------------------------------------
# Analyses
# ---------------------------------------------------------------------------

def ramp(start, base, centre):
    """Input held at base until start, fast to the window, then slow through it."""
    low, high = centre - WINDOW, centre + WINDOW
    fast_end = start + (low - base) / FAST_RATE
    stop = fast_end + (high - low) / SLOW_RATE
    points = [(0, base), (start, base), (fast_end, low), (stop, high)]
    text = " ".join(f"{time:.9g} {current:.9g}" for time, current in points)
    return f"alter @isens[pwl] = [ {text} ]", stop


class Outside(Exception):
    """The flip fell outside the slow window; holds the direction to move it."""

    def __init__(self, shift):
        super().__init__(shift)
        self.shift = shift

    def moved(self, centre):
        return centre + self.shift * (2 * WINDOW - EARLY)


def hold_code(code, vdd):
    # The pins rise with vdb, so no buffer input sits above its supply
    return [f"alter @vt{bit}f[pwl] = [ 0 0 1e-3 {vdd if code >> bit & 1 else 0} ]" for bit in range(5)]


def read_ramp(session, folder, name, stop, vdd, centre):
    # Array current at the top of the ramp, with the cell high
    lines = session.run(f"wrdata {name} i(vmeas) v(out)",
                        f"meas tran array find {ARRAY} at={stop:.9g}")
    try:
        value = upward_threshold(folder / name, vdd)
    except NoCrossing:
        raise Outside(+1) from None
    if value * 1e-9 < centre - WINDOW + EARLY:
        raise Outside(-1)
    return value, printed(lines, "array") * 1e9


# The up-ramp at the searched code runs in the transient of the search, with
# the logic holding the code, which saves one supply ramp (about 2300 points).
def search(session, folder, name_of, vdd):
    centre = TARGET_NA * 1e-9
    setup, stop = ramp(SEARCH_END, 0, centre)
    lines = session.run(
        setup,
        f"tran 10u {stop:.9g} {SEARCH_END:.9g} 50u",
        "let end_time = time[length(time) - 1]",
        'echo "end_time = $&end_time"',
        *[f"meas tran bit{bit} find v(t{bit}_a) at={SEARCH_END + HOLD_READ:.9g}" for bit in range(5)],
        f"meas tran done_end find v(done_a) at={SEARCH_END + HOLD_READ:.9g}",
    )
    if printed(lines, "end_time") < stop * 0.999:
        raise RuntimeError("the transient of the search stopped early")
    code = sum(1 << bit for bit in range(5) if printed(lines, f"bit{bit}") > vdd / 2)
    if printed(lines, "done_end") < vdd / 2:
        raise RuntimeError("the search did not finish (done low at the end)")
    print(f"search_code {code}", file=sys.stderr)
    try:
        return code, read_ramp(session, folder, name_of(code), stop, vdd, centre)
    except Outside as outside:
        centre = outside.moved(centre)
        return code, ramp_at(session, folder, name_of(code), code, vdd, centre)


def ramp_at(session, folder, name, code, vdd, centre):
    """Ith,high at a held code, moving the window until the flip lies in it."""
    for _ in range(RETRIES + 1):
        setup, stop = ramp(SETTLE, INPUT_LOW, centre)
        session.run(
            "alter vsel dc = 1",
            "alter @vrst[pwl] = [ 0 0 1 0 ]",
            *hold_code(code, vdd),
            setup,
            f"tran 10u {stop:.9g} {SETTLE:.9g} 50u",
        )
        try:
            return read_ramp(session, folder, name, stop, vdd, centre)
        except Outside as outside:
            centre = outside.moved(centre)
    raise RuntimeError(f"code {code}: no flip inside the slow window after {RETRIES + 1} ramps")


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def bracket(ith):
    for code in sorted(ith):
        if code + 1 in ith and ith[code] <= TARGET_NA < ith[code + 1]:
            return code
    return None


def next_code(ith):
    """Next code to ramp, from the thresholds measured so far."""
    below = [code for code in ith if ith[code] <= TARGET_NA]
    above = [code for code in ith if ith[code] > TARGET_NA]
    if below and above:
        low, high = max(below), min(above)
        if high < low:
            raise RuntimeError(f"Ith,high does not rise with code: {describe(ith)}")
        place = low + (TARGET_NA - ith[low]) / (ith[high] - ith[low]) * (high - low)
        return min(max(round(place), low + 1), high - 1)

    nearest = min(ith, key=lambda code: abs(ith[code] - TARGET_NA))
    slope = LSB_NA
    if len(ith) > 1:
        codes = sorted(ith)
        slope = (ith[codes[-1]] - ith[codes[0]]) / (codes[-1] - codes[0])
        if slope <= 0:
            raise RuntimeError(f"Ith,high does not rise with code: {describe(ith)}")
    place = nearest + (TARGET_NA - ith[nearest]) / slope
    if above:
        if min(ith) == 0:
            raise RuntimeError(f"Ith,high is above {TARGET_NA} nA at code 0: {describe(ith)}")
        return max(min(math.floor(place), min(ith) - 1), 0)
    if max(ith) == CODES - 1:
        raise RuntimeError(f"Ith,high is below {TARGET_NA} nA at code {CODES - 1}: {describe(ith)}")
    return min(max(math.floor(place) + 1, max(ith) + 1), CODES - 1)


def guess(ith, step):
    """Ith,high expected at step, in nA, from the codes measured so far."""
    nearest = min(ith, key=lambda code: abs(code - step))
    slope = LSB_NA
    if len(ith) > 1:
        codes = sorted(ith)
        slope = max((ith[codes[-1]] - ith[codes[0]]) / (codes[-1] - codes[0]), LSB_NA / 2)
    return ith[nearest] + (step - nearest) * slope


def describe(ith):
    return ", ".join(f"{ith[code]:.4f} nA at code {code}" for code in sorted(ith))


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

# A flip of the cell costs about 700 time points and a code change 400 to
# 1800, against 20 for a millisecond of quiet transient, so the codes are not
# stepped through. Each further code is chosen from the thresholds measured
# so far, until two neighbouring codes bracket the target.
def trim(session, folder, vdd):
    def name_of(code):
        return f"trim_code{code}.dat"

    code, (first, array) = search(session, folder, name_of, vdd)
    ith, arrays = {code: first}, {code: array}
    for _ in range(EXTRA_RAMPS):
        if bracket(ith) is not None:
            break
        step = next_code(ith)
        centre = guess(ith, step) * 1e-9
        ith[step], arrays[step] = ramp_at(session, folder, name_of(step), step, vdd, centre)
    if bracket(ith) is None:
        raise RuntimeError(f"no two neighbouring codes bracket {TARGET_NA} nA after "
                           f"{len(ith)} ramps: {describe(ith)}")

    for step in sorted(ith):
        print(f"code {step:2d}: Ith,high {ith[step]:.4f} nA, array {arrays[step]:.4f} nA", file=sys.stderr)
    best = min(ith, key=lambda step: abs(ith[step] - TARGET_NA))
    figures = {
        "ith_high_na":    ith[code],
        "code":           code,
        "best_code":      best,
        "code_error_lsb": abs(code - best),
        "ramps":          len(ith),
    }
    figures.update({f"ith_dac_code{step}_na": arrays[step] for step in sorted(arrays)})
    return figures


def drift(session, folder, vdd):
    session.run(f"option temp={TRIM_TEMP}")
    code, (reference, _) = search(session, folder, lambda code: f"drift_{TRIM_TEMP}.dat", vdd)
    figures = {"code": code, f"ith_high_{TRIM_TEMP}c_na": reference}
    worst = 0.0
    for temp in DRIFT_TEMPS:
        session.run(f"option temp={temp}")
        value, _ = ramp_at(session, folder, f"drift_{temp}.dat", code, vdd, reference * 1e-9)
        figures[f"ith_high_{temp}c_na"] = value
        worst = max(worst, abs(value - reference) / reference * 100)
    figures["ith_high_drift_pct"] = worst
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim search and threshold ramps under signoff.")
    parser.add_argument("--drift", action="store_true", help="trim at 27 C, Ith,high at 27, 0 and 70 C")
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
    session = Session(folder, deck(args.drift))
    try:
        # Sixteen digits keep the current of a ramp rising from row to row
        # through the short steps of a flip.
        session.run(f"save {SAVED}", "set numdgt=15")
        figures = drift(session, folder, vdd) if args.drift else trim(session, folder, vdd)
        figures["cpu_s"] = session.close()
    except (RuntimeError, SweepError, OSError) as error:
        if session.process.poll() is None:
            session.stop()
        print(f"trim.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
