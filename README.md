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

RESULTS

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
