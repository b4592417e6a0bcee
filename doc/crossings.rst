Crossing corners
================

The sign-off corners pair slow transistors with heat and low supply (ss_hot) and fast transistors with
cold and high supply (ff_cold), with the resistors and MIM capacitors at the extreme that goes with
them. The specification's ranges (1.71 to 1.89 V, -40 to 125 C) also allow the crossings below, at
which each block's shortest bench is run once before the corners count as closed. The crossings are
run outside CI, because the full set takes about 50 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ss_cold``
     - ss
     - 1.71 V
     - -40 C
     - high (as at ss_hot)
   * - ``ff_hot_low``
     - ff
     - 1.71 V
     - 125 C
     - low (as at ff_cold)
   * - ``ss_passives_low``
     - ss
     - 1.71 V
     - 125 C
     - low
   * - ``ff_passives_high``
     - ff
     - 1.89 V
     - -40 C
     - high

The last two keep the supply and temperature of ss_hot and ff_cold and turn the passives against the
transistors. The kit selects the passives through its ``res_*__cap_*`` corner files, so a high
resistor comes with a high MIM capacitor and a low one with a low capacitor.

Running the crossings
---------------------

You run every bench at every crossing from the project root:

.. code-block:: sh

   make crossings

The script ``pigram/crossings.py`` writes ``build/crossings/crossings.toml``, which includes
``signoff/pigram.toml`` and adds the four crossings as corners, and then calls ``signoff sim`` once for
each bench and crossing, one run at a time. signoff therefore builds the kit header, the netlists (the
extracted ring core included) and the start-up settings exactly as it does for the sign-off corners, and
judges each row against its own limit. Each run is kept in ``build/crossings/runs/BENCH_CROSSING/`` with
its output in ``build/crossings/logs/``. The table below is printed at the end and written to
``build/crossings/table.rst``. Use ``--bench`` and ``--crossing`` to repeat one run, and ``--table`` to
print the table of the stored runs without simulating.

The benches are the shortest one of each block: ``pfd``, ``dividers``, ``buffers``, ``filter``,
``follower`` (ten mismatch samples, as in its row), ``bias``, ``pump``, ``bands`` and ``model``. The
``loop`` and ``quadrature`` benches are not run at the crossings, because they take 8 to 10 and 3 CPU
minutes a corner. ``pfd``, ``dividers`` and ``buffers`` have no rows, so the script checks that they
still work with the levels below, and lists any measure that found nothing, because a failed measure
keeps its old value.

.. list-table::
   :header-rows: 1

   * - Bench
     - Checks
   * - ``pfd``
     - ``win`` low at 0 and at 150 ps of skew either way, high at 250 ps either way, and ``up`` and ``dn``
       pulses of 100 to 2000 ps at zero skew
   * - ``dividers``
     - ``fb`` at 100 MHz and ``fbc`` at 50 MHz (within 1%) in the 800, 600 and 200 MHz modes, 1.3 GHz
       divided by 8 and 6, and ``fb`` high for at least 2.5 ns in the 600 MHz mode
   * - ``buffers``
     - an output that toggles (a duty cycle is measured) in each of the seven ring-buffer cases

Results
-------

The table comes from one ``make crossings`` run of f316741, whose cells are those of the sign-off
run of this revision, with each figure from the ``signoff sim`` run of its bench at its crossing, kept
in ``build/crossings/runs/BENCH_CROSSING/``. ss, 1.71 V, -40 C is no longer a crossing, because it is
the sign-off corner ss_cold. The Netlist column says whether a figure comes from the schematic, from
the extracted ring core with schematic blocks around it, or from the loop model fitted to those
benches. ``follower`` gives the worst of its ten samples, and ``function`` is the check of a bench
without rows. The stretch rows are printed and gate nothing.

The run took 43.1 CPU minutes for the 27 runs, of which the ``model`` runs took 13.8 minutes and the
``bands`` runs 12.0 minutes. The crossings were run as four ``pigram.crossings`` processes side by
side, one for ``pfd``, ``dividers`` and ``pump`` and one for the other benches at each crossing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - Netlist
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - ``pfd``
     - function
     - 7 checks
     - schematic
     - works
     - works
     - works
   * - ``dividers``
     - function
     - 9 checks
     - schematic
     - works
     - works
     - works
   * - ``buffers``
     - function
     - 7 checks
     - schematic
     - works
     - works
     - works
   * - ``filter``
     - ``filter_preset``
     - at most 150
     - schematic
     - 86.62 ns, met
     - 88.7 ns, met
     - 107.3 ns, met
   * - ``follower``
     - ``follower_offset``
     - at most 5
     - schematic
     - 3.284 mV, met
     - 4.305 mV, met
     - 2.579 mV, met
   * - ``bias``
     - ``trim_margin``
     - at least 60
     - schematic
     - 90.03 deg, met
     - not measured
     - 98.1 deg, met
   * - ``pump``
     - ``pump_lock_offset``
     - at most 15
     - schematic
     - 14.34 ps, met
     - 8.209 ps, met
     - 11.97 ps, met
   * - ``pump``
     - ``pump_matching``
     - at most 5
     - schematic
     - 1.47 %, met
     - 1.866 %, met
     - 0.6722 %, met
   * - ``bands``
     - ``band_600_four_stage``
     - at most 600
     - extracted ring core, other blocks schematic
     - 442.8 MHz, met
     - 429.4 MHz, met
     - 461.6 MHz, met
   * - ``bands``
     - ``band_800_four_stage``
     - at least 800
     - extracted ring core, other blocks schematic
     - 1078 MHz, met
     - 989.1 MHz, met
     - 1180 MHz, met
   * - ``bands``
     - ``band_200_fourteen_low``
     - at most 200
     - extracted ring core, other blocks schematic
     - 84.51 MHz, met
     - 88.75 MHz, met
     - 69.59 MHz, met
   * - ``bands``
     - ``band_200_fourteen_high``
     - at least 200
     - extracted ring core, other blocks schematic
     - 264 MHz, met
     - 234 MHz, met
     - 254.8 MHz, met
   * - ``bands``
     - ``band_overlap``
     - at least 5
     - extracted ring core, other blocks schematic
     - 21.23 %, met
     - 15.63 %, met
     - 22.21 %, met
   * - ``bands``
     - ``clock_follows_ring``
     - at most 2
     - extracted ring core, other blocks schematic
     - 1.077 %, met
     - 1.065 %, met
     - 0.7672 %, met
   * - ``bands``
     - ``end_code_reach``
     - at least 0
     - extracted ring core, other blocks schematic
     - 0.8572 %, met
     - -10.49 %, missed
     - 2.191 %, met
   * - ``model``
     - ``cold_lock``
     - at most 3
     - model, gains from the extracted ring core, other blocks schematic
     - 2.255 us, met
     - 2.055 us, met
     - 2.255 us, met
   * - ``model``
     - ``loop_bandwidth``
     - at least 4, at most 8
     - model, gains from the extracted ring core, other blocks schematic
     - 5.048 MHz, met
     - 5.072 MHz, met
     - 5.869 MHz, met
   * - ``model``
     - ``phase_margin``
     - at least 55
     - model, gains from the extracted ring core, other blocks schematic
     - 57.06 deg, met
     - 57.57 deg, met
     - 56.65 deg, met
   * - ``model``
     - ``random_jitter``
     - at most 10
     - model, gains from the extracted ring core, other blocks schematic
     - 15.9 ps, missed
     - 13.9 ps, missed
     - 20.33 ps, missed
   * - ``model``
     - ``reference_spur`` (stretch)
     - at most -30
     - model, gains from the extracted ring core, other blocks schematic
     - -83.78 dBc, met
     - -67.15 dBc, met
     - -70.21 dBc, met
   * - ``model``
     - ``relock_self_refresh`` (stretch)
     - at most 15
     - model, gains from the extracted ring core, other blocks schematic
     - 16 cycles, missed
     - 16 cycles, missed
     - 15 cycles, met
   * - ``model``
     - ``ring_period_spread``
     - at most 2
     - model, gains from the extracted ring core, other blocks schematic
     - 0.005174 ps, met
     - 0.005393 ps, met
     - 0.002122 ps, met

The ring buffer switches in every case at the three crossings, and clk0 follows the ring within 1.08%
in both ring lengths. Two rows miss at ss_passives_low, both from the bias generator at code 15 and
1.2 V (see the last section). ``random_jitter`` misses at every crossing as it does at the sign-off
corners, and ``relock_self_refresh`` is a stretch row.

Misses
------

Every figure in this section comes from the schematic unless it names the extracted ring core or
the model.
The probe decks named here are copies of a bench's own run deck (``run.sp`` and ``cells.spice`` from
its run folder), edited as stated and run with the same start-up settings. They are kept under
``build/crossings/probe/``, which is not committed, and were run once each.

Ring buffer stops switching at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 1.71 V and -40 C ``buf_d2s`` gives no output edge in the five 800 MHz and 1 GHz cases of the
``buffers`` testbench. Only the 200 MHz wide-swing case switches, and the divider case behind an
800 MHz buffer prints that case's stale values, because its measures found nothing. The ``bands`` testbench fails there
for the same reason, because ``clk0`` has a single edge in its quadrature run, so none of its rows is
printed at ss_cold. The extracted ring itself still covers the bands in that run (four stages 400.5 to
1064.9 MHz and fourteen stages up to 244.4 MHz over codes 0 to 15 and 0.5 to 1.2 V).

The self-biased inverters cause it. Their operating point reads a threshold of 1.09 V for the PMOS
(XM5) and 0.70 V for the NMOS (XM6), which add up to more than the 1.71 V supply, so both devices sit
below threshold at the 0.68 V trip point. ``qa`` still swings 0.57 V and ``ga`` 0.30 V, but ``x`` only
moves from 0.47 to 0.86 V and never crosses the output driver's threshold (probe ``buf_base``).

With LVT devices in both self-biased inverters the output swung rail to rail at ss_cold (probe
``buf_lvt``), but the duty cycle fell to 29 to 44% at tt, ss_hot and ff_cold (probes ``bufc_lvt_*`` and
``bufc_lvt2_*``, the second with an LVT output driver as well). The buffer was redesigned instead (see
the buffer design notes): a replica-biased resistor-loaded pair behind the coupling capacitors, a second
coupling into a self-biased inverter with a low-threshold PMOS, and a driver with a low-threshold PMOS.
ss_cold is now a sign-off corner. There the ``buffers`` testbench switches in all seven cases with a
duty cycle of 49.6 to 53.6% (run ``buf2_ss_cold`` under ``build/buffer/``), and the ``bands``
testbench prints every row, with ``clock_follows_ring`` missed at 3.47% (run ``b2_ss_cold``). The
``buffers`` rows of the three crossings in the table above were rerun with the new cell and still work
(runs ``buffers_*`` under ``build/crossings/runs/``).

Detector window narrow at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``win`` reads high at 150 ps of skew either way at ss_cold. A skew sweep with the ``pfd`` deck (probe
``pfd_ss_cold``) puts the edges between 140 and 150 ps with ``fb`` late and between 115 and 130 ps with
``ref`` late, below the 150 ps that the detector's window is designed to hold. Which of the two
strobes sets each edge at ss_cold was not probed. The lock detector is only made stricter, since the static phase error (80 ps at most) stays
inside the window, but the loop model assumes a 200 ps window.

ss_cold has since become a sign-off corner, and the window is now held there (see the detector notes,
"Window too narrow at ss_cold"). The dlygate4sd3 strobe set the edge at 144 to 148 ps, and one inv_1
load on each strobe output moved it to 176 to 180 ps. The ``pfd`` testbench, now driven as in the loop,
reads ``win`` low at 0 and 150 ps either way and high at 250 ps either way at ss_cold.

Follower offset at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~

The hold follower's offset reaches 15.8 mV (at most 5) at ss_cold, in every one of the ten samples
(8.7 to 15.8 mV), always at C1 of 1.2 V. It is systematic. The ``filter`` run at ss_cold shows the
cause in its operating point at 1.2 V: the PMOS mirror of the follower takes a Vsg of 1.11 V, so the
mirror node sits at 0.60 V, while the LVT input pair's common source is at 0.57 V. The input pair is
left with 30 mV across it and falls into triode.

With LVT PMOS in the mirror and the output device (XM5 to XM7, same sizes) sample 5 at ss_cold gives
1.98 mV instead of 15.8 mV (probe ``fol_lvt_ss_cold``). The same change stopped the deck at tt, ss_hot
and ff_cold with a BSIM parameter-check error in the pump's XM24, so the change was not made then.

Since ss_cold became a sign-off corner the follower has been redesigned as a folded cascode, and the
worst of ten samples is 3.04, 3.36, 3.06 and 4.09 mV at tt, ss_hot, ff_cold and ss_cold. It cannot yet
hold R's far end in the whole loop at ss_cold (see the loop filter notes, section Follower at ss_cold).

Pump lock offset at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lock-cycle charge is 22 to 34 ps (at most 15) over 0.5 to 1.2 V at ss_cold, always towards DN.
The detector gives ``dn`` 10 ps longer than ``up`` there, and the pump adds the rest. A probe that
reads the steering switches' own currents (``pump_split``) gives, per cycle, 914 ps of Icp through DN
and 890 ps through UP at 0.85 V at ss_cold, against 764 and 767 ps at ss_passives_low (same transistors
and supply at 125 C). At cold each switch delivers about 200 ps of Icp beyond its detector pulse, and
the DN switch about 14 to 24 ps more than UP. Retiming the switch drivers would move every corner, so
no fix was made.

With the detector driven as in the loop and the UP NAND pull-down recentred for it (see the pump notes,
"Lock charge centred on the testbench's own edges"), the pump testbench at ss_cold gives a worst lock
offset of 27.4 ps, still towards DN at every level. The attempts on it are in the pump notes, "Lock
offset at ss_cold".

Bias trim loop out of range at ss_passives_low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With low resistors against slow transistors at 125 C, code 15 at a vctrl of 1.2 V asks for 266 uA in
the probe tail, as much as at ff_hot_low. The replica loop's amplifier then sits at 1.68 V, near the
rail, and the replica is 253 mV off its target, so the loop has no gain and its unity crossing is not
found. The row is therefore not measured. The other three points give 88 to 92 degrees. The loop
locks at code 10 and 0.81 V there in the ``model`` run, far from this point, and the bands still
reach 989 MHz. No fix was made.

The same saturation now shows in ``end_code_reach`` (run of f316741). Code 15 of the fourteen-stage
ring runs at 228.6 MHz at ``vmid`` and only 225.8 MHz at 1.2 V, and the four-stage code 15 reaches
989.1 MHz at 1.2 V against 931.3 MHz at ``vmid``. The code keeps targets up to f(15, ``vmid``) times 32/29
without ``cal_fail``, so the margins are -10.49 and -3.75%. On a die slower than this crossing, where
the target needs code 15 near the top of its window, the search could keep code 15 without
``cal_fail`` and the loop would still not reach the target. The repair is the bias generator's headroom at code 15 and 1.2 V, which
belongs to the control path's redesign. Both misses stand in the open list.

Loop bandwidth and phase margin at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This section is from the crossing run before ss_cold became a sign-off corner. The ``model`` run at
ss_cold gave 8.007 MHz (at most 8) and 53.5 degrees (at least 55). The loop locks
at code 11 and 0.79 V, where the extracted ring's gain is 401 MHz/V, against 238 to 300 MHz/V at the
other crossings and 307 MHz/V at tt, and Icp x R is 26.7 uA x 42.0 kOhm = 1.12 V. Note that the loop
could not run at ss_cold at all while the ring buffer fails there. No fix was made.

Random jitter
~~~~~~~~~~~~~

The model's estimate is 13.9 to 20.3 ps (at most 10) at every crossing, as it is at the sign-off
corners, where the row is already open.

Filter preset at ss_cold (fixed)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The preset from 1.2 V took 261 ns (at most 150) at ss_cold in the first run. Near vmid both halves of
each preset switch sit near threshold there, because the NMOS gate has 0.86 V of drive against its
source at 0.85 V and the PMOS has only 0.85 V of Vsg. Doubling the C1 switch widths gave 193 ns (probe
``filter_wide2``). Making the two NMOS preset switches (XM17 and XM19 in ``loop_filter``) LVT gave
143 ns (probe ``filter_lvt``), and that change was made. Their gates are at least 0.5 V below their
sources when off, so they add no leakage to C1.

After the change the ``filter`` bench gives 100.1 ns at tt, 115.4 ns at ss_hot and 86.6 ns at ff_cold
(``signoff sim`` at those corners, ``build/crossings/fix_filter``), and 142.9 ns at ss_cold. The
``follower`` bench, with its ten samples, gives at most 2.63 mV at tt, ss_hot and ff_cold
(``build/crossings/fix_follower``). The ``model`` bench after the change gives a bandwidth of 5.71,
4.42 and 6.31 MHz and a phase margin of 57.7, 60.8 and 56.8 degrees at tt, ss_hot and ff_cold, with
random jitter of 16.5, 15.6 and 18.5 ps as before (``build/crossings/fix_model``). The ``loop`` bench
was not rerun. It holds ``preset`` low throughout, so the switches stay off there.
