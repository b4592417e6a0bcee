Charge pump
===========

The charge pump (``cpump``) mirrors the 28 uA that the bias generator sources into ``icp`` to a DN sink
and, through an NMOS-to-PMOS mirror, to an UP source. Every current source is a stacked pair on one
gate, in which a wide upper device cascodes a long lower one, so the sources keep their current down to
about 0.3 V of headroom. Each current is steered either to ``out`` or to a replica node, ``rep``, which a
folded amplifier holds at the voltage of ``out``. The amplifier has an LVT NMOS pair and a PMOS pair in
parallel, so it follows ``out`` from about 0.45 to 1.3 V at every corner. Each switch gate is driven by
a skewed inverter, both gates of a pair alike, so the two edges of a pair move together with the level
of ``out``. The DN pair makes before it breaks, and the UP pair breaks before it makes (see the split
of the lock charge in the pump notes). With ``en`` low both currents go to ``rep``.

The loop filter and the pump reference have their own page, the loop filter testbench.

Running the testbenches
-----------------------

You run the testbench from the project root:

.. code-block:: sh

   signoff sim signoff/pigram.toml pump --corner ss_hot

Use ``--corner tt``, ``--corner ff_cold`` and ``--corner ss_cold`` for the other corners. Control
inputs come from pulse or PWL sources with 80 to 150 ps edges through inverters, kit buffers or
``refbuf``.

The pump testbench holds ``out`` with a voltage source. Two pumps, one with UP held on and one with DN
held on, each fed 28 uA from a bench source, step ``out`` from 0.3 to 1.3 V in 0.1 V steps and then to
1.6 V. Each step lasts 150 ns and is read at its end, because a DC sweep of this deck fell back on gmin
stepping at every point. The UP pump is then disabled and its current read at 0.85 V.

The lock cycle comes from the detector (``pfd``) itself, driven as in ``pll_core``: ``ref`` through
``refbuf`` from a 150 ps source behind 200 Ohm, and ``fb`` from ``div34`` in the 800 MHz mode through its
own ``refbuf``, with ``div2c`` and the wire loads on it. ``rst`` clears the detector and the dividers
together, and ``fb`` first rises on the second divider clock edge after the release, near 4 ns. A
first run at 0.85 V measures ``fb``'s lag behind ``ref`` at half the supply at the detector's inputs and
moves ``ref`` by it, so both inputs cross half the supply together, and the detector's reset path sets
both pulse widths as it does in the loop. A bias generator (band code 8, ring disabled) sources the corner's own Icp into the
pump through a 1 kOhm sense resistor. The charge into ``out`` is integrated over the cycle at seven
levels from 0.5 to 1.2 V and divided by Icp, and ``fb``'s remaining lag (``lock_lag_ps`` at 0.85 V,
below 0.1 ps) is added, which gives the static phase error that the pump and detector would hold in
lock. A positive figure means more DN than UP charge, so it pushes ``vctrl``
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
     - ss_cold
   * - UP at 0.3, 0.4, 0.8 V
     - 27.70, 27.71, 27.70
     - 27.77, 27.77, 27.76
     - 27.85, 27.85, 27.84
     - 27.44, 27.44, 27.44
   * - UP at 0.9, 1.3, 1.6 V
     - 27.69, 27.43, 13.28
     - 27.76, 27.72, 23.04
     - 27.84, 27.83, 27.44
     - 27.43, 27.38, 15.93
   * - DN at 0.3, 0.4, 0.8 V
     - 24.81, 27.20, 27.91
     - 27.06, 27.68, 27.93
     - 27.58, 27.74, 27.95
     - 27.53, 27.71, 27.89
   * - DN at 0.9, 1.3, 1.6 V
     - 27.93, 27.94, 27.98
     - 27.95, 27.97, 27.95
     - 27.97, 28.01, 28.06
     - 27.91, 27.92, 27.95
   * - Worst UP and DN mismatch, 0.4 to 1.3 V (%)
     - 1.87
     - 0.90
     - 0.67
     - 1.96
   * - Worst mismatch, 0.3 to 1.6 V (%)
     - 71.2
     - 19.3
     - 2.2
     - 54.8
   * - Current with ``en`` low (nA)
     - 0.0077
     - 0.0001
     - 0.00019
     - 4.6e+03
   * - ``rep`` less ``out`` with ``en`` low at 0.85 V (mV)
     - -2.50
     - -1.85
     - -1.05
     - 4.70
   * - Icp from the bias generator (uA)
     - 23.09
     - 28.51
     - 34.54
     - 27.05
   * - Detector ``up``, ``dn`` width (ps)
     - 717.1, 717.9
     - 524.5, 525.2
     - 412.8, 413.5
     - 735.3, 736.4
   * - Lock offset at 0.5, 0.6, 0.7 V (ps)
     - -0.8, 0.9, -1.9
     - 7.4, 8.3, 7.0
     - 5.4, 7.4, 8.4
     - 27.4, 25.6, 23.3
   * - Lock offset at 0.85, 1.0 V (ps)
     - -9.8, -12.9
     - 0.1, -8.2
     - 6.1, -3.8
     - 13.8, 10.8
   * - Lock offset at 1.1, 1.2 V (ps)
     - -10.0, -4.5
     - -7.7, -6.2
     - -9.1, -10.0
     - 12.2, 15.9
   * - Worst lock offset, 0.5 to 1.2 V (ps)
     - 12.9
     - 8.3
     - 10.0
     - 27.4
   * - Pump supply power over a cycle (uW)
     - 180
     - 220
     - 274
     - 201
   * - Detector supply power over a cycle (uW)
     - 89
     - 89
     - 96
     - 73

The specification's pump condition (5% from 0.4 to 1.3 V at 1.71 V) is met at ss_hot with 1.87% and at
ss_cold with 1.96%. At 1.6 V and ss_hot the UP source has about 0.1 V of headroom and falls to half
current. The detector's ``up`` and ``dn`` agree within 1.2 ps with both inputs driven as in the loop.
The lock offset stays within 15 ps over 0.5 to 1.2 V at tt, ss_hot and ff_cold (8.3, 12.9 and 10.0 ps),
and misses at ss_cold with 27.4 ps, towards DN at every level (see the pump notes, "Lock offset at
ss_cold"). Detector and pump draw about 309 uW together at tt, above the 0.2 mW first planned for them,
because the pump's drivers and the detector's flip-flops were made larger for matching (see the pump
notes). The detector's supply now also feeds the window strobes' extra inv_1 loads. Note that the
detector's figure moved by up to 12 uW between runs of earlier versions of this testbench, so treat it
as an estimate.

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
samples is added to it. The run is ``pigram.offset``. The loop bench calls it at the final vctrl
(``final_vctrl_v``) of the sign with the larger matched error, and you can run it by hand at any vctrl
through the ``offset`` bench (``PIGRAM_OFFSET_VCTRL``).

Each run holds ``vctrl`` at the lock voltage with a source and contains the detector, the pump, a bias
generator (band 8, ring off) feeding the pump's ``icp`` through a 1 kOhm sense resistor, and the loop
filter with ``hold`` and ``preset`` low. ``ref`` and ``fb`` are driven as in the pump testbench above,
through ``refbuf`` cells and from ``div34``, and ``rst`` clears the detector and the dividers together. A
first matched run measures ``fb``'s lag at half the supply at the detector's inputs, REF is moved by
it and the run is repeated until the lag is below 1 ps, and every seed then keeps that REF timing. The
charge that leaves ``vctrl`` is integrated over one whole reference cycle, from 0.4 ns before the
REF edge to 0.4 ns before the next one. That charge over Icp, plus the skew of ``fb`` after ``ref`` at the
detector's inputs, is the lock offset, with the sign of the loop's phase error (positive when ``fb``
lags). The transient uses trap with a 20 ps maximum step.

C1 is clamped at the lock voltage with an ``.ic`` through the operating point, and the follower's
``sense`` and ``fout`` are steered there with a ``.nodeset``. Each operating-point step may take 1,000
Newton iterations (``itl1``) instead of ngspice's 100. With 100, most mismatch samples at ss_cold fail
every stepping and fall back to ngspice's transient operating point, which ran from seconds to past ten
minutes a sample. With 1,000, one sample at ff_cold and two at ss_cold still reach it, and each of the
four corners' 11 decks finish in 53 to 115 s of wall time (design runs at the final vctrl of the loop
runs of 4f323fa, two decks at a time). A sample that fails in ngspice is started again with C1 only
steered, and it fails only when both starts fail. Where both starts finish they give the same lock
offset within 0.2 ps (41 decks, the 33 of the sign-off run of 723efb6 at tt, ss_hot and ff_cold and 8 of
that ss_cold run, run again with C1 only steered).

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

To split the matched lock offset by its sources instead, set ``PIGRAM_OFFSET_PARTS=1``. The bench then
runs aligned matched cycles with equal 100 ps ramps on both detector inputs, with ``refbuf`` on REF
alone, with the divider and its buffer on ``fb`` alone and with both, and one ramp cycle with the pump
disabled, and prints ``part_detector_ps`` (``dn`` less ``up`` width of the ramp cycle),
``part_filter_ps`` (the disabled cycle's charge over Icp), ``part_pump_ps`` (the rest of the ramp
cycle), ``part_reference_edge_ps`` and ``part_feedback_edge_ps`` (the move when that input takes its
loop drive), ``part_edges_together_ps`` (what the two moves leave unexplained together) and
``part_total_ps``, with the rise time of both inputs in each cycle. The split is in the detector notes.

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
