Phase-frequency detector notes
==============================

These are the design failures met on the phase-frequency detector, each with its cause and its fix.
Unless a section names other runs, every figure comes from a schematic simulation of sliding-skew decks
run by hand, in which ``fb`` drifts against ``ref`` by 8 ps a cycle, so each window edge is known to
about 8 ps.

Window too narrow with one short strobe
---------------------------------------

The first window strobed ``fb`` with ``ref`` through one dlygate4sd1. The strobe flipped at a skew of
90 ps (tt), 66 ps (ff_cold) and 114 ps (ss_hot). The delay was too short, and the flip-flop samples
about 30 ps ahead of its clock pin, which takes that much off the window.

A longer gate chain cannot fix it alone. Every kit gate tried (buf_1, dlygate4sd1, dlygate4sd2,
clkdlybuf4s15 to 4s50) is 1.7 to 1.9 times as slow at ss_hot as at ff_cold, while the window must stay
inside 150 to 250 ps, a ratio of 1.67 at most with no margin.

Window too wide with dlygate4sd3
--------------------------------

A dlygate4sd3 strobe flipped at 354 ps (tt), 258 ps (ff_cold) and 258 ps (ss_hot). Its two middle
stages use 0.5 um long devices with an HVT PMOS, which do not slow down at 125 C, so its delay at
ss_hot equals that at ff_cold. It reads a skew of 250 ps as low at every corner.

Two phase-interpolating inverters (one fed from ``ref``, one from the dlygate4sd3 output, outputs
joined) were tried to take half of that delay. With 10 fF on the joined node the window was 138 ps
(tt), 100 ps (ff_cold) and 188 ps (ss_hot). The node's own slew set the delay and scaled like a gate.
An inverter pair of the project's own with 0.5 um devices behaved like a plain gate as well (263, 351
and 465 ps at ff_cold, tt and ss_hot), because only the kit cell has the HVT PMOS.

The fix uses both strobe kinds in each direction and lets the earlier one decide. A NAND of the four
samples flags the cycle when either strobe of either direction reads low, so the window is the smaller
of the two. The gate chain (dlygate4sd2 twice) sets it at ff_cold and tt, and the dlygate4sd3 path,
with a buf_1 in its data input, sets it at ss_hot.

Reset pulse too short at the fast corner
----------------------------------------

With one dlygate4sd1 in the reset path the pulses lasted 259 ps at ff_cold (355 ps at tt and 502 ps at
ss_hot), under the 0.3 ns floor. A second dlygate4sd1 was added in series.

Pulse-width mismatch of the kit flip-flops
------------------------------------------

The first detector used two dfrtp_1 flip-flops with a buf_2 behind each. In the lock offset run with
mismatch (schematic, ss_hot, seeds 1 to 10), the mismatch of the kit cells alone moved the ``dn`` less
``up`` width by 22.8 ps rms, and the lock offset by 23.0 ps rms. The flip-flops gave 15.1 ps rms (7.2 ps
of it from their output stage) and the buffers 16.4 ps rms. The reset path gave 0.1 ps, because it is
shared by both pulses.

Every kit flip-flop has the same internal devices, 0.36 to 0.84 um wide at 0.15 um, and dfrtp_2 and
dfrtp_4 only add output devices. A detector with dfrtp_4 driving the pump directly, without the
buffers, still moved the width by 30.0 ps rms over the same ten seeds, and its pulses grew from 678
to 880 ps at ss_hot, because the larger output stage slows the internal node that drives it.

The fix is a flip-flop of the detector's own (``pfd_flop``), a precharged stage whose timing devices
have three to ten times the gate area of the kit's. The width difference now moves by 5.8 ps rms at
ss_hot, 3.6 ps at tt and 3.0 ps at ff_cold in the same run. Its ``clk`` input first had 8 um of gate,
and the slower ``ref`` edge then raised ``win`` at a skew of 150 ps at ff_cold in the detector
testbench. With 3 um of gate ``win`` stays low at 150 ps at every corner.

Detector testbench stimulus unlike the loop
-------------------------------------------

The detector and pump testbenches drove ``ref`` and ``fb`` from pulse sources through kit buf_2 cells,
while in the loop ``ref`` comes from ``refbuf`` and ``fb`` from the a31o_2 at the output of ``div34``,
which also drives ``div2c`` and the wire. Their edges and loads differ, and the detector's flip-flops
fire later after a slower edge, so "aligned" inputs in those testbenches were not aligned as the loop
sees them, and the lock charge that they reported did not predict the loop's static phase error.

Both testbenches and the offset run now drive the detector as ``pll_core`` does: ``ref`` from a
150 ps source through 200 Ohm into ``refbuf``, and ``fb`` from ``div34`` in the 800 MHz mode, clocked
through a kit buffer, with ``div2c`` and the wire loads on it. ``rst`` clears the detector and the
dividers together. Aligned means that ``ref`` and ``fb`` cross half the supply together at the
detector's inputs, and each testbench moves REF until they do.

Loop settled with fb early
--------------------------

With matched devices the loop settled with ``fb`` 21.6 ps (tt), 42.3 ps (ss_hot) and 8.5 ps (ff_cold)
early (loop runs of the pump notes, section "Static phase error with mismatch"). The offset run can
split the matched lock offset by source (``PIGRAM_OFFSET_PARTS=1``, see the charge pump testbench):
the detector's ``dn`` less ``up`` width with equal 100 ps ramps on both inputs, the charge of the same
cycle with the pump disabled (filter and leakage), the pump for the rest of that cycle, and the move of
the offset when ``ref`` or ``fb`` takes its loop drive. A negative figure is a phase by which ``fb``
must lead.

The split below comes from ``signoff sim`` runs of the offset bench at the loop's final vctrl
(0.8188, 0.8022 and 0.8939 V, and 0.79 V at ss_cold), schematic, on the revision before the feedback
buffer. Rise times are from 10 to 90% at the detector's inputs.

.. list-table::
   :header-rows: 1

   * - Part (ps)
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - Detector
     - -0.5
     - -0.7
     - -0.2
     - -0.3
   * - Pump
     - -3.2
     - -13.6
     - -0.9
     - +20.8
   * - Filter and leakage
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - REF edge
     - -6.5
     - -1.1
     - -0.5
     - -11.1
   * - fb edge
     - -10.3
     - -16.9
     - -1.2
     - -22.3
   * - Both edges together, beyond their sum
     - +1.1
     - 0.0
     - -8.1
     - -0.5
   * - Lock offset, loop drive
     - -19.3
     - -32.2
     - -10.8
     - -13.4
   * - REF and fb rise time
     - 59, 125
     - 71, 147
     - 53, 115
     - 66, 166

The loop drive reproduces the loop's error to within 2.3 ps at tt and ff_cold and 10.1 ps at ss_hot
(the later loop runs below trace such a rest to the integral path, still settling). The slow ``fb`` edge is the largest part at every
corner but ff_cold, and it has the sign of the loop's error, while the detector itself adds less than
1 ps.

``fb`` now passes through a ``refbuf`` of its own, placed beside the detector (``pll_core``), which
drives the detector and 2 fF of wire as REF's buffer does. ``div34`` drives that buffer, ``div2c`` and
3 fF of wire. The same split with the buffer gives:

.. list-table::
   :header-rows: 1

   * - Part (ps)
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - Detector
     - 0.0
     - -0.2
     - +0.3
     - +0.2
   * - Pump
     - -4.2
     - -14.1
     - -0.7
     - +20.4
   * - REF edge
     - -6.1
     - -1.4
     - -0.8
     - -11.5
   * - fb edge
     - +6.7
     - +2.2
     - +10.0
     - -0.5
   * - Both edges together, beyond their sum
     - +0.9
     - +0.2
     - -2.1
     - 0.0
   * - Lock offset, loop drive
     - -2.7
     - -13.3
     - +6.7
     - +8.5
   * - REF and fb rise time
     - 59, 56
     - 71, 67
     - 53, 48
     - 66, 64

With the pump recentred and the window loads added (below and in the pump notes), the same split gives:

.. list-table::
   :header-rows: 1

   * - Part (ps)
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - Detector
     - +0.1
     - 0.0
     - +0.3
     - +0.2
   * - Pump
     - +1.4
     - -7.8
     - +1.4
     - +27.3
   * - REF edge
     - -6.1
     - -1.4
     - -0.8
     - -4.6
   * - fb edge
     - +5.5
     - +3.6
     - +11.7
     - -1.8
   * - Both edges together, beyond their sum
     - +1.3
     - +0.1
     - -0.7
     - +0.7
   * - Lock offset, loop drive
     - +2.2
     - -5.3
     - +11.9
     - +21.8

The edges now nearly cancel at tt and ss_hot and the pump is left as the largest part. Note that the
edge parts are taken against 100 ps ramps, whose shape differs from either buffer's, so only their sum
has a meaning for the loop.

The loop bench was then run at tt, ss_hot and ff_cold (``signoff sim``, extracted ring core, other
blocks schematic), first with the buffer alone and again once the pump's lock charge had been
recentred for the new drive (see the pump notes, "Lock charge centred on the testbench's own edges").
The loop's error holds one more part, the integral path still settling at the end of the 45 cycles.
C1 still falls by 43 to 52 uV a cycle at tt and ss_hot and sits 0.7 to 1.2 mV above the mean of vctrl,
so R carries about 20 nA into vctrl, which the pump removes with an equal net DN charge. That charge
over Icp is the "integral path" row. The lock offset is the offset run's matched cycle at the loop's
final vctrl.

.. list-table::
   :header-rows: 1

   * - Figure (ps)
     - tt
     - ss_hot
     - ff_cold
   * - Lock offset, feedback buffer
     - -2.7
     - -13.3
     - +6.7
   * - Integral path still settling
     - -6.9
     - -10.0
     - -2.0
   * - Not explained
     - 0.0
     - -0.5
     - -5.1
   * - Loop's static phase error, matched, feedback buffer
     - -9.7
     - -23.8
     - -0.3
   * - Lock offset, pump recentred
     - +2.2
     - -5.3
     - +11.9
   * - Integral path still settling
     - -6.7
     - -11.1
     - -2.7
   * - Not explained
     - +2.3
     - 0.0
     - -3.9
   * - Loop's static phase error, matched, pump recentred
     - -2.2
     - -16.4
     - +5.3
   * - Static phase error with the worst mismatch shift, pump recentred
     - 27.1
     - 39.3
     - 26.7

In the runs with the pump recentred the phase error of the last five cycles still moves by 0.45 to
0.95 ps a cycle towards the lock offset, so a longer run would settle nearer it. A copy of the ss_hot
offset deck with vctrl left on the loop filter instead of the source (hand run, schematic, feedback
buffer) gave 4.3 mV of ripple on vctrl and moved the offset by +2.4 ps, which is of the size of what
the table leaves unexplained. The loop runs took 681, 616 and 895 CPU s with the buffer alone and 745,
648 and 755 CPU s with the pump recentred (tt, ss_hot, ff_cold).

Window too narrow at ss_cold
----------------------------

At ss_cold ``win`` read high at 150 ps of skew either way. Sliding-skew runs by hand (schematic,
detector driven as in the loop, 8 ps a cycle) put the edge of the dlygate4sd3 strobe at 148 ps with
``fb`` late and 144 ps with ``ref`` late at ss_cold, against 197 and 199 ps at ss_hot, while the gate
chain stayed above 280 ps at both. The long-channel strobe is about 50 ps shorter at ss_cold than at
ss_hot.

Each dlygate4sd3 output now drives one inv_1 input besides its flip-flop, which delays both strobes by
about 32 ps at ss_cold and at ss_hot alike. In the same runs the long-strobe edge moved to 180 ps
(``fb`` late) and 176 ps (``ref`` late) at ss_cold and to 229 and 223 ps at ss_hot. Two and three
inv_1 loads gave 204 and 236 ps at ss_cold and 253 ps and more at ss_hot (``fb`` late), so one is
kept. The sliding
runs at tt and ff_cold started beyond the window edge and read no edge there. The detector testbench
gives ``win`` at 150 and 250 ps at every corner (see its page).
