Bench CPU time
==============

Every ngspice run here is single-threaded. The figures come from the CI run of this revision on the
project's machine (8 cores), in which the six bench runs of the sign-off went side by side, and from
single band points timed by hand. All runs are of the schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - CPU time
     - Work
   * - One band point, four-stage ring
     - tt
     - about 7.5 s
     - about 6 periods at 50 steps a cycle, in a shared ngspice process
   * - One band point, fourteen-stage ring
     - tt
     - about 12 s
     - as above
   * - ``bands`` bench, whole
     - tt
     - 988 s
     - 96 band points, reruns and one quadrature run
   * - ``bands`` bench, whole
     - ss_hot
     - 960 s
     - as above
   * - ``bands`` bench, whole
     - ff_cold
     - 2,311 s
     - as above, with more points rerun at a finer step
   * - ``loop`` bench, whole
     - tt
     - 1,403 s
     - three tuning sweeps, a probe run and 475 ns of the whole loop (about 40,000 steps)
   * - ``loop`` bench, whole
     - ff_cold
     - 1,873 s
     - as above

The whole-loop run stays under 30 minutes a corner, so the loop rows come from the whole transistor
loop and the two-run fallback of the specification is not used. The band bench at ff_cold takes about
32 to 39 minutes and sets the length of the sign-off run. A CI run on a clean clone took 1,931 s
(32 minutes) of wall time, of which the spec check took 1,903 s, against the aim of 30 minutes. With
other simulations running beside it, the same run took about 41 minutes. The plan's estimate of 300 steps a band
point was low, because each point also runs the eight buffers and the sub-ring, and the four-stage
ring is nearly sinusoidal at its small swing.
