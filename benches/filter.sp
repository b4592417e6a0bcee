* Loop filter follower, hold and preset

.options method=trap

* Supplies
Vdd vdd 0 {vdd}

* Bench drivers
* A PWL with 80 ps edges through two minimum inverters gives each control a real edge
.subckt bench_driver in out vdd vss
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2 out mid2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 out mid2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rwire mid mid2 10
.ends bench_driver

* Control timing
* Preset from the start to 200 ns, so that no filter node floats at the operating point, and hold
* from 220 to 280 ns (six reference cycles)
Vpreset_in preset_in 0 PWL(0 {vdd} 200n {vdd} 200.08n 0)
Vhold_in hold_in 0 PWL(0 0 220n 0 220.08n {vdd} 280n {vdd} 280.08n 0)
Vlow low 0 0
Xdp1 preset_in preset_mid vdd 0 bench_driver
Xdp2 preset_mid preset vdd 0 bench_driver
Xdh1 hold_in hold_mid vdd 0 bench_driver
Xdh2 hold_mid hold vdd 0 bench_driver
Vpreset_on_in preset_on_in 0 {vdd}
Xdo1 preset_on_in preset_on_mid vdd 0 bench_driver
Xdo2 preset_on_mid preset_on vdd 0 bench_driver

* Preset levels
* Each filter has its own preset source behind 5 kOhm, the bias generator's largest source resistance
Vmid_0v5 src_0v5 0 0.5
Vmid_0v85 src_0v85 0 0.85
Vmid_1v2 src_1v2 0 1.2
Rmid_0v5 src_0v5 mid_0v5 5k
Rmid_0v85 src_0v85 mid_0v85 5k
Rmid_1v2 src_1v2 mid_1v2 5k
Vmid_load src_load 0 0.85
Rmid_load src_load mid_load 5k
Vmid_low src_low 0 PWL(0 0.5 10n 0.5 10.08n 0.85)
Rmid_low src_low mid_low 5k
Vmid_high src_high 0 PWL(0 1.2 10n 1.2 10.08n 0.85)
Rmid_high src_high mid_high 5k
Vmid_rc src_rc 0 0.85
Rmid_rc src_rc mid_rc 5k

* Follower offset at three C1 levels
Xoffset_0v5 vc_0v5 mid_0v5 preset hold vdd 0 loop_filter
Xoffset_0v85 vc_0v85 mid_0v85 preset hold vdd 0 loop_filter
Xoffset_1v2 vc_1v2 mid_1v2 preset hold vdd 0 loop_filter

* Follower with 10 uA through R
* Both directions from 240 ns. 10 uA puts vctrl about 0.4 V from C1, as far as the window allows,
* and exceeds the peak current of a 2.5 ns pump pulse through R.
Iload_source 0 vc_source PWL(0 0 240n 0 240.1n 10u)
Iload_sink vc_sink 0 PWL(0 0 240n 0 240.1n 10u)
Xload_source vc_source mid_load preset hold vdd 0 loop_filter
Xload_sink vc_sink mid_load preset hold vdd 0 loop_filter

* Bias generator with the pumped filter
* Its icp feeds the pump through a zero-volt source that reads Icp, its vmid presets the filter, and
* vctrl loads its input device as in the loop. Band 7 with the ring enabled, ring outputs unloaded.
Vhigh high 0 {vdd}
Xbias vc_pump high high high low high vbn vbp vmid_pump icp_bias vdd 0 bias_gen
Vicp icp_bias icp 0

* Pump into the filter during hold
* UP 3 ns and DN 0.5 ns each cycle, as while the loop pulls in, with the pump enabled by hold
Vup_in up_in 0 PULSE(0 {vdd} 222n 80p 80p 3n 10n)
Vdn_in dn_in 0 PULSE(0 {vdd} 222n 80p 80p 0.5n 10n)
Xdu1 up_in up_mid vdd 0 bench_driver
Xdu2 up_mid up vdd 0 bench_driver
Xdd1 dn_in dn_mid vdd 0 bench_driver
Xdd2 dn_mid dn vdd 0 bench_driver
Xpump up dn hold icp vc_pump vdd 0 cpump
Xhold vc_pump vmid_pump preset hold vdd 0 loop_filter

* Preset from both ends of the window
* These two stay preset throughout, held at 0.5 and 1.2 V until their preset level steps to 0.85 V at
* 10 ns. An .ic on floating nodes instead was lost at ss_cold when the operating point failed to
* converge, and both filters then started near 0.3 V.
Xpreset_low vc_low mid_low preset_on low vdd 0 loop_filter
Xpreset_high vc_high mid_high preset_on low vdd 0 loop_filter

* Resistance and capacitance from a 2 uA step at 300 ns
Istep 0 vc_rc PWL(0 0 300n 0 300.1n 2u)
Xrc vc_rc mid_rc preset low vdd 0 loop_filter

.control
set num_threads=1
tran 50p 420n

* Read the follower offset
meas tran rb_0v5 avg v(xoffset_0v5.rb) from=260n to=270n
meas tran c1_0v5 avg v(xoffset_0v5.c1) from=260n to=270n
meas tran rb_0v85 avg v(xoffset_0v85.rb) from=260n to=270n
meas tran c1_0v85 avg v(xoffset_0v85.c1) from=260n to=270n
meas tran rb_1v2 avg v(xoffset_1v2.rb) from=260n to=270n
meas tran c1_1v2 avg v(xoffset_1v2.c1) from=260n to=270n
let offset_mv_0v5 = (rb_0v5 - c1_0v5) * 1e3
let offset_mv_0v85 = (rb_0v85 - c1_0v85) * 1e3
let offset_mv_1v2 = (rb_1v2 - c1_1v2) * 1e3
print offset_mv_0v5
print offset_mv_0v85
print offset_mv_1v2

* Read the follower settling after hold rises
let settle_error = abs(v(xoffset_0v85.rb) - v(xoffset_0v85.c1)) * 1e3
meas tran settle_mv_3ns find settle_error at=223.1n
meas tran settle_mv_10ns find settle_error at=230.1n

* Read the follower under load
meas tran rb_source avg v(xload_source.rb) from=270n to=278n
meas tran c1_source avg v(xload_source.c1) from=270n to=278n
meas tran rb_sink avg v(xload_sink.rb) from=270n to=278n
meas tran c1_sink avg v(xload_sink.c1) from=270n to=278n
let offset_source_mv = (rb_source - c1_source) * 1e3
let offset_sink_mv = (rb_sink - c1_sink) * 1e3
print offset_source_mv
print offset_sink_mv

* Read the pump reference before the pump is enabled
meas tran icp_amp avg i(vicp) from=150n to=200n
let icp_ua = icp_amp * 1e6
print icp_ua

* Read C1 and vctrl across the pumped hold
meas tran c1_before find v(xhold.c1) at=219n
meas tran c1_during find v(xhold.c1) at=279n
meas tran vc_before find v(vc_pump) at=219n
meas tran vc_during find v(vc_pump) at=279n
meas tran vc_peak max v(vc_pump) from=220n to=281n
meas tran vc_lowest min v(vc_pump) from=220n to=281n
let hold_c1_step_mv = (c1_during - c1_before) * 1e3
let hold_vctrl_step_mv = (vc_during - vc_before) * 1e3
let hold_vctrl_kick_mv = (vc_peak - vc_before) * 1e3
let hold_vctrl_high_v = vc_peak
let hold_vctrl_low_v = vc_lowest
print hold_c1_step_mv
print hold_vctrl_step_mv
print hold_vctrl_kick_mv
print hold_vctrl_high_v
print hold_vctrl_low_v

* Check that both presets start from the ends of the window
meas tran start_low find v(xpreset_low.c1) at=9.9n
meas tran start_high find v(xpreset_high.c1) at=9.9n
let start_error_mv = max(abs(start_low - 0.5), abs(start_high - 1.2)) * 1e3
print start_error_mv

* Time the presets to within 5 mV of vmid
meas tran preset_vctrl_up_end when v(vc_low)=0.845 cross=last
meas tran preset_c1_up_end when v(xpreset_low.c1)=0.845 cross=last
meas tran preset_vctrl_down_end when v(vc_high)=0.855 cross=last
meas tran preset_c1_down_end when v(xpreset_high.c1)=0.855 cross=last
let preset_vctrl_from_0v5_ns = (preset_vctrl_up_end - 10n) * 1e9
let preset_c1_from_0v5_ns = (preset_c1_up_end - 10n) * 1e9
let preset_vctrl_from_1v2_ns = (preset_vctrl_down_end - 10n) * 1e9
let preset_c1_from_1v2_ns = (preset_c1_down_end - 10n) * 1e9
print preset_vctrl_from_0v5_ns
print preset_c1_from_0v5_ns
print preset_vctrl_from_1v2_ns
print preset_c1_from_1v2_ns

* Take the slowest of the four presets
let preset_up_ns = preset_vctrl_from_0v5_ns
if preset_c1_from_0v5_ns > preset_up_ns
  let preset_up_ns = preset_c1_from_0v5_ns
end
let preset_down_ns = preset_vctrl_from_1v2_ns
if preset_c1_from_1v2_ns > preset_down_ns
  let preset_down_ns = preset_c1_from_1v2_ns
end
let preset_ns = preset_up_ns
if preset_down_ns > preset_ns
  let preset_ns = preset_down_ns
end

* Report the preset time only from the intended starting levels
if start_error_mv < 5
  print preset_ns
else
  echo "filter: preset started $&start_error_mv mV from the window's end, so preset_ns is not reported"
end

* Derive R, C1 and C2 from the current step
* The charge settles between C2 and C1 within R C2 (about 7 ns), so C1 ramps linearly from 340 ns.
* R then carries the share C1/(C1 + C2) of the step, and C2's first 0.3 ns loses a few percent through R.
meas tran drop_end avg v(vc_rc) from=405n to=415n
meas tran c1_end avg v(xrc.c1) from=405n to=415n
meas tran c1_mid avg v(xrc.c1) from=335n to=345n
meas tran vc_start find v(vc_rc) at=300.15n
meas tran vc_early find v(vc_rc) at=300.45n
let total_pf = 2e-6 * 70e-9 / (c1_end - c1_mid) * 1e12
let c2_start_pf = 2e-6 * 0.3e-9 / (vc_early - vc_start) * 1e12
let r_kohm = (drop_end - c1_end) / 2e-6 / 1e3 * total_pf / (total_pf - c2_start_pf)
let c2_pf = c2_start_pf * (1 - 0.5e-9 / (2 * r_kohm * 1e3 * c2_start_pf * 1e-12))
let c1_pf = total_pf - c2_pf
let icp_r_v = icp_ua * r_kohm * 1e-3
print r_kohm
print c1_pf
print c2_pf
print icp_r_v
.endc

.end
