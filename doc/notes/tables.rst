Sizing table failures
=====================

These failures were met while the table generator was brought up. Each is fixed in ``pigram/tables.py``.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - At tt the gm check failed for ``pfet_01v8`` at L = 0.50 and 1.00 um near a VGS of 0 V, with the
       swept slope far from the model's gm.
     - The current was read at the drain. Below threshold it was the 0.9 pA that ngspice's gmin
       (1e-12 S) passes across the reverse-biased drain junction, not channel current.
     - The current is read through a 0 V source at the source terminal, which sits at the bulk voltage.
   * - At ff_cold the generator stopped because the ``pfet_01v8`` current was zero at low VGS.
     - At -40 C the channel current of the longer pfets falls below the simulator's numerical floor
       (about 0.1 aA), where it reads 0 or a few 1e-20 A.
     - ``abstol`` is set to 1e-20 and rows below 10 fA are left out of the tables.
   * - The first FO4 run stopped with "the output edge is cut off by the end of the run".
     - The 20% and 80% levels were exchanged for the output edge, so the search looked for each crossing
       on the wrong side of the 50% point.
     - The levels follow the output direction, and ``test_inverter_delays_and_slews`` checks both slews
       against a waveform with a known answer.
   * - The first delay deck loaded the stage under test with one inverter instead of four.
     - Each stage carries its three dummy copies on its own input, and the stage after the one under test
       was a bare inverter. This was found by reading the deck before any delay was recorded.
     - The stage after the one under test also carries three dummy copies, so every output in the chain
       drives four inverters.
