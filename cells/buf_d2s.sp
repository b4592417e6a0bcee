* Ring buffer
.subckt buf_d2s inp inn sel14 out vdd vss

* First preamplifier
* Small, so the ring sees about 2 fF: the coupling capacitors below remove the offset of this pair,
* and a 3/0.5 pair gave the same delay spread while it slowed the top band at ss_hot by 13 to 17%.
* 10 uA/um and gm/ID 11 at tt, table nfet_01v8_L0.30_tt
XM1 pa inp ta vss sky130_fd_pr__nfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as XM1
XM2 pb inn ta vss sky130_fd_pr__nfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 36 kOhm, about 20 uA at tt with the ring's common mode at vdd - 0.12 V
XR1 ta vss vss sky130_fd_pr__res_high_po w=0.35 l=36
* 31 kOhm, DC gain about 3.6 and a pole near 500 MHz on 10 fF
XR2 vdd pa vss sky130_fd_pr__res_high_po w=0.35 l=31
* as XR2
XR3 vdd pb vss sky130_fd_pr__res_high_po w=0.35 l=31

* Second preamplifier
* 12.5 uA/um and gm/ID 10 at tt, table nfet_01v8_L0.30_tt. Its offset is removed by the coupling.
XM3 qb pa tb vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XM3
XM4 qa pb tb vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 12 kOhm, 50 uA at tt. At 17 uA qa swung only 0.2 V peak to peak at 800 MHz, and the inverter
* inputs were too slow for their trip-point spread. Now qa swings 0.53 V.
XR4 tb vss vss sky130_fd_pr__res_high_po w=0.35 l=12
* 20 kOhm, 0.5 V drop and DC gain about 5 at tt
XR5 vdd qa vss sky130_fd_pr__res_high_po w=0.35 l=20
* as XR5
XR6 vdd qb vss sky130_fd_pr__res_high_po w=0.35 l=20

* Coupling capacitors
* About 18 fF each. The coupling removes the DC level of qa and qb, and with it the offset that the
* preamplifiers amplify, so the inverters see only the swing. Keep them this small: with 50 fF the
* clock phases needed 12 ring periods at ss_hot to settle after the start kick, against 8 now.
XC1 qb ga sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* as XC1
XC2 qa gb sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Self-biased inverters
* trip point 0.77 V at tt, 16 uA at balance, table pfet_01v8_L0.30_tt
XM5 x ga vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1.8 um2 of gate, 0.58 times the threshold spread of a 2/0.3 device of about the same strength,
* so the trip point stays at 0.77 V at tt (0.80 V at ss_hot)
XM6 x ga vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 40 kOhm holds ga at the mean of x and sets the restore time near 1 ns with the coupling capacitor
XR7 x ga vss sky130_fd_pr__res_high_po w=0.35 l=40
* as XM5, on the other side
XM7 y gb vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* as XM6
XM8 y gb vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* as XR7
XR8 y gb vss sky130_fd_pr__res_high_po w=0.35 l=40

* Weak latch
* Ties x and y into antiphase, so each edge of out is the mean of both sides and the duty cycle stays
* near 52%. Keep it weak: a latch of minimum length overpowered the inverters and stopped x switching.
XM11 y x vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as XM11
XM12 y x vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as XM11
XM13 x y vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as XM11
XM14 x y vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output driver
* 30 fF clock load, 2:1 for near-equal edges, table fo4_delay; x is slow, so the edges are 145 to 310 ps
XM9 out x vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* as XM9
XM10 out x vss vss sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* Fourteen-stage slow-down
* The latch inside the self-bias loop makes a relaxation oscillator (near 290 MHz at ff_cold) that
* switched between the slow fourteen-stage edges. With sel14 high the switches add 80 fF of coupling and
* 170 fF to vss at each inverter input, so the loop runs about five times slower at the same coupled swing.
* With sel14 low every capacitor floats behind its own switch, so qa, qb, ga and gb each carry one junction.
XC3 ca ga sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* as XC3
XC4 cb gb sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* 170 fF
XC5 da vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* as XC5
XC6 db vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* PMOS on the qb side, so the floating ca stays near vdd. With the switch on the ga side, ca followed qb
* below vss after the start kick, and the clock phases drifted for 20 periods at ff_cold.
XM15 qb sel14n ca vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as XM15
XM16 qa sel14n cb vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size for the least junction on ga when off; da only holds charge, so leakage is harmless
XM17 ga sel14 da vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as XM17
XM18 gb sel14 db vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter for the PMOS switch gates
XM19 sel14n sel14 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as XM19
XM20 sel14n sel14 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads, 1 fF per 10 um
Cw_pa pa vss 1f
Cw_pb pb vss 1f
Cw_qa qa vss 1f
Cw_qb qb vss 1f
Cw_x x vss 1f
Cw_y y vss 1f
.ends buf_d2s
