Phase-frequency detector notes
==============================

These are the design failures met on the phase-frequency detector, each with its cause and its fix.
Every figure comes from a schematic simulation of sliding-skew decks run by hand, in which ``fb``
drifts against ``ref`` by 8 ps a cycle, so each window edge is known to about 8 ps.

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
