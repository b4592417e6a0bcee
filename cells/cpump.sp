* Charge pump
.subckt cpump up dn en icp out vdd vss

* Reference diode
* Each current source is a stacked pair on one gate. The wide upper device (L 1) cascodes the
* lower one (L 2), which sits near 0.2 V, so a source holds 25 uA down to 0.3 V of headroom.
* icp sits near 0.9 V at 25 uA
XM1 icp icp nref vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM2 nref icp vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* DN sink, 1:1 with the reference
XM3 nsink icp nsinkm vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM4 nsinkm icp vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* PMOS mirror leg at half scale, 12.5 uA
XM5 pgate icp nlegm vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6 nlegm icp vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS five times the NMOS width for a low overdrive, so UP keeps 25 uA to 1.3 V at 1.71 V
XM7 pgate pgate plegm vdd sky130_fd_pr__pfet_01v8 W=50 L=1 nf=4 ad=7.25 as=10.875 pd=51.16 ps=76.74
XM8 plegm pgate vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* UP source, twice the leg
XM9 psource pgate psourcem vdd sky130_fd_pr__pfet_01v8 W=100 L=1 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9
XM10 psourcem pgate vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Steering switches
* Minimum length, PMOS twice the NMOS width to balance gate feedthrough
XM11 out dn_on nsink vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM12 rep dn_off nsink vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM13 out up_on psource vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM14 rep up_off psource vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Replica amplifier
* Two five-transistor OTAs drive rep in parallel. The LVT NMOS pair covers out above 0.6 V and
* the PMOS pair below 1 V, so one of them holds rep anywhere in 0.3 to 1.6 V.
* NMOS tail, 25 uA copy of the reference
XM15 ntail icp ntailm vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM16 ntailm icp vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* LVT pair in weak inversion, Vgs near 0.35 V keeps the tail alive with out at 0.5 V
XM17 nload out ntail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM18 rep rep ntail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* Mirror load, L 1 for output resistance
XM19 nload nload vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM20 rep nload vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS tail, 25 uA copy of the UP source
XM21 ptail pgate ptailm vdd sky130_fd_pr__pfet_01v8 W=100 L=1 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9
XM22 ptailm pgate vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* PMOS pair, wide for weak inversion
XM23 pload out ptail vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM24 rep rep ptail vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* Mirror load
XM25 pload pload vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM26 rep pload vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Replica reservoir
* Carries the steered charge of a pulse, about 75 mV for 3 ns at 25 uA, and sets the OTAs' dominant pole
XC1 rep vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Gate UP and DN with en
* Drive strengths are skewed so that NMOS switch gates rise fast and fall slowly and PMOS switch gates
* fall fast and rise slowly. Each steering pair then makes before it breaks, its common node never
* floats, and the UP and DN on-times match.
* UP NAND, strong pull-down
XM27 up_gate up vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM28 up_gate en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM29 up_gate up up_stack vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM30 up_stack en vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* DN NAND, strong pull-up
XM31 dn_gate dn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM32 dn_gate en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM33 dn_gate dn dn_stack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM34 dn_stack en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Switch drive
* One inverter and one always-on pass gate make the two gates of each pair from one NAND output
* UP off-switch inverter, strong pull-down
XM35 up_off up_gate vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM36 up_off up_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DN on-switch inverter, strong pull-up
XM39 dn_on dn_gate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM40 dn_on dn_gate vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Pass gates, minimum size
XM37 up_on vss up_gate vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM38 up_on vdd up_gate vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM41 dn_off vss dn_gate vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM42 dn_off vdd dn_gate vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Wire loads
* 1 fF per 10 um, about 50 um to the filter and 20 um around the replica
Cw_out out vss 5f
Cw_rep rep vss 2f
.ends cpump
