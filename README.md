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

Every figure below comes from the schematic, with junction areas on every transistor and estimated
wire loads. No block is drawn yet. The rows were measured by `signoff run signoff/pigram.toml` in the
CI run of this revision. Rows of the model come from the loop model, whose parameters the model bench
measures on the transistor blocks at the same corner.

| Row of the specification | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| Lowest four-stage band (`band_600_four_stage`) | at most 600 MHz | 482 | 399 | 574 | met |
| Highest four-stage band (`band_800_four_stage`) | at least 800 MHz | 1184 | 964 | 1430 | met |
| Lowest fourteen-stage band (`band_200_fourteen_low`) | at most 200 MHz | 82.5 | 72.6 | 91.8 | met |
| Highest fourteen-stage band (`band_200_fourteen_high`) | at least 200 MHz | 265 | 223 | 309 | met |
| Least band overlap (`band_overlap`) | at least 5% | 22.3 | 21.5 | 21.7 | met |
| Whole-loop settling, typical (`lock_typical`) | at most 25 cycles | 9 | | | met |
| Whole-loop settling (`lock_settle`) | at most 25 cycles | 9 | 13 | 5 | met |
| Lock flagged on transistors (`lock_flag`) | at most 35 cycles | | | | open |
| Static phase error (`static_phase_error`) | at most 80 ps | 17.0 | 35.0 | 6.9 | met |
| Power in lock at 800 MHz (`power_typical`) | at most 9 mW | 4.08 | | | met |
| Model against transistors (`model_agreement`) | at most 20% | 15.9 | 14.8 | 14.8 | met |
| Cold lock with band search, model (`cold_lock`) | at most 3 us | 2.16 | 2.17 | 2.19 | met |
| Unity-gain frequency, model (`loop_bandwidth`) | 4 to 8 MHz | 5.74 | 4.76 | 6.35 | met |
| Phase margin, model (`phase_margin`) | at least 55 deg | 58.5 | 59.8 | 58.4 | met |
| Random jitter estimate, model (`random_jitter`) | at most 10 ps | | | | open |
| Quadrature with mismatch, worst of 10 (`quadrature`) | at most 4 deg | 4.35 | 4.88 | 5.48 | open |
| Controller bench failures (`logic_bench`) | 0 | 0 | | | met |
| Controller outputs unknown after reset (`logic_reset`) | 0 | 0 | | | met |
| Flow rows (`flow_routed`, `flow_slack_slow`, `flow_slack_fast`) | | | | | open |
| Reference spur, stretch (`reference_spur`) | at most -30 dBc | | | | not built |
| Relock after self-refresh, model, stretch (`relock_self_refresh`) | at most 15 cycles | 16 | 18 | 16 | missed |

The whole-loop run starts from the band that the controller's own search finds (code 7 at tt, 13 at
ss_hot, 3 at ff_cold) with vctrl and C1 preset to its lock voltage, feedback 2.5 ns ahead of REF and
`int_hold` for the first 6 cycles. It runs 45 reference cycles on transistors, with no behavioural block.
With REF leading by 2.5 ns instead (`make lock-ref`, run outside CI on this revision's cells) the loop
settles in 9, 15 and 6 cycles with 14.8, 31.7 and 6.9 ps of static phase error. The controller does not
yet run inside the transistor loop, so `lock_flag` is open. It flags lock against the loop model in the
logic bench, and cold lock there takes 2.16 to 2.19 us.

The project holds its own rows beside the specification's, from the findings of the design review:

| Row of the project | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| Trim loop phase margin (`trim_margin`) | at least 60 deg | 76.5 | 84.6 | 71.1 | met |
| Ring period spread, oscillator alone (`ring_period_spread`) | at most 2 ps | 0.0004 | 0.006 | 0.002 | met |
| Pump lock-cycle offset (`pump_lock_offset`) | at most 15 ps | 8.8 | 11.8 | 10.0 | met |
| UP to DN difference, 0.4 to 1.3 V (`pump_matching`) | at most 5% | 0.83 | 1.62 | 0.65 | met |
| Hold follower offset, worst of 10 (`follower_offset`) | at most 5 mV | 3.26 | 3.25 | 3.43 | met |
| Preset of vctrl and C1 (`filter_preset`) | at most 150 ns | 106 | 121 | 90 | met |
| Divider tap switches in every sample (`divider_tap`) | 1 | 1 | | | met |
| clk0 against the ring's frequency (`clock_follows_ring`) | at most 2% | 0.47 | 0.28 | 210 | open |

`divider_tap` is judged on the ten tt samples. The same quadrature runs printed it as 1 in all ten
samples at ss_hot and at ff_cold too. `clock_follows_ring` fails in the fourteen-stage ring at ff_cold,
where each buffer's self-bias pulls its input back across the trip point between the ring's slow edges,
so clk0 and the divider tap show extra edges. The four-stage ring is within 0.5% at every corner.
`signoff/pending` lists every open row and part with its reason, and the design review page under
`doc/` gives the test or run that covers each finding.

![Lock at tt](doc/plots/lock_tt.png)

![Tuning at tt](doc/plots/tuning_tt.png)

## Commands

You need the machine's ngspice 45, Icarus Verilog, Verilator, Yosys, the SKY130 PDK under `$PDK_ROOT`
and the `signoff` command. `signoff` is a tool the project needs: it is the project's sign-off, which
runs the benches at every corner and holds each figure to the specification. Only a run whose last line
is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failure on the open list,
`signoff/pending`.

Run the main job, the whole transistor loop locking at the typical corner, with its plot:

    make lock

Run the tests (the pytest cases of the measurement code, the model and the controller's lint and
synthesis, then `signoff run` whole on every configuration in `signoff/`):

    make test

Both commands create the Python environment in `.venv` from `requirements.txt` first. Other targets:

| Target | What it runs |
|---|---|
| `make logic` | the controller's reset test and closed-loop bench against the loop model |
| `make lock-ref` | the whole loop with REF leading by 2.5 ns at tt, ss_hot and ff_cold, outside CI |
| `make plots` | the band bench at tt, and the tuning curves |
| `make tables` | the gm/ID and delay tables in `doc/tables/` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block, and the parents `ring_core`, `subring`, `vco` and `pll_core` |
| `benches/` | block testbenches (plain ngspice decks) |
| `rtl/` | the controller, SystemVerilog, one module a file |
| `dv/` | the controller's reset test, its cocotb bench against the loop model and the cold-lock runner |
| `pigram/` | the band, quadrature, model and loop benches, the loop model, measurement code, sizing tables and plots |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | block pages, bench figures, design notes, the controller and model pages, the design review and the sizing tables |
| `dev/behavioural/` | the behavioural stand-ins that closed the loop before the transistor blocks existed |
