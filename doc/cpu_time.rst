Bench CPU time
==============

Every ngspice run is single-threaded. The figures below come from the CI run of e91b1d5 on a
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
     - 194 s
     - 111 s
     - 244 s
     - 214 s
     - 64 window-end points planned from 6 anchors a ring length, codes 0 and 15 at ``vmid`` in both
       ring lengths, one quadrature run, one ngspice session a ring length
   * - ``loop``
     - 914 s
     - 830 s
     - 1,220 s
     - 1,336 s
     - the model bench's block work, two probes, two 45-cycle runs of the whole loop (feedback leading
       and REF leading, side by side), and the offset run (one matched and ten mismatch samples of one
       lock cycle, two at a time)
   * - ``model``
     - 213 s
     - 213 s
     - 242 s
     - 229 s
     - the controller's search at vmid, the lock voltage and the tuning near it, 150 ns of the
       oscillator alone, the pump and vctrl load runs, two lock-cycle runs for the reset delay and the
       spur, the impulse and noise runs of the jitter estimate, and the controller's cold lock in Icarus,
       at most two ngspice processes at a time
   * - ``quadrature``, ten samples
     - 159 s
     - 125 s
     - 148 s
     - 153 s
     - two band probes and about 15 ring periods at 100 steps a cycle in each sample, in one session
   * - ``flow``
     - 303 s
     -
     -
     -
     - the controller through the stock OpenROAD flow with four threads, from synthesis to the final
       report

The whole CI run, with the Python set-up, the pytest cases, the layout, every bench and the faults, took
21 minutes 16 s of wall time and 143.7 CPU minutes (141.1 user, 2.5 system), inside the budget of 150 CPU
minutes and 30 minutes. The spec check of PIGRAM took 1,075 s of wall time and its faults 145 s, in
which the model bench ran again at every corner for the planted filter resistor (172, 162, 188 and 186
CPU s). The loop bench is 4,300 CPU s of the run, half of it. Machine load moves these figures by more
than a tenth between runs (two clean-clone runs of d558b92 and 2bdab4f, with the same code, took 204.8
and 228.6 CPU minutes), so the margin of this run to the budget is smaller than the spread. A second clean-clone run on a30ae2f,
whose code change after e91b1d5 only reads the operating-point notes through one helper, gave the same
figures in 133.2 CPU minutes (130.6 user, 2.5 system) and 19 minutes 17 s.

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
beside four other processes. At ss_cold one lock-offset sample still spends its 3 minutes in ngspice's
transient operating point before its second start.

``make crossings`` runs outside CI. On f316741 it took 43.1 CPU minutes for nine benches at the three
crossings, run as four processes side by side (see the crossings page).

Design runs outside CI put the deck benches at 22 to 44 s a corner (``bias``), 29 to 63 s (``pump``),
26 to 33 s (``filter``) and 1.5 to 7 s a sample (``follower``), on a machine shared with other runs.
