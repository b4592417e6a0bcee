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
   * - At ss_hot the whole-loop run stopped with "Timestep too small" at 142 ns (147 ns after the
       band search was shortened), with trap and ``reltol=3e-4``, naming the branch of the idle
       ``int_hold`` source with a step of 2.5e-23 s.
     - Trap integration does not damp stiff nodes, and the kit's transistor models add three internal
       body-resistance nodes to every transistor (3,246 of the deck's 3,778 nodes). Their junction
       capacitance sits behind a small resistance, so their time constant is far below the 20 ps step,
       and they ring point to point by up to 1.5 mV at ss_hot (drain body nodes of ``buf_d2s`` and the
       ``refbuf`` output PMOS, and the internal nodes of the detector's flip-flops). The digital nodes
       show the same alternation through their coupling. At a breakpoint of the REF source ngspice cuts
       the integration order and the step, and from that ringing state the step then collapses. The
       named source only carries gate charge current, so its check is the last to fail.
     - The loop deck and its probe runs use ``xmu=0.4`` at every corner, which damps a stiff mode by a
       third each step. Copies of the ss_hot deck with the KLU solver: ``xmu=0.49`` stopped at 141.7 ns
       and ``xmu=0.45`` at 196.7 ns (both REF breakpoints), ``xmu=0.4`` ran the whole 470 ns. Gear is not
       used, because it damps the ring itself. Copies whose REF source had tanh edges and so no
       breakpoints ran the whole run with plain trap at ss_hot, tt and ff_cold, which confirms the
       trigger. The bench still damps the ringing itself, because the controller's outputs will bring
       breakpoints of their own.
   * - ``xmu=0.4`` moves the ring's frequency at a given vctrl. The ring alone (band 6 at 0.848 V, tt,
       20 ps step, after 20 ns) runs at 802.97 MHz with trap, 803.42 MHz with ``xmu=0.49``, 805.11 MHz
       with 0.45, 807.32 MHz with 0.4 and 801.83 MHz with gear. KLU gives 802.965 MHz, as the default
       solver does.
     - The shift is a property of the integration, so the preset must be measured with the same
       settings as the loop run.
     - The probe run of the whole loop measures the ring at the preset with the loop's own settings and
       moves the preset to 800 MHz (see below).
   * - The loop started off frequency: 0.4% at tt with plain trap (preset 9.8 mV above the settled
       vctrl), and 0.8% at ss_hot with ``xmu=0.4`` (24 mV). After the hold C1 crept towards lock for
       about 30 cycles, and ss_hot settled at cycle 29 (schematic, copy of the loop deck at ss_hot).
     - The tuning points are read 2 to 6 ring periods after the kick, while the bias generator's trim
       loop is still settling, and with plain trap. Band 6 at 0.848 V read 800.0 MHz there and 803.0 MHz
       after 20 ns at tt, and band 12 at 0.826 V read 800.2 MHz and 802.5 MHz at ss_hot. ``xmu=0.4``
       adds its 0.54%.
     - A probe run of the whole loop with the pump off measures the ring's frequency at the preset after
       20 ns, with the loop's own settings, and moves the preset by the error over the gain, then runs
       again at the new preset. The preset now lands within 1 mV of the settled vctrl.
   * - With the preset at the loop's own lock voltage, the loop at tt settled at cycle 21 (fb leading),
       not at cycle 11 as in the first transistor runs.
     - The 11 cycles came with a preset 9.8 mV above lock. That frequency error happened to cancel most
       of the overshoot after pull-in. With an exact preset the error overshoots by about 95 ps and C1
       takes some 15 cycles to bring it back. Plain trap gave 22 cycles and ``xmu=0.4`` 21 on the same
       cells, within 10 ps of each other in every cycle (copies of the tt deck).
     - Not a fault of the bench: the case is a pure phase step, as the specification states it. The
       response is set by the filter and the pump, whose values have since been retuned.
   * - At ff_cold the phase error kept a ripple of about 50 ps peak with a period of five reference
       cycles, so it never stayed within 50 ps of its final value (``settle_cycles`` 45).
     - The replica trim loop of ``vbp`` in ``bias_gen`` oscillated at ff_cold (the design review, L1).
     - Fixed in ``bias_gen``. With its compensated trim loop the ripple is gone: the last ten errors of
       the ff_cold loop run lie within 1.3 ps (loop bench at ff_cold, schematic, fb leading).
   * - The bench took 23 to 31 CPU minutes a corner.
     - It swept all 16 bands at ``vmid`` and seven tuning points before the loop, about 30 ring runs.
       The loop run itself takes about 24,200 time points for 470 ns, nearly all at the 20 ps maximum
       step, with about 4.5 Newton iterations each, and 70% of its time goes to loading the matrix of
       some 1,080 transistors.
     - The bench now measures the blocks with the model bench's own runs (the controller's search in
       at most five ring runs, one or two points near the lock voltage, the oscillator, pump, detector
       and filter), which take 93 to 122 s of CPU. The loop deck uses the KLU solver, which takes the
       time of an iteration from 4.1 to 2.8 ms at ss_hot. The same tt bench took 654 s with plain trap
       and the default solver, and 433 s with ``xmu=0.4`` and KLU. The run keeps its 45 cycles and
       20 ps step. The whole bench took 435 to 579 s a corner on a quieter machine, and 650 to 808 s
       while other simulations shared it (see the bench page).
   * - On the drawn core the model bench gave a loop bandwidth of 3.85 MHz at ss_hot (limit 4 MHz),
       and the loop at ss_hot settled in 26 cycles.
     - The drawn ring locks at band 15 at ss_hot with a Kvco of 223 MHz/V, against 281 and 304 MHz/V
       at tt and ff_cold, and the wider input device of the bias generator adds about 0.07 pF to
       ``vctrl``.
     - Icp is 28 uA at tt (pump reference resistor 176 um) and C2 is a 3 um MIM. The model bench then
       gives 5.72, 4.42 and 6.31 MHz with 57.7, 60.8 and 56.8 degrees, and the loop settles in 17
       cycles at tt and ss_hot (design runs on the extracted core).
   * - With those values ``model_agreement`` at ss_hot is 22.9% (limit 20%), against 15.5% at tt and
       11.7% at ff_cold.
     - The fb-leading step drives ``vctrl`` from 0.80 V down to 0.53 V in the first cycles at ss_hot,
       and the transistor loop corrects them more slowly than the linear model (cycle 3: -1,274 ps
       against -701 ps), then overshoots to 325 ps against 103 ps.
     - Open. Three further design runs at ss_hot did not bring it under 20%: C2 of 4 and 5 um with
       Icp 28 uA (22.7 and 22.3%), Icp 25 uA with R 1.12 times and C1 1.15 times (22.0%, settling 26
       cycles), and Icp 26.5 uA with R 1.06 times and C1 1.15 times (22.3%).
   * - At ss_cold the whole-loop deck failed dynamic gmin, true gmin and source stepping. ngspice then
       found its operating point by a transient from zero, which keeps no ``.ic``, so vctrl and C1
       started at 0.458 V instead of the preset 0.786 V, and the bench refused the run (loop bench at
       ss_cold, probe run, schematic blocks with the extracted ring core and the stand-in buffer).
     - The detector's ``up`` and ``dn`` driving the pump's switch drivers. Copies of the probe deck,
       each run to its first time point at ss_cold: the VCO alone with ``vctrl`` held by a source
       converges by dynamic gmin stepping, the VCO with the pump and the filter needs source stepping,
       the whole deck without the pump needs true gmin stepping, and the whole deck with the pump's
       ``up`` and ``dn`` inputs cut from the detector and tied low converges by true gmin stepping and
       keeps the preset. The whole deck still falls back to the transient with ``vctrl`` and C1 held by
       sources, with a ``.nodeset`` of all 462 named nodes at a converged solution, with ``rshunt`` of
       1 TOhm or 1 GOhm, with ``itl1=1000`` and 100 gmin and source steps, and with the default solver
       in place of KLU.
     - The bench holds ``vctrl`` at the preset through a pass gate of minimum kit devices from a source
       with 1 kOhm, and opens it at 5 ns, 15 ns before the dividers start. The operating point then
       converges by dynamic gmin stepping at ss_cold and keeps the ring's kick (probe at ss_cold:
       vctrl 0.7862 V at the start and 0.7860 V at 20 ns, first ``clk0`` edge at 2.1 ns), and at
       ss_hot as before. The ``.ic`` and ``.nodeset`` of vctrl and C1 are gone. The bench still refuses
       a run whose vctrl is more than 5 mV from its preset at the start or at the divider release.
   * - The first run of the bench with both signs settled in 17 cycles with fb leading and in 27 with REF
       leading at ss_hot (limit 25), with overshoots of 323 and 299 ps, much as the design review's
       REF-leading copy of the earlier bench (17 and 26 cycles, 316 and 303 ps). Both runs ended 5.7 and
       4.8 mV above the preset (loop bench at ss_hot, ``build/loop/l1_ss_hot``).
     - The probe moved the preset once, by its frequency error over the oscillator's 50 ns gain,
       222.7 MHz/V. The probe's own slope after 20 ns is 290 MHz/V (805.17 MHz at 0.8174 V and
       798.43 MHz at 0.7942 V), so the preset was left 0.2% slow, and C1 had to integrate that after the
       hold.
     - Each probe after the first moves the preset by the slope between the last two probes, up to three
       probes. At ss_hot the third probe reads 799.99 MHz at 0.7996 V, and the runs end 0.6 mV above and
       0.3 mV below it. The loop then settles in 25 cycles with fb leading and 18 with REF leading
       (``build/loop/l_ss_hot``), so the slower sign moved with the preset. Both runs end on a slow
       tail: the fb-leading error swings to -109 ps at cycle 22 and creeps back to -51 ps at cycle 44,
       and the REF-leading one is still moving by 0.6 ps a cycle at its end, at -21 ps. The two final
       values differ by 31 ps, so the static error of either sign holds part of that tail. The tail is
       the trim loop's slow part of the design review's B4 and B2, which the bias generator must lose.
   * - At ss_cold the lock-offset run printed no ``static_phase_error_ps``, because its detector gave no
       UP or DN pulse in the cycle (loop bench at ss_cold, ``build/loop/l1_ss_cold``).
     - The run releases the detector's reset at 0.3 ns and sends the first REF and fb edges at 1 ns.
       At ss_cold the clear through the kit gates had not fallen by then, so both edges were lost.
     - The first edges come at 2 ns. The matched offset at ss_cold is then +20.34 ps, and +20.23 ps
       with them at 3 ns. At ss_hot it moves from -14.19 to -13.89 ps (design runs of the matched cycle
       at the final vctrl of those loop runs).
   * - At ss_cold the REF-leading run read a model agreement of 81%, with ``vctrl`` pulled 0.07 V below
       C1 after each kick, and a matched static error of 18.4 ps that was still moving from 5 to 21 ps
       over the last 15 cycles (sign-off run of 723efb6).
     - The deck clamped the hold follower's ``sense`` and ``fout`` with ``.ic`` at the preset, which
       started the follower's inner stage about 0.4 V from its working level. It was still slewing back
       when ``int_hold`` rose (loop filter notes).
     - Only C1 is clamped, and ``sense`` and ``fout`` are steered with a ``.nodeset``. At ss_cold the
       loop then gives 11.0 and 7.5% of model agreement and settles in 13 and 12 cycles with feedback
       and REF leading, and its matched static error is 25.7 and 32.5 ps, of which the pump's lock
       charge is 22.8 ps (``loop`` bench at ss_cold on f316741, ``build/main/loop_ss_cold``). At
       ff_cold the same deck gives 10.4% and 9 cycles (``build/main/loop_ff_cold``).
   * - One mismatch sample of the lock-offset run at ss_cold sat in ngspice's transient operating point
       for more than ten minutes, and the loop bench ran out of its 30 minutes (``build/optb/loop_ss_cold``,
       seed 5).
     - At ss_cold six of the ten samples fail gmin and source stepping and fall back to the transient
       operating point, whose length varies from seconds to many minutes between samples. With C1 only
       steered, two other samples (seeds 4 and 8) stayed in it instead.
     - Each operating-point step may take 1,000 Newton iterations instead of ngspice's 100, and a lock
       cycle is run again with C1 only steered only when ngspice fails in it. At the final vctrl of the
       four loop runs of 4f323fa the 44 decks then finish in 53 to 115 s of wall time a corner, three
       of them through a transient operating point, and their largest shifts are within 0.06 ps of
       that run's (design runs, schematic blocks with the extracted ring core, pump testbench page).
   * - The first fix ran a lock cycle again with C1 only steered when it had not finished in 3 minutes.
       In the clean-clone CI run of 0e29f11, on a loaded machine, one ss_cold sample ran past that from
       both starts, so ``static_phase_error_ps`` was not printed there and the row failed.
     - A limit by wall time gives a figure that depends on the machine's load.
     - The operating point is bounded by its iteration count, as in the row above. In the CI run of
       42df2f1 every lock-offset deck finished from its first start.
   * - With the smaller V-to-I gate of ``bias_gen`` the first probe at ss_cold (preset 0.785 V) failed
       gmin and source stepping and sat in ngspice's transient operating point for over 20 minutes of
       CPU (``loop`` bench at ss_cold, ``build/runs/loop_ss_cold``). The earlier cells failed the same
       way at 0.815 V.
     - The transient search drops every ``.ic`` and runs the whole loop, ring included, for 10 us. The
       same deck with the ring disabled also fails stepping, and its transient search takes 52 s.
       Steering the bias generator, pump and filter with a ``.nodeset`` from that ring-off solution did
       not help.
     - Before each probe the deck is solved once with the ring disabled, and the probe and the loop runs
       fix the bias generator, pump and filter at those levels with ``.ic``, all but the ring enable's own
       inverter. Dynamic gmin stepping then solves the probe at ss_cold, and the ring starts at once.
   * - In the CI run of 9a103d1 the ring-off runs at ss_cold left ``nref_quiet``, the output of the bias
       generator's 160 kHz reference low-pass, at 1.09612 V against 1.09771 V on its input, and every
       probe and loop run there held it so. A probe held at a settled solution ran at 805.52 MHz
       against 803.85 MHz (design runs at 0.7854 V).
     - After the failed steppings ngspice's transient search runs 10 us from where source stepping
       stopped, too short for the low-pass. The same search from scratch (``gminsteps=0 srcsteps=0``)
       settles it in about 6 s, but at ff_cold it stops with "timestep too small".
     - A ring-off solution whose low-pass is more than 50 uV from its input is solved again by the
       transient search alone, and later ring-off runs at that corner start there.

Ring gain at the 800 MHz band
-----------------------------

The ``model`` bench gives the loop's bandwidth and phase margin below (``build/loop/m_tt``,
``m_ss_hot``, ``m_ff_cold`` and ``m_ss_cold``, schematic blocks with the extracted ring core). At
ss_cold both miss, with a ring gain of 401.4 MHz/V at code 11 and 0.786 V and Icp x R of 26.77 uA x
42.0 kOhm.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ``bandwidth_mhz``
     - 4 to 8
     - 5.719
     - 4.429
     - 6.309
     - 8.022
   * - ``phase_margin_deg``
     - at least 55
     - 57.74
     - 60.80
     - 56.90
     - 53.54
   * - ``kvco_mhz_per_v``
     -
     - 281.1
     - 222.7
     - 303.5
     - 401.4
   * - Icp x R
     -
     - 28.38 uA x 38.35 kOhm
     - 22.98 uA x 45.86 kOhm
     - 34.44 uA x 32.15 kOhm
     - 26.77 uA x 42.00 kOhm

The model bench's gain comes from the oscillator's response to a 20 mV step of
``vctrl``, fitted as a delayed second-order path over the 50 ns after the step. To separate that fit from
the static tuning, copies of the bench's oscillator deck ran the same step to 650 ns at the lock band
and voltage of each corner, and read the mean frequency in windows after the step. The same runs read
the V-to-I converter of ``bias_gen``: the linear part of ``I_unit`` from the voltage on its source
resistor (``nv``, 50 squares) and the constant part from the voltage on the copy's degeneration
(``copy_deg``, 18 squares of the same width), so their sum in units of volts over the 50 squares is
``nv`` plus 50/18 of ``copy_deg``. These are design runs (``build/loop/b2``) with the headers and cells
of the ``model`` runs at ss_hot and ss_cold and of the loop runs at tt and ff_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - band, lock voltage
     - 8, 0.833 V
     - 15, 0.817 V
     - 3, 0.908 V
     - 11, 0.786 V
   * - gain of the 50 ns step fit (MHz/V)
     - 281.1
     - 222.7
     - 303.5
     - 401.4
   * - chord of the band points nearest the lock voltage (MHz/V)
     - 308.8
     - 286.2
     - 313.8
     - 373.6
   * - gain 10 to 25 ns after the step (MHz/V)
     - 277
     - 215
     - 302
     - 400
   * - gain 150 to 200 ns after the step (MHz/V)
     - 307
     - 281
     - 314
     - 373
   * - gain 450 to 500 ns after the step (MHz/V)
     - 307
     - 286
     - 314
     - 373
   * - exponent of frequency in ``8 + code`` at vmid
     - 0.587
     - 0.586
     - 0.620
     - 0.610
   * - linear share of ``I_unit``
     - 0.225
     - 0.264
     - 0.228
     - 0.176
   * - ``I_unit`` (V over 50 squares)
     - 1.138
     - 1.143
     - 1.209
     - 0.941
   * - change of ``nv`` per volt of ``vctrl``
     - 0.733
     - 0.723
     - 0.754
     - 0.709
   * - relative gain of ``I_unit`` (1/V)
     - 0.644
     - 0.632
     - 0.624
     - 0.753

The static gain at ss_cold is 373 MHz/V, 19 to 30% above the 286 to 314 MHz/V of the other corners, so
most of the 401 MHz/V is the circuit. The ring's frequency goes as ``I_unit`` to the power of the code
exponent, so the gain at 800 MHz is that exponent times 800 MHz times the relative gain of ``I_unit``
(302, 296, 310 and 368 MHz/V from the rows above). The exponent is 0.59 to 0.62 at every corner. The
relative gain is not, because ``I_unit`` at the lock point is 17 to 22% smaller at ss_cold while its
slope, set by XR6 alone, is within 6% of the other corners. Both parts of ``I_unit`` fall there. The
constant part, ``vdd`` less XM1's gate-source voltage over its resistors, is 8 to 17% below the other
corners, since the supply is at its low end and the threshold at its highest. The linear part, ``vctrl``
less XM3's gate-source voltage over XR6, is 35 to 45% below them (``nv`` of 0.166 V against 0.256 to
0.302 V), because the loop also locks at the lowest voltage of the four, 0.786 V. The search keeps
code 11, which counts 32 at 0.85 V, over code 10, which reaches 797.4 MHz there but counts 31. On code 10
near 0.86 V the relative gain would still be about 0.71/V by the slope above. The cure belongs in ``bias_gen``: ``I_unit`` at ss_cold must reach about 0.709 / 0.63 =
1.13 V over 50 squares at the same slope, for example with a constant part that does not fall as the
NMOS threshold rises. That would put the static gain near 0.61 x 800 MHz x 0.63 = 307 MHz/V, with
Icp x R as it is.

The rest, 401 against 373 MHz/V, is the fit. At ss_cold the bias path overshoots: the gain reaches
400 MHz/V 10 to 25 ns after the step and falls to 373 MHz/V over about 150 ns, and a second-order fit over
50 ns reads the peak as its final value. At the other corners the trim loop's slow part makes the fit
low instead (ss_hot 223 against 286 MHz/V). The fit was not changed, because the loop's crossover at 4
to 8 MHz sees the first 50 ns, and because the static gain would not meet the rows either: the ss_cold
parameters with the gain set to 373.6 MHz/V give 7.53 MHz and 54.9 degrees, and set to 300 MHz/V,
6.19 MHz and 58.5 degrees (model alone, ``parameters.json`` of the ss_cold model run).

A unit reference for the constant part of ``I_unit`` was tried, a Vgs/R reference whose device runs
in weak inversion, so that it rises at cold and with the slow threshold where the linear part falls.
Icp x R was unchanged. The ``model`` bench gave the figures below with it (``build/bias/m3_tt``,
``m3_ss_hot``, ``m3_ff_cold`` and ``m3_ss_cold``, schematic blocks with the extracted ring core). The
static gain is the chord of the band points nearest the lock voltage, and the relative gain of
``I_unit`` is that chord over the code exponent and 800 MHz. Random jitter is an estimate from
simulated impulse sensitivity and device noise. The reference is not in the cell, because the trim
loop ran out at ss_cold, code 15 and 1.2 V, and the ``bands`` bench at ss_cold could not find its
operating points without a transient start (bias generator notes, section Unit reference). The ss_cold
rows stay open.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - band, lock voltage
     - 7, 0.858 V
     - 15, 0.833 V
     - 3, 0.809 V
     - 6, 0.875 V
   * - static gain (MHz/V)
     - 290.1
     - 290.6
     - 303.3
     - 286.4
   * - gain of the 50 ns step fit (MHz/V)
     - 264.2
     - 223.4
     - 290.7
     - 307.0
   * - relative gain of ``I_unit`` (1/V)
     - 0.597
     - 0.619
     - 0.619
     - 0.582
   * - ``bandwidth_mhz``
     - 5.400
     - 4.441
     - 6.066
     - 6.377
   * - ``phase_margin_deg``
     - 58.41
     - 60.78
     - 57.17
     - 60.46
   * - ``jitter_ps`` (estimate)
     - 16.93
     - 15.56
     - 18.97
     - 15.75
   * - ``cold_lock_us``
     - 2.055
     - 2.135
     - 2.215
     - 2.225

With the reference the static gain lay within 6% over the corners, against 286 to 374 MHz/V with the
first cell, and both rows were met at every corner. Two aims were still missed. The bandwidth at ss_hot
stayed near 4.4 MHz, because the trim loop's slow part still held the fitted gain there at 223 against
291 MHz/V static, and the margin at ff_cold was 57.2 degrees. The jitter estimate rose where the
bandwidth fell, to 15.8 ps at ss_cold and 19.0 ps at ff_cold against 14.5 and 18.7 ps in the sign-off
run of the first cell, because the loop then suppresses less of the ring's noise. The ring's noise
itself was unchanged (-75.6 dBc/Hz at 1 MHz at ss_cold in ``build/bias/m3_ss_cold`` and in the ``model``
run of the first cell).

With XR15 at 133 um (runs ``build/bias/m2_C``) the unit current was 6% lower at every corner. The
margins were 57.7, 60.6, 56.9 and 59.2 degrees and the bandwidths 5.72, 4.50, 6.29 and 6.76 MHz, with
jitter estimates of 16.5, 15.4, 18.5 and 15.4 ps, but ss_hot locked at 0.912 V and ``cold_lock`` took
2.43 us there, so 125 um was chosen.

The vctrl node and the control path's step
------------------------------------------

The ``vctrl`` bench (``benches/vctrl.sp``) holds the PIGRAM core in the 800 MHz mode at the band and
vctrl where the loop bench locks. The pump is disabled, REF is held low and the dividers are held in
reset, so no pulse reaches vctrl and the loop is open. You run it one corner at a time:

.. code-block:: sh

   signoff sim signoff/pigram.toml vctrl --corner ss_hot --out build/vctrl/ss_hot

The deck finds its corner from the supply and the temperature and takes its points from the loop
bench of the CI run of d558b92. The lock level is the mean of the final vctrl of both signs. The kick
ends are the lowest vctrl with feedback leading and the highest with REF leading in the first 100 ns
after the release. The static gain is that run's ``kvco_points_mhz_per_v``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - band
     - 8
     - 15
     - 3
     - 11
   * - lock vctrl (V)
     - 0.8172
     - 0.7998
     - 0.8926
     - 0.7736
   * - lowest vctrl, feedback leading (V)
     - 0.5084
     - 0.5230
     - 0.5548
     - 0.4868
   * - highest vctrl, REF leading (V)
     - 1.1315
     - 1.0693
     - 1.2389
     - 1.0806
   * - static gain, ``kvco_points_mhz_per_v`` (MHz/V)
     - 308.8
     - 286.5
     - 313.8
     - 373.5


All figures below come from the runs ``build/vctrl/tt``, ``ss_hot``, ``ff_cold`` and ``ss_cold``
(``vctrl`` bench, schematic blocks with the extracted ring core).

Admittance of vctrl
~~~~~~~~~~~~~~~~~~~

A source at the level drives vctrl through 100 Ohm with 1 V of AC, and the admittance is its current
over v(vctrl). A second ``loop_filter`` on its own node, driven the same way with the same controls,
gives the filter's own part (R, C1, C2, the switch junctions and its wire), and the difference is what
the rest of the core adds. Each capacitance is the imaginary part of the admittance over the angular
frequency. The ring is disabled during these runs (see the failures below). Below 10 MHz the filter's
figure is mostly C1 seen through R.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - vctrl node, 1 MHz (fF)
     - 2250.0
     - 1799.3
     - 2596.9
     - 2006.5
   * - vctrl node, 10 MHz (fF)
     - 245.5
     - 236.0
     - 267.5
     - 255.5
   * - vctrl node, 100 MHz (fF)
     - 237.2
     - 234.2
     - 236.0
     - 244.9
   * - filter alone, 1 MHz (fF)
     - 2090.9
     - 1650.4
     - 2427.9
     - 1832.5
   * - filter alone, 10 MHz (fF)
     - 71.7
     - 62.3
     - 89.9
     - 66.5
   * - filter alone, 100 MHz (fF)
     - 33.9
     - 38.9
     - 29.4
     - 38.8
   * - beyond the filter, 1 MHz (fF)
     - 159.1
     - 148.9
     - 169.0
     - 174.0
   * - beyond the filter, 10 MHz (fF)
     - 173.8
     - 173.7
     - 177.6
     - 189.0
   * - beyond the filter, 100 MHz (fF)
     - 203.3
     - 195.4
     - 206.6
     - 206.1
   * - conductance beyond the filter, 10 MHz (uS)
     - -1.42
     - -1.55
     - -1.06
     - -1.05
   * - conductance beyond the filter, 100 MHz (uS)
     - -3.88
     - -5.75
     - -2.08
     - -3.09


What the core adds beyond the filter at the kick ends:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - lowest vctrl, 1 MHz (fF)
     - 190.9
     - 171.0
     - 189.9
     - 227.6
   * - lowest vctrl, 10 MHz (fF)
     - 207.0
     - 196.3
     - 197.6
     - 246.0
   * - lowest vctrl, 100 MHz (fF)
     - 223.9
     - 212.4
     - 231.5
     - 233.8
   * - lock vctrl, 1 MHz (fF)
     - 159.1
     - 148.9
     - 169.0
     - 174.0
   * - lock vctrl, 10 MHz (fF)
     - 173.8
     - 173.7
     - 177.6
     - 189.0
   * - lock vctrl, 100 MHz (fF)
     - 203.3
     - 195.4
     - 206.6
     - 206.1
   * - highest vctrl, 1 MHz (fF)
     - 150.6
     - 154.3
     - 144.6
     - 149.2
   * - highest vctrl, 10 MHz (fF)
     - 164.2
     - 175.6
     - 152.7
     - 163.1
   * - highest vctrl, 100 MHz (fF)
     - 178.8
     - 184.5
     - 175.8
     - 179.4


Each device's share comes from its operating-point capacitances (the kit model's intrinsic terms plus
its overlaps). An input device's gate charge is taken against its own source and drain as the AC run
moves them, and a switch's drain charge with its gate at a rail. The sum of the devices and the 10 fF
of wire (5 fF in ``pll_core`` and 5 fF in ``cpump``) equals the AC difference within 0.02 fF at every
corner, point and frequency, so no other device loads vctrl. The hold follower's input is not on vctrl:
one gate sits on C1 behind R and the other on the follower's own output.

.. list-table::
   :header-rows: 1

   * - Device (fF)
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - V-to-I gate, XM3 of ``bias_gen``, 1 MHz
     - 88.3
     - 87.0
     - 87.1
     - 93.2
   * - replica amplifier NMOS input, XM19 of ``cpump``, 1 MHz
     - 22.6
     - 22.1
     - 22.6
     - 23.8
   * - replica amplifier PMOS input, XM25 of ``cpump``, 1 MHz
     - 35.7
     - 27.0
     - 47.0
     - 44.5
   * - pump output switches, XM11 and XM13, 1 MHz
     - 2.5
     - 2.7
     - 2.2
     - 2.6
   * - sum with 10 fF of wire, 1 MHz
     - 159.1
     - 148.9
     - 169.0
     - 174.0
   * - beyond the filter by AC, 1 MHz
     - 159.1
     - 148.9
     - 169.0
     - 174.0
   * - V-to-I gate, XM3 of ``bias_gen``, 10 MHz
     - 88.3
     - 87.1
     - 87.1
     - 93.2
   * - replica amplifier NMOS input, XM19 of ``cpump``, 10 MHz
     - 32.3
     - 37.2
     - 29.6
     - 37.7
   * - replica amplifier PMOS input, XM25 of ``cpump``, 10 MHz
     - 40.7
     - 36.7
     - 48.6
     - 45.4
   * - pump output switches, XM11 and XM13, 10 MHz
     - 2.5
     - 2.7
     - 2.2
     - 2.6
   * - sum with 10 fF of wire, 10 MHz
     - 173.8
     - 173.7
     - 177.6
     - 189.0
   * - beyond the filter by AC, 10 MHz
     - 173.8
     - 173.7
     - 177.6
     - 189.0
   * - V-to-I gate, XM3 of ``bias_gen``, 100 MHz
     - 90.1
     - 90.2
     - 87.8
     - 96.4
   * - replica amplifier NMOS input, XM19 of ``cpump``, 100 MHz
     - 51.3
     - 48.7
     - 53.8
     - 52.5
   * - replica amplifier PMOS input, XM25 of ``cpump``, 100 MHz
     - 49.5
     - 43.8
     - 52.8
     - 44.6
   * - pump output switches, XM11 and XM13, 100 MHz
     - 2.5
     - 2.7
     - 2.2
     - 2.6
   * - sum with 10 fF of wire, 100 MHz
     - 203.3
     - 195.4
     - 206.6
     - 206.1
   * - beyond the filter by AC, 100 MHz
     - 203.3
     - 195.4
     - 206.6
     - 206.1
   * - C2, XC4 of ``loop_filter``
     - 19.8
     - 23.5
     - 16.6
     - 23.5
   * - preset switches, XM17 and XM18, 10 MHz
     - 2.4
     - 2.6
     - 2.1
     - 2.5
   * - follower input XM4, on C1
     - 352
     - 335
     - 371
     - 364


Step of vctrl
~~~~~~~~~~~~~

With the ring running, the source steps vctrl by 20 mV at 150 ns through its 100 Ohm, with the filter
on the node as in the loop. vctrl reaches 19.95 mV of the step within 2 ns, so the figures are the
control path's own. The ring's frequency is read from the zero crossings of stage 1's differential
output, over 2 periods up to 5 ns after the step, 4 to 15 ns, 8 to 30 ns and 16 beyond, each window
centred on its time. The gain is the change from the 16 periods before the step over the change of
vctrl. The slow part is the gain's move after 5 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ring before the step (MHz)
     - 800.11
     - 800.00
     - 800.10
     - 799.96
   * - gain 2 ns after the step (MHz/V)
     - 106.5
     - 57.9
     - 126.8
     - 109.0
   * - gain 5 ns after the step (MHz/V)
     - 225.7
     - 196.8
     - 264.7
     - 369.3
   * - gain 10 ns after the step (MHz/V)
     - 267.2
     - 212.3
     - 297.7
     - 408.8
   * - gain 20 ns after the step (MHz/V)
     - 282.1
     - 224.0
     - 311.3
     - 402.0
   * - gain 30 ns after the step (MHz/V)
     - 295.0
     - 234.5
     - 315.3
     - 393.2
   * - gain 50 ns after the step (MHz/V)
     - 305.1
     - 250.1
     - 319.1
     - 386.3
   * - gain 100 ns after the step (MHz/V)
     - 310.1
     - 272.9
     - 319.0
     - 378.0
   * - gain 200 ns after the step (MHz/V)
     - 310.1
     - 285.3
     - 319.1
     - 375.6
   * - gain 5 ns after, share of static (%)
     - 73.1
     - 68.7
     - 84.4
     - 98.9
   * - gain 20 ns after, share of static (%)
     - 91.3
     - 78.2
     - 99.2
     - 107.6
   * - gain 50 ns after, share of static (%)
     - 98.8
     - 87.3
     - 101.7
     - 103.4
   * - gain 200 ns after, share of static (%)
     - 100.4
     - 99.6
     - 101.7
     - 100.6
   * - highest sampled gain (MHz/V)
     - 310.5
     - 285.3
     - 319.1
     - 408.8
   * - at (ns)
     - 150
     - 200
     - 75
     - 10
   * - slow part, 63% of its move, after 5 ns (ns)
     - 11.4
     - 49.8
     - 5.9
     - 0.5
   * - single pole from the 20 ns share (ns)
     - 13.6
     - 40.8
     - 7.7
     - not printed
   * - single pole from the 50 ns share (ns)
     - 15.9
     - 48.8
     - not printed
     - not printed
   * - trim amplifier output, 63% of its move (ns)
     - 15.4
     - 54.7
     - 4.6
     - 15.9


Moves of the bias generator's outputs, each averaged over the same window:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ``vbp``, 5 ns (mV)
     - -2.06
     - -2.07
     - -1.85
     - -2.10
   * - ``vbp``, 20 ns (mV)
     - -2.56
     - -2.90
     - -2.07
     - -2.55
   * - ``vbp``, 50 ns (mV)
     - -2.68
     - -3.15
     - -2.11
     - -2.73
   * - ``vbp``, 200 ns (mV)
     - -2.72
     - -3.50
     - -2.12
     - -2.78
   * - ``vbn_on``, 5 ns (mV)
     - 1.50
     - 1.86
     - 1.18
     - 1.52
   * - ``vbn_on``, 20 ns (mV)
     - 1.62
     - 2.21
     - 1.21
     - 1.59
   * - ``vbn_on``, 50 ns (mV)
     - 1.62
     - 2.21
     - 1.21
     - 1.60
   * - ``vbn_on``, 200 ns (mV)
     - 1.62
     - 2.22
     - 1.21
     - 1.60
   * - ``vbn``, 5 ns (mV)
     - 1.41
     - 1.40
     - 1.18
     - 0.15
   * - ``vbn``, 20 ns (mV)
     - 1.62
     - 2.21
     - 1.21
     - 0.82
   * - ``vbn``, 50 ns (mV)
     - 1.62
     - 2.21
     - 1.21
     - 1.37
   * - ``vbn``, 200 ns (mV)
     - 1.62
     - 2.22
     - 1.21
     - 1.60
   * - trim amplifier output, 5 ns (mV)
     - 1.42
     - 0.96
     - 1.56
     - 1.76
   * - trim amplifier output, 20 ns (mV)
     - 2.50
     - 2.65
     - 2.02
     - 3.00
   * - trim amplifier output, 50 ns (mV)
     - 3.31
     - 4.90
     - 2.21
     - 3.99
   * - trim amplifier output, 200 ns (mV)
     - 3.53
     - 8.10
     - 2.22
     - 4.29


Failures on this bench:

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - At ss_cold the AC runs at the lock and the highest vctrl gave a negative capacitance and about
       170 uS beyond the filter (first runs of the bench).
     - vctrl was fed by a 1 A AC current with its level held through 1 MH. At ss_cold gmin and source
       stepping fail and ngspice's transient search for the operating point is far too short for the
       inductor, so vctrl sat at -0.57 V instead of 1.08 V.
     - The source drives 1 V of AC and the admittance is its current over v(vctrl). Every point
       checks that vctrl and C1 lie within 1 mV of the level and stops the run otherwise.
   * - With vctrl driven from the source, the operating point at ss_cold ran over 7 minutes in the
       transient search without ending. A ``.nodeset`` of the buffer inputs at vss did not help.
     - The enabled ring's balanced DC point defeats gmin and source stepping there.
     - The AC runs disable the ring (``ring_en`` low), which takes only its tails off ``vbn``, a node
       not on the path from vctrl. At tt the figures with the ring enabled (first runs, exact
       operating point) differ from these by 0.011 fF or less. The step runs with the ring enabled.
   * - The corner was not recognised, and the first runs kept band 0 at 0.85 V.
     - ngspice's ``if $corner = tt`` reads ``tt`` as a vector.
     - The deck keeps a numeric corner index.
   * - The corner's points were lost after the first AC run, and a ``{$name}`` vector name inside an
       ``if`` condition was not expanded.
     - Vectors belong to the plot that was current when they were made, and ``if`` does not expand
       braces.
     - The points are made in the ``const`` plot, and every conditional compares a plain vector.
   * - A check with ``>`` inside ``let`` stopped the run with "ambiguous output redirect".
     - ngspice reads ``>`` in a command line as an output redirection.
     - The check uses ``gt``.
   * - Two-period readings of the ring scattered by about 1.5% of the gain late in the step (first
       runs at tt: 311.6, 307.4, 308.4 and 312.4 MHz/V at 75, 100, 150 and 200 ns).
     - Interpolated crossing times differ by a few tenths of a ps, which is 0.1 MHz over two periods.
     - The window grows to 16 periods from 50 ns on.
   * - ``vbp`` and the trim output read at one instant wandered by about 1 mV from one time to the
       next (first runs at tt).
     - Both nodes carry ripple at the ring's frequency.
     - Every bias figure is averaged over the frequency window.

What the figures mean for the loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the lock vctrl the node holds 234 to 245 fF at 100 MHz, where C1 is decoupled by R (ss_hot
234 fF, against the model's 0.182 pF there). Beyond C2 that is about 210 fF at
ss_hot, so the runs do not bear out the 0.26 pF estimate. They agree with the 0.20 to 0.22 pF read from
the slope and the decay of the pump pulses. The core adds 174 to 189 fF beyond the filter at 10 MHz
and 195 to 207 fF at 100 MHz, and about 15 fF of the filter's own part (its wire, the preset switches
and the end of R) is not in the model's C2 either. Half of the added capacitance is the V-to-I device
XM3, 87 to 93 fF and flat in frequency, because its source follows vctrl and only part of its gate
charge is bootstrapped. The pump's replica amplifier input pairs add 59 to 83 fF at 1 MHz and
92 to 106 fF at 100 MHz, since the pair tails stop following vctrl at the higher frequencies. The
switches and wires add about 15 fF. The added part's conductance is negative at 100 MHz at three
corners, so it brings no damping.

The control path reaches 69 to 84 (at tt, ss_hot and ff_cold)% of the static gain 5 ns after the step. At ss_hot the rest
follows as a single pole of about 45 to 50 ns (41 and 49 ns from the shares at 20 and 50 ns, and
the trim amplifier's output reaches 63% of its move at 55 ns), so the gain over the first cycles of
the loop is 212 to 224 MHz/V (10 to 20 ns), which is the 223 MHz/V of the model bench's fit, and it
reaches the static 286 MHz/V only after about 150 ns. At tt the slow part takes about 11 ns and
at ff_cold about 6 ns. At ss_cold the path overshoots instead: the gain peaks at 409 MHz/V 10 ns
after the step and falls to 376 MHz/V by 200 ns. There ``vbn``, behind the ring enable pass gate (XM28
and XM29 of ``bias_gen``), trails ``vbn_on`` (0.1 of 1.5 mV at 5 ns, 0.8 of 1.6 mV at 20 ns), while
``vbp`` follows ``vbn_on`` at once through XM42. The loads move ahead of the tails, which is the high
short-window gain at ss_cold that the ring gain section above left open. At the other corners ``vbn``
follows ``vbn_on`` within 5 ns.

For the redesign this means that the node must lose about 0.1 pF to reach the model's figure (XM3 and
the replica amplifier inputs), that the trim loop must be about five times faster at ss_hot and code 15
for the gain over 20 ns to reach the static gain, and that the ring enable pass gate must be stronger
at ss_cold or ``vbp`` must follow ``vbn`` rather than ``vbn_on``.

The controller in the transistor loop
-------------------------------------

The controller was run inside the whole transistor loop through ngspice's d_cosim (Icarus), each of its
outputs entering the core through a kit buffer, with ``lock`` brought out of the co-simulation. The run
was the controller's own sequence: the band and enable written through the register port, the cold
start and its lock, self-refresh for 3 REF cycles and the short exit, with REF taking one phase step at
the exit's first compared edge so that the first compared edges lay 2.5 ns apart. A probe of the exit
found the first feedback edge 3.96 ns after the releasing REF edge at tt. These were design runs with
``signoff sim`` on schematic blocks and the extracted ring core, fb leading.

.. list-table::
   :header-rows: 1

   * - Run
     - ``flag_cycles``
     - ``settle_cycles``
     - Static phase error (matched)
     - CPU of the bench
   * - tt, pump on at the first compared edge
     - 15
     - 20
     - 28.1 ps
     - 1,216 s
   * - ss_hot, pump on at the first compared edge
     - 23
     - 27
     - 52.9 ps
     - 1,136 s
   * - ss_hot, pump on half a cycle before the release
     - 22
     - 27
     - 57.4 ps
     - 1,228 s

The first runs lost the first correction. ``cp_en`` rose at the first compared REF edge and reached the
pump about 0.45 ns after it, when the detector had already ended the DN pulse of the leading feedback
edge, so the error went from -2,538 to -2,562 ps in the first cycle. The controller now raises ``cp_en``
and ``int_hold`` at the rising edge before the release, and the first cycle then corrects (-2,546 to
-2,407 ps at ss_hot).

At ss_hot the exit still settles in 27 cycles, against 17 for the bench's own restart from a preset
vctrl with the ring running. After the overshoot (+232 ps at cycle 9) the error swings to -132 ps at
cycle 21 and returns slowly, to -57 ps at cycle 44. The ring is off during self-refresh and comes on two
REF cycles before the first compared edge, and the slow tail points to the bias generator still settling
after the ring's restart. That is not yet shown by a run. The co-simulation also costs about 745 accepted
time points a REF cycle against 515 without it, and the whole bench about 1,200 CPU s a corner against
423 to 523 s. The loop bench therefore keeps its restart from a preset band and vctrl, and runs the
controller's RTL afterwards on the detector's ``win`` flag of each sign (``dv/win_replay.sv``), which
gives ``flag_cycles``. During a restart no output of the controller depends on ``win`` until ``lock``
rises, so the replay flags lock at the cycle that the closed co-simulation would.

The 200 MHz mode from the vmid preset
-------------------------------------

The ``training`` bench runs the whole transistor loop in the 200 MHz mode as the controller restarts it
after a rate change. The band is the one that the search keeps from counts at 0.85 V, vctrl and C1 are
held at ``vmid`` through the core's own preset until the pump-on, the hold lasts 6 cycles, and REF leads
or trails the first feedback edge by 2.5 ns. Each sign runs for 120 REF cycles. The controller's RTL then
runs on each sign's ``win`` flag at LOCK_CFG 0x68 (8 clean cycles) and 0x6F (15), and a second copy of
``lock_detect`` that keeps tracking shows where lock would come if the controller dropped the band first.
Cycles are counted as REF edges from the pump-on edge.

Failures on this bench:

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - At ss_hot, on band 15 with ``vmid`` at 0.808 V, the phase error swung to +2.98, -0.68, +0.94,
       -0.29 and +0.31 ns about every 15 cycles, and ``win`` stayed low only from cycle 73. The detector
       alone flagged lock at edges 81 to 95, but the controller dropped the band 64 cycles after the
       pump-on in both signs at both settings, searched, and found band 15 again (design runs on
       827e0b6).
     - The fourteen-stage ring's frequency follows ``vbp`` more than ``vbn``, and ``vbp`` moves mostly
       through the bias generator's trim loop. At ss_hot the feed-forward device XM42 and the trim
       device XM43 both sit in triode with ``vbp`` at 0.40 V, and the trim loop's unity gain at code 15
       is 1.2 to 4.0 MHz (``bias`` bench). After a 20 mV step at code 15 and 0.94 V the ring reaches 12%
       of its final gain at 10 ns, 54% at 50 ns and 81% at 100 ns. With that path and the measured
       vctrl node the 200 MHz loop keeps 10.8 degrees at 3.46 MHz. At ss_cold the path peaks instead
       (259% at 10 ns) and keeps 19.8 degrees at 20.9 MHz, at tt 32.1 and at ff_cold 35.0 degrees.
     - The controller waits 128 cycles without lock in the 200 MHz mode before it drops the band, and
       64 in the other modes, where the drift case of self-refresh needs the shorter wait. No correct
       band is dropped in the bench at any corner. The control path is not mended (attempts below), so
       ``training_lock`` is open.
   * - At tt the detector missed the first REF edge, which came 0.42 ns after the divider release, so it
       compared the first feedback edge with the second REF edge, 7.5 ns later, and drove vctrl to
       0.18 V in the hold.
     - The first feedback edge comes 2.9 ns after the release at tt, so a REF edge 2.5 ns ahead of it
       falls inside the detector's recovery from reset.
     - When REF would lead by less than 1 ns after the release, the bench moves the release to the
       probe's first feedback edge and probes again. The divider then starts a ring period later (4.83
       ns after the release at tt).
   * - A replay whose flag file was not found read every flag as 0 and flagged lock after the clean
       cycles.
     - ``$readmemb`` only warns about a missing or short file.
     - The testbench opens the file first and refuses any flag that is not 0 or 1, and the bench fails a
       replay that prints a warning.

Attempts on the control path, from design runs outside CI on the cells of 827e0b6 (schematic blocks
with the extracted ring core). The 200 MHz margins come from the ring's step in fourteen-stage mode at
the searched band and 200 MHz, the vctrl node's AC run and the pump current, sampled as in the model
bench's measured loop. The 800 MHz figures come from the ``model`` bench.

.. list-table::
   :header-rows: 1

   * - Attempt
     - 200 MHz loop, measured path
     - 800 MHz loop and trim loop
     - Kept
   * - 1. Trim loop three times faster: XC1 8.7 um square, XR10 78 squares so the zero stays near 40 MHz
     - 31.3 degrees at ss_hot, 47.5 at tt, 14.5 at ss_cold
     - ``measured_phase_margin`` 54.71 degrees at ss_hot (at least 55), trim margin 68.2 to 90.5 degrees
     - No, ss_hot misses the 800 MHz margin and ss_cold peaks more
   * - 2. Ring enable pass gate 16 um each half, so ``vbn`` follows ``vbn_on`` at ss_cold
     - not run alone
     - ``measured_phase_margin`` 54.31 degrees at ss_hot
     - No, ss_hot misses the 800 MHz margin
   * - 3. Attempts 1 and 2 together
     - 24.2 degrees at ss_hot, 42.9 at ss_cold. The ``training`` bench at ss_hot flags lock at edges
       46 to 63, with no band dropped at the 64-cycle wait
     - 53.93 degrees and 5.19 MHz at ss_hot; 57.84 degrees and 7.76 MHz at ss_cold
     - No, ss_hot misses the 800 MHz margin
   * - 4. Attempt 3 with XC1 7.5 um square and XR10 104 squares
     - 26.6 degrees at ss_hot, 44.0 at tt, 46.1 at ff_cold, 41.6 at ss_cold
     - trim margin 55.3 degrees at ss_cold, code 0 and 0.5 V (at least 60)
     - No
   * - Lower pump current in the 200 MHz mode, estimated in the measured loop of the present cells and
       not built
     - at 0.5, 0.35 and 0.25 times the current, 23.8, 29.6 and 33.0 degrees at ss_hot and 46.9, 59.6
       and 72.4 at ss_cold
     - unchanged
     - No, the filter zero at 0.74 MHz takes back what the slower loop gains at ss_hot

Every faster trim loop raises the 800 MHz loop's gain at ss_hot, whose measured margin sits at 55.1
degrees, so the shared path cannot move there without another margin. The 200 MHz loop needs ``vbp`` to
follow vctrl within a few nanoseconds at every corner. That needs a ``vbp`` driver whose gain holds with
``vbp`` between 0.16 and 0.40 V, where every NMOS on that node is in triode today, which is the redesign
of the control path that design review D7 also asks for.
