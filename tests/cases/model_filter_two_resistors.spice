* Loop filter and a neighbour, as signoff writes them
.subckt other a b
XR1 vctrl rb vss sky130_fd_pr__res_high_po w=1 l=5
.ends other
.subckt loop_filter vctrl vmid preset hold vdd vss
XR1 vctrl rb vss sky130_fd_pr__res_high_po w=1 l=82
XC1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
XC2 c1 vss sky130_fd_pr__cap_mim_m3_1
+ w=26.3 l=26.3
XR9 vctrl rc vss sky130_fd_pr__res_high_po w=1 l=82
XR2 vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=150
XM13 c1 hold_b rb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
Cw_vctrl vctrl vss 5f
Cw_c1 c1 vss 3f
.ends loop_filter
