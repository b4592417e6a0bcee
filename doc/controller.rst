Controller
==========

The controller is synthesisable SystemVerilog under ``rtl/``, one module a file, with ``controller`` as
its top. It is clocked by REF, calibrates the ring's band by counting the feedback clock, detects lock,
switches between the 800, 600 and 200 MHz modes and holds the register block. It keeps one band code for
each rate, so a rate change or a self-refresh exit skips the search. ``rtl/controller.f`` lists the
sources in compile order.

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - ``controller``
     - top level, wiring only
   * - ``reset_sync``
     - asynchronous assertion of ``rst_n``, release two REF edges later
   * - ``register_block``
     - registers 0 to 6, registered read
   * - ``sequencer``
     - start-up, restart, rate change and self-refresh, and the core controls
   * - ``band_search``
     - binary band search and the choice between codes c and c+1
   * - ``lock_detect``
     - lock and loss of lock from ``win``
   * - ``count_window``
     - 32-cycle count window in the REF domain and its stop handshake
   * - ``fbc_counter``
     - counters on both edges of ``fbc``, each with its own two-flop synchroniser
   * - ``sync2``
     - two-flop synchroniser into REF

Ports
-----

REF enters on the port ``ref_clk``, because ``ref`` is a SystemVerilog
keyword. Every output is driven by a flip-flop. ``div_rst`` is clocked on the falling edge of REF and the
other outputs on the rising edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ref_clk``
     - in
     - REF, 100 MHz
   * - ``rst_n``
     - in
     - asynchronous reset, active low, released on the second rising REF edge
   * - ``reg_addr[2:0]``, ``reg_wdata[7:0]``, ``reg_we``
     - in
     - register port, sampled at the rising REF edge
   * - ``reg_rdata[7:0]``
     - out
     - the register at ``reg_addr``, one REF cycle after the address
   * - ``lock``
     - out
     - lock flag
   * - ``fbc``
     - in
     - feedback clock divided by two, counted on both edges
   * - ``win``
     - in
     - the detector's flag, high in a cycle whose REF and fb edges lie more than 200 ps apart
   * - ``band[3:0]``
     - out
     - band code
   * - ``sel14``, ``div3``, ``bypass34``
     - out
     - mode: 0, 0, 0 at 800 MHz; 0, 1, 0 at 600 MHz; 1, 0, 1 at 200 MHz
   * - ``ring_en``
     - out
     - ring and bias on
   * - ``cp_en``
     - out
     - charge pump on
   * - ``vc_preset``
     - out
     - pulls vctrl and C1 to ``vmid``
   * - ``int_hold``
     - out
     - opens C1 and drives R from the follower, so the integral path stores no charge
   * - ``div_rst``
     - out
     - holds the dividers and the detector in reset

After reset ``div_rst`` is high and every other output is low.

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
     - 0 enable, 2:1 rate (0 for 800, 1 for 600, 2 for 200 MHz), 3 self_refresh, 4 recalibrate (reads 0),
       5 band_override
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
     - 0x68 (8 and 6)
   * - 6
     - COUNT (read)
     - last count of the feedback clock
     - 0x00

A write to CTRL with rate 3 leaves the rate unchanged. The band search writes the code and the valid bit
of the rate it ran for, and you can write a band register yourself. With band_override set, the
controller never searches and uses the band register as written, valid or not. Writing recalibrate
clears the valid bit of every band and searches the current rate again. cal_done and cal_fail are
cleared when a search starts and set when it ends. loss_of_lock is set when ``lock`` falls and when a
band is dropped, and stays set until you write 1 to STATUS bit 1.

Operation
---------

Cold start
~~~~~~~~~~

Setting enable turns the ring on with vctrl preset to ``vmid`` and the dividers running, and waits 20
REF cycles (0.2 us) for ``vbn`` and the preset to settle. This wait does not cover the bias generator's
power-up, so enable must follow vdd by the time that the datasheet's Start-up section gives. If the
current rate has no valid band, the band search follows. The controller then restarts the loop as
described below and asserts ``lock`` after the clean cycles.

Band search
~~~~~~~~~~~

The search runs with vctrl held at ``vmid`` and the pump off. Each step sets a code and, two cycles after
the core sees it, counts ``fbc`` over a window of 32 REF cycles. The counter runs on both edges of ``fbc``, which is
the feedback clock divided by two, so it counts 32 at the target in every mode and one count is 3%. The
window's start and stop reach each edge's counter through its own two-flop synchroniser, and the count
is read only once both counters have acknowledged the stop through two more flip-flops in the REF
domain. Because the window reaches the counters two ``fbc`` edges late, the ring has at least five REF
cycles at each new code before its first counted edge.

The search tries codes 8, 4, 2 and 1 in turn and keeps each bit whose count is at most 32. It ends on
code c, the band at or below the target, and then keeps whichever of codes c and c+1 counted nearer to
32, with c on a tie. Code c+1 was the last code dropped, so its count is already known unless c is 15.
When every bit was dropped, code 0 is counted last. Code 15 needs no count of its own, because when
every bit was kept it was the last code tried. Calibration fails (``cal_fail``) only at the ends:
when the kept code is 0 and counts more than 35, or is 15 and counts less than 30. A fast die whose
code 0 counts 34 therefore keeps code 0 and locks with vctrl below ``vmid``. The slow end allows one
count less because code 15 gains only 12.2 to 12.5% in frequency from ``vmid`` to 1.2 V, while a count
of 29 could leave the target 14.3% above its frequency at ``vmid`` (band bench, ``end_code_reach``).

A window that never opens, or whose stop is not acknowledged within 15 REF cycles, reads zero. A
stopped ring therefore reads zero at every step, keeps every bit and ends at code 15 with ``cal_fail``
instead of waiting forever. After a failure the ring, the pump and the preset are off and the dividers
are held in reset until you write recalibrate, change the rate or clear enable.

.. list-table::
   :header-rows: 1

   * - Step
     - REF cycles
   * - Bias settling at enable
     - 20
   * - One search step (settle, window, stop handshake)
     - about 42 at the target frequency
   * - Search of four steps
     - about 168
   * - Count of code 0 when every bit was dropped
     - about 42
   * - vctrl preset on a rate change
     - 16
   * - Ring start on a self-refresh exit
     - 1
   * - Hold after pump-on (LOCK_CFG)
     - 6
   * - Clean cycles for lock (LOCK_CFG)
     - 8
   * - Tracking without lock before a new search
     - 64, or 128 at 200 MHz

The stop handshake adds about 6 REF cycles to each count, so a cold lock takes 2.1 to 2.3 us in the
bench and 2.6 to 2.7 us when code 0 must be counted. The cold-lock budget of 2.4 us in the Controller
section of the PIGRAM architecture therefore does not hold for the second case, but both stay inside
the specification's limit of 3 us.

Restart
~~~~~~~

Every pump-on (after a search, a rate change and a self-refresh exit) follows the same order. The
controller holds ``div_rst`` high for at least one REF period, which also clears the detector. At a
rising REF edge it raises ``cp_en`` and ``int_hold`` and drops ``vc_preset``, and at the next falling
edge it releases ``div_rst``. The detector is out of reset before the following rising edge, so it does
not lose it, and the first compared edges lie within a few nanoseconds. The pump is already on when the
first feedback edge arrives, so a leading feedback edge's DN pulse is not lost. ``int_hold`` lasts the
release cycle and the hold cycles of LOCK_CFG.

Lock and loss of lock
~~~~~~~~~~~~~~~~~~~~~

From the first cycle after pump-on the controller counts consecutive cycles with ``win`` low, and
asserts ``lock`` after the clean cycles of LOCK_CFG. In lock two things drop it and set loss_of_lock:

- ``win`` high in two consecutive cycles. The loop keeps running and ``lock`` returns after the clean
  cycles.
- A count more than 2 away from 32. While locked, the controller counts ``fbc`` in back-to-back windows,
  and judges a window only if ``lock`` stayed high throughout it. A count that far off means the band no
  longer holds the target, so the band is marked invalid and the rate is restarted through the
  rate-change path with a new search.

When ``lock`` stays low for 64 consecutive cycles of tracking (128 in the 200 MHz mode), whether after
a restart or after a loss of lock, the band is taken to no longer reach the rate. The controller then does as for a count far off target: it marks the band
invalid, sets loss_of_lock and restarts the rate with a new search. With band_override set this check
is off.

The time to ``lock`` depends on the mode and on where the restart leaves ``vctrl``. The figures below
count REF edges from the pump-on edge to the edge that raises ``lock`` for good, with the controller's
RTL on the detector's flag of the whole transistor loop (extracted ring core, schematic blocks) with a
2.5 ns phase error of either sign, the worse sign at each corner, in the CI run of b3973a7.

.. list-table::
   :header-rows: 1

   * - Restart
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - 800 MHz, ``vctrl`` at the lock voltage as after a short self-refresh exit, 8 clean cycles
       (``loop`` bench)
     - 15
     - 23
     - 15
     - 17
   * - the same, 15 clean cycles
     - 22
     - 30
     - 22
     - 24
   * - 200 MHz after a rate change, ``vctrl`` at ``vmid``, 8 clean cycles (``training`` bench)
     - 37
     - 88
     - 28
     - 29
   * - the same, 15 clean cycles
     - 44
     - 95
     - 35
     - 36

The 200 MHz loop is slow at ss_hot because its fourteen-stage control path follows the bias generator's
trim loop, and its lock there stays outside the 35 cycles that a restart should take (loop notes). The
wait of 128 cycles keeps its band. Against the loop model, the rate changes from a stored band lock 39
to 51 cycles after the write, of which 16 are the preset (Verification below).

Rate change
~~~~~~~~~~~

A write of another rate drops ``lock``, turns the pump off, holds the dividers and detector in reset,
switches ``sel14``, ``div3`` and ``bypass34``, loads the stored band of the new rate and presets vctrl
for 16 cycles. A rate with no valid band is searched first. The restart then follows. A rate change,
a recalibrate or self-refresh takes effect from any running state, a search included.

Self-refresh
~~~~~~~~~~~~

Setting self_refresh drops ``lock``, turns the pump off so that the filter holds vctrl, turns the ring
off and holds the dividers and detector in reset. The mode and band stay as they were, and a rate
written during self-refresh is not applied until the exit.

When self_refresh is cleared, the short exit turns the ring on with the stored band, waits one cycle and
restarts without a preset. The exit takes the rate-change path instead, with a preset and a search if
needed, when any of these holds:

- the rate in CTRL differs from the rate at entry, whether it was written before the exit, in the same
  write, or in a later write during the exit;
- self-refresh lasted 1024 REF cycles (10.24 us) or more, after which the held vctrl is not trusted;
- self-refresh was entered from a state other than tracking, so vctrl held no lock point;
- the rate has no valid band.

Temperature change
~~~~~~~~~~~~~~~~~~

A band is searched at the temperature that the die has at that moment, and it is kept while the die
warms or cools. From -40 to 125 C the frequency of one code at ``vmid`` falls by 10 to 14%, about as
much as a band tunes from ``vmid`` to either end of the ``vctrl`` window, so a die that has changed by
most of the range since its search can hold its rate outside the window. In the drift runs three of
twelve held codes do so (ring bench page, Temperature drift). The loop then follows the drift with ``vctrl`` outside the
window, or loses lock and gets it back by itself on the same band, as long as the band still reaches
the rate. When it does not, or the loop hunts for longer than the wait, the controller drops the band,
sets loss_of_lock and searches the rate again at the present temperature. The bands of the other rates
stay stored, and each is checked in the same way when its rate is next used.

The logic bench closes the controller around loops that the drift runs measured at both ends of the
range, and moves the tuning from one end to the other over 10 us in lock, or while in self-refresh:

.. list-table::
   :header-rows: 1

   * - Change
     - What the loop and controller do
   * - ss, 800 MHz, -40 to 125 C in lock
     - band 11 kept in lock, ``vctrl`` ends at 1.139 V
   * - ss, 800 MHz, 125 to -40 C in lock
     - lock lost for 52 cycles near the end, then back on band 15 with ``vctrl`` at 0.438 V, where the
       tuning curve is nearly flat
   * - ff, 800 MHz, -40 to 125 C in lock
     - band 3 kept in lock, ``vctrl`` ends at 1.376 V
   * - tt, 600 MHz, -40 to 125 C in lock
     - band 1 kept in lock, ``vctrl`` ends at 1.269 V
   * - ss, 800 MHz, 125 to -40 C in self-refresh, short exit
     - band 15 hunts from 0.8 V into the flat part of its curve, the controller searches again after 64
       cycles and locks on band 11 at 0.786 V, 273 cycles (2.7 us) after the exit

A stored band that cannot reach its rate at all is caught the same way. In the bench a valid code 0
written for 800 MHz, used on a rate change, gives lock on band 7 297 cycles (3.0 us) after the write,
of which 64 are the wait and 32 the two presets. With band_override set there is no new search, and the loop
stays on the written band.

Clocks and crossings
--------------------

``fbc_counter`` is clocked by both edges of ``fbc`` and everything else by REF. The count window crosses
into each ``fbc`` edge through two flip-flops, and each counter's open flag returns through ``sync2``.
The two 7-bit counts are read in the REF domain only after both flags have returned low, so they are
stable when sampled and need no synchroniser. Every flip-flop, those on ``fbc`` included, is reset by
the synchronised reset.

Verification
------------

You run the lint and synthesis checks, and the cases of the bench's own code, with::

    .venv/bin/python -m pytest tests/test_rtl.py tests/test_dv.py

``tests/test_rtl.py`` runs ``verilator --lint-only -Wall`` and a Yosys synthesis (``read_slang``,
``synth``, ``check -assert``) and fails on any warning. It also compiles the RTL in Icarus.

The ``logic`` bench runs the reset test and the closed-loop cases in one command, and prints
``reset_unknowns`` and ``failures``::

    python3 -m dv.logic

Its run folders go under ``$SIGNOFF_DIR`` when it is set, otherwise under ``build/logic/``. The bench
exits with an error when a simulation cannot be built or run, or leaves its results unfinished.

Reset test
~~~~~~~~~~

``dv/reset_test.sv`` asserts ``rst_n`` from an unknown level with ``fbc`` and ``win`` unknown, and checks
every output bit before any REF edge, after four REF cycles in reset, at the release, one and eight
cycles after it, and while each of the eight addresses is read. ``reset_unknowns`` is the number of
output bits found unknown or floating at any check (21 bits in all).

Closed-loop bench
~~~~~~~~~~~~~~~~~

``dv/bench.py`` runs the controller in Icarus under cocotb, closed around the loop model's ``Plant``. At
every REF edge it reads the controller's outputs, advances the plant half a REF period, drives the
``fbc`` toggles that the plant returns at their own times and drives ``win``. The typical loop
parameters (``Parameters.typical()``) are used, scaled where a case says so. The drift cases use the
loops that ``make drift`` measured at both ends of the temperature range, stored in
``tests/cases/drift_tuning.json``. Every case starts from a reset with a fresh plant, except that the
cases from ``cold_800`` to ``band_override`` run in sequence on one plant.

Besides the checks of each case, the bench checks throughout:

- every band search against the search rules, replayed on the counts that the controller took, and the
  kept band against the plant's own count at ``vmid`` (within 2 counts of the nearest band);
- that ``div_rst`` changes only on falling edges, that ``cp_en`` rises only at the rising edge before a
  divider release with ``int_hold`` high and ``vc_preset`` low, that ``int_hold`` lasts exactly the
  release cycle and the hold cycles, and that ``cp_en`` is high with ``div_rst`` for that half cycle only.

The limits are 3 us for a cold lock from the release of ``rst_n``, 35 cycles from pump-on to ``lock``
on a restart from a stored band, and 300 cycles from a write to ``lock`` when a search runs. After the
tuning has moved, every fall of ``lock`` must end within the rate's wait and a search (364 cycles, or 428 at 200 MHz),
within 35 cycles of the last pump-on when the controller restarted the loop, and ``lock`` must then hold
for the last 200 cycles of the case. The results below come from the ``logic`` bench in the CI run of
b3973a7, in which all 41 cases passed, ``reset_unknowns`` was 0, and the simulator took 79 s of CPU time.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Case
     - What it does and expects
     - Result
   * - ``cold_800``, ``cold_600``, ``cold_200``
     - cold start in each mode: lock within 3 us, one search, cal_done without cal_fail
     - lock after 2.25, 2.10 and 2.23 us on bands 6, 1 and 11
   * - ``rate_800_to_600`` to ``rate_600_to_800``
     - the six ordered rate pairs: a search on the first visit of a rate, the stored band afterwards
       with no search, vctrl preset, mode bits of the new rate
     - lock 224 and 237 cycles after the write with a search, 39 to 51 cycles from a stored band
   * - ``refresh_exit_800``
     - self-refresh of 100 cycles: ring, pump and lock off at entry, short exit without a preset
     - lock 18 cycles after the write that ends self-refresh
   * - ``refresh_rate_then_exit``
     - 800 to 600 MHz written in self-refresh, which must not act before the exit, then the exit
     - rate-change path, lock 39 cycles after the exit
   * - ``refresh_exit_and_rate``
     - exit and 200 MHz in the same write
     - rate-change path, lock 48 cycles after the write
   * - ``refresh_exit_then_rate``
     - exit, then 800 MHz in the next write
     - rate-change path, lock 51 cycles after the second write
   * - ``refresh_long``
     - self-refresh of 1100 cycles: the exit must preset vctrl
     - rate-change path, lock 51 cycles after the write
   * - ``lock_config``
     - LOCK_CFG with a hold of 4 and 12 clean cycles through a self-refresh exit
     - hold of 4 cycles, lock 20 cycles after pump-on
   * - ``loss_by_win``
     - ``win`` forced high for two cycles in lock: lock drops, loss_of_lock is set and cleared by a write
     - lock fell after 3 cycles and returned 8 cycles later
   * - ``loss_by_count``
     - ``fbc`` withheld from the counter in lock while ``win`` stays clean: the count check drops lock,
       searches again and relocks
     - lock fell 85 cycles after ``fbc`` stopped, relock on band 7
   * - ``recalibrate``
     - recalibrate in lock: every valid bit cleared, a new search, CTRL reads without the bit, COUNT
       within 2 of 32
     - lock 237 cycles after the write
   * - ``band_override``
     - a band written by hand and used with band_override, with no search
     - lock on the written band 49 cycles after the write
   * - ``cal_fail_slow``
     - every frequency scaled by 0.4, so code 15 is too slow: cal_fail at code 15, core parked
     - cal_fail 203 cycles after the write, code 15 counts 17
   * - ``cal_fail_fast``
     - every frequency scaled by 2, so code 0 is too fast: cal_fail at code 0
     - cal_fail 222 cycles after the write, code 0 counts 45
   * - ``cal_fail_fbc_stopped``
     - ``fbc`` never toggles: every count reads zero, cal_fail at code 15, no hang
     - cal_fail 168 cycles after the write
   * - ``r3_code1_1_below``, ``r3_code1_half_below``
     - target 1 and 0.5 counts above code 1 (31 and 31.5 at ``vmid``)
     - band 1 kept, lock after 2.25 and 2.21 us
   * - ``r3_code1_half_above``, ``r3_code1_1_above``
     - code 1 0.5 and 1 count above the target (32.5 and 33): code 1 reads 33 and is dropped, code 0 is
       counted and the nearer kept
     - band 1 (33 against 30) and band 0 (a tie of 33 against 31, so c) kept, lock after 2.60 and 2.67 us
   * - ``r3_target_1p12_f0``
     - target at 1.12 times code 0's frequency
     - code 2 dropped at 33 and kept as nearer than code 1 at 30, lock after 2.21 us
   * - ``r3_code0_fast_4p5``
     - code 0 4.5 counts above the target (36.5): cal_fail
     - code 0 reads 36, cal_fail
   * - ``r3_code0_fast_2p5``
     - code 0 2.5 counts above the target (34.5): no cal_fail, lock below ``vmid``
     - code 0 reads 34, lock after 2.69 us with vctrl at 0.660 V
   * - ``code15_slow_4``
     - code 15 4 counts below the target (28): cal_fail
     - code 15 reads 28, cal_fail
   * - ``code15_slow_3``
     - code 15 3 counts below the target (29): cal_fail
     - code 15 reads 29, cal_fail
   * - ``code15_slow_1p5``
     - code 15 1.5 counts below the target (30.5): no cal_fail, lock above ``vmid``
     - code 15 reads 30, lock after 2.30 us with vctrl at 0.979 V
   * - ``restart_fb_early``, ``restart_fb_late``
     - first fb edge 1.5 ns before and after the first REF edge on every restart: cold lock, then a
       self-refresh exit, with the first phase error checked within 0.3 ns
     - first errors of -1.50 and +1.50 ns, lock after 2.25 and 2.23 us, relock 19 cycles after the exit
   * - ``drift_800_ss_cold_to_ss_hot``, ``drift_800_ss_hot_to_ss_cold``, ``drift_800_ff_cold_to_ff_hot``,
       ``drift_600_tt_cold_to_tt_hot``
     - cold lock on the loop of one end, then its tuning moved to the other end's over 1000 cycles and
       held for 564 more, with no register write: lock kept or back by itself, a new search only where
       the band no longer locks
     - bands 11, 15, 3 and 1 kept, ``vctrl`` at 1.139, 0.438, 1.376 and 1.269 V; lock lost once for 52
       cycles in the second case
   * - ``drift_in_refresh_800_ss_hot_to_ss_cold``
     - cold lock at ss and 125 C, then self-refresh, the tuning of -40 C, and a short exit after 100
       cycles
     - one new search, lock on band 11 273 cycles after the exit
   * - ``unreachable_band_800``, ``unreachable_band_200``
     - cold lock at 600 MHz, a valid code 0 written for 800 or 200 MHz, where no ``vctrl`` reaches the
       rate, then the rate change
     - one new search each, lock on band 7 297 cycles and on band 11 359 cycles after the write

The restart cases take their starting error from the plant's ``first_edge_delay``. The rate changes from
a stored band restart from ``vmid``, and the loop then needs about 30 cycles from pump-on to lock.

Runs for the model bench
~~~~~~~~~~~~~~~~~~~~~~~~

The model bench runs a cold lock and a relock of the controller against the parameters of its own
corner with::

    python3 -m dv.run cold_lock --params PATH.json

It prints ``cold_lock_us`` (from the release of ``rst_n``, with CTRL written to enable at 800 MHz, to
``lock``) and ``relock_cycles`` (REF cycles from the write that ends a self-refresh of 100 cycles at
800 MHz to ``lock``). It exits with an error if the simulation fails, if ``lock`` is never asserted or if
the controller breaks a restart rule. With the typical parameters it gives 2.25 us and 19 cycles.
