#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ith_dac_lvs.py   LVS of the drawn ith_dac on reduced netlists
# ---------------------------------------------------------------------------
# Stands in for the LVS of ith_dac that sign-off cannot finish: netgen's
# time on the flat array of 151 strips of 170 gates grows with the cube of
# the stack height (doc/failures.rst, item 25). Both netlists are reduced the
# way the kit's netgen set-up reduces them in its property phase: devices in
# series through a node that nothing else touches, with one model, width,
# gate and bulk, become one device whose length is the sum; devices in
# parallel, with one model, length and terminals, become one whose width is
# the sum. netgen then compares the two reduced netlists with the kit's
# set-up, and only "Circuits match uniquely." with no property error passes.
#
#   python3 layout/ith_dac_lvs.py EXTRACTED DRAWN FOLDER
#
# EXTRACTED is Magic's flat extraction (layout/extract_flat.tcl), DRAWN the
# netlist of layout/ith_dac_drawn.py. The reduced netlists and netgen's
# report go into FOLDER.

import re
import subprocess
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, replace
from pathlib import Path

CELL  = "ith_dac"
SETUP = "/opt/pdk/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl"
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
SIZE  = re.compile(r"^(w|l)=([0-9.eE+-]+)([munp]?)$", re.IGNORECASE)


class LvsError(Exception):
    pass


@dataclass(frozen=True)
class Mos:
    d: str
    g: str
    s: str
    b: str
    model: str
    w_nm: int
    l_nm: int


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    return lines


def nanometres(value, unit):
    return round(float(value) * SCALE[unit.lower()] * 1e9)


def device(line):
    words = line.split()
    if len(words) < 6:
        raise LvsError(f"device line too short: {line}")
    sizes = {}
    for word in words[6:]:
        match = SIZE.match(word)
        if match:
            sizes[match.group(1).lower()] = nanometres(match.group(2), match.group(3))
    if set(sizes) != {"w", "l"}:
        raise LvsError(f"no w and l in: {line}")
    multiplier = [word for word in words[6:] if word.lower().startswith("m=") and word.lower() != "m=1"]
    if multiplier:
        raise LvsError(f"a multiplier other than 1 is not read here: {line}")
    return Mos(*words[1:6], sizes["w"], sizes["l"])


def read_drawn(path):
    """(ports, devices) of the subcircuit CELL."""
    ports, devices, inside = None, [], False
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == CELL:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and line[0] in "XxMm":
            devices.append(device(line))
        elif inside:
            raise LvsError(f"{path}: line not read: {line}")
    if ports is None:
        raise LvsError(f"{path}: no subcircuit {CELL}")
    return ports, devices


def read_extracted(path, ports):
    """Devices of Magic's flat netlist, which must reach every port by name."""
    devices = []
    for line in logical_lines(path):
        if line[0] in "XxMm":
            devices.append(device(line))
        elif line.split()[0].lower() not in (".end", ".ends", ".subckt"):
            raise LvsError(f"{path}: line not read: {line}")
    nets = {net for one in devices for net in (one.d, one.g, one.s, one.b)}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise LvsError(f"{path}: no device reaches the port labels {', '.join(missing)}")
    return devices


# ---------------------------------------------------------------------------
# Reduction
# ---------------------------------------------------------------------------

def series_once(devices, ports):
    """Merge pairs in series through a node that only their channels touch."""
    ends, other = defaultdict(list), Counter()
    for index, one in enumerate(devices):
        ends[one.d].append(index)
        ends[one.s].append(index)
        other[one.g] += 1
        other[one.b] += 1
    used, merged = set(), []
    for node, users in ends.items():
        if node in ports or other[node] or len(users) != 2 or users[0] == users[1]:
            continue
        first, second = users
        if first in used or second in used:
            continue
        a, b = devices[first], devices[second]
        if (a.model, a.w_nm, a.g, a.b) != (b.model, b.w_nm, b.g, b.b):
            continue
        far_a = a.s if a.d == node else a.d
        far_b = b.s if b.d == node else b.d
        merged.append(replace(a, d=far_a, s=far_b, l_nm=a.l_nm + b.l_nm))
        used.update(users)
    return [one for index, one in enumerate(devices) if index not in used] + merged


def parallel(devices):
    widths = Counter()
    for one in devices:
        key = (one.model, *sorted((one.d, one.s)), one.g, one.b, one.l_nm)
        widths[key] += one.w_nm
    return [Mos(d, g, s, b, model, width, length) for (model, d, s, g, b, length), width in widths.items()]


def reduce(devices, ports):
    ports = set(ports)
    while True:
        before = len(devices)
        devices = parallel(series_once(devices, ports))
        if len(devices) == before:
            return devices


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def write(path, ports, devices):
    rows = [f"X{n} {one.d} {one.g} {one.s} {one.b} {one.model} w={one.w_nm}n l={one.l_nm}n"
            for n, one in enumerate(sorted(devices, key=lambda one: (one.model, one.g, one.d, one.s, one.l_nm)))]
    path.write_text("\n".join([f"* {path.name}   reduced by layout/ith_dac_lvs.py",
                               f".subckt {CELL} {' '.join(ports)}", *rows, ".ends", ""]))


def netgen(folder):
    report = folder / "netgen.out"
    run = subprocess.run(["netgen", "-batch", "lvs", f"layout.spice {CELL}", f"schematic.spice {CELL}", SETUP,
                          report.name], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "netgen.log").write_text(run.stdout + run.stderr)
    text = run.stdout
    result = re.findall(r"Final result:\s*\n?\s*(.+)", text)
    if run.returncode != 0 or not result:
        raise LvsError(f"netgen gave no verdict (exit {run.returncode}); see {folder / 'netgen.log'}")
    property_errors = "Property errors were found" in text
    return result[-1].strip(), property_errors


def main(argv):
    if len(argv) != 3:
        print("usage: ith_dac_lvs.py EXTRACTED DRAWN FOLDER", file=sys.stderr)
        return 2
    extracted, drawn, folder = Path(argv[0]), Path(argv[1]), Path(argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        ports, schematic = read_drawn(drawn)
        layout = read_extracted(extracted, ports)
        print(f"ith_dac_lvs: layout {len(layout)} devices, drawn netlist {len(schematic)} devices")
        layout, schematic = reduce(layout, ports), reduce(schematic, ports)
        print(f"ith_dac_lvs: reduced to {len(layout)} and {len(schematic)} devices")
        write(folder / "layout.spice", ports, layout)
        write(folder / "schematic.spice", ports, schematic)
        result, property_errors = netgen(folder)
    except (LvsError, OSError, subprocess.TimeoutExpired) as error:
        print(f"ith_dac_lvs: cannot run: {error}", file=sys.stderr)
        return 1
    print(f"ith_dac_lvs: netgen: {result}" + (" Property errors were found." if property_errors else ""))
    if result != "Circuits match uniquely." or property_errors:
        print(f"ith_dac_lvs: MISMATCH; see {folder / 'netgen.out'}")
        return 1
    print("ith_dac_lvs: MATCH")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
