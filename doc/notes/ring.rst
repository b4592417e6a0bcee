Ring design failures
====================

These failures were met while the splice cell, the delay cell, the ring parents and the band bench were
designed. Every figure is from schematic simulation at tt. Until ``bias_gen`` was written, a stand-in
(an ideal reference current into a copy of the tail and a behavioural replica amplifier) took its place.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - A first four-stage ring with a 4/0.15 um input pair and a 4/0.3 um load did not oscillate. Its
       outputs settled at the balance point.
     - With the replica swing fixed, the current-source PMOS works in triode and behaves as a resistor of
       about swing / I, so the DC stage gain is about the pair's gm/ID times a quarter of the swing. The
       narrow pair had too little gm/ID for the gain of 1.4 that a four-stage ring needs.
     - The pairs were widened to 12/0.3 um (gm/ID about 16) and the diode shrunk to 1/0.3 um. The DC
       stage gain is now about 2.
   * - With the gain of about 2, the ring's outputs swing about 0.2 to 0.35 V, not the 0.6 V that the
       replica sets. The ring is nearly sinusoidal and its frequency rises as about the 0.7 power of the tail
       current, not in proportion.
     - The amplitude settles where the pair's large-signal gain falls to the value that the ring needs,
       before the pair switches fully.
     - Not fixed. The bands still cover and overlap (see the band bench figures). The buffers must
       accept the smaller swing.
   * - The first scratch transient took 6 minutes for four points and showed outputs above vdd.
     - The replica amplifier was an unfiltered behavioural source with a gain of 200, and the run started
       with ``uic``.
     - The scratch amplifier got an RC output and the runs start from an operating point with ``.ic``.
   * - The ring started late (up to 6 ns) in the band bench, and code 15 gave too few edges.
     - The ``.ic`` kick named ``xvco.xcore.out1p``, but a net that leaves a subcircuit through a port
       takes the parent's name (``xvco.out1p``), so ngspice ignored the kick with a warning.
     - The kick names the nets at the ``vco`` level. Use ``kick_lines()`` from the band bench to get them.
   * - A band run sized from one fixed guess of the tuning ran 1,200 steps, four times the planned 300.
     - The stop time had to cover the slowest corner and the step the fastest.
     - The bench first runs one point of each mode with a long window and scales its guess from it, so
       every other point runs about seven periods.
   * - At code 7 and 0.85 V the fourteen-stage ring ran at 162 MHz, not the 239 MHz that four fourteenths
       of the four-stage 836 MHz would give, and a sub-ring delay derived from the two periods read 77%
       above the core delay.
     - The four-stage ring runs at small amplitude, but the fourteen-stage ring needs far less gain per
       stage and switches fully, so every stage is slower in that mode. Measured inside the fourteen-stage
       run, the core and sub-ring stages differ by only 2 to 5%.
     - The bench measures both delays inside the fourteen-stage run. The bands still reach 200 MHz
       (code 15 at 1.2 V gives 232 MHz at ss_hot), but at tt and 0.85 V 200 MHz lies in the upper half
       of the codes, not in the middle.
   * - With the transistor ``bias_gen``, code 0 at 0.5 V runs at 597.3 MHz at ff_cold, against the limit
       of 600 MHz.
     - The tuning rises only as the 0.7 power of the tail current, so 16 codes and the vctrl window span
       2.4 to 1 in frequency, not the 4.3 to 1 of the plan, and the corners use nearly all of it.
     - The two resistors of ``I_unit`` in ``bias_gen`` were lengthened by 5%. Code 0 at 0.5 V then runs
       at 579 MHz at ff_cold, and ss_hot still reaches 967 MHz in four-stage mode and 224 MHz in
       fourteen-stage mode (``bands`` bench).
   * - A static bench of the bias generator drew 24 uA between ``outp`` and ``outn`` of a splice cell.
     - The idle pair of a splice cell has its gates high (at ``vdd`` in stages 2 to 4, and at the idle
       sub-ring's outputs in stage 1). With its tail switch off its common source floated, so its two
       transistors joined the outputs. The delay cell's idle pair and disabled main pair did the same.
     - A 0.5/0.15 um PMOS lifts each deselected pair's common source to ``vdd``, so the pair is off. The
       band figures at tt moved by less than 0.1%.
   * - After the faster ``vbp`` drive went into ``bias_gen``, the fourteen-stage ring at ss_hot reached
       only 189.8 MHz at code 15 (``bands`` bench in the sign-off run), against 223.8 MHz before, and ran
       slower at 1.2 V than at 0.85 V.
     - At code 15 and 1.2 V the trim amplifier's output sits near ``vdd`` already at tt (1.68 V in the
       ``bias`` bench), so at ss_hot it runs out of range and ``vbp`` is left too high.
     - Open, listed. The trim device (XM43) needs more strength, or the feed-forward a slightly larger
       ratio, so the trim works inside its range at every code and corner.
   * - The band bench took 988 s of CPU at tt, 960 s at ss_hot and 2,311 s at ff_cold in the CI run,
       against 6 minutes a corner.
     - It ran 96 points a corner, of which the 32 at 0.85 V fed no row, plus a long probe point for each
       ring length. Its guessed tuning was off by up to 30% in fourteen-stage mode, so 13 points ran
       again at tt, and at ff_cold more of them at a finer step (bench CPU time record).
     - The bench runs the 64 points at the window ends. Six anchors for each ring length plan the other
       26 points to within 0.4% at tt, and the probe run is gone (see the band bench page). The
       quadrature run picks its band from the window ends, and the stage delays come from the sweep's
       own fourteen-stage points. The ``bands`` bench at tt took 354 s of CPU before and 135 s after, on
       the same machine beside other runs.
   * - The fourteen-stage sweep needed about 40% more time points than its 50 steps a cycle.
     - With the default charge tolerance the simulator shortens the step on every stage edge of the
       fourteen-stage ring. Without those steps the frequencies moved by less than 0.3%.
     - The band decks set ``chgtol=1e-13``, ``vntol=1e-4`` and ``abstol=1e-9``, checked on single band
       points at tt. The quadrature run keeps the defaults.
   * - In four-stage mode the first clk0 period after the 0.6 V kick was up to 2% slow (1,170 against
       1,196 MHz at code 15 and 1.2 V, in a long band point at tt), and the bench's four-period mean read
       up to 0.7% low.
     - The ring settles at about 0.3 V of swing, so it spends its first period shedding the rest.
     - The band decks kick the four-stage ring with 0.3 V. The four-period mean at code 15 and 1.2 V now
       lies within 0.1% of the settled frequency, and the first clk0 edge comes 0.2 periods earlier.
   * - At ff_cold the slow bands took 14 to 20 Newton iterations a time point, against 4 to 6 at tt, and
       the ``bands`` bench took 399 s of CPU there.
     - The open output of each buffer's dummy driver (``dum``) and the outputs of the three dummy buffers
       carry only junction capacitance. At ff_cold they switch within one step, overshoot the rails by
       up to 0.15 V and ring from step to step. With 5 fF on each of them the iterations of a single
       four-stage band point at ff_cold, code 0 and 0.5 V, fell from 5,740 to 1,315, and of a
       fourteen-stage point by 35 to 40%.
     - The bench caps the sweep's step where the anchors needed more than 10 iterations a time point.
       The redesigned ``buf_d2s`` has no open dummy driver and slower inner edges, and with it the
       ``bands`` bench at ff_cold needs 3.4 iterations a time point and 154 s of CPU. The outputs of the
       three dummy buffers in ``vco`` are still open.
   * - In long band points at tt, code 0 and 0.5 V, the period of the four-stage ring swings between 480
       and 505 MHz with a growing envelope over 120 ns, and the fourteen-stage ring alternates between 79
       and 87 MHz from one period to the next.
     - The trim loop of ``bias_gen`` rings at the lowest tail currents (design review, L1, seen here at tt).
     - The trim loop of ``bias_gen`` was compensated. With it the ``bands`` bench at tt shows no
       ringing at code 0 (82.4 MHz in every fourteen-stage period after the second).
   * - With the polarity of ``sel14`` swapped at the splice cell, the ring stood still in both modes
       instead of running fourteen stages in four-stage mode.
     - Stages 2 to 4 tie ``sel`` low, so the swap hands their tails to the idle pair with both gates at
       ``vdd``. Stage 1 takes the sub-ring, whose tails are off in four-stage mode.
     - The bench reports a ring that stands still as 0 MHz after one run, so this fault fails
       ``band_800_four_stage`` with 0 MHz in 73 to 93 s of CPU a corner.
   * - With the extracted core in the band bench, the sub-ring stages ran 21 to 22% faster than the
       core stages in the fourteen-stage ring (``subring_mismatch_pct`` -21.2 at tt, -21.3 at ss_hot
       and -21.9 at ff_cold in the CI run of the drawn core), against 5% in the design review (R5).
     - Each drawn core output carries 19 to 23 fF of wire, and the sub-ring's estimate was still 6 fF a
       node.
     - The sub-ring's wire loads were raised to 22 fF, the load of a drawn core output. The ``bands``
       bench (``signoff sim`` at each corner) then gave -3.2, -3.3 and -4.2% with the fourteen-stage
       ring from 81.1 to 264.7 MHz at tt, 71.9 to 223.1 MHz at ss_hot and 89.7 to 310.0 MHz at ff_cold.
   * - The end-code check of the ``bands`` bench gave ``end_code_margin_pct`` -1.571 at tt, -1.839 at
       ss_hot and -1.615 at ff_cold (``signoff sim`` at each corner, extracted core). Four-stage code 15
       cannot reach every target that it keeps without ``cal_fail``.
     - Code 15 is kept down to a count of 29, and a window can read one count high, so the target may
       be 32/28 of f(15, ``vmid``), 14.3% above it. The four-stage ring at code 15 rises by only 12.2 to
       12.5% from ``vmid`` to 1.2 V. Code 0 and the fourteen-stage ring pass (0.97 to 7.59%).
     - The controller raises ``cal_fail`` at code 15 below 30 counts. The ``bands`` bench at tt then
       gives 1.944% (``build/end_tt``), and the same frequencies give about 1.7% at ss_hot and 1.9% at
       ff_cold.
   * - With source stepping in place of the gmin ladder for every operating point, the band points of
       the CI decks of d558b92 at ff_cold moved by up to 0.1% in the fourteen-stage ring, 0.23% in its
       core stage delay and 0.13 points in the clock ratio of one four-stage point, run again here.
     - The operating point of a band deck is not unique. The coupling-capacitor nodes of the buffers
       behind their open ``sel14`` switches, the sources of the band DAC's off bits and the idle
       sub-ring's nodes float, and with ``abstol`` at 1e-9 A they stay wherever the method leaves them,
       up to 1.2 V apart between source stepping and the ladder.
     - Every band point keeps the ladder. The bench saves its CPU with one ngspice session a ring length
       and with ``.save``, and gives the same figures as the CI run of d558b92 at every corner.
   * - The quadrature bench with source stepping in its measured run moved a spacing of tt sample 1 by
       0.065 degree and ``spacing_error_deg`` by 0.035 degree against the CI run of d558b92.
     - The same floating buffer nodes, about 1.07 V from where the ladder leaves them.
     - Only the two probes use source stepping. They move the measured ``vctrl`` by at most 0.8 mV, and
       the measured figures stay within 0.031% in frequency and 0.013 degree in phase.
