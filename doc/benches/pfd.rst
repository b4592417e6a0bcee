Phase-frequency detector
========================

The phase-frequency detector (``pfd``) has two reset flip-flops of its own (``pfd_flop``, data tied
high), clocked by ``ref`` and ``fb``, and kit standard cells for the rest. When both outputs are high,
an AND gate clears them through two dlygate4sd1 cells and an OR gate, so every cycle both ``up`` and
``dn`` are high for the length of this reset path and there is no dead zone. The OR gate also takes
``rst`` (``div_rst``), which clears both flip-flops at once and holds them clear, so a ``ref`` edge that
arrives during reset is lost. Each flip-flop drives its pump input directly.

The flip-flop is precharged. While ``clk`` is low, an internal node (``armed``) is precharged high, and
the rising ``clk`` edge then pulls ``set_b`` low through a two-device stack, which raises ``q``. A high
``clear`` discharges ``armed``, which pulls ``set_b`` high again and holds the precharge off, so a
``clear`` that is released while ``clk`` is still high does not set ``q`` a second time. A weak keeper
holds ``set_b`` between edges. Its timing devices are three to ten times the gate area of the kit's
dfrtp_1, because the kit flip-flop and its output buffer set most of the pulse-width mismatch (see the
detector notes). Note that ``armed`` keeps its level by charge alone while ``clk`` is high, which lasts
half a reference cycle in normal operation.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ref``
     - in
     - reference clock from ``refbuf``
   * - ``fb``
     - in
     - feedback clock from the dividers
   * - ``rst``
     - in
     - ``div_rst``, high clears both flip-flops
   * - ``up``
     - out
     - high while ``ref`` leads, to the pump
   * - ``dn``
     - out
     - high while ``fb`` leads, to the pump
   * - ``win``
     - out
     - high when the last rising edges of ``ref`` and ``fb`` lay more than about 200 ps apart
   * - ``vdd``, ``vss``
     - supply
     -

Edge window
-----------

``win`` is taken from the edges, not from the pulse widths. Each input strobes a dfxtp_1 that samples
the other input a little after its own edge, and a low sample means that the other edge came late.
Two strobes are used in each direction. One is a chain of two dlygate4sd2 cells, whose delay grows by
about 1.8 times from ff_cold to ss_hot like any gate. The other is a dlygate4sd3, whose long-channel
HVT stages keep its delay at ss_hot close to that at ff_cold, with a buf_1 in its data input. A NAND
of the four samples is high when any of them reads low, so the window is the smaller of the two
strobe delays: the gate chain sets it at ff_cold and tt and the dlygate4sd3 sets it at ss_hot. A
dfxtp_1 clocked by ``ref`` registers the NAND output, so ``win`` changes just after a rising edge of
``ref`` and reflects the comparison made one cycle earlier.

Note that ``win`` is not cleared by ``rst``. While the dividers are held in reset ``fb`` stays low, so
``win`` reads high, which the controller must ignore until it has released the dividers.

Running the testbench
---------------------

You run the testbench from the project root:

.. code-block:: sh

   signoff sim signoff/pigram.toml pfd --corner tt

Use ``--corner ss_hot`` and ``--corner ff_cold`` for the other corners. A run takes about 3 minutes at
tt. ``ref`` and ``fb`` are 100 MHz pulse sources with 100 ps edges through buf_2 cells, ``fb`` with a
high time of 3.3 ns, and each of ``up`` and ``dn`` is loaded with 10 fF for the pump switch. The
testbench runs five reference cycles at each skew of 0, +150, -150, +250 and -250 ps (positive when
``fb`` is later) and reads ``win`` at the end of each. The widths at zero skew are taken on the fourth
cycle. A further run places ``ref`` 2.5 ns ahead of ``fb``. The last run lets ``ref`` set ``up``
with ``fb`` stopped, raises ``rst`` at 5 ns across the ``ref`` edges at 11 and 21 ns, releases it at
25 ns and starts ``fb`` at 31 ns, level with ``ref``.

Results
-------

All figures come from schematic simulation in the ``pfd`` testbench. ``win`` is printed as 1 (high)
or 0 (low).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - tt
     - ff_cold
   * - ``win`` at 0, +150, -150 ps
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - ``win`` at +250, -250 ps
     - 1, 1
     - 1, 1
     - 1, 1
   * - ``up``, ``dn`` width at 0 skew (ps)
     - 712.2, 720.6
     - 521.6, 528.5
     - 411.0, 417.6
   * - ``up`` less ``dn`` width at 0 skew (ps)
     - -8.4
     - -6.9
     - -6.6
   * - ``up``, ``dn`` width, ``ref`` 2.5 ns ahead (ps)
     - 3198.5, 706.6
     - 3010.8, 517.4
     - 2903.3, 409.5
   * - highest ``up``, ``dn`` while ``rst`` is high (uV)
     - 403, 10.8
     - 422, 3.7
     - 444, 3.5
   * - highest ``up``, ``dn`` after release, before the next ``ref`` edge (uV)
     - 996, 611
     - 937, 476
     - 901, 173
   * - first ``up`` width after release (ps)
     - 714.2
     - 522.5
     - 412.4

The ``dn`` pulse is about 7 ps longer than ``up`` at every corner. Both clear through the same reset
line and the testbench drives both inputs alike, so the difference most likely comes from the one
extra load on ``ref`` inside the detector (the ``win`` register), which delays the ``ref`` edge. In lock
the loop will offset this with about 7 ps of phase. The window edges themselves are not printed by the testbench. A sliding-skew
run by hand on an earlier version of the gate-chain strobe put them near 208 ps (tt), 156 ps
(ff_cold) and 200 ps (ss_hot). The present chain is one dlygate4sd2 longer than that version, which
moves the tt and ff_cold edges later by roughly 20 and 12 ps, and leaves ss_hot to the dlygate4sd3
strobe. The detector's own flip-flops load ``ref`` and ``fb`` with about three times the gate of a
dfrtp_1, which moves the edges again. No sliding-skew run has been made since, so the margin at 150 ps
is not known, only that ``win`` stays low there at every corner.

The ``up`` output rises to about 1 mV while ``rst`` is high and after its release. Each ``ref`` edge
couples through the set stack into ``set_b`` there, which is far below any gate threshold.
