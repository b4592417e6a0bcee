PIGRAM datasheet
================

PIGRAM is the clock of a DRAM interface on SKY130. A charge-pump PLL multiplies a 100 MHz reference to
an 800 or 600 MHz memory clock in four phases (0, 90, 180 and 270 degrees), and to 200 MHz for
initialization and training. It runs from 1.8 V plus or minus 5%, from -40 to 125 C. Its ring keeps one
band code for each rate, so a rate change or a self-refresh exit restarts near frequency and skips the
band search.

Block diagram
-------------

::

   REF --> refbuf --> pfd --up/dn--> cpump --> loop_filter --vctrl--> bias_gen --vbn, vbp--+
                      ^   \--win------------------------------+                          |
                      |                                        v                          v
                      fb <-- div34 <-- div2 <-- buf_d2s     controller    ring core (4 splice cells)
                      |                   (clkdiv)             ^    \          + 10-stage sub-ring
                      +--> div2c --> fbc ----------------------+     \--band, mode, restart--> core
                                                                   buf_d2s x4 --> CLK0, CLK90, CLK180, CLK270

The oscillator is a four-stage differential ring of NMOS pairs with symmetric loads. Every stage is a
splice cell with a second input pair. In stage 1 that pair takes a ten-stage sub-ring, so ``sel14``
makes a fourteen-stage ring for the 200 MHz mode. A 4-bit current band covers the process corners, and
``vctrl`` tunes within the band through a V-to-I converter. A replica bias holds the ring's swing. Four
differential-to-CMOS buffers bring out the phases, and one more drives the feedback divider.

The controller is synthesisable SystemVerilog clocked by REF. It searches the band by counting the
feedback clock, restarts the loop, detects lock, switches modes and holds the registers.

.. list-table:: Modes
   :header-rows: 1

   * - Rate
     - Ring
     - Feedback divider
     - Output
     - Phases in quadrature
   * - 800
     - 4 stages
     - 8
     - 800 MHz
     - yes
   * - 600
     - 4 stages
     - 6
     - 600 MHz
     - yes
   * - 200
     - 14 stages
     - 2
     - 200 MHz
     - no (CLK0 only is specified)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ref``
     - in
     - reference clock, 100 MHz, CMOS
   * - ``rst_n``
     - in
     - asynchronous reset of the controller, active low
   * - ``reg_addr[2:0]``, ``reg_wdata[7:0]``, ``reg_we``
     - in
     - register port, sampled at the rising edge of ``ref``
   * - ``reg_rdata[7:0]``
     - out
     - the register at ``reg_addr``, one REF cycle after the address
   * - ``lock``
     - out
     - lock flag
   * - ``clk0``, ``clk90``, ``clk180``, ``clk270``
     - out
     - the four output phases, CMOS (the loop bench loads each with 30 fF)
   * - ``vdd``, ``vss``
     - supply
     - 1.71 to 1.89 V

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
   * - 0
     - CTRL
     - 0 enable, 2:1 rate (0 for 800, 1 for 600, 2 for 200 MHz), 3 self_refresh, 4 recalibrate (reads
       0), 5 band_override
     - 0x00
   * - 1
     - STATUS (read)
     - 0 lock, 1 loss_of_lock (write 1 to clear), 2 cal_done, 3 cal_fail, 7:4 current band
     - 0x00
   * - 2, 3, 4
     - BAND_800, BAND_600, BAND_200
     - 3:0 code, 7 valid
     - 0x00
   * - 5
     - LOCK_CFG
     - 3:0 clean cycles for lock, 7:4 hold cycles
     - 0x68
   * - 6
     - COUNT (read)
     - last count of the feedback clock
     - 0x00

The controller page gives every field's behaviour, the band search and the clock crossings.

Start-up
--------

The bias generator runs whenever vdd is up, and its constant reference settles through a 160 kHz
low-pass. Set enable no sooner than 10 us after vdd has reached 1.71 V. A band searched earlier is
counted on a ring that still runs slow, and it is stored as valid. In the bias testbench a ring tail
comes within 1% of its settled current 9.0 us after a supply step at ss_hot and 8.7 us at ss_cold, with
code 8 and ``vctrl`` at ``vmid`` (project row ``powerup_settle``, schematic, CI run of b3973a7).

You release ``rst_n`` with REF running, write the rate to CTRL and set enable. The controller turns the
ring on with ``vctrl`` preset to ``vmid`` and waits 20 REF cycles for ``vbn`` and the preset. With no
valid band for the rate it searches the band: codes 8, 4, 2 and 1 in turn, each counted over 32 REF
cycles, then the nearer of the last two codes. It then restarts the loop. The pump turns on with
``int_hold`` at a rising REF edge, and the dividers and detector leave reset at the next falling edge,
so the first compared edges follow half a cycle later with the pump already on. ``int_hold`` lasts the
release cycle and the hold cycles of LOCK_CFG, which keeps C1 still while the proportional path removes
the phase error. ``lock`` rises after the clean cycles of LOCK_CFG with ``win`` low. cal_fail is raised
when code 0 counts more than 3 above the target or code 15 more than 2 below it, because code 15 gains
only about 12% from ``vmid`` to the top of the ``vctrl`` window.

Rate change and self-refresh
----------------------------

A write of another rate drops ``lock``, holds the dividers and detector, switches the ring length and
divider, loads the stored band of the new rate and presets ``vctrl`` for 16 cycles. A rate with no
valid band is searched first. The restart then follows. After a rate change to 200 MHz the whole
transistor loop flags lock 21 to 88 cycles after the pump-on with 8 clean cycles and 28 to 95 with 15
(``training`` bench, transistors, CI run of b3973a7), the longest at
ss_hot, where the fourteen-stage loop rings for about 70 cycles. The controller page lists the lock times
of each mode.

Setting self_refresh turns the pump and ring off and holds the dividers. The filter keeps ``vctrl``.
Clearing it turns the ring on with the stored band and restarts after one cycle, without a preset. A
self-refresh of 1024 REF cycles or more, one entered out of lock, or one during which the rate was
changed leaves through the rate-change path instead.

Temperature change
------------------

A band is searched at the temperature that the die has at that moment. From -40 to 125 C the frequency
of one code falls by 10 to 14% (``make drift`` on 7be57dc, extracted ring core), about as much as a band tunes from ``vmid`` to either end of the
``vctrl`` window, so after a change over most of the range the loop can hold its rate with ``vctrl``
outside the 0.5 to 1.2 V window. While the stored band still reaches the rate, the loop follows the
drift in lock or relocks by itself on the same band. When ``lock`` stays low for 64 cycles (128 at
200 MHz), the
controller drops the band, sets loss_of_lock and searches the rate again. In the logic bench of the CI
run of d58143e (the controller against the loop model, with loops measured at both ends of the range),
that relock took 273 cycles (2.7 us) after a self-refresh exit from
125 to -40 C at ss, and a band that could not reach its rate at all relocked 297 cycles (3.0 us) after
the rate change that used it. Writing recalibrate searches the current rate at the present temperature
at any time.

Results
-------

The four-stage ring core is drawn in Magic, and every bench that holds the ring simulates its extracted
netlist (capacitance only). The other blocks are schematics with junction areas and estimated wire
loads. Every figure below is from ``signoff run signoff/pigram.toml`` in the CI run of b3973a7, at tt
(1.8 V, 25 C), ss_hot (slow transistors, high resistors and capacitors, 1.71 V, 125 C), ff_cold (fast
transistors, low resistors and capacitors, 1.89 V, -40 C) and ss_cold (slow transistors, high resistors
and capacitors, 1.71 V, -40 C). The source column says whether a figure comes from the transistors
(extracted core with schematic blocks) or from the loop model, whose parameters the model bench
measures on the same transistors at the same corner. The phase step is run with feedback leading and
with REF leading, and each figure of the ``loop`` bench is the worse of the two. It starts with
``vctrl`` and C1 preset to the lock voltage, as after a short self-refresh exit. A rate change presets
``vctrl`` to ``vmid``, up to a band's tuning from ``vmid`` away from the lock point, so the same step
settles more slowly after it. Random jitter and phase noise are estimates from simulated impulse
sensitivity and device noise, not measurements of a noisy transient.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - Source
   * - Lowest four-stage band
     - at most 600 MHz
     - 454
     - 367
     - 559
     - 406
     - transistors, ``bands``
   * - Highest four-stage band
     - at least 800 MHz
     - 1118
     - 908
     - 1366
     - 1062
     - transistors, ``bands``
   * - Lowest fourteen-stage band
     - at most 200 MHz
     - 82.0
     - 72.6
     - 91.7
     - 70.7
     - transistors, ``bands``
   * - Highest fourteen-stage band
     - at least 200 MHz
     - 265
     - 223
     - 310
     - 244
     - transistors, ``bands``
   * - Least band overlap
     - at least 5%
     - 21.3
     - 21.4
     - 20.0
     - 25.7
     - transistors, ``bands``
   * - Phase step settling, 2.5 ns, worse sign, from the lock voltage
     - at most 25 cycles
     - 11
     - 18
     - 8
     - 11
     - transistors, ``loop``
   * - Lock flagged, 8 clean cycles, worse sign
     - at most 35 cycles
     - 15
     - 23
     - 15
     - 17
     - transistors with the controller's RTL on ``win``, ``loop``
   * - Lock flagged after a rate change to 200 MHz from ``vmid``, 8 or 15 clean cycles, worse sign
       (project row)
     - at most 35 cycles
     - 44
     - 95
     - 35
     - 36
     - transistors with the controller's RTL on ``win``, ``training``
   * - Static phase error with mismatch
     - at most 80 ps
     - 31.6
     - 39.0
     - 29.2
     - 76.3
     - transistors, ``loop``
   * - Power in lock at 800 MHz
     - at most 9 mW
     - 6.55
     -
     -
     -
     - transistors, ``loop``
   * - Model against transistors, phase step, worse sign
     - at most 20%
     - 13.2
     - 20.6
     - 9.7
     - 9.4
     - model and transistors, ``loop``
   * - Cold lock with band search
     - at most 3 us
     - 2.11
     - 2.08
     - 2.05
     - 2.07
     - model with the controller, ``model``
   * - Unity-gain frequency
     - 4 to 8 MHz
     - 5.53
     - 4.28
     - 6.13
     - 8.05
     - model, ``model``
   * - Phase margin
     - at least 55 deg
     - 61.9
     - 64.5
     - 60.6
     - 59.7
     - model, ``model``
   * - Unity-gain frequency, measured vctrl node and control path (project row)
     - 4 to 8 MHz
     - 5.98
     - 4.50
     - 6.54
     - 8.39
     - model from transistor responses, ``model``
   * - Phase margin, measured vctrl node and control path (project row)
     - at least 55 deg
     - 56.7
     - 55.1
     - 58.2
     - 56.4
     - model from transistor responses, ``model``
   * - Random jitter, 100 kHz to 50 MHz, estimate
     - at most 10 ps
     - 16.4
     - 15.5
     - 18.3
     - 13.9
     - model estimate, ``model``
   * - Quadrature error with mismatch, worst of 10
     - at most 4 deg
     - 6.01
     - 7.31
     - 5.65
     - 10.25
     - transistors, ``quadrature``
   * - Duty cycle error of the clocks, worst of 10
     - at most 3%
     - 1.44
     - 2.42
     - 2.09
     - 2.90
     - transistors, ``quadrature``
   * - Reference spur (stretch)
     - at most -30 dBc
     - -67.9
     - -70.2
     - -67.8
     - -53.2
     - model from the pump and ring gain, ``model``
   * - Relock after self-refresh (stretch)
     - at most 15 cycles
     - 16
     - 16
     - 15
     - 16
     - model with the controller, ``model``
   * - Controller routed, violations
     - 0
     - 0
     -
     -
     -
     - stock OpenROAD flow, ``flow``
   * - Controller worst slack, 5% derate, slow and fast
     - at least 0 ns
     - 0.529 and 0.125
     -
     -
     -
     - stock OpenROAD flow, ``flow``
   * - Top band of the drawn core alone
     - at least 800 MHz
     - 1133
     - 920
     - 1385
     - 1077
     - extracted layout, ``core``

.. image:: plots/tuning_tt.png

.. image:: plots/lock_tt.png

.. image:: plots/phase_noise_ss_hot.png

.. image:: plots/layout_ring_core.png

Changes from the published design
---------------------------------

PIGRAM starts from the configurable ring PLL of Gupta, M, V and G M, "Configurable Phase Locked Loop
using Multi-Oscillator Feedback" (sections 2.1 and 2.2), a 45 nm design whose four-stage ring becomes a
fourteen-stage ring by inserting a ten-stage sub-ring through a multiplexer. PIGRAM keeps that idea and
changes the rest for a memory clock on SKY130.

.. list-table::
   :header-rows: 1

   * - Published design
     - PIGRAM
     - Reason
   * - A multiplexer between the main ring and the sub-ring
     - The splice is a second input pair inside every core stage, idle in stages 2 to 4
     - A multiplexer adds delay to one stage only and skews the four phases. Identical stages keep them
       in quadrature.
   * - Tuning by ``vctrl`` alone, 1.35 to 1.44 GHz in four stages (section 3, table 2)
     - A 4-bit current band and a V-to-I converter, each band plus or minus 20% over 0.5 to 1.2 V
     - SKY130's corners move the ring's frequency by far more than a narrow tuning range covers, and a low
       gain a band keeps the loop's dynamics and noise in bounds.
   * - Enable pins En1 and En2 choose the ring length and the division
     - A controller with registers chooses the rate, searches and stores the band, and restarts the loop
     - A memory controller changes rate and leaves self-refresh often, so relock must skip the search and
       start near frequency.
   * - A plain charge pump and filter
     - A pump with a replica amplifier matched from 0.4 to 1.3 V, and a filter with a hold follower and a
       preset
     - The static phase error and the settling of a 2.5 ns step within 25 cycles need both.
   * - Division by two with TSPC flip-flops
     - Dividers by 8, 6 and 2, and a detector with its own precharged flip-flops and a ``win`` flag
       sensed from the edges
     - The three rates come from one 100 MHz reference, lock is flagged from the phase error, and the
       kit's minimum-size flip-flops spread the detector's timing too much under mismatch.
   * - A 45 nm process in a commercial tool
     - SKY130 with ngspice, Magic, netgen and KLayout
     - The project uses the open kit and tools of this machine.

Known limits
------------

- ``quadrature`` misses at every corner (5.65 to 10.25 degrees worst of ten samples against 4). The
  ring buffer now works at ss_cold, but the low-threshold PMOS of its inverter and driver give it 5.4
  to 6.6 ps rms of delay spread. ``duty_cycle`` is met.
- ``model_agreement`` misses at ss_hot (20.6% against 20). The trim loop's slow part still reaches the
  ring after the model's fitted path has settled.
- At ss_cold the pump's lock charge puts the loop's matched static error at 31.8 ps (project row
  ``matched_static_phase_error``, at most 25), and the static phase error with mismatch at 76.3 ps
  against 80.
- ``loop_bandwidth`` (8.05 MHz) misses at ss_cold, and so does the project row ``measured_bandwidth``
  (8.39 MHz), because the V-to-I converter's unit current is lower there and the ring gain is 385 MHz/V.
- ``random_jitter`` is estimated at 13.9 to 18.3 ps against 10 ps. The noise of the control path reaches
  every tail of the ring.
- ``clock_follows_ring`` misses at ss_cold (3.38% against 2%), because the buffer's delay drifts for
  eight periods after the ring's start kick. ``pump_lock_offset`` misses at ss_cold (27.4 ps against
  15 ps).
- ``relock_self_refresh`` (stretch) takes 16 cycles at tt, ss_hot and ss_cold in the model against 15.
- After a rate change to 200 MHz the loop misses the project row ``training_lock`` (at most 35
  cycles) at tt (44 cycles), ss_hot (95) and ss_cold (36). Its fourteen-stage control path follows the bias generator's slow trim loop, so the
  200 MHz loop has little phase margin at ss_hot. The controller keeps the band there because it waits
  128 cycles at 200 MHz.
- A return to a rate locked before presets ``vctrl`` to ``vmid`` and relocks in 39 to 51 cycles after
  the write in the logic bench. A held voltage for each rate is not built.
- A band searched at one end of the temperature range and held at the other leaves its rate outside the
  0.5 to 1.2 V window of ``vctrl`` in three of twelve cases (600 MHz at tt, 800 MHz at ss and ff). The
  loop still locks there in the model, at 0.438 to 1.376 V, and the band is kept, but the rows above
  were not measured at those points (ring bench page, Temperature drift).
- At ss with low passives and 125 C the bias generator's replica loop saturates at code 15 and 1.2 V, so
  the trim margin is not measured there and code 15 misses ``end_code_reach`` (-10.49%, crossings page).
- The whole CI run of b3973a7 took 360.7 CPU minutes and 50 minutes, over its budgets of 150 CPU
  minutes and 30 minutes. The ``training`` bench is 8,820 CPU s of it and the loop bench 5,999 s, and
  machine load moves both figures by more than a tenth between runs of the same work (CPU record).

``signoff/pending`` lists every open row and part with its reason.
