* Loop filter
.subckt loop_filter vctrl vmid preset hold vdd vss

* Filter network
* Set from the oscillator gain measured at 800 MHz (307 MHz/V at tt) for a unity-gain frequency
* near 5.7 MHz, with the pole near four times it.
* R, about 38.3 kOhm, is 1 um wide like the pump reference resistor, so Icp x R tracks the kit's corners.
XR1 vctrl rb vss sky130_fd_pr__res_high_po w=1 l=117
* C1 as three equal units, about 4.4 pF with the switch and follower gate capacitance
* The zero sits at a sixth of the unity-gain frequency, not a quarter, because the bias generator's
* response to vctrl (0.6 ns and a second-order lag near 53 MHz at tt) costs the loop about 7 degrees.
XC1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
XC2 c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
XC3 c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
* C2, about 0.04 pF with the switch and wire capacitance on vctrl
* The pump's output and the bias generator's input add about 0.16 pF at the loop's bandwidth, so the
* node holds about 0.19 pF in all. A larger C2 cost 5 to 6 degrees of phase margin.
XC4 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Control complements
XM9 hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 hold_b hold vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM11 preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 preset_b preset vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Integrator switch, closed while hold is low
* About 0.7 kOhm in series with R at tt and 1.8 kOhm at ss, 1.71 V, -40 C. A 4/8 um gate added
* 8 kOhm there and lifted Icp x R by 18%. The PMOS is 4/3 of the NMOS, not twice, so their
* injections cancel on C1 to about 1 mV at the corners and crossings.
XM13 c1 hold_b rb vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM14 c1 hold rb vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* Follower output switch, closed while hold is high
* Its drop is near 2 kOhm at 25 uA, so the follower senses rb beyond it while hold is high
XM15 rb hold fout vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM16 rb hold_b fout vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Sense selection
* The follower's inverting input takes rb during hold and its own output otherwise, so its loop
* never opens. These gates carry no current. They are 2/4 um, because at 0.5/1 um the follower
* rang longer after a load step with the larger input gate behind them.
XM21 sense hold rb vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM22 sense hold_b rb vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM23 sense hold_b fout vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM24 sense hold fout vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Preset switches
* The vctrl switch is kept small because its injection lands on C2 alone. The C1 switch is
* 12/24 um so the larger C1 still settles within 150 ns.
* The NMOS are LVT because near vmid at ss, 1.71 V and -40 C both halves of each switch sit near
* threshold, and the preset from 1.2 V took 261 ns. Off, their gates are at least 0.5 V below source.
XM17 vctrl preset vmid vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM18 vctrl preset_b vmid vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM19 c1 preset vmid vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM20 c1 preset_b vmid vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* Follower bias
* The follower runs while hold is low as well. Starting it at hold would take over 10 ns of slewing
* through the compensation capacitor, and while it runs fout already sits at C1's voltage.
* About 8 uA from the resistor into a diode
XR2 vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=150
XM1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Tail, twice the bias
XM2 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Follower input pair
* LVT in weak inversion so the tail keeps its headroom with c1 at 0.5 V. 80 um2 of gate each,
* because the offset's spread from mismatch must stay under 5 mV in every sample.
XM3 mirror sense tail vss sky130_fd_pr__nfet_01v8_lvt W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM4 stage c1 tail vss sky130_fd_pr__nfet_01v8_lvt W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* Mirror load, 16 um2 each for matching. L 0.5 and weak inversion (0.25 uA/um) keep its Vsg near
* 1.0 V, so the pair stays saturated with c1 at 1.2 V at 1.71 V and at ff_cold.
XM5 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XM6 stage mirror vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* Output stage
* W/L six times the mirror's (2 x 48 uA / 16 uA), so stage sits at the mirror's voltage. That cancels
* the systematic offset and gives XM4 the same headroom as XM3.
XM7 fout stage vdd vdd sky130_fd_pr__pfet_01v8 W=192 L=0.5 nf=16 ad=27.84 as=31.32 pd=196.6 ps=221.2
* 48 uA sink, enough to take the 25 uA that R returns
XM8 fout nbias vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* Miller capacitor, about 0.6 pF, with about 4 kOhm in series
* The resistor moves the output stage's zero into the left half plane. Without it the phase margin
* with 10 uA through R was 32 degrees at tt and the follower rang after a load step.
XC5 stage zc sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XR3 zc fout vss sky130_fd_pr__res_high_po w=1 l=12

* Wire loads
* 1 fF per 10 um, about 50 um of vctrl and 30 um around C1
Cw_vctrl vctrl vss 5f
Cw_c1 c1 vss 3f
.ends loop_filter
