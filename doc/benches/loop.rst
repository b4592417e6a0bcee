Whole-loop bench
================

The ``loop`` bench runs the whole PLL on transistors at one corner: ``refbuf``, ``pfd``, ``cpump``,
``loop_filter``, ``vco`` (``bias_gen``, the four-stage core with its splice, the ten-stage sub-ring and
eight ``buf_d2s``), ``div2``, ``div34`` and ``div2c``, wired by ``pll_core``. No behavioural block is in
the deck. The bench drives the controller's outputs itself, each through a kit ``sky130_fd_sc_hd__buf_2``
with its own supply, so the core sees real edges, and runs the controller's RTL afterwards on the
detector's ``win`` flag of each run. REF comes from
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
   the ring is more than 1 mV of vctrl away from 800 MHz, the preset is moved and the probe is run
   again, up to three probes in all. This preset stands in for the stored preset code, which holds the
   voltage of the last lock.
#. The whole loop then runs twice from the stored band, with vctrl and C1 preset: once with the first
   compared reference edge 2.5 ns after the first feedback edge (fb leading) and once with it 2.5 ns
   before (REF leading). The two runs are separate ngspice processes that run side by side. ``cp_en``
   and ``int_hold`` rise with the divider release, and ``int_hold`` falls after the sixth compared
   reference edge. Each run lasts 45 reference cycles.
#. The controller's RTL runs in Icarus on each run's ``win`` flag, read 1 ns before every compared REF
   edge, after a rate change to 800 MHz on the stored band (``dv/win_replay.sv``), at LOCK_CFG 0x68 and
   0x6F. During a restart no output of the controller depends on ``win`` until ``lock`` rises, so the
   replay flags lock at the cycle that the controller in the loop would.
#. The lock offset with mismatch is run once, at the final vctrl of the sign with the larger matched
   static error, and added to the static error of each sign.

The preset comes from the circuit, not from an ``.ic``. A source at the preset voltage drives ``vctrl``
through 1 kOhm and a pass gate of minimum kit devices, whose gates come from kit buffers. The pass gate
opens 5 ns into the run, 15 ns before the dividers start, and C1 follows ``vctrl`` through R, since
``int_hold`` is low at the operating point. The pass gate is there because the whole deck's operating
point fails every stepping at ss_cold, and ngspice's fallback, a transient operating point, drops every
``.ic`` (see the loop notes). The bench refuses a run whose ``vctrl`` is more than 5 mV from the preset at
its first point or at the divider release.

C1 also starts at the preset with an ``.ic``, and the hold follower's ``sense`` and ``fout`` are steered
there with a ``.nodeset``. An earlier deck clamped ``sense`` and ``fout`` with the ``.ic`` as well. The
follower's inner stage then started away from its working level, and at ss_cold it was still slewing
back when ``int_hold`` rose, so R's far end was pulled 0.07 V below C1 and the first cycles read as a
model agreement of 81% (see the loop filter notes).

The phase error of each cycle is the feedback edge less the reference edge at the detector's inputs
(``refi`` and ``fb``), crossing ``vdd``/2.

Every transient of the bench uses trap integration with ``reltol=3e-4``, ``xmu=0.4``, the KLU solver and
a largest step of 25 ps (50 steps a ring cycle), at every corner and in the probe runs too. With ``xmu``
at 0.45 or above the ss_hot run stops at a REF breakpoint (see the loop notes). ``xmu=0.4`` makes the
ring 0.54% faster at a given vctrl than plain trap, and the 25 ps step another 0.07% against 20 ps
(probe at ss_cold), which the probe folds into the preset.

Before each probe the deck is run once for 10 ps with the ring disabled, and the probe and both loop
runs fix every node of ``bias_gen`` (except the ring enable's own inverter), ``cpump`` and
``loop_filter``, and the ``icp`` and ``vmid`` nets, at the levels of that run with an ``.ic``. The
operating point then has only the ring, its buffers, the dividers and the detector left to solve. With
the ring enabled the whole deck fails gmin and source stepping at ss_cold, and ngspice's transient
operating point then runs the ring for 10 us, which took over 20 minutes of CPU in a design run. With
the ring disabled that fallback takes under a minute, and each ring-off run after the first starts from
the previous one's solution with a ``.nodeset`` and skips the steppings that failed in the first. These
nodes do not depend on the ring, so the held levels are those of the running loop.

A DC solution holds both ends of the bias generator's 160 kHz reference low-pass (``nref`` and
``nref_quiet``) at one level. At ss_cold the transient search that follows the failed steppings left
``nref_quiet`` 1.6 mV short of ``nref``, and a probe held there ran 0.2% slow against one held at a
settled solution (803.85 against 805.52 MHz at 0.7854 V), because the reference then drifts through the
whole run. A ring-off solution whose low-pass is more than 50 uV from its input is therefore solved
again by the transient search alone (``gminsteps=0 srcsteps=0``), which starts from scratch, settles
the low-pass and takes a few seconds, and a solution that still has not settled fails the bench. At
ff_cold the transient search alone stops with "timestep too small", so it is not the first choice.

The first probe solves the rest of the deck from scratch. Every later probe and both loop runs start
Newton at that probe's initial transient solution, with a ``.nodeset`` on each of its nodes other than
those the deck sets itself. From the first probe that source stepping solved after both gmin steppings
failed, the later runs skip gmin stepping with ``gminsteps=0``.

The first probe moves the preset by its frequency error over the chord between the two static band
points about the lock voltage (``kvco_points_mhz_per_v``), and each later probe by the slope between
the last two probes, up to three probes. The oscillator's gain from the 50 ns after a step is about a
quarter below the slope that a probe sees after 20 ns at ss_hot, so a first move by that gain left the
preset 5 to 6 mV low there, and tt, ss_hot and ff_cold needed a third probe. In the sign-off run of 723efb6 the
chord was 315, 289, 304 and 381 MHz/V at tt, ss_hot, ff_cold and ss_cold, against 311, 294 and 319 MHz/V
between the first two probes at the first three corners, so one move by the chord brings the preset
within the 1 mV that ends the probes.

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
     - the matched static error plus the mismatch offset, which the row ``static_phase_error`` judges
   * - ``power_mw``
     - mean power of the core's supply over the last 5 cycles, bench buffers and the preset source
       excluded
   * - ``step_error_pct``
     - largest difference of the model's and the transistors' responses, share of the first error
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
   * - ``flag_cycles``, ``flag_cycles_most_clean``
     - REF edges from the pump-on edge to the edge that raises ``lock`` for good, worse sign, at 8 and
       15 clean cycles; not printed when a run has no lock at its end or the band is dropped
   * - ``cpu_s``
     - CPU time of the bench, ngspice included

The figures of each run carry the suffix ``_fb`` or ``_ref``. ``settle_cycles``,
``matched_static_phase_error_ps``, ``static_phase_error_ps``, ``power_mw`` and ``step_error_pct`` are
also printed without a suffix, as the larger of the two signs, and those are the figures that the rows
judge. A figure that one sign lacks is not printed without its suffix, so its row fails. The bench
prints the time points, Newton iterations and rejected points of each loop run. The loop model is
stepped from each run's own first error, for the same 45 cycles with the same hold, and
``step_error_pct`` is the largest difference of the two responses in any cycle, as a share of that
first error.

The 200 MHz mode
----------------

The ``training`` bench (``pigram.training``) runs the same deck in the 200 MHz mode (``sel14`` and
``bypass34`` high) as the controller restarts it after a rate change:

#. The band search runs on the fourteen-stage ring at 0.85 V, counted at the 200 MHz ratio.
#. Ring-off runs find ``vmid`` as the core makes it, and hold the bias generator, pump and filter at
   their levels there, as above.
#. The core's own preset holds ``vctrl`` and C1 at ``vmid`` from the start to the pump-on at 160 ns,
   the 16-cycle preset of a rate change. A probe with the pump off finds the first feedback edge. When
   REF would lead it by 2.5 ns less than 1 ns after the divider release, inside the detector's recovery
   from reset, the release moves to that feedback edge and the probe runs again, and the divider's first
   edge then comes a ring period later.
#. Both signs of the 2.5 ns error run for 120 REF cycles, with the hold of 6 cycles and a largest step
   of 100 ps (50 steps a ring cycle).
#. The controller's RTL runs on each run's ``win`` flag after a rate change to 200 MHz on the stored
   band, at LOCK_CFG 0x68 and 0x6F, with a second ``lock_detect`` that keeps tracking when the
   controller drops the band.

The phase errors of this bench pair each REF edge with the nearest feedback edge, so an error past half
a period, where the detector slips a cycle, reads from the next edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``flag_cycles``
     - REF edges from the pump-on edge to the edge that raises ``lock`` for good, worst of both signs at
       both settings, which the project row ``training_lock`` holds to 35; not printed when a run has no
       lock at its end or the band is dropped
   * - ``flag_cycles_fb_8``, ``flag_cycles_ref_15`` and the like
     - the same for one sign and setting
   * - ``detector_flag_cycles``
     - the worst lock edge of the detector that keeps tracking
   * - ``bands_dropped``
     - runs in which the controller dropped the band, which the project row ``training_band_kept``
       holds to 0
   * - ``stored_band``, ``vmid_v``, ``settle_cycles_fb``, ``settle_cycles_ref``, ``final_vctrl_v_fb``,
       ``final_vctrl_v_ref``, ``initial_error_ps_fb``, ``initial_error_ps_ref``, ``cpu_s``
     - as in the loop bench; a run that has not settled reports 120

You run it at one corner with ``signoff sim signoff/pigram.toml training --corner ss_hot``. It runs two
ngspice processes side by side during the loop runs.

In the CI run of b3973a7 (schematic blocks with the extracted ring core):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ``stored_band`` (``vmid_v``)
     -
     - 12 (0.8503)
     - 15 (0.8078)
     - 8 (0.8928)
     - 15 (0.8102)
   * - release moved to the first feedback edge
     -
     - yes, 162.930 ns
     - no
     - no
     - no
   * - lock edge, fb leading, 8 and 15 clean cycles
     -
     - 34, 41
     - 88, 95
     - 28, 35
     - 27, 34
   * - lock edge, REF leading, 8 and 15 clean cycles
     -
     - 37, 44
     - 81, 88
     - 21, 28
     - 29, 36
   * - ``flag_cycles``
     - at most 35
     - 44
     - 95
     - 35
     - 36
   * - ``bands_dropped``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``settle_cycles``, fb and REF leading
     -
     - 50, 44
     - 113, 104
     - 35, 28
     - 24, 35
   * - ``final_vctrl_v``, fb and REF leading
     -
     - 0.7750, 0.7752
     - 0.9096, 0.9103
     - 0.8420, 0.8421
     - 0.8049, 0.8050
   * - ``cpu_s``
     -
     - 2218.2
     - 1855.6
     - 2486.9
     - 2259.3

The detector that keeps tracking locks at the same edge as the controller in every run. Lock fell once
before the edge given, at tt with REF leading and 8 clean cycles. ``training_lock`` misses at tt, ss_hot and ss_cold, and the loop notes give the
cause and the attempts.

Running it
----------

You run both signs at one corner with::

    signoff sim signoff/pigram.toml loop --corner tt

and plot both runs with ``python -m pigram.plots lock build/signoff/pigram.sim.loop/spec/loop/tt
doc/plots/lock_tt.png`` (``make lock`` does both). The bench runs two ngspice processes side by side
during the loop runs and the offset run, so give it two cores.

Results
-------

Every figure below comes from the ``loop`` bench in the CI run of b3973a7, on schematic blocks with the
extracted ring core, with signoff running the four corners side by side with the other benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ``stored_band``
     -
     - 8
     - 15
     - 3
     - 11
   * - ``preset_vctrl_v`` (``preset_shift_mv``)
     -
     - 0.8114 (-18.6)
     - 0.7880 (-24.0)
     - 0.8896 (-17.0)
     - 0.7701 (-15.2)
   * - probes (ring-off runs)
     -
     - 2 (2)
     - 2 (2)
     - 2 (2)
     - 2 (3)
   * - ``settle_cycles``, fb leading
     -
     - 11
     - 18
     - 8
     - 11
   * - ``settle_cycles``, REF leading
     -
     - 11
     - 18
     - 6
     - 10
   * - ``settle_cycles``
     - at most 25
     - 11
     - 18
     - 8
     - 11
   * - ``matched_static_phase_error_ps``, fb leading
     -
     - 0.34
     - 12.31
     - 7.78
     - 31.79
   * - ``matched_static_phase_error_ps``, REF leading
     -
     - 6.65
     - 15.16
     - 5.54
     - 31.81
   * - ``matched_static_phase_error_ps``
     - at most 25
     - 6.65
     - 15.16
     - 7.78
     - 31.81
   * - ``mismatch_offset_ps``
     -
     - 24.96
     - 23.87
     - 21.42
     - 44.47
   * - ``static_phase_error_ps``, fb leading
     -
     - 25.30
     - 36.17
     - 29.20
     - 76.26
   * - ``static_phase_error_ps``, REF leading
     -
     - 31.61
     - 39.02
     - 26.96
     - 76.27
   * - ``static_phase_error_ps``
     - at most 80
     - 31.61
     - 39.02
     - 29.20
     - 76.27
   * - ``power_mw`` (both signs)
     - at most 9 at tt
     - 6.546
     - 5.951
     - 7.718
     - 5.095
   * - ``step_error_pct``, fb leading
     -
     - 13.23
     - 19.40
     - 9.66
     - 9.39
   * - ``step_error_pct``, REF leading
     -
     - 10.54
     - 20.56
     - 7.74
     - 7.32
   * - ``step_error_pct``
     - at most 20
     - 13.23
     - 20.56
     - 9.66
     - 9.39
   * - ``preset_error_mv``, fb and REF leading
     -
     - -2.1, -1.9
     - -6.0, -5.1
     - -1.4, -1.4
     - -2.2, -2.1
   * - loop run, fb leading: time points, iterations, rejected points
     -
     - 20,920, 95,404, 812
     - 20,095, 89,403, 428
     - 27,298, 135,607, 4,824
     - 20,689, 100,509, 737
   * - loop run, REF leading
     -
     - 20,711, 94,628, 806
     - 19,916, 88,521, 453
     - 27,144, 134,969, 4,870
     - 20,487, 99,881, 735
   * - ``flag_cycles``, 8 clean cycles, fb and REF leading
     -
     - 15, 15
     - 23, 17
     - 15, 15
     - 17, 14
   * - ``flag_cycles``
     - at most 35
     - 15
     - 23
     - 15
     - 17
   * - ``flag_cycles_most_clean``, 15 clean cycles
     -
     - 22
     - 30
     - 22
     - 24
   * - CPU of the block work, the probes with their ring-off runs, the two loop runs, and the offset run
       with the replays (s)
     -
     - 147, 109, 871, 151
     - 138, 82, 805, 137
     - 177, 193, 1369, 309
     - 153, 146, 949, 264
   * - ``cpu_s``
     -
     - 1277.2
     - 1161.8
     - 2048.0
     - 1511.5

The rows hold at every corner but two. ``step_error_pct`` misses at ss_hot (20.56% with REF leading),
where the transistors still correct the first cycles more slowly than the model (design review D4 and
B4). ``matched_static_phase_error_ps`` misses at ss_cold (31.81 ps), most of which is the pump's lock
charge (pump testbench page), and ``static_phase_error_ps`` there is 76.3 ps against 80.

The CPU times were taken while signoff ran the other benches on the same eight cores, and the same
run moves with that load (CPU record).
