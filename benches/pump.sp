* Charge pump currents and lock charge

.param period=10n
.param width=0.5n
.options method=trap

* Supplies
* Each instance has its own supply so its current can be read
Vdd vdd 0 {vdd}
Vdd_lock vdd_lock 0 {vdd}
Vdd_low vdd_low 0 {vdd}
Vdd_high vdd_high 0 {vdd}

* Bench drivers
* A pulse with 80 ps edges through two minimum inverters gives the pump a real edge and source impedance
.subckt bench_driver in out vdd vss
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_driver

* Static inputs
Vhigh high 0 {vdd}
Vlow low 0 0

* Reference currents
* The bias generator sources 25 uA into icp, so a bench source from the shared supply stands in for it
* and its current stays out of the pump power
Iref_up vdd icp_up 25u
Iref_dn vdd icp_dn 25u
Iref_off vdd icp_off 25u
Iref_lock vdd icp_lock 25u
Iref_low vdd icp_low 25u
Iref_high vdd icp_high 25u

* Output voltage
Vsweep sweep 0 0.85
Vout_up sweep out_up 0
Vout_dn sweep out_dn 0
Vout_off vout_off 0 0.85
Vout_lock vout_lock 0 0.85
Vm_off vout_off out_off 0
Vm_lock vout_lock out_lock 0
Vout_low vout_low 0 0.5
Vout_high vout_high 0 1.2
Vm_low vout_low out_low 0
Vm_high vout_high out_high 0

* UP alone, DN alone and disabled
Xup high low high icp_up out_up vdd 0 cpump
Xdn low high high icp_dn out_dn vdd 0 cpump
Xoff high high low icp_off out_off vdd 0 cpump

* Lock pulses
* One driver chain feeds UP and DN of three pumps, held at 0.5, 0.85 and 1.2 V
Vpulse pulse_in 0 PULSE(0 {vdd} 2n 80p 80p {width} {period})
Xdrive_up pulse_in pulse_mid vdd_lock 0 bench_driver
Xdrive_up2 pulse_mid up_lock vdd_lock 0 bench_driver
Xdrive_dn pulse_in pulse_mid2 vdd_lock 0 bench_driver
Xdrive_dn2 pulse_mid2 dn_lock vdd_lock 0 bench_driver
Xlock up_lock dn_lock high icp_lock out_lock vdd_lock 0 cpump
Xlock_low up_lock dn_lock high icp_low out_low vdd_low 0 cpump
Xlock_high up_lock dn_lock high icp_high out_high vdd_high 0 cpump

.control
set num_threads=1

* Sweep the output
dc Vsweep 0.3 1.6 0.01
let up_current = -i(Vout_up) * 1e6
let dn_current = i(Vout_dn) * 1e6
let mismatch = abs(200 * (up_current - dn_current) / (up_current + dn_current))
meas dc up_ua_0v3 find up_current at=0.3
meas dc up_ua_0v4 find up_current at=0.4
meas dc up_ua_0v85 find up_current at=0.85
meas dc up_ua_1v3 find up_current at=1.3
meas dc up_ua_1v6 find up_current at=1.6
meas dc dn_ua_0v3 find dn_current at=0.3
meas dc dn_ua_0v4 find dn_current at=0.4
meas dc dn_ua_0v85 find dn_current at=0.85
meas dc dn_ua_1v3 find dn_current at=1.3
meas dc dn_ua_1v6 find dn_current at=1.6
let mismatch_pct = vecmax(mismatch[10,100])
let mismatch_wide_pct = vecmax(mismatch)
print mismatch_pct
print mismatch_wide_pct

* Read the disabled pump
op
let off_na = abs(i(Vm_off)) * 1e9
print off_na

* Run eight lock cycles and take the last
* A positive charge leaves the node, as DN does
tran 5p 80n
meas tran charge_c integ i(Vm_lock) from=70n to=80n
meas tran charge_low_c integ i(Vm_low) from=70n to=80n
meas tran charge_high_c integ i(Vm_high) from=70n to=80n
meas tran supply_a avg i(Vdd_lock) from=70n to=80n
let lock_charge_fc = charge_c * 1e15
let lock_charge_0v5_fc = charge_low_c * 1e15
let lock_charge_1v2_fc = charge_high_c * 1e15
let lock_offset_ps = lock_charge_fc / 25e-3
let pump_power_uw = -supply_a * v(vdd_lock)[0] * 1e6
print lock_charge_fc
print lock_charge_0v5_fc
print lock_charge_1v2_fc
print lock_offset_ps
print pump_power_uw
.endc

.end
