* TSPC divide-by-two
.subckt div2 clk rst out vdd vss

* Input latch, transparent while clk is low
* Nodes x, y and back are dynamic and hold for half a clock period. At ff, 1.71 V and 125 C the
* divider fails at 20 MHz from leakage but still divides at 50 MHz, well below the 150 MHz floor.
* stacked pair at twice the nfet width for a balanced x, table fo4_delay
XMP1 s1 back vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as XMP1
XMP2 x clk s1 vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* small, to keep the load on back low
XMN1 x back vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* Precharge stage
* rst opens the precharge stack and pulls y low, so back is driven high and out low.
* 2 um so that the two pfets in series precharge y within a 1.3 GHz half period
XMPR s2 rst vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as XMPR
XMP3 y clk s2 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 um stack discharges y in the first part of the high phase
XMN2 y x s3 vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as XMN2
XMN3 s3 clk vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum, only holds y low against a precharge stack that is already off
XMNR y rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output latch, transparent while clk is high
* drives back, XMP1, XMN1 and the output inverter
XMP4 back y vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.2 um stack, near equal to XMP4 alone
XMN4 back clk s4 vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* as XMN4
XMN5 s4 y vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* Output inverter
* 2:1 into the div34 clock pins and 2 fF of wire, table fo4_delay
XMP5 out back vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* as XMP5
XMN6 out back vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

.ends div2
