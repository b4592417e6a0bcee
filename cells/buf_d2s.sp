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
* About 18 fF each. The coupling removes the DC level of qa and qb, and with it the offset of both
* preamplifiers and most of the ring's own stage offsets. 34 fF with 40 kOhm left clk0 missing edges for
* up to 4 ns after the ring's start kick.
XC1 qb ga sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* as XC1
XC2 qa gb sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Replica bias
* A diode of the third pair's kind sets ga and gb at its gate voltage plus the tail drop (1.08 V at tt,
* 1.07 V at ss_cold), so the pair keeps its current at every corner. 22 uA at tt
XM21 vb vb sb vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR21 vdd vb vss sky130_fd_pr__res_high_po w=0.35 l=34
XR22 sb vss vss sky130_fd_pr__res_high_po w=0.35 l=9
* 20 kOhm, restore time near 0.8 ns with the coupling and the pair's gate
XR9 vb ga vss sky130_fd_pr__res_high_po w=0.35 l=20
* as XR9
XR10 vb gb vss sky130_fd_pr__res_high_po w=0.35 l=20

* Third pair
* 4 um2 of gate and 5.3 uA/um at tt, table nfet_01v8_L0.50_tt. Two fingers share the drain to keep xa fast.
XM22 xb ga tc vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
* as XM22
XM23 xa gb tc vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
* 2.2 kOhm, 85 uA at tt with the tail near 0.27 V
XR23 tc vss vss sky130_fd_pr__res_high_po w=0.35 l=2.2
* 17 kOhm, xa rests at 1.04 V at tt and swings 0.66 to 1.32 V at 800 MHz
XR24 vdd xa vss sky130_fd_pr__res_high_po w=0.35 l=17
* as XR24
XR25 vdd xb vss sky130_fd_pr__res_high_po w=0.35 l=17

* Output inverter
* Low-threshold PMOS, so the inverter still carries 16 uA at its own trip point at ss_cold (0.33 uA with a
* standard PMOS, which stuck one buffer in 48 there). Its trip point is 0.91 to 1.03 V over the corners.
XM5 x ia vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the PMOS width
XM6 x ia vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* About 18 fF. The second coupling removes the DC errors of the third pair, its loads and the replica.
XC7 xa ia sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* as XC7, on the unused side, so xb carries the load of xa
XC8 xb ib sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* 40 kOhm holds ia at the inverter's own trip point, so the trip-point spread is removed
XR26 x ia vss sky130_fd_pr__res_high_po w=0.35 l=40
* as XR26; ib rests at the same level
XR27 ia ib vss sky130_fd_pr__res_high_po w=0.35 l=40
* 9 fF, about the inverter's input
XC10 ib vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Output driver
* 30 fF clock load. The low-threshold PMOS puts the trip point near the middle of the swing of x, which
* rests at 0.99 V at tt; a standard 2.5/0.15 um PMOS gave a duty cycle of 45%.
XM9 out x vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.75 L=0.35 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* as for a 2:1 inverter, table fo4_delay
XM10 out x vss vss sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* Fourteen-stage slow-down
* Between the slow fourteen-stage edges the bias resistors would pull ga, gb and ia back to their rest
* levels, and the clock would fall early or switch again. With sel14 high the switches add 80 fF of
* coupling and 170 fF to vss at ga, gb and ia, so each level holds about five times longer.
* With sel14 low every capacitor floats behind its own switch, so each node carries one junction.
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
* as XC3, from xa
XC11 ce ia sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* as XC5
XC12 de vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* as XM15
XM33 xa sel14n ce vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as XM17
XM34 ia sel14 de vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter for the PMOS switch gates
XM19 sel14n sel14 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as XM19
XM20 sel14n sel14 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads, 1 fF per 10 um
Cw_pa pa vss 1f
Cw_pb pb vss 1f
Cw_qa qa vss 1f
Cw_qb qb vss 1f
Cw_ga ga vss 1f
Cw_gb gb vss 1f
Cw_xa xa vss 1f
Cw_xb xb vss 1f
Cw_ia ia vss 1f
Cw_x x vss 1f
.ends buf_d2s
