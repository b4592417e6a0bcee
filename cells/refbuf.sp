* Reference buffer
.subckt refbuf in out vdd vss

* Input inverter
* about 3 fF at the pin, 1.5 ps behind a 500 Ohm source; 2.5:1 to centre the trip point
XM1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 2.5:1 with XM1, table fo4_delay
XM2 mid in vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* Output driver
* 20 fF of PFD clock pins at 50 to 95 ps edges over the corners; fanout of 3 from the input inverter
XM3 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fanout of 3, about 2.7:1 for near-equal edges
XM4 out mid vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends refbuf
