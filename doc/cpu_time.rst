Bench CPU time
==============

Every ngspice run is single-threaded. The figures below come from the CI run of this revision on a clean
clone, on the project's machine (8 cores), in which signoff ran the benches side by side. All runs are
of the schematic. The command benches print their own CPU, ngspice included. The deck benches (``bias``,
``pump``, ``filter`` and ``follower``) print none, so their CPU is not recorded separately and is
counted only in the total.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Work
   * - ``bands``
     - 235 s
     - 121 s
     - 206 s
     - 64 window-end points planned from 6 anchors a ring length, one quadrature run
   * - ``loop``
     - 700 s
     - 591 s
     - 715 s
     - the model bench's block work, two probes and 45 reference cycles of the whole loop (about 24,000
       to 26,000 time points)
   * - ``model``
     - 175 s
     - 153 s
     - 152 s
     - the controller's search at vmid, the lock voltage and the tuning near it, 150 ns of the
       oscillator alone, the pump, detector and vctrl load runs, and the controller's cold lock in Icarus
   * - ``quadrature``, ten samples
     - 155 s
     - 144 s
     - 186 s
     - one band probe and about 15 ring periods at 100 steps a cycle in each sample (11 to 24 s a sample)
   * - ``logic``
     - 32 s
     -
     -
     - 33 cases of the controller against the model and the reset test, CPU of the simulator

The command benches took 59 CPU minutes. The planted faults rerun the band bench and the model bench at
every corner and the logic bench once, and signoff took 353 s of wall time for them. The whole CI run,
with the Python set-up, the pytest cases, every bench and the faults, took 18 minutes 35 s of wall time
and 87.8 CPU minutes (85.8 user, 1.9 system), against the 150 CPU minutes that keep a two-core machine
inside CI's 120 minutes. The same CPU on two cores would take about 44 minutes of wall time.

Design runs outside CI put the deck benches at 22 to 44 s a corner (``bias``), 29 to 63 s (``pump``),
26 to 33 s (``filter``) and 1.5 to 7 s a sample (``follower``), on a machine shared with other runs.
