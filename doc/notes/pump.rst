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
nominal offset by about -7 ps. It is not in this revision, because the UP NAND would have to be
balanced again at every corner.

The offset run at the loop's lock voltage (schematic, seeds 1 to 10, see the charge pump testbench)
confirms the spread with the detector, the pump and the loop filter together. The worst shift from
the matched offset is 76.4 ps at tt, 94.1 ps at ss_hot and 63.4 ps at ff_cold, all in seed 9. Added to
the matched loop's static phase error of the last CI run, that gives 100.2, 136.9 and 78.4 ps against
the specification's 80 ps. The detector's pulse widths move by 11 to 24 ps rms and the pump's own share
by 29 to 33 ps rms. Meeting 80 ps at ss_hot needs a spread about 2.5 times smaller, which by the area
law for threshold mismatch is about six times the gate area in the pump's mirrors and larger cells in
the detector's pulse path. That is not in this revision, so the static phase error with mismatch is open.

Whole deck in a DC sweep
------------------------

With the detector and the bias generator in the pump bench, a DC sweep of ``out`` fell back on gmin
stepping at every point (84 s at tt for 131 points), and so did the operating point of every transient.
Two changes cured the operating points: a 1 kOhm sense resistor in place of a 0 V ammeter between the
bias generator's ``icp`` and the pump, and a nodeset of ``rep`` to the level of ``out``. The DC pumps
still did not converge point to point, so the bench now steps their ``out`` in a transient staircase of
150 ns steps. Each step is read at its end, within 0.05 uA of a DC operating point at tt.
