* Loop filter
.subckt loop_filter vctrl vmid preset hold vdd vss

* Filter network
* 27 kOhm at 1 um width, the same width as the pump reference resistor in the bias generator
XR1 vctrl rb vss sky130_fd_pr__res_high_po w=1 l=82
* C1 as three equal 1.4 pF units
XC1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
XC2 c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
XC3 c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
* C2, 0.28 pF
XC4 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=11.68 l=11.68

* Control complements
XM9 hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 hold_b hold vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM11 preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 preset_b preset vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Integrator switch, closed while hold is low
* About 400 ohm in series with R, and its injection on 4.2 pF stays near 1 mV
XM13 c1 hold_b rb vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM14 c1 hold rb vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Follower output switch, closed while hold is high
* Its drop is near 2 kOhm at 25 uA, so the follower senses rb beyond it while hold is high
XM15 rb hold fout vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM16 rb hold_b fout vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Sense selection
* The follower's inverting input takes rb during hold and its own output otherwise, so its loop
* never opens. These gates carry no current.
XM21 sense hold rb vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM22 sense hold_b rb vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23 sense hold_b fout vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM24 sense hold fout vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Preset switches
* The vctrl switch is kept small because its injection lands on C2 alone
XM17 vctrl preset vmid vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM18 vctrl preset_b vmid vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM19 c1 preset vmid vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM20 c1 preset_b vmid vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Follower bias
* The follower runs while hold is low as well. Starting it at hold would take over 10 ns of slewing
* through the compensation capacitor, and while it runs fout already sits at C1's voltage.
* About 8 uA from the resistor into a diode
XR2 vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=150
XM1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Tail, twice the bias
XM2 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Follower input pair
* LVT in weak inversion so the tail keeps its headroom with c1 at 0.5 V
XM3 mirror sense tail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM4 stage c1 tail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* Mirror load
XM5 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 stage mirror vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output stage
* Width ratio to the load is 2 x 48 uA / 16 uA, which cancels the systematic offset
XM7 fout stage vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* 48 uA sink, enough to take the 25 uA that R returns
XM8 fout nbias vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* Miller capacitor, about 0.25 pF
XC5 stage fout sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* Wire loads
* 1 fF per 10 um, about 50 um of vctrl and 30 um around C1
Cw_vctrl vctrl vss 5f
Cw_c1 c1 vss 3f
.ends loop_filter
