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

The figures below come from the schematic netlists with estimated wire loads,
at tt (1.2 V, 27 C) without mismatch, from ``signoff sim
signoff/senseamp.toml BENCH --corner tt --samples 0``. The corner and
mismatch figures are printed by ``make check`` into
``build/signoff/senseamp/spec/table.md``, and every unmet row is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bench
     - Trim
   * - Ith,high at mid code
     - 3.23 nA
     - hyst
     - before
   * - Ith,low at mid code
     - 1.41 nA
     - hyst
     - before
   * - Hysteresis width
     - 1.82 nA
     - hyst
     - before
   * - Supply power, high and low state at 2.5 nA
     - 30.3 nW, 18.1 nW
     - hold
     - before
   * - Delay, 0 to 5 nA step
     - 0.33 ms
     - delay
     - before
   * - MSB step error
     - -0.13 LSB
     - dnl
     - before
   * - Ith,high at codes 0 and 31
     - 2.32 nA, 4.09 nA
     - trim
     - before
   * - Ith,high after trim (code 20)
     - 3.46 nA
     - trim
     - after
   * - CPU time of one trim run (over the 10 mismatch samples of the
       trim run in ``signoff run signoff/senseamp.toml``)
     - 143 to 206 s
     - trim
     - after

The two plots below come from the same schematic runs at tt, before trim,
drawn by ``doc/plots.py``: the hyst run at mid code, and Ith,high at each
fixed code as swept by the trim run.

.. image:: hysteresis_tt.png

.. image:: trim_codes_tt.png

6 Design choices
----------------

Hot leakage on sg13_lv is of the order of the published sub-nanoamp biases,
so every bias sits at a few nanoamps. The long-channel NMOS of the kit has a
low threshold, so every NMOS current source is a 12-high stack of 0.2 um by
10 um fingers, one geometry for the reference, the sinks and the trim bits.
The switches M3 and M6 are eight minimum devices in series, sized by their
current at the n0 fold. Every DAC bit is switched at its unit gates, to vbn
or to vss, so no gate at vdd sits in a DAC current path. Part-to-part trim
of Ithresh replaces PTAT compensation.

Transient runs use abstol 1e-15 A, chgtol 1e-18 C and no gmin stepping,
because the kit's gate tunnelling current of the large stacks otherwise
stops every transient at a flip of the cell (doc/failures.rst, item 6).

7 Limitations
-------------

At fast_hot the NMOS units cannot be switched off by their gates, Ith,high
runs from 5.97 nA at code 0 to 7.51 nA at code 31 (trim bench, schematic,
no mismatch), and the trim cannot reach 3.5 nA. At slow_cold the DC sweeps
of the hyst, trim and drift benches do not converge (doc/failures.rst,
item 9). After a trim at 27 C, Ith,high drifts by 13.9% over 0 to 70 C at tt
(drift bench), against the 4% of the stretch row. The gate current of the stacks loads the reference line, which
lowers every copied current by a few percent at tt. Neither the model, the
logic testbench, the flow nor the layouts of dh_core and ith_dac are built
yet. The project's own measurement of the LU.b and wide-line spacing rules is
not written, because the kit's DRC deck in sign-off judges both rules.
