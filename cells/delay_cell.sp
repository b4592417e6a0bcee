* Sub-ring delay cell
.subckt delay_cell inp inn outp outn vbn vbp en vdd vss

* Input pair
XM1 outp inp top vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* same as the splice cell's main pair, so the gate load and gain match the core stage
XM2 outn inn top vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* as XM1
XM3 top en tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24
* enable switch, same as the splice cell's steering switch
XM4 tail vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* tail, the splice cell's tail device, 1:1 mirror of vbn
XM17 top en vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* lifts the sources while disabled, as in the splice cell

* Idle pair
XM5 outp vdd idle vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* copies the drain load of the splice cell's idle pair
XM6 outn vdd idle vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* as XM5
XM7 idle vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24
* off switch, copies the splice cell's idle steering switch
XM18 idle vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* lifts the idle sources, as in the splice cell

* Symmetric load
XM8 outp outp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode, the splice cell's load
XM9 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* current source, the splice cell's load
XM10 outn outn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as XM8
XM11 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* as XM9

* Fanout load
XM14 vdd outp fanout vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* idle copy of the input pair, stands in for the dummy delay-cell input on every core output
XM15 vdd outn fanout vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* as XM14
XM16 fanout vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24
* off switch, as in the dummy cell
XM12 vss outp vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate stands in for the two buffer inputs (about 2.3 fF each) that every core output drives,
* which keeps the sub-ring stage within 1% of the core stage in the band bench
XM13 vss outn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XM12
.ends delay_cell
