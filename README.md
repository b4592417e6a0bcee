# PIGRAM

PIGRAM (Phase-Interlocked Gearshift Ring for Attached Memory) is the clock of a DRAM interface on
SKY130. A charge-pump PLL multiplies a 100 MHz reference to an 800 or 600 MHz memory clock with four
phases in quadrature, and to 200 MHz for initialization and training. It runs from 1.8 V plus or minus
5%, from -40 to 125 C. Its ring keeps its band code across rate changes and self-refresh, so it
restarts near frequency and relocks fast.

The oscillator is a four-stage differential ring of NMOS pairs with symmetric loads. Every stage is a
splice cell with a second input pair, and in stage 1 that pair takes a ten-stage sub-ring, so one select
line (`sel14`) makes a fourteen-stage ring for the 200 MHz mode. A 4-bit current band covers the
corners, and the splice stage is part of every band.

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
CI run of this revision (the `bands` and `loop` benches, at tt, ss_hot and ff_cold).

| Row of the specification | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| Lowest four-stage band (`band_600_four_stage`) | at most 600 MHz | 488 | 404 | 580 | met |
| Highest four-stage band (`band_800_four_stage`) | at least 800 MHz | 1189 | 923 | 1442 | met |
| Lowest fourteen-stage band (`band_200_fourteen_low`) | at most 200 MHz | 82.5 | 72.6 | 93.8 | met |
| Highest fourteen-stage band (`band_200_fourteen_high`) | at least 200 MHz | 263 | 189.8 | 310 | open at ss_hot |
| Least band overlap (`band_overlap`) | at least 5% | 22.3 | 12.3 | 21.6 | met |
| Whole-loop settling, typical (`lock_typical`) | at most 25 cycles | 11 | | | met |
| Whole-loop settling (`lock_settle`) | at most 25 cycles | 11 | run stops | 45 | open |
| Static phase error (`static_phase_error`) | at most 80 ps | 15.5 | run stops | 14.4 | open at ss_hot |
| Power in lock at 800 MHz (`power_typical`) | at most 9 mW | 3.46 | | | met |

The whole-loop run starts from the stored band (code 6 at tt, 12 at ss_hot, 3 at ff_cold) with vctrl and
C1 preset to the band's lock voltage and fb 2.5 ns ahead of REF, with `int_hold` for the first 6 cycles.
At ss_hot the transient stops with "Timestep too small" at 142 ns, and at ff_cold a ripple of about
50 ps keeps the error from settling within 50 ps. Without mismatch the four phases lie within 0.07
degrees of quadrature at tt (`bands` bench). The loop model, the controller, the quadrature bench with
mismatch, the layout and the flow are not built yet, and every row that needs them is open.
`signoff/pending` lists every open row and part with its reason.

![Lock at tt](doc/plots/lock_tt.png)

![Tuning at tt](doc/plots/tuning_tt.png)

Block benches were run once by hand at the three corners with `signoff sim`. Their figures are in
the bench pages under `doc/benches/`, for example:

| Block bench | Figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| `pfd` | `win` at 0, 150, 250 ps of skew, both signs | low, low, high | low, low, high | low, low, high |
| `pump` | worst UP to DN mismatch, 0.4 to 1.3 V | 0.90% | 1.62% | 0.53% |
| `filter` | follower offset, C1 at 0.5 to 1.2 V | 2.3 mV | 1.8 mV | 2.3 mV |
| `filter` | preset within 5 mV from either window end | 127 ns | 150 ns | 99 ns |
| `dividers` | fb and fbc in the 800, 600 and 200 MHz modes | 100 and 50 MHz | 100 and 50 MHz | 100 and 50 MHz |
| `buffers` | duty cycle at 800 MHz | 50.4% | 50.5% | 50.2% |

The loop model's rows, random jitter, the stretch rows (reference spur and relock after self-refresh)
and the model's agreement with the transistors are not measured yet.

## Commands

You need the machine's ngspice 45, the SKY130 PDK under `$PDK_ROOT` and the `signoff` command. `signoff`
is the project's sign-off tool: it runs the benches at every corner and holds each figure to the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has every failure on the open list, `signoff/pending`.

Run the main job, the whole transistor loop locking at the typical corner, with its plot:

    make lock

Run the tests (the measurement code's pytest cases, then `signoff run` whole on every configuration in
`signoff/`):

    make test

Both commands create the Python environment in `.venv` from `requirements.txt` first. `make tables`
regenerates the gm/ID and delay tables in `doc/tables/`, and `make plots` redraws the tuning curves.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block, and the parents `ring_core`, `subring`, `vco` and `pll_core` |
| `benches/` | block testbenches (plain ngspice decks) |
| `pigram/` | the band and loop benches, measurement code, sizing tables and plots |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `tests/` | pytest cases of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | block pages, bench figures, design notes, the design review and the sizing tables |
| `dev/behavioural/` | the behavioural stand-ins that closed the loop before the transistor blocks existed |
