* Four-stage core ring
.subckt ring_core subp subn vbn vbp sel14 out1p out1n out2p out2n out3p out3n out4p out4n vdd vss

* Core stages
X1 out4n out4p subn subp out1p out1n vbn vbp sel14 vdd vss splice_cell
X2 out1p out1n vdd vdd out2p out2n vbn vbp vss vdd vss splice_cell
X3 out2p out2n vdd vdd out3p out3n vbn vbp vss vdd vss splice_cell
X4 out3p out3n vdd vdd out4p out4n vbn vbp vss vdd vss splice_cell

* Dummy delay-cell inputs on out1 to out3, so every core output drives the gates that out4 drives
* into the sub-ring: each is the input of a disabled delay cell, with its drains at vdd where
* the disabled cell's load holds them
XD1A vdd out1p dtop1 vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* the delay cell's input pair, the gate load of the sub-ring's first stage
XD1B vdd out1n dtop1 vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* as XD1A
XD1C dtop1 vss dtail1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24
* the delay cell's enable switch, held off
XD1D dtail1 vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* the delay cell's tail
XD1E dtop1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* lifts the pair's sources to vdd, as in the disabled delay cell
XD2A vdd out2p dtop2 vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* as XD1A
XD2B vdd out2n dtop2 vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* as XD1A
XD2C dtop2 vss dtail2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24
* as XD1C
XD2D dtail2 vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* as XD1D
XD2E dtop2 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* as XD1E
XD3A vdd out3p dtop3 vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* as XD1A
XD3B vdd out3n dtop3 vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* as XD1A
XD3C dtop3 vss dtail3 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24
* as XD1C
XD3D dtail3 vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* as XD1D
XD3E dtop3 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* as XD1E

.ends ring_core
