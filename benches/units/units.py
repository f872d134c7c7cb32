# ---------------------------------------------------------------------------
# units.py   block runs of the channel's current sources
# ---------------------------------------------------------------------------

import argparse
import math
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[2]
NETLISTS  = ROOT / "build" / "netlist"
WORK      = ROOT / "build" / "units"
KIT       = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice")
MODELS    = KIT / "models" / "cornerMOSlv.lib"
OSDI      = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]

#                  models  vdd (V)  temp (C)
CORNERS = {
    "tt":          ("tt",  1.20,    27),
    "slow_cold":   ("ss",  1.08,     0),
    "fast_hot":    ("ff",  1.32,    70),
}
CROSSINGS = {
    "ss_0C_1v08":  ("ss",  1.08,     0),
    "ff_70C_1v08": ("ff",  1.08,    70),
    "ss_70C_1v32": ("ss",  1.32,    70),
}

# ---------------------------------------------------------------------------
# Limits and levels
# ---------------------------------------------------------------------------

IREF        = 5e-9
TARGET      = 3.5e-9
BITS        = 5
CODES       = 2 ** BITS
MID_CODE    = 16
SPARE       = 4
UT_COUNT    = 4
OFF_LIMIT   = 0.10
COPY_LIMIT  = 0.05
FOLD        = 0.15
HOLD        = 0.3
FOLD_GATE   = 0.09
M3_LIMIT    = 250e-12
M6_LIMIT    = 16e-12
M6_LIMIT_TT = 2e-12

KT_Q        = 8.617333e-5
PA          = 1e12
WORKERS     = 3

MC_SEEDS    = (1, 2, 3)
MC_COPIES   = 10
MC_GATE     = 0.250
MC_DRAIN    = 0.15
MC_FINGERS  = (1, 16)
MSB_UNITS   = (1, 2, 4, 8, 16)
MSB_LIMIT   = 0.5

# Every op starts at gmin stepping: a first Newton pass on the long stacks
# stops on a singular matrix at a PSP noise node. rshunt (10 fA/V on every
# node) is what lets ith_dac converge at ss, 70 C, 1.32 V; it moves Ithresh
# and the gate loads by under 0.1%. It is left out where pA flow through
# stacks of many nodes (M3, M6 and the Monte Carlo), and the Monte Carlo
# needs reltol 1e-4, or some seeds fall back to a transient op 1% off.
OPTIONS     = "noopiter reltol=1e-5 abstol=1e-15 rshunt=1e14"
STACKS      = "noopiter reltol=1e-5 abstol=1e-15"
MC_OPTIONS  = "noopiter reltol=1e-4 abstol=1e-15 klu"

# An op that gmin stepping misses and source stepping reaches is a true DC
# solution, so only a failed source stepping or a transient op is refused.
FAILURE = re.compile(r"transient op|source stepping failed|error|"
                     r"singular|abort|no convergence|timestep too small|not found|unknown",
                     re.IGNORECASE)
CHATTER = re.compile(r"\s*$|Note: |Circuit: |Doing analysis at |Using (SPARSE|KLU) |"
                     r"No\. of Data Rows ")


class RunError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

@dataclass
class Part:
    name:   str
    drain:  str
    gate:   str
    source: str
    body:   str
    model:  str
    params: str

    def value(self, key):
        return float(re.search(rf"\b{key}=([\d.]+)", self.params).group(1))


INSTANCES = {"bias_dist": "xbias", "ith_dac": "xith", "iw_dac": "xiw",
             "dh_core": "xcore", "out_stage": "xout"}
NETS = ({"vdd", "iref", "vr", "ith_i", "iw_i", "core_i", "out_i", "vbp", "n0", "nfb", "outp", "out"} |
        {f"t{bit}" for bit in range(BITS)} | {f"w{bit}" for bit in range(3)})


class Netlist:
    def __init__(self, cell):
        self.cell, self.path = cell, NETLISTS / f"{cell}.spice"
        if not self.path.is_file():
            raise RunError(f"{self.path} missing, run `make netlists` first")
        self.ports, self.parts = None, {}
        for line in self.path.read_text().lower().splitlines():
            tokens = line.split()
            if tokens[:2] == [".subckt", cell]:
                self.ports = tokens[2:]
            elif tokens and tokens[0].startswith("x"):
                self.parts[tokens[0][1:]] = Part(tokens[0][1:], *tokens[1:6], " ".join(tokens[6:]))
        if self.ports is None:
            raise RunError(f"{self.path}: no .subckt {cell}")
        unknown = [port for port in self.ports if port not in NETS | {"vss"}]
        if unknown:
            raise RunError(f"{self.path}: port {unknown[0]} has no net in the channel")

    def stack(self, name):
        """Parts of one device, drain end first."""
        if name in self.parts:
            return [self.parts[name]]
        parts = []
        while f"{name}_{len(parts) + 1}" in self.parts:
            parts.append(self.parts[f"{name}_{len(parts) + 1}"])
        if not parts:
            raise RunError(f"{self.path}: no device {name.upper()}")
        return parts

    def top(self, name):
        return self.stack(name)[0]

    def bit(self, bit):
        """Unit stacks of one bit (MU4, or MU4A and MU4B when split)."""
        names = sorted({name.split("_")[0] for name in self.parts
                        if re.fullmatch(rf"mu{bit}[a-z]?(_\d+)?", name)})
        if not names:
            raise RunError(f"{self.path}: no units of bit {bit}")
        return names

    def instance(self):
        nets = ["0" if port == "vss" else port for port in self.ports]
        return f"{INSTANCES[self.cell]} {' '.join(nets)} {self.cell}"

    def net(self, node):
        """Name of a leaf node seen from the deck."""
        if node in self.ports:
            return "0" if node == "vss" else node
        return f"{INSTANCES[self.cell]}.{node}"

    def probe(self, part, name):
        return f"@n.{INSTANCES[self.cell]}.x{part.name}.n{part.model}[{name}]"

    def terminals(self, part):
        return [self.probe(part, name) for name in ("ide", "ise", "sdint")]

    def drain_current(self, values, part):
        """Current into the drain pin."""
        # PSP gives ide and ise on its internal pins, which swap when the
        # device conducts backwards (sdint = -1).
        forward = values[self.probe(part, "sdint")] > 0
        return values[self.probe(part, "ide" if forward else "ise")]


# ---------------------------------------------------------------------------
# Gate lines
# ---------------------------------------------------------------------------

# The line's voltage is the diode's Vds. fed is the PMOS of bias_dist that
# feeds it (iref for vbr). copy is the stack compared with the diode at the
# two ops named, at FOLD and HOLD. bits are the switched units, off at the
# first op and on at the second.
@dataclass
class Line:
    name:   str
    cell:   str
    run:    str
    diode:  str
    fed:    str
    copy:   str = None
    copies: tuple = ()
    bits:   int = 0
    states: tuple = ()
    judged: bool = True


LINES = [
    Line("ith_i", "ith_dac",   "ith",  "md",  "mpi", "mb",  ("fold16", "code16"), BITS, ("code0", "code31")),
    Line("vbw",   "iw_dac",    "iw",   "mrd", "mpw", "mb",  ("fold", "code0"),    3,    ("code0", "code7")),
    Line("vbg",   "dh_core",   "core", "mgd", "mpg", "m5a", ("fold", "hold")),
    Line("vbo",   "out_stage", "out",  "mrd", "mpo", "mos", ("fold", "hold")),
    Line("vbr",   "bias_dist", "bias", "mrd", None,  "mpn", ("fold", "hold")),
    Line("xv",    "bias_dist", "ith",  "mrw", "mpr", judged=False),
]


def line_probes(line, netlists):
    block, bias = netlists[line.cell], netlists["bias_dist"]
    diode = block.top(line.diode)
    probes = [f"v({block.net(diode.drain)})", block.probe(diode, "ids")]
    if line.fed:
        probes += bias.terminals(bias.top(line.fed))
    if line.copy:
        probes.append(block.probe(block.top(line.copy), "ids"))
    for bit in range(line.bits):
        probes += sum((block.terminals(block.top(name)) for name in block.bit(bit)), [])
    return probes


def line_figures(line, netlists, ops):
    """Worst Vds and gate load over the run's ops, off/on and copy errors."""
    block, bias = netlists[line.cell], netlists["bias_dist"]
    diode = block.top(line.diode)
    figures = {"vds": min(values[f"v({block.net(diode.drain)})"] for values in ops.values())}

    # Gate load
    loads = []
    for values in ops.values():
        fed = abs(bias.drain_current(values, bias.top(line.fed))) if line.fed else IREF
        loads.append((fed - values[block.probe(diode, "ids")]) / fed)
    figures["load"] = max(loads, key=abs)

    # Copy against its share
    if line.copy:
        copy = block.top(line.copy)
        share = copy.value("ng") / diode.value("ng")
        figures["copy"] = [ops[op][block.probe(copy, "ids")] /
                           (ops[op][block.probe(diode, "ids")] * share) - 1 for op in line.copies]
    # Off units
    if line.bits:
        off, on = ([sum(block.drain_current(ops[op], block.top(name)) for name in block.bit(bit))
                    for bit in range(line.bits)] for op in line.states)
        figures["off"] = max(low / high for low, high in zip(off, on))
    return figures


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

@dataclass
class Run:
    condition: str
    name:      str
    models:    str
    temp:      float
    cells:     list
    lines:     list
    ops:       list
    probes:    list
    options:   str = OPTIONS

    @property
    def folder(self):
        return WORK / self.condition / self.name


def code(vdd, value, count, pin):
    return [f"alter v{pin}{bit} dc={vdd if (value >> bit) & 1 else 0}" for bit in range(count)]


def deck(run):
    rule = "* " + "-" * 75
    lines = [f"units {run.name} at {run.condition}", "", rule,
             f"* {run.name}.sp   generated by units.py", rule, "",
             f".lib {MODELS} mos_{run.models}",
             f".temp {run.temp}",
             f".option {run.options}"]
    lines += [f".include {NETLISTS / cell}.spice" for cell in run.cells]
    lines += [""] + run.lines + ["", ".control"]
    for label, alters in run.ops:
        lines += alters + ["op", f'echo "op {label} $curplot"']
        lines += [f"print {' '.join(run.probes[start:start + 6])}"
                  for start in range(0, len(run.probes), 6)]
    lines += ['echo "done"', ".endc", "", ".end", ""]
    return "\n".join(lines)


def supplies(vdd):
    return [f"vsup  vdd   0     {vdd}",
            f"iref  vdd   iref  {IREF:g}"]


def block_runs(condition, models, vdd, temp, netlists):
    bias, ith, iw = netlists["bias_dist"], netlists["ith_dac"], netlists["iw_dac"]
    probes = {name: sum((line_probes(line, netlists) for line in LINES if line.run == name), [])
              for name in ("ith", "iw", "core", "out", "bias")}

    def run(name, cells, lines, ops):
        return Run(condition, name, models, temp, cells,
                   supplies(vdd) + lines + [netlists[cell].instance() for cell in cells],
                   ops, probes[name])

    # ith_dac beside iw_dac, so that vr carries the drivers of both DACs
    points = [("code0", HOLD, 0), ("code31", HOLD, CODES - 1), ("code16", HOLD, MID_CODE),
              ("fold16", FOLD, MID_CODE), ("fold15", FOLD, MID_CODE - 1), ("high16", vdd, MID_CODE)]
    probes["ith"] += ["i(vn0)", "v(vr)", f"v({ith.net('nd')})"]
    probes["ith"] += [ith.probe(part, "ige") for bit in range(BITS) for part in ith.stack(f"ms{bit}")]
    sources = [f"vn0   n0    0     {HOLD}", f"vnfb  nfb   0     {HOLD}"]
    sources += [f"vt{bit}   t{bit}    0     0" for bit in range(BITS)]
    sources += [f"vw{bit}   w{bit}    0     {vdd if bit == 2 else 0}" for bit in range(3)]
    runs = [run("ith", ["bias_dist", "ith_dac", "iw_dac"], sources,
                [(label, [f"alter vn0 dc={level}"] + code(vdd, value, BITS, "t"))
                 for label, level, value in points])]

    # The unit drains are held directly, below the cascode MC
    hold = f"vhold {iw.net(iw.top('mb').drain)} 0 {HOLD}"
    sources = [f"vnfb  nfb   0     {HOLD}", hold] + [f"vw{bit}   w{bit}    0     0" for bit in range(3)]
    points = [("code0", HOLD, 0), ("code7", HOLD, 7), ("fold", FOLD, 4)]
    runs.append(run("iw", ["bias_dist", "iw_dac"], sources,
                    [(label, [f"alter vhold dc={level}"] + code(vdd, value, 3, "w"))
                     for label, level, value in points]))

    # Each copy's drain is held at its own internal node, so the cascode above
    # it drops out of the ratio. n0 sits at vdd and outp at 0 V, because the
    # other state leaves the M3 and M6 stacks or the inverters of out_stage
    # on fA of leakage, and the op falls back to a transient op.
    ops = [("fold", [f"alter vhold dc={FOLD}"]), ("hold", [f"alter vhold dc={HOLD}"])]
    for line in LINES:
        if line.run in ("core", "out", "bias"):
            block = netlists[line.cell]
            sources = {"core": [f"vn0   n0    0     {vdd}", f"vnfb  nfb   0     {HOLD}"],
                       "out":  ["voutp outp  0     0"], "bias": []}[line.run]
            sources.append(f"vhold {block.net(block.top(line.copy).drain)} 0 {FOLD}")
            runs.append(run(line.run, sorted({"bias_dist", line.cell}), sources, ops))

    # M3 and M6 alone, gate at the fold, drain at vdd and source on ground
    core = netlists["dh_core"]
    lines = [f"vg    g     0     {FOLD_GATE}"]
    for name in ("m3", "m6"):
        parts = core.stack(name)
        ends = {parts[0].drain: f"d{name}", parts[-1].source: "0"}
        for part in parts:
            drain, source = (ends.get(node, f"{name}_{node}") for node in (part.drain, part.source))
            lines.append(f"x{part.name} {drain} g {source} 0 {part.model} {part.params}")
        lines.append(f"v{name}    d{name}   0     {vdd}")
    runs.append(Run(condition, "fold", models, temp, [], lines, [("fold", [])],
                    ["i(vm3)", "i(vm6)"], options=STACKS))
    return runs


# ---------------------------------------------------------------------------
# Runs and reader
# ---------------------------------------------------------------------------

def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {KIT / 'osdi' / name}.osdi" for name in OSDI]) + "\n"


def simulate(run):
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / ".spiceinit").write_text(spiceinit())
    (run.folder / f"{run.name}.sp").write_text(deck(run))

    # stdout is buffered and stderr is not, so they are kept apart to avoid
    # a convergence note landing inside a printed value.
    result = subprocess.run(["ngspice", "-b", f"{run.name}.sp"], cwd=run.folder,
                            capture_output=True, text=True)
    (run.folder / "ngspice.log").write_text(result.stdout)
    (run.folder / "ngspice.err").write_text(result.stderr)

    # Failed ops
    where = f"{run.condition}/{run.name}"
    if result.returncode != 0:
        raise RunError(f"{where}: ngspice exited with {result.returncode}")
    for name, text in (("log", result.stdout), ("err", result.stderr)):
        for number, line in enumerate(text.splitlines(), 1):
            if FAILURE.search(line):
                raise RunError(f"{where}: ngspice.{name} line {number}: {line.strip()}")
    return read(run, result.stdout)


def read(run, text):
    where = f"{run.condition}/{run.name}"
    labels = [label for label, _ in run.ops]
    ops, values, done = {}, None, False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if CHATTER.match(line):
            continue
        if fields[:1] == ["op"] and len(fields) == 3:
            index = len(ops)
            if index == len(labels) or fields[1:] != [labels[index], f"op{index + 1}"]:
                raise RunError(f"{where}: op {fields[1]} out of order")
            values = ops[fields[1]] = {}
        elif fields == ["done"]:
            done = True
        elif values is not None and len(fields) == 3 and fields[1] == "=":
            try:
                values[fields[0]] = float(fields[2])
            except ValueError:
                raise RunError(f"{where}: not a number: {line.strip()!r}") from None
        else:
            raise RunError(f"{where}: stdout line {number} not understood: {line.strip()!r}")
    if not done or len(ops) != len(labels):
        raise RunError(f"{where}: ngspice stopped after {len(ops)} of {len(labels)} ops")
    for label, values in ops.items():
        for name in run.probes:
            if not math.isfinite(values.get(name, math.nan)):
                raise RunError(f"{where}: {name} not printed at op {label}")
    return ops


def run_all(runs):
    """Every run, three at a time; a failed run gives its error."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {(run.condition, run.name): pool.submit(simulate, run) for run in runs}
    results = {}
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except (RunError, OSError) as error:
            results[key] = error
    return results


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

RULE = "=" * 96


class Table:
    def __init__(self, title):
        self.lines, self.fails = [RULE, title, RULE, ""], []

    def check(self, ok, what):
        if not ok:
            self.fails.append(what)
        return "pass" if ok else "FAIL"

    def figure(self, name, value, unit="", limit="", ok=""):
        self.lines.append(f"{name:<38} {value:>12} {unit:<4} {limit:<9} {ok}".rstrip())


def line_table(table, lines, netlists, results, condition, ut):
    table.lines += [
        f"{'line':<6} {'block':<10} {'Vds':>6} {'4 UT':>6} {'ok':<4} {'off/on':>7} {'ok':<4} "
        f"{'copy 0.15':>9} {'copy 0.30':>9} {'ok':<4} {'gate load':>9}",
        f"{'':<6} {'':<10} {'mV':>6} {'mV':>6} {'':<4} {'%':>7} {'':<4} "
        f"{'%':>9} {'%':>9} {'':<4} {'%':>9}"]
    for line in lines:
        ops = results[(condition, line.run)]
        row = f"{line.name:<6} {line.cell:<10} "
        if isinstance(ops, Exception):
            table.lines.append(row + f"{'-':>6}   no figures, the {line.run} run failed")
            continue
        figures = line_figures(line, netlists, ops)
        limit = UT_COUNT * ut
        verdict = table.check(figures['vds'] >= limit, f'{line.name} Vds') if line.judged else "-"
        row += f"{figures['vds'] * 1e3:6.1f} {limit * 1e3:6.1f} {verdict:<4} "
        if "off" in figures:
            row += (f"{figures['off'] * 100:7.2f} "
                    f"{table.check(figures['off'] <= OFF_LIMIT, f'{line.name} off unit'):<4} ")
        else:
            row += f"{'-':>7} {'':<4} "
        if "copy" in figures:
            fold, hold = figures["copy"]
            row += (f"{fold * 100:9.2f} {hold * 100:9.2f} "
                    f"{table.check(abs(fold) <= COPY_LIMIT, f'{line.name} copy'):<4} ")
        else:
            row += f"{'-':>9} {'-':>9} {'':<4} "
        table.lines.append(row + f"{figures['load'] * 100:9.2f}")


def ith_table(table, netlists, ops):
    ith = netlists["ith_dac"]

    def current(op):
        return -ops[op]["i(vn0)"]

    codes = {0: current("code0"), MID_CODE: current("code16"), CODES - 1: current("code31")}
    for value, amps in codes.items():
        table.figure(f"Ithresh, code {value}, n0 at {HOLD} V", f"{amps * PA:.1f}", "pA")

    # Codes on either side of the first that reaches TARGET, on the line
    # through codes 0 and 31
    step = (codes[CODES - 1] - codes[0]) / (CODES - 1)
    first = math.ceil((TARGET - codes[0]) / step) if step > 0 else CODES
    table.figure("codes below 3.5 nA", f"{first}", "", f">= {SPARE}",
                 table.check(first >= SPARE, "codes below 3.5 nA"))
    table.figure("codes above 3.5 nA", f"{CODES - 1 - first}", "", f">= {SPARE}",
                 table.check(CODES - 1 - first >= SPARE, "codes above 3.5 nA"))

    # n0 high and switch gates
    high, fold = current("high16"), current("fold16")
    table.figure(f"I(n0), code {MID_CODE}, n0 at vdd", f"{high * PA:.1f}", "pA")
    table.figure(f"I(n0), code {MID_CODE}, n0 at {FOLD} V", f"{fold * PA:.1f}", "pA")
    table.figure("high over fold", f"{high / fold:.4f}")
    table.figure("vr, lowest over the ops", f"{min(values['v(vr)'] for values in ops.values()):.3f}", "V")
    drains = f"v({ith.net('nd')})"
    table.figure(f"unit drains at n0 = {FOLD} / {HOLD} V",
                 f"{ops['fold16'][drains]:.3f} / {ops['code16'][drains]:.3f}", "V")
    for value, op in ((MID_CODE - 1, "fold15"), (MID_CODE, "fold16")):
        gates = {True: 0.0, False: 0.0}
        for bit in range(BITS):
            gates[bool((value >> bit) & 1)] += sum(ops[op][ith.probe(part, "ige")]
                                                   for part in ith.stack(f"ms{bit}"))
        table.figure(f"switch gates, on bits, code {value}", f"{gates[True] * PA:.3f}", "pA")
        table.figure(f"switch gates, off bits, code {value}", f"{gates[False] * PA:.3f}", "pA")


def condition_table(condition, setting, netlists, results):
    models, vdd, temp = setting
    ut = KT_Q * (temp + 273.15)
    table = Table(f"units at {condition}: mos_{models}, {vdd:.2f} V, {temp} C, UT {ut * 1e3:.2f} mV")
    line_table(table, LINES, netlists, results, condition, ut)
    table.lines += ["", "Vds and gate load are the worst over the ops of the block's run. xv is the",
                    "vr replica, with the drivers of both DACs on vr; it is no block's reference",
                    "diode, so its Vds is not judged. M6 is off at the fold by",
                    "its clamped source, which a stand-alone stack cannot show, so its current",
                    "at 0.95 Ith,high comes from the hyst bench (m6_fold_pa).", ""]

    table.figure("figure", "value", "unit", "limit", "ok")
    ith = results[(condition, "ith")]
    if not isinstance(ith, Exception):
        ith_table(table, netlists, ith)
    fold = results[(condition, "fold")]
    if not isinstance(fold, Exception):
        for name, limit in (("M3", M3_LIMIT),):
            amps = -fold["fold"][f"i(v{name.lower()})"]
            table.figure(f"{name}, gate at {FOLD_GATE} V, drain at vdd", f"{amps * PA:.2f}", "pA",
                         f"<= {limit * PA:g}", table.check(amps <= limit, f"{name} at the fold"))

    for (where, name), error in results.items():
        if where == condition and isinstance(error, Exception):
            table.lines.append(f"run failed: {error}")
            table.fails.append(f"{name} run")
    if table.fails:
        table.lines += ["", f"failed at {condition}: {', '.join(table.fails)}"]
    return table


def blocks(conditions):
    netlists = {cell: Netlist(cell) for cell in INSTANCES}
    runs = [run for condition, setting in conditions.items()
            for run in block_runs(condition, *setting, netlists)]
    runs.sort(key=lambda run: run.name != "ith")
    results = run_all(runs)
    fails = 0
    for condition, setting in conditions.items():
        table = condition_table(condition, setting, netlists, results)
        text = "\n".join(table.lines) + "\n"
        (WORK / f"units_{condition}.txt").write_text(text)
        print(text)
        fails += len(table.fails)
    return fails


# ---------------------------------------------------------------------------
# Monte Carlo of the unit stack
# ---------------------------------------------------------------------------

def mc_run(seed, unit):
    models, vdd, temp = CORNERS["tt"]
    lines, probes = [f"vg    g     0     {MC_GATE}"], []
    for fingers in MC_FINGERS:
        lines.append(f".subckt unit{fingers} d g")
        for index, part in enumerate(unit):
            drain = "d" if index == 0 else f"n{index}"
            source = "0" if index == len(unit) - 1 else f"n{index + 1}"
            params = re.sub(r"\bw=[\d.]+u", f"w={part.value('w') * fingers:g}u", part.params)
            params = re.sub(r"\bng=\d+", f"ng={fingers}", params)
            lines.append(f"x{index + 1} {drain} g {source} 0 {part.model} {params}")
        lines.append(".ends")
        for copy in range(MC_COPIES):
            lines += [f"x{fingers}_{copy} d{fingers}_{copy} g unit{fingers}",
                      f"v{fingers}_{copy} d{fingers}_{copy} 0 {MC_DRAIN}"]
            probes.append(f"i(v{fingers}_{copy})")
    return Run(f"mc_seed{seed}", "mc", f"{models}_mismatch", temp, [], lines, [("mc", [])],
               probes, options=f"seed={seed} {MC_OPTIONS}")


def monte_carlo():
    ith = Netlist("ith_dac")
    unit = ith.stack(ith.bit(0)[0])
    if len(ith.bit(0)) != 1 or unit[0].value("ng") != 1:
        raise RunError("bit 0 of ith_dac is not one single-finger stack")
    runs = [mc_run(seed, unit) for seed in MC_SEEDS]
    results = run_all(runs)
    errors = [error for error in results.values() if isinstance(error, Exception)]
    for error in errors:
        print(f"run failed: {error}")
    if errors:
        return len(errors)

    samples = {fingers: [-results[(run.condition, run.name)]["mc"][f"i(v{fingers}_{copy})"]
                         for run in runs for copy in range(MC_COPIES)] for fingers in MC_FINGERS}
    spread = {fingers: statistics.stdev(values) / statistics.mean(values)
              for fingers, values in samples.items()}

    # MSB step, with s_n^2 = a / n + b. a falls with the gate area, and b is
    # shared by every finger of one instance (its length draw).
    area = (spread[1] ** 2 - spread[16] ** 2) * 16 / 15
    shared = spread[1] ** 2 - area
    terms = []
    for units in MSB_UNITS:
        variance = area / units + shared
        if variance < 0:
            raise RunError(f"negative variance for {units} units (a = {area:.3g}, b = {shared:.3g})")
        terms.append(units * math.sqrt(variance))
    msb = math.sqrt(sum(term ** 2 for term in terms))

    part = unit[0]
    models, vdd, temp = CORNERS["tt"]
    table = Table(f"unit-mc at tt: mos_{models}_mismatch, {vdd:.2f} V, {temp} C, "
                  f"seeds {', '.join(map(str, MC_SEEDS))} with {MC_COPIES} instances each")
    table.lines += [f"{len(unit)} x {part.value('w'):g}/{part.value('l'):g} um in series, "
                    f"gate {MC_GATE} V, drain {MC_DRAIN} V", "",
                    f"{'instance':<16} {'samples':>7} {'mean':>9} {'sigma/mean':>10}",
                    f"{'':<16} {'':>7} {'pA':>9} {'%':>10}"]
    for fingers in MC_FINGERS:
        table.lines.append(f"{f'{fingers} finger' + 's' * (fingers > 1):<16} {len(samples[fingers]):7d} "
                           f"{statistics.mean(samples[fingers]) * PA:9.2f} {spread[fingers] * 100:10.3f}")
    table.lines += ["", f"area term a {area:.4g}, shared term b {shared:.4g}", "",
                    f"{'bit':>3} {'units':>5} {'sigma':>8}", f"{'':>3} {'':>5} {'LSB':>8}"]
    table.lines += [f"{bit:3d} {units:5d} {term:8.4f}"
                    for bit, (units, term) in enumerate(zip(MSB_UNITS, terms))]
    table.lines.append("")
    table.figure("MSB step sigma", f"{msb:.4f}", "LSB")
    table.figure("MSB step, 3 sigma", f"{3 * msb:.4f}", "LSB", f"<= {MSB_LIMIT}",
                 table.check(3 * msb <= MSB_LIMIT, "MSB step"))
    text = "\n".join(table.lines) + "\n"
    (WORK / "unit_mc.txt").write_text(text)
    print(text)
    return len(table.fails)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    targets = {"units": lambda: blocks(CORNERS), "crossings": lambda: blocks(CROSSINGS),
               "unit-mc": monte_carlo}
    parser = argparse.ArgumentParser(prog="python3 benches/units/units.py",
                                     description="Block runs of the NMOS current sources, "
                                                 "fed by bias_dist from iref.")
    parser.add_argument("target", choices=sorted(targets))
    args = parser.parse_args(argv)
    WORK.mkdir(parents=True, exist_ok=True)
    try:
        fails = targets[args.target]()
    except (RunError, OSError) as error:
        print(f"{args.target}: FAIL ({error})")
        return 1
    print(f"{args.target}: FAIL ({fails} items)" if fails else f"{args.target}: PASS")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
