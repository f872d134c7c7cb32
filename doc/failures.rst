.. ---------------------------------------------------------------------------
.. failures.rst   design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Design failures
===============

Each failure below was met in a simulation of this project. The cause was
found by a run that isolated it, and the fix is in the sources unless the
entry says that it is still open.

1. Cascode line left floating
-----------------------------

The first bias_dist drove vbn and vbp but nothing drove vbnc, which settled
at 27 mV, so every cascode was off and the Igain and Iwidth sinks collapsed.
Each block's diode is now self-cascoded (a cascode diode on top of the unit
diode), so the cascode line sits one gate voltage above the gate line by
construction.

2. Reference ratio error from a wide finger
--------------------------------------------

A reference built from 4 um wide devices against 0.2 um unit fingers gave
a 21% error in the copied current at tt. The narrow-width shift of the
threshold is of the order of the 34 mV that sets a factor of e in weak
inversion. Every NMOS source on one gate line uses the same finger, and
only the finger count changes (item 12 for the short stacks).

3. Long NMOS too leaky to switch
--------------------------------

The kit's sg13_lv_nmos has a low threshold at long channel. At Vgs = 0 one
square of a 10 um device carries about 0.9 nA at tt and 13.5 nA at fast_hot,
so the first circuit's unit (twelve 0.2/10 um devices in series) could not
be switched off by its gate. At fast_hot the reference diode sat at 24 mV,
an off unit carried 57% of an on unit, and Ith,high ran from 5.97 nA at code
0 to 7.51 nA at code 31. Every NMOS current source is now a series stack of
0.13 um devices, which keep the short device's threshold. The ith_dac unit is
170 devices of 1.6 um. At fast_hot its diode sits at 129 mV (4.4 UT) and an
off unit carries 8.5% of an on unit, and the Ithresh range at fast_hot is
2.39 to 3.88 nA with n0 at 0.3 V (make units, schematic, no mismatch).

4. Switches conducting at the fold
----------------------------------

Eight minimum devices in series for M3 and M6 carried about 100 pA at
fast_hot with their gates at the n0 fold. Sixteen in series bring M3 to
184 pA at fast_hot, under its 250 pA. A stack long enough for M6 on its own
(80 devices) still carried 28 pA at fast_hot, and such a stack stops the
transient where it turns off (item 11). M6 is sixteen devices, and while it
is off the clamp MK6, gated from vr, holds its source near vr less a
threshold, so its gate sits below its source at the fold. The hyst bench
gives I(M6) at 0.95 Ith,high of 0.02 pA at tt and 0.41 pA at fast_hot.

5. Gate current on the reference line
-------------------------------------

The first circuit's vbn carried about 475 units on one 80-unit diode, so
the diode received 3.5 nA of the 5 nA reference at fast_hot. Each NMOS
block now has its own diode, fed by a PMOS copy of iref in bias_dist. The
rest is a gain term: ith_i loses 5.8% at tt and 16.7% at fast_hot to gate
current, and 7 or more codes remain on either side of 3.5 nA at every
corner and crossing (make units).

6. Transient runs stopping at every flip
----------------------------------------

Every transient through a flip of the first circuit stopped with "Timestep
too small", always naming a bias node. Runs on scratch copies of the kit
models showed that the flips pass once the gate-to-channel tunnelling
current (IGINV) is removed. The kit models are used unchanged. Every run
keeps abstol 1e-15 A, chgtol 1e-18 C and no gmin stepping in transients.
Loosening reltol to 1e-3 and chgtol to 1e-16 brought the stops back.

7. Comparison written as a redirection
--------------------------------------

In an ngspice control line ``>`` redirects output, so ``let done =
done_end > 0.6`` wrote a file named 0.6 into the working folder and left
the figure wrong. Control lines compare with ``gt`` and ``lt``.

8. Silent failures of the logic build and load
----------------------------------------------

vlnggen exits 0 when Verilator or g++ fails, and ngspice exits 0 when
d_cosim cannot load its library. The make rule removes the old library
first and checks that a new one exists, and the tests fail on any error
line in the ngspice log.

9. DC sweeps too slow to use
----------------------------

At slow_cold nearly every point of a DC sweep of the first circuit fell
back to a transient operating point. With the stacked units every DC point
of the whole channel takes about 60 Newton iterations at any corner, each of
them 10 to 15 ms for about 1900 devices. Every threshold now comes from a
quasi-static ramp of the input at 0.25 nA/ms near the edge. The agree bench
compares those ramps with DC sweeps at tt, and the ramp bench crosses both
thresholds at 0.1 nA/ms at every corner.

10. Operating points by transient fallback
------------------------------------------

hold, delay and dnl started from an operating point that converged only by
ngspice's transient fallback at some corners, and a latch left by a failed
operating point can sit in the wrong state. At slow_cold the fallback ran
its default 10 us and stopped with vr at -0.1 V and out at half the supply,
so the bench then spent its time settling a channel that had never been
biased. The cause is the first Newton pass. At ss and 0 C the 5 nA into
iref meets almost no conductance, iref goes to NaN (ngspice names it with
debug output on), and gmin stepping that follows starts from that state.
Every deck now sets noopiter and keeps gmin stepping, and the operating
point at zero input converges at slow_cold in about 700 iterations (7 s),
with a quiet transient after it (22 time points in 0.2 ms). At 0.1 nA gmin
stepping still fails there, so the up ramps of hyst, ramp and agree start
from zero input. With these changes hold and delay give their figures at
slow_cold (signoff sim, schematic, no mismatch). Mismatch samples at
slow_cold still fail gmin stepping at zero input in 27 of 30 cases.

11. Long stacks stopping the transient at a flip
------------------------------------------------

With the stacked units a slow input ramp stopped at the falling flip with
"Timestep too small" at every corner, naming iref. Removing out_stage or
shortening M6 from 80 devices to 8 or 20 let the run pass, and 40 did not.
The 80-device M6 turning off leaves 80 nodes of a fraction of a femtofarad
on picoamps. M6 is now 16 devices with the clamp of item 4, the iteration
limit itl4 is 100 and the truncation tolerance trtol is 2, with which the
hyst bench passes both flips at tt and fast_hot. At slow_cold the falling
flip still stops at trtol 2 and passes at trtol 1. The bench reference now
reaches iref through 1 pF of pin and wire, and the down run of hyst and the
whole ramp bench run at trtol 1. Both flips then pass at every corner in
lone runs of hyst (about 2 minutes of CPU at slow_cold) and of the 0.1 nA/ms
ramp (under 8 minutes at tt).

12. Narrow fingers lowering the diode voltage
---------------------------------------------

The first short stacks for sources whose matching does not matter (20
devices of 0.2 um, then 24 of 0.15 um) left their diodes at 107 to 115 mV at
fast_hot, under 4 UT (118 mV). Narrow fingers have a lower threshold. The
short stack is now 30 devices of 0.3 um, whose diode sits at 129 mV there.

13. PMOS copies of unequal finger width
---------------------------------------

Copies of vbp drawn as 1/10 um against a 2.5/10 um diode gave Iwidth 12%
high at tt, from the narrow-width shift of the PMOS. Every PMOS source of
bias_dist is now made of 0.5/10 um fingers, and Iwidth at code 4 is 2.00 nA
at tt and slow_cold and 1.88 nA at fast_hot (block op, nfb at 0.6 V).

14. Driver rail too low at fast_hot
-----------------------------------

vr came from two minimum devices in series as one diode, 0.12 V above the
gate line at fast_hot, where the switches of the bit gate lines then passed
the gate current of 16 units with a drop of several millivolts. The vr diode
is now a 40-device stack at a hundred times the unit's density, and the
drivers are four devices high so that their leakage does not pull vr down.
vr sits 0.28 V above ith_i at fast_hot and 0.58 V above it at slow_cold.

15. Slow tail of the array current after a code change
------------------------------------------------------

The first ramp version of the dnl bench gave an MSB step error of +0.18 LSB
at tt without mismatch. A code change leaves a slow tail in the array
current: Ith,high at code 15 read 14 pA high 3.5 ms after a change from
code 16, 6 pA after 6 ms and 1.6 pA after 13 ms. The dnl bench now waits
8 ms after each change and gives -0.015 LSB at tt. The trim search applies
each trial code for a few milliseconds. One trim run at tt outside CI lands
on code 20 against a best code of 17, and whether the tail moves its
decisions is not checked yet.

16. Wide strips carry more per um than the fingers they replace
---------------------------------------------------------------

The first drawing of dh_core put each 40- or 80-finger stage of the Igain
diode and Igain (fingers of 0.3 um) into one strip 12 or 24 um wide, as a
contactless stack allows. LVS matched, because parallel widths add, but the
extracted block gave Igain 3.06 times its diode current against 2.0 on the
schematic. The kit's model gives a strip more current per um the wider it
is: at tt and 0.215 V a stack of 30 carries 1.46 nA as 80 fingers of 0.3 um,
2.50 nA as one 12 um strip and 7.67 nA as one 24 um strip. The diode and
Igain are now equal 6 um strips, one for the diode and two for Igain, in the
schematic and in the layout alike. A 6 um strip holds 2.5 nA at 0.14 V at
fast_hot, as the 40 fingers did, and the extracted ratio is 1.999 at all
three corners (signoff run of the dh_core layout). The ith_dac units are
fingers of 1.6 um in the schematic, the width of one drawn strip, so their
drawing will not move their current.

17. Ramp-rate lag in the thresholds
-----------------------------------

The thresholds of the hyst bench come from input ramps of 0.25 nA/ms near
each edge. The ramp bench, at 0.1 nA/ms, reads Ith,high 0.11 to 0.12 nA lower
at every corner, and Ith,low 0.03 to 0.07 nA higher (lone runs, schematic,
no mismatch). The width at slow_cold is 1.60 nA at 0.25 nA/ms and 1.45 nA at
0.1 nA/ms, so the slower the ramp, the narrower the window, and the DC width
there lies under the 1.5 nA limit: a run with ramps of 0.025 nA/ms over
0.5 nA around each edge gives Ith,high 3.40 nA, Ith,low 2.04 nA and a width
of 1.36 nA at slow_cold, and 3.18 nA, 1.24 nA and 1.95 nA at tt (lone runs,
schematic, no mismatch, before trim). The thresholds still move between the
two slowest rates, so the DC width at slow_cold is lower again. The trim
search, which holds 3.5 nA for 5.9 ms in each trial, lands 3 and 4 codes
above the best code that the trim bench takes from 0.25 nA/ms ramps at tt
and fast_hot, which the same lag would explain. This is open on two
counts. The hyst bench needs a slower ramp near each edge, or a DC sweep over a
narrow window, at a CPU cost that CI does not have yet. The narrow window at
slow_cold had a cause in the circuit, which item 18 mends.

After that repair, ramps at four rates at slow_cold (schematic, no mismatch,
before trim, scratch decks made from the hyst bench) give the following thresholds.

.. list-table::
   :header-rows: 1

   * - Rate (nA/ms)
     - Ith,high (nA)
     - Ith,low (nA)
     - Width (nA)
   * - 0.25
     - 3.587
     - 1.366
     - 2.22
   * - 0.1
     - 3.494
     - 1.404
     - 2.09
   * - 0.05
     - 3.438
     - 1.418
     - 2.02
   * - 0.025
     - 3.403
     - 1.426
     - 1.98

The lag of Ith,high falls as the rate to the power 0.75 or so, and Ith,low
lags far less. Two more runs at slow_cold saved n0 on the way up. At
0.025 nA/ms n0 passes 0.1 V at 3.31 nA, 0.3 V at 3.38 nA and half the supply
at 3.40 nA, where the output flips within 0.04 ms. At 0.25 nA/ms it passes
0.1 V only at 3.39 nA and half the supply at 3.59 nA. The lag is therefore
n0's climb through the knee of the Ithresh sink, where the sink's output
conductance falls steeply and the overdrive is a few pA, and not the output
stage. The DC Ith,high at slow_cold lies near 3.39 nA, about 0.2 nA under
the hyst bench's figure, and the DC width near 1.96 nA, inside the limit.
A lower gate on the shield MSH, which would take the unit drains off n0
sooner, was tried in the same scratch decks with a source in place of vr.
At 0.80 V in place of 0.94 V it cut the lag at 0.25 nA/ms by 12 pA only,
and at 0.65 V the array left saturation and Ithresh collapsed, so the drains
must follow n0 through the knee. The hyst bench reads every width wider
than DC by up to 0.3 nA, and Ith,high high by the same lag, which the trim
bench's choice of best code also meets.

The DC sweeps of the agree bench were timed at tt in a scratch deck with
their windows set from the hyst figures. Each point missed its Newton
iterations, failed source stepping and ended in a transient operating
point, about 32 s a point, with or without a 100 TOhm shunt on every node
(rshunt). A 45-point sweep then takes about 24 minutes, and a transient
operating point of a bistable cell may land in either state, so the sweeps
were stopped after 14 points. KLU as the solver fails the first operating
point of the hyst bench at tt, and a larger largest step (200 us in place
of 50 us) saves no time, because the step is set by the error control.

Nine scratch runs at tt then found the cause. A point that steps on from
the one before converges in a few Newton iterations (about 9 ms each) at
every input, up to 5 pA from either fold. The old up window started at the
ramp's value less 0.2 nA, about 3.17 nA, already past the DC Ith,high, and
a point just past a fold has no solution near the one before. Newton, gmin
stepping and source stepping all fail there, and the 10 us transient
fallback leaves the cell unsettled, so every later point failed the same
way. The agree bench now sweeps isens itself in 5 pA steps, up from zero
and down from 50 pA above the up ramp's value, where only the high state
exists. Past the up fold, Newton starts from nodesets at the high state
that the up ramp ends in, which are live only in the sweeps, and past the
down fold source stepping finds the low state. The transient fallback is
off, so a point that fails stops the bench. At tt the bench takes about
6 minutes of CPU and gives a DC Ith,high of 3.1425 nA and Ith,low of
1.2431 nA against 3.3706 nA and 1.1304 nA from its 0.25 nA/ms ramps, a
disagreement of 9.06% (lone run, extracted dh_core, before trim). The DC
width is 1.90 nA against 2.24 nA from the ramps. Both halves of the bench
start from an operating point at zero input, so the offset of item 23
falls out of the comparison. ramp_agreement stays unmet. The same bench
run at fast_hot gives a DC Ith,high of 2.8975 nA and Ith,low of 1.3311 nA,
so the DC width there is 1.57 nA against 1.97 nA from the ramps, inside
the 1.5 nA limit by 0.07 nA only. At slow_cold the first operating point of
its DC sweep fails, so it gives no figure there (lone runs, extracted
dh_core, before trim).

The trim bench now reads Ith,high at each code from a ramp of 0.025 nA/ms
through a window of 0.5 nA around a guess, moving the window when the flip
falls outside it. With it the search lands on the best code at tt (code 20,
Ith,high 3.496 nA, against 3.553 nA at code 21, 855 s of CPU), at slow_cold
(code 18, 3.525 nA, against 3.462 nA at code 17, 1873 s of CPU) and at
fast_hot (code 28, 3.523 nA, against 3.476 nA at code 27, 549 s of CPU), in
single trim runs of signoff sim with a longer time limit (schematic, no
mismatch, after trim). The 3 and 4 codes of
difference above came from the lag of the faster ramps. On the extracted
dh_core the same runs land on code 20 at tt (3.498 nA, against 3.555 nA at
code 21, 860 s), code 18 at slow_cold (3.525 nA, against 3.463 nA at code
17, 2034 s) and code 27 at fast_hot (3.489 nA, against 3.535 nA at code 28,
615 s), each the best code.

18. The feedback clamp stole Iwidth at slow_cold
------------------------------------------------

The narrow window at slow_cold of item 17 came from the clamp MK6 of dh_core.
MK6 feeds the Iwidth sink while M6 is off, so that M6's source sits above its
gate at the fold. Its gate was on vr, the driver rail of the DACs, which
follows the threshold: 0.41 V at fast_hot, 0.70 V at tt and 0.94 V at
slow_cold. At slow_cold it held nfb at 0.45 V in the low state, while M6, 16
in series with its gate at n0 near 1.05 V, lifts nfb only to 0.51 V in the
high state. With 65 mV between the two, MK6 still fed 0.20 nA of the 2.0 nA
sink in the high state (0.25 nA as n0 fell towards the flip), M7 and M9
carried that much less, and Ith,low rose to 2.02 nA at a 0.1 nA/ms ramp
(block runs of the channel's schematic, no mismatch, before trim, in a scratch
deck outside CI). At tt and fast_hot the gap was 375 mV and 720 mV, and MK6
carried 1 pA and 0.04 pA.

MK6's gate is now the Igain cascode line core_i inside dh_core, which holds
nfb at 0.34 V at slow_cold, 0.26 V at tt and 0.17 V at fast_hot in the low
state. In the same runs MK6 carries 3 pA in the high state at slow_cold and
Ith,low falls to 1.40 nA; I(M6) at 0.93 Ith,high is unchanged at tt
(1.23 pA) and rises from 1.1 pA to 4.2 pA at fast_hot, under its 16 pA.
Two other cures were run and not taken: MK6 as 12 in series on vr (62 pA
in the high state at slow_cold, and a transient that stopped) and 8 in
series on core_i (1.5 pA, but M6 at 9.5 pA at fast_hot). dh_core lost its vr
port.

19. Gate current of the copies lowers Ithresh
---------------------------------------------

The ithresh bench drives 5 nA into ith_i, holds vr at 0.70 V and n0 at
0.6 V, and sets code 10000, where Ithresh should be 0.70 of the diode
current. On the xschem netlist of ith_dac it gave 0.666 at tt, 0.656 at
slow_cold and 0.632 at fast_hot, under the 0.665 of its row. Code 0 gave
0.480 at tt, so the base copy is 4% low as well.

The drain voltage is not the cause. A reduced mirror of 8 diode strips and 4
copy strips, each 170 in series of 1.6/0.13 um, split as drawn and fed
0.5 nA at tt, gave a ratio of 0.479 with the copy drains at 0.42 V and 0.479
with them at 0.25 V, the diode's own voltage. With the copies' gate line and
sources each taken through a 0 V source, the copy sources carried 246.7 pA
against the diode's 246.2 pA for the same four strips, while their drains
carried 239.4 pA. The other 7.4 pA, 1.9 pA for each strip and 3% of a unit,
entered through the gates, which the kit's model gives gate tunnelling
current at 0.25 V. Each unit's 35 um2 of gate thus feeds its own source, so
the copy takes that much less from n0, and the diode does not see the
difference because its gate current is part of its input.

This is still open. ``make ithresh`` runs the ithresh bench at the three
corners outside CI, and the bench holds no row, because the trim search
takes the error out with the rest of the Ithresh error. A cure (a smaller gate area
for each unit, a larger unit current, or a diode loaded with the same gate
current) has not been run.

20. The cell starts high after the supply ramp at slow_cold
-----------------------------------------------------------

A trim run at slow_cold (signoff sim of the trim bench, schematic, no
mismatch) searched to code 18 and then
stopped on the ramp at code 17, whose record showed two crossings of out.
That ramp is a transient from 0 V supplies with the code held, and its
record starts at 3 ms. out was still high there, because the cell can come
up high from the supply ramp, and it fell only at 3.05 ms with the input at
0.13 nA. The first crossing was that fall. The ramp at a held code now
starts at 6 ms, and the rerun at slow_cold read code 17 and code 18 each
with one rising flip. The search itself is not affected, because its first
trial starts at 7 ms and opens with 4 cycles of apply low.

21. The model's block deck stalls in its supply ramp at slow_cold
-----------------------------------------------------------------

The model bench reads ith_dac, iw_dac and dh_core around a forced n0 in one
transient from 0 V supplies, because an operating point of these blocks is
not their settled state (at tt the sink still read 3% low 12 ms after an
operating point that took 40 s). At tt and fast_hot that transient takes
about 145 s. At slow_cold its supply ramp crawls at 70 ms a Newton iteration
and close to 7 iterations a point. Four runs of the deck's first
milliseconds at slow_cold (schematic, outside CI)
failed to come near the bench's limit: 0 to 7 ms did not finish in 15
minutes at a 200 us largest step nor in 400 s at 50 us, 0 to 1 ms took 105 s
and 1528 points with abstol and chgtol relaxed 10 and 100 times, and 0 to
1 ms with n0 held at 0.05 V through the ramp ran over 5 minutes and was
stopped. The whole channel passes the same ramp at slow_cold inside its
trim run, so the stall belongs to the forced n0 or to the blocks without
in_mirror and out_stage.

The cause was the 0 V source that held outp at vdd to read M3. Its branch
current of a few picoamps had to converge to abstol at every Newton step,
and the steps fell under a picosecond. Without it, 0 to 1 ms at slow_cold
ran in 74 s, and removing the other three ammeters changed nothing. The
deck now ties outp to vdd and reads M3 at its top device, which the model
finds in the netlist by its pins (drain on outp, gate on n0), because the
extraction numbers it apart from the schematic. Inside the model bench the
deck takes 232 s at slow_cold, 66 s at tt and 27 s at fast_hot, and tt and
fast_hot give the figures they gave before to the fourth digit. The whole
bench still needs about 13.5 minutes at slow_cold on a loaded machine, 8
of them in the channel's own power-up and slow ramp, so its time limit is
now 45 minutes. A lone run of the bench at slow_cold gave the model
3.355 nA against the transistors' 3.402 nA, an error of 1.39% (signoff sim,
extracted dh_core, before trim).

22. A halved threshold read in the fast part of the hyst ramp
-------------------------------------------------------------

The planted fault in_mirror_copy (a 2:1 copy in in_mirror) was missed in a
whole CI run. The faulted channel read widths of 1.77 nA at tt and 1.73 nA
at fast_hot, inside the limit, and gave no figure at slow_cold, where its
operating point failed. The hyst bench then rose at 1 nA/ms up to 2.2 nA,
so an Ith,high halved to about 1.7 nA was crossed in the fast part and read
2.22 nA, some 0.5 nA late. The slow part of the up ramp now starts at 1 nA,
under half the lowest Ith,high. In lone runs (schematic, before trim) the
faulted channel then reads 1.36 nA at tt and 1.22 nA at fast_hot, and the
sound channel 2.2338 nA at tt against 2.2340 nA before. The next CI run gave
the same widths, and still did not count the fault as caught, because the
faulted channel's operating point at slow_cold fails, with the transient
fallback stopping on node iref, and a row that errs at one corner is no
catch. A nodeset of iref at 0.45, 0.5 and 0.55 V and a gminfactor of 2 each
left that operating point failing.

The hyst bench now makes no operating point of the powered channel. It is
one transient from 0 V supplies, which ramp up in 1 ms, with the input held
at zero until 6 ms, then up to 5 nA and down to 0.1 nA. The record is split
at the top of the input into the up and the down file. In lone runs of the
bench (signoff sim, schematic, before trim) the faulted channel reads
widths of 1.395 nA at tt, 1.316 nA at slow_cold (Ith,high 1.912 nA, Ith,low
0.596 nA) and 1.216 nA at fast_hot, each under the 1.5 nA limit, and the
sound channel 2.221 nA at slow_cold and 1.950 nA at fast_hot, as before to
the fourth digit. The next whole CI run, on the extracted dh_core, caught
the fault with widths of 1.399 nA, 1.318 nA and 1.226 nA at tt, slow_cold
and fast_hot.

23. Operating points that leave the Ithresh sink unsettled at tt
----------------------------------------------------------------

With the hyst bench started from a supply ramp (item 22), Ith,high at tt
reads 3.455 nA and Ith,low 1.145 nA, against 3.370 nA and 1.136 nA from an
operating point at zero input. The sink read at the top of the up ramp is
3.340 nA against 3.254 nA, so the whole step is the array's current. At
slow_cold and fast_hot the two starts agree to the fourth digit (lone runs,
signoff sim, schematic, before trim). The model's block deck met the same
3% shortfall at tt 12 ms after an operating point (model/fold.sp), so the
operating point there is not the state that a powered channel settles to
within the run. The hold, delay, ramp and agree benches still start from
an operating point and may carry the same offset at tt, and have not been
rerun from a supply ramp. The dnl, function, legal, trim, drift and model
benches start from 0 V supplies already. The supply
ramp costs CPU at slow_cold, where it crawls through some 7000 time points.
The bench took 481 s there on a loaded machine, against about 200 s for the
two runs from operating points in the last CI run, and 114 s at fast_hot
and 176 s at tt. Its time limit is now 20 minutes.


24. A wiggle of out about vdd/2 read as three flips
---------------------------------------------------

Two of the 30 mismatch samples of the hyst bench at tt gave no figure,
because the threshold reader found out crossing vdd/2 three times on the
way down. In both, out fell through vdd/2, rose 0.05 mV above it and fell
again within a few hundred picoseconds, with the input unchanged to the
seventh digit, so the three crossings were one flip. The reader now counts
a flip only once out has left a band of 10% of vdd on either side of vdd/2,
and reads the threshold at the first crossing of vdd/2 after out left the
old side. A synthetic sweep with such a wiggle is among the test cases, and
the planted bugs of the reader were remade against the new code.


25. Sign-off's LVS of the drawn ith_dac does not finish
-------------------------------------------------------

A configuration of ith_dac alone, run with ``signoff run --only lvs``,
stopped with "netgen had not finished after 20 minutes" (1292 s in all, on
a loaded machine). Magic's extraction and sign-off's own steps took under
two minutes; netgen held the rest. netgen's time on a model of the array
grows about as the cube of the stack height: 151 chains, in the array's
groups, of 5, 10, 20 and 40 equal devices, each netlist in a shuffled order,
took 0.6, 1.5, 9.4 and 85.5 s, which puts the drawn 170 near two hours. The
kit's own netgen set-up, run by hand on Magic's extraction, also starts by
matching all 26,111 devices, because it merges series devices only in its
property phase.

Fix: none in sign-off, whose command is not edited, and no time-out that
CI can hold covers two hours. ``layout/ith_dac_lvs.py`` (make ith-dac-lvs,
part of make check) stands in. It reduces Magic's flat extraction and the
drawn netlist alike, series devices through a node that only their channels
touch into one device whose length is the sum, and parallel devices into one
whose width is the sum, and compares the two with netgen and the kit's
set-up. Each side falls from 26,111 to 39 devices, and netgen reports
"Circuits match uniquely." in about 2 s. The planted slip, the first strip
of the 16-unit bit wired to the gate line of bit 3, leaves bit 4 at 24.0 um
and bit 3 at 14.4 um against 25.6 and 12.8 um, and the check fails with
property errors (tests/test_ith_dac_lvs.py). ith_dac is in
``signoff/core.toml``, where its DRC passes and its LVS stands in
signoff/pending with a reason that starts with 'tool:'.


26. The trim transient stops where the logic runs ahead of ngspice
------------------------------------------------------------------

Over the row's 10 mismatch samples at each corner and the nominal run
(signoff sim of the trim bench outside CI, extracted dh_core), five of 33
runs stopped with "Timestep too small": tt sample 4 at 33.569 ms, slow_cold
samples 3 and 10 at 40.405 ms, slow_cold sample 7 at 26.733 ms and fast_hot
sample 10 at 33.569 ms. Each time is a fall of apply, 24 clock cycles after
a bit was set, exactly the time at which the co-simulated logic stood, and
each stop follows ngspice's message that its own time is behind the
logic's. d_cosim steps the logic to each trial time and cannot step it
back, so a step that ngspice rejects across an output change of the logic
leaves the logic ahead of the circuit. The runs that passed print the same
message at the start of each bit, and their figures show no harm from it.

Attempt 1: the tester's current followed apply through a bridge of its own
with 100 us edges in place of 1 us. Of the five stopped runs, tt sample 4
(code 21, 3.4917 nA), fast_hot sample 10 (code 25, 3.4771 nA) and slow_cold
sample 10 (code 16, 3.4823 nA) then passed, each on its best code, while
slow_cold samples 3 and 7 stopped at the same times as before, and the
nominal slow_cold run, which had passed, stopped at 33.569 ms. The nominal
tt and fast_hot runs gave the same codes and figures as before. The change
moves the stops from run to run rather than removing them, so the bench
keeps its 1 us edges.

Attempt 2: a pulse source in the trim bench puts an analog breakpoint on
every clock edge and 1 ns after it, so that ngspice's steps end on the edges
where the logic changes its outputs. Rerun with it (single runs of trim.py
with the same samples' headers, on a loaded machine), tt sample 4 (code 21,
3.4916 nA) and fast_hot sample 10 (code 25, 3.4771 nA) give the codes of
attempt 1 and its figures within 0.01 pA, and slow_cold sample 7, which
stopped in both earlier runs, lands on code 19, its best, at 3.4741 nA. None
of the three logs holds the message that ngspice's time is behind the
logic's. The nominal tt and fast_hot runs give the same codes and figures as
before (code 20, 3.498 nA; code 27, 3.4886 nA). The breakpoints cost CPU:
1266 s and 1031 s for those nominal runs against 947 to 973 s and 542 to 618
s without them, and 2844 s for slow_cold sample 7. The bench now has the
breakpoints. Slow_cold samples 3 and 10 and the nominal slow_cold run with
them were stopped unfinished to make room for CI, so the fix is shown on
three of the five stopped runs, and the mismatch figures of the trim row
above come from the bench without it. The function and legal benches drive
the same logic without breakpoints; they pass at every corner in CI, without
mismatch, and were not rerun.


27. DC sweeps stopping short of the fold at slow_cold
-----------------------------------------------------

The first DC sweeps of the whole channel at mid code ran at the bench's
reltol of 1e-4. At slow_cold a sweep in 5 pA steps from the settled state at
zero input stopped at 2.605 nA with n0 at 42 mV, after 12 Newton iterations a
point, where the fold lies near 3.35 nA. With itl2 raised to 300 it stopped
at 3.18 nA. A sweep with 1 pA steps and one with the coarse part of 50 pA
steps stopped near 2.8 nA. Points converged again and again only to stop
at the next one, so the cause is the tolerance and not the step. The nodes
between off devices of the long stacks carry femtoamps, and at reltol 1e-4
they do not settle between iterations. At reltol 1e-3 the same sweep ran to
3.35 nA in 2.4 iterations a point, with n0 at 0.36 V where it stopped, and
abstol of 1e-13 or 1e-14 changed nothing (lone runs in a scratch folder,
extracted dh_core, no mismatch, before trim). Every DC sweep of the fold
benches now runs at reltol 1e-3, set by the sweep session, while the
settling transient keeps 1e-4. At tt the two tolerances place the up fold
within one 5 pA step of each other.

Two other cures were run and not taken. A shunt of 10 fA/V on every node
(rshunt 1e14) moved the tt folds by less than one step but did not carry
the slow_cold sweep past 2.9 nA, and at reltol 1e-4 the sweep at tt stopped
one step before the point that reltol 1e-3 reached.


28. Two DC states of the channel at zero input
----------------------------------------------

Two DC sweeps of the channel at tt from the same settled state read the up
fold at 3.2175 nA and at 3.1375 nA. The second had its first point solved
by source stepping, and at its next point the bias moved to another
solution: ith_i 1.07 mV lower, vr 3.8 mV lower and the supply current
0.1 nA lower, where the first stayed on the transient's state.
A dump of every node at that point showed the difference at nodes between
off devices: the internal nodes of the 4-high PMOS stacks of the switch
drivers on vr sat at 0.16 V against 0.92 V, and those of M6 at 0.02 to
0.08 V against 0.13 to 0.19 V. These nodes carry femtoamps of leakage and
gate current, so Newton accepts either voltage, and the gate current that
flows through the driver stacks into vr differs between them. The old
agree bench's DC sweeps, which start from an operating point, read 3.1425 nA
for the same reason.

Fix: every fold starts from the settled state at the end of a transient
from 0 V supplies, with a nodeset on every node and with gmin stepping,
source stepping and the transient operating point off, so that no point of
a sweep leaves that state. The trim search is a transient from 0 V supplies
as well, so its decisions and the folds that judge them see the same state.
Open: the state that a part reaches after seconds at zero input is set by
these femtoamp currents and is not simulated, and the 2.5% between the two
readings is not yet taken out of the circuit.


29. A code change by DC continuation stops at the pin buffers
-------------------------------------------------------------

The dnl bench needs the settled state at four codes. A DC sweep of the pin
sources from code 15 to code 31 at zero input, each point from the one
before, stopped at 0.65 V on the buffer inputs with 50 mV steps and again
with 5 mV steps, where the kit buffers and the switch drivers on vr turn
over (tt, lone runs). The codes now change inside the settling transient,
4 ms apart, and a state is written at the end of each. The folds at codes 15
and 16 read from such a transient fall in the same 5 pA steps as those from
a transient at that code alone (tt, lone runs).


30. A fold record refused for a rounded step
--------------------------------------------

Ten of 30 mismatch samples of the first hyst bench on folds gave no figure
at tt. The fold reader found the two points about the down fold 5 pA plus
a few parts in a million apart, more than its 5 pA step, because the bench
wrote the record's currents with 9 significant digits. The bench now writes
them with 16, and the reader's tolerance of one part in a million is kept.
The other 20 samples gave an untrimmed spread of 4.08% (sigma over mean)
and a width of 1.950 nA at a sigma of 0.137 nA (signoff sim of the hyst
bench, extracted dh_core, before trim).

The next whole CI runs refused ten hyst samples (the project's CI run) and
four of the first six dnl samples (the run on this machine) for the same
reason: the two points about a fold lay 5 pA, or 1 pA, plus one or two
parts in a million apart. The record now held every digit that ngspice
gave, but the sweep's own sources had been set with 9 digits, so each pass
of the approach started a few parts in a million off its nominal step, and
the point where two passes meet was off by that much. With the sources set
to 15 digits, dnl sample 1 and hyst sample 2 at tt, both refused before,
gave figures (MSB step error +0.089 LSB; width 1.961 nA; lone runs on the
CI run's headers). The bench now sets them with 17 digits, every digit of
a double, and the tolerance stays; tests/test_fold_bench.py checks that
the sources take the sweep's values exactly.


31. A pause of the trim transient stopping the next fall of the cell
-------------------------------------------------------------------

The trim bench pauses its transient (ngspice's stop and resume) to write
the states of the codes whose folds it reads. A pause in the middle of an
apply phase of the search, to take the high state of a trial, stopped the
run with 'timestep too small' on node iref at 13.06 ms, just after the
apply phase ended and the cell began to fall, at fast_hot, and a pause
20 us before that edge did the same. A high phase added after the search
stopped the same way where the cell fell after the input returned to zero
(49.999 ms, fast_hot). The settling transient of the fold benches met the
same at reltol 1e-3, where the cell fell 0.27 ms after the pause that wrote
the high state (dnl bench, tt). Rising flips after a pause and code changes
with the cell low passed. The settling transient now raises the input only
after the last code, so that no fall follows a pause. The transient now pauses only after the search, and only
to hold codes at zero input. The high state that the landing past the up
fold needs is solved by DC at 6 nA instead, from the low state's nodesets,
where the cell has its high state alone: source stepping at reltol 1e-3,
then with gmin stepping, then at reltol 1e-4. Source stepping at 1e-4 alone
failed at tt (code 20) and slow_cold (code 18) and passed at fast_hot (lone
runs of the trim bench, extracted dh_core, no mismatch).


32. CPU of the trim search
--------------------------

With an analog breakpoint at every clock edge and 1 ns after it (item 26),
the search transient alone took 753 s of CPU at tt, 1336 s at slow_cold and
585 s at fast_hot, with 22,615, 38,214 and 18,131 time points. The clock
edges set 672 breakpoints in the 42 ms, each followed by a run of short
steps, and trtol stood at 1 although the deck asked for more, because
ngspice sets trtol to 1 when an XSPICE model is in the circuit unless the
variable xtrtol is set. One breakpoint for every clock period, half a
period after the rising edge, with xtrtol and trtol at 7, took 314, 643 and
235 s and landed on the same codes (20, 18 and 27), with no message that
ngspice fell behind the logic (scratch decks of the search alone, extracted
dh_core, no mismatch). trtol 7 with the old breakpoints took 446, 822 and
380 s, and the breakpoints alone without trtol 7 took 523, 1134 and 444 s.
The bench runs the search with one breakpoint a period and trtol 7 first
at tt and fast_hot; item 33 gives where that stops, what the bench falls
back to, and why slow_cold starts with a breakpoint at every edge.


33. The trim search stopping over mismatch at trtol 7
-----------------------------------------------------

In the whole CI run on the first fold benches, the trim search with one
breakpoint a period at trtol 7 (item 32) finished every tt run, but stopped
with 'timestep too small' in 6 of the 10 mismatch samples at slow_cold and
2 of the 10 at fast_hot, and in the drift run at slow_cold in the project's
CI run of the same sources. slow_cold samples 3, 6, 2 and 7 stopped within
1 us after a clock edge (6.226, 19.898 and 26.734 ms twice), while the
logic's outputs ramp through their 1 us bridges, sample 9 at 40.526 ms,
2 us before an edge, and the drift run at 33.152 ms. slow_cold sample 1
(2.775 ms) and fast_hot samples 4 and 6 (1.794 and 1.785 ms) stopped where
the cell falls after the supply ramp, with no edge to mark the fall, the
same stop that the folds' settling transient meets at reltol 1e-3.

Attempt 1: the transient ran the supply ramp at trtol 1, paused at 3 ms and
went on at trtol 7. fast_hot samples 4 and 6, slow_cold sample 1, and
slow_cold sample 3 with a breakpoint at every edge, all stopped at 6.226 ms,
the first logic edge after the pause (scratch decks of the search alone on
the CI run's headers), as item 31 found for pauses. Not kept.

Attempt 2: trtol 1 at reltol 1e-3, one breakpoint a period. fast_hot
samples 4 and 6 finished, on codes 27 and 26, in about 200 s; slow_cold
sample 2 stopped at 2.752 ms, sample 9 at 19.898 ms and the run without
mismatch at 6.226 ms. The runs without mismatch at tt and fast_hot land on
codes 20 and 27 with it (542 and 382 s), as with the first setting.

Attempt 3: trtol 7 with a breakpoint at every edge and 1 ns after it.
slow_cold samples 2, 7, 3, 6 and 9 finished (codes 18, 16 and 15 for the
last three, 771 to 866 s of CPU), and so did the search of the drift run at
slow_cold (code 18, 628 s); slow_cold sample 1 stopped at 2.775 ms again.

Attempt 4: trtol 1 at reltol 1e-4. slow_cold sample 1 finished on code 17
with one breakpoint a period (1126 s) and with a breakpoint at every edge
(1276 s).

The bench then tried settings in turn where the search stopped: at
slow_cold a breakpoint at every edge at trtol 7, then one a period at
trtol 7, then one a period at trtol 1; at tt and fast_hot one a period at
trtol 7, then every edge at trtol 7, then one a period at trtol 1 and
reltol 1e-3. Whole runs of the bench so (lone runs on the CI run's
headers, extracted dh_core, after trim, with the states after the search
held 1 and 2 ms, item 34): slow_cold sample 3 lands on code 18 at its
first setting and reads folds of 3.4275, 3.4825 and 3.5475 nA at codes 18
to 20, best code 19, an error of 1 LSB, in 1270 s of CPU; fast_hot sample
4 stops at its first setting at 1.794 ms, lands on code 27 at its second,
a breakpoint at every edge, and reads 3.4725 and 3.5025 nA at codes 27 and
28, best code 28, an error of 1 LSB, in 543 s. With the landed state held
3 ms again (item 34), the run without mismatch at slow_cold lands on code
18 at its first setting, its best code, at 3.4775 nA (1045 s).

In the next whole CI run every search finished at one of the settings:
slow_cold samples 1 and 4 and fast_hot samples 4 and 6 stopped at their
first (slow_cold sample 4 at 40.489 ms with a breakpoint at every edge,
where one a period had finished it before) and landed on codes 17, 19, 27
and 26 at a later one, at 3.4725, 3.4675, 3.4725 and 3.4525 nA. Sign-off
gave these four runs no value, because it voids a run that prints an
ngspice error, and the bench had printed the first search's stop. A bench
that hid the stop would work round that rule, so the bench now searches
once, at a breakpoint at every edge at slow_cold and one a period
elsewhere, the settings that finished the most runs at each corner, and a
sample whose search stops gives no figure; ith_high_trimmed stands in
signoff/pending with the 26 figures and these four. The retried codes have
not been compared with a run at the first setting, which stopped; the
settings land on the same codes where all were run without mismatch (item
32 and attempt 2). The cause of the stop at the cell's fall, with no edge
near, is not found; it is the next thing to find for this row.


34. The high state not found from a state taken 1 ms after the search
---------------------------------------------------------------------

To cut the CPU of the paused transient after the search, the trim bench
took the landed code's state at zero input 1 ms after the search, in place
of 3 ms, and each further code's 2 ms after it was set, in place of 4 ms.
At tt without mismatch it gave the same codes and folds (20 and 21, 3.4525
and 3.5125 nA) in 421 s of CPU. In the next whole CI run, which was
stopped once this was seen, eight of the ten tt samples gave their earlier
figures and one was still running, but sample 6 stopped: source stepping, then gmin and source
stepping at reltol 1e-3 and at 1e-4, found no high state at code 18 and
6 nA from the nodesets of that state, where the run with 3 ms had found
one. The state of the landed code seeds that high state and every code's
high nodesets, so it is held 3 ms again. A further code's state seeds only
that code's sweep, whose first point lies at zero input, where the cell has
its low state alone, and it stays at 2 ms; with it the eight other tt
samples that finished in that run gave their earlier Ith,high and best
codes.



35. A 1 pA approach ending a step before the 5 pA one
-----------------------------------------------------

In the whole CI run after item 34, dnl sample 27 at tt gave no figure: at
code 31 the 5 pA sweep followed the low state to 4.260 nA, and the 1 pA
sweep that starts two fine steps short of it followed it only to
4.259 nA, at the default iteration limit and again at itl2 300. The bench
asked the finer sweep to stop inside the fine bracket (4.260 to
4.265 nA), so it took the stop as short of the fold. Where continuation
ends depends on the path to within about a step, as the earlier run of
code 0 at two settling times showed (2.2925 and 2.2915 nA, lone runs at tt).
The finer sweep may now stop up to one fine step (5 pA) short of the fine
bracket; a fold read so lies at most 5 pA, 0.09 LSB, under the fine
sweep's bracket, and in sample 27 1 pA under it. Rerun so (lone run on the
CI run's header), sample 27 reads code 31 at 4.2595 nA and gives an MSB
step error of +0.107 LSB.


36. The whole CI run over its time on a slower machine
-------------------------------------------------------

A whole run of `.ci/run` on a machine that took about twice the CPU for the
same decks lasted 12500 s, and the project's CI stopped at its 7200 s
limit. The trim bench's 33 runs and drift's 3 make about half of the CPU:
the search is a 42 ms transient of the whole channel with the co-simulated
logic, and a slow_cold run took up to 2975 s. In a scratch deck of the
search alone at tt (lone, no mismatch), 10457 time points took 772 s, and
of the 8118 points saved about 700 fell within 200 us of each code change
and 250 to 380 about each flip of the cell, against some 32 a millisecond
elsewhere. Device evaluation took 88% of the time.

Cheaper step settings for the search, each a scratch run at tt unless
named: a charge tolerance of 1e-16 C took 6762 points and 570 s and landed
on code 20 as before, and on code 27 at fast_hot, but stopped with
'timestep too small' at node iref at the first code change at slow_cold
(6.226 ms), with a breakpoint at every edge or one a period; 1e-17 C took
9381 points. reltol 1e-3, a charge tolerance of 1e-15 C, abstol 1e-14 or
1e-13 A, trtol 20 or 50, and reltol 3e-4 each stopped with 'timestep too
small', mostly at node iref, at the cell's fall after the supply ramp
(about 2.5 ms) or at the first code change. Gear orders 3 and 4 gave the
same points as order 2. Loosening the tolerances after a pause at 6.2 ms,
once the supply ramp was over, stopped the run at the code change that
followed the pause at any trtol above 1 (as in item 31). Started from an
operating point solved from the nodesets of a settled state, in place of
the supply ramp, the search took 8870 points and 631 s and landed on code
20; not taken, because each sample would need a settled state of its own
first. Driving the code pins without the kit buffers took 6211 points
against 6762, so the buffers' edges are not the cost. The search keeps
its step settings.

What was changed instead. A mismatch run of the trim bench now reads the
fold at its landed code alone, the figure that ith_high_trimmed judges;
the best code, and with it the folds of the neighbouring codes, is judged
by trim_search in the runs without mismatch only. In the whole run the
neighbours had taken 117 to 436 s of a sample's run. Finding the high state
that the folds of the trim and drift benches land in by stepping the input
to 6 nA in a transient of 3 ms from the landed code's state, in place of
source stepping at 6 nA, was tried: on the states of that whole run's runs
without mismatch it took 81, 114 and 50 s at tt, slow_cold and fast_hot
against 98, 228 and 90 s, and on those of mismatch sample 2 87, 124 and
60 s, with the same folds at the landed codes (lone runs, extracted
dh_core, after trim). In the next whole CI run the operating point before
the step did not converge for slow_cold sample 6 (Newton, gmin and source
stepping failed, and ngspice began a transient operating point), whose high
state source stepping had found in the run before, so the bench solves the
high state by source stepping again.

The function bench ran its whole 60 ms transient at trtol 1, which ngspice
holds for XSPICE models unless xtrtol is set; it now runs at trtol 7 with a
breakpoint at every clock edge, as the trim search at slow_cold. It landed
on codes 20, 18 and 27 and read its pattern correct at tt, slow_cold and
fast_hot (lone runs beside others, extracted dh_core), at slow_cold in 34
minutes of wall time with up to eight other runs on the machine, where in
the whole run it had not finished within its 40 minutes. The time limits of
trim, function and legal were raised to 70, 60 and 20 minutes.


37. Settling and search transients cut by their step settings
-------------------------------------------------------------

With the whole CI run still over its time, the CPU of each run was read
again in `signoff sim` runs beside up to eight others (extracted dh_core,
mismatch sample numbers as in sign-off).

The folds' settling transient at reltol 1e-3 and trtol 2 stopped with
'timestep too small' at node iref at the cell's fall after the supply ramp
(2.35 ms) in mismatch sample 2 at tt, in both dnl and hyst, and ran again
at 1e-4: that dnl run took 561 s against 300 s for sample 1. At trtol 1 and
reltol 1e-3 the same deck passed the fall in 71 s to 6 ms, against 59 s to
the stop at trtol 2. Run first at trtol 1, dnl samples 1 to 4 at tt took
319 to 331 s with no second run, with the same folds in sample 2 and code 15
of sample 1 1 pA higher (MSB step error +0.072 against +0.089 LSB); hyst
gave the same figures at every corner, and model the same at slow_cold. But
where trtol 2 passes, trtol 1 takes more CPU: hyst took 160 s at tt against
120 s, sample 1 153 s against 137 s, and 359 and 103 s at slow_cold and
fast_hot. So the settling transient keeps trtol 2 first, and where it stops
runs again at trtol 1 and reltol 1e-3, then at 1e-4.

The trim search at tt and fast_hot now runs at a charge tolerance of
1e-16 C (1e-18 C before), and a run that folds the landed code alone, a
mismatch sample or drift, takes the high state by stepping the input to
6 nA for 3 ms in the search's own transient after the landed code's low
state, in place of source stepping. A tt sample took 337 to 354 s against
584 to 593 s, and the run without mismatch 378 s against 629 s (same codes
and folds: 20 and 21 at 3.4525 and 3.5125 nA); fast_hot samples 1, 2, 3
and 5 took 270 to 314 s, and samples 4 and 6 stopped at the fall after the
supply ramp (1.79 ms) as at 1e-18 C. Samples 1 and 2 at tt and fast_hot
landed on the codes and folds of the run before. slow_cold keeps 1e-18 C
and a breakpoint at every edge; with the high state so, samples 2 and 3
took 1328 and 1381 s (codes 16 and 18, 3.4575 and 3.4275 nA; sample 2 had
read 3.4525 nA, one fine step lower), and the drift runs gave codes 20, 18
and 28 and 0.29%, 0.14% and 0.43% as before in 403, 1091 and 378 s.

Tried and not kept, at slow_cold: one breakpoint at each logic change and
1 and 2 ns after it, once a period, took 1145 to 1260 s a sample (source
stepping for the high state), but stopped samples 1 and 4 at the fall after
the supply ramp and sample 9 at 40.526 ms, which a breakpoint at every edge
takes through. Every edge only from the supply ramp to the first code change
and from the last decision on, and the logic changes between, stopped all
five runs tried (the run without mismatch and samples 4 at 13.062 ms, 9 at
6.226 ms, 1 and 2 at the fall after the supply ramp). At tt: the logic's
bridges at 1 ns edges in place of 1 us stopped the search at the first code
change, and with a breakpoint at every edge took 6141 time points to
14.5 ms against 3817. In dnl the codes in the order 15, 31, 16 and 0, so
that no change after the supply ramp turns the four low bits on, gave the
same folds and saved about 10 s a run.

The whole run of `.ci/run` on these settings took 6959 s on eight cores
and ended SIGNOFF OPEN, with the same four trim samples open (slow_cold 1
and 4, fast_hot 4 and 6) and the settling transient run again in dnl and
hyst samples 2 and 20 alone. That is over the 90 minutes that CI aims at,
and the machine took 1.4 to 1.6 times the CPU of the run of 6096 s for the
unchanged hyst and model decks, so on a slower machine it can still run
over the project CI's 7200 s. Still open.
