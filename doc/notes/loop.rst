Loop development notes
======================

The loop was first closed on behavioural stand-ins (``dev/behavioural/blocks.sp``): an ideal phase
integrator for the oscillator with the plan's gain (460 MHz/V at 800 MHz), digital flip-flops for the
detector and dividers, a controlled current for the pump, and the plan's R, C1 and C2 with ideal hold and
preset switches. No signed-off deck includes these blocks. The transistor blocks then replaced them one
at a time, since ngspice keeps the first definition of a subcircuit and the transistor netlist is
included ahead of the stand-ins.

Settling against the preset voltage
-----------------------------------

The behavioural loop (``python -m dev.behavioural.run``, typical models for the kit buffers) settles a
2.5 ns step within 50 ps in 6 reference cycles when vctrl and C1 are preset to the lock voltage. Preset
away from the lock point it takes far longer, because the hold keeps C1 still and the frequency error
must then be integrated after the hold:

.. list-table::
   :header-rows: 1

   * - Preset error
     - Frequency error
     - Settled at cycle
   * - 0 V
     - 0
     - 6
   * - -0.01 V
     - 0.6%
     - 21
   * - -0.06 V
     - 3.4%
     - 33
   * - -0.17 V
     - 10%
     - 35

A restart that presets vctrl to ``vmid`` therefore cannot meet 25 cycles. The loop bench presets vctrl and
C1 to the lock voltage read from the stored band's tuning curve, which is the voltage a stored preset code
would restore, and prints the difference from the voltage the loop settles at (``preset_error_mv``).

Failures on transistors
-----------------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The first transistor loop stopped at 130 ns with "Timestep too small".
     - Many nodes switch together there (a feedback edge, the ``win`` samplers and the counting divider),
       and with the default tolerance trap integration found no step that converged.
     - The loop deck runs trap with ``reltol=3e-4``, which passes the same point.
   * - At tt the loop rang with a period of about 22 reference cycles and settled only at cycle 39.
     - The ring's frequency follows ``vbp``, which sets the load resistance, more than the tail current.
       ``vbp`` came from a feed-forward of an eighth of the tail current and a trim amplifier with a
       0.36 uA tail and 1.8 pF, so a 100 mV, 8 ns step of vctrl moved the frequency only after 10 to
       40 ns. The proportional path then acted several cycles late.
     - The feed-forward was made four times stronger and the trim amplifier got a 5 uA tail and
       0.45 pF. The same step now moves the frequency within about 8 ns, and the loop settles at
       cycle 11. With 0.2 pF the trim loop rang, which showed as 30 ps of cycle-to-cycle phase
       error in lock.
   * - At ss_hot the whole-loop run stopped with "Timestep too small" at 142 ns, with trap and
       ``reltol=3e-4``.
     - Not found yet. The failure again names the ``int_hold`` source, which is idle at that time,
       while the detector's ``win`` samplers and the dividers switch together.
     - Open. Gear integration runs through at every corner, but it damps the nearly sinusoidal ring and
       changes its response to vctrl: at tt the loop then overshoots by 227 ps and settles at cycle 20,
       against cycle 11 with trap. The bench keeps trap, and the row stays open at ss_hot.
   * - At ff_cold the phase error keeps a ripple of about 50 ps peak with a period of five reference
       cycles, so it never stays within 50 ps of its final value (``settle_cycles`` 45).
     - Probably the faster trim loop of ``vbp``, which has more gain at ff_cold. With 0.2 pF in place
       of 0.45 pF the same ripple showed at tt.
     - Open. A larger trim capacitor trades it against the response at tt.
