Bench CPU time
==============

Every ngspice run is single-threaded. The figures below come from a CI run on a clean clone, on the
project's machine (8 cores), in which signoff ran the benches side by side. That run had three corners,
and its loop bench ran one sign of the step. The loop bench page gives the CPU of the bench with both
signs at all four corners, from design runs. The ring core is the extracted layout in every bench that holds it,
and the other blocks are schematics. The command benches print their own CPU, ngspice and OpenROAD
included. The deck benches (``bias``, ``pump``, ``filter`` and ``follower``) print none, so their CPU
is not recorded separately and is counted only in the total.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Work
   * - ``bands``
     - 209 s
     - 156 s
     - 285 s
     - 64 window-end points planned from 6 anchors a ring length, codes 0 and 15 at ``vmid`` in both
       ring lengths, one quadrature run
   * - ``loop``
     - 612 s
     - 612 s
     - 784 s
     - the model bench's block work, two probes, 45 reference cycles of the whole loop, and the offset
       run (one matched and ten mismatch samples of one lock cycle)
   * - ``model``
     - 251 s
     - 231 s
     - 301 s
     - the controller's search at vmid, the lock voltage and the tuning near it, 150 ns of the
       oscillator alone, the pump, detector and vctrl load runs, two lock-cycle runs for the spur, the
       impulse and noise runs of the jitter estimate, and the controller's cold lock in Icarus
   * - ``quadrature``, ten samples
     - 179 s
     - 140 s
     - 205 s
     - one band probe and about 15 ring periods at 100 steps a cycle in each sample (13 to 32 s a sample)
   * - ``logic``
     - 28 s
     -
     -
     - 34 cases of the controller against the model and the reset test, CPU of the simulator
   * - ``flow``
     - 292 s
     -
     -
     - the controller through the stock OpenROAD flow, one thread, from synthesis to the final report

The command benches took 71 CPU minutes. The planted faults of PIGRAM rerun the band bench and the
model bench at every corner and the logic bench once, and signoff took 326 s of wall time for them.
The ring core's configuration, with its DRC, LVS, extraction, ``core`` bench and two faults, took
about 20 s of wall time. The whole CI run, with the Python set-up, the pytest cases, the layout, every
bench and the faults, took 19 minutes 33 s of wall time and 93.7 CPU minutes (91.2 user, 2.5 system),
against the 150 CPU minutes that keep a two-core machine inside CI's 120 minutes. The same CPU on two
cores would take about 47 minutes of wall time.

``make crossings`` runs outside CI. It took 50.1 CPU minutes (61 minutes of wall time, one run at a
time) for nine benches at four crossings, before the detector and pump were redesigned for mismatch.

Design runs outside CI put the deck benches at 22 to 44 s a corner (``bias``), 29 to 63 s (``pump``),
26 to 33 s (``filter``) and 1.5 to 7 s a sample (``follower``), on a machine shared with other runs.
