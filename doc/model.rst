Loop model
==========

The loop model (``pigram/model.py``) describes the charge-pump loop at one corner with parameters
taken from short block simulations at that corner. It has two parts. A sampled z-domain model of the
linear loop gives the unity-gain frequency and the phase margin. A cycle-by-cycle time model keeps the
nonlinear parts (the tuning table, the pump's current against voltage, the detector's pulses and the
integrator hold) and serves both the phase-step response and the ``Plant`` that the controller's cocotb
bench closes its loops around. The ``model`` bench (``pigram/modelbench.py``) measures the blocks,
builds the parameters, prints the model's figures and runs the controller against the model.

Equations
---------

The pump drives the passive filter, R in series with C1, both beside C2:

.. math::

   Z(s) = \frac{1 + s R C_1}{s (C_1 + C_2) \left(1 + s R \frac{C_1 C_2}{C_1 + C_2}\right)}

The ring does not follow ``vctrl`` at once. The bias generator's trim loop sets ``vbp``, so the
oscillator's control is ``vctrl`` through a delay :math:`d` and a second-order path:

.. math::

   f(t) = F_{code}\big(v_s(t)\big), \qquad
   v_s(s) = H(s)\, e^{-s d}\, v_{ctrl}(s), \qquad
   H(s) = \frac{\omega_n^2}{s^2 + 2 \zeta \omega_n s + \omega_n^2}

where :math:`F_{code}` is the tuning table of the band and its slope at the lock point is the gain
:math:`K_{vco}`. :math:`I_{cp}` is the mean of the UP and DN currents at the lock voltage. The detector compares edges once per reference period :math:`T`. A phase error
:math:`e_n` (fb less REF, in seconds) puts a charge :math:`I_{cp} e_n` on the filter, and the feedback
edge then moves by :math:`T K_{vco} / N` times the integral of :math:`v_s`. The impulse response from
one cycle's error to the feedback edge is therefore the inverse transform of

.. math::

   G(s) = \frac{I_{cp} K_{vco} T}{N}\, \frac{Z(s) H(s) e^{-s d}}{s}

and the sampled open loop is its modified z-transform, :math:`L(z) = \sum_{k \ge 1} g(kT) z^{-k}`.
``sampled_loop`` builds it as a discrete state-space system with ``control``. The bandwidth
(``bandwidth_mhz``) is the lowest frequency below half the reference rate at which
:math:`|L(e^{j\omega T})| = 1`, and the phase margin (``phase_margin_deg``) is 180 degrees plus the
phase of :math:`L` there, the least over every crossing. Far below the reference rate
:math:`L(e^{j\omega T}) \to G(j\omega)/T`, the continuous loop :math:`I_{cp} K_{vco} Z H e^{-sd}/(N s)`.

Time model
----------

The time model advances in steps of a hundredth of half a reference period (50 ps). In each step:

#. ``vctrl`` enters a delay line of length :math:`d` and the state of :math:`H(s)`, discretized exactly
   for a held input, and the ring runs at :math:`F_{code}(v_s)` of the present band and ring length.
#. The divided clock advances by :math:`f/N` cycles, and every whole cycle is a fb rising edge,
   placed by linear interpolation. ``fbc`` toggles at each one.
#. The detector sets UP at a REF rising edge and DN at a fb rising edge. Once both are set, both clear
   after the reset delay, so both pulses last at least that long. The pump's charge in the step is the
   UP current at ``vctrl`` times the time UP was on, less the same for DN.
#. The filter state (``vctrl``, C1) takes the charge through the exact discretization of

   .. math::

      C_2 \dot v_{ctrl} = i_{cp} - \frac{v_{ctrl} - v_{C1}}{R}, \qquad
      C_1 \dot v_{C1} = \frac{v_{ctrl} - v_{C1}}{R}

   With ``int_hold`` high the second equation becomes :math:`\dot v_{C1} = 0`, because C1 is open and
   the follower holds R's far end at C1's voltage. The pump's charge then leaves through R and only the
   proportional path acts.

``div_rst`` holds the dividers and clears the detector, and no pump pulse is made. At its release the
first fb edge comes ``first_edge_delay`` later. A REF edge at the very instant of the release is lost,
as in the detector, which is why the controller releases on a falling REF edge. ``cp_en`` low takes
the pump current away, ``ring_en`` low stops the ring, and ``vc_preset`` pulls ``vctrl`` and C1 to
``vmid`` with the time constant ``preset_tau``. ``win`` is registered at each REF rising edge and is
high when no fb rising edge lay within 200 ps of the previous REF rising edge.

Parameters
----------

``Parameters`` holds one corner. ``Parameters.typical()`` gives figures from earlier bench runs at tt
without a simulation, ``Parameters.from_json(path)`` reads the file that the ``model`` bench writes
(``parameters.json`` in its run folder), and ``scaled(factor)`` multiplies every oscillator frequency.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source in the ``model`` bench
   * - ``lock_code``, ``lock_vctrl``
     - 800 MHz band and its lock voltage
     - binary search on counts at 0.85 V as the controller counts (at most five ring runs), then two
       or three ring runs about 10 mV either side of the target
   * - ``kvco``
     - oscillator gain, Hz/V
     - fit to a 20 mV step of ``vctrl`` in the oscillator-alone run
   * - ``vco_delay``, ``vco_natural``, ``vco_damping``
     - bias path, :math:`d`, :math:`\omega_n / 2\pi` and :math:`\zeta`
     - the same fit
   * - ``grid``, ``four``, ``fourteen``
     - tuning tables, 16 codes on a ``vctrl`` grid
     - (8 + code)^a fitted to the search points, slope from ``kvco``, the lock band through the
       oscillator-alone frequency at ``lock_vctrl``; the fourteen-stage table is the typical one
       scaled like the four-stage ring, because the bench does not run that ring
   * - ``pump_vctrl``, ``pump_up``, ``pump_dn``
     - UP and DN current against the output voltage
     - ``cpump`` output ramped from 0 V to vdd and back at 1 V/us, the two directions averaged, each
       pump fed by its own ``bias_gen`` at the lock band
   * - ``vmid``
     - preset level
     - ``bias_gen``'s ``vmid`` pin in the same run
   * - ``reset_delay``
     - width of both pulses in lock
     - ``pfd`` with REF and fb aligned through kit buffers, pump as load, mean of UP and DN
   * - ``resistance``, ``c1``, ``c2``
     - filter R, C1, C2
     - each device of ``loop_filter`` found by its nodes (R at ``vctrl``, C1 at ``c1``, C2 at
       ``vctrl``), simulated alone at 1 MHz at the corner
   * - ``first_edge_delay``
     - release to first fb edge
     - typical 4 ns, not measured
   * - ``preset_tau``
     - preset time constant
     - typical 30 ns (the filter bench's 127 ns to 5 mV at tt), not measured

Because the filter devices are read from the netlist that signoff hands the bench, a changed cell or
a planted fault in ``loop_filter`` moves the model's figures.

The Plant
---------

``Plant(parameters, first_edge_delay=None)`` is the analog core as the controller sees it. The bench
calls ``plant.edge(time, rising, controls)`` at every REF edge with the controller's outputs as they
stand just after that edge, and the plant advances half a reference period.

.. list-table::
   :header-rows: 1

   * - Control
     - Effect in the plant
   * - ``band``, ``sel14``
     - tuning table row, fourteen stages when ``sel14`` is 1
   * - ``bypass34``, ``div3``
     - ratio 2 when ``bypass34`` is 1, else 6 when ``div3`` is 1, else 8
   * - ``ring_en``
     - low stops the ring, so no fbc edge comes
   * - ``cp_en``
     - low turns the pump off, so the filter holds
   * - ``vc_preset``
     - high pulls ``vctrl`` and C1 to ``vmid``
   * - ``int_hold``
     - high opens C1, so only the proportional path acts
   * - ``div_rst``
     - high holds the dividers and the detector, and forces ``fbc`` low

.. list-table::
   :header-rows: 1

   * - Result
     - Meaning
   * - ``fbc``
     - times in (time, time + T/2] at which ``fbc`` toggles, including the fall forced by ``div_rst``
   * - ``win``
     - level of ``win`` from this edge on
   * - ``phase_error``
     - latest fb less REF rising-edge time at the detector, or None
   * - ``vctrl``, ``frequency``
     - control voltage and oscillator frequency at the end of the half period

The plant starts with ``vctrl`` and C1 at 0 V, the dividers held and the ring stopped.

Running the bench
-----------------

You run the bench at one corner with::

    signoff sim signoff/pigram.toml model --corner tt

It runs, each in its own ngspice process with ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``:

#. the search and lock-voltage points, each a run of the band bench's deck measured at the ring's
   stage 1 outputs over 4 periods after 20 ns, at 50 steps a cycle,
#. the oscillator alone (``vco`` with all eight buffers, clocks loaded with 30 fF) at the lock band and
   voltage for 150 ns, then 50 ns more after a 20 mV step of ``vctrl``,
#. the pump ramp, the detector transient (four cycles) and the filter devices at 1 MHz.

A DC sweep of the pumps needed gmin and source stepping at most points at ss and -40 C and took two
minutes there, so the bench ramps the output instead, which takes a few seconds.

``period_spread_ps`` is the largest less the smallest period of the ring (``out1`` differential zero
crossings) between 100 and 150 ns. The gain, delay and bias path come from a least-squares fit of the
cycle count to the edge times from 10 ns before the step to its end, and a fit that misses any edge by
more than 0.01 cycle fails the bench (``step_fit_residual_ps`` prints the worst miss). The bench then
writes ``parameters.json``, prints the open-loop figures and the model's response to the loop bench's
2.5 ns step, and runs ``python3 -m dv.run cold_lock --params parameters.json`` for ``cold_lock_us`` and
``relock_cycles``. If that runner is missing, neither figure is printed and both rows fail as not
measured. If it fails, the bench fails. The loop bench can call ``block_work(folder)`` for the same block
measurements and ``step_response`` and ``agreement_pct`` for ``step_error_pct``.

Results
-------

Every figure below comes from the model with parameters measured on the schematic, in ``signoff sim``
runs of the ``model`` bench on 22 December 2026: tt from 01:23, ss_hot from 01:26 and ff_cold from
01:28 UTC, and ss_hot with the temperature set to -40 C (``--at temp=-40``, ss, 1.71 V, high
resistors and capacitors) from 01:31 UTC. The ring, buffer, bias and filter cells were being changed
at the time, so these figures describe the netlists of those runs only.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss, 1.71 V, -40 C
     - Limit
   * - ``bandwidth_mhz``
     - 5.52
     - 4.65
     - 6.36
     - 6.86
     - 4 to 8
   * - ``phase_margin_deg``
     - 53.0
     - 53.0
     - 52.3
     - 55.5
     - at least 55
   * - ``cold_lock_us``
     - 2.13
     - 2.23
     - 2.15
     - 2.05
     - at most 3
   * - ``relock_cycles`` (stretch)
     - 17
     - 17
     - 16
     - 16
     - at most 15
   * - ``period_spread_ps``
     - 0.003
     - 0.006
     - 0.008
     - 0.009
     - at most 2
   * - lock band, lock voltage
     - 6, 0.873 V
     - 13, 0.781 V
     - 3, 0.790 V
     - 8, 0.802 V
     -
   * - ``kvco_mhz_per_v``
     - 307
     - 272
     - 338
     - 383
     -
   * - bias path: delay, natural frequency, damping
     - 0.64 ns, 54 MHz, 0.73
     - 2.33 ns, 88 MHz, 1.00
     - 0.52 ns, 47 MHz, 0.58
     - 0 ns, 61 MHz, 0.48
     -
   * - ``icp_ua``
     - 24.9
     - 20.1
     - 30.3
     - 23.6
     -
   * - ``reset_delay_ps``
     - 498
     - 694
     - 375
     - 704
     -
   * - R, C1, C2
     - 38.4 kOhm, 2.82 pF, 0.176 pF
     - 45.9 kOhm, 3.17 pF, 0.200 pF
     - 32.2 kOhm, 2.48 pF, 0.154 pF
     - 42.0 kOhm, 3.17 pF, 0.200 pF
     -
   * - ``model_settle_cycles`` (2.5 ns step, 6 cycles of hold)
     - 6
     - 11
     - 5
     - 8
     -
   * - ``cpu_s``
     - 144
     - 110
     - 127
     - 125
     -

The phase margin misses 55 degrees by 2 to 3 degrees at the three sign-off corners. The same sampled
loop without the bias path has 59 to 61 degrees, so the delay and the second-order response of the
trim loop in ``bias_gen`` cost 6 to 8 degrees. In the same model, C2 at 0.7 of its value gives 55.4 to
56.9 degrees and 4.8 to 6.5 MHz at the three corners (a calculation on the parameters of these runs,
not a bench run). The fit of the bias path trades its delay against its natural frequency from run to
run, while the phase it adds near the crossing stays about the same.

Without the hold, the same steps settle in 27 cycles at tt, 31 at ss_hot and 21 at ff_cold, against
6, 11 and 5 with 6 cycles of hold, for steps of either sign (model runs on the parameters of these
bench runs, not in the bench).

The ring starts fast from its ``.ic`` kick and reaches its frequency only as the trim loop of
``bias_gen`` settles. In a 40 ns run of the band bench's deck at ss_hot, code 15 and 1.098 V, made by
hand at 01:04 UTC with the cells of that time, it ran at 879 MHz in the first period and settled at
781 MHz after about 15 ns. A band point of six periods therefore reads up to 2.5% high, so every ring
point of this bench measures its last periods after 20 ns. In the first try of the run at ss, 1.71 V
and -40 C, the ring ran at 818 MHz at code 8 and 0.85 V while ``clk0`` never switched, so the ring
points are taken at the ring's own outputs.
