* Two cells for the mismatch selection
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt cpump up dn en icp out vdd vss
XM1 icp icp nref vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2
XM2 nref icp vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2
Xdrive up vss vss vdd vdd up_b sky130_fd_sc_hd__inv_1
XC1 out vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
Cw_out out vss 5f
.ends cpump
