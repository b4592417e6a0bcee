Whole-loop bench
================

The ``loop`` bench runs the whole PLL on transistors at one corner under its own controller: ``refbuf``,
``pfd``, ``cpump``, ``loop_filter``, ``vco`` (``bias_gen``, the four-stage core with its splice, the
ten-stage sub-ring and eight ``buf_d2s``), ``div2``, ``div34`` and ``div2c``, wired by ``pll_core``. No
behavioural block is in the core. The controller (``rtl/``, top ``controller``) runs in Icarus inside
ngspice through the ``d_cosim`` code model. REF comes from a behavioural source with tanh edges
(10% to 90% in 120 ps, as a 150 ps linear edge) through 200 Ohm into ``refbuf``, and each clock output
is loaded with 30 fF. A PWL source would put a breakpoint at every corner of every edge, and at one of
them the tt run stopped (see the loop notes).

Controller in the deck
----------------------

``dv/cosim/controller_cosim.sv`` packs the controller's ports into one input vector and one output
vector, and the bench compiles it with the RTL into its own run folder on every run (``iverilog``, then
``ivlng`` in ngspice). A missing ``iverilog`` or a missing ``ivlng.so``, ``ivlng.vpi`` or ``libvvp.so``
next to ngspice's code models stops the bench with an error.

.. list-table::
   :header-rows: 1

   * - Signal
     - Path
   * - ``ref_clk``
     - a ``d_source`` clock written by the bench (``reference.txt``), switching at the middle of every edge
       of the REF source, phase step included
   * - ``fbc``, ``win``
     - the core's own nodes, through an ``adc_bridge`` at ``vdd``/2 with 1 ps delay
   * - ``rst_n``, ``reg_we``, ``reg_addr``, ``reg_wdata``
     - a ``d_source`` script written by the bench (``registers.txt``), changed at falling REF edges
   * - ``band``, ``sel14``, ``div3``, ``bypass34``, ``ring_en``, ``cp_en``, ``vc_preset``, ``int_hold``,
       ``div_rst``
     - ``d_cosim`` with 300 ps output delay, a ``dac_bridge`` with 100 ps edges, then a kit
       ``sky130_fd_sc_hd__buf_2`` on its own supply into the core
   * - ``lock``
     - ``d_cosim``, then a ``dac_bridge`` into 5 fF, recorded only

The 300 ps stands for a kit flip-flop's clock-to-output delay. The bridges replace the XSPICE default
of 1 ns. REF is an ideal bench source, so the controller takes its clock from the same edge times
instead of detecting the analog wave. Its edges fall where ``ref_src`` crosses ``vdd``/2, about 1 ps
before ``ref`` does behind the 200 Ohm and ``refbuf``'s input, and exactly on time, where an
``adc_bridge`` would add up to one time step.

Procedure
---------

#. The bench measures the blocks exactly as the ``model`` bench does (``pigram.modelbench.block_work``):
   the band search on the four-stage ring at ``vmid``, the lock voltage, the oscillator's gain and step
   response, the pump's current against vctrl, the detector's reset delay, and R, C1 and C2. These give
   the loop model's parameters at the corner and the stored band.
#. A probe run of the core with the pump off measures the ring's frequency at the lock voltage, and the
   preset is moved by the frequency error over the gain when that exceeds 1 mV of vctrl. The preset only
   sets vctrl at the start of the run and in the next probe, because the controller presets vctrl to
   ``vmid`` on its cold start.
#. An exit probe replays the self-refresh exit on the core at the preset, with the controls as PWL
   sources at the controller's own times: the ring runs, stops for the self-refresh cycles, restarts,
   and the dividers are released on the falling REF edge 1.5 cycles later. It gives the first feedback
   edge after that falling edge and the delay of ``refbuf``.
#. The run itself follows the controller from reset. The register script writes BAND_800 with the
   stored band and its valid bit at REF edge 2, enable at edge 3, and LOCK_CFG = 0x62 (hold 6, lock
   after 2 clean cycles) at edge 4. The controller's cold start waits 20 bias cycles with vctrl preset
   to ``vmid``, releases the dividers and starts the pump at edge 26, and flags lock. LOCK_CFG goes back
   to its reset value 0x68 (hold 6, lock after 8 clean cycles) at edge 55, so the exit is judged with
   it. Self-refresh is set at edge 56 and cleared at edge 59, so the controller takes the short exit
   from tracking: ring on at edge 60, dividers released on the falling edge after edge 61, pump on at
   edge 62. The run ends 45 compared REF edges after the exit's pump-on, 107 REF cycles in all.

The controller releases the dividers on a falling REF edge and starts the pump on the next rising
edge, and the first feedback edge falls on the restarted ring's own edges, so the first phase error is
set by the exit's timing. A REF duty cycle would move the release and so snap that error to the ring's
grid of edges. The bench therefore leaves REF as it is up to the releasing edge and steps its phase at
the exit's pump-on edge, by the amount that puts the first compared REF edge 2.5 ns after the exit
probe's first feedback edge (fb leading) or 2.5 ns before it (REF leading). The bench refuses a run whose
first compared error is more than 0.2 ns from the target, and one in which lock was not flagged before
self-refresh, because the exit would then not start from lock.

The phase error of each cycle is the feedback edge less the reference edge at the detector's inputs
(``refi`` and ``fb``), crossing ``vdd``/2, from the exit's pump-on edge. Every figure below comes from
the exit part of the run.

Every transient of the bench uses trap integration with ``reltol=3e-4``, ``xmu=0.4`` and the KLU
solver, at every corner and in the probe runs too. With ``xmu`` at 0.45 or above the ss_hot run stops
at a REF breakpoint (see the loop notes). ``xmu=0.4`` makes the ring 0.54% faster at a given vctrl
than plain trap, which the probe folds into the preset.

ngspice lowers the truncation tolerance ``trtol`` from 7 to 1 in any deck that holds an XSPICE device.
Every deck of the bench therefore sets ``xtrtol=7``, so the run under the controller integrates the
ring exactly as the probes and the block runs do. With ``trtol`` at 1 the running ring takes steps of
about 10 ps instead of the 20 ps maximum and one point in five is rejected, and it runs 0.1% slower.

The cold start keeps 30 cycles of tracking before self-refresh, because the exit starts from the vctrl
that self-refresh holds. The cold start begins at ``vmid``, and C1 approaches the lock voltage slowly
after the hold (21 mV above its final value 13 cycles after the pump-on, 4 mV at self-refresh, tt
design run). A shorter cold start would hand the exit a start far from its preset. The two clean cycles
of the cold start only make sure that lock is flagged before self-refresh at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``settle_cycles``
     - first cycle (the first compared edge is cycle 0) from which every error stays within 50 ps of the
       final value, the mean of the last 5 cycles; a run that has not settled reports 45
   * - ``flag_cycles``
     - REF edges from the exit's pump-on (``cp_en`` rising at the core) to the first rise of the
       controller's ``lock``; a run in which lock never rises reports 45
   * - ``static_phase_error_ps``
     - magnitude of the final value
   * - ``power_mw``
     - mean power of the core's supply over the last 5 cycles, bench buffers excluded
   * - ``stored_band``
     - the band that the search keeps, written to BAND_800
   * - ``tuned_vctrl_v``, ``kvco_mhz_per_v``
     - lock voltage and oscillator gain from the block runs
   * - ``preset_vctrl_v``, ``preset_shift_mv``
     - the preset after the probe run, and its distance from the tuned voltage
   * - ``held_vctrl_v``
     - vctrl at the exit's pump-on, as the self-refresh held it
   * - ``final_vctrl_v``, ``preset_error_mv``
     - vctrl at the last reference edge, and the held vctrl less that
   * - ``initial_error_ps``
     - phase error of cycle 0
   * - ``step_error_pct``
     - largest difference of the model's and the transistors' responses, share of the first error
   * - ``cpu_s``
     - CPU time of the bench, ngspice and Icarus included

The bench also prints the time points, Newton iterations and rejected points of the run, the cold
start's pump-on and lock, and the REF phase step.

With fb leading, the exit's cycle 0 goes uncorrected. ``cp_en`` reaches the pump about 0.45 ns after the
REF edge that it is started on, and the detector's DN pulse, which began 2.5 ns earlier with the fb edge,
has been reset by then. This is the real controller's restart timing (the design review, L5), and the
bench keeps it. The loop model is therefore stepped from the first cycle whose detector pulse is still
open when the pump comes on (cycle 1 with fb leading, cycle 0 with REF leading), from the run's own error
in that cycle, with the rest of the hold and for the remaining cycles. ``step_error_pct`` is the largest
difference of the two responses in any of those cycles, as a share of the model's first error.

Running it
----------

You run the bench with fb leading with::

    signoff sim signoff/pigram.toml loop --corner tt

and plot the run with ``python -m pigram.plots lock build/signoff/pigram.sim.loop/spec/loop/tt
doc/plots/lock_tt.png`` (``make lock`` does both). Set ``PIGRAM_LOOP_LEAD=ref`` to start with REF
leading. ``make lock-ref`` runs that sign at the three corners, outside CI.

Results
-------

The controller has run in the whole loop once, at tt with fb leading, in a design run of this bench's
decks outside ``signoff`` (the schematic cells with the extracted ring core, from the cells and model
header of a ``signoff sim`` run at tt, band 8, preset 0.8166 V). The bench's block work and model
comparison were not part of that run, so it gives no ``step_error_pct`` and no ``cpu_s``. No
``signoff sim`` run of this revision of the bench has finished at any corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt, design run
   * - ``initial_error_ps``
     - -2,500 within 200
     - -2,538
   * - ``settle_cycles``
     - at most 25
     - 20
   * - ``flag_cycles``
     - at most 35
     - 15
   * - ``static_phase_error_ps``
     - at most 80
     - 28.4
   * - ``power_mw``
     - at most 9 (tt)
     - 5.09
   * - ``held_vctrl_v``, ``final_vctrl_v``
     -
     - 0.8257, 0.8213
   * - cold start: pump-on to ``lock``
     -
     - 26 cycles
   * - exit probe: first fb edge after the releasing edge, REF step
     -
     - 3.962 ns, +1.366 ns
   * - run: time points, iterations, rejected points
     -
     - 101,360, 403,706, 22,844
   * - ngspice analysis time of the run
     -
     - 1,535 s

The run takes 94 time points a nanosecond, against 51 in the run without the controller, and rejects
about one point in five, so the bench as it stands exceeds both its 30-minute bound and the CPU that
the sign-off can give it (see the loop notes).
