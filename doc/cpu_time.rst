Bench CPU time
==============

Every ngspice run is single-threaded. The figures below come from the CI run of d558b92 on a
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
     - 317 s
     - 200 s
     - 351 s
     - 312 s
     - 64 window-end points planned from 6 anchors a ring length, codes 0 and 15 at ``vmid`` in both
       ring lengths, one quadrature run
   * - ``loop``
     - 1,309 s
     - 1,125 s
     - 1,659 s
     - 1,634 s
     - the model bench's block work, two probes, two 45-cycle runs of the whole loop (feedback leading
       and REF leading, side by side), and the offset run (one matched and ten mismatch samples of one
       lock cycle, two at a time)
   * - ``model``
     - 315 s
     - 303 s
     - 421 s
     - 354 s
     - the controller's search at vmid, the lock voltage and the tuning near it, 150 ns of the
       oscillator alone, the pump, detector and vctrl load runs, two lock-cycle runs for the spur, the
       impulse and noise runs of the jitter estimate, and the controller's cold lock in Icarus
   * - ``quadrature``, ten samples
     - 244 s
     - 182 s
     - 217 s
     - 227 s
     - two band probes and about 15 ring periods at 100 steps a cycle in each sample
   * - ``flow``
     - 337 s
     -
     -
     -
     - the controller through the stock OpenROAD flow, from synthesis to the final report (one thread in this run)

The loop bench is 5,726 CPU s of the run, nearly half of it. The planted faults of PIGRAM rerun the
model bench at every corner and the logic bench once, and signoff took 431 s of wall time for them. The
whole CI run, with the Python set-up, the pytest cases, the layout, every bench and the faults, took 32
minutes 48 s of wall time and 204.8 CPU minutes (201.1 user, 3.7 system). Both are over the budget of 150
CPU minutes and 30 minutes, and the open list says so. A second clean-clone run on 2bdab4f, whose
changes after d558b92 are documents only, gave the same figures in 228.6 CPU minutes (224.7 user, 3.9
system) and 34 minutes 51 s, so the same work moves by more than a tenth between runs on this machine.

The run of 723efb6 took 175.5 CPU minutes and 26 minutes 54 s. Since then the loop bench moves its first
preset by the static chord, so two probes reach the preset where three were needed, its repeat runs
start at source stepping where the first probe needed it, and the model bench runs its three kick points
in one process. A repeated tt probe deck took 24.8 against 43.6 CPU s with the option, and a loop bench
at tt on 5e30acb took 966 CPU s against 1,171 s in the run of 723efb6, on a machine shared with other
runs. The CI run of d558b92 still rose, because every bench took more CPU than before: the bands bench
1,179 against 882 s and the flow, whose code did not change, 337 against 279 s. Every corner took two
probes. The loop's decks now steer the hold follower with a ``.nodeset``, and with it gmin stepping
solves the tt deck, so only ss_cold's repeats skip to source stepping. At ss_cold one lock-offset
sample also spent its 3 minutes in ngspice's transient operating point before its second start. The loop bench's two 45-cycle runs (about 1,800 CPU s
a corner at ff_cold and ss_cold) are where the budget must be found.

``make crossings`` runs outside CI. On f316741 it took 43.1 CPU minutes for nine benches at the three
crossings, run as four processes side by side (see the crossings page).

Design runs outside CI put the deck benches at 22 to 44 s a corner (``bias``), 29 to 63 s (``pump``),
26 to 33 s (``filter``) and 1.5 to 7 s a sample (``follower``), on a machine shared with other runs.
