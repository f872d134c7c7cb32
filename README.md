# second-sense

second-sense is a trimmed current-mode sense amplifier for an always-on
wearable patch, on IHP SG13G2 with sg13_lv devices at 1.2 V. It latches when a
photodiode or electrochemical current sunk from its input rises past
Ith,high (3.5 nA after trim), and holds that state until the current falls
below Ith,low = Ith,high - Iwidth, with Iwidth set to 2.0 nA by three pins. The
core is the nine-transistor dual-Heaviside Schmitt trigger: a current
comparator drives the shared switching node n0, and a second Heaviside branch
feeds Iwidth back into n0. A successive-approximation search in
SystemVerilog trims Ithresh through a 5-bit array, and the channel draws about
47 nW from 1.2 V.

## 1 Block diagram

```
             vdd                            vdd
              |                              |
 sensor   +-----------+  n0   +---------+  outp  +-----------+
 ---iin-->| in_mirror |--+--->| dh_core |------->| out_stage |---out---> sar_trim, tester
          +-----------+  |    +---------+        +-----------+
                         |       ^    | nfb            ^
                    +---------+  |  +--------+         |
       t[4:0] ----->| ith_dac |  |  | iw_dac |<----- w[2:0] (pins)
                    +---------+  |  +--------+         |
                         ^       |       ^             |
                         +-------+-------+-------------+
                                 | ith_i iw_i core_i out_i vr
                           +-----------+
              iref 5 nA -->| bias_dist |
                           +-----------+
 sar_trim (SystemVerilog): clk rst_n start out -> t[4:0] apply done
```

The six analog leaves are xschem schematics in `xschem/`, typed out by
`xschem/make_schematics.py` from the device tables in `xschem/leaves.py`, and
netlisted by xschem at build time. The top `ip/senseamp.spice` is hand-written
and holds the estimated wire loads between the leaves. dh_core and ith_dac
are also drawn in Magic by `layout/dh_core.tcl` and `layout/ith_dac.tcl`.
Every bench of the channel simulates Magic's extraction of dh_core,
capacitance only, and the schematics of the other leaves. The sign-off logic
`sar_trim` is in `rtl/`, and the Python model of the channel in `model/`.
The datasheet is `doc/datasheet.rst`.

## 2 Results

Every NMOS current source is a series stack of 0.13 um devices (revision B
of the plan), and each NMOS block has its own diode fed by a PMOS copy of
iref. Every threshold that a row judges is a DC fold of the cell: a DC sweep
of the input from the settled state at zero input, in 50 pA steps to near
the fold and then in 5 pA steps (1 pA for the MSB step), each point solved
from the one before (revision C, `benches/folds.py`).

The table gives the figures of the last whole CI run (`.ci/run` on this
machine, on the extracted dh_core and the schematics of the other leaves
with estimated wire loads between them), without mismatch and before trim
unless the row says otherwise. That run took 6959 s and ended SIGNOFF OPEN,
with the four trim samples given below open in `signoff/pending`. The rows
marked "lone run" come from single runs of the bench at that corner outside
CI.

| Figure | tt | slow_cold | fast_hot | Limit | Bench |
|---|---|---|---|---|---|
| Ith,high at mid code, DC fold | 3.2225 nA | 3.3525 nA | 2.9225 nA | | hyst |
| Ith,low at mid code, DC fold | 1.2565 nA | 1.4367 nA | 1.3200 nA | | hyst |
| Hysteresis width, DC folds | 1.966 nA | 1.916 nA | 1.602 nA | 1.5 to 2.5 nA | hyst |
| I(M3), I(M6) at 0.95 Ith,high | 1.47 pA, 0.005 pA | 0.004 pA, below 0.001 pA | 135 pA, 1.10 pA | 250 pA, 2 pA (tt) and 16 pA | hyst |
| Ithresh sink at 0.95 Ith,high, and in the high state | 3.18 nA, 3.34 nA | 3.27 nA, 3.44 nA | 3.03 nA, 3.19 nA | | hyst |
| High and low state held 20 ms at 2.5 nA | 1 and 1 | 1 and 1 | 1 and 1 | 1 | hold |
| Supply power, high and low state at 2.5 nA | 46.5 nW, 36.8 nW | 42.1 nW, 33.1 nW | 53.8 nW, 42.7 nW | 80 nW at tt | hold |
| Delay, 0 to 5 nA step | 0.55 ms | 0.56 ms | 0.53 ms | 1 ms | delay |
| Thresholds at 0.1 nA/ms | 3.25 nA, 1.19 nA | 3.48 nA, 1.40 nA | 3.04 nA, 1.26 nA | both flips | ramp |
| Thresholds from DC sweeps | 3.14 nA, 1.24 nA | | | | agree |
| Ramp against DC | 9.06% | | | 1% | agree |
| Code landed and pattern after trim | 20, correct | 18, correct | 27, correct | correct | function |
| Code landed, and Ith,high there from its fold, after trim | 20, 3.4525 nA | 18, 3.4775 nA | 27, 3.4475 nA | 3.36 to 3.64 nA | trim |
| Best code from the folds, and the search's error | 21, 1 LSB | 18, 0 LSB | 28, 1 LSB | 1 LSB | trim |
| Ith,high after trim, 10 mismatch samples | 3.4275 to 3.4775 nA (10 runs) | 3.4275 to 3.4775 nA (8 runs) | 3.4375 to 3.4825 nA (8 runs) | 3.36 to 3.64 nA | trim |
| Search against best code, mismatch samples of an earlier CI run | 0 LSB in 3, 1 LSB in 7 | 0 LSB in 1, 1 LSB in 7 | 0 LSB in 2, 1 LSB in 6 | 1 LSB | trim |
| Drift of Ith,high over 0 to 70 C after a trim at 27 C | 0.29% (code 20) | 0.14% (code 18) | 0.43% (code 28) | 4% | drift |
| MSB step error, folds at codes 0, 15, 16 and 31 | -0.015 LSB (lone run) | | | 0.5 LSB at 3 sigma | dnl |
| MSB step error over 30 mismatch samples, mean +-3 sigma | -0.310 to +0.449 LSB | | | 0.5 LSB | dnl |
| Ith,high at mid code, model and transistors | 3.216 nA, 3.2225 nA | 3.355 nA, 3.3525 nA | 2.898 nA, 2.9225 nA | | model |
| Model error | 0.20% | 0.06% | 0.82% | 5% | model |
| Input noise, estimate from .noise | 2.44 pA rms | 2.66 pA rms | 2.07 pA rms | | model |

In that run the trim search, a transient of the whole channel with the
co-simulated logic, stopped with 'timestep too small' in slow_cold samples 1
(2.775 ms) and 4 (40.489 ms) and fast_hot samples 4 and 6 (1.79 ms), so
those four gave no value and ith_high_trimmed stands in `signoff/pending`
with its 26 figures. Sign-off voids a run that prints ngspice's stop, so the
bench searches once (`doc/failures.rst`, item 33). An earlier CI run of the
fold benches lost hyst and dnl records to a step a few parts in a million
over its nominal size (item 30). The ramp rows show the lag of a ramp
behind the fold: at tt the 0.25 nA/ms ramps of the agree bench read
Ith,high 9.06% above DC, and at fast_hot the DC width of 1.60 nA lies
0.10 nA inside the 1.5 nA limit (design review, finding C2). The search
lands one code under the best code in most runs, within the row's 1 LSB.
The mismatch runs of the trim bench read the fold at the landed code alone,
the figure that ith_high_trimmed judges, so the row of the search against
the best code over the samples comes from an earlier CI run, of 6096 s,
only (`doc/failures.rst`, item 36).

The logic testbench around `sar_trim` reports no failed check and the reset
test in Icarus no unknown output. The stock OpenROAD flow routes `sar_trim`
with no violation and a worst slack of 0.296 ns at the slow corner and
0.124 ns at the fast corner (both hold), with a 5% derate and the 4.096 kHz
clock. The three planted faults were caught in the last green CI run, on
ramps: in_mirror_copy read widths of 1.40 nA, 1.32 nA and 1.23 nA at tt,
slow_cold and fast_hot, and iw_dac_swap 1.56 nA, 1.48 nA and 1.40 nA, each
failing the width row at one corner or more, and sar_decision failed the
logic bench. In the last CI run, on folds, sign-off's fault check caught
all three again (285 s); its widths were not read here.

The drawn dh_core passes DRC and LVS, takes 1284 um2, and its Igain is
1.999 times its bias at every corner on the extracted netlist (`signoff run
signoff/core.toml`). The drawn ith_dac passes DRC in the same run, but
sign-off's LVS of its 26,111 devices stops when netgen reaches its 20-minute
limit, so it stands in signoff/pending with a reason that starts with
'tool:'. `make ith-dac-lvs` stands in for it: Magic's extraction and the
drawn netlist, each reduced to 39 devices by series and parallel merging,
match in netgen with the kit's set-up, and a planted slip of one strip to
the wrong bit fails it. The channel's benches simulate the schematic of
ith_dac, because an operating point of the drawn array had not converged
after 16 minutes of ngspice.
Over mismatch at tt, all 30 samples of the hyst bench give a figure in
the last CI run: their untrimmed Ith,high spreads by 3.69% (sigma over
mean), over the 3.33% of the stretch row, and their width has a mean of
1.944 nA, a sigma of 0.125 nA and a lowest value of 1.655 nA (extracted
dh_core, before trim). No bench is cut in CI: trim, drift and dnl run
every sample that their rows name, and the CPU of a run of each bench is
in `doc/design_review.rst` (CPU). The last CI run took 6959 s on eight
cores, over the 90 minutes that CI aims at and close to the project CI's
limit of 7200 s. It took 49,500 s of CPU in all, 39,000 s of it printed by
the command benches, and a trim run at slow_cold takes 1350 to 1670 s. On
that machine hyst and model, whose decks have not changed, took 1.4 to 1.6
times their CPU in an earlier CI run of 6096 s, and a whole run of
`.ci/run` on a machine that took about twice the CPU of that earlier run
lasted 12500 s, so on a slow machine CI still runs over its limit
(`doc/failures.rst`, items 36 and 37). Every open row is in
`signoff/pending` with its reason.

The block runs `make units`, `make crossings` and `make unit-mc` pass at
every corner and crossing. Their figures, and the open findings, are in
`doc/design_review.rst`, and the causes of every failure met are in
`doc/failures.rst`.

## 3 Commands

    make            # netlists and logic library, then the hysteresis at tt from DC folds
    make check      # everything from source, the tests, sign-off, the pending list
    make fold-check # the cell held two steps either side of its fold, three corners
    make units      # block runs of the current sources at the three corners
    make crossings  # the same at ss 0 C 1.08 V, ff 70 C 1.08 V and ss 70 C 1.32 V
    make unit-mc    # 30-sample Monte Carlo of one ith_dac unit stack at tt
    make layout     # the dh_core and ith_dac layouts, by Magic from layout/*.tcl
    make ith-dac-lvs  # LVS of the drawn ith_dac on reduced netlists, standing in for sign-off's
    make lint       # Verilator lint of sar_trim
    make logic      # testbench and reset test of sar_trim in Icarus
    make flow       # sar_trim through the kit's stock OpenROAD flow
    make ithresh    # Ithresh of ith_dac alone against its bias, three corners

`make check` is the test command that CI runs through `.ci/run`. It fails on
any failed test and on any verdict other than SIGNOFF PASS or SIGNOFF OPEN.

## 4 Tools

The project needs the machine's sign-off command `signoff`, which judges the
benches at every corner and prints the verdict as its last line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`. The build also needs ngspice 45 with d_cosim and
vlnggen, Verilator, Icarus Verilog, xschem, Magic, Yosys with read_slang,
OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default
/opt/orfs/flow), the IHP SG13G2 PDK under `PDK_ROOT`, and Python 3 with
NumPy and pytest. `doc/layout_png.py`
needs KLayout's Python module, which `$PYTHON_EXE` has.

The kit's DRC deck in sign-off judges the substrate-tie distance (LU.b) and
the wide-line spacing rules on the drawn blocks, so the project has no
script of its own for them. The one check of sign-off that the project
stands in for is the LVS of the drawn ith_dac, whose netgen run does not
end within sign-off's time limit (`make ith-dac-lvs`, doc/failures.rst,
item 25).

## 5 Repository

| Folder | Content |
|---|---|
| xschem/ | leaf device tables, their generator, schematics and symbols |
| layout/ | Magic scripts of the dh_core and ith_dac layouts and of a flat extraction, the drawn ith_dac netlist, the reduced LVS of ith_dac and the build rules |
| ip/ | hand-written top with wire loads |
| rtl/ | sar_trim, its d_cosim wrapper and build rules |
| flow/ | configuration, constraints and run script of the stock OpenROAD flow |
| benches/ | ngspice decks, the trim command bench, the block runs of the units, the logic testbench |
| measure/ | threshold measurement code |
| tests/ | unit tests, planted bugs, synthetic cases |
| signoff/ | limits copy, configurations of the channel and of the drawn core, pending list |
| doc/ | datasheet, design review, failure notes |
