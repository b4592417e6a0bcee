Charge pump and loop filter notes
=================================

These are the design failures met on the charge pump and the loop filter, each with its cause and
its fix. Every figure is from a schematic simulation.

Lock charge from break-before-make steering
-------------------------------------------

The first pump drove each steering pair from a NAND, an inverter and a pass gate of equal strength.
With both pulses 0.5 ns wide at vctrl 0.85 V it left a net 2.9 fC each cycle at ss_hot (about 115 ps
of static phase error), and DN alone delivered 15.9 fC against 13.0 fC for UP alone.

The cause was the crossing point of the switch gates. The off switch of each pair works as a source
follower, so the common node of the NMOS pair sits near 0.7 V and that of the PMOS pair near 1.0 V.
Gates crossing at mid-supply left both switches of a pair off for a moment, the common node moved,
and the two polarities lost different amounts of charge.

The fix skews the drivers so that NMOS switch gates rise fast and fall slowly and PMOS switch gates
fall fast and rise slowly. Each pair now makes before it breaks. The net charge at vctrl 0.85 V fell
to -0.16 fC (ss_hot), 0.01 fC (tt) and -0.23 fC (ff_cold) in the pump bench.

Follower offset from its output switch
--------------------------------------

The first follower sensed its own output, ahead of the switch that joins it to rb. With 25 uA
through R the switch dropped 92 mV when sinking and 55 mV when sourcing at tt, which is far above the
5 mV allowed.

The fix moves the sense point. During hold the follower's inverting input takes rb through a small
pass gate, so the switch drop lies inside the loop. While hold is low the input takes the follower's
own output, so the loop never opens and the output waits at C1's voltage. Under the same load the
offset fell to 1.1 mV and -1.6 mV at tt.

Supply parameter inside a control block
---------------------------------------

In a transient, ``{vdd}`` written inside ``.control`` was read as the vector of node ``vdd``, so a
power figure came out as a column over time instead of one number. The pump bench reads the supply
as ``v(vdd_lock)[0]`` instead.

Vector lost after a new analysis
--------------------------------

A vector made with ``let`` belongs to the plot of the analysis that was current, and every ``tran``
opens a new plot. The first run of the pump testbench with its alignment step computed ``half`` once,
after the alignment run, and every later ``meas`` then failed to read it, so no lock offset was
printed. The testbench now sets ``half`` again after every transient, and so does the detector
testbench.

Replica out of range at the ends of the vctrl window
----------------------------------------------------

The first replica amplifier was two five-transistor OTAs in parallel, an LVT NMOS pair with a PMOS
mirror and a PMOS pair with an NMOS mirror. The PMOS mirror diode needs about 1.27 V of Vsg at 25 uA,
so the NMOS pair's drains sat near 0.53 V and the pair fell into triode once ``out`` passed about
1.0 V, and its stacked tail starved it below 0.6 V. ``rep`` trailed ``out`` by 67 mV at 1.2 V (tt)
and the lock charge grew toward both ends of the window (the design review, L3).

The amplifier is now one folded stage. The LVT NMOS pair and a PMOS pair share a single-device tail
each and fold into the middle of stacked sources, where the upper device cascodes. In a DC run of the
pump alone with both currents idle, 0.05 V steps (schematic), ``rep`` stays within 3.6 mV of ``out``
from 0.5 to 1.2 V at tt, 5.9 mV at ss_hot and 1.8 mV at ff_cold, and within 8.1 mV from 0.4 to 1.3 V
at every corner, with the final sizes given under the slow replica recovery below.

Lock charge that moved with the level of out
--------------------------------------------

With the new amplifier and the old drivers, a lock cycle still moved from -34 ps at 0.5 V to +19 ps at
1.1 V (tt, pump alone, 0.5 ns pulses from ideal sources). UP alone delivered the same charge within
5 ps at every level, while DN alone delivered 53 ps more at 1.2 V than at 0.5 V. Each switch gate had one fast and one slow edge from different stages, so
the UP pair turned on early and off late and the DN pair the reverse. The NMOS pair's common node is
set by ``out`` at low levels and by the gate at high levels, so the instant at which the slow edge
steered the DN current moved with the level, and the two edges of a pulse did not move alike.

The fix drives both gates of each pair from identical skewed inverters fed by complementary signals,
and aligns each complement pair with weak cross-coupled inverters. The two edges of a pulse then move
together. The UP NAND pull-down was made 20% stronger to centre the lock charge of the detector and the
pump together, because the detector's ``dn`` is 6 to 8 ps longer than ``up``. In the pump bench, driven
by the detector, the lock offset now lies between -6.7 and +8.8 ps at tt, -11.7 and +2.9 ps at ss_hot
and -7.5 and +10.0 ps at ff_cold over 0.5 to 1.2 V.

Slow replica recovery after a long pulse
---------------------------------------

The first folded amplifier had 10 uA tails and 10 uA folding sources. During an UP pulse alone the DN
current, steered into ``rep``, took 25 uA from it while the amplifier could return only the folding
current, and its mirror starved, so ``rep`` fell by about 90 mV and had not recovered by the next
reference edge. After one cycle of 3 ns UP and 0.5 ns DN, the next lock cycle carried -53 ps (tt and
ss_hot) against the steady lock cycle (pump alone at 0.85 V, 0.5 ns pulses from ideal sources), where
the first pump, with its two 25 uA OTAs, carried -2 and -5 ps.

The folding sources now carry 12.5 uA, twice the 6 uA tails, so the mirror never starves, and the
reservoir grew from 16 by 16 um to 24 by 24 um. The same run now gives -3 ps at tt, +4 ps at ss_hot and
-6 ps at ff_cold, at about the same supply current as before.

Lock offset with mismatch
-------------------------

Ten mismatch samples of the pump bench at tt (seeds 1 to 10) gave a worst lock offset from 7.0 to 69.8
ps, with a mean of 29 ps. The detector's own ``dn`` less ``up`` width in the same samples ranged from
-41 to +21 ps, and the offset of ``rep`` from -10.7 to +1.3 mV. In several samples the offset moves by
20 to 40 ps across the window, so a fixed UP to DN current ratio cannot explain it alone. Doubling the
length and width of every driver and latch device, tried on the pump alone with ideal pulses and the
first folded amplifier sizes, shifted the offset by 40 to 100 ps and did not narrow its spread, so it
was not kept. Doubling the length and width of the long lower device of every stacked source and mirror
(L 2 to 4 um) narrowed the spread of five pump-alone samples at tt by about a third and moved the
nominal offset by about -7 ps. It was left out at first, because the UP NAND would have had to be
balanced again at every corner, and is part of attempt 3 below.

The offset run at the loop's lock voltage (schematic, seeds 1 to 10, see the charge pump testbench)
confirms the spread with the detector, the pump and the loop filter together. The worst shift from
the matched offset is 76.4 ps at tt, 94.1 ps at ss_hot and 63.4 ps at ff_cold, all in seed 9. Added to
the matched loop's static phase error of the last CI run, that gives 100.2, 136.9 and 78.4 ps against
the specification's 80 ps. The detector's pulse widths move by 11 to 24 ps rms and the pump's own share
by 29 to 33 ps rms. Meeting 80 ps at ss_hot needed a spread about 2.5 times smaller. The next section
traces the spread to its devices and records the attempts that brought it down.

Static phase error with mismatch
--------------------------------

Every figure in this section comes from the schematic, in ``signoff sim`` runs of the ``offset`` bench
(seeds 1 to 10) at the loop's lock voltage of the corner (0.819 V at tt, 0.802 V at ss_hot and 0.894 V
at ff_cold). "rms" is the root mean square of the ten shifts from the matched offset, and "worst" is
``mismatch_offset_ps``.

Sources of the spread
~~~~~~~~~~~~~~~~~~~~~

The kit's mismatch can be held off device by device (``PIGRAM_OFFSET_VARIED``, see the charge pump
testbench), and each seed keeps the same offsets in the devices that stay varied. The first split below
was made on the first design at ss_hot, with the same hold applied by hand to a copy of the netlist
before the option was added to the bench.

.. list-table::
   :header-rows: 1

   * - Devices with mismatch, first design, ss_hot
     - rms (ps)
     - worst (ps)
   * - All
     - 46.5
     - 94.1
   * - Pump
     - 31.5
     - 59.6
   * - Pump mirrors (XM1 to XM10)
     - 5.9
     - 9.5
   * - Pump switches (XM11 to XM14)
     - 10.8
     - 25.8
   * - Replica amplifier (XM15 to XM34)
     - 2.9
     - 4.6
   * - Pump gating and drivers (XM35 to XM66)
     - 22.0
     - 33.1
   * - Detector's kit cells
     - 23.0
     - 34.8
   * - Detector's dfrtp_1 flip-flops
     - 15.1
     - 26.5
   * - Detector's buf_2 drivers
     - 16.4
     - 33.1
   * - Detector's reset path
     - 0.1
     - 0.2

Within the drivers, the NAND gates gave 6.3 ps rms, the split into both polarities with its
cross-coupled inverters 17.4 ps and the switch gate inverters 10.5 ps. The mirrors were not the main
source, so the spread was mostly a timing spread of minimum-size logic on both sides of the pump input.

Attempt 1, pump drivers and switches four times wider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every device from the NAND gates to the switches (XM11 to XM14, XM35 to XM66) was made four times wider
at the same length and ratios. At ss_hot the worst shift fell from 94.1 to 59.0 ps (rms 32.2 ps), but the
matched offset moved from -15.5 to +27.8 ps. With the detector of attempt 3 the pump testbench then
gave a lock offset of 13.7 to 39.6 ps over 0.5 to 1.2 V at ss_hot, against 15 ps. The four-times switches
carry four times the channel charge, and the share of it that each edge leaves in ``out`` no longer
cancelled between the UP and DN pulses. The drivers were kept four times wider and the switches went
back to their first size.

Attempt 2, dfrtp_4 flip-flops without buffers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the pump of attempt 1, the detector's dfrtp_1 and buf_2 pairs were replaced by dfrtp_4 flip-flops
that drive the pump directly. At ss_hot the worst shift fell to 44.8 ps (rms 26.4 ps), but the pulses
grew from 678 to 880 ps, and the detector's width difference still moved by 30.0 ps rms. The dfrtp_4
shares the internal devices of the dfrtp_1, which set most of the flip-flop's share. This was not kept.
Note that the sample set changed here, because the number of devices drawn before the pump changed.

Attempt 3, own flip-flops, four-times drivers and larger mirrors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector has its own precharged flip-flop (see the detector notes), the pump drivers are four times
wider as in attempt 1 and the switches keep their first size. At ss_hot this gave a worst shift of 36.0
ps (rms 15.7 ps) with a matched offset of -12.9 ps. The split of that run put the pump mirrors first
(12.2 ps rms, of which the long lower devices gave 12.5 ps and the upper devices 2.5 ps), then the
switches (11.4 ps), the detector's flip-flops (4.6 ps), the drivers (3.9 ps) and the amplifier (2.6 ps).
The mirrors had grown because the pulses were longer (816 ps at ss_hot) and because the new devices
drew other samples.

The lower device of every current source and mirror (XM2, XM4, XM6, XM8 and XM10) was then made twice as
wide and twice as long (L 4), four times the gate area at the same W/L, which gave 29.0 ps at ss_hot.
Last, the flip-flop's ``clk`` input was cut from 8 to 3 um of gate for the edge window (see the detector
notes), which also shortened the pulses. The final figures are below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Matched lock offset (ps)
     - -3.6
     - -14.3
     - -0.7
   * - ``mismatch_offset_ps``, worst of ten
     - 22.8 (seed 1)
     - 28.5 (seed 1)
     - 21.9 (seed 1)
   * - rms of the ten shifts (ps)
     - 13.2
     - 15.7
     - 10.3
   * - Detector width difference, rms over the samples (ps)
     - 3.6
     - 5.8
     - 3.0
   * - Matched ``up`` width (ps)
     - 531
     - 703
     - 420

A split of the final design at ss_hot, made with ``PIGRAM_OFFSET_VARIED``, gives 12.0 ps rms (worst
23.5 ps) for the whole pump, 11.2 ps (20.4 ps) for the four switches XM11 to XM14, 5.6 ps (11.2 ps) for
the ten mirror devices and 4.8 ps (8.6 ps) for the detector's flip-flops. The switches now set most of
what is left. A threshold difference between the two switches of a pair most likely moves the voltage of
their common source node between the two states, and that node's capacitance then leaves its charge in
``out`` once a cycle. No run has confirmed this.

The loop bench was rerun at each corner on this design (``signoff sim``, extracted ring core, other
blocks schematic). Its final vctrl lies within 0.4 mV of the voltages of the offset runs. Added to its
matched static phase error, the worst shift gives the static phase error with mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Loop's final vctrl (V)
     - 0.8188
     - 0.8022
     - 0.8939
   * - Static phase error without mismatch, loop run (ps)
     - 21.6
     - 42.3
     - 8.5
   * - Sum with ``mismatch_offset_ps`` (ps), against 80 ps
     - 44.4
     - 70.8
     - 30.4
   * - Settling, loop run (cycles)
     - 17
     - 17
     - 9
   * - Power in lock, loop run (mW)
     - 5.17
     - 5.07
     - 5.69
   * - Model against transistors, loop run (%)
     - 14.7
     - 22.0
     - 11.2

The last CI run, on the first design, gave 23.8, 42.8 and 15.0 ps without mismatch, 17, 17 and 9
cycles, 5.09 mW at tt and 15.5, 22.9 and 12.0% against the model.

What else moved
~~~~~~~~~~~~~~~

The pump testbench (schematic, no mismatch) gives a worst lock offset over 0.5 to 1.2 V of 10.1 ps at
tt, 11.6 ps at ss_hot and 14.5 ps at ff_cold, against 15 ps, where the first design gave 8.8, 11.7 and
10.0 ps. The range at ff_cold moved up by about 4.5 ps and now lies from -2.9 to +14.5 ps. The UP to DN
current difference from 0.4 to 1.3 V is 0.90, 1.87 and 0.67%. Detector and pump draw 289 uW at tt
instead of 197 uW, because the four-times drivers switch more gate.

The detector testbench keeps ``win`` low at 0 and 150 ps and high at 250 ps in both directions at every
corner. Its pulses last 522 ps at tt, 712 ps at ss_hot and 411 ps at ff_cold (the first design gave 471,
668 and 346 ps), so they stay above the 0.3 ns floor, and ``dn`` stays 6.6 to 8.4 ps longer than ``up``.

The model bench, run at each corner with the blocks as in the loop run, gives ``reset_delay_ps`` of
536.9, 727.4 and 425.4 at tt, ss_hot and ff_cold (498, 694 and 375 before). Its unity-gain frequency
(5.72, 4.43 and 6.31 MHz), phase margin (57.7, 60.8 and 56.9 degrees), cold lock (2.31, 2.08 and 2.06
us), jitter estimate (16.5, 15.6 and 18.5 ps) and relock count (17, 17 and 16 cycles) are those of the
last CI run within rounding, because the longer reset pulse hardly changes the loop gain.

Whole deck in a DC sweep
------------------------

With the detector and the bias generator in the pump bench, a DC sweep of ``out`` fell back on gmin
stepping at every point (84 s at tt for 131 points), and so did the operating point of every transient.
Two changes cured the operating points: a 1 kOhm sense resistor in place of a 0 V ammeter between the
bias generator's ``icp`` and the pump, and a nodeset of ``rep`` to the level of ``out``. The DC pumps
still did not converge point to point, so the bench now steps their ``out`` in a transient staircase of
150 ns steps. Each step is read at its end, within 0.05 uA of a DC operating point at tt.

Lock charge centred on the testbench's own edges
------------------------------------------------

The 20% stronger UP NAND pull-down had centred the lock charge in a testbench whose ``ref`` and ``fb``
came through kit buf_2 cells, where ``dn`` was 6 to 8 ps longer than ``up``. With both detector inputs
driven as in the loop (see the detector notes) the widths agree within 1 ps, and the pump testbench
gave a worst lock offset of 16.2 ps at tt and 18.4 ps at ss_hot (at most 15), all of it towards UP at
1.0 to 1.1 V. The pull-down was then tried at three widths (``signoff sim`` runs of the pump bench,
schematic, with the feedback buffer in place):

.. list-table::
   :header-rows: 1

   * - UP pull-down (XM37, XM38)
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - 4.8 um, as before
     - 16.2
     - 18.4
     - 12.9
     - 23.6
   * - 4.0 um, equal to DN
     - 13.4
     - 6.9
     - 16.1
     - 32.0
   * - 4.4 um
     - 9.9
     - 14.1
     - 10.9
     - 26.8
   * - 4.3 um, kept
     - 8.3
     - 12.9
     - 12.1
     - 27.4

Each figure is the worst lock offset in ps over 0.5 to 1.2 V. The final runs, with the detector's
window loads in place as well, give 8.3, 12.9, 10.0 and 27.4 ps, from +8.3 to -8.2 ps at tt, +0.9 to
-12.9 ps at ss_hot and +8.4 to -10.0 ps at ff_cold. Note that the ff_cold levels moved by up to 5 ps
with the window loads, which touch neither ``up`` nor ``dn`` (the pulse widths agree within 0.1 ps), so
a lock-cycle figure at ff_cold carries a few ps of numerical spread. The loop runs with this pump are in
the detector notes, "Loop settled with fb early": matched static phase error 2.2, 16.4 and 5.3 ps and,
with the worst mismatch shift of the offset run added, 27.1, 39.3 and 26.7 ps at tt, ss_hot and
ff_cold.

Lock offset at ss_cold
----------------------

At ss_cold (ss, 1.71 V, -40 C) the pump testbench gives a worst lock offset of 27.4 ps (at most 15),
from +27.4 ps at 0.5 V to +10.8 ps at 1.0 V, towards DN at every level. At ss_hot, the same process and
supply at 125 C, the range is +0.9 to -12.9 ps, so the two corners together span about 40 ps and no
shift of the UP NAND (previous section) can bring both within 15 ps. Part of it is the DC current: at
0.8 V DN exceeds UP by 1.6% at ss_cold and 0.8% at ss_hot, which is about 12 and 5.5 ps over a 736 and
718 ps pulse. The rest is timing at cold that the attempts below did not locate.

Each attempt was a ``signoff sim`` run of the pump testbench at ss_cold and ss_hot (schematic, detector
driven as in the loop, UP NAND at 4.3 um) on a copy of the pump, which was then left unchanged.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst at ss_cold (ps)
     - Worst at ss_hot (ps)
   * - None (the kept design)
     - 27.4
     - 12.9
   * - 1. UP switches XM13 and XM14 1.5 times wider (4.5 um), for more PMOS channel charge
     - 26.5
     - 11.7
   * - 2. DN switches XM11 and XM12 as LVT devices, for more overdrive at cold
     - 29.8
     - 7.4
   * - 3. Slow-edge driver devices XM59, XM61, XM64 and XM66 twice as wide, for faster make-before-break
     - 26.8
     - 21.3

No attempt moved the ss_cold figure by more than 2.4 ps. The pump's current matching stays within
1.96% at ss_cold.

Split of the lock charge
~~~~~~~~~~~~~~~~~~~~~~~~

The lock cycle of that design was split by hand runs of the pump testbench's own deck, taken from the
``signoff sim`` runs ``build/pump/base_ss_cold`` and ``base_ss_hot`` (schematic). A copy
of the pump puts a 0 V source in series with the drain of XM11 at ``out``, another with the drain of
XM13 and a third with the gates of XM19 and XM25, and the channel current of each switch is read from
its BSIM instance. The split runs are in ``build/pump/split``. Every part is a charge over the corner's
Icp in ps, positive for DN, and the parts add up to the testbench's lock offset within 0.2 ps.

* The current difference is DN less UP current before the pulse, when both flow into ``rep``, times
  the mean width of the two channel charges.
* The width difference is the mean current times the difference of the two channel widths. A channel
  width is the channel charge of a switch over its own current, so it holds every timing effect of the
  drivers and the switches.
* The edge charge is what the switches' drains deliver beyond their channel current, which is the
  charge injection and the gate feedthrough of both edges together.
* The amplifier's part is the charge through its inputs at ``out``. ``rep`` less ``out`` is read before
  the pulse.

.. list-table::
   :header-rows: 1

   * - Part (ps unless given)
     - ss_cold 0.5 V
     - ss_cold 0.8 V
     - ss_cold 1.2 V
     - ss_hot 0.5 V
     - ss_hot 0.8 V
     - ss_hot 1.2 V
   * - Lock offset
     - 27.4
     - 17.3
     - 15.9
     - -0.8
     - -7.0
     - -4.5
   * - Current difference
     - 12.2
     - 15.5
     - 16.5
     - 1.3
     - 5.2
     - 7.3
   * - Width difference
     - 16.1
     - 3.2
     - 1.2
     - -1.4
     - -11.8
     - -10.4
   * - Edge charge of XM11 (DN)
     - 0.9
     - 0.1
     - 0.1
     - 0.1
     - 0.1
     - 0.0
   * - Edge charge of XM13 (UP)
     - -1.2
     - -1.2
     - -1.6
     - -0.9
     - -0.9
     - -1.7
   * - Amplifier inputs
     - -0.5
     - -0.4
     - -0.3
     - 0.0
     - 0.2
     - 0.1
   * - ``rep`` less ``out`` (mV)
     - -3.7
     - -4.8
     - -5.7
     - 0.7
     - -1.8
     - -4.8
   * - DN and UP current (uA)
     - 26.88, 26.54
     - 26.96, 26.53
     - 26.98, 26.51
     - 22.92, 22.89
     - 23.03, 22.88
     - 23.05, 22.84
   * - DN and UP channel width
     - 982, 966
     - 969, 965
     - 960, 959
     - 808, 809
     - 796, 807
     - 784, 794
   * - ``dn_on`` high and ``up_on`` low at half the supply
     - 1042, 964
     - 1041, 965
     - 1041, 966
     - 864, 818
     - 862, 818
     - 862, 821

The detector's pulses are 736 ps at ss_cold and 718 ps at ss_hot in every run. Each edge of a switch
leaves 22 to 59 ps of charge in ``out`` and its other edge takes it back within 1.7 ps, so injection and
feedthrough are not the cause, and neither is the charge through the amplifier's inputs.

Two parts change between ss_hot and ss_cold. The current difference grows by 9 to 11 ps, because the
lower device of the UP leg (XM6) sits 4.4 mV below the reference's lower device at ss_cold and 2.4 mV
below it at ss_hot. At ss_cold ``pgate`` falls to 0.30 V and leaves the leg's cascode XM5 only 0.13 V.
The width difference grows by 12 to 18 ps. At ss_cold both pulses leave the drivers 230 to 306 ps
longer than they enter, against 100 to 146 ps at ss_hot, because the trailing edge through the NANDs'
pull-ups, the pass gates and the latch is slow at -40 C. In the same decks at 0.8 V (``stage_ss_cold``
and ``stage_ss_hot``), the pass gate delays a rising edge 46 to 51 ps more than the inverter beside it
at ss_cold and 12 to 13 ps more at ss_hot. The DN pair makes before
it breaks, so its trailing transfer ends on the slow fall of ``dn_on``, which comes through the pass
gate. The UP pair breaks before it makes, so its trailing transfer starts on the slow rise of ``up_on``,
which comes through the inverter. The DN pulse therefore gains more of the slow trailing edge than the
UP pulse at cold. At 0.5 V the DN pair also works in triode with about 30 mV across it, so ``rep`` less
``out`` moves the split of its current during the overlap. Shifting the amplifier's input by 4 mV,
which brings ``rep`` onto ``out``, lowered the ss_cold lock offset from 27.4 to 21.4 ps at 0.5 V and
from 17.3 to 15.6 ps at 0.8 V.

At the worst level, 0.5 V at ss_cold, the width difference is the larger part. Over the window the
current difference is the larger one. Neither can be centred for both temperatures, since both grow at
cold.

Attempt 4, UP trim on the replica error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica amplifier needs about 10 mV of input error per uA of DN less UP current that it supplies
to ``rep``. A slow loop was therefore added that integrates ``out`` less ``rep`` and adds a small current
to the UP leg, so that ``rep`` sits on ``out`` and UP equals DN at the level of ``out`` and at the die
temperature. It is a transconductor with an LVT NMOS pair and a PMOS pair, summed on a 1.6 pF MIM
capacitor, and the capacitor's voltage drives an NMOS that sinks up to about 0.5 uA from ``pgate``. The
leg was made 1.5% narrow to leave the trim room both ways.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - ss_cold lock offset 16.7 ps, but -11.3 ps at 0.85 V and unchanged at 1.2 V (``build/pump/a4_ss_cold``)
     - The NMOS pair's mirror diodes (standard PMOS, L 1) drop about 1.1 V at ss_cold (table
       pfet_01v8_L1.00_ss_cold), so the pair fell into triode with ``out`` above about 1 V
     - LVT PMOS diodes at L 0.5
   * - ss_cold 18.2 ps and ss_hot 19.8 ps (``a4b_ss_cold``, ``a4b_ss_hot``), ``rep`` still 1.3 to 3.0 mV
       below ``out`` at ss_cold
     - The loop's DC gain was below 1, since it left 54 to 56% of the current difference. The LVT
       mirrors at L 0.5 have a gm/gds near 27, and the current limit under the trim device sat in
       triode and degenerated it
     - Attempt 5
   * - ``pump_matching`` 5.15% at ss_hot (``a4b_ss_hot``)
     - Each DC pump of the testbench holds one switch on, so one current goes to ``rep`` alone, ``rep``
       leaves ``out`` and the trim goes to its upper limit. UP then read 28.64 uA at 0.4 V against 27.71
       uA without the trim, where it already led DN by 1.9%
     - A bounded trim (attempt 5)

Both corners moved towards UP by a similar amount, so the spread between them (about 38 ps) was the
same as before. The trim mends the current difference, but the width difference then sets the spread.

Attempt 5, bounded trim with DN switches at L 0.2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim now steers a 0.6 uA copy of the reference between ``pgate`` and ``vdd`` with an LVT pair
whose other gate is ``trim_nd``, the transconductor's own NMOS mirror diode. ``trim`` then settles near
the level of ``trim_nd``, so every mirror output sits at the drain voltage of its diode and the
transconductor adds little offset of its own. The mirrors are LVT PMOS at L 2 (gm/gds near 135). The
leg is 2% narrow, and the transconductor's PMOS tail carries 2 uA. With the trim alone the lock offset
was 16.3 ps at ss_cold and 20.8 ps at ss_hot (``a5b_ss_cold``, ``a5b_ss_hot``), with ``rep`` within
0.1 mV of ``out`` at 0.85 V.

The width difference was then taken on in the same hand runs (``build/pump/split``, decks built from
``a5b_ss_cold`` and ``a5b_ss_hot``). The NMOS steering pair in triode moves its steering instant by about
20 ps between 0.5 and 1.2 V, so a longer pair, which steers in saturation over more of the window,
narrows both the level spread and the temperature spread. A longer pair also drops more at 0.4 V, where
the DN sink has no headroom to spare at ss_hot.

.. list-table::
   :header-rows: 1

   * - Change with the trim (hand runs)
     - ss_cold range (ps)
     - ss_hot range (ps)
     - DN at 0.4 V, ss_hot (uA)
   * - None
     - -5.3 to 16.3
     - -20.7 to 2.6
     - 27.20
   * - Slow DN pull-downs XM64 and XM66 at 0.6 um
     - -7.1 to 13.2
     - -17.1 to 3.1
     -
   * - The same, DN switches W 0.75, L 0.3
     - 0.4 to 12.8
     - -10.3 to 3.1
     - 25.17 (``pump_matching`` 12.35%, ``c1_ss_hot``)
   * - The same, DN switches W 1, L 0.3
     - -0.9 to 13.2
     - -12.0 to 2.3
     - 26.06 (8.88%, ``c2_ss_hot``)
   * - The same, DN switches W 1.5, L 0.2
     - -5.3 to 13.8
     - -16.0 to 3.6
     - 27.10 (4.96%, ``c3_ss_hot``)
   * - Attempt 5: XM64 and XM66 at 0.42 um, L 0.2, UP NAND pull-down 4.2 um, 2 uA PMOS tail
     - -3.4 to 14.9
     - -13.7 to 6.7
     -

Each range covers 0.5, 0.8, 1.0 and 1.2 V. Attempt 5 was then run in the testbench at every
corner (``build/pump/final_tt``, ``final_ss_hot``, ``final_ff_cold``, ``final_ss_cold``, schematic).
It meets 15 ps at tt (12.8 ps), ss_hot (14.2 ps) and ss_cold (14.7 ps) and misses at ff_cold with
16.2 ps, at 1.2 V.
Every corner now ends towards UP at 1.1 to 1.2 V (-12.8, -13.6, -16.2 and -3.4 ps), while ss_cold
still starts at +14.7 ps at 0.5 V. What is left at ss_cold and 0.5 V is 5.3 ps of current difference,
where the transconductor's NMOS tail has only 35 mV and its PMOS pair works alone (``a5_ss_cold``), and
the DN pair's triode share below 0.8 V. A pair at L 0.25 brought ff_cold to -14.9 ps but ss_cold to
15.1 ps in the hand runs, and it drops more at 0.4 V.

Note that ``pump_matching`` now reads the trim at its upper limit. In each DC pump of the testbench one
current goes to ``rep`` alone, so ``rep`` leaves ``out`` and UP reads 28.48 uA at 0.4 V and ss_hot,
against 27.71 uA in the pump without the trim. That limit keeps the figure at 4.96% at ss_hot, where
DN also loses current at 0.4 V. In lock both currents reach ``rep`` together and the trim stays inside its
range.

With mismatch, the offset bench at tt and 0.819 V (``build/pump/offset_tt``, seeds 1 to 10, schematic)
gives a matched offset of 1.8 ps and ``mismatch_offset_ps`` of 26.3 ps (seed 9), against 22.8 ps
before the trim. Note that the new devices change the sample set. Seven of the ten shifts lie between
-9 and -26 ps, and ``rep`` less ``vctrl`` reaches 3.6 and 8.5 mV in seeds 7 and 8, so the
transconductor's own offset now reaches the lock charge. ss_hot and ff_cold were not run with
mismatch.

Attempt 5 is not kept, and the pump is the one of attempts 1 to 3 above. It moves the miss from
ss_cold to ff_cold (10.0 to 16.2 ps) rather than removing it, it leaves ``pump_matching`` 0.04 points
inside its limit at ss_hot only because the trim sits at its bound, and it adds a slow integrating node
to every deck that holds the pump. With that node the whole-loop deck's operating point, which at
ss_cold already needs source stepping, and a possible second working point of the trim were not
checked. The split above stands and shows what a repair must do: remove the current difference at
cold without a bounded trim, and make the DN and UP pairs hand over on the same kind of edge so the
width difference does not grow at -40 C.
