* Bias generator and a neighbour, as signoff writes them
.subckt other a b vss
XR1 a inner vss sky130_fd_pr__res_high_po w=1 l=5
.ends other
.subckt bias_gen vctrl b0 b1 b2 b3 ring_en vbn vbp vmid icp vdd vss
XR1 vdd vmid vss sky130_fd_pr__res_high_po w=1 l=24.4
XM1 nref nref nref_deg vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4
* the trim amplifier
XM38 amp rep deg_amp vss sky130_fd_pr__nfet_01v8
+ w=4 l=0.5 nf=1
XC1 amp_zero vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XM43 vbp amp 0 0 sky130_fd_pr__nfet_01v8 w=3 l=2 nf=2
Cw_pref pref vss 3f
.ends bias_gen
