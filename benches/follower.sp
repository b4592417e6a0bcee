* Hold follower offset and pump reference, DC

* Supplies
Vdd vdd 0 {vdd}

* Control levels
* hold and preset high together, through two minimum inverters as in the filter bench
.subckt bench_driver in out vdd vss
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_driver
Vhigh high 0 {vdd}
Xdc1 high control_mid vdd 0 bench_driver
Xdc2 control_mid control vdd 0 bench_driver

* Follower during hold
* With preset and hold both high, C1 sits at vmid and the follower drives rb, so rb - c1 is the
* offset. vctrl is tied to vmid as well and R carries only offset/R.
Vmid src_mid 0 0.85
Rmid src_mid mid 5k
Xfilter vc mid control control vdd 0 loop_filter

* Pump reference into the pump's reference diode, band 7
Vlevel level 0 0.85
Rlevel level vc_bias 5k
Vlow low 0 0
Xbias vc_bias high high high low high vbn vbp vmid_bias icp_bias vdd 0 bias_gen
Vicp icp_bias icp 0
Xpump low low low icp out vdd 0 cpump
Vout out 0 0.85

.control
set num_threads=1

* Read the pump reference
op
let icp_ua = i(vicp) * 1e6
print icp_ua

* Sweep C1 over the vctrl window
dc Vmid 0.5 1.2 0.175
let offset = (v(xfilter.rb) - v(xfilter.c1)) * 1e3
let follower_offset_0v5_mv = offset[0]
let follower_offset_0v85_mv = offset[2]
let follower_offset_1v2_mv = offset[4]
let follower_offset_mv = vecmax(abs(offset))
print follower_offset_0v5_mv
print follower_offset_0v85_mv
print follower_offset_1v2_mv
print follower_offset_mv
.endc

.end
