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
