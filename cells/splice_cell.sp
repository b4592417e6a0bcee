* Splice cell
.subckt splice_cell inp inn auxp auxn outp outn vbn vbp sel vdd vss

* Steering inverter
XM13 seln sel vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* logic only, minimum size
XM14 seln sel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* logic only, twice the nfet for a balanced edge

* Main pair
XM1 outp inp maintop vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* gm/ID about 16 at 52 uA (4.4 uA/um), table nfet_01v8 L=0.30 tt, DC stage gain about 2
XM2 outn inn maintop vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* as XM1
XM3 maintop seln maintail vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24
* steering switch, 20 mV drop at the largest tail current
XM4 maintail vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* TAIL: mirror of vbn, 1:1 with the bias generator, vbn 0.8 to 1.0 V over 55 to 280 uA
XM15 maintop seln vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Lift the idle pair's sources to vdd. Left floating, a pair with its gates high joins outp to outn.

* Splice pair
XM5 outp auxp auxtop vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* same as the main pair so both paths have one delay
XM6 outn auxn auxtop vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* as XM5
XM7 auxtop sel auxtail vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24
* as XM3
XM8 auxtail vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* TAIL: as XM4
XM16 auxtop sel vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* as XM15

* Symmetric load
XM9 outp outp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* LOAD diode: small, so it clamps the high level without cutting the stage gain
XM10 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* LOAD current source: carries 280 uA at 0.6 V drop with vbp above 0.3 V at tt
XM11 outn outn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* LOAD diode: as XM9
XM12 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* LOAD current source: as XM10

* Replica swing is 0.6 V: vbp must put the low level at vdd - 0.6 V with the whole tail current in one side.
* The tails were sized for 7 uA a unit at tt (105 uA at code 7), which puts 800 MHz near code 5.
.ends splice_cell
