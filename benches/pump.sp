* Charge pump currents and lock charge

.param level=0.85
.options method=trap

* Supplies
* Each part has its own supply so its current can be read
Vdd vdd 0 {vdd}
Vdd_lock vdd_lock 0 {vdd}
Vdd_detector vdd_detector 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* Static inputs
Vhigh high 0 {vdd}
Vlow low 0 0

* Reference currents of the DC pumps
* A bench source from the shared supply stands in for the bias generator, so its current stays out
* of the pump power
Iref_up vdd icp_up 28u
Iref_dn vdd icp_dn 28u

* Output voltage of the DC pumps
* A staircase of 150 ns steps stands in for a DC sweep, in which every point of this deck fell back
* on gmin stepping. Each step is read 1 ns before its end, within 0.05 uA of a DC operating point.
Vsweep sweep 0 dc 0.85 pwl(0 0.3 150n 0.3 152n 0.4 302n 0.4 304n 0.5 454n 0.5 456n 0.6 606n 0.6 608n 0.7 758n 0.7 760n 0.8 910n 0.8 912n 0.9 1062n 0.9 1064n 1.0 1214n 1.0 1216n 1.1 1366n 1.1 1368n 1.2 1518n 1.2 1520n 1.3 1670n 1.3 1672n 1.6)
Vout_up sweep out_up 0
Vout_dn sweep out_dn 0

* UP alone and DN alone
* en of the UP pump is lowered for the leakage
Ven_up en_up 0 {vdd}
Xup high low en_up icp_up out_up vdd 0 cpump
Xdn low high high icp_dn out_dn vdd 0 cpump

* Lock cycle
* REF reaches the detector through refbuf and fb comes from div34 through its own refbuf, with div2c and
* the wires of pll_core. rst clears the detector and the dividers together. div34 counts by four, so fb
* first rises on the second clock edge after the release, near 4 ns. Every source gives one cycle only,
* so the staircase run stays quiet, and align moves REF onto fb at half the supply (see below).
.param align=0
Vref ref_source 0 pulse(0 {vdd} {3.825n + align} 150p 150p 4.85n 4u)
Rref ref_source ref_pin 200
Xref_buffer ref_pin ref vdd 0 refbuf
Vclock clock_source 0 pwl(0 0 0.75n 0 0.85n {vdd} 1.95n {vdd} 2.05n 0 3.25n 0 3.35n {vdd} 4.45n {vdd} 4.55n 0
+ 5.75n 0 5.85n {vdd} 6.95n {vdd} 7.05n 0)
Xclock_buffer clock_source 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Xdivider d2 rst low low fb_div vdd 0 div34
Xcounter fb_div rst fbc vdd 0 div2c
Xfb_buffer fb_div fb vdd 0 refbuf
Vrst rst_source 0 pulse({vdd} 0 0.3n 100p 100p 4u 8u)
Xrst_buffer rst_source 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Xdetector ref fb rst up dn win vdd_detector 0 pfd
Cw_refi ref 0 2f
Cw_fb_div fb_div 0 3f
Cw_fb fb 0 2f
Cw_d2 d2 0 1f
Cw_up up 0 2f
Cw_dn dn 0 2f
Cl_fbc fbc 0 5f
Cl_win win 0 5f

* Bias generator for the corner's own Icp
* Band code 8, ring disabled, vctrl at the pump's level as in the loop
Xbias level low low low high low vbn vbp vmid icp_bias vdd_bias 0 bias_gen
* Icp is read across a 1 kOhm sense resistor. A 0 V ammeter in its place sent every operating point
* into gmin stepping.
Rsense_icp icp_bias icp_lock 1k
Vlevel level 0 {level}
Vm_lock level out_lock 0
Xlock up dn high icp_lock out_lock vdd_lock 0 cpump
* Without this nodeset every operating point falls back on gmin stepping
.nodeset v(xlock.rep)={level}

.control
set num_threads=1

* Step the output
tran 5n 1822n
let up_current = -i(Vout_up) * 1e6
let dn_current = i(Vout_dn) * 1e6
let mismatch = abs(200 * (up_current - dn_current) / (up_current + dn_current))
meas tran up_ua_0v3 find up_current at=149n
meas tran up_ua_0v4 find up_current at=301n
meas tran up_ua_0v8 find up_current at=909n
meas tran up_ua_0v9 find up_current at=1061n
meas tran up_ua_1v3 find up_current at=1669n
meas tran up_ua_1v6 find up_current at=1821n
meas tran dn_ua_0v3 find dn_current at=149n
meas tran dn_ua_0v4 find dn_current at=301n
meas tran dn_ua_0v8 find dn_current at=909n
meas tran dn_ua_0v9 find dn_current at=1061n
meas tran dn_ua_1v3 find dn_current at=1669n
meas tran dn_ua_1v6 find dn_current at=1821n

* Take the worst mismatch over the steps
set inner = 0
set wide = 0
foreach step 149n 301n 453n 605n 757n 909n 1061n 1213n 1365n 1517n 1669n 1821n
  meas tran step_mismatch find mismatch at=$step
  if step_mismatch > $wide
    set wide = "$&step_mismatch"
  end
end
foreach step 301n 453n 605n 757n 909n 1061n 1213n 1365n 1517n 1669n
  meas tran step_mismatch find mismatch at=$step
  if step_mismatch > $inner
    set inner = "$&step_mismatch"
  end
end
echo "mismatch_pct = $inner"
echo "mismatch_wide_pct = $wide"

* Read the disabled pump at 0.85 V
* Both currents then run through rep, so rep less out is the replica error
alter Ven_up dc = 0
op
let off_na = abs(i(Vout_up)) * 1e9
let replica_error_mv = (v(xup.rep) - v(out_up)) * 1000
print off_na
print replica_error_mv

* Align REF with fb at half the supply at the detector's inputs
alterparam level = 0.85
reset
tran 5p 6.4n 0 5p
let half = 0.5 * v(vdd_lock)[0]
meas tran fb_lag trig v(ref) val=half rise=1 targ v(fb) val=half rise=1
let align_s = fb_lag
alterparam align = {$&align_s}

* Run one lock cycle at each level
* A positive charge leaves out, as DN does. The offset is the net charge over the corner's Icp plus
* fb's lag after REF, so a positive figure is the lag that fb needs in lock.
set worst = 0
foreach mv 500 600 700 850 1000 1100 1200
  alterparam level = {$mv * 1e-3}
  reset
  tran 5p 6.4n 0 5p
  let half = 0.5 * v(vdd_lock)[0]
  meas tran charge integ i(Vm_lock) from=3n to=6.4n
  meas tran bias_v avg v(icp_bias) from=3n to=6.4n
  meas tran pin_v avg v(icp_lock) from=3n to=6.4n
  meas tran lag trig v(ref) val=half rise=1 targ v(fb) val=half rise=1
  let icp_a = (bias_v - pin_v) / 1000
  let offset = charge / icp_a * 1e12 + lag * 1e12
  echo "lock_offset_{$mv}mv_ps = $&offset"
  let magnitude = abs(offset)
  if magnitude > $worst
    set worst = "$&magnitude"
  end
  if $mv = 850
    let icp_ua = icp_a * 1e6
    let lag_ps = lag * 1e12
    meas tran up_width trig v(up) val=half rise=1 targ v(up) val=half fall=1
    meas tran dn_width trig v(dn) val=half rise=1 targ v(dn) val=half fall=1
    let up_width_ps = up_width * 1e12
    let dn_width_ps = dn_width * 1e12
    echo "icp_ua = $&icp_ua"
    echo "lock_lag_ps = $&lag_ps"
    echo "up_width_ps = $&up_width_ps"
    echo "dn_width_ps = $&dn_width_ps"
  end
end
echo "lock_offset_worst_ps = $worst"

* Read power over a whole reference cycle at 0.85 V
* The bias generator's Icp is not counted
alterparam level = 0.85
reset
tran 20p 10.6n 0 20p
meas tran pump_a avg i(Vdd_lock) from=0.6n to=10.6n
meas tran detector_a avg i(Vdd_detector) from=0.6n to=10.6n
let pump_power_uw = -pump_a * v(vdd_lock)[0] * 1e6
let detector_power_uw = -detector_a * v(vdd_lock)[0] * 1e6
print pump_power_uw
print detector_power_uw
.endc

.end
