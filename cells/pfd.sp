* Phase-frequency detector

.subckt pfd ref fb rst up dn win vdd vss

* phase flip-flops
Xref_flop ref clear up vdd vss pfd_flop
Xfb_flop fb clear dn vdd vss pfd_flop

* reset path, about 0.35 to 0.7 ns
Xboth up dn vss vss vdd vdd both sky130_fd_sc_hd__and2_1
Xreset_delay1 both vss vss vdd vdd both_mid sky130_fd_sc_hd__dlygate4sd1_1
Xreset_delay2 both_mid vss vss vdd vdd both_late sky130_fd_sc_hd__dlygate4sd1_1
Xclear both_late rst vss vss vdd vdd clear sky130_fd_sc_hd__or2_1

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
* An inv_1 input on each strobe adds about 32 ps at ss_cold and ss_hot alike. Without it the window
* closed at 144 to 148 ps at ss_cold.
Xref_long_load ref_long vss vss vdd vdd ref_long_spare sky130_fd_sc_hd__inv_1
Xfb_long_load fb_long vss vss vdd vdd fb_long_spare sky130_fd_sc_hd__inv_1
Xref_data ref vss vss vdd vdd ref_slow sky130_fd_sc_hd__buf_1
Xfb_data fb vss vss vdd vdd fb_slow sky130_fd_sc_hd__buf_1
Xfb_check_long ref_long fb_slow vss vss vdd vdd fb_ok_long sky130_fd_sc_hd__dfxtp_1
Xref_check_long fb_long ref_slow vss vss vdd vdd ref_ok_long sky130_fd_sc_hd__dfxtp_1

* window flag, registered on the next ref edge
Xfar fb_ok_gate ref_ok_gate fb_ok_long ref_ok_long vss vss vdd vdd far sky130_fd_sc_hd__nand4_1
Xwin_flop ref far vss vss vdd vdd win sky130_fd_sc_hd__dfxtp_1

.ends pfd

* Phase flip-flop
* A precharged flip-flop with its data input tied high. clk rising pulls set_b low and q high, and
* clear discharges armed, which pulls set_b back high. armed stays low until clk falls again, so a
* clear released while clk is high does not set q twice.
* The kit's dfrtp_1 and the buf_2 behind it are built from near-minimum devices, and their mismatch
* moved the up less dn width by 23 ps rms at ss_hot. Each timing device here has three to ten times
* that gate area.
.subckt pfd_flop clk clear q vdd vss

* precharge armed while clk is low and clear is off
XM1 armed_top clear vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 armed clk armed_top vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 armed clear vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* set on the rising clk edge, cleared through armed
* clk sees 3 um of gate. With 8 um the slower ref edge closed the edge window below 150 ps at ff_cold.
XM4 set_b armed vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM5 set_b clk set_mid vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 set_mid armed vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* output
XM7 q set_b vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM8 q set_b vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* weak keeper on set_b
XM9 set_b q vdd_keep vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 vdd_keep vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 set_b q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends pfd_flop
