* PIGRAM core
.subckt pll_core ref b0 b1 b2 b3 ring_en sel14 div3 bypass34 cp_en vc_preset int_hold div_rst
+ clk0 clk90 clk180 clk270 fb fbc win vctrl vdd vss

* reference path
xref ref refi vdd vss refbuf
xpfd refi fb div_rst up dn win vdd vss pfd

* pump and filter
xcp up dn cp_en icp vctrl vdd vss cpump
xlf vctrl vmid vc_preset int_hold vdd vss loop_filter

* oscillator with its bias and buffers
xvco vctrl b0 b1 b2 b3 ring_en sel14 clk0 clk90 clk180 clk270 clkdiv vmid icp vdd vss vco

* feedback dividers
xd2 clkdiv div_rst d2 vdd vss div2
xd34 d2 div_rst div3 bypass34 fb_div vdd vss div34
xd2c fb_div div_rst fbc vdd vss div2c

* feedback buffer at the detector
* The same cell as REF's buffer, so both detector inputs get the same driver and nearly the same
* load. Driven by div34's a31o_2 directly, fb rose in 113 to 147 ps against REF's 53 to 71 ps, and
* the detector's flip-flops fire later on a slower edge, so the loop settled with fb early.
xfbbuf fb_div fb vdd vss refbuf

* wire loads: the pump output runs to the filter and the V-to-I, the divider taps are short, and the
* feedback buffer sits beside the detector
Cw_vctrl vctrl vss 5f
Cw_up up vss 2f
Cw_dn dn vss 2f
Cw_refi refi vss 2f
Cw_fb_div fb_div vss 3f
Cw_fb fb vss 2f
Cw_d2 d2 vss 1f
Cw_icp icp vss 3f
Cw_vmid vmid vss 5f
.ends pll_core
