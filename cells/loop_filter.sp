* Loop filter
.subckt loop_filter vctrl vmid preset hold vdd vss

* Filter network
* Set from the oscillator gain measured at 800 MHz (307 MHz/V at tt) for a unity-gain frequency
* near 5.7 MHz, with the pole near four times it.
* R, about 38.3 kOhm, is 1 um wide like the pump reference resistor, so Icp x R tracks the kit's corners.
XR1 vctrl rb vss sky130_fd_pr__res_high_po w=1 l=117
* C1 as three equal units, about 4.4 pF with the switch and follower gate capacitance
* The zero sits at a sixth of the unity-gain frequency, not a quarter, because the bias generator's
* response to vctrl (0.6 ns and a second-order lag near 53 MHz at tt) costs the loop about 7 degrees.
XC1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
XC2 c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
XC3 c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
* C2, about 0.04 pF with the switch and wire capacitance on vctrl
* The pump's output and the bias generator's input add about 0.16 pF at the loop's bandwidth, so the
* node holds about 0.19 pF in all. A larger C2 cost 5 to 6 degrees of phase margin.
XC4 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Control complements
XM9 hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 hold_b hold vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM11 preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 preset_b preset vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Integrator switch, closed while hold is low
* About 0.7 kOhm in series with R at tt and 1.8 kOhm at ss, 1.71 V, -40 C. A 4/8 um gate added
* 8 kOhm there and lifted Icp x R by 18%. The PMOS is 4/3 of the NMOS, not twice, so their
* injections cancel on C1 to about 1 mV at the corners and crossings.
XM13 c1 hold_b rb vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM14 c1 hold rb vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* Follower output switch, closed while hold is high
* Its drop is near 2 kOhm at 25 uA, so the follower senses rb beyond it while hold is high. The NMOS
* is LVT because at ss, 1.71 V, -40 C both halves sit near threshold at mid-rail.
XM15 rb hold fout vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM16 rb hold_b fout vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Sense selection
* The follower's inverting input takes rb during hold and its own output otherwise, so its loop
* never opens. These gates carry no current. They are 2/4 um, because at 0.5/1 um the follower
* rang longer after a load step with the larger input gate behind them. The NMOS are LVT because at
* ss, 1.71 V, -40 C the standard pair barely conducted near mid-rail, and after a 10 uA load step the
* sense node trailed rb by 140 mV for over 20 ns.
XM21 sense hold rb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM22 sense hold_b rb vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM23 sense hold_b fout vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM24 sense hold fout vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Preset switches
* The vctrl switch is kept small because its injection lands on C2 alone.
* The NMOS are LVT because near vmid at ss, 1.71 V and -40 C both halves of each switch sit near
* threshold, and the preset from 1.2 V took 261 ns. Off, their gates are at least 0.5 V below source.
* Near vmid at that corner only the C1 switch's NMOS conducts, so it is three times the width of the
* first LVT switch (142.5 ns there at 12 um, 125.7 ns at 36 um, 5 kOhm source).
XM17 vctrl preset vmid vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM18 vctrl preset_b vmid vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM19 c1 preset vmid vss sky130_fd_pr__nfet_01v8_lvt W=36 L=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XM20 c1 preset_b vmid vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* Follower bias
* The follower runs while hold is low as well. Starting it at hold would take over 10 ns of slewing
* through the compensation capacitor, and while it runs fout already sits at C1's voltage.
* About 6 to 7 uA from the resistor into a diode at 0.8 uA/um, whose low saturation voltage lets the
* tail keep most of its current with C1 at 0.5 V
XR2 vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=150
XM1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* Tail, twice the bias
XM2 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48

* Follower input pair
* LVT at 0.08 uA/um, so the tail keeps some headroom with C1 at 0.5 V. 80 um2 of gate each (0.86 mV rms
* between the two), because a larger pair cost 5 to 10 degrees of phase margin at ff_cold.
XM3 fold_a sense tail vss sky130_fd_pr__nfet_01v8_lvt W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM4 fold_b c1 tail vss sky130_fd_pr__nfet_01v8_lvt W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* Fold loads
* The pair folds into resistors rather than a PMOS mirror, so its drains sit 0.3 to 0.4 V below vdd and
* it stays saturated with C1 at 1.2 V at ss, 1.71 V, -40 C, where a PMOS diode takes 1.1 V. Each carries
* twice the pair current, and a resistor's mismatch (0.23% rms here) adds about 0.2 mV where a PMOS
* source of the same headroom would add over 0.5 mV.
XR4 vdd fold_a vss sky130_fd_pr__res_high_po w=1 l=80
XR5 vdd fold_b vss sky130_fd_pr__res_high_po w=1 l=80

* Cascode bias
* A replica of a fold load and a cascode at the cascode's current sets pcas, so the fold nodes sit
* at the replica's voltage at every corner. Its bulk is tied to its source, as in the cascodes.
XR6 vdd replica_mid vss sky130_fd_pr__res_high_po w=1 l=80
XR7 replica_mid replica vss sky130_fd_pr__res_high_po w=1 l=80
XM25 pcas pcas replica replica sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XM26 pcas nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* ncas sits one cascode Vgs above the mirror's drains plus its own degeneration drop
XR8 vdd ncas vss sky130_fd_pr__res_high_po w=0.35 l=180
XM33 ncas ncas ncas_low vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR11 ncas_low vss vss sky130_fd_pr__res_high_po w=0.35 l=90

* Folding cascodes
* Bulk tied to source to lower their Vsg by the body effect. 16 um2 each, because their threshold
* mismatch moves the fold currents by dVth/R (about 0.4 mV at the input), and 32 um2 cost 10 degrees.
XM27 mirror pcas fold_a fold_a sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XM28 stage pcas fold_b fold_b sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* Cascode mirror
* The cascodes hold both mirror drains at the same voltage whatever the output stage needs on stage.
XM31 mirror ncas mirror_low vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM32 stage ncas stage_low vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 33 kOhm of degeneration cuts the mirror's effective transconductance about threefold, and with it
* the mirror's mismatch at the input, while the mirror pole stays near 80 MHz
XM29 mirror_low mirror mirror_deg vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM30 stage_low mirror stage_deg vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR9 mirror_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=32
XR10 stage_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=32

* Output stage
XM7 fout stage vdd vdd sky130_fd_pr__pfet_01v8 W=192 L=0.5 nf=16 ad=27.84 as=31.32 pd=196.6 ps=221.2
* 48 uA sink, enough to take the 25 uA that R returns
XM8 fout nbias vss vss sky130_fd_pr__nfet_01v8 W=48 L=1 nf=8 ad=6.96 as=8.7 pd=51.48 ps=64.35
* Miller capacitor, about 0.6 pF, with about 4 kOhm in series
* The resistor moves the output stage's zero into the left half plane. A smaller capacitor raised the
* loop's unity gain but left 52 to 56 degrees at ff_cold.
XC5 stage zc sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XR3 zc fout vss sky130_fd_pr__res_high_po w=1 l=12

* Wire loads
* 1 fF per 10 um, about 50 um of vctrl, 30 um around C1 and 20 um on each follower node
Cw_vctrl vctrl vss 5f
Cw_c1 c1 vss 3f
Cw_sense sense vss 2f
Cw_fold_a fold_a vss 2f
Cw_fold_b fold_b vss 2f
Cw_mirror mirror vss 2f
Cw_stage stage vss 2f
Cw_fout fout vss 2f
.ends loop_filter
