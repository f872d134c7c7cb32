# ---------------------------------------------------------------------------
# leaves.py   device tables of the six analog leaves
# ---------------------------------------------------------------------------

from dataclasses import dataclass

# Every NMOS current unit is one 62.5 pA finger (w 0.2 um) of a 12-high stack
# of l = 10 um devices, so reference, sinks and bits share one geometry and
# the ratios hold. The kit's long-channel NMOS has a low threshold, and only
# the 120 um stack brings the unit's gate to about 0.1 V at 62.5 pA.
STACK      = 12
UNIT_W     = 0.2
UNIT_L     = 10.0

# M3 and M6 see n0 at the fold, so they are eight minimum devices in series.
SWITCH     = 8


@dataclass
class Device:
    name:   str
    kind:   str
    drain:  str
    gate:   str
    source: str
    body:   str
    w:      float
    l:      float
    ng:     int   = 1
    stack:  int   = 1
    reason: str   = ""

    @property
    def model(self):
        return f"sg13_lv_{self.kind}"

    def parts(self):
        """Series devices of a stack, drain end first."""
        if self.stack == 1:
            return [(self.name, self.drain, self.source)]
        nodes = [self.drain] + [f"{self.name.lower()}_{i}" for i in range(1, self.stack)] + [self.source]
        return [(f"{self.name}_{i + 1}", nodes[i], nodes[i + 1]) for i in range(self.stack)]


def units(name, drain, gate, count, reason):
    return Device(name, "nmos", drain, gate, "vss", "vss", UNIT_W * count, UNIT_L,
                  ng=count, stack=STACK, reason=reason)


def bit_switches(bit, line, control, reason_on, reason_off):
    return [
        Device(f"MS{bit}N", "nmos", "vbn", control, line, "vss", 0.15, 0.13,
               reason=reason_on),
        Device(f"MS{bit}P", "pmos", "vss", control, line, "vbnc", 1.5, 0.13,
               reason=reason_off),
    ]


@dataclass
class Leaf:
    name:    str
    ports:   list
    devices: list
    about:   str


# ---------------------------------------------------------------------------
# in_mirror
# ---------------------------------------------------------------------------

IN_MIRROR = Leaf("in_mirror", ["vdd", "iin", "n0"], [
    Device("M1A", "pmos", "iin", "iin", "vdd", "vdd", 5, 10,
           reason="50 um2 sets the copy error near 1%"),
    Device("M1B", "pmos", "n0", "iin", "vdd", "vdd", 5, 10,
           reason="1:1 copy of the sensor current into n0"),
], "PMOS diode of the sensor input and its copy into n0")

# ---------------------------------------------------------------------------
# bias_dist
# ---------------------------------------------------------------------------

BIAS_DIST = Leaf("bias_dist", ["vdd", "vss", "iref", "vbn", "vbnc", "vbp"], [
    Device("MRC", "nmos", "iref", "iref", "vbn", "vss", 1, 1,
           reason="diode on top, 5 nA/um like every cascode"),
    units("MREF", "vbn", "vbn", 80, "80 units take the 5 nA reference"),
    Device("MPB", "pmos", "vbp", "vbp", "vdd", "vdd", 2.5, 10,
           reason="vbp diode for 2.5 nA sources"),
    units("MPN", "vbp", "vbn", 40, "2.5 nA into the vbp diode, no cascode so it starts from vbn alone"),
    Device("MPC", "pmos", "vbnc", "vbp", "vdd", "vdd", 2.5, 10,
           reason="2.5 nA for the cascode bias"),
    Device("MCC", "nmos", "vbnc", "vbnc", "ycas", "vss", 0.5, 1,
           reason="replica of MRC at 2.5 nA"),
    units("MCD", "ycas", "ycas", 40, "replica of MREF at 2.5 nA, so vbnc tracks iref"),
], "cascoded NMOS reference diode from iref and the vbp and vbnc lines")

# ---------------------------------------------------------------------------
# ith_dac
# ---------------------------------------------------------------------------

ITH_DAC_DEVICES = [units("MB", "n0", "vbn", 40, "2.5 nA base, no cascode so the n0 fold stays low")]
for bit in range(5):
    ITH_DAC_DEVICES.append(units(f"MU{bit}", "n0", f"g{bit}", 2 ** bit,
                                 f"{2 ** bit} x 62.5 pA, switched at its gates"))
    ITH_DAC_DEVICES += bit_switches(bit, f"g{bit}", f"t{bit}",
                                    "gate line to vbn, its gate current goes to the bias line",
                                    "gate line to vss when the bit is low, n-well on vbnc, the block's highest line")
ITH_DAC = Leaf("ith_dac", ["vss", "vbn", "vbnc", "t0", "t1", "t2", "t3", "t4", "n0"],
               ITH_DAC_DEVICES, "Ithresh sink of n0, 2.5 nA plus code x 62.5 pA")

# ---------------------------------------------------------------------------
# iw_dac
# ---------------------------------------------------------------------------

IW_DAC_DEVICES = [
    Device("MC", "nmos", "nfb", "vbnc", "xw", "vss", 0.4, 1,
           reason="cascode at 5 nA/um for the 2 nA setting"),
    units("MB", "xw", "vbn", 16, "1.0 nA base"),
]
for bit in range(3):
    IW_DAC_DEVICES.append(units(f"MU{bit}", "xw", f"g{bit}", 4 * 2 ** bit,
                                f"{2 ** bit} x 0.25 nA, switched at its gates"))
    IW_DAC_DEVICES += bit_switches(bit, f"g{bit}", f"w{bit}",
                                   "gate line to vbn",
                                   "gate line to vss, n-well on vbnc")
IW_DAC = Leaf("iw_dac", ["vss", "vbn", "vbnc", "w0", "w1", "w2", "nfb"],
              IW_DAC_DEVICES, "cascoded Iwidth sink, 1.0 nA plus code x 0.25 nA")

# ---------------------------------------------------------------------------
# dh_core
# ---------------------------------------------------------------------------

DH_CORE = Leaf("dh_core", ["vdd", "vss", "vbn", "vbnc", "n0", "nfb", "outp"], [
    Device("M4", "pmos", "outp", "outp", "vdd", "vdd", 5, 10,
           reason="Igain diode, copied by out_stage"),
    Device("M3", "nmos", "outp", "n0", "x3", "vss", 0.15, 0.13, stack=SWITCH,
           reason="eight in series keep its current at the fold to pA"),
    Device("M5C", "nmos", "x3", "vbnc", "x5", "vss", 1, 1,
           reason="cascode of the Igain sink"),
    units("M5", "x5", "vbn", 80, "Igain 5 nA"),
    Device("M7", "pmos", "f7", "f7", "vdd", "vdd", 5, 10,
           reason="Iwidth diode, matched to M9"),
    Device("M6", "nmos", "f7", "n0", "nfb", "vss", 0.15, 0.13, stack=SWITCH,
           reason="eight in series keep its current at the fold to pA"),
    Device("M9", "pmos", "n0", "f7", "vdd", "vdd", 5, 10,
           reason="feeds Iwidth back into n0"),
], "dual-Heaviside core, output branch M3 to M5 and feedback branch M6, M7, M9")

# ---------------------------------------------------------------------------
# out_stage
# ---------------------------------------------------------------------------

def starved_inverter(prefix, node_in, node_out):
    return [
        Device(f"{prefix}S", "pmos", f"{prefix.lower()}p", "vbp", "vdd", "vdd", 2.5, 10,
               reason="2.5 nA source limit"),
        Device(f"{prefix}P", "pmos", node_out, node_in, f"{prefix.lower()}p", "vdd", 0.3, 0.13,
               reason="small switch"),
        Device(f"{prefix}N", "nmos", node_out, node_in, f"{prefix.lower()}n", "vss", 0.15, 0.13,
               reason="small switch"),
        units(f"{prefix}K", f"{prefix.lower()}n", "vbn", 40, "2.5 nA sink limit"),
    ]


OUT_STAGE = Leaf("out_stage", ["vdd", "vss", "outp", "vbn", "vbnc", "vbp", "out"], [
    Device("MO1", "pmos", "ns", "outp", "vdd", "vdd", 5, 10,
           reason="copy of Igain, matched to M4"),
    Device("MOC", "nmos", "ns", "vbnc", "xo", "vss", 0.5, 1,
           reason="cascode of the sink"),
    units("MOS", "xo", "vbn", 40, "2.5 nA sink, half of Igain"),
] + starved_inverter("MI1", "ns", "nb") + starved_inverter("MI2", "nb", "out"),
    "Igain copy against a 2.5 nA sink and two current-starved inverters")

LEAVES = [IN_MIRROR, BIAS_DIST, ITH_DAC, IW_DAC, DH_CORE, OUT_STAGE]

# ---------------------------------------------------------------------------
# SPICE text
# ---------------------------------------------------------------------------

def um(value):
    return f"{value:g}u"


def spice(leaf):
    lines = [f".subckt {leaf.name} {' '.join(leaf.ports)}"]
    for device in leaf.devices:
        for name, drain, source in device.parts():
            lines.append(f"X{name} {drain} {device.gate} {source} {device.body} {device.model} "
                         f"w={um(device.w)} l={um(device.l)} ng={device.ng} m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for leaf in LEAVES:
        print(spice(leaf))
