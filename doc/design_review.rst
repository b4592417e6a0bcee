Design review
=============

PIGRAM multiplies a 100 MHz reference to 800 or 600 MHz with a four-stage differential ring, and to
200 MHz with the same ring spliced to fourteen stages, while its controller keeps one band code for each
rate so that a relock skips the band search. Before any circuit was designed, the plan was examined for
faults that could be shown with a concrete case. Each fault found is listed below with the change it made
to the design and the bench or run that checks it. No limit of the specification was eased.

Severity names the rows of the specification that the fault would fail outright (blocks) or would leave
with less margin (erodes). The last column tells you whether the covering bench or run is in the project
yet. A row that says no stays open until its figure can be pointed to.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 26 22 10

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - Exists
   * - R1
     - A 2.5 ns phase step leaves charge on C1 that drains through the closed-loop pole next to the zero,
       with a time constant of about 8 reference cycles. With Icp 50 uA, R 27 kOhm, C1 4.2 pF and
       C2 0.28 pF the error is still 87 ps at cycle 25, and comes within 50 ps only at cycle 28 (tt) or
       34 (ss_hot).
     - Blocks ``lock_typical`` and ``lock_settle``.
     - The controller asserts ``int_hold`` for 6 reference cycles each time the pump is turned on. C1 is
       then disconnected and a follower of its voltage drives the far end of R, so only the proportional
       path acts. The follower offset must stay under 5 mV.
     - Model phase steps of both signs at tt, ss_hot and ff_cold, with and without the hold. The ``loop``
       bench prints ``settle_cycles``.
     - Yes (``loop`` bench and ``model`` bench).
   * - R2
     - ``win`` was defined from UP or DN pulses wider than 200 ps. In lock both pulses last the reset
       path (0.23 to 0.95 ns over the corners), so ``win`` would be high every cycle and lock never
       flagged.
     - Blocks ``lock_flag``.
     - ``win`` is high when the rising edges of REF and FB lie more than 200 ps apart, sensed from the
       edges and never from pulse width.
     - The ``pfd`` bench at skews of 0, 150 and 250 ps of either sign, at three corners (expect ``win``
       low, low, high). The ``loop`` bench prints ``flag_cycles`` from the controller's RTL on its
       ``win`` flag.
     - Yes.
   * - R3
     - The binary search stops on the band at or below the target, up to a whole band step plus one count
       away. At ff_cold and 600 MHz code 1 counts 32.16, reads 33 and is dropped, and code 0 tops out at
       590 MHz with bands of 10% either side. A code 0 that is already fast ended with ``cal_done`` and no
       ``cal_fail``.
     - Blocks ``cold_lock`` and the calibration failure case.
     - Bands are widened to 20% either side, with Icp halved to 25 uA to keep the dynamics (kick 0.22 V).
       The search keeps the nearer of codes c and c+1 from counts already taken, counts code 0 or 15 at
       the ends, raises ``cal_fail`` at either end, and reads zero from a count window that never closes.
     - Controller bench in cocotb against the loop model, with the target 0.5 and 1 count above f(c+1), at
       1.12 f(0), with f(0) above the target (expect ``cal_fail``) and with ``fbc`` stopped. Model
       ``cold_lock`` at ff_cold.
     - Logic bench yes. Model ``cold_lock`` yes.
   * - R4
     - While the dividers are held in reset for self-refresh or a rate change, REF keeps running and the
       PFD stores a REF edge. At pump-on it fires an UP pulse of about 10 ns, which kicks vctrl by 0.7 to
       1.0 V and stretches the relock from 8 to 36 cycles.
     - Blocks ``relock_self_refresh`` and costs margin on every relock.
     - ``div_rst`` also clears the PFD, and the PFD and pump are enabled one REF edge after the dividers
       are released. A self-refresh longer than a register count leaves through the rate-change path
       with a vctrl preset.
     - Controller bench in cocotb with a model that keeps the PFD state: self-refresh exit and the rate
       sequence 800, 600, 200 and back to 800, counting relock cycles.
     - Yes (logic bench).
   * - R5
     - A sub-ring stage drives one input while a core stage drives four, so it runs 0.6 to 0.9 times the
       core stage delay. The fourteen-stage ring then runs fast, and at ff_cold 200 MHz lies below band 0.
     - Blocks ``band_200_fourteen_low`` at ff_cold.
     - The sub-ring stage delay matches the core stage delay within 5% at the same band code, set by its
       load or scaling. The four phases are specified in quadrature at 800 and 600 MHz only.
     - The ``bands`` bench in fourteen-stage mode at ff_cold, code 0 at 0.5 V, printing both stage delays.
     - Yes.
   * - R6
     - The idle input pair of the splice cell loads stage 1 alone, so stage 1 is 5 to 9% slower and each
       quadrature spacing is off by 1.1 to 2.0 degrees. Added to 2.5 degrees of mismatch this passes the
       4 degree limit.
     - Cuts margin on ``quadrature``.
     - All four core stages are the same two-input splice cell, and the second pair is idle in stages 2
       to 4.
     - The ``bands`` bench prints each quadrature spacing and stage delay without mismatch at three
       corners, and the ``quadrature`` bench runs ten mismatch samples a corner.
     - Yes, row ``quadrature`` open.
   * - R7
     - The pump compliance was set around ``vmid``, but a lock point near the top of the window plus a
       0.4 V kick reaches 1.5 V at 1.71 V, where the UP source collapses. With 0.95 ns of pulse overlap
       at ss, 80 ps of static phase error leaves room for only 8% UP to DN mismatch.
     - Cuts margin on ``lock_settle``, ``model_agreement`` and ``static_phase_error``.
     - After the R3 changes the lock point stays within 0.17 V of ``vmid`` and the kick is 0.22 V. The
       pump keeps UP and DN within 5% of each other from 0.4 to 1.3 V at 1.71 V, and the model uses the
       measured current against output voltage.
     - The ``pump`` bench at ss_hot, UP and DN current from 0.3 to 1.6 V. The ``loop`` bench prints
       ``static_phase_error_ps``.
     - Yes.
   * - R8
     - The CPU time estimates of the plan did not agree with each other. At the step rate of the loop run,
       64 long band transients would take about an hour per corner.
     - Cuts margin on the 30 minute aim for CI.
     - Band runs are kept short (2 periods to settle, 4 to measure) and their step counts are fixed. The
       time per step is taken from the first runs. Past 30 minutes per corner, the two-run fallback of
       the specification is used.
     - The CPU time of one band run and one loop run at tt, recorded with the first landing.
     - Yes, in the bench CPU time record.

Second review
-------------

A second reading of the plan, again without simulation, raised six more cases. Each was checked with
the shortest run that shows it, or carried to the part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 20 6

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - Exists
   * - S1
     - A rate change restarts from the stored band with vctrl preset to ``vmid``, up to 0.17 V (10%) from
       the lock point. The hold keeps C1 still, so the frequency error is integrated only after it. The
       behavioural loop settles in 35 cycles from a 0.17 V preset error and in 33 from 0.06 V, against 6
       from the lock voltage.
     - Blocks ``lock_settle`` for every real restart.
     - A preset-voltage code is stored with each band and restored on a rate change. The whole-loop run
       presets vctrl and C1 to the lock voltage read from the stored band's tuning curve and prints its
       distance from the settled vctrl (``preset_error_mv``).
     - Behavioural loop runs in the loop development notes. Controller bench once the controller exists.
     - Partly.
   * - S2
     - A rate written while in self-refresh is not applied at the exit, so the loop relocks at the old
       rate while CTRL reads the new one, and the count check cannot see it.
     - Blocks the rate change in self-refresh.
     - The controller records the rate at self-refresh entry and leaves through the rate-change path
       when CTRL asks for another rate, with a band search if that rate has no valid band.
     - Controller bench with both write orders.
     - Yes (logic bench, both write orders).
   * - S3
     - The band rows are met on the schematic ring, while the specification holds them after extraction.
     - Blocks the band rows once the layout exists.
     - The drawn ring core gets its ``layout`` key, and the band, quadrature, model and loop benches
       run the extracted core through the sign-off netlist. The loop was re-centred on the extracted
       ring's measured gain, and the sub-ring's wire loads were raised to those of a drawn core output.
     - ``bands``, ``quadrature``, ``model`` and ``loop`` on the extracted core, and the ``core`` bench
       of the ring core's own configuration (extracted core, band 15, 1.2 V).
     - Yes.
   * - S4
     - A fast die whose code 0 counts 34 at ``vmid`` raises ``cal_fail`` although it could lock 0.11 V
       below ``vmid``, and so can a slow die at code 15.
     - Blocks ``cold_lock`` at the corners.
     - ``cal_fail`` is raised at code 0 only when the count lies more than 3 above the target, and at
       code 15 when it lies more than 2 below. Code 15 gains only about 12% from ``vmid`` to 1.2 V, so
       a count of 29 could leave the target out of reach.
     - Controller bench, and the ``bands`` bench's codes 0 and 15 at ``vmid`` (row ``end_code_reach``).
     - Yes.
   * - S5
     - Presetting vctrl leaves C1 behind R, with a time constant of 11 reference cycles, and the hold's
       follower then drives vctrl back towards C1.
     - Blocks every restart that presets vctrl.
     - The loop filter has a second preset switch on C1's top plate. A preset of 160 ns brings vctrl and
       C1 within 5 mV of ``vmid`` from either end of the window at every corner.
     - The ``filter`` bench, preset from 0.5 V and from 1.2 V.
     - Yes, row ``filter_preset``.
   * - S6
     - The static phase error is judged with matched devices, though UP and DN mismatch sets most of it.
     - Cuts margin on ``static_phase_error``.
     - A fixed-seed mismatch run of the detector, the pump and the filter adds its worst shift of the lock
       offset to the static phase error. In lock the hold follower is switched out, so its offset acts
       on settling only. Timing mismatch of minimum-size logic set most of the spread, so the detector
       has its own flip-flops and the pump four times wider drivers.
     - The ``loop`` bench runs the offset run (ten seeds) at its final vctrl and prints the sum as
       ``static_phase_error_ps``.
     - Yes.

Review of the first loop
------------------------

The first closed loop on transistors was read as a design review, with its netlists, benches and the
waveforms of its sign-off run. Eight findings followed. Each is repaired in the cells or the benches
below, and each repair has a bench or a row that shows it at tt, ss_hot and ff_cold. The figures are from
the schematic. Where a figure names the CI run, it is the sign-off run of this revision.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 28 22 6

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - Exists
   * - L1
     - The replica trim loop of ``bias_gen`` oscillated at ff_cold. The oscillator alone (band 3,
       0.777 V) showed ring periods swinging over 45 ps at about 73 MHz. An AC loop break gave -18
       degrees of margin at ff_cold and -7 degrees at tt (code 0, 0.5 V).
     - Blocks ``lock_settle`` at ff_cold.
     - The amplifier's input pair is degenerated by 70 kOhm, 8.8 kOhm in series with the 0.45 pF
       compensation adds a zero near 40 MHz, and the feed-forward device carries about nine tenths of
       the vbp diode current, so the trim supplies only the rest.
     - ``bias`` bench, row ``trim_margin`` (at least 60 degrees, least of codes 0 and 15 at both window
       ends); ``model`` bench, row ``ring_period_spread`` (oscillator alone at the 800 MHz band and
       lock voltage, under 2 ps).
     - Yes.
   * - L2
     - ``buf_d2s`` was too small for mismatch at the ring's swing, which is 0.22 V peak to peak a side
       at 800 MHz. In ten samples, buffers stuck, and spacings were off by 4 to 60 degrees.
     - Blocks ``quadrature``, and a stuck divider tap stops the loop.
     - Two resistor-loaded preamplifiers, coupling capacitors into self-biased inverters, a weak latch
       and the output driver. No clock and no divider tap stuck in 30 samples. The worst spacing error
       fell from 38 degrees rms a spacing to 3.76, 3.25 and 4.93 degrees worst of ten at tt, ss_hot
       and ff_cold on the extracted core (CI run), still above the row at ff_cold.
     - ``quadrature`` bench (ten samples at each corner), rows ``quadrature`` and ``divider_tap``;
       ``buffers`` bench.
     - Yes, row open.
   * - L3
     - The pump's replica amplifier followed ``out`` only from 0.8 to 1.1 V, so a lock cycle at ss_hot
       left -63 ps of static error at 0.5 V and +120 ps at 1.2 V.
     - Blocks ``static_phase_error`` near the window ends.
     - A folded replica amplifier with an LVT NMOS pair and a PMOS pair, switch gates driven by equal
       skewed inverters from aligned complements, and the UP NAND balanced against the detector.
     - ``pump`` bench, the real detector driving the pump at the bias generator's Icp, rows
       ``pump_lock_offset`` (at most 15 ps from 0.5 to 1.2 V) and ``pump_matching``.
     - Yes.
   * - L4
     - The oscillator gain at the 800 MHz band is 272 to 338 MHz/V, not 460, so the loop crossed
       unity near 4.1 MHz at tt. Icp was (vdd - Vsg)/R and moved 2.6% for 1% of vdd.
     - Erodes ``loop_bandwidth`` and ``phase_margin``.
     - R, C1 and C2 are set from the measured gain (R about 39 kOhm, C1 about 4.4 pF, and C2
       about 0.07 pF, which the pump and bias generator bring to 0.16 pF on ``vctrl``). The zero sits at a sixth of the unity-gain frequency, because the bias generator's
       response to vctrl costs about 7 degrees. Icp is twice an NMOS gate-source voltage over a
       res_high_po of the filter resistor's width, so Icp x R is 1.003, 0.977 and 0.970 V at 1.71,
       1.8 and 1.89 V (tt).
     - ``model`` bench, rows ``loop_bandwidth`` and ``phase_margin``; ``filter`` bench (Icp, R, C1,
       C2); fault ``filter_resistor``; ``make crossings``, where ss at 1.71 V and -40 C gives 8.007 MHz
       and 53.5 degrees (Kvco 401 MHz/V at code 11, Icp x R 1.12 V) and the other crossings 5.05 to
       5.87 MHz and 56.5 to 57.6 degrees.
     - Yes at the corners; the slow and cold crossing misses both rows and is listed.
   * - L5
     - Releasing ``div_rst`` on a REF edge lost that edge in the detector, so feedback read 5.3 to
       6.8 ns early and the hold's DN pulses kicked vctrl down by 0.33 to 0.47 V.
     - Erodes ``lock_settle``, ``lock_flag``, ``cold_lock`` and ``relock_self_refresh``.
     - The controller releases ``div_rst`` on REF's falling edge. ``cp_en`` and ``int_hold`` rise at the
       rising edge before it, because with them at the next rising edge the whole-loop run with the
       controller lost the first DN pulse of a leading feedback edge (``cp_en`` reached the pump 0.45 ns
       after the compared REF edge).
     - ``logic`` bench: a restart monitor in every case, and restarts with feedback early and late
       by 1.5 ns; the model's plant loses the REF edge on a rising-edge release.
     - Yes, except the whole transistor loop with the controller.
   * - L6
     - The hold follower's offset had a spread of about 4.6 mV rms against its 5 mV budget.
     - Erodes ``lock_settle``.
     - An 80/1 um input pair and a 32/0.5 um mirror, with a resistor in series with the Miller
       capacitor. The spread is about 1.7 mV rms.
     - ``follower`` deck, row ``follower_offset`` (ten samples at each corner, at most 5 mV).
     - Yes.
   * - L7
     - At ss_hot the whole-loop transient stopped at 141.7 ns with "Timestep too small".
     - Blocks ``lock_settle`` and ``static_phase_error`` at ss_hot.
     - The kit's models add internal body-resistance nodes with tiny time constants, which ring point
       to point under trap. At a breakpoint of the REF source the step then collapsed. The loop deck
       runs trap with ``xmu=0.4`` at every corner, and the preset is measured with the same settings.
     - ``loop`` bench at ss_hot.
     - Yes.
   * - L8
     - The loop bench repeated a sixteen-point band sweep and two tuning sweeps, and the band bench ran
       96 points a corner (988 to 2,311 CPU seconds).
     - Erodes the 30 minute aim, and CI stops at 120 minutes.
     - The band bench runs the 64 window-end points, planned from six anchors. The loop bench runs
       the model bench's block work (the controller's search in at most five points, and the lock
       voltage) before its loop.
     - CPU of every bench in the CI run, in the bench CPU time record.
     - Yes.

Review of the drawn loop
------------------------

The loop with the drawn ring core, the controller, the model and the flow was read as a design review
from its netlists, its benches and the waveforms of a sign-off run on a clean clone, with copies of the
loop bench run at two crossings and with REF leading. Its findings are D1 to D9. A revision of the plan
made from them was read once more for faults between the parts, and those findings are B1 to B5. T1
came from the drift runs across the temperature range, and P1 from a power-up run. The cases that
concern the control path (D4, D5, D7, D8, B1, B2 and B4) are repaired in the control path's own
revision, and until then the rows they name stay in the open list with their figures.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 28 22 6

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
     - Exists
   * - D1
     - At ss, 1.71 V, -40 C the ring buffers give no edge at 800 MHz, because the thresholds of the
       self-biased inverters add up to more than the supply. The whole-loop deck there fails its
       operating point and starts vctrl at 0.505 V instead of its preset.
     - Blocks every row at ss_cold.
     - ss_cold is the fourth sign-off corner. Behind the coupling capacitors the ring buffer now has a
       resistor-loaded NMOS pair biased from a replica diode, so its gain is gm x R. The loop bench
       holds vctrl at its preset through a kit pass gate until 5 ns, starts every buffer's inverter
       input at vss and C1 at the preset, and steers the hold follower there with a ``.nodeset``,
       because the buffers' trip points and the follower's folded cascode kept the whole deck's
       operating point from converging at ss_cold. Clamping the follower's output as well had started
       its inner stage away from its working level, which read as 81% of model agreement at ss_cold.
     - Every bench at ss_cold in CI.
     - Yes. The ``buffers`` bench switches in every case at all four corners, and the loop bench holds
       vctrl at its preset through a pass gate while the operating point is found.
   * - D2
     - Quadrature was 4.93 degrees at ff_cold (worst of ten), and the clocks' duty cycle was not
       measured, though a DDR interface uses both edges.
     - Blocks ``quadrature``.
     - The new buffer of D1, and a project row for the duty cycle of every clock in every sample.
     - ``quadrature`` bench at four corners, ten samples, rows ``quadrature`` and ``duty_cycle``.
     - Partly. ``duty_cycle`` is met, ``quadrature`` is open with five recorded attempts on the new
       buffer. Attempt 5 (3.01 to 6.20 degrees) is not kept, because it raised the static phase error at
       ss_cold past 80 ps and the benches' CPU by a third (buffer notes).
   * - D3
     - REF leading by 2.5 ns at ss_hot settles in 26 cycles, with 303 ps of overshoot.
     - Blocks ``lock_settle`` and ``model_agreement``.
     - The loop bench runs both signs at every corner, and each row takes the worse.
     - ``loop`` bench, both signs.
     - Yes.
   * - D4
     - At ss_hot the transistor loop corrects its first cycles about a third more slowly than the model
       with the same measured values.
     - Blocks ``model_agreement`` at ss_hot.
     - See B4.
     - ``loop`` bench at four corners, both signs, and the control-path step in the ``model`` bench.
     - No (control path).
   * - D5
     - The ring gain at the 800 MHz band spans 223 MHz/V (ss_hot) to 401 MHz/V (ss_cold), so with a
       fixed Icp x R the unity-gain frequency runs from 4.4 to 8.0 MHz and the margin falls to
       53.5 degrees at ss_cold.
     - Blocks ``loop_bandwidth`` and ``phase_margin`` at ss_cold.
     - The spread is removed at its source, with Icp x R fixed (B2). The static gain at ss_cold is
       373 MHz/V, because the V-to-I converter's unit current is 17 to 22% lower there while its slope
       holds, so the repair belongs to the bias generator.
     - ``model`` bench at four corners.
     - Partly. The cause is found (B2). A weak-inversion unit reference met both rows at every corner in
       the model but ran the trim loop out at ss_cold, so it is not kept (bias notes, three attempts).
   * - D6
     - With matched devices the loop settles with feedback 8 to 42 ps early, 42 of the 70.8 ps of static
       phase error at ss_hot.
     - Erodes ``static_phase_error``.
     - See B5. A second reference buffer drives the feedback clock beside the detector, so both of its
       inputs see the same driver and nearly the same load. The feedback edge had been 115 to 166 ps
       against 53 to 71 ps for REF.
     - ``loop`` bench, project row ``matched_static_phase_error`` (at most 25 ps).
     - Partly. Met at tt, ss_hot and ff_cold. At ss_cold the matched error is 32 ps with REF leading,
       of which the pump's lock charge is 22.8 ps (``pump_lock_offset``, five recorded attempts).
   * - D7
     - The random jitter estimate is 15.6 to 18.5 ps, because every device from vctrl to the tail diode
       feeds its noise into all 21 tails.
     - Blocks ``random_jitter``.
     - The band current is filtered and only the vctrl term reaches the tails unfiltered.
     - ``model`` bench jitter estimate at four corners.
     - No (control path).
   * - D8
     - The self-refresh exit with the controller in the transistor loop settled in 26 to 27 cycles at
       ss_hot.
     - Blocks ``lock_settle`` and ``lock_flag`` for the product's own restart.
     - The loop bench starts the controller in its exit state, and D4 and D5 are its repair.
     - ``loop`` bench with the controller, both signs.
     - No (control path).
   * - D9
     - Figures in the documents no longer matched the run they named.
     - Erodes every reader's trust.
     - Each figure names its run, and a page is refreshed with that run or marked with the revision that
       made it.
     - Reading.
     - Yes.
   * - B1
     - A band current filtered for noise cannot follow a code change within a search step, so the
       search would end on code 15 with ``cal_fail``.
     - Blocks ``cold_lock``.
     - A switch across the filter's resistor, closed by the controller from every code change until the
       count window opens.
     - ``logic`` bench cold start and rate change with the filter in the model, ``bands`` overlap.
     - No (control path).
   * - B2
     - A pump current keyed to the band code cannot hold 5 to 7 MHz at four corners, because ss_cold
       reaches 800 MHz on a lower code than ss_hot yet has the higher gain.
     - Blocks ``loop_bandwidth`` and ``phase_margin`` at ss_cold or ss_hot.
     - The cause of the gain at ss_cold is found and removed, with Icp x R fixed, and the model prints
       all three modes at every corner.
     - ``model`` bench, three modes, four corners.
     - Partly. The cause is found, and the repair is in the control path.
   * - B3
     - An NMOS pair with a PMOS mirror load cannot take the ring's common mode at ss_cold, because its
       input ceiling, vdd - Vsg(p) + Vth(n), is about 1.32 V against 1.56 V.
     - Blocks the ss_cold clock, ``quadrature`` or ``band_800_four_stage``.
     - The coupling capacitors stay, and the stage behind them sets its own input level from a replica
       near mid-supply.
     - ``buffers`` and ``quadrature`` benches at four corners.
     - Yes, with the input ceilings at ss_cold in the buffer notes.
   * - B4
     - The slow first cycles at ss_hot come from the vctrl node, which holds about 0.20 to 0.26 pF
       against the model's 0.182 pF, and the trim loop's slow part adds late gain.
     - Blocks ``model_agreement``, risks ``phase_margin``.
     - The node's admittance and the control path's step are measured and given to the model, and the
       extra capacitance is removed.
     - ``model`` bench, ``loop`` bench both signs.
     - No (control path).
   * - B5
     - The detector bench's aligned inputs were not aligned (REF edges of 150 ps against 100 ps for
       feedback), so its UP and DN width difference was mostly its own stimulus, of the opposite sign
       to the loop's error.
     - Erodes ``static_phase_error``.
     - The detector and lock-cycle benches are driven from the loop's own reference buffer and divider
       output with their real loads, and aligned is defined at half the supply at the flip-flops'
       inputs.
     - ``pfd`` and ``offset`` benches, ``loop`` bench.
     - Yes.
   * - T1
     - A band kept across a temperature change can miss its rate, and is never searched again.
     - Blocks a locked clock after the change.
     - A new search after 64 cycles without lock, 128 at 200 MHz.
     - ``logic`` drift cases and ``make drift``.
     - Yes.
   * - P1
     - A search started right after a fast supply ramp stores a wrong band as valid, because the
       constant reference settles for 9.0 us at ss_hot.
     - Blocks ``cold_lock``.
     - Enable follows vdd by at least 10 us.
     - Row ``powerup_settle``.
     - Yes.
   * - M1
     - The loop from the measured vctrl admittance and 200 ns step keeps 50.5 to 54.7 degrees.
     - Blocks ``phase_margin``.
     - A 48/0.3 um V-to-I gate.
     - Rows ``measured_phase_margin`` and ``measured_bandwidth``.
     - Yes.
   * - F1
     - From ``vmid`` the 200 MHz loop rings 70 cycles at ss_hot, its path following the slow trim loop,
       and a 64-cycle wait dropped its band.
     - Blocks the 200 MHz clock.
     - A 128-cycle wait at 200 MHz.
     - ``training`` bench.
     - Yes.
