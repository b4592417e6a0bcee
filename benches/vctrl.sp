* vctrl node and control path step

* Levels above the leaf cells
.include $ROOT/cells/subring.sp
.include $ROOT/cells/vco.sp
.include $ROOT/cells/pll_core.sp

* Supplies
Vip vdd 0 {vdd}
Vbench vbench 0 {vdd}

* Corner probe, read by the control block to pick the loop bench's lock point
Bcelsius celsius 0 v=temper

* Controls through kit buffers, 800 MHz mode, pump off and loop open
* REF is held low and the dividers in reset, so no pump or divider edge reaches vctrl. The band
* bits are set in the control block.
Vb0 b0_src 0 0
Xb_b0 b0_src 0 0 vbench vbench b0 sky130_fd_sc_hd__buf_2
Vb1 b1_src 0 0
Xb_b1 b1_src 0 0 vbench vbench b1 sky130_fd_sc_hd__buf_2
Vb2 b2_src 0 0
Xb_b2 b2_src 0 0 vbench vbench b2 sky130_fd_sc_hd__buf_2
Vb3 b3_src 0 0
Xb_b3 b3_src 0 0 vbench vbench b3 sky130_fd_sc_hd__buf_2
Vring_en ring_en_src 0 {vdd}
Xb_ring_en ring_en_src 0 0 vbench vbench ring_en sky130_fd_sc_hd__buf_2
Vlow low_src 0 0
Xb_sel14 low_src 0 0 vbench vbench sel14 sky130_fd_sc_hd__buf_2
Xb_div3 low_src 0 0 vbench vbench div3 sky130_fd_sc_hd__buf_2
Xb_bypass34 low_src 0 0 vbench vbench bypass34 sky130_fd_sc_hd__buf_2
Xb_vc_preset low_src 0 0 vbench vbench vc_preset sky130_fd_sc_hd__buf_2
Xb_cp_en low_src 0 0 vbench vbench cp_en sky130_fd_sc_hd__buf_2
Xb_int_hold low_src 0 0 vbench vbench int_hold sky130_fd_sc_hd__buf_2
Vdiv_rst div_rst_src 0 {vdd}
Xb_div_rst div_rst_src 0 0 vbench vbench div_rst sky130_fd_sc_hd__buf_2
Vref ref_src 0 0
Rref ref_src ref 200

* Core and its output loads
Xpll ref b0 b1 b2 b3 ring_en sel14 div3 bypass34 cp_en vc_preset int_hold div_rst
+ clk0 clk90 clk180 clk270 fb fbc win vctrl vdd 0 pll_core
Cl_clk0 clk0 0 30f
Cl_clk90 clk90 0 30f
Cl_clk180 clk180 0 30f
Cl_clk270 clk270 0 30f
Cl_fbc fbc 0 5f
Cl_win win 0 5f

* vctrl source
* The lock level, set in the control block, in series with the 20 mV step, through 100 Ohm with a
* 100 ps edge. The AC runs drive 1 V AC here and read the admittance as the source current over
* v(vctrl), so the source resistance drops out. A current probe held at its level through an
* inductor lost that level at ss_cold, where the operating point falls back to ngspice's transient
* search, too short for the inductor (vctrl at -0.57 V for a level of 1.08 V).
Vlock source_lock 0 dc 0.85 ac 1
Vstep source_step source_lock pwl(0 0 150n 0 150.1n 20m)
Rsource source_step vctrl 100

* Filter alone, on its own node and driven the same way, for the part of vctrl it holds
* vmid at 0.472 of vdd through 3.9 kOhm, the bias generator's preset level at tt
Vfilter filter_source 0 dc 0.85 ac 1
Rfilter filter_source filter_vctrl 100
Vfilter_mid filter_mid_src 0 {0.472*vdd}
Rfilter_mid filter_mid_src filter_mid 3.9k
Xfilter filter_vctrl filter_mid 0 0 vdd 0 loop_filter

* Ring start for the transient
* The core starts from one direction, and every buffer's inverter input from vss, as in the loop bench.
.ic v(xpll.xvco.out1p)={vdd} v(xpll.xvco.out1n)={vdd-0.6} v(xpll.xvco.out2p)={vdd-0.6} v(xpll.xvco.out2n)={vdd}
.ic v(xpll.xvco.out3p)={vdd-0.6} v(xpll.xvco.out3n)={vdd} v(xpll.xvco.out4p)={vdd} v(xpll.xvco.out4n)={vdd-0.6}
.ic v(xpll.xvco.xbuf0.ia)=0 v(xpll.xvco.xbuf180.ia)=0 v(xpll.xvco.xbuf90.ia)=0 v(xpll.xvco.xbuf270.ia)=0
.ic v(xpll.xvco.xbufdiv.ia)=0 v(xpll.xvco.xdummy2.ia)=0 v(xpll.xvco.xdummy4p.ia)=0 v(xpll.xvco.xdummy4n.ia)=0

.options method=trap reltol=3e-4 xmu=0.4 klu

.control
set num_threads=1

* Identify the corner
op
let supply = v(vdd)
let celsius = v(celsius)
setplot const
let supply = op1.supply
let celsius = op1.celsius
let corner = 0
if supply > 1.85
  let corner = 3
end
if supply > 1.75
  if supply < 1.85
    let corner = 1
  end
end
if supply < 1.75
  if celsius > 50
    let corner = 2
  else
    let corner = 4
  end
end
echo "vctrl: corner $&corner of tt, ss_hot, ff_cold, ss_cold"

* Lock band, lock vctrl, kick ends and static gain of the loop bench's CI run of d558b92
* The lock level is the mean of both signs' final vctrl, the kick ends the lowest vctrl with
* feedback leading and the highest with REF leading in the first 100 ns after the release.
if corner = 1
  let code = 8
  let lock_v = 0.8172
  let kick_low_v = 0.5084
  let kick_high_v = 1.1315
  let static_gain_mhz_per_v = 308.8
end
if corner = 2
  let code = 15
  let lock_v = 0.7998
  let kick_low_v = 0.5230
  let kick_high_v = 1.0693
  let static_gain_mhz_per_v = 286.5
end
if corner = 3
  let code = 3
  let lock_v = 0.8926
  let kick_low_v = 0.5548
  let kick_high_v = 1.2389
  let static_gain_mhz_per_v = 313.8
end
if corner = 4
  let code = 11
  let lock_v = 0.7736
  let kick_low_v = 0.4868
  let kick_high_v = 1.0806
  let static_gain_mhz_per_v = 373.5
end
if corner = 0
  echo "vctrl: no corner matches vdd and temperature"
  quit 1
end
setplot op1
let band_code = const.code
let lock_vctrl_v = const.lock_v
let kick_low_vctrl_v = const.kick_low_v
let kick_high_vctrl_v = const.kick_high_v
print band_code
print lock_vctrl_v
print kick_low_vctrl_v
print kick_high_vctrl_v

* Set the band
let remaining = code
let level = (remaining - 2*floor(remaining/2))*supply
alter vb0 dc = $&level
let remaining = floor(remaining/2)
let level = (remaining - 2*floor(remaining/2))*supply
alter vb1 dc = $&level
let remaining = floor(remaining/2)
let level = (remaining - 2*floor(remaining/2))*supply
alter vb2 dc = $&level
let remaining = floor(remaining/2)
let level = (remaining - 2*floor(remaining/2))*supply
alter vb3 dc = $&level

* Device capacitances, kit model instance names
set m19 = m.xpll.xcp.xm19.msky130_fd_pr__nfet_01v8_lvt
set m25 = m.xpll.xcp.xm25.msky130_fd_pr__pfet_01v8
set m11 = m.xpll.xcp.xm11.msky130_fd_pr__nfet_01v8
set m13 = m.xpll.xcp.xm13.msky130_fd_pr__pfet_01v8
set m3 = m.xpll.xvco.xbias.xm3.msky130_fd_pr__nfet_01v8
set m17 = m.xpll.xlf.xm17.msky130_fd_pr__nfet_01v8_lvt
set m18 = m.xpll.xlf.xm18.msky130_fd_pr__pfet_01v8
set m4 = m.xpll.xlf.xm4.msky130_fd_pr__nfet_01v8_lvt

* Admittance at the lock level and at both kick ends, ring disabled
* With the ring enabled its balanced DC point defeats gmin and source stepping at ss_cold, and
* ngspice's transient search for the operating point then runs on for many minutes. Disabled, the
* ring only loses its tails from vbn, which is not on the path from vctrl.
alter vring_en dc = 0
set measured = 0
foreach point lock kick_low kick_high
  setplot const
  let level = {$point}_v
  alter vlock dc = $&level
  alter vfilter dc = $&level

  * Refuse an operating point that lost the level on vctrl or C1
  op
  let vctrl_error = abs(v(vctrl) - level)*1e3
  let c1_error = abs(v(xpll.xlf.c1) - level)*1e3
  let filter_error = abs(v(filter_vctrl) - level)*1e3
  let filter_c1_error = abs(v(xfilter.c1) - level)*1e3
  let dc_error_{$point}_mv = vctrl_error
  if c1_error > vctrl_error
    let dc_error_{$point}_mv = c1_error
  end
  print dc_error_{$point}_mv
  let off_level = (vctrl_error gt 1) + (c1_error gt 1) + (filter_error gt 1) + (filter_c1_error gt 1)
  if off_level > 0
    echo "vctrl: the operating point at $&level V is more than 1 mV off on vctrl or C1"
    quit 1
  end
  ac dec 10 1meg 100meg

  * Node, filter alone, and the rest
  let omega = 2*pi*real(frequency)
  let node_y = -i(vlock)/v(vctrl)
  let filter_y = -i(vfilter)/v(filter_vctrl)
  let node_ff = real(imag(node_y)/omega)*1e15
  let filter_ff = real(imag(filter_y)/omega)*1e15
  let beyond_ff = node_ff - filter_ff
  let node_us = real(node_y)*1e6
  let beyond_us = real(node_y - filter_y)*1e6

  * Gate charge of each input device, with its source and drain moving as the AC run has them
  let gain_ntail = v(xpll.xcp.ntail)/v(vctrl)
  let gain_fold = v(xpll.xcp.fold_out)/v(vctrl)
  let gain_ptail = v(xpll.xcp.ptail)/v(vctrl)
  let gain_sink = v(xpll.xcp.sink_out)/v(vctrl)
  let gain_nv = v(xpll.xvco.xbias.nv)/v(vctrl)
  let gain_sum = v(xpll.xvco.xbias.sum)/v(vctrl)
  let gain_nsink = v(xpll.xcp.nsink)/v(vctrl)
  let gain_psource = v(xpll.xcp.psource)/v(vctrl)
  let gain_vmid = v(xpll.vmid)/v(vctrl)
  let nmos_pair_ff = real(@{$m19}[cgg] + @{$m19}[cgso] + @{$m19}[cgdo] + @{$m19}[cgbo] + (@{$m19}[cgs] - @{$m19}[cgso])*gain_ntail + (@{$m19}[cgd] - @{$m19}[cgdo])*gain_fold)*1e15
  let pmos_pair_ff = real(@{$m25}[cgg] + @{$m25}[cgso] + @{$m25}[cgdo] + @{$m25}[cgbo] + (@{$m25}[cgs] - @{$m25}[cgso])*gain_ptail + (@{$m25}[cgd] - @{$m25}[cgdo])*gain_sink)*1e15
  let vtoi_ff = real(@{$m3}[cgg] + @{$m3}[cgso] + @{$m3}[cgdo] + @{$m3}[cgbo] + (@{$m3}[cgs] - @{$m3}[cgso])*gain_nv + (@{$m3}[cgd] - @{$m3}[cgdo])*gain_sum)*1e15

  * Drain charge of each switch on vctrl, gates at a rail
  let pump_switch_ff = real(@{$m11}[cdd] + @{$m11}[capbd] + @{$m11}[cgdo] + @{$m11}[cds]*gain_nsink + @{$m13}[cdd] + @{$m13}[capbd] + @{$m13}[cgdo] + @{$m13}[cds]*gain_psource)*1e15
  let preset_switch_ff = real(@{$m17}[cdd] + @{$m17}[capbd] + @{$m17}[cgdo] + @{$m17}[cds]*gain_vmid + @{$m18}[cdd] + @{$m18}[capbd] + @{$m18}[cgdo] + @{$m18}[cds]*gain_vmid)*1e15
  let c2_ff = @c.xpll.xlf.xc4.c1[capacitance]*1e15
  let wires_ff = 15
  let devices_ff = nmos_pair_ff + pmos_pair_ff + vtoi_ff + pump_switch_ff + 10
  let follower_c1_ff = (@{$m4}[cgg] + @{$m4}[cgso] + @{$m4}[cgdo] + @{$m4}[cgbo])*1e15

  * Print at 1, 10 and 100 MHz
  let index = 0
  foreach megahertz 1 10 100
    let node_{$point}_{$megahertz}mhz_ff = node_ff[$&index]
    let node_{$point}_{$megahertz}mhz_us = node_us[$&index]
    let filter_{$point}_{$megahertz}mhz_ff = filter_ff[$&index]
    let beyond_{$point}_{$megahertz}mhz_ff = beyond_ff[$&index]
    let beyond_{$point}_{$megahertz}mhz_us = beyond_us[$&index]
    let nmos_pair_{$point}_{$megahertz}mhz_ff = nmos_pair_ff[$&index]
    let pmos_pair_{$point}_{$megahertz}mhz_ff = pmos_pair_ff[$&index]
    let vtoi_{$point}_{$megahertz}mhz_ff = vtoi_ff[$&index]
    let pump_switch_{$point}_{$megahertz}mhz_ff = pump_switch_ff[$&index]
    let preset_switch_{$point}_{$megahertz}mhz_ff = preset_switch_ff[$&index]
    let devices_{$point}_{$megahertz}mhz_ff = devices_ff[$&index]
    print node_{$point}_{$megahertz}mhz_ff node_{$point}_{$megahertz}mhz_us filter_{$point}_{$megahertz}mhz_ff
    print beyond_{$point}_{$megahertz}mhz_ff beyond_{$point}_{$megahertz}mhz_us devices_{$point}_{$megahertz}mhz_ff
    print nmos_pair_{$point}_{$megahertz}mhz_ff pmos_pair_{$point}_{$megahertz}mhz_ff vtoi_{$point}_{$megahertz}mhz_ff
    print pump_switch_{$point}_{$megahertz}mhz_ff preset_switch_{$point}_{$megahertz}mhz_ff
    let index = index + 10
  end
  let c2_{$point}_ff = c2_ff
  let follower_c1_{$point}_ff = follower_c1_ff
  print c2_{$point}_ff follower_c1_{$point}_ff wires_ff
  let counted = $measured + 1
  set measured = "$&counted"
end
if $measured < 3
  echo "vctrl: admittance measured at $measured of 3 points"
  quit 1
end

* Step of 20 mV at 150 ns from the lock level, ring running
let level = supply
alter vring_en dc = $&level
let level = lock_v
alter vlock dc = $&level
alter vfilter dc = $&level
echo "vctrl: step of 20 mV at 150 ns from $&level V"
tran 5p 365n 0 25p
let ring = v(xpll.xvco.out1p) - v(xpll.xvco.out1n)
let step_at = 150.05e-9

* Ring frequency and bias before the step, sixteen periods from 110 and from 130 ns
meas tran early_period trig ring val=0 rise=1 td=110n targ ring val=0 rise=17 td=110n
meas tran base_period trig ring val=0 rise=1 td=130n targ ring val=0 rise=17 td=130n
meas tran base_vctrl avg v(vctrl) from=130n to=149n
meas tran base_vbp avg v(xpll.xvco.vbp) from=130n to=149n
meas tran base_vbn avg v(xpll.xvco.vbn) from=130n to=149n
meas tran base_vbn_on avg v(xpll.xvco.xbias.vbn_on) from=130n to=149n
meas tran base_amp avg v(xpll.xvco.xbias.amp) from=130n to=149n
let base_mhz = 16/base_period/1e6
let ring_mhz = base_mhz
let drift_before_step_mhz = base_mhz - 16/early_period/1e6
print ring_mhz
print drift_before_step_mhz

* Frequency and bias centred at each time after the step
* The window grows from 2 to 16 periods with the time, because a two-period reading scatters by about
* 0.1 MHz (a few ps of crossing interpolation), which late in the step is the size of what remains.
set steps = ( 2 5 10 15 20 30 50 75 100 150 200 )
foreach nanoseconds $steps
  let periods = 2
  if $nanoseconds >= 10
    let periods = 4
  end
  if $nanoseconds >= 20
    let periods = 8
  end
  if $nanoseconds >= 50
    let periods = 16
  end
  let rises = periods + 1
  let start = step_at + $nanoseconds*1e-9 - periods*0.625e-9
  let stop = start + periods*1.25e-9
  meas tran window trig ring val=0 rise=1 td=$&start targ ring val=0 rise=$&rises td=$&start
  meas tran moved_vctrl avg v(vctrl) from=$&start to=$&stop
  meas tran moved_vbp avg v(xpll.xvco.vbp) from=$&start to=$&stop
  meas tran moved_vbn avg v(xpll.xvco.vbn) from=$&start to=$&stop
  meas tran moved_vbn_on avg v(xpll.xvco.xbias.vbn_on) from=$&start to=$&stop
  meas tran moved_amp avg v(xpll.xvco.xbias.amp) from=$&start to=$&stop
  let f_{$nanoseconds}ns_mhz = periods/window/1e6
  let vctrl_step_{$nanoseconds}ns_mv = (moved_vctrl - base_vctrl)*1e3
  let gain_{$nanoseconds}ns_mhz_per_v = (f_{$nanoseconds}ns_mhz - base_mhz)/(moved_vctrl - base_vctrl)
  let gain_{$nanoseconds}ns_of_static_pct = gain_{$nanoseconds}ns_mhz_per_v/static_gain_mhz_per_v*100
  let vbp_{$nanoseconds}ns_mv = (moved_vbp - base_vbp)*1e3
  let vbn_{$nanoseconds}ns_mv = (moved_vbn - base_vbn)*1e3
  let vbn_on_{$nanoseconds}ns_mv = (moved_vbn_on - base_vbn_on)*1e3
  let amp_{$nanoseconds}ns_mv = (moved_amp - base_amp)*1e3
  print f_{$nanoseconds}ns_mhz
  print vctrl_step_{$nanoseconds}ns_mv
  print gain_{$nanoseconds}ns_mhz_per_v
  print gain_{$nanoseconds}ns_of_static_pct
  print vbp_{$nanoseconds}ns_mv
  print vbn_{$nanoseconds}ns_mv
  print vbn_on_{$nanoseconds}ns_mv
  print amp_{$nanoseconds}ns_mv
end
let static_gain_mhz_per_v = const.static_gain_mhz_per_v
print static_gain_mhz_per_v

* Slow part after 5 ns, and the time it takes to reach 63% of its move by 200 ns, from the samples above
* A part that moves the other way or never reaches 63% leaves its time unprinted.
let slow_total = gain_200ns_mhz_per_v - gain_5ns_mhz_per_v
let slow_share_20ns_pct = (gain_20ns_mhz_per_v - gain_5ns_mhz_per_v)/slow_total*100
let slow_share_50ns_pct = (gain_50ns_mhz_per_v - gain_5ns_mhz_per_v)/slow_total*100
print slow_share_20ns_pct
print slow_share_50ns_pct

* Time constant of a single pole after 5 ns that would give each share
let share = slow_share_20ns_pct/100
if share > 0
  if share < 1
    let slow_tau_20ns_ns = -15/ln(1 - share)
    print slow_tau_20ns_ns
  end
end
let share = slow_share_50ns_pct/100
if share > 0
  if share < 1
    let slow_tau_50ns_ns = -45/ln(1 - share)
    print slow_tau_50ns_ns
  end
end

* Highest gain of the samples, for a path that overshoots
let gain_peak_mhz_per_v = 0
let gain_peak_ns = 0
foreach nanoseconds $steps
  let candidate = gain_{$nanoseconds}ns_mhz_per_v
  if candidate > gain_peak_mhz_per_v
    let gain_peak_mhz_per_v = candidate
    let gain_peak_ns = $nanoseconds
  end
end
print gain_peak_mhz_per_v
print gain_peak_ns
let previous_share = 0
let previous_time = 5
set found = 0
foreach nanoseconds 10 15 20 30 50 75 100 150 200
  let share = (gain_{$nanoseconds}ns_mhz_per_v - gain_5ns_mhz_per_v)/slow_total
  if $found = 0
    if share >= 0.632
      let slow_63_ns = previous_time + ($nanoseconds - previous_time)*(0.632 - previous_share)/(share - previous_share)
      let slow_63_after_5ns_ns = slow_63_ns - 5
      print slow_63_after_5ns_ns
      set found = 1
    end
  end
  let previous_share = share
  let previous_time = $nanoseconds
end

* Trim amplifier output, time to 63% of its move by 200 ns, from the samples above
let previous_share = 0
let previous_time = 0
set found = 0
foreach nanoseconds $steps
  let share = amp_{$nanoseconds}ns_mv/amp_200ns_mv
  if $found = 0
    if share >= 0.632
      let trim_63_ns = previous_time + ($nanoseconds - previous_time)*(0.632 - previous_share)/(share - previous_share)
      print trim_63_ns
      set found = 1
    end
  end
  let previous_share = share
  let previous_time = $nanoseconds
end

wrdata vctrl_step.txt v(vctrl) ring v(xpll.xvco.vbp) v(xpll.xvco.vbn) v(xpll.xvco.xbias.vbn_on) v(xpll.xvco.xbias.amp) v(clk0)
rusage all
.endc
.end
