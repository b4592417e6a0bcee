Divider design failures
=======================

These failures were met while the feedback dividers and their testbench were designed. Every figure is
from schematic simulation. None of them was a divider that failed to divide in the sign-off modes.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - A first sweep of ``div2`` over frequency, written as a ``foreach`` loop that changed the clock
       with ``alter @vclk[pulse]``, printed no figures and ngspice reported "&vdd: no such variable"
       and "alter: too many args".
     - ``$&`` reads vectors, not ``.param`` values, and ``alter`` of a pulse source did not accept the
       vector form as written.
     - Each frequency got its own deck with the source written out, run by hand outside the bench.
   * - ``.meas`` results could not be used in ``let`` lines of the control block ("vector tout is not
       available").
     - In batch mode the ``.meas`` figures are printed but are not kept as vectors for the control block.
     - Derived figures are written as ``.meas ... param=`` lines, which signoff reads like any other.
   * - The first ``dividers`` bench had not finished after 10 minutes at tt.
     - The control block held a ``run`` line, so batch mode ran the transient twice. The bench also
       loaded ``fb`` and ``fbc`` with whole kit flip-flops in five chains over 56 ns at a 15 ps step.
     - The ``run`` line was removed, each flip-flop clock pin is stood in for by one ``inv_1``, and the run
       ends after one ``fbc`` period (32 ns). A corner now takes about two minutes on the shared machine.
   * - With a 20 MHz clock at ff, 1.71 V and 125 C, ``div2`` gave extra output edges (a mean output
       period of 0.81 input periods instead of 2).
     - The TSPC nodes are dynamic and leak away in a 25 ns half period.
     - None needed. The divider still divides at 50 MHz there, and the ring never runs below 150 MHz.
       ``div34`` and ``div2c`` are static kit logic, so the slow inputs of the 200 MHz mode
       (100 MHz into ``div34`` and ``div2c``) carry no such limit.
