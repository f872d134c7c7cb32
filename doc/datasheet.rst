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

2 Pins
------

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

3 Trim logic
------------

``sar_trim`` runs from a 4.096 kHz clock. After ``start`` each of the five
trials holds ``apply`` low for 4 cycles, so the tester current is off and the
cell resets, then high for 24 cycles while the tester sinks 3.5 nA from
``iin``. ``out`` passes a two-flop synchroniser and is sampled on the last
apply edge. A high ``out`` keeps the bit under test. The code changes only at
the start of a reset phase, MSB first, and ``done`` rises after the fifth
trial. The search lands on the last code whose Ith,high is below 3.5 nA.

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

4 Legal pin settings
--------------------

Ith,low must stay at 0.5 nA or more, or the cell never resets. From the
design values of the two arrays, each Iwidth code needs at least the Ithresh
code below. These pairs are computed from the design values and were not
simulated.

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

5 Characteristics
-----------------

The figures below come from lone runs of each bench (``signoff sim``) on the
schematic netlists with estimated wire loads, without mismatch, before trim
unless the row says otherwise. The sign-off run in CI gives the same rows
with the extracted dh_core. Every unmet row is listed in
``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Bench
   * - Ith,high at mid code
     - 3.37 nA
     - 3.59 nA
     - 3.14 nA
     - hyst
   * - Ith,low at mid code
     - 1.14 nA
     - 1.37 nA
     - 1.19 nA
     - hyst
   * - Hysteresis width
     - 2.23 nA
     - 2.22 nA
     - 1.95 nA
     - hyst
   * - Supply power, high and low state at 2.5 nA
     - 46.5 nW, 36.8 nW
     - 42.1 nW, 33.1 nW
     - 53.8 nW, 42.8 nW
     - hold
   * - Delay, 0 to 5 nA step
     - 0.55 ms
     - 0.55 ms
     - 0.53 ms
     - delay
   * - Thresholds under a 0.1 nA/ms ramp
     - 3.25 nA, 1.20 nA
     - 3.48 nA, 1.40 nA
     - 3.03 nA, 1.26 nA
     - ramp
   * - Code after trim, pattern read
     - 20, correct
     - 18, correct
     - 27, correct
     - function

The trim, drift and dnl benches are cut at one minute in CI for their CPU
time, so Ith,high after trim and the MSB step are not measured there. The
plot below is drawn by ``doc/plots.py`` from earlier hyst runs at tt and
fast_hot, on the schematic before dh_core was drawn.

.. image:: hysteresis.png

6 Design choices
----------------

Hot leakage on sg13_lv is of the order of the published sub-nanoamp biases,
so every bias sits at a few nanoamps. The long-channel NMOS of the kit has a
low threshold and carries a whole 62.5 pA unit with its gate at 0 V at
fast_hot, so every NMOS current source is a series stack of 0.13 um
devices, which keep the short device's threshold. The ith_dac unit is 170
devices of 1.6 um (35 um2 of gate), sized by a 30-sample Monte Carlo at tt
(3 sigma of the MSB step estimated at 0.40 LSB). At fast_hot its diode sits
at 129 mV and an off unit carries 8.5% of an on unit (``make units``). Each
NMOS block has its own self-cascoded diode fed by a PMOS copy of iref, so
the gate current of one block's units is a gain term of that block alone.
The ith_dac unit drains are shielded from n0 by MSH. The gate-line switches
are driven from vr, about 0.3 to 0.6 V above the gate line. M3 is sixteen
minimum devices in series, and M6 sixteen with a source clamp that puts its
gate below its source while it is off. The clamp's gate is the Igain cascode
line, because the switch drivers' rail vr rises to 0.94 V at slow_cold, where
a clamp on it stole 0.2 nA of Iwidth in the high state. Part-to-part trim of Ithresh replaces
PTAT compensation.

The Igain diode and Igain are equal 6 um strips of 30 devices, one for the
diode and two for Igain, because the kit's model gives a strip more current
per um the wider it is, and a drawn stack cannot share its inner nodes
between strips. Transient runs use abstol 1e-15 A, chgtol 1e-18 C, itl4 100
and trtol 2 (1 through the falling flip), and thresholds come from slow input
ramps, because the stacks make a DC point of the whole channel cost about 60
Newton iterations (doc/failures.rst).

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

ith_dac is not drawn yet.

8 Limitations
-------------

Ramp thresholds carry a rate-dependent lag, because n0 climbs through
the knee of the Ithresh sink with an overdrive of a few pA. At slow_cold
Ith,high reads 3.59 nA at the 0.25 nA/ms of the table and 3.40 nA at
0.025 nA/ms, and the DC value is near 3.39 nA. The width reads 2.22 nA and 1.98 nA at
those rates (lone runs, schematic, no mismatch, before trim). One trim run takes over 30 minutes, so the
trimmed rows are not measured in CI. Mismatch samples at slow_cold mostly
fail their operating point. Neither the model, the logic testbench, the flow
nor the layout of ith_dac is built yet.
