* Bias generator
.subckt bias_gen vctrl b0 b1 b2 b3 ring_en vbn vbp vmid icp vdd vss

* Preset level
* 0.472 of vdd with 3.9 kOhm Thevenin at tt, under 5 kOhm with high resistors at 125 C
XR1 vdd vmid vss sky130_fd_pr__res_high_po w=1 l=24.4
XR2 vmid vss vss sky130_fd_pr__res_high_po w=1 l=21.85

* Swing target
* vdd - 0.6 V at 1.8 V (ratio 2/3), about 5 uA, loaded only by an amplifier gate
XR3 vdd target vss sky130_fd_pr__res_high_po w=0.35 l=127
XR4 target vss vss sky130_fd_pr__res_high_po w=0.35 l=253

* Constant part of I_unit
* 22 uA at tt from vdd minus one Vgs across about 50 kOhm in all, four times the current of the first
* cell, because the thermal noise of a current relative to itself falls with the current
XR5 vdd nref vss sky130_fd_pr__res_high_po w=0.35 l=39.2
* L 1 for matching, moderate inversion at 2.8 uA/um
XM1 nref nref nref_deg vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* 0.3 V of degeneration cuts the noise current of XM1 and XM2 about fivefold, and is counted in R
XR11 nref_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=18
* Low-pass of 160 kHz on the copy's gate, so XM1 and XR5 add no noise where the ring is sensitive
XR12 nref nref_quiet vss sky130_fd_pr__res_high_po w=0.35 l=400
XC2 nref_quiet vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* 1:1 copy of XM1 into the summing node
XM2 sum nref_quiet copy_deg vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XR13 copy_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=18

* Linear part of I_unit
* small gate area, because its gate charge loads vctrl beyond C2 and costs the loop phase margin
XM3 sum vctrl nv vss sky130_fd_pr__nfet_01v8 W=48 L=0.3 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
* sets the slope, I_unit changes by about 57 %/V of its value at 0.85 V, and a quarter of the first
* resistor keeps that with four times the current
XR6 nv vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* Unit mirror
* always-on switch, copies the drop of the DAC switches so the unit ratio holds
XM4 sum_src vss vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* Fourteen 2 um fingers, gm/ID about 13 at 0.9 uA/um (table pfet_01v8 L=0.3). A DAC unit is five
* fingers, so the DAC gain and the pole on sum stay near those of the first cell at four times the
* current. L stays 0.3, because the gate area on sum sets the pole of the vctrl path.
XM5 sum sum sum_src vdd sky130_fd_pr__pfet_01v8 W=28 L=0.3 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64

* Band DAC, offset of 8 units
* Every unit is five 2 um fingers of XM5 in series with 5 um of switch.
* switch and mirror, 8 units
XM6 off8 vss vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22
XM7 vbn_on sum off8 vdd sky130_fd_pr__pfet_01v8 W=80 L=0.3 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18

* Band DAC, b0
* minimum inverter, drives one switch gate
XM8 bit0_off b0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 bit0_off b0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch and mirror, 1 unit
XM10 src0 bit0_off vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XM11 vbn_on sum src0 vdd sky130_fd_pr__pfet_01v8 W=10 L=0.3 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* Band DAC, b1
* as b0
XM12 bit1_off b1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 bit1_off b1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch and mirror, 2 units
XM14 src1 bit1_off vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
XM15 vbn_on sum src1 vdd sky130_fd_pr__pfet_01v8 W=20 L=0.3 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48

* Band DAC, b2
* as b0
XM16 bit2_off b2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 bit2_off b2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch and mirror, 4 units
XM18 src2 bit2_off vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9
XM19 vbn_on sum src2 vdd sky130_fd_pr__pfet_01v8 W=40 L=0.3 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38

* Band DAC, b3
* as b0
XM20 bit3_off b3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21 bit3_off b3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* switch and mirror, 8 units
XM22 src3 bit3_off vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22
XM23 vbn_on sum src3 vdd sky130_fd_pr__pfet_01v8 W=80 L=0.3 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18

* Tail diode
* A copy of the ring's steering switch and tail at 0.92 of their width, carrying nearly a ring tail's
* current. Its noise voltage reaches all 21 ring tails alike, and at a fixed density its noise power
* falls with its current. The fifth-width diode of the first cell set 28% of the ring's noise at 1 MHz,
* ss_hot. The 0.92 raises every ring tail by 9%, which keeps 800 MHz inside the bands at ss_hot on the
* drawn core and the loop bandwidth there above 4 MHz.
* steering switch, held on
XM24 vbn_on vdd diode_tail vss sky130_fd_pr__nfet_01v8 W=3.66 L=0.15 nf=2 ad=0.6039 as=1.135 pd=4.49 ps=8.98
* tail, diode-connected through the switch
XM25 diode_tail vbn_on vss vss sky130_fd_pr__nfet_01v8 W=5.5 L=0.3 nf=2 ad=0.7975 as=1.595 pd=6.08 ps=12.16

* Ring enable
* The replica keeps running on vbn_on while vbn is held low, so vbp needs no restart.
* minimum inverter
XM26 ring_off ring_en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM27 ring_off ring_en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pass gate, both halves because vbn sits near 0.85 V where either alone is weak
XM28 vbn ring_en vbn_on vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM29 vbn ring_off vbn_on vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pulls the 21 ring tail gates to vss within a few ns
XM30 vbn ring_off vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Replica half stage
* An exact copy of one side of the splice cell with its input fully on. No device is scaled,
* because narrow-width effects in the models make a quarter-width tail carry about 18% less than
* its share and a quarter-width load about 12% more, which put the ring's low level 0.65 V below
* the replica's.
* diode load
XM31 rep rep vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* current-source load
XM32 rep vbp vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* input device, gate at vdd
XM33 rep vdd rep_top vss sky130_fd_pr__nfet_01v8 W=24 L=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* steering switch, held on
XM34 rep_top vdd rep_tail vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.32 as=1.86 pd=9.32 ps=13.86
* tail
XM35 rep_tail vbn_on vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* Replica amplifier
* tail 5 uA, a quarter of XM2 with four times its degeneration
XM36 amp_tail nref_quiet amp_deg vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR14 amp_deg vss vss sky130_fd_pr__res_high_po w=0.35 l=72
* weak inversion (0.05 uA/um), gm/ID about 25, so the tail keeps headroom at 1.71 V
XM37 amp_mirror target deg_mirror vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM38 amp rep deg_amp vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Degeneration of 70 kOhm each cuts the pair's transconductance about fourfold, so 0.45 pF still sets
* a slow enough dominant pole, and the corners move it less than the gm of a bare pair.
XR8 deg_mirror amp_tail vss sky130_fd_pr__res_high_po w=0.35 l=70
XR9 deg_amp amp_tail vss sky130_fd_pr__res_high_po w=0.35 l=70
* L 1 mirror load for gain
XM39 amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM40 amp amp_mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Compensation
* Dominant pole on 0.45 pF, and a zero near 40 MHz from the series resistor that lifts the phase where the
* vbp and replica poles (50 to 80 MHz) start to act. The trim loop keeps 71 degrees or more at the three
* corners with the whole ring on vbp.
XR10 amp amp_zero vss sky130_fd_pr__res_high_po w=1 l=26
XC1 amp_zero vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* vbp driver
* The diode is a master of the ring's current-source loads. XM42 feeds it most of its current and
* the amplifier trims the rest through XM43, so vbp follows vctrl and the band code through the DAC,
* and the trim loop only finishes the last tenth of a move.
* 4.4/8 of a ring load
XM41 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8.8 L=0.3 nf=2 ad=1.276 as=2.552 pd=9.38 ps=18.76
* Feed-forward, 0.53 of the ring tail by width. It was 0.63 against an unfingered tail, and with the
* tails drawn as two 3 um fingers it overdrove the loads until the trim was cut off (rep 214 mV high at
* ss_hot). At 0.47 the trim gate reached 1.55 V at ss_hot, code 15 and 1.2 V, past its range.
XM42 vbp vbn_on vss vss sky130_fd_pr__nfet_01v8 W=6.4 L=0.3 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
* Trim, 3 to 25 uA with the gate at 0.7 to 1.3 V over the corners and crossings. Its source is at vss,
* because vbp must reach 0.16 V at code 15, vctrl = 1.2 V, ss and -40 C.
XM43 vbp amp vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* Pump reference
* Icp is twice Vgs/R of XM62, which runs near the zero-temperature-coefficient density of an L 1
* NMOS (about 6 uA/um). R is drawn 1 um wide like the filter resistor, so Icp x R tracks the
* resistor corners and ignores vdd. XM61 closes a positive loop through XM60, which the
* negative loop through R must outrun, so XC60 makes the error node pref_y slow.
* diode of the PMOS mirror, 12.5 uA
XM44 pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* L 4 for a low gm, which keeps the positive loop slow
XM60 pref pref_y vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copies of the diode into the error node (near 1.0 V) and into R (near 0.8 V)
XM61 pref_y pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM63 pref_x pref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* reference device, 6.25 uA/um at about 0.8 V (table nfet_01v8_L1.00, within 3% over the corners)
XM62 pref_y pref_x vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 176 um sets 28 uA at tt. At 197 um (25 uA) the drawn ring's lower gain left the loop at 3.85 MHz at ss_hot.
XR7 pref_x vss vss sky130_fd_pr__res_high_po w=1 l=176
* 2.5 pF, because with 1.5 pF the loop rang for 30 ns after a kick at ff_cold
XC60 pref_y vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* Start-up
* XM66 lifts pref_y while pref_x is low, and is off with its gate near 30 mV once running.
XM64 pref_start vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM65 pref_start pref_x vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM66 vdd pref_start pref_y vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire loads
Cw_pref pref vss 3f
Cw_pref_x pref_x vss 2f
* twice the diode, 28 uA out of icp, saturated with the pin up to 1.0 V
XM45 icp pref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* Wire loads, 1 fF per 10 um
Cw_sum sum vss 5f
Cw_vbn_on vbn_on vss 5f
.ends bias_gen
