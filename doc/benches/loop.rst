Whole-loop bench
================

The ``loop`` bench runs the whole PLL on transistors at one corner: ``refbuf``, ``pfd``, ``cpump``,
``loop_filter``, ``vco`` (``bias_gen``, the four-stage core with its splice, the ten-stage sub-ring and
eight ``buf_d2s``), ``div2``, ``div34`` and ``div2c``, wired by ``pll_core``. No behavioural block is in
the deck. The controller is not built yet, so the bench drives the controller's outputs itself, each
through a kit ``sky130_fd_sc_hd__buf_2`` with its own supply, so the core sees real edges. REF comes from
a pulse source with 150 ps edges through 200 Ohm into ``refbuf``. Each clock output is loaded with
30 fF.

The bench works as the controller will on a restart in the 800 MHz mode:

#. It measures the four-stage ring at ``vmid`` for all 16 codes and runs the band search on those
   frequencies, counted as the controller counts them (32 feedback cycles a window, keep each bit whose
   count is at most 32, then the nearer of codes c and c+1).
#. It measures the chosen band at five values of vctrl, interpolates the lock voltage, and refines it
   from two more points 20 mV either side. This voltage stands in for a stored preset code.
#. A probe run with the pump off finds the first feedback edge after ``div_rst`` falls and the delay of
   ``refbuf``.
#. The whole loop then starts from the stored band, with vctrl and C1 preset to the lock voltage and the
   first reference edge 2.5 ns after the first feedback edge, so fb leads by 2.5 ns. ``cp_en`` and
   ``int_hold`` rise with the divider release, and ``int_hold`` falls after the sixth compared
   reference edge. The run lasts 45 reference cycles.

The phase error of each cycle is the feedback edge less the reference edge at the detector's inputs
(``refi`` and ``fb``), crossing ``vdd``/2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``settle_cycles``
     - first cycle (the first compared edge is cycle 0) from which every error stays within 50 ps of the
       final value, the mean of the last 5 cycles; a run that has not settled reports 45
   * - ``static_phase_error_ps``
     - magnitude of the final value
   * - ``power_mw``
     - mean power of the core's supply over the last 5 cycles, bench buffers excluded
   * - ``stored_band``, ``preset_vctrl_v``, ``final_vctrl_v``, ``preset_error_mv``
     - the chosen band, the preset voltage, the settled vctrl and their difference
   * - ``initial_error_ps``
     - phase error of cycle 0
   * - ``cpu_s``
     - CPU time of the bench, ngspice included

``flag_cycles`` needs the controller's lock detector and ``step_error_pct`` needs the loop model, so
neither is printed yet.

You run the bench with::

    signoff sim signoff/pigram.toml loop --corner tt

and plot the run with ``python -m pigram.plots lock build/signoff/pigram.sim.loop/spec/loop/tt
doc/plots/lock_tt.png`` (``make lock`` does both).
