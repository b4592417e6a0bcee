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
`signoff run signoff/pigram.toml` in the CI run of this revision. Rows of the model come from the loop
model, whose parameters the model bench measures on the transistor blocks at the same corner.
`doc/datasheet.rst` gives the same results as a user guide.

| Row of the specification | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| Lowest four-stage band (`band_600_four_stage`) | at most 600 MHz | 450 | 364 | 552 | met |
| Highest four-stage band (`band_800_four_stage`) | at least 800 MHz | 1119 | 909 | 1368 | met |
| Lowest fourteen-stage band (`band_200_fourteen_low`) | at most 200 MHz | 81.1 | 71.9 | 89.7 | met |
| Highest fourteen-stage band (`band_200_fourteen_high`) | at least 200 MHz | 265 | 223 | 310 | met |
| Least band overlap (`band_overlap`) | at least 5% | 22.5 | 22.3 | 21.6 | met |
| Whole-loop settling, typical (`lock_typical`) | at most 25 cycles | 17 | | | met |
| Whole-loop settling (`lock_settle`) | at most 25 cycles | 17 | 17 | 9 | met |
| Lock flagged on transistors (`lock_flag`) | at most 35 cycles | | | | open |
| Static phase error with mismatch (`static_phase_error`) | at most 80 ps | 44.4 | 70.8 | 30.3 | met |
| Power in lock at 800 MHz (`power_typical`) | at most 9 mW | 5.17 | | | met |
| Model against transistors (`model_agreement`) | at most 20% | 14.6 | 22.0 | 11.2 | open |
| Cold lock with band search, model (`cold_lock`) | at most 3 us | 2.31 | 2.07 | 2.05 | met |
| Unity-gain frequency, model (`loop_bandwidth`) | 4 to 8 MHz | 5.72 | 4.43 | 6.31 | met |
| Phase margin, model (`phase_margin`) | at least 55 deg | 57.7 | 60.8 | 56.9 | met |
| Random jitter estimate, model (`random_jitter`) | at most 10 ps | 16.5 | 15.6 | 18.5 | open |
| Quadrature with mismatch, worst of 10 (`quadrature`) | at most 4 deg | 3.76 | 3.25 | 4.93 | open |
| Controller bench failures (`logic_bench`) | 0 | 0 | | | met |
| Controller outputs unknown after reset (`logic_reset`) | 0 | 0 | | | met |
| Controller routed through the stock flow, violations (`flow_routed`) | 0 | 0 | | | met |
| Worst slack at the slow corner, 5% derate (`flow_slack_slow`) | at least 0 ns | 0.299 | | | met |
| Worst slack at the fast corner, 5% derate (`flow_slack_fast`) | at least 0 ns | 0.100 | | | met |
| Reference spur, model, stretch (`reference_spur`) | at most -30 dBc | -71.1 | -74.3 | -70.8 | met |
| Relock after self-refresh, model, stretch (`relock_self_refresh`) | at most 15 cycles | 16 | 16 | 15 | missed |

The static phase error is the whole loop's own, with matched devices (21.7, 42.3 and 8.5 ps), plus the
largest shift of the lock offset over ten fixed-seed mismatch samples of the detector, pump and filter
at the loop's final vctrl (22.8, 28.5 and 21.8 ps). The random jitter is an estimate, integrated by the
model from 100 kHz to 50 MHz, from the ring's impulse sensitivity (20 charge kicks in one transient of
the extracted ring) and the `.noise` of the ring, the bias generator, the pump and the filter resistor.
The ring and its bias set nearly all of it. The flow rows come from the controller routed by the stock
OpenROAD flow at sky130hd's slow and fast Liberty corners (`doc/flow.rst`).

The whole-loop run starts from the band that the controller's own search finds (code 8 at tt, 15 at
ss_hot, 3 at ff_cold, 11 at ss_cold) with vctrl and C1 preset to its lock voltage and `int_hold` for the first 6
cycles. It runs 45 reference cycles on transistors, with no behavioural block, once with feedback 2.5 ns
ahead of REF and once with REF 2.5 ns ahead, and each row takes the worse of the two runs. The
controller does not run inside the transistor loop bench, so `lock_flag` is open. A design run with the controller in the loop through d_cosim flagged lock 15 cycles after a
self-refresh exit at tt and 22 at ss_hot, but settled too slowly at ss_hot (see the loop notes). The
controller flags lock against the loop model in the logic bench, and cold lock there takes 2.05 to
2.31 us.

The ring core has its own configuration, `signoff/ring_core.toml`. Its layout is clean in the kit's
KLayout DRC deck and in Magic's full rules, it matches its schematic in LVS, and its `core` bench
(extracted core, bias generator at band 15 and vctrl 1.2 V, every output loaded by its buffers) gives
the core's top band.

| Row of the ring core | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| Top band of the extracted core (`core_top_band`) | at least 800 MHz | 1134 | 920 | 1387 | met |
| Area of the drawn core | | 2,057 um² | | | |

The project holds its own rows beside the specification's, from the findings of the design review:

| Row of the project | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| Trim loop phase margin (`trim_margin`) | at least 60 deg | 92.1 | 93.2 | 90.1 | met |
| Ring period spread, oscillator alone (`ring_period_spread`) | at most 2 ps | 0.002 | 0.007 | 0.003 | met |
| Pump lock-cycle offset (`pump_lock_offset`) | at most 15 ps | 10.1 | 11.6 | 14.5 | met |
| UP to DN difference, 0.4 to 1.3 V (`pump_matching`) | at most 5% | 0.90 | 1.87 | 0.67 | met |
| Hold follower offset, worst of 10 (`follower_offset`) | at most 5 mV | 2.37 | 2.40 | 2.63 | met |
| Preset of vctrl and C1 (`filter_preset`) | at most 150 ns | 100 | 115 | 87 | met |
| Divider tap switches in every sample (`divider_tap`) | 1 | 1 | | | met |
| clk0 against the ring's frequency (`clock_follows_ring`) | at most 2% | 0.17 | 0.21 | 0.14 | met |
| End codes reach what they keep (`end_code_reach`) | at least 0% | 1.94 | 1.67 | 1.90 | met |

`divider_tap` is judged on the ten tt samples. `model_agreement`, `random_jitter` and `quadrature` are
open with three recorded attempts each, and `relock_self_refresh` is a stretch row that is missed.
`make crossings` runs each block's shortest bench at the crossings of the supply, temperature and
passive ranges. At ss, 1.71 V and -40 C several blocks miss (the buffers stop switching), and the
crossings page lists them. `signoff/pending` lists every open row and part with its reason, and the
design review page under `doc/` gives the test or run that covers each finding.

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

It writes `doc/plots/lock_tt.png`, and it exits with an error while a row that it judges is open
(`lock_flag` until the controller runs in the transistor loop).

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
