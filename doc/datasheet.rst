.. ---------------------------------------------------------------------------
.. datasheet.rst   sense channel datasheet
.. ---------------------------------------------------------------------------

second-sense sense channel
==========================

1 Description
-------------

The channel is a current-mode Schmitt trigger for sensor currents of a few
nanoamps, built on IHP SG13G2 with sg13_lv devices. A sensor sinks current
from ``iin``. The logic output ``out`` rises when the current passes Ith,high
and falls when it drops below Ith,low = Ith,high - Iwidth. The state is held
by a statically biased bistable loop, so it does not decay. Ithresh is set by
a 5-bit code that the successive-approximation logic finds at power-up, and
Iwidth by three pins. All bias currents derive from a 5 nA reference.

The core is the nine-transistor dual-Heaviside cell (A Fully Tunable
Ultra-Low Power Current-Mode Memory Cell in Standard CMOS Technology,
section 2). The input mirror copies the sensor current into n0 against the
Ithresh sink. Once the copy exceeds Ithresh, n0 rises, M3 switches Igain
(5 nA) into the output branch, and M6 switches Iwidth into the M7 diode,
which M9 copies back into n0. The cell then stays high until the input falls
by Iwidth.

The blocks of the channel and their bias lines are shown below.

::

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

2 Pins and operating conditions
-------------------------------

The pins of the top cell ``senseamp`` are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - iin
     - input
     - sensor current, sunk from the pin
   * - iref
     - input
     - 5 nA reference current into the pin
   * - t0 to t4
     - input
     - Ithresh code, 2.5 nA + code x 62.5 pA (design value)
   * - w0 to w2
     - input
     - Iwidth code, 1.0 nA + code x 0.25 nA (design value), 100b for 2.0 nA
   * - out
     - output
     - logic level, high above Ith,high until below Ith,low

The channel is specified over the conditions below. The three corners of
section 5 sit at their ends.

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - Process
     - IHP SG13G2, sg13_lv devices, ss to ff
   * - Reference iref
     - 5 nA
   * - Sensor source
     - current source with 10 GOhm in parallel with 10 pF
   * - Trim clock
     - 4.096 kHz
   * - Supply at its level to ``start`` of the search
     - 5 ms or more (section 3)
   * - Iwidth code w
     - 100b (2.0 nA) for the characteristics of section 5

3 Trim logic
------------

``sar_trim`` runs from a 4.096 kHz clock. After ``start`` each of the five
trials holds ``apply`` low for 4 cycles, so the tester current is off and the
cell resets, then high for 24 cycles while the tester sinks 3.5 nA from
``iin``. ``out`` passes a two-flop synchroniser, so the decision taken on
the last apply edge reads ``out`` as it stood 22 cycles (5.37 ms) after
``apply`` rose. A high ``out`` keeps the bit under test. The code changes
only at the start of a reset phase, MSB first, and ``done`` rises after the
fifth trial. The search lands on the last code whose Ith,high is below
3.5 nA, or on code 0 when every code lies above it. A ``start`` during a
search or after ``done`` is ignored, and only ``rst_n`` re-arms the search.

The search must start no earlier than 5 ms after the supply reaches its
level, and ``out`` is not valid before then. The cell can come up high from
the supply ramp, and at slow_cold it fell 3.05 ms after a 1 ms ramp from 0 V
began (lone run of the trim bench with code 17 held, schematic, no mismatch,
untrimmed). The trim and function benches pulse ``start`` 5 ms after the
supply reaches its level.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 4.096 kHz
   * - rst_n
     - input
     - asynchronous reset, code 0 after reset
   * - start
     - input
     - starts the search
   * - out
     - input
     - channel output
   * - t[4:0]
     - output
     - Ithresh code
   * - apply
     - output
     - tester enable
   * - done
     - output
     - search finished, code held

The logic is checked by a self-checking testbench in Icarus
(``benches/logic``), whose channel model moves Ith,high with the code by
the nominal 0.0625 nA step from 3.37 nA at mid code. It places 3.5 nA at
every quarter code from below code 0 to above code 31, lets the comparator
settle early, late, or 1 us before the deciding edge, resets in the middle
of searches, pulses ``start`` again, and holds the code for 2000 cycles after
``done``. A reset test counts unknown output bits at 506 points. The stock
OpenROAD flow of the kit places and routes the logic with the slow and fast
Liberty corners and a 5% derate (``flow/run.sh``). The table gives the
figures of lone runs of both benches (``signoff sim``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Failed checks of the testbench (461 searches, 202802 checks)
     - 0
     - 0
   * - Unknown output bits after reset
     - 0
     - 0
   * - Verilator lint warnings (``-Wall``)
     - 0
     -
   * - Cells after synthesis, flip-flops among them
     - 113, 22
     -
   * - Routing violations
     - 0
     - 0
   * - Worst slack, slow corner (hold)
     - 0.296 ns
     - 0 or more
   * - Worst slack, fast corner (hold)
     - 0.124 ns
     - 0 or more

4 Legal pin settings
--------------------

The thresholds in this datasheet are currents of the sensor's current
source, without the current of its 10 GOhm shunt. The cell resets only while
Ith,low exceeds the source's current at zero signal, which is the sensor's
dark current, and once set it never resets while Ith,low lies at or below
that current. The pairs below keep a design Ith,low of 0.5 nA or more as a
margin above it. Each Iwidth code needs at least the Ithresh code in the
table below.

.. list-table::
   :header-rows: 1

   * - w code
     - Iwidth (nA)
     - Least t code
   * - 0 to 4
     - 1.00 to 2.00
     - 0
   * - 5
     - 2.25
     - 4
   * - 6
     - 2.50
     - 8
   * - 7
     - 2.75
     - 12

The table is computed from the design values. On transistors the Ithresh
array gives less than its design value (section 8), so Ith,low is lower. At
tt Ith,high at code 0 is 2.2925 nA (lone run of the dnl bench, extracted
dh_core, no mismatch, untrimmed), and the hyst bench reads a width of
1.966 nA at mid code (last CI run, extracted dh_core, before trim). With
that width the pair w = 100b, t = 0 puts Ith,low under 0.5 nA at tt. Ith,low
at code 0 has not been read as a fold.

The legal bench, a row of sign-off, checks the pair nearest its edge at mid
code, w = 111b with t = 10000b, where the design Ith,low is 0.75 nA. From a
supply ramp, its input rises to 5 nA, holds at 2.5 nA, falls to 0.5 nA,
holds at 2.5 nA and rises again, and out followed every event at tt,
slow_cold and fast_hot (lone runs of the legal bench, schematic, no
mismatch, untrimmed).

5 Characteristics
-----------------

Every threshold below is a DC fold of the cell: a DC sweep of the input
from the settled state at zero input, in 50 pA steps to near the fold and
then in 5 pA steps, each point solved from the one before, which ends where
the state it follows ends. The figures come from the last whole CI run
(``.ci/run``, ``signoff run``), on the extracted dh_core and the schematics
of the other leaves, with estimated wire loads between them, without
mismatch, before trim unless the row says otherwise.
Every unmet row is listed in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Bench
   * - Ith,high at mid code
     - 3.2225 nA
     - 3.3525 nA
     - 2.9225 nA
     - hyst
   * - Ith,low at mid code
     - 1.2565 nA
     - 1.4367 nA
     - 1.3200 nA
     - hyst
   * - Hysteresis width
     - 1.966 nA
     - 1.916 nA
     - 1.602 nA
     - hyst
   * - Supply power, high and low state at 2.5 nA
     - 46.5 nW, 36.8 nW
     - 42.1 nW, 33.1 nW
     - 53.8 nW, 42.7 nW
     - hold
   * - Delay, 0 to 5 nA step
     - 0.55 ms
     - 0.56 ms
     - 0.53 ms
     - delay
   * - Thresholds under a 0.1 nA/ms ramp
     - 3.25 nA, 1.19 nA
     - 3.48 nA, 1.40 nA
     - 3.04 nA, 1.26 nA
     - ramp
   * - Code after trim, pattern read
     - 20, correct
     - 18, correct
     - 27, correct
     - function

A ramp reads Ith,high above the fold and Ith,low below it, because n0
climbs through the knee of the Ithresh sink with an overdrive of a few pA:
at tt the 0.25 nA/ms ramps of the agree bench read 9.06% off its DC
sweeps. At fast_hot the DC width of 1.602 nA lies 0.10 nA inside its
1.5 nA limit.

After the search, the trim bench reads the fold at the landed code and, in
the runs without mismatch, at its neighbours until two neighbouring codes
bracket 3.5 nA, and names the best code from those folds. The table gives the runs without mismatch
(the same CI run, extracted dh_core, after trim).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Code after the search
     - 20
     - 18
     - 27
   * - Ith,high after trim
     - 3.4525 nA
     - 3.4775 nA
     - 3.4475 nA
   * - Ith,high at the code above
     - 3.5125 nA (21)
     - 3.5375 nA (19)
     - 3.4925 nA (28)
   * - Best code, and the search's error
     - 21, 1 LSB
     - 18, 0 LSB
     - 28, 1 LSB

Over the 10 mismatch samples of the trim row at each corner, the same CI
run gives the table below for the runs that gave a figure. The search of
slow_cold samples 1 and 4 and fast_hot samples 4 and 6 stopped with
'timestep too small' at the corner's step settings; searched again at other
settings they landed at 3.4725, 3.4675, 3.4725 and 3.4525 nA, but sign-off
voids such a run, and the bench now searches once (doc/failures.rst, item
33). In that run the mismatch runs also read the folds of the neighbouring
codes, which give the row of the search against the best code; they now
read the landed code's fold alone (item 36). The search lands one code
under the best code in most runs, within the row's 1 LSB.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Runs with a figure
     - 10 of 10
     - 8 of 10
     - 8 of 10
   * - Ith,high after trim
     - 3.4275 to 3.4775 nA
     - 3.4225 to 3.4825 nA
     - 3.4375 to 3.4825 nA
   * - Codes after the search
     - 16 to 22
     - 14 to 20
     - 25 to 30
   * - Search against the best code
     - 0 LSB in 3, 1 LSB in 7
     - 0 LSB in 1, 1 LSB in 7
     - 0 LSB in 2, 1 LSB in 6
   * - CPU time of one run
     - 479 to 622 s
     - 1125 to 1417 s
     - 334 to 375 s

The drift runs of the same CI run trim at 27 C and read Ith,high at the
landed code at 0, 27 and 70 C: 0.29% at most from 27 C at tt (code 20),
0.14% at slow_cold (code 18) and 0.43% at fast_hot (code 28), against the
4% of the row (after trim). Over 29 of the 30 mismatch samples at tt the
dnl bench reads the folds at codes 0, 15, 16 and 31 in 1 pA steps and gives
an MSB step error of +0.070 LSB mean at a sigma of 0.123 LSB, -0.299 to
+0.439 LSB at mean +-3 sigma, inside 0.5 LSB; sample 27 gave no figure
there (doc/failures.rst, item 35) and +0.107 LSB rerun alone.

The plots below are drawn by ``doc/plots.py`` from the run folder of
``signoff run``. The folds come from the hyst bench of the whole CI run on
the first fold benches, the same figures as the last, and the trim search
from the function bench at tt of the last green CI run before the folds.

.. image:: hysteresis.png

.. image:: trim_search.png

5.1 Model
~~~~~~~~~

A Python model (``model/``) gives Ith,high and Ith,low from Ithresh against
code, Iwidth, the input mirror's ratio, the 10 GOhm sensor shunt and the
leakage that dh_core returns into n0 just below the fold. Its parameters come
from block runs that the model bench makes at the same corner: ith_dac,
iw_dac and dh_core around a forced n0, each ith_dac stack read on and off,
and in_mirror swept with n0 at the fold. The bench then reads the DC fold
of the whole channel untrimmed at mid code and compares. The input noise
is an estimate from .noise of the input branch at the model's Ith,high,
integrated over the input pole, because ngspice's devices are silent in
transient runs. The table below gives the model bench of the last CI run
(extracted dh_core, no mismatch, before trim).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Ith,high at mid code, model
     - 3.216 nA
     - 3.355 nA
     - 2.898 nA
   * - Ith,high at mid code, transistors (DC fold)
     - 3.2225 nA
     - 3.3525 nA
     - 2.9225 nA
   * - Model error (limit 5%)
     - 0.20%
     - 0.06%
     - 0.82%
   * - Code of an ideal search and of the SAR, model
     - 21 and 20
     - 18 and 18
     - 28 and 27
   * - Input noise, estimate from .noise
     - 2.44 pA rms
     - 2.66 pA rms
     - 2.07 pA rms
   * - Input pole
     - 1609 Hz
     - 1832 Hz
     - 1282 Hz

The noise is some 400 times below the 1 nA margin of the held state.

The plot below gives the model's Ith,high against code at the three
corners, from the same bench in the CI run.

.. image:: ith_against_code.png

6 Design choices
----------------

Hot leakage on sg13_lv is of the order of the published sub-nanoamp biases,
so every bias sits at a few nanoamps. The long-channel NMOS of the kit has a
low threshold and carries a whole 62.5 pA unit with its gate at 0 V at
fast_hot, so every NMOS current source is a series stack of 0.13 um
devices, which keep the short device's threshold. The ith_dac unit is 170
devices of 1.6 um (35 um2 of gate), sized by a 30-sample Monte Carlo at tt
(3 sigma of the MSB step estimated at 0.40 LSB; the dnl bench over 30
mismatch samples at tt, outside CI on the extracted dh_core before trim,
gives -0.294 to +0.417 LSB at mean +-3 sigma). At fast_hot its diode sits
at 129 mV and an off unit carries 8.5% of an on unit (``make units``). Each
NMOS block has its own self-cascoded diode fed by a PMOS copy of iref, so
the gate current of one block's units is a gain term of that block alone.
The ith_dac unit drains are shielded from n0 by MSH. The gate-line switches
are driven from vr, about 0.3 to 0.6 V above the gate line. M3 is sixteen
minimum devices in series, and M6 sixteen with a source clamp that puts its
gate below its source while it is off. The clamp's gate is the Igain cascode
line, because the switch drivers' rail vr rises to 0.94 V at slow_cold, where
a clamp on it stole 0.2 nA of Iwidth in the high state. Part-to-part trim
of Ithresh replaces PTAT compensation. Untrimmed, Ith,high at mid code moves
from 3.59 nA at slow_cold to 3.15 nA at fast_hot (hyst bench, CI run), 13%
of 3.5 nA with process, supply and temperature together, and the search
brings it to 3.489 to 3.525 nA at the three corners (single trim runs on
the extracted dh_core).

The Igain diode and Igain are equal 6 um strips of 30 devices, one for the
diode and two for Igain, because the kit's model gives a strip more current
per um the wider it is, and a drawn stack cannot share its inner nodes
between strips. Transient runs use abstol 1e-15 A, chgtol 1e-18 C, itl4 100
and trtol 2 (1 in the ramp bench); the trim search and the function bench
run at trtol 7, and the search at tt and fast_hot at chgtol 1e-16 C. Thresholds are DC folds, each sweep point solved from the
one before, because a slow input ramp reads a fold late (doc/failures.rst,
items 17 and 37).

7 Layout
--------

dh_core is drawn in Magic by ``layout/dh_core.tcl``. Each stack is one strip
of diffusion crossed by its gates with no contact between them, M7 and M9 are
interleaved, and one substrate tie row lies within 17.3 um of every N+ area.
The kit's DRC deck in sign-off judges the substrate-tie distance and the
wide-line spacing rules, so the project has no script of its own for them.
The table below gives the figures of ``signoff run signoff/core.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DRC violations
     - 0
   * - LVS
     - 137 devices and 7 ports match
   * - Area
     - 1284 um2
   * - Wiring capacitance
     - 44 fF
   * - Igain over core_i bias, extracted, tt to fast_hot
     - 1.9986 to 1.9997

.. image:: dh_core_layout.png

ith_dac is drawn by ``layout/ith_dac.tcl`` in the same way. Each of its 151
units is one strip of 170 gates, the strips sit in a common-centroid order
with dummy strips at both ends, and the block takes 557 um by 64 um
(35,400 um2, against the 8000 um2 of the area budget), because the series
gates without contacts fill only 15% of the strip area with gate. The kit's
DRC deck finds no violation in it (``signoff run signoff/core.toml``).
Sign-off's LVS of the drawn block against its split netlist stops when
netgen reaches its 20-minute limit, and stands in signoff/pending. The
project's reduced LVS (``make ith-dac-lvs``) merges the series and parallel
devices of Magic's extraction and of the drawn netlist alike, from 26,111
devices to 39 on each side, and netgen with the kit's set-up reports a
unique match. Every bench simulates the schematic of ith_dac, because an
operating point of the drawn array had not converged after 16 minutes of
ngspice.

.. image:: ith_dac_layout.png

8 Limitations
-------------

Ramp thresholds carry a rate-dependent lag, because n0 climbs through the
knee of the Ithresh sink with an overdrive of a few pA: the agree bench
puts the 0.25 nA/ms ramps 9.06% off DC at tt (last green CI run), so every
row that judges a threshold reads a DC fold. The DC width at fast_hot is
1.602 nA, 0.10 nA inside its limit (last CI run). The trim search, a
transient of the whole channel with the co-simulated logic, stops with
'timestep too small' in 4 of the 30 mismatch runs at the step settings of
its corner, so those samples have no trimmed figure. The untrimmed Ith,high
spreads by 3.69% sigma over mean across the 30 mismatch samples at tt
(last CI run, before trim), over the 3.33% of the stretch
row. Sign-off's LVS of the drawn ith_dac does not finish, and a reduced
LVS of the project's own stands in for it; ith_dac stays schematic in every
bench.
The Ithresh array gives 0.666, 0.656 and 0.632 of its bias at mid code at
tt, slow_cold and fast_hot against the ideal 0.70 (ithresh bench, schematic),
because the gate current of each copy feeds its own source, and the trim
search takes this error out.
