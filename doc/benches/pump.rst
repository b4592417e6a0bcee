Charge pump
===========

The charge pump (``cpump``) mirrors the 28 uA that the bias generator sources into ``icp`` to a DN sink
and, through an NMOS-to-PMOS mirror, to an UP source. Every current source is a stacked pair on one
gate, in which a wide upper device cascodes a long lower one, so the sources keep their current down to
about 0.3 V of headroom. Each current is steered either to ``out`` or to a replica node, ``rep``, which a
folded amplifier holds at the voltage of ``out``. The amplifier has an LVT NMOS pair and a PMOS pair in
parallel, so it follows ``out`` from about 0.45 to 1.3 V at every corner. Each switch gate is driven by
a skewed inverter, both gates of a pair alike, so the pair makes before it breaks and its two edges move
together with the level of ``out``. With ``en`` low both currents go to ``rep``.

The loop filter and the pump reference have their own page, the loop filter testbench.

Running the testbenches
-----------------------

You run the testbench from the project root:

.. code-block:: sh

   signoff sim signoff/pigram.toml pump --corner ss_hot

Use ``--corner tt`` and ``--corner ff_cold`` for the other corners. Control inputs come from pulse or
PWL sources with 80 to 100 ps edges through inverters or kit buffers.

The pump testbench holds ``out`` with a voltage source. Two pumps, one with UP held on and one with DN
held on, each fed 28 uA from a bench source, step ``out`` from 0.3 to 1.3 V in 0.1 V steps and then to
1.6 V. Each step lasts 150 ns and is read at its end, because a DC sweep of this deck fell back on gmin
stepping at every point. The UP pump is then disabled and its current read at 0.85 V.

The lock cycle comes from the detector (``pfd``) itself. ``ref`` and ``fb`` rise together through kit
buffers after ``rst`` has cleared the detector, so the detector's reset path sets both pulse widths as
it does in the loop. A bias generator (band code 8, ring disabled) sources the corner's own Icp into the
pump through a 1 kOhm sense resistor. The charge into ``out`` is integrated over the cycle at seven
levels from 0.5 to 1.2 V and divided by Icp, which gives the static phase error that the pump and
detector would hold in lock. A positive figure means more DN than UP charge, so it pushes ``vctrl``
down. ``lock_offset_worst_ps`` is the largest magnitude over the levels, and the signed figure of each level
is printed as ``lock_offset_<level>mv_ps``. The power is read over one
whole reference cycle at 0.85 V. The pump's figure excludes Icp, and the detector's supply is read apart.

Pump results
------------

All figures come from schematic simulation in the pump testbench, one run at each corner without
mismatch (``signoff sim`` with ``--samples 0``). Currents are in uA.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - tt
     - ff_cold
   * - UP at 0.3, 0.4, 0.8 V
     - 24.74, 24.74, 24.73
     - 24.82, 24.82, 24.81
     - 24.95, 24.95, 24.94
   * - UP at 0.9, 1.3, 1.6 V
     - 24.72, 24.55, 12.35
     - 24.81, 24.77, 21.21
     - 24.94, 24.92, 24.67
   * - DN at 0.3, 0.4, 0.8 V
     - 22.51, 24.42, 24.92
     - 24.25, 24.74, 24.93
     - 24.67, 24.79, 24.96
   * - DN at 0.9, 1.3, 1.6 V
     - 24.95, 24.96, 24.99
     - 24.96, 24.98, 24.96
     - 24.97, 25.01, 25.06
   * - Worst UP and DN mismatch, 0.4 to 1.3 V (%)
     - 1.62
     - 0.83
     - 0.65
   * - Worst mismatch, 0.3 to 1.6 V (%)
     - 67.7
     - 16.3
     - 1.6
   * - Current with ``en`` low (nA)
     - 0.0077
     - 0.0001
     - 0.00019
   * - ``rep`` less ``out`` with ``en`` low at 0.85 V (mV)
     - -2.61
     - -1.69
     - -0.32
   * - Icp from the bias generator (uA)
     - 20.20
     - 25.01
     - 30.36
   * - Detector ``up``, ``dn`` width (ps)
     - 678.1, 686.1
     - 481.6, 488.4
     - 359.0, 365.4
   * - Lock offset at 0.5, 0.6, 0.7 V (ps)
     - 2.4, 2.9, 0.0
     - 8.0, 8.8, 7.7
     - 8.3, 10.0, 9.9
   * - Lock offset at 0.85, 1.0 V (ps)
     - -8.0, -11.7
     - 1.7, -6.7
     - 6.7, -2.4
   * - Lock offset at 1.1, 1.2 V (ps)
     - -8.7, -4.0
     - -6.6, -4.9
     - -7.2, -7.5
   * - Worst lock offset, 0.5 to 1.2 V (ps)
     - 11.7
     - 8.8
     - 10.0
   * - Pump supply power over a cycle (uW)
     - 118
     - 149
     - 186
   * - Detector supply power over a cycle (uW)
     - 49
     - 48
     - 49

The specification's pump condition (5% from 0.4 to 1.3 V at 1.71 V) is met at ss_hot with 1.62%. At 1.6
V and ss_hot the UP source has 0.11 V of headroom and falls to half current. The lock offset includes
the detector, whose ``dn`` pulse is 6 to 8 ps longer than ``up``, and stays within 15 ps over 0.5 to
1.2 V at every corner. Detector and pump draw 197 uW together at tt, just inside their 0.2 mW. Note
that the detector's figure moved by up to 12 uW between runs of earlier versions of this testbench, so
treat it as an estimate.

With mismatch the lock offset is far wider. Ten samples at tt (``signoff sim`` with ``--samples 10``,
seeds 1 to 10) gave these worst offsets over 0.5 to 1.2 V. That run integrated each cycle to 3.2 ns
instead of 2.8 ns, which moves the figures without mismatch by 0.2 ps at most.

.. list-table::
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - Worst lock offset (ps)
     - 69.8
     - 42.7
     - 31.7
     - 32.8
     - 15.4
     - 11.5
     - 31.4
     - 31.1
     - 7.0
     - 15.8
   * - Detector ``dn`` less ``up`` width (ps)
     - -7.8
     - 17.9
     - 9.3
     - -5.5
     - 21.4
     - 7.1
     - -2.3
     - 14.9
     - -0.0
     - -41.3

The mean of the worst offsets is 29 ps and eight of the ten exceed 15 ps.
