Buffer design failures
======================

These failures were met while the ring buffer, the reference buffer and their testbench were designed.
Every figure is from schematic simulation, at tt unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The first ring-buffer delays printed empty, and ngspice reported "no such vector as
       'v(inpa,inna)'".
     - The ``when`` form of ``meas`` in a control block does not take the two-node notation
       ``v(a,b)``.
     - The input crossing is found with ``when v(inp)=v(inn)``.
   * - The falling output edge read -1006 ps at ss_hot.
     - The 90% and 10% crossings were both searched from 10 ns, so the 10% crossing of the previous
       edge was taken.
     - The second level of each edge is searched from the time of the first.
   * - With 0.6 um PMOS mirrors, 0.42 um NMOS mirrors, a 30 um tail resistor and a 1.5/0.75 um
       driver, the duty cycle at
       1.2 GHz was 50.0% at tt but 52.7% at ss_hot and 48.1% at ff_cold.
     - The path through two mirrors and the path through one shift against each other with process and
       temperature, and the narrower mirrors left the cross-coupled pair too little margin to even them.
     - The mirrors went back to 1 um PMOS and 0.5 um NMOS, which hold the duty cycle within 49.8% to
       50.6% over the three corners.
   * - A 4/1.5 um driver moved the duty cycle to 52 to 53% at every corner and raised the power to
       261 uW.
     - The falling output follows the rising edge of ``x``, which the 0.84 um PMOS of the first
       inverter drives into the larger gate, so the falling delay exceeded the rising delay by 27 ps.
     - The driver is 2.5/1.25 um, which gives 105 to 187 ps edges into 30 fF at 240 uW.
   * - With the 0.6 um mirrors, a cross-coupled pair at L = 0.5 um gave a duty cycle of 52.6 to 53.6% at tt.
     - The longer devices add gate load to ``x`` and ``y`` while pulling them less, so the pair slowed
       the edges without evening them.
     - The pair is at the minimum size (0.42 um wide, L = 0.15 um).
   * - With the 0.6 um mirrors and no cross-coupled pair the duty cycle was 51.2 to 51.5% at tt.
     - The rising and falling edges of ``out`` pass through unequal mirror paths.
     - The pair is kept, at the cost of about 45 ps of delay.
   * - At ss, 1.71 V and -40 C the duty cycle is 57.0% at 1.2 GHz and 55.7% at 1.0 GHz with the low
       common mode. At 800 MHz it is 51.7%.
     - The falling delay grows more than the rising delay in the cold slow corner.
     - Not mended. The requirement of 50 +- 3% is at 800 MHz, where it holds, and this case is listed.
