Loop filter and pump reference notes
====================================

These are the design failures met on the loop filter and the pump reference, each with its cause and
its fix. Every figure comes from schematic simulation. Figures named by a bench come from one
``signoff sim`` run of that bench at the corner named, without mismatch unless samples are given.

Loop gain below the plan
------------------------

The plan set R, C1 and C2 (27 kOhm, 4.2 pF and 0.28 pF) for an oscillator gain of 460 MHz/V, but the
loop bench's tuning points give 307 MHz/V at tt, 272 at ss_hot and 333 at ff_cold. The sampled open loop
then crossed unity near 4.1 MHz at tt, at the bottom of the specification's 4 to 8 MHz (the design
review, L4). The pump reference was (vdd - Vsg)/R, so Icp moved 2.6% for each 1% of vdd, and Icp x R
was 27% low at ss, 1.71 V and -40 C.

The fix has two parts. The pump reference is now twice Vgs/R of an L 1 NMOS held near its
zero-temperature-coefficient density, with R 1 um wide like the filter resistor. The ``filter`` bench
gives Icp x R of 0.977 V at tt, 0.948 V at ss_hot and 0.987 V at ff_cold, and 1.003, 0.977 and 0.970 V at
1.71, 1.8 and 1.89 V at tt. Icp itself moves 0.12% over that supply range. R, C1 and C2 were then set
from the measured gains. The open loop was computed from the ``filter`` bench's Icp, R, C1 and C2 at each
corner and the measured gain, with the charge of each reference cycle taken as an impulse (the
continuous open loop sampled at 100 MHz, impulse-invariant, in python-control). The project's loop
model gives the sign-off rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Icp, R, C1, C2
     - Zero, pole
     - Unity gain, phase margin
   * - tt, 307 MHz/V
     - 25.0 uA, 39.1 kOhm, 3.01 pF, 0.185 pF
     - 1.36 MHz, 23.4 MHz
     - 5.72 MHz, 60.7 degrees
   * - ss_hot, 272 MHz/V
     - 20.2 uA, 46.9 kOhm, 3.37 pF, 0.210 pF
     - 1.01 MHz, 17.2 MHz
     - 4.81 MHz, 61.1 degrees
   * - ff_cold, 333 MHz/V
     - 30.4 uA, 32.5 kOhm, 2.67 pF, 0.162 pF
     - 1.84 MHz, 32.2 MHz
     - 6.46 MHz, 59.5 degrees

Note that the 2.5 ns step now kicks ``vctrl`` harder. Icp x 2.5 ns / C2 is 0.34 V at tt, 0.24 V at
ss_hot and 0.47 V at ff_cold, and the pumped hold of the ``filter`` bench (3 ns UP, 0.5 ns DN) lifts
``vctrl`` by 298, 264 and 336 mV. For a fixed unity-gain frequency and pole ratio the kick in volts
grows as the oscillator gain falls, so it cannot be brought back to the plan's 0.22 V without moving the
pole closer and giving up phase margin.

Self-biased reference that oscillated
-------------------------------------

The first Vgs/R reference drove R from a source follower above the reference device. At 1.71 V the
PMOS diode, the follower and 0.8 V across R did not fit, and the circuit settled with the follower in
triode and Icp at 15.7 uA at ss_hot. The reference now feeds R from a copy of the PMOS mirror, and the
reference device pulls down an error node that sets the mirror current through a second NMOS.

That loop oscillated between 4 and 50 uA with 0.2 pF on the error node. The mirror copy into the error
node closes a positive loop, which the negative loop through R must outrun. The error node now has
2.5 pF and the NMOS that it drives is L 4. After a 4 fC kick into R, Icp is back within 1% in 14 to
27 ns at tt, ss_hot, ff_cold and the two temperature crossings. With 1.5 pF it still rang at ff_cold. A
start-up device that pulled the mirror gate low held the circuit in a false state, because its current
bypassed R. The start-up now lifts the error node instead, and its gate sits near 30 mV once the
reference runs. From a 200 ns supply ramp, Icp is within 1% of its final value 40 to 200 ns after the
ramp at the same five conditions. These runs hold the bias generator and a pump, outside the benches.

Follower offset from mismatch
-----------------------------

With a 10/0.5 um input pair and a 4/0.5 um mirror, the follower's offset had a spread of about
4.6 mV rms (the design review, L6), while each millivolt holds 15 ps of phase error during the hold. A
40/1 um pair with a 32/0.5 um mirror gave 1.9 mV rms and 4.18 mV in the worst of ten samples at
ff_cold (``follower`` bench). From the spreads of two pair sizes the mirror contributed about 1.5 mV rms,
so the pair was doubled to 80/1 um. The ``follower`` bench with ten samples now gives 3.26, 3.25 and
3.43 mV at worst at tt, ss_hot and ff_cold, with a spread near 1.7 mV. A 64/0.5 um mirror gave a lower
spread but moved the centre of the ten samples to about -1.5 mV at ss_hot, because the output stage
no longer matched it.

Follower ringing with the larger devices
----------------------------------------

The larger pair and mirror added capacitance at the mirror node and on the sense input, and the
follower rang after a 10 uA load step for over 30 ns. Its phase margin, from a loop broken at the
sense input in an AC run outside the benches, was 32 degrees at tt with 10 uA through R. Two changes
fixed it: a res_high_po of about 4 kOhm in series with the Miller capacitor, which grew from 0.25 to
0.6 pF, and sense pass gates of 2/4 um instead of 0.5/1 um, which lower the resistance in front of the
larger input gate. The margin with 10 uA through R is now 66, 65 and 69 degrees at tt, ss_hot and
ff_cold, and the response of the ``filter`` bench to the load step is overdamped.

Follower headroom at the top of the window
------------------------------------------

With a 16/1 um mirror and the output device at six times its density, the offset at C1 of 1.2 V was
59 mV at ff_cold and 13 mV at ss, 1.71 V, -40 C. The pair sat in triode, since its drains (the mirror
node and the output stage's gate) lay only 10 to 60 mV above its source. The mirror is now 32/0.5 um in
weak inversion, and the output device is 192/0.5 um at the same density, so both drains sit about 0.1 V
or more above the source at those conditions. The largest offset without mismatch over 0.5 to 1.2 V is
now under 0.6 mV at the corners and 0.82 mV at ss, 1.71 V, -40 C (``follower`` deck).

Integrator switch resistance
----------------------------

The C1 switch of 4/8 um added about 2.2 kOhm to R at tt and 8 kOhm at ss, 1.71 V, -40 C, where both
halves are near threshold at mid-rail. Icp x R rose 18% there. The switch is now 12/16 um (0.7 kOhm at
tt, 1.8 kOhm at that crossing), and Icp x R stays within about 7% of tt at every crossing. With twice the
NMOS width in the PMOS the larger switch injected 2.5 mV onto C1 at ff, 1.71 V, 125 C, and with 4/3 of
it the C1 step over a pumped hold stays within about 1 mV everywhere.

The C1 preset switch was doubled to 8/16 um, because the preset from 1.2 V took 162 ns at ss, 1.71 V,
-40 C. It now takes 126 ns there and at most 91 ns at the corners.

Phase margin with the bias path and the node load
--------------------------------------------------

With the zero at a quarter and the pole at four times the unity-gain frequency, the model bench gave
53 degrees of phase margin at all three corners, against the specification's 55. The bias generator's
response to vctrl (0.6 ns of delay and a second-order lag near 53 MHz at tt) costs the sampled loop 6 to
8 degrees. C1 was raised to about 4.4 pF (units of 26.3 um), which puts the zero at a sixth of the
unity-gain frequency, and the C1 preset switch went to 12/24 um so the preset stays within 150 ns.

The model bench then measured the capacitance that the pump's output and the bias generator's input put
on ``vctrl``, about 0.09 pF at the loop's bandwidth, and the margin fell to 53 degrees again. C2 was cut
from 8.4 um to 5 um, so the node holds about 0.16 pF in all. The CI run of that revision gave 58.5,
59.8 and 58.4 degrees at tt, ss_hot and ff_cold, with 5.7, 4.8 and 6.3 MHz of bandwidth.

Testbench corrections
---------------------

The old load case drove 25 uA through R, which with the new R puts ``vctrl`` about 1 V from C1, beyond
the supply. The load is now 10 uA, about the most that keeps ``vctrl`` inside the window. The R figure had
taken the whole 2 uA step as flowing in R, although C2 takes C2/(C1 + C2) of it, so R read 6% low. C2
also read about 3.5% high, because R drains part of the step during the first 0.3 ns. The bench now
corrects both, and recovers an ideal network within 1% (``tests/test_filter_decks.py``).

Follower at ss_cold
-------------------

ss_cold (ss, 1.71 V, -40 C, high passives) became a sign-off corner, and the crossing run there found the
follower's offset at 15.8 mV with C1 at 1.2 V. The failures met while the follower was redesigned for it
are listed below. Figures come from ``signoff sim`` runs of the ``follower`` testbench (ten fixed-seed
mismatch samples) and the ``filter`` testbench, and from design decks built from those runs' netlists
(operating point and a loop broken at the sense gate, with C1 held), all on the schematic.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Offset of 9.4 to 17.1 mV at ss_cold with C1 at 1.2 V, in every sample.
     - The PMOS mirror took a Vsg of 1.11 V, so the mirror node sat at 0.60 V against the input pair's
       common source at 0.57 V. The pair had 17 to 30 mV across it and ran in triode. A single stage
       with a standard-threshold PMOS diode load cannot cover 0.5 to 1.2 V at 1.71 V.
     - The pair now folds into res_high_po loads 0.3 to 0.4 V below vdd, through PMOS cascodes into a
       cascoded NMOS mirror. With C1 at 1.2 V the pair has 0.78 V across it at ss_cold.
   * - LVT PMOS in the mirror and the output device (same sizes) gave 1.98 mV in one sample at ss_cold,
       but 6.2 to 7.4 mV at worst of ten at ss_hot and ff_cold.
     - The LVT PMOS matching constant is 1.9 times the standard one, and its intrinsic gain at L 0.5
       and 1 um is 9 to 30, which also makes the offset depend on the output level.
     - Not kept. The folded stage above uses no LVT PMOS.
   * - With a 160/2 um input pair, 16/2 um cascodes and a 1/2 um mirror the loop had 39 to 45 degrees
       of phase margin at ss_cold, C1 at 1.2 V.
     - The bottom mirror ran in strong inversion and into triode, and the larger pair and cascodes
       loaded the fold nodes and the tail.
     - Mirror 2/1 um with 33 kOhm of degeneration, cascodes 8/2 um. A 120/1.5 um pair still left a
       gain margin of 3.7 to 5.7 dB at ff_cold, so the pair stays 80/1 um.
   * - Doubling the first stage's currents with the pair at 80/1 um raised the loop's unity gain to 85 MHz
       at ff_cold but left 51 degrees and a gain margin of 4 dB.
     - The fold and mirror poles did not move up as far as the unity gain.
     - Currents as before, with a 0.6 pF Miller capacitor.
   * - The spread with C1 at 0.5 V was 1.6 to 2.3 mV rms, about twice that at 0.85 V.
     - The tail is starved there (30 to 80 mV across it), so the pair carries about half its current
       while the fold loads keep theirs, and their mismatch counts twice at the input.
     - The bias diode, tail, sink and replica sink run at a quarter of their former density (XM1 8/1 um),
       which keeps more tail current at 0.5 V. Worst of ten at ss_cold fell from 4.49 to 4.09 mV.
   * - With a 10 uA load step through R at ss_cold the follower was 93 mV off 30 ns later (140 mV
       with the former follower).
     - The standard NMOS of the sense pass gates barely conducted near mid-rail at ss_cold, and the PMOS
       halves were off, so the sense node trailed rb by 140 mV for over 20 ns.
     - The NMOS of the sense gates and of the output switch are LVT. The error is now 1.7 mV.
   * - ``filter_preset`` was 141.2 ns at ss_cold (142.9 ns before the redesign).
     - Near vmid only the C1 preset switch's LVT NMOS conducts at that corner.
     - That NMOS is 36 um (was 12 um). The preset now takes 125.7 ns at ss_cold.
   * - The ``filter`` testbench started its two preset filters near 0.3 V instead of 0.5 and 1.2 V at
       ss_cold and reported no ``preset_ns``.
     - The operating point failed gmin and source stepping, and ngspice's transient operating point
       then dropped the ``.ic`` on the floating filter nodes. Removing any one filter made it converge.
     - The two filters are preset from the start, held at 0.5 and 1.2 V by a preset level that steps to
       0.85 V at 10 ns, and all the others are preset from t = 0, so no node floats. The bench prints
       ``preset_ns`` only when both started within 5 mV of their levels. The former cell gives
       142.5 ns at ss_cold in the new bench against 142.9 ns in the old one.

The folded-cascode follower meets ``follower_offset`` at every corner (3.04, 3.36, 3.06 and 4.09 mV
worst of ten). In the ``loop`` bench of the sign-off run of 723efb6 at ss_cold, with REF leading,
``vctrl`` rose only to 0.91 V on the first UP pulse and was then pulled to 0.70 V, 0.07 V below C1, and
model agreement read 81%. The follower was not the cause. The loop deck started C1, ``sense`` and
``fout`` with ``.ic`` at the preset, and with the follower's output clamped its inner stage started
about 0.4 V from its working level at ss_cold (0.2 V at tt). After the clamp released, the follower
slewed back at about 10 mV/ns and was still far off when ``int_hold`` rose at the divider release, so it
pulled R's far end down (a 90 ns copy of the sign-off deck). The loop deck now clamps only C1, as the
lock-offset run does, and steers ``sense`` and ``fout`` with ``.nodeset``. With the same cell the deck
then reaches its operating point at ss_cold by source stepping, and the loop bench gives a model
agreement of 11.0% with feedback leading and 7.5% with REF leading there, settling in 13 and 12 cycles
(``loop`` bench at ss_cold, extracted ring core, run ``build/optb/loop_ss_cold``).

The same start error also held the REF-leading run at ss_cold away from its final value. Its matched
static phase error of 18.4 ps in that sign-off run was still moving over the last cycles. From the
corrected start it settles at 32.5 ps with REF leading and 25.7 ps with feedback leading, and the
matched lock-offset run at that vctrl gives +22.8 ps of pump lock charge, which is the pump's miss of
``pump_lock_offset`` at ss_cold (pump notes).

A follower with an NMOS output stage, whose PMOS load copies a filtered quarter-size replica so that
its stage rests at the mirror node's level, was also built and run in the whole loop. It gave the same
agreement at ss_cold (11.1 and 7.2%) and 24.4 and 31.9 ps of matched error, drew 0.21 mW more at tt,
and one mismatch sample of the lock-offset run at ss_cold fell to the transient operating point and
ran the bench out of its 30 minutes. It is not kept.

The error named in the crossing run, a BSIM parameter-check failure in the pump's XM24 when the LVT
mirror was tried at tt, ss_hot and ff_cold, is an artefact of running a copied deck without
signoff's start-up settings. Without ``set ng_nomodcheck`` ngspice checks every model, and the pump's
XM24 (pfet_01v8, W 6 um, L 1 um, nf 2) falls in the kit's bin ``pshort_model.13`` (L 0.5 to 1 um,
W 5 to 7 um), whose parameters give "Vsat at current temperature = -75424.9" and "Pclm = -0.0397" at tt
and -110259 and -0.0649 at ss_cold, both fatal. The same deck fails the same way with the unchanged
follower at every corner, ss_cold included, and runs under signoff's settings with the LVT mirror at
tt, ss_hot and ff_cold. In the ``follower`` testbench the pump is disabled, and XM24 there carries 3 uA
with 55 mV across it at tt and 0.07 uA at ss_cold. Whether that bin's negative Vsat bears on the pump in
the loop was not examined.

Headroom at ss_cold
~~~~~~~~~~~~~~~~~~~

The margin is Vds less the model's Vdsat, from the operating point without mismatch at ss_cold with C1
at 0.5 and 1.2 V (design deck built from ``build/follower/f_ss_cold``).

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Margin at 0.5 V (V)
     - Margin at 1.2 V (V)
   * - XM1
     - bias diode
     - 0.630
     - 0.630
   * - XM2
     - tail
     - -0.038 (triode, 6.5 of 12.5 uA)
     - 0.540
   * - XM3, XM4
     - input pair
     - 1.36
     - 0.74
   * - XM27, XM28
     - fold cascodes
     - 0.153, 0.647
     - 0.256, 0.647
   * - XM31, XM32
     - mirror cascodes
     - 0.631, 0.139
     - 0.515, 0.125
   * - XM29, XM30
     - mirror
     - 0.019, 0.015
     - 0.119, 0.116
   * - XM25
     - cascode replica
     - 1.14
     - 1.14
   * - XM26
     - replica sink
     - 0.029
     - 0.029
   * - XM33
     - mirror cascode bias
     - 0.717
     - 0.717
   * - XM7
     - output device
     - 1.150
     - 0.447
   * - XM8
     - output sink
     - 0.429
     - 1.130

Only the tail leaves saturation, with C1 at 0.5 V, as it also does at tt and ff_cold (by 16 and 29 mV).
The mirror at 0.5 V and the replica sink (pcas at 97 mV) are at the edge of saturation at ss_cold. Both halves of the follower share them, so they move
its currents but not its balance.
