Bench CPU time
==============

Every ngspice run is single-threaded. The figures below come from the CI run of this revision on a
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
     - 230 s
     - 138 s
     - 275 s
     - 239 s
     - 64 window-end points planned from 6 anchors a ring length, codes 0 and 15 at ``vmid`` in both
       ring lengths, one quadrature run
   * - ``loop``
     - 1,171 s
     - 990 s
     - 1,529 s
     - 1,479 s
     - the model bench's block work, up to three probes, two 45-cycle runs of the whole loop (feedback
       leading and REF leading, side by side), and the offset run (one matched and ten mismatch samples
       of one lock cycle, two at a time)
   * - ``model``
     - 268 s
     - 244 s
     - 390 s
     - 345 s
     - the controller's search at vmid, the lock voltage and the tuning near it, 150 ns of the
       oscillator alone, the pump, detector and vctrl load runs, two lock-cycle runs for the spur, the
       impulse and noise runs of the jitter estimate, and the controller's cold lock in Icarus
   * - ``quadrature``, ten samples
     - 233 s
     - 187 s
     - 195 s
     - 200 s
     - one band probe and about 15 ring periods at 100 steps a cycle in each sample
   * - ``flow``
     - 279 s
     -
     -
     -
     - the controller through the stock OpenROAD flow, one thread, from synthesis to the final report

The loop bench is 5,169 CPU s of the run, half of it, because the second sign of the step doubled its
whole-loop runs and ss_cold added a fourth corner. The planted faults of PIGRAM rerun the model bench
at every corner and the logic bench once, and signoff took 309 s of wall time for them. The whole CI
run, with the Python set-up, the pytest cases, the layout, every bench and the faults, took 26 minutes
54 s of wall time and 175.5 CPU minutes (172.2 user, 3.4 system). That is over the 150 CPU minutes that keep
a two-core machine inside CI's 120 minutes, and the open list says so. The same CPU on two cores would
take about 88 minutes. The loop bench's probes (three at tt and ss_hot) and its block work, which
repeats the model bench's, are the first places to cut.

``make crossings`` runs outside CI. It took 50.1 CPU minutes (61 minutes of wall time, one run at a
time) for nine benches at four crossings, before the detector and pump were redesigned for mismatch.

Design runs outside CI put the deck benches at 22 to 44 s a corner (``bias``), 29 to 63 s (``pump``),
26 to 33 s (``filter``) and 1.5 to 7 s a sample (``follower``), on a machine shared with other runs.
