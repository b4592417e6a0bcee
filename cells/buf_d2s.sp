* Ring buffer
.subckt buf_d2s inp inn out vdd vss

* Input pair
* gm/ID 15 at 7 uA/um balanced, table nfet_01v8 L=0.15; 1 um keeps the input near 1.2 fF
XM1 da inp tail vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as XM1
XM2 db inn tail vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tail resistor
* The tail is a resistor because the cell has no bias port. About 45 kOhm sets 14 uA at tt with the
* tail near 0.6 V, and the current follows the input common mode, which is shared by all instances.
XR1 tail vss vss sky130_fd_pr__res_high_po w=0.35 l=44

* Diode loads
* gm/ID 8.4 at 7 uA/um, table pfet_01v8 L=0.15; low impedance keeps the mirror pole near 20 ps
XM3 da da vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as XM3
XM4 db db vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Positive output branch
* 1:1 copy of XM3, sources the pull-up of op
XM5 op da vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1:1 copy of XM4 into the nfet mirror
XM6 nc db vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gm/ID 10 at 16 uA/um, table nfet_01v8 L=0.15; half the pfet width for equal drive
XM7 nc nc vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1:1 with XM7, pulls op down
XM8 op nc vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Negative output branch
* The mirror of the positive branch, so each edge of out passes one pfet and one nfet mirror
* on one side and one pfet mirror on the other, and the latch below averages the two.
XM9 on db vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as XM6
XM10 nd da vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as XM7
XM11 nd nd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* as XM8
XM12 on nd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* First inverters
* minimum FO4 cell of the delay table; small so that op and on slew fast on 14 uA
XM13 x op vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* as XM13
XM14 x op vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as XM13
XM15 y on vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* as XM14
XM16 y on vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Edge-aligning latch
* Keep these at the minimum width. They pull x and y into antiphase and hold the duty cycle within
* 1% over the corners, and a stronger pair adds delay and crowbar current.
XM17 y x vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, as XM17
XM18 y x vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as XM17
XM19 x y vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as XM18
XM20 x y vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output driver
* 30 fF clock load at 105 to 190 ps edges over the corners; 2:1 for near-equal edges, table fo4_delay
XM21 out x vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* as XM21
XM22 out x vss vss sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* Dummy driver
* The same gate load on y as on x, so the latch stays symmetric. Its output is left open.
XM23 dum y vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* as XM22
XM24 dum y vss vss sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

.ends buf_d2s
