#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_schematics.py   writes leaf schematics and symbols from leaves.py
# ---------------------------------------------------------------------------

import argparse
import sys
import textwrap
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import leaves  # noqa: E402

VERSION = "xschem version=3.4.7 file_version=1.2"
NOTE    = "make_schematics.py generated this file from leaves.py; edit the tables there and rerun it."

# Schematic grid, in xschem units
COLUMN  = 400
PART    = 160
STUB    = 30
BODY    = 80
GATE    = 40
PORTS_X = -400
PORT    = 40
TOP     = -200
WRAP    = 30

# Symbol geometry
HALF    = 100
PITCH   = 20
PIN     = 20

# Pin offsets of the kit's MOS symbols; the PMOS has its source on top
PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"d": (20, 30),  "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
}

SUPPLIES = {"vdd", "vss"}


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def quote(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def header(title):
    rule = "* " + "-" * 75
    return [f"v {{{VERSION}", rule, f"* {title}", rule, f"* {NOTE}", "}", "G {}"]


def directions(leaf):
    """Port direction from the terminals a port reaches inside the leaf."""
    reached = {port: set() for port in leaf.ports}
    for device in leaf.devices:
        for _, drain, source in device.parts():
            for terminal, net in (("d", drain), ("g", device.gate), ("s", source), ("b", device.body)):
                if net in reached:
                    reached[net].add(terminal)
    result = {}
    for port, terminals in reached.items():
        if port in SUPPLIES or not terminals:
            result[port] = "inout"
        elif terminals <= {"g", "b"}:
            result[port] = "in"
        elif terminals == {"d"}:
            result[port] = "out"
        else:
            result[port] = "inout"
    return result


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

class Sheet:
    def __init__(self):
        self.wires = []
        self.instances = []
        self.texts = []
        self.labels = 0

    def text(self, body, x, y, size=0.3, layer=None):
        props = f"layer={layer}" if layer is not None else ""
        self.texts.append(f"T {{{quote(body)}}} {x} {y} 0 0 {size} {size} {{{props}}}")

    def label(self, net, x, y, flip):
        self.labels += 1
        self.instances.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} "
                              f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def stub(self, net, x1, y1, x2, y2, flip):
        self.wires.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
        self.label(net, x2, y2, flip)

    def mos(self, device, name, x, y, nodes):
        pins = PINS[device.kind]
        for terminal, net in nodes.items():
            px, py = x + pins[terminal][0], y + pins[terminal][1]
            if terminal == "g":
                self.stub(net, px, py, px - GATE, py, 0)
            elif terminal == "b":
                self.stub(net, px, py, px + BODY, py, 1)
            else:
                self.stub(net, px, py, px, py + (STUB if py > y else -STUB), 1)
        self.instances.append(
            f"C {{sg13g2_pr/{device.model}.sym}} {x} {y} 0 0 {{name={name}\n"
            f"l={leaves.um(device.l)}\n"
            f"w={leaves.um(device.w)}\n"
            f"ng={device.ng}\n"
            f"m=1\n"
            f"model={device.model}\n"
            f"spiceprefix=X\n"
            f"}}")

    def lines(self):
        return self.wires + self.instances + self.texts


def schematic(leaf):
    sheet = Sheet()

    # title and note
    sheet.text(f"{leaf.name}: {leaf.about}", PORTS_X, TOP - 80, size=0.5)
    sheet.text(NOTE, PORTS_X, TOP - 30, size=0.3, layer=8)

    # ports in leaf order
    kinds = {"in": "ipin", "out": "opin", "inout": "iopin"}
    for index, (port, direction) in enumerate(directions(leaf).items()):
        sheet.instances.append(f"C {{{kinds[direction]}.sym}} {PORTS_X + 60} {index * PORT} 0 0 "
                               f"{{name=p{index + 1} lab={port}}}")

    # one column per table row, series parts from the drain end down
    for column, device in enumerate(leaf.devices):
        x = column * COLUMN
        parts = device.parts()
        for row, (name, drain, source) in enumerate(parts):
            level = row if device.kind == "nmos" else len(parts) - 1 - row
            y = level * PART
            sheet.mos(device, name, x, y, {"d": drain, "g": device.gate, "s": source, "b": device.body})
        reason = "\n".join(textwrap.wrap(device.reason, WRAP))
        sheet.text(reason, x - 60, len(parts) * PART - 40, size=0.25, layer=4)

    lines = header(f"{leaf.name}.sch   schematic of the {leaf.name} leaf")
    lines += ["K {}", "V {}", "S {}", "E {}"]
    lines += sheet.lines()
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Symbol
# ---------------------------------------------------------------------------

def symbol(leaf):
    sides = directions(leaf)
    left = [port for port in leaf.ports if sides[port] != "out"]
    right = [port for port in leaf.ports if sides[port] == "out"]
    height = max(len(left), len(right)) * PITCH
    top = -height // 2

    lines = header(f"{leaf.name}.sym   symbol of the {leaf.name} leaf")
    lines += ["K {type=subcircuit",
              'format="@name @pinlist @symname"',
              'template="name=x1"',
              "}",
              "V {}", "S {}", "E {}"]

    # outline
    bottom = top + height
    lines += [f"L 4 {-HALF} {top} {HALF} {top} {{}}",
              f"L 4 {-HALF} {bottom} {HALF} {bottom} {{}}",
              f"L 4 {-HALF} {top} {-HALF} {bottom} {{}}",
              f"L 4 {HALF} {top} {HALF} {bottom} {{}}"]

    # pins in port order, which is the subcircuit's order
    for port in leaf.ports:
        if sides[port] == "out":
            y = top + PITCH // 2 + right.index(port) * PITCH
            edge, end, anchor, flip = HALF, HALF + PIN, HALF - 5, 1
        else:
            y = top + PITCH // 2 + left.index(port) * PITCH
            edge, end, anchor, flip = -HALF, -HALF - PIN, -HALF + 5, 0
        lines += [f"L 7 {edge} {y} {end} {y} {{}}",
                  f"B 5 {end - 2.5} {y - 2.5} {end + 2.5} {y + 2.5} {{name={port} dir={sides[port]}}}",
                  f"T {{{port}}} {anchor} {y - 6} 0 {flip} 0.2 0.2 {{}}"]

    lines += [f"T {{@symname}} 0 {top - 30} 0 0 0.3 0.3 {{hcenter=true}}",
              f"T {{@name}} {-HALF} {top - 50} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for leaf in leaves.LEAVES:
        for suffix, text in ((".sch", schematic(leaf)), (".sym", symbol(leaf))):
            path = folder / f"{leaf.name}{suffix}"
            path.write_text(text)
            written.append(path)
    return written


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(HERE), help="folder for the .sch and .sym files")
    arguments = parser.parse_args()
    for path in write(arguments.out):
        print(path)


if __name__ == "__main__":
    main()
