Charge pump and loop filter
===========================

The charge pump (``cpump``) mirrors the 25 uA that the bias generator sources into ``icp`` to a DN sink
and, through an NMOS-to-PMOS mirror, to an UP source. Every current source is a stacked pair on one
gate, in which a wide upper device cascodes a long lower one, so the sources keep their current down to
about 0.3 V of headroom. Each current is steered either to ``out`` or to a replica node that two
five-transistor amplifiers (an LVT NMOS pair and a PMOS pair in parallel) hold at the voltage of
``out``. The drive of each steering pair is skewed so that the pair makes before it breaks. With ``en``
low both currents go to the replica node.

The loop filter (``loop_filter``) is R (27 kOhm, res_high_po, 1 um wide), C1 (three 1.4 pF MIM units)
behind a transmission gate, and C2 (0.28 pF) on ``vctrl``. While ``hold`` is high the C1 switch opens
and a two-stage follower of C1's voltage drives the far end of R through its own switch. The follower
senses that node beyond its switch, so the switch drop does not add to the offset. The follower runs
while ``hold`` is low too, with its input taken from its own output, so it is already settled when hold
rises. While ``preset`` is high, two transmission gates tie ``vctrl`` and C1 to ``vmid``.

Running the testbenches
-----------------------

You run the two testbenches from the project root:

.. code-block:: sh

   signoff sim signoff/pigram.toml pump --corner ss_hot
   signoff sim signoff/pigram.toml filter --corner ss_hot

Use ``--corner tt`` and ``--corner ff_cold`` for the other corners. In both testbenches a bench current
source stands in for the bias generator's 25 uA into ``icp``. Control inputs come from pulse or PWL
sources with 80 ps edges through two inverters.

The pump testbench holds ``out`` with a voltage source. It sweeps ``out`` from 0.3 to 1.6 V with UP held
on and DN off and then the reverse, and it reads the current with ``en`` low at 0.85 V. It then runs
eight reference cycles with both pulses 0.5 ns wide and integrates the current of the last one at 0.5,
0.85 and 1.2 V. A positive charge leaves ``out``, as DN does. The power excludes the reference
current.

The filter testbench presets each filter through a 5 kOhm source resistance and then asserts ``hold``
for 60 ns. It reads the follower offset (``rb`` less ``c1``) at three C1 levels, with no load and with
25 uA in either direction through R. A pump with 3 ns UP and 0.5 ns DN pulses feeds one filter during
hold. Two filters start at 0.5 and 1.2 V and are preset from 10 ns. A 2 uA step with the switches idle
gives R, C1 and C2 (C2 includes the switch and wire capacitance on ``vctrl``).

Pump results
------------

All figures come from schematic simulation in the pump testbench. Currents are in uA.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - tt
     - ff_cold
   * - UP at 0.3, 0.4, 0.85 V
     - 24.74, 24.74, 24.73
     - 24.82, 24.82, 24.81
     - 24.95, 24.95, 24.94
   * - UP at 1.3, 1.6 V
     - 24.56, 12.40
     - 24.76, 21.20
     - 24.91, 24.71
   * - DN at 0.3, 0.4, 0.85 V
     - 22.51, 24.46, 24.94
     - 24.25, 24.78, 24.96
     - 24.67, 24.82, 24.98
   * - DN at 1.3, 1.6 V
     - 24.96, 24.96
     - 24.98, 24.99
     - 25.01, 25.02
   * - Worst UP and DN mismatch, 0.4 to 1.3 V (%)
     - 1.62
     - 0.90
     - 0.53
   * - Worst mismatch, 0.3 to 1.6 V (%)
     - 67.2
     - 16.4
     - 1.24
   * - Current with ``en`` low (nA)
     - 0.008
     - 0.0001
     - 0.0002
   * - Net lock charge at 0.85 V (fC)
     - -0.16
     - 0.01
     - -0.23
   * - Same, as a phase offset at 25 uA (ps)
     - -6.3
     - 0.3
     - -9.3
   * - Net lock charge at 0.5 V and 1.2 V (fC)
     - -1.64, 2.94
     - -1.18, 2.36
     - -1.18, 1.18
   * - Pump supply power in lock (uW)
     - 140
     - 143
     - 150

The specification's pump condition (5% from 0.4 to 1.3 V at 1.71 V) is met at ss_hot with 1.62%. At
1.6 V and ss_hot the UP source has 0.11 V of headroom and falls to half current. Note that the lock
charge grows toward the ends of the vctrl window, to about 2.9 fC (120 ps at 25 uA) at 1.2 V and ss_hot.

Filter results
--------------

All figures come from schematic simulation in the filter testbench.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - tt
     - ff_cold
   * - Follower offset at C1 0.5, 0.85, 1.2 V (mV)
     - -1.65, -0.48, -1.77
     - -1.98, -0.44, -2.25
     - -2.27, -0.42, -1.31
   * - Offset with 25 uA sunk, sourced (mV)
     - 3.61, -3.12
     - 1.15, -1.60
     - 0.49, -1.12
   * - Offset error 3 ns and 10 ns after hold rises (mV)
     - 0.59, 0.34
     - 0.03, 0.49
     - 0.74, 0.41
   * - C1 step over a pumped hold (mV)
     - 0.35
     - 0.21
     - 0.03
   * - vctrl step over the same hold (mV)
     - 184
     - 156
     - 129
   * - Preset time, vctrl from 0.5 V and 1.2 V (ns)
     - 132, 142
     - 108, 123
     - 90, 98
   * - Preset time, C1 from 0.5 V and 1.2 V (ns)
     - 140, 150
     - 112, 127
     - 91, 99
   * - R (kOhm)
     - 31.5
     - 26.9
     - 22.9
   * - C1, C2 (pF)
     - 4.76, 0.338
     - 4.24, 0.301
     - 3.75, 0.267

The preset times are to within 5 mV of ``vmid`` with its 5 kOhm source resistance. A preset pulse of
at least 160 ns brings both ``vctrl`` and C1 within 5 mV from either end of the window at every corner.
The follower offset stays under 5 mV at every corner from 0.5 to 1.2 V, loaded or not.
