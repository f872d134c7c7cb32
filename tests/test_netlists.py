# ---------------------------------------------------------------------------
# test_netlists.py   xschem leaf netlists against the device tables
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT        = Path(__file__).resolve().parents[1]
SCHEMATICS  = ROOT / "xschem"
NETLISTS    = ROOT / "build" / "netlist"

sys.path.insert(0, str(SCHEMATICS))

import leaves            # noqa: E402
import make_schematics   # noqa: E402

NAMES = [leaf.name for leaf in leaves.LEAVES]

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")


# ---------------------------------------------------------------------------
# SPICE reader
# ---------------------------------------------------------------------------

class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    return float(f"{value:.9g}")


def logical_lines(text):
    lines = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def device(line):
    tokens = line.split()
    fields = [token for token in tokens if "=" not in token]
    pairs = [token for token in tokens if "=" in token]
    if len(fields) != 6 or tokens[:6] != fields:
        raise NetlistError(f"not a four-terminal device with a model: {line}")
    parameters = {}
    for pair in pairs:
        key, value = pair.split("=", 1)
        parameters[key] = number(value)
    return (fields[0], tuple(fields[1:5]), fields[5], tuple(sorted(parameters.items())))


def subcircuit(text):
    """Name, ports and device set of the one .subckt in a netlist."""
    found = None
    devices = []
    inside = False
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if found is not None:
                raise NetlistError("more than one .subckt")
            found = (tokens[1], tokens[2:])
            inside = True
        elif tokens[0] == ".ends":
            if not inside:
                raise NetlistError(".ends outside a .subckt")
            inside = False
        elif inside and tokens[0].startswith("x"):
            devices.append(device(line))
        else:
            raise NetlistError(f"unexpected line: {line}")
    if found is None:
        raise NetlistError("no .subckt")
    if inside:
        raise NetlistError("no .ends")
    if len(set(devices)) != len(devices):
        raise NetlistError("repeated device line")
    return found[0], found[1], set(devices)


def table(name):
    leaf = next(leaf for leaf in leaves.LEAVES if leaf.name == name)
    return subcircuit(leaves.spice(leaf))


# ---------------------------------------------------------------------------
# Netlists against tables
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", NAMES)
def test_netlist_matches_table(name):
    path = NETLISTS / f"{name}.spice"
    assert path.is_file(), f"{path} is missing; run make netlists"

    netlisted = subcircuit(path.read_text())
    expected = table(name)

    assert netlisted[0] == expected[0]
    assert netlisted[1] == expected[1]
    assert netlisted[2] - expected[2] == set(), "devices not in the table"
    assert expected[2] - netlisted[2] == set(), "table devices not in the netlist"


def test_reader_takes_continuations_and_suffixes():
    text = ("** comment\n"
            ".SUBCKT cell a b\n"
            "XM1 a b b b sg13_lv_nmos W=5.0E-6\n"
            "+ l=10u ng=1 m=1\n"
            ".ends\n")
    name, ports, devices = subcircuit(text)
    assert (name, ports) == ("cell", ["a", "b"])
    assert devices == {("xm1", ("a", "b", "b", "b"), "sg13_lv_nmos",
                        (("l", 1e-5), ("m", 1.0), ("ng", 1.0), ("w", 5e-6)))}


@pytest.mark.parametrize("text", [
    ".subckt cell a\nXM1 a a a sg13_lv_nmos w=1u\n.ends\n",
    ".subckt cell a\nR1 a 0 1k\n.ends\n",
    ".subckt cell a\nXM1 a a a a sg13_lv_nmos w=1u\n",
    "XM1 a a a a sg13_lv_nmos w=1u\n",
    ".subckt cell a\nXM1 a a a a sg13_lv_nmos w=wide\n.ends\n",
])
def test_reader_refuses_unparsed_lines(text):
    with pytest.raises(NetlistError):
        subcircuit(text)


# ---------------------------------------------------------------------------
# Committed schematics against the generator
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematics")
    make_schematics.write(folder)
    return folder


@pytest.mark.parametrize("suffix", [".sch", ".sym"])
@pytest.mark.parametrize("name", NAMES)
def test_committed_file_is_current(regenerated, name, suffix):
    committed = SCHEMATICS / f"{name}{suffix}"
    assert committed.is_file(), f"{committed} is missing; run make schematics"
    assert committed.read_text() == (regenerated / f"{name}{suffix}").read_text(), \
        f"{committed} is stale; run make schematics"


# ---------------------------------------------------------------------------
# Probed devices of the extracted dh_core
# ---------------------------------------------------------------------------

# The hyst bench reads I(M3) and I(M6) at these extracted devices, so each
# must sit on the nets of the schematic device it stands for.
PROBES = {"x87": "xm3_1", "x96": "xm6_1"}


def device_nets(path):
    """Drain, gate and source of every device line, by instance name."""
    devices = (device(line) for line in logical_lines(path.read_text()) if line.startswith("x"))
    return {name: nets[:3] for name, nets, _, _ in devices}


@pytest.mark.parametrize("extracted, schematic", PROBES.items())
def test_probed_devices_match(extracted, schematic):
    layout_nets = device_nets(ROOT / "build" / "extracted" / "dh_core.spice")
    schematic_nets = device_nets(NETLISTS / "dh_core.spice")
    assert extracted in layout_nets, f"{extracted} is not in the extracted dh_core"
    assert layout_nets[extracted] == schematic_nets[schematic]
