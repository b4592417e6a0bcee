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
xd34 d2 div_rst div3 bypass34 fb vdd vss div34
xd2c fb div_rst fbc vdd vss div2c

* wire loads: the pump output runs to the filter and the V-to-I, the divider taps are short
Cw_vctrl vctrl vss 5f
Cw_up up vss 2f
Cw_dn dn vss 2f
Cw_refi refi vss 2f
Cw_fb fb vss 3f
Cw_d2 d2 vss 1f
Cw_icp icp vss 3f
Cw_vmid vmid vss 5f
.ends pll_core
