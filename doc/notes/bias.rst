Bias generator design failures
==============================

These failures were met while the bias generator (``bias_gen``) and its testbench were designed. Every
figure is from schematic simulation, at tt unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The unit current stopped rising above vctrl = 1.0 V, so the range at tt was -15% and +10%
       instead of plus and minus 20%.
     - The summing node sat at 0.73 V under an L = 0.5 um PMOS diode, whose gate-source voltage is
       about 1.07 V at 1 uA/um, and the vctrl input device left saturation.
     - The unit mirror uses L = 0.3 um and the input device is 20 um wide, which keeps it saturated up
       to 1.2 V at every corner.
   * - With NMOS switches between the DAC units and ``vbn``, the tail range shrank to -3% and +2%, and
       to -8% and +8% with 4 um switches.
     - The switches had their gates at vdd and their sources near 0.95 V, below threshold with body
       effect, so they dropped 0.6 to 0.7 V and pushed the units into triode.
     - Each bit group has a PMOS switch at its source, driven from a minimum inverter, with the gate at
       vss when the bit is set.
   * - The DAC units carried 17% less than a finger of the unit-mirror diode.
     - The 11 mV drop of the source switches lowered the units' gate-source voltage in moderate
       inversion.
     - An always-on switch of the same width per finger sits in the diode's source.
   * - A quarter-width replica held its own output at vdd - 0.6 V while a static splice cell on the same
       ``vbn`` and ``vbp`` sat 1.25 V below vdd.
     - Narrow-width effects in the models: a 1.5 um tail carries 18% less than a quarter of the 6 um
       ring tail, and a 2 um load 12% more than a quarter of the 8 um load.
     - The replica is an exact copy of one side of the splice cell. Its 107 uA at code 7 is counted
       with the ring, as in the architecture's power budget (section Budgets).
   * - With the feed-forward device and the vbp diode in the same ratio, the replica missed its target
       by 90 mV at ss_hot, code 0 and vctrl = 0.5 V.
     - The feed-forward alone already set vbp too low there, and the trim device can only add current.
     - The vbp diode is sized so that the feed-forward supplies less than the whole diode current at
       every corner, and the trim covers the rest (amplifier output 0.72 to 1.42 V over the corners and the crossings).
   * - A replica amplifier with a 2.5 uA tail and a 0.8 pF pole capacitor rang after a 1 uA kick into
       the replica output, with 118% overshoot and 290 ns to settle.
     - The replica output has about 190 kOhm to ground, so the loop gain through it is high and the
       vbp and replica poles sat inside the unity-gain frequency.
     - The amplifier tail was cut to 0.7 uA and the capacitor raised to 1.8 pF.
   * - At the crossing of ss with -40 C, 1.71 V and low resistors, the replica missed its target by
       548 mV at code 15 and vctrl = 1.2 V.
     - The ring loads need vbp at 0.16 V there, and the trim device had a degeneration resistor whose
       top sat near 0.4 V, so vbp could not go below it.
     - The trim device is a long NMOS (1/2 um) with its source at vss. The error is now under 9 mV at
       that crossing.
   * - At the crossing of ff with 125 C, 1.71 V and high resistors, ``vmid`` had 5.04 kOhm.
     - The divider was sized for 5 kOhm at ss_hot, and the resistor is higher still at that crossing.
     - The divider is 5% shorter (3.9 kOhm at tt).
   * - Once the trim device lost its degeneration, a 0.1 uA kick overshot by 21% at ff_cold.
     - The trim device's transconductance rose several times, and the loop gain with it.
     - The amplifier tail is 0.36 uA (L = 4 um).
   * - Static splice cells in the bench with both splice-pair inputs at vdd drew 24 uA from ``outn`` to
       ``outp``.
     - With both gates of the idle pair high, its two devices connect the outputs through their common
       source, even with the steering switch off. The ring core ties the idle inputs of stages 2 to 4
       to vdd in the same way.
     - The bench holds the idle inputs at vss. The ring core needs the same change.
   * - The band codes of the first bench runs did not change, and ngspice reported "no such vector
       supply".
     - A vector made with ``let`` belongs to the plot of the analysis that was current, and the next
       ``dc`` starts a new plot.
     - The supply voltage is copied into a shell variable with ``set`` and read back with ``$``.
   * - The trim loop oscillated at ff_cold in the oscillator alone (band 3, vctrl 0.777 V): the ring
       period swung between 1,225 and 1,257 ps at about 73 MHz, with 36 mV peak to peak on the amplifier
       output. The bias bench showed it only as a 45% overshoot after a kick into the replica at code 7.
     - The 5 uA amplifier on 0.45 pF put the unity gain of the trim loop at 30 to 75 MHz, on top of the
       ``vbp`` pole (the master diode against 34 load gates, about 55 MHz) and the replica output pole
       (about 75 MHz). The return ratio gave -18 degrees of margin at ff_cold and -7 degrees at tt, both at
       code 0 and vctrl = 0.5 V, where the loop gain is highest.
     - The amplifier pair is degenerated by 70 kOhm on each side, and an 8.8 kOhm resistor in series
       with the 0.45 pF capacitor adds a zero near 40 MHz. The loop now keeps 71 degrees or more at the
       three corners. The bias bench measures the margin at four operating points with an AC loop break.
   * - The fourteen-stage ring reached only 189.8 MHz at ss_hot, code 15 and vctrl = 1.2 V, and fell
       from 188 MHz at 0.85 V.
     - The feed-forward device, half the ring tail by width, supplied only 0.64 to 0.73 of the master
       diode's current, so the trim device had to supply up to 37 uA. At ss_hot, code 15 and 1.2 V it ran
       out (amplifier output at 1.708 V on a 1.71 V supply), ``vbp`` stayed high and the replica sat
       248 mV below its target, so the ring's swing grew instead of its speed.
     - The feed-forward device is 3.8 um wide and supplies 87 to 92% of the diode current, and the
       trim device is 1.5/2 um. The trim now carries 3 to 12 uA at the three corners and 25 uA at the
       ss, -40 C crossing, with the amplifier output between 0.7 and 1.3 V.
   * - With the ring devices drawn as two fingers, the replica sat 214 mV above its target at ss_hot
       (code 7, vctrl 0.85 V) and 91 mV above at ff_cold, and the held splice cells in the bias bench
       swung only 0.32 V.
     - The models bin a device by its finger width. The drawn 3 um tail fingers carry less current
       than one 6 um device, while the unfingered replica and the 3.8 um feed-forward device were sized
       against the old tail, so the feed-forward alone overdrove the loads and cut the trim device off
       (amplifier output 0.48 V).
     - The replica copies the drawn fingers (two fingers in every device of 4 um or more), as do the
       sub-ring's delay cells and the bench's tail probe. The feed-forward device is 3.2 um, and the
       amplifier output stays between 0.70 and 1.20 V at the three corners (bias bench, schematic).
   * - The drawn core ran at 0.73 of its schematic, and with the fingered tails at 0.9 of their old
       current the top four-stage band at ss_hot fell to 832 MHz (``core`` bench, extracted layout).
     - The output tracks of the drawn core carry about 20 fF each, against the 6 fF estimate.
     - The tail diode is a fifth of the ring's tail and switch by width, not a quarter, which raises
       every ring tail by about a quarter. The top band at ss_hot is 879 MHz (``core`` bench, extracted
       layout), and the bias bench gives 115 uA a tail at tt, code 7 and vctrl 0.85 V.
   * - The random jitter estimate of the ``model`` bench was 43.0 to 46.2 ps against 10 ps. A ``.noise``
       run of the held ring at one point of the cycle (ss_hot, band 13, 0.775 V, cells of the ``model``
       run of 22 December 2026 at 05:50 UTC), referred to ``vctrl``, gave 1.35 µV/√Hz at 1 MHz from the
       bias generator, 82% of the noise power. The tail diode gave 0.79, the constant-current pair XM1
       and XM2 0.65 and 0.71, the unit diode 0.34 and the replica tail 0.32 µV/√Hz. These are estimates
       from simulated device noise.
     - Every current of the first cell was small. The constant part ran at 5.4 uA, the unit diode at
       6 uA and the tail diode, a fifth of a ring tail, at 23 uA, and the replica tail and the ``vbp``
       feed-forward at one tail current. The noise of each reaches every ring tail or load alike, and
       the relative noise of a mirror falls only with its current at a fixed density.
     - The front end runs at four times its current (XR5 and XR6 a quarter, XM1 to XM3 four times as
       wide) with 0.3 V of source degeneration on XM1 and XM2 and a 160 kHz low-pass on the gate of XM2.
       The DAC units are five 2 um fingers against fourteen in the unit diode, and the tail diode is an
       exact copy of a ring tail and switch. The replica, the ``vbp`` diode, the feed-forward and the
       trim device are twice as wide. The same ``.noise`` run gives 0.46 µV/√Hz at 1 MHz and 0.27 at
       10 MHz from the bias generator, with the tail diode (0.33) and the replica tail (0.22) left on
       top. The cell draws 1.29 mW at tt, code 7, against 0.73 mW.
   * - The first try of that change used 1/1 um DAC fingers (L 1, strong inversion, for low flicker
       noise) and a tail diode of two ring tails. At ss_hot the held-ring ``.noise`` deck found no
       operating point (gmin and source stepping failed and every node read NaN), although the bias
       bench converged.
     - The L 1 fingers put about 1 pF on ``sum``, which would also have slowed the ``vctrl`` path to
       about 30 MHz, and the operating point failure followed the L 1 fingers alone.
     - The DAC keeps L 0.3 and 2 um fingers, so the pole on ``sum`` stays near that of the first cell.
       The ``model`` bench reads the bias path at 113.9 MHz at ss_hot.
   * - The loop missed its rows at ss_cold, 8.03 MHz and 53.5 degrees in the ``model`` testbench, with a
       static ring gain of 373 MHz/V against 286 to 314 MHz/V at the other corners.
     - The constant part of ``I_unit`` was ``vdd`` less one Vgs over a resistor, so it fell with the low
       supply and the high threshold, and the linear part fell further because the loop locked at the
       lowest ``vctrl`` of the four. ``I_unit`` at the lock point was 17 to 22% lower at ss_cold while its
       slope held, which raised its relative gain to 0.75/V against 0.62 to 0.64/V (loop notes, section
       Ring gain at the 800 MHz band).
     - Open. A unit reference, Vgs/R of a device in weak inversion, met both loop rows at every corner
       but is not kept (section Unit reference and the last two rows).
   * - A copy of the pump reference as the constant part left the tail's relative gain at the estimated
       lock point at 0.665/V at ss_cold against 0.609 to 0.631/V elsewhere. With XM1 eight times as wide
       as XM2, so that their Vgs difference added a falling temperature term, it was still 0.660/V.
     - The pump reference runs near the zero-temperature-coefficient density, so its current follows the
       slow threshold but not the cold.
     - The unit reference has its own device at 0.26 uA/um, whose Vgs also rises at cold.
   * - The unit reference never released its start-up. ``uref_start`` sat at 1.73 V at tt, and XM77 kept
       feeding ``uref_y``.
     - XM76 sensed ``uref_x``, which sits at a weak-inversion Vgs (0.55 V), where a 1/1 um device cannot
       sink the current of the L 8 pull-up.
     - XM76 senses ``nref``, which is above 1 V once the copy runs.
   * - With a 40/1 um device and no degeneration the unit reference oscillated at ff_cold after
       power-up, ``uref_x`` swinging between 0.50 and 0.64 V with a period near 0.75 us.
     - The negative loop through XR15 had a gain near 15 and a pole near 4 MHz at ``uref_x`` from the gate
       of the wide device, while the positive loop through XM72 does not roll off there. The crossover on
       2.5 pF lay above that pole.
     - The device is 20/0.5 um with 10 um of source degeneration, and XC3 is 5 pF. The power-up run then
       settles without ringing at ff_cold and ss_cold, also after a 1 uA kick into ``uref_x``.
   * - With 50 um of degeneration the operating point found a second state, with ``uref_x`` at 1.73 V
       and about twice the unit current.
     - XM74 could then sink only about the current of the PMOS copies with its gate near ``vdd``, so a
       state with XM72 and XM73 in triode also balanced.
     - The degeneration is 10 um, with which XM74 can sink several times that current.
   * - With XR15 at 133 um, ss_hot locked at 0.912 V on code 15 and ``cold_lock`` there took 2.43 us
       against 2.06 us with the first cell (``model`` testbench, ``build/bias/m2_ss_hot``).
     - The unit reference falls at 125 C by design, and code 15 then reaches 800 MHz only well above
       ``vmid``.
     - XR15 is 125 um, 6% more current at every corner. ss_hot locks at 0.833 V and ``cold_lock`` takes
       2.14 us there (``build/bias/m3_ss_hot``).
   * - With the unit reference the trim loop ran out at ss_cold, code 15 and ``vctrl`` = 1.2 V. The
       amplifier output reached 1.704 V, the replica sat 307 mV below its target and ``trim_margin`` was
       not measured, because the loop gain never crossed one (``bias`` testbench,
       ``build/bias/bias_ss_cold``).
     - The unit reference rises at ss_cold, so the tail there reached 226 uA against 187 uA with the
       first cell, beyond what the trim device can add to the feed-forward.
     - Not fixed. The cell went back to the first constant part. The feed-forward device or the trim
       device must be resized for the larger top current before the reference can return.
   * - With the unit reference the ``bands`` testbench at ss_cold stalled. Its operating point at code 9
       and 10 with ``vctrl`` = 0.5 V failed gmin and source stepping, and each such point took about
       7 CPU minutes of transient operating point. The run was stopped after 20 points of the four-stage
       sweep (``build/bias/bands_ss_cold``).
     - The reference's positive loop and its weak-inversion device at -40 C. The bias generator alone at
       ss_cold, code 9 and 0.5 V needs source stepping with the reference, while the first cell converges
       with dynamic gmin.
     - Not fixed, and the cell went back to the first constant part.
   * - The loop built from the measured admittance of ``vctrl`` and the ring's 200 ns response to a
       20 mV step gave 52.6, 51.2, 54.7 and 50.5 degrees of phase margin at tt, ss_hot, ff_cold and
       ss_cold, against the fitted loop's 57.7, 60.8, 56.9 and 53.5 (``model`` testbench, design runs of
       the cell of da24fa3).
     - The V-to-I gate XM3 (80/0.5 um) held 87 to 93 fF of the 234 to 245 fF on ``vctrl`` at 100 MHz,
       which the model's C2 missed, and the trim loop's late gain acted as a pole and a zero about the
       crossing (loop notes, The vctrl node and the control path's step).
     - XM3 is 48/0.3 um and XR5 39.2 squares in place of 41, which keeps the lock points within 6 mV.
       The node holds 186 to 192 fF at 100 MHz, and the measured loop gives 56.7, 55.1, 58.2 and
       56.4 degrees and 5.98, 4.50, 6.54 and 8.39 MHz (design runs ``build/runs/model_C``).

Unit reference
--------------

A unit reference was tried for the constant part of ``I_unit`` and is not in the cell. It held the Vgs
of a 20/0.5 um device (XM74, about 0.26 uA/um, 10 um of source degeneration) across a 125 um res_high_po
(XR15, 0.35 um wide like XR6) with the loop of the pump reference, its error node on 5 pF. A PMOS copy
3.5 times the reference fed the diode XM1, and the 160 kHz low-pass and the copy XM2 were kept. The
Vgs of a weak-inversion device rises at -40 C and with the slow threshold, where the linear part falls,
so the ring's relative gain held over the corners. The loop figures it gave are in the loop notes,
section Ring gain at the 800 MHz band.

The other testbenches with that cell gave the figures below (runs ``build/bias/bands_C`` and
``build/bias/bias_C``, schematic blocks with the extracted ring core). The ``bands`` run at ss_cold did
not finish, and ``bias`` ran at tt and ss_cold only.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - ``f4_lowest_mhz``
     - 469.1
     - 361.6
     - 581.1
     - not finished
   * - ``f4_highest_mhz``
     - 1144
     - 904.7
     - 1405
     - not finished
   * - ``f14_lowest_mhz``, ``f14_highest_mhz``
     - 85.65, 271.9
     - 71.21, 222.0
     - 96.83, 320.8
     - not finished
   * - ``overlap_min_pct``
     - 20.67
     - 22.64
     - 19.37
     - not finished
   * - ``clk0_error_pct``
     - 1.213
     - 1.817
     - 1.039
     - not finished
   * - ``end_code_margin_pct``
     - 1.323
     - 1.800
     - 1.063
     - not finished
   * - ``trim_margin_deg``
     - 92.78
     - not run
     - not run
     - not measured
   * - ``power_mw`` of the cell, code 7, 0.85 V
     - 1.452
     - not run
     - not run
     - 1.276

The figures of the failures above that concern the unit reference, other than the testbench runs named
there, come from design runs (``build/bias/design``). These were DC sweeps of the tail probe at all 16
codes, with the lock point estimated from the tail current that the first cell needed for 800 MHz at
each corner, and a power-up transient with a 1 us supply ramp and a 1 uA kick into ``uref_x``.

Tail diode on the drawn core
----------------------------

After the noise redesign the tail diode and its switch were an exact copy of a ring tail and switch.
On the extracted core they are drawn at 0.92 of that width (3.66 um switch, 5.5 um tail), so every ring
tail carries about 9% more than the diode. In the CI run of the drawn core the 800 MHz band is code 15
at ss_hot, locking at 0.817 V, the top four-stage band there is 909 MHz (``bands``) and 920 MHz
(``core``), and the loop's unity-gain frequency at ss_hot is 4.42 MHz, inside the 4 to 8 MHz of the
specification. The noise of the diode falls little with the 8% smaller width, and the random jitter
estimate at ss_hot is 15.6 ps in the same run.

Pump reference at ss_cold
-------------------------

The trim loop keeps 93.7 degrees at ss_cold, the fourth sign-off corner (``bias`` testbench, run
``build/follower/bias_ss_cold``). The pump reference does not hold Icp x R there. The ``filter``
testbench gives Icp of 27.1 uA and R of 53.7 kOhm (with the integrator switch) at ss_cold, so Icp x R is
1.45 V, against 1.08 to 1.12 V at tt, ss_hot and ff_cold (runs ``build/follower/filter_C``). Both
resistors are res_high_po 1 um wide and both rise at -40 C, so the reference device's Vgs must rise
faster than R there, away from the zero-temperature-coefficient density it was sized at in the tt,
ss_hot and ff_cold tables. This was not changed. It lifts the loop gain at ss_cold by about 30% and
is a likely part of the 8.02 MHz bandwidth and 53.5 degrees of phase margin that the ``model``
testbench gives there with the folded follower (run ``build/follower/model_ss_cold``, ring gain
401 MHz/V, Icp 26.8 uA), as the crossing run gave before it.

Power-up
--------

The datasheet's start-up sequence set no wait between the supply and enable. After a supply step the
constant reference settles through its 160 kHz low-pass for 5 to 9 us, and a search in that time counts a
ring whose tails carry as little as a fifth of their settled current, then stores that band as valid. At
ss_cold with code 8 and ``vctrl`` at ``vmid`` the probe tail carried 21 uA 1 us after the step, 43 uA at
2 us and 101 uA settled (the bias testbench's power-up run in a design run at ss_cold with its waveform
written, schematic). The datasheet asks for 10 us from vdd to enable, and the bias testbench prints the
settling time for the project row ``powerup_settle``, held at 10 us.
