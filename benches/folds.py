# ---------------------------------------------------------------------------
# folds.py   DC folds of the whole channel by continuation
# ---------------------------------------------------------------------------

import math
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.folds import fold  # noqa: E402
from measure.thresholds import SweepError  # noqa: E402

BITS        = 5
MID_CODE    = 16
WIDTH_CODE  = 4

# Input steps and limits in nA
COARSE      = 0.05
FINE        = 0.005
BELOW       = 2
WINDOW      = 8
TOP         = 8.0
HIGH_INPUT  = 6.0

# Settling transient, times in s. The cell can come up high and fall only
# about 3 ms after the supply ramp at slow_cold, so the first state is taken
# at 6 ms. A code change is followed by 4 ms. The input rises for the high
# state only at the end, because a fall of the cell after the transient has
# paused to write a state stopped it with 'timestep too small'
# (doc/failures.rst, item 31).
POWER_UP    = 1e-3
SETTLE      = 6e-3
HIGH_HOLD   = 3e-3
CHANGE      = 4e-3
EDGE        = 10e-6

# Nodes of the cell's state (dh_core, out_stage, the input and the Ithresh
# drains) that move by more than this between a low and a high state carry
# the high state's voltage in the high nodesets of every code. The bias and
# the DACs' gate lines keep the code's own.
STATE_SWING = 0.05
CELL_STATE  = re.compile(r"^(xdut\.(n0|nfb|outp|xcore\..+|xout\..+|xin\..+|xith\.(nd|m[bu]\d*_\d+)|xiw\.mc_\d+)|iin|out|outb|xload\..+)$")

# Each sweep point starts from the one before. Where the state that a sweep
# follows ends, Newton finds nothing near the last point and the sweep stops
# there, with gmin stepping, source stepping and the transient operating
# point all off. The next point is then solved from nodesets of the other
# state, the only one left there. At reltol 1e-4 the sweeps stopped short of
# the fold at slow_cold (2.6 to 3.2 nA against 3.35 nA), because nodes
# between off devices of the long stacks carry femtoamps and do not settle
# to it, so the sweeps run at 1e-3.
ITL2          = 50
OPTIONS       = f"itl2={ITL2} itl4=100 trtol=2"
SWEEP_RELTOL  = 1e-3
SWEEP_OPTIONS = ("optran 0 0 0 0 10u 0", f"option reltol={SWEEP_RELTOL}")

# Only the end state of the settling transient is used, and DC solves it
# again, so it first runs at reltol 1e-3, which takes half the points of
# the benches' 1e-4 at tt. A flip of the cell that no input edge marks can
# stop it there with 'timestep too small' (the cell comes up high after the
# supply ramp and falls about 2 ms later), and it then runs again at trtol 1,
# which passed that fall where trtol 2 stopped but takes more CPU where
# trtol 2 passes (doc/failures.rst, item 37), and last at 1e-4.
SETTLE_OPTIONS = (("option reltol=1e-3",), ("option reltol=1e-3", "option trtol=1"), ())
RETRY_ITL2    = 300

# A sweep that stops at a fold stops where n0 moves by several times its
# move at the start of the fine steps
STEEP       = 3.0

# Nodes held by bench sources take no nodeset, and nodes of another bench's
# deck (the trim search's logic and pin multiplexers) are left out
DRIVEN      = re.compile(r"^(0|vdd|vdb|x|base|coarse|knee|fine|isn|tin\d)$")
CHANNEL     = re.compile(r"^(\w+\..+|iin|iref|out|outb|t[0-4]|w[0-2])$")

MARKER      = "@@folds"
FATAL       = ("timestep too small", "transient op started")
STOPPED     = ("too many iterations without convergence", "simulation(s) aborted",
               "operating point could not be simulated", "any of the following steps may fail")
COLUMNS     = ("i(vmeas)", "v(out)", "v(xdut.n0)")


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

# The input is a DC function of the swept source vx, so that one sweep can
# take coarse steps up to a knee and fine steps after it:
#   isens = base + coarse * min(x, knee) + fine * max(x - knee, 0)   (nA)
# In the settling transient the pwl of vbase drives it alone.
CIRCUIT = """\
vsup    vdd    0     dc {{vdd}} {supply}
vbench  vdb    0     dc {{vdd}} {supply}
iref    vdd    iref  dc 5n {reference}
* The reference arrives through a pin and wire of about 1 pF.
cref    iref   0     1p

vx      x      0     dc 0
vbase   base   0     dc 0 pwl({base})
vcoarse coarse 0     dc 0
vknee   knee   0     dc 0
vfine   fine   0     dc 0
vmeas   iin    isn   0
bsens   isn    0     i = 1n * (v(base) + v(coarse) * min(v(x), v(knee)) + v(fine) * max(v(x) - v(knee), 0))
rsens   iin    0     10G
csens   iin    0     10p

{pins}
xw2     w2     vdb 0  {w2}
xw1     w1     vdb 0  {w1}
xw0     w0     vdb 0  {w0}

xdut    vdd 0 iin iref t0 t1 t2 t3 t4 w0 w1 w2 out  senseamp
xload   outb   out   vdb 0  sg13g2_buf_1
"""

# Each t pin is driven through a kit buffer from a source that rises with
# the supply and follows the codes of the settling transient.
PIN = """\
vt{bit}     tin{bit}   0     dc {level} pwl({points})
xbt{bit}    t{bit}     tin{bit}  vdb 0  sg13g2_buf_1
"""

def tie(bit_set):
    return "sg13g2_tiehi" if bit_set else "sg13g2_tielo"


def pwl(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


@dataclass(frozen=True)
class Schedule:
    """Codes held in turn by the settling transient, then a high input."""
    codes: tuple

    def taken(self, index):
        """Time at which the low state of codes[index] is written."""
        return SETTLE + index * CHANGE - EDGE

    def changed(self, index):
        return SETTLE + (index - 1) * CHANGE

    @property
    def high_start(self):
        return self.taken(len(self.codes) - 1) + EDGE

    @property
    def high_end(self):
        return self.high_start + HIGH_HOLD

    @property
    def end(self):
        return self.high_end

    @staticmethod
    def supplies():
        return f"pwl(0 0 {POWER_UP} {{vdd}})", f"pwl(0 0 {POWER_UP} 5n)"

    def base(self):
        return [(0, 0), (self.high_start, 0), (self.high_start + EDGE, HIGH_INPUT)]

    def pin(self, bit, vdd):
        def level(code):
            return vdd if code >> bit & 1 else 0.0
        points = [(0, 0), (POWER_UP, level(self.codes[0]))]
        for index in range(1, len(self.codes)):
            start = self.changed(index)
            points += [(start, level(self.codes[index - 1])), (start + EDGE, level(self.codes[index]))]
        return points


def circuit(vdd, width_code, code, schedule=None):
    schedule = schedule or Schedule((code,))
    pins = "".join(PIN.format(bit=bit, level=vdd if code >> bit & 1 else 0,
                              points=pwl(schedule.pin(bit, vdd)))
                   for bit in range(BITS - 1, -1, -1))
    supply, reference = schedule.supplies()
    return CIRCUIT.format(supply=supply, reference=reference, base=pwl(schedule.base()), pins=pins,
                          w2=tie(width_code & 4), w1=tie(width_code & 2), w0=tie(width_code & 1))


def deck(title, environment, vdd, width_code, code, schedule=None, extra=""):
    stdcells = Path(environment["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return (f"{title}\n"
            f".include {environment['SIGNOFF_HEADER']}\n"
            f".include {environment['SIGNOFF_NETLIST']}\n"
            f".include {stdcells}\n"
            f".include {ROOT / 'ip/senseamp.spice'}\n"
            f"{circuit(vdd, width_code, code, schedule)}\n"
            f"{extra}"
            f".option {OPTIONS}\n\n.end\n")


# ---------------------------------------------------------------------------
# Session
# ---------------------------------------------------------------------------

def fatal(line):
    text = line.strip().lower()
    return (text.startswith(("error", "fatal")) or text.endswith("failed!")
            or any(word in text for word in FATAL))


def stopped(line):
    return any(word in line.strip().lower() for word in STOPPED)


class Session:
    """One interactive ngspice process, so one mismatch sample."""

    def __init__(self, folder, name, text):
        self.folder = Path(folder)
        (self.folder / f"{name}.sp").write_text(text)
        self.log_path = self.folder / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, errors="replace", bufsize=1)

    def run(self, *commands, sweep=False, empty=False):
        """Send commands and return their output. A sweep may stop at a fold, and
        a sweep whose first point failed leaves no vector to write (empty)."""
        self.process.stdin.write("\n".join([*commands, f"echo {MARKER}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == MARKER:
                return lines
            if fatal(line) and not (sweep and stopped(line)) and not (empty and "no such vector" in line.lower()):
                self.stop()
                raise RuntimeError(f"ngspice failed: {line.strip()}; see {self.log_path}")
            lines.append(line)
        self.stop()
        raise RuntimeError(f"ngspice ended early (exit {self.process.returncode}); see {self.log_path}")

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()
        self.log.close()

    def close(self):
        """Quit, and return the CPU seconds of the process."""
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.process.wait()
        self.log.close()
        bad = [line for line in rest.splitlines() if fatal(line)]
        if self.process.returncode != 0 or bad:
            raise RuntimeError(f"ngspice failed (exit {self.process.returncode}): "
                               f"{bad[0] if bad else 'no message'}; see {self.log_path}")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        return (after.ru_utime - self.before.ru_utime) + (after.ru_stime - self.before.ru_stime)

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is not None and self.process.poll() is None:
            self.stop()


def children_cpu():
    """CPU seconds of every ngspice process this bench has run."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def printed(lines, name):
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise RuntimeError(f"ngspice printed no value for {name}")


# ---------------------------------------------------------------------------
# Settled states
# ---------------------------------------------------------------------------

IC_LINE = re.compile(r"^\.ic v\((\S+)\) = (\S+)$")


def read_state(path):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path} was not written")
    state = {}
    for line in path.read_text().splitlines():
        match = IC_LINE.match(line.strip())
        if match:
            state[match.group(1)] = float(match.group(2))
    if "out" not in state:
        raise RuntimeError(f"{path} holds no voltage of out")
    return state


def check_state(state, vdd, high, what):
    if (state["out"] > vdd / 2) != high:
        raise RuntimeError(f"{what} ends {'low' if high else 'high'} (out {state['out']:.3f} V)")


def settle(folder, environment, vdd, width_code, codes):
    """Transient from 0 V supplies through the codes in turn at zero input, then
    a high input at the last code. Returns the low state of each code and the
    high state of the last."""
    schedule = Schedule(tuple(codes))
    text = deck("settle: channel from 0 V supplies at zero input, a high input, then each code",
                environment, vdd, width_code, codes[0], schedule)
    times = [schedule.taken(index) for index in range(len(codes))] + [schedule.high_end - EDGE]
    names = [f"low{code}.ic" for code in codes] + ["high.ic"]
    # The stops are numbered 1 to n in the order given, before the save
    for attempt, options in enumerate(SETTLE_OPTIONS):
        commands = [f"stop when time > {time:.9g}" for time in times]
        commands += ["save v(out)", *options, f"tran 10u {schedule.end:.9g} 0 50u"]
        for index, name in enumerate(names):
            commands += [f"wrnodev {name}"] + ([f"delete {index + 1}", "resume"] if index < len(names) - 1 else [])
        try:
            with Session(folder, f"settle{attempt + 1}", text) as session:
                session.run(*commands)
                cpu = session.close()
            break
        except RuntimeError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(SETTLE_OPTIONS) - 1:
                raise
    lows = {}
    for code in codes:
        lows[code] = read_state(Path(folder) / f"low{code}.ic")
        check_state(lows[code], vdd, False, f"the settling transient at code {code}")
    high = read_state(Path(folder) / "high.ic")
    check_state(high, vdd, True, "the high input of the settling transient")
    return lows, high, cpu


def nodesets(low, high_reference, low_reference):
    """Nodesets of every node not held by a source: the low state at hs = 0; at
    hs = 1 the nodes that the cell's state moves take their high voltage."""
    lines = [".param hs = 0"]
    for node in sorted(low):
        if DRIVEN.match(node) or not CHANNEL.match(node):
            continue
        swing = high_reference.get(node, 0.0) - low_reference.get(node, 0.0)
        if CELL_STATE.match(node) and abs(swing) > STATE_SWING:
            lines.append(f".nodeset v({node})={{{low[node]:.9g}+hs*({swing:.9g})}}")
        else:
            lines.append(f".nodeset v({node})={low[node]:.9g}")
    return "\n".join(lines) + "\n"


# Ways to solve the single high point, tried in turn: source stepping at the
# sweeps' reltol, then with gmin stepping before it, then at the benches'
# reltol. Source stepping at 1e-4 alone failed at tt and slow_cold.
HIGH_OPTIONS = (("optran 1 0 1 0 10u 0", "option reltol=1e-3"),
                ("optran 1 1 1 0 10u 0", "option reltol=1e-3"),
                ("optran 1 1 1 0 10u 0",))


def high_state(folder, environment, vdd, width_code, code, low, name="high"):
    """The high state at the high input, by source stepping from the low state's
    nodesets, for benches whose transient has no high phase. Only the input is
    above Ith,high there, so the cell has its high state alone, and only the
    cell's nodes of it are used, as the swing of the high nodesets."""
    (Path(folder) / f"{name}_nodesets.sp").write_text(nodesets(low, low, low))
    text = deck(f"high: channel at code {code}, the high state at {HIGH_INPUT} nA", environment, vdd,
                width_code, code, extra=f".include {name}_nodesets.sp\n")
    with Session(folder, name, text) as session:
        for options in HIGH_OPTIONS:
            lines = session.run(*options, f"alter vbase dc = {HIGH_INPUT}", "dc vx 0 0 1",
                                sweep=True)
            if not any(stopped(line) for line in lines):
                break
        else:
            raise RuntimeError(f"no high state at code {code} and {HIGH_INPUT} nA")
        session.run(f"wrnodev {name}.ic")
        session.close()
    high = read_state(Path(folder) / f"{name}.ic")
    check_state(high, vdd, True, f"the high state at code {code}")
    return high


# ---------------------------------------------------------------------------
# Sweeps
# ---------------------------------------------------------------------------

class NoPoint(RuntimeError):
    pass


@dataclass
class Pass:
    """One DC sweep of the input, with the rows that converged."""
    inputs:  list
    rows:    list
    stopped: bool

    @property
    def last(self):
        return len(self.rows) - 1

    def input(self, index):
        return self.inputs[index]


def read_rows(path, columns):
    path = Path(path)
    if not path.is_file():
        return []
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise RuntimeError(f"{path}: line {number} has {len(words)} columns, expected {columns}")
        rows.append([float(word) for word in words])
    return rows


def write_record(path, inputs, rows):
    """Continuation record in the layout of wrdata i(vmeas) v(out)."""
    with open(path, "w") as out:
        for current, row in zip(inputs, rows):
            out.write("".join(f"{value: .15e} " for value in (current * 1e-9, row[1], current * 1e-9, row[2]))
                      + "\n")


class Channel:
    """The whole channel at one code, swept from its settled state at zero input."""

    def __init__(self, folder, environment, vdd, width_code, code, low, high, low_reference,
                 probes=(), name=None, resolution=FINE, settings=()):
        self.folder = Path(folder)
        self.vdd = vdd
        self.code = code
        self.probes = tuple(probes)
        self.name = name or f"code{code}"
        self.resolution = resolution
        self.settings = tuple(settings)
        self.passes = 0
        self.state = 0
        (self.folder / f"{self.name}_nodesets.sp").write_text(nodesets(low, high, low_reference))
        text = deck(f"folds: channel at code {code}, DC sweeps of the input from its settled state",
                    environment, vdd, width_code, code, extra=f".include {self.name}_nodesets.sp\n")
        self.session = Session(self.folder, self.name, text)
        self.prepare()

    def prepare(self):
        self.session.run("save x " + " ".join(COLUMNS + self.probes), *SWEEP_OPTIONS, *self.settings,
                         "set wr_singlescale", "set numdgt=15")

    def close(self):
        return self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is not None:
            self.session.stop()

    def use_state(self, high):
        """Nodesets of the high or the low state for the next sweeps."""
        if int(high) != self.state:
            self.state = int(high)
            self.session.run(f"alterparam hs = {self.state}", "reset")
            self.prepare()

    def plot(self):
        """Name of the current plot; a sweep whose first point fails makes none."""
        lines = self.session.run("echo plot = $curplot")
        names = [line.split("=", 1)[1].strip() for line in lines if line.startswith("plot =")]
        if not names:
            raise RuntimeError("ngspice printed no current plot")
        return names[-1]

    def sweep(self, start, coarse, knee, fine, points):
        """Input from start by coarse steps for knee points, then by fine steps (nA).
        The sources take 17 digits, every digit of a double, so that each
        point lies on its nominal step (doc/failures.rst, item 30)."""
        self.passes += 1
        name = f"{self.name}_pass{self.passes}.dat"
        before = self.plot()
        lines = self.session.run(
            f"alter vbase dc = {start:.17g}",
            f"alter vcoarse dc = {coarse:.17g}",
            f"alter vknee dc = {knee}",
            f"alter vfine dc = {fine:.17g}",
            f"dc vx 0 {points} 1",
            sweep=True)
        written = self.session.run(f"wrdata {name} " + " ".join(COLUMNS + self.probes), empty=True)
        if self.plot() == before or any("no such vector" in line.lower() for line in written):
            raise NoPoint(f"{name}: the first point of the sweep did not converge")
        inputs = [start + coarse * min(index, knee) + fine * max(index - knee, 0)
                  for index in range(points + 1)]
        rows = read_rows(self.folder / name, 1 + len(COLUMNS) + len(self.probes))
        halted = any(stopped(line) for line in lines)
        if len(rows) > len(inputs) or (not halted and len(rows) != len(inputs)):
            raise RuntimeError(f"{name}: {len(rows)} rows for a sweep of {len(inputs)} points")
        if not rows:
            raise NoPoint(f"{name}: the first point of the sweep did not converge from the nodesets")
        return Pass(inputs, rows, halted)

    # A sweep locates the fold in coarse steps from the state's own start.
    # The next restarts there, turns to fine steps BELOW coarse steps short of
    # where the first stopped, and must stop where n0 has turned steep. Where
    # the bench asks for a finer resolution, a last sweep turns to it two fine
    # steps short of the fold and must stop within a fine step of where the
    # fine sweep stopped.
    def approach(self, start, direction):
        located, _ = self.towards(start, TOP if direction > 0 else 0.0, 0, 0)
        if not located.stopped:
            raise RuntimeError(f"code {self.code}: no fold in a sweep from {start:.3f} nA "
                               f"to {located.input(located.last):.3f} nA")
        target = located.input(max(located.last - BELOW, 0))
        fine = self.read(start, target, direction * FINE, (BELOW + WINDOW) * COARSE,
                         lambda swept, knee: self.steep(swept, knee, direction))
        if self.resolution >= FINE:
            return fine
        # The finer sweep must stop inside the fine bracket, or up to one fine
        # step short of it: its own path can end a step of its own before the
        # fine one did (doc/failures.rst, item 35).
        last = fine.input(fine.last)
        return self.read(start, fine.input(fine.last - 2), direction * self.resolution, 4 * FINE,
                         lambda swept, knee: abs(swept.input(swept.last) - last) <= FINE + 1e-9)

    def towards(self, start, target, step, span):
        """Coarse steps from start to target, then steps of step over span (nA)."""
        knee = int(math.ceil(round(abs(target - start) / COARSE, 6)))
        coarse = (target - start) / knee if knee else 0.0
        after = int(round(span / abs(step))) if step else 0
        return self.sweep(start, coarse, knee, step, knee + after), knee

    def read(self, start, target, step, span, plausible):
        """A sweep that must stop at the fold, once more with a higher iteration limit if
        it stops where the fold cannot be."""
        for limit in (ITL2, RETRY_ITL2):
            self.session.run(f"option itl2={limit}")
            swept, knee = self.towards(start, target, step, span)
            if not swept.stopped:
                raise RuntimeError(f"code {self.code}: no fold within {span:.3f} nA of {target:.4f} nA")
            if swept.last >= knee + 3 and plausible(swept, knee):
                break
        self.session.run(f"option itl2={ITL2}")
        if swept.last < knee + 3 or not plausible(swept, knee):
            raise RuntimeError(f"code {self.code}: the sweep from {target:.4f} nA stopped at "
                               f"{swept.input(swept.last):.4f} nA, short of the fold")
        return swept

    @staticmethod
    def steep(swept, knee, direction):
        node = [row[3] for row in swept.rows[knee:]]
        moves = [direction * (after - before) for before, after in zip(node, node[1:])]
        return len(moves) >= 3 and moves[-1] > STEEP * max(moves[0], 1e-9)

    def land(self, fine, high, direction, points):
        """Points past the fold, from nodesets of the state that is left there. Where
        Newton does not reach it from them, the point is solved by stepping as the
        high state is (HIGH_OPTIONS), since the cell has that state alone there."""
        self.use_state(high)
        start = 2 * fine.input(fine.last) - fine.input(fine.last - 1)
        for options in ((),) + HIGH_OPTIONS:
            self.session.run(*options)
            try:
                landed = self.sweep(start, direction * COARSE, points, 0, points)
                break
            except NoPoint:
                continue
        else:
            raise RuntimeError(f"code {self.code}: the point past the fold at {start:.4f} nA "
                               f"did not converge")
        self.session.run(*SWEEP_OPTIONS, f"option reltol={SWEEP_RELTOL}")
        out = landed.rows[0][2]
        if (out > self.vdd / 2) != high:
            raise RuntimeError(f"code {self.code}: the point past the fold at {start:.3f} nA "
                               f"did not land in the {'high' if high else 'low'} state")
        return landed

    def record(self, name, fine, landed, upward):
        path = self.folder / name
        write_record(path, fine.inputs[:len(fine.rows)] + landed.inputs[:len(landed.rows)],
                     fine.rows + landed.rows)
        return fold(path, self.vdd, upward, self.resolution)

    def up(self, record=None):
        """Ith,high from zero input, and the sweep that read it."""
        self.use_state(False)
        fine = self.approach(0.0, +1)
        landed = self.land(fine, True, +1, 1)
        return self.record(record or f"{self.name}_up.dat", fine, landed, True), fine

    def down(self, start, record=None):
        """Ith,low, swept down from start (nA, above Ith,high) in the high state."""
        self.use_state(True)
        fine = self.approach(start, -1)
        landed = self.land(fine, False, -1, 1)
        return self.record(record or f"{self.name}_down.dat", fine, landed, False), fine


def probe_at(fine, column, current):
    """A saved vector at an input current (nA) inside a sweep, interpolated."""
    inputs = fine.inputs[:len(fine.rows)]
    for index in range(1, len(inputs)):
        low, high = sorted((inputs[index - 1], inputs[index]))
        if low <= current <= high:
            share = (current - inputs[index - 1]) / (inputs[index] - inputs[index - 1])
            before, after = fine.rows[index - 1][column], fine.rows[index][column]
            return before + share * (after - before)
    raise SweepError(f"{current:.4f} nA lies outside the sweep")
