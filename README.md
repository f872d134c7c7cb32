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
30 nW from 1.2 V.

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
                                 | vbn vbnc vbp
                           +-----------+
              iref 5 nA -->| bias_dist |
                           +-----------+
 sar_trim (SystemVerilog): clk rst_n start out -> t[4:0] apply done
```

The six analog leaves are xschem schematics in `xschem/`, typed out by
`xschem/make_schematics.py` from the device tables in `xschem/leaves.py`, and
netlisted by xschem at build time. The top `ip/senseamp.spice` is hand-written
and holds the estimated wire loads between the leaves. The datasheet is
`doc/datasheet.rst`.

## 2 Results

The table below gives the figures of the benches at the typical corner (tt,
1.2 V, 27 C) without mismatch. Every figure comes from the schematic netlists
with estimated wire loads, from the run `signoff sim signoff/senseamp.toml
BENCH --corner tt --samples 0`, and each was read from that run's log.
Figures at the other corners and over mismatch are printed by `make check`,
and every row that is not met stands in `signoff/pending` with its figure.

| Figure | Value | Limit | Bench | Trim |
|---|---|---|---|---|
| Ith,high at mid code | 3.23 nA | | hyst | before |
| Ith,low at mid code | 1.41 nA | | hyst | before |
| Hysteresis width | 1.82 nA | 1.5 to 2.5 nA | hyst | before |
| I(M3), I(M6) at 0.95 Ith,high | 1.7 pA each | 2 pA (review) | hyst | before |
| High and low state held 20 ms at 2.5 nA | 1 and 1 | 1 | hold | before |
| Supply power, high state | 30.3 nW | 80 nW | hold | before |
| Delay, 0 to 5 nA step | 0.33 ms | 1 ms | delay | before |
| MSB step error | -0.13 LSB | +-0.5 LSB (3 sigma) | dnl | before |
| Searched code | 20 | | trim | after |
| Best code from the sweep | 21 | | trim | after |
| Code error | 1 LSB | 1 LSB | trim | after |
| Ith,high after trim | 3.46 nA | 3.36 to 3.64 nA | trim | after |
| Function (pattern read correctly) | 1 | 1 | function | after |

Over mismatch at tt, in the run `signoff run signoff/senseamp.toml` made by
`make check` (schematic), Ith,high after trim lies between 3.44 and 3.51 nA in
10 samples, and Ith,high before trim spreads by 1.4% (sigma over mean, 30
samples). The MSB step error reaches -0.51 LSB at mean - 3 sigma, just
outside its limit. At slow_cold the transient benches pass (function, hold,
delay), but the DC sweeps of the hyst, trim and drift benches do not
converge. The channel is not yet working at fast_hot, where the long NMOS
units cannot be switched off and Ith,high runs from 5.97 to 7.51 nA over the
codes, so 3.5 nA cannot be reached. The causes are in `doc/failures.rst` and
the review runs in `doc/design_review.rst`.

## 3 Commands

    make          # netlists and logic library, then the function bench at tt
    make check    # everything from source, the tests, sign-off, the pending list

`make check` is the test command that CI runs through `.ci/run`. It fails on
any failed test and on any verdict other than SIGNOFF PASS or SIGNOFF OPEN.

## 4 Tools

The project needs the machine's sign-off command `signoff`, which judges the
benches at every corner and prints the verdict as its last line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`. The build also needs ngspice 45 with d_cosim and
vlnggen, Verilator, xschem, Yosys with read_slang, the IHP SG13G2 PDK under
`PDK_ROOT`, and Python 3 with NumPy and pytest.

## 5 Repository

| Folder | Content |
|---|---|
| xschem/ | leaf device tables, their generator, schematics and symbols |
| ip/ | hand-written top with wire loads |
| rtl/ | sar_trim, its d_cosim wrapper and build rules |
| benches/ | ngspice decks, the trim command bench, review runs |
| measure/ | threshold measurement code |
| tests/ | unit tests, planted bugs, synthetic cases |
| signoff/ | limits copy, configuration, pending list |
| doc/ | datasheet, design review, failure notes |
