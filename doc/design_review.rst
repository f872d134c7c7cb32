.. ---------------------------------------------------------------------------
.. design_review.rst   findings of the plan review and their runs
.. ---------------------------------------------------------------------------

Design review
=============

The plan of the channel was reviewed twice by working concrete cases through
it at the worst corners: once before any circuit existed (R1 to R11), and
once after the first circuit failed at fast_hot and the current units were
moved to stacks of minimum-length devices (revision B, B1 to B7). The table
below holds each finding, its severity, the fix taken into the design, and
the test or run that covers it. A run marked *run* names its result and the
corners it was made at. Figures come from the schematic without mismatch,
before trim, unless the entry says otherwise. The channel's benches have
simulated the extracted dh_core since the last CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - fast_hot, mid code, input rising. M6 conducts with its gate at the n0
       fold and feeds current back into n0 before the cell flips.
     - serious
     - No cascode on n0. M3 is sixteen minimum devices in series. M6 is
       sixteen in series with a source clamp (MK6, gate on the Igain cascode
       line core_i) that holds its gate below its source while it is off.
     - Run: the hyst bench prints I(M3) and I(M6) at 0.95 Ith,high at every
       corner. In the last CI run (extracted dh_core, hyst bench from a
       supply ramp) I(M6) is 0.006 pA at tt, 0.003 pA at slow_cold and
       1.4 pA at fast_hot, under 2 pA and 16 pA, and I(M3) is 2.3 pA at tt,
       0.003 pA at slow_cold and 181 pA at fast_hot, under 250 pA. Earlier
       lone runs from an operating point on the schematic gave I(M6) 0.76 pA
       at tt.
   * - R2
     - fast_hot, dnl bench. Equal off-leakage of one switch per bit adds
       +0.52 LSB to the MSB step.
     - serious
     - Every unit is switched at its own gate, so residual currents scale with
       bit weight. An off unit carries at most 10% of an on unit.
     - Run: make units gives an off unit at 0.38% of an on unit at tt, 0.02% at
       slow_cold and 8.5% at fast_hot. The model bench reads every ith_dac
       stack on and off with n0 high, sums them for all 32 codes and prints
       dac_monotonic, which is 1 at tt and fast_hot in the last CI run and
       1 at slow_cold in a lone run of the bench, once its block run no
       longer stalled (doc/failures.rst, item 21).
   * - R3
     - Thin-oxide gate current of an on-switch enters the DAC output.
     - serious
     - No gate at vdd in a DAC current path. The gate-line switches run from
       vr (B2).
     - Run (make units): the switch gates of the on bits inject 0.09 pA at
       tt, 0.05 pA at slow_cold and 0.20 pA at fast_hot into ith_i at code 15,
       and 0.01 to 0.05 pA at code 16, against 62.5 pA a unit.
   * - R4
     - A sourcing tester turns the input diode off, and the search ends at
       code 0 or 1.
     - minor
     - The tester sinks 3.5 nA from iin in parallel with the sensor model.
     - Run: the function bench lands on code 20 at tt and on code 27 at fast_hot, and reads its pattern at both.
   * - R5
     - Bit order reversed through the d_cosim shim.
     - minor
     - The instance lists the output vector MSB first.
     - Run: the cosim tests land on the last code below the threshold for
       every threshold from 0 to 32.
   * - R6
     - Iwidth code 7 with an Ithresh code of 5 or lower puts Ith,low at or
       below zero.
     - minor
     - The datasheet gives the legal pairs.
     - Run: the legal bench holds w = 111b and t = 10000b and drives the
       function bench's pattern from a supply ramp, its fall going to 0.5 nA.
       out follows every event at tt, slow_cold and fast_hot (lone runs,
       schematic, untrimmed). It is the row legal_pair of sign-off.
   * - R7
     - CI time rests on no count.
     - minor
     - 4.096 kHz search clock, fine ramps only near each edge, a CPU budget
       per run.
     - Run: the CPU of one run of each bench at each corner, on folds, is
       in the table under CPU below. The locked rows ask for about 110
       runs, and every one of them runs in CI, with no bench cut. The CI
       wall time is in the README.
   * - R8
     - The trim budget left out the input-settling term.
     - minor
     - The error sum is 1.85 steps, 3.3% of 3.5 nA.
     - Run: the trim bench on folds (extracted dh_core, no mismatch)
       gives Ith,high after trim of 3.4525 nA at tt (code 20) and
       3.4475 nA at fast_hot (code 27) in the whole CI run on the first
       fold benches, and 3.4775 nA at slow_cold (code 18) in a lone run.
       The same CI run gives ith_high_trimmed over the mismatch samples
       (README, section 2).
   * - R9
     - A shared cascode in triode adds 150 fF to n0 and slows the decision.
     - minor
     - No cascode on n0, only the shield MSH, and a 24-cycle apply phase.
     - Run: a single trim run at slow_cold outside CI lands on code 18, the
       best code, with 3.525 nA against 3.462 nA at code 17. The case with
       Ith,high placed 0.2 step below 3.5 nA was not run.
   * - R10
     - A signed code or model error meets a lone max by its sign.
     - minor
     - Both figures are absolute values.
     - Run: code_error_lsb is printed as an absolute value by the trim bench.
       The model bench prints ith_high_error_pct as an absolute value.
   * - R11
     - With w = 100b, swapping w0 and w1 changes nothing.
     - minor
     - The planted slip swaps w0 and w2 (1.25 nA).
     - Run: the fault iw_dac_swap in signoff/senseamp.toml. In the last CI
       run it gives widths of 1.56 nA at tt, 1.48 nA at slow_cold and
       1.40 nA at fast_hot, so the width row fails at two corners and the
       fault is caught. The in_mirror_copy fault was missed in one earlier
       CI run, because the hyst ramp crossed the halved threshold in its
       fast part, and then not counted, because its operating point failed
       at slow_cold. The hyst bench now starts from a supply ramp, and the
       last CI run caught it with widths of 1.40 nA, 1.32 nA and 1.23 nA
       (doc/failures.rst, item 22).
   * - B1
     - fast_hot, n0 high. Gate current at the unit drains raises Ith,low and
       collapses the width.
     - serious
     - The shield MSH (gate on vr) sits between n0 and the unit drains. It is
       in triode at the fold and holds the drains at vr less a threshold
       when n0 is high.
     - Run: the hyst bench prints the ith_dac current at the fold and with n0
       high (sink_fold_na, sink_high_na). The array draws 3.30 nA at the fold and 3.25 nA with n0 high at tt, 3.22 nA and 3.19 nA at fast_hot, and 3.47 nA and 3.44 nA at slow_cold, so n0 high draws 1% less, where the finding feared 0.7 nA more.
   * - B2
     - fast_hot, mid code. Switch gates at vdd inject into vbn.
     - serious
     - The drivers of the gate-line switches run from vr, about 0.3 to 0.6 V
       above the gate line, and each bit has a pair of equal switch stacks,
       one of which is off in either state.
     - Run (make units): injection into ith_i as in R3. vr sits 0.44 V above
       ith_i at tt, 0.28 V at fast_hot and 0.58 V at slow_cold.
   * - B3
     - tt, msb_step over 30 samples, length draw left out.
     - serious
     - The unit is 170 devices of 1.6/0.13 um (35 um2), sized from a
       30-sample Monte Carlo of one stack with both draws.
     - Run (make unit-mc): sigma 1.97% for one unit and 0.65% for a 16-unit
       instance, 3 sigma of the MSB step 0.40 LSB estimated. The dnl bench
       reads the folds at codes 0, 15, 16 and 31 over the row's 30 samples
       in CI. On ramps, before the folds, the row's 30 samples at tt gave
       -0.294 to +0.417 LSB at mean +-3 sigma (sigma 0.118 LSB, signoff
       sim outside CI, extracted dh_core, before trim). On folds a lone
       run without mismatch gives -0.0145 LSB at tt.
   * - B4
     - A trim run at fast_hot over its CPU budget.
     - serious
     - The trim bench sweeps no code range. After the search it reads the
       DC fold at the searched code, and at its neighbours until two
       neighbouring codes bracket 3.5 nA (two or three folds a run).
     - Run: the CPU of the search and of a whole trim run at each corner
       is under CPU below. A trim run takes 350 to 1270 s of CPU, not the
       90 s budget; C5 gives the time of the whole CI run.
   * - B5
     - The gate load of a bias line is a gain term, and the shared vbn was far
       over it.
     - minor
     - Each NMOS block has its own diode fed by a PMOS copy of iref.
     - Run (make units): the gate load of ith_i is 5.8% at tt, 2.3% at
       slow_cold and 16.7% at fast_hot, and 20, 18 and 24 codes lie below
       3.5 nA, 11, 13 and 7 above it. The other lines lose under 1% except
       iw_dac's, 15% at fast_hot.
   * - B6
     - The quoted M6 stack misses its own limit.
     - minor
     - M6 is sixteen devices with the source clamp MK6 (doc/failures.rst,
       items 4 and 11).
     - Run: I(M6) at 0.95 Ith,high as in R1.
   * - B7
     - A slow input ramp stops the transient at the flip.
     - serious
     - M6 shortened, itl4 100 and trtol 2 in every transient bench, trtol 1
       through the falling flip, a 1 pF pin on the bench reference, and
       every bench starts from 0 V supplies or from an operating point at
       zero input, where the cell has one state (doc/failures.rst, items 10,
       11 and 22).
     - Run: the ramp bench takes the input through both thresholds at
       0.1 nA/ms at every corner, and both flips pass at tt (Ith,high
       3.25 nA, Ith,low 1.20 nA), slow_cold (3.48, 1.40 nA, with the clamp
       MK6 on core_i) and fast_hot (3.03, 1.26 nA), in lone runs on the
       schematic. These ramp thresholds sit up to 0.12 nA under those of
       the 0.25 nA/ms hyst ramp, a rate-dependent lag. The agree bench
       bounds it against DC sweeps at tt, where the 0.25 nA/ms ramps read
       9.06% off DC, and a run of it at fast_hot gives a DC width of
       1.57 nA against 1.97 nA from the ramps (lone runs, extracted
       dh_core, doc/failures.rst, item 17). The hyst bench now starts from
       a supply ramp (items 22 and 23).
   * - C1
     - fast_hot, trim bench. Ith,high read from 0.025 nA/ms ramps lags the
       DC threshold by about 1.3 steps, so the bench names as best the code
       that the search found.
     - serious
     - Every threshold that a row judges is a DC fold of the cell, found by
       continuation from the settled state at zero input
       (``benches/folds.py``). The trim bench reads folds at the landed
       code and its neighbours until two neighbouring codes bracket 3.5 nA.
     - Run: the trim bench on folds over the trim row's samples in CI (see
       CPU below and the README's table). In the CI run on the first fold
       benches it names a best code one above the landed code in 7 of the 10
       samples at tt, and its error stays within
       the row's 1 LSB in every run that gave a figure. The run that steps the input to
       the fold plus a quarter step at the search's timing belongs to the
       next piece of work on the fast_hot margins and is not built yet.
   * - C2
     - fast_hot, mid code. The DC width is 1.57 nA against the 1.5 nA
       limit, under one sigma of Iwidth's mismatch.
     - serious
     - None yet. The cause of the 22% that Iwidth loses at fast_hot is the
       next piece of work.
     - Run: the hyst bench on folds gives the DC width at every corner in
       CI. The block run of every current into n0 and the 30-sample width
       run at fast_hot are not built yet.
   * - C3
     - A part powered up in the field sits at code 0, near 2.3 nA.
     - serious
     - None yet. A stored code for sar_trim is the next piece of work.
     - Not built yet.
   * - C4
     - fast_hot. The search lands on code 27 of 31, and 3 sigma of the
       untrimmed spread needs about 6.5 codes above it.
     - serious
     - None yet. Restoring the gain that the units' gate current takes at
       fast_hot is the next piece of work.
     - Run: the trim bench names the landed and best codes on folds at
       every corner in CI. The landed-code window of make units is not
       built yet.
   * - C5
     - A whole CI run with every locked row. Trim and dnl on ramps need
       some 82,000 s of CPU.
     - serious
     - Thresholds from DC folds. A fold point starts from the one before
       and converges in a few Newton iterations. The folds' settling
       transient and the trim search run at the tolerances and
       breakpoints given under CPU below.
     - Run: the CPU of one run of each bench at each corner (table under
       CPU below) and the CI wall time in the README. The last whole CI
       run took 6959 s, over the 90 minutes. Open.
   * - C6
     - The drawn ith_dac extracts as 26,111 devices and is not the
       schematic's circuit.
     - serious
     - None yet. The meshed drawing of ith_dac is the next piece of work
       after the fast_hot margins.
     - Not built yet. Its LVS and extraction stand in signoff/pending.

CPU
---

The CPU of one run of each command bench at each corner, as the bench
printed it (``cpu_s``, every ngspice process of the run), against R7, B4
and C5. "Last CI" is the last whole run of `.ci/run`, with the step
settings of doc/failures.rst, item 37; "CI" is the whole CI run on the
first fold benches, on eight loaded cores, which was stopped after about an
hour while dnl ran; "lone" is a
single run of the bench at that corner outside CI, with up to seven other
runs on the machine; "scratch" is a deck of the search alone. All are on the extracted dh_core.

.. list-table::
   :header-rows: 1

   * - Bench, run
     - tt (s)
     - slow_cold (s)
     - fast_hot (s)
   * - trim, last CI, no mismatch
     - 508
     - 1665
     - 489
   * - trim, last CI, mismatch samples that gave a figure
     - 382 to 472 (10)
     - 1352 to 1554 (8)
     - 292 to 370 (8)
   * - drift, last CI
     - 518
     - 1154
     - 456
   * - hyst, last CI, no mismatch; mismatch samples at tt
     - 118; 120 to 278 (30)
     - 291
     - 84
   * - dnl, last CI, mismatch samples
     - 279 to 470 (30)
     - no row
     - no row
   * - model, last CI
     - 215
     - 662
     - 112
   * - hyst, CI
     - 94
     - 225
     - 76
   * - model, CI
     - 142
     - 428
     - 76
   * - trim, CI, no mismatch
     - 464
     - not finished when the run was stopped; 958 lone
     - 416
   * - trim, CI, mismatch samples that gave a figure
     - 484 to 611 (10)
     - 1048 to 1202 (4)
     - 352 to 430 (8)
   * - trim, lone, the states after the search held 1 and 2 ms (failures, item 34)
     - 421
     - 1270 (mismatch sample 3, three folds)
     - 543 (mismatch sample 4, second search setting)
   * - trim search alone, scratch, one breakpoint a period, trtol 7
     - 314
     - 643
     - 235
   * - trim search alone, scratch, breakpoints at every edge, trtol 7
     - 446
     - 822 (771 to 866 on three mismatch samples)
     - 380
   * - trim search alone, scratch, one breakpoint a period, trtol 1
     - 523
     - 1134 (1126 on mismatch sample 1)
     - 444
   * - drift, lone
     - 401
     - 780
     - 431
   * - dnl, CI, mismatch samples 2 and 4
     - 225 and 395
     - no row
     - no row
   * - dnl, lone, no mismatch
     - 193
     - no row
     - no row
   * - function, lone (scratch, before the fold benches)
     - 627
     - 1272
     - 475

The dnl run of 395 s ran its settling transient twice, the first having
stopped at reltol 1e-3 where the cell falls after the supply ramp. Of a
trim run at tt, the search takes about three quarters; the rest is the
state of each code held in the paused transient, the high state solved by
source stepping, and a fold of some 20 s at each code. At slow_cold the
point past the fold at the neighbouring codes of sample 3 did not converge
from the high nodesets and was solved by gmin and source stepping, about
100 s a fold. The deck benches
(hold, delay, legal, ramp, agree) print no CPU; in the CI run hold took 157,
185 and 114 s and delay 74, 89 and 48 s of wall time at tt, slow_cold and
fast_hot. A drift run is a trim search at 27 C and three folds. The
project's CI run of the first fold benches took 4749 s on eight cores. The
last whole CI run, with a breakpoint at every edge at slow_cold and the
searches retried (doc/failures.rst, item 33), gave over the trim samples
that gave a figure 479 to 622 s, 1125 to 1417 s and 334 to 375 s at tt,
slow_cold and fast_hot, the trim runs without mismatch 449, 1120 and
403 s, drift 417, 778 and 418 s, hyst 84, 182 and 59 s and model 138,
415 and 77 s; the retried trim samples took 1968 to 2060 s at slow_cold
and 502 to 547 s at fast_hot. The benches' CPU adds up to about 42,000 s,
and the run took 6096 s, over C5's 90 minutes; the bench now searches once.
The last whole CI run took 6959 s and 49,500 s of CPU (the shell's time of
`.ci/run`), 39,000 s of it printed by the command benches: trim 21,200 s,
dnl 9,800 s, hyst 4,800 s, drift 2,100 s and model 1,000 s. Its hyst and
model runs, on unchanged decks, took 1.4 to 1.6 times their CPU in the run
of 6096 s, so the two machines differ by about that factor. The trim bench does not meet the budget of 90 s a run of R7 and
B4; C5's 90 minutes rest on the count of runs that the locked rows name and
the CPU of each run above, with no bench cut, and the CI wall time is in the
README.

Block runs
----------

``make units`` runs bias_dist with one NMOS block at a time at the three
corners (operating points, n0 and the copy drains held, no mismatch), and
``make crossings`` runs the same at the crossings that the ranges allow. The
table below gives what they printed on the schematic netlists of revision B.
Every item passed at every condition. Vds is the lowest reference-diode
voltage over the blocks' lines against 4 UT, off/on the largest off unit
against an on unit, copy the largest error of a copy against its share with
its drain at 0.15 V, and the codes are those on either side of 3.5 nA in the
Ithresh range (n0 at 0.3 V).

.. list-table::
   :header-rows: 1

   * - Condition
     - Vds / 4 UT (mV)
     - Off/on (%)
     - Copy (%)
     - Gate load of ith_i (%)
     - Codes below / above
     - I(M3) at 0.09 V (pA)
   * - tt, 1.20 V, 27 C
     - 252 / 104
     - 0.38
     - 1.38
     - 5.8
     - 20 / 11
     - 1.2
   * - slow_cold, ss, 1.08 V, 0 C
     - 356 / 94
     - 0.02
     - 1.58
     - 2.3
     - 18 / 13
     - 0.02
   * - fast_hot, ff, 1.32 V, 70 C
     - 123 / 118
     - 8.5
     - 1.82
     - 16.7
     - 24 / 7
     - 69
   * - ss, 1.08 V, 0 C
     - 356 / 94
     - 0.02
     - 1.58
     - 2.3
     - 18 / 13
     - 0.02
   * - ff, 1.08 V, 70 C
     - 123 / 118
     - 8.5
     - 1.84
     - 16.8
     - 24 / 7
     - 69
   * - ss, 1.32 V, 70 C
     - 279 / 118
     - 0.44
     - 1.64
     - 2.3
     - 17 / 14
     - 0.5

The lowest diode voltage at fast_hot is iw_dac's (123 mV), whose line loses
15% of its current to gate load. I(M6) is not in the block runs, because M6
is off at the fold by its clamped source, which a stand-alone stack cannot
show. The hyst bench gives it. The channel has no kit resistors or
capacitors, so a crossing of passives against transistors has nothing to
move. The whole-channel benches were not run at the crossings.

``make unit-mc`` ran 30 samples at tt (mos_tt_mismatch, seeds 1 to 3 with
10 instances each) of one ith_dac unit stack and of one 16-unit instance.
One unit spreads by 1.97% and a 16-unit instance by 0.65%, which puts 3 sigma
of the MSB step at 0.40 LSB, estimated from the area and shared terms of the
two figures.

Layout
------

dh_core is drawn by ``layout/dh_core.tcl`` in Magic with plain layers. Each
stack is one strip of diffusion crossed by its gates, the Igain diode and
the two Igain strips share one set of 30 gates, M7 and M9 are interleaved
(M7 M9 M9 M7), and one substrate tie row lies within 17.3 um of every N+
area. ``signoff run signoff/core.toml`` on the drawn block gave no DRC
violation in the kit's deck, which judges LU.b and the wide-line spacing
rules, an LVS match of 137 devices and 7 ports, 1284 um2 against the 1500
um2 budget and 44 fF of wiring. Igain over its core_i bias, from the
extracted block with n0 held high, is 1.9986 to 1.9997 over tt, slow_cold
and fast_hot. The first drawing gave 3.06, because wide strips replaced
narrow fingers (doc/failures.rst, item 16). The project's own script for
LU.b and the wide-line rules is not written, because sign-off's DRC judges
both. ith_dac is drawn by ``layout/ith_dac.tcl`` in the same style, its
units in a common-centroid order with dummies at both ends, over 557 um by
64 um. It is in ``signoff/core.toml``, whose DRC gives it no violation.
Sign-off's LVS of it against the drawn netlist stops when netgen reaches its
20-minute limit on 26,111 devices, and stands in signoff/pending with a
'tool:' reason. ``make ith-dac-lvs`` stands in: both netlists reduced by
series and parallel merging to 39 devices, matched uniquely by netgen with
the kit's set-up, and the planted slip of one strip to the wrong bit fails
it (doc/failures.rst, item 25).
