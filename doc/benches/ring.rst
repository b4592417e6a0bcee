Ring and bands
==============

The ring is four ``splice_cell`` stages in a differential loop with one crossing. Each stage is an NMOS
pair (12/0.3 um) on a symmetric load, a 1/0.3 um diode-connected PMOS beside an 8/0.3 um PMOS current
source whose gate is ``vbp``. A second, identical pair shares the load, and ``sel`` steers the tail to one
pair or the other through a 4/0.15 um switch above the 6/0.3 um tail mirror of ``vbn``. In stage 1 the
second pair takes the output of the ten-stage sub-ring (``subring``, ten ``delay_cell`` stages) from stage 4,
so ``sel14`` high makes a fourteen-stage ring. In stages 2 to 4 the second pair is idle, with its gates at
``vdd`` as stage 1's are when the sub-ring is off, so all four stages carry the same drains.

Every core output drives the next stage, one more delay-cell input and two ``buf_d2s`` inputs. On
stages 1 to 3 that delay-cell input is a dummy in ``ring_core``, a disabled cell's input pair, switch
and tail, with its drains at ``vdd``. A sub-ring
output drives one delay-cell input, so each ``delay_cell`` carries its own load on its outputs: an idle
copy of the input pair and a 2/0.15 um gate for the two buffer inputs. ``vco`` holds ``bias_gen``,
``ring_core``, ``subring`` and eight buffers. Stage 1 feeds CLK0 and CLK180, stage 3 CLK90 and CLK270,
stage 2 the divider buffer and a dummy, and stage 4 two dummies.

The replica in ``bias_gen`` puts the low level at ``vdd`` - 0.6 V with the whole tail current in one side.
The stage gain is about 2, so in four-stage mode the outputs swing only 0.2 to 0.35 V and the waveform is
nearly sinusoidal. In fourteen-stage mode the ring switches fully. Frequency then rises as about the 0.7
power of the tail current, not in proportion, and the fourteen-stage ring runs at 0.72 of four fourteenths
of the four-stage frequency.

Running the band bench
----------------------

You run the bench at one corner with::

    signoff sim signoff/pigram.toml bands --corner tt

and again with ``ss_hot`` and ``ff_cold``. It drives ``vctrl`` and the band bits from DC sources, loads
each clock output with 30 fF, ``clkdiv`` with 5 fF and ``icp`` with a diode-connected 4/1 um nfet_01v8,
and leaves ``vmid`` open. Every point runs the whole ``vco``: ``bias_gen``, the core, the sub-ring and all
eight buffers.

Every code of each ring length runs at the two ends of the ``vctrl`` window, 0.5 and 1.2 V, which is all
that the band rows need. Codes 0 and 15 also run at ``vmid`` (0.85 V) for the end-code check, so a
corner takes 68 band points and one quadrature run. A point starts from an ``.ic`` kick on the core
outputs and runs until clk0 has risen five times. The kick has 0.3 V of swing in
four-stage mode, about the swing at which that ring settles, and 0.6 V in fourteen-stage mode, where the
ring switches fully. The frequency is the mean over the first four whole periods of clk0, which begin
1.2 to 1.5 periods after the kick. The step is at most a fiftieth of the period.

The step and stop time of each point come from its expected frequency:

1. Each ring length first runs six anchors (codes 0, 8 and 15 at both window ends), planned from a
   rough tuning guess with a margin of 20% either way.
2. The other 28 points, the two at ``vmid`` included, are planned from the anchors. Their frequency is
   estimated as the guess times a correction that is interpolated through the anchors in log(8 + code)
   and in ``vctrl``. The step has 4% of margin and the stop time 1.5%, because a band faster than its
   estimate must run again and a slower one only uses the spare time at the end.
3. A point that ran too short or too coarse runs again in a further round, planned from what it showed.
   A point that is still not measured after three rounds fails the bench.

All rounds of one ring length run in one ngspice session (``four.sp`` and ``four.log``, ``fourteen.sp``
and ``fourteen.log`` in the run folder). The session is ngspice in pipe mode, which loads the deck once
and runs each batch of points as the bench sends it, so the deck is parsed twice a corner instead of
four times. The session keeps only the vectors that the bench writes (``.save``), which takes about a
tenth off the CPU of every transient. Every point still starts from its own operating point on the
default gmin ladder, because the op of these decks is not unique (see CPU time below). The quadrature
run is a batch deck of its own, because it runs at the default tolerances.

A ring whose stage-1 outputs swing less than 10 mV over the second half of its run stands still. It gives
0 MHz after one run, so a broken ring costs no more than a working one. If some anchors needed more than
10 Newton iterations a time point, the sweep caps its step at the largest anchor step that needed 6 or
fewer, or else at the finest anchor step. This happens at ff_cold (see the ring design notes).

The figures are defined as follows:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``f4_lowest_mhz``, ``f14_lowest_mhz``
     - Least frequency at 0.5 V over the bands that run. It is not printed when no band of that ring
       length runs, so its row fails.
   * - ``f4_highest_mhz``, ``f14_highest_mhz``
     - Greatest frequency at 1.2 V, 0 when no band runs.
   * - ``overlap_four_pct``, ``overlap_fourteen_pct``, ``overlap_min_pct``
     - Least (f(c, 1.2 V) - f(c+1, 0.5 V)) / f(c+1, 0.5 V) in percent in each ring length, and the lesser of
       the two. A band that stands still overlaps nothing and counts as -100%.
   * - ``core_delay_fourteen_ps``, ``subring_delay_ps``, ``subring_mismatch_pct``
     - Stage delays in the fourteen-stage point whose sub-ring stage delay differs most from its core
       stage delay. The core delay is a third of the time from a stage-1 output crossing to the next
       stage-4 crossing, and the sub-ring delay a tenth of the time from there to the next sub-ring output
       crossing, both over the second half of the run. The log names the point.
   * - ``core_delay_ps``
     - An eighth of the period in the quadrature run.
   * - ``end_code_margin_four_pct``, ``end_code_margin_fourteen_pct``, ``end_code_margin_pct``
     - Least end-code margin of codes 0 and 15 in each ring length, and the lesser of the two (see End
       codes below).
   * - ``rates_in_window``
     - 1 when 800 and 600 MHz each lie between f(c, 0.5 V) and f(c, 1.2 V) of some four-stage band c and
       200 MHz of some fourteen-stage band, otherwise 0.
   * - ``spacing_0_90_deg`` and the three others, ``quad_error_deg``
     - Mean spacings of the rising edges of the four clock outputs in one run near 800 MHz without
       mismatch, and the largest deviation from 90 degrees. The run takes the four-stage band whose
       window midpoint lies nearest 800 MHz, with ``vctrl`` interpolated linearly between the window ends,
       at 100 steps a cycle over 12 periods and with the default tolerances.

The clock ratio and the stage delays take in the ``vmid`` points as well. The log of a run lists every
band, the time points and Newton iterations of each ngspice process, and any point that ran again or
stood still. ``tuning(folder, mode, codes, vctrls)`` gives the frequencies of any set of codes and
voltages in the same way, ``deck()`` writes a band deck and ``kick_lines(prefix, vdd, swing)`` the kick.
You draw the tuning curves of a finished run with::

    python -m pigram.bands --plot build/signoff/pigram.sim.bands/spec/bands/tt doc/plots/tuning_tt.png

End codes
---------

The band search keeps code 0 without ``cal_fail`` while its count at ``vmid`` is at most 35, and code 15
while it is at least 30 (see the Band search section of the controller). A window's count is the ratio of the feedback frequency
to the target times 32, rounded down or up as the phase of the window falls. Code 0 is therefore kept for
every target down to f(0, ``vmid``) times 32/36, and code 15 for every target up to f(15, ``vmid``)
times 32/29. The end-code margin is how far that farthest target lies inside the window of its code, in
percent of the target:

.. list-table::
   :header-rows: 1

   * - Code
     - Farthest target kept
     - Margin
   * - 0
     - f(0, ``vmid``) times 32/36
     - (target - f(0, 0.5 V)) / target
   * - 15
     - f(15, ``vmid``) times 32/29
     - (f(15, 1.2 V) - target) / target

A positive margin means that the loop can lock on every target that the end code keeps, with ``vctrl``
inside the window, because the tuning curve is continuous between ``vmid`` and the window end. The
margin keeps the shape of the curve at the bench's corner and moves the target, which stands for a die
that is faster or slower than the corner as a whole. A line through the window ends is not used for
f(``vmid``), because the curves bend (see Extracted core below). A band that stands still at either
point gives -100%. The count is relative to the target, so 800 and 600 MHz share the four-stage margin.
``rates_in_window`` covers the other half of the check, that each rate lies inside some band at the
corner itself.

Results
-------

All figures come from the schematic, with junction areas and estimated wire loads, in the ``bands`` bench
run by ``signoff sim`` at each corner on the cells of revision ef89b74. The fourteen-stage ring misses
200 MHz at ss_hot (see the ring design notes).

.. list-table:: Band bench, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - ``f4_lowest_mhz``
     - 490.5
     - 406.6
     - 583
     - at most 600
   * - ``f4_highest_mhz``
     - 1198
     - 930.3
     - 1447
     - at least 800
   * - ``f14_lowest_mhz``
     - 83.06
     - 72.93
     - 92.34
     - at most 200
   * - ``f14_highest_mhz``
     - 264
     - 189.5
     - 309.4
     - at least 200
   * - ``overlap_four_pct``
     - 22.2
     - 18.67
     - 21.42
     -
   * - ``overlap_fourteen_pct``
     - 30.5
     - 11.91
     - 29.5
     -
   * - ``overlap_min_pct``
     - 22.2
     - 11.91
     - 21.42
     - at least 5
   * - ``core_delay_fourteen_ps``
     - 145.1
     - 232
     - 381.2
     -
   * - ``subring_delay_ps``
     - 149.2
     - 238.6
     - 394.9
     -
   * - ``subring_mismatch_pct``
     - 2.861
     - 2.838
     - 3.611
     - within 5
   * - ``core_delay_ps``
     - 156.9
     - 155.1
     - 156.7
     -
   * - ``quad_error_deg``
     - 0.0675
     - 0.04038
     - 0.09198
     -
   * - Point of the stage delays
     - code 12, 1.2 V
     - code 12, 0.5 V
     - code 0, 0.5 V
     -

The ``bands`` bench was run again by ``signoff sim`` at each corner after the redesign of ``buf_d2s``
for mismatch and the compensation of the trim loop in ``bias_gen``, on the cells of the working tree at
the time. The bands moved by up to 2%, the fourteen-stage ring now reaches 223 MHz at ss_hot, and the
trim loop no longer rings at code 0.

.. list-table:: Band bench, schematic, redesigned buffer and compensated bias generator
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - ``f4_lowest_mhz``
     - 482.5
     - 400.5
     - 573.1
     - at most 600
   * - ``f4_highest_mhz``
     - 1224
     - 979.7
     - 1454
     - at least 800
   * - ``f14_lowest_mhz``
     - 81.98
     - 72.27
     - 91.6
     - at most 200
   * - ``f14_highest_mhz``
     - 265.7
     - 223.1
     - 308.5
     - at least 200
   * - ``overlap_min_pct``
     - 22.62
     - 21.94
     - 21.88
     - at least 5
   * - ``subring_mismatch_pct``
     - 1.023
     - 1.075
     - -0.944
     - within 5
   * - ``quad_error_deg``
     - 0.1263
     - 0.5663
     - 0.03523
     -

The band search of the loop bench at tt keeps code 6 for 800 MHz, which locks at 0.84 V. The four-stage
overlap is the smaller of the two modes at tt and ff_cold, and the fourteen-stage overlap at ss_hot,
where the top codes are cut short. The tuning curves at tt are in ``doc/plots/tuning_tt.png``.

.. image:: ../plots/tuning_tt.png

Extracted core
--------------

Since the core is drawn, the ``bands`` bench simulates the extracted ``ring_core`` (capacitance only)
with the schematic sub-ring, bias generator and buffers. Each drawn core output carries 19 to 23 fF of
wire, so the sub-ring's wire loads are 22 fF a node to keep its stages at the core's delay. The figures
below are from ``signoff sim`` of the ``bands`` bench at each corner on the cells of this revision.

.. list-table:: Band bench, extracted core
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - ``f4_lowest_mhz``
     - 450.3
     - 364.4
     - 552.3
     - at most 600
   * - ``f4_highest_mhz``
     - 1119
     - 908.5
     - 1368
     - at least 800
   * - ``f14_lowest_mhz``
     - 81.05
     - 71.94
     - 89.74
     - at most 200
   * - ``f14_highest_mhz``
     - 264.7
     - 223.1
     - 310
     - at least 200
   * - ``overlap_min_pct``
     - 22.51
     - 22.28
     - 21.58
     - at least 5
   * - ``subring_mismatch_pct``
     - -3.177
     - -3.314
     - -4.175
     - within 5
   * - ``quad_error_deg``
     - 0.3329
     - 0.6325
     - 0.2271
     -
   * - ``clk0_error_pct``
     - 0.1738
     - 0.2058
     - 0.1357
     - at most 2

The loop bench's band search now keeps code 8 for 800 MHz at tt, locking at 0.83 V, code 15 at ss_hot
(0.82 V) and code 3 at ff_cold (0.91 V). The tuning curves at tt are in ``doc/plots/tuning_tt.png``.

The end codes come from ``signoff sim`` of the ``bands`` bench at each corner on the same cells, with the
two ``vmid`` points added. Every other figure of those runs matches the table above. Those runs still
kept code 15 down to a count of 29, and the four-stage code 15 missed (-1.571, -1.839 and -1.615%). With
the limit of 30 now in the controller, the tt run was made again (``build/end_tt``), and the code-15
margins at ss_hot and ff_cold below are worked out from the same runs' frequencies at ``vmid`` and
1.2 V.

.. list-table:: End codes, extracted core
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Four-stage code 0 at ``vmid``
     - 520.6 MHz
     - 421.6 MHz
     - 634.5 MHz
     -
   * - Four-stage code 15 at ``vmid``
     - 995.0 MHz
     - 809.9 MHz
     - 1,216.4 MHz
     -
   * - Fourteen-stage code 0 at ``vmid``
     - 98.5 MHz
     - 86.6 MHz
     - 109.2 MHz
     -
   * - Fourteen-stage code 15 at ``vmid``
     - 227.6 MHz
     - 193.3 MHz
     - 265.1 MHz
     -
   * - Margin of four-stage code 0
     - 2.69%
     - 2.77%
     - 2.08%
     -
   * - Margin of four-stage code 15
     - 1.94%
     - 1.66% (worked out)
     - 1.92% (worked out)
     -
   * - Margin of fourteen-stage code 0
     - 7.46%
     - 6.52%
     - 7.59%
     -
   * - Margin of fourteen-stage code 15
     - 5.42%
     - 4.60% (worked out)
     - 5.97% (worked out)
     -
   * - ``end_code_margin_pct``
     - 1.944
     - 1.66 (worked out)
     - 1.92 (worked out)
     - at least 0
   * - ``rates_in_window``
     - 1
     - 1
     - 1
     -

Four-stage code 15 sets the figure. From ``vmid`` to 1.2 V it rises by only 12.2 to 12.5%, so a limit
of 29 counts, which with a count read one high keeps targets up to 14.3% above f(15, ``vmid``), was
too loose. Of the corners themselves only ss_hot keeps code 15, for 800 MHz, where it counts about 32.

The straight line through the window ends reads f(``vmid``) 0.1 to 1.8% high at the end codes, most in
the fourteen-stage ring at ff_cold. It would put the margins of code 0 0.3 to 1.6 points too high and
those of code 15 0.1 to 1.2 points too low.

Temperature drift
-----------------

A band is searched at the temperature that the die has at that moment, and it is kept while the die
warms or cools. ``make drift`` measures where that leaves each rate. It runs two benches at both ends of
the temperature range for each process, at the supply and passives of its sign-off corner: tt at
1.8 V, ss at 1.71 V with high passives and ff at 1.89 V with low passives, each at -40 and 125 C. The
``tuning`` bench (``python3 -m pigram.bands --table``) measures the four-stage ring with its bias
generator and buffers, as the band bench does, at every code and at ``vctrl`` of 0, 0.15, 0.3, 0.5,
0.675, 0.85, 1.025, 1.2, 1.4, 1.6 and 1.8 V. The ``model`` bench gives the loop's blocks and ``vmid`` at
the same end. tt_cold, tt_hot and ff_hot are corners of this run alone, written into its own
configuration beside the sign-off corners.

The code searched at one end is the code nearest the target at that end's ``vmid``, with exact counts
and the lower code on a tie. It is then held at the other end, and the margin is how far inside its
window (0.5 to 1.2 V) the rate lies there, in percent of the rate. The last column is the code that a
search at the holding end keeps. ``make drift`` prints the table and writes the loops of all six ends,
each the model bench's parameters with the measured tuning table, to ``tests/cases/drift_tuning.json``
for the logic bench.

.. list-table::
   :header-rows: 1

   * - Rate
     - Searched at
     - Code
     - Held at
     - 0.5 V
     - 1.2 V
     - Margin
     - Search there
   * - 800 MHz
     - tt_cold
     - 7
     - tt_hot
     - 631.1 MHz
     - 800.0 MHz
     - +0.0%
     - 10
   * - 800 MHz
     - tt_hot
     - 10
     - tt_cold
     - 796.6 MHz
     - 1042.7 MHz
     - +0.4%
     - 7
   * - 600 MHz
     - tt_cold
     - 1
     - tt_hot
     - 456.1 MHz
     - 587.4 MHz
     - -2.1%
     - 3
   * - 600 MHz
     - tt_hot
     - 3
     - tt_cold
     - 579.6 MHz
     - 773.2 MHz
     - +3.4%
     - 1
   * - 800 MHz
     - ss_cold
     - 11
     - ss_hot
     - 634.6 MHz
     - 815.6 MHz
     - +1.9%
     - 15
   * - 800 MHz
     - ss_hot
     - 15
     - ss_cold
     - 801.8 MHz
     - 1063.1 MHz
     - -0.2%
     - 11
   * - 600 MHz
     - ss_cold
     - 4
     - ss_hot
     - 475.6 MHz
     - 621.1 MHz
     - +3.5%
     - 6
   * - 600 MHz
     - ss_hot
     - 6
     - ss_cold
     - 585.2 MHz
     - 793.3 MHz
     - +2.5%
     - 4
   * - 800 MHz
     - ff_cold
     - 3
     - ff_hot
     - 607.6 MHz
     - 762.3 MHz
     - -4.7%
     - 6
   * - 800 MHz
     - ff_hot
     - 6
     - ff_cold
     - 798.3 MHz
     - 1029.6 MHz
     - +0.2%
     - 3
   * - 600 MHz
     - ff_cold
     - 0
     - ff_hot
     - 495.9 MHz
     - 627.6 MHz
     - +4.6%
     - 1
   * - 600 MHz
     - ff_hot
     - 1
     - ff_cold
     - 598.6 MHz
     - 784.8 MHz
     - +0.2%
     - 0

From -40 to 125 C the frequency of one code at ``vmid`` falls by 10 to 14%, about as much as a band
tunes from ``vmid`` to either end of its window (10 to 20%). Three of the twelve held codes leave their
rate outside the window: 600 MHz at tt searched cold (-2.1%), 800 MHz at ss searched hot (-0.2%) and
800 MHz at ff searched cold (-4.7%). Every held code still reaches its rate somewhere from 0 to 1.8 V,
because the curves go on past the window's ends. At ss and -40 C they flatten below 0.5 V, where code 15
runs at 796.0 MHz at 0.3 V and 801.8 MHz at 0.5 V. The controller page (Temperature change) gives what
the loop and controller then do.

The figures come from ``make drift`` on 7be57dc, with the extracted ring core and every other block
as a schematic. The tuning bench took 53.2 CPU minutes at the six ends (ss_cold alone, then the other
five side by side in 12.3 minutes of wall time), and the model bench 23.7 CPU minutes.

Accuracy
--------

The window and the kick were checked against long runs at tt. A 0.6 V kick in four-stage mode left the
first period of clk0 up to 2% slow (1,170 against 1,196 MHz at code 15 and 1.2 V), so the earlier bench,
which took that period in, read the four-stage bands 0.1 to 0.7% low. With the 0.3 V kick the four-period
mean at code 15 and 1.2 V lies within 0.1% of the settled frequency. At 50 steps a cycle trap integration
reads the four-stage ring about 0.1% low and the fourteen-stage ring up to 1% low against 200 steps a
cycle and a tenth of the tolerance, as before.

On the cells of revision ef89b74 the trim loop of ``bias_gen`` rings at codes 0 to 4 and 0.5 V, and the
period wanders by 3% from one period to the next in the fourteen-stage ring and by 1 to 3% in the
four-stage ring, growing over 100 ns (see the ring design notes). A four-period figure there is good to
about 1%. With the compensated trim loop and the redesigned buffer the periods settle, but the first
period after the kick is again slow at code 0 and 0.5 V (477 against 484 MHz at tt), so the four-period
mean there reads about 0.4% low.

CPU time
--------

.. list-table:: Band bench CPU time, schematic
   :header-rows: 1

   * - Run
     - tt
     - ss_hot
     - ff_cold
   * - Earlier bench, CI run in the bench CPU time record (96 points, probe runs, reruns)
     - 988 s
     - 960 s
     - 2,311 s
   * - Earlier bench, this machine beside other runs
     - 354 s
     -
     -
   * - This bench, this machine beside other runs
     - 135 s
     - 150 s
     - 399 s
   * - This bench, time points
     - 21,319
     - 22,325
     - 35,366
   * - This bench, Newton iterations
     - 98,664
     - 94,807
     - 349,237
   * - This bench with ``sel14`` swapped at the splice cell
     - 84 s
     - 73 s
     - 93 s
   * - This bench on the redesigned buffer, this machine beside other runs
     - 220 to 267 s
     - 121 s
     - 154 s
   * - This bench on the redesigned buffer, Newton iterations
     - 82,860
     - 79,775
     - 85,445

Every figure above is from ``signoff sim`` of the ``bands`` bench at that corner, with other simulations
running beside it on the 8 cores, which stretches the CPU time by up to about 40%. The time points and
Newton iterations, which the bench prints for each ngspice process, do not depend on the load. They
leave out the quadrature run of about 1,300 time points.

On the cells of revision ef89b74 the bench takes under 2.5 minutes at tt and ss_hot. At ff_cold it needs
3.5 times the Newton iterations of tt and takes 6.7 minutes, over the 6 minutes allowed, because the
buffers' open dummy outputs ring at the fast corner (see the ring design notes). The redesigned buffer
has no such output, and every corner then needs about 80,000 iterations. Its resistors make each
iteration dearer, and two runs of the same deck at tt took 220 and 267 s. The earlier bench had recorded
2.8 times the CPU time in the CI run that it took on this machine, so the figures of this bench in CI may
be higher than these.

The two ``vmid`` points a ring length add 5.4 to 5.7% to the Newton iterations and 5.5 to 6.2% to the
time points of the extracted-core bench, without the quadrature run. Each runs about 280 time points,
like the other band points, and the points of the grid run exactly as before. The CPU time beside other
runs moved more from the load than from the added points, so the table gives it for runs made one after
the other.

.. list-table:: Band bench with the end codes, extracted core
   :header-rows: 1

   * - Run
     - tt
     - ss_hot
     - ff_cold
   * - Time points, without and with the ``vmid`` points
     - 20,666 and 21,808
     - 20,614 and 21,752
     - 23,377 and 24,816
   * - Newton iterations, without and with the ``vmid`` points
     - 80,966 and 85,548
     - 77,798 and 82,178
     - 104,054 and 109,701
   * - CPU time without the ``vmid`` points, this machine beside other runs
     - 169.9 and 216.0 s
     -
     -
   * - CPU time with the ``vmid`` points, this machine beside other runs
     - 190.6 and 235.8 s
     - 139.6 s
     - 278.1 s

At tt the runs went without, with, with and without the points. The pairs differ by 12.2% and 9.2% and
the means by 10.5%, while the same deck without the points took 169.9 s and 216.0 s. The work counts
at ss_hot and ff_cold without the points are those of the same runs less the four ``vmid`` transients.

Sessions
~~~~~~~~

The bench runs each ring length in one ngspice session and keeps only the probed vectors. The runs
below are design runs by ``signoff sim`` on the machine shared with other designers, one at a time per
core (``bands_tt``, ``bands_ss_hot``, ``bands_ff_cold`` and ``bands_ss_cold`` under
``build/cpu_bands/``), on the extracted core. Every figure that the bench prints, every band point in
the log, the points chosen for the stage delays, the clock ratio and the quadrature run, and the time
points and Newton iterations of every batch are the same as in the CI run of d558b92. The bench before
the change was run again on the same machine at tt and ss_hot (``base_bands_tt`` and
``base_bands_ss_hot`` under ``build/cpu_bands/oldtree/build/``), and it too gave the CI run's figures.

.. list-table:: Band bench CPU time with sessions, extracted core
   :header-rows: 1

   * - Run
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - CI run of d558b92, benches side by side on 8 cores
     - 317 s
     - 200 s
     - 351 s
     - 312 s
   * - Bench before the change, design run
     - 195.6 s
     - 131.1 s
     -
     -
   * - Bench with sessions, design run
     - 175.9 s
     - 122.7 and 115.3 s
     - 215.8 s
     - 192.0 s

The second run at ss_hot (``bands2_ss_hot``) was made on the bench code as merged. On the same
machine the sessions take 6 to 12% off. The CI figures are higher for every bench, because
CI runs eight benches side by side, so the 38 to 45% between the CI run and these runs is mostly the
machine. The bench runs 68 band points a corner and each point pays for its own operating point. In the
CI decks of d558b92 run again outside signoff, the operating points took 64 and 51% of the CPU of the two ff_cold sweeps,
where most points need about 1,660 Newton iterations (dynamic gmin fails and true gmin stepping solves
them), 27% of the four-stage anchors at tt and 26% of the four-stage sweep at ss_hot, where most points
converge on Newton alone or on dynamic gmin. Parsing took about 1.7 s a deck. The ladder stays, because the operating point of a band
deck is not unique: source stepping solved the same points in a third of the iterations but moved the
fourteen-stage bands by up to 0.1% (see the ring design notes). The transients are fixed by the plan of
each point, because the clock ratio and the stage delays are taken over the second half of each run.
