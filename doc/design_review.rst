.. ---------------------------------------------------------------------------
.. design_review.rst   findings of the plan review and their runs
.. ---------------------------------------------------------------------------

Design review
=============

The plan of the channel was reviewed before any circuit existed, by working
concrete cases through it at the worst corners. The table below holds each
finding, its severity, the fix taken into the design, and the test or run
that covers it. A run marked *run* names its result and the corner it was
made at. Figures come from the schematic before trim unless the entry says
otherwise. *To come* marks a test that is not built yet.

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
     - No cascode on n0. M3 and M6 are eight minimum devices in series, sized
       by their current at the fold.
     - Run: the hyst bench prints I(M3) and I(M6) at 0.95 Ith,high. At tt
       both are 1.7 pA, under the 2 pA asked. At fast_hot they are 104 pA and
       103 pA, so the finding is open there. At slow_cold the hyst bench does
       not converge (doc/failures.rst, item 9).
   * - R2
     - fast_hot, dnl bench. Equal off-leakage of one switch per bit adds
       +0.52 LSB to the MSB step.
     - serious
     - Every unit is switched at its own gate, so residual currents scale with
       bit weight.
     - Run (make review-dac, no mismatch, n0 at 0.15 V): at tt the MSB step
       error is -0.11 LSB and the worst step error -0.11 LSB, off units carry
       0.04 LSB each. At fast_hot the MSB step error is -2.6 LSB and off units
       carry 1.1 LSB each, because the long NMOS units cannot be turned off
       by their gates (doc/failures.rst, item 3). Open at fast_hot.
   * - R3
     - Thin-oxide gate current of an on-switch enters the DAC output.
     - serious
     - No gate at vdd in a DAC current path. Bits switch their gate lines to
       vbn or vss through small switches.
     - Run (make review-dac): no switch gate current reaches n0. Each on-bit
       draws 2.9 pA from its t pin at tt and 23 pA at fast_hot, into vbn.
       The vbn load of ith_dac alone is 86 to 98 pA at tt and up to 302 pA
       at fast_hot, against the 25 pA budget, so the budget line is open.
   * - R4
     - A sourcing tester turns the input diode off, and the search ends at
       code 0 or 1.
     - minor
     - The tester sinks 3.5 nA from iin in parallel with the sensor model.
     - Run: the trim bench at tt lands on code 20 (near mid code 16), and
       the function bench at tt lands on code 20 and reads its pattern
       correctly.
   * - R5
     - Bit order reversed through the d_cosim shim.
     - minor
     - The instance lists the output vector MSB first.
     - Run: the cosim tests land on the last code below the threshold for
       every threshold from 0 to 32. In the trim bench at tt, t4 alone
       (code 16 against code 0) moves Ith,high by 0.91 nA.
   * - R6
     - Iwidth code 7 with an Ithresh code of 5 or lower puts Ith,low at or
       below zero.
     - minor
     - The datasheet gives the legal pairs.
     - To come: a function-bench case at w = 7 and mid code.
   * - R7
     - CI time rests on no count.
     - minor
     - 4.096 kHz search clock, fine steps only near each edge, a CPU budget
       per run.
     - Run: one trim run takes 143 to 206 s of CPU over the 10 samples at tt,
       over its 90 s budget, and the function bench 54 s. The CI wall time is
       printed at the end of .ci/run.
   * - R8
     - The trim budget left out the input-settling term.
     - minor
     - The error sum is 1.85 steps, 3.3% of 3.5 nA.
     - Run: at fast_hot the search lands on code 0 with Ith,high at 5.97 nA,
       because the Ithresh range no longer contains 3.5 nA (R2), so the budget
       is not tested there yet.
   * - R9
     - A shared cascode in triode adds 150 fF to n0 and slows the decision.
     - minor
     - No cascode on n0, and a 24-cycle apply phase.
     - To come: trim at slow_cold with Ith,high 0.2 step below 3.5 nA.
   * - R10
     - A signed code or model error meets a lone max by its sign.
     - minor
     - Both figures are absolute values.
     - Run: code_error_lsb is printed as an absolute value by the trim bench.
       The model error is to come with the model.
   * - R11
     - With w = 100b, swapping w0 and w1 changes nothing.
     - minor
     - The planted slip swaps w0 and w2 (1.25 nA).
     - To come: the fault entry is not built (signoff/pending).
