Feedback dividers
=================

The feedback path divides the ring clock down to the 100 MHz ``fb`` of the phase-frequency detector and
the 50 MHz ``fbc`` of the band counter. The divider buffer of the VCO drives ``div2``, a TSPC
divide-by-two. Its output clocks ``div34``, a two-bit counter that divides by 4 or 3, or passes its clock
straight to ``fb`` in the fourteen-stage mode. ``div2c`` halves ``fb`` into ``fbc``.

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports
     - Built from
   * - ``div2``
     - ``clk rst out vdd vss``
     - Nine-transistor TSPC flip-flop with its output fed back, a reset stack on the precharge stage and
       an output inverter
   * - ``div34``
     - ``clk rst div3 bypass out vdd vss``
     - Two ``dfrtp_1`` flip-flops, an ``a21oi_1`` for the next state, an ``a31o_2`` output select, and an
       ``inv_1`` and a ``nor2_1`` for reset and bypass
   * - ``div2c``
     - ``clk rst out vdd vss``
     - One ``dfrbp_1`` with ``Q_N`` fed back to ``D``, and an ``inv_1`` for its reset

.. list-table:: Modes
   :header-rows: 1

   * - Mode
     - ``div3``
     - ``bypass``
     - Ring clock
     - Ratio to ``fb``
     - ``fb`` high time
   * - 800
     - low
     - low
     - 800 MHz
     - 8
     - two ``div34`` input periods
   * - 600
     - high
     - low
     - 600 MHz
     - 6
     - one ``div34`` input period
   * - 200
     - low
     - high
     - 200 MHz
     - 2
     - the high time of ``div2``

The counter steps through 00, 01, 11, 10 when dividing by 4 and through 00, 01, 10 when dividing by 3,
and ``fb`` is its upper bit. The lock window logic of the PFD samples ``fb`` about 200 ps after each
reference edge, so ``fb`` must stay high for at least 2.5 ns. The shortest high time, one period of
``div34``'s input in the 600 MHz mode, is 3.3 ns. In bypass the counter is held cleared and ``fb``
follows ``div2`` through the output gate.

Only ``div2`` is dynamic. Its internal nodes hold their charge for half a clock period, and leakage
becomes a limit only far below the 150 MHz floor of the ring (the leakage case in Divider design
failures). ``div34`` and ``div2c`` are static
kit logic, so the slow inputs of the 200 MHz mode need no special stage.

Reset and start
---------------

``rst`` is ``div_rst``. While it is high every divider output is low and the state of every divider is known.
``div3`` and ``bypass`` may change only while ``rst`` is high. After ``rst`` falls, each output rises first
on a fixed rising clock edge.

.. list-table::
   :header-rows: 1

   * - Block
     - First rising edge of ``out`` after ``rst`` falls
   * - ``div2``
     - first rising edge of ``clk``
   * - ``div34``, dividing
     - second rising edge of ``clk``
   * - ``div34``, bypass
     - first rising edge of ``clk``, which must be low when ``rst`` falls
   * - ``div2c``
     - first rising edge of ``clk``
   * - Whole chain, 800 and 600 MHz modes
     - third rising edge of the ring clock
   * - Whole chain, 200 MHz mode
     - first rising edge of the ring clock

In the chain, ``div2`` holds the clock of ``div34`` low until after the release, and ``fb`` holds the
clock of ``div2c`` low, so only the release against the ring clock matters. The ring clock is asynchronous
to ``div_rst``, so a ring edge close after the release can be missed, and every output then comes one ring
period later. At ss_hot an edge 188 ps after the release was taken and one 125 ps after it was missed. At
ff_cold the same figures are 125 ps and 62 ps. Both times are taken between the inputs of the two
``buf_2`` drivers. These figures come from hand runs of the schematic chain at 800 MHz, with the release
swept over a ring period in 5% steps. The counter of
``div34`` never missed its first edge in those runs.

Running the bench
-----------------

You run the testbench at each corner with::

    signoff sim signoff/pigram.toml dividers --corner tt

and again with ``ss_hot`` and ``ff_cold``. The bench holds five chains of ``div2``, ``div34`` and
``div2c``, each with its own divider supply. A pulse source with 60 ps edges drives each clock through a
``sky130_fd_sc_hd__buf_2``, and ``rst`` of every chain is released through its own ``buf_2`` at 5 ns, a
quarter of a ring period before a rising clock edge. ``fb`` drives five ``inv_1`` inputs (one for each PFD
gate on it) and 5 fF of wire, and ``fbc`` drives two ``inv_1`` inputs and 20 fF of wire. Wire of 2 fF sits
between ``div2`` and ``div34``.

.. list-table:: Chains
   :header-rows: 1

   * - Chain
     - Ring clock
     - ``div3``
     - ``bypass``
     - Expected ``fb``
   * - ``800``
     - 800 MHz
     - low
     - low
     - 100 MHz
   * - ``600``
     - 600 MHz
     - high
     - low
     - 100 MHz
   * - ``200``
     - 200 MHz
     - low
     - high
     - 100 MHz
   * - ``fast4``
     - 1.3 GHz
     - low
     - low
     - 162.5 MHz
   * - ``fast3``
     - 1.3 GHz
     - high
     - low
     - 216.7 MHz

The two fast chains run at 1.3 GHz at every corner, above the 1.0 GHz that ``div2`` must reach at ss_hot.
Frequencies come from the second full period of ``fb`` and the first of ``fbc``. The reset delay runs from
``rst`` falling at the divider pins to the first rising ``fb``, both at vdd/2, and is also given in ring
clock periods. Power is the mean supply power of the three dividers of a chain from 10 to 30 ns, including
their output loads.

Results
-------

All figures below come from schematic simulation of the ``dividers`` bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``fb``, 800 MHz mode (MHz)
     - 100.0
     - 100.0
     - 100.0
   * - ``fbc``, 800 MHz mode (MHz)
     - 50.0
     - 50.0
     - 50.0
   * - ``fb``, 600 MHz mode (MHz)
     - 100.0
     - 100.0
     - 100.0
   * - ``fbc``, 600 MHz mode (MHz)
     - 50.0
     - 50.0
     - 50.0
   * - ``fb``, 200 MHz mode (MHz)
     - 100.0
     - 100.0
     - 100.0
   * - ``fbc``, 200 MHz mode (MHz)
     - 50.0
     - 50.0
     - 50.0
   * - ``fb``, 1.3 GHz by 8 (MHz)
     - 162.5
     - 162.5
     - 162.5
   * - ``fb``, 1.3 GHz by 6 (MHz)
     - 216.7
     - 216.7
     - 216.7
   * - Reset delay, 800 MHz mode (ns)
     - 3.19
     - 3.34
     - 3.12
   * - Reset delay, 800 MHz mode (ring periods)
     - 2.56
     - 2.68
     - 2.49
   * - Reset delay, 600 MHz mode (ns)
     - 4.12
     - 4.27
     - 4.05
   * - Reset delay, 600 MHz mode (ring periods)
     - 2.47
     - 2.56
     - 2.43
   * - Reset delay, 200 MHz mode (ns)
     - 1.47
     - 1.56
     - 1.43
   * - Reset delay, 200 MHz mode (ring periods)
     - 0.29
     - 0.31
     - 0.29
   * - ``fb`` high time, 800 MHz mode (ns)
     - 5.07
     - 5.09
     - 5.04
   * - ``fb`` high time, 600 MHz mode (ns)
     - 3.41
     - 3.44
     - 3.38
   * - ``fb`` high time, 200 MHz mode (ns)
     - 5.07
     - 5.08
     - 5.05
   * - Power, 800 MHz mode (uW)
     - 77
     - 71
     - 85
   * - Power, 600 MHz mode (uW)
     - 65
     - 60
     - 71
   * - Power, 200 MHz mode (uW)
     - 31
     - 28
     - 34

``fbc`` reads 81.3 MHz and 108.3 MHz in the two fast chains at every corner. The release is a quarter of a
ring period before a clock edge, so a reset delay of 2.25 periods plus the clock-to-``fb`` delay means
that ``fb`` rose on the third ring edge. The power at tt in the 800 MHz mode is well inside the 0.5 mW that the
architecture (section Budgets) gives the dividers.

Corner crossings
----------------

The bench was also run once at the two crossings of the specification's ranges, through
``--at temp=-40`` on ``ss_hot`` (slow, 1.71 V, -40 C) and ``--at temp=125 --at vdd=1.71`` on
``ff_cold`` (fast, 1.71 V, 125 C). These are schematic figures of the ``dividers`` bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.71 V, -40 C
     - ff, 1.71 V, 125 C
   * - ``fb``, 800, 600 and 200 MHz modes (MHz)
     - 100.0
     - 100.0
   * - ``fbc``, 800, 600 and 200 MHz modes (MHz)
     - 50.0
     - 50.0
   * - ``fb``, 1.3 GHz by 8 and by 6 (MHz)
     - 162.5, 216.7
     - 162.5, 216.7
   * - Reset delay, 800 MHz mode (ring periods)
     - 2.66
     - 2.55
   * - ``fb`` high time, 600 MHz mode (ns)
     - 3.46
     - 3.39
   * - Power, 800 MHz mode (uW)
     - 67
     - 74

Margin
------

Hand runs of the schematic chain outside the bench, at ss_hot with the same cells, divided correctly by 8
and by 6 up to a 2.4 GHz ring clock, the highest frequency tried. ``div2`` alone divided correctly from
20 MHz to 3.5 GHz at ss_hot, and 4 GHz gave no result.

Not covered
-----------

The bench drives ``div2`` from a kit buffer, not from the ring's ``buf_d2s``. The ``div800`` case of the
``buffers`` bench runs ``div2`` behind ``buf_d2s``. No mismatch samples are run, and the release sweep of
the reset section is not part of the bench.
