Buffer design failures
======================

These failures were met while the ring buffer, the reference buffer and their testbenches were designed.
Every figure is from schematic simulation, at tt unless a corner is named. The rows up to the cold slow
crossing belong to the first buffer (an NMOS pair into mirrored push-pull branches). The next rows
belong to the redesign for mismatch, and the last table to the replica-biased buffer that replaced the
self-biased inverters for ss_cold. Figures named a design run come from scratch decks that drove 12 to
48 buffers with mismatch from one 800 MHz source of 0.22 V peak to peak on each side through 1 kOhm, and
from copies of the quadrature bench deck with one buffer netlist swapped in. The design runs of the
replica-biased buffer used seed 1, or seeds 1 to 4 where more seeds are named, and a common mode of
vdd - 0.15 V. Because the kit draws each device's mismatch in netlist order, a cell with one device more
draws other shifts, and a spread from one seed of 48 buffers varies by up to 30% between seeds. A group
run gives the kit's mismatch to one group of devices only, through a wrapper subcircuit that sets
``MC_MM_SWITCH`` to 0 for every other device.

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
   * - The first buffer left a clock buffer stuck in both of two mismatch samples of the quadrature
       bench at tt (``clk0`` in one, ``clk180`` in the other), as the design review (L2) found with
       sine drive. In a design run its delay spread was 118 ps rms with 4 of 12 buffers stuck.
     - At 800 MHz the ring swings 0.22 V peak to peak on each side, not 0.6 V, so its differential
       slope is only 1.1 V/ns. The 0.5/0.15 um NMOS mirrors (44 mV of threshold spread) and the
       high-impedance push-pull nodes turn small current errors into large shifts of the output level.
     - Redesigned, see the rows below. The quadrature bench now runs the ring with its buffers and ten
       mismatch samples at every corner.
   * - A buffer of one 3/0.5 um preamplifier in front of the old mirrored stage, with 1.5/0.3 um PMOS and
       0.75/0.3 um NMOS mirrors, still had 64 ps rms of delay spread in a design run. With a second
       preamplifier and mirrors twice as large it had 67 ps.
     - A design run with one device group at a time showed the mirrors at 33 and 40 ps. Their current
       error is the mirror's gm/ID times its threshold spread (15 to 20%), and it sets how long the
       high-impedance output node takes to slew to the inverter threshold.
     - The mirrored stage was dropped. Only resistor-loaded pairs, coupling capacitors and inverters are
       left in the timing path.
   * - Source followers that shifted the preamplifier output down to a fixed inverter threshold gave
       60 ps rms in a design run and a stuck output at ss_hot.
     - The inverter compares one side against a fixed level, and the preamplifiers' offset, amplified
       about 20 times at DC, moves that side's level by some 50 mV.
     - The level is removed by 18 fF coupling capacitors, so each inverter sees only the swing.
   * - With 50 fF coupling capacitors and a 150 kOhm self-bias, some clocks started to switch only
       6.6 ns after the ring's start kick, and the band bench's probe at ss_hot saw 2 edges of
       ``clk0``.
     - The kick drives the preamplifiers to one side, and the coupling capacitors hold that level until
       the self-bias recharges them, with a time constant of about 8 ns.
     - 18 fF and 40 kOhm. The phases settle within 0.1 degree in 8 ring periods at ss_hot, and the
       quadrature bench settles 8 periods before it measures.
   * - Without a latch between ``x`` and ``y`` the duty cycle at 800 MHz was 55 to 60%. A latch of
       minimum length (0.42/0.15 um) held ``x`` at one level, so ``out`` never switched.
     - Each self-biased inverter holds its input at the mean of its own output, which moves its duty
       cycle by the distance from its trip point (0.78 V at tt) to vdd/2. A strong latch outweighs an
       inverter that is driven by only 0.1 to 0.2 V.
     - A weak latch, 0.42/0.5 um. The duty cycle is 52.1 to 52.5% at 800 MHz over the corners
       (``buffers`` bench).
   * - With a 3/0.5 um input pair the ring ran at 795 MHz at code 15 and 1.2 V at ss_hot (50 fF
       coupling capacitors) and at 836 MHz (18 fF), against 963 MHz with a 1/0.3 um pair. The
       specification asks for 800 MHz.
     - Every ring output drives two buffer inputs, and their gate capacitance adds to the stage load.
     - The coupling capacitors remove the input pair's offset as well, so it went back to 1/0.3 um
       (2.2 fF). The delay spread in a design run was 6.9 ps rms, against 7.0 with 3/0.5 um.
   * - The clocks were 7.1 to 8.4 degrees from quadrature in the worst of ten samples at each corner
       (``quadrature`` bench).
     - The latch holds ``x`` near 50% duty, so the self-bias holds the inverter input at the mean of
       ``x`` instead of at the trip point, and the trip-point spread of the self-biased inverters
       (about 1.2 ps per mV) is not removed. A design run with only the inverters' mismatch gave 3.5 and
       7.2 degrees in two samples. The second preamplifier (2/0.5 um at 17 uA) also swung ``qa`` only
       0.2 V peak to peak at 800 MHz, so the inverter inputs moved at 0.7 V/ns.
     - Partly mended. Biasing the inputs from a replica inverter instead of from ``x`` put the trip point
       in the middle of the swing and fixed the edges at 200 MHz, but left too little swing at 800 MHz to
       turn the latch over, so every output stuck. A larger 4/0.6 um NMOS in the inverters cut the error
       by about 30% but delayed the start at ss_hot enough that the band bench read ``clk0`` 7% high.
       The second preamplifier now runs at 50 uA (2/0.3 um, 20 kOhm loads), so ``qa`` swings 0.53 V,
       and the inverter NMOS is 3/0.6 um at the strength of the old 2/0.3 um. The worst sample is now
       4.35, 4.88 and 5.48 degrees at tt, ss_hot and ff_cold, still above 4.
   * - At 200 MHz, and in the fourteen-stage ring below about 190 MHz at tt and at every band at
       ff_cold, the rising edge of ``out`` comes early and is not set by the input.
     - Between slow input edges the self-bias pulls the inverter input back across its trip point.
     - Not mended. There is still one rising edge per period, so the divider and the band search count
       correctly. The fix above (a replica-biased input with more swing) would also mend this. With the
       stronger second preamplifier the rising edge at tt leads the ring by 22 degrees at 229 MHz, where
       it used to follow it.
   * - A differential comparator after the coupling (a 4/0.5 um NMOS pair with its inputs biased
       through two 30 kOhm resistors from one divider, a PMOS mirror into the output driver) gave 7 to
       70 ps rms of delay spread in design runs, and 5.8 to 6.5 ps at best with 360 to 400 uW a
       buffer, against 6.4 to 7.8 ps at 259 uW for the self-biased inverters.
     - The mirror output slews about 0.9 V at the tail current before it reaches the driver's trip
       point, so any mismatch of the mirror or tail current moves the edge by its share of that slew
       time (an 8/0.5 um mirror gave 7 ps, a 1.5/0.3 um one 4 ps). A short tail resistor (1.5% spread)
       added 2.6 ps. The preamplifiers must then swing the comparator input hard, and once they limit,
       their own offset shifts the edges and the coupling no longer removes it. The rising and falling
       edges moved apart (correlation -0.9), the mark of an offset and not of a delay.
     - Dropped. The self-biased inverters were kept with a stronger second preamplifier (row above).
   * - Ten fixed-seed samples of one comparator buffer gave a worst sample of 4.29 degrees at tt. The
       same circuit with one more device (a MIM capacitor from ``vss`` to ``vss``) gave 7.13.
     - The kit draws each device's mismatch in netlist order, so a device added to the buffer shifts the
       draws of every later device. The worst of ten samples follows the draws more than the design.
     - Candidates are compared in design runs of 48 buffers with mismatch and on the spread of each
       spacing over the ten samples. The kept cell has the same devices in the same order as before, so
       its quadrature figures use the same draws as the previous cell's.
   * - In the fourteen-stage ring ``clk0`` ran at 3.0 times the ring at ff_cold (code 0, 0.5 V), and the
       band bench read ``clk0_error_pct`` as 209.8 at ff_cold.
     - The latch on ``x`` and ``y`` sat inside the 40 kOhm self-bias loop. Hysteresis inside a
       negative feedback loop makes a relaxation oscillator, here free-running near 290 MHz at ff_cold.
       At 800 MHz the input locks it, but between slow ring edges the self-bias pulls ``ga`` across
       the trip point and the cell switches on its own.
     - Open. Moving the latch behind a second pair of inverters (rows below) made the self-biased
       stage linear, resting at its own trip point, and in a scratch deck of ``vco`` at ff_cold, code 0
       and 0.5 V, ``clk0`` then followed the ring at a ratio of 0.9985. That cell lost too much
       quadrature (last row) and was not kept.
   * - Inputs biased from a replica inverter through 40 kOhm, with the latch on ``x`` and ``y`` kept at
       0.42/0.5 um or weakened to 0.42/1, 0.42/2 and 0.42/4 um, left 7 to 20 of 24 buffers stuck at
       800 MHz in design runs with mismatch.
     - The large inverters have a gain of only about 2.5 at 800 MHz, so ``x`` swung 0.61 to 1.25 V
       and never turned the latch over. The old cell switched only because its self-bias ramp helped
       each edge along.
     - Dropped. The fourteen-stage edges were right with it (ratio 0.9988 at ff_cold).
   * - A 4 to 9 fF MIM capacitor from ``x`` to ``ga`` with the replica bias left 23 of 24 buffers stuck.
       The same capacitor in series with 40 or 80 kOhm gave 23 to 132 ps rms of delay spread.
     - A capacitor feeds the edge back at once and opposes it. The bounded charge that keeps the slow
       edges right is too small to help the 800 MHz edges, and a larger one crosses the trip point
       again.
     - Dropped.
   * - A second pair of inverters behind replica-biased inverters left 18 of 24 buffers stuck.
     - The replica stage has its full DC gain of 20 to 40, so the few millivolts between the replica's
       trip point and each inverter's moved ``x`` by more than its 800 MHz swing.
     - The first inverters keep their own self-bias, which holds their DC gain near one.
   * - With a second pair of 4/0.15 um PMOS and 1.2/0.3 um NMOS, ``clk0`` rose 2.2 ns before the ring
       in the fourteen-stage ring at ff_cold, although there was one edge per period.
     - Between slow edges ``x`` rests at the trip point of the first inverter, 0.81 V at ff_cold, and
       the faster pair tripped some 60 mV lower, so it turned the latch over at rest.
     - The second pair is the first scaled by 0.4 (4/0.3 and 1.2/0.6 um), so both trip points track.
   * - The kept cell has more delay spread than the cell before it: 4.7 and 5.4 ps rms in two design
       runs of 24 buffers at tt, against 3.2 and 3.4 ps.
     - The self-biased inverters now work as a linear stage, so their current mismatch moves the slope
       of ``x``, and the second pair adds its own trip-point spread. The 4/0.15 um pair gave 3.0 ps,
       but could not be used (row above). 40 kOhm self-bias gave 1.3 times the spread of 60 kOhm and
       80 kOhm started the clocks about one ring period later after the kick. A stronger latch
       (1/0.3 um) doubled the spread, a weaker one (0.42/2 um) also doubled it.
     - Not kept. In the quadrature bench the worst sample was 11.24 deg at tt and 5.97 deg at ss_hot
       (seven and eight of the ten samples ran), against 4.35 and 4.88 deg for the cell before it, and
       at ff_cold ``clk0`` did not switch at the top four-stage band (1,666 MHz on the schematic ring
       without wire loads). The cell before it was restored.
   * - A 360 kOhm res_xhigh_po in series with the 40 kOhm self-bias, shorted by a 1/0.15 um NMOS while
       ``sel14`` is low, fixed the fourteen-stage ring (``clk0`` at 1.0004 times the ring at ff_cold,
       code 0 and 0.5 V, and 1.0017 at ss_hot, in scratch decks of ``vco`` on the extracted core). At
       800 MHz the rising delay grew from 601 to 673 ps (``buffers`` bench, tt) and the worst quadrature
       sample was 7.44 degrees at tt, with 7 of 10 samples above 4.
     - The self-bias path sets the delay at 800 MHz. In the ``buffers`` bench 44 kOhm instead of 40 added
       21 ps, and 1.3 fF more on ``ga`` added 11 ps (21 ps on ``x``). The NMOS has little drive with
       ``ga`` near 1.1 V, and a 1/0.15 um transmission gate still reads 13.5 kOhm there at tt. A
       2/0.15 and 4/0.15 um gate gave 708 ps on the ``ga`` side, 721 ps between two 20 kOhm halves and
       775 ps on the ``x`` side, because its channel adds about 8 fF.
     - No switch was left in series with the self-bias. The loop is slowed by switched capacitors
       instead (rows below).
   * - A 0.8 pF MIM capacitor switched onto the middle of a 20 plus 20 kOhm self-bias in fourteen-stage
       mode left ``clk0`` at 2.2 times the ring at ff_cold, code 0 and 0.5 V (scratch deck).
     - ``ga`` still follows the middle node through 20 kOhm within about 1 ns, and the middle node
       follows ``x`` by several hundred millivolts in one half period, so the cell kept relaxing.
     - Dropped.
   * - Switching the latch sources off in fourteen-stage mode left the 800 MHz delay at 599 ps and gave
       one ``clk0`` edge per ring period (ratio 1.000 at ff_cold and ss_hot), but ``x`` rested at the
       inverter trip point (0.776 V at ff_cold) between edges, and ``clk0`` rested at 1.76 V of 1.89 V
       with one 1 ns low pulse a period.
     - Without the latch the self-biased inverter is linear and settles at its own trip point. The
       output level at rest then depends on the gap between that trip point and the driver's.
     - Not kept, because the rest level is within about 0.1 V of the driver's trip point and the
       inverters draw crowbar current at rest.
   * - An 80 fF capacitor from ``qb`` and a 170 fF capacitor to ``vss`` on one node, switched onto ``ga``
       by one NMOS, left ``clk0`` still at the top four-stage band at ff_cold (``clk0_error_four_pct``
       100, band bench on the extracted core) and gave a worst quadrature sample of 6.52 degrees at tt.
       With the same mismatch draws (the previous cell with the same devices added but unconnected)
       five of the first six samples were 0.9 to 2.1 degrees better.
     - With the switch off, ``qb`` still carried both capacitors in series, 54 fF against about 13 fF.
     - Each capacitor got its own switch, so with ``sel14`` low it floats behind one junction.
   * - With the 80 fF capacitor on ``qb`` and its NMOS switch on the ``ga`` side, the clock phases
       drifted for about 20 periods after the start kick at ff_cold (``clk90`` from 78 to 90.5 degrees
       after ``clk0``, against 91.2 degrees from the first period with the previous cell), in a copy of
       the band bench's quadrature deck without mismatch.
     - The floating node between capacitor and switch followed ``qb`` below ``vss`` at the kick, so the
       switch and its junction conducted, and the node then recharged only by leakage.
     - The capacitor hangs on ``ga`` and a 1/0.15 um PMOS switch connects it to ``qb``, so the floating
       node rests near ``vdd`` and the switch stays off. The phases then matched the previous cell
       (91.2, 180.0 and 271.2 degrees) from the first period.

Replica-biased buffer
---------------------

At ss_cold (ss, 1.71 V, -40 C) the self-biased inverters of the previous cell read thresholds of 1.09 V
(PMOS) and 0.70 V (NMOS) at their operating point. The sum exceeds the supply, so both devices sit below
threshold at the trip point, the inverter has no gain and the buffer gives no edge at 800 MHz. The
kept cell puts a resistor-loaded NMOS pair behind the coupling capacitors, biased from a replica diode,
so its gain is gm x R at every corner. A second coupling and a self-biased inverter turn its output into
a CMOS edge. The rows below are in the order the candidates were tried.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - With the third pair's outputs (resting near 1.1 V) driving standard inverters and the weak latch
       directly, the duty cycle was 76% at tt and the buffer stuck at ss_cold (design run, 24 buffers).
     - The inverters compare one side against their trip point, 0.75 V at tt and 0.68 V at ss_cold,
       far below the rest level of ``xa``. At ss_cold ``xa`` falls only to 0.49 V, and a standard PMOS
       needs less than 0.62 V to conduct.
     - Low-threshold PMOS in the inverters (row below).
   * - With low-threshold PMOS (2/0.35 um) in those inverters the buffer switched at every corner, but the
       delay spread was 9.0, 14.0, 7.9 and 12.0 ps rms at tt, ss_hot, ff_cold and ss_cold, and the duty
       cycle reached 57.8% at ss_cold (design run, 24 buffers).
     - A single-ended comparison after a DC-coupled stage. The tail resistor (2.2 kOhm, 2.3% spread),
       the 17 kOhm loads and the replica move the rest level of ``xa``, and the inverter's trip point
       falls 0.08 V from tt to ss_cold while that rest level does not. A group run gave 6.7 ps to the
       resistors, 4.0 ps to the pair and 3.5 ps to the inverters. Wider resistors or a PMOS diode in the
       loads moved the duty cycle by 3 to 9 points and did not lower the spread.
     - Dropped.
   * - An NMOS pair with a low-threshold PMOS mirror (4/0.5 um) at the coupled node, feeding a
       low-threshold inverter and two inverters, held the mean duty cycle within 49.2 to 51.5% at tt,
       ff_cold and ss_cold, but gave 5.6, 10.2 and 4.4 ps rms at tt, ss_hot and ff_cold and 55.3% duty at
       ss_hot (design run, 48 buffers).
     - The gate-drain capacitance of the output device is multiplied by the comparator's gain, so ``ga``
       swung 0.17 V peak to peak against 0.37 V at ``gb``. The output slews about 0.8 V at the tail
       current before the inverter trips, and the tail current, the mirror and the inverters each added
       about 3.6 ps (group runs). An NMOS cascode on the output (gate at ``vdd``) gave 7.7 ps, a 2 fF
       neutralizing capacitor from the inverter output to ``ga`` 8.5 ps, and a third preamplifier 8.8 ps.
     - Dropped.
   * - A second coupling from ``xa`` into an inverter biased from a replica inverter's trip point gave
       17 ps rms (standard devices, 24 buffers), and 5.4 to 12.2 ps at 745 uW a buffer with
       low-threshold PMOS.
     - The inverter and its replica differ by their own trip-point spread, which the coupling does not
       remove.
     - The inverter holds its own input at its trip point through 40 kOhm from its output, which
       removes its trip-point spread as well.
   * - With a standard PMOS in that self-biased inverter one buffer of 48 stuck at ss_cold and the duty
       cycle was 68%.
     - Its current at the trip point is 0.33 uA at ss_cold, so the inverter relies on the sum of the
       thresholds there, as the previous cell did.
     - A low-threshold PMOS (2/0.35 um), which carries 16 uA at the trip point at ss_cold. The inverter is
       driven by the third pair's swing of about 0.3 V either side (0.23 V at ``ia``), not by the small coupled
       ring swing.
   * - The self-biased inverter with the standard 2.5/1.25 um driver gave a duty cycle of 45.0, 43.6 and
       44.1% at tt, ss_hot and ss_cold (design run, 48 buffers).
     - ``x`` rests at the inverter's trip point, 0.99 V at tt, and the standard driver trips near
       0.75 V, so ``out`` stays low for longer.
     - A low-threshold driver PMOS (3.75/0.35 um), which trips near the rest level of ``x``: 50.3, 48.9
       and 51.4% (design run of cell 3b, 46.5 to 52.6% over the 48 buffers).
   * - In the fourteen-stage ring ``out`` fell early, with a duty cycle of 27% at 200 MHz and 11% at
       80 MHz at ff_cold (design run, 8 buffers, ``sel14`` high, 0.6 V swing), although there was one
       rising edge a period.
     - Between slow edges the self-bias pulls ``ia`` back to the trip point within about 1 ns.
     - ``sel14`` switches an 80 fF capacitor from ``xa`` and 170 fF to ``vss`` onto ``ia``, as at ``ga``
       and ``gb``. The duty cycle is then 48.9% at 100 MHz (tt), 49.5% at 200 MHz (ss_hot) and 48.6% at
       80 MHz (ff_cold), with one edge a period.
   * - With 34 fF coupling capacitors and 40 kOhm from ``vb``, ``clk0`` skipped one or two ring periods
       after the start kick, and the band bench read ``clk0_error_pct`` as 8.7% at tt and 100% at ss_hot
       (extracted ring core, runs ``b_tt`` and ``b_ss_hot``). Its quadrature run read 9.2 degrees at
       ss_hot without mismatch.
     - The kick drives the preamplifiers to one side, and the coupling holds ``ga`` and ``gb`` there with
       a time constant of about 2.4 ns.
     - 18 fF and 20 kOhm (about 0.8 ns). 20 kOhm alone left one band point at 3.5% in a copy of the band
       bench's sweep deck at ss_hot. The band bench then
       reads 1.17, 1.88 and 1.02% at tt, ss_hot and ff_cold, and 3.47% at ss_cold (row below).
   * - At ss_cold the band bench reads ``clk0_error_pct`` as 3.47% (at most 2) at code 15 and 1.2 V,
       1,064 MHz (run ``b2_ss_cold``).
     - No edge is lost. The buffer's delay still grows by 20 to 50 ps a period while the ring settles
       after the kick, and the bench counts only the two clock periods in the second half of a 6 ns run.
       The coupling capacitors start charged to the kicked ring, so ``ga`` and ``gb`` start about 0.18 V
       apart, and the difference falls to about 0.6 of itself each period through the 20 kOhm resistors. The
       pair passes it to the rest level of ``xa``, which rises from 0.52 to 1.02 V over eight periods, and
       the second coupling passes that to the inverter. The common mode of ``ga`` and ``gb`` moves by
       less than 20 mV (copy of the band bench's anchor deck at ss_cold, 20 ns, probes inside the
       ``clk0`` buffer).
     - Open. A faster restore of ``ga`` and ``gb``, or a larger swing there, meets the row, but both cures
       tried so far missed ``duty_cycle`` at ss_hot (attempts below).
   * - A current-source tail on the third pair gave 3.60% at ss_cold and 2.00% at tt in the band bench
       (runs ``b3_ss_cold`` and ``b3_tt``).
     - The drift is differential (row above), and a tail rejects only the common mode.
     - Dropped.
   * - 6 kOhm between ``ga`` and ``gb`` gave clocks with 42.7 to 50.1% duty cycle at ss_hot in the
       quadrature bench, against at least 47% (run ``q4_ss_hot``).
     - It lowers the differential restore resistance about sixfold, so the coupling's high-pass corner
       moves near the clock. The delay at ss_hot fell by 53 ps and the duty cycle spread to 44.3 to 54.5%
       (design run, 48 buffers).
     - Dropped.
   * - The 4/0.5 um pair with 12 kOhm read a duty error of 3.007% at ss_hot (at most 3) in sample 6 of
       the quadrature bench (run ``q5_ss_hot``).
     - Not found. Sample 6 is also the worst quadrature sample at every corner with cell 3b.
     - Dropped.
   * - Attempt 3b misses the quadrature row (table below), and its delay spread is 5.4, 6.4 and
       6.6 ps rms at tt, ss_hot and ss_cold (design run, 48 buffers), against 3.8, 4.4 and 3.0 ps for
       the previous cell at tt, ss_hot and ff_cold.
     - Group runs at ss_hot (with the 34 fF coupling) put 3.7 ps in the output inverter and 2.4 ps in the
       driver, both with low-threshold PMOS, whose threshold spread in the kit is 10.9 mV um against
       5.9 mV um for the standard PMOS. The pair and its loads give 1.3 ps, because the second coupling
       removes their DC errors. A 4/0.7 um inverter cut the spread at tt to 3.4 ps but not at ss_hot
       (5.8 ps), and moved the duty cycle to 54 to 56%.
     - The self-bias was moved around the inverter and the driver, and the devices that carried the
       spread were sized for area (rows below, and attempts 4 and 5 in the next table).
   * - With the self-bias from ``x`` the driver's trip-point spread reaches the clock undivided, and
       ``x`` swung only 0.47 to 1.44 V at ss_hot (design run, 48 buffers).
     - The inverter's gain at 800 MHz is only about 2.5, so the driver compares a slow, partial swing
       against its own trip point.
     - A minimum inverter makes ``fb``, the inverse of ``out``, and the 40 kOhm self-bias runs from
       ``fb`` instead of ``x``, so the driver sits inside the loop. ``x`` then swings 0.12 to 1.70 V at
       ss_hot, and the rising delay spread fell from 5.38 and 6.37 ps to 3.78 and 5.31 ps rms at tt and
       ss_hot, with the inverter's NMOS widened to 1.5/0.35 um to bring the duty cycle back to 49.3 to
       49.7%.
   * - In that loop a group run gave the inverter's NMOS 2.36 and 3.44 ps and the driver's NMOS 1.00 and
       2.22 ps at tt and ss_hot, against 0.41 and 1.07 ps for the inverter's low-threshold PMOS and
       0.23 and 0.29 ps for the driver's.
     - The rising edge of ``out`` follows the falling edge of ``x``, which the NMOS pulls down while the
       PMOS still conducts. The driver's NMOS reaches the rising edge through the loop.
     - The inverter's NMOS is 3/0.7 um, later 4.5/0.7 um, and the driver's NMOS 2.5/0.3 um (the same
       strengths with four times the gate). The second coupling went to 32 fF so ``ia`` keeps its swing.
   * - With those sizes the first pair (1/0.3 um) gave 2.25 ps and the third pair's resistors 2.52 ps at
       ss_hot, in a total of 5.10 ps (group runs).
     - The first pair's offset, gained by the second pair, drives the later stages into uneven limiting,
       which no coupling removes. The 0.35 um wide 2.2 kOhm tail and 17 kOhm loads set the third pair's
       current, swing and pole.
     - The first pair is 2/0.3 um (0.78 ps), the tail 2.3 kOhm at 1.41 um width and the loads 16.3 kOhm
       at 0.69 um width (0.54 ps). The total fell to 3.42 ps at ss_hot and 2.38 ps at tt.
   * - Low-pass filtering ``fb`` (20 kOhm, 100 fF to ``vss``, 20 kOhm) left 4 of 48 buffers at ss_hot
       with too few edges and a spread of 21 ps rms.
     - The swing at ``ia`` fell from 0.66 to 0.33 V peak to peak. The current from ``fb`` through 40 kOhm
       is part of the swing at 800 MHz.
     - Dropped. For the same reason 80 kOhm gave 5.72 ps at ss_hot against 5.31 ps.
   * - A slower feedback inverter (1.5/0.5 um PMOS, 0.75/0.5 um NMOS) gave 4 to 9 edges in 8 periods at
       ss_hot and a spread of 73 ps rms.
     - The loop delay grew, so its contribution at ``ia`` came too late in the period.
     - The feedback inverter stays at minimum size, and its mode switches are about five times wider.
   * - A standard PMOS in the output inverter (2/0.35 or 3/0.35 um) gave a duty cycle near 60% at tt and
       lost edges at ss_hot. A larger low-threshold PMOS (4/0.7, 3/0.5 or 2/0.5 um) added 50 to 160 ps of
       delay and raised the spread, to 3.18 and 4.73 ps at tt and ss_hot with 4/0.7 um.
     - The standard PMOS barely conducts with ``ia`` near 0.7 V, and the longer PMOS loads ``ia`` and
       slows the falling edge of ``x``.
     - The PMOS is 3/0.35 um, wider at the same length, together with the 4.5/0.7 um NMOS: 3.8 ps against
       4.5 ps at ss_cold over two seeds.
   * - 30 kOhm from ``fb`` lost one edge of ``clk0`` after the start kick at ss_cold (code 15, 1.2 V),
       where a copy of the band bench's anchor deck read ``clk0_error_pct`` as 14.1%.
     - The larger share of ``fb`` at ``ia`` changes the loop's response to the kick.
     - 40 kOhm.
   * - In the fourteen-stage ring ``clk0`` ran at up to 10.4 times the ring at ff_cold and 8 times at tt
       (copy of the band bench's fourteen-stage anchor deck).
     - Inverter, driver and feedback inverter are three inversions in a loop through 40 kOhm, a ring
       oscillator. The ring locks it at 800 MHz and down to about 250 MHz, and below that it runs free.
     - With ``sel14`` high the feedback inverter is switched off (series devices at its sources) and a
       transmission gate connects ``x`` to ``fb``, so the inverter is biased from its own output as
       before. The anchor deck then reads at most 0.44% at ff_cold and ss_cold, and the band bench's
       fourteen-stage sweep at most 1.16% at every corner (runs ``b6_*``).
   * - A first version of that switch, a second 40 kOhm from ``ia`` to ``x`` through a transmission gate
       at the ``x`` end, raised the spread at ss_cold to 5.5 ps rms, against 4.5 ps (four seeds of 48
       buffers), and added 35 ps of delay.
     - The second resistor and its open end hang on ``ia``.
     - The transmission gate drives ``fb``, so ``ia`` carries one resistor as before.
   * - The matched tail (3.15 kOhm at 1.41 um) raised the spread to 2.20, 4.26 and 4.81 ps at tt, ss_hot
       and ss_cold, against 2.06, 3.64 and 4.05 ps. A 4/0.35 um and 6/0.7 um inverter gave 3.4 and
       3.1 ps at ss_cold and ss_hot (two seeds) but drew 337 uA a buffer at tt.
     - The third pair's current sets the swing that reaches ``ia``. The wider inverter draws more
       crowbar current.
     - Attempt 5 took the 2.3 kOhm tail (314 uA a buffer at tt in a design run, against 269 uA for
       cell 3b). The wider inverter is not, because eight buffers would add about 1 mW, which by estimate
       takes the loop past 7.5 mW.
   * - In the ``loop`` bench at ss_cold the whole-loop probe deck finds no operating point: dynamic and
       true gmin stepping and source stepping all fail, and ngspice falls back to its transient
       operating point, which had not finished when ``signoff`` stopped the bench after 30 minutes, so
       no loop row is measured at ss_cold (run ``loop6_ss_cold``). The same
       deck with the previous buffer fails gmin stepping as well but completes source stepping, and its
       operating point and a 0.1 ns run took 41 s. Neither dropping the ``.ic`` that starts each ``ia``
       at ``vss`` nor a ``.nodeset`` of 0.85 V on ``ia``, ``x`` and ``fb`` of every buffer lets source
       stepping complete (copies of the probe deck). The ``loop`` bench at tt runs (run ``loop6_tt``).
     - Not found. Each buffer now holds a three-stage inverting loop at its DC balance, with the
       driver's full gain inside it, and eight of them sit in the whole-loop deck.
     - The loop deck now clamps only C1 and steers the hold follower with a ``.nodeset`` (filter
       notes, the follower at ss_cold). With that deck the probe at ss_cold converges by source stepping
       with this cell too (``loop`` bench at ss_cold, run ``bufx/loop_ss_cold``).
   * - The ``quadrature`` bench took 247 to 380 s of CPU a corner for ten samples, against 157 to 212 s
       with the previous cell, and the ``bands`` bench 231 to 466 s, against 138 to 275 s.
     - Sample 1 of the measured run at tt took 15.7 s of CPU against 10.0 s for the previous cell, run
       side by side with the same 1,558 time points. The six added transistors and the larger devices
       of each of the eight buffers cost the difference.
     - Not mended. Each ngspice run of the oscillator spends about 9.5 s before its first time step (a
       copy of the second probe's deck stopped at 50 ps took 9.55 s, and 1.69 s without its operating
       point), so the three operating points of a sample cost about 24 s of its 32 to 45 s. Fewer runs a
       sample, or a start that needs less Newton work, is where the CPU can be saved.

Input ceilings at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~

Every DC-coupled input was checked at ss_cold against its ceiling, the highest input level at which the
pair stays in saturation. For a resistor-loaded pair the ceiling is the drain level plus the NMOS
threshold, vdd - I x R + Vth(n). The output inverter and the driver are driven rail to rail and are not
pairs.

.. list-table:: Operating point at ss_cold, inputs at vdd - 0.15 V
   :header-rows: 1

   * - Input
     - Level
     - Drain
     - Vth(n) with body effect
     - Ceiling
     - Margin
   * - First preamplifier (``inp``, ``inn``)
     - 1.56 V
     - 1.45 V
     - 0.88 V
     - 2.33 V
     - 0.77 V
   * - Second preamplifier (``pa``, ``pb``)
     - 1.45 V
     - 1.30 V
     - 0.85 V
     - 2.15 V
     - 0.70 V
   * - Third pair (``ga``, ``gb`` at ``vb``)
     - 1.07 V
     - 1.05 V
     - 0.76 V
     - 1.81 V
     - 0.74 V

The output inverter rests at 0.91 V at ss_cold with 16 uA, where its PMOS reads a threshold of 0.55 V and
its NMOS 0.74 V, 1.29 V together against the 1.71 V supply (operating point deck of one buffer,
schematic).

Quadrature attempts with the replica-biased buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The count of attempts starts again with this topology, because the earlier ones all kept the
self-biased inverters.

Each figure below is the worst of the ten fixed-seed samples of the ``quadrature`` bench (extracted
ring core, schematic buffers), in degrees for the spacing and in points of duty cycle. The first two
attempts did not reach that bench, because their design runs were already worse than the previous cell.
Attempt 4 did not reach it either, because its group runs showed which devices to size next.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What
     - Figures
     - Run
   * - 1
     - Third pair DC-coupled into inverters with low-threshold PMOS, weak latch and driver
     - delay spread 9.0, 14.0, 7.9 and 12.0 ps rms at tt, ss_hot, ff_cold and ss_cold, duty cycle up to
       57.8% at ss_cold
     - design run, 24 buffers
   * - 2
     - Mirror comparator at the coupled node, low-threshold inverter and two inverters
     - delay spread 5.6, 10.2 and 4.4 ps rms at tt, ss_hot and ff_cold, duty cycle 55.3% at ss_hot
     - design run, 48 buffers
   * - 3a
     - Third pair, second coupling into a self-biased inverter and driver with low-threshold PMOS, 34 fF
       and 40 kOhm at the first coupling
     - quadrature 6.10, 6.73, 5.19 and 9.84 at tt, ss_hot, ff_cold and ss_cold, duty error 2.01, 2.05,
       2.27 and 3.87; the band bench missed ``clock_follows_ring`` (row above)
     - ``quadrature`` bench, runs ``q_tt``, ``q_ss_hot``, ``q_ff_cold``, ``q_ss_cold``
   * - 3b
     - as 3a, 18 fF and 20 kOhm at the first coupling
     - quadrature 6.01, 7.31, 5.65 and 10.25, duty error 1.43, 2.42, 2.09 and 2.90; 1, 1, 4 and 2 of the
       ten samples above 4 degrees
     - ``quadrature`` bench, runs ``q2_tt``, ``q2_ss_hot``, ``q2_ff_cold``, ``q2_ss_cold``
   * - 4
     - as 3b, with the self-bias taken from ``fb``, the inverse of ``out``, so the loop spans the
       inverter and the driver, and the inverter's NMOS at 1.5/0.35 um
     - rising delay spread 3.78 and 5.31 ps rms at tt and ss_hot, against 5.38 and 6.37 ps; duty cycle
       49.3 and 49.7%
     - design run, 48 buffers
   * - 5
     - as 4, sized from group runs: first pair 2/0.3 um, third pair 4/0.5 um with 12 kOhm bias, a
       1.41 um wide 2.3 kOhm tail and 0.69 um wide 16.3 kOhm loads, 32 fF second coupling, inverter
       3/0.35 um (PMOS) and 4.5/0.7 um (NMOS), driver NMOS 2.5/0.3 um, the loop switched to ``x`` when
       ``sel14`` is high
     - quadrature 3.01, 4.69, 3.44 and 6.20, duty error 1.94, 1.63, 1.87 and 1.65; 0, 3, 0 and 3 of the
       ten samples above 4 degrees. Rising delay spread 2.7, 4.1, 2.2 and 4.7 ps rms at tt, ss_hot,
       ff_cold and ss_cold (design runs of the committed netlist, 48 buffers, two seeds except at
       ff_cold), against 5.4, 6.3 and 6.9 ps for 3b at tt, ss_hot and ss_cold. The same devices in
       another netlist order gave 2.1, 3.3 and 3.8 ps at tt, ss_hot and ss_cold.
     - ``quadrature`` bench, runs ``q6_tt``, ``q6_ss_hot``, ``q6_ff_cold``, ``q6_ss_cold``

Attempt 5 meets the quadrature row at tt and ff_cold and misses it at ss_hot and ss_cold, where the best
figures are 4.69 and 6.20 degrees. The worst samples have CLK90 and CLK180 early against CLK0 and CLK270
(see the ring and buffer bench page), and the buffers' own delays in those samples lie up to 17 ps apart.
A group run at ss_cold, before the inverter reached its last size (2/0.35 um PMOS, 3/0.7 um NMOS), put
3.2 ps in the inverter's low-threshold PMOS and 1.3 to 1.7 ps each in its NMOS, the feedback inverter,
the second pair, the replica and the third pair. Two design changes cut the spread at ss_cold to 2.5 ps rms
(two seeds) and to 1.6 and 2.5 ps at tt and ss_hot: a 5/0.35 um inverter PMOS and a feedback inverter of
twice the width. They move the duty cycle to 46.1 to 48.0% at every corner and draw 339 uA a buffer at tt,
which by estimate takes the loop past 7.5 mW, so they are not kept. A next attempt needs that PMOS with a
trip point restored (a stronger inverter NMOS or a shifted feedback level) and the current found
elsewhere in the cell. The run folders are under ``build/buffer/``, which is not committed.

Attempt 5 is not kept, and the cell in the design is 3b. In the whole loop at ss_cold (``loop`` bench on
the extracted core, run ``bufx/loop_ss_cold``) it gave a static phase error of 82.7 ps with REF leading
(36.3 ps matched and 46.4 ps from mismatch), over the 80 ps of ``static_phase_error``, against 32.5 ps
matched with cell 3b in the same deck (run ``optb/loop_ss_cold``). Its two 45-cycle runs there took 857
CPU s against 662 s, with 24,178 time points against 20,748, its eight buffers raised the loop's power at
tt to 7.35 mW (run ``loop6_tt``), 0.15 mW inside the limit, and the quadrature and band benches took up to
380 and 466 CPU s a corner. The sub-ring stage also moved 4.9 to 7.9% from the core stage, against 3.2 to
4.1% (``bands`` bench runs ``b6_*``), because the wider input pair loads the ring more.

Attempts on clock following at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The project row ``clock_follows_ring`` holds clk0 within 2% of the ring's own frequency at every band
point. In attempts 1 to 3 the kept cell is quadrature attempt 3b. The cell with 18 fF and 20 kOhm at
the first coupling met it at tt, ss_hot and ff_cold (1.17, 1.88 and 1.02%) and missed it at ss_cold
(3.47%). Band figures are from the ``bands`` bench on the extracted
ring core without mismatch, and quadrature figures are the worst of the ten fixed-seed samples of the
``quadrature`` bench. Scratch figures are from a copy of the band bench's anchor deck at ss_cold (code 15,
1.2 V), judged as the bench judges it over the first 6.14 ns. The run folders are under
``build/follow/``, which is not committed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What
     - Figures
     - Run
   * - 1
     - Current-source tail on the third pair (24/1 um NMOS mirrored from a 6/1 um diode fed through
       50 kOhm, 65 uA at ss_cold)
     - ``clk0_error_pct`` 3.60% at ss_cold and 2.00% at tt; quadrature 9.07 degrees and duty error
       3.56% at ss_cold; rising delay spread 7.77 ps rms at ss_cold against 6.59 ps for the kept cell
       (design run, 48 buffers)
     - ``bands`` bench, runs ``b3_ss_cold`` and ``b3_tt``; ``quadrature`` bench, run ``q3_ss_cold``
   * - 2
     - 6 kOhm between ``ga`` and ``gb`` through a 4/0.15 um PMOS that ``sel14`` opens. The scratch
       deck read 2.55, 2.01, 1.81 and 1.72% with 24, 12, 8 and 6 kOhm (2/0.15 um switch), and 2.09% with
       12 kOhm and the tail of attempt 1.
     - ``clk0_error_pct`` 0.53, 1.35, 0.26 and 1.87% at tt, ss_hot, ff_cold and ss_cold; quadrature 4.78,
       6.24, 5.24 and 4.79 degrees; duty error 2.45, 7.29, 1.71 and 2.22%, with every ss_hot sample
       above 3% and its clocks at 42.7 to 50.1%. Rising delay spread 6.16, 9.60 and 7.39 ps rms at tt,
       ss_hot and ss_cold (design run, 48 buffers), with duty cycles of 44.3 to 54.5% at ss_hot.
     - ``bands`` bench, runs ``b4_tt``, ``b4_ss_hot``, ``b4_ff_cold``, ``b4_ss_cold``; ``quadrature``
       bench, runs ``q4_tt``, ``q4_ss_hot``, ``q4_ff_cold``, ``q4_ss_cold``
   * - 3
     - Third pair halved to 4/0.5 um and its bias resistors cut to 12 kOhm. Half the gate load puts
       more of the coupled swing on ``ga`` (0.23 against 0.17 V peak to peak in the scratch deck) and
       shortens the restore, and the second coupling still removes the pair's offset. The scratch deck
       read 1.92% with the smaller pair alone and 1.51% with both.
     - ``clk0_error_pct`` 0.94, 1.51 and 1.87% at tt, ss_hot and ss_cold, ``band_800_four_stage``
       908.5 MHz at ss_hot; quadrature 6.32 and 7.42 degrees at tt and ss_hot; duty error 1.97 and
       3.007%, one ss_hot sample above 3%. Rising delay spread 6.14 and 6.94 ps rms at tt and ss_hot
       against 5.38 and 6.37 ps for the kept cell (design run, 48 buffers).
     - ``bands`` bench, runs ``b5_tt``, ``b5_ss_hot``, ``b5_ss_cold``; ``quadrature`` bench, runs
       ``q5_tt``, ``q5_ss_hot``

None of the three attempts is kept, because attempts 2 and 3 make ``duty_cycle`` miss at ss_hot and
attempt 1 does not move the figure, so the cell is unchanged and the row stays missed at ss_cold at
3.47%. The best figure reached is 1.87% at ss_cold (attempts 2 and 3). The drift comes from the
differential charge that the start kick leaves on the first coupling, and it decays with the coupling's
restore time. A shorter restore or a larger swing at ``ga`` and ``gb`` cures it, but both change the
waveform that reaches ``xa`` and move the duty cycle at ss_hot. Attempt 3 missed by 0.007 points in one
sample, so a pair between 4 and 8 um wide, or the 4/0.5 um pair with a small trim of the driver's trip
point, are the nearest candidates. Neither has been run on that cell. Attempt 3 was not run at ff_cold, and its
ss_cold quadrature run was stopped after two samples (3.94 and 3.69 degrees, duty error 2.10 and
2.65%). Its quadrature figure at tt, 6.32 degrees, is also above the kept cell's 6.01.

A fourth attempt was made with the cell of quadrature attempt 5. Its feedback from ``fb`` sets the duty
cycle, so the 4/0.5 um pair with 12 kOhm bias no longer moves it. Scratch figures of this attempt come
from the anchor deck copy as above, run with the candidate cell in place of the kept one.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What
     - Figures
     - Run
   * - 4a
     - Feedback from ``fb`` with the 8/0.5 um pair and 20 kOhm (an earlier sizing of quadrature
       attempt 5)
     - scratch deck 5.49% at ss_cold, one ``clk0`` edge missing after the kick
     - scratch deck
   * - 4b
     - Feedback from ``fb`` with the 4/0.5 um pair and 12 kOhm bias (quadrature attempt 5)
     - scratch deck 1.78% at ss_cold. ``clk0_error_four_pct`` 1.51, 1.47, 1.51 and 2.25% at tt, ss_hot,
       ff_cold and ss_cold, with the worst point at code 14 and 1.2 V; ``clk0_error_fourteen_pct`` at
       most 1.16%; duty error at most 1.94% in every quadrature sample
     - ``bands`` bench, runs ``b6_tt``, ``b6_ss_hot``, ``b6_ff_cold``, ``b6_ss_cold``

The row is still missed at ss_cold, by 0.25 points, and now at code 14 instead of code 15. The anchor deck
holds only the window ends, so it read 1.78% where the sweep reads 2.25%. In the anchor deck at code 15
and 1.2 V the delay of ``clk0`` still grows from 712 to 819 ps over the first five periods (the previous
cell fell from 732 to 662 ps), and at 1 GHz the bench's second half holds only three ring periods. The
best figure on record stays 1.87% (attempts 2 and 3 on cell 3b), and 2.25% with the cell of quadrature
attempt 5.
A faster restore of ``ia`` after the kick is the next candidate, and it has not been run.
