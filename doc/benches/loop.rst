Whole-loop bench
================

The ``loop`` bench runs the whole PLL on transistors at one corner: ``refbuf``, ``pfd``, ``cpump``,
``loop_filter``, ``vco`` (``bias_gen``, the four-stage core with its splice, the ten-stage sub-ring and
eight ``buf_d2s``), ``div2``, ``div34`` and ``div2c``, wired by ``pll_core``. No behavioural block is in
the deck. The controller is not built yet, so the bench drives the controller's outputs itself, each
through a kit ``sky130_fd_sc_hd__buf_2`` with its own supply, so the core sees real edges. REF comes from
a pulse source with 150 ps edges through 200 Ohm into ``refbuf``. Each clock output is loaded with
30 fF.

Procedure
---------

The bench works as the controller will on a restart in the 800 MHz mode:

#. It measures the blocks exactly as the ``model`` bench does (``pigram.modelbench.block_work``): the
   band search on the four-stage ring at ``vmid``, counted as the controller counts (at most five short
   ring runs), the lock voltage from one or two points near it, the oscillator's gain and step
   response, the pump's current against vctrl, the detector's reset delay, and R, C1 and C2. These
   give the loop model's parameters at the corner (see the model page).
#. A probe run of the whole loop with the pump off measures the ring's frequency at that voltage over
   12 periods, once the ring has run 20 ns, and the first feedback edge after ``div_rst`` falls. When
   the ring is more than 1 mV of vctrl away from 800 MHz, the preset is moved by the frequency error over
   the gain and the probe is run again. This preset stands in for the stored preset code, which holds
   the voltage of the last lock.
#. The whole loop then starts from the stored band, with vctrl and C1 preset, and the first compared
   reference edge 2.5 ns after the first feedback edge (fb leading) or 2.5 ns before it (REF leading).
   ``cp_en`` and ``int_hold`` rise with the divider release, and ``int_hold`` falls after the sixth
   compared reference edge. The run lasts 45 reference cycles.

The phase error of each cycle is the feedback edge less the reference edge at the detector's inputs
(``refi`` and ``fb``), crossing ``vdd``/2.

Every transient of the bench uses trap integration with ``reltol=3e-4``, ``xmu=0.4`` and the KLU
solver, at every corner and in the probe runs too. With ``xmu`` at 0.45 or above the ss_hot run stops
at a REF breakpoint (see the loop notes). ``xmu=0.4`` makes the ring 0.54% faster at a given vctrl
than plain trap, which the probe folds into the preset.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``settle_cycles``
     - first cycle (the first compared edge is cycle 0) from which every error stays within 50 ps of the
       final value, the mean of the last 5 cycles; a run that has not settled reports 45
   * - ``matched_static_phase_error_ps``
     - magnitude of the final value, with matched devices, which the project row
       ``matched_static_phase_error`` holds under 25 ps so that mismatch keeps at least 30% of the 80 ps
       (its parts are split in the detector notes)
   * - ``mismatch_offset_ps``
     - the largest shift of the lock offset over ten fixed-seed mismatch samples of the detector, pump and
       filter at the final vctrl (the offset run of the pump page, seeds 1 to 10)
   * - ``static_phase_error_ps``
     - the sum of the two, which the row ``static_phase_error`` judges
   * - ``power_mw``
     - mean power of the core's supply over the last 5 cycles, bench buffers excluded
   * - ``stored_band``
     - the band that the search keeps
   * - ``tuned_vctrl_v``, ``kvco_mhz_per_v``
     - lock voltage and oscillator gain from the block runs
   * - ``preset_vctrl_v``, ``preset_shift_mv``
     - the preset after the probe runs, and its distance from the tuned voltage
   * - ``final_vctrl_v``, ``preset_error_mv``
     - vctrl at the last reference edge, and the preset less that
   * - ``initial_error_ps``
     - phase error of cycle 0
   * - ``step_error_pct``
     - largest difference of the model's and the transistors' responses, share of the first error
   * - ``cpu_s``
     - CPU time of the bench, ngspice included

The bench also prints the time points, Newton iterations and rejected points of the loop run.
The loop model is then stepped from the transistor run's own first error, for the same 45 cycles with
the same hold, and ``step_error_pct`` is the largest difference of the two responses in any cycle, as
a share of that first error. ``flag_cycles`` needs the controller's lock detector, so it is not
printed yet.

Running it
----------

You run the bench with fb leading with::

    signoff sim signoff/pigram.toml loop --corner tt

and plot the run with ``python -m pigram.plots lock build/signoff/pigram.sim.loop/spec/loop/tt
doc/plots/lock_tt.png`` (``make lock`` does both). Set ``PIGRAM_LOOP_LEAD=ref`` to start with REF
leading. ``make lock-ref`` runs that sign at the three corners, outside CI.

Results
-------

All figures come from the schematic. The fb-leading column of each pair is the CI run of this
revision (``signoff run``). The REF-leading runs are ``signoff sim`` runs of the same cells with
``PIGRAM_LOOP_LEAD=ref``, outside CI, as ``make lock-ref`` runs them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - ``settle_cycles``, fb leading
     - at most 25
     - 9
     - 13
     - 5
   * - ``settle_cycles``, REF leading
     - at most 25
     - 9
     - 15
     - 6
   * - ``static_phase_error_ps``, fb leading
     - at most 80
     - 17.0
     - 35.0
     - 6.9
   * - ``static_phase_error_ps``, REF leading
     - at most 80
     - 14.8
     - 31.7
     - 6.9
   * - ``power_mw``, fb leading
     - at most 9 (tt)
     - 4.08
     - 3.87
     - 4.64
   * - ``step_error_pct``, fb leading
     - at most 20
     - 15.9
     - 14.8
     - 14.8
   * - ``step_error_pct``, REF leading
     - at most 20
     - 7.4
     - 10.2
     - 7.2
   * - ``stored_band``
     -
     - 7
     - 13
     - 3
   * - ``preset_vctrl_v`` (``preset_shift_mv``)
     -
     - 0.756 (-15.4)
     - 0.767 (-17.5)
     - 0.781 (-15.2)
   * - ``preset_error_mv``, fb leading
     -
     - -0.1
     - -0.8
     - -0.4
   * - loop run, fb leading: time points, iterations, rejected points
     -
     - 24,098, 106,927, 5
     - 24,156, 103,188, 0
     - 25,923, 125,518, 1,361
   * - ``cpu_s``, fb leading
     -
     - 700
     - 591
     - 715
   * - ``cpu_s``, REF leading
     -
     - 704
     - 613
     - 749

The loop settles within 25 cycles and 80 ps at every corner with either sign, and the model follows
the transistors within 16% of the step. At ff_cold the loop run rejects about 1,360 time points,
against 0 to 5 at the other corners, which was not looked into.

The CPU times were taken with the other benches of the sign-off running beside the loop on 8 cores,
and they move with the load by up to 1.7 times for the same iterations. About 95 to 175 s go to the
block work, 50 s to the two probes and the rest to the loop run.
