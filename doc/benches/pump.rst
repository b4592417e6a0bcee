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

Lock offset with mismatch at the lock point
-------------------------------------------

The loop bench measures its static phase error with matched devices. Mismatch of the detector and
the pump moves the lock offset far more than the matched figure, so the loop bench adds the worst
shift of ten fixed-seed samples to it. The run is ``pigram.offset``, and the loop bench calls it at its
own final vctrl after the loop run.

Each run holds ``vctrl`` at the lock voltage with a source and contains the detector, the pump, a bias
generator (band 8, ring off) feeding the pump's ``icp`` through a 1 kOhm sense resistor, and the loop
filter with ``hold`` and ``preset`` low. ``rst`` clears the detector first. ``ref`` and ``fb`` are
100 ps ramps through 200 Ohm that cross at the same instant, so no bench driver adds skew of its own.
The charge that leaves ``vctrl`` is integrated over one whole reference cycle, from 0.4 ns before the
edges to 0.4 ns before the next ones. That charge over Icp, plus the skew of ``fb`` after ``ref`` at the
detector's inputs, is the lock offset, with the sign of the loop's phase error (positive when ``fb``
lags). The transient uses trap with a 20 ps maximum step.

The loop filter adds no charge per cycle in lock. ``int_hold`` is low there, so the C1 switch is closed,
the follower's output switch is open and the follower senses its own output. No filter switch moves, so
none injects charge, and their leakage is part of the measured current because the filter sits on
``vctrl``. The follower's offset acts only while ``int_hold`` is high after a restart, so it counts
towards settling and is held by the follower testbench.

The kit's mismatch is switched on in a copy of the corner's model header (``MC_MM_SWITCH`` set to 1)
with the seed set to 1 to 10, one ngspice run for each seed after one matched run. The samples are
therefore the same at every call. ``mismatch_offset_ps`` is the largest distance of a sample's offset
from the matched offset, because the loop's own static phase error already contains the matched offset.
The loop bench prints ``static_phase_error_ps`` as its matched magnitude plus ``mismatch_offset_ps``.

You run it alone at a chosen lock voltage with::

    PIGRAM_OFFSET_VCTRL=0.819 signoff sim signoff/pigram.toml offset --corner tt

Without ``PIGRAM_OFFSET_VCTRL`` the run holds ``vctrl`` at 0.85 V. It prints each sample's charge, Icp,
offset, shift and pulse widths as it goes.

A whole cycle and a 2.8 ns window differ by 0.003 fC in the matched run at tt, a second cycle differs
from the first by 0.004 fC, and a 5 ps maximum step moves the matched charge by 0.002 fC and the worst
sample by 1.3 ps. The eleven runs took 42, 45 and 66 CPU seconds at tt, ss_hot and ff_cold. In most
runs the operating point of the bias generator and the pump falls back on gmin or source stepping,
which takes about 3 of the 5 seconds of a run.

The figures below come from the schematic, in ``signoff sim`` runs of the ``offset`` bench at the
final vctrl of the last CI loop run. The static phase error without mismatch is that CI run's figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Lock voltage (V)
     - 0.819
     - 0.802
     - 0.894
   * - Icp of the matched run (uA)
     - 28.49
     - 23.07
     - 34.52
   * - Matched lock offset (ps)
     - -5.6
     - -15.5
     - -3.6
   * - ``mismatch_offset_ps``, worst of ten (seed 9)
     - 76.4
     - 94.1
     - 63.4
   * - Standard deviation of the shift over ten samples (ps)
     - 39.3
     - 48.8
     - 34.8
   * - Static phase error without mismatch, CI loop run (ps)
     - 23.8
     - 42.8
     - 15.0
   * - Sum, against the specification's 80 ps
     - 100.2
     - 136.9
     - 78.4

The sum exceeds the specification's limit at tt and ss_hot, and meets it at ff_cold by 1.6 ps. The shift
of each sample from the matched offset, in ps, is given below.

.. list-table::
   :header-rows: 1

   * - Seed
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
   * - tt
     - 28.4
     - -47.4
     - 49.2
     - 31.8
     - 17.3
     - -18.9
     - -13.0
     - 23.4
     - -76.4
     - -14.3
   * - ss_hot
     - 30.3
     - -75.1
     - 55.4
     - 36.9
     - 23.8
     - -16.1
     - -8.9
     - 26.1
     - -94.1
     - -11.4
   * - ff_cold
     - 24.2
     - -32.4
     - 47.7
     - 30.1
     - 14.1
     - -24.6
     - -23.6
     - 20.4
     - -63.4
     - -18.3

The same seed gives the same sign at every corner. Over the ten samples the detector's ``dn`` less
``up`` width moves by 15.7, 23.5 and 10.6 ps rms at tt, ss_hot and ff_cold, and the shift less that
width change, which is the pump's share, by 28.8, 32.5 and 29.2 ps rms. A fit to the offset of ``rep``
(-7.3 to +4.4 mV at tt) lowers the pump's share by less than 0.6 ps rms at any corner. The rest most likely comes from the
UP and DN current mirrors, although no run has isolated them.
