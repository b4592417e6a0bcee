Relock after self-refresh
=========================

The stretch row ``relock_self_refresh`` asks for lock within 15 REF cycles of the write that ends a
short self-refresh, in the model with the controller. The ``model`` bench measures it with
``python3 -m dv.run cold_lock`` against its own ``parameters.json``: a cold lock at 800 MHz, self-refresh
entered as soon as ``lock`` is asserted, 100 cycles in self-refresh, then the exit. The row is missed
at every corner, and no change that is open to the controller or the model meets it. Every figure
below comes from the model with parameters from ``signoff sim`` runs of the ``model`` bench on the
extracted ring core and the other blocks as schematics.

Where the cycles go
-------------------

A trace of the tt relock (the bench's ``cold_lock`` run with the phase error printed each cycle) shows
three parts:

.. list-table::
   :header-rows: 1

   * - Cycles
     - What happens
   * - 3
     - the write lands, the short exit spends one cycle with the ring on (``WAKE``), the dividers are
       released on the next falling edge, and the pump comes on at the rising edge after it
   * - 6
     - the loop brings the restart error of -1,000 ps inside the 200 ps window of ``win``
       (-1,000, -976, -775, -461, -206 and -45 ps at tt). The first cycle is almost lost, because the
       ring follows ``vctrl`` only after the bias path's delay of 2.1 to 2.6 ns
   * - 8
     - the clean cycles of LOCK_CFG, counted from the first cycle with ``win`` low

The restart error is the plant's ``first_edge_delay`` (4 ns, not measured) less half a REF period,
because the controller releases the dividers on a falling REF edge. The dividers bench gives 3.19 to
3.34 ns from the release to the first ``fb`` edge at 800 MHz, and the ring's phase at the release
moves that by up to one ring period, so on transistors the error would be about -1.7 to -0.5 ns. The
controller can place the release only on a REF edge, so it cannot cancel this error.

The bench enters self-refresh two cycles after the cold lock is flagged, while C1 is still settling. The
relock then ends on a slow tail (+83 ps at cycle 11 of the tt trace, 48 ps at the flag, 4 ps after 60
cycles). With 200 cycles of lock before the entry the tail falls to 21 ps, but the count is still 17,
because the clean count and the restart error set it, not the tail.

Attempts
--------

The figures are the bench's ``relock_cycles``, the phase error at the cycle where ``lock`` rises, and the
final error (the mean of the last 5 of 60 cycles after the flag). The baseline is LOCK_CFG 0x68 (hold
6, clean 8) and the parameters as measured.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_hot
     - ff_cold
   * - Baseline
     - 17 (48 ps at the flag, final 4)
     - 17 (32, final 7)
     - 16 (25, final 1)
   * - 1. Clean cycles 6 (LOCK_CFG 0x66)
     - 15 (56, final 4)
     - 15 (41, final 7)
     - 14 (30, final 1)
   * - 2. Hold 4 (0x48)
     - 17 (65, final 4)
     - 17 (50, final 8)
     - 16 (36, final 1)
   * - 3. Pump current 1.2 times
     - 16 (46, final 4), 6.75 MHz, 55.2 deg
     - 16 (14, final 6), 5.23 MHz, 58.7 deg
     - 16 (16, final 1), 7.45 MHz, 54.9 deg
   * - 3. Pump current 1.4 times
     - 16 (44, final 4), 7.75 MHz, 52.5 deg
     - 16 (6, final 6), 6.02 MHz, 56.4 deg
     - 15 (16, final 1), 8.55 MHz, 52.7 deg
   * - Restart error 0 (``first_edge_delay`` 5 ns), for reference
     - 12 (63, final 4)
     - 12 (57, final 8)
     - 12 (64, final 1)

The parameters came from ``signoff sim signoff/pigram.toml model`` runs at each corner, the same runs
that give the spur figures on the model page (relock 17, 17 and 16). The attempts were made by running the controller bench against those parameter files with
LOCK_CFG written after the cold lock, with the pump current scaled in the parameters, or with the
plant's ``first_edge_delay`` changed. No RTL default was changed.

Attempt 1, fewer clean cycles. Six clean cycles give 15 at tt and ss_hot and 14 at ff_cold. At the
flag the tt error is 56 ps against a final 4 ps, so ``lock`` would rise while the phase is still 51 ps
from its final value, outside the 50 ps that the specification's settling rows allow. The restart
error on transistors is also larger than in the model, so the default stays at 8.

Attempt 2, a shorter hold. With 4 hold cycles the proportional path hands over to the integrator
earlier and the overshoot grows (up to 96 ps at tt), so the count does not move and the error at the
flag rises. A hold of 8 gave 17 at tt as well, and no hold gave 23.

Attempt 3, more loop gain. This needs the pump, the filter or the ring to change, which are analog
cells outside the controller, so it was tried on the model alone. A pump 1.2 times stronger saves one
cycle at every corner but leaves the phase margin at 54.9 degrees at ff_cold, below the 55 degrees
that the specification asks for. A pump 1.4 times stronger gives 15 at ff_cold alone and 16 at tt and
ss_hot, because the first cycle after pump-on is lost to the bias path's delay whatever the gain. It
leaves 52.5 degrees at tt and 52.7 degrees with 8.55 MHz at ff_cold.

Why the row is out of reach
---------------------------

With the exit taking 3 cycles and 8 clean cycles for the flag, 15 cycles leaves 4 cycles to bring a
restart error of at least 0.5 ns inside 200 ps. The bias path's delay costs the first of them, and the
loop's bandwidth, held to 4 to 8 MHz with 55 degrees of margin, corrects about half the error a cycle
at best. Only a restart error below the window (about 12 cycles in the model) or fewer clean cycles
meets the row, and fewer clean cycles flag lock before the phase has settled to the specification's
50 ps. The best figures are those of the baseline: 17, 17 and 16 cycles at tt, ss_hot and ff_cold.

Pump on before the release
--------------------------

The controller now turns the pump and hold on at the rising REF edge before the divider release, so
the first compared edges are corrected (see the Restart section of the controller page). The model
bench in the CI run of that change gives 16, 16 and 15 cycles at tt, ss_hot and ff_cold, one cycle
fewer at each corner. The row is met at ff_cold and still missed by one cycle at tt and ss_hot, for the
reasons above. These are now the best figures.
