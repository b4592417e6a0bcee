* Phase-frequency detector

.subckt pfd ref fb rst up dn win vdd vss

* phase flip-flops
Xref_flop ref vdd reset_b vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1
Xfb_flop fb vdd reset_b vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1

* reset path, about 0.35 to 0.7 ns
Xboth qup qdn vss vss vdd vdd both sky130_fd_sc_hd__and2_1
Xreset_delay1 both vss vss vdd vdd both_mid sky130_fd_sc_hd__dlygate4sd1_1
Xreset_delay2 both_mid vss vss vdd vdd both_late sky130_fd_sc_hd__dlygate4sd1_1
Xclear both_late rst vss vss vdd vdd reset_b sky130_fd_sc_hd__nor2_1

* pump drivers
Xup_drive qup vss vss vdd vdd up sky130_fd_sc_hd__buf_2
Xdn_drive qdn vss vss vdd vdd dn sky130_fd_sc_hd__buf_2
* estimated wire to the pump, about 20 um each
Cw_up up vss 2f
Cw_dn dn vss 2f

* edge window, gate-delay strobes
* Two strobes per direction and the earlier one decides, because no single delay holds 150 to 250 ps
* at every corner. The gate chain sets the window at ff_cold and tt, the dlygate4sd3 path at ss_hot.
Xref_gate1 ref vss vss vdd vdd ref_gate1 sky130_fd_sc_hd__dlygate4sd2_1
Xref_gate2 ref_gate1 vss vss vdd vdd ref_gate sky130_fd_sc_hd__dlygate4sd2_1
Xfb_gate1 fb vss vss vdd vdd fb_gate1 sky130_fd_sc_hd__dlygate4sd2_1
Xfb_gate2 fb_gate1 vss vss vdd vdd fb_gate sky130_fd_sc_hd__dlygate4sd2_1
Xfb_check_gate ref_gate fb vss vss vdd vdd fb_ok_gate sky130_fd_sc_hd__dfxtp_1
Xref_check_gate fb_gate ref vss vss vdd vdd ref_ok_gate sky130_fd_sc_hd__dfxtp_1

* edge window, long-channel strobes
Xref_long ref vss vss vdd vdd ref_long sky130_fd_sc_hd__dlygate4sd3_1
Xfb_long fb vss vss vdd vdd fb_long sky130_fd_sc_hd__dlygate4sd3_1
Xref_data ref vss vss vdd vdd ref_slow sky130_fd_sc_hd__buf_1
Xfb_data fb vss vss vdd vdd fb_slow sky130_fd_sc_hd__buf_1
Xfb_check_long ref_long fb_slow vss vss vdd vdd fb_ok_long sky130_fd_sc_hd__dfxtp_1
Xref_check_long fb_long ref_slow vss vss vdd vdd ref_ok_long sky130_fd_sc_hd__dfxtp_1

* window flag, registered on the next ref edge
Xfar fb_ok_gate ref_ok_gate fb_ok_long ref_ok_long vss vss vdd vdd far sky130_fd_sc_hd__nand4_1
Xwin_flop ref far vss vss vdd vdd win sky130_fd_sc_hd__dfxtp_1

.ends pfd
