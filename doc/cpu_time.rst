Bench CPU time
==============

Every ngspice run is single-threaded. The figures below come from the CI run of this revision on a clean
clone, on the project's machine (8 cores), in which signoff ran the benches side by side. The ring core
is the extracted layout in every bench that holds it, and the other blocks are schematics. The command
benches print their own CPU, ngspice included. The deck benches (``bias``, ``pump``, ``filter`` and
``follower``) print none, so their CPU is not recorded separately and is counted only in the total.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Work
   * - ``bands``
     - 175 s
     - 117 s
     - 226 s
     - 64 window-end points planned from 6 anchors a ring length, one quadrature run
   * - ``loop``
     - 492 s
     - 423 s
     - 523 s
     - the model bench's block work, two probes and 45 reference cycles of the whole loop
   * - ``model``
     - 199 s
     - 179 s
     - 258 s
     - the controller's search at vmid, the lock voltage and the tuning near it, 150 ns of the
       oscillator alone, the pump, detector and vctrl load runs, the impulse and noise runs of the
       jitter estimate, and the controller's cold lock in Icarus
   * - ``quadrature``, ten samples
     - 171 s
     - 137 s
     - 165 s
     - one band probe and about 15 ring periods at 100 steps a cycle in each sample (12 to 24 s a sample)
   * - ``logic``
     - 23 s
     -
     -
     - 33 cases of the controller against the model and the reset test, CPU of the simulator

The command benches took 51 CPU minutes. The planted faults of PIGRAM rerun the band bench and the
model bench at every corner and the logic bench once, and signoff took 270 s of wall time for them.
The ring core's configuration, with its DRC, LVS, extraction, ``core`` bench and two faults, took
about 20 s of wall time. The whole CI run, with the Python set-up, the pytest cases, the layout, every
bench and the faults, took 14 minutes 10 s of wall time and 70.9 CPU minutes (69.0 user, 1.9 system),
against the 150 CPU minutes that keep a two-core machine inside CI's 120 minutes. The same CPU on two
cores would take about 36 minutes of wall time.

Design runs outside CI put the deck benches at 22 to 44 s a corner (``bias``), 29 to 63 s (``pump``),
26 to 33 s (``filter``) and 1.5 to 7 s a sample (``follower``), on a machine shared with other runs.
