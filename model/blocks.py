# ---------------------------------------------------------------------------
# blocks.py   block simulations that set the model's parameters
# ---------------------------------------------------------------------------

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.channel import BITS, Array, Mirror, ModelError

HERE = Path(__file__).resolve().parent

# Lines of an ngspice log that void a run. Warnings about the kit's model
# cards are printed on every run and are not among them.
FATAL = re.compile(r"^\s*(error|fatal)|timestep too small|transient op started|aborted|failed!\s*$",
                   re.IGNORECASE)

# An option line that turns on KLU, which breaks .noise
KLU = re.compile(r"^\s*\.?options?\b.*\bklu\b", re.IGNORECASE | re.MULTILINE)

# The sum of the stacks read at their top devices must give the sink
# through the shield within this share, or the probes name the wrong devices.
PROBE_SHARE = 0.01

# Share of the fold current at which M3 and the leakage are read
NEAR = 0.95


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def deck_text(name, header, netlist, params, words=None):
    """A deck of model/, with the kit header, the cells, its own values and words."""
    title, body = (HERE / f"{name}.sp").read_text().split("\n", 1)
    values = " ".join(f"{key}={value:.9g}" for key, value in params.items())
    for key, word in (words or {}).items():
        body = body.replace(f"{{{key}}}", word)
    return (f"{title}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            + (f".param {values}\n" if values else "")
            + body)


def simulate(folder, name, header, netlist, params=None, timeout=None, words=None):
    """Run one deck in batch mode; return its log lines."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck_text(name, header, netlist, params or {}, words))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, timeout=timeout)
    lines = log.read_text(errors="replace").splitlines()
    bad = [line.strip() for line in lines if FATAL.search(line)]
    if result.returncode != 0 or bad:
        raise ModelError(f"{name} deck failed (exit {result.returncode}): "
                         f"{bad[0] if bad else 'no message'}; see {log}")
    return lines


def measured(lines, name):
    for line in lines:
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            value = float(words[2])
            if not np.isfinite(value):
                break
            return value
    raise ModelError(f"the deck printed no value for {name}")


def table(path, columns):
    """Rows of a wrdata file, scale columns dropped; every row must be whole."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} was not written")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3 or any(len(row) != 2 * columns for row in rows):
        raise ModelError(f"{path}: expected at least 3 rows of {2 * columns} columns")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds a value that is not finite")
    return data[:, 0], data[:, 1::2]


# ---------------------------------------------------------------------------
# ith_dac, iw_dac and dh_core around n0
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Fold:
    array:        Array
    voltage:      float
    sink:         float
    leakage:      float
    iwidth:       float
    feedback:     float
    m3_fold:      float
    m3_near:      float
    leakage_near: float
    near:         float

    @property
    def scale(self):
        return self.sink / self.array.ithresh(1 << (BITS - 1))


def subcircuit(netlist, cell):
    """Device lines of one cell, searched through the includes of a netlist."""
    lines = Path(netlist).read_text(errors="replace").splitlines()
    for number, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", cell]:
            body = []
            for entry in lines[number + 1:]:
                if entry.lower().startswith(".ends"):
                    return body
                body.append(entry.lower().split())
        if words[:1] == [".include"]:
            found = subcircuit(Path(netlist).parent / line.split(None, 1)[1].strip().strip("'\""), cell)
            if found is not None:
                return found
    return None


# Extraction gives M3's top device a number of its own (X87 against XM3_1),
# so it is found by its pins.
def m3_probe(netlist):
    for words in subcircuit(netlist, "dh_core") or []:
        if len(words) >= 6 and words[0].startswith("x") and words[1:3] == ["outp", "n0"] \
                and words[5] == "sg13_lv_nmos":
            return f"@n.xcore.{words[0]}.nsg13_lv_nmos[ids]"
    raise ModelError(f"{netlist}: dh_core holds no NMOS from outp with its gate on n0")


def fold(folder, header, netlist, timeout=None):
    lines = simulate(folder, "fold", header, netlist, timeout=timeout,
                     words={"m3": m3_probe(netlist)})
    values = {name: measured(lines, name) for name in
              ("sink_16", "sink_15", "feedback_16", "width_16", "base_16", "base_15",
               *[f"bit{bit}_{code}" for bit in range(BITS) for code in (15, 16)])}

    # Base as the rest of the sink, so codes 15 and 16 come out exactly as run
    stacks = {}
    for code in (15, 16):
        bits = sum(values[f"bit{bit}_{code}"] for bit in range(BITS))
        probed = values[f"base_{code}"] + bits
        if abs(probed - values[f"sink_{code}"]) > PROBE_SHARE * values[f"sink_{code}"]:
            raise ModelError(f"code {code}: the stacks add up to {probed * 1e9:.4f} nA against "
                             f"{values[f'sink_{code}'] * 1e9:.4f} nA through the shield")
        stacks[code] = values[f"sink_{code}"] - bits
    on = tuple(values[f"bit{bit}_15"] for bit in range(BITS - 1)) + (values[f"bit{BITS - 1}_16"],)
    off = tuple(values[f"bit{bit}_16"] for bit in range(BITS - 1)) + (values[f"bit{BITS - 1}_15"],)
    array = Array(base_low=stacks[15], base_high=stacks[16], on=on, off=off)

    # The sweep runs from the high state down at code 16. The current that
    # the copy must exceed is the sink less what dh_core returns into n0,
    # and the fold is where it peaks.
    time, columns = table(Path(folder) / "fold.dat", 5)
    start, stop = measured(lines, "sweep_start"), measured(lines, "sweep_stop")
    inside = (time > start) & (time < stop)
    if inside.sum() < 20:
        raise ModelError(f"the fold sweep holds {inside.sum()} points")
    sweep = columns[inside]
    node, sink, core, _, m3 = sweep[np.argsort(sweep[:, 0])].T
    need = sink + core
    peak = int(np.argmax(need))
    if peak in (0, need.size - 1):
        raise ModelError(f"the fold lies at the end of the sweep ({node[peak]:.3f} V)")

    # M3 and the leakage at 0.95 of the fold current, where n0 first reaches
    # it from below
    upper = int(np.argmax(need >= NEAR * need[peak]))
    if upper == 0:
        raise ModelError(f"the sweep starts above {NEAR} of the fold current")
    lower = upper - 1
    share = (NEAR * need[peak] - need[lower]) / (need[upper] - need[lower])
    near = float(node[lower] + share * (node[upper] - node[lower]))
    return Fold(array=array,
                voltage=float(node[peak]),
                sink=float(sink[peak]),
                leakage=float(-core[peak]),
                iwidth=values["width_16"],
                feedback=-values["feedback_16"] / values["width_16"],
                m3_fold=float(m3[peak]),
                m3_near=float(np.interp(near, node, m3)),
                leakage_near=float(np.interp(near, node, -core)),
                near=near)


# ---------------------------------------------------------------------------
# in_mirror
# ---------------------------------------------------------------------------

def mirror(folder, header, netlist, fold_voltage, timeout=None):
    simulate(folder, "mirror", header, netlist, {"fold": fold_voltage}, timeout=timeout)
    diode, columns = table(Path(folder) / "mirror.dat", 2)
    vin, copy = columns.T
    return Mirror(diode=diode, copy=copy, vin=vin)


# ---------------------------------------------------------------------------
# Input noise
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Noise:
    frequency: np.ndarray
    output:    np.ndarray
    gain:      np.ndarray


def noise(folder, header, netlist, fold_voltage, sensor, timeout=None):
    for path in (HERE / "noise.sp", Path(header)):
        if KLU.search(path.read_text()):
            raise ModelError(f"{path} sets KLU, which breaks .noise")
    simulate(folder, "noise", header, netlist, {"fold": fold_voltage, "sensor": sensor}, timeout=timeout)
    frequency, columns = table(Path(folder) / "noise.dat", 2)
    output, referred = columns.T
    if np.any(referred <= 0):
        raise ModelError("the input-referred density is not positive")
    return Noise(frequency=frequency, output=output, gain=output / referred)
