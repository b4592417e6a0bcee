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

All figures come from schematic simulation in the pump testbench, one ``signoff sim`` run at each corner
without mismatch. Currents are in uA.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - tt
     - ff_cold
   * - UP at 0.3, 0.4, 0.8 V
     - 27.70, 27.71, 27.70
     - 27.77, 27.77, 27.76
     - 27.85, 27.85, 27.84
   * - UP at 0.9, 1.3, 1.6 V
     - 27.69, 27.43, 13.28
     - 27.76, 27.72, 23.04
     - 27.84, 27.83, 27.44
   * - DN at 0.3, 0.4, 0.8 V
     - 24.81, 27.20, 27.91
     - 27.06, 27.68, 27.93
     - 27.58, 27.74, 27.95
   * - DN at 0.9, 1.3, 1.6 V
     - 27.93, 27.94, 27.98
     - 27.95, 27.97, 27.95
     - 27.97, 28.01, 28.06
   * - Worst UP and DN mismatch, 0.4 to 1.3 V (%)
     - 1.87
     - 0.90
     - 0.67
   * - Worst mismatch, 0.3 to 1.6 V (%)
     - 71.2
     - 19.3
     - 2.2
   * - Current with ``en`` low (nA)
     - 0.0077
     - 0.0001
     - 0.00019
   * - ``rep`` less ``out`` with ``en`` low at 0.85 V (mV)
     - -2.50
     - -1.85
     - -1.05
   * - Icp from the bias generator (uA)
     - 23.09
     - 28.51
     - 34.54
   * - Detector ``up``, ``dn`` width (ps)
     - 703.8, 711.6
     - 518.7, 525.5
     - 408.8, 415.2
   * - Lock offset at 0.5, 0.6, 0.7 V (ps)
     - 0.5, 1.7, -1.0
     - 8.9, 10.1, 9.0
     - 12.9, 14.3, 14.5
   * - Lock offset at 0.85, 1.0 V (ps)
     - -8.8, -11.6
     - 1.9, -6.5
     - 11.8, 1.7
   * - Lock offset at 1.1, 1.2 V (ps)
     - -8.2, -2.7
     - -6.2, -4.1
     - -2.9, -2.8
   * - Worst lock offset, 0.5 to 1.2 V (ps)
     - 11.6
     - 10.1
     - 14.5
   * - Pump supply power over a cycle (uW)
     - 180
     - 221
     - 275
   * - Detector supply power over a cycle (uW)
     - 72
     - 68
     - 79

The specification's pump condition (5% from 0.4 to 1.3 V at 1.71 V) is met at ss_hot with 1.87%. At 1.6
V and ss_hot the UP source has about 0.1 V of headroom and falls to half current. The lock offset includes
the detector, whose ``dn`` pulse is 6 to 8 ps longer than ``up``, and stays within 15 ps over 0.5 to
1.2 V at every corner, by 0.5 ps at ff_cold. Detector and pump draw 289 uW together at tt, above the
0.2 mW first planned for them, because the pump's drivers and the detector's flip-flops were made larger
for matching (see the pump notes). Note that the detector's figure moved by up to 12 uW between runs of
earlier versions of this testbench, so treat it as an estimate.

With mismatch the lock offset of the first design, with kit flip-flops in the detector and drivers a
quarter of their present width, was far wider. Ten samples at tt (``signoff sim`` with ``--samples 10``,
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
the pump moves the lock offset far more than the matched figure, so the worst shift of ten fixed-seed
samples is added to it. The run is ``pigram.offset``. The loop bench does not call it yet, so you run it
by hand at the loop's final vctrl (``final_vctrl_v``).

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
The static phase error with mismatch is the loop bench's ``static_phase_error_ps``, which is the
matched magnitude, plus ``mismatch_offset_ps``.

You run it alone at a chosen lock voltage with::

    PIGRAM_OFFSET_VCTRL=0.819 signoff sim signoff/pigram.toml offset --corner tt

Without ``PIGRAM_OFFSET_VCTRL`` the run holds ``vctrl`` at 0.85 V. It prints each sample's charge, Icp,
offset, shift and pulse widths as it goes.

To find where a spread comes from, you can keep the mismatch in some cells or devices only:

.. code-block:: sh

   PIGRAM_OFFSET_VARIED=cpump:XM2,cpump:XM4 PIGRAM_OFFSET_VCTRL=0.802 \
       signoff sim signoff/pigram.toml offset --corner ss_hot

``PIGRAM_OFFSET_VARIED`` takes subcircuit names (``cpump``, ``pfd_flop``, ``sky130_fd_sc_hd__and2_1``) and
devices inside them (``cpump:XM4``), separated by commas. Every other kit device gets ``mult=1e8``,
which the kit uses only to scale mismatch, so its mismatch becomes 10^4 times smaller. Every device still
draws its random number, so a seed gives the varied devices the same offsets as in a run with every
device varied, and the splits of one seed add up to about the whole. The run fails when a name matches
no kit device. Note that a name covers every instance of that subcircuit, the bench's own kit buffer
included.

A whole cycle and a 2.8 ns window differ by 0.003 fC in the matched run at tt, a second cycle differs
from the first by 0.004 fC, and a 5 ps maximum step moves the matched charge by 0.002 fC and the worst
sample by 1.3 ps. The eleven runs took 42, 45 and 66 CPU seconds at tt, ss_hot and ff_cold. In most
runs the operating point of the bias generator and the pump falls back on gmin or source stepping,
which takes about 3 of the 5 seconds of a run.

The figures below come from the schematic, in ``signoff sim`` runs of the ``offset`` bench at the
final vctrl of the loop runs of this revision. The static phase error without mismatch is the figure of
the same loop runs (``signoff sim`` of the ``loop`` bench, extracted ring core, other blocks
schematic). The first design's figures and the attempts that led here are in the pump notes.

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
     - 28.51
     - 23.09
     - 34.54
   * - Matched lock offset (ps)
     - -3.6
     - -14.3
     - -0.7
   * - ``mismatch_offset_ps``, worst of ten (seed 1)
     - 22.8
     - 28.5
     - 21.9
   * - Standard deviation of the shift over ten samples (ps)
     - 13.4
     - 14.7
     - 10.6
   * - Static phase error without mismatch, loop run (ps)
     - 21.6
     - 42.3
     - 8.5
   * - Sum, against the specification's 80 ps
     - 44.4
     - 70.8
     - 30.4

The sum meets the specification's limit at every corner, by 9.2 ps at ss_hot. The shift of each sample
from the matched offset, in ps, is given below.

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
     - -22.8
     - -4.4
     - -13.0
     - 4.9
     - -18.5
     - -3.2
     - 18.9
     - -13.4
     - 8.2
     - 7.1
   * - ss_hot
     - -28.5
     - -9.8
     - -7.8
     - 5.9
     - -23.3
     - -12.3
     - 11.0
     - -22.9
     - 6.5
     - 8.7
   * - ff_cold
     - -21.9
     - -1.4
     - -6.2
     - 5.6
     - -13.6
     - -1.1
     - 13.4
     - -8.2
     - 6.4
     - 5.5

The same seed gives the same sign at every corner. The detector's ``dn`` less ``up`` width moves by 3.6,
5.8 and 3.0 ps rms at tt, ss_hot and ff_cold, so the pump sets most of the spread. At ss_hot its four
switches alone give 11.2 ps rms, its ten mirror devices 5.6 ps and the detector's flip-flops 4.8 ps
(``PIGRAM_OFFSET_VARIED`` runs, see the pump notes).
