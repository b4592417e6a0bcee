* PFD testbench

.param skew=0 rst_start=100n rst_end=100n fb_start=0
Vdd vdd 0 {vdd}

* sources and kit buffers
Vref ref_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Vfb fb_src 0 pulse(0 {vdd} {1n+fb_start+skew} 100p 100p 3.2n 10n)
Vrst rst_src 0 pwl(0 0 {rst_start} 0 {rst_start+100p} {vdd} {rst_end} {vdd} {rst_end+100p} 0)
Xref_buf ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
Xfb_buf fb_src 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
Xrst_buf rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

* detector with pump switch loads
Xpfd ref fb rst up dn win vdd 0 pfd
Cup up 0 10f
Cdn dn 0 10f

.options method=trap
.control
set num_threads=1
let half = 0.9

* run each skew for five reference cycles
foreach case 0 150 -150 250 -250
  alterparam skew = {$case * 1e-12}
  reset
  tran 10p 50n
  let win_end = v(win)[length(v(win)) - 1]
  let flag = win_end gt 0.5 * v(vdd)[0]
  if $case = 0
    let half = 0.5 * v(vdd)[0]
    meas tran up_width trig v(up) val=half rise=4 targ v(up) val=half fall=4
    meas tran dn_width trig v(dn) val=half rise=4 targ v(dn) val=half fall=4
    let up_width_ps = up_width * 1e12
    let dn_width_ps = dn_width * 1e12
    let width_difference_ps = up_width_ps - dn_width_ps
    echo "win_skew_0 = $&flag"
    echo "up_width_ps = $&up_width_ps"
    echo "dn_width_ps = $&dn_width_ps"
    echo "width_difference_ps = $&width_difference_ps"
  else
    if $case > 0
      echo "win_fb_late_$case = $&flag"
    else
      let late = -1 * $case
      echo "win_ref_late_$&late = $&flag"
    end
  end
end

* lead ref by 2.5 ns
alterparam skew = 2.5n
reset
tran 10p 50n
meas tran lead_width trig v(up) val=half rise=4 targ v(up) val=half fall=4
meas tran lead_dn_width trig v(dn) val=half rise=4 targ v(dn) val=half fall=4
let up_width_lead_ps = lead_width * 1e12
let dn_width_lead_ps = lead_dn_width * 1e12
echo "up_width_lead_ps = $&up_width_lead_ps"
echo "dn_width_lead_ps = $&dn_width_lead_ps"

* hold rst across two ref edges with fb stopped, then release
alterparam skew = 0
alterparam fb_start = 30n
alterparam rst_start = 5n
alterparam rst_end = 25n
reset
tran 10p 50n
meas tran up_before_reset find v(up) at=4.5n
meas tran up_in_reset max v(up) from=6n to=25n
meas tran dn_in_reset max v(dn) from=6n to=25n
meas tran up_after_reset max v(up) from=25.5n to=30.9n
meas tran dn_after_reset max v(dn) from=25.5n to=30.9n
meas tran reset_up_width trig v(up) val=half rise=1 from=31n targ v(up) val=half fall=1 from=31n
let up_reset_width_ps = reset_up_width * 1e12
echo "up_before_reset_v = $&up_before_reset"
echo "up_in_reset_v = $&up_in_reset"
echo "dn_in_reset_v = $&dn_in_reset"
echo "up_after_reset_v = $&up_after_reset"
echo "dn_after_reset_v = $&dn_after_reset"
echo "up_width_after_reset_ps = $&up_reset_width_ps"
.endc
.end
