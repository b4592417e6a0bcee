Jitter estimate notes
=====================

These notes keep what went wrong while the random jitter estimate of the ``model`` bench was built,
with cause and fix. Every figure here is an estimate from simulated impulse sensitivity and device
noise (``.noise``) on the schematic, never the jitter of a noiseless run. The development runs used
the parameters and netlists of a ``model`` bench run at ss_hot made with ``signoff sim`` on
22 December 2026 at 05:32 UTC (band 10, 0.800 V, Kvco 276.6 MHz/V, R 45.9 kOhm), with the cells of
that time.

Model checks stop the noise run
-------------------------------

The first run of the pump and filter noise deck by hand stopped with ``Fatal: Vsat at current
temperature = -36427.4 is not positive`` on a pump PMOS at ss and 125 C. The deck had been run
without the kit's start-up settings, which turn the model parameter checks off
(``set ng_nomodcheck``). Under ``signoff sim`` the bench gets them, and a hand run must point
``SPICE_USERINIT_DIR`` at the ``spice`` folder of a signoff run.

Bias generator noise weighted by the mean of one output's curve
---------------------------------------------------------------

The first version split the ring's noise into a white level and one low-frequency excess, and scaled
the whole excess by Hajimiri's flicker-corner rule, :math:`(\overline{h}/h_{rms})^2`, which is 0.041
at ss_hot (mean over rms of -0.20). It gave 13.9 ps, with the free ring at -81 dBc/Hz at 1 MHz.

A ``.noise`` summary by device at one point of the cycle showed that the excess from 1 to 10 MHz
comes mostly from the bias generator (its input and mirror devices), and the white level from 1 to
10 GHz from the ring's pairs, loads and tails. The bias generator's noise reaches every output alike
through ``vbn`` and ``vbp``. Summed over the eight outputs, whose curves are the same curve moved by
eighths of a cycle, its weight is nearly the same at every point of the cycle, so the weighted run
already carries the mean and the rule scaled it down a second time. An AC run on the same held ring,
1 V on ``vctrl`` at 100 kHz, gave a summed output that moved by only 1.6% over the 16 points, with a
mean of 0.424 per volt against 0.346 from the measured Kvco over 800 MHz.

The bench now runs the held ring twice, once with ``vbn`` and ``vbp`` held as well. The difference is
the bias generator's part and keeps its full weight, and only the ring's own excess takes the rule.
The same parameters then gave 47.8 ps, the free ring at -69.1 dBc/Hz at 1 MHz (white part alone
-86.3 dBc/Hz), and 49.7 ps with the rule left out. The AC check stays in the bench as
``isf_kvco_ratio`` (1.23 here), which says the sensitivity and the weighting read about 23% high
against the oscillator step, so the estimate errs high.

Pump density above the reference rate
-------------------------------------

The pump's output noise was 4.7 pA/√Hz at 1 and 10 MHz, 3.6 at 100 MHz and 5.1 at 1 GHz, so taking
the last point as the white level set its sidebands 30% high. The gated density now takes the mean of
the points at and above the reference rate for the sidebands. The pump then gave 1.9 ps, against
under 1 ps in the plan's budget.

Slow recovery after a kick
--------------------------

The fit of the edge trains leaves a worst residual of 0.28 ps, against a largest shift of 4.0 ps for
0.5 fC. After each kick the ring's period is short by about 0.15 ps for several nanoseconds, longer
than the 3 cycles between kicks, so part of each shift lands in the next stretches. More cycles
between kicks cost CPU time that the bench does not have, and ``isf_residual_ps`` prints the
residual with every run.

Operating point of the broken ring
----------------------------------

In the first bench runs (22 December 2026, from 05:41 UTC) the operating point of the broken ring
needed dynamic and then true gmin stepping at every one of the 16 points at tt and at ff_cold, with
the bias lines free. The noise runs took 39 s of CPU time at tt and 87 s at ff_cold, against 7 s at
ss_hot, which put ff_cold far over the bench's time. The bias generator's trim loop starts far from
its levels when the ring's outputs are held. A ``.nodeset`` of ``vbn`` and ``vbp`` at their mean over
the steady cycle of the impulse run fixed it. The tt deck then needed no stepping, ran in 3.8 s of
wall time, and gave the same densities to seven digits.

Extracted core
--------------

The ring core became the extracted netlist from Magic while this work went on. The bench ran on it
unchanged, because it probes only the core's ports and the nets of ``vco``. The oscillator and ring
points cost about twice as much at ff_cold on the extracted core, and the impulse run 76 s there.

Cells changed under a run
-------------------------

Two bench runs at tt and ff_cold stopped their impulse and noise runs with ``Too many parameters for
subcircuit type "buf_d2s"``. ``buf_d2s`` had gained a ``sel14`` pin after the runs started. signoff
copies the listed cells into the run folder at the start, but the bench includes the parents
(``vco``, ``subring``) from the work tree when each deck runs, so the new ``vco`` met the old buffer.
The bench printed ``jitter_ps not measured`` and failed, as it must, and the runs were made again.

What sets the figure
--------------------

The ring alone sets ``jitter_ps`` at ss_hot. Its white part (-86 dBc/Hz at 1 MHz) is about 10 dB
above the plan's -95 dBc/Hz, because each output swings only about 0.3 V, and the bias generator's noise on
``vbn`` and ``vbp`` adds about 17 dB more at 1 MHz. That noise,
referred to ``vctrl`` through the summed sensitivity, is about 1.5 µV/√Hz at 1 MHz and 9 µV/√Hz at
10 kHz. The loop takes out what lies below its bandwidth, but the band runs to 50 MHz. The row needs
a quieter bias generator (filtering of ``vbn`` and ``vbp`` near the ring, or a quieter replica
amplifier and mirror) and a larger swing or node charge in the ring. The charge pump and the filter
resistor are about 2 and 1 ps.

Bias generator noise
--------------------

A ``.noise`` run of the held ring with the bias lines free, one point of the cycle at ss_hot (band 13,
0.775 V, the netlists of the ``model`` run of 22 December 2026 at 05:50 UTC) and with the
contribution of every device printed, gave 1.35 µV/√Hz at 1 MHz referred to ``vctrl``, 82% of it
from the bias generator. Its tail diode, constant-current pair, unit diode and replica tail led (the
bias generator notes give the list). The bias generator was redesigned for current and area, and the
same run then gave 0.46 µV/√Hz from it at 1 MHz. The ``model`` bench at ss_hot (``signoff sim``,
22 December 2026 from 07:20 UTC, extracted ring core) gave 17.2 ps, with the free ring at -79.0 dBc/Hz
at 1 MHz and its white part at -89.0 dBc/Hz. A run with the first bias generator and the same bench
code and cells gave 39.8 ps and -71.2 dBc/Hz. All of these are estimates from simulated impulse
sensitivity and device noise.

Bench time
----------

The jitter runs took 68 to 140 CPU seconds a corner, against 90 s. The impulse run now puts 20 kicks
(was 24) after 7 ns of settling (was 10 ns), and the ring's noise is taken at 12 points of the cycle
(was 16). At ss_hot the jitter runs took 54 CPU seconds (impulse run 47 s). The change was not run
alone against the old settings on the same cells, so its effect on the figures is not isolated.

The whole bench was then cut to run in less CPU time with the same figures (the model page gives its
cost). These attempts failed or were turned back, each from ``signoff sim`` runs of the ``model``
bench on 23 December 2026 with the cells of c5418e8, compared with a run of c5418e8 at the same corner.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - With the oscillator run started from the bias generator's levels of a band point
       (``.nodeset``), ``bias_natural_mhz`` moved by 1.2% and ``period_spread_ps`` by 3.4% at ff_cold,
       and the impulse run's ``isf_residual_ps`` followed (run ``build/cpu_model/v2_ff_cold``).
     - A start changes the path of the operating point, which converges anywhere within the solver's
       tolerance, and the trim loop's slow nodes carry that difference through the 200 ns run.
     - The ring's own transients (band points, oscillator, impulse run) start without it. Only the
       pump ramp and the held-ring noise runs take it, whose figures moved by at most 0.02%.
   * - The impulse run with the same start moved ``isf_residual_ps`` from 0.0856 to 0.0842 ps at tt
       (run ``build/cpu_model/v1_tt``).
     - As above. The figure is the worst edge miss of the fit, at the integration's own level.
     - The impulse run starts without it.
   * - Starts from a band point left the lock-cycle, load and pump-and-filter noise decks in gmin
       stepping at tt, ss_hot and ff_cold.
     - Their operating point does not fail in the bias generator alone.
     - Those decks take no start.
   * - With the KLU solver in the oscillator run, ``isf_residual_ps`` moved by 0.27% at ss_hot (run
       ``build/cpu_model/v3_ss_hot``).
     - ``f0`` moved in its ninth digit, which moved one kick of the impulse run by 10 fs.
     - Kept. The oscillator's own figures did not move, and the residual is the fit's worst edge miss
       of 34 fs.
   * - The oscillator run with its ``vctrl`` step at 100 ns and its end at 150 ns (a quarter shorter, the
       spread taken from 50 to 100 ns) moved ``kvco_mhz_per_v`` from 298.7 to 303.6 MHz/V,
       ``bias_delay_ns`` by 5% and ``bias_damping`` by 4% at ff_cold, and ``bias_delay_ns`` by 3% at
       ss_cold (the decks of ``build/cpu_model/f2_CORNER`` with the step moved, run by hand in
       ``build/cpu_model/osc100``).
     - The ring still drifts after 100 ns as the trim loop settles (800.00 against 800.09 MHz before the
       step at ff_cold), and the fit takes that drift as part of the step's response.
     - The run keeps its 150 ns before the step and 50 ns after it.
   * - Ending each band point 4 periods after 20 ns instead of 4 periods over 0.6 of the guess would
       save about a tenth of the ring runs.
     - Tables of the c5418e8 runs cut at that time gave frequencies up to 4e-5 away, which moves
       ``kvco_points_mhz_per_v``, a chord over 20 mV, by up to 0.4% (a calculation on those tables,
       not a run).
     - Not done.

Recorded attempts
-----------------

The random jitter row (at most 10 ps at every corner) is not met. Three design attempts are recorded
here, each with the figures of the ``model`` bench (``signoff sim signoff/pigram.toml model --corner C``)
on the extracted ring core with every other block as a schematic. All of them are estimates from
simulated impulse sensitivity and device noise. The reference runs on the cells of revision 997cfc5
(22 December 2026, 16:03 UTC at tt, 15:56 UTC at ss_hot and 17:01 UTC at ff_cold) gave the CI figures
of that revision (16.5, 15.6 and 18.5 ps).

.. list-table::
   :header-rows: 1

   * - Figure
     - Reference
     - Bandwidth raised
     - Bias sources doubled
   * - ``jitter_ps``, tt, ss_hot, ff_cold
     - 16.47, 15.57, 18.50
     - 14.76, 13.93, 16.53
     - 14.09, 13.89, 14.95
   * - ``jitter_ring_ps``, same corners
     - 16.40, 15.46, 18.46
     - 14.69, 13.83, 16.49
     - 14.01, 13.77, 14.90
   * - ``ring_noise_dbc_1mhz``, same corners
     - -76.51, -78.81, -74.36
     - -76.52, -78.81, -74.36
     - -78.76, -80.55, -76.76
   * - ``bandwidth_mhz``, same corners
     - 5.71, 4.42, 6.31
     - 6.70, 5.19, 7.40
     - 5.67, 4.39, 6.56
   * - ``phase_margin_deg``, same corners
     - 57.7, 60.8, 56.8
     - 56.4, 59.7, 55.6
     - 57.7, 60.8, 56.1
   * - ``icp_ua``, same corners
     - 28.4, 22.9, 34.5
     - 39.2, 31.8, 47.6
     - 28.4, 22.9, 34.5

The runs of the second attempt started at 16:18 (tt), 16:08 (ss_hot) and 16:13 UTC (ff_cold), and those
of the third at 16:32, 16:25 and 16:37 UTC, all on 22 December 2026.

The first attempt is the bias generator redesign of the section Bias generator noise, which took the
ss_hot estimate from 39.8 to 17.2 ps.

Loop bandwidth near the top of its window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop takes out the ring's noise below its bandwidth, so this attempt raised the unity-gain frequency
by 1.18 at every corner, which puts ff_cold near 7.4 MHz. Icp was raised 1.39 times (1.18 squared) and R
lowered by 1.18, with C1 and C2 kept. The zero at 1/(R C1) and the pole near 1/(R C2) then both move up
with the bandwidth. C2 is mostly the 0.16 pF that the pump and the bias generator put on ``vctrl``, so it
cannot follow a larger Icp down, and that is why R falls instead. In the cells, XR7 of the pump reference
went from 176 to 126.4 um, its devices (XM44, XM45 and XM60 to XM63), its 2.5 pF capacitor and the pump's
current sources (XM1 to XM10) were made 1.39 times as wide so that every density stayed where it was, and
the filter resistor XR1 went from 117 to 99.2 um.

The estimate fell by 10 to 11% at every corner and missed the row. Most of the ring's part comes from the
bias generator's low-frequency noise, which is still above the ring's white level at the bandwidth, and
the loop's suppression only follows the bandwidth. On the measured parameters of the ff_cold run, the
model gives 15.7 ps for the ring's part with the bandwidth at 8.0 MHz, the top of the specification's
window, and 54.9 degrees of phase margin, so the window and the phase margin are used up first.

The bands and the ring did not move, and the search points of the three runs match the reference runs
exactly. The phase margin fell by 1.1 to 1.3 degrees, to 55.6 degrees at ff_cold. A hand run of the
oscillator deck of the tt run with separate supplies gave 816.8 uA into the bias generator against 789.5
uA on the reference cells, and the pump's own increase was not measured. The ``loop``, ``filter``,
``follower`` and ``pump`` benches were not run on this change. Before you keep a change like it, note
that the hold follower sinks 48 uA while Icp reaches 47.6 uA at ff_cold, and that the step that the pump
puts on ``vctrl`` grows with Icp, which bears on the model agreement row at ss_hot.

Remaining noise sources of the bias generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``.noise`` deck of the ring with the bias lines free, from the ss_hot reference run, was run again by
hand at its 12 points of the cycle with the contribution of every device printed. The mean over the
points at 1 MHz is 7.40e-14 /Hz, in the bench's units of the rate of edge-time change.

.. list-table::
   :header-rows: 1

   * - Device
     - Share at 1 MHz
     - Mostly
   * - Tail diode (XM25)
     - 22%
     - flicker
   * - Replica tail (XM35)
     - 13%
     - flicker
   * - Unit diode (XM5)
     - 6%
     - thermal
   * - Each of the eight core devices that lead
     - 2.8 to 2.9%
     - flicker

The relative noise of a mirror at a fixed density falls only with its current, so this attempt doubled
both leading devices. The tail diode and its switch (XM24, XM25) and the whole replica half stage (XM31
to XM35) became two copies, with twice the fingers. The DAC must then feed twice the current into the
diode. The unit diode XM5 and its switch copy XM4 were halved instead of doubling the DAC, so the gate
area on ``sum``, which sets the pole of the ``vctrl`` path, did not grow. The same contribution run with
these cells, at the reference run's points of the cycle, gave 6.00e-14 /Hz, with XM25 and XM35 at half
their share.

The estimate fell by 11 to 19% and missed the row. The two devices set about a third of the ring's noise
at 1 MHz, and twice their current takes only half of it away. The loop bandwidth moved by less than 0.05
MHz at tt and ss_hot and rose to 6.56 MHz at ff_cold, where the search kept band 4 (0.795 V) instead of
band 3, and the phase margin fell to 56.1 degrees there. The bands are about 1% slower (code 15 at
``vmid`` at ss_hot gives 800.6 against 809.4 MHz), because the unit diode now runs at twice its density
and the DAC compresses more. The ``bands`` bench at ss_hot (16:30 UTC) met its rows, with the highest
four-stage band at 899.6 MHz, an end-code margin of 1.78% and a band overlap of 22.4%. The hand run of
the oscillator deck of the tt run gave 1181 uA into the bias generator against 789.5 uA, or 0.71 mW more.
The ``loop`` bench, which gives the power row, was not run.

Both changes together
~~~~~~~~~~~~~~~~~~~~~

The two changes of the second and third attempts were also run together (22 December 2026, ff_cold at
16:45, ss_hot at 16:50 and tt at 16:55 UTC). They gave 12.76, 12.54 and 13.51 ps at tt, ss_hot and
ff_cold, which still misses the row. The bandwidth was 6.65 and 5.15 MHz at tt and ss_hot, with 56.4 and
59.7 degrees of phase margin. At ff_cold the search kept band 4, whose gain of 316.8 MHz/V put the
bandwidth at 7.70 MHz and the phase margin at 54.7 degrees, below the specification's 55, so this pair of
changes also fails the phase margin row there.

What it would take
~~~~~~~~~~~~~~~~~~

The worst corner is ff_cold, where the ring's part is 18.46 ps in the reference run and the pump and the
resistor add 1.07 and 0.62 ps. To reach 10 ps the ring's part must fall to 9.92 ps, so the ring's phase
noise must fall by 5.4 dB at every offset (4.4 dB at tt and 3.9 dB at ss_hot). At a fixed frequency a
ring's phase noise scales as 1/P, so the ring would need 3.5 times its power. A hand run of the tt
reference run's oscillator deck with separate supplies gives 0.965 mW for the ring core and 1.42 mW for
the bias generator, out of 4.68 mW for the oscillator and 5.09 mW for the whole loop in the CI run. The
ring core alone at 3.5 times adds 2.4 mW, for about 7.5 mW against the specification's 9 mW. That is not
enough, because most of the noise comes from the bias generator, whose noise also falls only as its
current rises. Scaling both blocks adds 5.9 mW, for about 11.0 mW.

The ring's own noise is not the limit. On the measured densities, the model gives 7.2 to 7.5 ps for the
ring's part at the three corners with the bias generator's excess left out. With the reference loop, that
excess must fall by 8.5 dB at ff_cold (7 dB at tt and 6.5 dB at ss_hot), and still by 5 to 6 dB after the
third attempt. Doubling the tail diode and the replica cost 0.71 mW for 3 dB on those two devices, so
seven times their current would cost about 4.3 mW and take the loop to about 9.4 mW. Either way the row
needs the ring core and the bias generator redesigned together, and the power row leaves little room for
it.
