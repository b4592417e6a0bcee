# PIGRAM

PIGRAM (Phase-Interlocked Gearshift Ring for Attached Memory) is the clock of a DRAM interface on
SKY130. A charge-pump PLL multiplies a 100 MHz reference to an 800 or 600 MHz memory clock with four
phases in quadrature, and to 200 MHz for initialization and training. It runs from 1.8 V plus or minus
5%, from -40 to 125 C. Its ring keeps its band code across rate changes and self-refresh, so it
restarts near frequency and relocks fast.

The oscillator is a four-stage differential ring of NMOS pairs with symmetric loads. Every stage is a
splice cell with a second input pair, and in stage 1 that pair takes a ten-stage sub-ring, so one select
line (`sel14`) makes a fourteen-stage ring for the 200 MHz mode. A 4-bit current band covers the
corners, and the splice stage is part of every band. A SystemVerilog controller searches the band,
detects lock, switches modes and keeps one band code for each rate.

```
 REF -> refbuf -> pfd --up/dn--> cpump --> loop_filter --vctrl--> bias_gen --vbn,vbp--> ring (4 splice cells + 10-stage sub-ring)
                   ^   \--win--> controller                                               |
                   |                                                                      v
                   +---- fb <-- div34 (bypassed in 14-stage mode) <-- div2 <-- buf_d2s     buf_d2s x4 -> CLK0/90/180/270
                         fb --> div2c --> fbc --> controller (band search, lock, modes, registers)
```

| Mode | Ring | Divider | VCO |
|---|---|---|---|
| 800 | 4 stages | 8 | 800 MHz |
| 600 | 4 stages | 6 | 600 MHz |
| 200 | 14 stages | 2 | 200 MHz |

## Results

The four-stage ring core is drawn in Magic, and every bench that holds the ring simulates its
extracted netlist (capacitance only). Every other block is simulated from its schematic, with junction
areas on every transistor and estimated wire loads. The rows were measured by
`signoff run signoff/pigram.toml` in the CI run of b3973a7, at four corners: tt (1.8 V, 25 C),
ss_hot (1.71 V, 125 C), ff_cold (1.89 V, -40 C) and ss_cold (slow transistors, high passives, 1.71 V,
-40 C). Rows of the model come from the loop model, whose parameters the model bench measures on the
transistor blocks at the same corner. `doc/datasheet.rst` gives the same results as a user guide.

| Row of the specification | Limit | tt | ss_hot | ff_cold | ss_cold | Status |
|---|---|---|---|---|---|---|
| Lowest four-stage band (`band_600_four_stage`) | at most 600 MHz | 454 | 367 | 559 | 406 | met |
| Highest four-stage band (`band_800_four_stage`) | at least 800 MHz | 1118 | 908 | 1366 | 1062 | met |
| Lowest fourteen-stage band (`band_200_fourteen_low`) | at most 200 MHz | 82.0 | 72.6 | 91.7 | 70.7 | met |
| Highest fourteen-stage band (`band_200_fourteen_high`) | at least 200 MHz | 265 | 223 | 310 | 244 | met |
| Least band overlap (`band_overlap`) | at least 5% | 21.3 | 21.4 | 20.0 | 25.7 | met |
| Whole-loop settling from the lock voltage, typical (`lock_typical`) | at most 25 cycles | 11 | | | | met |
| Whole-loop settling from the lock voltage, worse sign (`lock_settle`) | at most 25 cycles | 11 | 18 | 8 | 11 | met |
| Lock flagged on transistors, controller's RTL on the detector's flag (`lock_flag`) | at most 35 cycles | 15 | 23 | 15 | 17 | met |
| Static phase error with mismatch (`static_phase_error`) | at most 80 ps | 31.6 | 39.0 | 29.2 | 76.3 | met |
| Power in lock at 800 MHz (`power_typical`) | at most 9 mW | 6.55 | | | | met |
| Model against transistors, worse sign (`model_agreement`) | at most 20% | 13.2 | 20.6 | 9.7 | 9.4 | open at ss_hot |
| Cold lock with band search, model (`cold_lock`) | at most 3 us | 2.11 | 2.08 | 2.05 | 2.07 | met |
| Unity-gain frequency, model (`loop_bandwidth`) | 4 to 8 MHz | 5.53 | 4.28 | 6.13 | 8.05 | open at ss_cold |
| Phase margin, model (`phase_margin`) | at least 55 deg | 61.9 | 64.5 | 60.6 | 59.7 | met |
| Random jitter estimate, model (`random_jitter`) | at most 10 ps | 16.4 | 15.5 | 18.3 | 13.9 | open |
| Quadrature with mismatch, worst of 10 (`quadrature`) | at most 4 deg | 6.01 | 7.31 | 5.65 | 10.25 | open |
| Controller bench failures (`logic_bench`) | 0 | 0 | | | | met |
| Controller outputs unknown after reset (`logic_reset`) | 0 | 0 | | | | met |
| Controller routed through the stock flow, violations (`flow_routed`) | 0 | 0 | | | | met |
| Worst slack at the slow corner, 5% derate (`flow_slack_slow`) | at least 0 ns | 0.529 | | | | met |
| Worst slack at the fast corner, 5% derate (`flow_slack_fast`) | at least 0 ns | 0.125 | | | | met |
| Reference spur, model, stretch (`reference_spur`) | at most -30 dBc | -67.9 | -70.2 | -67.8 | -53.2 | met |
| Relock after self-refresh, model, stretch (`relock_self_refresh`) | at most 15 cycles | 16 | 16 | 15 | 16 | missed |

The loop bench runs the 2.5 ns step twice at every corner, once with feedback leading and once with
REF leading, and each row takes the worse run. Feedback leading settles in 11, 18, 8 and 11 cycles at
tt, ss_hot, ff_cold and ss_cold, and REF leading in 11, 18, 6 and 10. The static phase error is the
whole loop's own with matched devices (6.7, 15.2, 7.8 and 31.8 ps, the worse sign), plus the largest
shift of the lock offset over ten fixed-seed mismatch samples of the detector, pump and filter at the
loop's final vctrl (25.0, 23.9, 21.4 and 44.5 ps). The random jitter is an estimate, integrated
by the model from 100 kHz to 50 MHz, from the ring's impulse sensitivity (20 charge kicks in one
transient of the extracted ring) and the `.noise` of the ring, the bias generator, the pump and the
filter resistor. The ring and its bias set nearly all of it. The flow rows come from the controller
routed by the stock OpenROAD flow at sky130hd's slow and fast Liberty corners (`doc/flow.rst`).

The whole-loop run starts from the band that the controller's own search finds (code 8 at tt, 15 at
ss_hot, 3 at ff_cold, 11 at ss_cold) with vctrl and C1 preset to its lock voltage, as after a short
self-refresh exit, and `int_hold` for the first 6 cycles. It runs 45 reference cycles on transistors,
with no behavioural block. A rate change presets vctrl to `vmid` instead, up to a band's tuning from
`vmid` away from the lock point, so the same step settles more slowly after it. The controller's RTL
then runs on each run's detector flag, and flags lock 15 to 23 cycles after the pump-on. The `training`
bench runs the same loop in the 200 MHz mode after a rate change, from `vmid`, for 120 cycles, and its
lock comes 35 to 95 cycles after the pump-on at 15 clean cycles, which misses the project row `training_lock`
at tt, ss_hot and ss_cold (loop notes, The 200 MHz mode). Cold lock in the model bench takes 2.05 to 2.11 us. A band kept across a
temperature change can hold its rate outside the vctrl window in three of twelve cases, and when the
loop has not locked on it for 64 cycles (128 at 200 MHz) the controller searches the band again
(controller page, Temperature change).

The ring core has its own configuration, `signoff/ring_core.toml`. Its layout is clean in the kit's
KLayout DRC deck and in Magic's full rules, it matches its schematic in LVS, and its `core` bench
(extracted core, bias generator at band 15 and vctrl 1.2 V, every output loaded by its buffers) gives
the core's top band.

| Row of the ring core | Limit | tt | ss_hot | ff_cold | ss_cold | Status |
|---|---|---|---|---|---|---|
| Top band of the extracted core (`core_top_band`) | at least 800 MHz | 1133 | 920 | 1385 | 1077 | met |
| Area of the drawn core | | 2,057 um² | | | | |

The project holds its own rows beside the specification's, from the findings of the design review:

| Row of the project | Limit | tt | ss_hot | ff_cold | ss_cold | Status |
|---|---|---|---|---|---|---|
| Trim loop phase margin (`trim_margin`) | at least 60 deg | 92.3 | 93.3 | 90.4 | 93.8 | met |
| Ring tail within 1% after a supply step (`powerup_settle`) | at most 10 us | 6.98 | 8.99 | 5.34 | 8.70 | met |
| Ring period spread, oscillator alone (`ring_period_spread`) | at most 2 ps | 0.001 | 0.007 | 0.010 | 0.028 | met |
| Pump lock-cycle offset (`pump_lock_offset`) | at most 15 ps | 8.3 | 12.9 | 10.0 | 27.4 | open at ss_cold |
| UP to DN difference, 0.4 to 1.3 V (`pump_matching`) | at most 5% | 0.90 | 1.87 | 0.67 | 1.96 | met |
| Hold follower offset, worst of 10 (`follower_offset`) | at most 5 mV | 3.04 | 3.36 | 3.14 | 4.08 | met |
| Preset of vctrl and C1 (`filter_preset`) | at most 150 ns | 98 | 111 | 86 | 126 | met |
| Loop's matched static phase error, worse sign (`matched_static_phase_error`) | at most 25 ps | 6.7 | 15.2 | 7.8 | 31.8 | open at ss_cold |
| Divider tap switches in every sample (`divider_tap`) | 1 | 1 | 1 | 1 | 1 | met |
| Worst duty cycle error of the four clocks, worst of 10 (`duty_cycle`) | at most 3% | 1.44 | 2.42 | 2.09 | 2.90 | met |
| clk0 against the ring's frequency (`clock_follows_ring`) | at most 2% | 1.17 | 1.88 | 1.02 | 3.38 | open at ss_cold |
| End codes reach what they keep (`end_code_reach`) | at least 0% | 1.76 | 1.48 | 0.99 | 2.89 | met |
| Phase margin of the loop from the measured vctrl node and control path (`measured_phase_margin`) | at least 55 deg | 56.7 | 55.1 | 58.2 | 56.4 | met |
| Unity-gain frequency of that loop (`measured_bandwidth`) | 4 to 8 MHz | 5.98 | 4.50 | 6.54 | 8.39 | open at ss_cold |
| Lock after a rate change to 200 MHz from `vmid`, worse sign, 8 or 15 clean cycles (`training_lock`) | at most 35 cycles | 44 | 95 | 35 | 36 | open at tt, ss_hot, ss_cold |
| Runs of `training_lock` whose band the controller dropped (`training_band_kept`) | 0 | 0 | 0 | 0 | 0 | met |

`powerup_settle` sets the wait from power-up to enable in the datasheet's Start-up section.

ss_cold became a sign-off corner when the first ring buffer gave no edge there. The buffer now
amplifies through a replica-biased resistor-loaded pair behind its coupling capacitors, so every corner
has a clock, but its delay spread misses `quadrature` at every corner. The model bench also builds the
loop from the measured admittance of the vctrl node and the ring's 200 ns response to a vctrl step
(`measured_phase_margin`), which the fitted control path of the model rows leaves out. The V-to-I gate
is sized for that loop, and at ss_cold the ring gain of 385 MHz/V still puts the bandwidth just over
8 MHz. At ss_cold the pump's lock charge also puts the loop's matched static error at 31.8 ps, over
its 25 ps, and the static phase error with mismatch at 76.3 ps against its 80. `signoff/pending` lists every open row and part
with its reason and figure, and the design review page under `doc/` gives the test or run that covers
each finding. `make crossings` runs each block's shortest bench at the remaining crossings of the
supply, temperature and passive ranges (`doc/crossings.rst`).

![Lock at tt](doc/plots/lock_tt.png)

![Tuning at tt](doc/plots/tuning_tt.png)

![Phase noise by source at ss_hot, estimate](doc/plots/phase_noise_ss_hot.png)

![Drawn ring core](doc/plots/layout_ring_core.png)

## Commands

You need the machine's ngspice 45 (with d_cosim), Icarus Verilog, Verilator, Yosys, Magic, netgen,
KLayout, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` and the
`signoff` command. `signoff` is a tool the project needs: it is the project's sign-off, which
runs the benches at every corner and holds each figure to the specification. Only a run whose last line
is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failure on the open list,
`signoff/pending`.

Run the main job, the whole transistor loop locking at the typical corner, with its plot:

    make lock

It writes `doc/plots/lock_tt.png`, and it exits with an error when a row that it judges is missed.

Run the tests (the pytest cases of the measurement code, the model and the controller's lint and
synthesis, then `signoff run` whole on every configuration in `signoff/`):

    make test

Both commands create the Python environment in `.venv` from `requirements.txt` first. Other targets:

| Target | What it runs |
|---|---|
| `make logic` | the controller's reset test and closed-loop bench against the loop model |
| `make plots` | the band bench at tt, and the tuning curves |
| `make tables` | the gm/ID and delay tables in `doc/tables/` |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges, outside CI (see `doc/crossings.rst`) |
| `make drift` | the four-stage tuning and the model bench at both ends of the temperature range for tt, ss and ff, each searched band held at the other end, and the loops of the logic bench's drift cases, outside CI (see the ring bench page, Temperature drift) |
| `make flow` | the controller through the stock OpenROAD flow at the slow and fast corners (see `doc/flow.rst`) |
| `make layout` | the drawn ring core, `build/layout/ring_core.gds` |
| `make layout-plot` | the plot of the drawn ring core |
| `make phase-noise` | the model bench at ss_hot and the plot of phase noise by source |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block, and the parents `ring_core`, `subring`, `vco` and `pll_core` |
| `benches/` | block testbenches (plain ngspice decks) |
| `rtl/` | the controller, SystemVerilog, one module a file |
| `flow/` | the controller's OpenROAD flow script, its constraints and the flow bench |
| `dv/` | the controller's reset test, its cocotb bench against the loop model and the cold-lock runner |
| `pigram/` | the band, quadrature, model and loop benches, the loop model, measurement code, sizing tables and plots |
| `layout/` | the Magic script that draws the ring core, and its plot script |
| `signoff/` | the sign-off configurations of PIGRAM and of the ring core, the locked limits and the open list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | block pages, bench figures, design notes, the controller and model pages, the design review and the sizing tables |
| `dev/behavioural/` | the behavioural stand-ins that closed the loop before the transistor blocks existed |
