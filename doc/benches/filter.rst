Loop filter and pump reference
==============================

The loop filter (``loop_filter``) is R (res_high_po, 1 um wide, about 38.3 kOhm), C1 (three MIM
units, about 4.4 pF with the gate and switch capacitance on ``c1``) behind a transmission gate, and C2
(about 0.07 pF with the switch and wire capacitance on ``vctrl``, and about 0.16 pF with the pump and
the bias generator on the node). The values are set from the
oscillator gain measured at 800 MHz (307, 272 and 333 MHz/V at tt, ss_hot and ff_cold, from the loop
bench's tuning points), for a unity-gain frequency near 5.6 MHz at tt with the pole near four times it
and the zero near a sixth of it. The zero sits lower than the usual quarter because the bias
generator's response to vctrl (0.6 ns and a second-order lag near 53 MHz at tt, measured by the model
bench) costs the sampled loop about 7 degrees of phase margin.

While ``hold`` is high the C1 switch opens and a two-stage follower of C1's voltage drives the far end
of R (``rb``) through its own switch. The follower senses ``rb`` beyond that switch, and it runs while
``hold`` is low too, with its input taken from its own output. Its first stage is a folded cascode: an
80/1 um LVT input pair folds into two res_high_po loads 0.3 to 0.4 V below vdd, through PMOS cascodes
biased from a replica of a load, into a degenerated NMOS mirror with cascodes. The pair therefore stays
saturated with C1 at 1.2 V at ss_cold, where a PMOS diode load would leave it 30 mV. The second stage
is a PMOS common-source device with a Miller capacitor and a series res_high_po that moves its zero
into the left half plane. While ``preset`` is high, two transmission gates tie ``vctrl`` and C1 to
``vmid``. The NMOS of the preset, sense and output switches are LVT, because at ss_cold both halves of
a standard gate sit near threshold at mid-rail.

The pump reference in the bias generator sources ``icp``, 28 uA at tt. It is twice Vgs/R of an L 1
NMOS that runs near its zero-temperature-coefficient density (about 6 uA/um), with R drawn 1 um wide
like the filter resistor. Icp therefore follows the resistor corners (20.2 to 30.4 uA) while Icp x R
stays within 3% of its tt value at the three corners and does not follow vdd. A 2.5 pF capacitor makes
the error node of the reference loop slow, and a start-up device lifts that node while the reference is
off.

Running the testbenches
-----------------------

You run the two testbenches from the project root:

.. code-block:: sh

   signoff sim signoff/pigram.toml filter --corner ss_hot
   signoff sim signoff/pigram.toml follower --corner ss_hot --samples 10

Use ``--corner tt``, ``--corner ff_cold`` and ``--corner ss_cold`` for the other corners, and
``--at vdd=1.71,1.89`` for the supply. Control inputs come from PWL sources with 80 ps edges through two minimum inverters.

The ``filter`` testbench presets each filter from the start through a 5 kOhm source resistance and
then asserts ``hold`` from 220 to 280 ns. It reads the follower offset (``rb`` less ``c1``) at three C1 levels, with
no load and with 10 uA in either direction through R. 10 uA puts ``vctrl`` about 0.4 V from C1, as far as
the window allows. A bias generator (band 7) feeds a pump whose UP and DN pulses of 3 ns and 0.5 ns drive
one filter during hold. The generator's ``vmid`` presets that filter, its input device loads ``vctrl``,
and a zero-volt source in ``icp`` reads Icp. Two filters stay preset throughout, held at 0.5 and 1.2 V
until their preset level steps to 0.85 V at 10 ns, and ``preset_ns`` is the slowest of the four times to
within 5 mV of ``vmid``. It is printed only when both filters start within 5 mV of their levels, so a
run whose operating point lost them fails the row. A 2 uA step at
300 ns with the switches idle gives R, C1 and C2. R includes the integrator switch, and the bench
corrects for the share of the step that C2 takes and for the charge that R loses during C2's first
0.3 ns.

The ``follower`` testbench is DC only. With ``preset`` and ``hold`` both high, C1 sits at ``vmid`` and
the follower drives ``rb``, so ``rb`` less ``c1`` is the offset. ``vmid`` is swept from 0.5 to 1.2 V in
five points, and ``follower_offset_mv`` is the largest magnitude. It also reads Icp from a bias
generator into a pump's reference diode. A mismatch sample takes 1.5 to 7 CPU seconds.

Results
-------

All figures come from schematic simulation. The corner figures are from one ``filter`` run at each
corner (``signoff sim``, no mismatch).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - tt
     - ff_cold
   * - Follower offset at C1 0.5, 0.85, 1.2 V (mV)
     - -0.37, -0.14, -0.25
     - -0.50, -0.13, -0.24
     - -0.60, -0.12, -0.20
   * - Offset with 10 uA sourced into, sunk from ``vctrl``, 30 ns after the step (mV)
     - 0.65, -1.78
     - 0.29, -0.53
     - 0.08, -0.29
   * - Offset error 3 ns and 10 ns after hold rises (mV)
     - 2.76, 1.71
     - 0.02, 0.33
     - 1.60, 0.07
   * - C1 step over a pumped hold (mV)
     - 0.23
     - -0.22
     - -1.04
   * - Highest ``vctrl`` during the pumped hold, rise above its start (V, mV)
     - 1.073, 264
     - 1.150, 298
     - 1.231, 336
   * - ``vctrl`` step over the same hold (mV)
     - 214
     - 221
     - 221
   * - Preset time, vctrl and C1 from 0.5 V (ns)
     - 85.0, 87.2
     - 72.3, 73.3
     - 62.0, 62.4
   * - Preset time, vctrl and C1 from 1.2 V (ns)
     - 88.5, 90.8
     - 78.1, 79.2
     - 65.1, 65.5
   * - ``preset_ns``, slowest of the four (ns)
     - 90.8
     - 79.2
     - 65.5
   * - Icp (uA)
     - 20.21
     - 25.03
     - 30.39
   * - R (kOhm)
     - 46.87
     - 39.05
     - 32.47
   * - C1, C2 (pF)
     - 3.366, 0.210
     - 3.005, 0.185
     - 2.666, 0.162
   * - Icp x R (V)
     - 0.948
     - 0.977
     - 0.987

The ``filter`` run at tt with ``--at vdd=1.71,1.89`` gives:

.. list-table::
   :header-rows: 1

   * - vdd
     - 1.71 V
     - 1.8 V
     - 1.89 V
   * - Icp (uA)
     - 25.01
     - 25.03
     - 25.04
   * - R (kOhm)
     - 40.09
     - 39.05
     - 38.74
   * - Icp x R (V)
     - 1.003
     - 0.977
     - 0.970

Icp moves 0.12% over the supply range. The rest of the change in Icp x R comes from the integrator
switch, whose resistance follows its gate drive.

The ``follower`` runs with ten mismatch samples at each corner (``signoff sim --samples 10``) give:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - tt
     - ff_cold
   * - ``follower_offset_mv``, largest of ten samples (mV)
     - 3.25
     - 3.26
     - 3.43
   * - Spread of the offset at C1 0.85 V (mV, sigma)
     - 1.68
     - 1.62
     - 1.72
   * - Offset without mismatch, largest over 0.5 to 1.2 V (mV)
     - 0.35
     - 0.47
     - 0.56
   * - Icp over the samples (uA)
     - 19.3 to 20.7
     - 23.9 to 25.7
     - 29.0 to 31.2
   * - CPU time of the ten samples (s)
     - 15
     - 66
     - 57

The ``filter`` run takes 26 to 33 CPU seconds a corner.

Crossings
---------

The ``filter`` and ``follower`` decks were also run once each, outside sign-off, with the kit's model
files at four crossings of the corners. These are copies of the tt decks with the crossing's model files,
temperature and supply, without mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.71 V, -40 C
     - ff, 1.71 V, 125 C
     - ss, low R and C, 1.71 V, 125 C
     - ff, high R and C, 1.89 V, -40 C
   * - Largest follower offset, 0.5 to 1.2 V (mV)
     - 0.82
     - 0.27
     - 0.49
     - 0.53
   * - Offset with 10 uA sourced, sunk (mV)
     - 0.44, -1.20
     - 0.28, -0.40
     - 0.25, -0.41
     - 0.61, -0.81
   * - C1 step over a pumped hold (mV)
     - -0.36
     - 0.83
     - 0.39
     - -0.57
   * - ``preset_ns`` (ns)
     - 125.7
     - 64.6
     - 68.7
     - 88.6
   * - Icp (uA)
     - 23.86
     - 25.98
     - 28.61
     - 21.88
   * - Icp x R (V)
     - 1.046
     - 0.923
     - 1.002
     - 0.951

Icp x R stays within about 7% of its tt value at every crossing. The largest rise is at ss, 1.71 V and
-40 C, where the integrator switch adds about 1.8 kOhm.

Figures with the final C1 and C2
--------------------------------

The tables above were made with C1 at about 3.0 pF and C2 at about 0.185 pF, before the zero was moved
down. The final cell has C1 units of 26.3 um, a C2 of 5 um and a C1 preset switch of 12/24 um. C2 is
small because the pump's output and the bias generator's input add about 0.09 pF to ``vctrl`` at the
loop's bandwidth (the model bench measures it), so the node holds about 0.16 pF in all. The ``filter``
testbench gave, in the CI run of the revision before ss_cold became a corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - tt
     - ff_cold
   * - ``preset_ns`` (at most 150)
     - 120.8
     - 105.8
     - 89.5
   * - R (kOhm)
     - 46.83
     - 38.96
     - 32.41
   * - C1, C2 of the filter alone (pF)
     - 4.914, 0.077
     - 4.393, 0.067
     - 3.898, 0.058
   * - Icp x R (V)
     - 0.947
     - 0.975
     - 0.985
   * - vctrl kick of a 2.5 ns pulse in the hold, filter alone (mV)
     - 293
     - 347
     - 409

Folded follower at four corners
-------------------------------

The follower was redesigned for ss_cold (the loop filter notes, section Follower at ss_cold), and the
C1 preset switch widened. The tables above predate that. These figures come from the schematic, from
``signoff sim signoff/pigram.toml follower --corner C --out build/follower/f_C`` (ten fixed-seed
mismatch samples) and ``signoff sim signoff/pigram.toml filter --corner C --out build/follower/filter_C``
(no mismatch) for each corner C.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ``follower_offset_mv``, worst of ten samples (at most 5)
     - 3.04
     - 3.36
     - 3.06
     - 4.09
   * - Spread of the offset at C1 0.5, 0.85, 1.2 V (mV, sigma of ten)
     - 1.60, 1.34, 1.30
     - 1.78, 1.60, 1.54
     - 1.60, 1.23, 1.19
     - 1.98, 1.25, 1.21
   * - Offset without mismatch at C1 0.5, 0.85, 1.2 V (mV, ``filter``)
     - -0.51, -0.24, -0.21
     - -0.50, -0.28, -0.24
     - -0.64, -0.20, -0.18
     - -0.93, -0.23, -0.21
   * - Offset with 10 uA sourced into, sunk from ``vctrl``, 30 ns after the step (mV)
     - -0.11, -0.24
     - -1.95, -0.65
     - -0.18, -0.20
     - 1.90, -0.32
   * - Offset error 3 ns and 10 ns after hold rises (mV)
     - 0.44, 0.52
     - 2.63, 0.90
     - 1.23, 0.41
     - 0.56, 0.68
   * - C1 step over a pumped hold (mV)
     - -0.20
     - 0.11
     - -0.64
     - -0.19
   * - ``preset_ns`` (at most 150)
     - 97.6
     - 111.0
     - 85.7
     - 125.7

The follower's loop was also broken at the sense gate in design decks built from the ``follower`` runs'
netlists without mismatch, with C1 held and ``hold`` high, and its unity gain, phase margin and gain
margin read from an AC run. The closed-loop bandwidth is where the follower's own response falls 3 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unity gain (MHz), C1 0.5, 0.85, 1.2 V
     - Phase margin (degrees)
     - Gain margin (dB)
     - Closed-loop bandwidth (MHz)
   * - tt
     - 21.0, 26.3, 27.3
     - 73.5, 71.1, 70.3
     - 13.0, 10.6, 10.2
     - 31, 47, 52
   * - ss_hot
     - 13.1, 14.8, 15.5
     - 76.2, 75.1, 74.7
     - 15.2, 13.3, 13.0
     - 18, 21, 23
   * - ff_cold
     - 29.9, 43.1, 44.3
     - 71.1, 66.8, 65.5
     - 11.6, 8.5, 8.2
     - 49, 121, 130
   * - ss_cold
     - 13.5, 23.1, 24.0
     - 78.6, 75.3, 74.8
     - 14.4, 10.1, 9.8
     - 17, 36, 39

The former follower gave, in the same decks, 27 to 45 MHz of unity gain at tt (15 to 74 MHz over the
corners), 71 to 99 degrees and 7.5 to 20.5 dB, and a closed-loop bandwidth of 39 to 84 MHz at tt and up
to 288 MHz at ff_cold. The folded follower is therefore stable by the same margins but about 0.6 times
as fast at tt and ss_hot. Its hold figures above are as good as the former cell's or better (at ss_cold
the former cell gave 5.2 and 2.4 mV 3 ns and 10 ns after hold, and 140 and 12 mV under load).

The ``loop`` testbench at tt with the folded follower (``signoff sim signoff/pigram.toml loop --corner tt
--out build/follower/loop_tt``, extracted ring core with schematic blocks, 636 CPU s) settles in 17 cycles
with a static phase error of 44.4 ps, 5.22 mW and 14.6% model agreement. It was not run at the other
corners.
