Bench CPU time
==============

Every ngspice run is single-threaded. The figures below come from the CI run of d58143e on a
clean clone, on the project's machine (8 cores), in which signoff ran the benches
side by side at tt, ss_hot, ff_cold and ss_cold. The ring core is the extracted layout in every bench
that holds it, and the other blocks are schematics. The command benches print their own CPU, ngspice
and OpenROAD included. The deck benches (``bias``, ``pump``, ``filter`` and ``follower``) print none, so
their CPU is counted only in the total.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - Work
   * - ``bands``
     - 209 s
     - 149 s
     - 262 s
     - 224 s
     - 64 window-end points planned from 6 anchors a ring length, codes 0 and 15 at ``vmid`` in both
       ring lengths, one quadrature run, one ngspice session a ring length
   * - ``loop``
     - 1,049 s
     - 961 s
     - 1,389 s
     - 1,458 s
     - the model bench's block work, two probes, two 45-cycle runs of the whole loop (feedback leading
       and REF leading, side by side), and the offset run (one matched and ten mismatch samples of one
       lock cycle, two at a time)
   * - ``model``
     - 237 s
     - 240 s
     - 292 s
     - 291 s
     - the controller's search at vmid, the lock voltage and the tuning near it, 150 ns of the
       oscillator alone, the pump and vctrl load runs, two lock-cycle runs for the reset delay and the
       spur, the impulse and noise runs of the jitter estimate, and the controller's cold lock in Icarus,
       at most two ngspice processes at a time
   * - ``quadrature``, ten samples
     - 203 s
     - 149 s
     - 161 s
     - 157 s
     - two band probes and about 15 ring periods at 100 steps a cycle in each sample, in one session
   * - ``flow``
     - 392 s
     -
     -
     -
     - the controller through the stock OpenROAD flow with four threads, from synthesis to the final
       report
   * - ``logic``
     - 48 s
     -
     -
     -
     - the reset test and the 40 cases of the closed-loop bench in Icarus

The whole CI run, with the Python set-up, the pytest cases, the layout, every bench and the faults, took
22 minutes 44 s of wall time and 161.4 CPU minutes (159.9 user, 1.6 system). That is inside the 30
minutes of wall time and over the budget of 150 CPU minutes. The spec check of PIGRAM took 1,164 s of
wall time and its faults 154 s, in which the model bench ran again at every corner for the planted
filter resistor (180, 172, 200 and 195 CPU s) and the logic bench for the planted search bit (46 s). The
loop bench is 4,857 CPU s of the run, half of it.

The run of 4f323fa took 233.9 CPU minutes (231.8 user, 2.1 system) and 33 minutes 12 s, over both the
budget and the 30 minutes of wall time. Its rows gave the same figures as the run of d58143e, and its
only added work is the bias bench's power-up run, about 3 s a corner. The loop bench took 6,838 CPU s
(1,461, 1,303, 2,008 and 2,067 s at tt, ss_hot, ff_cold and ss_cold), the band bench 1,413 s, the model
bench 1,595 s, and the model bench under the planted filter resistor 302 to 346 s a corner, 1.4 to 1.7
times the run of d58143e for the same work.

The run of 42df2f1 took 212.8 CPU minutes (210.8 user, 2.0 system) and 29 minutes 53 s, over the
budget and inside the 30 minutes of wall time. Its lock-offset decks bound their operating point by
Newton iterations instead of a 3-minute limit, and gave the same rows, the static phase errors within
0.07 ps. The loop bench took 6,251 CPU s (1,439, 1,290, 1,893 and 1,630 s at tt, ss_hot, ff_cold and
ss_cold), the band bench 1,257 s and the model bench 1,370 s.

The run of b3973a7 took 360.7 CPU minutes (356.4 user, 4.3 system) and 49 minutes 59 s. It added the
``training`` bench, the whole transistor loop in the 200 MHz mode for two runs of 120 REF cycles a corner
(loop bench page, The 200 MHz mode), which took 8,820 CPU s (2,218, 1,856, 2,487 and 2,259 s at tt,
ss_hot, ff_cold and ss_cold). Each of its runs covers 136 REF periods (the 160 ns preset and 120 cycles)
against 47 in the 800 MHz loop runs, and takes 32,363 to 40,593 time points (240 to 300 a period) against
19,916 to 27,298 (420 to 580 a period). signoff started the ``training`` corners after the
``loop`` corners, so the two benches ran one after the other and set the wall time. The loop bench's
replay of the controller adds a second per run, and it took 5,999 CPU s (1,277, 1,162, 2,048 and
1,512 s). The other benches did the same work as in the run of 52dd69f.

In the next CI run, of 35537ea, signoff ran the ``training`` corners beside the ``loop`` corners, each
with two ngspice processes, and the ff_cold loop bench was still in its offset run when its time-out of
30 minutes ended it (1,832 CPU s at the end of its loop runs), so that run failed. The loop bench's
time-out is now 45 minutes and the training bench's 60. They guard against a hung run only, and the
work of each corner is unchanged.

The run of 52dd69f took 221.9 CPU minutes (218.5 user, 3.3 system) and 31 minutes 41 s, over both the
budget and the 30 minutes of wall time. It added three pieces of work. The model bench runs the
oscillator 200 ns past its step instead of 50 ns and an AC run of the loaded vctrl node (model page,
Loop from measured responses), and took 1,610 CPU s (362, 372, 455 and 421 s a corner) against 1,370,
and 290 to 327 s a corner under the planted filter resistor, whose fault stage took 247 s of wall time.
The loop bench solves its deck once with the ring disabled before each probe (loop bench page), and
took 6,277 CPU s (1,458, 1,308, 1,919 and 1,593 s) against 6,251. Its probes cost 121, 87, 209 and
165 s a corner, and at ss_cold each ring-off run falls to ngspice's transient search. The band bench
took 1,276 s and the quadrature bench 884 s. The run of 9a103d1 before it, whose ring-off runs at
ss_cold and ff_cold went through every stepping, took 221.5 CPU minutes and 32 minutes 21 s.

The run of e91b1d5 took 143.7 CPU minutes and 21 minutes 16 s, with the same figures in every row but
the flow's. Of the 17.7 minutes more, the work added since then is the logic bench's six cases on the
loops of the drift runs, about 23 s in the bench and again under the search-bit fault, and the flow,
whose controller gained 44 cells, took 392 s against 303. Every analog bench did the same work and took
10 to 20% more CPU (the loop bench 4,857 s against 4,300, the model bench 1,059 s against 897), which is
the machine. Machine load moves these
figures by more than a tenth between runs: two clean-clone runs of d558b92 and 2bdab4f, with the same
code, took 204.8 and 228.6 CPU minutes, and one of a30ae2f, whose code differed from e91b1d5 only in one
helper, took 133.2.

Against the run of d558b92 (204.8 CPU minutes, 32 minutes 48 s) the following changed. The loop bench
starts every repeat of its deck at the first probe's solution, and its loop runs skip gmin stepping once
a probe needed source stepping, so the tt repeats solve their operating point in 57 Newton iterations
against 5,221 and the ff_cold loop runs in about 1,700 against 5,768 (loop bench page). The model bench
reads the reset delay from its aligned lock cycle instead of a detector run of its own, runs the
oscillator and lock cycles with KLU, starts the pump ramp and the held-ring noise runs at known bias
levels, and runs two processes side by side (model bench page). The band and quadrature benches load
each deck once into an ngspice session and keep only the probed vectors (ring and buffer bench pages).
The flow routes with four threads, which gives the same DEF. Same-machine design runs put these changes
at 6 to 12% of the band bench, 19 to 25% of the quadrature bench and 14 to 31% of the model bench. The
rest of the fall is the machine: the same loop bench at ss_cold took 1,159 CPU s in a design run with
about five ngspice processes on the machine against 1,634 s in the run of d558b92, with the same time
points and iterations. Eight concurrent copies of one loop deck took about 1.4 times the CPU of one copy
beside four other processes.

``make crossings`` runs outside CI. On f316741 it took 43.1 CPU minutes for nine benches at the three
crossings, run as four processes side by side (see the crossings page). ``make drift`` runs outside CI
too. On 7be57dc it took 53.2 CPU minutes for the tuning bench and 23.7 for the model bench at the six
ends of the temperature range (ring bench page, Temperature drift).

Design runs outside CI put the deck benches at 22 to 44 s a corner (``bias``), 29 to 63 s (``pump``),
26 to 33 s (``filter``) and 1.5 to 7 s a sample (``follower``), on a machine shared with other runs.
