* Charge pump
.subckt cpump up dn en icp out vdd vss

* Reference diode
* Each current source is a stacked pair on one gate. The wide upper device (L 1) cascodes the
* lower one (L 4), which sits near 0.2 V, so a source holds 25 uA down to 0.3 V of headroom.
* The lower devices set the UP to DN current ratio, so they have four times the gate area that
* the headroom needs, which halves their share of the lock offset with mismatch.
* icp sits near 0.9 V at 25 uA
XM1 icp icp nref vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM2 nref icp vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* DN sink, 1:1 with the reference
XM3 nsink icp nsinkm vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM4 nsinkm icp vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* PMOS mirror leg at half scale, 12.5 uA
XM5 pgate icp nlegm vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6 nlegm icp vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS five times the NMOS width for a low overdrive, so UP keeps 25 uA to 1.3 V at 1.71 V
XM7 pgate pgate plegm vdd sky130_fd_pr__pfet_01v8 W=50 L=1 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74
XM8 plegm pgate vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* UP source, twice the leg
XM9 psource pgate psourcem vdd sky130_fd_pr__pfet_01v8 W=100 L=1 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9
XM10 psourcem pgate vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* Steering switches
* Minimum length, PMOS twice the NMOS width to balance gate feedthrough
* Keep them this small. At four times the width their channel charge moved the lock offset by
* about 40 ps at ss_hot.
XM11 out dn_on nsink vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM12 rep dn_off nsink vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM13 out up_on psource vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM14 rep up_off psource vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Replica amplifier
* A folded amplifier with an LVT NMOS pair and a PMOS pair in parallel holds rep at out. The
* NMOS pair works from about 0.55 V up and the PMOS pair up to about 0.75 V, so rep follows out
* within a few mV from 0.45 to 1.3 V. Both pairs fold into the same stacked sources.
* NMOS tail bias, 2.5 uA diode
XM15 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 2.5 uA feed, a 1:5 copy of the PMOS leg
XM16 ndiode pgate nfeedm vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM17 nfeedm pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* single-device tail, 6 uA at 1 uA/um (gm/ID 17, table nfet_01v8_L1.00_tt), 0.1 V of headroom
XM18 ntail ndiode vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* LVT pair at 0.19 uA/um, gm/ID 22 and Vgs 0.46 V (table nfet_01v8_lvt_L1.00_tt)
XM19 fold_out out ntail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM20 fold_rep rep ntail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* PMOS tail bias, 2.5 uA diode fed by a 1:10 copy of the reference
XM21 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM22 pdiode icp pfeedm vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM23 pfeedm icp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* single-device tail, 6 uA
XM24 ptail pdiode vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* PMOS pair at 0.1 uA/um for a low Vsg, about 0.9 V (table pfet_01v8_L0.50_tt)
XM25 sink_out out ptail vdd sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XM26 sink_rep rep ptail vdd sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
* Folding sources, copies of the PMOS leg at 12.5 uA
* Twice the tail, so the mirror never starves and rep recovers within a cycle after a long pulse.
* The NMOS pair enters at the middle of each stack, where the upper device works as a cascode.
XM27 mirror pgate fold_out vdd sky130_fd_pr__pfet_01v8 W=50 L=1 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74
XM28 fold_out pgate vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM29 rep pgate fold_rep vdd sky130_fd_pr__pfet_01v8 W=50 L=1 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74
XM30 fold_rep pgate vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* Stacked NMOS mirror, PMOS pair enters at the middle
XM31 mirror mirror sink_out vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM32 sink_out mirror vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM33 rep mirror sink_rep vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM34 sink_rep mirror vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Replica reservoir
* Holds rep through a pulse and sets the amplifier's dominant pole. An UP or DN pulse alone takes
* about 12.5 uA net from rep, so 2.5 ns of it moves rep by about 27 mV.
XC1 rep vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* Gate UP and DN with en
* Every stage from here to the switch gates has four times its first widths, in the same ratios.
* With the kit's smallest devices their threshold mismatch was the largest timing error of the pump.
* Balanced NANDs. The UP pull-down is 7.5% stronger, which starts UP a few ps earlier and centres
* the lock charge over the vctrl window with both detector inputs driven as in the loop.
XM35 up_gate up vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
XM36 up_gate en vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
XM37 up_gate up up_stack vss sky130_fd_pr__nfet_01v8 W=4.3 L=0.15 nf=2 ad=0.6235 as=1.247 pd=4.88 ps=9.76
XM38 up_stack en vss vss sky130_fd_pr__nfet_01v8 W=4.3 L=0.15 nf=2 ad=0.6235 as=1.247 pd=4.88 ps=9.76
XM39 dn_gate dn vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
XM40 dn_gate en vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
XM41 dn_gate dn dn_stack vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM42 dn_stack en vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* Split each gate into both polarities
* An inverter and an always-on pass gate of matching delay
XM43 up_true up_gate vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM44 up_true up_gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM45 up_false vss up_gate vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM46 up_false vdd up_gate vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM47 dn_true dn_gate vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM48 dn_true dn_gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM49 dn_false vss dn_gate vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM50 dn_false vdd dn_gate vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Align both polarities
* Weak cross-coupled inverters (L 0.5) make true and false cross at the same instant on both edges.
* Without them the DN steering moved by 30 ps between 0.5 and 1.2 V.
XM51 up_true up_false vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM52 up_true up_false vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM53 up_false up_true vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM54 up_false up_true vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM55 dn_true dn_false vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM56 dn_true dn_false vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM57 dn_false dn_true vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM58 dn_false dn_true vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Drive the switch gates
* Both gates of a pair have the same skewed inverter, so each pair makes before it breaks and its
* turn-on and turn-off move alike with the level of out. PMOS gates fall fast and rise slowly.
XM59 up_on up_true vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM60 up_on up_true vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM61 up_off up_false vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM62 up_off up_false vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* NMOS gates rise fast and fall slowly
XM63 dn_on dn_false vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM64 dn_on dn_false vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM65 dn_off dn_true vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM66 dn_off dn_true vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Wire loads
* 1 fF per 10 um, about 50 um to the filter and 20 um around the replica
Cw_out out vss 5f
Cw_rep rep vss 2f
.ends cpump
