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

C2 is every capacitance on ``vctrl``, not the filter's capacitor alone. The pump's output carries the
input pairs of its replica amplifier and the switch drains, and the bias generator's input is the gate
of its V-to-I device. Together they add about 0.09 pF at the loop's bandwidth, three fifths of the
filter's own C2 at tt.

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

Loop from measured responses
----------------------------

The fitted :math:`H(s) e^{-sd}` comes from the 50 ns after a step and leaves out what the bias
generator's trim loop adds later, and :math:`C_2` is read at one frequency. The bench therefore also
builds the same sampled loop from two measured responses, and prints its figures as
``measured_bandwidth_mhz`` and ``measured_phase_margin_deg`` (project rows ``measured_bandwidth`` and
``measured_phase_margin``).

The control path's gain :math:`K(s)`, in Hz/V, comes from the ring's edges around the 20 mV step. A
line through the edges of the 10 ns before the step gives the free-running phase, and the excess
phase :math:`\phi_i` (cycles) at each later edge :math:`t_i` is the count less that line. Between edges
the frequency step :math:`g_i = (\phi_{i+1} - \phi_i)/(t_{i+1} - t_i)/\Delta v` is taken as constant,
and after the last edge at :math:`t_N` it stays at the slope of the excess phase over the last 40 ns,
:math:`g_\infty`, so that

.. math::

   K(s) = \sum_i g_i \left(e^{-s t_i} - e^{-s t_{i+1}}\right) + g_\infty e^{-s t_N}

The node's impedance :math:`Z(s)` is :math:`1/Y` of an AC run of ``loop_filter``, ``cpump`` (enabled,
UP and DN low) and ``vco`` together on ``vctrl`` at the lock point, from 100 Hz to 3 GHz at 20 points a
decade, interpolated in log frequency. The ring is disabled in that run, because its balanced DC point
defeats gmin and source stepping at ss, 1.71 V, -40 C, and disabled it only loses its tails from
``vbn``, which is not on the path from ``vctrl``. With :math:`G(s) = I_{cp} T Z(s) K(s) / (N s)` the
sampled loop is

.. math::

   L(e^{j\omega T}) = \frac{1}{T} \sum_{m=-20}^{20} G\big(j(\omega + 2 \pi m / T)\big)

and its crossing and margin are read as for the fitted loop. Fed the edges of a ring that follows
the typical :math:`H(s)` and :math:`d`, and the model's own :math:`Z(s)`, it must give the fitted loop's
figures within 0.2 degree and 0.5% (``tests/test_model.py``). For these
rows the oscillator runs 200 ns past the step in place of 50 ns, and the fit of :math:`H(s)` still
takes only the first 50 ns.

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
       oscillator-alone frequency at ``lock_vctrl``. The lock band follows its measured points from
       0.3 V below to 0.15 V above ``lock_vctrl``, and the line is moved to join them beyond. The
       fourteen-stage table is the typical one scaled like the four-stage ring, because the bench does
       not run that ring
   * - ``pump_vctrl``, ``pump_up``, ``pump_dn``
     - UP and DN current against the output voltage
     - ``cpump`` output ramped from 0 V to vdd and back at 1 V/us, the two directions averaged, each
       pump fed by its own ``bias_gen`` at the lock band
   * - ``vmid``
     - preset level
     - ``bias_gen``'s ``vmid`` pin in the same run
   * - ``reset_delay``
     - width of both pulses in lock
     - ``pfd`` with REF and fb aligned through kit buffers, pump as load at the lock band and lock
       voltage, mean of UP and DN in the second cycle
   * - ``resistance``, ``c1``
     - filter R, C1
     - each device of ``loop_filter`` found by its nodes (R at ``vctrl``, C1 at ``c1``), simulated
       alone at 1 MHz at the corner
   * - ``c2``
     - all capacitance on ``vctrl``
     - the devices of ``loop_filter`` at ``vctrl`` (``c2_pf``), simulated alone like R and C1, plus the
       load of ``cpump`` (enabled, UP and DN low) and ``bias_gen`` at the lock band and lock voltage,
       from the current of a 1 V AC source on ``vctrl`` at 5 MHz (``vctrl_load_pf``)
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
   voltage for 150 ns, then 200 ns more after a 20 mV step of ``vctrl``, with the KLU solver,
#. beside the oscillator, three more points of the lock band at 0.3 V and 0.15 V below and 0.15 V
   above the lock voltage, which share one process (a point that its shared run leaves too short or
   too coarse is run again alone), then the pump ramp, the aligned lock cycle, the filter devices at
   1 MHz, the load of the pump and bias generator on ``vctrl`` at 5 MHz and the AC run of the loaded
   ``vctrl`` node,
#. the impulse and noise runs of the jitter estimate, and beside them the second lock cycle of the
   spur and the controller's cold lock.

The bench never runs more than two processes at once. The aligned lock cycle is the detector deck at
the lock band and lock voltage with REF and fb aligned, for two reference periods. Its second pulse
pair gives ``reset_delay`` and the spur takes its pump current. The band points also write the levels
of ``bias_gen``'s own nodes at the start of the run. The pump ramp starts its operating point from
them (a ``.nodeset``), and the held-ring noise runs from the level of the reference (``pref``) alone.
The ring's own transients start without them, because a start moves the operating point within the
solver's tolerance and with it the oscillator's step fit.

A DC sweep of the pumps needed gmin and source stepping at most points at ss and -40 C and took two
minutes there, so the bench ramps the output instead, which takes a few seconds.

``period_spread_ps`` is the largest less the smallest period of the ring (``out1`` differential zero
crossings) between 100 and 150 ns. The gain, delay and bias path come from a least-squares fit of the
cycle count to the edge times from 10 ns before the step to 50 ns after it, and a fit that misses any edge by
more than 0.01 cycle fails the bench (``step_fit_residual_ps`` prints the worst miss). The bench then
writes ``parameters.json``, prints the open-loop figures and the model's response to the loop bench's
2.5 ns step, and runs ``python3 -m dv.run cold_lock --params parameters.json`` for ``cold_lock_us`` and
``relock_cycles``. If that runner is missing, neither figure is printed and both rows fail as not
measured. A run that ends without the controller flagging lock exits with status 3, and the bench
leaves out the figures it did not print, so those rows fail and the model's own rows stand. Any other
failure of the runner fails the bench. A measured loop with no unity-gain crossing likewise leaves its
two figures out. The loop bench can call ``block_work(folder)`` for the same block
measurements, without the measured responses, which it then makes one process at a time, and ``step_response`` and ``agreement_pct``
for ``step_error_pct``.

Bench cost
----------

The table gives the bench's CPU time (``cpu_s``, its ngspice, Icarus and Python processes together)
and the wall time of ``signoff sim``, from design runs on 23 December 2026 on a machine shared with
other designers' runs. At each corner the bench of c5418e8, before the changes of this section, and
the present bench held to one process at a time ran side by side between 08:39 and 09:02 UTC, so that
both met the same load (``build/pb_CORNER`` in a copy of c5418e8 and ``build/cpu_model/pn_CORNER``).
The present bench with its two processes ran after them, from 09:02 UTC
(``build/cpu_model/f2_CORNER``). The last column is the CI run of d558b92, on the project's machine
with every bench side by side.

.. list-table::
   :header-rows: 1

   * - Corner
     - c5418e8, CPU and wall
     - Now, one process, CPU
     - Now, two processes, CPU and wall
     - CI run of d558b92, CPU
   * - tt
     - 211.7 s, 215 s
     - 179.5 s
     - 180.8 s, 138 s
     - 314.7 s
   * - ss_hot
     - 190.6 s, 194 s
     - 164.4 s
     - 170.6 s, 130 s
     - 302.7 s
   * - ff_cold
     - 276.3 s, 279 s
     - 190.5 s
     - 211.8 s, 162 s
     - 420.5 s
   * - ss_cold
     - 263.9 s, 267 s
     - 196.0 s
     - 200.0 s, 151 s
     - 353.5 s

Against the bench of c5418e8 under the same load the present bench takes 14 to 15% less CPU time at
tt and ss_hot and 26 to 31% less at ff_cold and ss_cold. Three changes make the difference. The
detector's own four-cycle run at band 0 (19 to 23 s) is gone, because the aligned lock cycle gives
the same pulse widths. The oscillator run takes the KLU solver (42.5 against 35.2 s at tt). At ff_cold
and ss_cold the held-ring noise runs start the reference from its level in the band points, which
took them from 58 and 44 s to 6 and 7 s. At tt the bench now spends 49 s in the impulse run, 40 s in
the six search and lock points, 35 s in the oscillator, 16 s in the kick points, 18 s in the two lock
cycles, 8 s in the noise runs and 8 s in the controller's cold lock. These runs keep their steps and
lengths.

Two processes save 32 to 48 s of wall time a corner against one (183, 168, 194 and 199 s), and 64 to
117 s against the bench of c5418e8. Each of the two runs up to a fifth slower than alone on this
machine (the ff_cold oscillator took 41 against 34 s), so the bench's CPU time rises by 1 to 11%.

Every figure of these runs agrees with the run of c5418e8 at the same corner and with the CI run of
d558b92 within 0.2%, except ``isf_residual_ps`` at ss_hot (0.0337 against 0.0336 ps). The oscillator's
frequency moved in its ninth digit with the KLU solver, which moved one kick of the impulse run by
10 fs, and the figure is the fit's worst edge miss.

Random jitter estimate
----------------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the ``model``
bench estimates random jitter from simulated sensitivities and device noise. Every jitter and phase
noise figure below is such an estimate, never the jitter of a noiseless run. ``pigram/jitter.py``
makes the runs and ``pigram/model.py`` carries the noise through the loop.

The ring's impulse sensitivity comes from one transient of the oscillator alone (``vco`` with its
loads, as in the oscillator run) at the lock band and voltage, 200 steps a cycle. After 7 ns, a
current source on the ``out1p`` port puts 20 kicks of 0.5 fC on the node, 3 cycles and 1/20 of a
cycle apart, so the kicks walk once through the cycle. The differential zero crossings of all four
stages form eight edge trains. Every edge is fitted to
:math:`t = a_w + d_m + nT + b n^2`, with one offset :math:`a_w` for each stretch between kicks (less
1.5 cycles after the kick), one offset :math:`d_m` for each train and a slow drift :math:`b`. The
shift of kick :math:`k` is :math:`a_{k+1} - a_k`, and :math:`h(x) = \Delta t / q` (s/C) is the
sensitivity at the kick's share :math:`x` of the cycle after stage 1's rising crossing. In
Hajimiri's terms :math:`\Gamma(x)/q_{max} = 2\pi f_0 h(x)`. The other seven outputs take the same
curve, moved by their lag behind ``out1p`` (from the fundamental of each waveform).

The device noise comes from ``.noise`` at 12 points of one steady cycle of the same run. The eight
outputs are held by sources at their voltages at that point, which breaks the ring, and each source
takes its node's noise current. The currents are weighted with each node's :math:`h` at that point
and summed, so the output is the rate :math:`r` of change of the edge time, with every correlation
between nodes kept. A second run holds ``vbn`` and ``vbp`` as well, which takes the bias generator's
noise out. Only ports of ``ring_core`` and nets of ``vco`` are used, so the runs work on the
extracted core. The mean density over the 12 points, :math:`S_r(f)`, is split into

* the white level :math:`W`, the density at 1 GHz, which acts through the whole curve,
* the bias generator's excess :math:`B(f)`, the first run less the second, and
* the ring's own excess :math:`E(f)` (mostly flicker), the second run above its 1 GHz value.

Noise near dc acts through the mean of the curve. The bias generator's noise reaches all outputs
alike, so its summed weight is the same at every point of the cycle and :math:`B(f)` is already
weighted by the mean. The ring's own excess is scaled by Hajimiri's flicker-corner rule,
:math:`\rho = (\overline{h}/h_{rms})^2`:

.. math::

   S_r(f) = W + B(f) + \rho\, E(f), \qquad
   S_\varepsilon(f) = \frac{S_r(f)}{(2\pi f)^2}, \qquad
   \mathcal{L}(f) = \frac{(2\pi f_0)^2 S_\varepsilon(f)}{2}

where :math:`S_\varepsilon` is the free ring's edge-time density (s²/Hz, one-sided). The same held
run also takes 1 V AC on ``vctrl`` at 100 kHz, and the mean of its summed output over the cycle must
equal :math:`K_{vco}/f_0`. ``isf_kvco_ratio`` prints their ratio, which checks the sensitivity's scale
and the weighting against the oscillator step.

The charge pump's noise comes from ``.noise`` of ``cpump`` with UP and DN both on and its output held
at the lock voltage, fed by its own ``bias_gen`` at the lock band. Both switches conduct for the reset
delay :math:`t_r` of every reference period, so with :math:`D = t_r/T` the mean density is
:math:`D^2 S(f) + (D - D^2)\,\overline{S}_{\ge 1/T}`. The filter's noise comes from ``.noise`` of
``loop_filter`` with ``vctrl`` held at the lock voltage. That is the kit resistor's thermal noise
through C1 and the integrator switch, :math:`4kTR/|R + 1/(j\omega C_1)|^2` at the corner's
temperature, and the bench prints both for comparison.

The loop carries each source to the output edge time (s²/Hz):

.. math::

   L(s) = \frac{I_{cp} K_{vco} Z(s) H(s) e^{-sd}}{N s}, \qquad
   P(s) = \frac{K_{vco} H(s) e^{-sd} Z(s)}{s f_0}

.. math::

   S_{out}(f) = \frac{S_\varepsilon(f)}{|1 + L|^2}
   + \frac{|P|^2 \left(S_{cp}(f) + S_R(f)\right)}{|1 + L|^2}

with :math:`s = j 2 \pi f`, and ``jitter_ps`` is :math:`\sqrt{\int S_{out}\, df}` from 100 kHz to
50 MHz. ``jitter_ring_ps``, ``jitter_pump_ps`` and ``jitter_resistor_ps`` integrate each term alone.
``jitter_bound_ps`` takes :math:`\rho = 1`, which bounds the ring's own low-frequency noise from
above. ``ring_noise_dbc_1mhz`` is the free ring's :math:`\mathcal{L}` at 1 MHz and
``ring_white_dbc_1mhz`` its white part alone.

The estimate counts the ring core's devices, the bias generator, the phase buffers and dummies as
loads and as gate noise on the ring's outputs, the pump with its bias generator, and the loop
filter. It does not count the reference clock, ``refbuf``, the detector, the dividers, the buffers'
own noise at the clock outputs, or supply noise. The loop is taken as continuous, which holds to
about a fifth of the reference rate, so the top of the band (up to half the reference rate) is
approximate. The runs are made in the ``model`` bench alone, not in the ``loop`` bench.
``make phase-noise`` runs the bench at ss_hot and plots its ``jitter.npz`` into
``doc/plots/phase_noise_ss_hot.png``.

The table gives the estimate from ``signoff sim`` runs of the ``model`` bench on 22 December 2026,
with the extracted ring core (``ring_core`` from Magic) and the other blocks as schematics. The
ss_hot run started at 05:50 UTC, before ``buf_d2s`` gained its ``sel14`` pin, and the tt and ff_cold
runs at about 06:00 UTC, after it. The specification's limit is 10 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``jitter_ps``
     - 46.2
     - 43.0
     - 45.9
   * - ``jitter_ring_ps``, ``jitter_pump_ps``, ``jitter_resistor_ps``
     - 46.2, 1.44, 0.83
     - 43.0, 1.78, 0.94
     - 45.9, 1.15, 0.69
   * - ``jitter_bound_ps``
     - 48.2
     - 45.6
     - 48.4
   * - ``ring_noise_dbc_1mhz``, ``ring_white_dbc_1mhz``
     - -68.1, -88.3
     - -70.7, -86.7
     - -67.0, -88.0
   * - ``isf_rms_ps_per_fc``, ``isf_dc_ratio``
     - 4.12, -0.230
     - 4.30, -0.115
     - 4.77, -0.233
   * - ``isf_kvco_ratio``, ``isf_residual_ps``
     - 1.28, 0.26
     - 1.28, 0.084
     - 1.15, 0.15
   * - CPU seconds of the jitter runs, of the whole bench
     - 93, 332
     - 68, 219
     - 140, 360

The row is missed at every corner. The free ring's noise sets it, and most of that is the bias
generator's noise on ``vbn`` and ``vbp`` below 10 MHz. The white part alone is 7 to 8 dB above the
plan's -95 dBc/Hz at 1 MHz. ``isf_kvco_ratio`` above 1 says that the summed sensitivity reads 15 to
28% high against the oscillator step, so the estimate errs high by about that share of the ring's
part.

The jitter runs cost 68 CPU seconds at ss_hot but 93 at tt and 140 at ff_cold, against the 90 s set aside for them.

With the bias generator redesigned for noise and the shorter impulse and noise runs (20 kicks, 7 ns of
settling, 12 points), ``signoff sim`` runs of the ``model`` bench on 22 December 2026 (ss_hot from
07:20 UTC, ff_cold from 07:36 UTC, extracted ring core, the phase buffers before their ``sel14`` pin)
gave the estimates below. The tt run had not finished when this was written.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_cold
   * - ``jitter_ps``
     - 17.2
     - 20.1
   * - ``jitter_ring_ps``, ``jitter_pump_ps``, ``jitter_resistor_ps``
     - 17.1, 1.70, 0.87
     - 20.0, 1.10, 0.65
   * - ``jitter_bound_ps``
     - 21.8
     - 25.4
   * - ``ring_noise_dbc_1mhz``, ``ring_white_dbc_1mhz``
     - -79.0, -89.0
     - -74.5, -88.3
   * - ``isf_kvco_ratio``, ``isf_residual_ps``
     - 1.48, 0.037
     - 1.11, 0.058
   * - CPU seconds of the jitter runs
     - 54
     - 83

The row is still missed. The bias generator's tail diode and replica tail remain the largest parts
of the ring's noise below 10 MHz, and the ring's white part alone (-88 to -89 dBc/Hz at 1 MHz) is 6 to
7 dB above the plan's -95 dBc/Hz because of the ring's small swing. The larger input device of the
bias generator loads ``vctrl`` with 0.157 to 0.167 pF at 5 MHz (was 0.09 to 0.095 pF), and
``phase_margin_deg`` fell by about 0.8 degree (60.0 at ss_hot, 56.2 at ff_cold).
On the extracted core with the new buffer the impulse run alone takes 82 s at tt and 89 s at
ff_cold, and at ff_cold the operating point of both held-ring runs still needs gmin stepping at every
point (51 s).

Reference spur
--------------

The ``model`` bench estimates the reference spur at 100 MHz from the output of 800 MHz from a lock
cycle of the real detector and pump, the filter's impedance and the ring's gain. The estimate comes
from the model with block figures from the schematic (and the extracted ring core for the gain).

``spur_figures`` takes two runs of the detector deck at the lock band, with the bias generator's
input and the pump's output held at the lock voltage, for two reference periods at 5 ps. The first
is the aligned lock cycle of the block runs, with REF and fb aligned at their sources. Its net
charge :math:`Q_0` in the second period is what the loop cancels in lock by moving fb, so the second
run delays fb by :math:`-Q_0/I_{cp}` (``lock_skew_ps``). The second period of that run, from a
quarter period before the REF edge :math:`t_e`, is the pump current :math:`i(t)` of lock, with the
pulse pair's switching charge and the pump's leakage (``pump_leakage_na``, the mean current 5 to
7.5 ns after the edge). Its net charge (``lock_residual_fc``) is returned as a pulse at the edge, so
the peak current at harmonic :math:`n` is

.. math::

   I_n = \frac{2}{T} \int_T i(t) \left(e^{-j n \omega_r (t - t_e)} - 1\right) dt,
   \qquad \omega_r = \frac{2 \pi}{T}

and the ripple on ``vctrl`` is :math:`V_n = I_n Z(j n \omega_r)`, with :math:`Z` and C2 as above
(``ripple_mv`` is :math:`|V_1|`). A sine of :math:`V_1` on the ring's control modulates its frequency
by :math:`K_{vco} |V_1|`, and each first sideband is half the modulation index:

.. math::

   \mathrm{spur} = 20 \log_{10} \frac{K_{vco} |V_1|}{2 f_{ref}}

``spur_dbc`` takes :math:`V_1` at ``vctrl`` itself. ``spur_bias_path_dbc`` takes it through the bias
path :math:`H(s) e^{-sd}` fitted to the oscillator step, which is an extrapolation at 100 MHz, so the
row is judged on ``spur_dbc``. The pump's output is held by a source, so C2 and the filter do not
load the pulse pair, which holds while the ripple is a fraction of a millivolt. The second run adds
about 10 CPU seconds to the bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``spur_dbc`` (at most -30)
     - -74.8
     - -86.9
     - -75.2
   * - ``spur_bias_path_dbc``
     - -79.1
     - -90.0
     - -77.7
   * - ``ripple_mv``
     - 0.130
     - 0.041
     - 0.115
   * - ``lock_skew_ps``, ``lock_residual_fc``
     - 37.1, -0.003
     - 29.7, -0.009
     - 35.7, 0.004
   * - ``pump_leakage_na``
     - 0.04
     - 0.01
     - -0.01

The figures come from ``signoff sim signoff/pigram.toml model`` runs at each corner with the ring
core extracted and the other blocks as schematics. The row is met at every corner by more than 40 dB.
With aligned inputs the pulse pair leaves -0.68 to -1.23 fC, most of it from the detector
deck's REF source, whose edges are 50 ps slower than fb's, so the loop's static phase error takes it
and the pump's switching charge sets the ripple. The leakage at the lock voltage is below 0.05 nA.
A first version took the aligned run alone and returned its charge at the REF edge. It read
-61.7 dBc at tt, because the 1.05 fC of the source skew then lay 0.3 to 1 ns after its return, so the
second run with fb delayed was added.

Results
-------

Every figure below comes from the model with parameters measured on the schematic, in ``signoff sim``
runs of the ``model`` bench on 22 December 2026 between 03:04 and 03:12 UTC, with the cells of that
time. Other cells may have changed since, so these figures describe the netlists of those runs only.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - ``bandwidth_mhz``
     - 5.50
     - 4.54
     - 6.11
     - 4 to 8
   * - ``phase_margin_deg``
     - 52.7
     - 53.4
     - 53.5
     - at least 55
   * - ``cold_lock_us``
     - 2.16
     - 2.12
     - 2.18
     - at most 3
   * - ``relock_cycles`` (stretch)
     - 17
     - 19
     - 16
     - at most 15
   * - ``period_spread_ps``
     - 0.0004
     - 0.006
     - 0.002
     - at most 2
   * - lock band, lock voltage
     - 7, 0.772 V
     - 13, 0.785 V
     - 3, 0.796 V
     -
   * - ``kvco_mhz_per_v``
     - 316
     - 272
     - 337
     -
   * - bias path: delay, natural frequency, damping
     - 1.01 ns, 54 MHz, 0.73
     - 2.34 ns, 89 MHz, 1.01
     - 0.50 ns, 47 MHz, 0.58
     -
   * - ``icp_ua``
     - 24.9
     - 20.1
     - 30.3
     -
   * - ``reset_delay_ps``
     - 498
     - 694
     - 375
     -
   * - R, C1, filter C2 (``c2_pf``)
     - 38.4 kOhm, 4.20 pF, 0.151 pF
     - 45.9 kOhm, 4.72 pF, 0.172 pF
     - 32.2 kOhm, 3.71 pF, 0.132 pF
     -
   * - ``vctrl_load_pf``
     - 0.091
     - 0.090
     - 0.095
     -
   * - ``model_settle_cycles`` (2.5 ns step, 6 cycles of hold)
     - 10
     - 13
     - 8
     -
   * - ``cpu_s``
     - 160
     - 132
     - 156
     -

The phase margin misses 55 degrees at every corner. The filter's C2 was sized as the whole
capacitance on ``vctrl``, but the pump and the bias generator add about 0.09 pF to it, which lowers the
pole of R with C2 and costs 5 to 6 degrees. With the filter's C2 smaller by that load, so that the
node holds what the filter was sized for, the same model gives 58.3, 58.8 and 59.2 degrees and 5.7,
4.7 and 6.4 MHz at tt, ss_hot and ff_cold (a calculation on the parameters of these runs, not a bench
run). The transistor loop shows the same lower damping, as the next section describes.

The ring starts fast from its ``.ic`` kick and reaches its frequency only as the trim loop of
``bias_gen`` settles. In a 40 ns run of the band bench's deck at ss_hot, code 15 and 1.098 V, made by
hand at 01:04 UTC with the cells of that time, it ran at 879 MHz in the first period and settled at
781 MHz after about 15 ns. A band point of six periods therefore reads up to 2.5% high, so every ring
point of this bench measures its last periods after 20 ns. In the first try of the run at ss, 1.71 V
and -40 C, the ring ran at 818 MHz at code 8 and 0.85 V while ``clk0`` never switched, so the ring
points are taken at the ring's own outputs.

Agreement with the transistor loop
----------------------------------

The ``loop`` bench steps the transistor loop and the model from the same start and prints
``step_error_pct``, the largest difference of their per-cycle phase errors as a share of the 2.5 ns
step. Until the changes below, the model pulled in much faster than the transistors with fb leading.
In the whole-loop run at tt that started at 02:56 UTC (band 7), cycle 2 read -1,845 ps on the
transistors and -1,207 ps in the model, and the bench printed 25.5%.

The first DN pulse of that run, 2.5 ns at 25 uA, moved ``vctrl`` by 147 mV, where the model's filter
predicted 0.33 V. A transient of ``cpump``, ``loop_filter`` and ``bias_gen`` alone, with a
2.5 ns DN pulse during the hold, gave the same 147 mV. Only 15.5 uA of the pump's 25 uA left its
output pin, and the rest charged the pump's own output node. An AC run of the pump and the bias
generator on ``vctrl`` shows a load of 0.09 pF at 1 to 5 MHz, rising to 0.13 pF above 30 MHz, of
which the bias generator is about 0.025 pF. The pump's output carries the input pairs of its replica
amplifier. Their gates are bootstrapped while the replica follows the output and charge in full when
the output moves faster, which fits the rise with frequency. The model's C2 had been the filter's
capacitors alone.

The kick also takes ``vctrl`` well below the lock voltage, where the ring's tuning flattens. Band 7 at
tt runs at 754.4 MHz 0.15 V below the lock voltage and at 716.6 MHz 0.3 V below it, where the tangent
at the lock point gives 752.6 and 705.3 MHz.

The model bench therefore adds the load of the pump and the bias generator at 5 MHz to C2, and
measures the lock band at 0.3 V and 0.15 V below and 0.15 V above the lock voltage. The table below
gives ``step_error_pct`` before the change, as the loop bench printed it, and after it. The ss_hot and
ff_cold figures with fb leading after the change were printed by loop bench runs from 03:14 UTC. The
other figures after the change come from ``step_response`` and ``agreement_pct`` on the per-cycle
errors of the earlier transistor runs (tt from 02:56, REF leading from 02:43 UTC) with the parameters
of the model bench runs above. The REF-leading runs had the same lock band, lock voltage and filter
values as those model bench runs, and the tt run is from the same cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - Leading clock
     - Before (%)
     - After (%)
     - Limit (%)
   * - tt
     - fb
     - 25.5
     - 12.6
     - at most 20
   * - ss_hot
     - fb
     - 20.7
     - 13.0
     - at most 20
   * - ff_cold
     - fb
     - 28.2
     - 12.8
     - at most 20
   * - ss_hot
     - REF
     - 15.1
     - 9.1
     - at most 20
   * - ff_cold
     - REF
     - 15.9
     - 6.2
     - at most 20

The model still pulls in faster in cycles 2 to 4, by up to 13% of the step. During a long pulse the
node holds about 0.32 pF at tt, against 0.24 pF in the model, because C2 takes the load at 5 MHz, the
value that sets the loop's margin. With the 0.13 pF load above 30 MHz in the time model, the tt figure
would be 9.7% (a calculation on the tt parameters, not a bench run). The transistor loop also rings
more after the hold than the model did before the change (269 ps at cycle 7 at tt, against 41 ps),
which the larger C2 reproduces in part (142 ps).
