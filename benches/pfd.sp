* PFD testbench

.param skew=0 align=0 ref_start=3.9n rst_first=0.3n rst_start=100n rst_end=100n
Vdd vdd 0 {vdd}

* reference through refbuf, as in the loop
* skew is fb less REF, so REF moves by -skew. align is found below by the first run.
Vref ref_src 0 pulse(0 {vdd} {ref_start + align - skew - 75p} 150p 150p 4.85n 10n)
Rref ref_src ref_pin 200
Xrefbuf ref_pin ref vdd 0 refbuf

* feedback from div34 in the 800 MHz mode, through its own refbuf
* div34 counts by four, so fb first rises on the second clock edge after rst falls
Vclock clock_src 0 pulse(0 {vdd} 0.8n 100p 100p 1.15n 2.5n)
Xclock clock_src 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Xd34 d2 rst 0 0 fb_div vdd 0 div34
Xd2c fb_div rst fbc vdd 0 div2c
Xfbbuf fb_div fb vdd 0 refbuf

* detector and dividers leave reset together, as on div_rst
Vrst rst_src 0 pwl(0 {vdd} {rst_first} {vdd} {rst_first+100p} 0 {rst_start} 0 {rst_start+100p} {vdd} {rst_end} {vdd} {rst_end+100p} 0)
Xrst_buf rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

* detector with pump switch loads and the wires of pll_core
Xpfd ref fb rst up dn win vdd 0 pfd
Cup up 0 10f
Cdn dn 0 10f
Cw_up up 0 2f
Cw_dn dn 0 2f
Cw_refi ref 0 2f
Cw_fb_div fb_div 0 3f
Cw_fb fb 0 2f
Cw_d2 d2 0 1f
Cl_fbc fbc 0 5f
Cl_win win 0 5f

.options method=trap
.control
set num_threads=1

* align fb and REF at half the supply at the detector inputs
tran 10p 25n
let half = 0.5 * v(vdd)[0]
meas tran fb_lag trig v(ref) val=half rise=2 targ v(fb) val=half rise=2
let align_s = fb_lag
alterparam align = {$&align_s}
reset
tran 10p 25n
let half = 0.5 * v(vdd)[0]
meas tran aligned_lag trig v(ref) val=half rise=2 targ v(fb) val=half rise=2
let aligned_skew_ps = aligned_lag * 1e12
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran ref_rise trig v(ref) val=low rise=2 targ v(ref) val=high rise=2
meas tran fb_rise trig v(fb) val=low rise=2 targ v(fb) val=high rise=2
let ref_rise_ps = ref_rise * 1e12
let fb_rise_ps = fb_rise * 1e12
echo "aligned_skew_ps = $&aligned_skew_ps"
echo "ref_rise_ps = $&ref_rise_ps"
echo "fb_rise_ps = $&fb_rise_ps"

* run each skew for five reference cycles
foreach case 0 150 -150 250 -250
  alterparam skew = {$case * 1e-12}
  reset
  tran 10p 50n
  let half = 0.5 * v(vdd)[0]
  let win_end = v(win)[length(v(win)) - 1]
  let flag = win_end gt 0.5 * v(vdd)[0]
  if $case = 0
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
    let last = length(v(win)) - 1
    if $case > 0
      let gate_ok = v(xpfd.fb_ok_gate)[last] gt half
      let long_ok = v(xpfd.fb_ok_long)[last] gt half
      echo "win_fb_late_$case = $&flag"
      echo "gate_strobe_ok_fb_late_$case = $&gate_ok"
      echo "long_strobe_ok_fb_late_$case = $&long_ok"
    else
      let late = -1 * $case
      let gate_ok = v(xpfd.ref_ok_gate)[last] gt half
      let long_ok = v(xpfd.ref_ok_long)[last] gt half
      echo "win_ref_late_$&late = $&flag"
      echo "gate_strobe_ok_ref_late_$&late = $&gate_ok"
      echo "long_strobe_ok_ref_late_$&late = $&long_ok"
    end
  end
end

* lead ref by 2.5 ns
alterparam skew = 2.5n
reset
tran 10p 50n
let half = 0.5 * v(vdd)[0]
meas tran lead_width trig v(up) val=half rise=4 targ v(up) val=half fall=4
meas tran lead_dn_width trig v(dn) val=half rise=4 targ v(dn) val=half fall=4
let up_width_lead_ps = lead_width * 1e12
let dn_width_lead_ps = lead_dn_width * 1e12
echo "up_width_lead_ps = $&up_width_lead_ps"
echo "dn_width_lead_ps = $&dn_width_lead_ps"

* hold rst across two ref edges with fb stopped, then release
* rst rises again before the divider's second clock edge, so fb never rises until the release at
* 29.5 ns, and its first edge then lands level with REF at about 34 ns.
alterparam skew = 0
alterparam rst_first = 2n
alterparam rst_start = 5n
alterparam rst_end = 29.5n
reset
tran 10p 50n
let half = 0.5 * v(vdd)[0]
meas tran up_before_reset find v(up) at=4.9n
meas tran up_in_reset max v(up) from=6n to=29.5n
meas tran dn_in_reset max v(dn) from=6n to=29.5n
meas tran up_after_reset max v(up) from=30n to=33n
meas tran dn_after_reset max v(dn) from=30n to=33n
meas tran reset_up_width trig v(up) val=half rise=1 from=33n targ v(up) val=half fall=1 from=33n
meas tran fb_after_reset trig v(ref) val=half rise=1 from=33n targ v(fb) val=half rise=1 from=33n
let up_reset_width_ps = reset_up_width * 1e12
let fb_after_reset_ps = fb_after_reset * 1e12
echo "up_before_reset_v = $&up_before_reset"
echo "up_in_reset_v = $&up_in_reset"
echo "dn_in_reset_v = $&dn_in_reset"
echo "up_after_reset_v = $&up_after_reset"
echo "dn_after_reset_v = $&dn_after_reset"
echo "up_width_after_reset_ps = $&up_reset_width_ps"
echo "fb_after_reset_ps = $&fb_after_reset_ps"
.endc
.end
