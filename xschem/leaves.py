# ---------------------------------------------------------------------------
# leaves.py   device tables of the six analog leaves
# ---------------------------------------------------------------------------

from dataclasses import dataclass

# Every NMOS current source is a series stack of minimum-length devices: a
# stack keeps the short device's threshold, so an off unit stays off at
# fast_hot, where the kit's long-channel NMOS carries a whole unit at Vgs = 0
# (doc/failures.rst, item 3).
#
# The ith_dac unit, 62.5 pA, is one 1.6 um finger of a 170-high stack of
# 0.13 um devices (35 um2 of gate). A 30-sample Monte Carlo of one stack at
# tt, length draw included (make unit-mc), gave 1.9% for one unit, so the MSB
# step gets about 0.12 LSB of sigma; the 120 x 1.4 um stack of the plan gave
# 2.7% and 0.47 LSB at 3 sigma. The ratio of finger to stack height sets vbn:
# 0.129 V at fast_hot (4.4 UT) and an off unit 7% of an on unit there.
STACK      = 170
UNIT_W     = 1.6
UNIT_L     = 0.13

# Sources whose matching does not matter (the Iwidth bits, Igain, the
# out_stage sinks, the bias distribution) use a 30-high stack of 0.3 um
# fingers, 62.5 pA a finger, whose diode sits at the unit's voltage. Narrower
# fingers have a lower threshold: 0.2 um fingers 20 high left the diode at
# 107 mV at fast_hot, under 4 UT.
SHORT      = 30
SHORT_W    = 0.3

# M6 and M3 see n0 at the fold (about 90 mV at 0.95 Ith,high). M3 may carry
# 250 pA there: 16 minimum devices in series carry 145 pA at fast_hot. M6
# must carry 16 pA or less, which 80 in series miss (28 pA at fast_hot), and
# a transient stops where a stack of more than about 20 turns off. So M6 is
# 16 in series, and the clamp MK6 holds its source near core_i less a
# threshold while it is off, which puts its gate below its source at the
# fold. The clamp's gate is the Igain cascode line core_i and not vr: at
# slow_cold vr (0.94 V) held nfb at 0.45 V, only 65 mV under the 0.51 V that
# M6 sets in the high state, so the clamp took 0.2 nA of Iwidth and the width
# fell to 1.4 nA (doc/failures.rst, item 18). core_i holds nfb at 0.34 V
# there, 0.26 V at tt and 0.17 V at fast_hot.
M6_STACK   = 16
M3_STACK   = 16

# Igain and its diode are strips of one width, because the kit's model gives
# a strip more current per um the wider it is (a 24 um strip of 30 carries
# 3.1 times a 12 um one). A 6 um strip of 30 holds 2.5 nA at 0.14 V at
# fast_hot, as 40 fingers of 0.3 um did, and is drawn as one strip.
CORE_STRIP = 6

# A gate-line switch is a 2-high stack of 0.3/0.13 um devices. The pair of a
# bit leaves exactly one stack off across the bias line in either state, so
# its leakage (about 30 pA at fast_hot) does not follow the code. The drivers run from vr, about 0.4 V above vbn, so that
# an on switch has about 0.4 V across its oxide and injects no gate current
# worth a unit into vbn.
SWITCH     = 2
DRIVER     = 4

# Cascodes are 4-high stacks of 0.13 um devices, 0.15 um wide per nA. A
# long-channel cascode sits near Vgs = 0 at fast_hot and gives no headroom.
CASCODE    = 4
CASCODE_W  = 0.15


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
    """count ith_dac units of 62.5 pA, one stack instance."""
    return Device(name, "nmos", drain, gate, "vss", "vss", UNIT_W * count, UNIT_L,
                  ng=count, stack=STACK, reason=reason)


def short(name, drain, gate, count, reason):
    """count 62.5 pA fingers of the short stack, one instance."""
    return Device(name, "nmos", drain, gate, "vss", "vss", SHORT_W * count, UNIT_L,
                  ng=count, stack=SHORT, reason=reason)


def bit_switches(bit, line, bias, control):
    """Gate line of one bit tied to the block's bias line or to vss."""
    on, off = f"on{bit}", f"off{bit}"
    return [
        Device(f"MS{bit}", "nmos", bias, on, line, "vss", 0.3, 0.13, stack=SWITCH,
               reason="gate line to the bias line; 0.24 V on at fast_hot still passes the gate current of 16 units within 0.1 mV"),
        Device(f"MF{bit}", "nmos", line, off, "vss", "vss", 0.3, 0.13, stack=SWITCH,
               reason="gate line to vss; the same stack, so the off one of the pair leaks alike"),
        Device(f"MA{bit}P", "pmos", off, control, "vr", "vr", 0.15, 0.13, stack=DRIVER,
               reason="first inverter on vr; four high, so its leakage does not pull vr down at fast_hot"),
        Device(f"MA{bit}N", "nmos", off, control, "vss", "vss", 0.15, 0.13, stack=DRIVER,
               reason="first inverter on vr, stacked"),
        Device(f"MB{bit}P", "pmos", on, off, "vr", "vr", 0.15, 0.13, stack=DRIVER,
               reason="second inverter on vr, stacked"),
        Device(f"MB{bit}N", "nmos", on, off, "vss", "vss", 0.15, 0.13, stack=DRIVER,
               reason="second inverter on vr, stacked"),
    ]


def pmos_copy(name, drain, nanoamps, reason):
    """Copy of vbp in 0.5/10 um fingers, 1 nA for each um."""
    return Device(name, "pmos", drain, "vbp", "vdd", "vdd", nanoamps, 10, ng=round(2 * nanoamps),
                  reason=f"{nanoamps:g} nA {reason}")


def cascoded_diode(prefix, bias_in, line, fingers, cascode_w, reason):
    """Self-cascoded short-stack diode: gate line `line`, cascode line `bias_in`."""
    return [
        Device(f"{prefix}C", "nmos", bias_in, bias_in, line, "vss", cascode_w, 0.13, stack=CASCODE,
               reason="cascode diode, 0.15 um per nA, sets the cascode line"),
        Device(f"{prefix}D", "nmos", line, line, "vss", "vss",
               SHORT_W * fingers, UNIT_L, ng=fingers, stack=SHORT, reason=reason),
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

# iref sinks into a short-stack diode; one NMOS copy sets the PMOS diode vbp,
# and PMOS copies of vbp feed each NMOS block's own diode, so no block's gate
# load sits on another's line. vr is a diode on a replica of the blocks' gate
# line, about 0.4 V above it, and powers the switch drivers of both DACs.
BIAS_DIST = Leaf("bias_dist", ["vdd", "vss", "iref", "vr", "ith_i", "iw_i", "core_i", "out_i"], [
    Device("MRC", "nmos", "iref", "iref", "vbr", "vss", 0.75, 0.13, stack=CASCODE,
           reason="cascode diode on top, 0.15 um per nA like every cascode"),
    Device("MRD", "nmos", "vbr", "vbr", "vss", "vss", SHORT_W * 80, UNIT_L, ng=80, stack=SHORT,
           reason="80 fingers take the 5 nA reference; gate line vbr"),
    Device("MPC", "nmos", "vbp", "iref", "xp", "vss", 0.375, 0.13, stack=CASCODE,
           reason="cascode of the vbp copy, 2.5 nA"),
    Device("MPN", "nmos", "xp", "vbr", "vss", "vss", SHORT_W * 40, UNIT_L, ng=40, stack=SHORT,
           reason="2.5 nA into the vbp diode"),
    Device("MPB", "pmos", "vbp", "vbp", "vdd", "vdd", 2.5, 10, ng=5,
           reason="vbp diode at 2.5 nA; every copy is made of the same 0.5/10 um fingers"),
    pmos_copy("MPI", "ith_i", 5, "into the ith_dac diode"),
    pmos_copy("MPW", "iw_i", 1, "into the iw_dac diode"),
    pmos_copy("MPG", "core_i", 2.5, "into the dh_core diode"),
    pmos_copy("MPO", "out_i", 2.5, "into the out_stage diode"),
    pmos_copy("MPR", "vr", 2.5, "for vr and the leakage of its drivers"),
    Device("MRV", "nmos", "vr", "vr", "xv", "vss", 0.15, 0.13, stack=40,
           reason="diode at 100 times the unit's density, 0.28 to 0.58 V above the line"),
    Device("MRW", "nmos", "xv", "xv", "vss", "vss", SHORT_W * 40, UNIT_L, ng=40, stack=SHORT,
           reason="replica of a block's gate line at 2.5 nA"),
], "iref diode, vbp and PMOS copies for each NMOS block, and the switch driver rail vr")

# ---------------------------------------------------------------------------
# ith_dac
# ---------------------------------------------------------------------------

# The diode takes ith_i (5 nA) in 80 units of the array; the base and the
# bits copy it through the shield MSH, which stays in triode at the fold and
# holds the unit drains near 0.3 V when n0 is high (gate current of the unit
# drains would otherwise flow at 1.3 V).
ITH_DAC_DEVICES = [
    units("MD", "vbn", "vbn", 80, "reference diode, 5 nA; Vds = vbn, 0.13 V or more"),
    units("MB", "nd", "vbn", 40, "2.5 nA base"),
    Device("MSH", "nmos", "n0", "vr", "nd", "vss", 1, 0.13,
           reason="shield: triode at the fold, a few mV; limits nd to vr less a threshold when n0 is high"),
]
for bit in range(5):
    ITH_DAC_DEVICES.append(units(f"MU{bit}", "nd", f"g{bit}", 2 ** bit,
                                 f"{2 ** bit} x 62.5 pA, switched at its gates"))
    ITH_DAC_DEVICES += bit_switches(bit, f"g{bit}", "vbn", f"t{bit}")
ITH_DAC = Leaf("ith_dac", ["vss", "ith_i", "vr", "t0", "t1", "t2", "t3", "t4", "n0"],
               ITH_DAC_DEVICES, "Ithresh sink of n0, 2.5 nA plus code x 62.5 pA, with its own diode")
# ith_i is the diode's own node
for device in ITH_DAC.devices:
    for field in ("drain", "gate", "source"):
        if getattr(device, field) == "vbn":
            setattr(device, field, "ith_i")

# ---------------------------------------------------------------------------
# iw_dac
# ---------------------------------------------------------------------------

IW_DAC_DEVICES = cascoded_diode("MR", "iw_i", "vbw", 16, 0.15, "1 nA diode, 16 fingers") + [
    Device("MC", "nmos", "nfb", "iw_i", "xw", "vss", 0.3, 0.13, stack=CASCODE,
           reason="cascode, 0.15 um per nA at the 2 nA setting"),
    short("MB", "xw", "vbw", 16, "1.0 nA base"),
]
for bit in range(3):
    IW_DAC_DEVICES.append(short(f"MU{bit}", "xw", f"g{bit}", 4 * 2 ** bit,
                                f"{2 ** bit} x 0.25 nA, switched at its gates"))
    IW_DAC_DEVICES += bit_switches(bit, f"g{bit}", "vbw", f"w{bit}")
IW_DAC = Leaf("iw_dac", ["vss", "iw_i", "vr", "w0", "w1", "w2", "nfb"],
              IW_DAC_DEVICES, "cascoded Iwidth sink, 1.0 nA plus code x 0.25 nA, with its own diode")

# ---------------------------------------------------------------------------
# dh_core
# ---------------------------------------------------------------------------

DH_CORE = Leaf("dh_core", ["vdd", "vss", "core_i", "n0", "nfb", "outp"], [
    Device("M4", "pmos", "outp", "outp", "vdd", "vdd", 5, 10,
           reason="Igain diode, copied by out_stage"),
    Device("M3", "nmos", "outp", "n0", "x3", "vss", 0.15, 0.13, stack=M3_STACK,
           reason="16 in series carry 145 pA at the fold at fast_hot"),
    Device("M5C", "nmos", "x3", "core_i", "x5", "vss", 0.75, 0.13, stack=CASCODE,
           reason="cascode of the Igain sink"),
    Device("M5A", "nmos", "x5", "vbg", "vss", "vss", CORE_STRIP, UNIT_L, stack=SHORT,
           reason="Igain, first of two strips like the diode's"),
    Device("M5B", "nmos", "x5", "vbg", "vss", "vss", CORE_STRIP, UNIT_L, stack=SHORT,
           reason="Igain, second strip"),
    Device("MGC", "nmos", "core_i", "core_i", "vbg", "vss", 0.375, 0.13, stack=CASCODE,
           reason="cascode diode, 0.15 um per nA, sets the cascode line"),
    Device("MGD", "nmos", "vbg", "vbg", "vss", "vss", CORE_STRIP, UNIT_L, stack=SHORT,
           reason="2.5 nA diode, one strip, 0.14 V at fast_hot"),
    Device("M7", "pmos", "f7", "f7", "vdd", "vdd", 5, 10, ng=2,
           reason="Iwidth diode, two fingers interleaved with M9"),
    Device("M6", "nmos", "f7", "n0", "nfb", "vss", 0.15, 0.13, stack=M6_STACK,
           reason="16 in series, off by its clamped source at the fold"),
    Device("MK6", "nmos", "vdd", "core_i", "nfb", "vss", 0.15, 0.13, stack=CASCODE,
           reason="clamp on core_i: feeds the Iwidth sink while M6 is off; 3 pA once M6 lifts nfb at slow_cold"),
    Device("M9", "pmos", "n0", "f7", "vdd", "vdd", 5, 10, ng=2,
           reason="feeds Iwidth back into n0"),
], "dual-Heaviside core, output branch M3 to M5 and feedback branch M6, M7, M9")

# ---------------------------------------------------------------------------
# out_stage
# ---------------------------------------------------------------------------

def starved_inverter(prefix, node_in, node_out):
    return [
        Device(f"{prefix}S", "pmos", f"{prefix.lower()}p", "vbq", "vdd", "vdd", 2.5, 10,
               reason="2.5 nA source limit"),
        Device(f"{prefix}P", "pmos", node_out, node_in, f"{prefix.lower()}p", "vdd", 0.3, 0.13,
               reason="small switch"),
        Device(f"{prefix}N", "nmos", node_out, node_in, f"{prefix.lower()}n", "vss", 0.15, 0.13,
               reason="small switch"),
        short(f"{prefix}K", f"{prefix.lower()}n", "vbo", 40, "2.5 nA sink limit"),
    ]


OUT_STAGE = Leaf("out_stage", ["vdd", "vss", "outp", "out_i", "out"], [
    Device("MO1", "pmos", "ns", "outp", "vdd", "vdd", 5, 10,
           reason="copy of Igain, matched to M4"),
    Device("MOC", "nmos", "ns", "out_i", "xo", "vss", 0.375, 0.13, stack=CASCODE,
           reason="cascode of the sink"),
    short("MOS", "xo", "vbo", 40, "2.5 nA sink, half of Igain"),
] + cascoded_diode("MR", "out_i", "vbo", 40, 0.375, "2.5 nA diode, 40 fingers") + [
    short("MQN", "vbq", "vbo", 40, "2.5 nA into the block's own PMOS diode"),
    Device("MQP", "pmos", "vbq", "vbq", "vdd", "vdd", 2.5, 10,
           reason="PMOS line of the starved sources, kept off the shared vbp"),
] + starved_inverter("MI1", "ns", "nb") + starved_inverter("MI2", "nb", "out"),
    "Igain copy against a 2.5 nA sink and two current-starved inverters, with its own diode")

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
