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
     - feedback clock from ``div34`` through its own ``refbuf``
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
HVT stages keep its delay at ss_hot close to that at ff_cold, with a buf_1 in its data input and one
inv_1 input as extra load on its output, without which the window closed below 150 ps at ss_cold. A NAND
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

Use ``--corner ss_hot``, ``--corner ff_cold`` and ``--corner ss_cold`` for the other corners. A run takes
about a minute. The detector is driven as in ``pll_core``: ``ref`` from a 100 MHz source with 150 ps
edges through 200 Ohm into ``refbuf``, and ``fb`` from ``div34`` in the 800 MHz mode, clocked at
400 MHz through a kit buffer, through its own ``refbuf``, with ``div2c`` and the wire loads on it. Each
of ``up`` and ``dn`` is loaded with 10 fF for the pump and its wire. ``rst`` clears the detector and the
dividers together, so ``fb`` first rises on the second clock edge after the release.

A first run measures how far ``fb`` lies from ``ref`` at half the supply at the detector's inputs, and
``ref`` is moved by that much, so that zero skew means both inputs cross half the supply together
(``aligned_skew_ps`` gives what is left). The testbench then runs five reference cycles at each skew of
0, +150, -150, +250 and -250 ps (positive when ``fb`` is later) and reads ``win`` at the end of each,
with the samples of both strobes of that direction (``gate_strobe_ok_*`` and ``long_strobe_ok_*``, 0 when
the strobe flagged the skew). The widths at zero skew are taken on the fourth cycle. A further run
places ``ref`` 2.5 ns ahead of ``fb``. The last run lets ``ref`` set ``up`` while ``rst`` has stopped the
dividers, raises ``rst`` again at 5 ns across the ``ref`` edges near 14 and 24 ns, releases it at 29.5 ns,
and ``fb`` then first rises level with ``ref`` near 34 ns (``fb_after_reset_ps``).

Results
-------

All figures come from schematic simulation in the ``pfd`` testbench, one ``signoff sim`` run at each
corner. ``win`` is printed as 1 (high) or 0 (low), and rise times are from 10 to 90% at the detector's
inputs.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - tt
     - ff_cold
     - ss_cold
   * - ``fb`` less ``ref`` after alignment (ps)
     - 0.05
     - 0.02
     - -0.40
     - 0.48
   * - ``ref``, ``fb`` rise time (ps)
     - 68.9, 66.0
     - 55.8, 52.4
     - 47.8, 44.3
     - 64.4, 60.1
   * - ``win`` at 0, +150, -150 ps
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - ``win`` at +250, -250 ps
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - ``up``, ``dn`` width at 0 skew (ps)
     - 719.0, 719.9
     - 526.9, 527.7
     - 416.2, 417.2
     - 738.6, 739.3
   * - ``up`` less ``dn`` width at 0 skew (ps)
     - -0.9
     - -0.8
     - -1.0
     - -0.7
   * - ``up``, ``dn`` width, ``ref`` 2.5 ns ahead (ps)
     - 3209.0, 709.7
     - 3018.9, 519.4
     - 2910.9, 412.1
     - 3228.0, 728.6
   * - highest ``up``, ``dn`` while ``rst`` is high (uV)
     - 553, 9.7
     - 555, 2.2
     - 490, 2.4
     - 416, 1.6
   * - highest ``up``, ``dn`` after release, before the next ``ref`` edge (uV)
     - 619, 613
     - 515, 471
     - 438, 316
     - 439, 439
   * - first ``up`` width after release (ps)
     - 722.1
     - 528.3
     - 416.6
     - 739.9
   * - first ``fb`` less ``ref`` after release (ps)
     - 0.5
     - 0.3
     - -0.2
     - 1.0

Driven as in the loop, ``up`` and ``dn`` agree within 1 ps at every corner. The 7 ps by which ``dn``
was longer in the earlier testbench, with both inputs through kit buf_2 cells, came from that stimulus.
At 150 ps of skew both strobes of each direction read the skew as inside the window at every corner,
and at 250 ps the dlygate4sd3 strobe flags it at ss_cold, so the window lies between 150 and 250 ps
there (the detector notes give its edges at ss_cold and ss_hot).

The ``up`` output rises to about 0.5 mV while ``rst`` is high and after its release. Each ``ref`` edge
couples through the set stack into ``set_b`` there, which is far below any gate threshold.
