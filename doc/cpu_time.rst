Bench CPU time
==============

Every ngspice run is single-threaded. The figures below come from the CI run of this revision on a clean
clone, on the project's machine (8 cores), in which signoff ran the benches side by side while another
simulation used two of the cores. The ring core is the extracted layout in every bench that holds it,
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
     - 238 s
     - 169 s
     - 321 s
     - 64 window-end points planned from 6 anchors a ring length, codes 0 and 15 at ``vmid`` in both
       ring lengths, one quadrature run
   * - ``loop``
     - 608 s
     - 546 s
     - 757 s
     - the model bench's block work, two probes, 45 reference cycles of the whole loop, and the offset
       run (one matched and ten mismatch samples of one lock cycle)
   * - ``model``
     - 279 s
     - 248 s
     - 329 s
     - the controller's search at vmid, the lock voltage and the tuning near it, 150 ns of the
       oscillator alone, the pump, detector and vctrl load runs, two lock-cycle runs for the spur, the
       impulse and noise runs of the jitter estimate, and the controller's cold lock in Icarus
   * - ``quadrature``, ten samples
     - 227 s
     - 164 s
     - 184 s
     - one band probe and about 15 ring periods at 100 steps a cycle in each sample (14 to 31 s a sample)
   * - ``logic``
     - 25 s
     -
     -
     - 34 cases of the controller against the model and the reset test, CPU of the simulator
   * - ``flow``
     - 281 s
     -
     -
     - the controller through the stock OpenROAD flow, one thread, from synthesis to the final report

The command benches took 73 CPU minutes. The planted faults of PIGRAM rerun the band bench and the
model bench at every corner and the logic bench once, and signoff took 285 s of wall time for them.
The ring core's configuration, with its DRC, LVS, extraction, ``core`` bench and two faults, took
about 20 s of wall time. The whole CI run, with the Python set-up, the pytest cases, the layout, every
bench and the faults, took 20 minutes 53 s of wall time and 94.1 CPU minutes (91.7 user, 2.4 system),
against the 150 CPU minutes that keep a two-core machine inside CI's 120 minutes. The same CPU on two
cores would take about 47 minutes of wall time.

``make crossings`` runs outside CI. It took 50.1 CPU minutes (61 minutes of wall time, one run at a
time) for nine benches at four crossings, before the detector and pump were redesigned for mismatch.

Design runs outside CI put the deck benches at 22 to 44 s a corner (``bias``), 29 to 63 s (``pump``),
26 to 33 s (``filter``) and 1.5 to 7 s a sample (``follower``), on a machine shared with other runs.
