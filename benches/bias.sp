* Bias generator bench

* Supplies
Vdd vdd 0 {vdd}
Vring vdd_ring 0 {vdd}
Vss vss 0 0

* Controls
Vctrl vctrl 0 dc 0.85 pwl(0 0.85 450n 0.85 450.1n 0.87)
Vb0 b0 0 {vdd}
Vb1 b1 0 {vdd}
Vb2 b2 0 {vdd}
Vb3 b3 0 0
Ven en_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 120n 0 120.1n {vdd})
Xen en_source vss vss vdd vdd ring_en sky130_fd_sc_hd__buf_2

* Pump reference pin, held at the pump's diode voltage
Vicp icp 0 0.9

* Preset level probe
Ivmid 0 vmid dc 0

* Device under test
Xbias vctrl b0 b1 b2 b3 ring_en vbn vbp vmid icp vdd vss bias_gen

* Replica kick
Ikick 0 xbias.rep dc 0 pwl(0 0 650n 0 650.1n 0.1u)

* Trim loop break
* The loop opens at AC alone. Chold grows to 1 F to hold the replica output still, and the impedance at
* the amplifier output with and without it gives the return ratio at the operating point.
Itest 0 xbias.amp dc 0 ac 1
Chold xbias.rep 0 1e-18

* Core ring load, inputs held
Xs1 vdd_ring vss vss vss s1p s1n vbn vbp vss vdd_ring vss splice_cell
Xs2 vdd_ring vss vss vss s2p s2n vbn vbp vss vdd_ring vss splice_cell
Xs3 vdd_ring vss vss vss s3p s3n vbn vbp vss vdd_ring vss splice_cell
Xs4 vdd_ring vss vss vss s4p s4n vbn vbp vss vdd_ring vss splice_cell

* Sub-ring load, tails off
Xd1 vdd_ring vss d1p d1n vbn vbp vss vdd_ring vss delay_cell
Xd2 vdd_ring vss d2p d2n vbn vbp vss vdd_ring vss delay_cell
Xd3 vdd_ring vss d3p d3n vbn vbp vss vdd_ring vss delay_cell
Xd4 vdd_ring vss d4p d4n vbn vbp vss vdd_ring vss delay_cell
Xd5 vdd_ring vss d5p d5n vbn vbp vss vdd_ring vss delay_cell
Xd6 vdd_ring vss d6p d6n vbn vbp vss vdd_ring vss delay_cell
Xd7 vdd_ring vss d7p d7n vbn vbp vss vdd_ring vss delay_cell
Xd8 vdd_ring vss d8p d8n vbn vbp vss vdd_ring vss delay_cell
Xd9 vdd_ring vss d9p d9n vbn vbp vss vdd_ring vss delay_cell
Xd10 vdd_ring vss d10p d10n vbn vbp vss vdd_ring vss delay_cell

* Dummy delay-cell inputs of the core, switches off
XMd1_switch d1top vss d1tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24
XMd1_tail d1tail vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMd2_switch d2top vss d2tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24
XMd2_tail d2tail vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMd3_switch d3top vss d3tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24
XMd3_tail d3tail vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Vdtop1 d1top 0 {vdd}
Vdtop2 d2top 0 {vdd}
Vdtop3 d3top 0 {vdd}

* Wire loads, 1 fF per 10 um of bias routing
Cw_vbn vbn vss 20f
Cw_vbp vbp vss 20f

* Tail probe, the ring's tail and steering switch with the drain at a mid-swing level
XMprobe_switch probe_drain vdd probe_tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24
XMprobe_tail probe_tail vbn vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Vprobe probe_drain 0 0.8
Hprobe probe_sense 0 Vprobe 1

.options method=trap
.control
set num_threads=1
echo "bias: operating point, code 7, vctrl 0.85 V"
op
let supply = v(vdd)
set supply_v = "$&supply"
let tail_ua = -i(vprobe)*1e6
let power_mw = -i(vdd)*supply*1e3
let power_less_replica_mw = power_mw - 2*tail_ua*supply*1e-3
let vmid_v = v(vmid)
set preset_v = "$&vmid_v"
let replica_v = v(xbias.rep)
let target_v = v(xbias.target)
let replica_error_mv = (replica_v - target_v)*1e3
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let ring_swing_v = supply - v(s1p)
print tail_ua power_mw power_less_replica_mw vmid_v replica_v target_v replica_error_mv ring_swing_v vbn_v vbp_v
let unit_ua = tail_ua/15
print unit_ua

echo "bias: preset level output resistance"
dc Ivmid -10u 10u 20u
let vmid_rout_kohm = (v(vmid)[1] - v(vmid)[0])/20e-6/1e3
print vmid_rout_kohm

echo "bias: pump reference against pin voltage"
dc Vicp 0.5 1.0 0.5
let icp_05_ua = -i(vicp)[0]*1e6
let icp_10_ua = -i(vicp)[1]*1e6
print icp_05_ua icp_10_ua

echo "bias: code 0"
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
dc Vctrl 0.5 1.2 0.35
let tail_c0_ua = -i(vprobe)*1e6
let tail_c0_lo_ua = tail_c0_ua[0]
let tail_c0_mid_ua = tail_c0_ua[1]
let tail_c0_hi_ua = tail_c0_ua[2]
let ratio_c0_lo = tail_c0_lo_ua/tail_c0_mid_ua
let ratio_c0_hi = tail_c0_hi_ua/tail_c0_mid_ua
let error_c0_mv = (v(xbias.rep) - v(xbias.target))*1e3
let replica_error_c0_lo_mv = error_c0_mv[0]
let amp_c0_lo_v = v(xbias.amp)[0]
print tail_c0_lo_ua tail_c0_mid_ua tail_c0_hi_ua ratio_c0_lo ratio_c0_hi replica_error_c0_lo_mv amp_c0_lo_v

echo "bias: code 7"
alter vb0 dc = $supply_v
alter vb1 dc = $supply_v
alter vb2 dc = $supply_v
dc Vctrl 0.5 1.2 0.35
let tail_c7_ua = -i(vprobe)*1e6
let tail_c7_lo_ua = tail_c7_ua[0]
let tail_c7_mid_ua = tail_c7_ua[1]
let tail_c7_hi_ua = tail_c7_ua[2]
let ratio_c7_lo = tail_c7_lo_ua/tail_c7_mid_ua
let ratio_c7_hi = tail_c7_hi_ua/tail_c7_mid_ua
print tail_c7_lo_ua tail_c7_mid_ua tail_c7_hi_ua ratio_c7_lo ratio_c7_hi

echo "bias: code 15"
alter vb3 dc = $supply_v
dc Vctrl 0.5 1.2 0.35
let tail_c15_ua = -i(vprobe)*1e6
let tail_c15_lo_ua = tail_c15_ua[0]
let tail_c15_mid_ua = tail_c15_ua[1]
let tail_c15_hi_ua = tail_c15_ua[2]
let ratio_c15_lo = tail_c15_lo_ua/tail_c15_mid_ua
let ratio_c15_hi = tail_c15_hi_ua/tail_c15_mid_ua
let error_c15_mv = (v(xbias.rep) - v(xbias.target))*1e3
let replica_error_c15_hi_mv = error_c15_mv[2]
let amp_c15_hi_v = v(xbias.amp)[2]
print tail_c15_lo_ua tail_c15_mid_ua tail_c15_hi_ua ratio_c15_lo ratio_c15_hi replica_error_c15_hi_mv amp_c15_hi_v
alter vb3 dc = 0

echo "bias: self-refresh from 20 to 120 ns, vctrl step at 450 ns, replica kick at 650 ns"
alter vb0 dc = $supply_v
alter vb1 dc = $supply_v
alter vb2 dc = $supply_v
tran 100p 850n

* Restart after self-refresh
meas tran enable_edge when v(ring_en)=0.9 rise=1
meas tran vbn_off max v(vbn) from=40n to=115n
meas tran vbn_final find v(vbn) at=440n
meas tran vbp_final find v(vbp) at=440n
let vbn_off_mv = vbn_off*1e3
let restart = (time gt enable_edge)*(time lt 440e-9)
let vbn_out = abs(v(vbn) - vbn_final) gt 2e-3
let vbp_out = abs(v(vbp) - vbp_final) gt 2e-3
let vbn_settle_ns = (vecmax(time*restart*vbn_out) - enable_edge)*1e9
let vbp_settle_ns = (vecmax(time*restart*vbp_out) - enable_edge)*1e9
print vbn_off_mv vbn_settle_ns vbp_settle_ns

* Step of vctrl by 20 mV
meas tran step_before find v(vbp) at=445n
meas tran step_after find v(vbp) at=640n
let vbp_step_mv = (step_after - step_before)*1e3
let step_window = (time gt 450.1e-9)*(time lt 640e-9)
let step_out = abs(v(vbp) - step_after) gt abs(0.1*(step_after - step_before))
let vbp_step_settle_ns = (vecmax(time*step_window*step_out) - 450.1e-9)*1e9
let step_error_mv = vecmax(abs(v(xbias.rep) - v(xbias.target))*step_window)*1e3
meas tran step_10ns find v(vbp) at=460.1n
let vbp_step_10ns_pct = (step_10ns - step_before)/(step_after - step_before)*100
print vbp_step_mv vbp_step_settle_ns step_error_mv vbp_step_10ns_pct

* Kick of 0.1 uA into the replica output
meas tran kick_before find v(vbp) at=645n
meas tran kick_after find v(vbp) at=845n
meas tran kick_peak max v(vbp) from=650n to=845n
meas tran kick_rep_before find v(xbias.rep) at=645n
meas tran kick_rep_peak max v(xbias.rep) from=650n to=845n
let kick_rep_mv = (kick_rep_peak - kick_rep_before)*1e3
let kick_vbp_mv = (kick_after - kick_before)*1e3
let kick_overshoot_pct = (kick_peak - kick_after)/(kick_after - kick_before)*100
let kick_window = time gt 650.1e-9
let kick_out = abs(v(vbp) - kick_after) gt abs(0.1*(kick_after - kick_before))
let kick_settle_ns = (vecmax(time*kick_window*kick_out) - 650.1e-9)*1e9
print kick_rep_mv kick_vbp_mv kick_overshoot_pct kick_settle_ns

echo "bias: trim loop margin at codes 0 and 15 with vctrl 0.5 and 1.2 V"
set worst = 1000
set measured = 0
foreach code 0 15
  foreach millivolts 500 1200

    * Set the code and vctrl
    let level = $code/15*$supply_v
    alter vb0 dc = $&level
    alter vb1 dc = $&level
    alter vb2 dc = $&level
    alter vb3 dc = $&level
    let volts = $millivolts/1000
    alter vctrl dc = $&volts

    * Measure the impedance closed, then held
    alter chold 1e-18
    ac dec 20 100k 10g
    let closed_ohm = v(xbias.amp)
    set closed_plot = $curplot
    alter chold 1
    ac dec 20 100k 10g
    let return_ratio = v(xbias.amp)/{$closed_plot}.closed_ohm - 1
    let loop_gain = abs(return_ratio)
    let loop_phase = cph(return_ratio)*180/pi
    alter chold 1e-18

    * Read the margins at the crossings
    meas ac unity_hz when loop_gain=1 fall=1
    meas ac unity_phase find loop_phase when loop_gain=1 fall=1
    meas ac inverted_gain find loop_gain when loop_phase=-180 cross=1
    let trim_unity_code{$code}_{$millivolts}mv_mhz = unity_hz/1e6
    let trim_margin_code{$code}_{$millivolts}mv_deg = 180 + unity_phase
    let trim_gain_margin_code{$code}_{$millivolts}mv_db = -20*log10(inverted_gain)
    print trim_unity_code{$code}_{$millivolts}mv_mhz trim_margin_code{$code}_{$millivolts}mv_deg trim_gain_margin_code{$code}_{$millivolts}mv_db
    let margin = 180 + unity_phase
    if margin < $worst
      set worst = "$&margin"
    end
    let counted = $measured + 1 + 0*margin
    set measured = "$&counted"
  end
end

* Report the least margin only when all four points were measured
if $measured = 4
  let trim_margin_deg = $worst
  print trim_margin_deg
else
  echo "bias: trim loop margin measured at $measured of 4 points"
end

* Refer the probe tail's noise current to vctrl, code 15 near the ss_hot lock point
echo "bias: tail noise referred to vctrl, code 15, vctrl 0.9 V"
alter vb0 dc = $supply_v
alter vb1 dc = $supply_v
alter vb2 dc = $supply_v
alter vb3 dc = $supply_v
alter vctrl dc = 0.9
alter vctrl acmag = 1
noise v(probe_sense) vctrl dec 10 100k 100meg
setplot previous
let tail_noise_1mhz_nv = inoise_spectrum[10]*1e9
let tail_noise_10mhz_nv = inoise_spectrum[20]*1e9
print frequency[10] frequency[20]
print tail_noise_1mhz_nv tail_noise_10mhz_nv

* Step the supply with vctrl at the preset level and code 8, the first code of the band search
echo "bias: power-up, supply step at 0, code 8, vctrl at vmid"
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = $supply_v
alter @vctrl[pwl] = [ 0 $preset_v 1 $preset_v ]
alter @ven[pwl] = [ 0 $supply_v 1 $supply_v ]
alter @ikick[pwl] = [ 0 0 1 0 ]
tran 20n 20u uic

* Read when the probe tail last sat 1% or more off its current at 20 us
let powerup_tail_ua = -i(vprobe)*1e6
meas tran powerup_final_ua find powerup_tail_ua at=20u
let powerup_out = abs(powerup_tail_ua/powerup_final_ua - 1) gt 0.01
let powerup_settle_us = vecmax(time*powerup_out)*1e6
print powerup_settle_us
.endc
.end
