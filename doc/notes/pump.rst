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
