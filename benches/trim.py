#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim.py   trim search in ngspice, then Ith,high near the trim
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import folds  # noqa: E402
from measure.thresholds import SweepError  # noqa: E402

CODES       = 32
TARGET_NA   = 3.5
TRIM_TEMP   = 27
DRIFT_TEMPS = (0, 70)
MORE_CODES  = 4

# Times in s. The search is done before SEARCH_END. The bench then holds the
# landed code on the pins and takes its state at zero input HOLD later, and
# each further code CHANGE after it is set. The transient pauses only after
# the search and never before a fall of the cell: a pause during the search
# stopped the run with 'timestep too small' at the next fall of the cell
# (doc/failures.rst, item 31). A rise after a pause, the input stepped to
# the folds' high input for the high state of a run that folds the landed
# code alone, passed in every run tried (item 37). At zero input the cell
# has its low state alone, so the state of a further code, taken before it
# has fully settled, still leads DC to that state as the nodesets of its
# sweep. The state of the landed code also seeds the high state, which
# source stepping did not find from a state taken 1 ms after the search
# (item 34), so it settles 3 ms.
CLOCK       = 1 / 4096
SEARCH_END  = 42e-3
HOLD        = 3e-3
CHANGE      = 2e-3

# Step settings of the search at each corner: breakpoints (BREAKPOINTS),
# trtol, reltol and the charge tolerance chgtol (C). One breakpoint a period
# at trtol 7 is the fastest (item 32), but in the first whole CI run on it
# the search stopped with 'timestep too small' in 6 of the 10 mismatch
# samples at slow_cold, at or near a logic edge or a fall of the cell, and
# a breakpoint at every edge finished most of those, so slow_cold runs with
# it (doc/failures.rst, item 33). At tt and fast_hot a charge tolerance of
# 1e-16 C in place of 1e-18 C takes about 40% off a run and gives the same
# codes; at slow_cold it stopped the search at the first code change
# (item 36). Sign-off voids a run that prints such a stop, so the
# bench searches once: a sample whose search stops gives no figure.
SEARCH_STEPS = {
    "slow_cold": ("edges", 7, 1e-4, 1e-18),
    "other":     ("period", 7, 1e-4, 1e-16),
}
# A code change after the search stopped at trtol 7 at tt, so trtol returns
# to 1, and chgtol to the benches' 1e-18 C, for the rest.
AFTER_SEARCH = ("set xtrtol=1", "option trtol=1", "option chgtol=1e-18")

STOP        = re.compile(r"^(\d+)\s*: condition met: stop")
SAVED       = "v(out) v(t4_a) v(t3_a) v(t2_a) v(t1_a) v(t0_a) v(done_a)"
OPTIONS     = "method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18 noopiter itl4=100 trtol=7"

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

{breakpoints}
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

# Analog breakpoints. "period": one in every clock period, half a period
# after the rising edge, so that no step of ngspice runs ahead of a logic
# change by more than a period. "edges": one at every clock edge and 1 ns
# after it. With "edges" and trtol 1 the search took 753, 1336 and 585 s at
# tt, slow_cold and fast_hot; with "period" and trtol 7 it takes 314, 643
# and 235 s and lands on the same codes (doc/failures.rst, items 26 and 32).
BREAKPOINTS = {
    "period": "vbrk    brk   0  pwl(0 0 {1/4096} 1) td={0.5/4096} r=0",
    "edges":  "vbrk    brk   0  pulse(0 1 0 1n 1n {0.5/4096 - 1n} {1/4096})",
}

# Each t pin is driven through a kit buffer, from the logic during the
# search and from a bench source afterwards.
PIN = """\
vt{bit}f  t{bit}f  0  pwl(0 0 1 0)
bt{bit}m  t{bit}m  0  v = v(sel) > 0.5 ? v(t{bit}f) : v(t{bit}_a)
xbt{bit}  t{bit}  t{bit}m  vdb 0  sg13g2_buf_1
"""


def deck(drift, breakpoints="period"):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    stdcells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    title = "drift: trim at 27 C, then Ith,high at 27, 0 and 70 C" if drift else \
            "trim: search by the logic, then Ith,high at the codes around 3.5 nA"
    pins = "".join(PIN.format(bit=bit) for bit in range(4, -1, -1))
    body = CIRCUIT.format(library=ROOT / "build/cosim/sar_trim_cosim.so", pins=pins,
                          breakpoints=BREAKPOINTS[breakpoints])
    return (f"{title}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".include {stdcells}\n"
            f".include {ROOT / 'ip/senseamp.spice'}\n"
            f"{body}\n"
            f".option {OPTIONS}\n\n.end\n")


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

class Search:
    """The search transient, paused after the search while the bench holds codes."""

    def __init__(self, folder, text, vdd, temp=None, trtol=7, reltol=1e-4, chgtol=1e-18):
        self.folder = Path(folder)
        self.vdd = vdd
        self.session = folds.Session(folder, "trim", text)
        self.time = 0.0
        self.stop = None
        self.levels = {}
        # ngspice holds trtol at 1 where an XSPICE model is present, unless
        # xtrtol is set
        setup = [f"save {SAVED}", "set numdgt=15", f"set xtrtol={trtol}", f"option trtol={trtol}",
                 f"option reltol={reltol}", f"option chgtol={chgtol}"]
        setup += [f"option temp={temp}"] if temp is not None else []
        self.session.run(*setup)

    def until(self, time, first=False):
        """Run the transient on to time, deleting the stop that paused it last."""
        commands = [f"delete {self.stop}"] if self.stop else []
        commands.append(f"stop when time > {time:.9g}")
        commands.append(f"tran 10u {SEARCH_END + 1:.9g} 0 50u" if first else "resume")
        lines = self.session.run(*commands)
        met = [STOP.match(line.strip()) for line in lines]
        met = [match for match in met if match]
        if not met:
            raise RuntimeError(f"the transient did not pause at {time * 1e3:.3f} ms")
        self.stop = int(met[-1].group(1))
        self.time = time

    def search(self):
        """Landed code, read once the search is done."""
        self.until(SEARCH_END, first=True)
        lines = self.session.run(
            "let last = length(time) - 1",
            *[f"let level = v(t{bit}_a)[last]" + "\n" + f'echo "bit{bit} = $&level"' for bit in range(5)],
            "let level = v(done_a)[last]", 'echo "done = $&level"')
        if folds.printed(lines, "done") < self.vdd / 2:
            raise RuntimeError("the search did not finish (done low at the end)")
        return sum(1 << bit for bit in range(5) if folds.printed(lines, f"bit{bit}") > self.vdd / 2)

    def hold(self, code):
        """Pins to code from the bench sources, changing over half a clock period
        from the next clock edge."""
        edge = math.ceil(self.time / CLOCK) * CLOCK
        start, end = edge + 1e-9, edge + CLOCK / 2
        commands = []
        for bit in range(5):
            level = self.vdd if code >> bit & 1 else 0.0
            before = self.levels.get(bit, level)
            commands.append(f"alter @vt{bit}f[pwl] = [ 0 {before:.9g} {start:.12g} {before:.9g} "
                            f"{end:.12g} {level:.9g} 1 {level:.9g} ]")
            self.levels[bit] = level
        self.session.run(*commands, "alter vsel dc = 1", *AFTER_SEARCH)
        return end

    def state(self, code):
        """Hold code, and write its settled state at zero input."""
        settle = HOLD if not self.levels else CHANGE
        end = self.hold(code)
        self.until(end + settle)
        return self.written(f"low{code}", False, f"the channel held at code {code}")

    def high(self, code):
        """The high state in the same transient: after the landed code's low
        state the input steps to the folds' high input, and the state is
        written the folds' high hold later."""
        start, level = self.time, folds.HIGH_INPUT * 1e-9
        self.session.run(f"alter @isens[pwl] = [ 0 0 {start:.12g} 0 {start + folds.EDGE:.12g} {level:.9g} "
                         f"1 {level:.9g} ]")
        self.until(start + folds.EDGE + folds.HIGH_HOLD)
        return self.written("high", True, f"the high input at code {code}")

    def written(self, name, high, what):
        """The paused transient's node voltages, written to name.ic and read
        back, with out in the state named."""
        self.session.run(f"wrnodev {name}.ic")
        state = folds.read_state(self.folder / f"{name}.ic")
        folds.check_state(state, self.vdd, high, what)
        return state

    def close(self):
        self.session.close()


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def bracket(ith):
    for code in sorted(ith):
        if code + 1 in ith and ith[code] <= TARGET_NA < ith[code + 1]:
            return code
    return None


def next_code(ith, landed):
    """The neighbour to fold next, walking away from the landed code."""
    if ith[landed] <= TARGET_NA:
        step = max(ith) + 1
        if step >= CODES:
            raise RuntimeError(f"Ith,high is below {TARGET_NA} nA at code {CODES - 1}: {describe(ith)}")
    else:
        step = min(ith) - 1
        if step < 0:
            raise RuntimeError(f"Ith,high is above {TARGET_NA} nA at code 0: {describe(ith)}")
    return step


def describe(ith):
    return ", ".join(f"{ith[code]:.4f} nA at code {code}" for code in sorted(ith))


def fold_at(search, code, low, high, reference, vdd, temp=None):
    channel = folds.Channel(search.folder, os.environ, vdd, folds.WIDTH_CODE, code, low, high, reference,
                            name=f"code{code}" + (f"_{temp}c" if temp is not None else ""),
                            settings=[f"option temp={temp}"] if temp is not None else [])
    with channel:
        value, _ = channel.up()
        channel.close()
    return value


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def with_mismatch(header):
    """True for a run of a mismatch sample, whose header takes the kit's
    mismatch sections."""
    return any(line.startswith(".lib") and "_mismatch" in line
               for line in Path(header).read_text().splitlines())


def trim(search, vdd, landed_only=False):
    """The landed code's fold, then, unless landed_only, those of its
    neighbours until two of them bracket the target. A run that folds the
    landed code alone takes the high state in its own transient; one that
    goes on to its neighbours' low states solves it by source stepping."""
    code = search.search()
    low = search.state(code)
    if landed_only:
        high = search.high(code)
        search.close()
        ith = fold_at(search, code, low, high, low, vdd)
        print(f"code {code:2d}: Ith,high {ith:.4f} nA", file=sys.stderr)
        return {"ith_high_na": ith, "code": code, "folds": 1}
    high = folds.high_state(search.folder, os.environ, vdd, folds.WIDTH_CODE, code, low)
    lows = {code: low}
    ith = {code: fold_at(search, code, low, high, low, vdd)}
    while bracket(ith) is None:
        if len(ith) > MORE_CODES:
            raise RuntimeError(f"no two neighbouring codes bracket {TARGET_NA} nA: {describe(ith)}")
        step = next_code(ith, code)
        lows[step] = search.state(step)
        ith[step] = fold_at(search, step, lows[step], high, low, vdd)
    search.close()

    for step in sorted(ith):
        print(f"code {step:2d}: Ith,high {ith[step]:.4f} nA", file=sys.stderr)
    below = bracket(ith)
    best = min((below, below + 1), key=lambda step: abs(ith[step] - TARGET_NA))
    figures = {
        "ith_high_na":    ith[code],
        "code":           code,
        "best_code":      best,
        "code_error_lsb": abs(code - best),
        "folds":          len(ith),
    }
    figures.update({f"ith_code{step}_na": ith[step] for step in sorted(ith)})
    return figures


def drift(search, vdd):
    code = search.search()
    low = search.state(code)
    high = search.high(code)
    search.close()
    reference = fold_at(search, code, low, high, low, vdd, TRIM_TEMP)
    figures = {"code": code, f"ith_high_{TRIM_TEMP}c_na": reference}
    worst = 0.0
    for temp in DRIFT_TEMPS:
        value = fold_at(search, code, low, high, low, vdd, temp)
        figures[f"ith_high_{temp}c_na"] = value
        worst = max(worst, abs(value - reference) / reference * 100)
    figures["ith_high_drift_pct"] = worst
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim search, then Ith,high from DC folds, under signoff.")
    parser.add_argument("--drift", action="store_true", help="trim at 27 C, Ith,high at 27, 0 and 70 C")
    args = parser.parse_args(argv)

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                 "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        print(f"trim.py: {', '.join(missing)} not set; run it as a signoff command bench", file=sys.stderr)
        return 1
    library = ROOT / "build/cosim/sar_trim_cosim.so"
    if not library.is_file():
        print(f"trim.py: {library} missing; run make cosim", file=sys.stderr)
        return 1

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    wall = time.monotonic()
    breakpoints, trtol, reltol, chgtol = SEARCH_STEPS.get(os.environ.get("SIGNOFF_CORNER", ""), SEARCH_STEPS["other"])
    search = Search(folder, deck(args.drift, breakpoints), vdd, TRIM_TEMP if args.drift else None, trtol, reltol,
                    chgtol)
    try:
        # A mismatch sample is judged on Ith,high at its landed code alone
        # (ith_high_trimmed); the best code is judged without mismatch
        # (trim_search), so only those runs fold the neighbouring codes.
        figures = drift(search, vdd) if args.drift else \
            trim(search, vdd, landed_only=with_mismatch(os.environ["SIGNOFF_HEADER"]))
    except (RuntimeError, SweepError, OSError) as error:
        search.session.stop()
        print(f"trim.py: {error}", file=sys.stderr)
        return 1

    figures["cpu_s"] = folds.children_cpu()
    figures["wall_s"] = time.monotonic() - wall
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
