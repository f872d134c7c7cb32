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
The fix is a replica branch: MPC sources 2.5 nA from vbp into MCC on top of
MCD, a 40-unit copy of the reference stack, so vbnc sits at V(iref), about
0.24 V at tt.

2. Reference ratio error from a wide finger
--------------------------------------------

A reference built from 4 um wide devices against 0.2 um unit fingers gave
a 21% error in the copied current at tt. The narrow-width shift of the
threshold is of the order of the 34 mV that sets a factor of e in weak
inversion. Every NMOS current source of the channel now uses the same
finger, 0.2 um by 10 um in a 12-high stack, and only the finger count
changes.

3. Long NMOS too leaky to switch
--------------------------------

The kit's sg13_lv_nmos has a low threshold at long channel. At Vgs = 0 one
square of a 10 um device carries about 0.9 nA at tt and 13.5 nA at fast_hot.
A single long unit therefore cannot be switched off by its gate. The unit is
a 12-high stack (120 um of channel), which brings the gate of a 62.5 pA unit
to about 0.1 V at tt, and an off unit to about 1.5 pA. At fast_hot vbn falls
to 23 mV and an off unit still carries 57% of an on unit (design-review run
of R2 and R3). This is still open: at fast_hot Ith,high runs from 5.97 nA
at code 0 to 7.51 nA at code 31 (trim bench), so 3.5 nA cannot be reached.

4. Switches conducting at the fold
----------------------------------

Single long devices for M3 and M6 carried nanoamps with their gates at the
n0 fold voltage. They are now eight minimum devices in series, which carry
about 3 pA at 0.1 V at tt. The run at fast_hot gives 17 pA at 0 V and
about 180 pA at 0.1 V, against the 2 pA asked by finding R1, so R1 stays
open at fast_hot.

5. Gate current on the reference line
-------------------------------------

The unit stacks hang about 10 pF of thin oxide on vbn. At tt an 80-unit
stack draws 35 pA of gate current at 0.1 V, at fast_hot 870 pA, and this
current is taken from the 5 nA reference before it reaches MREF. All copies
scale down together, so Ith,high at mid code is 3.23 nA at tt instead of
3.5 nA. The trim absorbs this at tt. The reference is not buffered yet.

6. Transient runs stopping at every flip
----------------------------------------

Every transient through a flip of the cell stopped with "Timestep too
small", always naming a bias node (iref, or vbnc when vbn was ideal). Runs
on scratch copies of the kit models showed that the flips pass once the
gate-to-channel tunnelling current (IGINV) is removed, so the tunnelling
term of the large stacks drives the failure. The kit models are used
unchanged. The fix is in the tolerances: abstol 1e-15 A and chgtol
1e-18 C in every run, and no gmin stepping (gminsteps=0) in transient runs,
with which the supply ramp, the trim search and the input pattern run at tt.
DC sweeps keep gmin stepping, because without it every point falls back to
a transient operating point.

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

9. DC sweeps failing at slow_cold
---------------------------------

At slow_cold (ss, 1.08 V, 0 C) nearly every point of a DC sweep of the input
fails Newton, gmin and source stepping, and ngspice falls back to a
transient operating point, which is slow and can leave the latch in the
wrong state. Raising the DC iteration limit to 500, changing gmin between
1e-14 and 1e-10 S, or loosening reltol to 1e-3 did not remove the
fallbacks. The transient benches (function, hold, delay) run at slow_cold.
This is still open. The trim and drift benches stop at the fourth fallback,
and the hyst bench is stopped after 5 minutes, so the rows that rest on DC
sweeps are not measured at slow_cold (signoff/pending).
